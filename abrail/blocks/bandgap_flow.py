"""The bandgap's flow steps, its design targets and its report (abrail.blocks.registry).

Steps, each writing under build/bandgap/:
- netlist: the block's netlist and the loop-gain bench's copy of it;
- design: R1/R0 and the VREF tap designed again from the equation at today's operating point,
  held against the block as drawn (design.json);
- sim: every bench of abrail.blocks.bandgap_benches over the 45 corners (sim_schematic.json);
- mc: the 30-seed Monte Carlo and its nominal run: the untrimmed VREF at 27 degC and the box TC
  over every whole degree from -40 to 125 degC, stepped from 27 degC (sim_montecarlo.json);
- faults: the faults planted in the bandgap, each on a copy, with a control copy.
The block has no layout yet: its GDS, DRC, LVS and extraction are on the unmet list.

Design targets: the bandgap's figures are no rows of the specification; each limit below is the
project's, derived in code from a row (and, for the quiescent current and the PSR, from ldo_core's
worst figure over the full binding grid, whose record names its run). Each names its figure's
second readings (abrail.blocks.bandgap_second.SECOND_OF): a worst figure without them, agreeing,
leaves the target undecided.

The report prints each figure's least and greatest with its second reading there; one without
it, agreeing, is printed undecided and stands in the unmet list (a missing second reading, which
blocks a release).
"""
from __future__ import annotations

import json
import math
import shutil
from decimal import Decimal
from pathlib import Path

from abrail import grid, kit
from abrail import report as rep
from abrail.blocks import bandgap as bg
from abrail.blocks import bandgap_benches as bb
from abrail.blocks import bandgap_second as second
from abrail.blocks.ldo_core import LdoCoreParams
from abrail.blocks.outcome import BlockOutcome
from abrail.sim import reference as ref
from abrail.sim.ngspice import run_many
from abrail.spec import Sense, row_by_id
from abrail.steps import FlowError, fresh, need, out_dir, workers
from abrail.targets import DesignTarget, judge_targets
from abrail.unmet import Category, UnmetItem

SIM = "sim_schematic.json"
MC = "sim_montecarlo.json"
DESIGN = "design.json"
# ldo_core's divider: VOUT = VREF / beta, so the reference reaches the output scaled by 1/beta.
BETA = LdoCoreParams().beta


def _d(x: float, places: int) -> Decimal:
    return Decimal(f"{x:.{places}f}")


def _row_limit(row_id: str) -> float:
    return float(row_by_id(row_id).limit)


def _ldo_worst(row_id: str) -> tuple[float, str]:
    """ldo_core's worst figure of a row over the full binding grid, and the run that made it."""
    record = grid.load_full_run()
    if record is None:
        raise FlowError("no full-run record of ldo_core to derive the bandgap's share from")
    for r in record["rows"]:
        if r["id"] == row_id and r.get("worst") is not None:
            return float(r["worst"]), record["run"]
    raise FlowError(f"the full-run record holds no worst figure of {row_id}")


def trim_reach_steps(p: bg.BandgapParams) -> int:
    """How many steps the trim reaches from the default code on its shorter side."""
    return min(p.default_code, 2 ** p.trim_bits - 1 - p.default_code)


def trim_step_max_v(window_cap_v: float, design_step_v: float) -> float:
    """The largest trim step allowed: the window's cap or 1.5 x the design step, the smaller."""
    return min(window_cap_v, 1.5 * design_step_v)


