"""bandgap: the npn13G2 reference of the regulator, with its own CMOS bias and a 4-bit trim.

After the reference paper ("A full on-chip CMOS low-dropout voltage regulator with VCCS
compensation", section 3.1 and its equation 9): two stacked delta-VBE stages. Stack A is two
unit npn13G2 in series, each diode-connected; stack B is two eight-unit arrays in series with
R0 under them. One cascoded PMOS mirror feeds both stacks with the same current (n = 1); the
units of stack B run at an eighth of the current density (m = 8), so an amplifier that holds
the two stacks' tops equal puts

    I R0 = 2 VT ln(m n)

across R0. The same mirror feeds R1 and Q4, which gives the paper's bracket
VBE4 + I R1 = VBE4 + 2 VT (R1/R0) ln(mn). The paper used vertical PNPs with their collectors in
the substrate; npn13G2 has its collector free, so each npn is diode-connected from collector
and base to emitter and the stacks stand on ground. Two stages halve R1/R0 for the same
temperature slope, which halves how much of the amplifier's offset reaches the output (the
paper's reason for the structure).

The output. ldo_core takes 0.6 V at VREF (its divider is 1:1). The bracket of npn13G2 at zero
temperature coefficient is near 1.04 V (1.036 V by the design step), not 1.2 V: the model's
activation energy is 1.056 eV (the SiGe base narrows the gap). A divider from VBG to ground gives VREF; the divider loads
VBG, and with every resistor of one material the loaded node still follows the equation:

    VREF = c (VBE4 + I R1),  c = Rb / (R1 + Rt + Rb)

(KCL at VBG: the mirror's I splits into R1 + Q4 and Rt + Rb). c is a ratio of rppd units, so
it holds over corners and temperature. Why a tap rather than VBG itself or ldo_core's divider
retargeted: ldo_core keeps the 0.6 V it was signed off with, and the bandgap's noise reaches
VOUT scaled by c / beta = 2c, the same as VBG would through a retargeted divider (beta = 0.86);
what the tap adds is the divider's own thermal noise, which CF (a cap_cmim on VREF) filters
with the tap's resistance, and CF filters the core's noise and ripple above its corner too.
A retargeted divider would raise ldo_core's loop gain and move its crossover, a re-design of
its compensation that belongs with the regulator whole.

Bias. An rhigh resistor from VIN and a cascoded mirror of the core both feed two stacked NMOS
diodes: the lower biases the amplifier's tail and the cascode bias, the upper (two VGS) is the
gate of the start-up device. The resistor keeps the amplifier alive while the core is at zero;
the mirror carries most of the bias current once it runs, so VIN moves it little. IBIAS sources
a PTAT 2 uA (at 27 degC, typical) from a cascoded mirror into ldo_core's IBIAS pin.

Start-up. N_START pulls the mirror's gate line down from the top of stack A, gated by the two
VGS of the bias stack: with the core at zero, stack A's top sits at ground and the device is on;
once the core runs, stack A's top (two VBE) sits above its gate less a threshold and it carries
no current. It draws nothing once started; the resistor branch is the amplifier's bias.

Trim. R1's lowest units are four binary groups (1, 2, 4, 8 units), each shorted by an hv NMOS
switch whose gate is pulled to VIN by a 100 nA mirror and to ground by an NMOS on its trim pin
(1.2 V logic of the trim register; a bit at 1 opens the switch and adds its group to R1). A
trim of R1 is a trim of the PTAT slope: the npn13G2 area mismatch (10 % per instance) and the
mirror's mismatch both scale the PTAT term, so one room-temperature trim of R1 also corrects the
slope they cause; a trim of the output's scale would leave it.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

from abrail.devices import CMIM_F_PER_UM2, Device, MimCap, MosKind, MosSize, Npn, Resistor, ResKind, subckt

NAME = "bandgap"
TRIM_PINS = ("TRIM0", "TRIM1", "TRIM2", "TRIM3")
PINS = ("VIN", "GND", "VREF", "VBG", "IBIAS") + TRIM_PINS
# Nets a designer reads: the tops of the two stacks, the mirror's gate line (the amplifier's
# output), the cascode bias, Q4's diode, the start-up gate.
STACK_A = "na"
STACK_B = "nb"
GATE_LINE = "pg"
CASCODE = "pc"
Q4_NODE = "nq4"
R0_TOP = "nr"
START_GATE = "nbias2"

# The specification's output row is 1.20 V; ldo_core's divider halves it (its beta).
VREF_TARGET_V = 0.6
# Boltzmann's constant over the electron charge.
K_OVER_Q = 1.380649e-23 / 1.602176634e-19


@dataclass(frozen=True)
class BandgapParams:
    # The npn ratio: the large devices are `array` unit instances (m); the mirror feeds both
    # stacks alike (n = 1).
    array: int = 8
    # Every resistor that sets VREF is rppd of one width: R0, R1 and its trim groups of the short
    # unit, the divider of the long unit with short units for its fine part.
    unit_w: float = 1.0
    unit_l: float = 4.2
    long_l: float = 84.0
    r0_units: int = 12
    r1_units: int = 27
    trim_bits: int = 4
    default_code: int = 8
    rt_long: int = 17
    rt_fine: int = 2
    rb_long: int = 26
    rb_fine: int = 2
    # Mirrors: the core's unit (stack A, stack B, the R1 branch), its cascode, the IBIAS output,
    # the feed of the bias stack, the level shifters' pull-ups, the start-up gate's.
    p_mirror: MosSize = MosSize(10, 10)
    p_cascode: MosSize = MosSize(10, 1)
    p_ibias: MosSize = MosSize(2.6, 10)
    p_ibias_cascode: MosSize = MosSize(2.6, 1)
    p_bias_feed: MosSize = MosSize(2.5, 10)
    p_bias_feed_cascode: MosSize = MosSize(2.5, 1)
    p_level: MosSize = MosSize(0.5, 40)
    # Amplifier: NMOS pair on the stacks' tops, PMOS mirror load, NMOS tail.
    n_pair: MosSize = MosSize(20, 2)
    p_load: MosSize = MosSize(4, 8)
    n_tail: MosSize = MosSize(10, 2)
    # Bias stack, its resistor (rhigh, from VIN), the cascode bias.
    n_bias: MosSize = MosSize(20, 2)
    r_bias_w: float = 0.5
    r_bias_l: float = 700.0
    n_cascode_bias: MosSize = MosSize(2.5, 2)
    p_cascode_bias: MosSize = MosSize(0.5, 40)
    # Start-up device; trim switches and their pull-downs.
    n_start: MosSize = MosSize(0.5, 4)
    n_switch: MosSize = MosSize(50, 0.5, 5)
    n_level: MosSize = MosSize(1, 1)
    # Compensation on the gate line (to VIN, so the gates follow supply ripple) and the VREF filter.
    cc_side: float = 26.0
    cf_side: float = 58.0

    def __post_init__(self):
        if self.array < 2:
            raise ValueError("the large npn devices need at least two units")
        if not 0 <= self.default_code < 2 ** self.trim_bits:
            raise ValueError(f"default code {self.default_code} is not a {self.trim_bits}-bit code")
        if min(self.r0_units, self.r1_units, self.rt_long + self.rt_fine, self.rb_long + self.rb_fine) < 1:
            raise ValueError("every resistor needs at least one unit")

    @property
    def mn(self) -> float:
        """The current-density ratio of the stacks: m = array, n = 1."""
        return float(self.array)

    def r1_units_at(self, code: int) -> int:
        if not 0 <= code < 2 ** self.trim_bits:
            raise ValueError(f"code {code} is not a {self.trim_bits}-bit code")
        return self.r1_units + code

    @property
    def cc_farad(self) -> float:
        return self.cc_side ** 2 * CMIM_F_PER_UM2

    @property
    def cf_farad(self) -> float:
        return self.cf_side ** 2 * CMIM_F_PER_UM2


def _mos(name: str, kind: MosKind, d: str, g: str, s: str, b: str, size: MosSize):
    return size.mos(name, kind, d, g, s, b)


def _npn(name: str, c: str, b: str, e: str) -> Npn:
    # Self-heating off: each npn dissipates under 10 uW here, 0.1 K through the model's thermal
    # resistance (about 11 K/mW for one unit). With it on, ngspice stopped ("The temperature
    # limiting function received NaN", then "timestep too small") in 3 to 28 of the 45 corners'
    # 1 ms start-ups, on other corners for each time step and gmin tried, as the core woke with
    # VIN near 1.4 V; with it off none did (2026-12-17, ngspice 45).
    return Npn(name, c, b, e, "GND", self_heating=False)


def _chain(prefix: str, top: str, bottom: str, count: int, w: float, l: float,
           inner: str | None = None) -> list[Resistor]:
    """`count` rppd units in series from top to bottom, inner nodes named after the prefix."""
    inner = inner or prefix.lower()
    nodes = [top, *(f"{inner}{i}" for i in range(1, count)), bottom]
    return [Resistor(f"{prefix}{i + 1}", ResKind.RPPD, nodes[i], nodes[i + 1], "GND", w, l) for i in range(count)]


def devices(p: BandgapParams, opamp_out: str = GATE_LINE) -> tuple[Device, ...]:
    """Every device of the block. `opamp_out` names the amplifier's output net: the gate line
    itself in the block, another net where the loop-gain bench breaks the loop there."""
    N, P = MosKind.HV_NMOS, MosKind.HV_PMOS
    pg, pc = GATE_LINE, CASCODE
    devs: list[Device] = [
        # the core's mirror, cascoded: stack A, stack B, the R1 branch, IBIAS, the bias feed
        _mos("P_A", P, "sa", pg, "VIN", "VIN", p.p_mirror),
        _mos("P_AC", P, STACK_A, pc, "sa", "VIN", p.p_cascode),
        _mos("P_B", P, "sb", pg, "VIN", "VIN", p.p_mirror),
        _mos("P_BC", P, STACK_B, pc, "sb", "VIN", p.p_cascode),
        _mos("P_4", P, "s4", pg, "VIN", "VIN", p.p_mirror),
        _mos("P_4C", P, "VBG", pc, "s4", "VIN", p.p_cascode),
        _mos("P_I", P, "si", pg, "VIN", "VIN", p.p_ibias),
        _mos("P_IC", P, "IBIAS", pc, "si", "VIN", p.p_ibias_cascode),
        _mos("P_F", P, "sf", pg, "VIN", "VIN", p.p_bias_feed),
        _mos("P_FC", P, START_GATE, pc, "sf", "VIN", p.p_bias_feed_cascode),
        # stack A: two unit npn; stack B: two arrays of `array` units, R0 under them
        _npn("QA2", STACK_A, STACK_A, "na1"),
        _npn("QA1", "na1", "na1", "GND"),
    ]
    devs += [_npn(f"QB2_{i + 1}", STACK_B, STACK_B, "nb1") for i in range(p.array)]
    devs += [_npn(f"QB1_{i + 1}", "nb1", "nb1", "nr") for i in range(p.array)]
    devs += _chain("R0_", "nr", "GND", p.r0_units, p.unit_w, p.unit_l, inner="nr")
    # R1: the fixed units from VBG, then the trim groups (largest first) down to Q4
    groups = [2 ** k for k in range(p.trim_bits)][::-1]
    tops = ["r1t"] + [f"r1g{k}" for k in range(p.trim_bits - 1, 0, -1)]
    bottoms = tops[1:] + [Q4_NODE]
    devs += _chain("R1_", "VBG", "r1t", p.r1_units, p.unit_w, p.unit_l)
    for k, size, top, bottom in zip(range(p.trim_bits - 1, -1, -1), groups, tops, bottoms):
        devs += _chain(f"RT{k}_", top, bottom, size, p.unit_w, p.unit_l, inner=f"rt{k}_")
        devs += [_mos(f"S_T{k}", N, top, f"x{k}", bottom, "GND", p.n_switch),
                 _mos(f"N_LS{k}", N, f"x{k}", f"TRIM{k}", "GND", "GND", p.n_level),
                 _mos(f"P_LS{k}", P, f"x{k}", pg, "VIN", "VIN", p.p_level)]
    devs.append(_npn("Q4", Q4_NODE, Q4_NODE, "GND"))
    # the divider to VREF: long units, then the fine short units
    devs += _chain("RDT_", "VBG", "dt" if p.rt_fine else "VREF", p.rt_long, p.unit_w, p.long_l)
    if p.rt_fine:
        devs += _chain("RDTF_", "dt", "VREF", p.rt_fine, p.unit_w, p.unit_l)
    devs += _chain("RDB_", "VREF", "db" if p.rb_fine else "GND", p.rb_long, p.unit_w, p.long_l)
    if p.rb_fine:
        devs += _chain("RDBF_", "db", "GND", p.rb_fine, p.unit_w, p.unit_l)
    devs += [
        MimCap("CF", "VREF", "GND", p.cf_side, p.cf_side),
        # amplifier: the pair senses the stacks' tops; its output drives the gate line
        _mos("N_INB", N, "d1", STACK_B, "tail", "GND", p.n_pair),
        _mos("N_INA", N, opamp_out, STACK_A, "tail", "GND", p.n_pair),
        _mos("P_L1", P, "d1", "d1", "VIN", "VIN", p.p_load),
        _mos("P_L2", P, opamp_out, "d1", "VIN", "VIN", p.p_load),
        _mos("N_TAIL", N, "tail", "nbias1", "GND", "GND", p.n_tail),
        MimCap("CC", pg, "VIN", p.cc_side, p.cc_side),
        # bias stack fed by the resistor and by the core's mirror (P_F above)
        Resistor("RBIAS", ResKind.RHIGH, "VIN", START_GATE, "GND", p.r_bias_w, p.r_bias_l),
        _mos("N_B2", N, START_GATE, START_GATE, "nbias1", "GND", p.n_bias),
        _mos("N_B1", N, "nbias1", "nbias1", "GND", "GND", p.n_bias),
        _mos("N_CB", N, pc, "nbias1", "GND", "GND", p.n_cascode_bias),
        _mos("P_CB", P, pc, pc, "VIN", "VIN", p.p_cascode_bias),
        # start-up
        _mos("N_START", N, pg, START_GATE, STACK_A, "GND", p.n_start),
    ]
    return tuple(devs)


# The layout is the next issue's: the block has no placement yet.
placement = None


def netlist(p: BandgapParams | None = None, opamp_out: str = GATE_LINE, name: str = NAME,
            extra_pins: tuple[str, ...] = ()) -> str:
    """The ngspice subcircuit. The loop-gain bench asks for the amplifier's output as a pin of
    its own (`opamp_out`, listed in `extra_pins`); the block itself has none."""
    return subckt(name, PINS + extra_pins, devices(p or BandgapParams(), opamp_out), "BandgapParams")


# ---- The equation as code ------------------------------------------------------------------

def thermal_voltage(temp_c: float) -> float:
    return K_OVER_Q * (temp_c + 273.15)


def bracket(vbe4: float, temp_c: float, r1_over_r0: float, mn: float) -> float:
    """The reference paper's equation 9: VBE4 + 2 VT (R1/R0) ln(mn)."""
    return vbe4 + 2.0 * thermal_voltage(temp_c) * r1_over_r0 * math.log(mn)


