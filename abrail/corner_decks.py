"""Every deck that names a corner simulates that corner's models: the corner probe
(abrail.sim.corner_probe) over every deck the blocks' plans write.

The decks are written by the plans' own code, not by a copy of it: ldo_core's benches
(abrail.sim.characterize's deck lists) over the conditions of its sim, corners, mc and pexsim
steps, its terminal-current operating points (abrail.sim.terminal_currents) at the em step's
conditions, and the full grid (abrail.grid's first plan, every family at one condition of each of
its 225 corners and at each transient condition: the loads and input voltages of a corner change
its sources, never its library lines), on the schematic and the extracted view; the bandgap's
every bench (abrail.blocks.bandgap_benches.jobs_for, its sign-off's kinds and its Monte Carlo).
For each corner, the section of each corner library that its decks simulated is held against
the section the corner names, and its name must begin with its MOS corner; every corner a
block's runs must cover (`BlockDecks.corners`) must be named by its decks. The temperatures too:
each deck names those its analyses run at (`Deck.temps_c`), which must be those its plan names
(an ldo_core deck's corner's temperature, which a corner's name ends with; a bandgap deck's own,
over the range or at its corner's), and its temperature program (abrail.sim.temperature_probe)
must run its analyses at them in ngspice. Any deck, line, reference or kit file the probe cannot
read is a failure.

    python3 -m abrail.corner_decks [--store DIR] [--json PATH]

prints the section each distinct line simulated, one line a corner, and every problem; it exits
non-zero on any problem. --store keeps the probe's runs in DIR and reads a run of the very same
deck from it again (the planted cases' copies share the control's store).
"""
from __future__ import annotations

import argparse
import json
import re
import sys
import tempfile
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Iterator

from abrail.kit import KitError
from abrail.sim import corner_probe as cp
from abrail.sim import temperature_probe as tp
from abrail.sim.corner_probe import Library, ProbeError
from abrail.sim.corners import LOAD_MIN_MA, Corner
from abrail.sim.ngspice import Deck


@dataclass(frozen=True)
class DeckUse:
    """One deck a plan writes: its block, the run that writes it, the condition it is filed
    under, the corner of that condition, the deck's name and the `.lib` line of each library
    it loads (or why they could not be read); the temperatures the deck names for its analyses
    (`Deck.temps_c`), those its plan names (`named_temps`), and its temperature program
    (abrail.sim.temperature_probe, or why it could not be read)."""
    block: str
    plan: str
    label: str
    corner: Corner
    deck: str
    lines: tuple[tuple[Library, str], ...]
    error: str = ""
    temps: tuple[float, ...] = ()
    named_temps: tuple[float, ...] = ()
    program: str = ""
    program_error: str = ""

    def __post_init__(self):
        if bool(self.lines) == bool(self.error):
            raise ValueError("a deck use holds its lines or why they could not be read, not both")
        if not self.temps or not self.named_temps:
            raise ValueError("a deck use holds the temperatures its deck and its plan name")
        if bool(self.program) == bool(self.program_error):
            raise ValueError("a deck use holds its temperature program or why it could not be read, not both")


def use_of(block: str, plan: str, label: str, corner: Corner, deck: Deck, own: frozenset[str],
           named_temps: tuple[float, ...] | None = None) -> DeckUse:
    """The deck as its plan uses it; `named_temps`: the temperatures the plan names for the deck's
    analyses, by default its corner's alone."""
    temps = dict(temps=deck.temps_c, named_temps=named_temps or (corner.temp_c,))
    try:
        temps |= dict(program=tp.program(deck.text))
    except ProbeError as exc:
        temps |= dict(program_error=str(exc))
    try:
        lines = tuple(cp.deck_lines(deck.text, own).items())
        return DeckUse(block, plan, label, corner, deck.name, lines, **temps)
    except ProbeError as exc:
        return DeckUse(block, plan, label, corner, deck.name, (), str(exc), **temps)


def _includes(*paths: Path) -> frozenset[str]:
    return frozenset(str(p.resolve()) for p in paths)


# ---- The plans ------------------------------------------------------------------------------

