"""Current density and IR drop of a laid-out block's supply and output nets: a reader and a solver.

The reader takes the block's GDS (klayout.db), the device terminals' DC currents (JSON) and each
device's contact box (JSON, written by the gds step), and refuses anything missing or garbled.
The solver builds a resistive network of each net and solves it:
- the net is the metal (Metal1 to TopMetal1) and cuts (Cont, Via1 to TopVia1) connected to the
  label of its name, which must sit on a pin shape; another label on the net is a short;
- each metal's net region is split into rectangles (Manhattan only), each cut at every corner
  of its shape, and each part into pieces no larger than PIECE_UM on a side (a piece never
  straddles an inner corner, where the current turns and crowds); touching pieces are joined by
  R = Rsh (d1 + d2) / shared edge (d: centre to edge), each via cut is a resistor between the
  pieces above and below its centre, each contact a resistor from the Metal1 piece to the node
  where its share of the device's current enters;
- a device terminal's current is split equally over the device's contacts on that net (the
  assumption: the diffusion's resistance evens them out); the pin is the reference node, V = 0;
- per piece the sheet current density (its largest edge current over its side, or its centre's
  flow where that is larger), per cut its current, each against the kit's rating derated to the
  temperature of use; per net the drop from the pin to every contact that carries current.
A gate that cannot be computed (an input missing, a net without shapes or pin, a device with a
current and no contact, a floating island that carries current, a solve that does not hold) fails
with its reason; it never passes.
"""
from __future__ import annotations

import json
import math
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path
from types import MappingProxyType
from typing import Mapping, Sequence

import klayout.db as kdb
import numpy as np
from scipy import sparse
from scipy.constants import physical_constants
from scipy.sparse import csgraph
from scipy.sparse.linalg import spsolve

from abrail import kitdoc
from abrail.layout import kit

CONTACT = "Cont"
# Largest side of a piece of metal: a 0.3 um column is cut every 1 um, a 5 um strap into 5 x 5.
PIECE_UM = 1.0
KELVIN = 273.15
# The project's assumption, not the kit's: the kit rates 11 years at 105 degC (process
# specification, section 2.15) and gives no derating; the specification asks for loads up to
# 125 degC. Black's equation, MTTF ~ J^-n exp(Ea / kT), at the same lifetime allows
# J(T) = J(T_rated) exp(-(Ea / (n k)) (1/T_rated - 1/T)). Ea = 0.9 eV, the upper end for Al-Cu:
# derating upward in temperature, the larger Ea derates more; n = 2.
EA_EV = 0.9
BLACK_N = 2.0
BOLTZMANN_EV_K = physical_constants["Boltzmann constant in eV/K"][0]
# The solve holds when its residual is this small against the currents it carries.
RESIDUAL = 1e-9
# Pieces and cuts of each layer kept in the record, worst first.
KEEP_WORST = 10


class EmInputError(RuntimeError):
    """An input of the gate that is missing, garbled or does not fit the layout."""


def via_stack() -> tuple[tuple[str, str, str], ...]:
    """(cut, lower metal, upper metal) of every via of the kit's rules, Metal1 to TopMetal1."""
    return tuple((v.cut, lo, hi) for (lo, hi), v in kit.via_rules().items())


@dataclass(frozen=True)
class Derating:
    rated_c: float
    use_c: float
    ea_ev: float = EA_EV
    n: float = BLACK_N

    @property
    def factor(self) -> float:
        inv = 1.0 / (self.rated_c + KELVIN) - 1.0 / (self.use_c + KELVIN)
        return math.exp(-self.ea_ev / (self.n * BOLTZMANN_EV_K) * inv)

    def text(self) -> str:
        return (f"the project's assumption, not the kit's: ratings of {self.rated_c:g} degC derated to "
                f"{self.use_c:g} degC by Black's equation at the same lifetime (Ea {self.ea_ev:g} eV, n {self.n:g}): "
                f"x {self.factor:.3f}")


