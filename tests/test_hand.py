"""The hand analysis against stored ngspice results: it agrees on the true values, and a factor
of 2 in any one primitive (gm_in, R_E, gmp, C_out, C2, beta) makes some comparison fail; each of
the poles wp1 and wp2 and the zero wZ is held against the one fitted to what ngspice measured,
the fits find known poles and zeros, and the specification's PSR ~ 1/(A beta) is compared and its
miss listed.

The stored run (tests/fixtures/ldo_core_short_form.json; tests/fixtures/README.md says how it
was made) holds the op bench's scalars, Tian's loop gain, the feedback admittance into the held
gate and the .ac PSR at 10 Hz on the schematic of ldo_core at tt 27 C, 0.1 and 10 mA.
"""
import dataclasses
import json
import math

import numpy as np
import pytest

from conftest import FIXTURES
from abrail import report as rep
from abrail.analysis import hand
from abrail.sim import measure
from abrail.unmet import Category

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


def _feedback(case, label):
    cond = case["conditions"][label]
    return np.array(cond["y_re"]) + 1j * np.array(cond["y_im"])


def _rows(model, case, label):
    return [r for r in hand.compare(model, *_loop(case, label), _feedback(case, label)) if r["quantity"] != "model"]


def test_true_values_agree_at_every_stored_condition(case):
    for label in case["conditions"]:
        rows = _rows(_model(case, label), case, label)
        assert {r["quantity"] for r in rows} == {"a0_db", "dominant_pole_hz", "wp1_hz", "wp2_hz", "wz_hz",
                                                  "midband_db", "gbw_db", "gbw2_db", "psr_10hz_db", "psr_paper_db"}
        bad = [(r["quantity"], r["hand"], r["ngspice"]) for r in rows if r["gates"] and not r["agrees"]]
        assert not bad, f"{label}: {bad}"
        assert rep.hand_missing(rows and [dict(r, condition=label) for r in rows]) == ""


def test_the_specifications_psr_formula_is_compared_and_its_miss_listed(case):
    rows = []
    for label in case["conditions"]:
        rows += [dict(r, condition=label) for r in _rows(_model(case, label), case, label)]
    paper = [r for r in rows if r["quantity"] == "psr_paper_db"]
    assert paper and all(not r["gates"] and not r["agrees"] for r in paper)
    # 1/(A beta) is 30 dB and more below ngspice's PSR: the gate follows VIN (alpha).
    assert all(r["hand"] < r["ngspice"] - 30 for r in paper)
    (miss,) = rep.hand_misses(rows)
    assert miss.category is Category.LISTED_MISS and not miss.blocks_release and "gates nothing" in miss.detail


@pytest.mark.parametrize("term, quantity", [("wp2", "wp2_hz"), ("wZ", "wz_hz"), ("PSR", "psr_paper_db"),
                                             ("wp1", "wp1_hz"), ("A0", "a0_db")])
def test_the_item_is_struck_only_when_every_term_is_compared(case, term, quantity):
    label = next(iter(case["conditions"]))
    rows = [dict(r, condition=label) for r in _rows(_model(case, label), case, label)]
    assert rep.hand_missing(rows) == ""
    left_out = rep.hand_missing([r for r in rows if r["quantity"] != quantity])
    assert left_out.startswith(f"{term} ({quantity}) not compared"), left_out
    if quantity != "psr_paper_db":
        wrong = rep.hand_missing([dict(r, agrees=False) if r["quantity"] == quantity else r for r in rows])
        assert f"{term} ({quantity}) disagrees at {label}" in wrong


@pytest.mark.parametrize("name, factor, quantity", [
    ("gmp", 2.0, "wp2_hz"), ("gmp", 0.5, "wp2_hz"), ("c_out", 2.0, "wp2_hz"), ("c_out", 0.5, "wp2_hz"),
    ("c2", 2.0, "wz_hz"), ("c2", 0.5, "wz_hz"), ("mirror_ratio", 2.0, "wz_hz"), ("eta", 0.5, "wz_hz"),
    ("r_e", 2.0, "wp1_hz"), ("c_m", 0.5, "wp1_hz")])
def test_a_factor_of_two_moves_the_pole_or_zero_out_of_agreement(case, name, factor, quantity):
    for label in case["conditions"]:
        model = _model(case, label)
        wrong = dataclasses.replace(model, **{name: getattr(model, name) * factor})
        row = next(r for r in _rows(wrong, case, label) if r["quantity"] == quantity)
        assert not row["agrees"], (label, row)


@pytest.mark.parametrize("p1, p2", [(5.0, 3e6), (40.0, 4e7), (2e4, 2e4 * 1.2)])
def test_the_pole_fit_finds_known_poles(p1, p2):
    freq = np.logspace(-2, 9, 221)
    s = 2j * np.pi * freq
    z = 3e10 / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))
    w1, w2 = hand.fit_poles(freq, z)
    if p2 / p1 > 4:
        assert (w1 / (2 * np.pi), w2 / (2 * np.pi)) == (pytest.approx(p1, rel=0.01), pytest.approx(p2, rel=0.01))
    else:   # close poles: their product and sum hold, as the model's roots do
        assert w1 * w2 == pytest.approx((2 * np.pi) ** 2 * p1 * p2, rel=0.02)


