"""Records of each step, the verdict over both netlist views, and the printed report: ldo_core's
part (report_ldo_core, its sections and its BlockOutcome) and the project's part over every block
of a run (print_project: the project's design targets, one line a block, the one unmet list).

The verdict judges every figure of the schematic and of the extracted netlist together: a row
is met only when both views meet it at every condition run. A figure whose second, independent
reading disagrees is undecided, and an undecided figure is never a pass.
"""
from __future__ import annotations

import json
import math
from collections.abc import Mapping, Sequence
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from abrail import faults as planted
from abrail.analysis import hand
from abrail.blocks.outcome import BlockOutcome
from abrail.flows.drc import table_problems as drc_table_problems
from abrail.flows.drc_deck import KitDeckError, kit_deck
from abrail.sim.benches import LINE_STEP_EDGES, NetlistView
from abrail.sim.characterize import Characterization
from abrail.sim.corners import FULL_CORNERS, CapCorner, MosCorner, ResCorner, short_form_conditions
from abrail.spec import RowKind, check_against_text, read_spec_text, row_by_id
from abrail.steps import record_plan
from abrail.targets import format_target_table
from abrail.unmet import (Category, UnmetItem, check_catalogue_against_text, format_unmet, load_built,
                          unmet_items)
from abrail.faults import LVS_RUNS
from abrail.verdict import (MET_ROWS_PATH, Measurement, MetRecord, RowVerdict, Status, format_columns,
                            format_verdict_table, judge, load_met_rows, ratchet_failures, write_met_rows)

# Bench quantities that are rows of the specification table, by row id.
ROW_OF_QUANTITY = {
    "vout": "vout_trimmed", "iq": "iq_total", "phase_margin": "phase_margin",
    "psr_10hz": "psr_10hz", "psr_100khz": "psr_100khz", "psr_1mhz": "psr_1mhz",
    "load_regulation": "load_regulation", "undershoot": "undershoot_1_5ma",
    "startup_time": "startup_time", "output_noise": "output_noise",
}
# Figures that are no row of the specification, printed at their worst.
OTHER_FIGURES = (("ugf", False), ("gain_margin", False), ("sensitivity_peak", True), ("crossings", True),
                 ("loop_gain_dc", False), ("line_step", True))
# The figures the full-run record keeps at their worst on each view, beside the rows' worst.
FULL_RUN_OTHER_FIGURES = (("gain_margin", False), ("sensitivity_peak", True), ("phase_margin", False),
                          ("crossings", True))
BLOCK_NAME = "ldo_core"
# The specification's CI list: 30 fixed-seed Monte Carlo runs.
MONTE_CARLO_RUNS = 30
SIM_RECORDS = ("schematic", "corners", "extracted", "montecarlo")
VIEW_TITLES = {
    "schematic": "schematic netlist, short form (typical and two extreme corners, 0.1 and 10 mA)",
    "corners": "schematic netlist, the rest of the corners (every MOS corner at -40, 27, 125 degC), 0.1 and 10 mA",
    "extracted": "extracted netlist (R and C), short form",
    "montecarlo": "schematic netlist, mismatch at typical, 30 fixed seeds, 0.1 mA",
}
# Rows read once a supply (a corner and an input voltage, the load swept or stepped) rather
# than once a condition.
PER_SUPPLY_QUANTITIES = {"load_regulation", "undershoot"}
# The bench family that measures each quantity: a row is expected at a condition only when its
# family ran there.
FAMILY_OF_QUANTITY = {
    "vout": None, "iq": None, "phase_margin": "loop", "psr_10hz": "psr", "psr_100khz": "psr",
    "psr_1mhz": "psr", "load_regulation": "regulation", "undershoot": "transient",
    "startup_time": "transient", "output_noise": "noise",
}
# A cross-check on a quantity that is not a row makes these rows' figures undecided: the loop's
# stability read twice (Nyquist and a kick) stands behind its phase margin.
CHECK_FEEDS = {"ugf": "phase_margin", "gain_margin": "phase_margin", "crossings": "phase_margin",
               "stable": "phase_margin", "undershoot_at": "undershoot_1_5ma"}

# ----------------------------------------------------------------------------- hand analysis

def hand_checks(params, ch: Characterization, feedback: Mapping[str, tuple]) -> list[dict]:
    """The hand model at every condition, held against the Tian loop gain, the feedback
    admittance into the held gate (condition -> (freq, Y)) and the .ac PSR."""
    out = []
    for cond in short_form_conditions():
        label = cond.label
        model = hand.analyse(ch.op_values[label], beta=params.beta, c_out=params.cout_farad,
                             c2=params.c2_farad, c_miller=params.miller_farad,
                             mirror_ratio=params.vccs_mirror_ratio)
        freq, t = ch.loop_gain[label]
        f_y, y = feedback[label]
        if len(f_y) != len(freq) or not np.allclose(f_y, freq):
            raise ValueError(f"{label}: the feedback admittance and the loop gain were swept over other frequencies")
        sim_psr = next(r.value for r in ch.readings if r.quantity == "psr_10hz" and r.condition == label)
        out += [dict(c, condition=label) for c in hand.compare(model, freq, t, sim_psr, y)]
    return out


# Every term of the catalogue's hand-analysis item, as the comparisons that show it.
HAND_TERMS = {"A0": ("a0_db",), "wp1": ("wp1_hz", "dominant_pole_hz"), "wp2": ("wp2_hz",), "wZ": ("wz_hz",),
              "PSR": ("psr_10hz_db", "psr_paper_db")}


def hand_missing(rows: list[dict]) -> str:
    """What of the hand analysis is not shown against ngspice ('' when all is): each term of
    HAND_TERMS needs its comparisons at every condition, and each that gates must agree; the
    specification's PSR ~ 1/(A beta) must have been compared, agreeing or not (its miss is listed
    by hand_misses)."""
    rows = [r for r in rows if r["quantity"] != "model"]
    if not rows:
        return "no comparison was run"
    conditions = sorted({r["condition"] for r in rows})
    out = []
    for term, quantities in HAND_TERMS.items():
        for q in quantities:
            mine = {r["condition"]: r for r in rows if r["quantity"] == q}
            absent = [c for c in conditions if c not in mine]
            if absent:
                out.append(f"{term} ({q}) not compared at {', '.join(absent)}")
            bad = [c for c, r in mine.items() if r.get("gates", True) and not r["agrees"]]
            if bad:
                out.append(f"{term} ({q}) disagrees at {', '.join(sorted(bad))}")
    out += [f"{r['quantity']} disagrees at {r['condition']}" for r in rows
            if r.get("gates", True) and not r["agrees"] and not any(r["quantity"] in q for q in HAND_TERMS.values())]
    return "; ".join(out)


def hand_misses(rows: list[dict]) -> list[UnmetItem]:
    """The comparisons of the hand analysis that gate nothing and miss: each a listed miss."""
    out = []
    for q in sorted({r["quantity"] for r in rows if not r.get("gates", True) and r["quantity"] != "model"}):
        miss = [r for r in rows if r["quantity"] == q and not r["agrees"]]
        if not miss:
            continue
        gaps = [r["hand"] - r["ngspice"] for r in miss]
        out.append(UnmetItem(f"hand_{q}", Category.LISTED_MISS, f"hand analysis: {HAND_TITLES.get(q, q)}",
                             f"misses ngspice by {min(gaps, key=abs):+.1f} to {max(gaps, key=abs):+.1f} dB at "
                             f"{len(miss)} of {sum(r['quantity'] == q for r in rows)} conditions (gates nothing)",
                             blocks_release=False))
    return out


HAND_TITLES = {"psr_paper_db": "the specification's PSR ~ 1/(A beta) against the PSR at 10 Hz"}


# ----------------------------------------------------------------------------- step records

