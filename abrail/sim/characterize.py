"""Run the regulator benches over a set of conditions and read every figure from them.

Each figure comes with the condition and run folder that made it. A second, independent
simulation reads each reported figure again (`CrossCheck`): Tian's probe against the LC
break (phase margin, unity-gain frequency, gain margin, the number of unity crossings), the
Nyquist count on Tian's loop gain against the closed loop's response to a kick (stability),
PSR from .ac against a transient with a sine on VIN, load regulation from the DC sweep
against two separate operating points, output voltage and quiescent current from the
operating point against the settled start-up transient and against the DC sweep's ends, the
undershoot, each edge of the line step and its figure with the edge it came from, the start-up
time and the output noise against decks of their own, the DC loop gain and the sensitivity peak
against the LC break.
"""
from __future__ import annotations

import dataclasses
import enum
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from abrail.sim import benches, measure
from abrail.sim.benches import BenchSetup, DutView, Role
from abrail.sim.corners import Condition, LOAD_MAX_MA, LOAD_MIN_MA
from abrail.sim.ngspice import Deck, RunResult, run_many


@dataclass(frozen=True)
class Reading:
    """One figure measured at one condition."""
    quantity: str
    value: float
    unit: str
    condition: str
    run_folder: str

    def __post_init__(self):
        if not math.isfinite(self.value):
            raise ValueError(f"{self.quantity} at {self.condition} is not finite")


@dataclass(frozen=True)
class CrossCheck:
    """A figure read by two independent simulations, and the agreement asked of them."""
    quantity: str
    condition: str
    primary: float | None
    secondary: float | None
    tolerance: float
    relative: bool
    primary_run: str
    secondary_run: str
    # Why the two readings cannot decide this figure at all ('' when they can): it then neither
    # agrees nor disagrees, and the figure is undecided.
    undecided: str = ""

    @property
    def difference(self) -> float:
        if self.primary is None or self.secondary is None:
            return math.inf  # one reading found no figure where the other found one
        if self.relative:
            return abs(self.primary - self.secondary) / max(abs(self.primary), abs(self.secondary))
        return abs(self.primary - self.secondary)

    @property
    def agrees(self) -> bool:
        return not self.undecided and self.difference <= self.tolerance


# Agreement asked of the two readings of each figure: tight enough that a factor of 2, a
# swapped sign or a min taken for a max fails.
PM_TOLERANCE_DEG = 5.0
UGF_TOLERANCE_REL = 0.25
PSR_TOLERANCE_DB = 1.5
GM_TOLERANCE_DB = 1.5
LOOP_GAIN_DC_TOLERANCE_DB = 1.5
SENSITIVITY_TOLERANCE_DB = 1.5
LOAD_REG_TOLERANCE_REL = 0.10
VOUT_TOLERANCE_V = 1e-3
IQ_TOLERANCE_REL = 0.05
# The transients' second decks: a deviation within 10 % of its primary, and its extreme within one
# edge of the primary's, so that the step's other edge (20 us away) is never taken for it.
UNDERSHOOT_TOLERANCE_REL = 0.10
LINE_STEP_TOLERANCE_REL = 0.10
STEP_TIME_TOLERANCE_S = benches.STEP_EDGE_S
STARTUP_TOLERANCE_REL = 0.10
# Which edge of the line step is the larger is decided only where the edges lie further apart,
# in each reading, than the two readings of one edge lie from each other (on the edge where they
# differ more), and than the second reading resolves: its .meas values are echoed to six
# significant digits, so two of them may be off from each other by a part in 1e5.
LINE_STEP_EDGE_RESOLUTION_REL = 1e-5
# The output noise integrated by ngspice and by our own integral of a denser density.
NOISE_TOLERANCE_REL = 0.05
# The start-up time is the time to within 1 % of the settled output.
STARTUP_BAND = 0.01


@dataclass(frozen=True)
class Failure:
    """A bench that ran and gave no figure (ngspice failed, or its output could not be read)."""
    condition: str
    bench: str
    run_folder: str
    error: str


