"""Drawing helpers in database units (1 nm): boxes on named kit layers, vias and via stacks.

Every via is drawn with the kit's cut size and the larger enclosure rule on all sides, and
every stacked pad is grown to the layer's minimum area.
"""
from __future__ import annotations

import math

import klayout.db as kdb

from abrail.layout import kit

DBU_UM = 0.001
GRID = round(kit.rule("grid") / DBU_UM)  # the kit's drawing grid in dbu


def dbu(value_um: float) -> int:
    """A length in um as dbu, snapped to the kit's grid."""
    return int(round(value_um / DBU_UM / GRID)) * GRID


def up(value_um: float) -> int:
    """A length in um as dbu, rounded up to an even number of grid steps (so halves stay on grid)."""
    return int(math.ceil(value_um / DBU_UM / (2 * GRID) - 1e-9)) * 2 * GRID


class Canvas:
    """Shapes on one cell, addressed by kit layer names."""

    def __init__(self, layout: kdb.Layout, cell: kdb.Cell):
        self.layout = layout
        self.cell = cell

    def li(self, name: str, purpose: str = "drawing") -> int:
        lnum, dtype = kit.layer(name, purpose)
        return self.layout.layer(lnum, dtype)

    def box(self, name: str, x0: int, y0: int, x1: int, y1: int, purpose: str = "drawing") -> kdb.Box:
        b = kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
        self.cell.shapes(self.li(name, purpose)).insert(b)
        return b

    def square(self, name: str, x: int, y: int, side: int, purpose: str = "drawing") -> kdb.Box:
        h = side // 2
        return self.box(name, x - h, y - h, x - h + side, y - h + side, purpose)

    def text(self, name: str, label: str, x: int, y: int):
        self.cell.shapes(self.li(name, "text")).insert(kdb.Text(label, kdb.Trans(x, y)))

    def via(self, lower: str, upper: str, x: int, y: int):
        """One cut between two adjacent metals with pads on both, centred on (x, y)."""
        v = kit.via_rules()[(lower, upper)]
        self.square(v.cut, x, y, up(v.size))
        self.square(lower, x, y, pad_side(lower, v.size, v.enc_below))
        self.square(upper, x, y, pad_side(upper, v.size, v.enc_above))

    def via_array(self, lower: str, upper: str, box: kdb.Box) -> int:
        """As many cuts as fit in `box` (both metals cover it), centred; at least one. Returns
        the number of cuts."""
        v = kit.via_rules()[(lower, upper)]
        size, step = up(v.size), up(v.size) + up(v.space)
        nx, ny = via_grid(lower, upper, box)
        c = box.center()
        x0 = c.x - ((nx - 1) * step) // 2
        y0 = c.y - ((ny - 1) * step) // 2
        for i in range(nx):
            for j in range(ny):
                self.square(v.cut, _grid(x0 + i * step), _grid(y0 + j * step), size)
        for metal, enc in ((lower, v.enc_below), (upper, v.enc_above)):
            side = pad_side(metal, v.size, enc)
            self.box(metal, min(box.left, c.x - side // 2), min(box.bottom, c.y - side // 2),
                     max(box.right, c.x + side // 2), max(box.top, c.y + side // 2))
        return nx * ny

    def stack(self, bottom: str, top: str, x: int, y: int):
        """Vias from metal `bottom` up to metal `top` at one spot."""
        i, j = kit.METALS.index(bottom), kit.METALS.index(top)
        if i >= j:
            raise ValueError(f"a via stack goes up: {bottom} -> {top}")
        for lower, upper in zip(kit.METALS[i:j], kit.METALS[i + 1:j + 1]):
            self.via(lower, upper, x, y)


def via_grid(lower: str, upper: str, box: kdb.Box) -> tuple[int, int]:
    """Columns and rows of cuts that Canvas.via_array puts in `box`."""
    v = kit.via_rules()[(lower, upper)]
    step = up(v.size) + up(v.space)
    margin = up(max(v.enc_below, v.enc_above)) + GRID  # GRID: centres snap down by up to one step
    return (max(1, (box.width() - 2 * margin + up(v.space)) // step),
            max(1, (box.height() - 2 * margin + up(v.space)) // step))


def _grid(value: int) -> int:
    return (value // GRID) * GRID


def pad_side(metal: str, cut: float, enclosure: float) -> int:
    """Side of a square pad around a cut: the enclosure, the width and the minimum area rule."""
    side = max(cut + 2 * enclosure, kit.metal_width(metal), math.sqrt(kit.metal_min_area(metal)))
    return up(side)


def region(cell: kdb.Cell, name: str, purpose: str = "drawing") -> kdb.Region:
    """All shapes of a kit layer in a cell and below, merged."""
    lnum, dtype = kit.layer(name, purpose)
    li = cell.layout().find_layer(lnum, dtype)
    if li is None:
        return kdb.Region()
    return kdb.Region(cell.begin_shapes_rec(li)).merged()
