"""The sign-off report: undecided figures, what a run proves built, and a report whose inputs
are missing or broken failing instead of passing."""
import json
import shutil
from pathlib import Path

import pytest

from abrail import report
from abrail.sim.benches import NetlistView
from abrail.sim.corners import short_form_conditions
from abrail.verdict import Status


def _reading(q, v, unit, cond):
    return {"quantity": q, "value": v, "unit": unit, "condition": cond, "run_folder": f"runs/{cond}/{q}"}


LABELS = [c.label for c in short_form_conditions()]
CORNERS = list(dict.fromkeys(c.corner.name for c in short_form_conditions()))


def _agreeing(quantity, value, cond):
    return {"quantity": quantity, "condition": cond, "primary": value, "secondary": value, "agrees": True,
            "primary_run": "p", "secondary_run": "s"}


def _sim(view, pm=None, check_agrees=True, quantity="phase_margin"):
    """Phase margin and load regulation at every condition, each with its second readings, and
    one more cross-check of `quantity` at LABELS[1] (70 against 30) that agrees or not."""
    pm = pm or [60.0 + i for i in range(len(LABELS))]
    seconds = ([_agreeing("phase_margin", v, c) for v, c in zip(pm, LABELS)]
               + [_agreeing("stable", 1.0, c) for c in LABELS]
               + [_agreeing("load_regulation", 0.1, c) for c in CORNERS])
    return {"view": view, "families": ["loop", "regulation", "second"], "conditions": LABELS, "corners": CORNERS,
            "readings": [_reading("phase_margin", v, "deg", c) for v, c in zip(pm, LABELS)]
                        + [_reading("load_regulation", 0.1, "mV/mA", c) for c in CORNERS],
            "cross_checks": [{"quantity": quantity, "condition": LABELS[1], "primary": 70.0, "secondary": 30.0,
                              "agrees": check_agrees, "primary_run": "p", "secondary_run": "s"}, *seconds],
            "hand": []}


def _verdicts(sims):
    rec = report.collect_measurements(sims, None)
    return {v.row_id: v for v in report.judge_record(rec, frozenset())}


def _both(sch, ext):
    return [sch, ext]


def test_agreeing_views_meet_the_row():
    v = _verdicts(_both(_sim("schematic"), _sim("extracted")))
    assert v["phase_margin"].status is Status.MET
    assert v["load_regulation"].status is Status.MET


@pytest.mark.parametrize("quantity", ["phase_margin", "ugf"])
def test_a_disagreeing_cross_check_makes_the_figure_undecided(quantity):
    v = _verdicts(_both(_sim("schematic", check_agrees=False, quantity=quantity), _sim("extracted")))
    assert v["phase_margin"].status is not Status.MET


@pytest.mark.parametrize("view_failing", ["schematic", "extracted"])
@pytest.mark.parametrize("position", [0, 3, 5])
def test_one_condition_of_one_view_just_past_the_limit_fails_the_row(view_failing, position):
    pm = [70.0] * len(LABELS)
    pm[position] = 44.99
    sims = _both(_sim("schematic", pm if view_failing == "schematic" else None),
                 _sim("extracted", pm if view_failing == "extracted" else None))
    v = _verdicts(sims)["phase_margin"]
    assert v.status is Status.NOT_MET and v.worst == pytest.approx(44.99)
    assert v.condition == f"{view_failing}:{LABELS[position]}"


@pytest.mark.parametrize("view_missing", ["schematic", "extracted"])
def test_a_view_missing_a_condition_is_not_met(view_missing):
    sims = _both(_sim("schematic"), _sim("extracted"))
    victim = sims[0 if view_missing == "schematic" else 1]
    victim["readings"] = [r for r in victim["readings"] if r["condition"] != LABELS[2]]
    assert _verdicts(sims)["phase_margin"].status is not Status.MET


