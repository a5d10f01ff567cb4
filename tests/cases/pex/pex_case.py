"""Test layouts for the extraction flow, drawn from the kit's PCells with KLayout.

Every device terminal is brought down on a Metal2 stub to a horizontal Metal3 bus of its net
(buses below the devices, stubs never cross on one layer), so the connectivity is known by
construction. Pins are labelled on purpose 25 of Metal1, Metal2 and Metal3, as the LVS deck
wants them.
"""
from __future__ import annotations

import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from abrail import kit
from abrail.devices import Device, MimCap, Mos, MosKind, Resistor, ResKind, Tap, TapKind

_K = kit.klayout_tech()
for _p in (_K / "python", _K / "python" / "pycell4klayout-api" / "source" / "python"):
    if str(_p) not in sys.path:
        sys.path.append(str(_p))

import pya  # noqa: E402  (the kit's PCells need pya, which KLayout's Python module provides)
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the SG13_dev library)

L = {name: (layer, 0) for name, layer in {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "Via1": 19, "Metal3": 30,
    "Via2": 29, "NWell": 31, "Metal5": 67, "TopMetal1": 126}.items()}
LABEL = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25)}

BUS_W = 0.6
BUS_PITCH = 1.6


@dataclass(frozen=True)
class Case:
    """A layout written to gds and the schematic it was drawn from."""
    gds: Path
    top: str
    ports: tuple[str, ...]
    schematic: tuple[Device, ...]

    def __post_init__(self):
        if not self.gds.is_file():
            raise ValueError(f"{self.gds}: the case layout was not written")
        nets = {n for d in self.schematic for n in d.nets}
        if not set(self.ports) <= nets:
            raise ValueError(f"{self.ports}: a port on no device")

    @property
    def devices(self) -> dict[str, int]:
        """Devices by model as Magic writes them: one per MOS finger, none for a tap."""
        count: Counter[str] = Counter()
        for d in self.schematic:
            if isinstance(d, Mos):
                count[d.kind.model] += d.ng * d.m
            elif isinstance(d, Resistor):
                count[d.kind.model] += d.m
            elif isinstance(d, MimCap):
                count["cap_cmim"] += d.m
        return dict(count)

    def spice(self) -> str:
        """The schematic as an ngspice subckt with the ports in order."""
        lines = [d.spice() for d in self.schematic if d.spice() is not None]
        return "\n".join([f".subckt {self.top} {' '.join(self.ports)}", *lines,
                          f".ends {self.top}", ""])


