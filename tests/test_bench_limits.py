"""Every bench deck bounds its work by counts, and the start-up load is the condition's load
once the output has headroom."""
import math

import pytest

from abrail.sim import benches
from abrail.sim.benches import BenchSetup, DutView, NetlistView
from abrail.sim.corners import FAST_COLD, TYPICAL, Condition

from conftest import CASES

DUT = DutView(NetlistView.SCHEMATIC, CASES / "sim" / "toy_regulator.sp", "toy_regulator",
              ("VIN", "VOUT", "VSENSE", "VREF", "GND", "IBIAS"))
SETUP = BenchSetup(0.6, 2.0, True)
COND = Condition(TYPICAL, 0.1)

TRANSIENTS = [benches.load_step_deck(DUT, SETUP, COND), benches.line_step_deck(DUT, SETUP, COND),
              benches.startup_deck(DUT, SETUP, COND),
              *(benches.psr_tran_deck(DUT, SETUP, COND, f) for f in benches.PSR_FREQS_HZ)]
OTHERS = [benches.op_deck(DUT, SETUP, COND), benches.load_sweep_deck(DUT, SETUP, COND),
          benches.tian_deck(DUT, SETUP, COND), benches.lc_break_deck(DUT, SETUP, COND),
          benches.psr_ac_deck(DUT, SETUP, COND), benches.noise_deck(DUT, SETUP, COND)]


@pytest.mark.parametrize("deck", TRANSIENTS + OTHERS, ids=lambda d: d.name)
def test_every_deck_states_its_iteration_limits(deck):
    assert f".options itl1={benches.ITL1} itl2={benches.ITL2} itl4={benches.ITL4}" in deck.text


@pytest.mark.parametrize("deck", TRANSIENTS, ids=lambda d: d.name)
def test_every_transient_is_bounded_by_its_step(deck):
    (tran,) = [ln for ln in deck.text.splitlines() if ln.startswith("tran ")]
    step, stop, _, tmax = (float(x) for x in tran.split()[1:5])
    assert tmax == step
    assert deck.max_tran_points == benches.TRAN_POINTS_FACTOR * round(stop / step)
    assert "rusage tranpoints rejected" in deck.text


@pytest.mark.parametrize("deck", OTHERS, ids=lambda d: d.name)
def test_a_deck_without_a_transient_has_no_bound_on_time_points(deck):
    assert deck.max_tran_points is None
    assert "tran " not in deck.text


@pytest.mark.parametrize("load_ma", [0.1, 10.0])
def test_the_startup_load_is_the_conditions_load_with_headroom_and_none_without(load_ma):
    cond = Condition(FAST_COLD, load_ma)
    line = benches.startup_load(cond)
    assert line.startswith("BLOAD vout 0 I=")

    def current(v):
        return load_ma * 1e-3 * math.tanh(v / benches.STARTUP_LOAD_KNEE_V)

    assert f"I={load_ma:g}m*tanh(v(vout)/{benches.STARTUP_LOAD_KNEE_V:g})" in line
    assert current(0.0) == 0.0
    assert current(1.2) == pytest.approx(load_ma * 1e-3, rel=1e-9)
    assert current(0.3) == pytest.approx(load_ma * 1e-3, rel=1e-2)
    deck = benches.startup_deck(DUT, SETUP, cond).text
    assert line in deck and "ILOAD" not in deck
    assert f".options reltol={benches.STARTUP_RELTOL:g}" in deck
