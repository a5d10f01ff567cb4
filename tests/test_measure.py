"""Readers of the bench tables, on inputs whose answers are known in closed form."""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from abrail.sim import measure
from abrail.sim.measure import MeasureError
from abrail.sim.ngspice import Deck, Table, run_and_parse

from conftest import CASES

F = np.logspace(0, 9, 901)


def _two_pole(a0, p1, p2):
    s = 2j * np.pi * F
    return a0 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def test_single_pole_margin_is_ninety_degrees():
    m = measure.loop_margins(F, _two_pole(1000, 1e3, 1e12))
    assert m.phase_margin_deg == pytest.approx(90, abs=0.5)
    assert m.ugf_hz == pytest.approx(1e6, rel=0.01)
    assert m.dc_gain_db == pytest.approx(60, abs=0.01)
    assert math.isinf(m.gain_margin_db)


def test_two_pole_margin_matches_closed_form():
    a0, p1, p2 = 1e4, 100.0, 1e6
    t = _two_pole(a0, p1, p2)
    m = measure.loop_margins(F, t)
    # |T| = 1 at f_u: a0^2 = (1+(f/p1)^2)(1+(f/p2)^2)
    fu = np.sqrt(((-(p1**2 + p2**2)) + np.sqrt((p1**2 + p2**2) ** 2 + 4 * (a0**2 - 1) * p1**2 * p2**2)) / 2)
    pm = 180 - math.degrees(math.atan(fu / p1)) - math.degrees(math.atan(fu / p2))
    assert m.ugf_hz == pytest.approx(fu, rel=0.01)
    assert m.phase_margin_deg == pytest.approx(pm, abs=0.5)


def test_three_pole_loop_past_minus_one_is_unstable_by_every_reading():
    s = 2j * np.pi * F
    t = 100 / (1 + s / (2 * np.pi * 1e3)) ** 3
    m = measure.loop_margins(F, t)
    # phase -180 at f = sqrt(3) * 1 kHz, where |T| = 100/8: outside the unit circle, so it is no
    # gain margin but a crossing of its own, and the gain margin is unbounded
    (c,) = m.conditional_crossings
    assert c.freq_hz == pytest.approx(math.sqrt(3) * 1e3, rel=1e-3)
    assert c.gain_margin_db == pytest.approx(-20 * math.log10(100 / 8), abs=0.05)
    assert math.isinf(m.gain_margin_db) and not m.gain_crossings
    assert m.phase_margin_deg < 0
    # 1 + s/w)^3 + 100 = 0 has two roots in the right half plane
    assert measure.encirclements(F, t) == 2
    assert not measure.nyquist_verdict(2, 0).stable


def _sections(s, gain, poles=(), pairs=(), leads=(), allpasses=()):
    """A loop gain from real poles (Hz), pole pairs (Hz, Q), leads (zero Hz, pole Hz) and
    all-passes (Hz)."""
    t = gain * np.ones_like(s)
    for f in poles:
        t = t / (1 + s / (2 * np.pi * f))
    for f, q in pairs:
        w = 2 * np.pi * f
        t = t / (1 + s / (q * w) + (s / w) ** 2)
    for fz, fp in leads:
        t = t * (1 + s / (2 * np.pi * fz)) / (1 + s / (2 * np.pi * fp))
    for f in allpasses:
        t = t * (1 - s / (2 * np.pi * f)) / (1 + s / (2 * np.pi * f))
    return t


def _past_360(f):
    """Three crossings; after the first the phase passes -360 degrees, and the last crossing,
    at -337 degrees from DC, has the least margin (23 degrees)."""
    return _sections(2j * np.pi * f, 1000, poles=(1e2, 3e8), pairs=((2e7, 6),), leads=((3e5, 3e7),),
                     allpasses=(2e6, 2e6))


def test_least_margin_over_several_crossings_is_judged():
    # A loop that crosses unity three times, the phase past -360 degrees at the last two: the
    # margin judged is the least of the three, each wrapped into (-180, 180].
    m = measure.loop_margins(F, _past_360(F))
    # the expectation from the same T on a grid a thousand times finer
    fine = np.logspace(0, 9, 900001)
    t = _past_360(fine)
    mag = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.angle(t))
    crossings = [i for i in range(len(fine) - 1) if (mag[i] >= 0) != (mag[i + 1] >= 0)]
    wrapped = [(180 + ph[i] + 180) % 360 - 180 for i in crossings]
    assert [c.direction for c in m.crossings] == ["down", "up", "down"]
    assert [c.freq_hz for c in m.crossings] == pytest.approx(fine[crossings], rel=1e-3)
    assert [c.phase_margin_deg for c in m.crossings] == pytest.approx(wrapped, abs=0.2)
    assert m.phase_margin_deg == pytest.approx(min(wrapped), abs=0.2)
    assert m.judged == 2 and m.ugf_hz == m.crossings[2].freq_hz
    # read from DC without wrapping, the last two margins would be below -180 degrees
    unwrapped = np.degrees(np.unwrap(np.angle(t)))
    assert all(180 + unwrapped[i] < -180 for i in crossings[1:])
    assert measure.encirclements(F, _past_360(F)) == 0


