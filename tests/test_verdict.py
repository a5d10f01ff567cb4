"""The verdict: limits just past each side, worst-of in both orders, one bad corner among good
ones, figures that are not figures, the verdict file, and the met-rows ratchet."""
import json
import math
from pathlib import Path

import pytest

from abrail.spec import RowKind, Sense, row_by_id, spec_rows
from abrail.verdict import (MET_ROWS_PATH, Measurement, MetRecord, RowVerdict, Status,
                            format_verdict_table, judge, judge_row, load_measurements,
                            load_met_rows, ratchet_failures, worst_measurement,
                            write_met_rows, write_verdict_json)

LIMITED = [r for r in spec_rows() if r.sense is not Sense.MEASURED_ONLY]


def meas(row_id, value, condition="tt_27C", run=None, unit=None, note=""):
    return Measurement(row_id, value, unit or row_by_id(row_id).unit, condition,
                       run or f"runs/{condition}", note)


def status_of(row_id, values, built=None):
    """Status of one row measured at one condition per value; blocks it needs count as built."""
    row = row_by_id(row_id)
    records = [meas(row_id, v, f"c{i}") for i, v in enumerate(values)]
    return judge_row(row, records, built=row.needs if built is None else built)


def up(x):
    return math.nextafter(x, math.inf)


def down(x):
    return math.nextafter(x, -math.inf)


# ---- Just past each side of each limit ----

def _edges(row):
    """(figure, passes) pairs at each bound, a float step and a small step either side."""
    low, high = row.bounds
    cases = []
    if high is not None:
        h = float(high)
        cases += [(h, True), (down(h), True), (h - 1e-6, True), (up(h), False), (h + 1e-6, False)]
    if low is not None:
        lo = float(low)
        cases += [(lo, True), (up(lo), True), (lo + 1e-6, True), (down(lo), False), (lo - 1e-6, False)]
    return cases


@pytest.mark.parametrize("row", LIMITED, ids=lambda r: r.id)
def test_each_limit_just_past_and_just_inside(row):
    for figure, ok in _edges(row):
        v = status_of(row.id, [figure])
        assert v.status is (Status.MET if ok else Status.NOT_MET), (row.id, figure)


def test_edges_cover_both_sides_of_the_window_and_each_sense():
    senses = {r.sense for r in LIMITED}
    assert senses == {Sense.AT_MOST, Sense.AT_LEAST, Sense.WINDOW}
    assert {r.kind for r in LIMITED} == {RowKind.BINDING, RowKind.STRETCH}
    assert len(_edges(row_by_id("vout_trimmed"))) == 10


# ---- Worst of unequal figures, in both orders ----

@pytest.mark.parametrize("row_id, better, worse", [
    ("psr_10hz", -60.0, -45.0),          # <= with negative dB: the greatest is the worst
    ("psr_10hz", -70.0, -55.0),          # both pass: still the greatest
    ("psr_100khz", -25.0, -19.0),
    ("phase_margin", 60.0, 40.0),        # >=: the least is the worst
    ("phase_margin", 70.0, 50.0),
    ("load_regulation", 0.4, 1.2),       # <= with positive mV/mA: the greatest is the worst
    ("load_regulation", 0.3, 0.8),
    ("vout_trimmed", 1.19, 1.215),       # window: farthest from nominal, above
    ("vout_trimmed", 1.205, 1.185),      # window: farthest from nominal, below
    ("vout_trimmed", 1.21, 1.175),       # window: below wins though it is the smaller figure
    ("iq_total", 80.0, 101.0),
    ("undershoot_1_5ma", 120.0, 151.0),
    ("startup_time", 5.0, 9.0),          # no limit: the greatest is printed
])
@pytest.mark.parametrize("order", ["better_first", "worse_first"])
def test_worst_of_two_in_both_orders(row_id, better, worse, order):
    row = row_by_id(row_id)
    pair = [meas(row_id, better, "good"), meas(row_id, worse, "bad")]
    if order == "worse_first":
        pair.reverse()
    assert worst_measurement(row, pair).condition == "bad"
    v = judge_row(row, pair, built=row.needs)
    assert (v.worst, v.condition, v.run) == (worse, "bad", "runs/bad")
    # With its block still missing a row is "needs", yet it reports the same worst figure.
    waiting = judge_row(row, pair, built=())
    assert (waiting.worst, waiting.condition, waiting.run) == (worse, "bad", "runs/bad")
    assert waiting.status is (Status.NEEDS_BLOCK if row.needs else v.status)