@dataclass(frozen=True)
class Tech:
    """What the network takes of the process: resistances at the temperature of use, and limits."""
    sheet_ohm: Mapping[str, float]     # metal -> ohm per square
    cut_ohm: Mapping[str, float]       # cut -> ohm per cut
    metal_limit: Mapping[str, float]   # metal -> mA per um of width
    cut_limit: Mapping[str, float]     # cut -> mA per cut
    source: str

    def __post_init__(self):
        for name in ("sheet_ohm", "cut_ohm", "metal_limit", "cut_limit"):
            table = dict(getattr(self, name))
            if not all(math.isfinite(v) and v > 0 for v in table.values()):
                raise ValueError(f"{name}: every value must be positive")
            object.__setattr__(self, name, MappingProxyType(table))
        metals, cuts = set(kit.METALS), {c for c, _, _ in via_stack()} | {CONTACT}
        if set(self.sheet_ohm) < metals or set(self.metal_limit) < metals or set(self.cut_ohm) < cuts \
                or set(self.cut_limit) < cuts:
            raise ValueError("a tech must give every metal and cut of the stack")


def kit_tech(use_c: float) -> tuple[Tech, Derating]:
    """Sheet and cut resistances from the tech LEF (the process specification's largest values,
    so the drop is a worst case), the metals' scaled from T0 to `use_c` by the specification's
    first-order coefficients (it gives none for contacts and vias: those stay as measured); the
    ratings of section 2.15 derated to `use_c`. JMAX applies at every width: the specification's
    allowance for narrow lines (IMAX, at or above JMAX times the width) is not taken."""
    spec = kitdoc.read_process_spec()
    lef = kitdoc.read_tech_lef()
    derating = Derating(spec.ratings.rated_temp_c, use_c)
    cuts = [CONTACT] + [c for c, _, _ in via_stack()]
    for name in (*kit.METALS, *cuts):
        if name not in lef or lef[name].resistance is None:
            raise kitdoc.KitDocError(f"the tech LEF gives no resistance of {name}")
    scale = {m: 1.0 + spec.sheet_tc_per_k[m] * (use_c - spec.measured_at_c) for m in kit.METALS}
    tech = Tech(sheet_ohm={m: lef[m].resistance * scale[m] for m in kit.METALS},
                cut_ohm={c: lef[c].resistance for c in cuts},
                metal_limit={m: spec.ratings.per_width(m) * derating.factor for m in kit.METALS},
                cut_limit={c: spec.ratings.per_cut(c) * derating.factor for c in cuts},
                source=f"tech LEF resistances (metals at {use_c:g} degC by the process specification's TCs from "
                       f"{spec.measured_at_c:g} degC), process specification section 2.15 ratings x {derating.factor:.3f}")
    return tech, derating


# ----------------------------------------------------------------------------- inputs

@dataclass(frozen=True)
class TerminalCurrent:
    device: str
    terminal: str
    net: str
    current_a: float    # drawn from the net into the device; negative when the device feeds the net
    condition: str = ""

    def __post_init__(self):
        if not (self.device and self.terminal and self.net):
            raise ValueError("a terminal current names its device, terminal and net")
        if not math.isfinite(self.current_a):
            raise ValueError(f"{self.device}.{self.terminal}: a current that is not finite")


def _load_json(path: Path, what: str):
    path = Path(path)
    if not path.is_file():
        raise EmInputError(f"{path}: the {what} is missing")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise EmInputError(f"{path}: the {what} is garbled ({exc})") from exc


def read_currents(path: Path) -> tuple[TerminalCurrent, ...]:
    data = _load_json(path, "terminal currents")
    terms = data.get("terminals") if isinstance(data, dict) else None
    if not isinstance(terms, list) or not terms:
        raise EmInputError(f"{path}: no terminal currents")
    out, seen = [], set()
    for t in terms:
        try:
            tc = TerminalCurrent(t["device"], t["terminal"], t["net"], float(t["current_a"]), t.get("condition", ""))
        except (KeyError, TypeError, ValueError) as exc:
            raise EmInputError(f"{path}: an unreadable terminal current {t!r} ({exc})") from exc
        if (tc.device, tc.terminal) in seen:
            raise EmInputError(f"{path}: {tc.device}.{tc.terminal} given twice")
        seen.add((tc.device, tc.terminal))
        out.append(tc)
    return tuple(out)


