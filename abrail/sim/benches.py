"""ngspice benches of a regulator, written as decks with control scripts.

Every bench wraps the block the same way: ideal bench sources on VIN and on those of VREF and
IBIAS that the regulator has, a load current sink on VOUT, and a 0 V probe between VOUT and
VSENSE that closes the loop. The probe is where the loop-gain benches break the loop: VOUT is
driven by the pass device and the output capacitance, VSENSE feeds only the divider and the
VCCS, so one probe cuts every path of the loop. Every bench runs at its condition's VIN. The
same benches take the schematic or the extracted netlist (`NetlistView`), or any regulator
through a map from roles to its ports (`DutView`).
"""
from __future__ import annotations

import enum
import math
import re
from dataclasses import dataclass
from pathlib import Path

from abrail.sim.corners import Condition
from abrail.sim.ngspice import Deck

AC_SWEEP = "ac dec 20 0.01 1e9"
PSR_FREQS_HZ = (10.0, 1e5, 1e6)
CONTROL_HEAD = ("set wr_singlescale", "set wr_vecnames", "option numdgt=12")


class NetlistView(enum.Enum):
    SCHEMATIC = "schematic"
    EXTRACTED = "extracted"


class Role(enum.Enum):
    """What a regulator's port is for, in the specification's terms; the value is the bench's net.

    ngspice reads a node named gnd as node 0, which would short the ground-current probe, so the
    ground role's net is gndpin."""
    VIN = "vin"
    VOUT = "vout"
    VSENSE = "vsense"
    VREF = "vref"
    GND = "gndpin"
    IBIAS = "ibias"


# Without these no bench can run; the others may be absent (an internal reference, feedback or bias).
REQUIRED_ROLES = frozenset({Role.VIN, Role.VOUT, Role.GND})


class BenchNotApplicable(ValueError):
    """The regulator lacks the port a bench needs (the loop is broken at VSENSE)."""


@dataclass(frozen=True)
class DutView:
    """A netlist of a regulator, the order of its subcircuit's ports, and the role of each port.

    `roles` maps a role to the port that plays it; left empty, each port named as a role (in any
    case) plays it. A port with no role is left open: the bench drives nothing into it."""
    view: NetlistView
    netlist: Path
    subckt: str
    ports: tuple[str, ...]
    roles: tuple[tuple[Role, str], ...] = ()

    def __post_init__(self):
        if len(set(p.upper() for p in self.ports)) != len(self.ports):
            raise ValueError(f"{self.subckt}: a port is named twice: {self.ports}")
        if not self.roles:
            by_name = {r.name: r for r in Role}
            object.__setattr__(self, "roles", tuple((by_name[p.upper()], p) for p in self.ports
                                                    if p.upper() in by_name))
        roles = dict(self.roles)
        if len(roles) != len(self.roles):
            raise ValueError(f"{self.subckt}: a role is given twice")
        unknown = [p for p in roles.values() if p not in self.ports]
        if unknown:
            raise ValueError(f"{self.subckt}: roles name ports the subcircuit lacks: {unknown}")
        if len(set(roles.values())) != len(roles):
            raise ValueError(f"{self.subckt}: one port plays two roles")
        missing = REQUIRED_ROLES - set(roles)
        if missing:
            raise ValueError(f"{self.subckt}: no port for {sorted(r.name for r in missing)}")

    def has(self, role: Role) -> bool:
        return role in dict(self.roles)

    def net_of(self, port: str) -> str:
        by_port = {p: r for r, p in self.roles}
        # An open port gets a net of its own; the deck's rshunt gives it a path to ground.
        return by_port[port].value if port in by_port else f"open_{port.lower()}"

    def instance(self) -> str:
        return f"XDUT {' '.join(self.net_of(p) for p in self.ports)} {self.subckt}"

    def output_link(self, probe: str = "VPROBE vout vsense DC 0") -> list[str]:
        """The 0 V probe that closes the loop from VOUT to VSENSE; none without a VSENSE port."""
        return [probe] if self.has(Role.VSENSE) else []

    def loop_break(self) -> None:
        if not self.has(Role.VSENSE):
            raise BenchNotApplicable(f"{self.subckt} has no VSENSE port: its loop cannot be broken "
                                     "between VOUT and VSENSE")