def design_targets() -> tuple[DesignTarget, ...]:
    """The bandgap's design targets, each with its arithmetic."""
    p = bg.BandgapParams()
    name = bg.NAME
    out = []
    # The output-voltage row: 1.20 V +/-20 mV at VOUT = VREF / beta.
    vout = row_by_id("vout_trimmed")
    nominal_out, tol_out = float(vout.limit), float(vout.tolerance) * 1e-3
    step = bg.trim_step_v(p)
    reach = trim_reach_steps(p)
    window_tol = tol_out * BETA + reach * step
    window_text = (f"row vout_trimmed: {nominal_out:g} V +/-{tol_out * 1e3:g} mV at VOUT = VREF/beta, beta = {BETA:g} "
                   f"(ldo_core's divider): VREF {nominal_out * BETA:g} V +/-{tol_out * BETA * 1e3:g} mV; a die is "
                   f"trimmable when its untrimmed VREF lies within the trim's reach of that, {reach} steps of "
                   f"{step * 1e3:.3f} mV (the equation's step at 27 degC, bandgap.trim_step_v) = "
                   f"+/-{window_tol * 1e3:.2f} mV")
    window = dict(sense=Sense.WINDOW, limit=_d(nominal_out * BETA, 4), tolerance=_d(window_tol, 4), unit="V",
                  from_row="vout_trimmed")
    out.append(DesignTarget("bandgap_reference_window", name, "untrimmed VREF (27 degC, every corner and "
                            "Monte Carlo seed) within the trim's reach", "vref_untrimmed", derivation=window_text,
                            second=second.SECOND_OF["vref_untrimmed"], family="untrimmed", **window))
    out.append(DesignTarget("bandgap_startup_vref", name, "VREF at the end of each start-up (both ramps, every "
                            "corner and temperature) within the same window", "startup_vref",
                            derivation=window_text, second=second.SECOND_OF["startup_vref"], family="startup",
                            **window))
    # A quarter of the output window's 40 mV for the reference's drift over temperature.
    drift = 2 * tol_out / 4 * BETA
    span = ref.TEMPERATURES_C[-1] - ref.TEMPERATURES_C[0]
    tc = drift / (nominal_out * BETA * span) * 1e6
    # Judged on every corner (twelve temperatures) and on every Monte Carlo seed (every whole
    # degree): a die whose mismatch tilts its PTAT slope drifts more than any corner.
    out.append(DesignTarget("bandgap_box_tc", name, "box temperature coefficient of VREF, -40 to 125 degC "
                            "(every corner and Monte Carlo seed, untrimmed)",
                            "box_tc", "ppm/K", Sense.AT_MOST, _d(tc, 1), "vout_trimmed",
                            f"row vout_trimmed: a quarter of its {2 * tol_out * 1e3:g} mV window at VOUT for the "
                            f"reference's drift = {drift / BETA * 1e3:g} mV at VOUT, {drift * 1e3:g} mV at VREF; over "
                            f"{span:g} K at {nominal_out * BETA:g} V: {tc:.1f} ppm/K", second.SECOND_OF["box_tc"],
                            family="over_temperature"))
    iq_row = _row_limit("iq_total")
    iq_ldo, run = _ldo_worst("iq_total")
    out.append(DesignTarget("bandgap_iq", name, "supply current less the IBIAS it delivers", "iq", "µA",
                            Sense.AT_MOST, _d(iq_row - iq_ldo, 2), "iq_total",
                            f"row iq_total: {iq_row:g} µA less ldo_core's worst {iq_ldo:.2f} µA over the full grid "
                            f"(run {run}, with its 2 µA bias inside) = {iq_row - iq_ldo:.2f} µA",
                            second.SECOND_OF["iq"], family="temperature"))
    psr = {}
    for row_id, q in (("psr_10hz", "psr_10hz"), ("psr_100khz", "psr_100khz")):
        limit, (ldo, run) = _row_limit(row_id), _ldo_worst(row_id)
        share = (10 ** (limit / 20) - 10 ** (ldo / 20)) * BETA
        psr[row_id] = 20 * math.log10(share)
        out.append(DesignTarget(f"bandgap_{row_id}", name, f"PSR of VREF at {q[4:]}", q, "dB", Sense.AT_MOST,
                                _d(psr[row_id], 1), row_id,
                                f"row {row_id}: {limit:g} dB at VOUT; ldo_core's worst {ldo:.1f} dB (run {run}) "
                                f"leaves 10^({limit:g}/20) - 10^({ldo:.1f}/20) = {share / BETA:.3g} for the reference's "
                                f"ripple, which reaches VOUT as 1/beta: {share:.3g} = {psr[row_id]:.1f} dB",
                                second.SECOND_OF[q], family="psr"))
    line = 10 ** (psr["psr_10hz"] / 20) * 1e3
    out.append(DesignTarget("bandgap_line_regulation", name, "VREF over VIN 3.0 to 3.6 V", "line_regulation",
                            "mV/V", Sense.AT_MOST, _d(line, 2), "psr_10hz",
                            f"row psr_10hz through the target bandgap_psr_10hz at DC: 10^({psr['psr_10hz']:.1f}/20) "
                            f"V/V = {line:.2f} mV/V", second.SECOND_OF["line_regulation"], family="line"))
    step_cap = 2 * (tol_out / 4) * BETA
    step_max = trim_step_max_v(step_cap, step)
    out.append(DesignTarget("bandgap_trim_step_max", name, "largest trim step at 27 degC", "trim_step_max", "mV",
                            Sense.AT_MOST, _d(step_max * 1e3, 2), "vout_trimmed",
                            f"row vout_trimmed: half a step at VOUT within a quarter of the +/-{tol_out * 1e3:g} mV "
                            f"window: step <= 2 x {tol_out / 4 * 1e3:g} mV x beta = {step_cap * 1e3:g} mV at VREF; and "
                            f"at most 1.5 x the design step {step * 1e3:.3f} mV = {1.5 * step * 1e3:.2f} mV",
                            second.SECOND_OF["trim_step_max"], family="trim_room"))
    out.append(DesignTarget("bandgap_trim_step_min", name, "least trim step at 27 degC (monotonic, not "
                            "collapsed)", "trim_step_min", "mV", Sense.AT_LEAST, _d(0.5 * step * 1e3, 2),
                            "vout_trimmed", f"row vout_trimmed through the design step: half of {step * 1e3:.3f} mV "
                            f"(the equation's step, as for the window) = {0.5 * step * 1e3:.2f} mV",
                            second.SECOND_OF["trim_step_min"], family="trim_room"))
    for side, steps in (("up", 2 ** p.trim_bits - 1 - p.default_code), ("down", p.default_code)):
        out.append(DesignTarget(f"bandgap_trim_reach_{side}", name, f"trim reach {side} from the default code at "
                                "27 degC", f"trim_reach_{side}", "mV", Sense.WINDOW, _d(steps * step * 1e3, 2),
                                "vout_trimmed",
                                f"row vout_trimmed through the window's reach: {steps} steps of {step * 1e3:.3f} mV "
                                f"= {steps * step * 1e3:.2f} mV, +/-25 %", second.SECOND_OF[f"trim_reach_{side}"],
                                tolerance=_d(0.25 * steps * step * 1e3, 2), family="trim_room"))
    pm = _row_limit("phase_margin")
    out.append(DesignTarget("bandgap_loop_phase_margin", name, "phase margin of the reference's amplifier loop",
                            "loop_phase_margin", "°", Sense.AT_LEAST, _d(pm, 0), "phase_margin",
                            f"row phase_margin: {pm:g}° for the regulator's loop, held for every loop of the "
                            f"regulator", second.SECOND_OF["loop_phase_margin"], family="loop"))
    return tuple(out)


