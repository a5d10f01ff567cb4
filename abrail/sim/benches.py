"""ngspice benches of a regulator, written as decks with control scripts.

Every bench wraps the block the same way: ideal bench sources on VIN, VREF and IBIAS, a load
current sink on VOUT, and a 0 V probe between VOUT and VSENSE that closes the loop. The probe
is where the loop-gain benches break the loop: VOUT is driven by the pass device and the
output capacitance, VSENSE feeds only the divider and the VCCS, so one probe cuts every path
of the loop. The same benches take the schematic or the extracted netlist (`NetlistView`).
"""
from __future__ import annotations

import enum
import math
from dataclasses import dataclass
from pathlib import Path

from abrail.sim.corners import Condition
from abrail.sim.ngspice import Deck

# Ports every regulator view must have, in the bench's own names.
REGULATOR_PORTS = ("VIN", "VOUT", "VSENSE", "VREF", "GND", "IBIAS")

AC_SWEEP = "ac dec 20 0.01 1e9"
PSR_FREQS_HZ = (10.0, 1e5, 1e6)
CONTROL_HEAD = ("set wr_singlescale", "set wr_vecnames", "option numdgt=12")


class NetlistView(enum.Enum):
    SCHEMATIC = "schematic"
    EXTRACTED = "extracted"


@dataclass(frozen=True)
class DutView:
    """A netlist of the block and the order of its subcircuit's ports."""
    view: NetlistView
    netlist: Path
    subckt: str
    ports: tuple[str, ...]

    def __post_init__(self):
        missing = set(REGULATOR_PORTS) - set(self.ports)
        if missing:
            raise ValueError(f"{self.subckt}: ports missing: {sorted(missing)}")

    def instance(self) -> str:
        return f"XDUT {' '.join(bench_net(p) for p in self.ports)} {self.subckt}"


def bench_net(port: str) -> str:
    # ngspice reads a node named gnd as node 0, which would short the ground-current probe.
    return "gndpin" if port.upper() == "GND" else port.lower()


@dataclass(frozen=True)
class BenchSetup:
    """The bench's own sources: the reference voltage and the bias current of the block."""
    vref_v: float
    ibias_ua: float
    ibias_into_block: bool

    def __post_init__(self):
        if not 0.0 < self.vref_v < 3.3:
            raise ValueError("VREF must lie between the rails")
        if not 0.0 < self.ibias_ua < 100.0:
            raise ValueError("IBIAS must be a small positive current")

    def bias_line(self, ramp_s: float | None = None) -> str:
        """The bias source; with ramp_s it rises from zero with VIN, as a real bias would
        (an ideal 2 uA forced into a block with no supply stalls the start-up transient)."""
        # Both directions draw the bias current from VIN, so I(VIN) - Iload is the whole
        # quiescent current of the block.
        value = f"DC {self.ibias_ua:g}u" if ramp_s is None else f"PWL(0 0 {ramp_s:g} {self.ibias_ua:g}u)"
        if self.ibias_into_block:
            return f"IBIAS vin ibias {value}"
        return f"IBIAS ibias 0 {value}"


def _deck_head(title: str, dut: DutView, cond: Condition) -> list[str]:
    # .options seed makes a mismatch draw repeatable (set rndseed does not).
    seed = [] if cond.seed is None else [f".options seed={cond.seed}"]
    return [f"* {title}: {dut.subckt} ({dut.view.value}) at {cond.label}",
            *cond.corner.lib_lines(), *seed,
            f".include {dut.netlist.resolve()}",
            dut.instance(),
            "VGND gndpin 0 DC 0",
            # 10 Tohm from every node to ground: it removes the singular matrix that the poly
            # resistors' internal nodes give the first Newton step, so the operating point
            # converges at every corner. At the highest-impedance node of the block, the gate
            # (147 Mohm at 0.1 mA and 354 Mohm at 10 mA, tt 27 degC, in the short-form run kept
            # in tests/fixtures/ldo_core_short_form.json), it adds under 0.002 % of its conductance.
            ".options rshunt=1e13",
            # Work is bounded by counts: Newton iterations for the operating point (itl1) and for
            # each point of a DC sweep (itl2), and for each time point (itl4), after which
            # ngspice cuts the step by 8 and stops below 1e-11 of the largest step.
            f".options itl1={ITL1} itl2={ITL2} itl4={ITL4}"]