def drc_record(result) -> dict:
    return {"deck": result.deck, "gds": str(result.gds), "passed": result.passed, "summary": result.summary(),
            "run_dir": str(result.run_dir), "seconds": result.seconds, "violations": result.violations,
            "rules_checked": len(result.counts), "rules": sorted(result.counts), "problems": list(result.problems)}


def lvs_record(result) -> dict:
    return {"deck": result.deck, "layout": str(result.layout), "netlist": str(result.netlist),
            "passed": result.passed, "summary": result.summary(), "run_dir": str(result.run_dir),
            "seconds": result.seconds, "problems": list(result.problems),
            "circuits": [{"layout": c.layout, "schematic": c.schematic, "status": c.status,
                          "layout_devices": c.layout_devices, "schematic_devices": c.schematic_devices}
                         for c in result.circuits],
            "mismatches": [asdict(m) for m in result.mismatches]}


def pex_record(result) -> dict:
    ex = result.extracted
    return {"netlist": str(result.netlist), "raw": str(result.run.netlist), "seconds": result.run.seconds,
            "devices": dict(ex.devices), "resistors": ex.resistors, "capacitors": ex.capacitors}


def em_record(result, conditions: list[str], currents: Path) -> dict:
    """The current-density gate's record: per net its worst piece or cut of each layer, how many
    are over their rating, the worst of each layer kept, and the drop to each device."""
    def fig(f) -> dict:
        return {"layer": f.layer, "value": f.value, "unit": f.unit, "ratio": f.ratio, "x_um": f.x_um, "y_um": f.y_um}

    return {"gds": str(result.gds), "top": result.top, "passed": result.passed, "summary": result.summary(),
            "problems": list(result.problems), "violations": result.violations,
            "currents": str(currents), "conditions": conditions, "tech": result.tech_source,
            "derating": None if result.derating is None else {
                "rated_c": result.derating.rated_c, "use_c": result.derating.use_c, "ea_ev": result.derating.ea_ev,
                "n": result.derating.n, "factor": result.derating.factor, "text": result.derating.text()},
            "nets": [{"net": r.net, "pin_metal": r.pin_metal, "pieces": r.pieces, "cuts": r.cuts,
                      "pin_current_a": r.pin_current_a, "worst": {k: fig(f) for k, f in r.worst.items()},
                      "over": r.over, "worst_items": [fig(f) for f in r.worst_items],
                      "drops": [{"device": x.device, "terminals": list(x.terminals), "current_a": x.current_a,
                                 "drop_v": x.drop_v} for x in r.drops]} for r in result.nets]}


def _second_of(rec: dict) -> dict[tuple[str, str], dict]:
    return {(x.get("net"), x.get("figure")): x for x in rec.get("second_readings") or [] if isinstance(x, dict)}


def em_lines(rec: dict) -> list[str]:
    """The worst ratio of each layer and the worst drop of each net, with the derating, each
    beside its second reading on the grid (abrail.flows.ir_check)."""
    second = _second_of(rec)

    def grid(net: str, figure: str, scale: float, unit: str) -> str:
        x = second.get((net, figure))
        if x is None:
            return "not read a second time"
        if x.get("nil"):
            return "nil on both"
        return f"grid {x['grid'] * scale:.4g} {unit}, {'agrees' if x['agrees'] else 'DISAGREES'}"

    out = [f"  {rec.get('summary')}"]
    if rec.get("derating"):
        out.append(f"  ratings: {rec['derating']['text']}")
    out.append(f"  currents: the largest of each terminal over {', '.join(rec.get('conditions') or [])}")
    if rec.get("second_readings"):
        out.append(f"  second reading: KLayout's net, a grid of at most {rec.get('grid_um', '?')} um cells, ngspice; "
                   f"agreement within a factor {rec.get('agreement', '?')}")
    for r in rec.get("nets") or []:
        worst_drop = max(r["drops"], key=lambda x: x["drop_v"]) if r["drops"] else None
        drop = (f"worst drop {worst_drop['drop_v'] * 1e3:.2f} mV at {worst_drop['device']} "
                f"({'/'.join(worst_drop['terminals'])}, {worst_drop['current_a'] * 1e3:.4g} mA; "
                f"{grid(r['net'], 'drop ' + worst_drop['device'], 1e3, 'mV')})") if worst_drop else "no drop"
        out.append(f"  {r['net']}: {r['pin_current_a'] * 1e3:.4g} mA at its pin ({r['pin_metal']}), {drop}")
        for layer, f in r["worst"].items():
            out.append(f"    {layer:10s} {f['value']:9.4g} {f['unit']:5s} ratio {f['ratio']:7.3f} at "
                       f"({f['x_um']:.2f}, {f['y_um']:.2f}) um, {r['over'][layer]} over; "
                       f"{grid(r['net'], layer, 1.0, f['unit'])}")
    bad = [x for x in rec.get("second_readings") or [] if not x.get("agrees")]
    for x in bad:
        out.append(f"  second reading DISAGREES: {x['net']} {x['figure']}: solver {x['solver']:.4g}, grid {x['grid']:.4g} "
                   f"{x['unit']} ({x['where']})")
    return out


# ----------------------------------------------------------------------------- records checked

def _is_count(x) -> bool:
    return isinstance(x, int) and not isinstance(x, bool)


def _missing_keys(name: str, rec: dict, keys: tuple[str, ...]) -> list[str]:
    return [f"{name}: no {k!r}" for k in keys if k not in rec]


def _deck_problems(name: str, rec: dict, runner: str) -> list[str]:
    deck = rec.get("deck")
    if not isinstance(deck, str) or Path(deck).name != runner:
        return [f"{name}: does not name the kit's deck ({runner}): {deck!r}"]
    return []


def drc_record_problems(rec: object) -> list[str]:
    """Why a DRC record cannot stand as a clean DRC: empty, partial, not naming the kit's deck
    and the rule tables it read, those tables not the kit's full deck's (abrail.flows.drc_deck),
    inconsistent, or not clean."""
    if not isinstance(rec, dict) or not rec:
        return ["drc.json: empty"]
    keys = ("deck", "passed", "violations", "rules_checked", "rules", "problems")
    problems = _missing_keys("drc.json", rec, keys)
    if problems:
        return problems
    problems += _deck_problems("drc.json", rec, "run_drc.py")
    rules = rec["rules"]
    if not _is_count(rec["rules_checked"]) or rec["rules_checked"] < 1 or not isinstance(rules, list) \
            or len(rules) != rec["rules_checked"]:
        problems.append(f"drc.json: {rec['rules_checked']!r} rule tables read, and {len(rules)} listed")
    else:
        try:
            problems += [f"drc.json: {p}" for p in drc_table_problems(rules, kit_deck())]
        except KitDeckError as exc:
            problems.append(f"drc.json: the kit's DRC deck cannot be read to hold the tables against: {exc}")
    if rec["problems"]:
        problems.append(f"drc.json: the run cannot be trusted: {rec['problems']}")
    if rec["violations"]:
        problems.append(f"DRC is not clean: {rec['violations']}")
    if rec["passed"] is not True and not problems:
        problems.append("drc.json: not passed, with no violation or problem named")
    return problems


def em_record_problems(rec: object) -> list[str]:
    """Why a current-density record cannot stand: empty, partial, with no net solved, or failed."""
    if not isinstance(rec, dict) or not rec:
        return ["current_density.json: empty"]
    problems = _missing_keys("current_density.json", rec, ("passed", "problems", "violations", "nets", "derating"))
    if problems:
        return problems
    if rec["problems"]:
        problems.append(f"current density could not be judged: {rec['problems']}")
    if rec["violations"]:
        problems.append(f"current density over the derated rating: {rec['violations']}")
    if not rec["nets"] or not all(n.get("worst") and n.get("drops") for n in rec["nets"]):
        problems.append("current_density.json: a net without figures")
    problems += em_second_problems(rec)
    if rec["passed"] is not True and not problems:
        problems.append("current_density.json: not passed, with no violation or problem named")
    return problems


