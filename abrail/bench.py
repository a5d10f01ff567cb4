"""Any regulator on this kit against the specification table, on the project's own benches.

    python3 -m abrail.bench --netlist reg.spice --subckt vendor_ldo \
        --pin VIN=VDD_HV --pin VOUT=OUT --pin VSENSE=FB --pin GND=AVSS \
        [--pin VREF=REF --vref 0.6] [--pin IBIAS=IB --ibias-ua 2 [--ibias-out]] [--vout-window LOW:HIGH]
        [--conditions typical|short|corners]

(`make bench NETLIST=... SUBCKT=... PINS="VIN=VDD_HV VOUT=OUT ..."` calls the same.) Each
`--pin` maps one of the specification's roles to a port of the subcircuit; a role left out gets no
bench source (no current is forced into an open pin), and a port without a role is left open.
VIN, VOUT and GND are needed; without VSENSE the loop cannot be broken where the benches break
it, and the loop-gain benches do not run (the phase margin is then not measured). The
regulator is judged as it is, with its own reference, bias and trim: no row waits for a block
of this project.
"""
from __future__ import annotations

import argparse
import json
import re
import sys
from pathlib import Path

from abrail.sim.benches import BenchSetup, DutView, NetlistView, Role
from abrail.sim.characterize import ALL_FAMILIES, Family, characterize, uniform_plan
from abrail.sim.corners import TYPICAL, remaining_corner_conditions, short_form_conditions

# typical: tt 27 degC at both ends of the load, enough for a regulator whose figures no corner
# moves (a macro model of ideal elements); short: the short form of CI; corners: every MOS corner.
CONDITION_SETS = {"typical": lambda: tuple(c for c in short_form_conditions() if c.corner is TYPICAL),
                  "short": short_form_conditions,
                  "corners": lambda: short_form_conditions() + remaining_corner_conditions()}


class BenchError(ValueError):
    """The netlist or the pin map cannot be benched as given."""


def subckt_ports(netlist: Path, subckt: str) -> tuple[str, ...]:
    """The ports of one .subckt line (continuation lines joined), in order."""
    text = Path(netlist).read_text()
    joined = re.sub(r"\n\+", " ", text)
    for line in joined.splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == subckt.lower():
            return tuple(w for w in words[2:] if "=" not in w)
    raise BenchError(f"{netlist}: no .subckt {subckt}")


def parse_pins(pins: list[str]) -> tuple[tuple[Role, str], ...]:
    out = []
    for item in pins:
        role, sep, port = item.partition("=")
        if not sep or not port or role.upper() not in Role.__members__:
            raise BenchError(f"--pin {item!r}: give ROLE=PORT with ROLE one of {', '.join(Role.__members__)}")
        out.append((Role[role.upper()], port))
    return tuple(out)


def dut_of(netlist: Path, subckt: str, pins: list[str], view: NetlistView = NetlistView.SCHEMATIC) -> DutView:
    ports = subckt_ports(netlist, subckt)
    roles = parse_pins(pins)
    # Port names compare as ngspice compares them, without case.
    by_upper = {p.upper(): p for p in ports}
    resolved = []
    for role, port in roles:
        if port.upper() not in by_upper:
            raise BenchError(f"{subckt} has no port {port} (its ports: {' '.join(ports)})")
        resolved.append((role, by_upper[port.upper()]))
    return DutView(view, Path(netlist), subckt, ports, tuple(resolved))


def run(dut: DutView, setup: BenchSetup, conditions, out: Path, workers: int,
        families: frozenset[Family] = ALL_FAMILIES) -> dict:
    """The benches at every condition, and the record the report reads."""
    from abrail.steps import sim_record
    plan = uniform_plan(conditions, families)
    ch = characterize(dut, setup, plan, out / "sim", workers=workers, keep_going=True, progress="bench")
    return sim_record(dut.view.value, dut.netlist, plan, ch)


