"""The layout generator without the kit's flows: the description checks itself, rule values and
layers come from the kit, and the written GDS, CDL and LEF agree with each other."""
from __future__ import annotations

import re
import sys
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from abrail.devices import MimCap, Mos, MosKind, TapKind
from abrail import kitdoc
from abrail.layout import Block, PinUse, Placement, Row, generate, kit, supply
from abrail.layout import build as build_module
from abrail.layout.build import build
from abrail.layout.draw import pad_side, up
from abrail.layout.tiles import Access

sys.path.insert(0, str(Path(__file__).parent / "cases" / "layout"))
import ldo_like  # noqa: E402


def test_wrong_kit_name_fails():
    with pytest.raises(kit.KitError):
        kit.klayout_dir("nokit")


def test_rules_and_layers_come_from_the_kit():
    assert kit.layer("Metal3", "text") == (30, 25)
    assert kit.layer("Metal4", "pin") == (50, 2)
    assert 0 < kit.rule("Mn_b") < 1 and 0 < kit.rule("V1_a") < 1
    with pytest.raises(kit.KitError):
        kit.rule("No_such_rule")
    v1 = kit.via_rules()[("Metal1", "Metal2")]
    assert v1.size == kit.rule("V1_a") and v1.enc_below == max(kit.rule("V1_c"), kit.rule("V1_c1"))


def test_block_checks_its_placement():
    block = ldo_like.block()
    rows = block.placement.rows
    with pytest.raises(ValueError, match="placement misses"):
        replace(block, placement=Placement(rows[:-1]))
    with pytest.raises(ValueError, match="more than one row"):
        Placement(rows + (Row(("MN_B0",)),))
    with pytest.raises(ValueError, match="touch no device"):
        replace(block, pins=block.pins + ("NOPE",))
    with pytest.raises(ValueError):
        Row(())


def test_nmos_body_off_the_substrate_net_is_refused():
    block = ldo_like.block()
    devices = tuple(replace(d, b="VIN") if d.name == "MN_B0" else d for d in block.devices)
    with pytest.raises(ValueError, match="substrate"):
        build(replace(block, devices=devices))


def test_m_above_one_is_refused():
    cap = MimCap("C1", "A", "B", w=10.0, l=10.0, m=2)
    mos = Mos("M1", MosKind.HV_NMOS, "A", "A", "B", "B", w=1.0, l=1.0)
    block = Block("b", ("A", "B"), (cap, mos), Placement((Row(("C1", "M1")),)),
                  (("A", PinUse.SIGNAL), ("B", PinUse.GROUND)), substrate_net="B")
    with pytest.raises(ValueError, match="m>1"):
        build(block)


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    return generate(ldo_like.block(), tmp_path_factory.mktemp("ldo_like"))


def _top(gds: Path) -> tuple[kdb.Layout, kdb.Cell]:
    layout = kdb.Layout()
    layout.read(str(gds))
    (top,) = layout.top_cells()
    return layout, top


def test_pins_are_labelled_at_the_top_edge(views):
    layout, top = _top(views.gds)
    li_text = layout.find_layer(*kit.layer("Metal4", "text"))
    li_pin = layout.find_layer(*kit.layer("Metal4", "pin"))
    labels = {s.text.string: s.text for s in top.shapes(li_text).each() if s.is_text()}
    assert set(labels) == set(ldo_like.PINS)
    pins = kdb.Region(top.shapes(li_pin))
    for text in labels.values():
        assert pins.interacting(kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1))).count() == 1
    assert all(p.bbox().top == top.bbox().top for p in pins.each())


def test_cdl_lists_devices_and_ties(views):
    text = views.cdl.read_text()
    block = ldo_like.block()
    assert re.search(rf"^\.SUBCKT {block.name} {' '.join(block.pins)}$", text, re.MULTILINE)
    for d in block.devices:
        assert re.search(rf"^[MRC]{d.name} ", text, re.MULTILINE), d.name
    nmos = [d for d in block.devices if isinstance(d, Mos) and not d.kind.is_pmos]
    pmos = [d for d in block.devices if isinstance(d, Mos) and d.kind.is_pmos]
    ties = [d for d in views.laid_out if getattr(d, "kind", None) in (TapKind.PTAP, TapKind.NTAP)]
    assert {t.name.split("_ptap1")[0] for t in ties if t.kind is TapKind.PTAP} == {d.name for d in nmos}
    assert {t.name.split("_ntap1")[0] for t in ties if t.kind is TapKind.NTAP} == {d.name for d in pmos}
    # the pass device's 20 um fingers are too tall for one tie within the latch-up distance
    assert {t.name for t in ties if t.name.startswith("MP_PASS")} == {"MP_PASS_ntap1_bot", "MP_PASS_ntap1_top"}


