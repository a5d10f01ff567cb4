"""One tile per device: the kit PCell, its local wiring, its ties, and access points.

An access point is a Metal2 pad (the via down to the device is drawn) from which the router
runs a Metal2 wire straight up to the routing channel above the row. A tile keeps the
Metal2 column above each access point free of other nets' Metal2, and gives each net its
own column.
"""
from __future__ import annotations

from dataclasses import dataclass

import klayout.db as kdb

from abrail.devices import Device, MimCap, Mos, Resistor, Tap, TapKind
from abrail.layout import kit
from abrail.layout.draw import Canvas, dbu, pad_side, region, up


@dataclass(frozen=True)
class Access:
    net: str
    x: int  # dbu, tile coordinates
    y: int

    def __post_init__(self):
        if not self.net:
            raise ValueError("an access point needs a net")


# The substrate node as LVS sees it: a ptap1 is a device between its net and this node, so
# NMOS and resistor bodies sit on this node, not on the tie's net.
SUBSTRATE = "sub!"


@dataclass(frozen=True)
class Tile:
    cell: kdb.Cell
    access: tuple[Access, ...]
    taps: tuple[Tap, ...]  # ties this tile added; they belong in the schematic too
    body: str | None       # the node the device's body sits on in the extracted netlist

    def __post_init__(self):
        if not self.access:
            raise ValueError(f"{self.cell.name}: a tile without access points")

    @property
    def bbox(self) -> kdb.Box:
        return self.cell.bbox()


def _pcell(layout: kdb.Layout, name: str, params: dict[str, str]) -> kdb.Cell:
    kit.load_pcells()
    cell = layout.create_cell(name, kit.LIBRARY, params)
    if cell is None:
        raise kit.KitError(f"{kit.LIBRARY} has no PCell {name}")
    return cell


def _boxes(cell: kdb.Cell, name: str) -> list[kdb.Box]:
    return sorted((p.bbox() for p in region(cell, name).each()), key=lambda b: (b.left, b.bottom))


def _v1_pad() -> int:
    """Side of the larger of the two pads of a Via1 (the Metal2 one carries the minimum area)."""
    v = kit.via_rules()[("Metal1", "Metal2")]
    return max(pad_side("Metal1", v.size, v.enc_below), pad_side("Metal2", v.size, v.enc_above))


def build_tile(layout: kdb.Layout, device: Device, substrate_net: str, wide: frozenset[str] = frozenset()) -> Tile:
    """The tile of one device; MOS source and drain on a `wide` net get a column per strip."""
    if isinstance(device, Mos):
        return _mos_tile(layout, device, substrate_net, wide)
    if isinstance(device, Resistor):
        return _resistor_tile(layout, device, substrate_net)
    if isinstance(device, MimCap):
        return _mim_tile(layout, device)
    raise TypeError(f"{device.name}: no layout for a {type(device).__name__}")


