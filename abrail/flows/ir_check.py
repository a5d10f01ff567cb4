"""A second, independent reading of the current-density and IR-drop gate
(abrail.flows.current_density): the same layout, currents and ratings, read by other code at
every stage between the inputs and the figures.

- Connectivity: KLayout's own netlist extraction (LayoutToNetlist) of the metals and cuts, the
  net probed at its label; the solver walks the cuts from its pin shape itself.
- Network: each metal's share of the net on a tensor grid of its own (every edge of the layer's
  shapes a grid line, the cells at most GRID_UM a side, where the solver cuts each shape's own
  trapezoids into pieces of at most PIECE_UM): a resistor Rsh (dx1 + dx2) / 2 / dy between
  neighbouring filled cells, each via a resistor between the cells over and under its centre,
  each contact a resistor from its Metal1 cell to the node where its share of the device's
  current is drawn; the cells inside the pin shape are the reference node.
- Solve: ngspice's operating point (KLU; ngspice's default solver took 7.7 minutes on VOUT's
  164,000 nodes, KLU 5 s).
- Reading: a device's drop is the largest |V| over its contacts; a cut's current is its own; a
  cell's density is read from the currents across its faces as the solver reads a piece's
  (current_density.piece_density); the worst of each layer and each net's worst drop.

Shared with the solver, and so not checked by this reading: the layout itself, the terminal
currents, each device's box of contacts and the assumption that its current splits equally over
its contacts on the net, the sheet and cut resistances and the ratings (current_density.Tech),
and the definition of a piece's density. These are the inputs and the definitions of the gate;
everything from them to the figures is done twice. The two readings agree when each figure is
within AGREEMENT of the other: a lost or doubled factor 2 in either, on any net, fails.
"""
from __future__ import annotations

import math
import re
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path
from typing import Mapping, Sequence

import klayout.db as kdb
import numpy as np

from abrail.flows import current_density as cd
from abrail.layout import kit
from abrail.sim.ngspice import DEFAULT_TEMP_C, Deck, SimError, run_and_parse

# Largest side of a grid cell: the solver's piece. The density at a corner where the current
# turns (the inner corner of an L) grows without bound as the cells shrink (as the distance to
# the corner to the power -1/3): the gate reads it over cells of 1 um, so both readings do, each
# on cells of its own. At 0.5 um the grid read 1.31 times the solver's 1 um figure at the inner
# corner of VIN's TopMetal1 on ldo_core, and within 1 % elsewhere (2026-12-18).
GRID_UM = 1.0
# Largest ratio of the two readings of one figure that still agrees (10 %): a factor 2 in
# either reading is far outside it. On ldo_core the two agree within 2 % (the em step prints
# each ratio).
AGREEMENT = 1.10
# A figure under this fraction of its rating in both readings carries no current worth a
# ratio (a dead end of the net, a MIM plate): both read it as nil, and it is printed so.
NIL_RATIO = 1e-6
RAW = "grid.raw"


class GridError(RuntimeError):
    """The layout cannot be put on the grid as given (a cut off its metal, no pin, no net)."""


@dataclass(frozen=True)
class GridNet:
    """One net on the grid: node 0 is the reference (the pin), metal cells from 1, then one node
    a contact. Each resistor: its ends, ohms and what it is (a metal's index into kit.METALS
    with its face's axis and length, or a cut's name); each contact: its node, device, current."""
    net: str
    nodes: int
    res_a: np.ndarray
    res_b: np.ndarray
    ohms: np.ndarray
    layer: tuple[str, ...]        # per resistor: a metal or a cut name
    axis: np.ndarray              # per resistor: 0 across an x face, 1 across a y face, -1 a cut
    face_lo: np.ndarray           # per resistor of a metal: the cell on its low side, and on its high
    face_hi: np.ndarray
    cell_size: Mapping[int, tuple[float, float, float, float]]  # cell node -> (w, h, x, y) um
    cell_metal: Mapping[int, str]
    contact_node: tuple[int, ...]
    contact_device: tuple[str, ...]
    contact_a: tuple[float, ...]
    cut_xy: Mapping[int, tuple[float, float]]  # resistor index of a cut -> its centre, um


