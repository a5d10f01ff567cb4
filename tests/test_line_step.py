"""The line step's figure: the larger of VIN's two edges, with the edge it came from, read again by
the second deck's greatest deviation over both edges and the edge that lies on.

Each pick is tested on unequal edges in both orders (the rising edge larger, the falling edge
larger), so that the figure taken from the smaller edge, or from one edge alone, fails here (the
shared case c-linestep, run by tests/test_linestep_case.py). Which edge is the larger is decided
only where the edges lie further apart than the two readings can tell apart; where they do not,
the edge and so the figure are undecided, never decided by chance.
"""
from dataclasses import asdict
from pathlib import Path

import numpy as np
import pytest

from abrail import report
from abrail.sim import benches, characterize as ch, measure
from abrail.sim.benches import BenchSetup, DutView, NetlistView
from abrail.sim.corners import TYPICAL, Condition
from abrail.sim.ngspice import RunResult, Table
from abrail.unmet import Category

LABEL = "tt_27_0p1mA"
RISE_AT, FALL_AT = benches.LINE_STEP_EDGES["rise"], benches.LINE_STEP_EDGES["fall"]
# The primary's table: 50 us at the primary deck's 50 ns grid.
T = np.arange(0.0, 50e-6 + 1e-12, benches.STEP_TRAN_STEP_S)
V_SETTLED = 1.2
# Each edge's extreme 0.8 us (rising) and 1 us (falling) after it begins, a bump 0.2 us wide:
# the output has settled to well under a microvolt before the step.
EXTREME_AFTER = {"rise": 0.8e-6, "fall": 1.0e-6}
ORDERS = {"rise_larger": {"rise": 0.030, "fall": 0.020}, "fall_larger": {"rise": 0.020, "fall": 0.030}}


def _waveform(deviations: dict[str, float]) -> np.ndarray:
    """The settled output with a bump on each edge: up on the rising edge, down on the falling."""
    v = np.full_like(T, V_SETTLED)
    for edge, sign in (("rise", 1), ("fall", -1)):
        at = benches.LINE_STEP_EDGES[edge] + EXTREME_AFTER[edge]
        v += sign * deviations[edge] * np.exp(-((T - at) / 0.2e-6) ** 2)
    return v


def _runs(deviations: dict[str, float], again: dict[str, float] | None = None) -> dict:
    """The primary run's table and the second deck's .meas scalars (by default the same edges a
    part in 1e3 larger, as gear reads a crest a little sharper), keyed as the reader finds them."""
    again = again or {edge: d * 1.001 for edge, d in deviations.items()}
    at = {edge: benches.LINE_STEP_EDGES[edge] + EXTREME_AFTER[edge] for edge in again}
    larger = max(again, key=again.get)
    scalars = {"settled": V_SETTLED, **{f"{e}_dev": d for e, d in again.items()},
               **{f"{e}_at": t for e, t in at.items()}, "both_dev": again[larger], "both_at": at[larger]}
    assert set(scalars) == set(benches.LINE_STEP_MEAS_KEYS)
    return {(LABEL, "line_step"): RunResult("line_step", Path("runs/line_step"), {},
                                            {"line_step": Table(T, {"v(vout)": _waveform(deviations)})}),
            (LABEL, "line_step_meas"): RunResult("line_step_meas", Path("runs/line_step_meas"), scalars, {})}


def _read(by_key) -> tuple[dict[str, float], dict[str, ch.CrossCheck]]:
    readings, checks = {}, []
    ch._read_line_step(LABEL, by_key, lambda q, v, unit, label, run: readings.__setitem__(q, v), checks, True)
    return readings, {c.quantity: c for c in checks}


# ----------------------------------------------------------------------------- the figure

@pytest.mark.parametrize("given", ["rise_first", "fall_first"])
@pytest.mark.parametrize("order", sorted(ORDERS))
def test_the_larger_edge_is_picked_in_either_order(order, given):
    edges = {edge: (d, benches.LINE_STEP_EDGES[edge]) for edge, d in ORDERS[order].items()}
    if given == "fall_first":
        edges = dict(reversed(edges.items()))
    assert measure.larger_edge(edges) == order.split("_")[0]


