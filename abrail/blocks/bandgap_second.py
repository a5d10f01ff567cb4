"""The bandgap's second readings: every figure its sign-off prints (the least and greatest of each
figure, abrail.blocks.bandgap_flow) and every figure a design target judges, read again at its
condition apart from the bench that read it first, and held against it tightly enough that a
factor of 2, a swapped sign or edge, or a min taken for a max fails.

Two kinds:
- derived, with no simulation of their own, from figures that are already read twice: a corner's
  untrimmed VREF, box TC and drift from the settled 1 us start-up's VREF at each temperature (the
  second reading of the operating point's VREF; abrail.blocks.bandgap_benches._derived_checks);
- a second wave, run after the primary benches at the conditions where a figure is least and
  greatest (the least and greatest the report prints; every design target's worst is one of
  them), and for every Monte Carlo seed (each is printed, and the spread is read from all): a
  deck of its own for each kind of figure, read by a reader of its own (`plan`, `read`).

What reads each figure again is SECOND_OF: the cross-checks (by quantity) that must stand at a
figure's condition, agreeing, for the figure to be decided.
"""
from __future__ import annotations

import enum
import math
from collections.abc import Mapping, Sequence
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from abrail.sim import characterize as ch
from abrail.sim import measure
from abrail.sim import reference as ref
from abrail.sim.benches import PSR_TRAN_AMPLITUDE_V, PSR_TRAN_FIT_PERIODS
from abrail.sim.characterize import CrossCheck, Failure, Reading
from abrail.sim.ngspice import Deck, RunResult, SimError, Table

PSR_QUANTITIES = {"psr_10hz": 10.0, "psr_100khz": 1e5, "psr_1mhz": 1e6}
LOOP_QUANTITIES = ("loop_phase_margin", "loop_gain_margin", "loop_ugf")
NPN_QUANTITIES = ("npn_ic_min", "npn_ic_max", "npn_vce_min", "npn_vce_max")
TRIM_QUANTITIES = tuple(f"trim_{q}{tag}" for tag in ("", "_away")
                        for q in ("step_min", "step_max", "reach_down", "reach_up"))
# A Monte Carlo seed's figures, and the nominal run's (mismatch off).
SEED_QUANTITIES = ("vref_untrimmed", "box_tc", "vref_drift", "vref_least_at", "vref_greatest_at")
NOMINAL_QUANTITIES = ("vref_mc_nominal", "box_tc_mc_nominal")

# The cross-checks that read each figure again at its condition.
SECOND_OF: Mapping[str, tuple[str, ...]] = {
    "vref_untrimmed": ("vref_untrimmed",), "box_tc": ("box_tc",), "vref_drift": ("vref_drift",),
    "startup_vref": ("startup_vref",), "iq": ("iq",), "ibias": ("ibias",), "line_regulation": ("line_regulation",),
    **{q: (q,) for q in PSR_QUANTITIES}, "noise": ("noise",), "startup_time": ("startup_time",),
    **{q: (q,) for q in LOOP_QUANTITIES}, **{q: (q,) for q in TRIM_QUANTITIES},
    "line_step_peak": ("line_step_peak", "line_step_peak_at"), **{q: (q,) for q in NPN_QUANTITIES},
    **{q: (q,) for q in SEED_QUANTITIES + NOMINAL_QUANTITIES},
}