def read_contact_boxes(path: Path, top: str, dbu_um: float) -> dict[str, kdb.Box]:
    data = _load_json(path, "contact boxes")
    if not isinstance(data, dict) or data.get("top") != top or data.get("dbu_um") != dbu_um \
            or not isinstance(data.get("devices"), dict) or not data["devices"]:
        raise EmInputError(f"{path}: not the contact boxes of {top} at {dbu_um} um a unit")
    out = {}
    for name, box in data["devices"].items():
        if not (isinstance(box, list) and len(box) == 4 and all(isinstance(v, int) for v in box)
                and box[0] < box[2] and box[1] < box[3]):
            raise EmInputError(f"{path}: {name}: not a box {box!r}")
        out[name] = kdb.Box(*box)
    return out


@dataclass
class Shapes:
    """The block's conducting shapes, merged, its labels and its pin shapes."""
    dbu_um: float
    metals: dict[str, kdb.Region]
    cuts: dict[str, kdb.Region]
    labels: list[tuple[str, str, kdb.Point]]   # (text, metal, position)
    pins: dict[str, kdb.Region]


def read_shapes(gds: Path, top: str) -> Shapes:
    gds = Path(gds)
    if not gds.is_file():
        raise EmInputError(f"{gds}: the layout is missing")
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise EmInputError(f"{gds}: unreadable layout ({exc})") from exc
    cell = layout.cell(top)
    if cell is None:
        raise EmInputError(f"{gds}: no cell {top}")

    def region(name: str, purpose: str = "drawing") -> kdb.Region:
        li = layout.find_layer(*kit.layer(name, purpose))
        return kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged()

    labels = []
    for metal in kit.METALS:
        li = layout.find_layer(*kit.layer(metal, "text"))
        if li is not None:
            labels += [(t.string, metal, t.position()) for t in kdb.Texts(cell.begin_shapes_rec(li)).each()]
    cuts = [CONTACT] + [c for c, _, _ in via_stack()]
    return Shapes(layout.dbu, {m: region(m) for m in kit.METALS}, {c: region(c) for c in cuts}, labels,
                  {m: region(m, "pin") for m in kit.METALS})


@dataclass
class NetShapes:
    metals: dict[str, kdb.Region]
    cuts: dict[str, kdb.Region]
    pin_metal: str
    pin: kdb.Region


def net_shapes(shapes: Shapes, net: str) -> NetShapes:
    """The shapes connected to the label `net` (which must sit on a pin shape of its metal)."""
    mine = [(m, p) for text, m, p in shapes.labels if text == net]
    if not mine:
        raise EmInputError(f"net {net}: no label {net} on the layout")
    metal, at = mine[0]
    spot = kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
    pin = shapes.pins[metal].interacting(spot)
    if pin.is_empty():
        raise EmInputError(f"net {net}: its label on {metal} sits on no pin shape")
    metals = {m: kdb.Region() for m in kit.METALS}
    metals[metal] = shapes.metals[metal].interacting(spot)
    if metals[metal].is_empty():
        raise EmInputError(f"net {net}: no {metal} under its label")
    links = [(CONTACT, None, kit.METALS[0])] + [(c, lo, hi) for c, lo, hi in via_stack()]
    size = -1
    while size != sum(r.count() for r in metals.values()):
        size = sum(r.count() for r in metals.values())
        for cut, lo, hi in links:
            if lo is None:
                continue
            on = shapes.cuts[cut].interacting(metals[lo]) + shapes.cuts[cut].interacting(metals[hi])
            metals[lo] = shapes.metals[lo].interacting(on) + metals[lo]
            metals[hi] = shapes.metals[hi].interacting(on) + metals[hi]
            metals[lo].merge()
            metals[hi].merge()
    cuts = {c: shapes.cuts[c].interacting(metals[hi]) & shapes.cuts[c].interacting(metals[lo] if lo else metals[hi])
            for c, lo, hi in links}
    for text, m, p in shapes.labels:
        if text != net and metals[m].interacting(kdb.Region(kdb.Box(p.x - 1, p.y - 1, p.x + 1, p.y + 1))).count():
            raise EmInputError(f"net {net}: the label {text} sits on it too (a short)")
    return NetShapes(metals, cuts, metal, pin)