def test_no_unity_crossing_is_undecided():
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        measure.loop_margins(F, _two_pole(0.5, 1e3, 1e6))


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError, match="not a negative-feedback loop"):
        measure.loop_margins(F, -_two_pole(100, 1e3, 1e6))


def _rotated(t, degrees):
    return t * np.exp(1j * np.radians(degrees))


# The single-pole loop's own angle at the sweep's first point, which the rotations below add to.
LOW_END_LAG_DEG = math.degrees(math.atan(F[0] / 1e3))


@pytest.mark.parametrize("lag, refused", [(measure.DC_PHASE_LIMIT_DEG - 0.05, False),
                                          (measure.DC_PHASE_LIMIT_DEG + 0.05, True)],
                         ids=["inside", "past"])
def test_the_dc_phase_limit_on_each_side(lag, refused):
    t = _rotated(_two_pole(1000, 1e3, 1e12), -(lag - LOW_END_LAG_DEG))
    if refused:
        with pytest.raises(MeasureError, match="not a negative-feedback loop"):
            measure.loop_margins(F, t)
    else:
        assert measure.loop_margins(F, t).phase_margin_deg == pytest.approx(90 - lag, abs=0.5)


def _with_a_jump(t, degrees, at=800):
    """t turned by `degrees` from point `at` on: one step of that much more between two points."""
    out = t.copy()
    out[at:] = _rotated(out[at:], degrees)
    return out


@pytest.mark.parametrize("jump, refused", [(measure.MAX_ANGLE_STEP_DEG - 1, False),
                                           (measure.MAX_ANGLE_STEP_DEG + 1, True)],
                         ids=["inside", "past"])
@pytest.mark.parametrize("sign", [1, -1], ids=["lead", "lag"])
def test_a_sweep_too_coarse_for_the_angle_on_each_side(jump, refused, sign):
    # At 3.2 MHz (|T| = 0.32) the single-pole loop's own step is a few thousandths of a degree.
    t = _with_a_jump(_two_pole(1000, 1e3, 1e12), sign * jump, at=650)
    if refused:
        with pytest.raises(MeasureError, match="sweep too coarse"):
            measure.loop_margins(F, t)
    else:
        measure.loop_margins(F, t)
    # 1 + T turns with T where |T| is large: a jump at 10 kHz, where |T| is 100
    t_large = _with_a_jump(_two_pole(1000, 1e3, 1e12), sign * jump, at=400)
    if refused:
        with pytest.raises(MeasureError, match="sweep too coarse"):
            measure.encirclements(F, t_large)
    else:
        measure.encirclements(F, t_large)


@pytest.mark.parametrize("start, refused", [(measure.LOW_END_ANGLE_DEG - 0.05, False),
                                            (measure.LOW_END_ANGLE_DEG + 0.05, True)],
                         ids=["inside", "past"])
@pytest.mark.parametrize("side", [0, 180], ids=["positive", "negative"])
def test_the_low_end_must_be_real_on_each_side(start, refused, side):
    sign = 1 if side == 0 else -1
    t = sign * _rotated(_two_pole(0.5, 1e3, 1e12), start + LOW_END_LAG_DEG)
    if refused:
        with pytest.raises(MeasureError, match="does not start at DC"):
            measure.encirclements(F, t)
    else:
        assert measure.encirclements(F, t) == 0


@pytest.mark.parametrize("top, refused", [(measure.TOP_END_MAX_GAIN * 0.99, False),
                                          (measure.TOP_END_MAX_GAIN * 1.01, True)],
                         ids=["inside", "past"])
def test_the_top_end_must_be_well_inside_on_each_side(top, refused):
    t = _two_pole(1.0, 1e3, 1e12)
    t = t * top / abs(t[-1])
    if refused:
        with pytest.raises(MeasureError, match="stops before"):
            measure.encirclements(F, t)
    else:
        assert measure.encirclements(F, t) == 0


def test_positive_feedback_above_unity_is_one_clockwise_encirclement():
    # T = -3/(1 + s/w): 1 + T = 0 at s = 2w, one closed-loop pole in the right half plane.
    t = -_two_pole(3.0, 1e3, 1e12)
    assert measure.encirclements(F, t) == 1
    assert measure.nyquist_verdict(1, 0).closed_loop_unstable == 1


@pytest.mark.parametrize("start, refused", [(math.degrees(math.pi * measure.HALF_TURN_RESIDUE) - 1, False),
                                            (math.degrees(math.pi * measure.HALF_TURN_RESIDUE) + 1, True)],
                         ids=["inside", "past"])