# The start-up bench's bias current saturates within this voltage of its rail, as the PMOS (or
# NMOS) mirror that will feed it does: no current once IBIAS reaches VIN. An ideal source may
# drive the bias node to any voltage in a Newton iterate; this one cannot push it past VIN. See
# STARTUP_RELTOL for what it mends and what it does not. In a converged start-up (schematic, fs
# 0 degC, 10 mA) VIN - IBIAS was 0.14 V at VIN = 0.17 V, 0.29 V at 1 V, 0.88 V at 1.65 V and
# 2.4 V once settled: the compliance takes up to 13 % off the ramped current while VIN is under
# 0.5 V (a current under 0.3 uA then), under 1 % from VIN = 1 V on, and nothing that shows once
# the block is awake. Measured on 2026-12-17, ngspice 45.
BIAS_KNEE_V = 0.1


@dataclass(frozen=True)
class BenchSetup:
    """The bench's own sources: the reference voltage and the bias current of the block; None
    where the regulator makes its own (it then has no port of that role)."""
    vref_v: float | None
    ibias_ua: float | None
    ibias_into_block: bool = True

    def __post_init__(self):
        if self.vref_v is not None and not 0.0 < self.vref_v < 3.3:
            raise ValueError("VREF must lie between the rails")
        if self.ibias_ua is not None and not 0.0 < self.ibias_ua < 100.0:
            raise ValueError("IBIAS must be a small positive current")

    def bias_line(self, ramp_s: float | None = None) -> str:
        """The bias source; with ramp_s it rises from zero with VIN, as a real bias would
        (an ideal 2 uA forced into a block with no supply stalls the start-up transient), and
        it has the compliance of the mirror that will feed it (see BIAS_KNEE_V)."""
        # Both directions draw the bias current from VIN, so I(VIN) - Iload is the whole
        # quiescent current of the block.
        if ramp_s is None:
            return (f"IBIAS vin ibias DC {self.ibias_ua:g}u" if self.ibias_into_block
                    else f"IBIAS ibias 0 DC {self.ibias_ua:g}u")
        ramp = f"{self.ibias_ua:g}u*min(time/{ramp_s:g},1)"
        if self.ibias_into_block:
            return f"BIBIAS vin ibias I={ramp}*tanh(max(v(vin)-v(ibias),0)/{BIAS_KNEE_V:g})"
        return f"BIBIAS ibias 0 I={ramp}*tanh(max(v(ibias),0)/{BIAS_KNEE_V:g})"

    def lines(self, dut: DutView, ramp_s: float | None = None) -> list[str]:
        """VREF and IBIAS for the roles the regulator has, and for no other: an open pin gets no
        current forced into it."""
        out = []
        for role, value, line in ((Role.VREF, self.vref_v, f"VREF vref 0 DC {self.vref_v:g}"
                                   if self.vref_v is not None else ""),
                                  (Role.IBIAS, self.ibias_ua, self.bias_line(ramp_s)
                                   if self.ibias_ua is not None else "")):
            if dut.has(role) != (value is not None):
                raise ValueError(f"{dut.subckt}: the bench's {role.name} is "
                                 f"{'missing' if value is None else 'given'} and the regulator "
                                 f"{'has' if dut.has(role) else 'lacks'} its port")
            if line:
                out.append(line)
        return out


def _deck_head(title: str, dut: DutView, cond: Condition) -> list[str]:
    # .options seed makes a mismatch draw repeatable (set rndseed does not).
    seed = [] if cond.seed is None else [f".options seed={cond.seed}"]
    return [f"* {title}: {dut.subckt} ({dut.view.value}) at {cond.label}",
            *cond.corner.lib_lines(), *seed,
            f".include {dut.netlist.resolve()}",
            dut.instance(),
            f"VGND {Role.GND.value} 0 DC 0",
            # 1 Tohm from every node to ground (see RSHUNT_OHM).
            f".options rshunt={RSHUNT_OHM:g}",
            # Work is bounded by counts: Newton iterations for the operating point (itl1) and for
            # each point of a DC sweep (itl2), and for each time point (itl4), after which
            # ngspice cuts the step by 8 and stops below 1e-11 of the largest step.
            f".options itl1={ITL1} itl2={ITL2} itl4={ITL4}"]


