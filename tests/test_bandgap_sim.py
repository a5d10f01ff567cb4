"""The bandgap against ngspice: the equation over temperature, tight enough that a factor of 2
in R1/R0 or in ln(mn), or a lost factor 2, fails at every temperature; the drawn R1 and tap
are what the equation designs; the trim step is the equation's. Marked slow (they run ngspice)."""
import math

import pytest

from abrail.analysis import bandgap_design as design
from abrail.blocks import bandgap as bg
from abrail.blocks import bandgap_benches as bb
from abrail.sim import reference as ref
from abrail.sim.ngspice import run_many

P = bg.BandgapParams()
pytestmark = pytest.mark.slow


@pytest.fixture(scope="module")
def over_temperature(tmp_path_factory):
    d = tmp_path_factory.mktemp("bg_temperature")
    net, _ = bb.write_views(d, P)
    deck = ref.temperature_deck(bb.ref_bench(net), ref.RefCondition(ref.TYPICAL, P.default_code),
                                bb.npn_names(net.read_text()), bg.Q4_NODE, bg.R0_TOP, (P.unit_l, P.long_l), P.unit_w)
    return run_many([(deck, d / "run")], 1)[0].scalars


def _equation(s, i, t, r1_over_r0=None, mn=None, two=2.0):
    r_short, r_long = -1 / s[f"r_short_t{i}"], -1 / s[f"r_long_t{i}"]
    c = design.tap_ratio(P, r_short, r_long)
    ratio = P.r1_units_at(P.default_code) / P.r0_units if r1_over_r0 is None else r1_over_r0
    ln_mn = math.log(P.mn if mn is None else mn)
    return c * (s[f"vbe4_t{i}"] + two * bg.thermal_voltage(t) * ratio * ln_mn)


def test_equation_against_ngspice_at_every_temperature(over_temperature):
    s = over_temperature
    ratio = P.r1_units_at(P.default_code) / P.r0_units
    for i, t in enumerate(ref.TEMPERATURES_C):
        sim = s[f"vref_t{i}"]
        assert sim == pytest.approx(bg.vref_equation(s[f"vbe4_t{i}"], t, ratio, P.mn,
                                                     design.tap_ratio(P, -1 / s[f"r_short_t{i}"], -1 / s[f"r_long_t{i}"])),
                                    rel=bb.EQUATION_AGREE_REL)
        # each planted error lies outside the agreement asked, at every temperature
        for wrong in (_equation(s, i, t, r1_over_r0=2 * ratio), _equation(s, i, t, r1_over_r0=ratio / 2),
                      _equation(s, i, t, mn=P.mn ** 2), _equation(s, i, t, mn=math.sqrt(P.mn)),
                      _equation(s, i, t, two=1.0)):
            assert abs(wrong / sim - 1) > 2 * bb.EQUATION_AGREE_REL, (t, wrong, sim)


def test_vref_near_its_target_and_flat(over_temperature):
    s = over_temperature
    v = [s[f"vref_t{i}"] for i in range(len(ref.TEMPERATURES_C))]
    assert v[ref.TEMPERATURES_C.index(27.0)] == pytest.approx(bg.VREF_TARGET_V, abs=3e-3)
    assert ref.box_tc_ppm(list(ref.TEMPERATURES_C), v) < 20.0


def test_drawn_block_is_what_the_equation_designs(tmp_path):
    record = bb.design_record(P, tmp_path)
    assert record["agrees"], record["derivation"]
    assert record["r1_fixed_design"] == P.r1_units
    # a factor of 2 in the PTAT slope the design uses would draw another R1
    s = design.Slopes(**record["slopes"])
    from dataclasses import replace
    assert design.r1_units_for_ztc(replace(s, dir0_dt=2 * s.dir0_dt), P)[1] != P.r1_units


def test_trim_step_is_the_equations(tmp_path):
    net, _ = bb.write_views(tmp_path, P)
    deck = ref.trim_deck(bb.ref_bench(net), ref.RefCondition(ref.TYPICAL, P.default_code), 2 ** P.trim_bits,
                         bg.Q4_NODE, (27.0,))
    s = run_many([(deck, tmp_path / "run")], 1)[0].scalars
    v = [s[f"vref_c{c}_t0"] for c in range(2 ** P.trim_bits)]
    steps = [b - a for a, b in zip(v, v[1:])]
    assert min(steps) > 0
    assert (v[-1] - v[0]) / 15 == pytest.approx(bg.trim_step_v(P), rel=0.1)


def test_the_design_draws_the_divider_the_block_holds(tmp_path):
    record = bb.design_record(P, tmp_path)
    assert record["divider_design"] == record["divider_drawn"]
