"""Corners and conditions: the kit sections each deck loads, the seeds of the Monte Carlo."""
import pytest

from abrail.sim import benches
from abrail.sim.benches import BenchSetup, DutView, NetlistView
from abrail.sim.corners import (FAST_COLD, SHORT_FORM, SLOW_HOT, TYPICAL, TYPICAL_MISMATCH, CapCorner,
                                Condition, Corner, HbtCorner, MosCorner, ResCorner, monte_carlo_conditions,
                                short_form_conditions)

from conftest import CASES


def test_short_form_is_typical_and_two_extremes_at_both_loads():
    assert SHORT_FORM == (TYPICAL, SLOW_HOT, FAST_COLD)
    assert (SLOW_HOT.mos, SLOW_HOT.temp_c) == (MosCorner.SS, 125.0)
    assert (FAST_COLD.mos, FAST_COLD.temp_c) == (MosCorner.FF, -40.0)
    assert sorted({c.load_ma for c in short_form_conditions()}) == [0.1, 10.0]
    assert len({c.label for c in short_form_conditions()}) == 6


def test_every_corner_library_is_loaded():
    text = "\n".join(TYPICAL.lib_lines())
    for lib in ("cornerMOShv.lib mos_tt", "cornerMOSlv.lib mos_tt", "cornerHBT.lib hbt_typ",
                "cornerRES.lib res_typ", "cornerCAP.lib cap_typ"):
        assert lib in text


def test_mismatch_loads_only_the_mismatch_sections():
    lines = TYPICAL_MISMATCH.lib_lines()
    assert all(line.endswith("_mismatch") for line in lines if line.startswith(".lib"))
    assert not any("_stat" in line for line in lines)


@pytest.mark.parametrize("temp", [-40.01, 125.01])
def test_a_temperature_just_outside_the_range_is_refused(temp):
    with pytest.raises(ValueError):
        Corner("x", MosCorner.TT, ResCorner.TYP, CapCorner.TYP, HbtCorner.TYP, temp)


@pytest.mark.parametrize("temp", [-40.0, 125.0])
def test_the_range_ends_are_taken(temp):
    Corner("x", MosCorner.TT, ResCorner.TYP, CapCorner.TYP, HbtCorner.TYP, temp)


@pytest.mark.parametrize("load", [0.0999, 10.001])
def test_a_load_just_outside_the_range_is_refused(load):
    with pytest.raises(ValueError):
        Condition(TYPICAL, load)


def test_seeds_go_with_mismatch_only():
    with pytest.raises(ValueError):
        Condition(TYPICAL, 0.1, seed=3)
    with pytest.raises(ValueError):
        Condition(TYPICAL_MISMATCH, 0.1)


def test_the_monte_carlo_has_thirty_fixed_seeds():
    conds = monte_carlo_conditions()
    assert [c.seed for c in conds] == list(range(1, 31))
    assert len({c.label for c in conds}) == 30


def test_the_seed_reaches_the_deck():
    dut = DutView(NetlistView.SCHEMATIC, CASES / "sim" / "toy_regulator.sp", "toy_regulator",
                  ("VIN", "VOUT", "VSENSE", "VREF", "GND", "IBIAS"))
    cond = monte_carlo_conditions((7,))[0]
    deck = benches.op_deck(dut, BenchSetup(0.6, 2.0, True), cond)
    assert ".options seed=7" in deck.text
    assert ".options seed" not in benches.op_deck(dut, BenchSetup(0.6, 2.0, True), Condition(TYPICAL, 0.1)).text
