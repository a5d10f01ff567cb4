"""The files written for a laid-out block: GDS, CDL (with the ties the layout added), LEF,
and a wrapper that instantiates the block by position in both GDS and CDL."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

import klayout.db as kdb

from abrail.devices import Device
from abrail.layout import kit, supply
from abrail.layout.block import Block
from abrail.layout.build import Built, build, write_gds, write_layout
from abrail.layout.draw import DBU_UM, Canvas


@dataclass(frozen=True)
class Views:
    gds: Path
    cdl: Path
    lef: Path
    wrapper_gds: Path
    wrapper_cdl: Path
    top: str
    wrapper_top: str
    laid_out: tuple[Device, ...]  # the devices as the CDL lists them: bodies on their nodes, ties added
    supply: tuple[supply.Terminal, ...] = ()  # the load current's path as drawn


def cdl_text(name: str, pins: Sequence[str], devices: Sequence[Device]) -> str:
    """The block as the LVS deck reads it: one line per device, as laid out (Built.devices)."""
    lines = [f"* {name}: written by abrail.layout from the block description",
             f".SUBCKT {name} {' '.join(pins)}"]
    lines += [d.cdl() for d in devices]
    lines.append(f".ENDS {name}")
    return "\n".join(lines) + "\n"


def wrapper_name(block: Block) -> str:
    return f"{block.name}_wrap"


def wrapper_cdl_text(block: Block, block_cdl: str) -> str:
    """The block's subcircuit plus a wrapper that calls it by position, so that the order of
    the block's ports is checked (the deck matches top-level pins by name only)."""
    pins = " ".join(block.pins)
    return (block_cdl
            + f".SUBCKT {wrapper_name(block)} {pins}\n"
            + f"X{block.name} {pins} {block.name}\n"
            + f".ENDS {wrapper_name(block)}\n")


def wrapper_gds(built: Built, path: Path) -> Path:
    """A copy of the block's layout with a wrapper cell on top; the wrapper labels its nets on
    the block's pin shapes."""
    layout = kdb.Layout()
    layout.dbu = DBU_UM
    layout.assign(built.layout)
    block_cell = layout.cell(built.cell.name)
    wrap = layout.create_cell(f"{built.cell.name}_wrap")
    wrap.insert(kdb.CellInstArray(block_cell.cell_index(), kdb.Trans()))
    cv = Canvas(layout, wrap)
    for pin in built.pins:
        cv.text(pin.layer, pin.net, pin.box.center().x, pin.box.center().y)
    return write_layout(layout, path)


def lef_text(built: Built, block: Block) -> str:
    """MACRO with SIZE, one PIN per block pin with its use (`Block.pin_uses`) and port rectangle,
    and OBS on every metal layer the block uses (Metal4 less the pin spines' keep-clear)."""
    um = DBU_UM
    bb = built.cell.bbox()
    ox, oy = bb.left, bb.bottom

    def rect(b: kdb.Box) -> str:
        return f"RECT {(b.left - ox) * um:.3f} {(b.bottom - oy) * um:.3f} {(b.right - ox) * um:.3f} {(b.top - oy) * um:.3f} ;"

    name = built.cell.name
    out = [f"MACRO {name}", "  CLASS BLOCK ;", f"  ORIGIN {-ox * um:.3f} {-oy * um:.3f} ;",
           f"  FOREIGN {name} {ox * um:.3f} {oy * um:.3f} ;",
           f"  SIZE {bb.width() * um:.3f} BY {bb.height() * um:.3f} ;", "  SYMMETRY X Y ;"]
    for pin in built.pins:
        out += [f"  PIN {pin.net}", "    DIRECTION INOUT ;", f"    USE {block.pin_use(pin.net).value} ;", "    PORT",
                f"      LAYER {pin.layer} ;", f"        {rect(pin.box)}", "    END", f"  END {pin.net}"]
    out.append("  OBS")
    layout = built.layout
    pin_layers = {p.layer for p in built.pins}
    for metal in kit.METALS:
        lnum, dtype = kit.layer(metal)
        li = layout.find_layer(lnum, dtype)
        if li is None:
            continue
        reg = kdb.Region(built.cell.begin_shapes_rec(li)).merged()
        if reg.is_empty():
            continue
        out.append(f"    LAYER {metal} ;")
        if metal in pin_layers:
            # Keep the pin ports open to the router: obstruct this layer's shapes except pins.
            pins = kdb.Region([p.box for p in built.pins if p.layer == metal])
            reg = (reg - pins.sized(int(0.5 / um))).merged()
            for poly in reg.each():
                for trap in poly.decompose_trapezoids(kdb.Polygon.TD_htrapezoids):
                    out.append(f"      {rect(trap.bbox())}")
        else:
            out.append(f"      {rect(reg.bbox())}")
    out += ["  END", f"END {name}", ""]
    return "\n".join(out)


def contact_boxes_text(built: Built) -> str:
    """Each device's box around its own contacts, in dbu of the GDS (the current-density gate's input)."""
    import json  # here, not at the top: the planted faults' patches hold this file's first lines in place
    return json.dumps({"top": built.cell.name, "dbu_um": built.layout.dbu,
                       "devices": {name: [b.left, b.bottom, b.right, b.top] for name, b in built.contact_boxes}},
                      indent=1) + "\n"


def generate(block: Block, out_dir: Path) -> Views:
    """Lay out `block` and write NAME.gds, NAME.cdl, NAME.lef, the wrapper pair and
    NAME.contacts.json (contact_boxes_text) into out_dir."""
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    built = build(block)
    gds = write_gds(built, out_dir / f"{block.name}.gds")
    cdl_body = cdl_text(block.name, block.pins, built.devices)
    cdl = out_dir / f"{block.name}.cdl"
    cdl.write_text(cdl_body)
    lef = out_dir / f"{block.name}.lef"
    lef.write_text("VERSION 5.8 ;\nBUSBITCHARS \"[]\" ;\nDIVIDERCHAR \"/\" ;\n\n" + lef_text(built, block) + "END LIBRARY\n")
    wgds = wrapper_gds(built, out_dir / f"{wrapper_name(block)}.gds")
    wcdl = out_dir / f"{wrapper_name(block)}.cdl"
    wcdl.write_text(wrapper_cdl_text(block, cdl_body))
    (out_dir / f"{block.name}.contacts.json").write_text(contact_boxes_text(built))
    return Views(gds, cdl, lef, wgds, wcdl, block.name, wrapper_name(block), built.devices, built.supply)