# ---- Steps ---------------------------------------------------------------------------------

def step_netlist(block: str) -> None:
    d = out_dir(block)
    net, loop = bb.write_views(d)
    print(f"netlist: {net}\nloop-gain bench's copy: {loop}")


def step_design(block: str) -> None:
    d = out_dir(block)
    record = bb.design_record(bg.BandgapParams(), fresh(d / "design"))
    (d / DESIGN).write_text(json.dumps(record, indent=1))
    print("\n".join(record["derivation"]))
    if not record["agrees"]:
        raise FlowError("the block as drawn is not what its equation designs (see design.json)")


def _corners(names: str | None) -> tuple | None:
    if names is None:
        return None
    by_name = {c.name: c for c in ref.every_corner()}
    unknown = [n for n in names.split(",") if n not in by_name]
    if unknown:
        raise FlowError(f"no bandgap corner named {', '.join(unknown)}; corners: {', '.join(by_name)}")
    return tuple(by_name[n] for n in names.split(","))


def step_sim(block: str, benches: str | None = None, corners: str | None = None) -> None:
    """Every bench (or those named, at the corners named: a planted fault runs what it needs)."""
    d = out_dir(block)
    kinds = bb.SIGNOFF_KINDS if benches is None else frozenset(benches.split(","))
    unknown = kinds - bb.SIGNOFF_KINDS
    if unknown:
        raise FlowError(f"no bandgap bench named {', '.join(sorted(unknown))}; benches: "
                        f"{', '.join(sorted(bb.SIGNOFF_KINDS))}")
    p = bg.BandgapParams()
    # A run of some benches (a planted fault's) reads again the figures its design targets judge.
    second_of = None if benches is None else frozenset(t.quantity for t in design_targets())
    rec = bb.run(p, need(d / f"{bg.NAME}.spice"), need(d / f"{bg.NAME}_loop.spice"), fresh(d / "sim" / "schematic"),
                 kinds, workers(), _corners(corners), second_of)
    floor_dir = d / "sim" / "npn_floor"
    if floor_dir.exists():
        shutil.rmtree(floor_dir)
    floor = run_many([(ref.npn_floor_deck(kit.npn_valid_range().vbe_min), floor_dir)])[0]
    rec["npn_range"] = dict(vars(kit.npn_valid_range()), ic_floor_a=floor.scalars["ic_floor"])
    (d / SIM).write_text(json.dumps(rec, indent=1))
    print(f"sim: {len(rec['readings'])} figures, {len(rec['cross_checks'])} second readings, "
          f"{len(rec['failures'])} failed benches")


