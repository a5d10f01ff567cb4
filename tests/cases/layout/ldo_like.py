"""A test circuit for the layout flow, shaped like the LDO core: a PMOS input pair, NMOS
folding devices and cascodes, PMOS cascode loads, a bias chain, one large sg13_hv_pmos pass
device, an rhigh divider with its tap on net `fb`, a small C2 and six 74 x 74 um output caps.
The nets make a plausible folded-cascode amplifier; its sizes are not designed, only laid out.
"""
from __future__ import annotations

from abrail.devices import MimCap, Mos, MosKind, Resistor, ResKind
from abrail.layout.block import Block, PinUse, Placement, Row

N, P = MosKind.HV_NMOS, MosKind.HV_PMOS
PINS = ("VIN", "VOUT", "VREF", "GND", "IBIAS")
PIN_USES = (("VIN", PinUse.POWER), ("VOUT", PinUse.POWER), ("VREF", PinUse.SIGNAL), ("GND", PinUse.GROUND),
            ("IBIAS", PinUse.SIGNAL))
N_COUT = 6


def devices() -> tuple:
    def n(name, d, g, s, w, l, ng=1):
        return Mos(name, N, d, g, s, "GND", w=w, l=l, ng=ng)

    def p(name, d, g, s, w, l, ng=1):
        return Mos(name, P, d, g, s, "VIN", w=w, l=l, ng=ng)

    mos = (
        # bias chain from IBIAS
        n("MN_B0", "IBIAS", "IBIAS", "GND", 2.0, 2.0, 2),
        n("MN_B1", "pb", "IBIAS", "GND", 2.0, 2.0, 2),
        n("MN_B2", "cp", "IBIAS", "GND", 2.0, 2.0),
        n("MN_B3", "cn", "cn", "GND", 1.0, 4.0),
        p("MP_B1", "pb", "pb", "VIN", 4.0, 2.0, 2),
        p("MP_B2", "cp", "cp", "VIN", 1.0, 4.0),
        p("MP_B3", "cn", "pb", "VIN", 4.0, 2.0),
        # input pair and tail
        p("MP_TAIL", "tail", "pb", "VIN", 6.0, 2.0, 4),
        p("MP_IN1", "f1", "VREF", "tail", 5.0, 1.0, 4),
        p("MP_IN2", "f2", "fb", "tail", 5.0, 1.0, 4),
        # folding sinks and NMOS cascodes
        n("MN_F1", "f1", "IBIAS", "GND", 4.0, 2.0, 2),
        n("MN_F2", "f2", "IBIAS", "GND", 4.0, 2.0, 2),
        n("MN_C1", "o1", "cn", "f1", 4.0, 1.0, 2),
        n("MN_C2", "gate", "cn", "f2", 4.0, 1.0, 2),
        # PMOS cascode loads
        p("MP_L1", "p1", "o1", "VIN", 4.0, 2.0, 2),
        p("MP_L2", "p2", "o1", "VIN", 4.0, 2.0, 2),
        p("MP_C1", "o1", "cp", "p1", 4.0, 1.0, 2),
        p("MP_C2", "gate", "cp", "p2", 4.0, 1.0, 2),
        # VCCS: C2 current into the folded node through a cascode
        n("MN_Z", "cz", "IBIAS", "GND", 2.0, 2.0),
        n("MN_ZC", "f2", "cn", "cz", 2.0, 1.0),
        # pass device: 50 fingers of 20 um, 1000 um in all
        p("MP_PASS", "VOUT", "gate", "VIN", 20.0, 0.5, 50),
    )
    res = (Resistor("R_TOP", ResKind.RHIGH, "VOUT", "fb", "GND", w=0.5, l=20.0),
           Resistor("R_BOT", ResKind.RHIGH, "fb", "GND", "GND", w=0.5, l=20.0))
    caps = tuple(MimCap(f"C_OUT{k + 1}", "VOUT", "GND", w=74.0, l=74.0) for k in range(N_COUT))
    caps += (MimCap("C2", "VOUT", "cz", w=15.0, l=15.0),)
    return mos + res + caps


def placement() -> Placement:
    return Placement(rows=(
        Row(("MN_B0", "MN_B1", "MN_B2", "MN_B3", "MN_F1", "MN_F2", "MN_C1", "MN_C2", "MN_Z", "MN_ZC",
             "R_TOP", "R_BOT")),
        Row(("MP_B1", "MP_B2", "MP_B3", "MP_TAIL", "MP_IN1", "MP_IN2", "MP_L1", "MP_L2", "MP_C1", "MP_C2")),
        Row(("MP_PASS",)),
        Row(("C_OUT1", "C_OUT2", "C_OUT3")),
        Row(("C_OUT4", "C_OUT5", "C_OUT6", "C2")),
    ), wide_nets=(("VIN", 4.0), ("VOUT", 4.0), ("GND", 2.0)))


def block() -> Block:
    return Block("ldo_like", PINS, devices(), placement(), PIN_USES)