@dataclass(frozen=True)
class Characterization:
    readings: tuple[Reading, ...]
    cross_checks: tuple[CrossCheck, ...]
    op_values: dict  # condition label -> operating-point scalars (for the hand analysis)
    loop_gain: dict  # condition label -> (freq, T) from Tian's probe
    failures: tuple[Failure, ...] = ()


class Family(enum.Enum):
    """Groups of benches. The operating point always runs; a planted fault that one row must
    catch runs only the family that measures that row."""
    LOOP = "loop"                # Tian's probe
    PSR = "psr"                  # .ac with AC on VIN
    NOISE = "noise"
    REGULATION = "regulation"    # DC load sweep
    TRANSIENT = "transient"      # load step, line step, start-up
    # The second, independent reading of each figure of the families above that ran: the LC
    # break and the kick (loop), transients with a sine on VIN (PSR), two operating points (load
    # regulation), the settled start-up (output voltage, quiescent current).
    SECOND = "second"


ALL_FAMILIES = frozenset(Family)
# What the whole grid runs at every condition: the operating point, .ac and DC-sweep benches.
SMALL_SIGNAL_FAMILIES = frozenset({Family.LOOP, Family.PSR, Family.NOISE, Family.REGULATION})

Plan = dict  # Condition -> frozenset[Family]


def _condition_decks(dut, setup, cond, device_params, families) -> list[Deck]:
    second = Family.SECOND in families
    decks = [benches.op_deck(dut, setup, cond, device_params)]
    if Family.LOOP in families:
        decks.append(benches.tian_deck(dut, setup, cond))
        if second:
            # The kick follows in a second wave, timed to the loop Tian's probe found (_kick_jobs).
            decks.append(benches.lc_break_deck(dut, setup, cond))
    if Family.PSR in families:
        decks.append(benches.psr_ac_deck(dut, setup, cond))
        if second:
            decks += [benches.psr_tran_deck(dut, setup, cond, f) for f in benches.PSR_FREQS_HZ]
    if Family.NOISE in families:
        decks.append(benches.noise_deck(dut, setup, cond))
        if second:
            decks.append(benches.noise_density_deck(dut, setup, cond))
    if Family.TRANSIENT in families:
        decks += [benches.line_step_deck(dut, setup, cond), benches.startup_deck(dut, setup, cond)]
        if second:
            decks += [benches.line_step_meas_deck(dut, setup, cond), benches.startup_meas_deck(dut, setup, cond)]
    return decks


def _supply_decks(dut, setup, cond: Condition, families) -> list[Deck]:
    """The benches that sweep or step the load: one a corner and input voltage."""
    decks = []
    if Family.REGULATION in families:
        decks.append(benches.load_sweep_deck(dut, setup, cond))
    if Family.TRANSIENT in families:
        decks.append(benches.load_step_deck(dut, setup, cond))
        if Family.SECOND in families:
            decks.append(benches.load_step_meas_deck(dut, setup, cond))
    return decks


def uniform_plan(conditions, families: frozenset[Family] = ALL_FAMILIES) -> Plan:
    return {c: frozenset(families) for c in conditions}


def _loop_families(dut: DutView, families: frozenset[Family]) -> frozenset[Family]:
    # Without a VSENSE port the loop cannot be broken where the benches break it.
    return families if dut.has(Role.VSENSE) else families - {Family.LOOP}


