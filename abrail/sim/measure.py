"""Figures from bench tables: loop margins, PSR, load regulation, transient readings.

Each function raises MeasureError when the figure cannot be decided (no unity-gain crossing,
a frequency outside the sweep, a sweep too coarse, too few periods); an undecided figure is
never a pass. A loop is read three ways: its margins at every crossing (`loop_margins`), the
Nyquist count of its encirclements of -1 (`encirclements`, `nyquist_verdict`), and the closed
loop's response to a small kick (`kick_response`).
"""
from __future__ import annotations

import math
from collections.abc import Mapping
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


def lc_break_loop_gain(sense: Table, out: Table) -> np.ndarray:
    """Return ratio from the LC break's two runs, with both sides' loading kept.

    The loop is opened at AC between VOUT (o) and VSENSE (s) by an inductor whose current i_L
    (from o to s) is read. Run `sense` injects 1 A into VSENSE, run `out` 1 A into VOUT; the
    currents into the network are i_o = I_o - i_L and i_s = I_s + i_L. The two runs give the
    network's admittances at the break, [i_o, i_s] = Y [v_o, v_s], Y = I V^-1, and the return
    ratio of the wire that joins o and s is T = (y_os - y_so) / (y_oo + y_ss + 2 y_so): the same
    figure as Tian's probe, from a loop opened at AC instead of closed, from other runs and by
    other arithmetic. (With the sense side unilateral, y_so = 0, it is the transconductance from
    VSENSE to VOUT over the admittances of both sides in parallel, y_os / (y_oo + y_ss); the
    voltage ratio -v_o/v_s alone leaves out y_ss, the sense side's loading of the output.)
    """
    if sense.scale.shape != out.scale.shape or not np.allclose(sense.scale, out.scale):
        raise MeasureError("the two injections were swept over different frequencies")
    vo1, vs1, il1 = (sense.columns[k] for k in ("v(vout)", "v(vsense)", "i(lbreak)"))
    vo2, vs2, il2 = (out.columns[k] for k in ("v(vout)", "v(vsense)", "i(lbreak)"))
    io1, is1 = -il1, 1.0 + il1
    io2, is2 = 1.0 - il2, il2
    det = vo1 * vs2 - vo2 * vs1
    if np.any(det == 0):
        raise MeasureError("the two injections moved the two sides alike: no admittance can be read")
    y_oo = (io1 * vs2 - io2 * vs1) / det
    y_os = (io2 * vo1 - io1 * vo2) / det
    y_so = (is1 * vs2 - is2 * vs1) / det
    y_ss = (is2 * vo1 - is1 * vo2) / det
    return (y_os - y_so) / (y_oo + y_ss + 2.0 * y_so)


# A sweep must follow the loop: between two adjacent points the angle of T (and, for the Nyquist
# count, of 1 + T) may turn by at most this much. A step of more than 180 degrees is read the wrong
# way round; half of that leaves room for a curve that turns faster between the points than at
# them. A sweep of 20 points a decade turns T by about 13 degrees times Q at a pole pair of
# quality Q, so it follows pairs up to Q of about 7, and 1 + T turns faster still where T passes
# close to -1; the ldo_core loops stored in tests/fixtures turn by at most 23 degrees a step.
MAX_ANGLE_STEP_DEG = 90.0
# Where |T| stays below this at both ends of a step, the angle of T is not followed: a crossing
# of the negative real axis there would be a gain margin of over 20 dB, and T is too far from -1
# for its angle to matter to a margin or to the Nyquist count (1 + T is within 5.7 degrees of the
# positive real axis). The extracted ldo_core has a notch near 120 MHz at about -86 dB, cold, fast
# and with wcs capacitors, where T turns 96 to 109 degrees between two points of the sweep.
ANGLE_READ_FLOOR = 0.1
# At the sweep's low end T must be real to within this angle (0 or 180 degrees): the end stands
# for T(0), and the part of the Nyquist curve below the sweep is then a turn of at most this much.
# The ldo_core loops stored in tests/fixtures are at 0.1 and 0.15 degrees at 0.01 Hz.
LOW_END_ANGLE_DEG = 5.0
# At the sweep's top end |T| must be at most this: 1 + T then lies within asin(0.1) = 5.7 degrees
# of the positive real axis, and the rest of the curve up to infinite frequency, as long as |T|
# stays below 1 there, stays in the right half plane and adds no encirclement of -1.
TOP_END_MAX_GAIN = 0.1
# The DC phase of a negative-feedback loop is 0; a loop gain whose low end lies further than this
# from it is refused by loop_margins (positive feedback, or a sweep that starts above a pole).
DC_PHASE_LIMIT_DEG = 45.0