def parse_window(text: str | None):
    """The output window the regulator states (LOW:HIGH in volts), or the specification's."""
    from abrail.report import OutputWindow
    if text is None:
        return OutputWindow.of_specification()
    low, sep, high = text.partition(":")
    try:
        return OutputWindow(float(low), float(high), f"the regulator's stated window, --vout-window {text}")
    except ValueError as exc:
        raise BenchError(f"--vout-window {text!r}: give LOW:HIGH in volts, 0 < LOW < HIGH ({exc})") from exc


def judge_record(sim: dict, window=None):
    """The verdict of a bench record. A figure taken where the output lies outside the window
    (the specification's when none is given) is undecided."""
    from abrail.report import OutputWindow, collect_measurements, judge_record as judge_collected
    from abrail.unmet import CATALOGUE_IDS
    return judge_collected(collect_measurements([sim], None, window or OutputWindow.of_specification()),
                           CATALOGUE_IDS)


def undecided_lines(verdicts) -> list[str]:
    """For each row left without a decided figure, why: the first reason, and how many more the
    row's notes (in bench.json's verdict) hold."""
    from abrail.verdict import Status
    lines = []
    for v in verdicts:
        if v.status is not Status.NOT_MET or v.worst is not None:
            continue
        reasons = [n.removeprefix("undecided: ") for n in v.notes
                   if n.startswith(("no valid figure at ", "undecided: "))]
        more = f" (and {len(reasons) - 1} more)" if len(reasons) > 1 else ""
        lines.append(f"  {v.row_id} undecided: {reasons[0] if reasons else 'no reason recorded'}{more}")
    return lines


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="abrail.bench", description=__doc__.split("\n\n")[0])
    ap.add_argument("--netlist", required=True, type=Path)
    ap.add_argument("--subckt", required=True)
    ap.add_argument("--pin", action="append", default=[], metavar="ROLE=PORT")
    ap.add_argument("--vref", type=float, help="the bench's reference voltage, with a VREF pin")
    ap.add_argument("--ibias-ua", type=float, help="the bench's bias current, with an IBIAS pin")
    ap.add_argument("--ibias-out", action="store_true",
                    help="the bias current flows out of the IBIAS pin (into the block by default)")
    ap.add_argument("--vout-window", metavar="LOW:HIGH",
                    help="the output window the regulator states, in volts (the specification's "
                         "output voltage row by default): a figure taken where the output lies outside "
                         "it is undecided")
    ap.add_argument("--conditions", choices=sorted(CONDITION_SETS), default="short")
    ap.add_argument("--families", default=",".join(sorted(f.value for f in ALL_FAMILIES)))
    ap.add_argument("--out", type=Path, default=Path("build/bench"))
    args = ap.parse_args(argv)
    from abrail.steps import fresh, workers
    from abrail.verdict import format_verdict_table
    try:
        window = parse_window(args.vout_window)
        dut = dut_of(args.netlist, args.subckt, args.pin)
        setup = BenchSetup(args.vref, args.ibias_ua, not args.ibias_out)
        sim = run(dut, setup, CONDITION_SETS[args.conditions](), fresh(args.out), workers(),
                  frozenset(Family(f) for f in args.families.split(",")))
    except (BenchError, ValueError, OSError) as exc:
        print(f"abrail.bench: FAILED: {exc}", file=sys.stderr)
        return 1
    (args.out / "bench.json").write_text(json.dumps(sim, indent=1))
    print(f"{args.subckt} ({args.netlist}) against the specification table, "
          f"{len(sim['conditions'])} conditions:")
    verdicts = judge_record(sim, window)
    print(format_verdict_table(verdicts))
    for line in undecided_lines(verdicts):
        print(line)
    for f in sim["failures"]:
        print(f"  failed: {f['bench']} at {f['condition']}: {f['error']}")
    if not dut.has(Role.VSENSE):
        print("  no VSENSE pin: the loop-gain benches did not run, the phase margin is not measured")
    return 1 if sim["failures"] else 0


if __name__ == "__main__":
    sys.exit(main())