def characterize(dut: DutView, setup: BenchSetup, conditions: tuple[Condition, ...] | Plan, root: Path,
                 device_params=(), workers: int | None = None,
                 families: frozenset[Family] = ALL_FAMILIES, keep_going: bool = False,
                 progress: str = "", stored: bool = False) -> Characterization:
    """Run the benches and read every figure. `conditions` is a tuple run with `families` at
    each, or a plan giving each condition its own families. With keep_going a bench that fails
    becomes a `Failure` and its figures are absent; without it the first failure raises. With
    `stored`, runs already under `root` are read again, not run (their decks must be today's)."""
    root = Path(root)
    plan: Plan = dict(conditions) if isinstance(conditions, dict) else uniform_plan(conditions, families)
    plan = {c: _loop_families(dut, f) for c, f in plan.items()}
    supplies: dict[str, tuple[Condition, set]] = {}
    for cond, fams in plan.items():
        key = cond.supply_label
        supplies.setdefault(key, (cond.at_load(LOAD_MIN_MA), set()))[1].update(fams)
    jobs: list[tuple[str, Deck, Path]] = []
    for cond, fams in plan.items():
        jobs += [(cond.label, d, root / cond.label / d.name)
                 for d in _condition_decks(dut, setup, cond, device_params, fams)]
    for key, (cond, fams) in supplies.items():
        jobs += [(key, d, root / key / d.name) for d in _supply_decks(dut, setup, cond, fams)]
    by_key: dict[tuple[str, str], RunResult] = {}
    failures: list[Failure] = []

    def run_wave(wave: list[tuple[str, Deck, Path]]) -> None:
        outcomes = run_many([(deck, folder) for _, deck, folder in wave],
                            workers or max(1, os.cpu_count() or 1), keep_going=keep_going, progress=progress,
                            stored=stored)
        for (label, deck, folder), out in zip(wave, outcomes):
            if isinstance(out, RunResult):
                by_key[(label, deck.name)] = out
            else:
                failures.append(Failure(label, deck.name, str(folder), f"{type(out).__name__}: {out}"))

    run_wave(jobs)
    kicks = _kick_jobs(dut, setup, plan, by_key, root)
    run_wave([(cond.label, deck, folder) for cond, (deck, folder, _) in kicks.items()])
    kick_timing = {cond.label: timing for cond, (_, _, timing) in kicks.items()}
    readings: list[Reading] = []
    checks: list[CrossCheck] = []
    op_values: dict = {}
    loop: dict = {}

    def add(quantity, value, unit, label, run: RunResult):
        readings.append(Reading(quantity, float(value), unit, label, str(run.folder)))

    def read(label: str, *benches_needed: str):
        """The runs of these benches at this label, or None when one of them failed."""
        runs = [by_key.get((label, b)) for b in benches_needed]
        return None if any(r is None for r in runs) else runs

    def guarded(label: str, bench: str, fn) -> None:
        # A figure that cannot be read is a failure of its bench, kept like a failed run.
        try:
            fn()
        except (measure.MeasureError, ValueError) as exc:
            if not keep_going:
                raise
            failures.append(Failure(label, bench, str(root / label / bench), f"{type(exc).__name__}: {exc}"))

    for cond, fams in plan.items():
        label = cond.label
        second = Family.SECOND in fams
        runs = read(label, "op")
        if runs is None:
            continue
        (op,) = runs
        op_values[label] = op.scalars
        add("vout", op.scalars["vout"], "V", label, op)
        add("iq", (-op.scalars["i_vin"] - cond.load_ma * 1e-3) * 1e6, "uA", label, op)

        if Family.LOOP in fams and read(label, "tian"):
            guarded(label, "tian", lambda: _read_loop(label, by_key, add, checks, loop, second,
                                                      kick_timing.get(label)))
        if Family.PSR in fams and read(label, "psr_ac"):
            guarded(label, "psr_ac", lambda: _read_psr(label, by_key, add, checks, second))
        if Family.NOISE in fams and read(label, "noise"):
            guarded(label, "noise", lambda: _read_noise(label, by_key, add, checks, second))
        if Family.TRANSIENT in fams and read(label, "line_step", "startup"):
            guarded(label, "startup", lambda: _read_transients(cond, by_key, add, checks, second))

    for key, (cond, fams) in supplies.items():
        loads = {c.load_ma: (c.label, by_key.get((c.label, "op"))) for c in plan if c.supply_label == key}
        if Family.REGULATION in fams and read(key, "load_sweep"):
            guarded(key, "load_sweep", lambda: _read_regulation(key, by_key, loads, add, checks))
        if Family.TRANSIENT in fams and read(key, "load_step"):
            guarded(key, "load_step", lambda: _read_load_step(key, by_key, add, checks, Family.SECOND in fams))
    return Characterization(tuple(readings), tuple(checks), op_values, loop, tuple(failures))