def test_no_edge_read_is_no_figure():
    with pytest.raises(measure.MeasureError):
        measure.larger_edge({})


@pytest.mark.parametrize("order", sorted(ORDERS))
def test_the_line_step_reader_gives_the_larger_edge_and_names_it_in_either_order(order):
    deviations = ORDERS[order]
    larger = max(deviations, key=deviations.get)
    readings, checks = _read(_runs(deviations))
    assert readings["line_step"] == pytest.approx(deviations[larger] * 1e3, rel=1e-6)
    assert readings["line_step_edge"] == pytest.approx(benches.LINE_STEP_EDGES[larger] * 1e6)
    assert set(checks) == {"line_step", "line_step_edge", "line_step_rise", "line_step_rise_at", "line_step_fall",
                           "line_step_fall_at"} == set(report.OTHER_SECOND_READINGS["line_step"])
    assert all(c.agrees for c in checks.values()), [c for c in checks.values() if not c.agrees]


@pytest.mark.parametrize("starts", ["rise_first", "fall_first"])
def test_a_time_lies_on_the_last_edge_begun_before_it(starts):
    edges = dict(benches.LINE_STEP_EDGES) if starts == "rise_first" else dict(reversed(benches.LINE_STEP_EDGES.items()))
    assert measure.edge_at(RISE_AT, edges) == "rise"
    assert measure.edge_at(FALL_AT - 1e-9, edges) == "rise"
    assert measure.edge_at(FALL_AT, edges) == "fall"
    assert measure.edge_at(FALL_AT + 15e-6, edges) == "fall"
    with pytest.raises(measure.MeasureError):
        measure.edge_at(RISE_AT - 1e-9, edges)


# ----------------------------------------------------------------------------- its second reading

def _checks_for(figure_edge: str, deviations: dict[str, float], again: dict[str, float] | None = None):
    """The checks of a figure taken from `figure_edge` (right or wrong) of the primary's edges."""
    runs = _runs(deviations, again)
    line, second = runs[(LABEL, "line_step")], runs[(LABEL, "line_step_meas")]
    table = line.tables["line_step"]
    edges = {"rise": measure.peak_deviation_v(table.scale, table.columns["v(vout)"], RISE_AT, RISE_AT, FALL_AT),
             "fall": measure.peak_deviation_v(table.scale, table.columns["v(vout)"], RISE_AT, FALL_AT)}
    return {c.quantity: c for c in ch.line_step_checks(LABEL, edges, figure_edge, line, second)}


@pytest.mark.parametrize("order", sorted(ORDERS))
def test_a_figure_from_the_smaller_edge_is_caught_by_its_second_reading(order):
    deviations = ORDERS[order]
    smaller = min(deviations, key=deviations.get)
    checks = _checks_for(smaller, deviations)
    assert not checks["line_step_edge"].agrees and not checks["line_step_edge"].undecided
    assert not checks["line_step"].agrees                      # 20 mV against 30 mV
    # Each edge is still read right: only the figure's own second reading can catch the swap.
    assert all(checks[q].agrees for q in checks if q not in ("line_step", "line_step_edge"))


@pytest.mark.parametrize("order", sorted(ORDERS))
def test_edges_within_the_value_agreement_are_told_apart_by_their_edge(order):
    # ldo_core's edges at ss 125 degC, 10 mA lie 1.7 % apart (36.93 and 37.56 mV), inside the 10 %
    # asked of a value: the figure from the smaller edge agrees in value and is caught by its edge.
    deviations = {edge: 0.03756 if d > 0.025 else 0.03693 for edge, d in ORDERS[order].items()}
    smaller = min(deviations, key=deviations.get)
    larger = max(deviations, key=deviations.get)
    wrong, right = _checks_for(smaller, deviations), _checks_for(larger, deviations)
    assert wrong["line_step"].agrees and not wrong["line_step_edge"].agrees
    assert right["line_step"].agrees and right["line_step_edge"].agrees


# ----------------------------------------------------------------------------- an edge undecided

MV = 1e-3