# ngspice's own defaults, written out so that every deck says what bounds its work. Raising
# itl4 to 100 rescued none of the start-up runs that stopped (see STARTUP_RELTOL).
ITL1 = 100
ITL2 = 50
ITL4 = 10
# A transient's largest step sets the least number of time points it takes, stop / step. It may
# take more where the circuit moves fast (each rejected step counts too), but a run that takes
# more than this many times the least has left the transient the deck was written for, and fails.
# Measured on 2026-12-17: at most 1.07 times the least, every transient deck on the schematic and
# 38 orderings of the extracted ldo_core at ff_m40, tt_27 and ss_125.
TRAN_POINTS_FACTOR = 4


def _tran(step_s: float, stop_s: float, uic: bool = False) -> tuple[str, ...]:
    """A transient whose largest step is its output step, and the counts the parser checks."""
    return (f"tran {step_s:.6g} {stop_s:.6g} 0 {step_s:.6g}{' uic' if uic else ''}",
            "rusage tranpoints rejected")


def _max_tran_points(step_s: float, stop_s: float) -> int:
    # Rounded first: 5e-5 / 1e-7 is 500.00000000000006 in floating point.
    return TRAN_POINTS_FACTOR * math.ceil(round(stop_s / step_s, 6))


def _sources(setup: BenchSetup, cond: Condition, vin_extra: str = "") -> list[str]:
    return [f"VIN vin 0 DC {cond.vin_v:g} {vin_extra}".rstrip(),
            f"VREF vref 0 DC {setup.vref_v:g}",
            setup.bias_line()]


def _load(cond: Condition) -> str:
    return f"ILOAD vout 0 DC {cond.load_ma:g}m"


def _control(*lines: str) -> list[str]:
    return [".control", *CONTROL_HEAD, *lines, ".endc", ".end", ""]


def op_deck(dut: DutView, setup: BenchSetup, cond: Condition,
            device_params: tuple[tuple[str, str, str], ...] = ()) -> Deck:
    """Output voltage, quiescent current, and small-signal values for the hand analysis.

    device_params: (key, ngspice device path, parameter), e.g.
    ("gm_pass", "@n.xdut.xmpass.nsg13_hv_pmos", "gm").
    """
    prints = [f'echo "ABRAIL {key} $&{path}[{param}]"' for key, path, param in device_params]
    lines = [*_deck_head("operating point", dut, cond), *_sources(setup, cond), _load(cond),
             "VPROBE vout vsense DC 0",
             *_control("op",
                       'echo "ABRAIL vout $&v(vout)"',
                       'echo "ABRAIL i_vin $&i(vin)"',
                       *prints)]
    return Deck("op", "\n".join(lines), scalars=("vout", "i_vin", *(k for k, _, _ in device_params)))


def load_sweep_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """Output voltage over the whole load range of the specification, for load regulation."""
    lines = [*_deck_head("load sweep", dut, cond), *_sources(setup, cond),
             "ILOAD vout 0 DC 0.1m", "VPROBE vout vsense DC 0",
             *_control("dc ILOAD 0.1m 10m 0.1m", "wrdata load_sweep.txt v(vout)")]
    return Deck("load_sweep", "\n".join(lines), tables=("load_sweep",))


def tian_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """Loop gain by Tian's double injection at the VOUT-VSENSE probe: one voltage and one
    current injection, from which the return ratio follows with both sides' loading kept."""
    lines = [*_deck_head("loop gain, Tian's probe", dut, cond), *_sources(setup, cond), _load(cond),
             "VPROBE vout vsense DC 0 AC 1",
             "IPROBE 0 vout DC 0 AC 0",
             *_control(AC_SWEEP,
                       "wrdata tian_v.txt v(vout) v(vsense) i(vprobe)",
                       "alter @vprobe[acmag]=0",
                       "alter @iprobe[acmag]=1",
                       AC_SWEEP,
                       "wrdata tian_i.txt v(vout) v(vsense) i(vprobe)")]
    return Deck("tian", "\n".join(lines), tables=("tian_v", "tian_i"))


def lc_break_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """Loop gain by the classic LC break: a huge inductor closes the loop at DC, a huge
    capacitor injects at VSENSE. It is a second, independent measure of the loop gain."""
    lines = [*_deck_head("loop gain, LC break", dut, cond), *_sources(setup, cond), _load(cond),
             "LBREAK vout vsense 1e9",
             "CINJ vsense vinj 1",
             "VINJ vinj 0 DC 0 AC 1",
             *_control(AC_SWEEP, "wrdata lc_break.txt v(vout) v(vsense)")]
    return Deck("lc_break", "\n".join(lines), tables=("lc_break",))