def _tian_loop(tian: RunResult) -> tuple[np.ndarray, np.ndarray, measure.LoopMargins]:
    """Tian's loop gain over its sweep, and its margins."""
    freq = tian.tables["tian_v"].scale
    t = measure.tian_loop_gain(tian.tables["tian_v"], tian.tables["tian_i"])
    return freq, t, measure.loop_margins(freq, t)


def _kick_jobs(dut, setup, plan: Plan, by_key, root: Path) -> dict[Condition, tuple[Deck, Path, benches.KickTiming]]:
    """The kick of each condition that runs the loop's second reading, timed to the unity
    crossings of Tian's loop gain there. Where Tian's probe gave no margins the phase margin has
    no figure, and no kick is run (its reading fails, and is recorded, with the loop's)."""
    out = {}
    for cond, fams in plan.items():
        tian = by_key.get((cond.label, "tian"))
        if Family.LOOP not in fams or Family.SECOND not in fams or tian is None:
            continue
        try:
            _, _, margins = _tian_loop(tian)
        except measure.MeasureError:
            continue
        timing = benches.kick_timing([c.freq_hz for c in margins.crossings])
        out[cond] = (benches.kick_deck(dut, setup, cond, timing), root / cond.label / "kick", timing)
    return out


def _read_loop(label, by_key, add, checks, loop, second, kick_timing) -> None:
    tian = by_key[(label, "tian")]
    freq, t_tian, m_tian = _tian_loop(tian)
    add("phase_margin", m_tian.phase_margin_deg, "deg", label, tian)
    add("ugf", m_tian.ugf_hz, "Hz", label, tian)
    add("crossings", len(m_tian.crossings), "count", label, tian)
    # With no -180 degree crossing below 1 GHz the gain margin is unbounded in the sweep and no
    # reading is kept: the report's worst gain margin is taken over the conditions that have one.
    if math.isfinite(m_tian.gain_margin_db):
        add("gain_margin", m_tian.gain_margin_db, "dB", label, tian)
    add("sensitivity_peak", m_tian.sensitivity_peak_db, "dB", label, tian)
    add("loop_gain_dc", m_tian.dc_gain_db, "dB", label, tian)
    n_cw = measure.encirclements(freq, t_tian)
    add("encirclements", n_cw, "count", label, tian)
    # Kept once its reading is done: a condition whose loop gain cannot be read has none.
    loop[label] = (freq, t_tian)
    lc = by_key.get((label, "lc_break"))
    if not second or lc is None:
        return
    m_lc = measure.loop_margins(lc.tables["lc_sense"].scale,
                                measure.lc_break_loop_gain(lc.tables["lc_sense"], lc.tables["lc_out"]))
    for quantity, a, b, tol, rel in (("phase_margin", m_tian.phase_margin_deg, m_lc.phase_margin_deg,
                                      PM_TOLERANCE_DEG, False),
                                     ("ugf", m_tian.ugf_hz, m_lc.ugf_hz, UGF_TOLERANCE_REL, True),
                                     # A crossing one probe sees and the other misses is a disagreement.
                                     ("crossings", len(m_tian.crossings), len(m_lc.crossings), 0.0, False),
                                     ("sensitivity_peak", m_tian.sensitivity_peak_db, m_lc.sensitivity_peak_db,
                                      SENSITIVITY_TOLERANCE_DB, False),
                                     ("loop_gain_dc", m_tian.dc_gain_db, m_lc.dc_gain_db,
                                      LOOP_GAIN_DC_TOLERANCE_DB, False)):
        checks.append(CrossCheck(quantity, label, a, b, tol, rel, str(tian.folder), str(lc.folder)))
    if math.isfinite(m_tian.gain_margin_db) or math.isfinite(m_lc.gain_margin_db):
        # One probe finding a -180 degree crossing and the other none is a disagreement.
        checks.append(CrossCheck("gain_margin", label, _finite_or_none(m_tian.gain_margin_db),
                                 _finite_or_none(m_lc.gain_margin_db), GM_TOLERANCE_DB, False,
                                 str(tian.folder), str(lc.folder)))
    kick = by_key.get((label, "kick"))
    if kick is None:
        return
    kt = kick.tables["kick"]
    k = measure.kick_response(kt.scale, kt.columns["v(vout)"], kick_timing.at_s, settle_window_s=kick_timing.settled_s)
    add("kick_decay", k.last_peak_v / k.first_peak_v, "ratio", label, kick)
    # Stability read twice: Nyquist on Tian's loop gain, with an open loop that has no unstable
    # pole of its own (stable when N = 0), against the closed loop's own response to a kick. A
    # loop with N < 0 has an unstable open loop (P >= -N): the two readings then differ, and its
    # phase margin stays undecided, since a margin alone does not describe such a loop.
    checks.append(CrossCheck("stable", label, float(n_cw == 0), float(k.decays), 0.0, False,
                             str(tian.folder), str(kick.folder)))