def em_second_problems(rec: dict) -> list[str]:
    """Every drop and every layer's worst of every net read a second time, each agreeing (judged
    again here from the two values, not taken from the record's flag)."""
    from abrail.flows.ir_check import Agreement
    seconds = rec.get("second_readings")
    if not seconds or not isinstance(seconds, list):
        return ["current_density.json: the figures were not read a second time"]
    problems = []
    second = _second_of(rec)
    for r in rec["nets"]:
        figures = [f"drop {x['device']}" for x in r.get("drops") or []] + list(r.get("worst") or {})
        problems += [f"{r['net']} {f}: not read a second time" for f in figures if (r["net"], f) not in second]
    for x in seconds:
        try:
            a = Agreement(**{k: x[k] for k in ("net", "figure", "unit", "solver", "grid", "solver_ratio",
                                               "grid_ratio", "where")})
        except (KeyError, TypeError) as exc:
            problems.append(f"current_density.json: a garbled second reading ({exc}): {x!r}")
            continue
        if not a.agrees:
            problems.append(f"{a.net} {a.figure} disagrees with its second reading: {a.solver:.4g} against "
                            f"{a.grid:.4g} {a.unit}")
    return problems


def lvs_record_problems(rec: object) -> list[str]:
    """Why an LVS record cannot stand: not both runs (the block, and the wrapper that calls it
    by position), a run without circuits or devices, or a run that does not match."""
    if not isinstance(rec, dict) or not rec:
        return ["lvs.json: empty"]
    problems = []
    for run in LVS_RUNS:
        r = rec.get(run)
        name = f"lvs.json, {run} run"
        if not isinstance(r, dict) or not r:
            problems.append(f"{name}: missing")
            continue
        missing = _missing_keys(name, r, ("deck", "passed", "circuits", "mismatches", "problems"))
        if missing:
            problems += missing
            continue
        problems += _deck_problems(name, r, "run_lvs.py")
        if not r["circuits"] or any(not c.get("layout_devices") or not c.get("schematic_devices")
                                    for c in r["circuits"] if c.get("layout") == BLOCK_NAME):
            problems.append(f"{name}: no circuit of the block with devices on both sides")
        if r["passed"] is not True or r["problems"] or r["mismatches"]:
            problems.append(f"LVS of the {run} does not match: {r.get('summary')}")
    problems += [f"lvs.json: {k!r} is not a run of the sign-off" for k in rec if k not in LVS_RUNS]
    return problems


def pex_record_problems(rec: object) -> list[str]:
    """Why an extraction record cannot stand: empty, no netlist on disk, no devices, or no
    resistance or capacitance extracted."""
    if not isinstance(rec, dict) or not rec:
        return ["pex.json: empty"]
    problems = _missing_keys("pex.json", rec, ("netlist", "devices", "resistors", "capacitors"))
    if problems:
        return problems
    if not isinstance(rec["netlist"], str) or not Path(rec["netlist"]).is_file():
        problems.append(f"pex.json: the extracted netlist {rec['netlist']!r} is not there")
    if not isinstance(rec["devices"], dict) or not rec["devices"]:
        problems.append("pex.json: no devices extracted")
    for kind in ("resistors", "capacitors"):
        if not _is_count(rec[kind]) or rec[kind] < 1:
            problems.append(f"pex.json: {rec[kind]!r} {kind}")
    return problems


def area_mm2(gds: Path) -> float:
    import klayout.db as kdb
    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells")
    box = tops[0].dbbox()
    return box.width() * box.height() * 1e-6


# ----------------------------------------------------------------------------- verdict

def _num(x: float | None) -> str:
    return "none" if x is None else f"{x:.5g}"


# The rows each bench reads, first or second: a bench that failed at a condition leaves those
# rows without a decided figure there (a primary figure that is absent is caught anyway, as an
# expected condition without its measurement; a second reading that is absent is not).
ROWS_OF_BENCH = {
    "op": ("vout_trimmed", "iq_total"),
    "tian": ("phase_margin",), "lc_break": ("phase_margin",), "kick": ("phase_margin",),
    "psr_ac": ("psr_10hz", "psr_100khz", "psr_1mhz"), "psr_tran_10": ("psr_10hz",),
    "psr_tran_100000": ("psr_100khz",), "psr_tran_1000000": ("psr_1mhz",),
    "noise": ("output_noise",), "noise_density": ("output_noise",), "line_step": (), "line_step_meas": (),
    "startup": ("startup_time", "vout_trimmed", "iq_total"), "startup_meas": ("startup_time",),
    "load_sweep": ("load_regulation",), "load_step": ("undershoot_1_5ma",), "load_step_meas": ("undershoot_1_5ma",),
}


# The second readings each row has by design: the cross-checks that must stand at the condition
# of a figure for it to be confirmed (abrail.verdict.Measurement.unconfirmed), and the benches
# that give them. Every row measured by a bench has one (the area row is the layout's: its
# second reading is the LEF's outline, held by the report).
_PSR_SECOND = "the transient with a sine on VIN (bench family second)"
_OP_SECOND = ("the settled start-up (bench families transient and second) or the DC sweep of the load at "
              "its ends (bench family regulation)")
SECOND_READINGS = {
    "phase_margin": (("phase_margin", "stable"), "the LC break and the kick (bench family second)"),
    "psr_10hz": (("psr_10hz",), _PSR_SECOND), "psr_100khz": (("psr_100khz",), _PSR_SECOND),
    "psr_1mhz": (("psr_1mhz",), _PSR_SECOND),
    "load_regulation": (("load_regulation",), "the operating points at both ends of the load"),
    "vout_trimmed": (("vout",), _OP_SECOND), "iq_total": (("iq",), _OP_SECOND),
    "undershoot_1_5ma": (("undershoot", "undershoot_at"),
                         "the load step as a PULSE, read by .meas (bench families transient and second)"),
    "startup_time": (("startup_time",), "the start-up as a PULSE, read from its crossings (bench families "
                                        "transient and second)"),
    "output_noise": (("output_noise",), "the density at VOUT, integrated by the project (bench families noise "
                                        "and second)"),
}
# The figures printed beside the rows (OTHER_FIGURES) and the cross-checks that read them again.
OTHER_SECOND_READINGS = {
    "ugf": ("ugf",), "gain_margin": ("gain_margin",), "sensitivity_peak": ("sensitivity_peak",),
    "crossings": ("crossings",), "loop_gain_dc": ("loop_gain_dc",),
    "line_step": ("line_step", "line_step_edge", "line_step_rise", "line_step_rise_at", "line_step_fall",
                  "line_step_fall_at"),
}


@dataclass(frozen=True)
class OutputWindow:
    """Where a regulator's output must sit for a figure taken there to stand for a regulator
    that regulates: the window the regulator states, or the specification's output voltage row.
    At a condition whose output lies outside it, or was not read, every row is undecided."""
    low_v: float
    high_v: float
    source: str

    def __post_init__(self):
        if not (math.isfinite(self.low_v) and math.isfinite(self.high_v) and 0.0 < self.low_v < self.high_v):
            raise ValueError(f"an output window is 0 < low < high volts, got {self.low_v}, {self.high_v}")
        if not self.source.strip():
            raise ValueError("an output window names where it comes from")

    @classmethod
    def of_specification(cls) -> "OutputWindow":
        row = row_by_id("vout_trimmed")
        low, high = row.bounds
        return cls(float(low), float(high), f"the specification's {row.title.lower()} row, {row.limit_text()}")

    def outside(self, vout: float | None) -> str:
        """Why a figure taken at this output voltage is undecided; '' when it lies in the window."""
        if vout is None:
            return "the output voltage at this condition was not read, so it is not known to regulate"
        if self.low_v <= vout <= self.high_v:
            return ""
        return (f"the output sits at {vout:.6g} V, outside {self.low_v:g} to {self.high_v:g} V "
                f"({self.source}): the regulator does not regulate here")


