"""The current-density gate's second reading (abrail.flows.ir_check): KLayout's net on a grid of
its own, solved by ngspice. It must read the straps as the solver does (a straight one whose
figures are known by hand, one that turns an inner corner), and its agreement must fail on a
factor 2 in either reading, on each figure and in both directions, and on a figure that one
reading lacks; its inputs missing or garbled fail."""
from __future__ import annotations

import math
import sys
from pathlib import Path

import numpy as np
import pytest

from abrail import report as rep
from abrail.flows import current_density as cd
from abrail.flows import ir_check as ic
from abrail.sim.corners import TEMP_MAX_C
from abrail.sim.ngspice import SimError

sys.path.insert(0, str(Path(__file__).parent / "cases" / "em"))
import strap  # noqa: E402

I_A = 3e-3


@pytest.fixture(scope="module")
def tech():
    return cd.kit_tech(TEMP_MAX_C)[0]


def _both(tmp_path: Path, s: strap.Strap, tech, current_a: float = I_A):
    g = s.draw(tmp_path, current_a)
    result = cd.analyse(g["gds"], strap.TOP, [strap.NET], g["currents"], g["boxes"], TEMP_MAX_C)
    assert not result.problems, result.problems
    return result, ic.second_reading(result, g["currents"], g["boxes"], tech, tmp_path / "grid"), g


def test_the_grid_reads_the_straight_strap_by_hand_and_as_the_solver(tmp_path, tech):
    s = strap.Strap()
    result, seconds, g = _both(tmp_path, s, tech)
    assert seconds and all(a.agrees for a in seconds), [a.record() for a in seconds if not a.agrees]
    by = {a.figure: a for a in seconds}
    assert by["Metal3"].grid == pytest.approx(I_A * 1e3 / g["width_um"], rel=5e-3)
    hand = (I_A * tech.sheet_ohm["Metal3"] * g["length_um"] / g["width_um"]
            + I_A * tech.cut_ohm["Via2"] / s.via2 ** 2 + I_A * tech.cut_ohm["Via1"] / s.via1 ** 2
            + I_A / s.contacts ** 2 * tech.cut_ohm["Cont"])
    assert by[f"drop {strap.DEVICE}"].grid == pytest.approx(hand, rel=0.02)
    # Every figure of the gate is among those read again.
    (net,) = result.nets
    assert {f"drop {strap.DEVICE}", *net.worst} == set(by)


def test_an_inner_corner_reads_alike_on_both(tmp_path, tech):
    """The density peaks where the current turns; both read it over 1 um cells of their own."""
    result, seconds, _ = _both(tmp_path, strap.Strap(bend_um=20.0), tech)
    by = {a.figure: a for a in seconds}
    assert all(a.agrees for a in seconds), [a.record() for a in seconds if not a.agrees]
    # The corner crowds the current past the straight strap's I / W: the peak is read, not the mean.
    assert by["Metal3"].solver > 1.1 * I_A * 1e3 / 2.0 and by["Metal3"].grid > 1.1 * I_A * 1e3 / 2.0


def _pair(solver: float, grid: float, figure: str = "Metal3", unit: str = "mA/um", limit: float = 1.0):
    return ic.Agreement("VIN", figure, unit, solver, grid, solver / limit, grid / limit, "here")


@pytest.mark.parametrize("figure, unit", [("Metal3", "mA/um"), ("Via2", "mA"), ("drop D", "V")])
@pytest.mark.parametrize("side", ["solver", "grid"])
@pytest.mark.parametrize("factor, agrees", [(2.0, False), (0.5, False), (ic.AGREEMENT + 1e-3, False),
                                            (1 / (ic.AGREEMENT + 1e-3), False), (ic.AGREEMENT - 1e-3, True),
                                            (1 / (ic.AGREEMENT - 1e-3), True)])
def test_a_factor_in_either_reading_past_the_agreement_fails(figure, unit, side, factor, agrees):
    base = 0.3
    a = _pair(base * factor, base, figure, unit) if side == "solver" else _pair(base, base * factor, figure, unit)
    assert a.agrees is agrees


def test_a_figure_one_reading_lacks_disagrees():
    assert not _pair(0.3, math.nan).agrees and not _pair(math.nan, 0.3).agrees
    assert not _pair(0.0, 0.3).agrees


def test_nil_holds_only_when_both_are_nil():
    assert _pair(1e-13, 5e-13).agrees and _pair(1e-13, 5e-13).nil
    assert not _pair(1e-13, 0.3).agrees and not _pair(0.3, 1e-13).agrees


def _net(drops: dict[str, float], worst: dict[str, float], net: str = "VIN") -> cd.NetResult:
    figs = {layer: cd.Figure(net, layer, v, "mA/um" if layer.startswith(("Metal", "Top")) else "mA", v, 0.0, 0.0)
            for layer, v in worst.items()}
    return cd.NetResult(net, "Metal3", 1, {}, 0.0, figs, {k: 0 for k in figs}, (),
                        tuple(cd.Drop(d, ("s",), net, 1e-3, v) for d, v in drops.items()))