# From every node to ground: it removes the singular matrix that the poly resistors' internal
# nodes give the first Newton step, and keeps that step from the voltages at which the models
# return NaN. With 10 Tohm, 96 of the 3,375 grid conditions found no operating point on the
# schematic or found it only by ngspice's transient fallback, all at 0 degC and 0.1 mA (and a
# few rescued by changes as small as 0.001 degC); with 1 Tohm none did, on the operating-point
# and the PSR decks, schematic and extracted (2026-12-17, ngspice 45). At the highest-impedance
# node of the block, the gate (147 Mohm at 0.1 mA and 354 Mohm at 10 mA, tt 27 degC, in the
# short-form run kept in tests/fixtures/ldo_core_short_form.json), it adds under 0.02 % of its
# conductance.
RSHUNT_OHM = 1e12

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


# The transients solve with KLU: the same figures (every reading of the short form, the corners
# and the extracted netlist within 2e-6 of itself, but the kick's decay ratio, a residue of 1e-9
# to 1e-6 of its first peak either way; every second reading agreeing), a kick deck of the
# extracted netlist in 4.2 s where ngspice's default solver took 8.0 s (commit 05e9d28 against the
# same with KLU, 2026-12-18). Not the other analyses: ngspice's .noise refuses KLU, and on the
# extracted netlist KLU reached the .op through gmin stepping, whose small-signal figures moved
# by up to 2.4 % (the tt 27 degC extracted decks, 2026-12-18).
TRAN_SOLVER = "option klu"


def _tran(step_s: float, stop_s: float, uic: bool = False, digits: int = 6) -> tuple[str, ...]:
    """A transient whose largest step is its output step, and the counts the parser checks."""
    return (TRAN_SOLVER, f"tran {step_s:.{digits}g} {stop_s:.{digits}g} 0 {step_s:.{digits}g}{' uic' if uic else ''}",
            "rusage tranpoints rejected")


def _max_tran_points(step_s: float, stop_s: float) -> int:
    # Rounded first: 5e-5 / 1e-7 is 500.00000000000006 in floating point.
    return TRAN_POINTS_FACTOR * math.ceil(round(stop_s / step_s, 6))


def _sources(dut: DutView, setup: BenchSetup, cond: Condition, vin_extra: str = "") -> list[str]:
    return [f"VIN vin 0 DC {cond.vin_v:g} {vin_extra}".rstrip(), *setup.lines(dut)]


def _load(cond: Condition) -> str:
    return f"ILOAD vout 0 DC {cond.load_ma:g}m"


def _at(cond: Condition) -> tuple[float, ...]:
    """The temperature every analysis of a deck at this condition runs at: its corner's."""
    return (cond.corner.temp_c,)


def _control(*lines: str) -> list[str]:
    return [".control", *CONTROL_HEAD, *lines, ".endc", ".end", ""]


def op_deck(dut: DutView, setup: BenchSetup, cond: Condition,
            device_params: tuple[tuple[str, str, str], ...] = ()) -> Deck:
    """Output voltage, quiescent current, and small-signal values for the hand analysis.

    device_params: (key, ngspice device path, parameter), e.g.
    ("gm_pass", "@n.xdut.xmpass.nsg13_hv_pmos", "gm").
    """
    prints = [f'echo "ABRAIL {key} $&{path}[{param}]"' for key, path, param in device_params]
    lines = [*_deck_head("operating point", dut, cond), *_sources(dut, setup, cond), _load(cond),
             *dut.output_link(),
             *_control("op",
                       'echo "ABRAIL vout $&v(vout)"',
                       'echo "ABRAIL i_vin $&i(vin)"',
                       *prints)]
    return Deck("op", "\n".join(lines), temps_c=_at(cond), scalars=("vout", "i_vin", *(k for k, _, _ in device_params)))


def load_sweep_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """Output voltage over the whole load range of the specification, for load regulation."""
    lines = [*_deck_head("load sweep", dut, cond), *_sources(dut, setup, cond),
             "ILOAD vout 0 DC 0.1m", *dut.output_link(),
             *_control("dc ILOAD 0.1m 10m 0.1m", "wrdata load_sweep.txt v(vout) i(vin)")]
    return Deck("load_sweep", "\n".join(lines), temps_c=_at(cond), tables=("load_sweep",))


