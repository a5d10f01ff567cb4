"""Parasitic extraction (R and C) of a block's GDS with Magic and the kit's tech.

The runner writes a Tcl script, runs Magic under a watchdog and returns the raw netlist with
the .ext and .res.ext it came from. The parser reads that netlist and checks it; its capacitors
are written again from the .ext (with_ext_capacitance: extresist's own netlist turns couplings
into capacitance to ground) and the resistor network's quick nodes are taken out
(reduce_network); the result is written as a netlist that a bench calls exactly like the
schematic subcircuit: the same name and the schematic's port order, connected by name (Magic
writes the ports in label order).

Magic writes one device per finger (w per finger, no ng or m), the poly resistors as
`X.. rhigh l= w=` and the MIM as `X.. cap_cmim l= w=`; the kit's models take those as they are.
Three fix-ups are applied to what Magic writes, recorded in the output's header:
- the capacitors of nodes with no DC path (only capacitors on them) are dropped. Magic gives a
  poly resistor's body a node of its own; ngspice's operating point then fails at that node
  (singular matrix), and the resistor model carries the body capacitance itself;
- rppd, rhigh and rsil get postsim=1, the models' switch that leaves out the head
  capacitance and contact resistance an extractor reports itself;
- a net named gnd (any case) is renamed: ngspice reads gnd as its node 0 even as a subckt's
  port, which would tie the block's ground pin to the bench's ground.
"""
from __future__ import annotations

import contextlib
import fcntl
import heapq
import math
import os
import re
import shutil
import signal
import subprocess
import time
from collections import Counter, defaultdict
from dataclasses import dataclass, field, replace
from pathlib import Path
from types import MappingProxyType
from typing import Mapping, Sequence

import numpy as np

from abrail import kit
from abrail.flows.magic_ext import ExtCaps, ExtError, Piece, read_ext, read_res_ext
from abrail.flows.magic_ext import net_of_piece as net_of  # the net of a piece: OUT.t2 -> OUT

TCL_TEMPLATE = Path(__file__).with_name("magic_extract.tcl")
DONE_MARKER = "ABRAIL-PEX-DONE"

# Terminals of the kit's subcircuits, to catch a device Magic wrote with a terminal missing.
DEVICE_PINS = {
    "sg13_lv_nmos": 4, "sg13_lv_pmos": 4, "sg13_hv_nmos": 4, "sg13_hv_pmos": 4,
    "rppd": 3, "rhigh": 3, "rsil": 3, "cap_cmim": 2,
}
POLY_RESISTORS = ("rppd", "rhigh", "rsil")
# Magic extracts npn13G2 with the emitter on a node of its own (not connected to the Metal1
# above it), le and we swapped, and no Nx (one device for any Nx, while the model's current
# scales with Nx only): the result would simulate and be wrong.
REFUSED_MODELS = {m: f"Magic drops the {m} emitter connection and its Nx"
                  for m in ("npn13g2", "npn13g2l", "npn13g2v")}

_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
_SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
           "p": 1e-12, "f": 1e-15, "a": 1e-18}
_NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*",
                     re.IGNORECASE)


class PexError(RuntimeError):
    """The extraction did not give a usable netlist."""


def spice_value(text: str) -> float:
    """A SPICE number with its scale suffix (1.5f, 2.2k, 3meg, 1e-15)."""
    match = _NUMBER.fullmatch(text)
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    scale = _SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    value = float(match.group(1)) * scale
    if not math.isfinite(value):
        raise ValueError(f"not a finite SPICE number: {text!r}")
    return value


# ----------------------------------------------------------------------------- runner

@dataclass(frozen=True)
class MagicSettings:
    """How Magic runs. timeout_s is a hang guard only (extresist has been seen to hang for more
    than ten minutes, and a hang is a failure); the extraction of ldo_core takes about 2 s."""
    timeout_s: float = 300.0
    resistance: bool = True
    tolerance: float = 10.0
    executable: str = "magic"

    def __post_init__(self):
        if not self.timeout_s > 0:
            raise ValueError("the watchdog needs a positive time limit")
        if not self.tolerance > 0:
            raise ValueError("extresist tolerance must be positive")