def test_a_row_whose_bench_did_not_run_is_not_met():
    sims = _both(_sim("schematic"), _sim("extracted"))
    assert _verdicts(sims)["undershoot_1_5ma"].status is Status.NOT_MEASURED


def test_nothing_is_proven_by_missing_reports(tmp_path):
    assert report.proven_items(tmp_path) == frozenset()


def test_failed_gates_prove_nothing(tmp_path):
    (tmp_path / "drc.json").write_text(json.dumps({"passed": False}))
    (tmp_path / "lvs.json").write_text(json.dumps({"block": {"passed": True}, "wrapper": {"passed": False}}))
    (tmp_path / "faults.json").write_text(json.dumps([{"id": "fault_c2_tenth", "caught": False}]))
    proven = report.proven_items(tmp_path)
    assert not proven & {"ldo_core_drc", "ldo_core_lvs", "ldo_core_layout", "fault_c2_tenth"}


def test_hand_analysis_is_built_only_when_every_term_is_compared_and_agrees(tmp_path):
    def rows(flip: str | None, drop: str | None = None):
        out = [{"quantity": q, "condition": c, "agrees": q != flip, "gates": q != "psr_paper_db"}
               for q in [x for qs in report.HAND_TERMS.values() for x in qs] + ["midband_db"] if q != drop
               for c in ("tt_27_0p1mA", "ss_125_10mA")]
        return out + [{"quantity": "model", "condition": "tt_27_0p1mA", "agrees": True, "gates": False}]

    for hand_rows, built in ((rows(None), True), (rows("psr_paper_db"), True), (rows("wp2_hz"), False),
                             (rows("midband_db"), False), (rows(None, drop="wz_hz"), False),
                             (rows(None, drop="psr_paper_db"), False), ([], False)):
        for view in ("schematic", "extracted"):
            sim = _sim(view)
            sim["hand"] = hand_rows
            (tmp_path / f"sim_{view}.json").write_text(json.dumps(sim))
        assert ("hand_analysis" in report.proven_items(tmp_path)) is built


SIGNOFF = Path(__file__).resolve().parents[1] / "build" / "ldo_core"
REPORTS = ("verdict.json", "sim_schematic.json", "sim_corners.json", "sim_extracted.json", "sim_montecarlo.json",
           "drc.json", "lvs.json", "current_density.json", "pex.json", "faults.json")


def _copy_signoff(tmp_path):
    for name in REPORTS:
        if not (SIGNOFF / name).is_file():
            pytest.fail(f"{SIGNOFF / name}: the sign-off has not run")
        shutil.copy(SIGNOFF / name, tmp_path / name)


@pytest.mark.slow
@pytest.mark.parametrize("victim", REPORTS)
def test_the_report_fails_when_a_step_report_is_removed(tmp_path, victim, capsys):
    # Reads the reports of this checkout's sign-off (make signoff runs before the tests).
    _copy_signoff(tmp_path)
    assert report.report_ldo_core(tmp_path).ok
    (tmp_path / victim).unlink()
    assert not report.report_ldo_core(tmp_path).ok


def _damaged(data: dict, victim: str, how: str) -> dict:
    if how == "empty":
        return {}
    if victim == "drc.json":
        return dict(data, passed=False) if how == "failed" else {k: v for k, v in data.items() if k != "rules"}
    if victim == "lvs.json":
        if how == "failed":
            return dict(data, wrapper=dict(data["wrapper"], passed=False))
        return {"block": data["block"]}
    if victim == "pex.json":
        return dict(data, resistors=0) if how == "failed" else {k: v for k, v in data.items() if k != "netlist"}
    if how == "failed":
        return dict(data, faults=[dict(data["faults"][0], caught=False)] + data["faults"][1:])
    return dict(data, faults=data["faults"][1:])