def test_ends_that_do_not_close_the_curve_on_each_side(start, refused):
    # T starts at -1 + 0.01 e^(j start), nearly real, where 1 + T has the angle `start`, and
    # turns it back to 0 by the top: a residue of start / 180 half turns.
    radius = np.logspace(-2, math.log10(1.05), len(F))
    t = radius * np.exp(1j * np.radians(np.linspace(start, 0, len(F)))) - 1
    if refused:
        with pytest.raises(MeasureError, match="do not close"):
            measure.encirclements(F, t)
    else:
        assert measure.encirclements(F, t) == 0


@pytest.mark.parametrize("n, p, z", [(0, 0, 0), (2, 0, 2), (-2, 2, 0), (-1, 3, 2)])
def test_nyquist_verdict_adds_the_open_loop_poles(n, p, z):
    v = measure.nyquist_verdict(n, p)
    assert (v.encirclements, v.open_loop_unstable, v.closed_loop_unstable, v.stable) == (n, p, z, z == 0)


@pytest.mark.parametrize("n, p", [(-2, 1), (-1, 0), (0, -1)])
def test_nyquist_verdict_refuses_too_few_open_loop_poles(n, p):
    with pytest.raises(MeasureError):
        measure.nyquist_verdict(n, p)


def test_sensitivity_peak_of_a_two_pole_loop():
    t = _two_pole(1e4, 100.0, 1e6)
    m = measure.loop_margins(F, t)
    expected = np.max(-20 * np.log10(np.abs(1 + t)))
    assert m.sensitivity_peak_db == pytest.approx(expected)
    assert m.sensitivity_peak_hz == F[np.argmax(-20 * np.log10(np.abs(1 + t)))]
    # near the crossing, where |1 + T| = 2 sin(PM/2) at the least
    assert m.sensitivity_peak_db >= -20 * math.log10(2 * math.sin(math.radians(m.phase_margin_deg) / 2)) - 0.01


GOOD = _two_pole(1000, 1e3, 1e6)


@pytest.mark.parametrize("freq, t", [
    (F[:2], GOOD[:2]),                                   # too short
    (F, GOOD[:-1]),                                      # one value short of its frequencies
    (F[::-1], GOOD),                                     # falling frequencies
    (np.where(np.arange(len(F)) == 5, F[4], F), GOOD),  # a frequency repeated
    (F, np.where(np.arange(len(F)) == 7, np.nan, GOOD)),
    (F, np.where(np.arange(len(F)) == 7, 0, GOOD)),     # no angle
    (F - F[0], GOOD),                                    # starts at 0 Hz
], ids=["two_points", "ragged", "falling", "repeated", "nan", "zero", "zero_hz"])
@pytest.mark.parametrize("reader", [measure.loop_margins, measure.encirclements], ids=["margins", "nyquist"])
def test_garbled_or_short_loop_input_is_undecided(freq, t, reader):
    with pytest.raises(MeasureError):
        reader(freq, t)


def test_value_at_outside_the_sweep_is_undecided():
    with pytest.raises(MeasureError):
        measure.value_at(F, np.ones_like(F, dtype=complex), 2e9)


def test_sine_amplitude_reads_a_known_sine_with_drift():
    t = np.linspace(0, 6e-3, 6001)
    y = 1.2 + 3e-5 * np.sin(2 * np.pi * 1e3 * t + 0.3) + 0.5 * t
    assert measure.sine_amplitude(t, y, 1e3, 3) == pytest.approx(3e-5, rel=1e-3)


def test_sine_amplitude_needs_enough_periods():
    t = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        measure.sine_amplitude(t, np.sin(2 * np.pi * 1e3 * t), 1e3, 3)


@pytest.mark.parametrize("direction", [1, -1])
def test_load_regulation_is_a_magnitude(direction):
    loads = np.linspace(0.1, 10, 100)
    v = 1.2 - direction * 0.5e-3 * loads
    assert measure.load_regulation_mv_per_ma(loads, v) == pytest.approx(0.5)


def test_undershoot_and_settling():
    t = np.linspace(0, 100e-6, 10001)
    v = np.full_like(t, 1.2)
    v[(t > 20e-6) & (t < 22e-6)] = 1.1
    assert measure.undershoot_v(t, v, 20e-6, 60e-6)[0] == pytest.approx(0.1)
    ramp = np.minimum(t / 30e-6, 1.0) * 1.2
    assert measure.settling_time_s(t, ramp, 0.01) == pytest.approx(0.99 * 30e-6, rel=0.01)


def test_unsettled_output_is_undecided():
    t = np.linspace(0, 1, 101)
    v = t.copy()
    v[-1] = 5.0
    v[-2] = 0.0
    with pytest.raises(MeasureError):
        measure.settling_time_s(t, v, 0.01)