def _net_shapes(layout: kdb.Layout, cell: kdb.Cell, net: str) -> tuple[dict[str, kdb.Region], str, kdb.Region]:
    """The net's shapes on every metal and cut by KLayout's extraction, its pin metal and pin."""
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    cuts = [cd.CONTACT] + [c for c, _, _ in cd.via_stack()]
    regions = {}
    for name in (*kit.METALS, *cuts):
        li = layout.find_layer(*kit.layer(name))
        regions[name] = l2n.make_layer(li if li is not None else layout.layer(*kit.layer(name)), name)
    for name in regions:
        l2n.connect(regions[name])
    l2n.connect(regions[cd.CONTACT], regions[kit.METALS[0]])
    for cut, lo, hi in cd.via_stack():
        l2n.connect(regions[lo], regions[cut])
        l2n.connect(regions[cut], regions[hi])
    l2n.extract_netlist()
    labels = []
    for metal in kit.METALS:
        li = layout.find_layer(*kit.layer(metal, "text"))
        if li is not None:
            labels += [(metal, t.position()) for t in kdb.Texts(cell.begin_shapes_rec(li)).each() if t.string == net]
    if not labels:
        raise GridError(f"net {net}: no label on the layout")
    metal, at = labels[0]
    found = l2n.probe_net(regions[metal], kdb.DPoint(at.x * layout.dbu, at.y * layout.dbu))
    if found is None:
        raise GridError(f"net {net}: its label on {metal} sits on no {metal}")
    li = layout.find_layer(*kit.layer(metal, "pin"))
    spot = kdb.Region(kdb.Box(at.x - 1, at.y - 1, at.x + 1, at.y + 1))
    pin = kdb.Region() if li is None else kdb.Region(cell.begin_shapes_rec(li)).merged().interacting(spot)
    if pin.is_empty():
        raise GridError(f"net {net}: its label on {metal} sits on no pin shape")
    return {name: l2n.shapes_of_net(found, regions[name], True).merged() for name in regions}, metal, pin