def psr_ac_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    lines = [*_deck_head("PSR, small signal", dut, cond), *_sources(setup, cond, "AC 1"), _load(cond),
             "VPROBE vout vsense DC 0",
             *_control("ac dec 10 1 1e8", "wrdata psr_ac.txt v(vout)")]
    return Deck("psr_ac", "\n".join(lines), tables=("psr_ac",))


# The transient PSR cross-check: a sine of this amplitude on VIN, and the periods simulated.
PSR_TRAN_AMPLITUDE_V = 0.01
PSR_TRAN_PERIODS = 5
PSR_TRAN_FIT_PERIODS = 3      # the last periods, read by the fit once the start has settled
PSR_TRAN_POINTS_PER_PERIOD = 100


def psr_tran_deck(dut: DutView, setup: BenchSetup, cond: Condition, freq_hz: float) -> Deck:
    """PSR from a transient with a sine on VIN, read by a fit at the ripple frequency."""
    period = 1.0 / freq_hz
    step = period / PSR_TRAN_POINTS_PER_PERIOD
    stop = PSR_TRAN_PERIODS * period
    name = f"psr_tran_{int(freq_hz)}"
    lines = [*_deck_head(f"PSR, transient at {freq_hz:g} Hz", dut, cond),
             *_sources(setup, cond, f"SIN({cond.vin_v:g} {PSR_TRAN_AMPLITUDE_V:g} {freq_hz:g})"),
             _load(cond), "VPROBE vout vsense DC 0",
             # Tight absolute tolerances read a ripple of microvolts; reltol stays at its default,
             # with which the operating point converges by source stepping.
             ".options abstol=1e-14 vntol=1e-9 method=gear",
             *_control(*_tran(step, stop),
                       "linearize v(vout) v(vin)",
                       f"wrdata {name}.txt v(vout) v(vin)")]
    return Deck(name, "\n".join(lines), tables=(name,), accepts_transient_op=True,
                max_tran_points=_max_tran_points(step, stop))


# The undershoot row of the specification: a 1 to 5 mA step with 1 us edges.
STEP_LOW_MA = 1.0
STEP_HIGH_MA = 5.0
STEP_EDGE_S = 1e-6


STEP_AT_S = 10e-6
STEP_HOLD_S = 20e-6
# 50 ns steps: twenty on each 1 us edge.
STEP_TRAN_STEP_S = 50e-9


def load_step_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    t0, t1 = STEP_AT_S, STEP_AT_S + STEP_HOLD_S
    lines = [*_deck_head("load step", dut, cond), *_sources(setup, cond),
             f"ILOAD vout 0 PWL(0 {STEP_LOW_MA}m {t0:g} {STEP_LOW_MA}m {t0 + STEP_EDGE_S:g} {STEP_HIGH_MA}m "
             f"{t1:g} {STEP_HIGH_MA}m {t1 + STEP_EDGE_S:g} {STEP_LOW_MA}m)",
             "VPROBE vout vsense DC 0",
             *_control(*_tran(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S), "linearize v(vout)",
                       "wrdata load_step.txt v(vout)")]
    return Deck("load_step", "\n".join(lines), tables=("load_step",), accepts_transient_op=True,
                max_tran_points=_max_tran_points(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S))


# Line step: VIN from 3.0 to 3.6 V and back, with 1 us edges (the specification names the
# bench and gives it no limit; the deviation is printed).
LINE_LOW_V = 3.0
LINE_HIGH_V = 3.6


def line_step_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    t0, t1 = STEP_AT_S, STEP_AT_S + STEP_HOLD_S
    lines = [*_deck_head("line step", dut, cond),
             f"VIN vin 0 PWL(0 {LINE_LOW_V} {t0:g} {LINE_LOW_V} {t0 + STEP_EDGE_S:g} {LINE_HIGH_V} "
             f"{t1:g} {LINE_HIGH_V} {t1 + STEP_EDGE_S:g} {LINE_LOW_V})",
             f"VREF vref 0 DC {setup.vref_v:g}", setup.bias_line(), _load(cond),
             "VPROBE vout vsense DC 0",
             *_control(*_tran(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S), "linearize v(vout)",
                       "wrdata line_step.txt v(vout)")]
    return Deck("line_step", "\n".join(lines), tables=("line_step",), accepts_transient_op=True,
                max_tran_points=_max_tran_points(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S))