@pytest.mark.parametrize("row_id, figures, expected_status", [
    ("psr_10hz", [-60.0, -45.0], Status.NOT_MET),   # min in place of max would pass -60
    ("psr_10hz", [-45.0, -60.0], Status.NOT_MET),
    ("phase_margin", [60.0, 40.0], Status.NOT_MET),  # max in place of min would pass 60
    ("phase_margin", [40.0, 60.0], Status.NOT_MET),
    ("load_regulation", [0.5, 1.2], Status.NOT_MET),  # min in place of max would pass 0.5
    ("load_regulation", [1.2, 0.5], Status.NOT_MET),
    ("vout_trimmed", [1.175, 1.20], Status.NOT_MET),
    ("vout_trimmed", [1.20, 1.175], Status.NOT_MET),
])
def test_swapping_min_and_max_would_change_the_status(row_id, figures, expected_status):
    assert status_of(row_id, figures).status is expected_status


# ---- One corner fails, the rest pass: each side, each kind, each position ----

SINGLE_BAD = [
    # (row, passing figures, the one figure just past the limit)
    ("psr_10hz", [-60.0, -55.0, -51.0], -50.0 + 1e-3),          # binding <=
    ("phase_margin", [60.0, 50.0, 46.0], 45.0 - 1e-3),          # binding >=
    ("vout_trimmed", [1.20, 1.21, 1.19], 1.22 + 1e-5),          # binding window, high side
    ("vout_trimmed", [1.20, 1.21, 1.19], 1.18 - 1e-5),          # binding window, low side
    ("load_regulation", [0.3, 0.5, 0.9], 1.0 + 1e-4),
    ("iq_total", [60.0, 80.0, 99.0], 100.0 + 1e-3),
    ("psr_1mhz", [-30.0, -25.0, -21.0], -20.0 + 1e-3),          # stretch <=
    ("undershoot_1_5ma", [100.0, 120.0, 149.0], 150.0 + 1e-3),
    ("area", [0.10, 0.11, 0.119], 0.12 + 1e-6),
]


@pytest.mark.parametrize("row_id, good, bad", SINGLE_BAD)
@pytest.mark.parametrize("position", [0, 1, 3])
def test_one_corner_just_past_among_passing_corners(row_id, good, bad, position):
    row = row_by_id(row_id)
    records = [meas(row_id, g, f"corner{i}") for i, g in enumerate(good)]
    records.insert(position, meas(row_id, bad, "the_bad_one"))
    v = judge_row(row, records, built=row.needs)
    assert (v.status, v.condition, v.worst) == (Status.NOT_MET, "the_bad_one", bad)
    assert v.margin < 0
    assert v.gates is (row.kind is RowKind.BINDING)
    # Without the bad corner the row is met.
    assert judge_row(row, records[:position] + records[position + 1:], built=row.needs).status is Status.MET


@pytest.mark.parametrize("make_bad", [
    lambda r: meas(r, float("nan"), "the_bad_one"),
    lambda r: meas(r, None, "the_bad_one", note="unparsed line"),
    lambda r: meas(r, math.inf, "the_bad_one"),
    lambda r: meas(r, -math.inf, "the_bad_one"),
    lambda r: meas(r, 1.0, "the_bad_one", unit="mV"),    # a figure in a unit no row here has
], ids=["nan", "none", "inf", "minus_inf", "wrong_unit"])
@pytest.mark.parametrize("row_id, good", [("psr_10hz", -60.0), ("phase_margin", 60.0),
                                          ("vout_trimmed", 1.2), ("psr_1mhz", -30.0),
                                          ("startup_time", 5.0)])
def test_a_figure_that_is_not_a_figure_never_passes(make_bad, row_id, good):
    row = row_by_id(row_id)
    records = [meas(row_id, good, "a"), make_bad(row_id), meas(row_id, good, "b")]
    v = judge_row(row, records, built=row.needs)
    assert v.status is Status.NOT_MET
    assert (v.worst, v.condition) == (None, "the_bad_one")
    assert v.figure_text() == "no valid figure"
    assert any("no valid figure at the_bad_one" in n for n in v.notes)


