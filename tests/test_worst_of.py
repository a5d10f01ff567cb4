"""Every worst-of that is judged or reported, on unequal inputs in both orders: each test fails
when min and max (or first and last, or the sense of a comparison) change places in the code.

The sites: the readers of abrail.sim.measure (least phase margin and its unity-gain frequency
over crossings falling and rising, least gain margin over several -180 degree crossings and the
ones outside the unit circle kept apart, the greatest sensitivity, the kick's peaks, undershoot,
line step, settling time and its second reader's last crossing, the settled-before-the-step
gate), the hand analysis (dominant pole, the order of its two poles, the divider tap's Elmore
sum, the ratio it compares by), the verdict's
badness, worst measurement and margin on both sides of a window, the report's worst of each
other figure (printed, and kept in the full-run record), the two readings of the layout's area
(held against the larger), a hand-analysis miss printed from its smallest to its largest gap,
each zero the lower of two roots whichever numpy lists first, and the guards that take the
smaller or larger of two values (the MIM side, the via rules and their own guard, the bandgap's
resistor units, C2's design terms). The report's
worst_reading and spread, and the one-sided rows of the verdict, are held in both orders by
tests/test_report.py and tests/test_verdict.py; the relative cross-check's denominator by
tests/test_cross_check_edges.py; the current-density gate's (a piece's density, the worst of
each layer and the ten kept, each terminal's largest current over the conditions, a device's
drop over its contacts, a net's worst drop, printed or not, the solve's residual) by
tests/test_current_density.py; the bandgap's (VREF's drift and box
coefficient, the npns' least and greatest current and VCE, the trim's least and greatest step,
its reach and its cover, the start-up's time points, the least and greatest figure printed, the
design targets' bounds that take the smaller of two) by tests/test_bandgap.py; its second
readings' own (each figure's least and greatest condition where the second wave runs, the npns',
the trim's and the drift's extremes read again, where VREF is least and greatest) by
tests/test_bandgap_second.py, and a design target's worst figure without its second reading by
tests/test_targets.py and tests/test_bandgap_seed_box.py; the line step's larger edge, the edge
a time lies on, the edge its second reading names and when that is undecided, by
tests/test_line_step.py (the line-step case, tests/test_linestep_case.py, plants the figure
from the smaller edge and from the rising edge alone). The audit of every such site in abrail/,
with the test that failed when its pick was swapped, is the table of tests/cases/c-worstof/
README.md. The worst-of case (tests/test_worst_of_case.py) plants a swap or a one-sided pick of
thirty of them, each in its own copy of the sources, and runs the tests that must catch it there.
"""
import json
import math
from dataclasses import replace
from decimal import Decimal

import numpy as np
import pytest

from abrail import report
from abrail.analysis import hand
from abrail.blocks.bandgap import BandgapParams
from abrail.devices import MimCap
from abrail.layout import kit
from abrail.sim import measure
from abrail.spec import row_by_id
from abrail.verdict import Measurement, Status, judge_row, margin, worst_measurement

from conftest import FIXTURES

# ----------------------------------------------------------------------------- loop margins

LF = np.linspace(0.0, 9.0, 901)
F = 10 ** LF


def _loop(mag_points, phase_points) -> np.ndarray:
    """A loop gain drawn by its magnitude (dB) and phase (degrees), each piecewise linear in
    log f through the given (log10 f, value) points."""
    mag = np.interp(LF, *zip(*mag_points))
    phase = np.interp(LF, *zip(*phase_points))
    return 10 ** (mag / 20) * np.exp(1j * np.radians(phase))