def step_mc(block: str) -> None:
    d = out_dir(block)
    rec = bb.run(bg.BandgapParams(), need(d / f"{bg.NAME}.spice"), need(d / f"{bg.NAME}_loop.spice"),
                 fresh(d / "sim" / "montecarlo"), frozenset({"montecarlo"}), workers())
    rec["view"] = "montecarlo"
    problems = mismatch_problems(rec) + stepped_problems(rec)
    if problems:
        (d / "sim_montecarlo.rejected.json").write_text(json.dumps(rec, indent=1))
        raise FlowError("the Monte Carlo does not prove mismatch or was not read over temperature: "
                        + "; ".join(problems))
    (d / MC).write_text(json.dumps(rec, indent=1))
    print(f"mc: {len(bb.MONTE_CARLO_SEEDS)} seeds; mismatch proven against the nominal run; each seed's box TC "
          f"read from -40 to 125 degC, stepped from 27 degC")


def mismatch_problems(rec: dict) -> list[str]:
    """Why the Monte Carlo does not prove mismatch was drawn: a seed whose VREF repeats the
    nominal run's or another seed's (to the six digits ngspice echoes), too few seeds, a failure."""
    seeds = {r["condition"]: r["value"] for r in rec["readings"] if r["quantity"] == "vref_untrimmed"}
    nominal = [r["value"] for r in rec["readings"] if r["quantity"] == "vref_mc_nominal"]
    problems = [f"failed: {f['condition']}: {f['error']}" for f in rec["failures"]]
    if len(seeds) < len(bb.MONTE_CARLO_SEEDS):
        problems.append(f"{len(seeds)} seeds gave a figure, not {len(bb.MONTE_CARLO_SEEDS)}")
    if len(nominal) != 1:
        problems.append("no nominal run with mismatch off")
    seen: dict[float, str] = {}
    for label, v in seeds.items():
        if nominal and v == nominal[0]:
            problems.append(f"{label} repeats the nominal run")
        if v in seen:
            problems.append(f"{label} repeats {seen[v]}")
        seen.setdefault(v, label)
    return problems


def stepped_problems(rec: dict) -> list[str]:
    """Why the seeds' box TC cannot be taken: a seed without one, or the nominal run's stepped VREF
    not read again from scratch at both ends of the range, or disagreeing there."""
    boxes = {r["condition"] for r in rec["readings"] if r["quantity"] == "box_tc"}
    seeds = {r["condition"] for r in rec["readings"] if r["quantity"] == "vref_untrimmed"}
    problems = [f"{s}: no box TC" for s in sorted(seeds - boxes)]
    if len(boxes) < len(bb.MONTE_CARLO_SEEDS):
        problems.append(f"{len(boxes)} seeds gave a box TC, not {len(bb.MONTE_CARLO_SEEDS)}")
    checks = [c for c in rec.get("cross_checks", []) if c["quantity"] == "vref_stepped"]
    if len(checks) != len(bb.SCRATCH_C):
        problems.append(f"{len(checks)} second readings of the stepped VREF (from scratch), not {len(bb.SCRATCH_C)}")
    problems += [f"the stepped VREF at {c['condition']} is {c['primary']} V, from scratch {c['secondary']} V"
                 for c in checks if not c["agrees"]]
    return problems