TOY_LOOP = """* a gm stage from b to a; T = GM/(GL+GR) with both loadings
G1 a 0 b 0 10m
RL a 0 1k
CL a 0 1n
RR b 0 2k
CR b 0 1p
VPROBE a b DC 0 AC 1
IPROBE 0 a DC 0 AC 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 10 1 1e9
wrdata tian_v.txt v(a) v(b) i(vprobe)
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 10 1 1e9
wrdata tian_i.txt v(a) v(b) i(vprobe)
.endc
.end
"""


def test_tian_probe_matches_the_closed_form_loop_gain(tmp_path):
    deck = Deck("toy", TOY_LOOP, tables=("tian_v", "tian_i"), temps_c=(27.0,))
    r = run_and_parse(deck, tmp_path / "run")
    rename = {"v(a)": "v(vout)", "v(b)": "v(vsense)", "i(vprobe)": "i(vprobe)"}
    tv = Table(r.tables["tian_v"].scale, {rename[k]: v for k, v in r.tables["tian_v"].columns.items()})
    ti = Table(r.tables["tian_i"].scale, {rename[k]: v for k, v in r.tables["tian_i"].columns.items()})
    t = measure.tian_loop_gain(tv, ti)
    s = 2j * np.pi * tv.scale
    expected = 10e-3 / ((1e-3 + s * 1e-9) + (0.5e-3 + s * 1e-12))
    assert np.max(np.abs(t / expected - 1)) < 1e-6
    # A swapped injection (sign) or a halved gain would miss by far more.
    assert np.max(np.abs(-t / expected - 1)) > 1
    assert np.max(np.abs(t / (2 * expected) - 1)) > 0.4


# The same gm loop opened by the LC break as abrail's bench opens it, with a reverse path GR
# (v(a) drives a current into b) that makes the break two-sided; GRV is 0 for the one-sided loop.
TOY_LC = """* a gm stage from b to a, and a reverse gm from a to b
G1 a 0 b 0 10m
GR 0 b a 0 {GRV}
RL a 0 1k
CL a 0 1n
RR b 0 2k
CR b 0 1p
LBREAK a b 1e9
IINJS 0 b DC 0 AC 1
IINJO 0 a DC 0 AC 0
.control
set wr_singlescale
set wr_vecnames
option numdgt=12
ac dec 10 1 1e9
wrdata lc_sense.txt v(a) v(b) i(lbreak)
alter @iinjs[acmag]=0
alter @iinjo[acmag]=1
ac dec 10 1 1e9
wrdata lc_out.txt v(a) v(b) i(lbreak)
.endc
.end
"""
RENAME = {"v(a)": "v(vout)", "v(b)": "v(vsense)", "i(lbreak)": "i(lbreak)", "i(vprobe)": "i(vprobe)"}


def _renamed(table: Table) -> Table:
    return Table(table.scale, {RENAME[k]: v for k, v in table.columns.items()})


def _lc_loop(tmp_path, reverse_gm: float) -> tuple[np.ndarray, np.ndarray]:
    text = TOY_LC.replace("{GRV}", f"{reverse_gm:g}")
    r = run_and_parse(Deck("lc", text, tables=("lc_sense", "lc_out"), temps_c=(27.0,)), tmp_path / f"lc_{reverse_gm:g}")
    sense, out = _renamed(r.tables["lc_sense"]), _renamed(r.tables["lc_out"])
    return sense.scale, measure.lc_break_loop_gain(sense, out)


def test_the_lc_break_keeps_both_sides_loading(tmp_path):
    f, t = _lc_loop(tmp_path, 0.0)
    s = 2j * np.pi * f
    gl, gr = 1e-3 + s * 1e-9, 0.5e-3 + s * 1e-12
    expected = 10e-3 / (gl + gr)
    assert np.max(np.abs(t / expected - 1)) < 1e-6
    # The voltage ratio at the break leaves out the sense side's loading: off by a factor 1.5.
    assert np.max(np.abs((10e-3 / gl) / expected - 1)) > 0.4
    assert np.max(np.abs(-t / expected - 1)) > 1


def test_the_lc_break_reads_a_two_sided_break_as_tians_probe_does(tmp_path):
    # With a reverse path the return ratio is no transconductance over admittances; Tian's probe
    # on the same network is the reference (itself held to a closed form above).
    f, t_lc = _lc_loop(tmp_path, 1e-4)
    text = TOY_LOOP.replace("G1 a 0 b 0 10m", "G1 a 0 b 0 10m\nGR 0 b a 0 1e-4")
    r = run_and_parse(Deck("toy", text, tables=("tian_v", "tian_i"), temps_c=(27.0,)), tmp_path / "tian")
    t_tian = measure.tian_loop_gain(_renamed(r.tables["tian_v"]), _renamed(r.tables["tian_i"]))
    assert np.allclose(r.tables["tian_v"].scale, f)
    assert np.max(np.abs(t_lc / t_tian - 1)) < 1e-6
    # The reverse path moves the loop gain by more than the agreement asked: it is read, not ignored.
    assert np.max(np.abs(_lc_loop(tmp_path, 0.0)[1] / t_tian - 1)) > 1e-3


