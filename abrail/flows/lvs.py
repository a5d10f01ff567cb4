"""The kit's KLayout LVS deck: a runner and a strict parser.

run_lvs.py exits 0 on a mismatch too, so the verdict comes from the .lvsdb: every circuit
pair must match, no device or net may be left unpaired, no `M(E B('...'))` error entry
(port-name errors appear only there) may be present, the layout netlist must hold devices,
and the run's own log, in a folder used once, must report the match.
"""
from __future__ import annotations

import re
import tempfile
import time
from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as kdb

from abrail.flows.drc import run_logged
from abrail import kit
from abrail.layout.kit import deck_runner

# A hang guard only: LVS of ldo_core took 13 s, of its wrapper 15 s, on two cores (the sign-off
# of 2026-12-17); a run that takes this long has hung, and a hang is a failure.
TIMEOUT_S = 1200
# An error-severity log entry of the comparer, e.g. M(E B('Port mismatch \'A\' vs. \'B\'')).
_ERROR_ENTRY = re.compile(r"M\(E\s+B\('((?:[^'\\]|\\.)*)'\)")
_ANY_ERROR_ENTRY = re.compile(r"M\(E\s")
# The cross-reference section of one circuit pair, whose log holds its error entries.
_XREF_CIRCUIT = re.compile(r"^\s*X\((\S+)\s+(\S+)")
_PORT_MISMATCH = re.compile(r"Port mismatch '([^']*)' vs\. '([^']*)'")
MATCH_LINE = "Congratulations! Netlists match."


class LvsParseError(RuntimeError):
    """The LVS database is missing, unreadable or incomplete."""


@dataclass(frozen=True)
class CircuitVerdict:
    layout: str | None
    schematic: str | None
    status: str
    layout_devices: int
    schematic_devices: int


@dataclass(frozen=True)
class Mismatch:
    """One device, net, pin or subcircuit that the comparer did not match, named on each side
    (None where that side has no counterpart); a port-name error entry is a pin."""
    circuit: str
    kind: str
    layout: str | None
    schematic: str | None
    status: str

    def __post_init__(self):
        if self.kind not in MISMATCH_KINDS:
            raise ValueError(f"{self.kind!r} is not one of {MISMATCH_KINDS}")
        if self.layout is None and self.schematic is None:
            raise ValueError("a mismatch names at least one side")

    def names(self) -> frozenset[str]:
        return frozenset(n.upper() for n in (self.layout, self.schematic) if n)


MISMATCH_KINDS = ("circuit", "device", "net", "pin", "subcircuit")


@dataclass(frozen=True)
class LvsResult:
    layout: Path
    netlist: Path
    run_dir: Path
    returncode: int | None
    seconds: float
    circuits: tuple[CircuitVerdict, ...]
    problems: tuple[str, ...]   # every reason for a failure; empty only on a clean match
    mismatches: tuple[Mismatch, ...] = ()
    deck: str = ""              # the kit's runner script that made the database

    @property
    def passed(self) -> bool:
        return not self.problems and self.returncode == 0 and bool(self.circuits)

    def summary(self) -> str:
        if self.passed:
            return f"LVS clean: {len(self.circuits)} circuits match in {self.seconds:.0f} s"
        return "LVS FAILED: " + "; ".join(self.problems or ("no verdict",))


def _devices(circuit) -> int:
    return sum(1 for _ in circuit.each_device())


def _status_name(status) -> str:
    return str(status).split(".")[-1]


def error_entries(text: str) -> list[str]:
    """The comparer's error-severity entries in an .lvsdb text, as problems."""
    messages = _ERROR_ENTRY.findall(text)
    found = [f"error entry: {msg.replace(chr(92), '')}" for msg in messages]
    unread = len(_ANY_ERROR_ENTRY.findall(text)) - len(messages)
    if unread:
        found.append(f"{unread} error entries in a form this parser does not read")
    return found


def port_mismatches(text: str) -> list[Mismatch]:
    """The port-name error entries of an .lvsdb text, each as a pin mismatch of the circuit
    whose cross-reference section holds it (layout name first, as the comparer writes it)."""
    out = []
    circuit = ""
    for line in text.splitlines():
        head = _XREF_CIRCUIT.match(line)
        if head:
            circuit = head.group(1)
        for msg in _ERROR_ENTRY.findall(line):
            port = _PORT_MISMATCH.search(msg.replace(chr(92), ""))
            if port:
                out.append(Mismatch(circuit, "pin", port.group(1), port.group(2), "PortMismatch"))
    return out