def tian_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """Loop gain by Tian's double injection at the VOUT-VSENSE probe: one voltage and one
    current injection, from which the return ratio follows with both sides' loading kept."""
    dut.loop_break()
    lines = [*_deck_head("loop gain, Tian's probe", dut, cond), *_sources(dut, setup, cond), _load(cond),
             "VPROBE vout vsense DC 0 AC 1",
             "IPROBE 0 vout DC 0 AC 0",
             *_control(AC_SWEEP,
                       "wrdata tian_v.txt v(vout) v(vsense) i(vprobe)",
                       "alter @vprobe[acmag]=0",
                       "alter @iprobe[acmag]=1",
                       AC_SWEEP,
                       "wrdata tian_i.txt v(vout) v(vsense) i(vprobe)")]
    return Deck("tian", "\n".join(lines), temps_c=_at(cond), tables=("tian_v", "tian_i"))


def lc_break_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """The second, independent reading of the loop gain: the loop opened at AC by an LC break at
    the same place as Tian's probe, and the return ratio read from the admittances of the network
    on both sides of it, so that each side keeps the other's loading.

    A huge inductor closes the loop at DC (the operating point is the closed loop's) and all but
    opens it at AC; its current is read, so it need not be wholly open. Two AC runs inject a
    current into either side of it, first into VSENSE, then into VOUT, and
    `measure.lc_break_loop_gain` reads the return ratio from the two runs' voltages and the
    inductor's current. The classic break's huge capacitor from VSENSE to a source is not used:
    the current into VSENSE through it is the difference of two large ones, and on the macro
    models of the shared case c-bench-pm the admittances read through it came out 1e-4 off, and
    the return ratio 9 % off where |T| is 0.003 (ngspice 45, 2026-12-18)."""
    dut.loop_break()
    lines = [*_deck_head("loop gain, LC break", dut, cond), *_sources(dut, setup, cond), _load(cond),
             "LBREAK vout vsense 1e9",
             "IINJS 0 vsense DC 0 AC 1",
             "IINJO 0 vout DC 0 AC 0",
             *_control(AC_SWEEP,
                       "wrdata lc_sense.txt v(vout) v(vsense) i(lbreak)",
                       "alter @iinjs[acmag]=0",
                       "alter @iinjo[acmag]=1",
                       AC_SWEEP,
                       "wrdata lc_out.txt v(vout) v(vsense) i(lbreak)")]
    return Deck("lc_break", "\n".join(lines), temps_c=_at(cond), tables=("lc_sense", "lc_out"))


def psr_ac_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    lines = [*_deck_head("PSR, small signal", dut, cond), *_sources(dut, setup, cond, "AC 1"), _load(cond),
             *dut.output_link(),
             *_control("ac dec 10 1 1e8", "wrdata psr_ac.txt v(vout)")]
    return Deck("psr_ac", "\n".join(lines), temps_c=_at(cond), tables=("psr_ac",))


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
             *_sources(dut, setup, cond, f"SIN({cond.vin_v:g} {PSR_TRAN_AMPLITUDE_V:g} {freq_hz:g})"),
             _load(cond), *dut.output_link(),
             # Tight absolute tolerances read a ripple of microvolts; reltol stays at its default,
             # with which the operating point converges by source stepping.
             ".options abstol=1e-14 vntol=1e-9 method=gear",
             *_control(*_tran(step, stop),
                       "linearize v(vout) v(vin)",
                       f"wrdata {name}.txt v(vout) v(vin)")]
    return Deck(name, "\n".join(lines), temps_c=_at(cond), tables=(name,), accepts_transient_op=True,
                max_tran_points=_max_tran_points(step, stop))


# Every edge of a transient bench is resolved by at least this many time steps: with fewer, the
# extreme of a fast response falls between the points read (a 50 ns grid read 11.5 mV of a
# 104.6 mV undershoot on a 100 ns edge).
POINTS_PER_EDGE = 20

# The undershoot row of the specification: a 1 to 5 mA step with 1 us edges.
STEP_LOW_MA = 1.0
STEP_HIGH_MA = 5.0
STEP_EDGE_S = 1e-6
STEP_AT_S = 10e-6
STEP_HOLD_S = 20e-6
STEP_TRAN_STEP_S = STEP_EDGE_S / POINTS_PER_EDGE