def test_an_lc_break_whose_two_runs_do_not_match_is_undecided():
    f = np.logspace(0, 3, 4)
    ones = {k: np.ones(4, dtype=complex) for k in ("v(vout)", "v(vsense)", "i(lbreak)")}
    with pytest.raises(MeasureError, match="different frequencies"):
        measure.lc_break_loop_gain(Table(f, ones), Table(f * 2, ones))
    # Both sides moved alike in both runs: no admittance can be read.
    with pytest.raises(MeasureError, match="alike"):
        measure.lc_break_loop_gain(Table(f, ones), Table(f, ones))


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_deviation_is_a_magnitude_either_way(sign):
    t = np.linspace(0, 40e-6, 4001)
    v = np.full_like(t, 1.2)
    v[(t > 12e-6) & (t < 13e-6)] += sign * 0.02
    v[(t > 20e-6) & (t < 21e-6)] -= sign * 0.005
    assert measure.peak_deviation_v(t, v, 10e-6)[0] == pytest.approx(0.02)


def test_peak_deviation_outside_the_record_is_undecided():
    t = np.linspace(0, 5e-6, 51)
    with pytest.raises(MeasureError):
        measure.peak_deviation_v(t, np.ones_like(t), 10e-6)


def test_a_transient_still_moving_before_its_step_is_undecided():
    t = np.linspace(0, 40e-6, 4001)
    v = 1.2 + 1e-3 * np.exp(-t / 20e-6)   # still settling from its starting point
    with pytest.raises(MeasureError, match="not settled"):
        measure.peak_deviation_v(t, v, 10e-6)
    with pytest.raises(MeasureError, match="not settled"):
        measure.undershoot_v(t, v, 10e-6, 30e-6)


# ----------------------------------------------------------------------------- the kick's reading

KICK_DT = 10e-9
KICK_QUARTER = 1000            # points in a quarter of the record after the kick
KICK_BEFORE = 1000             # points before it: 10 us, settled at 1.2 V
KICK_T = np.arange(KICK_BEFORE + 4 * KICK_QUARTER + 1) * KICK_DT
T_KICK = KICK_T[KICK_BEFORE]