def _three_crossing_loop(phase_at_first, phase_at_up, phase_at_last, gain_at_first_180, gain_at_second_180):
    """|T| falls through 0 dB at log f = 1.8, rises back through it at 3.5 and falls again at
    5.5, with the phase flat at each crossing; the phase falls through -180 degrees at about
    log f 6.4, rises back at 6.7 and falls again at 7.7, with |T| flat there (gain_at_first_180
    at the first two, gain_at_second_180 at the last)."""
    mag = [(0, 40), (1, 40), (2, -10), (3, -10), (4, 10), (5, 10), (6, -10),
           (6.2, gain_at_first_180), (7.0, gain_at_first_180), (7.5, gain_at_second_180), (9, gain_at_second_180)]
    phase = [(0, 0), (0.5, 0), (1.5, phase_at_first), (2.1, phase_at_first), (3.2, phase_at_up), (3.8, phase_at_up),
             (4.5, phase_at_last), (6.0, phase_at_last), (6.5, -190), (7.0, -160), (8.0, -190), (9, -190)]
    return _loop(mag, phase)


@pytest.mark.parametrize("phases, least_at, judged", [((-140.0, -125.0, -120.0), 1.8, 0),
                                                      ((-125.0, -140.0, -120.0), 3.5, 1),
                                                      ((-120.0, -125.0, -140.0), 5.5, 2)],
                         ids=["least_margin_first", "least_margin_rising", "least_margin_last"])
@pytest.mark.parametrize("gains", [(-6.0, -12.0), (-12.0, -6.0)], ids=["least_gm_first", "least_gm_last"])
def test_loop_margins_judge_the_least_margin_at_its_own_crossing_in_either_order(phases, least_at, judged, gains):
    m = measure.loop_margins(F, _three_crossing_loop(*phases, *gains))
    assert [c.direction for c in m.crossings] == ["down", "up", "down"]
    assert [c.phase_margin_deg for c in m.crossings] == pytest.approx([180 + p for p in phases], abs=0.01)
    assert m.phase_margin_deg == pytest.approx(40.0, abs=0.01)
    assert m.judged == judged and m.judged_crossing is m.crossings[judged]
    assert m.ugf_hz == pytest.approx(10 ** least_at, rel=1e-3)
    assert m.gain_margin_db == pytest.approx(6.0, abs=0.01)
    assert sorted(c.gain_margin_db for c in m.gain_crossings) == pytest.approx(sorted([-gains[0]] * 2 + [-gains[1]]),
                                                                               abs=0.01)


@pytest.mark.parametrize("gains, inside, outside", [((6.0, -12.0), [12.0], [-6.0, -6.0]),
                                                    ((-12.0, 6.0), [12.0, 12.0], [-6.0])],
                         ids=["outside_first", "outside_last"])
def test_a_real_axis_crossing_outside_the_unit_circle_is_no_gain_margin_in_either_order(gains, inside, outside):
    m = measure.loop_margins(F, _three_crossing_loop(-120.0, -125.0, -130.0, *gains))
    assert [c.gain_margin_db for c in m.gain_crossings] == pytest.approx(inside, abs=0.01)
    assert [c.gain_margin_db for c in m.conditional_crossings] == pytest.approx(outside, abs=0.01)
    assert m.gain_margin_db == pytest.approx(12.0, abs=0.01)


@pytest.mark.parametrize("gains, region", [((-6.0, -12.0), (6.2, 7.0)), ((-12.0, -6.0), (7.5, 9.0))],
                         ids=["nearer_first", "nearer_last"])
def test_the_sensitivity_peak_is_the_nearest_approach_to_minus_one_in_either_order(gains, region):
    # |T| = -6 dB on the negative real axis: |1 + T| = 1 - 10^(-6/20), against 1 - 10^(-12/20)
    m = measure.loop_margins(F, _three_crossing_loop(-120.0, -125.0, -130.0, *gains))
    assert m.sensitivity_peak_db == pytest.approx(-20 * math.log10(1 - 10 ** (-6 / 20)), abs=0.01)
    assert 10 ** region[0] <= m.sensitivity_peak_hz <= 10 ** region[1]


# ----------------------------------------------------------------------------- transients

