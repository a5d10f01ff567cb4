"""Each cross-checked figure just past its agreement on either side, and just inside it, through
the report's path (abrail.report.measurements_of, then abrail.verdict.judge).

Just past: the figure becomes undecided (no value, the disagreement in its note) and its row is
not met; a row still waiting for a block stays "needs block" and its notes name the
disagreement. Just inside: the row is judged on its figure. The secondary reading lies above
and below the primary; for a relative agreement the two readings are also given the other way
round, which the greater-of-the-two denominator must not notice.
"""
from dataclasses import asdict

import pytest

from abrail import report
from abrail.sim import characterize as ch
from abrail.sim.characterize import CrossCheck
from abrail.spec import Sense, row_by_id
from abrail.verdict import Status, load_met_rows, ratchet_failures

LABEL = "tt_27_0p1mA"
CORNER = "tt_27"
VIEW = "schematic"

# (tolerance, relative, a figure inside its row's limit, unit, the condition it is read at)
CHECKED = {
    "phase_margin": (ch.PM_TOLERANCE_DEG, False, 60.0, "deg", LABEL),
    "ugf": (ch.UGF_TOLERANCE_REL, True, 1.5e6, "Hz", LABEL),
    "gain_margin": (ch.GM_TOLERANCE_DB, False, 12.0, "dB", LABEL),
    "psr_10hz": (ch.PSR_TOLERANCE_DB, False, -75.0, "dB", LABEL),
    "psr_100khz": (ch.PSR_TOLERANCE_DB, False, -28.0, "dB", LABEL),
    "psr_1mhz": (ch.PSR_TOLERANCE_DB, False, -25.0, "dB", LABEL),
    "load_regulation": (ch.LOAD_REG_TOLERANCE_REL, True, 0.02, "mV/mA", CORNER),
    "vout": (ch.VOUT_TOLERANCE_V, False, 1.2, "V", LABEL),
    "iq": (ch.IQ_TOLERANCE_REL, True, 38.0, "uA", LABEL),
    "undershoot": (ch.UNDERSHOOT_TOLERANCE_REL, True, 45.0, "mV", CORNER),
    "undershoot_at": (ch.STEP_TIME_TOLERANCE_S * 1e6, False, 10.2, "us", CORNER),
    "startup_time": (ch.STARTUP_TOLERANCE_REL, True, 10.0, "us", LABEL),
    "output_noise": (ch.NOISE_TOLERANCE_REL, True, 200.0, "uVrms", LABEL),
}
# The row a disagreement makes undecided: its own, or the one it feeds.
ROW = {q: report.ROW_OF_QUANTITY.get(q) or report.CHECK_FEEDS[q] for q in CHECKED}
QUANTITY_OF_ROW = {row: q for q, row in report.ROW_OF_QUANTITY.items()}
# Rows met today (abrail/data/met_rows.json): an undecided figure must fail the ratchet.
MET_TODAY = set(load_met_rows())
STEP = 1e-6  # "just": a millionth of the tolerance past or inside it


def _pair(quantity: str, past: bool, secondary_above: bool, swapped: bool) -> tuple[float, float]:
    tolerance, relative, x, _, _ = CHECKED[quantity]
    d = tolerance * (1 + STEP if past else 1 - STEP)
    if relative:
        # |p - s| / max(|p|, |s|) = d, with x the larger or the smaller of the two
        other = x / (1 - d) if secondary_above else x * (1 - d)
    else:
        other = x + d if secondary_above else x - d
    return (other, x) if swapped else (x, other)


def _check(quantity: str, primary: float | None, secondary: float | None) -> dict:
    tolerance, relative, _, _, cond = CHECKED[quantity] if quantity in CHECKED else (0.0, False, 0, "", LABEL)
    check = CrossCheck(quantity, cond, primary, secondary, tolerance, relative, "runs/primary", "runs/secondary")
    return dict(asdict(check), agrees=check.agrees)


