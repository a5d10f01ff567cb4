"""The hand analysis against stored ngspice results: it agrees on the true values, and a factor
of 2 in any one primitive (gm_in, R_E, gmp, C_out, C2, beta) makes some comparison fail.

The stored run (tests/fixtures/ldo_core_short_form.json; tests/fixtures/README.md says how it
was made) holds the op bench's scalars, Tian's loop gain and the .ac PSR at 10 Hz on the
schematic of ldo_core at tt 27 C, 0.1 and 10 mA.
"""
import dataclasses
import json
import math

import numpy as np
import pytest

from conftest import FIXTURES
from abrail.analysis import hand
from abrail.sim import measure

CASE = FIXTURES / "ldo_core_short_form.json"
PRIMITIVES = ("gm_in", "r_e", "gmp", "c_out", "c2", "beta")


@pytest.fixture(scope="module")
def case():
    return json.loads(CASE.read_text())


def _model(case, label):
    cond = case["conditions"][label]
    return hand.analyse(cond["op"], **case["params"])


def _loop(case, label):
    cond = case["conditions"][label]
    freq = np.array(cond["freq"])
    t = np.array(cond["t_re"]) + 1j * np.array(cond["t_im"])
    return freq, t, cond["psr_10hz_db"]


def _rows(model, case, label):
    return [r for r in hand.compare(model, *_loop(case, label)) if r["quantity"] != "model"]


def test_true_values_agree_at_every_stored_condition(case):
    for label in case["conditions"]:
        rows = _rows(_model(case, label), case, label)
        assert {r["quantity"] for r in rows} == {"a0_db", "dominant_pole_hz", "midband_db", "gbw_db", "gbw2_db",
                                                  "psr_10hz_db"}
        bad = [(r["quantity"], r["hand"], r["ngspice"]) for r in rows if not r["agrees"]]
        assert not bad, f"{label}: {bad}"


@pytest.mark.parametrize("factor", (2.0, 0.5))
@pytest.mark.parametrize("name", PRIMITIVES)
def test_a_factor_of_two_in_one_primitive_fails(case, name, factor):
    failures = []
    for label in case["conditions"]:
        model = _model(case, label)
        wrong = dataclasses.replace(model, **{name: getattr(model, name) * factor})
        failures += [(label, r["quantity"]) for r in _rows(wrong, case, label) if not r["agrees"]]
    assert failures, f"{name} x{factor} passes every comparison at every stored condition"


def test_tolerances_let_a_factor_of_two_fail():
    assert hand.DB_TOLERANCE < 20 * math.log10(2)
    assert hand.RATIO_TOLERANCE < 2


def _r_e_of_the_loop(case, label) -> float:
    """R_E as the simulated loop gain implies it: equation 2 solved for R_E, with |T| at the
    sweep's first point (decades below the dominant pole) and gm_in, gmp, r_out and beta from
    the operating point as analyse() reads them."""
    model = _model(case, label)
    freq, t, _ = _loop(case, label)
    assert freq[0] < model.f3db_hz() / 100
    return abs(t[0]) / (model.gm_in * model.gmp * model.r_out * model.beta)


def test_light_load_r_e_holds_the_cascode_avalanche(case):
    light = _model(case, "tt_27_0p1mA")
    heavy = _model(case, "tt_27_10mA")
    assert light.r_e == pytest.approx(_r_e_of_the_loop(case, "tt_27_0p1mA"), rel=0.1)
    assert heavy.r_e == pytest.approx(_r_e_of_the_loop(case, "tt_27_10mA"), rel=0.1)
    # Without the avalanche branch the light-load R_E would miss the loop's by over a factor 2.
    assert 1 / (1 / light.r_e - light.g_avl_gate) > 2 * _r_e_of_the_loop(case, "tt_27_0p1mA")
    assert light.g_avl_gate > 1 / light.r_e / 2     # the avalanche branch dominates at light load
    assert heavy.g_avl_gate < 0.01 / heavy.r_e      # and is under 1 % of 1/R_E at heavy load