def _grid_plan():
    """The full grid's first plan, every family at one condition of each corner and at each
    condition where it runs the transients (its second pass runs every family at a grid condition)."""
    from abrail import grid
    from abrail.sim.characterize import ALL_FAMILIES
    first = grid.first_plan()
    plan, seen = {}, set()
    for cond, fams in first.items():
        if cond.corner not in seen or fams == ALL_FAMILIES:
            seen.add(cond.corner)
            plan[cond] = ALL_FAMILIES
    return plan


def ldo_core_decks(work: Path) -> Iterator[DeckUse]:
    from abrail.blocks import ldo_core
    from abrail.blocks import ldo_core_flow as flow
    from abrail.sim import benches, hand_benches
    from abrail.sim import characterize as ch
    from abrail.sim import terminal_currents as tc
    from abrail.sim.benches import DutView, NetlistView
    from abrail.sim.corners import monte_carlo_conditions, remaining_corner_conditions, short_form_conditions
    block = ldo_core.NAME
    params = ldo_core.LdoCoreParams()
    setup = params.bench_setup()
    paths = {NetlistView.SCHEMATIC: work / f"{block}.spice", NetlistView.EXTRACTED: work / f"{block}.extracted.spice"}
    duts = {v: DutView(v, p, block, ldo_core.PINS) for v, p in paths.items()}
    own = _includes(*paths.values())
    mc = {**ch.uniform_plan(monte_carlo_conditions(), flow.MC_FAMILIES), flow.MC_NOMINAL: flow.MC_FAMILIES}
    plans = (("sim", NetlistView.SCHEMATIC, ch.uniform_plan(short_form_conditions())),
             ("corners", NetlistView.SCHEMATIC, ch.uniform_plan(remaining_corner_conditions())),
             ("mc", NetlistView.SCHEMATIC, mc),
             ("pexsim", NetlistView.EXTRACTED, ch.uniform_plan(short_form_conditions())),
             ("full", NetlistView.SCHEMATIC, _grid_plan()),
             ("full", NetlistView.EXTRACTED, _grid_plan()))
    for name, view, plan in plans:
        dut = duts[view]
        for cond, fams in plan.items():
            # As abrail.sim.characterize.characterize files them: the condition's benches under
            # its label, the load's benches under its supply at the lightest load.
            fams = ch._loop_families(dut, fams)
            for deck in ch._condition_decks(dut, setup, cond, (), fams):
                yield use_of(block, name, cond.label, cond.corner, deck, own)
            for deck in ch._supply_decks(dut, setup, cond.at_load(LOAD_MIN_MA), fams):
                yield use_of(block, name, cond.supply_label, cond.corner, deck, own)
            # The kick follows Tian's probe, timed to the loop it found; its library lines are
            # those of any timing.
            if {ch.Family.LOOP, ch.Family.SECOND} <= fams:
                yield use_of(block, name, cond.label, cond.corner, benches.kick_deck(dut, setup, cond), own)
    # The hand analysis's feedback bench, on the sim step's copy with the gate as a pin.
    gate_copy = work / f"{block}_gate.spice"
    gate_dut = DutView(NetlistView.SCHEMATIC, gate_copy, f"{block}_gate", (*ldo_core.PINS, ldo_core.GATE))
    for cond in short_form_conditions():
        deck = hand_benches.feedback_deck(gate_dut, setup, cond, ldo_core.GATE)
        yield use_of(block, "sim", cond.label, cond.corner, deck, _includes(*paths.values(), gate_copy))
    devices = ldo_core.devices(params)
    for cond in flow.em_conditions():
        deck = tc.deck(duts[NetlistView.SCHEMATIC], setup, cond, devices)
        yield use_of(block, "em", cond.label, cond.corner, deck, own)