# ---- Agreement ------------------------------------------------------------------------------
# Each is (tolerance, relative): a relative one is |a - b| / max(|a|, |b|), and a factor of 2 is
# 0.5 of it.
#
# PSR by a sine on VIN against .ac: 1.5 dB, a factor 2 being 6 dB.
PSR_AGREE_DB = 1.5
#
# Derived from the settled 1 us start-up. Its VREF sits 67 to 86 uV above the operating point's
# at every corner (its gmin of 1e-10 S; sim of commit e2310d7, 2026-12-18), an offset that moves
# by under 20 uV over the range: a corner's drift (1.0 to 3.5 mV) read from it moves by under
# 2 %, 1 % seen. 5 % holds that and is a tenth of a factor 2; VREF itself within 1 mV, as the
# operating point's other second readings (bandgap_benches.VREF_AGREE_V), and so is VREF at the
# end of a start-up against another start-up's.
DERIVED_DRIFT_REL = 0.05
DERIVED_VREF_V = 1e-3
# A Monte Carlo seed swept in one sweep from -40 degC against its two sweeps stepped out from
# 27 degC: each VREF within the stepped sweep's agreement with one found from scratch
# (bandgap_benches.STEPPED_AGREE_V, 5 uV); the drift, largest less least, within twice that, and
# the box TC within twice that over 0.6 V and the range's 165 K: 0.1 ppm/K, against the least
# seed's 8.3 ppm/K. Where VREF is least (greatest): the sweep's VREF at that temperature within
# twice 5 uV of the sweep's least (greatest), read in volts: a crest can be flat within 10 uV over
# 21 degC (seed 30's, the Monte Carlo of commit e2310d7 swept again, 2026-12-18), so two sweeps
# that agree on VREF may put its temperature that far apart, while a least taken for a greatest
# lands a drift (0.8 mV or more) away, and a temperature doubled or of the other sign lands away
# from the extreme unless the crest is that flat there, or outside the range (undecided).
SWEPT_VREF_V = 5e-6
SWEPT_DRIFT_MV = 2 * SWEPT_VREF_V * 1e3
SWEPT_BOX_TC_PPM = 2 * SWEPT_VREF_V / (0.6 * (ref.TEMPERATURES_C[-1] - ref.TEMPERATURES_C[0])) * 1e6
SWEPT_AT_V = 2 * SWEPT_VREF_V
# The seeds' spread read again from their sweeps: each VREF within SWEPT_VREF_V moves the mean by
# as much and each deviation from it by twice that, so the sigma too (against 7.6 mV).
SPREAD_MEAN_V = SWEPT_VREF_V
SPREAD_SIGMA_V = 2 * SWEPT_VREF_V
# The trim's steps and reach: each code's VREF is echoed to 1 uV, so a step (or a reach) is read
# to within 2 uV and two readings of it within 4 uV (both agreed to the last digit at typical,
# -40, 27 and 125 degC). 10 uV is a 300th of a step: the least and greatest step at one
# condition lie 0.3 to 0.9 mV apart, a factor 2 is 2.2 mV or more, a swapped sign twice a step.
TRIM_AGREE_MV = 0.01
# A start-up and a VIN step by another source form, integration and reader: within 10 %, as
# ldo_core's (abrail.sim.characterize); the step's extreme within one edge (1 us) of the
# primary's, so that an undershoot is never read for an overshoot.
STARTUP_AGREE_REL = ch.STARTUP_TOLERANCE_REL
LINE_STEP_AGREE_REL = ch.LINE_STEP_TOLERANCE_REL
LINE_STEP_AT_AGREE_US = ref.LINE_STEP_EDGE_S * 1e6
# The npns at the end of a settled start-up against the operating point: the currents within
# 2 %, as the supply current's (bandgap_benches.IQ_AGREE_REL), VCE within 1 mV, as VREF's; the
# least and greatest npn at one condition lie 0.7 to 11 uA and 0.52 to 0.80 V apart.
NPN_IC_AGREE_REL = 0.02
NPN_VCE_AGREE_V = 1e-3