def measurements_of(sim: dict, window: OutputWindow | None = None) -> tuple[list[Measurement], dict[str, list[str]]]:
    """Measurements of one view: the figures whose cross-check disagrees made undecided, each
    figure of a row with a second reading marked when that reading is absent at its condition,
    and with a window, every figure at a condition (or a supply) whose output lies outside it
    made undecided."""
    view = sim["view"]
    undecided: dict[tuple[str, str], str] = {}
    checked: set[tuple[str, str]] = set()
    for c in sim["cross_checks"]:
        checked.add((c["quantity"], c["condition"]))
        if not c["agrees"]:
            row = ROW_OF_QUANTITY.get(c["quantity"]) or CHECK_FEEDS.get(c["quantity"])
            undecided[(row, c["condition"])] = (
                f"cross-check of {c['quantity']} is undecided: {c['undecided']}" if c.get("undecided") else
                f"cross-check of {c['quantity']} disagrees: {_num(c['primary'])} ({c['primary_run']}) "
                f"against {_num(c['secondary'])} ({c['secondary_run']})")
    plan, supplies = record_plan(sim)
    expected: dict[str, list[str]] = {}
    for quantity, row in ROW_OF_QUANTITY.items():
        family = FAMILY_OF_QUANTITY[quantity]
        where = supplies if quantity in PER_SUPPLY_QUANTITIES else plan
        labels = [label for label, fams in where.items() if family is None or family in fams]
        if labels:
            expected[row] = [f"{view}:{label}" for label in labels]

    def unconfirmed(row: str, label: str) -> str:
        quantities, benches = SECOND_READINGS.get(row, ((), ""))
        absent = [q for q in quantities if (q, label) not in checked]
        return f"{benches} gave no reading of {', '.join(absent)} here" if absent else ""

    outside: dict[str, str] = {}
    if window is not None:
        vout = {r["condition"]: r["value"] for r in sim["readings"] if r["quantity"] == "vout"}
        outside = {label: window.outside(vout.get(label)) for label in plan}
        by_supply: dict[str, list[str]] = {}
        for label in plan:
            by_supply.setdefault(sim["supply_of"][label], []).append(label)
        for supply in supplies:
            reasons = [f"{label}: {outside[label]}" for label in by_supply.get(supply, []) if outside[label]]
            outside[supply] = ("; ".join(reasons) if reasons or supply in by_supply
                               else "no operating point was read at this supply, so it is not known to regulate")
    ms = []
    for f in sim.get("failures", []):
        for row in ROWS_OF_BENCH[f["bench"]]:
            ms.append(Measurement(row, None, row_by_id(row).unit, f"{view}:{f['condition']}", f["run_folder"],
                                  note=f"{f['bench']} failed: {f['error']}"))
    for r in sim["readings"]:
        row = ROW_OF_QUANTITY.get(r["quantity"])
        if row is None:
            continue
        cond = f"{view}:{r['condition']}"
        why = outside.get(r["condition"]) or undecided.get((row, r["condition"]))
        if why:
            ms.append(Measurement(row, None, r["unit"], cond, r["run_folder"], note=why))
        else:
            ms.append(Measurement(row, r["value"], r["unit"], cond, r["run_folder"],
                                  unconfirmed=unconfirmed(row, r["condition"])))
    return ms, expected


def _m_record(m: Measurement) -> dict:
    return {"row": m.row_id, "value": m.value, "unit": m.unit, "condition": m.condition,
            "run": m.run, "note": m.note, "unconfirmed": m.unconfirmed}


def _m_of(r: dict) -> Measurement:
    return Measurement(r["row"], r["value"], r["unit"], r["condition"], r["run"], note=r["note"],
                       unconfirmed=r["unconfirmed"])


# The layout's area read twice: the GDS's top cell read back by KLayout, and the LEF's SIZE,
# which the generator writes from the cell in memory. They are the same outline: a figure read
# in another unit (um2 for mm2) or from another cell is off by far more.
AREA_TOLERANCE_REL = 1e-3


