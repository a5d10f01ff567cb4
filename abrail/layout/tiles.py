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
from abrail.layout import kit, supply
from abrail.layout.draw import DBU_UM, GRID, Canvas, dbu, pad_side, region, up, via_grid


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
class Port:
    """TopMetal1 of a net that carries the load current; the router carries it straight up
    from the box's top edge to the net's pin at the block's top edge."""
    net: str
    box: kdb.Box  # dbu, tile coordinates


@dataclass(frozen=True)
class Tile:
    cell: kdb.Cell
    access: tuple[Access, ...]
    taps: tuple[Tap, ...]  # ties this tile added; they belong in the schematic too
    body: str | None       # the node the device's body sits on in the extracted netlist
    ports: tuple[Port, ...] = ()
    supply: tuple[supply.Terminal, ...] = ()  # the current path as drawn, up to the tile's edge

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


def build_tile(layout: kdb.Layout, device: Device, substrate_net: str, wide: frozenset[str] = frozenset(),
               currents: dict[str, float] | None = None) -> Tile:
    """The tile of one device; MOS source and drain on a `wide` net get a column per strip, and
    a MOS between two nets of `currents` (net -> mA) is strapped and bussed for that current."""
    if isinstance(device, Mos):
        return _mos_tile(layout, device, substrate_net, wide, currents or {})
    if isinstance(device, Resistor):
        return _resistor_tile(layout, device, substrate_net)
    if isinstance(device, MimCap):
        return _mim_tile(layout, device)
    raise TypeError(f"{device.name}: no layout for a {type(device).__name__}")