def bandgap_decks(work: Path) -> Iterator[DeckUse]:
    from abrail.blocks import bandgap as bg
    from abrail.blocks import bandgap_benches as bb
    net, loop = bb.write_views(work / bg.NAME)
    own = _includes(net, loop)
    # The sign-off's sim kinds and its mc step's.
    kinds = bb.SIGNOFF_KINDS | {"montecarlo"}
    # A bandgap deck runs the temperatures its bench names (over the range, or at its corner's):
    # the plan's temperatures are the deck's own, and ngspice is held to them.
    for job in bb.jobs_for(bg.BandgapParams(), net, loop, work / bg.NAME / "runs", kinds):
        yield use_of(bg.NAME, job.kind, job.cond.label, job.cond.corner, job.deck, own, job.deck.temps_c)
    # The second wave's decks (they run where a figure is extreme): each kind at the short benches'
    # corners, and the Monte Carlo's at its corner.
    from abrail.blocks import bandgap_second as second
    from abrail.sim import reference as ref
    p = bg.BandgapParams()
    b = second.Bench(bb.ref_bench(net), loop, f"{bg.NAME}_loop", bb.npn_names(net.read_text()), 2 ** p.trim_bits)
    ats = [second.At(ref.RefCondition(c, p.default_code), ref.ROOM_C, ref.START_RAMPS_S[0]) for c in ref.EXTREMES]
    for kind in second.Kind:
        for at in ats if kind is not second.Kind.SWEPT else [second.At(ref.RefCondition(bb.MISMATCH, p.default_code,
                                                                                            seed=1))]:
            deck = second.deck_for(kind, b, at, (ref.ROOM_C,), ref.PSR_FREQS_HZ[0])
            yield use_of(bg.NAME, kind.value, at.cond.label, at.cond.corner, deck, own, deck.temps_c)


def ldo_core_corners() -> frozenset[str]:
    """The corners ldo_core's runs must write decks for: every MOS corner at -40, 27 and 125 degC,
    the full grid's, and the Monte Carlo's."""
    from abrail.sim.corners import FULL_CORNERS, TYPICAL_MISMATCH, grid_corners
    return frozenset(c.name for c in (*FULL_CORNERS, *grid_corners(), TYPICAL_MISMATCH))


def bandgap_corners() -> frozenset[str]:
    """Every MOS, bipolar and resistor section crossed, and the Monte Carlo's corner."""
    from abrail.blocks import bandgap_benches as bb
    from abrail.sim import reference as ref
    return frozenset(c.name for c in (*ref.every_corner(), bb.MISMATCH))


@dataclass(frozen=True)
class BlockDecks:
    """A block's decks, and the corners its runs must write them for (a corner no deck names is
    a corner never run)."""
    decks: Callable[[Path], Iterator[DeckUse]]
    corners: Callable[[], frozenset[str]]


# Every registered block (tests/test_corner_decks.py holds that none is left out).
BLOCKS: dict[str, BlockDecks] = {"ldo_core": BlockDecks(ldo_core_decks, ldo_core_corners),
                                 "bandgap": BlockDecks(bandgap_decks, bandgap_corners)}


def every_deck(work: Path) -> list[DeckUse]:
    return [u for b in BLOCKS.values() for u in b.decks(work)]


# ---- The judgment ---------------------------------------------------------------------------

@dataclass(frozen=True)
class CornerRow:
    block: str
    corner: str
    plans: tuple[str, ...]
    decks: int
    named: tuple[tuple[str, str], ...]       # (library file, the section the corner names)
    simulated: tuple[tuple[str, str], ...]   # (library file, what its decks' lines simulated)
    problems: tuple[str, ...]
    temp_c: float = 0.0                      # the corner's temperature
    ran_at: tuple[float, ...] = ()           # every temperature its decks' analyses ran at, by the probe

    @property
    def ok(self) -> bool:
        return not self.problems


@dataclass(frozen=True)
class Outcome:
    rows: tuple[CornerRow, ...]
    lines: tuple[tuple[str, str, str], ...]   # (line, what it simulated, its figures against typical)
    problems: tuple[str, ...]

    @property
    def ok(self) -> bool:
        return not self.problems and bool(self.rows)

    def record(self) -> dict:
        return {"ok": self.ok, "problems": list(self.problems),
                "lines": [{"line": ln, "simulated": s, "shifts": f} for ln, s, f in self.lines],
                "corners": [{"block": r.block, "corner": r.corner, "plans": list(r.plans), "decks": r.decks,
                             "named": dict(r.named), "simulated": dict(r.simulated), "temp_c": r.temp_c,
                             "ran_at": list(r.ran_at), "ok": r.ok,
                             "problems": list(r.problems)}
                            for r in self.rows]}


def _sample(names: set[str]) -> str:
    ordered = sorted(names)
    return ", ".join(ordered[:4]) + (f" and {len(ordered) - 4} more" if len(ordered) > 4 else "")