@pytest.mark.parametrize("differs_more", ["rise", "fall"])
@pytest.mark.parametrize("order", sorted(ORDERS))
@pytest.mark.parametrize("past, decided", [(1.0 + 1e-6, True), (1.0 - 1e-6, False)], ids=["just_apart", "just_close"])
def test_the_edge_is_decided_only_where_the_edges_lie_further_apart_than_the_readings(differs_more, order, past,
                                                                                       decided):
    # The two readings of one edge differ by 0.3 mV on one edge and 0.1 mV on the other; the
    # edges lie just more, or just less, than 0.3 mV apart in the reading where they lie closer
    # (the primary when the second reading's larger shift is on the larger edge, else the second).
    larger = order.split("_")[0]
    closest = 0.3 * MV * past
    primary_gap = closest if differs_more == larger else closest + 0.2 * MV
    primary = {e: 20 * MV + (primary_gap if e == larger else 0.0) for e in ("rise", "fall")}
    second = {e: primary[e] + (0.3 * MV if e == differs_more else 0.1 * MV) for e in primary}
    gaps = sorted(abs(r["rise"] - r["fall"]) for r in (primary, second))
    assert gaps[0] == pytest.approx(closest, rel=1e-9) and gaps[1] == pytest.approx(closest + 0.2 * MV, rel=1e-9)
    why = ch.edge_undecided(primary, second)
    assert (why == "") is decided
    if not decided:
        assert "0.3 mV by which the two readings of one edge differ" in why


@pytest.mark.parametrize("close_in", ["primary", "second"])
def test_edges_close_in_either_reading_leave_the_edge_undecided(close_in):
    # One reading's edges 0.05 mV apart, the other's 0.35 mV: the readings of the rising edge
    # differ by 0.3 mV, which tells the second apart and not the first.
    close, far = {"rise": 20.05 * MV, "fall": 20 * MV}, {"rise": 20.35 * MV, "fall": 20 * MV}
    primary, second = (close, far) if close_in == "primary" else (far, close)
    why = ch.edge_undecided(primary, second)
    other = "second" if close_in == "primary" else "primary"
    assert f"apart in the {close_in} reading" in why and f"apart in the {other} reading" not in why
    apart = {"rise": 30 * MV, "fall": 20 * MV}
    assert ch.edge_undecided(apart, {e: d + 0.1 * MV for e, d in apart.items()}) == ""


def test_readings_equal_to_their_last_digit_still_need_edges_apart_by_more_than_that():
    # Two readings identical to the digit decide nothing finer than the digits they were printed to.
    same = {"rise": 26.0000 * MV, "fall": 26.0002 * MV}
    assert ch.edge_undecided(same, dict(same)) != ""
    assert ch.edge_undecided({"rise": 26.0 * MV, "fall": 26.01 * MV}, {"rise": 26.0 * MV, "fall": 26.01 * MV}) == ""


@pytest.mark.parametrize("larger", ["rise", "fall"])
def test_the_resolution_is_a_part_of_the_largest_deviation_read(larger):
    # Both readings alike, the edges apart by a hair more than 1e-5 of the smaller deviation and
    # by less than 1e-5 of the larger: the resolution is a part of the larger, so the edge is not
    # known; of the smaller it would be.
    low, gap = 1.0, 1.000005e-5
    edges = {e: low + (gap if e == larger else 0.0) for e in ("rise", "fall")}
    assert ch.LINE_STEP_EDGE_RESOLUTION_REL == 1e-5
    assert ch.edge_undecided(edges, dict(edges)) != ""
    wider = {e: low + (2.0e-5 if e == larger else 0.0) for e in ("rise", "fall")}
    assert ch.edge_undecided(wider, dict(wider)) == ""


def test_edges_read_by_one_reading_only_are_refused():
    with pytest.raises(ValueError):
        ch.edge_undecided({"rise": 1.0, "fall": 2.0}, {"rise": 1.0})