def _mos_tile(layout: kdb.Layout, mos: Mos, substrate_net: str, wide: frozenset[str],
              currents: dict[str, float]) -> Tile:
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
    carried = {n: currents[n] for n in (mos.s, mos.d)} if {mos.s, mos.d} <= set(currents) else {}
    strap = _strap_width(strips) if carried else 0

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
    # Clear of the first strip's widest Metal2: its via pad, or its strap and bus.
    near = up(max(r["M1_b"], r["Mn_b"], r["Mn_e"] if strap else 0.0))
    x_g = x_s - (max(pad, strap) // 2 + near + max(gate_pad, pad) // 2 + dbu(0.05))
    for p in polys:
        cv.box("GatPoly", p.left, s_bot, p.right, p.bottom + 10)
    cv.box("GatPoly", x_g - bar // 2, s_bot, polys[-1].right, s_top)
    cv.square("Cont", x_g, y_bar, up(r["Cnt_a"]))
    cv.square("Metal1", x_g, y_bar, gate_pad)

    y_d = (d_bot + d_top) // 2
    access = []
    if mos.s not in carried:
        access += [Access(mos.s, s.center().x, y_bar) for s in (sources if mos.s in wide else sources[:1])]
    if mos.d not in carried:
        access += [Access(mos.d, d.center().x, y_d) for d in (drains if mos.d in wide else drains[:1])]
    access.append(Access(mos.g, x_g, y_bar))
    for a in access:
        cv.via("Metal1", "Metal2", a.x, a.y)

    taps, tap_access = _mos_ties(layout, tile, cv, mos, act, strips, x_g - gate_pad // 2)
    bus_access, ports, terminals = _supply_path(tile, cv, mos, pc, act, strips, carried, strap) if carried else ([], [], [])
    return Tile(tile, tuple(access + tap_access + bus_access), tuple(taps), taps[0].sub, tuple(ports), tuple(terminals))


def _strap_width(strips: list[kdb.Box]) -> int:
    """The widest strap over every strip that keeps the wide-line space (Mn.e) to the next."""
    r = kit.drc_rules()
    w = (strips[1].center().x - strips[0].center().x) - up(max(r["Mn_b"], r["Mn_e"]))
    return w - w % (2 * GRID)


def _supply_path(tile: kdb.Cell, cv: Canvas, mos: Mos, pc: kdb.Cell, act: kdb.Box, strips: list[kdb.Box],
                 carried: dict[str, float], strap: int) -> tuple[list[Access], list[Port], list[supply.Terminal]]:
    """A MOS that carries the load current: a Via1 column along every strip (a strip's current
    rises where it enters, no strip's end carries it in Metal1), straps stacked over each strip as
    high as its current asks, each terminal's strips joined in a bus beside the device (sources
    below, drains above) with via arrays up to TopMetal1, and TopMetal1 on towards the block's
    top edge: the drains' straight up off their bus, the sources' along their bus to a riser left
    of the device. Sizes come from abrail.layout.supply."""
    if mos.ng % 2:
        raise ValueError(f"{mos.name}: a device that carries the load current needs an even ng (sources at both ends)")
    r = kit.drc_rules()
    um = DBU_UM
    space = up(max(r["Mn_b"], r["Mn_e"]))
    v1 = kit.via_rules()[("Metal1", "Metal2")]
    m1w = pad_side("Metal1", v1.size, v1.enc_below)
    v1_cuts = min(cv.via_array("Metal1", "Metal2", kdb.Box(s.center().x - m1w // 2, act.bottom,
                                                           s.center().x + m1w // 2, act.top)) for s in strips)
    contacts = region(pc, "Cont")
    plates = kit.METALS[1:-1]
    v2 = kit.via_rules()[("Metal2", "Metal3")]
    step = up(v2.size) + up(v2.space)
    sources, drains = strips[0::2], strips[1::2]
    # The riser of the sources stops short of the kit's widest TopMetal1 without slits (Slt.c).
    widest = dbu(r["Slt_c"]) - 2 * GRID

    def strip_ma(net, own):
        """The busiest strip's current: an inner strip serves the fingers on both its sides."""
        return carried[net] * max((j > 0) + (j < mos.ng) for j in map(strips.index, own)) / mos.ng

    def terminal(net, own, bus, lateral, riser_w, riser_len, straps, strap_cuts, bus_cuts):
        return supply.Terminal(
            mos.name, net, carried[net], strip_ma(net, own),
            min(contacts.interacting(kdb.Region(s)).count() for s in own), m1w * um,
            (("Via1", v1_cuts),) + strap_cuts, straps, strap * um, act.height() * um, (space + bus.height() // 2) * um,
            plates, bus.width() * um, bus.height() * um, bus_cuts, lateral * um, riser_w * um, riser_len * um)

    def size(net, own, bus_at, lateral_of, riser_of):
        """The lowest bus, in steps of one via row, whose path meets the target up to the tile's
        edge, within the device's share of the drop."""
        straps = supply.strap_layers(strip_ma(net, own), m1w * um, strap * um)
        column = kdb.Box(-strap // 2, act.bottom, strap // 2, act.top)
        strap_cuts = tuple((supply.cut_layer(lo, hi), _fit(lo, hi, column)) for lo, hi in zip(straps, straps[1:]))
        h = up(kit.metal_width("TopMetal1"))
        while h < dbu(r["Mn_f_w"]):
            bus = bus_at(h)
            counts = tuple((supply.cut_layer(lo, hi), _fit(lo, hi, bus))
                           for lo, hi in zip(plates, plates[1:] + ("TopMetal1",)))
            w, length = riser_of(bus)
            t = terminal(net, own, bus, lateral_of(bus), w, length, straps, strap_cuts, counts)
            if not supply.problems([t], drop_v=supply.DEVICE_SHARE * supply.DROP_V):
                return bus, straps, t
            h += step
        raise ValueError(f"{mos.name}: no bus below {r['Mn_f_w']} um carries {carried[net]} mA on {net}")

    x0d, x1d = drains[0].center().x - strap // 2, drains[-1].center().x + strap // 2
    x0s, x1s = sources[0].center().x - strap // 2, sources[-1].center().x + strap // 2

    def drain_bus(h):
        return kdb.Box(x0d, act.top + space, x1d, act.top + space + h)

    bus_d, straps_d, t_d = size(mos.d, drains, drain_bus, lambda b: 0, lambda b: (b.width(), b.height() // 2))
    top = max(tile.bbox().top, bus_d.top)
    riser_r = x0d - up(r["TM1_b"])
    riser_w = min(x1s - x0s, widest)

    def source_bus(h):
        return kdb.Box(x0s, act.bottom - space - h, x1s, act.bottom - space)

    bus_s, straps_s, t_s = size(mos.s, sources, source_bus, lambda b: b.left - riser_r,
                                lambda b: (riser_w, top - b.center().y))

    access = []
    for net, own, bus, straps in ((mos.s, sources, bus_s, straps_s), (mos.d, drains, bus_d, straps_d)):
        for s in own:
            c = s.center().x
            y0, y1 = (bus.bottom, act.top) if bus is bus_s else (act.bottom, bus.top)
            for m in straps:
                cv.box(m, c - strap // 2, y0, c + strap // 2, y1)
            for lo, hi in zip(straps, straps[1:]):
                cv.via_array(lo, hi, kdb.Box(c - strap // 2, act.bottom, c + strap // 2, act.top))
        for m in plates:
            cv.box(m, bus.left, bus.bottom, bus.right, bus.top)
        for lo, hi in zip(plates, plates[1:] + ("TopMetal1",)):
            cv.via_array(lo, hi, bus)
        # A riser at each end of the bus ties it to the rest of its net (on VIN, the
        # amplifier's supply), clear of the other terminal's bus.
        access += [Access(net, e.center().x, bus.center().y) for e in own[::max(1, len(own) - 1)]]
    cv.box("TopMetal1", riser_r - riser_w, bus_s.bottom, bus_s.right, bus_s.top)
    riser = cv.box("TopMetal1", riser_r - riser_w, bus_s.bottom, riser_r, top)
    return access, [Port(mos.s, riser), Port(mos.d, bus_d)], [t_s, t_d]


def _fit(lower: str, upper: str, box: kdb.Box) -> int:
    """Cuts that Canvas.via_array puts in `box`."""
    nx, ny = via_grid(lower, upper, box)
    return nx * ny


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