@pytest.mark.parametrize("row_id, unit", [("iq_total", "uA"), ("phase_margin", "deg"),
                                          ("startup_time", "us"), ("output_noise", "uVrms"),
                                          ("area", "mm2"), ("iq_total", "μA")])
def test_ascii_and_unicode_spellings_of_the_row_unit_are_one_unit(row_id, unit):
    row = row_by_id(row_id)
    low, high = row.bounds
    value = float(high if high is not None else low if low is not None else 1)
    v = judge_row(row, [meas(row_id, value, unit=unit)], built=row.needs)
    assert v.status in (Status.MET, Status.MEASURED)


@pytest.mark.parametrize("row_id, unit", [("iq_total", "mA"), ("iq_total", "A"), ("phase_margin", "rad"),
                                          ("vout_trimmed", "mV"), ("area", "um2")])
def test_a_figure_in_another_unit_never_passes(row_id, unit):
    row = row_by_id(row_id)
    assert judge_row(row, [meas(row_id, float(row.limit), unit=unit)], built=row.needs).status is Status.NOT_MET


def test_an_expected_condition_left_out_fails():
    row = row_by_id("phase_margin")
    v = judge_row(row, [meas("phase_margin", 60.0, "tt")], expected_conditions=["tt", "ss_125C", "ff_m40C"])
    assert v.status is Status.NOT_MET and v.condition == "ss_125C"
    ok = judge_row(row, [meas("phase_margin", 60.0, c) for c in ("tt", "ss_125C", "ff_m40C")],
                   expected_conditions=["tt", "ss_125C", "ff_m40C"])
    assert ok.status is Status.MET


def test_an_unparsed_value_in_a_measurement_file_never_passes(tmp_path):
    path = tmp_path / "m.json"
    good = {"row": "load_regulation", "value": 0.5, "unit": "mV/mA", "condition": "tt", "run": "r1"}
    path.write_text(json.dumps([
        good,
        {"row": "load_regulation", "value": "0.2 mV/mA?", "unit": "mV/mA", "condition": "ss", "run": "r2"},
        {"row": "load_regulation", "value": None, "unit": "mV/mA", "condition": "ff", "run": "r3"},
    ]), encoding="utf-8")
    v = {v.row_id: v for v in judge(load_measurements(path))}["load_regulation"]
    assert v.status is Status.NOT_MET and v.condition == "ss"
    assert any("unparsed value" in n for n in v.notes)
    # The good figure alone meets the row: the unparsed ones are what fail it.
    path.write_text(json.dumps([good]), encoding="utf-8")
    assert {v.row_id: v for v in judge(load_measurements(path))}["load_regulation"].status is Status.MET


@pytest.mark.parametrize("content", ["", "{", '{"row": "psr_10hz"}', '[{"row": "psr_10hz", "value": 1}]'])
def test_a_garbled_measurement_file_fails(tmp_path, content):
    path = tmp_path / "m.json"
    path.write_text(content, encoding="utf-8")
    with pytest.raises((ValueError, KeyError)):
        load_measurements(path)


def test_a_missing_measurement_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_measurements(tmp_path / "absent.json")


@pytest.mark.parametrize("fields", [
    dict(row_id="", value=1.0, unit="dB", condition="tt", run="r"),
    dict(row_id="psr_10hz", value=1.0, unit="dB", condition="", run="r"),
    dict(row_id="psr_10hz", value=1.0, unit="dB", condition="tt", run=""),
    dict(row_id="psr_10hz", value=1.0, unit="", condition="tt", run="r"),
    dict(row_id="psr_10hz", value="-60", unit="dB", condition="tt", run="r"),
    dict(row_id="psr_10hz", value=True, unit="dB", condition="tt", run="r"),
])
def test_malformed_measurements_are_refused(fields):
    with pytest.raises(ValueError):
        Measurement(**fields)


# ---- Each term of the verdict ----