_NAMED_TEMP = re.compile(r"^(m?)(\d+)$")


def _temperature_in_name(name: str) -> float | None:
    """The temperature a corner's name ends with (`ss_125`, `ff_m40`), or None for a name that
    ends with none (the bandgap's `tt_typ_typ`)."""
    m = _NAMED_TEMP.match(name.split("_")[-1])
    return None if m is None else (-1.0 if m[1] else 1.0) * float(m[2])


def _temperature_problems(block: str, corner: Corner, group: list[DeckUse], temp_runs: tp.ProgramRuns) -> list[str]:
    """A corner's decks against the temperatures their plans name, and by simulation of their
    temperature programs, against what ngspice ran them at."""
    name = corner.name
    problems = []
    in_name = _temperature_in_name(name)
    if in_name is not None and in_name != corner.temp_c:
        problems.append(f"{block} {name}: the name says {in_name:g} degC, the corner is at {corner.temp_c:g}")
    by_why: dict[str, set[str]] = defaultdict(set)
    for u in group:
        if u.program_error:
            by_why[f"the temperature probe cannot read the deck: {u.program_error}"].add(f"{u.plan}/{u.deck}")
            continue
        if u.temps != u.named_temps:
            by_why[f"the deck names {_temps(u.temps)} degC for its analyses; its plan names "
                   f"{_temps(u.named_temps)}"].add(f"{u.plan}/{u.deck}")
        why = temp_runs.problems.get((u.program, u.temps))
        if why is None:
            why = "its temperature program was not run"
        if why:
            by_why[why].add(f"{u.plan}/{u.deck}")
    for why, decks in sorted(by_why.items()):
        problems.append(f"{block} {name}: {len(decks)} decks ({_sample(decks)}): {why}")
    return problems


def _temps(temps: tuple[float, ...]) -> str:
    return ", ".join(f"{t:g}" for t in temps)


def judge(uses: list[DeckUse], runs: cp.ProbeRuns, params: dict | None,
          corners: dict[str, frozenset[str]], temp_runs: tp.ProgramRuns) -> Outcome:
    """Each corner's decks against the sections and the temperature the corner names (see the
    module's text), and each block's corners (`corners`) against those its decks name."""
    problems: list[str] = []
    for block, names in corners.items():
        missing = names - {u.corner.name for u in uses if u.block == block}
        if missing:
            problems.append(f"{block}: no deck names the corners {_sample(set(missing))}")
    if params is None:
        problems.append("the kit's corner libraries could not be read: nothing is held against the kit")
    else:
        try:
            problems += cp.reference_problems(runs.refs, params)
        except ProbeError as exc:
            problems.append(f"the kit's section parameters: {exc}")
    for line, why in runs.failed.items():
        problems.append(f"the probe of `{line}` could not run: {why}")
    identified = {}
    for line, figs in runs.figures.items():
        lib = cp.library_of(line)
        identified[line] = cp.identify(figs, runs.refs.get(lib, {}))
    typical = {lib: runs.refs.get(lib, {}).get(lib.typical) for lib in Library}

    def shifts(line: str) -> str:
        figs, typ = runs.figures.get(line), typical[cp.library_of(line)]
        return cp.shifts(figs, typ) if figs is not None and typ is not None else "no figures"

    groups: dict[tuple[str, str], list[DeckUse]] = defaultdict(list)
    for u in uses:
        groups[(u.block, u.corner.name)].append(u)
    rows = []
    for (block, name), group in groups.items():
        corners = set(u.corner for u in group)
        row_problems = []
        if len(corners) > 1:
            row_problems.append(f"{block} {name}: {len(corners)} different corners bear this name")
        corner = group[0].corner
        if name.split("_")[0] != corner.mos.name.lower():
            row_problems.append(f"{block} {name}: the name does not begin with its MOS corner "
                                f"{corner.mos.name.lower()}")
        for error in sorted({u.error for u in group if u.error}):
            decks = {u.deck for u in group if u.error == error}
            row_problems.append(f"{block} {name}: the probe cannot read {_sample(decks)}: {error}")
        simulated = []
        for lib in Library:
            by_line: dict[str, list[str]] = defaultdict(list)
            for u in group:
                for l2, line in u.lines:
                    if l2 is lib:
                        by_line[line].append(f"{u.plan}/{u.deck}")
            named = cp.named_section(corner, lib)
            seen = []
            for line, decks in sorted(by_line.items()):
                ident = identified.get(line)
                seen.append(ident.text() if ident else "not simulated")
                if ident is None:
                    row_problems.append(f"{block} {name}: `{line}` ({_sample(set(decks))}) was not simulated")
                elif ident.section is not named or ident.mismatch != corner.mismatch:
                    why = f" ({ident.note})" if ident.note else ""
                    row_problems.append(
                        f"{block} {name}: {len(decks)} decks ({_sample(set(decks))}) load {lib.value} as `{line}`, "
                        f"which simulated {ident.text()}{why} ({shifts(line)}); the corner names "
                        f"{cp.section_text(named, corner.mismatch)}")
            simulated.append((lib.value, " | ".join(dict.fromkeys(seen)) or "nothing"))
        row_problems += _temperature_problems(block, corner, group, temp_runs)
        ran_at = sorted({t for u in group if u.program and not temp_runs.problems.get((u.program, u.temps), "x")
                         for t in u.temps})
        names = tuple((lib.value, cp.section_text(cp.named_section(corner, lib), corner.mismatch)) for lib in Library)
        rows.append(CornerRow(block, name, tuple(sorted({u.plan for u in group})), len(group), names,
                              tuple(simulated), tuple(row_problems), corner.temp_c, tuple(ran_at)))
        problems += row_problems
    if not rows:
        problems.append("no deck that names a corner was found")
    lines = tuple((line, identified[line].text() if line in identified else "could not run", shifts(line))
                  for line in sorted({ln for u in uses for _, ln in u.lines} | set(runs.figures)))
    return Outcome(tuple(rows), lines, tuple(problems))


