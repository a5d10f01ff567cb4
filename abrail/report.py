"""Records of each step, the verdict over both netlist views, and the printed report.

The verdict judges every figure of the schematic and of the extracted netlist together: a row
is met only when both views meet it at every condition run. A figure whose second, independent
reading disagrees is undecided, and an undecided figure is never a pass.
"""
from __future__ import annotations

import json
import math
from pathlib import Path

import numpy as np

from abrail.analysis import hand
from abrail.sim.benches import NetlistView
from abrail.sim.characterize import Characterization
from abrail.sim.corners import short_form_conditions
from abrail.spec import check_against_text, read_spec_text, spec_rows
from abrail.unmet import format_unmet, load_built, unmet_items
from abrail.verdict import (Measurement, format_verdict_table, judge, load_met_rows,
                            ratchet_failures, verdict_json)

# Bench quantities that are rows of the specification table, by row id.
ROW_OF_QUANTITY = {
    "vout": "vout_trimmed", "iq": "iq_total", "phase_margin": "phase_margin",
    "psr_10hz": "psr_10hz", "psr_100khz": "psr_100khz", "psr_1mhz": "psr_1mhz",
    "load_regulation": "load_regulation", "undershoot": "undershoot_1_5ma",
    "startup_time": "startup_time", "output_noise": "output_noise",
}
# A cross-check on a quantity that is not a row makes these rows' figures undecided.
CHECK_FEEDS = {"ugf": "phase_margin"}

# ----------------------------------------------------------------------------- hand analysis

def hand_checks(params, ch: Characterization) -> list[dict]:
    """The hand model at every condition, held against the Tian loop gain and the .ac PSR."""
    out = []
    for cond in short_form_conditions():
        label = cond.label
        model = hand.analyse(ch.op_values[label], beta=params.beta, c_out=params.cout_farad,
                             c2=params.c2_farad, c_miller=params.miller_farad,
                             mirror_ratio=params.vccs_mirror_ratio)
        freq, t = ch.loop_gain[label]
        sim_psr = next(r.value for r in ch.readings if r.quantity == "psr_10hz" and r.condition == label)
        out += [dict(c, condition=label) for c in hand.compare(model, freq, t, sim_psr)]
    return out


# ----------------------------------------------------------------------------- step records

def drc_record(result) -> dict:
    return {"passed": result.passed, "summary": result.summary(), "run_dir": str(result.run_dir),
            "seconds": result.seconds, "violations": result.violations, "rules_checked": len(result.counts),
            "problems": list(result.problems)}


def lvs_record(result) -> dict:
    return {"passed": result.passed, "summary": result.summary(), "run_dir": str(result.run_dir),
            "seconds": result.seconds, "problems": list(result.problems),
            "circuits": [{"layout": c.layout, "schematic": c.schematic, "status": c.status,
                          "layout_devices": c.layout_devices, "schematic_devices": c.schematic_devices}
                         for c in result.circuits]}


def pex_record(result) -> dict:
    ex = result.extracted
    return {"netlist": str(result.netlist), "raw": str(result.run.netlist), "seconds": result.run.seconds,
            "devices": dict(ex.devices), "resistors": ex.resistors, "capacitors": ex.capacitors}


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

def measurements_of(sim: dict) -> tuple[list[Measurement], dict[str, list[str]]]:
    """Measurements of one view, with the figures whose cross-check disagrees made undecided."""
    view = sim["view"]
    undecided: dict[tuple[str, str], str] = {}
    for c in sim["cross_checks"]:
        if not c["agrees"]:
            row = ROW_OF_QUANTITY.get(c["quantity"]) or CHECK_FEEDS.get(c["quantity"])
            undecided[(row, c["condition"])] = (
                f"cross-check of {c['quantity']} disagrees: {c['primary']:.4g} ({c['primary_run']}) "
                f"against {c['secondary']:.4g} ({c['secondary_run']})")
    ms, expected = [], {}
    for r in sim["readings"]:
        row = ROW_OF_QUANTITY.get(r["quantity"])
        if row is None:
            continue
        cond = f"{view}:{r['condition']}"
        expected.setdefault(row, []).append(cond)
        why = undecided.get((row, r["condition"]))
        if why:
            ms.append(Measurement(row, None, r["unit"], cond, r["run_folder"], note=why))
        else:
            ms.append(Measurement(row, r["value"], r["unit"], cond, r["run_folder"]))
    return ms, expected