def _mos_tile(layout: kdb.Layout, mos: Mos, substrate_net: str, wide: frozenset[str]) -> Tile:
    if mos.m != 1:
        raise ValueError(f"{mos.name}: lay out m>1 as more fingers (ng); m is folded into W by LVS")
    if not mos.kind.is_pmos and mos.b != substrate_net:
        raise ValueError(f"{mos.name}: an NMOS body must be the substrate net {substrate_net}")
    r = kit.drc_rules()
    name, params = mos.pcell()
    pc = _pcell(layout, name, params)
    tile = layout.create_cell(f"T_{mos.name}")
    tile.insert(kdb.CellInstArray(pc.cell_index(), kdb.Trans()))
    cv = Canvas(layout, tile)

    act = region(pc, "Activ").bbox()
    strips = [b for b in _boxes(pc, "Metal1") if b.height() >= act.height() // 2]
    polys = _boxes(pc, "GatPoly")
    if len(strips) != mos.ng + 1 or len(polys) != mos.ng:
        raise kit.KitError(f"{mos.name}: the {name} PCell has {len(strips)} strips and {len(polys)} gates for ng={mos.ng}")
    sources, drains = strips[0::2], strips[1::2]

    pad = _v1_pad()
    bar = max(pad, up(r["Cnt_a"] + 2 * r["Cnt_d"]))        # bar height: via pad, or poly around a contact
    gap = up(r["M1_b"] + 0.1)                              # strip end to the other terminal's bar (M1.b)

    # Sources join on a Metal1 bar below the active, drains on one above.
    s_top = act.bottom - gap
    s_bot = s_top - bar
    for s in sources:
        cv.box("Metal1", s.left, s_bot, s.right, s.bottom + 10)
    cv.box("Metal1", sources[0].left, s_bot, sources[-1].right, s_top)
    d_bot = act.top + gap
    d_top = d_bot + bar
    for d in drains:
        cv.box("Metal1", d.left, d.top - 10, d.right, d_top)
    cv.box("Metal1", drains[0].left, d_bot, drains[-1].right, d_top)

    # Gates join on a poly bar under the source bar, contacted left of the device.
    y_bar = (s_bot + s_top) // 2
    x_s = sources[0].center().x
    gate_pad = max(up(0.4), up(r["Cnt_a"] + 2 * r["M1_c1"]))
    x_g = x_s - (pad // 2 + up(max(r["M1_b"], r["Mn_b"])) + max(gate_pad, pad) // 2 + dbu(0.05))
    for p in polys:
        cv.box("GatPoly", p.left, s_bot, p.right, p.bottom + 10)
    cv.box("GatPoly", x_g - bar // 2, s_bot, polys[-1].right, s_top)
    cv.square("Cont", x_g, y_bar, up(r["Cnt_a"]))
    cv.square("Metal1", x_g, y_bar, gate_pad)

    y_d = (d_bot + d_top) // 2
    access = [Access(mos.s, s.center().x, y_bar) for s in (sources if mos.s in wide else sources[:1])]
    access += [Access(mos.d, d.center().x, y_d) for d in (drains if mos.d in wide else drains[:1])]
    access.append(Access(mos.g, x_g, y_bar))
    for a in access:
        cv.via("Metal1", "Metal2", a.x, a.y)

    taps, tap_access = _mos_ties(layout, tile, cv, mos, act, strips, x_g - gate_pad // 2)
    return Tile(tile, tuple(access + tap_access), tuple(taps), taps[0].sub)


def _mos_ties(layout: kdb.Layout, tile: kdb.Cell, cv: Canvas, mos: Mos, act: kdb.Box, strips: list[kdb.Box],
              x_left: int) -> tuple[list[Tap], list[Access]]:
    """A tie strip under the device, and one over it when the latch-up distance asks for it.
    PMOS ties sit in an NWell that joins the device's NWell."""
    r = kit.drc_rules()
    pmos = mos.kind.is_pmos
    kind = TapKind.NTAP if pmos else TapKind.PTAP
    lu = dbu(r["LU_a"] if pmos else r["LU_b"])
    pad = _v1_pad()
    # The tie's column is right of the last strip, clear of the device's Metal2 columns.
    x_b = strips[-1].right + pad + up(r["Mn_b"]) + dbu(0.2)
    x_right = x_b + pad // 2 + dbu(0.4)
    length = x_right - x_left
    length += (-length) % (2 * dbu(r["grid"]))
    ring = dbu(0.5)  # clearance between the tie's implant/well and the device's own layers
    body = _device_extent(tile, pmos)

    spots = [("bot", body.bottom - ring)]
    # 1 um of margin covers the tie's own implant or well edge above its active.
    if act.top - (body.bottom - ring) > lu - dbu(1.0):
        spots.append(("top", body.top + ring))

    taps, access = [], []
    for where, y_edge in spots:
        # An ntap1 sits between its net and the device's own NWell node.
        tap = Tap(f"{mos.name}_{kind.value}_{where}", kind, mos.b, sub=f"{mos.name}_well" if pmos else SUBSTRATE,
                  w=length / 1000)
        pname, params = tap.pcell()
        pc = _pcell(layout, pname, params)
        ext = pc.bbox()
        tap_act = region(pc, "Activ").bbox()
        # Place so the tie's own outline (implant or well) clears the device by `ring`.
        dy = (y_edge - ext.top) if where == "bot" else (y_edge - ext.bottom)
        dx = x_left - tap_act.left
        tile.insert(kdb.CellInstArray(pc.cell_index(), kdb.Trans(dx, dy)))
        y_mid = dy + tap_act.center().y
        access.append(Access(mos.b, x_b, y_mid))
        cv.via("Metal1", "Metal2", x_b, y_mid)
        taps.append(tap)
    if pmos:
        well = region(tile, "NWell").bbox()
        cv.box("NWell", well.left, well.bottom, well.right, well.top)
    return taps, access


def _device_extent(tile: kdb.Cell, pmos: bool) -> kdb.Box:
    """Outline of the device's layers that a tie must keep clear of (the NWell excepted for a PMOS,
    whose tie goes inside it)."""
    box = kdb.Box()
    for name in ("Activ", "GatPoly", "Metal1", "pSD", "ThickGateOx", "Cont") + (() if pmos else ("NWell",)):
        reg = region(tile, name)
        if not reg.is_empty():
            box += reg.bbox()
    return box


def _resistor_tile(layout: kdb.Layout, res: Resistor, substrate_net: str) -> Tile:
    if res.bulk != substrate_net:
        raise ValueError(f"{res.name}: a resistor body must be the substrate net {substrate_net}")
    if res.m != 1:
        raise ValueError(f"{res.name}: m>1 resistors are not laid out; list them one by one")
    name, params = res.pcell()
    pc = _pcell(layout, name, params)
    tile = layout.create_cell(f"T_{res.name}")
    # Turned on its side so the two contact heads sit in different Metal2 columns.
    rot = kdb.Trans(kdb.Trans.R90, 0, 0)
    tile.insert(kdb.CellInstArray(pc.cell_index(), rot))
    heads = sorted((b.transformed(rot) for b in _boxes(pc, "Metal1")), key=lambda b: b.left)
    if len(heads) != 2:
        raise kit.KitError(f"{res.name}: the {name} PCell has {len(heads)} Metal1 heads, not 2")
    cv = Canvas(layout, tile)
    access = []
    for net, head in zip((res.p, res.n), heads):
        c = head.center()
        cv.via("Metal1", "Metal2", c.x, c.y)
        access.append(Access(net, c.x, c.y))
    return Tile(tile, tuple(access), (), SUBSTRATE)


def _mim_tile(layout: kdb.Layout, cap: MimCap) -> Tile:
    """Tabs lead both plates out over the top edge: the bottom plate on Metal5, the top plate
    on TopMetal1 down a TopVia1 to a Metal5 island; both then stack down to Metal2."""
    if cap.m != 1:
        raise ValueError(f"{cap.name}: m>1 MIM caps are not laid out; list them one by one")
    r = kit.drc_rules()
    name, params = cap.pcell()
    pc = _pcell(layout, name, params)
    tile = layout.create_cell(f"T_{cap.name}")
    tile.insert(kdb.CellInstArray(pc.cell_index(), kdb.Trans()))
    cv = Canvas(layout, tile)
    mim = region(pc, "MIM").bbox()
    m5 = region(pc, "Metal5").bbox()
    tm1 = region(pc, "TopMetal1").bbox()

    tv = kit.via_rules()[("Metal5", "TopMetal1")]
    tm1_tab = max(up(kit.metal_width("TopMetal1")), up(tv.size + 2 * tv.enc_above))
    island = pad_side("Metal5", tv.size, tv.enc_below)
    wide_space = up(r["Mn_f"])  # the plate is a wide line: keep the wide-metal space (Mn.f)
    y_via = m5.top + wide_space + max(island, tm1_tab) // 2 + dbu(0.5)
    if mim.width() < 2 * tm1_tab + 2 * wide_space + dbu(4.0):
        raise ValueError(f"{cap.name}: a MIM cap narrower than its two tabs")

    # Bottom plate: a Metal5 tab near the left edge.
    x_b = m5.left + dbu(1.5)
    m5_tab = up(1.0)
    cv.box("Metal5", x_b - m5_tab // 2, m5.top - 10, x_b + m5_tab // 2, y_via + m5_tab // 2)
    cv.stack("Metal2", "Metal5", x_b, y_via)

    # Top plate: a TopMetal1 tab near the right edge, down to a Metal5 island.
    x_t = tm1.right - tm1_tab // 2 - dbu(1.0)
    cv.box("TopMetal1", x_t - tm1_tab // 2, tm1.top - 10, x_t + tm1_tab // 2, y_via + tm1_tab // 2)
    cv.via("Metal5", "TopMetal1", x_t, y_via)
    cv.stack("Metal2", "Metal5", x_t, y_via)
    return Tile(tile, (Access(cap.bottom, x_b, y_via), Access(cap.top, x_t, y_via)), (), None)