AGREEMENT: Mapping[str, tuple[float, bool]] = {
    **{q: (PSR_AGREE_DB, False) for q in PSR_QUANTITIES},
    "loop_phase_margin": (ch.PM_TOLERANCE_DEG, False), "loop_gain_margin": (ch.GM_TOLERANCE_DB, False),
    "loop_ugf": (ch.UGF_TOLERANCE_REL, True), "startup_time": (STARTUP_AGREE_REL, True),
    "startup_vref": (DERIVED_VREF_V, False),
    "npn_ic_min": (NPN_IC_AGREE_REL, True), "npn_ic_max": (NPN_IC_AGREE_REL, True),
    "npn_vce_min": (NPN_VCE_AGREE_V, False), "npn_vce_max": (NPN_VCE_AGREE_V, False),
    **{q: (TRIM_AGREE_MV, False) for q in TRIM_QUANTITIES},
    "line_step_peak": (LINE_STEP_AGREE_REL, True), "line_step_peak_at": (LINE_STEP_AT_AGREE_US, False),
    "vref_untrimmed": (SWEPT_VREF_V, False), "box_tc": (SWEPT_BOX_TC_PPM, False),
    "vref_drift": (SWEPT_DRIFT_MV, False), "vref_least_at": (SWEPT_AT_V, False),
    "vref_greatest_at": (SWEPT_AT_V, False), "vref_mc_nominal": (SWEPT_VREF_V, False),
    "box_tc_mc_nominal": (SWEPT_BOX_TC_PPM, False),
}
# A gain margin with no -180 degree crossing is recorded as this (bandgap_benches._read_loop).
NO_GAIN_MARGIN_DB = 999.0


# ---- Where a figure was read ----------------------------------------------------------------

@dataclass(frozen=True)
class At:
    """The bench condition of a figure (corner, code, seed), its temperature, and the start-up's
    ramp for a start-up's figure."""
    cond: ref.RefCondition
    temp_c: float = ref.ROOM_C
    ramp_s: float | None = None

    def __post_init__(self):
        if self.ramp_s is not None and self.ramp_s not in ref.START_RAMPS_S:
            raise ValueError(f"a start-up ramp is one of {ref.START_RAMPS_S}, not {self.ramp_s}")

    def corner_at_temperature(self) -> ref.RefCondition:
        """The condition with its corner at this temperature (a deck with no temperature of its own)."""
        return replace(self.cond, corner=replace(self.cond.corner, temp_c=self.temp_c))


class Kind(enum.Enum):
    PSR = "psr_tran"
    LOOP = "lc_loop"
    STARTUP = "startup_second"
    TRIM = "vref_op"
    LINE_STEP = "line_step_second"
    SWEPT = "swept"


@dataclass(frozen=True)
class SecondJob:
    """One deck of the second wave and the figures (quantity, condition) it reads again. A trim
    job is one code of a corner; its figures are read from all the corner's codes together."""
    kind: Kind
    at: At
    figures: tuple[tuple[str, str], ...]
    deck: Deck
    folder: Path
    temps: tuple[float, ...] = ()

    def __post_init__(self):
        if not self.figures:
            raise ValueError(f"{self.kind.value} at {self.at.cond.label}: a second deck reads some figure again")
        unknown = [q for q, _ in self.figures if q not in AGREEMENT]
        if unknown:
            raise ValueError(f"no agreement is set for {unknown}")


def extremes(readings: Sequence[Reading], quantity: str) -> tuple[str, ...]:
    """The conditions of the least and the greatest figure of a quantity, least first (one when
    they are the same); on a tie, the first given, as the report and the verdicts take it."""
    rs = [r for r in readings if r.quantity == quantity]
    if not rs:
        return ()
    least = min(rs, key=lambda r: r.value).condition
    greatest = max(rs, key=lambda r: r.value).condition
    return (least,) if least == greatest else (least, greatest)


# ---- The plan -------------------------------------------------------------------------------

@dataclass(frozen=True)
class Bench:
    """What the second decks need of the block."""
    bench: ref.RefBench
    loop_netlist: Path
    loop_subckt: str
    npns: tuple[str, ...]
    codes: int


def deck_for(kind: Kind, b: Bench, at: At, temps: tuple[float, ...] = (), freq_hz: float = 0.0) -> Deck:
    """The second deck of a kind at a condition (`temps`: a trim deck's; `freq_hz`: a PSR deck's)."""
    if kind is Kind.PSR:
        return ref.psr_tran_deck(b.bench, at.corner_at_temperature(), freq_hz)
    if kind is Kind.LOOP:
        return ref.lc_loop_deck(b.bench, at.cond, b.loop_netlist, b.loop_subckt, at.temp_c)
    if kind is Kind.STARTUP:
        return ref.startup_second_deck(b.bench, at.cond, at.ramp_s, at.temp_c, b.npns)
    if kind is Kind.TRIM:
        return ref.vref_op_deck(b.bench, at.cond, temps)
    if kind is Kind.LINE_STEP:
        return ref.line_step_second_deck(b.bench, at.cond)
    return ref.swept_temperature_deck(b.bench, at.cond)


