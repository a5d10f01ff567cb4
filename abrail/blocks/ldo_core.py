"""ldo_core: the regulator loop of the capless LDO.

The loop of the reference paper ("A full on-chip CMOS low-dropout voltage regulator with VCCS
compensation", sections 2.1 and 3.2): a folded-cascode error amplifier with a PMOS input pair
on sg13_hv devices drives the gate of an sg13_hv_pmos pass device; a divider of rhigh
segments feeds VSENSE back to the amplifier; a VCCS (an NMOS source follower on VSENSE that
drives C2, and a cascoded 1:2 PMOS mirror) injects a current proportional to sC2*vout into
the folded node `fold`; about 50 pF of cap_cmim holds VOUT.

Two elements go beyond the paper's figure. A 0.86 pF cap_cmim CM from the gate to VOUT adds
to the pass device's own Cgd (equation 4's C_gdp): without it the loop oscillates at 10 mA
(phase margin -43 degrees by Tian's probe at tt 27 C, 10 mA, on a copy of this netlist without
CM; ngspice 45, commit bb646c6, 2026-12-17), and the only other way to stability was a far
weaker input pair, whose offset would grow with every current error. A replica of the VCCS
without C2 puts the same DC current into the other folded node, so that the VCCS's bias leaves
no systematic offset (without the replica's six devices the op bench puts VOUT at 0.88 V at
tt 27 C, 0.1 mA, in the same run).

VOUT (the pass device and the output capacitor) and VSENSE (the divider and the VCCS input)
are separate pins, joined at the load: the bench closes the loop between them through its
probe, and a tile ties them with a Kelvin connection. IBIAS takes a bias current into a
diode-connected NMOS; the bandgap block will supply it later.

Every element is a kit device: no ideal source or element stays in the block.
"""
from __future__ import annotations

from dataclasses import dataclass

from abrail.devices import CMIM_F_PER_UM2, Device, MimCap, MosKind, MosSize, Resistor, ResKind, subckt
from abrail.layout.block import Block, PinUse, Placement, Row
from abrail.sim.benches import BenchSetup
from abrail.sim.corners import LOAD_MAX_MA
from abrail.spec import row_by_id, unit_scale

NAME = "ldo_core"
PINS = ("VIN", "VOUT", "VSENSE", "VREF", "GND", "IBIAS")
# Nets a designer reads in every view: the feedback tap, the folded node that takes the VCCS
# current, and the pass-device gate.
FB = "fb"
FOLD = "fold"
GATE = "gate"

# The specification's first paragraph: "about 50 pF of cap_cmim" at the output.
COUT_TARGET_F = 50e-12
COUT_WINDOW = 0.1


@dataclass(frozen=True)
class LdoCoreParams:
    # Bias: IBIAS into a diode NMOS; mirrors make the PMOS bias and the two cascode biases.
    n_bias: MosSize = MosSize(4, 8)
    n_pbias: MosSize = MosSize(4, 8)
    p_bias: MosSize = MosSize(8, 2)
    p_cbn: MosSize = MosSize(4, 2)
    n_cbd: MosSize = MosSize(0.5, 8)
    n_cbp: MosSize = MosSize(2, 8)
    p_cbd: MosSize = MosSize(1, 2)
    # Error amplifier: PMOS input pair, NMOS folding sinks and cascodes, PMOS cascoded mirror.
    p_tail: MosSize = MosSize(24, 2, 2)
    p_in: MosSize = MosSize(40, 2, 4)
    n_fold: MosSize = MosSize(21, 8, 2)
    n_casc: MosSize = MosSize(4, 1)
    p_load: MosSize = MosSize(16, 2, 2)
    p_load_casc: MosSize = MosSize(16, 1, 2)
    # VCCS: source follower on VSENSE, its bias sink, cascoded PMOS mirror of ratio 1:2 into
    # fold; a replica without C2 puts the same DC current into foldb, so the VCCS's DC current
    # leaves no systematic offset.
    n_follower: MosSize = MosSize(28, 1, 2)
    n_follower_bias: MosSize = MosSize(5.4, 8)
    p_vccs_in: MosSize = MosSize(8, 2)
    p_vccs_in_casc: MosSize = MosSize(4, 0.5)
    p_vccs_out: MosSize = MosSize(16, 2, 2)
    p_vccs_out_casc: MosSize = MosSize(8, 0.5, 2)
    # Pass device.
    pass_device: MosSize = MosSize(400, 0.5, 40)
    # Divider: equal rhigh segments above and below the tap fb.
    divider_w: float = 2.0
    divider_l: float = 70.0
    divider_segments: int = 4
    # C2 of the VCCS, the Miller capacitor beside the pass device's own Cgd, the output capacitor.
    c2_side: float = 23.0
    miller_side: float = 24.0
    cout_side: float = 74.0
    cout_count: int = 6
    # The bench's values for this block (the bandgap and the bias block come later).
    vref_v: float = 0.6
    ibias_ua: float = 2.0

    def __post_init__(self):
        if self.divider_segments < 1:
            raise ValueError("the divider needs at least one segment a side")
        cout = self.cout_count * self.cout_side ** 2 * CMIM_F_PER_UM2
        if abs(cout / COUT_TARGET_F - 1) > COUT_WINDOW:
            raise ValueError(f"the output capacitor is {cout * 1e12:.1f} pF, not about 50 pF")
        if not 0.0 < self.vref_v < 1.2:
            raise ValueError("VREF must lie below the output voltage")
        if abs(self.vref_v / self.beta - 1.2) > 1e-9:
            raise ValueError("VREF / beta must be the specification's 1.20 V")

    @property
    def beta(self) -> float:
        """The divider's ratio by design: equal segments above and below the tap."""
        return 0.5

    @property
    def vccs_mirror_ratio(self) -> float:
        return self.p_vccs_out.w / self.p_vccs_in.w

    @property
    def c2_farad(self) -> float:
        return self.c2_side ** 2 * CMIM_F_PER_UM2

    @property
    def miller_farad(self) -> float:
        return self.miller_side ** 2 * CMIM_F_PER_UM2

    @property
    def cout_farad(self) -> float:
        return self.cout_count * self.cout_side ** 2 * CMIM_F_PER_UM2

    def bench_setup(self) -> BenchSetup:
        return BenchSetup(vref_v=self.vref_v, ibias_ua=self.ibias_ua, ibias_into_block=True)


