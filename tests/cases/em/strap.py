"""A synthetic block for the current-density gate, drawn here with klayout.db: one straight
Metal3 strap of width W from a pin at its left end to a via stack at its right end (Via2 cuts
to a Metal2 pad, Via1 cuts to a Metal1 pad) over a group of contacts of one device, D, whose
terminal s draws a known current from net VIN. Its figures are known by hand: the strap's
density is I / W and the drop from the pin to the contacts is
I Rsh L / W + I R_via2 / n2 + I R_via1 / n1 + (I / nc) R_cont, with L from the centre of the
pin's pieces to the stack's centre (the pads' own spreading is left out: a few tenths of a %).
"""
from __future__ import annotations

import json
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from abrail.layout import kit
from abrail.layout.build import write_layout
from abrail.layout.draw import DBU_UM, Canvas, dbu, pad_side, up

TOP = "strap"
NET = "VIN"
DEVICE = "D"


@dataclass(frozen=True)
class Strap:
    width_um: float = 2.0
    length_um: float = 40.0
    via2: int = 4          # cuts in each row and column of the Via2 array (n2 = via2 ** 2)
    via1: int = 4
    contacts: int = 4      # contacts in a row and in a column (nc = contacts ** 2)
    pin_um: float = 1.0    # the pin shape's length at the left end
    with_pin: bool = True  # False: the label alone, no pin shape under it
    landing_um: float = 0.0  # the stack's pads this much wider than the strap (0: the strap's own end)
    bend_um: float = 0.0   # > 0: the pin at the top of a leg this long that rises from the strap's left
                           # end, so the current turns an inner corner (no hand figures then)

    def draw(self, folder: Path, current_a: float) -> dict:
        """Writes strap.gds, strap.contacts.json and currents.json into `folder`; the paths and the
        geometry the hand figures need."""
        folder.mkdir(parents=True, exist_ok=True)
        layout = kdb.Layout()
        layout.dbu = DBU_UM
        top = layout.create_cell(TOP)
        cv = Canvas(layout, top)
        w, length = dbu(self.width_um), dbu(self.length_um)
        cv.box("Metal3", 0, -w // 2, length, w // 2)
        pin = dbu(self.pin_um)
        if self.bend_um > 0:
            top_y = w // 2 + dbu(self.bend_um)
            cv.box("Metal3", 0, 0, w, top_y)
            if self.with_pin:
                cv.box("Metal3", 0, top_y - pin, w, top_y, purpose="pin")
            cv.text("Metal3", NET, w // 2, top_y - pin // 2)
        else:
            if self.with_pin:
                cv.box("Metal3", 0, -w // 2, pin, w // 2, purpose="pin")
            cv.text("Metal3", NET, pin // 2, 0)
        # The stack: square arrays centred at x_c, each metal's pad as large as its array needs.
        v2 = kit.via_rules()[("Metal2", "Metal3")]
        v1 = kit.via_rules()[("Metal1", "Metal2")]
        r = kit.drc_rules()
        side = max(self._side(v2.size, v2.space, self.via2, max(v2.enc_below, v2.enc_above)),
                   self._side(v1.size, v1.space, self.via1, max(v1.enc_below, v1.enc_above)),
                   self._side(r["Cnt_a"], r["Cnt_b"] + 0.02, self.contacts, r["M1_c1"]), w + dbu(self.landing_um))
        x_c = length - side // 2
        box = kdb.Box(x_c - side // 2, -side // 2, x_c + side // 2, side // 2)
        for lower, upper, n in (("Metal2", "Metal3", self.via2), ("Metal1", "Metal2", self.via1)):
            v = kit.via_rules()[(lower, upper)]
            self._array(cv, v.cut, x_c, up(v.size), up(v.size) + up(v.space), n)
            cv.box(lower, box.left, box.bottom, box.right, box.top)
            cv.box(upper, box.left, box.bottom, box.right, box.top)
        cont = up(r["Cnt_a"])
        self._array(cv, "Cont", x_c, cont, cont + up(r["Cnt_b"] + 0.02), self.contacts)
        gds = write_layout(layout, folder / f"{TOP}.gds")
        cont_box = kdb.Region(top.begin_shapes_rec(layout.layer(*kit.layer("Cont")))).bbox()
        boxes = folder / f"{TOP}.contacts.json"
        boxes.write_text(json.dumps({"top": TOP, "dbu_um": DBU_UM, "devices": {
            DEVICE: [cont_box.left, cont_box.bottom, cont_box.right, cont_box.top]}}))
        currents = folder / "currents.json"
        currents.write_text(json.dumps({"terminals": [
            {"device": DEVICE, "terminal": "s", "net": NET, "current_a": current_a, "condition": "hand"}]}))
        return {"gds": gds, "boxes": boxes, "currents": currents,
                "length_um": (x_c - pin // 2) * DBU_UM, "width_um": w * DBU_UM}

    @staticmethod
    def _side(size: float, space: float, n: int, enc: float) -> int:
        return up(n * size + (n - 1) * space + 2 * enc + 0.02)

    @staticmethod
    def _array(cv: Canvas, layer: str, x_c: int, size: int, step: int, n: int):
        x0 = x_c - (n - 1) * step // 2
        y0 = -(n - 1) * step // 2
        for i in range(n):
            for j in range(n):
                cv.square(layer, x0 + i * step, y0 + j * step, size)