def test_each_status_in_one_verdict():
    records = [meas("load_regulation", 0.4, "tt"), meas("load_regulation", 0.6, "ss"),
               meas("phase_margin", 44.0, "ss"), meas("phase_margin", 60.0, "tt"),
               meas("vout_trimmed", 1.2, "tt", note="ideal 1.2 V source as reference"),
               meas("startup_time", 4.0, "tt")]
    verdicts = {v.row_id: v for v in judge(records, built=())}
    assert verdicts["load_regulation"].status is Status.MET
    assert (verdicts["load_regulation"].worst, verdicts["load_regulation"].condition) == (0.6, "ss")
    assert verdicts["phase_margin"].status is Status.NOT_MET
    assert verdicts["undershoot_1_5ma"].status is Status.NOT_MEASURED
    assert verdicts["startup_time"].status is Status.MEASURED
    needs = verdicts["vout_trimmed"]
    assert needs.status is Status.NEEDS_BLOCK
    assert needs.status_text == "needs regulator, bandgap_trim, divider_trim, trim_routine"
    assert needs.worst == 1.2 and needs.figure_text() == "1.2 V (with the bench's reference)"
    assert any("measured with the bench's reference" in n for n in needs.notes)
    assert verdicts["iq_total"].status_text == "needs regulator"
    # A row waiting for a block is "needs", not "not measured", even with no figure.
    assert verdicts["psr_100khz"].status is Status.NEEDS_BLOCK


def test_needs_block_stays_unmet_until_every_block_is_built():
    row = row_by_id("vout_trimmed")
    records = [meas("vout_trimmed", 1.2)]
    assert judge_row(row, records, built={"regulator", "bandgap_trim", "divider_trim"}).missing_blocks == ("trim_routine",)
    assert judge_row(row, records, built=row.needs).status is Status.MET
    # A failing figure on a row that needs a block is still "needs", not a verdict on the row.
    assert judge_row(row, [meas("vout_trimmed", 1.3)], built=()).status is Status.NEEDS_BLOCK
    assert judge_row(row, [], built=()).status is Status.NEEDS_BLOCK


def test_judge_refuses_unknown_rows():
    with pytest.raises(ValueError):
        judge([Measurement("psr_20hz", -60.0, "dB", "tt", "r")])
    with pytest.raises(ValueError):
        judge([], expected_conditions={"nokit_row": ["tt"]})


def test_judge_row_refuses_another_rows_measurement():
    with pytest.raises(ValueError):
        judge_row(row_by_id("psr_10hz"), [meas("psr_100khz", -30.0)])


@pytest.mark.parametrize("fields", [
    dict(status=Status.NEEDS_BLOCK, missing_blocks=()),
    dict(status=Status.MET, missing_blocks=("bandgap",)),
    dict(status=Status.MET, worst=None, condition=None, run=None),
    dict(status=Status.MET, worst=float("nan")),
    dict(status=Status.NOT_MEASURED),
    dict(status=Status.NOT_MET, condition=None),
])
def test_contradictory_verdicts_are_refused(fields):
    base = dict(row_id="phase_margin", title="Phase margin", kind=RowKind.BINDING, limit="≥ 45°",
                unit="°", status=Status.MET, worst=60.0, condition="tt", run="r", margin=15.0,
                conditions_judged=("tt",))
    RowVerdict(**base)  # the base itself is a consistent verdict
    base.update(fields)
    with pytest.raises(ValueError):
        RowVerdict(**base)


# ---- The verdict file and table ----