@dataclass(frozen=True)
class UnityCrossing:
    """A frequency where |T| crosses 1, and the phase margin there."""
    freq_hz: float
    phase_margin_deg: float  # 180 + angle of T, wrapped into (-180, 180]
    direction: str           # "down": |T| falls through 1 as the frequency rises; "up": it rises


@dataclass(frozen=True)
class AxisCrossing:
    """A frequency where T crosses the negative real axis (angle 180 degrees)."""
    freq_hz: float
    gain_margin_db: float    # -20 log10 |T| there: positive inside the unit circle


@dataclass(frozen=True)
class LoopMargins:
    dc_gain_db: float
    ugf_hz: float            # the frequency of the judged crossing
    phase_margin_deg: float  # the least over every crossing of |T| = 1
    gain_margin_db: float    # the least over gain_crossings; inf when there is none
    crossings: tuple[UnityCrossing, ...]       # in rising frequency
    judged: int                                # index into crossings of the least phase margin
    gain_crossings: tuple[AxisCrossing, ...]   # on the negative real axis with |T| <= 1
    # On the negative real axis with |T| > 1: a conditionally stable loop's, where a gain lower by
    # -gain_margin_db would put T on -1 (or, with no encirclement to undo, an unstable loop's).
    conditional_crossings: tuple[AxisCrossing, ...]
    sensitivity_peak_db: float  # the greatest 20 log10 |1/(1 + T)| over the sweep
    sensitivity_peak_hz: float

    @property
    def judged_crossing(self) -> UnityCrossing:
        return self.crossings[self.judged]


def _wrap_deg(x):
    """Angles wrapped into (-180, 180]."""
    return 180.0 - np.mod(180.0 - np.asarray(x, dtype=float), 360.0)