def plan(readings: Sequence[Reading], checks: Sequence[CrossCheck], places: Mapping[str, At], b: Bench,
         root: Path, only: frozenset[str] | None = None) -> list[SecondJob]:
    """The second wave: a deck at each figure's least and greatest condition where no second
    reading of it stands yet (of the quantities `only` names, or of all). A figure whose
    condition is not known is left without one (undecided, never a pass)."""
    have = {(c.quantity, c.condition) for c in checks}

    def wanted(quantities: Sequence[str]) -> dict[str, list[str]]:
        """condition -> the quantities to read again there, in the order asked."""
        out: dict[str, list[str]] = {}
        for q in quantities:
            for label in extremes(readings, q) if only is None or q in only else ():
                if (q, label) not in have and label in places:
                    out.setdefault(label, []).append(q)
        return out

    jobs: list[SecondJob] = []

    def add(kind: Kind, at: At, figures, folder_label: str, temps=(), freq_hz: float = 0.0) -> None:
        deck = deck_for(kind, b, at, temps, freq_hz)
        jobs.append(SecondJob(kind, at, tuple(figures), deck, root / "second" / folder_label / deck.name, temps))

    for label, qs in wanted(tuple(PSR_QUANTITIES)).items():
        at = places[label]
        for q in qs:
            add(Kind.PSR, at, [(q, label)], label, freq_hz=PSR_QUANTITIES[q])
    for label in wanted(LOOP_QUANTITIES):
        add(Kind.LOOP, places[label], [(q, label) for q in LOOP_QUANTITIES], label)
    # A start-up at each extreme start-up time and end value, and a 1 us start-up at each
    # extreme npn figure (the npns read at its end); one deck where they fall on one start-up.
    starts: dict[str, tuple[At, list[tuple[str, str]]]] = {}
    for label, qs in wanted(("startup_time", "startup_vref")).items():
        starts.setdefault(label, (places[label], []))[1].extend((q, label) for q in qs)
    for label in wanted(NPN_QUANTITIES):
        at = replace(places[label], ramp_s=ref.START_RAMPS_S[0])
        key = f"{label}_ramp1us"
        starts.setdefault(key, (at, []))[1].extend((q, label) for q in NPN_QUANTITIES)
    for key, (at, figures) in starts.items():
        add(Kind.STARTUP, at, figures, key)
    # The trim: every code of a corner, at each temperature where one of its figures is extreme;
    # each deck's figures are all four of that temperature's (they come with the codes).
    trims: dict[str, tuple[At, list[tuple[str, str]]]] = {}
    for label in wanted(TRIM_QUANTITIES):
        at = places[label]
        away = at.temp_c != ref.ROOM_C
        trims.setdefault(at.cond.corner.name, (at, []))[1].extend(
            (q, label) for q in TRIM_QUANTITIES if q.endswith("_away") == away and (q, label) not in have)
    for corner, (at, figures) in trims.items():
        temps = tuple(t for t in ref.TEMPERATURES_C if any(places[label].temp_c == t for _, label in figures))
        for code in range(b.codes):
            cond = replace(at.cond, code=code)
            add(Kind.TRIM, At(cond), figures, f"{corner}_code{code:02d}", temps)
    for label in wanted(("line_step_peak",)):
        add(Kind.LINE_STEP, places[label], [("line_step_peak", label), ("line_step_peak_at", label)], label)
    # Every Monte Carlo seed and the nominal run, each printed whole (and the spread read from all).
    for x in readings:
        seed = x.quantity == "vref_untrimmed" and x.condition in places and places[x.condition].cond.seed is not None
        if seed or x.quantity == "vref_mc_nominal":
            qs = [q for q in (SEED_QUANTITIES if seed else NOMINAL_QUANTITIES)
                  if (q, x.condition) not in have and (only is None or q in only)]
            if qs and x.condition in places:
                add(Kind.SWEPT, places[x.condition], [(q, x.condition) for q in qs], x.condition)
    return jobs


