"""The whole bench set on a regulator of ideal elements whose figures are known in closed form
(the test input in tests/cases/sim/toy_regulator.sp). Each figure the pipeline reports is held
against the closed form tightly enough to catch a factor of 2, a swapped sign or min for max."""
import math

import numpy as np
import pytest

from abrail.sim.benches import BenchSetup, DutView, NetlistView
from abrail.sim.characterize import characterize
from abrail.sim.corners import TYPICAL, Condition

from conftest import CASES

GM1, REA, CEA, GM2, RDS, R1, R2, COUT = 10e-6, 10e6, 100e-12, 10e-3, 20e3, 100e3, 100e3, 1e-12
BETA = R2 / (R1 + R2)


def _closed_form_loop(f):
    s = 2j * np.pi * f
    zea = 1 / (1 / REA + s * CEA)
    zout = 1 / (1 / RDS + 1 / (R1 + R2) + s * COUT)
    return BETA * GM1 * zea * GM2 * zout


@pytest.fixture(scope="module")
def toy(tmp_path_factory):
    dut = DutView(NetlistView.SCHEMATIC, CASES / "sim" / "toy_regulator.sp", "toy_regulator",
                  ("VIN", "VOUT", "VSENSE", "VREF", "GND", "IBIAS"))
    conds = (Condition(TYPICAL, 0.1), Condition(TYPICAL, 10.0))
    return characterize(dut, BenchSetup(0.6, 2.0, True), conds, tmp_path_factory.mktemp("toy"), workers=2)


def _get(ch, quantity, cond="tt_27_0p1mA"):
    (r,) = [r for r in ch.readings if r.quantity == quantity and r.condition == cond]
    return r.value


def test_loop_figures_match_the_closed_form(toy):
    f = np.logspace(0, 9, 200001)
    t = _closed_form_loop(f)
    mag = np.abs(t)
    i = int(np.nonzero(mag < 1)[0][0])
    pm = 180 + math.degrees(np.angle(t[i]))
    assert _get(toy, "loop_gain_dc") == pytest.approx(20 * math.log10(abs(_closed_form_loop(np.array([1.0]))[0])), abs=0.05)
    assert _get(toy, "phase_margin") == pytest.approx(pm, abs=0.5)
    assert _get(toy, "ugf") == pytest.approx(f[i], rel=0.02)


def test_psr_and_regulation_match_the_closed_form(toy):
    t0 = abs(_closed_form_loop(np.array([1e-3]))[0])
    zout = 1 / (1 / RDS + 1 / (R1 + R2))
    assert _get(toy, "psr_10hz") == pytest.approx(20 * math.log10(zout / RDS / (1 + t0)), abs=0.2)
    reg = [r for r in toy.readings if r.quantity == "load_regulation"]
    assert reg[0].value == pytest.approx(zout / (1 + t0), rel=0.01)  # ohms = mV/mA
    assert _get(toy, "vout") == pytest.approx(0.6 / BETA, abs=1e-3)
    # The bias resistor of 100 kohm at the bias node is the toy's only quiescent path besides
    # the divider: 1.2 V / 200 kohm = 6 uA, plus the 2 uA bias current.
    assert _get(toy, "iq") == pytest.approx(6.0 + 2.0, rel=1e-3)


def test_every_cross_check_agrees_on_the_toy(toy):
    assert toy.cross_checks
    bad = [c for c in toy.cross_checks if not c.agrees]
    assert not bad, bad


@pytest.mark.parametrize("primary,secondary,agrees", [
    (60.0, 64.9, True), (60.0, 65.1, False), (65.1, 60.0, False),   # just inside and past, both orders
    (10.0, None, False), (None, 10.0, False),                      # one reading found no figure
])
def test_cross_check_tolerance_and_missing_figures(primary, secondary, agrees):
    from abrail.sim.characterize import CrossCheck
    assert CrossCheck("phase_margin", "c", primary, secondary, 5.0, False, "a", "b").agrees is agrees


@pytest.mark.parametrize("a,b", [(1.0, 1.24), (1.24, 1.0)])
def test_relative_cross_check_in_both_orders(a, b):
    from abrail.sim.characterize import CrossCheck
    assert CrossCheck("ugf", "c", a, b, 0.25, True, "x", "y").agrees
    assert not CrossCheck("ugf", "c", a, 2 * b, 0.25, True, "x", "y").agrees


def test_every_figure_of_the_toy_is_read_twice(toy):
    """Each figure the pipeline reports at a condition has a cross-check there: the toy runs every
    family, so nothing may be read once (the output voltage and quiescent current twice over: the
    settled start-up and the load sweep's ends)."""
    from abrail import report
    beside_evidence = {"encirclements", "kick_decay"}   # the two readings of the 'stable' check
    checked = {(c.quantity, c.condition) for c in toy.cross_checks}
    wanted = {q: checks for q, checks in report.OTHER_SECOND_READINGS.items()}
    single = [(r.quantity, r.condition) for r in toy.readings if r.quantity not in beside_evidence
              and not all((q, r.condition) in checked for q in wanted.get(r.quantity, (r.quantity,)))]
    assert not single, single
    sweep_ends = [c for c in toy.cross_checks if c.quantity in ("vout", "iq") and c.secondary_run.endswith("load_sweep")]
    assert {(c.quantity, c.condition) for c in sweep_ends} == {(q, c) for q in ("vout", "iq")
                                                                for c in ("tt_27_0p1mA", "tt_27_10mA")}