def _loop_input(freq, loop_gain) -> tuple[np.ndarray, np.ndarray]:
    """A sweep that can be read: ascending positive frequencies, one finite nonzero T each."""
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(loop_gain, dtype=complex)
    if freq.ndim != 1 or t.shape != freq.shape:
        raise MeasureError("the loop gain and its frequencies are not one value a frequency")
    if len(freq) < 3:
        raise MeasureError(f"a sweep of {len(freq)} points has no shape to read")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(t))):
        raise MeasureError("the sweep holds a value that is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("the frequencies are not positive and rising")
    if np.any(t == 0):
        raise MeasureError("the loop gain is zero at a point of the sweep: it has no angle")
    return freq, t


def _steps_deg(z: np.ndarray, floor: float = 0.0) -> np.ndarray:
    """The turn of z between adjacent points, by the shorter way round; refused past the bound
    where |z| reaches `floor` at either end of the step."""
    steps = np.degrees(np.angle(z[1:] / z[:-1]))
    read = np.maximum(np.abs(z[1:]), np.abs(z[:-1])) >= floor
    if not np.any(read):
        return steps
    worst = int(np.argmax(np.where(read, np.abs(steps), -1.0)))
    if abs(steps[worst]) > MAX_ANGLE_STEP_DEG:
        raise MeasureError(f"sweep too coarse: the angle turns {abs(steps[worst]):.0f} degrees "
                           f"between two adjacent points (at most {MAX_ANGLE_STEP_DEG:g})")
    return steps


def _log_interp(freq: np.ndarray, i: int, frac: float) -> float:
    return float(10 ** (math.log10(freq[i]) + frac * (math.log10(freq[i + 1]) - math.log10(freq[i]))))


def loop_margins(freq: np.ndarray, loop_gain: np.ndarray) -> LoopMargins:
    """Phase margin at every crossing of the unit circle, and gain margin at every crossing of
    the negative real axis, the least of each judged.

    Upward crossings count as much as downward ones: where |T| rises back through 1, T crosses
    the unit circle as it does where it falls, and a phase change there would put it on -1 as
    well. At each crossing PM = 180 + angle(T), wrapped into (-180, 180]: the angle is never
    unwrapped from DC, so a crossing after the phase has passed -360 degrees reads its distance
    from -1 and not a number below -180. A negative margin says T crosses the unit circle above
    the real axis: at the one crossing of a loop whose open loop is stable, that is instability;
    a stable loop that leaves the unit circle above the axis and comes back before the negative
    axis also has one, where it leaves, and the least margin then fails it on the safe side.
    Whether a loop with several crossings, or an unstable open loop, is stable is for the
    Nyquist count (`encirclements`) to say, not the margins.
    Crossings and their values are interpolated linearly in log f, dB and degrees between points.
    """
    freq, t = _loop_input(freq, loop_gain)
    phase = np.degrees(np.angle(t))
    if abs(phase[0]) > DC_PHASE_LIMIT_DEG:
        raise MeasureError(f"loop gain at {freq[0]:g} Hz has phase {phase[0]:.0f} deg: not a negative-feedback loop")
    steps = _steps_deg(t, ANGLE_READ_FLOOR)
    followed = np.maximum(np.abs(t[1:]), np.abs(t[:-1])) >= ANGLE_READ_FLOOR
    mag_db = 20 * np.log10(np.abs(t))
    crossings = []
    for i in range(len(freq) - 1):
        down = mag_db[i] >= 0 > mag_db[i + 1]
        if down or mag_db[i] < 0 <= mag_db[i + 1]:
            frac = mag_db[i] / (mag_db[i] - mag_db[i + 1])
            pm = float(_wrap_deg(180.0 + phase[i] + frac * steps[i]))
            crossings.append(UnityCrossing(_log_interp(freq, i, frac), pm, "down" if down else "up"))
    if not crossings:
        raise MeasureError("the loop gain has no unity-gain crossing in the sweep")
    judged = min(range(len(crossings)), key=lambda k: crossings[k].phase_margin_deg)
    # The negative real axis is where the angle of -T passes through a whole number of turns
    # (the wrapped phase through 180 degrees), so that every such crossing is found, whatever
    # the phase has turned through since DC. The angle is carried on by the short-way steps, so
    # that adjacent segments share their ends and a crossing at a point is counted once.
    to_axis = float(_wrap_deg(phase[0] - 180.0)) + np.concatenate([[0.0], np.cumsum(steps)])
    inside, outside = [], []
    for i in range(len(freq) - 1):
        a, b = to_axis[i], to_axis[i + 1]
        if not followed[i] and abs(steps[i]) > MAX_ANGLE_STEP_DEG:
            continue  # not followed: an axis crossing here would be a gain margin over 20 dB
        turn = 360.0 * math.ceil(min(a, b) / 360.0)
        if (a > turn >= b) or (a < turn <= b):
            frac = (a - turn) / (a - b)
            gain_db = mag_db[i] + frac * (mag_db[i + 1] - mag_db[i])
            crossing = AxisCrossing(_log_interp(freq, i, frac), float(-gain_db))
            (inside if crossing.gain_margin_db >= 0 else outside).append(crossing)
    gm = min((c.gain_margin_db for c in inside), default=math.inf)
    distance = np.abs(1 + t)
    peak = int(np.argmin(distance))
    s_peak = math.inf if distance[peak] == 0 else float(-20 * math.log10(distance[peak]))
    return LoopMargins(float(mag_db[0]), crossings[judged].freq_hz, crossings[judged].phase_margin_deg, float(gm),
                       tuple(crossings), judged, tuple(inside), tuple(outside), s_peak, float(freq[peak]))


# What closes the sum of turns into whole half turns: the ends of the sweep stand for T(0) and
# T(inf) to within LOW_END_ANGLE_DEG and 5.7 degrees (TOP_END_MAX_GAIN), so a sum within a
# quarter turn of a whole number of half turns is that number; one further off has ends that do
# not close the curve (T near -1 at the low end, where 1 + T has any angle), and is refused.
HALF_TURN_RESIDUE = 0.25


def encirclements(freq: np.ndarray, loop_gain: np.ndarray) -> int:
    """Net clockwise encirclements N of -1 by T(jw) for w from -inf to +inf.

    T of a real circuit is conjugate-symmetric, T(-jw) = conj T(jw), so the curve for w < 0 is
    the mirror image of the one for w > 0 and turns 1 + T by as much: N is minus twice the
    turn of 1 + T over the sweep, in whole turns. The sweep must start where T is real (it
    stands for T(0): a loop with a pole at the origin is not read) and end where |T| is well
    below 1, and |T| must stay below 1 above the sweep. With P open-loop poles in the right half
    plane, the closed loop has Z = N + P there (`nyquist_verdict`).
    """
    freq, t = _loop_input(freq, loop_gain)
    start = abs(math.degrees(np.angle(t[0])))
    low = min(start, 180.0 - start)  # from the nearer of 0 and 180 degrees
    if low > LOW_END_ANGLE_DEG:
        raise MeasureError(f"T at {freq[0]:g} Hz lies {low:.1f} degrees off the real axis "
                           f"(at most {LOW_END_ANGLE_DEG:g}): the sweep does not start at DC")
    if abs(t[-1]) > TOP_END_MAX_GAIN:
        raise MeasureError(f"|T| is {abs(t[-1]):.3g} at {freq[-1]:g} Hz (at most {TOP_END_MAX_GAIN:g}): "
                           "the sweep stops before the loop gain has fallen away")
    if np.any(1 + t == 0):
        raise MeasureError("T passes through -1 on the sweep: a closed-loop pole on the axis")
    half_turns = float(np.sum(_steps_deg(1 + t))) / 180.0
    whole = round(half_turns)
    if abs(half_turns - whole) > HALF_TURN_RESIDUE:
        raise MeasureError(f"1 + T turns {half_turns:.2f} half turns over the sweep: its ends do not close the curve")
    return -whole


@dataclass(frozen=True)
class NyquistVerdict:
    encirclements: int            # N, clockwise
    open_loop_unstable: int       # P, poles of T in the right half plane
    closed_loop_unstable: int     # Z = N + P

    @property
    def stable(self) -> bool:
        return self.closed_loop_unstable == 0


def nyquist_verdict(n: int, p: int) -> NyquistVerdict:
    """The closed loop's right-half-plane poles, Z = N + P, from the count and the open loop's own.

    Z cannot be negative, so N < 0 (counterclockwise encirclements) proves P >= -N: the open loop
    is unstable, and a P below -N is a wrong P (or a wrong count), refused here.
    """
    if p < 0:
        raise MeasureError(f"P = {p}: a number of poles is not negative")
    z = n + p
    if z < 0:
        raise MeasureError(f"N = {n} proves at least {-n} open-loop poles in the right half plane; P = {p} is too few")
    return NyquistVerdict(n, p, z)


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


def _settled_before(t: np.ndarray, v: np.ndarray, t_step: float, window_s: float = 5e-6) -> np.ndarray:
    before = v[(t > t_step - window_s) & (t < t_step)]
    if len(before) == 0:
        raise MeasureError("the step lies outside the transient")
    if np.ptp(before) > SETTLED_BEFORE_STEP_V:
        raise MeasureError(f"the output moves {np.ptp(before) * 1e3:.3g} mV before the step: not settled")
    return before


def undershoot_v(t: np.ndarray, v: np.ndarray, t_step: float, t_end: float) -> tuple[float, float]:
    """Drop below the settled output just before the step, within the step's window, and the
    time of the lowest point (its second reading holds both)."""
    before = _settled_before(t, v, t_step)
    window = (t >= t_step) & (t < t_end)
    if not np.any(window):
        raise MeasureError("the load step lies outside the transient")
    i = np.flatnonzero(window)[np.argmin(v[window])]
    return float(np.mean(before) - v[i]), float(t[i])


def peak_deviation_v(t: np.ndarray, v: np.ndarray, t_step: float, t_from: float | None = None,
                     t_to: float = math.inf) -> tuple[float, float]:
    """Greatest |v - v_settled| from t_from (the step, by default) up to t_to, v_settled being
    the mean over 5 us before the step, and the time where it lies."""
    before = _settled_before(t, v, t_step)
    after = np.flatnonzero((t >= (t_step if t_from is None else t_from)) & (t < t_to))
    if len(after) == 0:
        raise MeasureError("the step lies outside the transient")
    dev = np.abs(v[after] - np.mean(before))
    i = after[np.argmax(dev)]
    return float(np.max(dev)), float(t[i])


def larger_edge(edges: Mapping[str, tuple[float, float]]) -> str:
    """The name of the edge whose deviation (the first of its deviation and time, as
    peak_deviation_v gives them) is the larger; on a tie, the first given."""
    if not edges:
        raise MeasureError("no edge of the step was read")
    return max(edges, key=lambda edge: edges[edge][0])


def edge_at(t: float, starts: Mapping[str, float]) -> str:
    """The name of the edge a time lies on: of the edges (name -> the time it begins), the last
    to begin at or before it."""
    begun = {edge: start for edge, start in starts.items() if start <= t}
    if not begun:
        raise MeasureError(f"{t:g} s lies before every edge of the step")
    return max(begun, key=begun.__getitem__)


def settled_from_crossings(t: np.ndarray, v: np.ndarray, band: float) -> float:
    """The start-up's second reader: the last time v crosses into +/-band (relative) of its final
    value, the crossing found by interpolating between the samples on either side of the band's
    edge (settling_time_s takes the first sample inside instead). The final value is the mean of
    the last tenth of the record, which must lie within the band."""
    tail = t >= t[0] + 0.9 * (t[-1] - t[0])
    final = float(np.mean(v[tail]))
    edge = band * abs(final)
    dev = np.abs(v - final) - edge
    if np.any(dev[tail] > 0):
        raise MeasureError("the output had not settled by the end of the transient")
    out = np.flatnonzero(dev > 0)
    if len(out) == 0:
        return float(t[0])
    i = out[-1]
    return float(t[i] + (t[i + 1] - t[i]) * dev[i] / (dev[i] - dev[i + 1]))


def integrated_noise_v(freq: np.ndarray, density: np.ndarray, f_lo: float, f_hi: float) -> float:
    """RMS of a noise density (V/sqrt(Hz)) over [f_lo, f_hi]: the trapezoid of its square in
    frequency. The sweep must cover the band."""
    if freq[0] > f_lo * (1 + 1e-9) or freq[-1] < f_hi * (1 - 1e-9):
        raise MeasureError(f"the noise sweep {freq[0]:g} to {freq[-1]:g} Hz does not cover {f_lo:g} to {f_hi:g} Hz")
    band = (freq >= f_lo * (1 - 1e-9)) & (freq <= f_hi * (1 + 1e-9))
    f, d2 = freq[band], np.abs(density[band]) ** 2
    return float(math.sqrt(np.sum((d2[1:] + d2[:-1]) / 2 * np.diff(f))))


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


# The kick's reading. After the kick the record is cut into quarters; E, M and L are the peak
# deviations from the settled output in the first, third and last quarter.
# SUSTAIN_RATIO: an oscillation that holds its amplitude, sampled at MIN_POINTS_PER_PERIOD or
# more, has its largest sample within 1 - cos(pi/20) = 1.2 % of its crest, so it reads at least
# 0.98 of itself in any later window; 0.9 leaves room for that and for the beat of two held
# modes. A decaying mode reads above 0.9 a quarter record later only if its envelope's time
# constant is over 9.5 quarters, more than twice the record: a ring the record does not see end.
SUSTAIN_RATIO = 0.9
# DECAY_RATIO: decaying means the envelope at least halves from the third quarter to the last.
# A held oscillation cannot (it loses at most 1.2 % to sampling), and between 0.5 and 0.9 the
# record cannot tell a slow decay from a held ring: undecided, and the record must be longer.
DECAY_RATIO = 0.5
# KICK_FLOOR: a response that has fallen below 1 % of its first peak has decayed; swings smaller
# than this do not count as crossings of the settled value, and the output may move before the
# kick by at most this, peak to peak. The floor must sit above what the simulator leaves of a
# decayed response (1e-9 of the peak on the planted decks of tests/cases/loops) and below any
# limit cycle a small kick can start: a kick small enough to leave the loop linear moves the
# output less than the loop's nonlinearity needs to limit a swing, so a limit cycle it starts is
# larger than the kick's first peak, not a hundredth of it.
KICK_FLOOR = 0.01
# Each period of the fastest oscillation seen must hold this many points (see SUSTAIN_RATIO).
MIN_POINTS_PER_PERIOD = 20
# In the first quarter only E is read, the crest of the kick's own first swing: a swing there
# under a tenth of it (a ripple of a second mode, 2.7 % of E on the extracted ldo_core at tt 27 degC,
# 10 mA, 12 ns between its crossings) is never E, and its crest needs no points.
SWING_READ = 0.1
# The tables hold 13 significant digits (option numdgt=12): a deviation is read to about this
# much of the record's largest value, and KICK_FLOOR of the first peak must stand above it.
RECORD_RESOLUTION = 1e-12


@dataclass(frozen=True)
class KickReading:
    decays: bool
    first_peak_v: float      # E: the peak deviation in the first quarter after the kick
    middle_peak_v: float     # M: in the third quarter
    last_peak_v: float       # L: in the last quarter
    # Twice the longest swing to one side of the settled value; None when the response never
    # crossed it by more than the floor.
    slowest_period_s: float | None


def _half_swings(t: np.ndarray, dev: np.ndarray, band: float,
                 t_kick: float) -> tuple[list[float], list[tuple[int, float, float]]]:
    """The spans between sign changes of dev, with swings inside +/- band ignored: from the kick
    to the first change, between changes, and from the last change to the last point outside the
    band; and for each span between changes its number of points, its crest and its start."""
    outside = np.nonzero(np.abs(dev) > band)[0]
    if len(outside) == 0:
        return [], []
    signs = np.sign(dev[outside])
    changes = outside[1:][signs[1:] != signs[:-1]]
    if len(changes) == 0:
        return [], []
    times = [t_kick, *t[changes], t[outside[-1]]]
    spans = [b - a for a, b in zip(times, times[1:])]
    return spans, [(int(b - a), float(np.max(np.abs(dev[a:b]))), float(t[a]))
                   for a, b in zip(changes, changes[1:])]


def kick_response(t: np.ndarray, v: np.ndarray, t_kick: float, settle_window_s: float = 5e-6) -> KickReading:
    """Whether the closed loop's response to a small kick decays or not (grows, or holds as a
    limit cycle), from its envelope after the kick.

    The output must sit still over settle_window_s before the kick (`_settled_before`, and at
    most KICK_FLOOR of the first peak, peak to peak). Read in this order: L >= SUSTAIN_RATIO E
    does not decay; L <= KICK_FLOOR E decays; else L <= DECAY_RATIO M decays and
    L >= SUSTAIN_RATIO M does not; anything else is undecided. Undecided too when a quarter of the
    record after the kick is shorter than the slowest oscillation seen (its peak would not be
    the envelope's), or the fastest has fewer than MIN_POINTS_PER_PERIOD points a period.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasureError("the transient is not one value a time point")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise MeasureError("the transient's times are not rising, or a value is not finite")
    before = _settled_before(t, v, t_kick, settle_window_s)
    after = t >= t_kick
    ta, dev = t[after], v[after] - np.mean(before)
    if len(ta) < 2:
        raise MeasureError("the record ends at the kick")
    quarter = (ta[-1] - t_kick) / 4
    which = np.minimum(((ta - t_kick) // quarter).astype(int), 3)  # the quarter of each point
    if np.bincount(which, minlength=4).min() < MIN_POINTS_PER_PERIOD:
        raise MeasureError("a quarter of the record after the kick has too few points to read an envelope")
    first, middle, last = (float(np.max(np.abs(dev[which == k]))) for k in (0, 2, 3))
    if KICK_FLOOR * first <= RECORD_RESOLUTION * float(np.max(np.abs(v))):
        raise MeasureError(f"the kick moved the output by {first:.3g} V: too little to read a floor of "
                           f"{KICK_FLOOR:g} of it in the record's digits")
    if np.ptp(before) > KICK_FLOOR * first:
        raise MeasureError(f"the output moves {np.ptp(before) / first:.3g} of the kick's first peak before "
                           f"the kick (at most {KICK_FLOOR:g})")
    spans, swings = _half_swings(ta, dev, KICK_FLOOR * first, t_kick)
    # Only swings that can move the verdict must be read at their crest: those in the third and
    # last quarters, where M and L are read, and those of a tenth of E or more anywhere.
    points = [n for n, crest, start in swings if crest >= SWING_READ * first or start >= t_kick + 2 * quarter]
    slowest = 2 * float(max(spans)) if spans else None
    if slowest is not None and slowest > quarter:
        raise MeasureError(f"a quarter of the record after the kick ({quarter:.3g} s) is shorter than the "
                           f"slowest oscillation seen ({slowest:.3g} s)")
    if points and 2 * min(points) < MIN_POINTS_PER_PERIOD:
        raise MeasureError(f"the fastest oscillation seen has {2 * min(points)} points a period "
                           f"(at least {MIN_POINTS_PER_PERIOD})")
    if last >= SUSTAIN_RATIO * first:
        decays = False
    elif last <= KICK_FLOOR * first or last <= DECAY_RATIO * middle:
        decays = True
    elif last >= SUSTAIN_RATIO * middle:
        decays = False
    else:
        raise MeasureError(f"the envelope neither holds nor halves over the record's last half "
                           f"(last/third quarter {last / middle:.2f}): undecided, lengthen the record")
    return KickReading(decays, first, middle, last, slowest)