def seed_second(rec: dict, label: str, quantities: tuple[str, ...] = second.SEED_QUANTITIES) -> str:
    """Why a seed's printed figures (or the nominal run's) lack their second reading, agreeing
    ('' when each has it)."""
    whys = [f"{q}: {why}" for q in quantities
            if (why := rep.second_reading_missing(rec, q, label, second.SECOND_OF))]
    return "; ".join(whys)


def seed_box_lines(rec: dict) -> list[str]:
    """Each seed's box TC, drift and where its least and greatest VREF fall, with whether its
    second reading (the seed swept again) agrees, and their least and greatest over the seeds."""
    by: dict[str, dict[str, float]] = {}
    for r in rec["readings"]:
        if r["quantity"] in second.SEED_QUANTITIES:
            by.setdefault(r["condition"], {})[r["quantity"]] = r["value"]
    rows = {c: v for c, v in by.items() if "box_tc" in v}
    if not rows:
        return ["  no seed gave a box TC"]
    least = min(rows, key=lambda c: rows[c]["box_tc"])
    greatest = max(rows, key=lambda c: rows[c]["box_tc"])
    why = {c: seed_second(rec, c) for c in rows}
    ends = [f"the {which}: {why[c]}" for which, c in (("least", least), ("greatest", greatest)) if why[c]]
    out = [f"  least {rows[least]['box_tc']:.2f} ppm/K ({least}), greatest {rows[greatest]['box_tc']:.2f} ppm/K "
           f"({greatest}), over {len(rows)} seeds; "
           + (f"UNDECIDED: {'; '.join(ends)}" if ends else "each read twice, agreeing"),
           f"  {'seed':32s} {'VREF 27 degC':>12s} {'box TC':>12s} {'drift':>9s} {'least VREF at':>14s} "
           f"{'greatest at':>12s}  second reading"]
    for c in sorted(rows):
        v = rows[c]
        out.append(f"  {c:32s} {v.get('vref_untrimmed', math.nan):10.6f} V {v['box_tc']:6.2f} ppm/K "
                   f"{v.get('vref_drift', math.nan):6.3f} mV {v.get('vref_least_at', math.nan):10.0f} °C "
                   f"{v.get('vref_greatest_at', math.nan):9.0f} °C  "
                   + (f"UNDECIDED: {why[c]}" if why[c] else "agrees"))
    return out


def spread_second(rec: dict) -> str:
    """Why the seeds' spread (mean and sigma of the untrimmed VREF) lacks its second reading
    ('' when the spread of the seeds' second readings agrees with it, bandgap_second's
    SPREAD_*)."""
    seeds = {r["condition"]: r["value"] for r in rec["readings"] if r["quantity"] == "vref_untrimmed"}
    again = {c["condition"]: c["secondary"] for c in rec["cross_checks"]
             if c["quantity"] == "vref_untrimmed" and c["condition"] in seeds and c["secondary"] is not None}
    absent = sorted(set(seeds) - set(again))
    if absent:
        return f"no second reading of the untrimmed VREF of {', '.join(absent)}"
    first = rep.spread([{"quantity": "v", "value": v} for v in seeds.values()], "v")
    other = rep.spread([{"quantity": "v", "value": v} for v in again.values()], "v")
    off = [f"{k} {first[k]:.7g} V against {other[k]:.7g} V" for k, tol in (("mean", second.SPREAD_MEAN_V),
                                                                           ("sigma", second.SPREAD_SIGMA_V))
           if not abs(first[k] - other[k]) <= tol]
    return f"the seeds read again give another spread: {'; '.join(off)}" if off else ""


# ---- Report --------------------------------------------------------------------------------

def _load(path: Path) -> dict | None:
    return json.loads(path.read_text()) if path.is_file() else None