# Start-up: VIN ramps from 0 to its value in this time, with the reference already present.
STARTUP_RAMP_S = 10e-6
STARTUP_STEP_S = 50e-9
STARTUP_STOP_S = 100e-6
# Why the start-up deck sets reltol. Near VIN = 1.1 V the block wakes up: the inner nodes of
# the VCCS's cascoded mirror and of its replica (pv1, pv2, pvr1, pvr2) swing by 0.5 to 0.7 V in
# 16 to 20 ns (10 to 90 %, up to 55 V/us, read with 1 ns steps at ff -40 degC). With ngspice's
# default reltol of 1e-3 the truncation-error control had let the step grow to its 50 ns cap
# while the block was still, so the first step into the wake-up failed its Newton iteration on
# most orderings of the extracted netlist (29 to 34 of 38 at ff -40 degC). ngspice then cuts the
# step by 8 and retries, and whether a retry converged was decided by rounding alone: by the
# order of the netlist's lines (even writing the step as 5e-08 instead of 50n changed which
# orderings stopped). About one ordering in ten never converged again and stopped with
# "Timestep too small", at ff -40 degC and at tt 27 degC. Neither itl4 of 100, gmin, gear, a
# start from an operating point instead of uic, nor the load below removed it. With reltol 1e-4
# the same control shrinks the step to 3.5 to 4 ns as the wake-up begins: no step failed on any
# of 78 orderings at ff -40 degC (38 of them also with the ideal load sink), all converged at
# tt 27 and ss 125 degC too, and a run took at most 2129 time points, accepted and rejected,
# where the default reltol took about 2040. A cap of 25 ns on the step did the same at twice the
# time points. Measured on 2026-12-17, ngspice 45, ldo_core extracted by Magic, 0.1 mA.
STARTUP_RELTOL = 1e-4
# The start-up load is a current sink with a knee at this voltage: it draws tanh(V/knee) of the
# load current, none at 0 V, 99.5 % at 0.3 V and all of it to 1e-10 at 1.2 V.
STARTUP_LOAD_KNEE_V = 0.1


def startup_load(cond: Condition) -> str:
    """The load of the start-up bench: the condition's load current once VOUT has headroom.

    Why not the ideal sink of the other benches: from t = 0, with VIN still near 0 V, an ideal
    0.1 mA sink pulls the uncharged output down at 2 V/us (0.1 mA into 49 pF) to -0.98 V at
    ff -40 degC. CM drags the pass device's gate below ground with it, so that the pass device
    feeds the sink from a VIN of a few hundred millivolts, and the divider's rhigh are driven
    past their model's vmax (ngspice warns), until the loop wakes near VIN = 1.1 V and brings
    VOUT back through 0 V at 2.5 V/us. Measured on 2026-12-17, ngspice 45, ldo_core extracted
    by Magic, ff_m40 at 0.1 mA. A real load draws no current from an unpowered output; this one
    is a sink that saturates like a MOS current source, and at the settled output it is the
    other benches' sink: the start-up time, the settled VOUT and I(VIN) came out the same with
    either load at ff_m40, tt_27 and ss_125. It is not what makes the deck converge on every
    ordering (see STARTUP_RELTOL): with this load and the default reltol, 4 of 38 orderings
    still stopped.
    """
    return f"BLOAD vout 0 I={cond.load_ma:g}m*tanh(v(vout)/{STARTUP_LOAD_KNEE_V:g})"


def startup_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    lines = [*_deck_head("start-up", dut, cond),
             f"VIN vin 0 PWL(0 0 {STARTUP_RAMP_S:g} {cond.vin_v:g})",
             f"VREF vref 0 DC {setup.vref_v:g}", setup.bias_line(STARTUP_RAMP_S), startup_load(cond),
             "VPROBE vout vsense DC 0",
             f".options reltol={STARTUP_RELTOL:g}",
             *_control(*_tran(STARTUP_STEP_S, STARTUP_STOP_S, uic=True), "linearize v(vout) i(vin)",
                       "wrdata startup.txt v(vout) i(vin)")]
    return Deck("startup", "\n".join(lines), tables=("startup",),
                max_tran_points=_max_tran_points(STARTUP_STEP_S, STARTUP_STOP_S))


NOISE_BAND_HZ = (10.0, 1e6)


def noise_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """Integrated output noise over the band, with noiseless bench sources."""
    lo, hi = NOISE_BAND_HZ
    lines = [*_deck_head("output noise", dut, cond), *_sources(setup, cond, "AC 1"), _load(cond),
             "VPROBE vout vsense DC 0",
             *_control(f"noise v(vout) vin dec 20 {lo:g} {hi:g}", "setplot noise2",
                       'echo "ABRAIL onoise_total $&onoise_total"')]
    return Deck("noise", "\n".join(lines), scalars=("onoise_total",))