def test_verdict_json_and_table(tmp_path):
    records = [meas("load_regulation", 1.5, "ss_125C", run="runs/0007"), meas("load_regulation", 0.4, "tt"),
               meas("psr_10hz", -45.0, "ss_125C", run="runs/0008"), meas("psr_10hz", -60.0, "tt"),
               meas("phase_margin", float("nan"), "ff_m40C")]
    verdicts = judge(records)
    path = tmp_path / "verdict.json"
    write_verdict_json(verdicts, path)
    data = {r["id"]: r for r in json.loads(path.read_text(encoding="utf-8"))["rows"]}
    assert list(data) == [r.id for r in spec_rows()]
    reg = data["load_regulation"]
    assert (reg["worst"], reg["condition"], reg["run"], reg["status"]) == (1.5, "ss_125C", "runs/0007", "not met")
    assert reg["limit"] == {"text": "≤ 1 mV/mA", "sense": "at_most", "value": "1", "unit": "mV/mA",
                            "tolerance": None, "tolerance_unit": None}
    assert reg["gates"] is True and reg["bench"] == "load_step" and reg["worst_text"] == "1.5 mV/mA"
    # A row waiting for the regulator: today's worst figure, its negative limit, and no verdict.
    psr = data["psr_10hz"]
    assert (psr["worst"], psr["condition"], psr["run"], psr["status"]) == (-45.0, "ss_125C", "runs/0008", "needs block")
    assert psr["status_text"] == "needs regulator" and psr["missing_blocks"] == ["regulator"]
    assert psr["worst_text"] == "-45 dB (with the bench's reference)"
    assert psr["limit"] == {"text": "≤ -50 dB", "sense": "at_most", "value": "-50", "unit": "dB",
                            "tolerance": None, "tolerance_unit": None}
    assert psr["gates"] is True and psr["bench"] == "psr"
    pm = data["phase_margin"]
    assert (pm["worst"], pm["status"], pm["condition"]) == (None, "not met", "ff_m40C")
    assert data["vout_trimmed"]["status_text"].startswith("needs regulator")
    assert data["area"]["gates"] is False
    table = format_verdict_table(verdicts)
    for v in verdicts:
        assert v.row_id in table and v.status_text in table
    assert "1.5 mV/mA" in table and "runs/0007" in table
    assert "-45 dB (with the bench's reference)" in table and "runs/0008" in table


# ---- The met-rows ratchet ----

def _met_file(tmp_path, rows) -> Path:
    path = tmp_path / "met_rows.json"
    path.write_text(json.dumps({"rows": rows}, ensure_ascii=False), encoding="utf-8")
    return path


# A row that can be met today (it needs no missing block).
PM_MET = {"row": "phase_margin", "figure": 62.0, "unit": "°", "condition": "ss_125C", "run": "runs/0003"}
# A well-formed record of a row with a negative limit (the PSR rows need the bandgap to be met).
PSR_MET = {"row": "psr_10hz", "figure": -62.0, "unit": "dB", "condition": "ss_125C", "run": "runs/0003"}


def test_the_committed_met_rows_file_reads():
    load_met_rows(MET_ROWS_PATH)


def test_ratchet_fails_when_a_recorded_row_is_missed(tmp_path):
    met = load_met_rows(_met_file(tmp_path, [PM_MET]))
    missed = judge([meas("phase_margin", 62.0, "tt"), meas("phase_margin", 44.0, "ss_125C")])
    failures = ratchet_failures(missed, met)
    assert len(failures) == 1 and failures[0].startswith("phase_margin: met before")
    assert "now not met" in failures[0] and "ss_125C" in failures[0]


def test_ratchet_passes_when_a_recorded_row_is_met(tmp_path):
    met = load_met_rows(_met_file(tmp_path, [PM_MET]))
    assert ratchet_failures(judge([meas("phase_margin", 46.0, "tt")]), met) == []


@pytest.mark.parametrize("records, now", [([], "now not measured"),
                                          ([meas("phase_margin", float("nan"))], "now not met"),
                                          ([meas("phase_margin", None)], "now not met")],
                         ids=["not_measured", "nan", "none"])
def test_ratchet_fails_when_a_recorded_row_has_no_valid_figure(tmp_path, records, now):
    met = load_met_rows(_met_file(tmp_path, [PM_MET]))
    failures = ratchet_failures(judge(records), met)
    assert len(failures) == 1 and failures[0].startswith("phase_margin: met before") and now in failures[0]


def test_ratchet_fails_when_a_recorded_row_is_not_judged(tmp_path):
    met = load_met_rows(_met_file(tmp_path, [PM_MET]))
    assert "not judged now" in ratchet_failures([], met)[0]


def test_stretch_rows_never_gate(tmp_path):
    verdicts = judge([meas("undershoot_1_5ma", 120.0), meas("area", 0.1), meas("phase_margin", 60.0)])
    by_id = {v.row_id: v for v in verdicts}
    # The stretch rows are met, and the record refuses them: only a binding row gates.
    assert by_id["undershoot_1_5ma"].status is Status.MET and by_id["area"].status is Status.MET
    with pytest.raises(ValueError, match="stretch"):
        load_met_rows(_met_file(tmp_path, [dict(PSR_MET, row="psr_1mhz")]))
    with pytest.raises(ValueError, match="stretch"):
        load_met_rows(_met_file(tmp_path, [dict(PM_MET, row="undershoot_1_5ma", figure=120.0, unit="mV")]))