# ---- Reading ----------------------------------------------------------------------------------

def psr_tran_db(table: Table, freq_hz: float) -> float:
    """VREF's ripple over VIN's, in dB, by a fit of a sine at the ripple's frequency."""
    amp = measure.sine_amplitude(table.scale, table.columns["v(vref)"], freq_hz, PSR_TRAN_FIT_PERIODS)
    return 20 * math.log10(amp / PSR_TRAN_AMPLITUDE_V)


def box_again(temps_c: Sequence[float], vrefs: Sequence[float]) -> tuple[float, float]:
    """(box TC in ppm/K, drift in mV) of VREF over a sweep of temperature, by arithmetic of its
    own (the primary's is bandgap_benches.vref_figures): the sorted values' ends."""
    if len(temps_c) != len(vrefs) or len(vrefs) < 2:
        raise measure.MeasureError("a box TC needs two or more temperatures, one VREF each")
    v = sorted(vrefs)
    t = sorted(temps_c)
    drift = v[-1] - v[0]
    return drift / (abs(sum(v) / len(v)) * (t[-1] - t[0])) * 1e6, drift * 1e3


@dataclass(frozen=True)
class Sweep:
    """A seed's VREF over the range, swept again: where its least and greatest lie is held
    against it as VREF there against the sweep's own least and greatest (SWEPT_AT_V)."""
    temps_c: tuple[float, ...]
    vrefs: tuple[float, ...]

    def __post_init__(self):
        if len(self.temps_c) != len(self.vrefs) or not self.vrefs:
            raise measure.MeasureError("a sweep holds one VREF a temperature, at least one")

    def at(self, quantity: str, temp_c: float | None) -> tuple[float | None, float]:
        """(VREF at temp_c, or None off the sweep's temperatures; the sweep's least VREF for
        vref_least_at, its greatest for vref_greatest_at)."""
        end = min(self.vrefs) if quantity == "vref_least_at" else max(self.vrefs)
        hits = [v for t, v in zip(self.temps_c, self.vrefs) if temp_c is not None and abs(t - temp_c) < 1e-6]
        return (hits[0] if hits else None), end


def npn_again(table: Table, npns: Sequence[str]) -> dict[str, float]:
    """The npn figures at the end of a start-up: each npn's Ic, VBE and VBC averaged over the
    record's last tenth, then the least and greatest Ic (uA) and VCE (V) over the npns."""
    tail = table.scale >= table.scale[0] + 0.9 * (table.scale[-1] - table.scale[0])
    ics, vces = [], []
    for _, path in ref.npn_paths(tuple(npns)):
        ics.append(float(np.mean(table.columns[f"{path}[ic]"][tail])) * 1e6)
        vces.append(float(np.mean(table.columns[f"{path}[vbe]"][tail]) - np.mean(table.columns[f"{path}[vbc]"][tail])))
    if not ics:
        raise measure.MeasureError("no npn was read at the end of the start-up")
    ics.sort()
    vces.sort()
    return {"npn_ic_min": ics[0], "npn_ic_max": ics[-1], "npn_vce_min": vces[0], "npn_vce_max": vces[-1]}


def trim_again(vrefs: Sequence[float], default_code: int, tag: str) -> dict[str, float]:
    """The trim's figures (mV) from VREF at each code, in code order, by arithmetic of their own
    (the primary's is bandgap_benches.trim_figures): each step from its pair, then the least and
    greatest, and each reach from the default code to an end."""
    steps = [(vrefs[c + 1] - vrefs[c]) * 1e3 for c in range(len(vrefs) - 1)]
    return {f"trim_step_min{tag}": sorted(steps)[0], f"trim_step_max{tag}": sorted(steps)[-1],
            f"trim_reach_down{tag}": (vrefs[default_code] - vrefs[0]) * 1e3,
            f"trim_reach_up{tag}": (vrefs[len(vrefs) - 1] - vrefs[default_code]) * 1e3}


