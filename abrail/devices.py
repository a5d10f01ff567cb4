"""Devices of the kit as typed, frozen descriptions.

One description writes the ngspice instance line, the CDL line for the kit's KLayout LVS deck
and the PCell call for the layout, so the three views cannot drift apart.
Sizes are in micrometres and must sit on the 5 nm grid (the LVS deck compares MOS W and L
exactly, and a W off the grid mismatches).
"""
from __future__ import annotations

import enum
from dataclasses import dataclass

GRID_UM = 0.005


def _on_grid(value_um: float) -> bool:
    steps = value_um / GRID_UM
    return abs(steps - round(steps)) < 1e-6


def _um(value_um: float) -> str:
    """A size in micrometres as a SPICE string with a unit, exact to the nanometre."""
    return f"{round(value_um * 1000):d}n"


class MosKind(enum.Enum):
    HV_NMOS = ("sg13_hv_nmos", "nmosHV", 0.45, 0.30)
    HV_PMOS = ("sg13_hv_pmos", "pmosHV", 0.40, 0.30)
    LV_NMOS = ("sg13_lv_nmos", "nmos", 0.13, 0.15)
    LV_PMOS = ("sg13_lv_pmos", "pmos", 0.13, 0.15)

    def __init__(self, model: str, pcell: str, l_min_um: float, w_min_um: float):
        self.model = model
        self.pcell = pcell
        self.l_min_um = l_min_um
        self.w_min_um = w_min_um

    @property
    def is_pmos(self) -> bool:
        return self in (MosKind.HV_PMOS, MosKind.LV_PMOS)


class ResKind(enum.Enum):
    RPPD = ("rppd", "rppd", 0.5)
    RHIGH = ("rhigh", "rhigh", 0.5)
    RSIL = ("rsil", "rsil", 0.5)

    def __init__(self, model: str, pcell: str, w_min_um: float):
        self.model = model
        self.pcell = pcell
        self.w_min_um = w_min_um


@dataclass(frozen=True)
class Mos:
    """A MOS transistor; w is the width of one finger, so the total width is w*ng*m."""
    name: str
    kind: MosKind
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ng: int = 1
    m: int = 1

    def __post_init__(self):
        if not self.name.isidentifier():
            raise ValueError(f"{self.name}: a device name must be an identifier")
        if self.l < self.kind.l_min_um - 1e-9:
            raise ValueError(f"{self.name}: L={self.l} um is below the kit's {self.kind.l_min_um} um")
        if self.w < self.kind.w_min_um - 1e-9:
            raise ValueError(f"{self.name}: W={self.w} um is below the kit's {self.kind.w_min_um} um")
        if not (_on_grid(self.w) and _on_grid(self.l)):
            raise ValueError(f"{self.name}: W and L must sit on the {GRID_UM} um grid")
        if self.ng < 1 or self.m < 1:
            raise ValueError(f"{self.name}: ng and m must be at least 1")

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.d, self.g, self.s, self.b)

    @property
    def total_w(self) -> float:
        return self.w * self.ng * self.m

    def spice(self) -> str:
        return (f"XM{self.name} {self.d} {self.g} {self.s} {self.b} {self.kind.model} "
                f"w={_um(self.w * self.ng)} l={_um(self.l)} ng={self.ng} m={self.m}")

    def cdl(self) -> str:
        return (f"M{self.name} {self.d} {self.g} {self.s} {self.b} {self.kind.model} "
                f"w={_um(self.w * self.ng)} l={_um(self.l)} ng={self.ng} m={self.m}")

    def pcell(self) -> tuple[str, dict[str, str]]:
        return self.kind.pcell, {"w": _um(self.w * self.ng), "l": _um(self.l), "ng": str(self.ng)}


@dataclass(frozen=True)
class MosSize:
    """A transistor's size as a block's parameters give it: total width over all fingers,
    length, fingers."""
    w: float
    l: float
    ng: int = 1

    def __post_init__(self):
        finger = self.w / self.ng
        if abs(finger / GRID_UM - round(finger / GRID_UM)) > 1e-6:
            raise ValueError(f"a finger of {self.w}/{self.ng} um is off the {GRID_UM} um grid")

    def mos(self, name: str, kind: MosKind, d: str, g: str, s: str, b: str) -> Mos:
        return Mos(name, kind, d, g, s, b, w=round(self.w / self.ng, 6), l=self.l, ng=self.ng)


@dataclass(frozen=True)
class Resistor:
    """A poly resistor of the kit; bulk is the substrate net it sits over."""
    name: str
    kind: ResKind
    p: str
    n: str
    bulk: str
    w: float
    l: float
    m: int = 1

    def __post_init__(self):
        if not self.name.isidentifier():
            raise ValueError(f"{self.name}: a device name must be an identifier")
        if self.w < self.kind.w_min_um - 1e-9:
            raise ValueError(f"{self.name}: W={self.w} um is below the kit's {self.kind.w_min_um} um")
        if not (_on_grid(self.w) and _on_grid(self.l)):
            raise ValueError(f"{self.name}: W and L must sit on the {GRID_UM} um grid")
        if self.m < 1:
            raise ValueError(f"{self.name}: m must be at least 1")

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.p, self.n, self.bulk)

    def spice(self) -> str:
        return f"XR{self.name} {self.p} {self.n} {self.bulk} {self.kind.model} w={_um(self.w)} l={_um(self.l)} m={self.m}"

    def cdl(self) -> str:
        return f"R{self.name} {self.p} {self.n} {self.bulk} {self.kind.model} w={_um(self.w)} l={_um(self.l)} b=0 m={self.m}"

    def pcell(self) -> tuple[str, dict[str, str]]:
        return self.kind.pcell, {"w": _um(self.w), "l": _um(self.l), "b": "0"}