class _Drawer:
    def __init__(self, top: str, nets: tuple[str, ...], bus_y0: float):
        self.ly = pya.Layout()
        self.ly.dbu = 0.001
        self.top = self.ly.create_cell(top)
        self.bus_y = {net: bus_y0 - i * BUS_PITCH for i, net in enumerate(nets)}
        self.x_min = self.x_max = 0.0

    def rect(self, layer: str, x1: float, y1: float, x2: float, y2: float):
        li = self.ly.layer(*L[layer])
        self.top.shapes(li).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def label(self, layer: str, net: str, x: float, y: float):
        li = self.ly.layer(*LABEL[layer])
        self.top.shapes(li).insert(pya.DText(net, x, y))

    def place(self, pcell: str, params: dict, trans: pya.DTrans) -> pya.Cell:
        cell = self.ly.create_cell(pcell, "SG13_dev", params)
        if cell is None:
            raise ValueError(f"the kit has no PCell {pcell}")
        self.top.insert(pya.DCellInstArray(cell.cell_index(), trans))
        box = cell.dbbox().transformed(trans)
        self.x_min, self.x_max = min(self.x_min, box.left), max(self.x_max, box.right)
        return cell

    def shapes(self, cell: pya.Cell, layer: str, trans: pya.DTrans) -> list[pya.DBox]:
        """Merged shapes of one layer of a placed cell, in top coordinates, left to right."""
        region = pya.Region(cell.begin_shapes_rec(self.ly.layer(*L[layer]))).merged()
        boxes = [p.bbox().to_dtype(self.ly.dbu).transformed(trans) for p in region.each()]
        return sorted(boxes, key=lambda b: (b.left, b.bottom))

    def stub(self, net: str, x: float, y: float):
        """Via1 at (x, y) on Metal1, a Metal2 stub down to the net's bus, Via2 onto the bus."""
        by = self.bus_y[net]
        self.rect("Metal1", x - 0.155, y - 0.155, x + 0.155, y + 0.155)  # M1.d area
        self.rect("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.rect("Metal2", x - 0.145, y + 0.145, x + 0.145, by - 0.145)
        self.rect("Via2", x - 0.095, by - 0.095, x + 0.095, by + 0.095)

    def gate_contact(self, gates: list[pya.DBox], net: str):
        """Join the gate fingers with a poly bar below the active area and contact it."""
        bar_top = gates[0].bottom - 0.32
        self.rect("GatPoly", gates[0].left, bar_top, gates[-1].right, bar_top - 0.36)
        for g in gates:
            self.rect("GatPoly", g.left, g.bottom, g.right, bar_top)
        x = (gates[0].left + gates[0].right) / 2
        y = bar_top - 0.18
        self.rect("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
        self.stub(net, x, y)  # its Metal1 pad covers the contact
        return x, y

    def mos(self, m: Mos, x: float) -> tuple[float, float]:
        pcell, params = m.pcell()
        at = pya.DTrans(x, 0.0)
        cell = self.place(pcell, params, at)
        strips = self.shapes(cell, "Metal1", at)
        for i, box in enumerate(strips):
            self.stub(m.s if i % 2 == 0 else m.d, box.center().x, box.center().y)
        return self.gate_contact(self.shapes(cell, "GatPoly", at), m.g)

    def resistor(self, r: Resistor, x: float, y: float) -> tuple[pya.DBox, pya.DBox]:
        """Laid on its side, so the two end stubs sit at different x and never overlap.
        The bulk is the substrate, tied by a ptap1 elsewhere."""
        pcell, params = r.pcell()
        at = pya.DTrans(pya.DTrans.R270, x, y)
        cell = self.place(pcell, params, at)
        left, right = self.shapes(cell, "Metal1", at)
        self.stub(r.p, left.center().x, left.center().y)
        self.stub(r.n, right.center().x, right.center().y)
        return left, right

    def tap(self, t: Tap, x: float, y: float):
        pcell, params = t.pcell()
        at = pya.DTrans(x, y)
        cell = self.place(pcell, params, at)
        pad = self.shapes(cell, "Metal1", at)[0]
        self.stub(t.net, pad.center().x, pad.center().y)

    def mim(self, c: MimCap, x: float, y: float):
        """The Metal5 bottom plate and the TopMetal1 top plate each reach their bus through a
        tab and a Metal3-to-plate via stack beside the device."""
        pcell, params = c.pcell()
        at = pya.DTrans(x, y)
        cell = self.place(pcell, params, at)
        m5 = self.shapes(cell, "Metal5", at)[0]
        tm1 = self.shapes(cell, "TopMetal1", at)[0]
        for net, layer, plate, tx in ((c.bottom, "Metal5", m5, m5.left + 1.0),
                                      (c.top, "TopMetal1", tm1, tm1.right - 1.0)):
            by = self.bus_y[net]
            stack = self.ly.create_cell("via_stack", "SG13_dev", {
                "b_layer": "Metal3", "t_layer": layer, "vn_columns": 2, "vn_rows": 2})
            half = stack.dbbox().width() / 2
            self.top.insert(pya.DCellInstArray(stack.cell_index(), pya.DTrans(tx, by)))
            self.rect(layer, tx - half, by, tx + half, plate.bottom + 0.5)

    def finish(self, gds: Path, labels: dict[str, str]):
        x0 = self.x_min - 2.0
        for net, y in self.bus_y.items():
            self.rect("Metal3", x0, y - BUS_W / 2, self.x_max + 1.0, y + BUS_W / 2)
            if labels.get(net, "Metal3") == "Metal3":
                self.label("Metal3", net, x0 + 0.5, y)
        gds.parent.mkdir(parents=True, exist_ok=True)
        self.ly.write(str(gds))


NETS = ("VDD", "VSS", "IN", "OUT", "BIAS")


def small(gds: Path, top: str = "pex_small") -> Case:
    """R2 rppd IN-VSS, R1 rhigh VDD-BIAS, MN2 (2 fingers) diode on BIAS, MP1 VDD->OUT gated by BIAS,
    MN1 OUT->VSS gated by IN, C1 cmim OUT-VSS. IN is labelled on Metal1 (at MN1's gate
    contact), BIAS on Metal2 (on R1's stub), the others on their Metal3 bus."""
    r2 = Resistor("R2", ResKind.RPPD, "IN", "VSS", "VSS", w=0.5, l=5.0)
    r1 = Resistor("R1", ResKind.RHIGH, "VDD", "BIAS", "VSS", w=0.5, l=5.0)
    mn2 = Mos("MN2", MosKind.HV_NMOS, "BIAS", "BIAS", "VSS", "VSS", w=1.0, l=1.0, ng=2)
    mp1 = Mos("MP1", MosKind.HV_PMOS, "OUT", "BIAS", "VDD", "VDD", w=2.0, l=1.0)
    mn1 = Mos("MN1", MosKind.HV_NMOS, "OUT", "IN", "VSS", "VSS", w=2.0, l=1.0)
    c1 = MimCap("C1", "OUT", "VSS", w=7.0, l=7.0)
    nt, pt = Tap("T1", TapKind.NTAP, "VDD"), Tap("T2", TapKind.PTAP, "VSS")

    d = _Drawer(top, NETS, bus_y0=-2.5)
    d.resistor(r2, x=-15.0, y=1.0)
    _, r_bias_end = d.resistor(r1, x=-7.0, y=1.0)
    d.mos(mn2, x=3.0)
    d.mos(mp1, x=9.0)
    d.tap(nt, 12.5, 0.6)
    d.rect("NWell", 8.38, -0.62, 13.8, 2.62)  # one well for MP1 and its tie
    gx, gy = d.mos(mn1, x=16.0)
    d.label("Metal1", "IN", gx, gy)
    d.tap(pt, 19.0, 0.6)
    d.mim(c1, x=22.0, y=0.5)
    d.label("Metal2", "BIAS", r_bias_end.center().x, d.bus_y["VDD"] + 0.8)
    d.finish(gds, {"IN": "Metal1", "BIAS": "Metal2"})
    return Case(gds, top, NETS, (r2, r1, mn2, mp1, mn1, c1, nt, pt))


def large(gds: Path, top: str = "pex_large", groups: int = 10, mims: int = 6,
          mim_side: float = 74.0) -> Case:
    """The size of the real block: per group a 2-finger nmosHV (OUT, IN) with a ptap1, a
    2-finger pmosHV (OUT, BIAS) with its ntap1 and a third device (a diode nmosHV in the first
    six groups, an rhigh VDD-BIAS after), then `mims` cmim of mim_side um square, OUT-VSS."""
    d = _Drawer(top, NETS, bus_y0=-2.5)
    devices: list[Device] = []
    x = 0.0
    for i in range(groups):
        group = [Mos(f"MN{i}", MosKind.HV_NMOS, "OUT", "IN", "VSS", "VSS", w=1.0, l=1.0, ng=2),
                 Tap(f"TP{i}", TapKind.PTAP, "VSS"),
                 Mos(f"MP{i}", MosKind.HV_PMOS, "OUT", "BIAS", "VDD", "VDD", w=1.0, l=1.0, ng=2),
                 Tap(f"TN{i}", TapKind.NTAP, "VDD")]
        d.mos(group[0], x=x)
        d.tap(group[1], x + 3.8, 0.6)
        d.mos(group[2], x=x + 6.5)
        d.tap(group[3], x + 10.6, 0.6)
        d.rect("NWell", x + 5.88, -0.62, x + 11.9, 1.62)
        if i < 6:
            group.append(Mos(f"MD{i}", MosKind.HV_NMOS, "BIAS", "BIAS", "VSS", "VSS", w=1.0, l=1.0))
            d.mos(group[-1], x=x + 13.5)
        else:
            group.append(Resistor(f"R{i}", ResKind.RHIGH, "VDD", "BIAS", "VSS", w=0.5, l=5.0))
            d.resistor(group[-1], x=x + 13.5, y=1.0)
        devices += group
        x += 21.0
    for j in range(mims):
        devices.append(MimCap(f"C{j}", "OUT", "VSS", w=mim_side, l=mim_side))
        d.mim(devices[-1], x=x + 1.0, y=0.5)
        x += mim_side + 4.0
    d.finish(gds, {})
    return Case(gds, top, NETS, tuple(devices))


@dataclass(frozen=True)
class CoupledCase:
    """Three Metal3 wires over bare substrate: A and B side by side over `run` um at `space` um,
    C alone; each wire ends on an rppd whose far terminal is a port (so extresist splits every
    wire into pieces), and a ptap1 ties the substrate to VSS."""
    gds: Path
    top: str
    ports: tuple[str, ...]
    width: float
    space: float
    run: float
    wires: dict[str, tuple[float, float, float, float]]  # net -> its Metal3 box x0, y0, x1, y1 (um)


def coupled(gds: Path, top: str = "pex_coupled", width: float = 1.0, space: float = 0.5,
            run: float = 100.0) -> CoupledCase:
    # net: the end its rppd sits past, the wire's y, and the side away from the other wires
    ends = {"A": ("right", 0.0, 3.0), "B": ("left", -(width + space), -3.0), "C": ("right", -30.0, 3.0)}
    d = _Drawer(top, (), bus_y0=0.0)
    wires = {}
    for net, (side, y, away) in ends.items():
        # The rppd lies along the wire, past the end named, a stub away from the other wires.
        r = Resistor(f"R{net}", ResKind.RPPD, net, f"R{net}", "VSS", w=0.5, l=2.0)
        pcell, params = r.pcell()
        x = run + 4.0 if side == "right" else -4.0
        at = pya.DTrans(pya.DTrans.R270, x, y + away)
        cell = d.place(pcell, params, at)
        left, right = d.shapes(cell, "Metal1", at)
        near, far = (left, right) if side == "right" else (right, left)
        sx, sy = near.center().x, near.center().y
        d.rect("Metal1", sx - 0.155, sy - 0.155, sx + 0.155, sy + 0.155)
        d.rect("Via1", sx - 0.095, sy - 0.095, sx + 0.095, sy + 0.095)
        d.rect("Metal2", sx - 0.145, min(sy, y) - 0.145, sx + 0.145, max(sy, y) + 0.145)
        d.rect("Via2", sx - 0.095, y - 0.095, sx + 0.095, y + 0.095)
        d.label("Metal1", f"R{net}", far.center().x, far.center().y)
        x0, x1 = (0.0, near.center().x + 0.3) if side == "right" else (near.center().x - 0.3, run)
        wires[net] = (x0, y - width / 2, x1, y + width / 2)
        d.rect("Metal3", *wires[net])
        d.label("Metal3", net, 0.5 if side == "right" else run - 0.5, y)
    tap = Tap("T1", TapKind.PTAP, "VSS")
    pcell, params = tap.pcell()
    at = pya.DTrans(run / 2, -15.0)
    pad = d.shapes(d.place(pcell, params, at), "Metal1", at)[0]
    d.label("Metal1", "VSS", pad.center().x, pad.center().y)
    gds.parent.mkdir(parents=True, exist_ok=True)
    d.ly.write(str(gds))
    return CoupledCase(gds, top, ("A", "B", "C", "RA", "RB", "RC", "VSS"), width, space, run, wires)