def _read_psr(label, by_key, add, checks, second) -> None:
    psr = by_key[(label, "psr_ac")]
    table = psr.tables["psr_ac"]
    for f in benches.PSR_FREQS_HZ:
        value = measure.db(measure.value_at(table.scale, table.columns["v(vout)"], f))
        quantity = f"psr_{_freq_name(f)}"
        add(quantity, value, "dB", label, psr)
        tran = by_key.get((label, f"psr_tran_{int(f)}"))
        if not second or tran is None:
            continue
        tt = tran.tables[f"psr_tran_{int(f)}"]
        a_out = measure.sine_amplitude(tt.scale, tt.columns["v(vout)"], f, benches.PSR_TRAN_FIT_PERIODS)
        a_in = measure.sine_amplitude(tt.scale, tt.columns["v(vin)"], f, benches.PSR_TRAN_FIT_PERIODS)
        checks.append(CrossCheck(quantity, label, value, measure.db(a_out / a_in), PSR_TOLERANCE_DB,
                                 False, str(psr.folder), str(tran.folder)))


def _read_noise(label, by_key, add, checks, second) -> None:
    noise = by_key[(label, "noise")]
    total = noise.scalars["onoise_total"] * 1e6
    add("output_noise", total, "uVrms", label, noise)
    density = by_key.get((label, "noise_density"))
    if not second or density is None:
        return
    table = density.tables["noise_density"]
    again = measure.integrated_noise_v(table.scale, table.columns["onoise_spectrum"], *benches.NOISE_BAND_HZ) * 1e6
    checks.append(CrossCheck("output_noise", label, total, again, NOISE_TOLERANCE_REL, True,
                             str(noise.folder), str(density.folder)))


def _step_checks(quantity: str, label: str, value_v: float, at_s: float, second: RunResult, value2_v: float,
                 at2_s: float, tolerance_rel: float) -> list[CrossCheck]:
    """A step's deviation and the time of its extreme, each against the second deck's."""
    return [CrossCheck(quantity, label, value_v * 1e3, value2_v * 1e3, tolerance_rel, True, "", str(second.folder)),
            CrossCheck(f"{quantity}_at", label, at_s * 1e6, at2_s * 1e6, STEP_TIME_TOLERANCE_S * 1e6, False, "",
                       str(second.folder))]


def _read_load_step(key, by_key, add, checks, second) -> None:
    step = by_key[(key, "load_step")]
    st = step.tables["load_step"]
    t0, t_end = benches.STEP_AT_S, benches.STEP_AT_S + benches.STEP_HOLD_S
    value, at = measure.undershoot_v(st.scale, st.columns["v(vout)"], t0, t_end)
    add("undershoot", value * 1e3, "mV", key, step)
    again = by_key.get((key, "load_step_meas"))
    if not second or again is None:
        return
    s = again.scalars
    checks += [dataclasses.replace(c, primary_run=str(step.folder))
               for c in _step_checks("undershoot", key, value, at, again, s["rise_pre"] - s["rise_min"],
                                     s["rise_tmin"], UNDERSHOOT_TOLERANCE_REL)]