def step_peak_at(t: np.ndarray, v: np.ndarray, t_step: float) -> float:
    """The time (s) of the primary's line-step figure: VREF's largest deviation from its final
    level in the first quarter after the step, as reference.step_response_decays reads it."""
    after = t >= t_step
    ta, va = t[after], v[after]
    final = float(np.mean(va[ta >= ta[0] + 0.9 * (ta[-1] - ta[0])]))
    first = ta < ta[0] + (ta[-1] - ta[0]) / 4
    return float(ta[first][np.argmax(np.abs(va[first] - final))])


def line_step_again(s: Mapping[str, float]) -> tuple[float, float]:
    """(peak in mV, its time in us) from the second deck's .meas: the larger of the crest over
    and the trough under the final level, and the time of that one."""
    over, under = s["step_max"] - s["step_final"], s["step_final"] - s["step_min"]
    return (over * 1e3, s["step_tmax"] * 1e6) if over >= under else (under * 1e3, s["step_tmin"] * 1e6)


def _values(job: SecondJob, r: RunResult, b: Bench) -> dict[tuple[str, str], float | Sweep | measure.MeasureError]:
    """The second values one deck gives, by (quantity, condition), or why one could not be read;
    a trim deck gives none alone."""
    if job.kind is Kind.PSR:
        (q, label), = job.figures
        return {(q, label): psr_tran_db(r.tables[job.deck.name], PSR_QUANTITIES[q])}
    if job.kind is Kind.LOOP:
        m = measure.loop_margins(r.tables["lc_sense"].scale,
                                 measure.lc_break_loop_gain(r.tables["lc_sense"], r.tables["lc_out"]))
        label = job.figures[0][1]
        gm = m.gain_margin_db if math.isfinite(m.gain_margin_db) else NO_GAIN_MARGIN_DB
        return {("loop_phase_margin", label): m.phase_margin_deg, ("loop_gain_margin", label): gm,
                ("loop_ugf", label): m.ugf_hz}
    if job.kind is Kind.STARTUP:
        table = r.tables["startup_second"]
        out = {}
        tail = table.scale >= table.scale[0] + 0.9 * (table.scale[-1] - table.scale[0])
        for q, label in job.figures:
            if q == "startup_time":
                try:
                    out[(q, label)] = measure.settled_from_crossings(table.scale, table.columns["v(vref)"],
                                                                     ref.START_BAND) * 1e6
                except measure.MeasureError as exc:
                    out[(q, label)] = exc  # its end value is read all the same
            elif q == "startup_vref":
                out[(q, label)] = float(np.mean(table.columns["v(vref)"][tail]))
        npn = [label for q, label in job.figures if q in NPN_QUANTITIES]
        if npn:
            out |= {(q, npn[0]): v for q, v in npn_again(table, b.npns).items()}
        return out
    if job.kind is Kind.LINE_STEP:
        peak, at = line_step_again(r.scalars)
        label = job.figures[0][1]
        return {("line_step_peak", label): peak, ("line_step_peak_at", label): at}
    if job.kind is Kind.SWEPT:
        table = r.tables["swept"]
        up, down = ref.stepped_temperatures()
        want = sorted({*up, *down})
        if len(table.scale) != len(want) or not np.allclose(table.scale, want, rtol=0, atol=1e-6):
            raise measure.MeasureError(f"the sweep does not hold every whole degree of {want[0]:g} to "
                                       f"{want[-1]:g} degC")
        vrefs = [float(x) for x in table.columns["v(vref)"]]
        box, drift = box_again(want, vrefs)
        label = job.figures[0][1]
        room = vrefs[want.index(ref.ROOM_C)]
        # where VREF is least and greatest: read as the sweep itself (see SWEPT_AT_V)
        sweep = Sweep(tuple(want), tuple(vrefs))
        return {("box_tc", label): box, ("vref_drift", label): drift, ("vref_untrimmed", label): room,
                ("vref_least_at", label): sweep, ("vref_greatest_at", label): sweep,
                ("vref_mc_nominal", label): room, ("box_tc_mc_nominal", label): box}
    return {}


