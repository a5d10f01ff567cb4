"""Deliberate test bugs for the layout flow tests: each function damages a COPY of a
generated view (GDS or CDL) or of the block description and writes it to a new file. The
product code has no switch for any of them. Each function checks that its damage landed.
"""
from __future__ import annotations

import re
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb

from abrail.devices import Mos
from abrail.layout import cdl_text, kit, wrapper_cdl_text
from abrail.layout.block import Block
from abrail.layout.build import build
from abrail.layout.views import Views

DBU = 0.001


def _load(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    layout = kdb.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{gds}: expected one top cell, found {len(tops)}")
    return layout, tops[0]


def _layer(layout: kdb.Layout, name: str) -> int:
    return layout.layer(*kit.layer(name))


def cut_metal3_space(gds: Path, out: Path) -> Path:
    """Deliberate test bug: widen one Metal3 routing track towards its neighbour over 1 um, so
    that their space falls 50 nm under the kit's Mn.b (the wires do not touch)."""
    layout, top = _load(gds)
    li = _layer(layout, "Metal3")
    vias = kdb.Region(top.begin_shapes_rec(_layer(layout, "Via2"))) + \
        kdb.Region(top.begin_shapes_rec(_layer(layout, "Via3")))
    tracks = sorted((s.bbox() for s in top.shapes(li).each() if s.bbox().width() > 5 * s.bbox().height()),
                    key=lambda b: (b.bottom, b.left))
    space = round(kit.rule("Mn_b") / DBU)
    for low in tracks:
        for high in tracks:
            gap = high.bottom - low.top
            x0, x1 = max(low.left, high.left), min(low.right, high.right)
            if not (space < gap <= 2 * space + 200) or x1 - x0 < 4000:
                continue
            for x in range(x0 + 1000, x1 - 2000, 500):
                bump = kdb.Box(x, low.top - 10, x + 1000, high.bottom - (space - 50))
                if (vias & kdb.Region(bump.enlarged(1000, 1000))).is_empty():
                    before = kdb.Region(top.begin_shapes_rec(li)).merged().space_check(space).count()
                    top.shapes(li).insert(bump)
                    after = kdb.Region(top.begin_shapes_rec(li)).merged().space_check(space).count()
                    if after <= before:
                        raise RuntimeError("the spacing cut did not make a Metal3 space error")
                    layout.write(str(out))
                    return out
    raise RuntimeError("no pair of Metal3 tracks to cut the space between")


def narrow_activ(gds: Path, out: Path) -> Path:
    """Deliberate test bug: an Activ strip 2 um long drawn 50 nm narrower than the kit's Act.a
    (0.10 um at its 0.15 um), 2 um in from the layout's lower-left corner or as near as it finds
    room, clear of every other Activ by the kit's Act.b."""
    layout, top = _load(gds)
    li = _layer(layout, "Activ")
    act_a, act_b = round(kit.rule("Act_a") / DBU), round(kit.rule("Act_b") / DBU)
    activ = kdb.Region(top.begin_shapes_rec(li)).merged()
    before = activ.width_check(act_a).count()
    corner = top.bbox().p1
    for x in range(corner.x + 2000, top.bbox().right - 2000, 500):
        strip = kdb.Box(x, corner.y + 2000, x + act_a - 50, corner.y + 4000)
        if (activ & kdb.Region(strip.enlarged(act_b, act_b))).is_empty():
            top.shapes(li).insert(strip)
            if kdb.Region(top.begin_shapes_rec(li)).merged().width_check(act_a).count() <= before:
                raise RuntimeError("the narrow Activ strip did not make an Activ width error")
            layout.write(str(out))
            return out
    raise RuntimeError("no room for the narrow Activ strip")


def open_terminal(block: Block, gds: Path, out: Path, device: str, net: str) -> Path:
    """Deliberate test bug: cut the Metal2 wire that leaves `device`'s terminal on `net`, just
    above its via, so that terminal floats."""
    built = build(block)  # the same description gives the same layout: read where the wire runs
    points = [a for name, a in built.access if name == device and a.net == net]
    if len(points) != 1:
        raise RuntimeError(f"{device} has {len(points)} access points on {net}")
    a = points[0]
    layout, _ = _load(gds)
    top = layout.cell(block.name)  # the block's own cell, also when a wrapper sits on top
    li = _layer(layout, "Metal2")
    cut = kdb.Region(kdb.Box(a.x - 500, a.y + 500, a.x + 500, a.y + 1000))
    wires = kdb.Region(top.shapes(li))
    if (wires & cut).is_empty():
        raise RuntimeError(f"no Metal2 wire above {device}.{net}")
    top.shapes(li).clear()
    top.shapes(li).insert(wires - cut)
    layout.write(str(out))
    return out


def mos_width_off(block: Block, views: Views, device: str, delta_um: float, out: Path) -> Path:
    """Deliberate test bug: the wrapper CDL with one MOS's W off by `delta_um` in the schematic,
    the layout unchanged."""
    changed = []
    devices = []
    for d in views.laid_out:
        if d.name == device:
            if not isinstance(d, Mos) or d.ng != 1:
                raise RuntimeError(f"{device} is not a single-finger MOS")
            d = replace(d, w=round(d.w + delta_um, 6))
            changed.append(d)
        devices.append(d)
    if len(changed) != 1:
        raise RuntimeError(f"no device {device}")
    out.write_text(wrapper_cdl_text(block, cdl_text(block.name, block.pins, devices)))
    return out


def swap_ports(cdl: Path, subckt: str, a: str, b: str, out: Path) -> Path:
    """Deliberate test bug: swap two ports in the .SUBCKT line of `subckt` only."""
    text = cdl.read_text()
    pattern = re.compile(rf"^(\.SUBCKT {re.escape(subckt)} )(.*)$", re.MULTILINE)
    match = pattern.search(text)
    if not match:
        raise RuntimeError(f"no .SUBCKT {subckt} in {cdl}")
    ports = match.group(2).split()
    i, j = ports.index(a), ports.index(b)
    ports[i], ports[j] = ports[j], ports[i]
    out.write_text(text[:match.start(2)] + " ".join(ports) + text[match.end(2):])
    return out