def _read_line_step(label: str, by_key, add, checks, second) -> None:
    line = by_key[(label, "line_step")]
    ls = line.tables["line_step"]
    # Each edge of VIN's step on its own, from its start to the next edge's, and the figure the
    # larger, with the edge it came from (named by the time the edge begins).
    t0, t1 = benches.LINE_STEP_EDGES["rise"], benches.LINE_STEP_EDGES["fall"]
    edges = {"rise": measure.peak_deviation_v(ls.scale, ls.columns["v(vout)"], t0, t0, t1),
             "fall": measure.peak_deviation_v(ls.scale, ls.columns["v(vout)"], t0, t1)}
    edge = measure.larger_edge(edges)
    add("line_step", edges[edge][0] * 1e3, "mV", label, line)
    add("line_step_edge", _edge_us(edge), "us", label, line)
    again = by_key.get((label, "line_step_meas"))
    if second and again is not None:
        checks += line_step_checks(label, edges, edge, line, again)


def line_step_checks(label: str, edges: dict[str, tuple[float, float]], edge: str, line: RunResult,
                     again: RunResult) -> list[CrossCheck]:
    """The line step read again by its .meas deck: each edge's deviation and the time of its
    extreme; the figure (edge `edge` of `edges`) against the greatest deviation over both edges,
    and its edge against the edge that greatest lies on, which is undecided where the two edges lie
    closer together than the two readings can tell apart."""
    s = again.scalars
    out = []
    for name, (deviation, at) in edges.items():
        out += _step_checks(f"line_step_{name}", label, deviation, at, again, s[f"{name}_dev"], s[f"{name}_at"],
                            LINE_STEP_TOLERANCE_REL)
    out += [CrossCheck("line_step", label, edges[edge][0] * 1e3, s["both_dev"] * 1e3, LINE_STEP_TOLERANCE_REL, True,
                       "", str(again.folder)),
            CrossCheck("line_step_edge", label, _edge_us(edge),
                       _edge_us(measure.edge_at(s["both_at"], benches.LINE_STEP_EDGES)), 0.0, False, "",
                       str(again.folder), undecided=edge_undecided({name: d for name, (d, _) in edges.items()},
                                                                   {name: s[f"{name}_dev"] for name in edges}))]
    return [dataclasses.replace(c, primary_run=str(line.folder)) for c in out]


def _edge_us(edge: str) -> float:
    """A line-step edge as the record names it: the time it begins, in us."""
    return round(benches.LINE_STEP_EDGES[edge] * 1e6, 9)


def edge_undecided(primary: dict[str, float], second: dict[str, float]) -> str:
    """Why the two readings of a step's edges (edge -> deviation, volts) cannot tell which edge is
    the larger ('' when they can): the edges must lie further apart in each reading than the two
    readings of one edge lie from each other, and than LINE_STEP_EDGE_RESOLUTION_REL resolves."""
    if set(primary) != set(second) or len(primary) < 2:
        raise ValueError(f"edges read {sorted(primary)} and {sorted(second)}: two readings of the same edges")
    apart = max([abs(primary[e] - second[e]) for e in primary]
                + [LINE_STEP_EDGE_RESOLUTION_REL * max(*primary.values(), *second.values())])
    gaps = {reading: max(values.values()) - min(values.values())
            for reading, values in (("primary", primary), ("second", second))}
    close = [f"{gap * 1e3:.3g} mV apart in the {reading} reading" for reading, gap in gaps.items() if gap <= apart]
    if not close:
        return ""
    return (f"the edges lie {' and '.join(close)}, not more than the {apart * 1e3:.3g} mV by which the two "
            f"readings of one edge differ: which edge is the larger is not known")