def test_the_figures_the_hand_module_quotes_come_from_the_stored_run(case):
    # abrail/analysis/hand.py quotes these figures of the stored run at tt 27 C.
    light, heavy = _model(case, "tt_27_0p1mA"), _model(case, "tt_27_10mA")
    op_light, op_heavy = case["conditions"]["tt_27_0p1mA"]["op"], case["conditions"]["tt_27_10mA"]["op"]
    assert op_light["vds_casc"] == pytest.approx(2.2, abs=0.05)
    assert op_light["iavl_casc"] == pytest.approx(0.76e-9, rel=0.02)
    assert light.g_avl_gate == pytest.approx(4.2e-9, rel=0.05)
    assert 1 / light.r_e - light.g_avl_gate == pytest.approx(2.6e-9, rel=0.05)
    assert 1 / (1 / light.r_e - light.g_avl_gate) == pytest.approx(380e6, rel=0.05)
    assert light.r_e == pytest.approx(150e6, rel=0.05)
    assert light.g_avl_gate / op_light["gds_casc"] == pytest.approx(0.016, rel=0.05)
    assert op_light["vds_casc"] - op_heavy["vds_casc"] == pytest.approx(0.84, abs=0.01)
    assert math.log10(light.g_avl_gate / heavy.g_avl_gate) == pytest.approx(2.6, abs=0.1)
    assert (light.alpha, heavy.alpha) == (pytest.approx(0.76, abs=0.01), pytest.approx(1.9, abs=0.05))
    assert 1 / (2 * math.pi * light.tau_fb) == pytest.approx(8.9e6, rel=0.02)

    def db_at_gbw(model):
        return 20 * math.log10(abs(model.loop_gain(model.gbw_hz)))

    no_tap = dataclasses.replace(light, tau_fb=0.0)
    half_c2 = dataclasses.replace(light, c2=light.c2 / 2)
    assert db_at_gbw(no_tap) - db_at_gbw(light) == pytest.approx(1.8, abs=0.1)
    assert db_at_gbw(light) - db_at_gbw(half_c2) == pytest.approx(3.6, abs=0.1)

    def lag_deg(model, label, f_hz):
        """How far the simulated phase lags the model's at f_hz."""
        freq, t, _ = _loop(case, label)
        return math.degrees(np.angle(model.loop_gain(f_hz) / measure.value_at(freq, t, f_hz)))

    def crossover(label):
        freq, t, _ = _loop(case, label)
        return measure.loop_margins(freq, t).ugf_hz

    assert lag_deg(light, "tt_27_0p1mA", crossover("tt_27_0p1mA")) == pytest.approx(13, abs=1)
    assert lag_deg(heavy, "tt_27_10mA", crossover("tt_27_10mA")) == pytest.approx(35, abs=1)
    for model, label in ((light, "tt_27_0p1mA"), (heavy, "tt_27_10mA")):
        freq, t, _ = _loop(case, label)
        f2 = 2 * model.gbw_hz
        assert abs(20 * math.log10(abs(model.loop_gain(f2) / measure.value_at(freq, t, f2)))) < 0.3
        assert lag_deg(model, label, f2) == pytest.approx(27, abs=1)


def test_missing_op_key_fails_loudly(case):
    label = next(iter(case["conditions"]))
    op = dict(case["conditions"][label]["op"])
    del op["iavl_casc"]
    with pytest.raises(KeyError, match="iavl_casc"):
        hand.analyse(op, **case["params"])


def test_every_op_param_is_in_the_stored_case(case):
    keys = {k for k, _, _ in hand.op_params()}
    for cond in case["conditions"].values():
        assert keys <= set(cond["op"])


def test_model_without_unity_crossing_fails(case):
    label = next(iter(case["conditions"]))
    model = _model(case, label)
    # An input pair a million times weaker: |T| stays below one everywhere.
    flat = dataclasses.replace(model, gm_in=model.gm_in * 1e-7)
    assert abs(flat.loop_gain(1e-3)) < 1
    with pytest.raises(ValueError, match="unity"):
        hand.compare(flat, *_loop(case, label))


def test_comparison_outside_the_sweep_disagrees(case):
    label = next(iter(case["conditions"]))
    freq, t, psr = _loop(case, label)
    keep = freq < 1e5   # a sweep that stops below the gain-bandwidth cannot confirm it
    rows = {r["quantity"]: r for r in hand.compare(_model(case, label), freq[keep], t[keep], psr)}
    assert not rows["gbw_db"]["agrees"]


def test_tap_time_constant_of_a_plain_divider():
    # Two segments, capacitance only at the tap: the tap's RC, (R1 || R2) C.
    assert hand.tap_time_constant(2, 0.5, 1e5, 0.0, 1e-13) == pytest.approx(0.5e5 * 1e-13)
    # Eight equal segments with C at each inner node: tau = n C R_seg for a mid tap.
    assert hand.tap_time_constant(8, 0.5, 5e4, 1e-14, 0.0) == pytest.approx(8 * 1e-14 * 5e4)


def test_avalanche_conductance_is_the_slope_of_the_law():
    a1, a2, ids, vdsat = 5.0, 22.0, 2e-6, 0.14
    law = lambda vds: a1 * (vds - vdsat) * math.exp(-a2 / (vds - vdsat)) * ids
    vds, h = 2.2, 1e-5
    slope = (law(vds + h) - law(vds - h)) / (2 * h)
    assert hand.avalanche_conductance(law(vds), vds, vdsat, a2) == pytest.approx(slope, rel=1e-6)
    assert hand.avalanche_conductance(0.0, vds, vdsat, a2) == 0.0