def _record(quantity: str, primary: float | None, secondary: float | None) -> dict:
    """One view at one condition: every figure inside its limit, the cross-check under test
    first, and every other second reading the rows have, each agreeing (a row figure without
    its second reading is not judged on its figure)."""
    readings = [{"quantity": q, "value": x, "unit": unit, "condition": cond, "run_folder": f"runs/{cond}/{q}"}
                for q, (_, _, x, unit, cond) in CHECKED.items()]
    readings.append({"quantity": "loop_gain_dc", "value": 80.0, "unit": "dB", "condition": LABEL,
                     "run_folder": f"runs/{LABEL}/tian"})
    others = [_check(q, CHECKED[q][2], CHECKED[q][2]) if q in CHECKED else _check(q, 1.0, 1.0)
              for quantities, _ in report.SECOND_READINGS.values() for q in quantities if q != quantity]
    return {"view": VIEW, "families": ["loop", "psr", "regulation", "second"], "conditions": [LABEL],
            "corners": [CORNER], "readings": readings,
            "cross_checks": [_check(quantity, primary, secondary), *others], "hand": []}


def _verdicts(record: dict, built: frozenset[str]) -> dict:
    collected = report.collect_measurements([record], None)
    return {v.row_id: v for v in report.judge_record(collected, built)}


def _measurement(record: dict, row_id: str):
    ms, _ = report.measurements_of(record)
    (m,) = [m for m in ms if m.row_id == row_id]
    return m


CASES = [(q, above, swapped) for q in CHECKED for above in (True, False)
         for swapped in ((False, True) if CHECKED[q][1] else (False,))]
CASE_IDS = [f"{q}-secondary_{'above' if above else 'below'}{'-swapped' if swapped else ''}"
            for q, above, swapped in CASES]


# Counts and verdicts read twice, which agree only when equal: the number of unity crossings
# that each probe sees, and stability by Nyquist against the kick.
COUNTED = {"crossings": (2.0, 3.0), "stable": (1.0, 0.0)}


def test_every_cross_checked_quantity_is_covered():
    assert set(CHECKED) | set(COUNTED) == set(report.ROW_OF_QUANTITY) | set(report.CHECK_FEEDS)


@pytest.mark.parametrize("quantity", sorted(COUNTED))
@pytest.mark.parametrize("order", [1, -1])
def test_a_count_read_twice_agrees_only_when_equal(quantity, order):
    a, b = COUNTED[quantity][::order]
    for secondary, agrees in ((b, False), (a, True)):
        check = CrossCheck(quantity, LABEL, a, secondary, 0.0, False, "runs/primary", "runs/secondary")
        assert check.agrees is agrees
        record = _record("phase_margin", 60.0, 60.0)
        record["cross_checks"].append(dict(asdict(check), agrees=check.agrees))
        m = _measurement(record, "phase_margin")
        assert (m.value is None) is not agrees
        if not agrees:
            assert m.note.startswith(f"cross-check of {quantity} disagrees")


@pytest.mark.parametrize("quantity, above, swapped", CASES, ids=CASE_IDS)
def test_just_past_the_agreement_the_figure_is_undecided_and_its_row_not_met(quantity, above, swapped):
    primary, secondary = _pair(quantity, past=True, secondary_above=above, swapped=swapped)
    record = _record(quantity, primary, secondary)
    assert not record["cross_checks"][0]["agrees"]
    row = row_by_id(ROW[quantity])
    m = _measurement(record, row.id)
    assert m.value is None and m.note.startswith(f"cross-check of {quantity} disagrees")

    # With every block the row needs built, the undecided figure fails it.
    every_block = _verdicts(record, frozenset(row.needs))[row.id]
    assert every_block.status is Status.NOT_MET and every_block.worst is None
    assert every_block.condition == f"{VIEW}:{CHECKED[quantity][4]}"

    # With today's blocks: rows met today are not met, and the ratchet fails; rows that still
    # need a block stay so, with no figure, and their notes name the disagreement.
    today = _verdicts(record, frozenset())[row.id]
    notes = " ".join(today.notes)
    assert f"cross-check of {quantity} disagrees" in notes and today.worst is None
    if row.needs:
        assert today.status is Status.NEEDS_BLOCK
    else:
        assert today.status is Status.NOT_MET
    if row.id in MET_TODAY:
        failures = ratchet_failures(_verdicts(record, frozenset()).values(), load_met_rows())
        assert any(f.startswith(f"{row.id}: met before") for f in failures)