@dataclass(frozen=True)
class MagicRun:
    netlist: Path
    log: Path
    seconds: float
    ext: Path               # the cell's .ext: every capacitance, couplings included
    res_ext: Path | None    # extresist's network nodes, when resistance was extracted

    def __post_init__(self):
        if not self.netlist.is_file():
            raise PexError(f"{self.netlist}: Magic wrote no netlist (log: {self.log})")
        for f in (self.ext, self.res_ext):
            if f is not None and not f.is_file():
                raise PexError(f"{f}: Magic wrote no {f.name.split('.', 1)[1]} file (log: {self.log})")


# Magic walks its hash tables in the order of heap addresses, so the order of its extracted
# network, the names extresist gives the pieces of a net and the last digit of a summed
# capacitance change from run to run (three runs of one GDS gave three netlists here). Every
# input of the process is therefore pinned, and one GDS gives one netlist:
# - address-space randomisation off (setarch -R);
# - a fixed environment (Tcl copies it onto the heap);
# - one fixed working folder with fixed file names (the length of the working path moved the
#   heap: the same GDS extracted in folders of two path lengths gave two netlists);
# - a fixed seed for Magic's random numbers (the kit's magicrc seeds them from the clock).
# Runs share the folder one at a time, under a lock.
PINNED_FOLDER = Path("/tmp") / f"abrail-magic-{os.getuid()}"
PINNED_ENV_PATH = "/usr/local/bin:/usr/bin:/bin"
PINNED_SEED = 1
PINNED_GDS = "layout.gds"


def _pinned_command(tool: str, rc_file: Path, script: str) -> list[str]:
    setarch = shutil.which("setarch")
    if setarch is None:
        raise PexError("setarch is not on PATH: Magic cannot run with address randomisation off")
    return [setarch, os.uname().machine, "-R", tool, "-dnull", "-noconsole", "-rcfile", str(rc_file), script]


def run_magic(gds: Path, top: str, run_dir: Path,
              settings: MagicSettings = MagicSettings()) -> MagicRun:
    """Extract the cell `top` of `gds`; Magic's netlist, log and script end up in the fresh
    folder `run_dir`."""
    gds = Path(gds).resolve()
    run_dir = Path(run_dir).resolve()
    if not _NAME.fullmatch(top):
        raise PexError(f"{top!r}: the top cell name must be an identifier (it names the subckt)")
    if not gds.is_file():
        raise PexError(f"{gds}: no such GDS file")
    # A reused folder could hand back an old netlist as if this run had written it.
    if run_dir.exists() and any(run_dir.iterdir()):
        raise PexError(f"{run_dir}: the run folder must be new or empty")
    tool = shutil.which(settings.executable)
    if tool is None:
        raise PexError(f"{settings.executable}: Magic is not installed or not on PATH")
    try:
        rc_file = kit.magicrc()
        pdk_root = kit.root().parent
    except kit.KitError as err:
        raise PexError(f"the kit's Magic tech: {err}") from err
    run_dir.mkdir(parents=True, exist_ok=True)

    out_name = f"{top}.magic.spice"
    script = "\n".join([
        f"random seed {PINNED_SEED}",
        f"set pex(gds) {PINNED_GDS}",
        f"set pex(top) {top}",
        f"set pex(out) {out_name}",
        f"set pex(resist) {int(settings.resistance)}",
        f"set pex(tolerance) {settings.tolerance:g}",
        f"source {TCL_TEMPLATE.name}",
        ""])
    env = {"HOME": "/nonexistent", "PATH": PINNED_ENV_PATH, "PDK_ROOT": str(pdk_root), "PDK": kit.PDK_NAME}
    command = _pinned_command(tool, rc_file, "extract.tcl")
    with _pinned_folder() as work:
        shutil.copyfile(gds, work / PINNED_GDS)
        shutil.copyfile(TCL_TEMPLATE, work / TCL_TEMPLATE.name)
        (work / "extract.tcl").write_text(script)
        log = work / "magic.log"
        start = time.monotonic()
        with log.open("w") as log_file:
            proc = subprocess.Popen(command, cwd=work, env=env, stdin=subprocess.DEVNULL,
                                    stdout=log_file, stderr=subprocess.STDOUT, start_new_session=True)
            try:
                code = proc.wait(timeout=settings.timeout_s)
            except subprocess.TimeoutExpired:
                os.killpg(proc.pid, signal.SIGKILL)
                proc.wait()
                code = None
        seconds = time.monotonic() - start
        for name in ("extract.tcl", "magic.log", out_name, f"{top}.ext", f"{top}.res.ext"):
            if (work / name).is_file():
                shutil.copyfile(work / name, run_dir / name)
    log = run_dir / "magic.log"
    out = run_dir / out_name
    text = log.read_text(errors="replace")
    if code is None:
        raise PexError(f"Magic hung: no end after {settings.timeout_s:g} s (log: {log})")
    if code < 0:
        raise PexError(f"Magic crashed with signal {-code} (log: {log})")
    if code != 0:
        raise PexError(f"Magic failed with exit code {code} (log: {log}):\n{_tail(text)}")
    if DONE_MARKER not in text or "Error parsing" in text:
        raise PexError(f"Magic stopped before the end of the script (log: {log}):\n{_tail(text)}")
    return MagicRun(out, log, seconds, run_dir / f"{top}.ext",
                    run_dir / f"{top}.res.ext" if settings.resistance else None)