def trim_cover_problems(sim: dict, sp: dict) -> list[str]:
    """Whether the trim reaches every untrimmed die: the corner furthest from 0.6 V on each side at
    27 degC, 3 sigma of the Monte Carlo beyond it, within the least reach of that side (over the
    trim sweep's corners at 27 degC). Printed, and a problem when it does not."""
    corners = [r["value"] for r in sim["readings"] if r["quantity"] == "vref_untrimmed"]
    reach = {side: [r["value"] for r in sim["readings"] if r["quantity"] == f"trim_reach_{side}"]
             for side in ("up", "down")}
    if not corners or not all(reach.values()):
        return ["no untrimmed VREF or no trim reach at 27 degC to hold the spread against"]
    need_up = (bg.VREF_TARGET_V - (min(corners) - 3 * sp["sigma"])) * 1e3
    need_down = ((max(corners) + 3 * sp["sigma"]) - bg.VREF_TARGET_V) * 1e3
    have_up, have_down = min(reach["up"]), min(reach["down"])
    print(f"\n== the trim against the untrimmed spread (corners at 27 degC, 3 sigma beyond them) ==\n"
          f"  up: needed {need_up:.1f} mV, reached {have_up:.1f} mV; down: needed {need_down:.1f} mV, "
          f"reached {have_down:.1f} mV")
    out = []
    if need_up > have_up:
        out.append(f"the trim reaches {have_up:.1f} mV up and a die may need {need_up:.1f} mV")
    if need_down > have_down:
        out.append(f"the trim reaches {have_down:.1f} mV down and a die may need {need_down:.1f} mV")
    return out


def npn_range_problems(rec: dict) -> list[str]:
    """Every npn outside the model card's range: its current per unit between the current at the
    card's lowest VBE (27 degC) and its ceiling, its VCE within the card's range. The card's VBE
    range was measured at 27 degC and is held as the current density it spans there: at 125 degC
    any npn at these currents sits below 0.65 V (0.52 to 0.60 V here)."""
    rng = rec.get("npn_range")
    if not rng:
        return ["no npn range in the record"]
    out = []
    checks = (("npn_ic_min", rng["ic_floor_a"] * 1e6, None, "µA"), ("npn_ic_max", None, rng["ic_max_per_nx"] * 1e6, "µA"),
              ("npn_vce_min", rng["vce_min"], None, "V"), ("npn_vce_max", None, rng["vce_max"], "V"))
    for q, lo, hi, unit in checks:
        values = [r for r in rec["readings"] if r["quantity"] == q]
        if not values and "temperature" in rec.get("kinds", ()):
            out.append(f"no figure of {q}")
        for r in values:
            if (lo is not None and r["value"] < lo) or (hi is not None and r["value"] > hi):
                out.append(f"{q} {r['value']:.4g} {unit} at {r['condition']} outside the npn13G2 model's range")
    return out


def checks_problems(rec: dict, name: str) -> list[str]:
    """Why a record's second readings cannot be read: not a list, or one without its quantity,
    condition or a true-or-false agreement."""
    checks = rec.get("cross_checks")
    if not isinstance(checks, list):
        return [f"{name}: garbled second readings (no list of them)"]
    return [f"{name}: garbled second reading {c!r}" for c in checks
            if not (isinstance(c, dict) and isinstance(c.get("quantity"), str) and isinstance(c.get("condition"), str)
                    and isinstance(c.get("agrees"), bool))]