def test_every_mos_has_a_tie_within_the_latch_up_distance(views):
    layout, top = _top(views.gds)
    li_act = layout.find_layer(*kit.layer("Activ"))
    for d in ldo_like.block().devices:
        if not isinstance(d, Mos):
            continue
        tile = layout.cell(f"T_{d.name}")
        device_act, tie_act = kdb.Region(), kdb.Region()
        for inst in tile.each_inst():
            reg = kdb.Region(inst.cell.begin_shapes_rec(li_act)).transformed(inst.cplx_trans)
            if inst.cell.name.startswith(("ptap1", "ntap1")):
                tie_act += reg
            else:
                device_act += reg
        limit = kit.rule("LU_a" if d.kind.is_pmos else "LU_b") / layout.dbu
        # every corner of the device's active lies within the limit of some tie
        corners = [kdb.Point(x, y) for b in [device_act.bbox()] for x in (b.left, b.right) for y in (b.bottom, b.top)]
        for c in corners:
            nearest = min(_distance(t.bbox(), c) for t in tie_act.each())
            assert nearest <= limit, (d.name, c)


def _distance(box: kdb.Box, p: kdb.Point) -> float:
    dx = max(box.left - p.x, 0, p.x - box.right)
    dy = max(box.bottom - p.y, 0, p.y - box.top)
    return (dx * dx + dy * dy) ** 0.5


def test_lef_matches_the_layout(views):
    layout, top = _top(views.gds)
    lef = views.lef.read_text()
    bb = top.dbbox()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", lef)
    assert size and abs(float(size.group(1)) - bb.width()) < 1e-3 and abs(float(size.group(2)) - bb.height()) < 1e-3
    for pin in ldo_like.PINS:
        assert re.search(rf"PIN {pin}\n.*?LAYER Metal4 ;\n\s+RECT [\d. ]+;\n.*?END {pin}", lef, re.DOTALL), pin
    obs = lef.split("  OBS")[1]
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        assert f"LAYER {metal} ;" in obs


def test_wrapper_instantiates_the_block(views):
    layout, top = _top(views.wrapper_gds)
    assert top.name == views.wrapper_top
    assert [i.cell.name for i in top.each_inst()] == [views.top]
    text = views.wrapper_cdl.read_text()
    assert f"X{views.top} {' '.join(ldo_like.PINS)} {views.top}" in text


def test_wide_nets_get_a_column_per_strip_and_wide_wires():
    block = ldo_like.block()
    built = build(block)
    passdev = block.device("MP_PASS")
    points = [a for name, a in built.access if name == "MP_PASS"]
    assert sum(a.net == "VIN" and a.y < min(p.y for p in points if p.net == "VOUT") for a in points) \
        == passdev.ng // 2 + 1 + 1  # every source strip, plus the lower tie's column (VIN is its body net)
    assert sum(a.net == "VOUT" for a in points) == (passdev.ng + 1) // 2
    assert sum(a.net == "gate" for a in points) == 1  # a narrow net keeps one column
    li = built.layout.find_layer(*kit.layer("Metal3"))
    heights = {s.bbox().height() for s in built.cell.shapes(li).each()}
    assert round(dict(block.placement.wide_nets)["VIN"] / built.layout.dbu) in heights



def test_ratings_and_resistances_come_from_the_kit():
    ratings, lef = kitdoc.read_process_spec().ratings, kitdoc.read_tech_lef()
    assert supply.rating("TopMetal1") > supply.rating("Metal2") > supply.rating("Metal1")
    assert supply.ohms("TopMetal1") < supply.ohms("Metal2") < supply.ohms("Metal1")
    assert supply.ohms("Via2") == lef["Via2"].resistance
    # Black's equation from 105 to 125 degC with Ea 0.9 eV and n 2 halves the ratings.
    assert supply.derating().factor == pytest.approx(0.5, abs=0.01)
    assert supply.rating("Via2") == pytest.approx(ratings.per_cut("Via2") * supply.derating().factor)
    assert supply.rating("Cont") == pytest.approx(ratings.per_cut("Cont") * supply.derating().factor)
    assert supply.cuts_needed("Via2", 10.0) * supply.RATIO * supply.rating("Via2") >= 10.0
    assert (supply.cuts_needed("Via2", 10.0) - 1) * supply.RATIO * supply.rating("Via2") < 10.0
    with pytest.raises(ValueError, match="no stack"):
        supply.strap_layers(10.0, 0.3, 0.6)


