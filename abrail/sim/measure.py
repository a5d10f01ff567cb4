"""Figures from bench tables: loop margins, PSR, load regulation, transient readings.

Each function raises MeasureError when the figure cannot be decided (no unity-gain crossing,
a frequency outside the sweep, too few periods); an undecided figure is never a pass.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

from abrail.sim.ngspice import Table


class MeasureError(ValueError):
    """The figure cannot be read from the data."""


def tian_loop_gain(tv: Table, ti: Table) -> np.ndarray:
    """Return ratio from Tian's double injection at the VOUT-VSENSE probe.

    Voltage run: Tv = -v(vout)/v(vsense). Current run (1 A into VOUT): the probe carries
    i_R = i(vprobe) on to VSENSE and 1 - i_R goes back into the driving side, Ti = (1-i_R)/i_R.
    T = (Tv*Ti - 1)/(Tv + Ti + 2), which is exact for a single break point.
    """
    if tv.scale.shape != ti.scale.shape or not np.allclose(tv.scale, ti.scale):
        raise MeasureError("the two injections were swept over different frequencies")
    tv_ratio = -tv.columns["v(vout)"] / tv.columns["v(vsense)"]
    i_r = ti.columns["i(vprobe)"]
    ti_ratio = (1.0 - i_r) / i_r
    return (tv_ratio * ti_ratio - 1.0) / (tv_ratio + ti_ratio + 2.0)


def lc_break_loop_gain(table: Table) -> np.ndarray:
    return -table.columns["v(vout)"] / table.columns["v(vsense)"]


@dataclass(frozen=True)
class LoopMargins:
    dc_gain_db: float
    ugf_hz: float
    phase_margin_deg: float
    gain_margin_db: float  # inf when the phase never reaches -180 degrees in the sweep


def _crossings(x: np.ndarray, level: float) -> list[int]:
    """Indices i where x[i] >= level > x[i+1] (downward crossings)."""
    return [i for i in range(len(x) - 1) if x[i] >= level > x[i + 1]]


def loop_margins(freq: np.ndarray, loop_gain: np.ndarray) -> LoopMargins:
    """Phase margin at every downward unity-gain crossing, the least of them judged.

    The phase is unwrapped from DC, where a negative-feedback loop has T > 0 (0 degrees).
    """
    mag_db = 20 * np.log10(np.abs(loop_gain))
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    if abs(phase[0]) > 45:
        raise MeasureError(f"loop gain at {freq[0]:g} Hz has phase {phase[0]:.0f} deg: not a negative-feedback loop")
    ups = _crossings(mag_db, 0.0)
    if mag_db[0] <= 0 or not ups:
        raise MeasureError("the loop gain has no unity-gain crossing in the sweep")
    pms, ugfs = [], []
    for i in ups:
        t = mag_db[i] / (mag_db[i] - mag_db[i + 1])
        lf = math.log10(freq[i]) + t * (math.log10(freq[i + 1]) - math.log10(freq[i]))
        ugfs.append(10 ** lf)
        pms.append(180.0 + phase[i] + t * (phase[i + 1] - phase[i]))
    worst = int(np.argmin(pms))
    gm = math.inf
    for i in _crossings(phase, -180.0):
        t = (phase[i] + 180.0) / (phase[i] - phase[i + 1])
        gm = min(gm, -(mag_db[i] + t * (mag_db[i + 1] - mag_db[i])))
    return LoopMargins(float(mag_db[0]), float(ugfs[worst]), float(pms[worst]), float(gm))


def value_at(freq: np.ndarray, values: np.ndarray, f_hz: float) -> complex:
    """Interpolate a response at one frequency, in log frequency."""
    if not freq[0] <= f_hz <= freq[-1]:
        raise MeasureError(f"{f_hz:g} Hz lies outside the sweep")
    lf = np.log10(freq)
    re = np.interp(math.log10(f_hz), lf, values.real)
    im = np.interp(math.log10(f_hz), lf, np.imag(values))
    return complex(re, im)


def db(x: complex | float) -> float:
    mag = abs(x)
    if mag <= 0:
        raise MeasureError("a zero response has no value in dB")
    return 20 * math.log10(mag)


def sine_amplitude(t: np.ndarray, y: np.ndarray, f_hz: float, periods: int) -> float:
    """Amplitude at f over the last `periods` periods, by a least-squares fit of a sine, a
    cosine, an offset and a drift (the drift takes the slow settling out of the reading)."""
    t_end = t[-1]
    start = t_end - periods / f_hz
    if start < t[0]:
        raise MeasureError("the transient is shorter than the periods asked for")
    sel = t >= start
    ts, ys = t[sel], y[sel]
    if len(ts) < 20 * periods:
        raise MeasureError("too few points a period for a fit")
    w = 2 * math.pi * f_hz
    basis = np.column_stack([np.sin(w * ts), np.cos(w * ts), np.ones_like(ts), ts - ts[0]])
    coef, *_ = np.linalg.lstsq(basis, ys, rcond=None)
    return float(math.hypot(coef[0], coef[1]))


def load_regulation_mv_per_ma(load_ma: np.ndarray, vout: np.ndarray) -> float:
    """|dVout/dIload| between the ends of the sweep, in mV/mA."""
    if len(load_ma) < 2 or load_ma[-1] <= load_ma[0]:
        raise MeasureError("the load sweep has no span")
    return float(abs(vout[0] - vout[-1]) * 1e3 / (load_ma[-1] - load_ma[0]))


# Before a step the output must sit still to this much: a transient that starts from a wrong
# operating point is still moving there, and its reading is undecided.
SETTLED_BEFORE_STEP_V = 1e-4


def _settled_before(t: np.ndarray, v: np.ndarray, t_step: float) -> np.ndarray:
    before = v[(t > t_step - 5e-6) & (t < t_step)]
    if len(before) == 0:
        raise MeasureError("the step lies outside the transient")
    if np.ptp(before) > SETTLED_BEFORE_STEP_V:
        raise MeasureError(f"the output moves {np.ptp(before) * 1e3:.3g} mV before the step: not settled")
    return before


def undershoot_v(t: np.ndarray, v: np.ndarray, t_step: float, t_end: float) -> float:
    """Drop below the settled output just before the step, within the step's window."""
    before = _settled_before(t, v, t_step)
    during = v[(t >= t_step) & (t < t_end)]
    if len(during) == 0:
        raise MeasureError("the load step lies outside the transient")
    return float(np.mean(before) - np.min(during))


def peak_deviation_v(t: np.ndarray, v: np.ndarray, t_step: float) -> float:
    """Greatest |v - v_settled| after a step, v_settled being the mean over 5 us before it."""
    before = _settled_before(t, v, t_step)
    after = v[t >= t_step]
    if len(after) == 0:
        raise MeasureError("the step lies outside the transient")
    return float(np.max(np.abs(after - np.mean(before))))


def settling_time_s(t: np.ndarray, v: np.ndarray, band: float) -> float:
    """Time after which v stays within +/-band (relative) of its final value.

    The final value is the mean of the last tenth of the record, and that tenth must lie
    wholly within the band: otherwise the output had not settled and the reading is undecided.
    """
    tail = t >= t[0] + 0.9 * (t[-1] - t[0])
    final = float(np.mean(v[tail]))
    outside = np.abs(v - final) > band * abs(final)
    if np.any(outside[tail]):
        raise MeasureError("the output had not settled by the end of the transient")
    idx = np.nonzero(outside)[0]
    return float(t[0]) if len(idx) == 0 else float(t[idx[-1] + 1])
