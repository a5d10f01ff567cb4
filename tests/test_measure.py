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


def test_three_pole_loop_has_a_gain_margin():
    s = 2j * np.pi * F
    t = 100 / (1 + s / (2 * np.pi * 1e3)) ** 3
    m = measure.loop_margins(F, t)
    # phase -180 at f = sqrt(3) * 1 kHz, where |T| = 100/8
    assert m.gain_margin_db == pytest.approx(-20 * math.log10(100 / 8), abs=0.2)
    assert m.phase_margin_deg < 0


def test_least_margin_over_several_crossings_is_judged():
    # A loop that dips through unity twice: the margin judged is the least of the two.
    s = 2j * np.pi * F
    t = 3.0 * (1 + s / (2 * np.pi * 1e4)) / ((1 + s / (2 * np.pi * 1e2)) * (1 + s / (2 * np.pi * 1e3))) * 40
    t = t / (1 + s / (2 * np.pi * 1e6)) ** 2
    m = measure.loop_margins(F, t)
    mag = 20 * np.log10(np.abs(t))
    ph = np.degrees(np.unwrap(np.angle(t)))
    crossings = [i for i in range(len(F) - 1) if mag[i] >= 0 > mag[i + 1]]
    assert m.phase_margin_deg == pytest.approx(min(180 + ph[i] for i in crossings), abs=1.0)


def test_no_unity_crossing_is_undecided():
    with pytest.raises(MeasureError, match="no unity-gain crossing"):
        measure.loop_margins(F, _two_pole(0.5, 1e3, 1e6))


def test_positive_feedback_is_refused():
    with pytest.raises(MeasureError, match="not a negative-feedback loop"):
        measure.loop_margins(F, -_two_pole(100, 1e3, 1e6))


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
    assert measure.undershoot_v(t, v, 20e-6, 60e-6) == pytest.approx(0.1)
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
    deck = Deck("toy", TOY_LOOP, tables=("tian_v", "tian_i"))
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


@pytest.mark.parametrize("sign", [1, -1])
def test_peak_deviation_is_a_magnitude_either_way(sign):
    t = np.linspace(0, 40e-6, 4001)
    v = np.full_like(t, 1.2)
    v[(t > 12e-6) & (t < 13e-6)] += sign * 0.02
    v[(t > 20e-6) & (t < 21e-6)] -= sign * 0.005
    assert measure.peak_deviation_v(t, v, 10e-6) == pytest.approx(0.02)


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