def parse_lvsdb(path: Path) -> tuple[tuple[CircuitVerdict, ...], list[str], list[Mismatch]]:
    """Circuit verdicts, problems and every item not matched, from an .lvsdb; raises
    LvsParseError if it cannot be read."""
    path = Path(path)
    if not path.is_file():
        raise LvsParseError(f"no LVS database at {path}")
    text = path.read_text(errors="replace")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except Exception as exc:  # KLayout raises its own RuntimeError subclasses on bad input
        raise LvsParseError(f"{path}: unreadable LVS database ({exc})") from exc
    xref, layout_nl, schem_nl = lvs.xref(), lvs.netlist(), lvs.reference
    if xref is None or layout_nl is None or schem_nl is None:
        raise LvsParseError(f"{path}: the database lacks the layout netlist, the reference or the cross-reference")

    problems: list[str] = []
    mismatches: list[Mismatch] = []
    verdicts = []
    match = kdb.NetlistCrossReference.Match
    for pair in xref.each_circuit_pair():
        lay, sch = pair.first(), pair.second()
        verdict = CircuitVerdict(lay.name if lay else None, sch.name if sch else None, _status_name(pair.status()),
                                 _devices(lay) if lay else 0, _devices(sch) if sch else 0)
        verdicts.append(verdict)
        if lay is None or sch is None:
            problems.append(f"circuit {verdict.layout or verdict.schematic} has no counterpart")
            mismatches.append(Mismatch(verdict.layout or verdict.schematic, "circuit", verdict.layout,
                                       verdict.schematic, verdict.status))
            continue
        if pair.status() != match:
            problems.append(f"circuit {lay.name}/{sch.name}: {verdict.status}")
            mismatches.append(Mismatch(lay.name, "circuit", lay.name, sch.name, verdict.status))
        for kind, pairs in (("device", xref.each_device_pair(pair)), ("net", xref.each_net_pair(pair)),
                            ("pin", xref.each_pin_pair(pair)), ("subcircuit", xref.each_subcircuit_pair(pair))):
            for p in pairs:
                if p.status() != match:
                    a, b = p.first(), p.second()
                    item = Mismatch(lay.name, kind, a.expanded_name() if a else None,
                                    b.expanded_name() if b else None, _status_name(p.status()))
                    mismatches.append(item)
                    problems.append(f"{lay.name}: {kind} {item.layout or '-'} / "
                                    f"{item.schematic or '-'}: {item.status}")
    if not verdicts:
        problems.append("the cross-reference holds no circuit pair")
    for side, netlist in (("layout", layout_nl), ("schematic", schem_nl)):
        for c in netlist.each_circuit():
            if _devices(c) == 0 and not any(True for _ in c.each_subcircuit()):
                problems.append(f"{side} circuit {c.name} holds no device and no subcircuit (a black box)")
    if sum(_devices(c) for c in layout_nl.each_circuit()) == 0:
        problems.append("the layout netlist holds no device")
    if sum(_devices(c) for c in schem_nl.each_circuit()) == 0:
        problems.append("the schematic netlist holds no device")
    problems += error_entries(text)
    mismatches += port_mismatches(text)
    return tuple(verdicts), problems, mismatches


def parse_lvs_run(layout: Path, netlist: Path, run_dir: Path, returncode: int | None,
                  seconds: float) -> LvsResult:
    problems: list[str] = []
    if returncode is None:
        problems.append("the LVS run timed out")
    elif returncode != 0:
        problems.append(f"run_lvs.py exited with {returncode}")
    stem = Path(layout).name.split(".")[0]  # the deck names its files after the layout's base name
    circuits: tuple[CircuitVerdict, ...] = ()
    mismatches: list[Mismatch] = []
    try:
        circuits, found, mismatches = parse_lvsdb(run_dir / f"{stem}.lvsdb")
        problems += found
    except LvsParseError as exc:
        problems.append(str(exc))
    log = run_dir / f"{stem}.log"
    log_text = log.read_text(errors="replace") if log.is_file() else ""
    if log_text.count(MATCH_LINE) != 1:
        problems.append(f"{log.name}: the match line appears {log_text.count(MATCH_LINE)} times, not once")
    return LvsResult(Path(layout), Path(netlist), run_dir, returncode, seconds, circuits, tuple(problems),
                     tuple(mismatches))


def run_lvs(layout: Path, netlist: Path, work: Path, timeout_s: float = TIMEOUT_S) -> LvsResult:
    """Run the kit's LVS (deep mode) of `layout` against the CDL `netlist` in a new folder under `work`."""
    layout, netlist = Path(layout).resolve(), Path(netlist).resolve()
    for f in (layout, netlist):
        if not f.is_file():
            raise FileNotFoundError(f)
    script = deck_runner("lvs")
    python = kit.python_exe()
    Path(work).mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=f"lvs_{layout.stem}_", dir=Path(work).resolve()))
    cmd = [python, str(script), f"--layout={layout}", f"--netlist={netlist}", f"--run_dir={run_dir}",
           "--run_mode=deep"]
    start = time.monotonic()
    returncode = run_logged(cmd, run_dir, run_dir / "runner.out", timeout_s)
    return replace(parse_lvs_run(layout, netlist, run_dir, returncode, time.monotonic() - start), deck=str(script))