def probe(work: Path, store: Path, workers: int) -> Outcome:
    uses = every_deck(work)
    lines = sorted({line for u in uses for _, line in u.lines})
    runs = cp.run_lines(lines, store, workers)
    temp_runs = tp.run_programs(sorted({(u.program, u.temps) for u in uses if u.program}), store, workers)
    try:
        params = cp.read_kit_params()
    except (ProbeError, KitError):
        params = None
    return judge(uses, runs, params, {name: b.corners() for name, b in BLOCKS.items()}, temp_runs)


def print_outcome(out: Outcome) -> None:
    print(f"== corner probe: what each library line simulated ({cp.INSTANCES} instances a device, "
          f"{cp.PROBE_TEMP_C:g} degC), against the typical section ==")
    for line, simulated, shifts in out.lines:
        print(f"  {line:40s} {simulated:22s} {shifts}")
    print("== corner probe: the sections each corner's decks simulated "
          f"({', '.join(lib.value.removesuffix('.lib') for lib in Library)}) ==")
    for r in out.rows:
        sections = " ".join(s.replace(" with mismatch", "+mm") for _, s in r.simulated)
        print(f"  {r.block:9s} {r.corner:28s} {r.decks:5d} decks  {sections:62s} "
              f"{_temps(r.ran_at) or '-':>14s} degC  {'as named' if r.ok else 'NOT AS NAMED'}")
    for p in out.problems:
        print(f"PROBLEM: {p}")
    print(f"corner probe: {len(out.rows)} corners, {sum(r.decks for r in out.rows)} decks, "
          f"{len(out.lines)} library lines: {'every corner simulated its own sections' if out.ok else 'FAILED'}")


def main(argv: list[str] | None = None) -> int:
    from abrail.steps import workers
    ap = argparse.ArgumentParser(prog="abrail.corner_decks", description=__doc__.split("\n\n")[0])
    ap.add_argument("--store", type=Path, help="keep the probe's runs here and read a run of the same deck again")
    ap.add_argument("--json", type=Path, help="write the outcome here")
    args = ap.parse_args(argv)
    with tempfile.TemporaryDirectory(prefix="corner_decks_") as tmp:
        store = args.store or Path(tmp) / "runs"
        out = probe(Path(tmp) / "views", store, workers())
    print_outcome(out)
    if args.json:
        args.json.write_text(json.dumps(out.record(), indent=1))
    return 0 if out.ok else 1


if __name__ == "__main__":
    sys.exit(main())