def vref_equation(vbe4: float, temp_c: float, r1_over_r0: float, mn: float, tap: float) -> float:
    """VREF = c times equation 9, c the divider's ratio Rb / (R1 + Rt + Rb)."""
    return tap * bracket(vbe4, temp_c, r1_over_r0, mn)


def ptat_slope(mn: float) -> float:
    """The slope of I R0 = 2 VT ln(mn) by the equation: 2 (k/q) ln(mn), in V/K."""
    return 2.0 * K_OVER_Q * math.log(mn)


def r1_over_r0_for_ztc(dvbe4_dt: float, dir0_dt: float) -> float:
    """R1/R0 that zeroes the bracket's slope at the temperature of the slopes given:
    dVBE4/dT + (R1/R0) d(I R0)/dT = 0 (I R1 = (R1/R0) I R0, R1 and R0 of one material).
    d(I R0)/dT is the equation's 2 (k/q) ln(mn) (`ptat_slope`) for an ideal npn and amplifier;
    the design takes it as the core delivers it (the model's emission coefficient, 1.018, and the
    amplifier's offset add to it), and dVBE4/dT as Q4 has it at the current it carries."""
    if dvbe4_dt >= 0:
        raise ValueError(f"dVBE/dT = {dvbe4_dt:g} V/K: a base-emitter voltage falls with temperature")
    if dir0_dt <= 0:
        raise ValueError(f"d(I R0)/dT = {dir0_dt:g} V/K: the core's current is not PTAT")
    return -dvbe4_dt / dir0_dt


def trim_step_v(p: BandgapParams, temp_c: float = 27.0) -> float:
    """One trim unit's step of VREF by the equation: dVREF/dR1 = c I4 (KCL at VBG), with
    I R_u = 2 VT ln(mn) / (R0's units) and I4 = I - VBG / Rd, VBG = (VREF_TARGET / c) Rd / (R1 + Rd).
    Resistances in short units, a long unit counted by its length (the heads of the units,
    about 5 % of a short one, are left out: the step is a design figure, not a reading)."""
    long_units = p.long_l / p.unit_l
    r1 = p.r1_units_at(p.default_code)
    rt = p.rt_long * long_units + p.rt_fine
    rb = p.rb_long * long_units + p.rb_fine
    c = rb / (r1 + rt + rb)
    i_ru = 2.0 * thermal_voltage(temp_c) * math.log(p.mn) / p.r0_units   # I times one short unit, V
    vbg = (VREF_TARGET_V / c) * (rt + rb) / (r1 + rt + rb)
    i4_over_i = 1.0 - vbg / ((rt + rb) * i_ru)
    return c * i_ru * i4_over_i