def test_met_rows_round_trip(tmp_path):
    rows = {"phase_margin": MetRecord("phase_margin", 48.0, "°", "ss", "full run full-abc: ss/tian"),
            "load_regulation": MetRecord("load_regulation", 0.9, "mV/mA", "ff", "full run full-abc: ff/load_sweep")}
    path = tmp_path / "met.json"
    write_met_rows(rows, path)
    assert load_met_rows(path) == rows


@pytest.mark.parametrize("rows", [
    [dict(PM_MET, row="psr_20hz")],               # not a row of the table
    [dict(PM_MET, unit="V")],                     # another unit
    [dict(PM_MET, unit="rad")],
    [dict(PM_MET, figure=44.9)],                  # outside its own limit (>=)
    [dict(PSR_MET, figure=-49.0)],                # outside its own limit (<=, negative dB)
    [dict(PM_MET, figure=float("nan"))],
    [PM_MET, PM_MET],                             # twice
    [dict(PM_MET, run="")],
    [{"row": "phase_margin"}],
])
def test_garbled_met_rows_file_fails(tmp_path, rows):
    with pytest.raises((ValueError, KeyError, TypeError)):
        load_met_rows(_met_file(tmp_path, rows))


def test_a_well_formed_met_rows_file_reads(tmp_path):
    # The good record the garbled cases above are made from loads.
    assert list(load_met_rows(_met_file(tmp_path, [PM_MET]))) == ["phase_margin"]


def test_missing_or_unreadable_met_rows_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_met_rows(tmp_path / "absent.json")
    bad = tmp_path / "bad.json"
    bad.write_text("{}", encoding="utf-8")
    with pytest.raises(KeyError):
        load_met_rows(bad)


def test_met_record_checks_itself():
    with pytest.raises(ValueError):
        MetRecord("phase_margin", math.inf, "°", "tt", "r")


# ---- A figure without its second reading ----

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("row_id, worse, better", [("phase_margin", 50.0, 60.0), ("psr_10hz", -60.0, -70.0)])
def test_a_row_is_met_only_when_its_worst_figure_has_its_second_reading(row_id, worse, better, order):
    row = row_by_id(row_id)

    def judged(unconfirmed_worse: bool, unconfirmed_better: bool):
        ms = [Measurement(row_id, worse, row.unit, "c_worse", "runs/w", unconfirmed="read once" * unconfirmed_worse),
              Measurement(row_id, better, row.unit, "c_better", "runs/b", unconfirmed="read once" * unconfirmed_better)]
        return judge_row(row, ms[::order], built=row.needs)

    # The better figure read once does not stop the row: the worst, read twice, decides it.
    v = judged(False, True)
    assert (v.status, v.worst, v.condition) == (Status.MET, worse, "c_worse")
    # The worst figure read once leaves the row undecided, whichever side of the limit it lies.
    for v in (judged(True, False), judged(True, True)):
        assert v.status is Status.NOT_MET and v.worst is None and v.condition == "c_worse"
        assert any(n.startswith("undecided: the worst figure") and "read once" in n for n in v.notes)
    # Past the limit it stays unmet, with no figure either.
    past = float(row.limit) + (-1.0 if row.sense is Sense.AT_LEAST else 1.0)
    v = judge_row(row, [Measurement(row_id, past, row.unit, "c", "r", unconfirmed="read once")], built=row.needs)
    assert v.status is Status.NOT_MET and v.worst is None


def test_a_row_waiting_for_a_block_names_the_missing_second_reading():
    row = row_by_id("psr_10hz")
    v = judge_row(row, [Measurement("psr_10hz", -70.0, row.unit, "c", "r", unconfirmed="read once")], built=())
    assert v.status is Status.NEEDS_BLOCK and any("has no second reading: read once" in n for n in v.notes)


def test_unconfirmed_is_a_reason():
    with pytest.raises(ValueError, match="unconfirmed"):
        Measurement("psr_10hz", -70.0, "dB", "c", "r", unconfirmed=True)