@contextlib.contextmanager
def _pinned_folder():
    """The one working folder of every Magic run of this user, emptied, held under a lock."""
    lock = PINNED_FOLDER.with_suffix(".lock")
    with lock.open("w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            if PINNED_FOLDER.exists():
                shutil.rmtree(PINNED_FOLDER)
            PINNED_FOLDER.mkdir()
            yield PINNED_FOLDER
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def _tail(text: str, lines: int = 15) -> str:
    return "\n".join(text.splitlines()[-lines:])


# ----------------------------------------------------------------------------- parser

@dataclass(frozen=True)
class Element:
    name: str
    nodes: tuple[str, ...]
    model: str | None   # None for R and C
    value: float | None  # ohms or farads for R and C
    text: str           # the whole line as Magic wrote it (continuations joined)


@dataclass(frozen=True)
class PexNetlist:
    """One extracted subcircuit, checked: every expected port is there and reaches a device
    terminal, there is at least one device, and nothing refers to the bench's ground."""
    path: Path
    subckt: str
    ports: tuple[str, ...]            # in Magic's order
    expected_ports: tuple[str, ...]   # in the order the bench uses
    elements: tuple[Element, ...]
    capacitance: str = "as Magic wrote it"  # where the C elements come from, for the header
    reduction: str = "none"                 # which nodes of the resistor network were taken out
    devices: Mapping[str, int] = field(init=False)
    resistors: int = field(init=False)
    capacitors: int = field(init=False)
    floating_nodes: frozenset[str] = field(init=False)

    def __post_init__(self):
        devices = Counter(e.model for e in self.elements if e.model is not None)
        object.__setattr__(self, "devices", MappingProxyType(dict(devices)))
        object.__setattr__(self, "resistors", sum(e.name[0] in "Rr" for e in self.elements))
        object.__setattr__(self, "capacitors",
                           sum(e.name[0] in "Cc" and e.value > 0 for e in self.elements))
        dc_nodes = set(self.ports)
        for e in self.elements:
            if e.name[0] not in "Cc":
                dc_nodes.update(e.nodes)
        object.__setattr__(self, "floating_nodes", frozenset(
            n for e in self.elements if e.name[0] in "Cc" for n in e.nodes if n not in dc_nodes))

        if not self.expected_ports or len(set(self.expected_ports)) != len(self.expected_ports):
            raise PexError(f"{self.expected_ports}: no ports, or a port named twice")
        missing = [p for p in self.expected_ports if p not in self.ports]
        if missing:
            raise PexError(f"{self.path}: subckt {self.subckt} has no port {', '.join(missing)} "
                           f"(Magic wrote {' '.join(self.ports) or 'no ports'})")
        if not self.devices:
            raise PexError(f"{self.path}: no devices in subckt {self.subckt}")
        for model, why in REFUSED_MODELS.items():
            if model in self.devices:
                raise PexError(f"{self.path}: {why}; its extraction cannot be used")
        if any("0" in e.nodes for e in self.elements):
            raise PexError(f"{self.path}: elements on global node 0: the substrate is on no "
                           "labelled net (tie it with a ptap1 to a labelled VSS)")
        self._check_ports_reach_devices()

    def _gnd_renames(self) -> dict[str, str]:
        nodes = set(self.ports) | {n for e in self.elements for n in e.nodes}
        rename = {n: f"{n}_net" for n in sorted(nodes) if n.lower() == "gnd"}
        clash = nodes.intersection(rename.values())
        if clash:
            raise PexError(f"{self.path}: cannot rename the gnd net, {', '.join(clash)} exists")
        return rename

    def _check_ports_reach_devices(self):
        """Each port must reach a device terminal through metal (R elements): a port that
        only has capacitors is cut off, as Magic's npn emitter is."""
        parent: dict[str, str] = {}

        def find(n: str) -> str:
            root = n
            while parent.get(root, root) != root:
                root = parent[root]
            while n != root:
                parent[n], n = root, parent[n]
            return root

        for e in self.elements:
            if e.name[0] in "Rr":
                parent[find(e.nodes[0])] = find(e.nodes[1])
        terminals = {find(n) for e in self.elements if e.model is not None for n in e.nodes}
        cut = [p for p in self.expected_ports if find(p) not in terminals]
        if cut:
            raise PexError(f"{self.path}: port {', '.join(cut)} reaches no device terminal")

    def cap_between(self, a: str, b: str) -> float:
        """Parasitic capacitance in F between the nets a and b (all pieces of each net)."""
        return sum(e.value for e in self.elements if e.name[0] in "Cc"
                   and {net_of(e.nodes[0]), net_of(e.nodes[1])} == {a, b})

    def write(self, out: Path, name: str | None = None) -> Path:
        """The fixed-up subckt as `<name>__magic`, its elements in a canonical order, and
        `<name>` with the expected port order calling it by name. Magic's ports that are not
        expected stay nets inside `<name>`."""
        name = name or self.subckt
        if not _NAME.fullmatch(name):
            raise PexError(f"{name!r}: a subckt name must be an identifier")
        inner = f"{name}__magic"
        rename = self._gnd_renames()
        body = []
        dropped = 0
        for e in self.elements:
            if e.name[0] in "Cc" and self.floating_nodes.intersection(e.nodes):
                dropped += 1
                continue
            tokens = e.text.split()
            tokens[1:1 + len(e.nodes)] = [rename.get(n, n) for n in e.nodes]
            if e.model in POLY_RESISTORS and "postsim=" not in e.text.lower():
                tokens.append("postsim=1")
            body.append(" ".join(tokens))
        # A canonical order: devices, then resistors, then capacitors, each sorted by its line.
        body.sort(key=lambda line: ("XRC".find(line[0].upper()), line))
        magic_ports = " ".join(rename.get(p, p) for p in self.ports)
        ports = " ".join(rename.get(p, p) for p in self.expected_ports)
        header = [
            f"* {name}: extracted with Magic from {self.path.name} (subckt {self.subckt})",
            f"* devices: {', '.join(f'{m} {n}' for m, n in sorted(self.devices.items()))}",
            f"* parasitics: {self.resistors} R, {self.capacitors} C; capacitance {self.capacitance}",
            f"* network reduction: {self.reduction}",
            f"* fix-ups: dropped {dropped} C on {len(self.floating_nodes)} nodes with no DC path;"
            " postsim=1 on poly resistors; gnd renamed: "
            + (", ".join(f"{a} -> {b}" for a, b in rename.items()) or "none"),
        ]
        lines = header + ["", f".subckt {inner} {magic_ports}", *body, f".ends {inner}",
                          "", f".subckt {name} {ports}", f"Xpex {magic_ports} {inner}",
                          f".ends {name}", ""]
        out = Path(out)
        out.write_text("\n".join(lines))
        return out


def _logical_lines(text: str) -> list[str]:
    """Lines with `+` continuations joined, comments and `$` tails removed."""
    lines: list[str] = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise PexError("a continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def _element(line: str) -> Element:
    tokens = line.split()
    kind = tokens[0][0].upper()
    if kind in "RC":
        if len(tokens) < 4:
            raise ValueError("fewer than two nodes and a value")
        return Element(tokens[0], tuple(tokens[1:3]), None, spice_value(tokens[3]), line)
    if kind in "XMQD":
        params = [i for i, t in enumerate(tokens) if "=" in t]
        end = params[0] if params else len(tokens)
        if end < 3:
            raise ValueError("no nodes or no model")
        model = tokens[end - 1].lower()
        nodes = tuple(tokens[1:end - 1])
        for t in tokens[end:]:
            key, _, value = t.partition("=")
            if not key or not value:
                raise ValueError(f"a broken parameter {t!r}")
        pins = DEVICE_PINS.get(model)
        if pins is not None and len(nodes) != pins:
            raise ValueError(f"{model} with {len(nodes)} terminals, the kit's has {pins}")
        return Element(tokens[0], nodes, model, None, line)
    raise ValueError(f"an element of kind {kind} that Magic does not write")


def parse_netlist(path: Path, top: str, ports: Sequence[str]) -> PexNetlist:
    """Read Magic's ngspice netlist of the cell `top` and check it against `ports`."""
    path = Path(path)
    if not path.is_file():
        raise PexError(f"{path}: no extracted netlist")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise PexError(f"{path}: the extracted netlist is empty")
    lines = _logical_lines(text)
    start = [i for i, line in enumerate(lines)
             if line.lower().startswith(".subckt ") and line.split()[1] == top]
    if len(start) != 1:
        raise PexError(f"{path}: {'no' if not start else 'more than one'} subckt {top}")
    head = start[0]
    ends = [i for i in range(head + 1, len(lines)) if lines[i].lower().split()[0] == ".ends"]
    if not ends:
        raise PexError(f"{path}: subckt {top} has no .ends: the netlist is truncated")
    magic_ports = tuple(lines[head].split()[2:])
    elements = []
    for line in lines[head + 1:ends[0]]:
        if line.startswith("."):
            raise PexError(f"{path}: unexpected {line.split()[0]} inside subckt {top}")
        try:
            elements.append(_element(line))
        except ValueError as err:
            raise PexError(f"{path}: a broken element line ({err}): {line}") from None
    return PexNetlist(path, top, magic_ports, tuple(ports), tuple(elements))


# ----------------------------------------------------------------------------- capacitance

def with_ext_capacitance(net: PexNetlist, caps: ExtCaps,
                         pieces: Mapping[str, tuple[Piece, ...]] | None) -> PexNetlist:
    """`net` with its capacitors written again from the .ext: every coupling between two nets
    stays a coupling, one capacitor a pair of nets, and every net's capacitance to substrate
    goes to the substrate net's own node (its pin), as Magic's netlist without resistance has
    them. A net that extresist split into pieces (`pieces`, from the .res.ext) takes a coupling
    on the pair of pieces, one of each net, nearest each other, and its capacitance to substrate
    on its piece with the largest share of the net's capacitance. Spread over the pieces, the
    same capacitances made the extracted benches four times slower (thousands of capacitors
    between pieces); what lumping them moves is bounded, and printed, by each capacitor times
    the resistance from its piece to the farthest piece of its net (`lumping_bound`)."""
    known = set(net.ports) | {n for e in net.elements for n in e.nodes}

    def pieces_of(node: str) -> tuple[Piece, ...]:
        found = (pieces or {}).get(node[:-1] if node.endswith("#") else node)
        return found or (Piece(node, 0.0, caps.nodes[node].place),)

    def nearest_pair(a: tuple[Piece, ...], b: tuple[Piece, ...]) -> tuple[str, str]:
        pa = np.array([(p.place.x, p.place.y) for p in a])
        pb = np.array([(q.place.x, q.place.y) for q in b])
        d2 = ((pa[:, None, :] - pb[None, :, :]) ** 2).sum(axis=2)
        best = d2.min()
        # ties by name, so that one .ext gives one netlist
        return min((a[i].name, b[k].name) for i, k in zip(*np.nonzero(d2 == best)))

    lumped: dict[tuple[str, str], float] = defaultdict(float)
    own = [p for p in pieces_of(caps.substrate) if p.name == caps.substrate]
    substrate = own[0].name if own else min(p.name for p in pieces_of(caps.substrate))
    for node in caps.nodes.values():
        if node.name != caps.substrate and node.substrate_f > 0:
            heaviest = min(pieces_of(node.name), key=lambda p: (-p.weight_f, p.name)).name
            lumped[tuple(sorted((heaviest, substrate)))] += node.substrate_f
    for c in caps.couplings:
        if c.farads > 0:
            lumped[tuple(sorted(nearest_pair(pieces_of(c.a), pieces_of(c.b))))] += c.farads

    elements = [e for e in net.elements if e.name[0] not in "Cc"]
    for k, ((a, b), farads) in enumerate(sorted(lumped.items())):
        lost = {a, b} - known
        if lost:
            raise PexError(f"{net.path}: the .ext gives capacitance to {', '.join(sorted(lost))}, "
                           "which the netlist does not hold")
        elements.append(Element(f"C{k}", (a, b), None, farads, f"C{k} {a} {b} {farads * 1e15:.6g}f"))
    n_coupled = sum(1 for (a, b) in lumped if caps.substrate not in {net_of(a), net_of(b)})
    out = replace(net, elements=tuple(elements))
    bound_s, where = lumping_bound(out)
    return replace(out, capacitance=f"from {caps.path.name} ({len(caps.couplings)} couplings kept between nets "
                                    f"as {n_coupled} capacitors; each net's capacitance to substrate on "
                                    f"{caps.substrate}; lumped, moving at most {bound_s * 1e12:.3g} ps "
                                    f"of delay, at {where})")


def lumping_bound(net: PexNetlist) -> tuple[float, str]:
    """The largest capacitor times the resistance along the resistors from its node to the
    farthest node of that node's net (an upper bound of the delay that placing it there rather
    than anywhere else on the net can move), and the capacitor's node."""
    adj: dict[str, list[tuple[str, float]]] = defaultdict(list)
    for e in net.elements:
        if e.name[0] in "Rr" and len({net_of(n).rstrip("#") for n in e.nodes}) == 1:
            a, b = e.nodes
            adj[a].append((b, e.value))
            adj[b].append((a, e.value))
    reach: dict[str, float] = {}

    def farthest(start: str) -> float:
        if start not in reach:
            dist, todo = {start: 0.0}, [(0.0, start)]
            while todo:
                d, n = heapq.heappop(todo)
                if d > dist[n]:
                    continue
                for m, r in adj[n]:
                    if d + r < dist.get(m, math.inf):
                        dist[m] = d + r
                        heapq.heappush(todo, (d + r, m))
            reach[start] = max(dist.values())
        return reach[start]

    worst = (0.0, "no capacitor")
    for e in net.elements:
        if e.name[0] in "Cc":
            for node in e.nodes:
                worst = max(worst, (e.value * farthest(node), node))
    return worst


# ----------------------------------------------------------------------------- reduction

# A node of the resistor network is taken out when its time constant, its capacitance over its
# conductance, is below this: a pole of 160 GHz and up, far past every bench (the loop crosses
# unity near a MHz, the fastest edge is a nanosecond). Wide straps and via arrays split into
# thousands of such nodes (the strapped pass device: 10,006 resistors) and made the extracted
# benches twenty times slower.
QUICK_TAU_S = 1e-12
# Nodes with more neighbours than this stay: taking one out joins every pair of its neighbours.
MAX_DEGREE = 30


def reduce_network(net: PexNetlist, tau_s: float = QUICK_TAU_S, max_degree: int = MAX_DEGREE) -> PexNetlist:
    """`net` with its quick nodes taken out, one at a time, fewest neighbours first (TICER's
    elimination): a node that is no port and no device terminal, with a time constant under
    `tau_s` and at most `max_degree` resistor neighbours, is replaced by a conductance
    g_i g_k / G between each pair of its neighbours (exact at DC), and its capacitors move to
    its most conductive neighbour (every pair of nets keeps its total capacitance; what moves is
    within the node's time constant). Parallel resistors are merged on the way."""
    keep = set(net.ports) | {n for e in net.elements if e.model is not None for n in e.nodes}
    g: dict[str, dict[str, float]] = defaultdict(dict)
    caps: dict[str, dict[str, float]] = defaultdict(dict)
    others = []
    for e in net.elements:
        a, b = e.nodes[:2] if e.model is None else (None, None)
        if e.model is not None:
            others.append(e)
        elif a == b:
            continue  # a resistor or capacitor with both ends on one node does nothing
        elif e.name[0] in "Rr":
            if not e.value > 0:
                raise PexError(f"{net.path}: a resistor of {e.value} ohm: {e.text}")
            for x, y in ((a, b), (b, a)):
                g[x][y] = g[x].get(y, 0.0) + 1.0 / e.value
        else:
            for x, y in ((a, b), (b, a)):
                caps[x][y] = caps[x].get(y, 0.0) + e.value

    def quick(n: str) -> bool:
        if n in keep or not g[n] or len(g[n]) > max_degree:
            return False
        return sum(caps[n].values()) < tau_s * sum(g[n].values())

    heap = [(len(g[n]), n) for n in sorted(g) if quick(n)]
    heapq.heapify(heap)
    gone = set()
    while heap:
        degree, n = heapq.heappop(heap)
        if n in gone or degree != len(g[n]) or not quick(n):
            continue
        gone.add(n)
        near = g.pop(n)
        total = sum(near.values())
        for i in near:
            del g[i][n]
        names = sorted(near)
        for x, i in enumerate(names):
            for k in names[x + 1:]:
                add = near[i] * near[k] / total
                g[i][k] = g[i].get(k, 0.0) + add
                g[k][i] = g[k].get(i, 0.0) + add
        # Its capacitors go whole to its most conductive neighbour: spread in proportion, they
        # multiplied into thousands between the kept nodes (the benches four times slower).
        closest = min(names, key=lambda i: (-near[i], i))
        for j, c in caps.pop(n, {}).items():
            del caps[j][n]
            if j != closest:
                caps[closest][j] = caps[closest].get(j, 0.0) + c
                caps[j][closest] = caps[j].get(closest, 0.0) + c
        for i in names:
            if quick(i):
                heapq.heappush(heap, (len(g[i]), i))

    elements = list(others)
    pairs = sorted({tuple(sorted((a, b))) for a in g for b in g[a]})
    elements += [Element(f"R{k}", (a, b), None, 1.0 / g[a][b], f"R{k} {a} {b} {1.0 / g[a][b]:.6g}")
                 for k, (a, b) in enumerate(pairs)]
    pairs = sorted({tuple(sorted((a, b))) for a in caps for b in caps[a]})
    elements += [Element(f"C{k}", (a, b), None, caps[a][b], f"C{k} {a} {b} {caps[a][b] * 1e15:.6g}f")
                 for k, (a, b) in enumerate(pairs)]
    return replace(net, elements=tuple(elements),
                   reduction=f"{len(gone)} quick nodes taken out (time constant under {tau_s:g} s, "
                             f"at most {max_degree} neighbours)")


# ----------------------------------------------------------------------------- both

@dataclass(frozen=True)
class PexResult:
    netlist: Path        # to include in a bench: subckt `name` with the expected port order
    extracted: PexNetlist
    run: MagicRun

    def __post_init__(self):
        if not self.netlist.is_file():
            raise PexError(f"{self.netlist}: the bench netlist was not written")


def extract(gds: Path, top: str, run_dir: Path, ports: Sequence[str], name: str | None = None,
            settings: MagicSettings = MagicSettings()) -> PexResult:
    """Run Magic on `gds`, check what it wrote and write `<run_dir>/<name>.pex.spice`,
    whose subckt `name` (default `top`) has `ports` in this order."""
    run = run_magic(gds, top, run_dir, settings)
    try:
        caps = read_ext(run.ext)
        pieces = read_res_ext(run.res_ext) if run.res_ext else None
    except ExtError as err:
        raise PexError(str(err)) from err
    extracted = reduce_network(with_ext_capacitance(parse_netlist(run.netlist, top, ports), caps, pieces))
    if settings.resistance and extracted.resistors == 0:
        raise PexError(f"{run.netlist}: no parasitic resistance was extracted (log: {run.log})")
    if extracted.capacitors == 0:
        raise PexError(f"{run.netlist}: no parasitic capacitance was extracted")
    out = extracted.write(Path(run_dir) / f"{name or top}.pex.spice", name)
    return PexResult(out, extracted, run)