def _lines(lo: np.ndarray, hi: np.ndarray, step: int) -> np.ndarray:
    """Every edge of the boxes, each gap cut into parts of at most `step`."""
    edges = np.unique(np.concatenate([lo, hi]))
    out = [int(edges[0])]
    for a, b in zip(edges[:-1], edges[1:]):
        n = max(1, -(-int(b - a) // step))
        out += [int(a + (b - a) * i // n) for i in range(1, n + 1)]
    return np.array(out, dtype=np.int64)


@dataclass
class _Layer:
    xs: np.ndarray
    ys: np.ndarray
    ids: np.ndarray   # node of each cell, -1 where the layer has no metal

    def node_at(self, x: int, y: int) -> int:
        i = int(np.searchsorted(self.xs, x, "right")) - 1
        j = int(np.searchsorted(self.ys, y, "right")) - 1
        if 0 <= i < self.ids.shape[0] and 0 <= j < self.ids.shape[1]:
            return int(self.ids[i, j])
        return -1


def read_layout(gds: Path, top: str) -> tuple[kdb.Layout, kdb.Cell]:
    layout = kdb.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as exc:
        raise GridError(f"{gds}: unreadable layout ({exc})") from exc
    cell = layout.cell(top)
    if cell is None:
        raise GridError(f"{gds}: no cell {top}")
    return layout, cell


def grid_net(layout: kdb.Layout, cell: kdb.Cell, net: str, currents: Sequence[cd.TerminalCurrent],
             boxes: Mapping[str, kdb.Box], tech: cd.Tech) -> GridNet:
    shapes, pin_metal, pin = _net_shapes(layout, cell, net)
    um = layout.dbu
    step = round(GRID_UM / um)
    res: list[tuple] = []   # (a, b, ohms, layer, axis, low cell, high cell)
    layers: dict[str, _Layer] = {}
    sizes: dict[int, tuple[float, float, float, float]] = {}
    metal_of: dict[int, str] = {}
    nodes = 1
    for metal in kit.METALS:
        boxes_m = [trap.bbox() for poly in shapes[metal].each()
                   for trap in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)]
        if any(not t.is_box() for poly in shapes[metal].each()
               for t in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids)):
            raise GridError(f"net {net}: a {metal} shape that is not Manhattan")
        if not boxes_m:
            continue
        b = np.array([(x.left, x.bottom, x.right, x.top) for x in boxes_m], dtype=np.int64)
        xs, ys = _lines(b[:, 0], b[:, 2], step), _lines(b[:, 1], b[:, 3], step)
        fill = np.zeros((len(xs) - 1, len(ys) - 1), dtype=bool)
        for left, bottom, right, top_ in b:
            fill[np.searchsorted(xs, left):np.searchsorted(xs, right),
                 np.searchsorted(ys, bottom):np.searchsorted(ys, top_)] = True
        ids = np.full(fill.shape, -1, dtype=np.int64)
        count = int(fill.sum())
        ids[fill] = np.arange(nodes, nodes + count)
        nodes += count
        layers[metal] = _Layer(xs, ys, ids)
        dx, dy = np.diff(xs) * um, np.diff(ys) * um
        cx, cy = (xs[:-1] + xs[1:]) / 2 * um, (ys[:-1] + ys[1:]) / 2 * um
        ii, jj = np.nonzero(fill)
        for i, j, n in zip(ii, jj, ids[ii, jj]):
            sizes[int(n)] = (float(dx[i]), float(dy[j]), float(cx[i]), float(cy[j]))
            metal_of[int(n)] = metal
        rsh = tech.sheet_ohm[metal]
        ii, jj = np.nonzero(fill[:-1, :] & fill[1:, :])
        for i, j in zip(ii, jj):
            a, c = int(ids[i, j]), int(ids[i + 1, j])
            res.append((a, c, rsh * (dx[i] + dx[i + 1]) / 2 / dy[j], metal, 0, a, c))
        ii, jj = np.nonzero(fill[:, :-1] & fill[:, 1:])
        for i, j in zip(ii, jj):
            a, c = int(ids[i, j]), int(ids[i, j + 1])
            res.append((a, c, rsh * (dy[j] + dy[j + 1]) / 2 / dx[i], metal, 1, a, c))
    cut_xy: dict[int, tuple[float, float]] = {}
    for cut, lo, hi in cd.via_stack():
        for poly in shapes[cut].each():
            c = poly.bbox().center()
            a = layers[lo].node_at(c.x, c.y) if lo in layers else -1
            d = layers[hi].node_at(c.x, c.y) if hi in layers else -1
            if a < 0 or d < 0:
                raise GridError(f"net {net}: a {cut} cut at ({c.x * um:.3f}, {c.y * um:.3f}) um "
                                f"lacks {lo if a < 0 else hi} over its centre")
            cut_xy[len(res)] = (c.x * um, c.y * um)
            res.append((a, d, tech.cut_ohm[cut], cut, -1, a, d))
    # The reference: every cell of the pin metal whose centre lies inside the pin shape.
    ref = layers.get(pin_metal)
    grounded = set()
    if ref is not None:
        for poly in pin.each():
            bb = poly.bbox()
            sub = ref.ids[np.searchsorted(ref.xs, bb.left):np.searchsorted(ref.xs, bb.right),
                          np.searchsorted(ref.ys, bb.bottom):np.searchsorted(ref.ys, bb.top)]
            grounded |= {int(n) for n in sub[sub >= 0].ravel()}
    if not grounded:
        raise GridError(f"net {net}: no {pin_metal} cell inside its pin")
    # Contacts: each device's current on the net, split equally over its contacts on the net.
    by_device: dict[str, float] = defaultdict(float)
    for t in currents:
        if t.net == net:
            by_device[t.device] += t.current_a
    if not by_device:
        raise GridError(f"net {net}: no terminal current is given on it")
    centres = [p.bbox().center() for p in shapes[cd.CONTACT].each()]
    contact_node, contact_device, contact_a = [], [], []
    for device, total in sorted(by_device.items()):
        if total == 0.0:
            continue
        if device not in boxes:
            raise GridError(f"net {net}: {device} carries current and the layout gives no box of its contacts")
        mine = [c for c in centres if boxes[device].contains(c)]
        if not mine:
            raise GridError(f"net {net}: {device} carries current and has no contact on the net")
        for c in mine:
            m1 = layers[kit.METALS[0]].node_at(c.x, c.y) if kit.METALS[0] in layers else -1
            if m1 < 0:
                raise GridError(f"net {net}: a contact of {device} has no Metal1 over it")
            cut_xy[len(res)] = (c.x * um, c.y * um)
            res.append((nodes, m1, tech.cut_ohm[cd.CONTACT], cd.CONTACT, -1, nodes, m1))
            contact_node.append(nodes)
            contact_device.append(device)
            contact_a.append(total / len(mine))
            nodes += 1
    # The pin's cells are node 0.
    remap = np.arange(nodes)
    remap[sorted(grounded)] = 0
    cols = list(zip(*res))
    return GridNet(net, nodes, remap[np.array(cols[0])], remap[np.array(cols[1])], np.array(cols[2], dtype=float),
                   tuple(cols[3]), np.array(cols[4]), np.array(cols[5]), np.array(cols[6]), sizes, metal_of, tuple(contact_node),
                   tuple(contact_device), tuple(contact_a), cut_xy)


# ----------------------------------------------------------------------------- runner

def deck(g: GridNet) -> Deck:
    """The grid as an ngspice operating point; every node's voltage goes to an ASCII raw file."""
    lines = [f"* second reading of the current-density gate: net {g.net} on a {GRID_UM} um grid"]
    lines += [f"R{k} {_node(a)} {_node(b)} {r:.9g}" for k, (a, b, r) in enumerate(zip(g.res_a, g.res_b, g.ohms))
              if a != b]
    lines += [f"I{k} {_node(n)} 0 DC {i:.9g}" for k, (n, i) in enumerate(zip(g.contact_node, g.contact_a))]
    lines += [".options klu", ".control", "op", "set filetype=ascii", f"write {RAW}",
              f'echo "ABRAIL nodes {g.nodes}"', ".endc", ".end", ""]
    return Deck("ir_grid", "\n".join(lines), scalars=("nodes",), temps_c=(DEFAULT_TEMP_C,))


def _node(n: int) -> str:
    return "0" if n == 0 else f"n{n}"


# ----------------------------------------------------------------------------- parser

_VARIABLE = re.compile(r"^\s*(\d+)\s+(\S+)\s+(\S+)\s*$")


def read_op_raw(path: Path, nodes: int, needed: np.ndarray) -> np.ndarray:
    """Node voltages of an operating point from ngspice's ASCII raw file: V[0] = 0, V[n] = v(nn)
    of the `nodes` numbered; each node of `needed` must be there once and finite (the others, the
    pin's cells, are the reference and no node of the deck)."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"{path}: no raw file")
    text = path.read_text()
    head, sep, values = text.partition("\nValues:\n")
    if not sep or "\nVariables:\n" not in head:
        raise SimError(f"{path}: not an ASCII raw file")
    names = []
    for line in head.split("\nVariables:\n", 1)[1].splitlines():
        m = _VARIABLE.match(line)
        if m is None:
            raise SimError(f"{path}: unparsed variable line {line!r}")
        names.append(m.group(2))
    words = values.split()
    if len(words) != len(names) + 1:
        raise SimError(f"{path}: {len(names)} variables and {len(words) - 1} values")
    v = np.full(nodes, math.nan)
    v[0] = 0.0
    for name, word in zip(names, words[1:]):
        m = re.fullmatch(r"v\(n(\d+)\)", name)
        if m is None:
            continue   # a source's branch current
        k = int(m.group(1))
        if not 0 < k < nodes or not math.isnan(v[k]):
            raise SimError(f"{path}: node {name} out of range or given twice")
        try:
            v[k] = float(word)
        except ValueError:
            raise SimError(f"{path}: {name} = {word!r} is not a number") from None
    lost = int(np.sum(~np.isfinite(v[needed])))
    if lost:
        raise SimError(f"{path}: {lost} nodes of the deck without a finite voltage")
    return v


@dataclass(frozen=True)
class GridReading:
    """The figures of one net read on the grid: each device's drop, the worst of each layer."""
    net: str
    drops: Mapping[str, float]                 # device -> V
    worst: Mapping[str, cd.Figure]             # layer -> its worst figure (ratio to the rating)


def contact_drops(devices: Sequence[str], contact_v: np.ndarray) -> dict[str, float]:
    """Each device's drop: the largest |V| over its contacts (contact k belongs to devices[k])."""
    drops: dict[str, float] = {}
    for device, volts in zip(devices, contact_v):
        drops[device] = max(drops.get(device, 0.0), abs(float(volts)))
    return drops


def read(g: GridNet, v: np.ndarray, tech: cd.Tech) -> GridReading:
    flow = (v[g.res_a] - v[g.res_b]) / g.ohms
    drops = contact_drops(g.contact_device, v[list(g.contact_node)])
    figures: list[cd.Figure] = []
    # Cuts: each its own current.
    for k, (x, y) in g.cut_xy.items():
        ma = abs(float(flow[k])) * 1e3
        figures.append(cd.Figure(g.net, g.layer[k], ma, "mA", ma / tech.cut_limit[g.layer[k]], x, y))
    # Metal cells: the currents across each face, +x (+y) into the high cell.
    cells = sorted(g.cell_size)
    index = {n: i for i, n in enumerate(cells)}
    near_x, far_x, near_y, far_y = (np.zeros(len(cells)) for _ in range(4))
    metal = g.axis >= 0
    for k in np.flatnonzero(metal):
        lo, hi = int(g.face_lo[k]), int(g.face_hi[k])
        if g.axis[k] == 0:
            far_x[index[lo]] += flow[k]
            near_x[index[hi]] += flow[k]
        else:
            far_y[index[lo]] += flow[k]
            near_y[index[hi]] += flow[k]
    size = np.array([g.cell_size[n] for n in cells])
    density = cd.piece_density(near_x, far_x, near_y, far_y, size[:, 0], size[:, 1])
    for i in np.flatnonzero(density > 0):
        m = g.cell_metal[cells[i]]
        figures.append(cd.Figure(g.net, m, float(density[i]), "mA/um", float(density[i]) / tech.metal_limit[m],
                                 float(size[i, 2]), float(size[i, 3])))
    return GridReading(g.net, drops, cd.worst_by_layer(figures))


def solve(layout: kdb.Layout, cell: kdb.Cell, net: str, currents: Sequence[cd.TerminalCurrent],
          boxes: Mapping[str, kdb.Box], tech: cd.Tech, folder: Path) -> GridReading:
    """The net on the grid, solved by ngspice in `folder`, and read."""
    g = grid_net(layout, cell, net, currents, boxes, tech)
    run = run_and_parse(deck(g), folder)
    if run.scalars["nodes"] != g.nodes:
        raise SimError(f"{folder}: the deck was written for another grid")
    return read(g, read_op_raw(Path(folder) / RAW, g.nodes, np.union1d(g.res_a, g.res_b)), tech)


# ----------------------------------------------------------------------------- agreement

@dataclass(frozen=True)
class Agreement:
    """One figure of the gate read twice: by the solver and on the grid."""
    net: str
    figure: str          # "drop <device>" or the layer whose worst it is
    unit: str
    solver: float
    grid: float
    solver_ratio: float  # to the rating (a drop has none: nan)
    grid_ratio: float
    where: str

    @property
    def nil(self) -> bool:
        """Both readings under NIL_RATIO of the rating: no current worth a ratio reaches it."""
        return self.solver_ratio < NIL_RATIO and self.grid_ratio < NIL_RATIO

    @property
    def agrees(self) -> bool:
        if self.nil:
            return True
        lo, hi = sorted((abs(self.solver), abs(self.grid)))
        return math.isfinite(lo) and math.isfinite(hi) and lo > 0 and hi / lo <= AGREEMENT

    def record(self) -> dict:
        return {"net": self.net, "figure": self.figure, "unit": self.unit, "solver": self.solver,
                "grid": self.grid, "solver_ratio": self.solver_ratio, "grid_ratio": self.grid_ratio,
                "where": self.where, "nil": self.nil, "agrees": self.agrees}


def agreements(solved: cd.NetResult, grid: GridReading) -> list[Agreement]:
    """Every figure the gate reports of a net against its second reading: each device's drop (and
    so the net's worst), and the worst of each layer. A figure one reading has and the other
    lacks disagrees."""
    out = []
    solver_drops = {d.device: d.drop_v for d in solved.drops}
    for device in sorted(set(solver_drops) | set(grid.drops)):
        out.append(Agreement(solved.net, f"drop {device}", "V", solver_drops.get(device, math.nan),
                             grid.drops.get(device, math.nan), math.inf, math.inf, device))
    for layer in sorted(set(solved.worst) | set(grid.worst)):
        s, g = solved.worst.get(layer), grid.worst.get(layer)
        out.append(Agreement(solved.net, layer, (s or g).unit, s.value if s else math.nan, g.value if g else math.nan,
                             s.ratio if s else math.inf, g.ratio if g else math.inf,
                             f"solver ({s.x_um:.2f}, {s.y_um:.2f}) um, grid ({g.x_um:.2f}, {g.y_um:.2f}) um"
                             if s and g else "read by one of the two only"))
    return out


def second_reading(result: cd.EmResult, currents: Path, boxes: Path, tech: cd.Tech, folder: Path) -> list[Agreement]:
    """Every net the gate solved, read again on the grid (one run folder a net under `folder`),
    each figure against the gate's; a net that cannot be read again raises."""
    layout, cell = read_layout(result.gds, result.top)
    terms = cd.read_currents(currents)
    box_of = cd.read_contact_boxes(boxes, result.top, layout.dbu)
    out: list[Agreement] = []
    for solved in result.nets:
        out += agreements(solved, solve(layout, cell, solved.net, terms, box_of, tech, Path(folder) / solved.net))
    return out
