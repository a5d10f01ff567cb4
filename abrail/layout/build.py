"""Place the tiles in rows and route every net.

Routing scheme: each access point runs up on Metal2 to its net's Metal3 track in the
channel right above its row (one track per net and channel, so tracks never meet); a net
that spans several channels, and every pin, gets a Metal4 spine right of the rows, tied to
its tracks by Via3. Pins sit on the spines at the top edge of the block. Wide nets get wider
tracks and spines, Via3 arrays, and a Metal2 column on every MOS strip. A net that carries the
load current (Placement.currents) has its pin instead where its TopMetal1 from the device that
carries it meets the top edge: that TopMetal1 runs straight up over whatever lies above the
device's row, which must hold no TopMetal1 of its own (a MIM cap's top plate).
"""
from __future__ import annotations

from dataclasses import dataclass, replace
from pathlib import Path

import klayout.db as kdb

from abrail.devices import Device, Mos, Resistor
from abrail.layout import kit, supply
from abrail.layout.block import Block
from abrail.layout.draw import DBU_UM, GRID, Canvas, dbu, pad_side, region, up
from abrail.layout.tiles import Access, Port, Tile, build_tile


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: kdb.Box  # dbu, block coordinates


@dataclass(frozen=True)
class Built:
    """A laid-out block: layout, cell, devices as laid out (bodies on their nodes, ties added), pins."""
    layout: kdb.Layout
    cell: kdb.Cell
    devices: tuple[Device, ...]
    pins: tuple[Pin, ...]
    access: tuple[tuple[str, Access], ...]  # (device name, access point in block coordinates)
    contact_boxes: tuple[tuple[str, kdb.Box], ...] = ()  # (device name, box of its own contacts), block coordinates
    supply: tuple[supply.Terminal, ...] = ()  # the load current's path, from each pin to its device

    def __post_init__(self):
        if not self.pins:
            raise ValueError(f"{self.cell.name}: a block without pins")