def _kick(amplitudes, half=50, before=None):
    """1.2 V, then from the kick a square wave of `half` points a half period whose amplitude in
    quarter k of the record after the kick is amplitudes[k]; `before` adds a wobble before it."""
    k = np.arange(4 * KICK_QUARTER + 1)
    wave = np.where((k // half) % 2 == 0, 1.0, -1.0) * np.asarray(amplitudes)[np.minimum(k // KICK_QUARTER, 3)]
    v = np.full_like(KICK_T, 1.2)
    v[KICK_BEFORE:] += wave
    if before is not None:
        v[:KICK_BEFORE] += before * (np.arange(KICK_BEFORE) % 2)
    return v


def _read(v):
    return measure.kick_response(KICK_T, v, T_KICK)


def _read_or_refused(v, refused, why):
    """Refused for `why`, or read as decaying."""
    if refused:
        with pytest.raises(MeasureError, match=why):
            _read(v)
    else:
        assert _read(v).decays


E = 1e-3  # the kick's first peak, volts


@pytest.mark.parametrize("amplitudes, decays", [
    # the last quarter against the first: held (or grown) at SUSTAIN_RATIO or more
    ((E, E, E, 0.91 * E), False),
    ((E, E, E, 1.5 * E), False),
    ((E, E, E, 0.89 * E), None),                  # just under: neither held nor halved since the third
    # below KICK_FLOOR of the first peak it has decayed, whatever the third quarter held
    ((E, E, 0.0099 * E / 0.7, 0.0099 * E), True),
    ((E, E, 0.0101 * E / 0.7, 0.0101 * E), None),  # just over: 0.7 of the third, undecided
    # otherwise the last quarter against the third: halved, or held
    ((E, E, 0.2 * E, 0.098 * E), True),
    ((E, E, 0.2 * E, 0.102 * E), None),
    ((E, E, 0.2 * E, 0.182 * E), False),
    ((E, E, 0.2 * E, 0.178 * E), None),
], ids=["held_just_over", "grown", "held_just_under", "floor_under", "floor_over", "halved_just",
        "halved_not_quite", "held_late_just_over", "held_late_just_under"])
def test_kick_thresholds_on_each_side(amplitudes, decays):
    v = _kick(amplitudes)
    if decays is None:
        with pytest.raises(MeasureError, match="undecided"):
            _read(v)
    else:
        r = _read(v)
        assert r.decays is decays
        assert (r.first_peak_v, r.middle_peak_v, r.last_peak_v) == pytest.approx(amplitudes[::2] + amplitudes[3:])


@pytest.mark.parametrize("wobble, refused", [(0.0099 * E, False), (0.0101 * E, True)], ids=["under", "over"])
def test_kick_needs_the_output_still_before_it_on_each_side(wobble, refused):
    v = _kick((E, E, 0, 0), before=wobble)
    if refused:
        with pytest.raises(MeasureError, match="before the kick"):
            _read(v)
    else:
        assert _read(v).decays


@pytest.mark.parametrize("half, refused", [(KICK_QUARTER // 2 - 5, False), (KICK_QUARTER // 2 + 5, True)],
                         ids=["fits", "too_slow"])
def test_the_slowest_swing_must_fit_a_quarter_on_each_side(half, refused):
    # One swing up and one down of `half` points each, then still: the slowest period is 2 half.
    k = np.arange(4 * KICK_QUARTER + 1)
    v = np.full_like(KICK_T, 1.2)
    v[KICK_BEFORE:] += np.select([k < half, k < 2 * half], [E, -E / 2], 0.0)
    if refused:
        with pytest.raises(MeasureError, match="shorter than the slowest"):
            _read(v)
    else:
        r = _read(v)
        assert r.decays and r.slowest_period_s == pytest.approx(2 * half * KICK_DT)


@pytest.mark.parametrize("half, refused", [(measure.MIN_POINTS_PER_PERIOD // 2, False),
                                           (measure.MIN_POINTS_PER_PERIOD // 2 - 1, True)],
                         ids=["enough", "too_few"])
def test_points_a_period_on_each_side(half, refused):
    v = _kick((E, E, 0, 0), half=half)
    _read_or_refused(v, refused, "points a period")


@pytest.mark.parametrize("rate, decays", [(-1e6, True), (1e5, False)], ids=["falling", "growing"])
def test_a_kick_that_never_crosses_is_read_by_its_envelope(rate, decays):
    dt = np.clip(KICK_T - T_KICK, 0, None)
    v = 1.2 + np.where(KICK_T >= T_KICK, E * np.exp(rate * dt), 0.0)
    r = _read(v)
    assert r.decays is decays and r.slowest_period_s is None


# The least first peak whose floor the record's digits can hold, at an output of 1.2 V.
READABLE_KICK_V = measure.RECORD_RESOLUTION * 1.2 / measure.KICK_FLOOR


@pytest.mark.parametrize("peak, refused", [(READABLE_KICK_V * 1.1, False), (READABLE_KICK_V * 0.9, True)],
                         ids=["readable", "too_small"])
def test_a_kick_too_small_for_the_record_on_each_side(peak, refused):
    v = _kick((peak, peak, 0, 0))
    if refused:
        with pytest.raises(MeasureError, match="too little"):
            _read(v)
    else:
        assert _read(v).decays


@pytest.mark.parametrize("t, v, t_kick", [
    (KICK_T, _kick((0, 0, 0, 0)), T_KICK),                          # the kick moved nothing
    (KICK_T, _kick((E, E, 0, 0)), KICK_T[-1] + 1e-6),              # kick after the record
    (KICK_T, _kick((E, E, 0, 0)), KICK_T[-40]),                     # too few points after it
    (KICK_T, _kick((E, E, 0, 0)), KICK_T[-1]),                      # the record ends at the kick
    (KICK_T[::-1], _kick((E, E, 0, 0)), T_KICK),                    # time running backwards
    (KICK_T, _kick((E, E, 0, 0))[:-1], T_KICK),                     # ragged
    (KICK_T, np.where(KICK_T > 20e-6, np.nan, 1.2), T_KICK),        # not finite
], ids=["no_response", "kick_outside", "short_after", "ends_at_kick", "backwards", "ragged", "nan"])
def test_garbled_or_short_kick_input_is_undecided(t, v, t_kick):
    with pytest.raises(MeasureError):
        measure.kick_response(t, v, t_kick)


def _one_swing_then_still(blip, at, width):
    """The kick's first swing (E over 100 points, then nothing), and one swing of `blip` of
    `width` points each side of the settled value, starting `at` points after the kick."""
    v = np.full_like(KICK_T, 1.2)
    v[KICK_BEFORE:KICK_BEFORE + 100] += E
    v[KICK_BEFORE + at:KICK_BEFORE + at + width] -= blip
    v[KICK_BEFORE + at + width:KICK_BEFORE + at + 2 * width] += blip
    return v


@pytest.mark.parametrize("blip, refused", [(0.099 * E, False), (0.101 * E, True)], ids=["small", "large"])
def test_a_fast_ripple_in_the_first_quarter_is_read_only_from_a_tenth_of_e(blip, refused):
    # Five points each side of the settled value: ten a period, under MIN_POINTS_PER_PERIOD.
    v = _one_swing_then_still(blip, 200, 5)
    _read_or_refused(v, refused, "points a period")


@pytest.mark.parametrize("half, refused", [(10, False), (5, True)], ids=["twenty_points", "ten_points"])
def test_a_small_fast_swing_where_m_and_l_are_read_is_read(half, refused):
    # Slow swings of E and 0.3 E in the first half, then a ring of 5 % of E in the third quarter
    # and 0.5 % in the last: under SWING_READ of E, and still read, since M is read there.
    k = np.arange(4 * KICK_QUARTER + 1)
    quarter = np.minimum(k // KICK_QUARTER, 3)
    halves = np.where(quarter < 2, 50, half)
    amplitude = np.array([E, 0.3 * E, 0.05 * E, 0.005 * E])[quarter]
    v = np.full_like(KICK_T, 1.2)
    v[KICK_BEFORE:] += np.where((k // halves) % 2 == 0, 1.0, -1.0) * amplitude
    _read_or_refused(v, refused, "points a period")


def _swings_after_kick(*swings) -> np.ndarray:
    """1.2 V, and from the kick the given swings one after the other, each (points, volts added),
    then still."""
    v = np.full_like(KICK_T, 1.2)
    k = KICK_BEFORE
    for points, dv in swings:
        v[k:k + points] += dv
        k += points
    return v


@pytest.mark.parametrize("half, refused", [(450, False), (600, True)], ids=["fits", "too_slow"])
@pytest.mark.parametrize("order", ["slow_first", "slow_last"])
def test_the_slowest_swing_is_held_to_a_quarter_wherever_it_comes(half, refused, order):
    # A slow swing of `half` points and two fast ones of 50, the slow one first (from the kick)
    # or last (up to its last point outside the floor): the slowest period is 2 half, read to a
    # point of the half.
    if order == "slow_first":
        v = _swings_after_kick((half, E), (50, -0.5 * E), (50, 0.4 * E))
    else:
        v = _swings_after_kick((50, E), (50, -0.5 * E), (half, 0.3 * E))
    if refused:
        with pytest.raises(MeasureError, match="shorter than the slowest"):
            _read(v)
    else:
        r = _read(v)
        assert r.decays and r.slowest_period_s == pytest.approx(2 * half * KICK_DT, abs=3 * KICK_DT)


@pytest.mark.parametrize("order", ["fast_first", "fast_last"])
def test_the_fastest_swing_read_at_its_crest_is_held_wherever_it_comes(order):
    # In the first half, after the kick's own swing, a fast pair of swings of half E (5 points a
    # side: ten a period, under MIN_POINTS_PER_PERIOD) before or after a slow pair of 0.3 E (50
    # points a side): the fast one must be read, whichever comes first.
    fast, slow = [(5, -0.5 * E), (5, 0.5 * E), (100, 0.0)], [(50, -0.3 * E), (50, 0.3 * E), (100, 0.0)]
    v = _swings_after_kick((100, E), (100, 0.0), *(fast + slow if order == "fast_first" else slow + fast))
    with pytest.raises(MeasureError, match="points a period"):
        _read(v)


@pytest.mark.parametrize("crest_at", ["first", "last"])
def test_a_fast_swing_is_judged_by_its_crest_wherever_in_the_swing_it_lies(crest_at):
    # A fast swing of five points (ten a period) whose crest, 0.2 E, lies at its first or its
    # last point, the others at 0.02 E (past the floor, under a tenth of E): its crest puts it
    # among the swings that must have MIN_POINTS_PER_PERIOD points a period.
    down = [-0.02 * E] * 5
    down[0 if crest_at == "first" else -1] = -0.2 * E
    v = _swings_after_kick((100, E), (100, 0.0), *((1, d) for d in down), (5, 0.02 * E))
    with pytest.raises(MeasureError, match="points a period"):
        _read(v)


@pytest.mark.parametrize("sparse", [0, 3], ids=["first_quarter", "last_quarter"])
def test_a_quarter_with_too_few_points_is_refused_whichever_it_is(sparse):
    # A record whose every quarter after the kick holds a thousand points but one, which holds
    # MIN_POINTS_PER_PERIOD - 1: the envelope cannot be read there.
    v = _kick((E, E / 4, E / 8, E / 200))
    k = np.arange(len(KICK_T)) - KICK_BEFORE
    quarter = np.minimum(k // KICK_QUARTER, 3)
    inside = np.flatnonzero((k >= 0) & (quarter == sparse))
    keep = np.ones(len(KICK_T), dtype=bool)
    keep[inside] = False
    keep[inside[np.linspace(0, len(inside) - 1, measure.MIN_POINTS_PER_PERIOD - 1).round().astype(int)]] = True
    assert _read(v).decays
    with pytest.raises(MeasureError, match="too few points to read an envelope"):
        measure.kick_response(KICK_T[keep], v[keep], T_KICK)


@pytest.mark.parametrize("largest", ["early", "late"])
def test_the_kicks_floor_is_read_against_the_records_largest_value_wherever_it_lies(largest):
    # The kick's floor (KICK_FLOOR of its first peak) must stand above the record's resolution,
    # RECORD_RESOLUTION of its largest value: 2.4 V early in the record (before the settled
    # window), or the settled 1.2 V after a start from 0 V. A kick whose floor lies between the
    # record's least and largest value's resolution is too small to read.
    v = np.full_like(KICK_T, 1.2)
    if largest == "early":
        v[:100] = 2.4
        first = 1.5 * measure.RECORD_RESOLUTION * 1.2 / measure.KICK_FLOOR
    else:
        v[:100] = 0.0
        first = 0.5 * measure.RECORD_RESOLUTION * 1.2 / measure.KICK_FLOOR
    v[KICK_BEFORE:KICK_BEFORE + 100] += first
    with pytest.raises(MeasureError, match="too little to read"):
        _read(v)


@pytest.mark.parametrize("gain_at_jump, refused", [(0.099, False), (0.101, True)], ids=["below", "above"])
@pytest.mark.parametrize("end", ["later", "earlier"])
def test_the_angle_is_followed_only_where_the_loop_gain_reaches_the_floor(gain_at_jump, refused, end):
    # A notch far below unity (the extracted ldo_core's near 120 MHz) may turn T by more than the
    # sweep follows; where |T| reaches ANGLE_READ_FLOOR at either end of the step it may not:
    # the step's later end raised to the gain (T rising out of the notch), or its earlier one
    # (T falling into it).
    t = _with_a_jump(_two_pole(1000, 1e3, 1e12), 120.0, at=800)
    at, other = (800, 799) if end == "later" else (799, 800)
    if end == "later":
        t[800:] *= gain_at_jump / abs(t[800])
    else:
        t[799] *= gain_at_jump / abs(t[799])
    assert abs(t[at]) == pytest.approx(gain_at_jump) and abs(t[other]) < gain_at_jump
    if refused:
        with pytest.raises(MeasureError, match="sweep too coarse"):
            measure.loop_margins(F, t)
    else:
        m = measure.loop_margins(F, t)
        assert m.phase_margin_deg == pytest.approx(90, abs=0.5)


# ----------------------------------------------------------------------------- the second readers

@pytest.mark.parametrize("order", ["deeper_first", "deeper_second"])
def test_the_undershoot_is_its_deepest_point_and_its_time_in_either_order(order):
    t = np.linspace(0, 60e-6, 6001)
    v = np.full_like(t, 1.2)
    dips = [(25e-6, 0.05), (40e-6, 0.03)] if order == "deeper_first" else [(25e-6, 0.03), (40e-6, 0.05)]
    for at, depth in dips:
        v -= depth * np.exp(-((t - at) / 1e-6) ** 2)
    value, at = measure.undershoot_v(t, v, 20e-6, 60e-6)
    assert value == pytest.approx(0.05, rel=1e-3)
    assert at == pytest.approx(25e-6 if order == "deeper_first" else 40e-6, abs=2e-8)


@pytest.mark.parametrize("sign", [1, -1])
def test_the_peak_deviation_is_the_larger_of_either_sense_and_its_time(sign):
    t = np.linspace(0, 60e-6, 6001)
    v = 1.2 + sign * 0.02 * np.exp(-((t - 15e-6) / 1e-6) ** 2) - sign * 0.03 * np.exp(-((t - 35e-6) / 1e-6) ** 2)
    value, at = measure.peak_deviation_v(t, v, 10e-6)
    assert value == pytest.approx(0.03, rel=1e-3) and at == pytest.approx(35e-6, abs=2e-8)


def test_the_second_settling_reader_interpolates_the_last_crossing():
    t = np.linspace(0, 100e-6, 2001)
    v = 1.2 * np.minimum(t / 30e-6, 1.0)
    assert measure.settled_from_crossings(t, v, 0.01) == pytest.approx(0.99 * 30e-6, rel=1e-6)
    assert measure.settled_from_crossings(t, v, 0.01) == pytest.approx(measure.settling_time_s(t, v, 0.01), abs=5e-8)
    ringing = 1.2 + 0.05 * np.exp(-t / 10e-6) * np.cos(2 * np.pi * t / 4e-6)
    later = measure.settled_from_crossings(t, ringing, 0.01)
    assert abs(0.05 * np.exp(-later / 10e-6)) == pytest.approx(0.012, rel=0.3)
    with pytest.raises(measure.MeasureError):
        measure.settled_from_crossings(t, 1.2 * t / 100e-6, 0.01)


def test_the_noise_integral_of_a_flat_density_and_its_band():
    f = np.logspace(0, 7, 351)
    density = np.full_like(f, 1e-7)
    lo, hi = 10.0, 1e6
    assert measure.integrated_noise_v(f, density, lo, hi) == pytest.approx(1e-7 * np.sqrt(hi - lo), rel=1e-6)
    assert measure.integrated_noise_v(f, 2 * density, lo, hi) == pytest.approx(2e-7 * np.sqrt(hi - lo), rel=1e-6)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise_v(f[f > 20], density[f > 20], lo, hi)
    with pytest.raises(measure.MeasureError):
        measure.integrated_noise_v(f[f < 5e5], density[f < 5e5], lo, hi)