def report(d: Path) -> BlockOutcome:
    problems: list[str] = []
    design_rec, sim, mc, faults_rec = (_load(d / n) for n in (DESIGN, SIM, MC, "faults.json"))
    for name, rec in ((DESIGN, design_rec), (SIM, sim), (MC, mc), ("faults.json", faults_rec)):
        if rec is None:
            problems.append(f"{name}: missing (its step did not run or failed)")
    for name, rec in ((SIM, sim), (MC, mc)):
        garbled = checks_problems(rec, name) if rec is not None else []
        problems += garbled
        if garbled:
            # its figures cannot be told read twice or not: nothing of it is printed as decided
            sim, mc = (None, mc) if name == SIM else (sim, None)
    if design_rec is not None:
        print("\n== R1/R0 and the VREF tap from the equation (design step) ==")
        for line in design_rec["derivation"]:
            print(f"  {line}")
        if not design_rec["agrees"]:
            problems.append("the block as drawn is not what its equation designs")
    proven: set[str] = set()
    if (d / f"{bg.NAME}.spice").is_file():
        proven.add("bandgap_netlist")
    listed: list[UnmetItem] = []
    if sim is not None:
        listed += print_figures(sim)
        problems += [f"failed bench: {f['condition']} {f['bench']}: {f['error']}" for f in sim["failures"]]
        bad = [c for c in sim["cross_checks"] if not c["agrees"]]
        problems += [f"second reading disagrees: {c['quantity']} at {c['condition']}: {c['primary']} against "
                     f"{c['secondary']}" for c in bad]
        problems += npn_range_problems(sim)
        eq = [c for c in sim["cross_checks"] if c["quantity"] == "vref_equation"]
        trim = [c for c in sim["cross_checks"] if c["quantity"] == "trim_vref"]
        if not sim["failures"]:
            proven.add("bandgap")
        if eq and all(c["agrees"] for c in eq) and design_rec and design_rec["agrees"]:
            proven.add("bandgap_equation")
        if trim and all(c["agrees"] for c in trim):
            proven |= {"bandgap_trim", "bench_trim_sweep"}
    if mc is not None:
        if sum(r["quantity"] == "vref_untrimmed" for r in mc["readings"]) >= 2:
            sp = rep.spread(mc["readings"], "vref_untrimmed")
            why = spread_second(mc)
            print(f"\n== untrimmed VREF over {sp['runs']} Monte Carlo seeds (MOS, npn and resistor mismatch, "
                  f"typical, 27 degC) ==\n  mean {sp['mean']:.5f} V, sigma {sp['sigma'] * 1e3:.2f} mV "
                  f"({sp['sigma'] / sp['mean'] * 100:.2f} %), 3 sigma {3 * sp['sigma'] * 1e3:.1f} mV, "
                  f"min {sp['min']:.5f} V, max {sp['max']:.5f} V; "
                  + (f"UNDECIDED: {why}" if why else "the seeds read again give the same spread"))
            if why:
                listed.append(UnmetItem("bandgap_second_montecarlo_spread", Category.SECOND_READING,
                                        "spread of the bandgap's untrimmed VREF (montecarlo)",
                                        f"sigma {sp['sigma'] * 1e3:.3g} mV: {why}", blocks_release=True))
            if sim is not None:
                problems += trim_cover_problems(sim, sp)
        nominal = [r for r in mc["readings"] if r["quantity"] == "box_tc_mc_nominal"]
        nominal_why = {r["condition"]: seed_second(mc, r["condition"], second.NOMINAL_QUANTITIES) for r in nominal}
        print(f"\n== box TC of VREF over the Monte Carlo seeds (every whole degree from -40 to 125 degC, "
              f"stepped from each seed's 27 degC point, untrimmed, each swept again from -40 degC; the nominal run "
              f"with mismatch off: "
              + (", ".join(f"{r['value']:.2f} ppm/K, " + (f"UNDECIDED: {nominal_why[r['condition']]}"
                                                         if nominal_why[r["condition"]] else "read twice, agreeing")
                           for r in nominal) or "none") + ") ==")
        print("\n".join(seed_box_lines(mc)))
        for r in [*nominal, *(r for r in mc["readings"] if r["quantity"] == "box_tc")]:
            why = (nominal_why[r["condition"]] if r["quantity"] == "box_tc_mc_nominal"
                   else seed_second(mc, r["condition"]))
            if why:
                listed.append(UnmetItem(f"bandgap_second_montecarlo_{r['condition']}", Category.SECOND_READING,
                                        f"the bandgap's Monte Carlo run {r['condition']}",
                                        f"box TC {r['value']:.4g} {r['unit']}: {why}", blocks_release=True))
        problems += [f"Monte Carlo: {x}" for x in mismatch_problems(mc) + stepped_problems(mc)]
    if faults_rec is not None:
        from abrail import faults
        print("\n== planted faults in the bandgap (each a patch applied to a copy; a control copy) ==")
        for f in faults_rec.get("faults", []):
            seen = (f.get("on_copy") or {}).get("detail") or "; ".join(f.get("why_not", []))
            print(f"  {f.get('id')}: {'caught' if f.get('caught') else 'NOT CAUGHT'} by {f.get('gate')}: {seen}")
        problems += [f"planted faults: {x}" for x in faults.record_problems(faults_rec, bg.NAME)]
        proven |= faults.caught_catalogue_items(faults_rec, bg.NAME)
    targets = judge_targets(design_targets(), [sim, mc])
    return BlockOutcome(ok=not problems, problems=problems, targets=targets, proven=frozenset(proven),
                        listed=listed)


