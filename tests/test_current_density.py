"""The current-density and IR-drop gate: the reader of the process specification's section 2.15
(and its agreement with the tech LEF), the solver on a strap whose figures are known by hand,
gates just past and just inside the rating, and inputs missing or garbled."""
from __future__ import annotations

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from abrail import kitdoc
from abrail import report as rep
from abrail.devices import MimCap, Mos, MosKind, Resistor, ResKind
from abrail.flows import current_density as cd
from abrail.layout import kit
from abrail.sim import terminal_currents as tc
from abrail.sim.benches import BenchSetup
from abrail.sim.corners import LOAD_MAX_MA, TEMP_MAX_C, TYPICAL, Condition

sys.path.insert(0, str(Path(__file__).parent / "cases" / "em"))
import strap  # noqa: E402

I_A = 3e-3


# ----------------------------------------------------------------------------- the kit's figures

@pytest.fixture(scope="module")
def spec_lines():
    return kitdoc.pdf_lines(kitdoc.process_spec())


def test_section_2_15_read_whole(spec_lines):
    r = kitdoc.current_ratings(spec_lines)
    assert (r.rated_years, r.rated_temp_c) == (11.0, 105.0)
    assert set(r.entries) == set(kitdoc.METAL_ENTRIES) | set(kitdoc.CUT_ENTRIES) | set(kitdoc.NARROW_ENTRIES)
    assert (r.per_width("Metal1"), r.per_width("Metal3"), r.per_width("TopMetal1")) == (1.0, 2.0, 15.0)
    assert (r.per_cut("Cont"), r.per_cut("Via1"), r.per_cut("TopVia1")) == (0.3, 0.4, 1.4)
    assert r.entries["IMAXM1"].value == 0.36 and r.entries["IMAXM2"].value == 0.6


def test_section_2_15_agrees_with_the_tech_lef(spec_lines):
    r = kitdoc.current_ratings(spec_lines)
    lef = kitdoc.read_tech_lef()
    stated = {n: l.dc_density for n, l in lef.items() if l.dc_density is not None}
    assert "Cont" not in stated and len(stated) == 13  # Metal1 to TopMetal2, Via1 to TopVia2
    for name, value in stated.items():
        want = r.per_width(name) if lef[name].type == "ROUTING" else r.per_cut(name)
        assert value == want, name


def test_sheet_tcs_and_t0(spec_lines):
    tcs = kitdoc.sheet_tc_per_k(spec_lines)
    assert tcs["Metal1"] == pytest.approx(3400e-6) and tcs["Metal3"] == pytest.approx(3500e-6)
    assert tcs["TopMetal1"] == pytest.approx(3700e-6)
    assert kitdoc.measured_at_c(spec_lines) == 27.0


@pytest.mark.parametrize("cut", ["the section", "one entry", "the rating temperature"])
def test_a_section_or_entry_missing_fails(spec_lines, cut):
    drop = {"the section": "Maximum Current Densities", "one entry": "JMAXVIA3",
            "the rating temperature": "(11 years @105°C)"}[cut]
    with pytest.raises(kitdoc.KitDocError):
        kitdoc.current_ratings([ln for ln in spec_lines if ln != drop])