def _mos(name: str, kind: MosKind, d: str, g: str, s: str, b: str, size: MosSize):
    return size.mos(name, kind, d, g, s, b)


def devices(p: LdoCoreParams) -> tuple[Device, ...]:
    N, P = MosKind.HV_NMOS, MosKind.HV_PMOS
    devs: list[Device] = [
        # bias
        _mos("N_BIAS", N, "IBIAS", "IBIAS", "GND", "GND", p.n_bias),
        _mos("N_PB", N, "vbp", "IBIAS", "GND", "GND", p.n_pbias),
        _mos("P_BIAS", P, "vbp", "vbp", "VIN", "VIN", p.p_bias),
        _mos("P_CBN", P, "vbnc", "vbp", "VIN", "VIN", p.p_cbn),
        _mos("N_CBD", N, "vbnc", "vbnc", "GND", "GND", p.n_cbd),
        _mos("N_CBP", N, "vbpc", "IBIAS", "GND", "GND", p.n_cbp),
        _mos("P_CBD", P, "vbpc", "vbpc", "VIN", "VIN", p.p_cbd),
        # folded-cascode error amplifier; VREF on the side whose folded node feeds the output
        _mos("P_TAIL", P, "tail", "vbp", "VIN", "VIN", p.p_tail),
        _mos("P_IN1", P, FOLD, "VREF", "tail", "tail", p.p_in),
        _mos("P_IN2", P, "foldb", FB, "tail", "tail", p.p_in),
        _mos("N_F1", N, FOLD, "IBIAS", "GND", "GND", p.n_fold),
        _mos("N_F2", N, "foldb", "IBIAS", "GND", "GND", p.n_fold),
        _mos("N_CASC1", N, GATE, "vbnc", FOLD, "GND", p.n_casc),
        _mos("N_CASC2", N, "nmir", "vbnc", "foldb", "GND", p.n_casc),
        _mos("P_LOAD1", P, "pl1", "nmir", "VIN", "VIN", p.p_load),
        _mos("P_LOAD2", P, "pl2", "nmir", "VIN", "VIN", p.p_load),
        _mos("P_LCASC1", P, GATE, "vbpc", "pl1", "VIN", p.p_load_casc),
        _mos("P_LCASC2", P, "nmir", "vbpc", "pl2", "VIN", p.p_load_casc),
        # VCCS: the follower on VSENSE drives C2; its drain current, mirrored, goes into fold
        _mos("N_SF", N, "vmir", "VSENSE", "nc2", "GND", p.n_follower),
        _mos("N_SFB", N, "nc2", "IBIAS", "GND", "GND", p.n_follower_bias),
        MimCap("C2", "nc2", "GND", p.c2_side, p.c2_side),
        _mos("P_VM1", P, "pv1", "vmir", "VIN", "VIN", p.p_vccs_in),
        _mos("P_VC1", P, "vmir", "vbpc", "pv1", "VIN", p.p_vccs_in_casc),
        _mos("P_VM2", P, "pv2", "vmir", "VIN", "VIN", p.p_vccs_out),
        _mos("P_VC2", P, FOLD, "vbpc", "pv2", "VIN", p.p_vccs_out_casc),
        # the VCCS's DC replica, without C2, into foldb
        _mos("N_SFR", N, "vmirr", "VSENSE", "nc2r", "GND", p.n_follower),
        _mos("N_SFBR", N, "nc2r", "IBIAS", "GND", "GND", p.n_follower_bias),
        _mos("P_VMR1", P, "pvr1", "vmirr", "VIN", "VIN", p.p_vccs_in),
        _mos("P_VCR1", P, "vmirr", "vbpc", "pvr1", "VIN", p.p_vccs_in_casc),
        _mos("P_VMR2", P, "pvr2", "vmirr", "VIN", "VIN", p.p_vccs_out),
        _mos("P_VCR2", P, "foldb", "vbpc", "pvr2", "VIN", p.p_vccs_out_casc),
        # pass device, and the Miller capacitor beside its Cgd
        _mos("PASS", P, "VOUT", GATE, "VIN", "VIN", p.pass_device),
        MimCap("CM", GATE, "VOUT", p.miller_side, p.miller_side),
    ]
    n = p.divider_segments
    top = ["VSENSE", *(f"rt{i}" for i in range(1, n)), FB]
    bottom = [FB, *(f"rb{i}" for i in range(1, n)), "GND"]
    devs += [Resistor(f"TOP{i + 1}", ResKind.RHIGH, top[i], top[i + 1], "GND", p.divider_w, p.divider_l)
             for i in range(n)]
    devs += [Resistor(f"BOT{i + 1}", ResKind.RHIGH, bottom[i], bottom[i + 1], "GND", p.divider_w, p.divider_l)
             for i in range(n)]
    devs += [MimCap(f"OUT{i + 1}", "VOUT", "GND", p.cout_side, p.cout_side) for i in range(p.cout_count)]
    return tuple(devs)