@pytest.mark.parametrize("order", sorted(ORDERS))
def test_an_undecided_edge_neither_agrees_nor_disagrees_and_leaves_the_figure_undecided(order):
    # The edges 0.05 mV apart, the second reading 1.3 mV above on each (ldo_core at ff -40 degC,
    # 0.1 mA): the value agrees, the edge cannot be told.
    deviations = {edge: 0.0195 + (0.00005 if d > 0.025 else 0.0) for edge, d in ORDERS[order].items()}
    checks = _checks_for(max(deviations, key=deviations.get), deviations,
                         {edge: d + 0.0013 for edge, d in deviations.items()})
    edge = checks["line_step_edge"]
    assert checks["line_step"].agrees
    assert edge.undecided and not edge.agrees
    sim = {"view": "schematic", "readings": [
        {"quantity": "line_step", "value": 19.55, "unit": "mV", "condition": LABEL, "run_folder": "runs/line_step"},
        {"quantity": "line_step_edge", "value": edge.primary, "unit": "us", "condition": LABEL,
         "run_folder": "runs/line_step"}],
           "cross_checks": [dict(asdict(c), agrees=c.agrees) for c in checks.values()]}
    why = report.second_reading_missing(sim, "line_step", LABEL)
    assert why.startswith("its second reading is undecided (line_step_edge: the edges lie")
    lines, listed = report.other_figures(sim)
    (line,) = [x for x in lines if x.strip().startswith("line_step")]
    assert "UNDECIDED" in line and "from VIN's" in line
    assert [i.category for i in listed] == [Category.SECOND_READING] and listed[0].blocks_release
    assert "UNDECIDED: the edges lie" in report.check_line(sim["cross_checks"][-1])


@pytest.mark.parametrize("order", sorted(ORDERS))
def test_the_report_prints_the_figure_with_the_edge_it_came_from(order):
    deviations = ORDERS[order]
    larger = max(deviations, key=deviations.get)
    readings, checks = _read(_runs(deviations))
    sim = {"view": "schematic",
           "readings": [{"quantity": q, "value": v, "unit": "mV" if q == "line_step" else "us", "condition": LABEL,
                         "run_folder": "runs/line_step"} for q, v in readings.items()],
           "cross_checks": [dict(asdict(c), agrees=c.agrees) for c in checks.values()]}
    lines, listed = report.other_figures(sim)
    (line,) = lines
    title = {"rise": "rising", "fall": "falling"}[larger]
    assert f"from VIN's {title} edge" in line and line.endswith("its second reading agrees") and not listed
    printed = report.check_line(dict(asdict(checks["line_step_edge"]), agrees=True))
    assert printed.split()[2:] == [title, "vs", title, "agrees"]
    # A record without the figure's edge, or naming none, leaves the figure undecided.
    for edge in (None, 20.0):
        sim_edge = dict(sim, readings=[r if r["quantity"] != "line_step_edge" else dict(r, value=edge)
                                       for r in sim["readings"] if edge is not None or r["quantity"] == "line_step"])
        (line,), listed = report.other_figures(sim_edge)
        assert line.endswith("UNDECIDED: the edge it came from was not read") and len(listed) == 1


# ----------------------------------------------------------------------------- the second deck

def test_the_second_deck_reads_each_edge_and_both_from_the_settled_output():
    dut = DutView(NetlistView.SCHEMATIC, Path("block.spice"), "ldo_core",
                  ("VIN", "VOUT", "VSENSE", "VREF", "GND", "IBIAS"))
    deck = benches.line_step_meas_deck(dut, BenchSetup(0.6, 2.0, True), Condition(TYPICAL, 0.1))
    assert deck.scalars == benches.LINE_STEP_MEAS_KEYS
    text = deck.text
    assert f"meas tran settled avg v(vout) from={RISE_AT - benches.SETTLED_WINDOW_S:g} to={RISE_AT:g}" in text
    assert "let deviation = abs(v(vout) - settled)" in text
    end = FALL_AT + benches.STEP_HOLD_S
    for name, start, stop in (("rise", RISE_AT, FALL_AT), ("fall", FALL_AT, end), ("both", RISE_AT, end)):
        assert f"meas tran {name}_dev max deviation from={start:g} to={stop:g}" in text
        assert f"meas tran {name}_at max_at deviation from={start:g} to={stop:g}" in text
    for key in benches.LINE_STEP_MEAS_KEYS:
        assert f'echo "ABRAIL {key} $&{key}"' in text


def test_an_edge_the_record_does_not_name_is_printed_as_such():
    assert report.edge_text(10.0) == "VIN's rising edge (10 us)" and report.edge_text(30.0) == "VIN's falling edge (30 us)"
    assert report.edge_text(None) == "an edge not read"
    assert report.edge_text(20.0) == "no edge at 20 us of VIN's step"