@pytest.mark.parametrize("how", ["missing", "not a pdf", "cut in half"])
def test_a_missing_or_garbled_pdf_fails(tmp_path, how):
    path = tmp_path / "spec.pdf"
    data = kitdoc.process_spec().read_bytes()
    if how == "not a pdf":
        path.write_bytes(b"garbage" + data[100:2000])
    elif how == "cut in half":
        path.write_bytes(data[: len(data) // 2])
    with pytest.raises(kitdoc.KitDocError):
        lines = kitdoc.pdf_lines(path)
        kitdoc.current_ratings(lines)


def test_the_derating_is_black_at_the_same_lifetime():
    d = cd.Derating(105.0, 125.0)
    assert d.factor == pytest.approx(0.4997, abs=2e-4)
    assert cd.Derating(105.0, 105.0).factor == 1.0
    assert "the project's assumption" in d.text()


# ----------------------------------------------------------------------------- the strap

@pytest.fixture(scope="module")
def tech():
    return cd.kit_tech(TEMP_MAX_C)[0]


def _run(tmp_path: Path, s: strap.Strap, current_a: float = I_A, **damage):
    g = s.draw(tmp_path, current_a)
    for key, text in damage.items():
        g[key].write_text(text) if text is not None else g[key].unlink()
    return cd.analyse(g["gds"], strap.TOP, [strap.NET], g["currents"], g["boxes"], TEMP_MAX_C), g


def test_the_strap_gives_its_hand_figures(tmp_path, tech):
    s = strap.Strap()
    result, g = _run(tmp_path, s)
    assert not result.problems
    (net,) = result.nets
    assert net.worst["Metal3"].value == pytest.approx(I_A * 1e3 / g["width_um"], rel=5e-3)
    assert net.worst["Cont"].value == pytest.approx(I_A * 1e3 / s.contacts ** 2, rel=1e-9)
    hand = (I_A * tech.sheet_ohm["Metal3"] * g["length_um"] / g["width_um"]
            + I_A * tech.cut_ohm["Via2"] / s.via2 ** 2 + I_A * tech.cut_ohm["Via1"] / s.via1 ** 2
            + I_A / s.contacts ** 2 * tech.cut_ohm["Cont"])
    (drop,) = net.drops
    assert drop.drop_v == pytest.approx(hand, rel=0.02)
    assert net.pin_current_a == pytest.approx(I_A, rel=1e-9)


def test_the_drop_scales_with_the_strap(tmp_path, tech):
    # Twice the length: the strap's part of the drop doubles (a lost factor 2 shows).
    short, g1 = _run(tmp_path / "a", strap.Strap(length_um=20.0))
    long, g2 = _run(tmp_path / "b", strap.Strap(length_um=40.0))
    strap_part = I_A * tech.sheet_ohm["Metal3"] * (g2["length_um"] - g1["length_um"]) / g1["width_um"]
    assert long.nets[0].drops[0].drop_v - short.nets[0].drops[0].drop_v == pytest.approx(strap_part, rel=0.02)


@pytest.mark.parametrize("width_um, passes", [(2.10, True), (1.90, False)])
def test_a_strap_just_inside_passes_and_just_past_fails(tmp_path, tech, width_um, passes):
    # The current that puts a 2 um strap exactly at its derated rating; 5 % wider or narrower. Where
    # the strap meets the stack's wider landing its current crowds towards the edges by 2.5 % (the
    # solver's pieces there read 1.0046 of the rating at 2.04 um), so "just" is 5 %, not 2 %.
    current = tech.metal_limit["Metal3"] * 2.0 * 1e-3
    result, _ = _run(tmp_path, strap.Strap(width_um=width_um, landing_um=2.0), current)
    assert not result.problems
    assert result.passed is passes, result.summary()
    assert (result.nets[0].worst["Metal3"].ratio > 1.0) is not passes
    assert all(f.ratio < 1.0 for layer, f in result.nets[0].worst.items() if layer != "Metal3")


def test_a_via_array_cut_to_one_via_fails_there_alone(tmp_path):
    whole, _ = _run(tmp_path / "a", strap.Strap(), 1e-3)
    one, _ = _run(tmp_path / "b", strap.Strap(via2=1), 1e-3)
    assert whole.passed, whole.summary()
    assert not one.passed and not one.problems
    assert [layer for layer, f in one.nets[0].worst.items() if f.ratio > 1.0] == ["Via2"]
    assert one.nets[0].cuts["Via2"] == 1


@pytest.mark.parametrize("damage, says", [
    (dict(currents=None), "terminal currents is missing"),
    (dict(currents='{"terminals": [{"device": "D", "terminal": "s", "net": "VIN", "curr'), "garbled"),
    (dict(currents='{"terminals": [{"device": "D", "terminal": "s", "net": "VIN", "current_a": "NaN"}]}'),
     "unreadable"),
    (dict(currents='{"terminals": []}'), "no terminal currents"),
    (dict(boxes=None), "contact boxes is missing"),
    (dict(boxes='{"top": "strap", "dbu_um": 0.001, "devices": {"D": [0, 0, 10, 10]}}'), "no contact on the net"),
    (dict(gds=None), "layout is missing"),
])
def test_a_missing_or_garbled_input_fails(tmp_path, damage, says):
    result, _ = _run(tmp_path, strap.Strap(), **damage)
    assert not result.passed
    assert any(says in p for p in result.problems), result.problems


def test_a_net_without_a_pin_fails(tmp_path):
    result, _ = _run(tmp_path, strap.Strap(with_pin=False))
    assert not result.passed and any("no pin shape" in p for p in result.problems)


def test_a_net_not_on_the_layout_fails(tmp_path):
    g = strap.Strap().draw(tmp_path, I_A)
    result = cd.analyse(g["gds"], strap.TOP, [strap.NET, "VOUT"], g["currents"], g["boxes"], TEMP_MAX_C)
    assert not result.passed and any("no label VOUT" in p for p in result.problems)
    assert [r.net for r in result.nets] == [strap.NET]  # the rest still judged


def test_no_net_is_no_pass(tmp_path):
    g = strap.Strap().draw(tmp_path, I_A)
    assert not cd.analyse(g["gds"], strap.TOP, [], g["currents"], g["boxes"], TEMP_MAX_C).passed


@pytest.mark.parametrize("order", [1, -1])
def test_worst_by_layer_in_either_order(order):
    figs = [cd.Figure("N", "Metal3", 1.0, "mA/um", 0.5, 0, 0), cd.Figure("N", "Metal3", 3.0, "mA/um", 1.5, 1, 0),
            cd.Figure("N", "Via2", 0.1, "mA", 0.2, 2, 0), cd.Figure("N", "Via2", 0.3, "mA", 0.9, 3, 0)][::order]
    worst = cd.worst_by_layer(figs)
    assert (worst["Metal3"].ratio, worst["Via2"].ratio) == (1.5, 0.9)


# Orders of three unequal values: the extreme in the middle, first and last.
ORDERS = {"middle": (1, 0, 2), "first": (0, 1, 2), "last": (1, 2, 0)}


@pytest.mark.parametrize("order", ORDERS.values(), ids=ORDERS.keys())
def test_a_devices_drop_is_its_contact_of_largest_drop_in_either_order(order):
    # MA's contacts at 4, 1 and 2.5 mV below the pin, MB's at 0.5 above and 0.7 below, each
    # device's contacts interleaved with the other's.
    ma = [(-4e-3, -1e-3, -2.5e-3)[k] for k in order]
    mb = (-0.7e-3, 0.5e-3) if order == ORDERS["first"] else (0.5e-3, -0.7e-3)
    owners = ["MA", "MB", "MA", "MB", "MA"]
    contact_v = np.array([ma[0], mb[0], ma[1], mb[1], ma[2]])
    by_device = {"MA": [cd.TerminalCurrent("MA", "s", "VIN", 2e-3)],
                 "MB": [cd.TerminalCurrent("MB", "d", "VIN", 1e-3), cd.TerminalCurrent("MB", "s", "VIN", 0.5e-3)]}
    a, b = cd.device_drops("VIN", owners, contact_v, by_device)
    assert (a.device, a.terminals, a.net, a.current_a) == ("MA", ("s",), "VIN", 2e-3)
    assert (b.device, b.terminals, b.current_a) == ("MB", ("d", "s"), pytest.approx(1.5e-3))
    assert (a.drop_v, b.drop_v) == (4e-3, 0.7e-3)


def _net_result(drops_mv) -> cd.NetResult:
    drops = tuple(cd.Drop(f"M{i}", ("s",), "VIN", 1e-3, mv * 1e-3) for i, mv in enumerate(drops_mv))
    return cd.NetResult("VIN", "TopMetal1", 1, {}, 1e-3, {}, {}, (), drops)


@pytest.mark.parametrize("order", ORDERS.values(), ids=ORDERS.keys())
def test_a_nets_worst_drop_is_its_largest_in_either_order(order):
    mv = [(3.0, 1.0, 2.0)[k] for k in order]
    worst = _net_result(mv).worst_drop
    assert (worst.device, worst.drop_v) == (f"M{mv.index(3.0)}", 3e-3)
    assert _net_result(()).worst_drop is None


@pytest.mark.parametrize("order", ORDERS.values(), ids=ORDERS.keys())
def test_the_printed_worst_drop_is_the_largest_in_either_order(order):
    mv = [(3.0, 1.0, 2.0)[k] for k in order]
    rec = {"summary": "s", "conditions": ["c"], "nets": [{
        "net": "VIN", "pin_current_a": 1e-3, "pin_metal": "TopMetal1", "worst": {}, "over": {},
        "drops": [{"device": f"M{i}", "terminals": ["s"], "current_a": 1e-3, "drop_v": x * 1e-3}
                  for i, x in enumerate(mv)]}]}
    assert f"worst drop 3.00 mV at M{mv.index(3.0)} " in "\n".join(rep.em_lines(rec))


@pytest.mark.parametrize("swap", [False, True], ids=["near_less", "far_less"])
def test_a_pieces_density_is_its_largest_edge_or_its_centre_in_either_order(swap):
    # Per piece (A across the near and far edge of each axis; um): x edges 1 and 3 mA; the same
    # flowing the other way; y edges 1 and 4 mA over a 2 um width beside x at 1 mA/um; x edges 2
    # and 0 mA beside a lesser y; a diagonal flow whose centre reads more than either edge.
    near_x = np.array([1e-3, -3e-3, 0.5e-3, 2e-3, 1e-3])
    far_x = np.array([3e-3, -1e-3, 0.5e-3, 0.0, 1e-3])
    near_y = np.array([0.0, 0.0, 1e-3, 0.2e-3, 1e-3])
    far_y = np.array([0.0, 0.0, 4e-3, 0.2e-3, 1e-3])
    w_um = np.array([1.0, 1.0, 2.0, 1.0, 1.0])
    h_um = np.array([1.0, 1.0, 0.5, 1.0, 1.0])
    if swap:
        near_x, far_x, near_y, far_y = far_x, near_x, far_y, near_y
    density = cd.piece_density(near_x, far_x, near_y, far_y, w_um, h_um)
    assert density == pytest.approx([3.0, 3.0, 2.0, 2.0, math.sqrt(2.0)])
    back = cd.piece_density(near_x[::-1], far_x[::-1], near_y[::-1], far_y[::-1], w_um[::-1], h_um[::-1])
    assert back == pytest.approx(density[::-1])


@pytest.mark.parametrize("order", [1, -1], ids=["least_first", "worst_first"])
def test_the_kept_items_are_each_layers_worst_in_either_order(order):
    ratios = [0.05 * k for k in range(1, 13)]
    by_layer = {"Metal1": [cd.Figure("N", "Metal1", r, "mA/um", r, k, 0) for k, r in enumerate(ratios)][::order],
                "Via1": [cd.Figure("N", "Via1", r, "mA", r, k, 0) for k, r in enumerate(ratios[:3])][::order]}
    kept = cd.keep_worst(by_layer)
    assert [(f.layer, f.ratio) for f in kept] == ([("Metal1", r) for r in ratios[::-1][:cd.KEEP_WORST]]
                                                  + [("Via1", r) for r in ratios[:3][::-1]])


@pytest.mark.parametrize("order", ORDERS.values(), ids=ORDERS.keys())
def test_the_solves_residual_is_its_largest_in_either_order(order):
    residual = np.array([(-5e-9, 1e-12, 2e-10)[k] for k in order])
    assert cd.worst_residual(residual) == 5e-9
    assert cd.worst_residual(np.array([])) == 0.0


# ----------------------------------------------------------------------------- the record

def test_the_record_of_a_failing_or_partial_gate_is_refused(tmp_path, tech):
    from abrail.flows import ir_check
    result, g = _run(tmp_path, strap.Strap(via2=1), 1e-3)
    rec = rep.em_record(result, ["hand"], g["currents"])
    rec["second_readings"] = [a.record() for a in ir_check.second_reading(result, g["currents"], g["boxes"], tech,
                                                                           tmp_path / "grid")]
    assert any("over the derated rating" in p for p in rep.em_record_problems(rec))
    ok, g = _run(tmp_path / "ok", strap.Strap(), 1e-3)
    rec = rep.em_record(ok, ["hand"], g["currents"])
    rec["second_readings"] = [a.record() for a in ir_check.second_reading(ok, g["currents"], g["boxes"], tech,
                                                                           tmp_path / "ok" / "grid")]
    assert rep.em_record_problems(rec) == []
    assert rep.em_record_problems({})
    assert rep.em_record_problems({k: v for k, v in rec.items() if k != "nets"})
    assert rep.em_record_problems(dict(rec, second_readings=[]))
    lines = "\n".join(rep.em_lines(rec))
    assert "Metal3" in lines and "the project's assumption" in lines


# ----------------------------------------------------------------------------- terminal currents

DEVICES = (Mos("MP", MosKind.HV_PMOS, "OUT", "g", "VIN", "VIN", 1.0, 0.5),
           Mos("MN", MosKind.HV_NMOS, "g", "g", "GND", "GND", 1.0, 1.0),
           Resistor("R1", ResKind.RHIGH, "OUT", "GND", "GND", 0.5, 10.0),
           MimCap("C1", "OUT", "GND", 10.0, 10.0))


def test_terminal_signs_follow_each_type():
    terms = {(t.device, t.terminal): t.current_a for t in tc.terminals(DEVICES, {"ids_MP": 2e-3, "ids_MN": 1e-6,
                                                                                "ibody_R1": 5e-6})}
    assert terms == {("MP", "s"): 2e-3, ("MP", "d"): -2e-3, ("MN", "d"): 1e-6, ("MN", "s"): -1e-6,
                     ("R1", "n"): 5e-6, ("R1", "p"): -5e-6}


def test_kirchhoff_at_the_pins_catches_a_missing_device_or_sign():
    setup = BenchSetup(0.6, None)
    cond = Condition(TYPICAL, LOAD_MAX_MA)
    # The MOS alone feeds OUT with the load; VIN gives it; GND sees nothing but the resistor.
    ids = cond.load_ma * 1e-3
    scalars = {"i_vin": -ids, "ids_MP": ids, "ids_MN": 0.0, "ibody_R1": 0.0}
    terms = tc.terminals(DEVICES, scalars)
    assert tc.kcl_problems(terms, scalars, setup, cond, "VIN", "GND", ("OUT",)) == []
    assert tc.kcl_problems(terms[2:], scalars, setup, cond, "VIN", "GND", ("OUT",))
    flipped = [tc.Terminal(t.device, t.terminal, t.net, -t.current_a) for t in terms]
    assert tc.kcl_problems(flipped, scalars, setup, cond, "VIN", "GND", ("OUT",))


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_current_of_each_terminal_in_either_order(order):
    runs = {"a": [tc.Terminal("MP", "s", "VIN", 1e-3)], "b": [tc.Terminal("MP", "s", "VIN", 3e-3)],
            "c": [tc.Terminal("MP", "s", "VIN", 2e-3)]}
    runs = dict(list(runs.items())[::order])
    (w,) = tc.worst(runs)
    assert (w["condition"], w["current_a"]) == ("b", 3e-3)


# ----------------------------------------------------------------------------- ldo_core

@pytest.mark.slow
def test_ldo_core_currents_hold_kirchhoff_and_its_figures_agree_with_the_grid(tmp_path, tech):
    """The em step's pieces on today's ldo_core: the operating points at every MOS corner hold
    Kirchhoff at the pins, the pass device draws the load, and every figure of the gate on VIN,
    VOUT and GND agrees with its second reading on the grid."""
    from abrail.blocks import ldo_core
    from abrail.blocks import ldo_core_flow as lc
    from abrail.flows import ir_check
    from abrail.layout.views import generate
    from abrail.sim.benches import DutView, NetlistView
    from abrail.sim.ngspice import run_many

    views = generate(ldo_core.block(), tmp_path)
    netlist = tmp_path / "ldo_core.spice"
    netlist.write_text(ldo_core.netlist())
    params = ldo_core.LdoCoreParams()
    devices, setup = ldo_core.devices(params), params.bench_setup()
    dut = DutView(NetlistView.SCHEMATIC, netlist, ldo_core.NAME, ldo_core.PINS)
    runs = run_many([(tc.deck(dut, setup, c, devices), tmp_path / "op" / c.label) for c in lc.em_conditions()], 2)
    per = {}
    for c, run in zip(lc.em_conditions(), runs):
        per[c.label] = tc.terminals(devices, run.scalars)
        assert tc.kcl_problems(per[c.label], run.scalars, setup, c, "VIN", "GND", lc.EM_OUTPUTS) == []
    currents = tmp_path / "terminal_currents.json"
    currents.write_text(json.dumps({"terminals": tc.worst(per)}))
    pas = {t["terminal"]: t["current_a"] for t in tc.worst(per) if t["device"] == "PASS"}
    assert pas["s"] == pytest.approx(10e-3, rel=0.01) and pas["d"] == pytest.approx(-10e-3, rel=0.01)
    result = cd.analyse(views.gds, ldo_core.NAME, lc.EM_NETS, currents, tmp_path / "ldo_core.contacts.json",
                        TEMP_MAX_C)
    seconds = ir_check.second_reading(result, currents, tmp_path / "ldo_core.contacts.json", tech, tmp_path / "grid")
    assert {a.net for a in seconds} == set(lc.EM_NETS)
    assert all(a.agrees for a in seconds), [a.record() for a in seconds if not a.agrees]
