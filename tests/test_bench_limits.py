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


# ---- The kick follows the loop it kicks ----------------------------------------------------

SLOWEST_AT_TODAYS_TIMES_HZ = benches.KICK_PERIODS / benches.KICK_WINDOW_S            # 2 MHz
FASTEST_AT_TODAYS_EDGE_HZ = benches.KICK_EDGE_PERIODS / benches.KICK_EDGE_S          # 10 MHz


def test_a_loop_crossing_inside_the_band_is_kicked_at_todays_times():
    for crossings in ([SLOWEST_AT_TODAYS_TIMES_HZ], [FASTEST_AT_TODAYS_EDGE_HZ],
                      [SLOWEST_AT_TODAYS_TIMES_HZ, FASTEST_AT_TODAYS_EDGE_HZ]):
        assert benches.kick_timing(crossings) == benches.KickTiming()
    deck = benches.kick_deck(DUT, SETUP, COND, benches.kick_timing([3.7e6]))
    assert deck.text == benches.kick_deck(DUT, SETUP, COND).text
    assert "tran 2e-09 6e-06 0 2e-09" in deck.text and "PWL(0 0 2e-06 0 2.04e-06 2.5e-06 2.08e-06 0)" in deck.text


@pytest.mark.parametrize("order", [1, -1])
def test_a_slow_loop_gets_a_record_of_its_own_periods_and_a_fast_one_a_short_edge(order):
    # Just past either end of the band: the record after the kick holds KICK_PERIODS periods of
    # the slowest crossing, the edge KICK_EDGE_PERIODS of the fastest's period, whichever crossing
    # is given first.
    slow, fast = SLOWEST_AT_TODAYS_TIMES_HZ * (1 - 1e-6), FASTEST_AT_TODAYS_EDGE_HZ * (1 + 1e-6)
    timing = benches.kick_timing([slow, fast][::order])
    assert timing.scale > 1 and timing.edge_s < benches.KICK_EDGE_S
    assert (timing.stop_s - timing.at_s) * slow == pytest.approx(benches.KICK_PERIODS)
    assert timing.edge_s * fast == pytest.approx(benches.KICK_EDGE_PERIODS)
    # mreg_a of the shared case: unity gain at 34 kHz, eight of its periods after the kick.
    a = benches.kick_timing([34158.0][::order])
    assert a.stop_s - a.at_s == pytest.approx(benches.KICK_PERIODS / 34158.0)
    assert a.edge_s == pytest.approx(benches.KICK_EDGE_S * a.scale)
    # The time points stay those of today's deck for a single crossing, however slow.
    assert round(a.stop_s / a.step_s) == round(benches.KickTiming().stop_s / benches.KickTiming().step_s)


@pytest.mark.parametrize("crossings", [[], [0.0], [-1e6], [math.inf], [math.nan]])
def test_kick_timing_refuses_what_is_no_crossing(crossings):
    with pytest.raises(ValueError, match="unity crossings"):
        benches.kick_timing(crossings)


@pytest.mark.parametrize("scale, edge_scale", [(0.5, 0.5), (2.0, 2.5), (1.0, 0.0), (math.inf, 1.0)])
def test_a_kick_timing_that_does_not_hold_together_is_refused(scale, edge_scale):
    with pytest.raises(ValueError, match="kick timing"):
        benches.KickTiming(scale, edge_scale)


@pytest.mark.parametrize("crossing_hz", [34158.0, 3.7e6, 6e7])
def test_every_kick_resolves_its_edges_and_bounds_its_points(crossing_hz):
    timing = benches.kick_timing([crossing_hz])
    deck = benches.kick_deck(DUT, SETUP, COND, timing)
    assert benches.least_points_per_edge(deck.text) >= benches.POINTS_PER_EDGE
    assert deck.max_tran_points == benches.TRAN_POINTS_FACTOR * round(timing.stop_s / timing.step_s)