def lef_area_mm2(lef: Path) -> float:
    """The area of the one MACRO's SIZE in a LEF file."""
    import re
    sizes = re.findall(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", Path(lef).read_text(), re.MULTILINE)
    if len(sizes) != 1:
        raise ValueError(f"{lef}: {len(sizes)} SIZE lines, not one")
    return float(sizes[0][0]) * float(sizes[0][1]) * 1e-6


def area_unconfirmed(gds_mm2: float, lef_mm2: float | None) -> str:
    """Why the layout's area lacks its second reading ('' when the LEF's outline agrees)."""
    if lef_mm2 is None:
        return "the LEF's outline could not be read"
    if abs(gds_mm2 - lef_mm2) > AREA_TOLERANCE_REL * max(gds_mm2, lef_mm2):
        return f"the LEF's outline gives {lef_mm2:.6g} mm2"
    return ""


def collect_measurements(sims: list[dict], layout_area_mm2: float | None,
                         window: OutputWindow | None = None, lef_area_mm2: float | None = None) -> dict:
    """Every row's measurements from every simulation record (the schematic, the extracted
    netlist, the Monte Carlo) and the layout's area (with the LEF's outline as its second
    reading), with the conditions each row must have been measured at; the verdict is judged
    from this. With a window, a figure taken where the output lies outside it is undecided
    (`measurements_of`)."""
    views = {}
    all_ms, all_expected = [], {}
    for sim in sims:
        ms, expected = measurements_of(sim, window)
        views[sim["view"]] = {"measurements": [_m_record(m) for m in ms], "expected": expected}
        all_ms += ms
        for row, conds in expected.items():
            all_expected.setdefault(row, []).extend(conds)
    if layout_area_mm2 is not None:
        all_ms.append(Measurement("area", layout_area_mm2, "mm2", "layout", "build/ldo_core/ldo_core.gds",
                                  note="ldo_core alone: the bandgap and the tile are not built yet",
                                  unconfirmed=area_unconfirmed(layout_area_mm2, lef_area_mm2)))
        all_expected["area"] = ["layout"]
    return {"measurements": [_m_record(m) for m in all_ms], "expected": all_expected, "views": views}


def judge_record(record: dict, built: frozenset[str]):
    return judge([_m_of(r) for r in record["measurements"]], built, expected_conditions=record["expected"])


# ----------------------------------------------------------------------------- what is built

# A bench counts as built when both netlist views carry its figure.
BENCH_QUANTITIES = {
    "bench_psr": "psr_10hz", "bench_loop_gain": "phase_margin", "bench_load_step": "undershoot",
    "bench_line_step": "line_step", "bench_startup": "startup_time", "bench_noise": "output_noise",
}


def proven_items(d: Path) -> frozenset[str]:
    """Catalogue items that this run's reports prove built; the rest of what is built comes from
    abrail/data/built.json. A report that is missing proves nothing."""
    proven: set[str] = set()
    sims = {v: _load(d / f"sim_{v.value}.json") for v in NetlistView}
    drc, lvs, pex = _load(d / "drc.json"), _load(d / "lvs.json"), _load(d / "pex.json")
    if sims[NetlistView.SCHEMATIC] and (d / "ldo_core.spice").is_file():
        proven.add("ldo_core_netlist")
    if all(sims.values()):
        for item, quantity in BENCH_QUANTITIES.items():
            if all(any(r["quantity"] == quantity for r in s["readings"]) for s in sims.values()):
                proven.add(item)
        if pex is not None and not pex_record_problems(pex):
            proven.add("ldo_core_pex")
        if not hand_missing(sims[NetlistView.SCHEMATIC]["hand"]):
            proven.add("hand_analysis")
        c2 = sims[NetlistView.SCHEMATIC].get("c2_design")
        if c2 and c2["agrees"]:
            proven.add("c2_recomputed")
    corners = _load(d / "sim_corners.json")
    if corners and sims[NetlistView.SCHEMATIC]:
        swept = set(corners["corners"]) | set(sims[NetlistView.SCHEMATIC]["corners"])
        if swept >= {c.name for c in FULL_CORNERS}:
            proven.add("corners_sweep")
    mc = _load(d / "sim_montecarlo.json")
    if mc and len(mc["conditions"]) >= MONTE_CARLO_RUNS and {r["condition"] for r in mc["readings"]
                                                              if r["quantity"] == "phase_margin"} == set(mc["conditions"]):
        proven.add("monte_carlo_30")
    if (d / "ldo_core.gds").is_file():
        proven.add("ldo_core_gds")
    lef = d / "ldo_core.lef"
    if lef.is_file() and all(k in lef.read_text() for k in ("MACRO ldo_core", "SIZE", "PIN VOUT", "END ldo_core")):
        proven.add("ldo_core_lef")
    if drc is not None and not drc_record_problems(drc):
        proven.add("ldo_core_drc")
    if lvs is not None and not lvs_record_problems(lvs):
        proven.add("ldo_core_lvs")
    if {"ldo_core_gds", "ldo_core_drc", "ldo_core_lvs"} <= proven:
        proven.add("ldo_core_layout")
    verdict = _load(d / "verdict.json")
    if verdict:
        proven.add("ci_spec_check")
    faults = _load(d / "faults.json")
    if faults is not None:
        proven |= planted.caught_catalogue_items(faults, BLOCK_NAME)
    return frozenset(proven)


# ----------------------------------------------------------------------------- report

def _load(path: Path) -> dict | list | None:
    return json.loads(path.read_text()) if path.is_file() else None


def worst_reading(readings: list[dict], quantity: str, higher_is_worse: bool) -> dict | None:
    """The worst reading of one quantity over its conditions, or None when there is none."""
    pool = [r for r in readings if r["quantity"] == quantity]
    if not pool:
        return None
    return (max if higher_is_worse else min)(pool, key=lambda r: r["value"])


def spread(readings: list[dict], quantity: str) -> dict:
    """Mean, sample standard deviation, least and greatest value of one quantity."""
    values = np.array([r["value"] for r in readings if r["quantity"] == quantity])
    if len(values) < 2:
        raise ValueError(f"a spread of {quantity} needs at least two readings")
    return {"mean": float(values.mean()), "sigma": float(values.std(ddof=1)),
            "min": float(values.min()), "max": float(values.max()), "runs": len(values)}


LOOP_COLUMNS = (("phase_margin", "PM (deg)", "{:.1f}"), ("ugf", "at (MHz)", "{:.3g}"),
                ("crossings", "crossings", "{:.0f}"), ("gain_margin", "GM (dB)", "{:.1f}"),
                ("sensitivity_peak", "|S| peak (dB)", "{:.2f}"), ("encirclements", "N", "{:.0f}"),
                ("kick_decay", "kick L/E", "{:.1e}"))


def loop_table(readings: list[dict]) -> str:
    """The loop at every condition: the judged phase margin and the frequency of its crossing,
    the number of crossings, the gain margin, the peak of the sensitivity function, the Nyquist
    count and the kick's last-to-first peak ratio (none of them rows but the phase margin)."""
    by_cond: dict[str, dict[str, float]] = {}
    for r in readings:
        if any(r["quantity"] == q for q, _, _ in LOOP_COLUMNS):
            by_cond.setdefault(r["condition"], {})[r["quantity"]] = r["value"]
    if not by_cond:
        return "  loop: not read"
    head = ("condition",) + tuple(title for _, title, _ in LOOP_COLUMNS)
    rows = [head] + [(c,) + tuple("-" if q not in v else fmt.format(v[q] / 1e6 if q == "ugf" else v[q])
                                  for q, _, fmt in LOOP_COLUMNS) for c, v in by_cond.items()]
    return format_columns(rows, indent="  ")


def nyquist_text(readings: list[dict]) -> str:
    """The Nyquist count of every loop read: N = 0 everywhere, or each condition where it is not
    (N > 0: the closed loop is unstable; N < 0: the open loop has unstable poles of its own)."""
    counts = [r for r in readings if r["quantity"] == "encirclements"]
    off = [r for r in counts if r["value"] != 0]
    if not counts:
        return "  Nyquist: no loop read"
    if not off:
        return f"  Nyquist: no encirclement of -1 at any of {len(counts)} conditions"
    return f"  Nyquist: encirclements of -1 at {len(off)} of {len(counts)} conditions: " + ", ".join(
        f"N = {r['value']:g} at {r['condition']}" for r in off)


def print_spread(sim: dict) -> None:
    """Mean, standard deviation and range of each figure over the Monte Carlo seeds."""
    print(f"\n== spread over {len(sim['conditions'])} seeds (mismatch at typical) ==")
    for quantity in dict.fromkeys(r["quantity"] for r in sim["readings"]):
        sp = spread(sim["readings"], quantity)
        unit = next(r["unit"] for r in sim["readings"] if r["quantity"] == quantity)
        print(f"  {quantity:16s} mean {sp['mean']:12.5g}  sigma {sp['sigma']:10.4g}"
              f"  min {sp['min']:12.5g}  max {sp['max']:12.5g} {unit} ({sp['runs']} runs)")


def second_reading_missing(sim: dict, quantity: str, condition: str,
                           designed: Mapping[str, tuple[str, ...]] = OTHER_SECOND_READINGS) -> str:
    """Why a figure printed beside the rows is not confirmed at this condition ('' when its
    second readings, those `designed` for it, are there and agree)."""
    checks = {c["quantity"]: c for c in sim["cross_checks"] if c["condition"] == condition}
    wanted = designed.get(quantity)
    if wanted is None:
        return "no second reading is designed for it"
    absent = [q for q in wanted if q not in checks]
    if absent:
        return f"no second reading ({', '.join(absent)}) was run here"
    undecided = [f"{q}: {checks[q]['undecided']}" for q in wanted if checks[q].get("undecided")]
    if undecided:
        return f"its second reading is undecided ({'; '.join(undecided)})"
    bad = [q for q in wanted if not checks[q]["agrees"]]
    return f"its second reading disagrees ({', '.join(bad)})" if bad else ""


EDGE_TITLES = {"rise": "rising", "fall": "falling"}


def edge_name(start_us: float | None) -> str:
    """A line-step edge named by the time it begins (the record's line_step_edge): rising or
    falling, or what else the record holds."""
    for edge, start in LINE_STEP_EDGES.items():
        if start_us is not None and math.isclose(start_us, start * 1e6, abs_tol=1e-6):
            return EDGE_TITLES[edge]
    return "not read" if start_us is None else f"no edge at {start_us:g} us"


def edge_text(start_us: float | None) -> str:
    """The same in a sentence: VIN's rising edge (10 us)."""
    name = edge_name(start_us)
    if name not in EDGE_TITLES.values():
        return "an edge not read" if start_us is None else f"{name} of VIN's step"
    return f"VIN's {name} edge ({start_us:g} us)"


def check_line(c: dict) -> str:
    """One cross-check as the report prints it: its two readings (a line-step edge by name) and
    whether they agree, disagree or cannot decide it."""
    if c["quantity"] == "line_step_edge":
        a, b = edge_name(c["primary"]), edge_name(c["secondary"])
    else:
        a, b = _num(c["primary"]), _num(c["secondary"])
    mark = f"UNDECIDED: {c['undecided']}" if c.get("undecided") else "agrees" if c["agrees"] else "DISAGREES"
    return f"  {c['quantity']:16s} {c['condition']:28s} {a:>12s} vs {b:>12s}  {mark}"


def other_figures(sim: dict) -> tuple[list[str], list[UnmetItem]]:
    """Each figure printed beside the rows at its worst over one view's conditions (the line step
    with the edge it came from), with its second reading there; one without it, or whose second
    reading disagrees or is undecided, is printed UNDECIDED and listed."""
    view = sim["view"]
    lines, listed = [], []
    for quantity, higher_is_worse in OTHER_FIGURES:
        w = worst_reading(sim["readings"], quantity, higher_is_worse)
        if not w:
            continue
        why = second_reading_missing(sim, quantity, w["condition"])
        source = ""
        if quantity == "line_step":
            edge = next((r["value"] for r in sim["readings"]
                         if r["quantity"] == "line_step_edge" and r["condition"] == w["condition"]), None)
            source = f", from {edge_text(edge)}"
            if edge_name(edge) not in EDGE_TITLES.values():
                why = why or "the edge it came from was not read"
        lines.append(f"  {quantity:16s} {w['value']:12.5g} {w['unit']:6s} at {w['condition']}{source} "
                     f"({w['run_folder']}); " + (f"UNDECIDED: {why}" if why else "its second reading agrees"))
        if why:
            listed.append(UnmetItem(f"second_{view}_{quantity}", Category.SECOND_READING,
                                    f"{quantity} of ldo_core ({view})", f"worst {w['value']:.5g} {w['unit']} "
                                    f"at {w['condition']}{source}: {why}", blocks_release=True))
    return lines, listed


def report_ldo_core(d: Path) -> BlockOutcome:
    """Print ldo_core's sections (every step's outcome, the loop, the layout gates, the planted
    faults, the verdict tables, the conditions of the grid not reached) and hand back its
    outcome: ok when every gate of the block holds (DRC, LVS, extraction, planted faults with
    their control, the met-row ratchet), its verdicts, what its run proves built, and each
    row's status over the full grid. The project's section (print_project) follows it."""
    problems: list[str] = []
    listed: list[UnmetItem] = []

    def need(name: str):
        data = _load(d / name)
        if data is None:
            problems.append(f"{name}: missing (its step did not run or failed)")
        return data

    verdict = need("verdict.json")
    for view in SIM_RECORDS:
        sim = need(f"sim_{view}.json")
        if sim is None:
            continue
        print(f"\n== cross-checks, {view} (each figure read by a second simulation) ==")
        for c in sim["cross_checks"]:
            print(check_line(c))
        print(f"\n== other figures, {view}: worst over its conditions, with its second reading there ==")
        lines, undecided = other_figures(sim)
        for line in lines:
            print(line)
        listed += undecided
        print(loop_table(sim["readings"]))
        print(nyquist_text(sim["readings"]))
        if view == "montecarlo":
            print_spread(sim)
        c2 = sim.get("c2_design")
        if c2:
            print(f"\n== C2 from our own sizes, {view} ==\n  C_gd+CM {c2['c_gate_drain_f'] * 1e12:.3f} pF, "
                  f"K {c2['mirror_ratio']:g}, eta {c2['eta']:.3f}: design {c2['c2_design_f'] * 1e12:.3f} pF, "
                  f"drawn {c2['c2_drawn_f'] * 1e12:.3f} pF ({'agrees' if c2['agrees'] else 'DISAGREES'})")
        if not sim["hand"]:
            continue
        print(f"\n== hand analysis against ngspice, {view} ==")
        for h in sim["hand"]:
            if h["quantity"] == "model":
                v = h["values"]
                print(f"  {h['condition']:14s} A0 {v['a0_db']:.1f} dB, wp1 {v['wp1_hz']:.4g} Hz, wp2 {v['wp2_hz']:.4g} Hz,"
                      f" wZ {v['wz_hz']:.4g} Hz (eq. 5; the loop's zero {v['loop_zero_hz']:.4g} Hz), R_E {v['r_e_ohm']:.3g}"
                      f" ohm, 1/(A beta) {v['psr_dc_paper_db']:.1f} dB")
                continue
            # A disagreement keeps the hand analysis on the unmet list; it does not stop sign-off.
            if h.get("gates", True):
                mark = "agrees" if h["agrees"] else "DISAGREES"
            else:
                mark = "agrees (gates nothing)" if h["agrees"] else \
                    f"MISSES by {h['hand'] - h['ngspice']:+.1f} dB (a listed miss; gates nothing)"
            print(f"  {h['condition']:14s} {h['quantity']:18s} hand {h['hand']:12.5g}  ngspice {h['ngspice']:12.5g}  {mark}")

    drc = need("drc.json")
    lvs = need("lvs.json")
    pex = need("pex.json")
    em = need("current_density.json")
    faults = need("faults.json")
    print("\n== layout ==")
    # A section that is there must also be whole: an empty or partial record is a failure.
    if drc is not None:
        print(f"  DRC: {drc.get('summary')} ({drc.get('run_dir')}; deck {drc.get('deck')})")
        problems += drc_record_problems(drc)
    if lvs is not None:
        for k, v in lvs.items():
            print(f"  LVS {k}: {v.get('summary') if isinstance(v, dict) else v}")
        problems += lvs_record_problems(lvs)
    if pex is not None:
        print(f"  extraction: {pex.get('netlist')}: devices {pex.get('devices')}, {pex.get('resistors')} R, "
              f"{pex.get('capacitors')} C")
        problems += pex_record_problems(pex)
    print("\n== current density and IR drop (VIN, VOUT, GND; 10 mA, 125 degC) ==")
    if em is not None:
        print("\n".join(em_lines(em)) if isinstance(em, dict) else f"  {em!r}")
        problems += em_record_problems(em)
    print("\n== planted faults (each a patch applied to a copy; a control without a patch) ==")
    if faults is not None:
        control = faults.get("control") if isinstance(faults, dict) else None
        control = control if isinstance(control, dict) else {}
        for name, sources in (control.get("signoff") or {}).items():
            print(f"  control of {name}: the sign-off's own records (sources {str(sources)[:12]})")
        for name, why in (control.get("why_a_copy") or {}).items():
            print(f"  control of {name}: a copy without a patch ({why})")
        for f in faults.get("faults", []) if isinstance(faults, dict) else []:
            seen = (f.get("on_copy") or {}).get("detail") or "; ".join(f.get("why_not", []))
            print(f"  {f.get('id', '?'):24s} {'caught' if f.get('caught') else 'NOT CAUGHT':10s} by "
                  f"{f.get('gate')}, evidence: {f.get('evidence')}: {seen}")
            for name, other in (f.get("other_gates_on_copy") or {}).items():
                print(f"  {'':24s} {'':10s} {name} on the copy: {other.get('verdict')}: {other.get('detail')}")
        problems += [f"planted faults: {p}" for p in planted.record_problems(faults, BLOCK_NAME)]

    proven = proven_items(d)
    built = load_built() | proven
    verdicts = ()
    if verdict:
        for view, record in verdict["views"].items():
            print(f"\n== verdict, {view}: {VIEW_TITLES.get(view, view)} ==")
            print(format_verdict_table(judge_record(record, built)))
        verdicts = judge_record(verdict, built)
        print("\n== verdict, both views together ==")
        print(format_verdict_table(verdicts))
        for f in ratchet_failures(verdicts, load_met_rows()):
            problems.append(f"met before, missed now: {f}")

    if verdict:
        print(extracted_against_before(verdict, _load(EXTRACTED_BEFORE_PATH)))

    netlists = {NetlistView.SCHEMATIC.value: d / f"{BLOCK_NAME}.spice"}
    if isinstance(pex, dict) and isinstance(pex.get("netlist"), str):
        netlists[NetlistView.EXTRACTED.value] = Path(pex["netlist"])
    from abrail import grid
    grid_status, grid_problems = grid_verdicts(grid.load_full_run(), netlists)
    print(not_run_text(d))
    schematic = _load(d / f"sim_{NetlistView.SCHEMATIC.value}.json")
    hand_rows = schematic["hand"] if schematic else []
    missing = {} if "hand_analysis" in proven else {"hand_analysis": hand_missing(hand_rows)}
    return BlockOutcome(ok=not problems, problems=problems, verdicts=verdicts, proven=proven,
                        grid_status=grid_status, grid_problems=grid_problems, missing=missing,
                        listed=[*listed, *hand_misses(hand_rows)])


# ldo_core's figures on its extracted netlist before the power path was redrawn and the
# extraction kept its couplings (commits e544f52 and c7157ca), for the comparison the report prints.
EXTRACTED_BEFORE_PATH = Path(__file__).resolve().parent / "data" / "ldo_core_extracted_before.json"


def extracted_against_before(verdict: dict, before: dict | None) -> str:
    """Each figure of the extracted view beside the same row and condition in the record of
    before; a record that is missing or holds none of today's figures says so."""
    head = "\n== extracted netlist: today against before the power path and the couplings (commits e544f52, c7157ca) =="
    if not isinstance(before, dict) or not before.get("measurements"):
        return f"{head}\n  no record of before at {EXTRACTED_BEFORE_PATH}"
    old = {(m["row"], m["condition"]): m for m in before["measurements"]}
    rows = [f"{head}\n  before: {before.get('run')}\n  {'row':18s} {'condition':16s} {'before':>12s} "
            f"{'today':>12s}  unit"]
    shown = 0
    for m in sorted(verdict["views"].get("extracted", {}).get("measurements", []),
                    key=lambda m: (m["row"], m["condition"])):
        condition = m["condition"].split(":", 1)[-1]
        was = old.get((m["row"], condition))
        if was is None or m["value"] is None:
            continue
        shown += 1
        rows.append(f"  {m['row']:18s} {condition:16s} {was['value']:12.5g} {m['value']:12.5g}  {m['unit']}")
    if not shown:
        rows.append("  none of today's figures has a row and condition in the record of before")
    return "\n".join(rows)


# ----------------------------------------------------------------------------- the project

def _row_done(v: RowVerdict) -> bool:
    """A row a block has done: met, or a stretch row without a limit that it measured."""
    return v.status is Status.MET or (v.kind is RowKind.STRETCH and v.status is Status.MEASURED)


def project_rows(outcomes: Mapping[str, BlockOutcome]) -> tuple[list[RowVerdict], dict[str, str], list[str]]:
    """One verdict a row over the blocks of a run, with each row's status over the full grid and
    why none stands. A row measured on no block keeps the first block's verdict; a row measured
    on some is judged on those alone, and is done only when each of them has done it (the first
    block in registry order that has not decides its line). Over the grid a row is met only when
    every block that measured it met it there; a block with no status for it leaves it without
    one. A row counts as measured on a block when its verdict there names a condition (a figure,
    or a condition where one was expected). With one block in the run, its own verdicts,
    statuses and reasons stand as they are."""
    judged: dict[str, list[tuple[str, RowVerdict]]] = {}
    for name, o in outcomes.items():
        for v in o.verdicts:
            judged.setdefault(v.row_id, []).append((name, v))
    verdicts: list[RowVerdict] = []
    grid: dict[str, str] = {}
    for row_id, pairs in judged.items():
        measured = [(n, v) for n, v in pairs if v.conditions_judged] or pairs[:1]
        verdicts.append(next((v for _, v in measured if not _row_done(v)), measured[0][1]))
        statuses = [outcomes[n].grid_status.get(row_id) for n, _ in measured]
        off = [st for st in statuses if st is not None and st != Status.MET.value]
        if off:
            grid[row_id] = off[0]
        elif None not in statuses:
            grid[row_id] = Status.MET.value
    if len(outcomes) == 1:
        (only,) = outcomes.values()
        return verdicts, grid, list(only.grid_problems)
    problems = []
    for name, o in outcomes.items():
        problems += [f"{name}: {p}" for p in o.grid_problems]
        if not o.grid_status and not o.grid_problems and any(v.conditions_judged for v in o.verdicts):
            problems.append(f"{name}: no full-grid run")
    return verdicts, grid, problems


def _ids(items) -> str:
    return ", ".join(items) or "none"


def block_line(name: str, o: BlockOutcome) -> str:
    """One line of the project section: the block's gates, and its rows and targets met or not."""
    measured = [v for v in o.verdicts if v.conditions_judged]
    met = [v.row_id for v in measured if v.status is Status.MET]
    printed = [v.row_id for v in measured if v.status is Status.MEASURED]
    not_met = [f"{v.row_id} ({v.status_text})" for v in measured if v.status not in (Status.MET, Status.MEASURED)]
    rows = f"rows met: {_ids(met)}; not met: {_ids(not_met)}" + (f"; measured, no limit: {_ids(printed)}"
                                                                  if printed else "")
    if not measured:
        rows = "no row of the specification judged on it"
    targets = (f"design targets met: {_ids(t.target.id for t in o.targets if t.met)}; not met: "
               f"{_ids(f'{t.target.id} ({t.status_text})' for t in o.targets if not t.met)}"
               if o.targets else "no design target")
    gates = "ok, its gates hold" if o.ok else f"FAILED, {len(o.problems)} problem(s)"
    return f"  {name}: {gates}; {rows}; {targets}"


def print_project(outcomes: Mapping[str, BlockOutcome], not_run: Sequence[str] = ()) -> bool:
    """The project's section after the blocks' own: the project's design targets, one line a
    block, the specification's text held against the table and the catalogue, and the one
    unmet list (rows judged on any block, everything built or proven by any block's run, the
    design targets not met). True when every block's gates hold and the text agrees."""
    print("\n" + format_target_table(t for o in outcomes.values() for t in o.targets))
    print(f"\n== sign-off of each block of this run ({', '.join(outcomes)}) ==")
    for name, o in outcomes.items():
        print(block_line(name, o))
        for p in o.problems:
            print(f"    - {p}")
    if not_run:
        print(f"  not signed off in this run, so proving nothing here: {', '.join(not_run)}")
    text = read_spec_text()
    problems = [f"specification table differs from the text: {x}" for x in check_against_text(text)]
    problems += [f"unmet catalogue differs from the text: {x}" for x in check_catalogue_against_text(text)]
    built = load_built().union(*(o.proven for o in outcomes.values()))
    verdicts, grid_status, grid_problems = project_rows(outcomes)
    targets = [t for o in outcomes.values() for t in o.targets]
    print("\n== UNMET: binding rows not met (here and over the full grid), the project's design targets not "
          "met, and every row, block, view and fault not yet built ==")
    missing: dict[str, str] = {}
    for o in outcomes.values():
        for k, v in o.missing.items():
            missing[k] = f"{missing[k]}; {v}" if k in missing else v
    print(format_unmet(unmet_items(verdicts, built, grid_status, grid_problems, targets,
                                   {k: v for k, v in missing.items() if k not in built},
                                   [i for o in outcomes.values() for i in o.listed])))
    failed = [name for name, o in outcomes.items() if not o.ok]
    if failed or problems:
        print("\n== SIGN-OFF FAILED ==")
        for name in failed:
            print(f"  - {name}: its gates fail (its problems are listed under its line above)")
        for p in problems:
            print(f"  - {p}")
        return False
    print("\n== sign-off gates hold for every block of this run; unmet rows and targets are listed above ==")
    return True


# ----------------------------------------------------------------------------- the full grid

def not_run_text(d: Path) -> str:
    """Which conditions of the binding grid this run did not reach, by axis and in number."""
    from abrail.sim.corners import GRID_LOADS_MA, GRID_TEMPERATURES_C, VIN_WINDOW_V, grid_conditions
    ran = set()
    for view in ("schematic", "corners", "extracted"):
        sim = _load(d / f"sim_{view}.json")
        if sim is not None:
            ran |= set(sim["conditions"])
    conds = grid_conditions()
    reached = [c for c in conds if c.label in ran]
    lines = [f"\n== conditions of the binding grid this run did not reach: {len(conds) - len(reached)} "
             f"of {len(conds)} ({len(reached)} reached; make full runs them all) =="]
    for axis, values, of in (("MOS corner", [m.value for m in MosCorner], lambda c: c.corner.mos.value),
                             ("resistor corner", [r.value for r in ResCorner], lambda c: c.corner.res.value),
                             ("capacitor corner", [x.value for x in CapCorner], lambda c: c.corner.cap.value),
                             ("temperature (degC)", list(GRID_TEMPERATURES_C), lambda c: c.corner.temp_c),
                             ("load (mA)", list(GRID_LOADS_MA), lambda c: c.load_ma),
                             ("VIN (V)", list(VIN_WINDOW_V), lambda c: c.vin_v)):
        seen = {of(c) for c in reached}
        missing = [f"{v:g}" if isinstance(v, float) else str(v) for v in values if v not in seen]
        lines.append(f"  {axis:18s} never reached: {', '.join(missing) or 'none'}")
    return "\n".join(lines)


def _in_checkout(path: Path) -> str:
    from abrail.steps import REPO
    path = Path(path).resolve()
    return str(path.relative_to(REPO)) if path.is_relative_to(REPO) else str(path)


def _relative_run(run: str | None, root: Path, name: str) -> str | None:
    """A run folder named inside its full run, which no later run overwrites."""
    if run is None:
        return None
    try:
        return f"{name}/{Path(run).relative_to(root).as_posix()}"
    except ValueError:
        return run


def full_run_record(sims: list[dict], run: str, commit: str, dirty: bool, netlists: dict[str, Path],
                    usages: dict, root: Path) -> dict:
    """The committed record of a full-grid run: each row's worst figure and its condition over
    both views, the worst of the figures printed beside the phase margin, every failed bench."""
    from abrail import grid
    outcome = collect_measurements(sims, None)
    verdicts = judge_record(outcome, load_built())
    rows = []
    for v in verdicts:
        rows.append({"id": v.row_id, "kind": v.kind.value, "limit": v.limit, "status": v.status.value,
                     "status_text": v.status_text, "worst": v.worst, "unit": v.unit, "condition": v.condition,
                     "run": _relative_run(v.run, root, run), "margin": v.margin,
                     "conditions_judged": len(v.conditions_judged)})
    others = {}
    for sim in sims:
        for quantity, higher_is_worse in FULL_RUN_OTHER_FIGURES:
            w = worst_reading(sim["readings"], quantity, higher_is_worse)
            if w:
                others.setdefault(quantity, {})[sim["view"]] = {
                    "value": w["value"], "unit": w["unit"], "condition": w["condition"],
                    "run": _relative_run(w["run_folder"], root, run)}
    failures = [dict(f, view=sim["view"], run_folder=_relative_run(f["run_folder"], root, run))
                for sim in sims for f in sim["failures"]]
    disagreements = [dict(c, view=sim["view"]) for sim in sims for c in sim["cross_checks"] if not c["agrees"]]
    return {
        "about": "The last run of every bench family over the whole binding grid (make full); a binding "
                 "row is recorded as met only from this record. The run's name carries the commit whose "
                 "benches ran the decks; commit is the one whose readers made this record.",
        "run": run, "commit": commit, "dirty": dirty,
        # Paths within the checkout, so that the record names no folder of the machine that ran it.
        "netlists": {view: {"path": _in_checkout(path), "sha256": grid.file_hash(path)}
                     for view, path in netlists.items()},
        "benches_sha256": grid.bench_hash(),
        "grid": grid.grid_description(),
        "usage": {view: grid.usage_record(u) for view, u in usages.items()},
        "figures": sum(len(sim["readings"]) for sim in sims),
        "cross_checks": sum(len(sim["cross_checks"]) for sim in sims),
        "rows": rows,
        "other_figures": others,
        "failures": failures,
        "disagreements": [{k: c[k] for k in ("view", "quantity", "condition", "primary", "secondary")}
                          | ({"undecided": c["undecided"]} if c.get("undecided") else {})
                          for c in disagreements],
    }


def print_full_run(record: dict) -> None:
    print(f"\n== full grid: run {record['run']} ({record['grid']['conditions']} conditions, both views) ==")
    header = ("row", "kind", "limit", "worst", "at", "status")
    lines = [header] + [(r["id"], r["kind"], r["limit"],
                         "-" if r["worst"] is None else f"{r['worst']:.5g} {r['unit']}",
                         r["condition"] or "-", r["status_text"]) for r in record["rows"]]
    print(format_columns(lines, indent="  "))
    for quantity, views in record["other_figures"].items():
        for view, w in views.items():
            print(f"  {quantity:16s} worst {w['value']:.5g} {w['unit']} at {view}:{w['condition']}")
    for view, u in record["usage"].items():
        print(f"  {view}: CPU {u['cpu_s']:.0f} s, wall {u['wall_s']:.0f} s, {u['workers']} workers, "
              f"core use {100 * u['core_use']:.0f} %")
    print(f"  failed benches: {len(record['failures'])}; second readings that disagree: "
          f"{len(record['disagreements'])}")


def grid_verdicts(record: dict | None, netlists: dict[str, Path]) -> tuple[dict[str, str], list[str]]:
    """row id -> its status over the full grid, from the committed record, when the record
    stands for today's netlists; else no row, and the reasons."""
    from abrail import grid
    problems = grid.full_run_problems(record, netlists)
    if problems:
        return {}, problems
    return {r["id"]: r["status"] for r in record["rows"]}, []


def record_met_rows(d: Path, met_rows: Path = MET_ROWS_PATH, full_run: dict | None = None) -> list:
    """Add the binding rows that the full-grid run meets to the met-row record (to be committed).
    Refused while the full run does not stand for today's netlists, and while any recorded row
    is missed by the last sign-off."""
    from abrail import grid
    record = grid.load_full_run() if full_run is None else (full_run or None)
    netlists = {NetlistView.SCHEMATIC.value: d / f"{BLOCK_NAME}.spice"}
    pex = _load(d / "pex.json")
    if pex is not None:
        netlists[NetlistView.EXTRACTED.value] = Path(pex["netlist"])
    _, problems = grid_verdicts(record, netlists)
    if pex is None:
        problems.append("no extraction record: the full run's extracted netlist cannot be compared")
    if problems:
        raise ValueError("the full run cannot be recorded: " + "; ".join(problems))
    verdict = _load(d / "verdict.json")
    if verdict is None:
        raise FileNotFoundError(d / "verdict.json")
    met = load_met_rows(met_rows)
    failures = ratchet_failures(judge_record(verdict, load_built() | proven_items(d)), met)
    if failures:
        raise ValueError(f"rows met before are missed now: {failures}")
    fresh = [MetRecord(r["id"], r["worst"], r["unit"], r["condition"], f"full run {record['run']}: {r['run']}")
             for r in record["rows"] if r["kind"] == "binding" and r["status"] == "met"
             and r["id"] not in met]
    if fresh:
        write_met_rows({**met, **{r.row_id: r for r in fresh}}, met_rows)
    return fresh