def _read_transients(cond: Condition, by_key, add, checks, second) -> None:
    label = cond.label
    _read_line_step(label, by_key, add, checks, second)
    start = by_key[(label, "startup")]
    su = start.tables["startup"]
    settled = measure.settling_time_s(su.scale, su.columns["v(vout)"], STARTUP_BAND)
    add("startup_time", settled * 1e6, "us", label, start)
    if not second:
        return
    start2 = by_key.get((label, "startup_meas"))
    if start2 is not None:
        sm = start2.tables["startup_meas"]
        checks.append(CrossCheck("startup_time", label, settled * 1e6,
                                 measure.settled_from_crossings(sm.scale, sm.columns["v(vout)"], STARTUP_BAND) * 1e6,
                                 STARTUP_TOLERANCE_REL, True, str(start.folder), str(start2.folder)))
    # The settled start-up transient reads the output voltage and the quiescent current again.
    op = by_key[(label, "op")]
    checks.append(CrossCheck("vout", label, op.scalars["vout"], float(su.columns["v(vout)"][-1]),
                             VOUT_TOLERANCE_V, False, str(op.folder), str(start.folder)))
    load_a = cond.load_ma * 1e-3
    iq_tran = (-float(np.real(su.columns["i(vin)"][-1])) - load_a) * 1e6
    iq_op = (-op.scalars["i_vin"] - load_a) * 1e6
    checks.append(CrossCheck("iq", label, iq_op, iq_tran, IQ_TOLERANCE_REL, True, str(op.folder), str(start.folder)))


def _read_regulation(key, by_key, loads, add, checks) -> None:
    sweep = by_key[(key, "load_sweep")]
    table = sweep.tables["load_sweep"]
    reg = measure.load_regulation_mv_per_ma(table.scale * 1e3, table.columns["v(vout)"])
    add("load_regulation", reg, "mV/mA", key, sweep)
    # The sweep's ends read the output voltage and the quiescent current of the operating points
    # at those loads again: a DC sweep, continued from point to point, against a lone .op.
    load_ma = table.scale * 1e3
    for end in (LOAD_MIN_MA, LOAD_MAX_MA):
        label, op = loads.get(end, (None, None))
        if op is None:
            continue
        i = int(np.argmin(np.abs(load_ma - end)))
        if abs(load_ma[i] - end) > 1e-9:
            raise measure.MeasureError(f"the load sweep has no point at {end:g} mA")
        iq_sweep = (-float(table.columns["i(vin)"][i]) - end * 1e-3) * 1e6
        iq_op = (-op.scalars["i_vin"] - end * 1e-3) * 1e6
        checks += [CrossCheck("vout", label, op.scalars["vout"], float(table.columns["v(vout)"][i]),
                              VOUT_TOLERANCE_V, False, str(op.folder), str(sweep.folder)),
                   CrossCheck("iq", label, iq_op, iq_sweep, IQ_TOLERANCE_REL, True, str(op.folder), str(sweep.folder))]
    lo, hi = (loads.get(end, (None, None))[1] for end in (LOAD_MIN_MA, LOAD_MAX_MA))
    if lo is None or hi is None:
        return
    # Two operating points are cheap: the second reading runs wherever both ends of the load ran.
    reg_op = abs(lo.scalars["vout"] - hi.scalars["vout"]) * 1e3 / (LOAD_MAX_MA - LOAD_MIN_MA)
    checks.append(CrossCheck("load_regulation", key, reg, reg_op, LOAD_REG_TOLERANCE_REL, True,
                             str(sweep.folder), str(lo.folder)))


def _finite_or_none(x: float) -> float | None:
    return x if math.isfinite(x) else None


def _freq_name(f_hz: float) -> str:
    if f_hz >= 1e6:
        return f"{f_hz / 1e6:g}mhz"
    if f_hz >= 1e3:
        return f"{f_hz / 1e3:g}khz"
    return f"{f_hz:g}hz"