FIGURES = (("vref_untrimmed", "V", "untrimmed VREF at 27 degC"), ("box_tc", "ppm/K", "box temperature coefficient"),
           ("vref_drift", "mV", "VREF's drift over temperature"), ("iq", "µA", "supply current less IBIAS"),
           ("ibias", "µA", "IBIAS into ldo_core's bias diode"), ("line_regulation", "mV/V", "line regulation"),
           ("psr_10hz", "dB", "PSR at 10 Hz"), ("psr_100khz", "dB", "PSR at 100 kHz"),
           ("psr_1mhz", "dB", "PSR at 1 MHz"), ("noise", "µVrms", "VREF noise, 10 Hz to 1 MHz"),
           ("startup_time", "µs", "start-up to within 1 %"), ("loop_phase_margin", "°", "loop phase margin"),
           ("loop_gain_margin", "dB", "loop gain margin"), ("loop_ugf", "Hz", "loop unity-gain frequency"),
           ("trim_step_min", "mV", "least trim step"), ("trim_step_max", "mV", "largest trim step"),
           ("trim_reach_down", "mV", "trim reach down"), ("trim_reach_up", "mV", "trim reach up"),
           ("trim_step_min_away", "mV", "least trim step, -40 and 125 degC"),
           ("trim_step_max_away", "mV", "largest trim step, -40 and 125 degC"),
           ("line_step_peak", "mV", "VREF's peak on a 0.3 V VIN step"),
           ("npn_ic_min", "µA", "least npn collector current"),
           ("npn_ic_max", "µA", "greatest npn collector current"),
           ("npn_vce_min", "V", "least npn VCE"), ("npn_vce_max", "V", "greatest npn VCE"),
           ("startup_vref", "V", "VREF at the end of a start-up"))


def second_item(view: str, quantity: str, which: str, value: float, unit: str, condition: str,
                why: str) -> UnmetItem:
    """The unmet list's line for a printed figure without its second reading, agreeing."""
    return UnmetItem(f"bandgap_second_{view}_{quantity}_{which}", Category.SECOND_READING,
                     f"{quantity} of the bandgap ({view}, its {which})",
                     f"{value:.5g} {unit} at {condition}: {why}", blocks_release=True)


def print_figures(sim: dict) -> list[UnmetItem]:
    """Least and greatest of each figure over its conditions, with where, and whether each has
    its second reading there (bandgap_second.SECOND_OF), agreeing; those that do not are printed
    undecided and handed back for the unmet list."""
    print(f"\n== bandgap figures over {len(sim['corners'])} corners (schematic), each extreme with its second "
          f"reading there ==")
    listed = []
    for q, unit, title in FIGURES:
        rs = [r for r in sim["readings"] if r["quantity"] == q]
        if not rs:
            print(f"  {title:34s} not read in this run")
            continue
        lo = min(rs, key=lambda r: r["value"])
        hi = max(rs, key=lambda r: r["value"])
        undecided = []
        for which, r in (("least", lo), ("greatest", hi)):
            why = rep.second_reading_missing(sim, q, r["condition"], second.SECOND_OF)
            if why:
                undecided.append(f"the {which}: {why}")
                listed.append(second_item(sim["view"], q, which, r["value"], unit, r["condition"], why))
        print(f"  {title:34s} least {lo['value']:.5g} {unit} ({lo['condition']}), greatest {hi['value']:.5g} {unit} "
              f"({hi['condition']}), {len(rs)} conditions; "
              + (f"UNDECIDED: {'; '.join(undecided)}" if undecided else "each read twice, agreeing"))
    checks = sim["cross_checks"]
    print(f"  second readings: {len(checks)} ({len(sim.get('second_wave', []))} decks of the second wave), "
          f"{sum(not c['agrees'] for c in checks)} disagreeing; failed benches: {len(sim['failures'])}")
    return listed
