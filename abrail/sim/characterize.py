"""Run the regulator benches over a set of conditions and read every figure from them.

Each figure comes with the condition and run folder that made it. A second, independent
simulation reads each reported figure again (`CrossCheck`): Tian's probe against the LC
break, PSR from .ac against a transient with a sine on VIN, load regulation from the DC sweep
against two separate operating points, and output voltage and quiescent current from the
operating point against the settled start-up transient.
"""
from __future__ import annotations

import enum
import math
import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from abrail.sim import benches, measure
from abrail.sim.benches import BenchSetup, DutView
from abrail.sim.corners import Condition, Corner, LOAD_MAX_MA, LOAD_MIN_MA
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

    @property
    def difference(self) -> float:
        if self.primary is None or self.secondary is None:
            return math.inf  # one reading found no figure where the other found one
        if self.relative:
            return abs(self.primary - self.secondary) / max(abs(self.primary), abs(self.secondary))
        return abs(self.primary - self.secondary)

    @property
    def agrees(self) -> bool:
        return self.difference <= self.tolerance


# Agreement asked of the two readings of each figure: tight enough that a factor of 2, a
# swapped sign or a min taken for a max fails.
PM_TOLERANCE_DEG = 5.0
UGF_TOLERANCE_REL = 0.25
PSR_TOLERANCE_DB = 1.5
GM_TOLERANCE_DB = 1.5
LOAD_REG_TOLERANCE_REL = 0.10
VOUT_TOLERANCE_V = 1e-3
IQ_TOLERANCE_REL = 0.05


@dataclass(frozen=True)
class Characterization:
    readings: tuple[Reading, ...]
    cross_checks: tuple[CrossCheck, ...]
    op_values: dict  # condition label -> operating-point scalars (for the hand analysis)
    loop_gain: dict  # condition label -> (freq, T) from Tian's probe


class Family(enum.Enum):
    """Groups of benches. The operating point always runs; a planted fault that one row must
    catch runs only the family that measures that row."""
    LOOP = "loop"                # Tian's probe, LC break
    PSR = "psr"                  # .ac, transients with a sine on VIN
    NOISE = "noise"
    REGULATION = "regulation"    # DC load sweep
    TRANSIENT = "transient"      # load step, start-up


ALL_FAMILIES = frozenset(Family)


def _condition_decks(dut, setup, cond, device_params, families) -> list[Deck]:
    decks = [benches.op_deck(dut, setup, cond, device_params)]
    if Family.LOOP in families:
        decks += [benches.tian_deck(dut, setup, cond), benches.lc_break_deck(dut, setup, cond)]
    if Family.PSR in families:
        decks += [benches.psr_ac_deck(dut, setup, cond),
                  *(benches.psr_tran_deck(dut, setup, cond, f) for f in benches.PSR_FREQS_HZ)]
    if Family.NOISE in families:
        decks.append(benches.noise_deck(dut, setup, cond))
    return decks


def _corner_decks(dut, setup, corner: Corner, families) -> list[Deck]:
    if not families & {Family.REGULATION, Family.TRANSIENT}:
        return []
    cond = Condition(corner, LOAD_MIN_MA)
    decks = []
    if Family.REGULATION in families:
        decks.append(benches.load_sweep_deck(dut, setup, cond))
    if Family.TRANSIENT in families:
        decks += [benches.load_step_deck(dut, setup, cond), benches.line_step_deck(dut, setup, cond),
                  benches.startup_deck(dut, setup, cond)]
    return decks