def read(jobs: Sequence[SecondJob], results: Sequence[RunResult | SimError], readings: Sequence[Reading],
         places: Mapping[str, At], primary_steps: Mapping[str, RunResult], b: Bench,
         default_code: int) -> tuple[list[CrossCheck], list[Failure]]:
    """Each second deck read, and each figure it reads again held against the primary's. A deck
    that failed, or gave no value of a figure it was to read, is a failure: that figure has no
    second reading (undecided, never a pass)."""
    primary = {(x.quantity, x.condition): x for x in readings}
    second: dict[tuple[str, str], tuple[float | Sweep, str]] = {}
    failures: list[Failure] = []
    trims: dict[str, dict[int, RunResult]] = {}
    for job, res in zip(jobs, results):
        label = job.figures[0][1]
        if isinstance(res, SimError):
            failures.append(Failure(label, job.deck.name, str(job.folder), str(res)))
            continue
        try:
            if job.kind is Kind.TRIM:
                trims.setdefault(job.at.cond.corner.name, {})[job.at.cond.code] = res
            else:
                for (q, at), v in _values(job, res, b).items():
                    if isinstance(v, measure.MeasureError):
                        failures.append(Failure(at, job.deck.name, str(job.folder), f"unread {q}: {v}"))
                    else:
                        second[(q, at)] = (v, str(res.folder))
        except (measure.MeasureError, KeyError, ValueError, IndexError) as exc:
            failures.append(Failure(label, job.deck.name, str(job.folder), f"unread: {exc}"))
    for job in jobs:
        by_code = trims.get(job.at.cond.corner.name) if job.kind is Kind.TRIM else None
        if by_code is None or sorted(by_code) != list(range(b.codes)) or job.at.cond.code != 0:
            continue  # one reading a corner; a corner with a code's deck failed has none
        for q, label in job.figures:
            t = places[label].temp_c
            try:
                vrefs = [by_code[c].scalars[f"vref_t{job.temps.index(t)}"] for c in range(b.codes)]
            except (KeyError, ValueError) as exc:
                failures.append(Failure(label, job.deck.name, str(job.folder), f"unread {q}: {exc}"))
                continue
            value = trim_again(vrefs, default_code, "" if t == ref.ROOM_C else "_away")[q]
            second[(q, label)] = (value, f"{job.folder.parent}..{b.codes - 1:02d}")
    checks = []
    deck_of = {}
    for job in jobs:
        for q, label in job.figures:
            if (q, label) in deck_of:
                continue
            deck_of[(q, label)] = job
            if (q, label) not in second:
                continue
            value, run = second[(q, label)]
            if q == "line_step_peak_at":
                step = primary_steps.get(label)
                p_value = (step_peak_at(step.tables["line_step"].scale, step.tables["line_step"].columns["v(vref)"],
                                        ref.LINE_STEP_AT_S) * 1e6 if step else None)
                p_run = str(step.folder) if step else ""
            elif isinstance(value, Sweep):
                p = primary.get((q, label))
                p_value, value = value.at(q, p.value if p else None)
                p_run = p.run_folder if p else ""
            else:
                p = primary.get((q, label))
                p_value, p_run = (p.value, p.run_folder) if p else (None, "")
            tol, rel = AGREEMENT[q]
            checks.append(CrossCheck(q, label, p_value, value, tol, rel, p_run, run))
    failed = {f.condition for f in failures}
    for (q, label), job in deck_of.items():
        if (q, label) not in second and not {label, job.figures[0][1]} & failed:
            failures.append(Failure(label, job.deck.name, str(job.folder), f"its second deck gave no {q}"))
    return checks, failures