def test_the_pole_fit_reads_nothing_from_a_response_that_never_turns():
    freq = np.logspace(-2, 9, 221)
    z = 3e10 / (1 + 2j * np.pi * freq / (2 * np.pi * 5.0))   # one pole: the phase stops at -90
    assert all(math.isnan(w) for w in hand.fit_poles(freq, z))


@pytest.mark.parametrize("zero_hz", [3e6, 1.2e6, 5e6])
def test_the_zero_fit_finds_a_known_zero(zero_hz):
    freq = np.logspace(-2, 9, 221)
    s = 2j * np.pi * freq
    y = 2e-5 * (1 + s / (2 * np.pi * zero_hz)) / ((1 + s / (2 * np.pi * 30e6)) * (1 + s / (2 * np.pi * 50e6)))
    assert hand.fit_zero(freq, y) / (2 * np.pi) == pytest.approx(zero_hz, rel=0.01)


def test_the_zero_fit_reads_nothing_without_a_rise_or_with_a_poor_fit():
    freq = np.logspace(-2, 9, 221)
    s = 2j * np.pi * freq
    assert math.isnan(hand.fit_zero(freq, 2e-5 / (1 + s / (2 * np.pi * 1e6))))
    rng = np.random.default_rng(7)
    noisy = 2e-5 * (1 + s / (2 * np.pi * 3e6)) * (1 + 0.1 * rng.standard_normal(len(freq)))
    assert math.isnan(hand.fit_zero(freq, noisy))


def test_the_models_loop_zero_is_its_feedback_admittances():
    model = hand.HandLoop(gm_in=4e-5, r_e=1.5e8, gmp=1e-3, gds_pass=1e-6, r_out=1e6, r_divider=1e6, beta=0.5,
                          c_gate=1e-12, c_m=1e-12, c_out=5e-11, c2=8e-13, mirror_ratio=2.0, eta=0.8,
                          gm_sf_total=8e-5, alpha=0.8, tau_fb=2e-8)
    w = model.loop_zero
    assert abs(model._y_fb(-w + 0j)) < 1e-9 * abs(model._y_fb(0j))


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
        hand.compare(flat, *_loop(case, label), _feedback(case, label))


def test_comparison_outside_the_sweep_disagrees(case):
    label = next(iter(case["conditions"]))
    freq, t, psr = _loop(case, label)
    keep = freq < 1e5   # a sweep that stops below the gain-bandwidth cannot confirm it
    rows = {r["quantity"]: r for r in hand.compare(_model(case, label), freq[keep], t[keep], psr,
                                                   _feedback(case, label)[keep])}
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


# ----------------------------------------------------------------------------- the bench

def test_the_gate_pin_copy_is_the_block_line_for_line():
    from abrail.blocks import ldo_core
    from abrail.sim.hand_benches import gate_pin_netlist
    text = ldo_core.netlist()
    copy = gate_pin_netlist(text, ldo_core.NAME, ldo_core.GATE, "ldo_core_gate")
    body = lambda t: [ln for ln in t.splitlines() if not ln.lower().startswith((".subckt", ".ends"))]
    assert body(copy) == body(text)
    head = next(ln for ln in copy.splitlines() if ln.lower().startswith(".subckt"))
    assert head.split()[1] == "ldo_core_gate" and head.split()[-1] == ldo_core.GATE
    for bad, net in ((text.replace(f".ends {ldo_core.NAME}", ""), ldo_core.GATE), (text, "no_such_net"),
                     (text + text, ldo_core.GATE)):
        with pytest.raises(ValueError):
            gate_pin_netlist(bad, ldo_core.NAME, net, "ldo_core_gate")
    with pytest.raises(ValueError):
        gate_pin_netlist(copy.replace("ldo_core_gate", ldo_core.NAME), ldo_core.NAME, ldo_core.GATE, "x")


def test_the_feedback_reader_refuses_a_table_without_its_columns():
    from abrail.sim.hand_benches import feedback_admittance
    from abrail.sim.ngspice import SimError, Table
    f = np.array([1.0, 10.0])
    good = Table(f, {"i(vhold)": np.array([2e-5, 2e-5 + 1e-6j]), "v(vsense)": np.array([1.0, 1.0])})
    assert feedback_admittance(good)[0] == pytest.approx(2e-5)
    for cols in ({"i(vhold)": good.columns["i(vhold)"]}, {"v(vsense)": good.columns["v(vsense)"]},
                 {"i(vhold)": good.columns["i(vhold)"], "v(vsense)": np.array([1.0, 0.0])}):
        with pytest.raises(SimError):
            feedback_admittance(Table(f, cols))
