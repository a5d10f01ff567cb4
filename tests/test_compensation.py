"""C2 designed from our own sizes, against the drawn C2."""
import pytest

from abrail.analysis.compensation import c2_design, c2_for_zero
from abrail.blocks.ldo_core import LdoCoreParams

# Operating-point values of the pass device and the VCCS follower at tt, 27 degC, 0.1 mA (run
# build/ldo_core/sim/schematic/tt_27_0p1mA/op of the sign-off on 2026-12-17).
OP = {"cgdol_pass": 6.78e-14, "cgd_pass": -1.44e-15, "gm_sf": 6.53e-05, "gmb_sf": 1.59e-05}


def test_design_formula():
    assert c2_for_zero(1e-12, 2.0, 0.8, 0.75) == pytest.approx(1e-12 / 1.2)


@pytest.mark.parametrize("bad", [(0, 2, 0.8), (1e-12, 0, 0.8), (1e-12, 2, -0.1)])
def test_nonpositive_terms_are_refused(bad):
    with pytest.raises(ValueError):
        c2_for_zero(*bad)


def test_drawn_c2_is_the_design_value():
    p = LdoCoreParams()
    rec = c2_design(OP, c_miller=p.miller_farad, mirror_ratio=p.vccs_mirror_ratio, c2_drawn=p.c2_farad)
    assert rec["agrees"], rec
    assert 0.7e-12 < rec["c2_design_f"] < 0.85e-12


@pytest.mark.parametrize("factor", [0.1, 0.5, 2.0])
def test_a_c2_off_by_a_factor_disagrees(factor):
    p = LdoCoreParams()
    rec = c2_design(OP, c_miller=p.miller_farad, mirror_ratio=p.vccs_mirror_ratio, c2_drawn=p.c2_farad * factor)
    assert not rec["agrees"]


def test_the_paper_value_is_not_ours():
    p = LdoCoreParams()
    rec = c2_design(OP, c_miller=p.miller_farad, mirror_ratio=p.vccs_mirror_ratio, c2_drawn=0.18e-12)
    assert not rec["agrees"]


def test_a_missing_operating_point_value_fails():
    op = dict(OP)
    del op["gmb_sf"]
    with pytest.raises(KeyError):
        c2_design(op, c_miller=1e-12, mirror_ratio=2.0, c2_drawn=1e-12)