@pytest.mark.slow
@pytest.mark.parametrize("how", ["failed", "partial", "empty"])
@pytest.mark.parametrize("victim", ["drc.json", "lvs.json", "pex.json", "faults.json"])
def test_the_report_refuses_a_failed_partial_or_empty_gate(tmp_path, victim, how):
    _copy_signoff(tmp_path)
    data = json.loads((tmp_path / victim).read_text())
    (tmp_path / victim).write_text(json.dumps(_damaged(data, victim, how)))
    assert not report.report_ldo_core(tmp_path).ok


@pytest.mark.slow
def test_the_report_fails_on_a_garbled_report(tmp_path):
    _copy_signoff(tmp_path)
    (tmp_path / "lvs.json").write_text('{"block": {"passed": tr')
    with pytest.raises(json.JSONDecodeError):
        report.report_ldo_core(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_reading_and_spread_in_either_order(order):
    rs = [_reading("ugf", 2e6, "Hz", "a"), _reading("ugf", 5e6, "Hz", "b"), _reading("pm", 1.0, "deg", "c")][::order]
    assert report.worst_reading(rs, "ugf", higher_is_worse=False)["condition"] == "a"
    assert report.worst_reading(rs, "ugf", higher_is_worse=True)["condition"] == "b"
    assert report.worst_reading(rs, "none", higher_is_worse=True) is None
    sp = report.spread(rs, "ugf")
    assert (sp["min"], sp["max"], sp["runs"]) == (2e6, 5e6, 2)
    assert sp["mean"] == pytest.approx(3.5e6) and sp["sigma"] == pytest.approx(2.1213e6, rel=1e-4)


def test_a_spread_of_one_reading_is_refused():
    with pytest.raises(ValueError):
        report.spread([_reading("ugf", 2e6, "Hz", "a")], "ugf")


# --------------------------------------------------------------------------- the met-row record

def _signoff_dir(tmp_path, pm, full_pm=None):
    """A sign-off folder (its verdict, netlist and extraction record) and a full-grid record made
    on the same netlists; full_pm sets the full run's phase margins apart from the sign-off's."""
    d = tmp_path / "build"
    d.mkdir()
    sims = _both(_sim("schematic", pm), _sim("extracted"))
    (d / "verdict.json").write_text(json.dumps(report.collect_measurements(sims, None)))
    (d / "ldo_core.spice").write_text("* schematic")
    (d / "ldo_core.pex.spice").write_text("* extracted")
    (d / "pex.json").write_text(json.dumps({"netlist": str(d / "ldo_core.pex.spice")}))
    full = [dict(s, failures=[]) for s in _both(_sim("schematic", full_pm or pm), _sim("extracted"))]
    netlists = {"schematic": d / "ldo_core.spice", "extracted": d / "ldo_core.pex.spice"}
    return d, report.full_run_record(full, "full-abc123", "abc123", False, netlists, {}, d)


def test_record_writes_binding_rows_the_full_run_meets_and_no_others(tmp_path):
    met = tmp_path / "met.json"
    met.write_text(json.dumps({"rows": []}))
    d, full = _signoff_dir(tmp_path, None)
    fresh = report.record_met_rows(d, met, full)
    recorded = {r["row"]: r for r in json.loads(met.read_text())["rows"]}
    assert set(recorded) == {r.row_id for r in fresh} == {"phase_margin", "load_regulation"}
    # The record names the full run and the commit, not a build folder alone.
    assert recorded["phase_margin"]["run"].startswith("full run full-abc123: ")


def test_a_row_the_full_run_misses_is_not_recorded(tmp_path):
    met = tmp_path / "met.json"
    met.write_text(json.dumps({"rows": []}))
    full_pm = [70.0] * len(LABELS)
    full_pm[2] = 44.99
    d, full = _signoff_dir(tmp_path, None, full_pm)
    fresh = report.record_met_rows(d, met, full)
    assert {r.row_id for r in fresh} == {"load_regulation"}


@pytest.mark.parametrize("damage", ["dirty", "netlist", "benches", "none"])
def test_record_is_refused_unless_the_full_run_stands_for_today(tmp_path, damage):
    met = tmp_path / "met.json"
    met.write_text(json.dumps({"rows": []}))
    d, full = _signoff_dir(tmp_path, None)
    if damage == "dirty":
        full["dirty"] = True
    elif damage == "netlist":
        (d / "ldo_core.spice").write_text("* changed since the full run")
    elif damage == "benches":
        full["benches_sha256"] = "0" * 64
    with pytest.raises(ValueError, match="cannot be recorded"):
        report.record_met_rows(d, met, full if damage != "none" else {})
    assert json.loads(met.read_text())["rows"] == []


def test_record_is_refused_while_a_met_row_is_missed(tmp_path):
    met = tmp_path / "met.json"
    met.write_text(json.dumps({"rows": [{"row": "phase_margin", "figure": 61.0, "unit": "°",
                                         "condition": "x", "run": "r"}]}))
    pm = [70.0] * len(LABELS)
    pm[4] = 44.99
    d, full = _signoff_dir(tmp_path, pm, [70.0] * len(LABELS))
    with pytest.raises(ValueError, match="missed"):
        report.record_met_rows(d, met, full)
    assert json.loads(met.read_text())["rows"][0]["figure"] == 61.0


def test_record_without_a_verdict_fails(tmp_path):
    d, full = _signoff_dir(tmp_path, None)
    (d / "verdict.json").unlink()
    with pytest.raises(FileNotFoundError):
        report.record_met_rows(d, tmp_path / "met.json", full)


# --------------------------------------------------------------------------- the loop at every condition

def test_the_loop_table_prints_every_condition_with_a_dash_where_a_figure_is_absent():
    rs = [_reading("phase_margin", 57.9, "deg", "a"), _reading("ugf", 3.7e6, "Hz", "a"),
          _reading("gain_margin", 9.1, "dB", "a"), _reading("sensitivity_peak", 5.5, "dB", "a"),
          _reading("phase_margin", 66.0, "deg", "b"), _reading("vout", 1.2, "V", "c")]
    lines = report.loop_table(rs).splitlines()
    assert len(lines) == 3 and lines[0].split()[:3] == ["condition", "PM", "(deg)"]
    assert lines[1].split()[:5] == ["a", "57.9", "3.7", "-", "9.1"]
    assert lines[2].split()[:3] == ["b", "66.0", "-"]
    assert report.loop_table([_reading("vout", 1.2, "V", "c")]) == "  loop: not read"


@pytest.mark.parametrize("order", [1, -1])
def test_the_nyquist_line_names_every_condition_that_encircles(order):
    rs = [_reading("encirclements", 0.0, "count", "a"), _reading("encirclements", -2.0, "count", "b"),
          _reading("encirclements", 2.0, "count", "c")][::order]
    text = report.nyquist_text(rs)
    assert "at 2 of 3 conditions" in text and "N = -2 at b" in text and "N = 2 at c" in text
    assert "no encirclement of -1 at any of 1 conditions" in report.nyquist_text(rs[:1] if order == 1 else rs[-1:])
    assert report.nyquist_text([]) == "  Nyquist: no loop read"


def test_the_conditions_ci_did_not_reach_are_named_by_axis(tmp_path):
    from abrail.sim.corners import short_form_conditions as sf
    (tmp_path / "sim_schematic.json").write_text(json.dumps({"conditions": [c.label for c in sf()]}))
    text = report.not_run_text(tmp_path)
    assert "3369 of 3375 (6 reached" in text
    lines = {ln.split("never reached:")[0].strip(): ln.split("never reached:")[1].strip()
             for ln in text.splitlines() if "never reached" in ln}
    assert lines["MOS corner"] == "mos_sf, mos_fs"
    assert lines["temperature (degC)"] == "0, 85"
    assert lines["load (mA)"] == "0.3, 1, 3"
    assert lines["VIN (V)"] == "3, 3.6"
    assert lines["resistor corner"] == "none"


def test_the_full_run_record_names_runs_inside_the_run_and_keeps_failures(tmp_path, capsys):
    d, _ = _signoff_dir(tmp_path, None)
    sch = dict(_sim("schematic"), failures=[{"condition": LABELS[0], "bench": "kick",
                                             "run_folder": str(d / "schematic" / LABELS[0] / "kick"),
                                             "error": "SimError: x"}])
    for r in sch["readings"]:
        r["run_folder"] = str(d / "schematic" / r["run_folder"])
    ext = dict(_sim("extracted", check_agrees=False), failures=[])
    netlists = {"schematic": d / "ldo_core.spice", "extracted": d / "ldo_core.pex.spice"}
    rec = report.full_run_record([sch, ext], "full-abc123", "abc123", False, netlists, {}, d)
    pm = next(r for r in rec["rows"] if r["id"] == "phase_margin")
    # The failed kick leaves the schematic's figure undecided, the disagreeing second reading the
    # extracted one: the row is not met, and the first of them is named.
    assert pm["status"] == "not met" and pm["condition"] == f"schematic:{LABELS[0]}"
    lr = next(r for r in rec["rows"] if r["id"] == "load_regulation")
    assert lr["status"] == "met" and lr["run"].startswith("full-abc123/schematic/runs/")
    assert rec["failures"][0]["run_folder"] == f"full-abc123/schematic/{LABELS[0]}/kick"
    assert len(rec["disagreements"]) == 1 and rec["disagreements"][0]["view"] == "extracted"
    report.print_full_run(dict(rec, usage={"schematic": {"cpu_s": 85.0, "wall_s": 10.0, "workers": 10,
                                                         "core_use": 0.85}}))
    out = capsys.readouterr().out
    assert "core use 85 %" in out and "failed benches: 1; second readings that disagree: 1" in out


def test_every_bench_the_characterisation_runs_names_the_rows_it_reads():
    from abrail.blocks import ldo_core
    from abrail.sim import benches, characterize as ch
    from abrail.sim.benches import DutView
    from abrail.sim.corners import TYPICAL, Condition
    dut = DutView(NetlistView.SCHEMATIC, Path("x.spice"), ldo_core.NAME, ldo_core.PINS)
    setup, cond = ldo_core.LdoCoreParams().bench_setup(), Condition(TYPICAL, 0.1)
    names = {d.name for d in ch._condition_decks(dut, setup, cond, (), ch.ALL_FAMILIES)}
    names |= {d.name for d in ch._supply_decks(dut, setup, cond, ch.ALL_FAMILIES)}
    # The kick runs in a second wave, timed to the loop Tian's probe found (ch._kick_jobs).
    names.add(benches.kick_deck(dut, setup, cond).name)
    assert names == set(report.ROWS_OF_BENCH)


@pytest.mark.parametrize("bench, row", [("kick", "phase_margin"), ("psr_tran_10", "psr_10hz"),
                                        ("startup", "iq_total"), ("load_step", "undershoot_1_5ma")])
def test_a_failed_second_reading_leaves_its_row_undecided_there_and_no_other(bench, row):
    sim = dict(_sim("schematic"), failures=[{"condition": LABELS[2], "bench": bench, "run_folder": "runs/x",
                                              "error": "SimError: Timestep too small"}])
    ms, _ = report.measurements_of(sim)
    bad = [m for m in ms if m.value is None]
    assert {m.row_id for m in bad} == set(report.ROWS_OF_BENCH[bench]) and row in {m.row_id for m in bad}
    assert all(m.condition == f"schematic:{LABELS[2]}" and "Timestep too small" in m.note for m in bad)
    verdicts = _verdicts([sim])
    assert verdicts[row].status is not Status.MET
    assert verdicts["load_regulation"].status is Status.MET


# --------------------------------------------------------------------------- second readings, the output window

def test_a_figure_without_its_second_reading_is_marked_and_one_with_it_is_not():
    sim = _sim("schematic")
    sim["cross_checks"] = [c for c in sim["cross_checks"]
                           if not (c["quantity"] == "stable" and c["condition"] == LABELS[3])]
    ms, _ = report.measurements_of(sim)
    pm = {m.condition: m for m in ms if m.row_id == "phase_margin"}
    assert "gave no reading of stable here" in pm[f"schematic:{LABELS[3]}"].unconfirmed
    assert all(not m.unconfirmed for c, m in pm.items() if c != f"schematic:{LABELS[3]}")
    # The least margin (60 at LABELS[0]) has its second readings: the row stands on it.
    assert _verdicts([sim])["phase_margin"].status is Status.MET
    sim["cross_checks"] = [c for c in sim["cross_checks"] if c["condition"] != LABELS[0]]
    v = _verdicts([sim])["phase_margin"]
    assert v.status is Status.NOT_MET and v.worst is None and v.condition == f"schematic:{LABELS[0]}"


def _windowed(vouts):
    sim = _sim("schematic")
    sim["readings"] += [_reading("vout", v, "V", c) for v, c in zip(vouts, LABELS) if v is not None]
    sim["cross_checks"] += [_agreeing("vout", v, c) for v, c in zip(vouts, LABELS) if v is not None]
    sim["supply_of"] = {c.label: c.supply_label for c in short_form_conditions()}
    return sim


WINDOW = report.OutputWindow(1.18, 1.22, "a test window")


@pytest.mark.parametrize("vout, inside", [(1.18, True), (1.22, True), (1.18 - 1e-9, False), (1.22 + 1e-9, False)])
def test_one_condition_just_outside_the_window_leaves_its_rows_there_undecided(vout, inside):
    vouts = [1.2] * len(LABELS)
    vouts[3] = vout
    ms, _ = report.measurements_of(_windowed(vouts), WINDOW)
    at = [m for m in ms if m.condition == f"schematic:{LABELS[3]}"]
    assert {m.row_id for m in at} == {"phase_margin", "vout_trimmed"}
    assert all((m.value is not None) is inside for m in at)
    # The supply of that condition (its corner) loses its load regulation too; the others keep theirs.
    supply = short_form_conditions()[3].supply_label
    lr = {m.condition: m for m in ms if m.row_id == "load_regulation"}
    assert (lr[f"schematic:{supply}"].value is not None) is inside
    assert sum(m.value is None for m in lr.values()) == (0 if inside else 1)
    if not inside:
        assert "does not regulate here" in at[0].note and f"{vout:.6g} V" in at[0].note
    assert (_verdicts_in(_windowed(vouts))["phase_margin"].status is Status.MET) is inside


def _verdicts_in(sim):
    rec = report.collect_measurements([sim], None, WINDOW)
    return {v.row_id: v for v in report.judge_record(rec, frozenset())}


def test_a_condition_whose_output_was_not_read_is_undecided_in_a_window():
    vouts = [1.2] * len(LABELS)
    vouts[1] = None
    ms, _ = report.measurements_of(_windowed(vouts), WINDOW)
    (pm,) = [m for m in ms if m.row_id == "phase_margin" and m.condition == f"schematic:{LABELS[1]}"]
    assert pm.value is None and "not read" in pm.note


def test_a_record_without_its_supplies_cannot_be_held_to_a_window():
    sim = _windowed([1.2] * len(LABELS))
    del sim["supply_of"]
    with pytest.raises(KeyError):
        report.measurements_of(sim, WINDOW)


@pytest.mark.parametrize("low, high, source", [(1.22, 1.18, "x"), (0.0, 1.2, "x"), (1.1, float("inf"), "x"),
                                               (1.1, 1.3, " ")])
def test_a_window_that_does_not_hold_together_is_refused(low, high, source):
    with pytest.raises(ValueError, match="window"):
        report.OutputWindow(low, high, source)