# ----------------------------------------------------------------------------- network

@dataclass
class Pieces:
    layer: np.ndarray     # index into kit.METALS
    x0: np.ndarray
    y0: np.ndarray
    x1: np.ndarray
    y1: np.ndarray
    buckets: dict = field(default_factory=dict)

    def find(self, layer: int, x: int, y: int) -> int | None:
        for i in self.buckets.get((layer, x // _BUCKET, y // _BUCKET), ()):
            if self.x0[i] <= x <= self.x1[i] and self.y0[i] <= y <= self.y1[i]:
                return i
        return None


_BUCKET = 1000  # dbu; PIECE_UM in dbu at 1 nm a unit (checked in split_pieces)


def _cut(edges: list[int], step: int) -> list[int]:
    """The edges, each gap between them cut into equal parts of at most `step`."""
    out = [edges[0]]
    for a, b in zip(edges[:-1], edges[1:]):
        n = -(-(b - a) // step)
        out += [a + (b - a) * i // n for i in range(1, n + 1)]
    return out


def split_pieces(net: NetShapes, dbu_um: float) -> Pieces:
    step = round(PIECE_UM / dbu_um)
    if step != _BUCKET:
        raise EmInputError(f"a layout unit of {dbu_um} um: the pieces are sized for 0.001")
    cols: list[list[int]] = [[], [], [], [], []]
    for k, metal in enumerate(kit.METALS):
        for poly in net.metals[metal].each():
            # Horizontal trapezoids start and end at the shape's corners in y; in x each is cut
            # at every corner of the shape above or below it too, so that no piece straddles a
            # corner where the current turns and crowds.
            corners_x = sorted({pt.x for pt in poly.each_point_hull()} | {pt.x for h in range(poly.holes())
                                                                         for pt in poly.each_point_hole(h)})
            for trap in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                if not trap.is_box():
                    raise EmInputError(f"{metal}: a shape that is not Manhattan at {trap.bbox()}")
                b = trap.bbox()
                xs = _cut([b.left, *(x for x in corners_x if b.left < x < b.right), b.right], step)
                ny = -(-b.height() // step)
                ys = [b.bottom + b.height() * j // ny for j in range(ny + 1)]
                nx = len(xs) - 1
                for i in range(nx):
                    for j in range(ny):
                        for col, v in zip(cols, (k, xs[i], ys[j], xs[i + 1], ys[j + 1])):
                            col.append(v)
    p = Pieces(*(np.array(c, dtype=np.int64) for c in cols))
    for i in range(len(p.x0)):
        for bx in range(p.x0[i] // _BUCKET, p.x1[i] // _BUCKET + 1):
            for by in range(p.y0[i] // _BUCKET, p.y1[i] // _BUCKET + 1):
                p.buckets.setdefault((int(p.layer[i]), bx, by), []).append(i)
    return p


def _touching(key_hi: np.ndarray, key_lo: np.ndarray, a0: np.ndarray, a1: np.ndarray, layer: np.ndarray):
    """(i, j, overlap): piece i's far edge lies on piece j's near edge (same layer), along a span
    of positive length. Pieces of one layer are disjoint, so each edge line holds disjoint spans."""
    lines: dict = defaultdict(lambda: ([], []))
    for i in range(len(key_hi)):
        lines[(int(layer[i]), int(key_hi[i]))][0].append(i)
        lines[(int(layer[i]), int(key_lo[i]))][1].append(i)
    out = []
    for his, los in lines.values():
        if not his or not los:
            continue
        his.sort(key=lambda i: a0[i])
        los.sort(key=lambda j: a0[j])
        a = b = 0
        while a < len(his) and b < len(los):
            i, j = his[a], los[b]
            overlap = min(a1[i], a1[j]) - max(a0[i], a0[j])
            if overlap > 0:
                out.append((i, j, int(overlap)))
            if a1[i] <= a1[j]:
                a += 1
            else:
                b += 1
    return out


@dataclass(frozen=True)
class Figure:
    """One piece of metal or one cut: its rating ratio and where it is."""
    net: str
    layer: str
    value: float      # mA/um for a metal, mA for a cut
    unit: str
    ratio: float
    x_um: float
    y_um: float


def worst_by_layer(figures: Sequence[Figure]) -> dict[str, Figure]:
    """The figure of largest ratio on each layer."""
    out: dict[str, Figure] = {}
    for f in figures:
        if f.layer not in out or f.ratio > out[f.layer].ratio:
            out[f.layer] = f
    return out


@dataclass(frozen=True)
class Drop:
    device: str
    terminals: tuple[str, ...]
    net: str
    current_a: float
    drop_v: float       # the largest |V| over the device's contacts on the net, the pin at 0 V


@dataclass(frozen=True)
class NetResult:
    net: str
    pin_metal: str
    pieces: int
    cuts: dict[str, int]
    pin_current_a: float              # entering the net at its pin (the sum of what the devices draw)
    worst: dict[str, Figure]          # layer -> worst piece or cut
    over: dict[str, int]              # layer -> pieces or cuts over their rating
    worst_items: tuple[Figure, ...]   # the KEEP_WORST worst of each layer
    drops: tuple[Drop, ...]

    @property
    def worst_drop(self) -> Drop | None:
        return max(self.drops, key=lambda d: d.drop_v) if self.drops else None


def solve_net(shapes: Shapes, net: str, currents: Sequence[TerminalCurrent], boxes: Mapping[str, kdb.Box],
              tech: Tech) -> NetResult:
    ns = net_shapes(shapes, net)
    p = split_pieces(ns, shapes.dbu_um)
    n_p = len(p.x0)
    links_i, links_j, links_g = [], [], []
    x_links = _touching(p.x1, p.x0, p.y0, p.y1, p.layer)
    y_links = _touching(p.y1, p.y0, p.x0, p.x1, p.layer)
    for pairs, lo, hi in ((x_links, p.x0, p.x1), (y_links, p.y0, p.y1)):
        for i, j, overlap in pairs:
            rsh = tech.sheet_ohm[kit.METALS[p.layer[i]]]
            d = ((hi[i] - lo[i]) + (hi[j] - lo[j])) / 2.0
            links_i.append(i)
            links_j.append(j)
            links_g.append(overlap / (rsh * d))
    n_same = len(links_i)

    cut_rows: list[tuple[str, int, int]] = []   # (cut layer, x, y) per via link, in link order
    for cut, lo, hi in via_stack():
        for poly in ns.cuts[cut].each():
            c = poly.bbox().center()
            a = p.find(kit.METALS.index(lo), c.x, c.y)
            b = p.find(kit.METALS.index(hi), c.x, c.y)
            if a is None or b is None:
                raise EmInputError(f"net {net}: a {cut} cut at ({c.x * shapes.dbu_um:.3f}, {c.y * shapes.dbu_um:.3f}) um "
                                   f"lacks {lo if a is None else hi} over its centre")
            links_i.append(a)
            links_j.append(b)
            links_g.append(1.0 / tech.cut_ohm[cut])
            cut_rows.append((cut, c.x, c.y))

    # Current sources: each device's current on this net, split over its contacts on the net.
    by_device: dict[str, list[TerminalCurrent]] = defaultdict(list)
    for t in currents:
        if t.net == net:
            by_device[t.device].append(t)
    if not by_device:
        raise EmInputError(f"net {net}: no terminal current is given on it")
    centres = [poly.bbox().center() for poly in ns.cuts[CONTACT].each()]
    draw = [0.0] * n_p
    owners: list[str] = []            # per contact node, its device
    for device, terms in sorted(by_device.items()):
        total = sum(t.current_a for t in terms)
        if total == 0.0:
            continue
        if device not in boxes:
            raise EmInputError(f"net {net}: {device} carries {total * 1e3:.4g} mA and the layout gives no box of its contacts")
        box = boxes[device]
        mine = [c for c in centres if box.contains(c)]
        if not mine:
            raise EmInputError(f"net {net}: {device} carries {total * 1e3:.4g} mA and has no contact on the net")
        for c in mine:
            m1 = p.find(0, c.x, c.y)
            if m1 is None:
                raise EmInputError(f"net {net}: a contact of {device} has no Metal1 over it")
            links_i.append(len(draw))
            links_j.append(m1)
            links_g.append(1.0 / tech.cut_ohm[CONTACT])
            cut_rows.append((CONTACT, c.x, c.y))
            draw.append(total / len(mine))
            owners.append(device)
    n = len(draw)
    li, lj, g = np.array(links_i), np.array(links_j), np.array(links_g)
    lap = sparse.coo_matrix((np.concatenate([g, g, -g, -g]),
                             (np.concatenate([li, lj, li, lj]), np.concatenate([li, lj, lj, li]))), shape=(n, n)).tocsr()
    draw_a = np.array(draw)

    pin_box = ns.pin.bbox()
    k_pin = kit.METALS.index(ns.pin_metal)
    pinned = np.zeros(n, dtype=bool)
    pinned[:n_p] = ((p.layer == k_pin) & (p.x0 < pin_box.right) & (p.x1 > pin_box.left)
                    & (p.y0 < pin_box.top) & (p.y1 > pin_box.bottom))
    if not pinned.any():
        raise EmInputError(f"net {net}: no metal under its pin")
    _, comp = csgraph.connected_components(lap, directed=False)
    held = set(comp[pinned])
    island = np.array([c not in held for c in comp])
    if np.any(island & (draw_a != 0.0)):
        raise EmInputError(f"net {net}: an island of the net that does not reach the pin carries current")
    free = ~pinned & ~island
    v = np.zeros(n)
    sub = lap[free][:, free].tocsc()
    v[free] = spsolve(sub, -draw_a[free])
    residual = worst_residual(lap[free] @ v + draw_a[free])
    if not np.all(np.isfinite(v)) or residual > RESIDUAL * max(np.abs(draw_a).sum(), 1e-15):
        raise EmInputError(f"net {net}: the network's solve does not hold (residual {residual:.3g} A)")

    # Side currents of each piece: +x (+y) across its near and far edges.
    flow = g * (v[li] - v[lj])
    near_x, far_x, near_y, far_y = (np.zeros(n_p) for _ in range(4))
    nx_links = len(x_links)
    np.add.at(far_x, li[:nx_links], flow[:nx_links])
    np.add.at(near_x, lj[:nx_links], flow[:nx_links])
    np.add.at(far_y, li[nx_links:n_same], flow[nx_links:n_same])
    np.add.at(near_y, lj[nx_links:n_same], flow[nx_links:n_same])
    density = piece_density(near_x, far_x, near_y, far_y, (p.x1 - p.x0) * shapes.dbu_um,
                            (p.y1 - p.y0) * shapes.dbu_um)

    um = shapes.dbu_um
    figures = [Figure(net, kit.METALS[p.layer[i]], float(density[i]), "mA/um",
                      float(density[i] / tech.metal_limit[kit.METALS[p.layer[i]]]),
                      float(p.x0[i] + p.x1[i]) / 2 * um, float(p.y0[i] + p.y1[i]) / 2 * um)
               for i in np.flatnonzero(density > 0)]
    for k, (cut, x, y) in enumerate(cut_rows):
        ma = abs(float(flow[n_same + k])) * 1e3
        figures.append(Figure(net, cut, ma, "mA", ma / tech.cut_limit[cut], x * um, y * um))
    by_layer: dict[str, list[Figure]] = defaultdict(list)
    for f in figures:
        by_layer[f.layer].append(f)
    drops = device_drops(net, owners, v[n_p:], by_device)
    pin_current = float((lap[pinned] @ v).sum())
    counts = {cut: sum(1 for c, _, _ in cut_rows if c == cut) for cut in dict.fromkeys(c for c, _, _ in cut_rows)}
    return NetResult(net, ns.pin_metal, n_p, counts, pin_current, worst_by_layer(figures),
                     {layer: sum(f.ratio > 1.0 for f in fs) for layer, fs in by_layer.items()},
                     keep_worst(by_layer), drops)


def piece_density(near_x: np.ndarray, far_x: np.ndarray, near_y: np.ndarray, far_y: np.ndarray,
                  w_um: np.ndarray, h_um: np.ndarray) -> np.ndarray:
    """Each piece's sheet current density (mA/um) from the currents (A) across its edges, +x
    (+y) across its near and far one: the larger of its largest edge current over its side, on
    either axis, and its centre's flow (each axis the mean of its two edges), which reads a flow
    that crosses the piece diagonally at its full size. At a corner where a strap meets a wider
    pad the centre's flow stays under the edge's; the two maxima combined would not."""
    jx = np.maximum(np.abs(near_x), np.abs(far_x)) * 1e3 / h_um
    jy = np.maximum(np.abs(near_y), np.abs(far_y)) * 1e3 / w_um
    centre = np.hypot((near_x + far_x) / 2 * 1e3 / h_um, (near_y + far_y) / 2 * 1e3 / w_um)
    return np.maximum(np.maximum(jx, jy), centre)


def keep_worst(by_layer: Mapping[str, Sequence[Figure]], keep: int = KEEP_WORST) -> tuple[Figure, ...]:
    """The `keep` figures of largest ratio of each layer, worst first (on a tie the first given)."""
    return tuple(f for layer in by_layer for f in sorted(by_layer[layer], key=lambda f: -f.ratio)[:keep])


def device_drops(net: str, owners: Sequence[str], contact_v: np.ndarray,
                 by_device: Mapping[str, Sequence[TerminalCurrent]]) -> tuple[Drop, ...]:
    """Each device's drop on the net, in the order of its first contact: the largest |V| over
    its contacts' nodes (the pin at 0 V). contact_v[k] is the node of contact k, owned by owners[k]."""
    drops = []
    for device in dict.fromkeys(owners):
        nodes = [k for k, o in enumerate(owners) if o == device]
        terms = by_device[device]
        drops.append(Drop(device, tuple(t.terminal for t in terms), net, sum(t.current_a for t in terms),
                          float(np.abs(contact_v[nodes]).max())))
    return tuple(drops)


def worst_residual(residual_a: np.ndarray) -> float:
    """The largest |residual| (A) of a solve over its free nodes (0 when none is free): the solve
    holds when this is small against the currents it carries."""
    return float(np.abs(residual_a).max()) if residual_a.size else 0.0


# ----------------------------------------------------------------------------- the gate

@dataclass(frozen=True)
class EmResult:
    gds: Path
    top: str
    nets: tuple[NetResult, ...]
    problems: tuple[str, ...]
    derating: Derating | None
    tech_source: str

    @property
    def violations(self) -> list[str]:
        return [f"{r.net} {layer}: {f.value:.4g} {f.unit}, {f.ratio:.3g} x its derated rating at "
                f"({f.x_um:.2f}, {f.y_um:.2f}) um ({r.over[layer]} over)"
                for r in self.nets for layer, f in r.worst.items() if f.ratio > 1.0]

    @property
    def passed(self) -> bool:
        return bool(self.nets) and not self.problems and not self.violations

    def summary(self) -> str:
        if self.passed:
            return "current density: every piece and cut within its derated rating"
        return "current density FAILED: " + "; ".join(list(self.problems) + self.violations)


def analyse(gds: Path, top: str, nets: Sequence[str], currents: Path, boxes: Path, use_c: float,
            tech: Tech | None = None) -> EmResult:
    """The gate on `nets` of the block: every input read and every net solved, or the reasons why not."""
    problems: list[str] = []
    derating = None
    try:
        if tech is None:
            tech, derating = kit_tech(use_c)
        shapes = read_shapes(gds, top)
        terms = read_currents(currents)
        box_of = read_contact_boxes(boxes, top, shapes.dbu_um)
    except (EmInputError, kitdoc.KitDocError) as exc:
        return EmResult(Path(gds), top, (), (str(exc),), derating, tech.source if tech else "")
    if not nets:
        problems.append("no net to check")
    results = []
    for net in nets:
        try:
            results.append(solve_net(shapes, net, terms, box_of, tech))
        except EmInputError as exc:
            problems.append(str(exc))
    return EmResult(Path(gds), top, tuple(results), tuple(problems), derating, tech.source)