@pytest.mark.parametrize("quantity, above, swapped", CASES, ids=CASE_IDS)
def test_just_inside_the_agreement_the_row_is_judged_on_its_figure(quantity, above, swapped):
    primary, secondary = _pair(quantity, past=False, secondary_above=above, swapped=swapped)
    record = _record(quantity, primary, secondary)
    assert record["cross_checks"][0]["agrees"]
    row = row_by_id(ROW[quantity])
    figure = CHECKED[QUANTITY_OF_ROW[row.id]][2]
    assert _measurement(record, row.id).value == figure

    # A row with no limit in the specification is printed as measured once its figure is read twice.
    judged = Status.MEASURED if row.sense is Sense.MEASURED_ONLY else Status.MET
    every_block = _verdicts(record, frozenset(row.needs))[row.id]
    assert (every_block.status, every_block.worst) == (judged, figure)
    today = _verdicts(record, frozenset())[row.id]
    assert today.worst == figure
    assert today.status is (Status.NEEDS_BLOCK if row.needs else judged)
    assert not any("disagrees" in n for n in today.notes)


@pytest.mark.parametrize("found_by", ["primary_only", "secondary_only"])
def test_a_gain_margin_one_probe_finds_and_the_other_does_not_is_undecided(found_by):
    primary, secondary = (12.0, None) if found_by == "primary_only" else (None, 12.0)
    record = _record("gain_margin", primary, secondary)
    assert not record["cross_checks"][0]["agrees"]
    assert _verdicts(record, frozenset())["phase_margin"].status is Status.NOT_MET


# ----------------------------------------------------------------------------- the figures beside the rows

@pytest.mark.parametrize("quantity", sorted(report.OTHER_SECOND_READINGS))
def test_a_figure_beside_the_rows_is_undecided_without_its_second_reading_or_when_it_disagrees(quantity):
    wanted = report.OTHER_SECOND_READINGS[quantity]
    agree = [dict(_check(q, 1.0, 1.0), condition=LABEL) for q in wanted]
    sim = {"cross_checks": agree}
    assert report.second_reading_missing(sim, quantity, LABEL) == ""
    assert "was run here" in report.second_reading_missing(sim, quantity, "another_condition")
    for q in wanted:
        assert q in report.second_reading_missing({"cross_checks": [c for c in agree if c["quantity"] != q]},
                                                  quantity, LABEL)
        bad = [dict(c, agrees=False) if c["quantity"] == q else c for c in agree]
        assert "disagrees" in report.second_reading_missing({"cross_checks": bad}, quantity, LABEL)


def test_every_figure_printed_beside_the_rows_has_a_designed_second_reading():
    assert {q for q, _ in report.OTHER_FIGURES} == set(report.OTHER_SECOND_READINGS)
    assert "no second reading is designed" in report.second_reading_missing({"cross_checks": []}, "kick_decay", LABEL)


# ----------------------------------------------------------------------------- a step read twice

class _Run:
    folder = "runs/second"


@pytest.mark.parametrize("bug, agrees", [
    ("none", True), ("doubled", False), ("halved", False), ("other_edge", False), ("a_later_ring", True)])
def test_a_step_read_twice_catches_a_factor_2_and_the_other_edge(bug, agrees):
    """The undershoot's (and each line-step edge's) two readings: its depth and the time of its
    extreme. The second deck reads the rising edge (10.2 us); a primary that doubled or halved the
    depth, or read the falling edge 20 us later, disagrees; a lowest point a tenth of an edge later
    (the same dip, sampled elsewhere) agrees."""
    value, at = 0.045, 10.2e-6
    primary = {"none": (value, at), "doubled": (2 * value, at), "halved": (value / 2, at),
               "other_edge": (value, at + 20e-6), "a_later_ring": (value * 1.02, at + 0.1e-6)}[bug]
    checks = ch._step_checks("undershoot", CORNER, *primary, _Run(), value, at, ch.UNDERSHOOT_TOLERANCE_REL)
    assert {c.quantity for c in checks} == {"undershoot", "undershoot_at"}
    assert all(c.agrees for c in checks) is agrees