T = np.linspace(0.0, 100e-6, 10001)
V_SETTLED = 1.2


def _with_pulses(*pulses) -> np.ndarray:
    """V_SETTLED with rectangular excursions (start s, end s, volts added)."""
    v = np.full_like(T, V_SETTLED)
    for start, end, dv in pulses:
        v[(T >= start) & (T < end)] += dv
    return v


@pytest.mark.parametrize("order", ["dip_first", "overshoot_first"])
def test_undershoot_is_the_deepest_dip_even_beside_a_larger_overshoot(order):
    dip, overshoot = (22e-6, 23e-6, -0.05), (30e-6, 31e-6, +0.08)
    if order == "overshoot_first":
        dip, overshoot = (30e-6, 31e-6, -0.05), (22e-6, 23e-6, +0.08)
    v = _with_pulses(dip, overshoot)
    assert measure.undershoot_v(T, v, 20e-6, 60e-6)[0] == pytest.approx(0.05)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("order", ["larger_first", "larger_last"])
def test_line_step_deviation_is_the_largest_whenever_it_comes(order, sign):
    larger, smaller = (12e-6, 13e-6, sign * 0.02), (20e-6, 21e-6, -sign * 0.005)
    if order == "larger_last":
        larger, smaller = (20e-6, 21e-6, sign * 0.02), (12e-6, 13e-6, -sign * 0.005)
    assert measure.peak_deviation_v(T, _with_pulses(larger, smaller), 10e-6)[0] == pytest.approx(0.02)


@pytest.mark.parametrize("order", ["larger_first", "larger_last"])
def test_settling_time_is_after_the_last_excursion_not_the_largest(order):
    # Both excursions leave the 1 % band (12 mV); the output settles when the later one ends.
    larger, smaller = (10e-6, 12e-6, 0.1), (30e-6, 32e-6, 0.02)
    if order == "larger_last":
        larger, smaller = (30e-6, 32e-6, 0.1), (10e-6, 12e-6, 0.02)
    assert measure.settling_time_s(T, _with_pulses(larger, smaller), 0.01) == pytest.approx(32e-6)


@pytest.mark.parametrize("order", ["larger_first", "larger_last"])
def test_the_second_settling_reader_takes_the_last_excursion_not_the_largest(order):
    # The start-up's second reading: the last crossing into the band, wherever the larger
    # excursion lies (the output settles as the later one ends, at 32 us).
    larger, smaller = (10e-6, 12e-6, 0.1), (30e-6, 32e-6, 0.02)
    if order == "larger_last":
        larger, smaller = (30e-6, 32e-6, 0.1), (10e-6, 12e-6, 0.02)
    assert measure.settled_from_crossings(T, _with_pulses(larger, smaller), 0.01) == pytest.approx(32e-6, abs=2e-7)