def characterize(dut: DutView, setup: BenchSetup, conditions: tuple[Condition, ...], root: Path,
                 device_params=(), workers: int | None = None,
                 families: frozenset[Family] = ALL_FAMILIES) -> Characterization:
    root = Path(root)
    corners = list(dict.fromkeys(c.corner for c in conditions))
    jobs: list[tuple[str, Deck, Path]] = []
    for cond in conditions:
        jobs += [(cond.label, d, root / cond.label / d.name)
                 for d in _condition_decks(dut, setup, cond, device_params, families)]
    for corner in corners:
        jobs += [(corner.name, d, root / corner.name / d.name) for d in _corner_decks(dut, setup, corner, families)]
    results = run_many([(deck, folder) for _, deck, folder in jobs],
                       workers or max(1, os.cpu_count() or 1))
    by_key: dict[tuple[str, str], RunResult] = {(label, r.deck): r for (label, _, _), r in zip(jobs, results)}
    readings: list[Reading] = []
    checks: list[CrossCheck] = []
    op_values: dict = {}
    loop: dict = {}

    def add(quantity, value, unit, label, run: RunResult):
        readings.append(Reading(quantity, float(value), unit, label, str(run.folder)))

    for cond in conditions:
        label = cond.label
        op = by_key[(label, "op")]
        op_values[label] = op.scalars
        iq = -op.scalars["i_vin"] - cond.load_ma * 1e-3
        add("vout", op.scalars["vout"], "V", label, op)
        add("iq", iq * 1e6, "uA", label, op)

        if Family.LOOP in families:
            tian = by_key[(label, "tian")]
            t_tian = measure.tian_loop_gain(tian.tables["tian_v"], tian.tables["tian_i"])
            freq = tian.tables["tian_v"].scale
            loop[label] = (freq, t_tian)
            m_tian = measure.loop_margins(freq, t_tian)
            add("phase_margin", m_tian.phase_margin_deg, "deg", label, tian)
            add("ugf", m_tian.ugf_hz, "Hz", label, tian)
            # With no -180 degree crossing below 1 GHz the gain margin is unbounded in the
            # sweep and no reading is kept: the report's worst gain margin is taken over the
            # conditions that have one, and is left out when none has.
            if math.isfinite(m_tian.gain_margin_db):
                add("gain_margin", m_tian.gain_margin_db, "dB", label, tian)
            add("loop_gain_dc", m_tian.dc_gain_db, "dB", label, tian)
            lc = by_key[(label, "lc_break")]
            m_lc = measure.loop_margins(lc.tables["lc_break"].scale,
                                        measure.lc_break_loop_gain(lc.tables["lc_break"]))
            checks.append(CrossCheck("phase_margin", label, m_tian.phase_margin_deg, m_lc.phase_margin_deg,
                                     PM_TOLERANCE_DEG, False, str(tian.folder), str(lc.folder)))
            checks.append(CrossCheck("ugf", label, m_tian.ugf_hz, m_lc.ugf_hz,
                                     UGF_TOLERANCE_REL, True, str(tian.folder), str(lc.folder)))
            if math.isfinite(m_tian.gain_margin_db) or math.isfinite(m_lc.gain_margin_db):
                # One probe finding a -180 degree crossing and the other none is a disagreement.
                checks.append(CrossCheck("gain_margin", label, _finite_or_none(m_tian.gain_margin_db),
                                         _finite_or_none(m_lc.gain_margin_db), GM_TOLERANCE_DB, False,
                                         str(tian.folder), str(lc.folder)))

        if Family.PSR in families:
            psr = by_key[(label, "psr_ac")]
            table = psr.tables["psr_ac"]
            for f in benches.PSR_FREQS_HZ:
                value = measure.db(measure.value_at(table.scale, table.columns["v(vout)"], f))
                quantity = f"psr_{_freq_name(f)}"
                add(quantity, value, "dB", label, psr)
                tran = by_key[(label, f"psr_tran_{int(f)}")]
                tt = tran.tables[f"psr_tran_{int(f)}"]
                a_out = measure.sine_amplitude(tt.scale, tt.columns["v(vout)"], f, benches.PSR_TRAN_FIT_PERIODS)
                a_in = measure.sine_amplitude(tt.scale, tt.columns["v(vin)"], f, benches.PSR_TRAN_FIT_PERIODS)
                checks.append(CrossCheck(quantity, label, value, measure.db(a_out / a_in), PSR_TOLERANCE_DB,
                                         False, str(psr.folder), str(tran.folder)))

        if Family.NOISE in families:
            noise = by_key[(label, "noise")]
            add("output_noise", noise.scalars["onoise_total"] * 1e6, "uVrms", label, noise)

    for corner in corners:
        name = corner.name
        ops = {c.load_ma: by_key[(c.label, "op")] for c in conditions if c.corner == corner}
        if Family.REGULATION in families:
            sweep = by_key[(name, "load_sweep")]
            table = sweep.tables["load_sweep"]
            reg = measure.load_regulation_mv_per_ma(table.scale * 1e3, table.columns["v(vout)"])
            add("load_regulation", reg, "mV/mA", name, sweep)
            if LOAD_MIN_MA in ops and LOAD_MAX_MA in ops:
                v_lo = ops[LOAD_MIN_MA].scalars["vout"]
                v_hi = ops[LOAD_MAX_MA].scalars["vout"]
                reg_op = abs(v_lo - v_hi) * 1e3 / (LOAD_MAX_MA - LOAD_MIN_MA)
                checks.append(CrossCheck("load_regulation", name, reg, reg_op, LOAD_REG_TOLERANCE_REL, True,
                                         str(sweep.folder), str(ops[LOAD_MIN_MA].folder)))

        if Family.TRANSIENT in families:
            step = by_key[(name, "load_step")]
            st = step.tables["load_step"]
            t_step = benches.STEP_AT_S
            add("undershoot", measure.undershoot_v(st.scale, st.columns["v(vout)"], t_step,
                                                   t_step + benches.STEP_HOLD_S) * 1e3, "mV", name, step)
            line = by_key[(name, "line_step")]
            ls = line.tables["line_step"]
            add("line_step", measure.peak_deviation_v(ls.scale, ls.columns["v(vout)"], benches.STEP_AT_S) * 1e3,
                "mV", name, line)
            start = by_key[(name, "startup")]
            su = start.tables["startup"]
            add("startup_time", measure.settling_time_s(su.scale, su.columns["v(vout)"], 0.01) * 1e6,
                "us", name, start)
            # The settled start-up transient reads the output voltage and the quiescent
            # current again, at the lightest load.
            if LOAD_MIN_MA in ops:
                op = ops[LOAD_MIN_MA]
                label = Condition(corner, LOAD_MIN_MA).label
                checks.append(CrossCheck("vout", label, op.scalars["vout"], float(su.columns["v(vout)"][-1]),
                                         VOUT_TOLERANCE_V, False, str(op.folder), str(start.folder)))
                iq_tran = (-float(np.real(su.columns["i(vin)"][-1])) - LOAD_MIN_MA * 1e-3) * 1e6
                iq_op = (-op.scalars["i_vin"] - LOAD_MIN_MA * 1e-3) * 1e6
                checks.append(CrossCheck("iq", label, iq_op, iq_tran, IQ_TOLERANCE_REL, True,
                                         str(op.folder), str(start.folder)))
    return Characterization(tuple(readings), tuple(checks), op_values, loop)


def _finite_or_none(x: float) -> float | None:
    return x if math.isfinite(x) else None


def _freq_name(f_hz: float) -> str:
    if f_hz >= 1e6:
        return f"{f_hz / 1e6:g}mhz"
    if f_hz >= 1e3:
        return f"{f_hz / 1e3:g}khz"
    return f"{f_hz:g}hz"