def judge_views(sims: dict, layout_area_mm2: float | None) -> dict:
    built = load_built()
    all_ms, all_expected, per_view = [], {}, {}
    for view, sim in sims.items():
        ms, expected = measurements_of(sim)
        all_ms += ms
        for row, conds in expected.items():
            all_expected.setdefault(row, []).extend(conds)
        per_view[view.value] = verdict_json(judge(ms, built, expected_conditions=expected))
    if layout_area_mm2 is not None:
        all_ms.append(Measurement("area", layout_area_mm2, "mm2", "layout", "build/ldo_core/ldo_core.gds",
                                  note="ldo_core alone: the bandgap and the tile are not built yet"))
        all_expected["area"] = ["layout"]
    verdicts = judge(all_ms, built, expected_conditions=all_expected)
    ratchet = ratchet_failures(verdicts, load_met_rows())
    return {"combined": verdict_json(verdicts), "views": per_view, "ratchet_failures": ratchet,
            "table": format_verdict_table(verdicts),
            "view_tables": {v.value: format_verdict_table(judge(measurements_of(s)[0], built,
                                                                 expected_conditions=measurements_of(s)[1]))
                            for v, s in sims.items()},
            "unmet": format_unmet(unmet_items(verdicts, built))}


# ----------------------------------------------------------------------------- report

def _load(path: Path) -> dict | list | None:
    return json.loads(path.read_text()) if path.is_file() else None


def print_report(d: Path) -> bool:
    """Print every step's outcome, the verdict tables and the unmet list; True when every gate
    holds (DRC, LVS, extraction, planted faults, the met-row ratchet, the specification text)."""
    ok = True
    problems: list[str] = []

    def need(name: str):
        data = _load(d / name)
        if data is None:
            problems.append(f"{name}: missing (its step did not run or failed)")
        return data

    verdict = need("verdict.json")
    for view in NetlistView:
        sim = need(f"sim_{view.value}.json")
        if sim is None:
            continue
        print(f"\n== cross-checks, {view.value} netlist (each figure read by a second simulation) ==")
        for c in sim["cross_checks"]:
            mark = "agrees" if c["agrees"] else "DISAGREES"
            print(f"  {c['quantity']:16s} {c['condition']:14s} {c['primary']:12.5g} vs {c['secondary']:12.5g}  {mark}")
        print(f"\n== hand analysis against ngspice, {view.value} netlist ==")
        for h in sim["hand"]:
            if h["quantity"] == "model":
                v = h["values"]
                print(f"  {h['condition']:14s} A0 {v['a0_db']:.1f} dB, wp1 {v['wp1_hz']:.4g} Hz, wp2 {v['wp2_hz']:.4g} Hz,"
                      f" wZ {v['wz_hz']:.4g} Hz, R_E {v['r_e_ohm']:.3g} ohm, 1/(A beta) {v['psr_dc_paper_db']:.1f} dB")
                continue
            mark = "agrees" if h["agrees"] else "DISAGREES"
            print(f"  {h['condition']:14s} {h['quantity']:18s} hand {h['hand']:12.5g}  ngspice {h['ngspice']:12.5g}  {mark}")
            if not h["agrees"]:
                problems.append(f"hand analysis {h['quantity']} at {h['condition']} ({view.value}) disagrees with ngspice")

    drc = need("drc.json")
    lvs = need("lvs.json")
    pex = need("pex.json")
    faults = need("faults.json")
    print("\n== layout ==")
    if drc:
        print(f"  DRC: {drc['summary']} ({drc['run_dir']})")
        if not drc["passed"]:
            problems.append("DRC is not clean")
    if lvs:
        for k, v in lvs.items():
            print(f"  LVS {k}: {v['summary']} ({v['run_dir']})")
            if not v["passed"]:
                problems.append(f"LVS of the {k} does not match")
    if pex:
        print(f"  extraction: {pex['netlist']}: devices {pex['devices']}, {pex['resistors']} R, {pex['capacitors']} C")
    print("\n== planted faults (each a patch applied to a copy) ==")
    if faults is not None:
        for f in faults:
            print(f"  {f['id']:26s} {'caught' if f['caught'] else 'NOT CAUGHT':10s} by {f['gate']}: {f['detail']}")
            if not f["caught"]:
                problems.append(f"planted fault {f['id']} was not caught")

    if verdict:
        for view, table in verdict["view_tables"].items():
            print(f"\n== verdict, {view} netlist (short form: typical and two extreme corners, 0.1 and 10 mA) ==")
            print(table)
        print("\n== verdict, both views together ==")
        print(verdict["table"])
        for f in verdict["ratchet_failures"]:
            problems.append(f"met before, missed now: {f}")
    text_diffs = check_against_text(read_spec_text())
    problems += [f"specification table differs from the text: {x}" for x in text_diffs]

    print("\n== UNMET: binding rows not met, and every row, block, view and fault not yet built ==")
    print(verdict["unmet"] if verdict else "  (no verdict: everything is unmet)")
    if problems:
        ok = False
        print("\n== SIGN-OFF FAILED ==")
        for p in problems:
            print(f"  - {p}")
    else:
        print("\n== sign-off gates hold (DRC, LVS, extraction, faults, ratchet); unmet rows are listed above ==")
    return ok