def _carrying(top_row: bool) -> Block:
    """ldo_like with the load current on VIN and VOUT; the pass device's row on top, or where
    ldo_like has it, under the output caps."""
    block = ldo_like.block()
    rows = block.placement.rows
    if top_row:
        rows = tuple(r for r in rows if "MP_PASS" not in r.devices) + (Row(("MP_PASS",)),)
    return replace(block, placement=replace(block.placement, rows=rows, currents=(("VIN", 10.0), ("VOUT", 10.0))))


def test_the_load_current_may_not_rise_through_a_mim_cap():
    with pytest.raises(ValueError, match="crosses another tile"):
        build(_carrying(top_row=False))


def test_the_load_current_has_its_own_path_to_its_pins():
    built = build(_carrying(top_row=True))
    assert {t.net for t in built.supply} == {"VIN", "VOUT"} and supply.problems(list(built.supply)) == []
    for t in built.supply:
        for layer, n in t.bus_cuts:
            assert n >= supply.cuts_needed(layer, t.current), (t.net, layer)
        assert t.straps and all(n > 1 for _, n in t.strip_cuts)
    layers = {p.net: p.layer for p in built.pins}
    assert layers.pop("VIN") == layers.pop("VOUT") == "TopMetal1" and set(layers.values()) == {"Metal4"}
    assert all(p.box.top == built.cell.bbox().top for p in built.pins)
    # a riser at each end of a bus, instead of a column a strip
    points = [a for name, a in built.access if name == "MP_PASS"]
    assert sum(a.net == "VOUT" for a in points) == 2


def test_ldo_core_supply_path_meets_the_design_target():
    from abrail.blocks import ldo_core
    built = build(ldo_core.block())
    assert supply.problems(list(built.supply)) == []
    assert {t.net: t.current for t in built.supply} == pytest.approx(dict(ldo_core.CURRENTS))
    assert all(sum(v for _, v in supply.drops(t)) <= supply.DROP_V for t in built.supply)


@pytest.mark.parametrize("wide_at", [0, 1], ids=["wide_first", "wide_second"])
def test_a_wire_beside_a_wide_one_keeps_the_wide_spacing_on_either_side(wide_at):
    # Two side-by-side Metal3 tracks, one wider than Mn.f's width and one narrow, the wide one
    # first or second: the gap between them is Mn.f, whichever of the two is the wide one.
    r = kit.drc_rules()
    narrow_gap, wide_gap = up(kit.metal_space("Metal3")), up(r["Mn_f"])
    assert wide_gap > narrow_gap  # else the test proves nothing
    widths = [up(r["Mn_f_w"]) + 2000, 400]
    if wide_at == 1:
        widths.reverse()
    width_of = dict(zip("ab", widths)).__getitem__
    centres, _ = build_module._stack(["a", "b"], 0, width_of, narrow_gap)
    assert centres["b"] - widths[1] // 2 - (centres["a"] + widths[0] // 2) == wide_gap
    narrow, _ = build_module._stack(["a", "b"], 0, {"a": 400, "b": 400}.__getitem__, narrow_gap)
    assert narrow["b"] - narrow["a"] - 400 == narrow_gap


@pytest.mark.parametrize("wider", ["via_pad", "wire"])
def test_metal2_columns_keep_their_space_from_the_wider_of_wire_and_via_pad(wider):
    # Two Metal2 columns of different nets in one row: what each occupies is the wider of its wire
    # and its Via2 pad, the pad wider or the wire; one dbu closer than that plus Mn.b is refused.
    v = kit.via_rules()[("Metal2", "Metal3")]
    pad = pad_side("Metal2", v.size, v.enc_below)
    width = pad - 100 if wider == "via_pad" else pad + 100
    need = max(width, pad) + up(kit.metal_space("Metal2"))
    block = ldo_like.block()
    build_module._check_columns([Access("a", 0, 0), Access("b", need, 0)], width, block)
    with pytest.raises(ValueError, match="too close"):
        build_module._check_columns([Access("a", 0, 0), Access("b", need - 1, 0)], width, block)