def build(block: Block) -> Built:
    """Lay out `block` in a new in-memory layout (nothing is written)."""
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    top = layout.create_cell(block.name)
    cv = Canvas(layout, top)
    pl = block.placement
    pitch, width = dbu(pl.track_pitch), dbu(pl.wire_width)
    row_gap = dbu(pl.row_gap)
    wide = frozenset(n for n, _ in pl.wide_nets)
    tiles = {d.name: build_tile(layout, d, block.substrate_net, wide, dict(pl.currents)) for d in block.devices}

    def w(net: str) -> int:
        return up(pl.width(net))

    # Rows bottom to top, each followed by its channel.
    y = 0
    channels: list[dict[str, int]] = []     # net -> track centre y, per row
    points: list[list[Access]] = []         # access points in block coordinates, per row
    owners: list[tuple[str, Access]] = []
    ports: list[tuple[str, Port]] = []      # (device name, port in block coordinates)
    right = 0
    for row in pl.rows:
        x = 0
        row_points: list[Access] = []
        row_top = y
        for name in row.devices:
            tile: Tile = tiles[name]
            bb = tile.bbox
            t = kdb.Trans(x - bb.left, y - bb.bottom)
            top.insert(kdb.CellInstArray(tile.cell.cell_index(), t))
            placed = [Access(a.net, a.x + t.disp.x, a.y + t.disp.y) for a in tile.access]
            row_points += placed
            owners += [(name, a) for a in placed]
            ports += [(name, Port(p.net, p.box.transformed(t))) for p in tile.ports]
            x += bb.width() + dbu(row.gap)
            row_top = max(row_top, y + bb.height())
        right = max(right, x - dbu(row.gap))
        _check_columns(row_points, width, block)
        nets = sorted({a.net for a in row_points}, key=lambda n: min(a.x for a in row_points if a.net == n))
        tracks, top_edge = _stack(nets, row_top + row_gap, w, pitch - width)
        channels.append(tracks)
        points.append(row_points)
        y = top_edge + row_gap

    y_top = y
    spanning = {n for n in {n for ch in channels for n in ch} if sum(n in ch for ch in channels) > 1}
    spine_nets = sorted(spanning | set(block.pins))
    spine_x, _ = _stack(spine_nets, right + row_gap, w, pitch - width)

    v23 = kit.via_rules()[("Metal2", "Metal3")]
    end = up(v23.size / 2 + v23.enc_above)   # wire end past a via centre (endcap enclosure)
    for row_points, tracks in zip(points, channels):
        for a in row_points:
            ty = tracks[a.net]
            cv.box("Metal2", a.x - width // 2, a.y, a.x + width // 2, ty + end)
            cv.via("Metal2", "Metal3", a.x, ty)
        for net, ty in tracks.items():
            xs = [a.x for a in row_points if a.net == net]
            x_hi = max(xs) + end
            if net in spine_x:
                x_hi = max(x_hi, spine_x[net] + w(net) // 2)
                cv.via_array("Metal3", "Metal4", kdb.Box(spine_x[net] - w(net) // 2, ty - w(net) // 2,
                                                         spine_x[net] + w(net) // 2, ty + w(net) // 2))
            cv.box("Metal3", min(xs) - end, ty - w(net) // 2, x_hi, ty + w(net) // 2)

    pins, terminals = _rise_to_pins(cv, top, tiles, ports, y_top)
    on_spine = set(block.pins) - {p.net for p in pins}
    for net, sx in spine_x.items():
        ys = [tracks[net] for tracks in channels if net in tracks]
        half = w(net) // 2
        y_hi = y_top if net in on_spine else max(ys) + half
        cv.box("Metal4", sx - half, min(ys) - half, sx + half, y_hi)
        if net in on_spine:
            box = kdb.Box(sx - half, y_top - up(1.0), sx + half, y_top)
            cv.box("Metal4", box.left, box.bottom, box.right, box.top, purpose="pin")
            cv.text("Metal4", net, box.center().x, box.center().y)
            pins.append(Pin(net, "Metal4", box))

    outline = top.bbox()
    cv.box("prBoundary", outline.left, outline.bottom, outline.right, outline.top)
    devices = tuple(_as_laid_out(d, tiles[d.name]) for d in block.devices)
    devices += tuple(t for d in block.devices for t in tiles[d.name].taps)
    order = {p: k for k, p in enumerate(block.pins)}
    return Built(layout, top, devices, tuple(sorted(pins, key=lambda p: order[p.net])), tuple(owners),
                 _contact_boxes(top, block, tiles), tuple(terminals))


def _contact_boxes(top: kdb.Cell, block: Block, tiles: dict[str, Tile]) -> tuple[tuple[str, kdb.Box], ...]:
    """Each device's box around the contacts of its own PCell: its terminal currents enter the
    wiring there. The tile's ties sit outside it (their contacts carry no channel current); a
    device without contacts (a MIM cap) has none."""
    cont = top.layout().find_layer(*kit.layer("Cont"))
    placed = {inst.cell_index: inst.trans for inst in top.each_inst()}
    out = []
    for d in block.devices:
        tile = tiles[d.name].cell
        own = [i for i in tile.each_inst() if i.cell.basic_name() == d.pcell()[0]]
        if len(own) != 1:
            raise kit.KitError(f"{d.name}: its tile holds {len(own)} instances of its PCell {d.pcell()[0]}")
        box = kdb.Region(own[0].cell.begin_shapes_rec(cont)).bbox() if cont is not None else kdb.Box()
        if not box.empty():
            out.append((d.name, box.transformed(own[0].trans).transformed(placed[tile.cell_index()])))
    return tuple(out)


def _rise_to_pins(cv: Canvas, top: kdb.Cell, tiles: dict[str, Tile], ports: list[tuple[str, Port]],
                  y_top: int) -> tuple[list[Pin], list[supply.Terminal]]:
    """TopMetal1 from each port straight up to the top edge, with the net's pin there; the
    current path of each, with that run added, held against the design target."""
    r = kit.drc_rules()
    nets = [p.net for _, p in ports]
    if len(set(nets)) != len(nets):
        raise ValueError(f"{top.name}: two devices carry the load current of one net")
    pins, terminals = [], []
    for name, port in ports:
        b = port.box
        run = kdb.Box(b.left, b.top, b.right, y_top)
        others = kdb.Region()
        for inst in top.each_inst():
            if inst.cell.name != tiles[name].cell.name:
                others += region(inst.cell, "TopMetal1").transformed(inst.trans)
        if others.interacting(kdb.Region(run.enlarged(up(r["TM1_b"]) - GRID, 0))).count():
            raise ValueError(f"{top.name}: the TopMetal1 of {port.net} from {name} to the top edge crosses another tile's")
        if min(run.width(), y_top - b.bottom) > dbu(r["Slt_c"]):
            raise ValueError(f"{top.name}: the TopMetal1 of {port.net} is wider than the kit allows without slits")
        cv.box("TopMetal1", run.left, run.bottom, run.right, run.top)
        pin = kdb.Box(b.left, y_top - up(1.0), b.right, y_top)
        cv.box("TopMetal1", pin.left, pin.bottom, pin.right, pin.top, purpose="pin")
        cv.text("TopMetal1", port.net, pin.center().x, pin.center().y)
        pins.append(Pin(port.net, "TopMetal1", pin))
        terminals += [t.with_riser(run.height() * DBU_UM) for t in tiles[name].supply if t.net == port.net]
    wrong = supply.problems(terminals)
    if wrong:
        raise ValueError(f"{top.name}: the load current's path misses the design target: " + "; ".join(wrong))
    return pins, terminals


def _as_laid_out(device: Device, tile: Tile) -> Device:
    """The device with its body on the node the tile gave it (the tie in between is a device)."""
    if isinstance(device, Mos):
        return replace(device, b=tile.body)
    if isinstance(device, Resistor):
        return replace(device, bulk=tile.body)
    return device


def _stack(nets: list[str], start: int, width_of, gap: int) -> tuple[dict[str, int], int]:
    """Centre lines of side-by-side wires from `start`, each as wide as its net asks, and the far
    edge. Next to a wire wider than Mn.f's width the gap grows to Mn.f."""
    r = kit.drc_rules()
    wide_w, wide_gap = dbu(r["Mn_f_w"]), up(r["Mn_f"])
    centres, edge, prev = {}, start, 0
    for net in nets:
        wn = width_of(net)
        g = max(gap, wide_gap) if max(wn, prev) > wide_w else gap
        centres[net] = edge + g // 2 + wn // 2 if not centres else edge + g + wn // 2
        edge = centres[net] + wn // 2
        prev = wn
    return centres, edge + gap // 2


def _check_columns(points: list[Access], width: int, block: Block):
    """Metal2 columns (wires and via pads) of different nets in one row must keep Mn.b."""
    v = kit.via_rules()[("Metal2", "Metal3")]
    need = max(width, pad_side("Metal2", v.size, v.enc_below)) + up(kit.metal_space("Metal2"))
    xs = sorted(points, key=lambda a: a.x)
    for a, b in zip(xs, xs[1:]):
        if a.net != b.net and b.x - a.x < need:
            raise ValueError(f"{block.name}: Metal2 columns of {a.net} and {b.net} at x={a.x} and {b.x} dbu are too close")


def write_layout(layout: kdb.Layout, path: Path) -> Path:
    """Every cell of `layout` as GDS2, with no time stamps: the same sources give the same bytes
    (KLayout otherwise writes the time of writing into the library and every cell header)."""
    opts = kdb.SaveLayoutOptions()
    opts.format = "GDS2"
    opts.select_all_cells()
    opts.gds2_write_timestamps = False
    layout.write(str(path), opts)
    return path


def write_gds(built: Built, path: Path) -> Path:
    return write_layout(built.layout, path)