@pytest.mark.parametrize("sign", [1, -1], ids=["falling_to_rest", "rising_to_rest"])
def test_an_output_drifting_either_way_before_its_step_is_undecided(sign):
    v = V_SETTLED + sign * 1e-3 * np.exp(-T / 20e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.undershoot_v(T, v, 10e-6, 30e-6)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.peak_deviation_v(T, v, 10e-6)


@pytest.mark.parametrize("order", ["larger_first", "larger_last"])
def test_the_kick_reads_each_window_at_its_largest_whenever_it_comes(order):
    # After a kick at 20 us a ring of 1 us period, 1 mV in the first quarter of the record after
    # it (20 to 40 us) and 0.3 mV after, but for a burst of 0.95 mV early or late in the last
    # quarter (80 to 100 us): the last peak is the burst, and the output does not decay.
    burst = (82e-6, 84e-6) if order == "larger_first" else (94e-6, 96e-6)
    envelope = np.select([T < 20e-6, T < 40e-6, (T >= burst[0]) & (T < burst[1])], [0.0, 1e-3, 0.95e-3], 0.3e-3)
    ring = np.where(np.round((T - 20e-6) / 0.5e-6 - 0.5) % 2 == 0, 1.0, -1.0)
    r = measure.kick_response(T, V_SETTLED + envelope * ring, 20e-6)
    assert (r.first_peak_v, r.last_peak_v, r.decays) == (pytest.approx(1e-3), pytest.approx(0.95e-3), False)


# ----------------------------------------------------------------------------- hand analysis

@pytest.fixture(scope="module")
def short_form():
    return json.loads((FIXTURES / "ldo_core_short_form.json").read_text())


def _model(case, label) -> hand.HandLoop:
    return hand.analyse(case["conditions"][label]["op"], **case["params"])


@pytest.mark.parametrize("label", ["tt_27_0p1mA", "tt_27_10mA"])
def test_the_two_poles_come_lowest_first_as_the_roots_of_the_denominator(short_form, label):
    model = _model(short_form, label)
    b1, b2 = model._b()
    wp1, wp2 = model.poles
    assert wp1 < wp2
    assert wp1 + wp2 == pytest.approx(b1 / b2, rel=1e-9)
    assert wp1 * wp2 == pytest.approx(1 / b2, rel=1e-9)


@pytest.mark.parametrize("listed", ["lower_first", "higher_first"])
def test_the_dominant_pole_is_the_lower_of_the_two_whichever_is_listed_first(short_form, listed, monkeypatch):
    model = _model(short_form, "tt_27_0p1mA")
    low, high = model.poles
    order = (low, high) if listed == "lower_first" else (high, low)
    monkeypatch.setattr(hand.HandLoop, "poles", property(lambda self: order))
    assert model.dominant_pole_hz == pytest.approx(low / (2 * math.pi))


@pytest.mark.parametrize("listed", ["as_numpy_lists_them", "reversed"])
def test_each_zero_is_the_lower_of_two_roots_whichever_numpy_lists_first(short_form, listed, monkeypatch):
    # The model's loop zero and the zero fitted to a simulated admittance are each the lower of
    # the two roots of a quadratic numerator (the other lies decades higher): numpy lists the
    # higher first, and reversed the answer must stand.
    model = _model(short_form, "tt_27_0p1mA")
    numerator = [model.tau_fb / model.wz, 1 / model.wpv + 1 / model.wz, 1.0]
    roots = np.roots
    low = min(abs(roots(numerator)))
    assert max(abs(roots(numerator))) > 1.5 * low  # else the order proves nothing
    freq = np.logspace(-2, 9, 221)
    s = 2j * np.pi * freq
    y = 2e-5 * (1 + s / (2 * np.pi * 3e6)) / ((1 + s / (2 * np.pi * 30e6)) * (1 + s / (2 * np.pi * 50e6)))
    if listed == "reversed":
        monkeypatch.setattr(np, "roots", lambda c: roots(c)[::-1])
    assert model.loop_zero == pytest.approx(low, rel=1e-12)
    assert hand.fit_zero(freq, y) / (2 * math.pi) == pytest.approx(3e6, rel=0.01)


def _tap_tau_by_nodal_solve(n, beta, r_seg, c_node, c_tap) -> float:
    """tau of beta(s) = beta (1 - s tau + ...) from the ladder's nodal equations (G + sC) v = b:
    v = v0 + s v1 with G v0 = b and G v1 = -C v0, so tau = -v1[tap] / v0[tap]."""
    tap = round(n * (1 - beta))
    g = np.diag(np.full(n - 1, 2.0 / r_seg)) - np.diag(np.full(n - 2, 1.0 / r_seg), 1) \
        - np.diag(np.full(n - 2, 1.0 / r_seg), -1)
    b = np.zeros(n - 1)
    b[0] = 1.0 / r_seg
    c = np.diag([c_node + (c_tap if k == tap else 0.0) for k in range(1, n)])
    v0 = np.linalg.solve(g, b)
    v1 = np.linalg.solve(g, -c @ v0)
    return -v1[tap - 1] / v0[tap - 1]


@pytest.mark.parametrize("beta", [0.25, 0.5, 0.75], ids=["tap_low", "tap_mid", "tap_high"])
def test_the_tap_time_constant_matches_a_nodal_solve_with_the_tap_either_side(beta):
    args = (8, beta, 5e4, 1e-14, 3e-14)
    assert hand.tap_time_constant(*args) == pytest.approx(_tap_tau_by_nodal_solve(*args), rel=1e-9)


def _dominant_pole_row(model, freq, t, psr, feedback) -> dict:
    return next(r for r in hand.compare(model, freq, t, psr, feedback) if r["quantity"] == "dominant_pole_hz")


@pytest.mark.parametrize("ratio, agrees", [
    (hand.RATIO_TOLERANCE * 1.001, False), (1 / (hand.RATIO_TOLERANCE * 1.001), False),
    (hand.RATIO_TOLERANCE * 0.999, True), (1 / (hand.RATIO_TOLERANCE * 0.999), True),
], ids=["sim_high_past", "sim_low_past", "sim_high_inside", "sim_low_inside"])
def test_a_dominant_pole_off_by_the_ratio_tolerance_either_way(short_form, ratio, agrees):
    # The simulated loop's frequency axis is scaled so that its -3 dB frequency is `ratio`
    # times the model's.
    label = "tt_27_0p1mA"
    cond = short_form["conditions"][label]
    model = _model(short_form, label)
    freq = np.array(cond["freq"])
    t = np.array(cond["t_re"]) + 1j * np.array(cond["t_im"])
    y = np.array(cond["y_re"]) + 1j * np.array(cond["y_im"])
    row = _dominant_pole_row(model, freq, t, cond["psr_10hz_db"], y)
    scaled = _dominant_pole_row(model, freq * ratio * row["hand"] / row["ngspice"], t, cond["psr_10hz_db"], y)
    assert scaled["ngspice"] / scaled["hand"] == pytest.approx(ratio, rel=1e-9)
    assert scaled["agrees"] is agrees


# ----------------------------------------------------------------------------- the verdict's window

VOUT = row_by_id("vout_trimmed")  # 1.20 V +/- 20 mV: 1.18 to 1.22 V


def _vout(value, condition) -> Measurement:
    return Measurement(VOUT.id, value, "V", condition, f"runs/{condition}")


# (a figure, another, the worse of the two, the status of both together, the worse one's margin)
WINDOW_PAIRS = [
    (1.1801, 1.2195, 1.1801, Status.MET, "0.0001"),        # just inside low, inside high
    (1.1805, 1.2199, 1.2199, Status.MET, "0.0001"),        # inside low, just inside high
    (1.1799, 1.2205, 1.2205, Status.NOT_MET, "-0.0005"),   # just outside low, outside high
    (1.1795, 1.2201, 1.1795, Status.NOT_MET, "-0.0005"),   # outside low, just outside high
    (1.1799, 1.2199, 1.1799, Status.NOT_MET, "-0.0001"),   # just outside low, just inside high
    (1.1801, 1.2201, 1.2201, Status.NOT_MET, "-0.0001"),   # just inside low, just outside high
]


@pytest.mark.parametrize("first, second, worse, status, worse_margin", WINDOW_PAIRS)
@pytest.mark.parametrize("order", ["as_listed", "reversed"])
def test_window_worst_is_the_farthest_from_nominal_on_either_side_in_either_order(
        first, second, worse, status, worse_margin, order):
    pair = [_vout(first, "a"), _vout(second, "b")]
    if order == "reversed":
        pair.reverse()
    worse_condition = "a" if worse == first else "b"
    assert worst_measurement(VOUT, pair).condition == worse_condition
    v = judge_row(VOUT, pair, built=VOUT.needs)
    assert (v.status, v.worst, v.condition) == (status, worse, worse_condition)
    assert Decimal(repr(v.margin)) == Decimal(worse_margin)


@pytest.mark.parametrize("figure, expected", [
    ("1.1801", "0.0001"), ("1.2199", "0.0001"), ("1.1799", "-0.0001"), ("1.2201", "-0.0001"),
    ("1.2", "0.02")])
def test_window_margin_is_the_distance_to_the_nearer_bound(figure, expected):
    assert margin(VOUT, Decimal(figure)) == Decimal(expected)


@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_window_tie_goes_to_the_first_given(order):
    # 1.19 and 1.21 V lie 10 mV either side of nominal: the same badness.
    pair = [_vout(1.19, "low"), _vout(1.21, "high")]
    if order == "high_first":
        pair.reverse()
    assert worst_measurement(VOUT, pair).condition == pair[0].condition


# ----------------------------------------------------------------------------- the report's other figures

# Which way each figure the report prints (or the full-run record keeps) at its worst gets
# worse: a slower crossover, a smaller gain or phase margin and a smaller DC loop gain are
# worse; a larger line-step deviation, a higher peak of the sensitivity function, more unity
# crossings and a kick that decays less (a greater last-to-first peak ratio) are worse.
WORSE_WHEN = {"ugf": "lower", "gain_margin": "lower", "phase_margin": "lower", "loop_gain_dc": "lower",
              "line_step": "higher", "sensitivity_peak": "higher", "crossings": "higher"}
PRINTED_OR_KEPT = ([(f"printed_{q}", q, h) for q, h in report.OTHER_FIGURES]
                   + [(f"full_run_{q}", q, h) for q, h in report.FULL_RUN_OTHER_FIGURES])


def test_every_other_figure_has_a_direction():
    assert {q for _, q, _ in PRINTED_OR_KEPT} == set(WORSE_WHEN)


@pytest.mark.parametrize("quantity, higher_is_worse", [(q, h) for _, q, h in PRINTED_OR_KEPT],
                         ids=[i for i, _, _ in PRINTED_OR_KEPT])
@pytest.mark.parametrize("order", ["low_first", "high_first"])
def test_the_report_prints_each_other_figure_at_its_worst_in_either_order(quantity, higher_is_worse, order):
    readings = [{"quantity": quantity, "value": v, "unit": "u", "condition": c, "run_folder": f"runs/{c}"}
                for v, c in ((1.0, "lower"), (3.0, "higher"))]
    if order == "high_first":
        readings.reverse()
    assert report.worst_reading(readings, quantity, higher_is_worse)["condition"] == WORSE_WHEN[quantity]


# The layout's area read twice (the GDS and the LEF's outline): their gap is held relative to the
# larger of the two, so that the agreement does not hang on which reading is the larger. A gap of
# 0.09995 % of the larger is 0.10005 % of the smaller: inside AREA_TOLERANCE_REL only against the
# larger.
@pytest.mark.parametrize("gap, agrees", [(0.9995e-3, True), (1.0005e-3, False)], ids=["inside", "past"])
@pytest.mark.parametrize("larger", ["gds", "lef"])
def test_the_areas_two_readings_are_held_against_the_larger_in_either_order(gap, agrees, larger):
    big, small = 0.2, 0.2 * (1 - gap)
    gds, lef = (big, small) if larger == "gds" else (small, big)
    assert (report.area_unconfirmed(gds, lef) == "") is agrees


def _hand_row(quantity, hand_db, sim_db, condition, agrees) -> dict:
    return {"quantity": quantity, "hand": hand_db, "ngspice": sim_db, "agrees": agrees, "gates": False,
            "condition": condition}


@pytest.mark.parametrize("order", [1, -1], ids=["as_listed", "reversed"])
def test_a_hand_miss_is_printed_from_its_smallest_to_its_largest_gap_in_either_order(order):
    # The specification's PSR ~ 1/(A beta) misses ngspice by +3, -6 and +1.5 dB at three of four
    # conditions: printed from the smallest gap (+1.5) to the largest (-6), by magnitude.
    rows = [_hand_row("psr_paper_db", -60.0 + gap, -60.0, c, gap == 0.0)
            for c, gap in (("a", 3.0), ("b", -6.0), ("c", 0.0), ("d", 1.5))][::order]
    (item,) = report.hand_misses(rows)
    assert item.detail == "misses ngspice by +1.5 to -6.0 dB at 3 of 4 conditions (gates nothing)"


# ----------------------------------------------------------------------------- guards on the smaller or larger of two

@pytest.mark.parametrize("w, l", [(1.135, 10.0), (10.0, 1.135)], ids=["narrow_w", "narrow_l"])
def test_a_mim_side_below_the_kit_minimum_is_refused_on_either_side(w, l):
    with pytest.raises(ValueError, match="side below"):
        MimCap("C1", "A", "B", w=w, l=l)
    MimCap("C1", "A", "B", w=max(w, 1.14), l=max(l, 1.14))


# Each via rule's cut space is the larger of two of the kit's rules (array and any-size), and
# each enclosure the larger of two (side and endcap).
VIA_RULE_PAIRS = (("V1_b", "V1_b1"), ("V1_c", "V1_c1"), ("Vn_b", "Vn_b1"), ("Vn_c", "Vn_c1"))


@pytest.mark.parametrize("order", ["as_the_kit_lists_them", "swapped"])
def test_via_rules_take_the_stricter_of_two_rules_in_either_order(order, monkeypatch):
    rules = dict(kit.drc_rules())
    assert all(rules[a] != rules[b] for a, b in VIA_RULE_PAIRS)  # else the order proves nothing
    stricter = {a: max(rules[a], rules[b]) for a, b in VIA_RULE_PAIRS}
    if order == "swapped":
        for a, b in VIA_RULE_PAIRS:
            rules[a], rules[b] = rules[b], rules[a]
    monkeypatch.setattr(kit, "drc_rules", lambda _kit=None: rules)
    kit.via_rules.cache_clear()
    try:
        v1, v2 = kit.via_rules()[("Metal1", "Metal2")], kit.via_rules()[("Metal2", "Metal3")]
    finally:
        kit.via_rules.cache_clear()
    assert (v1.space, v1.enc_below, v1.enc_above) == (stricter["V1_b"], stricter["V1_c"], stricter["Vn_c"])
    assert (v2.space, v2.enc_below, v2.enc_above) == (stricter["Vn_b"], stricter["Vn_c"], stricter["Vn_c"])


# A via rule refuses a cut side or a cut space that is not positive, and an enclosure below zero,
# whichever of the pair it is: the kit's Via1 rule with one of them moved past its bound.
@pytest.mark.parametrize("field, value", [("size", 0.0), ("space", 0.0), ("enc_below", -0.005), ("enc_above", -0.005)])
def test_a_via_rule_below_its_bound_is_refused_on_either_side_of_each_pair(field, value):
    rule = kit.via_rules()[("Metal1", "Metal2")]
    assert min(rule.size, rule.space) > 0 and min(rule.enc_below, rule.enc_above) > 0
    with pytest.raises(ValueError, match="non-positive"):
        replace(rule, **{field: value})


# The bandgap's resistors: each of R0, R1 and the two halves of the VREF divider needs a unit.
@pytest.mark.parametrize("units", [dict(r0_units=0), dict(r1_units=0), dict(rt_long=0, rt_fine=0),
                                   dict(rb_long=0, rb_fine=0)], ids=["r0", "r1", "rt", "rb"])
def test_a_bandgap_resistor_without_a_unit_is_refused_whichever_it_is(units):
    with pytest.raises(ValueError, match="at least one unit"):
        replace(BandgapParams(), **units)