# Supply nets: wide tracks and spines to every device on them (widths in um).
WIDE_NETS = (("VIN", 5.0), ("VOUT", 5.0), ("GND", 3.0))
# The load's full current, and on VIN the most the block may draw besides it (the quiescent-
# current row's limit): the pass device's straps and buses, and its TopMetal1 to the VIN and
# VOUT pins, are sized for them (abrail.layout.supply).
_IQ = row_by_id("iq_total")
CURRENTS = (("VIN", LOAD_MAX_MA + float(_IQ.limit * unit_scale(_IQ.unit, "mA"))), ("VOUT", LOAD_MAX_MA))


def placement(p: LdoCoreParams) -> Placement:
    n = p.divider_segments
    # Three output capacitors a row, and the divider in two rows of equal segments, keep the
    # block near square: in one row each, the same generator draws it 618 um wide and 0.131 mm2
    # (the gds step on a copy with one row each, commit bb646c6, 2026-12-17). The pass device's
    # row is the top one: its TopMetal1 rises straight to the VIN and VOUT pins at the top edge,
    # over no MIM cap.
    half = p.cout_count // 2
    return Placement(rows=(
        Row(tuple(f"OUT{i + 1}" for i in range(half)) + ("C2",)),
        Row(tuple(f"OUT{i + 1}" for i in range(half, p.cout_count)) + ("CM",)),
        Row(("P_BIAS", "P_CBN", "P_CBD", "P_TAIL", "P_IN1", "P_IN2", "P_LOAD1", "P_LOAD2",
             "P_LCASC1", "P_LCASC2", "P_VM1", "P_VC1", "P_VM2", "P_VC2",
             "P_VMR1", "P_VCR1", "P_VMR2", "P_VCR2")),
        Row(("N_BIAS", "N_PB", "N_CBD", "N_CBP", "N_F1", "N_F2", "N_CASC1", "N_CASC2",
             "N_SF", "N_SFB", "N_SFR", "N_SFBR")),
        Row(tuple(f"TOP{i + 1}" for i in range(n))),
        Row(tuple(f"BOT{i + 1}" for i in range(n))),
        Row(("PASS",)),
    ), wide_nets=WIDE_NETS, currents=CURRENTS)


def block(p: LdoCoreParams | None = None) -> Block:
    p = p or LdoCoreParams()
    return Block(NAME, PINS, devices(p), placement(p), PIN_USES)


def netlist(p: LdoCoreParams | None = None) -> str:
    """The ngspice subcircuit (kit models called as subcircuits; taps have no element)."""
    return subckt(NAME, PINS, devices(p or LdoCoreParams()), "LdoCoreParams")


# VIN is the supply the block draws from and VOUT the supply it makes: both POWER; GND is GROUND.
# The feedback, the reference and the bias current are signals.
PIN_USES = (("VIN", PinUse.POWER), ("VOUT", PinUse.POWER), ("VSENSE", PinUse.SIGNAL), ("VREF", PinUse.SIGNAL),
            ("GND", PinUse.GROUND), ("IBIAS", PinUse.SIGNAL))