_TRAN_LINE = re.compile(r"^\s*tran\s+(\S+)\s+(\S+)(?:\s+\S+\s+(\S+))?", re.MULTILINE)
_PWL = re.compile(r"PWL\(([^)]*)\)", re.IGNORECASE)
_PULSE = re.compile(r"PULSE\(([^)]*)\)", re.IGNORECASE)
_SUFFIX = {"m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}


def _number(word: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([munp]?)", word)
    if not m:
        raise ValueError(f"unreadable number {word!r}")
    return float(m[1]) * _SUFFIX.get(m[2], 1.0)


def least_points_per_edge(text: str) -> float:
    """The fewest largest-steps of a deck's transient that any edge of its PWL and PULSE sources
    spans (inf for a deck without an edge). A deck without a readable transient raises."""
    tran = _TRAN_LINE.findall(text)
    if len(tran) != 1:
        raise ValueError(f"expected one transient, found {len(tran)}")
    step = _number(tran[0][2] or tran[0][0])
    least = math.inf
    for body in _PWL.findall(text):
        words = [_number(w) for w in body.split()]
        if len(words) % 2:
            raise ValueError(f"a PWL with an odd count of numbers: {body!r}")
        points = list(zip(words[::2], words[1::2]))
        for (t0, v0), (t1, v1) in zip(points, points[1:]):
            if v1 != v0:
                # Rounded: 1.1e-05 - 1e-05 is not 1e-06 in floating point.
                least = min(least, round((t1 - t0) / step, 6))
    for body in _PULSE.findall(text):
        words = [_number(w) for w in body.split()]
        if len(words) != 7:
            raise ValueError(f"a PULSE without its seven numbers: {body!r}")
        low, high, _, rise, fall, _, _ = words
        if low != high:
            least = min(least, round(rise / step, 6), round(fall / step, 6))
    return least


def pwl_step(t0: float, t1: float, edge: float, low: float, high: float, unit: str = "") -> str:
    """low, up to high over one edge at t0, and back over one edge at t1."""
    return (f"PWL(0 {low:g}{unit} {t0:g} {low:g}{unit} {t0 + edge:g} {high:g}{unit} "
            f"{t1:g} {high:g}{unit} {t1 + edge:g} {low:g}{unit})")


def load_step_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    t0, t1 = STEP_AT_S, STEP_AT_S + STEP_HOLD_S
    lines = [*_deck_head("load step", dut, cond), *_sources(dut, setup, cond),
             f"ILOAD vout 0 {pwl_step(t0, t1, STEP_EDGE_S, STEP_LOW_MA, STEP_HIGH_MA, 'm')}",
             *dut.output_link(),
             *_control(*_tran(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S), "linearize v(vout)",
                       "wrdata load_step.txt v(vout)")]
    return Deck("load_step", "\n".join(lines), temps_c=_at(cond), tables=("load_step",), accepts_transient_op=True,
                max_tran_points=_max_tran_points(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S))


# Line step: VIN from 0.3 V below the condition's VIN to 0.3 V above it and back, with 1 us
# edges (3.0 to 3.6 V at the nominal 3.3 V). The specification names the bench and gives it no
# limit; the deviation is printed.
LINE_STEP_HALF_V = 0.3
# VIN's two edges, each by the time it begins: up at STEP_AT_S, down STEP_HOLD_S later. Each is
# read from its start to the next one's (the falling edge to the record's end); a line-step
# figure names the edge it came from by that edge's start.
LINE_STEP_EDGES = {"rise": STEP_AT_S, "fall": STEP_AT_S + STEP_HOLD_S}


def line_step_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    t0, t1 = STEP_AT_S, STEP_AT_S + STEP_HOLD_S
    low, high = cond.vin_v - LINE_STEP_HALF_V, cond.vin_v + LINE_STEP_HALF_V
    lines = [*_deck_head("line step", dut, cond),
             f"VIN vin 0 {pwl_step(t0, t1, STEP_EDGE_S, low, high)}",
             *setup.lines(dut), _load(cond), *dut.output_link(),
             *_control(*_tran(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S), "linearize v(vout)",
                       "wrdata line_step.txt v(vout)")]
    return Deck("line_step", "\n".join(lines), temps_c=_at(cond), tables=("line_step",), accepts_transient_op=True,
                max_tran_points=_max_tran_points(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S))


# ---- Second readings of the transients and the noise --------------------------------------
# Each is a deck of its own, written apart from the primary one: the stimulus is a PULSE source
# where the primary's is a PWL, the integration is gear where the primary's is ngspice's default
# (trapezoidal; the start-up's is gear, so its second reading integrates by the trapezoid), and
# ngspice's own .meas statements read the extremes and their times where the primary is read by
# abrail.sim.measure from its table. abrail.sim.characterize holds each figure against its
# primary, value and time.


def pulse_step(t0: float, t1: float, edge: float, low: float, high: float, unit: str = "") -> str:
    """The waveform of pwl_step as a PULSE: low, up over one edge at t0, high until t1, back down
    over one edge, never again."""
    return (f"PULSE({low:g}{unit} {high:g}{unit} {t0:g} {edge:g} {edge:g} {t1 - t0 - edge:g} 1)")


def _meas_step(name: str, t_step: float, t0: float, t_end: float) -> list[str]:
    """.meas lines reading the output's settled level before the step at t_step and its least and
    greatest value and their times from t0 to t_end; echoed for the parser."""
    before = t_step - SETTLED_WINDOW_S
    lines = [f"meas tran {name}_pre avg v(vout) from={before:g} to={t_step:g}",
             f"meas tran {name}_min min v(vout) from={t0:g} to={t_end:g}",
             f"meas tran {name}_tmin min_at v(vout) from={t0:g} to={t_end:g}",
             f"meas tran {name}_max max v(vout) from={t0:g} to={t_end:g}",
             f"meas tran {name}_tmax max_at v(vout) from={t0:g} to={t_end:g}"]
    return lines + [f'echo "ABRAIL {name}_{k} $&{name}_{k}"' for k in MEAS_KEYS]


# The settled level before a step is read over this long (measure._settled_before reads the same span).
SETTLED_WINDOW_S = 5e-6
MEAS_KEYS = ("pre", "min", "tmin", "max", "tmax")


def load_step_meas_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """The second reading of the undershoot: the same 1 to 5 mA step as a PULSE, read by .meas."""
    t0, t1 = STEP_AT_S, STEP_AT_S + STEP_HOLD_S
    lines = [*_deck_head("load step, second reading", dut, cond), *_sources(dut, setup, cond),
             f"ILOAD vout 0 {pulse_step(t0, t1, STEP_EDGE_S, STEP_LOW_MA, STEP_HIGH_MA, 'm')}",
             *dut.output_link(), ".options method=gear",
             *_control(*_tran(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S), *_meas_step("rise", t0, t0, t1))]
    return Deck("load_step_meas", "\n".join(lines), temps_c=_at(cond), scalars=tuple(f"rise_{k}" for k in MEAS_KEYS),
                accepts_transient_op=True, max_tran_points=_max_tran_points(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S))


# The line step's second reading, all by ngspice: the settled output before VIN's first edge,
# the output's distance from it as a vector, and that distance's greatest value and its time on
# each edge and over both (the figure itself, whose time names the edge it lies on).
LINE_STEP_MEAS_KEYS = ("settled", "rise_dev", "rise_at", "fall_dev", "fall_at", "both_dev", "both_at")


def _meas_line_step(t0: float, t1: float, t_end: float) -> list[str]:
    lines = [f"meas tran settled avg v(vout) from={t0 - SETTLED_WINDOW_S:g} to={t0:g}",
             "let deviation = abs(v(vout) - settled)"]
    for name, start, stop in (("rise", t0, t1), ("fall", t1, t_end), ("both", t0, t_end)):
        lines += [f"meas tran {name}_dev max deviation from={start:g} to={stop:g}",
                  f"meas tran {name}_at max_at deviation from={start:g} to={stop:g}"]
    return lines + [f'echo "ABRAIL {k} $&{k}"' for k in LINE_STEP_MEAS_KEYS]


def line_step_meas_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """The second reading of the line step: VIN's step as a PULSE, each edge and both together
    read by .meas."""
    t0, t1 = STEP_AT_S, STEP_AT_S + STEP_HOLD_S
    low, high = cond.vin_v - LINE_STEP_HALF_V, cond.vin_v + LINE_STEP_HALF_V
    lines = [*_deck_head("line step, second reading", dut, cond),
             f"VIN vin 0 {pulse_step(t0, t1, STEP_EDGE_S, low, high)}",
             *setup.lines(dut), _load(cond), *dut.output_link(), ".options method=gear",
             *_control(*_tran(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S), *_meas_line_step(t0, t1, t1 + STEP_HOLD_S))]
    return Deck("line_step_meas", "\n".join(lines), temps_c=_at(cond), scalars=LINE_STEP_MEAS_KEYS,
                accepts_transient_op=True, max_tran_points=_max_tran_points(STEP_TRAN_STEP_S, t1 + STEP_HOLD_S))


def startup_meas_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """The second reading of the start-up time: VIN's ramp as a PULSE, trapezoidal integration,
    the output written for the second reader (measure.settled_from_crossings)."""
    lines = [*_deck_head("start-up, second reading", dut, cond),
             f"VIN vin 0 PULSE(0 {cond.vin_v:g} 0 {STARTUP_RAMP_S:g} {STARTUP_RAMP_S:g} 1 2)",
             *setup.lines(dut, STARTUP_RAMP_S), startup_load(cond), *dut.output_link(),
             f".options reltol={STARTUP_RELTOL:g} method=trap",
             *_control(*_tran(STARTUP_STEP_S, STARTUP_STOP_S, uic=True), "wrdata startup_meas.txt v(vout)")]
    return Deck("startup_meas", "\n".join(lines), temps_c=_at(cond), tables=("startup_meas",),
                max_tran_points=_max_tran_points(STARTUP_STEP_S, STARTUP_STOP_S))


def noise_density_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """The second reading of the output noise: the density at VOUT over the band, 50 points a
    decade, with the load's source named as the input (the output's noise does not depend on
    which source is named); integrated by abrail.sim.measure, not by ngspice."""
    lo, hi = NOISE_BAND_HZ
    lines = [*_deck_head("output noise density, second reading", dut, cond), *_sources(dut, setup, cond),
             f"ILOAD vout 0 DC {cond.load_ma:g}m AC 1", *dut.output_link(),
             *_control(f"noise v(vout) iload dec 50 {lo:g} {hi:g}", "setplot noise1",
                       "wrdata noise_density.txt onoise_spectrum")]
    return Deck("noise_density", "\n".join(lines), temps_c=_at(cond), tables=("noise_density",))


# The closed loop's response to a small kick, the second reading of stability: a triangle of
# current into VOUT, one edge up and one edge down, of KICK_CHARGE_C in all (2 mV on the 49 pF
# output of ldo_core, of which the loop lets through a peak of 0.08 to 1 mV: small signal). Its
# spectrum is flat to about 1/(4 edge) and has its first null at 1/edge; a pole pair that grows
# at any frequency grows from the residue too.
# At the times below (`KickTiming()`): the kick comes after 2 us, and the output is read as
# settled over the second of them: the transient leaves ngspice's operating point with a
# start-up wobble of up to 20 uV that is under 0.05 uV 0.7 us later (ff -40 degC, 0.1 mA,
# schematic). The window after the kick is five times the longest settling to 0.1 % seen on
# ldo_core (0.73 us, ss 125 degC, 10 mA, extracted netlist). Both measured on 2026-12-17,
# ngspice 45.
KICK_AT_S = 2e-6
KICK_SETTLED_S = 1e-6
KICK_EDGE_S = 40e-9
KICK_CHARGE_C = 1e-13
KICK_WINDOW_S = 4e-6
# The times above are stretched for a loop slower than they can read, and the edge shortened for
# one faster, by counts of periods of the loop's own unity crossings (Tian's), so that any loop
# is kicked alike; a loop whose crossings all lie between 2 and 10 MHz is kicked at the times
# above. The record after the kick holds at least KICK_PERIODS periods of the slowest crossing:
# `kick_response` needs a quarter of it to hold the slowest oscillation it sees, which rings near
# a crossing (a quarter of 8 periods is 2 of them). The edge is stretched with the record, but no
# more than the fastest crossing alone would stretch it, which keeps the kick's spectrum flat to
# 25 / 8 = 3.1 times that crossing; and it spans at most KICK_EDGE_PERIODS of the fastest
# crossing's period, so that an oscillation near it holds 20 / 0.4 = 50 time steps a period.
KICK_PERIODS = 8
KICK_EDGE_PERIODS = 0.4


@dataclass(frozen=True)
class KickTiming:
    """The kick bench's times: those above, stretched by `scale` for a loop slower than they can
    read, with the kick's edges (and the time step, POINTS_PER_EDGE of them an edge) scaled by
    `edge_scale`, at most `scale`."""
    scale: float = 1.0
    edge_scale: float = 1.0

    def __post_init__(self):
        if not (math.isfinite(self.scale) and self.scale >= 1.0 and 0.0 < self.edge_scale <= self.scale):
            raise ValueError(f"kick timing: need 1 <= scale ({self.scale}) and 0 < edge scale "
                             f"({self.edge_scale}) <= scale")

    @property
    def at_s(self) -> float:
        return KICK_AT_S * self.scale

    @property
    def settled_s(self) -> float:
        return KICK_SETTLED_S * self.scale

    @property
    def edge_s(self) -> float:
        return KICK_EDGE_S * self.edge_scale

    @property
    def stop_s(self) -> float:
        return self.at_s + KICK_WINDOW_S * self.scale

    @property
    def step_s(self) -> float:
        return self.edge_s / POINTS_PER_EDGE


def kick_timing(crossings_hz) -> KickTiming:
    """The kick's times for a loop with these unity crossings (see KICK_PERIODS)."""
    freqs = [float(f) for f in crossings_hz]
    if not freqs or not all(math.isfinite(f) and f > 0 for f in freqs):
        raise ValueError(f"kick timing: unity crossings must be positive frequencies, got {freqs}")
    slowest, fastest = min(freqs), max(freqs)

    def stretch(f: float) -> float:
        return max(1.0, KICK_PERIODS / (f * KICK_WINDOW_S))

    shortest_edge = KICK_EDGE_PERIODS / (fastest * KICK_EDGE_S)
    return KickTiming(stretch(slowest), min(stretch(fastest), shortest_edge))


# The kick's times are written to this many digits: a stretched edge is no round number, and at
# six digits its 20 steps came out 19.98.
KICK_DIGITS = 12


def kick_deck(dut: DutView, setup: BenchSetup, cond: Condition, timing: KickTiming = KickTiming()) -> Deck:
    edge = timing.edge_s
    peak = KICK_CHARGE_C / edge
    t0 = timing.at_s
    n = KICK_DIGITS
    lines = [*_deck_head("closed loop, small kick", dut, cond), *_sources(dut, setup, cond), _load(cond),
             *dut.output_link(),
             f"IKICK 0 vout PWL(0 0 {t0:.{n}g} 0 {t0 + edge:.{n}g} {peak:.{n}g} {t0 + 2 * edge:.{n}g} 0)",
             *_control(*_tran(timing.step_s, timing.stop_s, digits=n), "linearize v(vout)",
                       "wrdata kick.txt v(vout)")]
    return Deck("kick", "\n".join(lines), temps_c=_at(cond), tables=("kick",),
                max_tran_points=_max_tran_points(timing.step_s, timing.stop_s))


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
# Over the grid this was not enough: at 150 conditions (every MOS corner at five temperatures,
# both ends of the load, three VIN) the schematic's start-up stopped with "Timestep too small" at
# the bias node as VIN passed 1 to 1.7 V, at fs 0 degC 10 mA with the ideal bias source, at ff
# 0 degC 0.1 mA and sf -40 degC 10 mA with the bias of compliance (BIAS_KNEE_V), at sf -40 degC
# 10 mA, 3.0 V with gear integration and the ideal bias; each converged when anything at all
# was changed, rounding again. With both gear and the compliance no start-up stopped: none of
# the 150 on the schematic, none of the 150 on the extracted netlist, none of 120 orderings of the
# extracted netlist (ff -40 degC and tt 27 degC at 0.1 mA, ss 125 degC at 10 mA). Measured on
# 2026-12-17, ngspice 45.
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
             *setup.lines(dut, STARTUP_RAMP_S), startup_load(cond), *dut.output_link(),
             f".options reltol={STARTUP_RELTOL:g} method=gear",
             *_control(*_tran(STARTUP_STEP_S, STARTUP_STOP_S, uic=True), "linearize v(vout) i(vin)",
                       "wrdata startup.txt v(vout) i(vin)")]
    return Deck("startup", "\n".join(lines), temps_c=_at(cond), tables=("startup",),
                max_tran_points=_max_tran_points(STARTUP_STEP_S, STARTUP_STOP_S))


NOISE_BAND_HZ = (10.0, 1e6)


def noise_deck(dut: DutView, setup: BenchSetup, cond: Condition) -> Deck:
    """Integrated output noise over the band, with noiseless bench sources."""
    lo, hi = NOISE_BAND_HZ
    lines = [*_deck_head("output noise", dut, cond), *_sources(dut, setup, cond, "AC 1"), _load(cond),
             *dut.output_link(),
             *_control(f"noise v(vout) vin dec 20 {lo:g} {hi:g}", "setplot noise2",
                       'echo "ABRAIL onoise_total $&onoise_total"')]
    return Deck("noise", "\n".join(lines), temps_c=_at(cond), scalars=("onoise_total",))