@dataclass(frozen=True)
class MimCap:
    """A cap_cmim MIM capacitor (Metal5 bottom plate, TopMetal1 top plate)."""
    name: str
    top: str
    bottom: str
    w: float
    l: float
    m: int = 1

    # Rule MIM.g of the kit limits one MIM device to 5625 um2.
    MAX_AREA_UM2 = 5625.0

    def __post_init__(self):
        if not self.name.isidentifier():
            raise ValueError(f"{self.name}: a device name must be an identifier")
        if self.w * self.l > self.MAX_AREA_UM2 + 1e-6:
            raise ValueError(f"{self.name}: {self.w}x{self.l} um is above the kit's one-device MIM area")
        if min(self.w, self.l) < 1.14 - 1e-9:
            raise ValueError(f"{self.name}: a MIM side below 1.14 um")
        if not (_on_grid(self.w) and _on_grid(self.l)):
            raise ValueError(f"{self.name}: W and L must sit on the {GRID_UM} um grid")

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.top, self.bottom)

    def spice(self) -> str:
        return f"XC{self.name} {self.top} {self.bottom} cap_cmim w={_um(self.w)} l={_um(self.l)} m={self.m}"

    def cdl(self) -> str:
        return f"C{self.name} {self.top} {self.bottom} cap_cmim w={_um(self.w)} l={_um(self.l)} m={self.m}"

    def pcell(self) -> tuple[str, dict[str, str]]:
        return "cmim", {"w": _um(self.w), "l": _um(self.l)}


@dataclass(frozen=True)
class Npn:
    """One npn13G2 unit (Nx = 1). The kit's mismatch library draws one area factor per instance
    whatever Nx (the kit notes, bipolar): a matched array is made of separate unit instances,
    never of a larger Nx. bn is the substrate net under the device."""
    name: str
    c: str
    b: str
    e: str
    bn: str
    # The kit model's own self-heating network (its `selft` switch, on by default).
    self_heating: bool = True

    # The emitter of one unit of the kit's npn13G2, as its LVS deck compares it.
    EMITTER_L = "900n"
    EMITTER_W = "70n"

    def __post_init__(self):
        if not self.name.isidentifier():
            raise ValueError(f"{self.name}: a device name must be an identifier")

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.c, self.b, self.e, self.bn)

    def spice(self) -> str:
        heating = "" if self.self_heating else " selft=0"
        return f"XQ{self.name} {self.c} {self.b} {self.e} {self.bn} npn13G2 Nx=1{heating}"

    def cdl(self) -> str:
        return f"Q{self.name} {self.c} {self.b} {self.e} {self.bn} npn13G2 le={self.EMITTER_L} we={self.EMITTER_W} m=1"

    def pcell(self) -> tuple[str, dict[str, str]]:
        return "npn13G2", {"Nx": "1"}


class TapKind(enum.Enum):
    PTAP = "ptap1"
    NTAP = "ntap1"


@dataclass(frozen=True)
class Tap:
    """A substrate (ptap1) or well (ntap1) tie. The LVS deck extracts it as a two-terminal
    device between its net and the substrate; ngspice gets no element for it."""
    name: str
    kind: TapKind
    net: str
    sub: str = "sub!"
    w: float = 0.78
    l: float = 0.78

    @property
    def nets(self) -> tuple[str, ...]:
        return (self.net,)

    def spice(self) -> str | None:
        return None

    def cdl(self) -> str:
        area = self.w * self.l * 1e-12
        perim = 2 * (self.w + self.l) * 1e-6
        return f"R{self.name} {self.net} {self.sub} {self.kind.value} A={area:.6g} P={perim:.6g}"

    def pcell(self) -> tuple[str, dict[str, str]]:
        return self.kind.value, {"w": _um(self.w), "l": _um(self.l)}


Device = Mos | Resistor | MimCap | Npn | Tap


# ngspice reads a node named gnd as its node 0, even as a subcircuit's port, which would tie a
# block's ground pin to the bench's ground: the ngspice view calls that net GND_net.
SPICE_GROUND = "GND_net"
# cap_cmim density at cap_typ, as measured on the kit's model (the kit notes, MIM).
CMIM_F_PER_UM2 = 1.5e-15


def subckt(name: str, pins: tuple[str, ...], devices: tuple, source: str) -> str:
    """A block's ngspice subcircuit (kit models called as subcircuits; taps have no element),
    its ground net renamed to SPICE_GROUND."""
    rename = {"GND": SPICE_GROUND}
    lines = [f"* {name}: written by abrail from {source}", f".subckt {name} {' '.join(rename.get(n, n) for n in pins)}"]
    lines += [" ".join(rename.get(w, w) for w in d.spice().split()) for d in devices if d.spice() is not None]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"