@pytest.mark.parametrize("net", ["VIN", "VOUT", "GND"])
@pytest.mark.parametrize("which", ["drop A", "drop B", "Metal2", "Via1"])
@pytest.mark.parametrize("side, factor", [("solver", 2.0), ("solver", 0.5), ("grid", 2.0), ("grid", 0.5)])
def test_one_figure_doubled_or_halved_on_one_net_fails_there_alone(net, which, side, factor):
    drops, worst = {"A": 2e-3, "B": 1e-3}, {"Metal2": 0.3, "Via1": 0.02}
    grid_drops, grid_worst = dict(drops), dict(worst)
    target = (drops if side == "solver" else grid_drops) if which.startswith("drop") else \
        (worst if side == "solver" else grid_worst)
    key = which.split()[-1]
    target[key] *= factor
    solved = _net(drops, worst, net)
    grid = ic.GridReading(net, grid_drops, _net({}, grid_worst, net).worst)
    bad = [a.figure for a in ic.agreements(solved, grid) if not a.agrees]
    assert bad == [which]


@pytest.mark.parametrize("order", [1, -1])
def test_a_device_drop_is_its_largest_contact_in_either_order(order):
    devices = ["A", "A", "A", "B", "B"]
    volts = np.array([-1e-3, -3e-3, -2e-3, -0.5e-3, -0.7e-3])
    idx = list(range(3))[::order] + list(range(3, 5))[::order]
    drops = ic.contact_drops([devices[i] for i in idx], volts[idx])
    assert drops == {"A": 3e-3, "B": 0.7e-3}


# ----------------------------------------------------------------------------- inputs

RAW_OK = """Title: x
Date: today
Plotname: Operating Point
Flags: real
No. Variables: 2
No. Points: 1
Variables:
\t0\tv(n1)\tvoltage
\t1\tv(n2)\tvoltage
Values:
 0\t-1.0e-3
\t-2.0e-3
"""


@pytest.mark.parametrize("text, ok", [
    (RAW_OK, True),
    (None, False),
    (RAW_OK.replace("\t-2.0e-3\n", ""), False),                  # a value lost
    (RAW_OK.replace("-2.0e-3", "nan"), False),                   # not finite
    (RAW_OK.replace("-2.0e-3", "x2"), False),                    # not a number
    (RAW_OK.replace("v(n2)", "v(n1)"), False),                   # a node twice
    (RAW_OK.replace("\t1\tv(n2)\tvoltage\n", "\t1 garbled\n"), False),
    (RAW_OK.replace("Values:", "Valeurs:"), False),
])
def test_the_raw_reader_refuses_what_is_missing_or_garbled(tmp_path, text, ok):
    path = tmp_path / "grid.raw"
    if text is not None:
        path.write_text(text)
    if ok:
        v = ic.read_op_raw(path, 3, np.array([1, 2]))
        assert list(v) == [0.0, -1e-3, -2e-3]
    else:
        with pytest.raises(SimError):
            ic.read_op_raw(path, 3, np.array([1, 2]))


def test_a_node_of_the_deck_missing_from_the_raw_file_fails(tmp_path):
    (tmp_path / "grid.raw").write_text(RAW_OK)
    with pytest.raises(SimError):
        ic.read_op_raw(tmp_path / "grid.raw", 4, np.array([1, 2, 3]))


def test_a_net_without_its_pin_or_label_cannot_be_read_again(tmp_path, tech):
    g = strap.Strap(with_pin=False).draw(tmp_path, I_A)
    layout, cell = ic.read_layout(g["gds"], strap.TOP)
    terms = cd.read_currents(g["currents"])
    boxes = cd.read_contact_boxes(g["boxes"], strap.TOP, layout.dbu)
    with pytest.raises(ic.GridError, match="no pin shape"):
        ic.grid_net(layout, cell, strap.NET, terms, boxes, tech)
    with pytest.raises(ic.GridError, match="no label"):
        ic.grid_net(layout, cell, "VOUT", terms, boxes, tech)
    g = strap.Strap().draw(tmp_path / "with_pin", I_A)
    layout, cell = ic.read_layout(g["gds"], strap.TOP)
    with pytest.raises(ic.GridError, match="no box"):
        ic.grid_net(layout, cell, strap.NET, terms, {}, tech)
    with pytest.raises(ic.GridError, match="no terminal current"):
        ic.grid_net(layout, cell, strap.NET, [], boxes, tech)
    with pytest.raises(ic.GridError):
        ic.read_layout(tmp_path / "none.gds", strap.TOP)


# ----------------------------------------------------------------------------- the record

def _record(tmp_path, tech):
    result, seconds, g = _both(tmp_path, strap.Strap(), tech, 1e-3)
    rec = rep.em_record(result, ["hand"], g["currents"])
    rec["second_readings"] = [a.record() for a in seconds]
    return rec


def test_the_record_holds_every_figure_read_again_and_judges_it_afresh(tmp_path, tech):
    rec = _record(tmp_path, tech)
    assert rep.em_record_problems(rec) == []
    assert rep.em_record_problems(dict(rec, second_readings=[]))
    assert rep.em_record_problems(dict(rec, second_readings=rec["second_readings"][1:]))
    doubled = [dict(x, grid=2 * x["grid"]) if x["figure"] == "Metal3" else x for x in rec["second_readings"]]
    assert any("Metal3 disagrees" in p for p in rep.em_record_problems(dict(rec, second_readings=doubled)))
    garbled = [{k: v for k, v in x.items() if k != "solver"} for x in rec["second_readings"]]
    assert any("garbled" in p for p in rep.em_record_problems(dict(rec, second_readings=garbled)))
    lines = "\n".join(rep.em_lines(rec))
    assert "grid" in lines and "agrees" in lines
