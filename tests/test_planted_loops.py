"""The loop readers on planted loops of ideal elements (tests/cases/loops/*.sp), each a closed
loop broken by Tian's probe as abrail's loop-gain bench breaks it, with a kick for the closed-loop
transient. ngspice runs each deck through the project's runner and parser; every answer is
derived here in closed form from T(s), built from the deck's own .param values: the margins at
each crossing of |T| = 1 and of the negative real axis from the exact T, N, P and Z from the roots
of the open- and closed-loop polynomials, and whether a kick decays from Z. Tolerances catch a
factor of 2, a swapped sign, and a least taken for a greatest.
"""
import math
import re

import numpy as np
import pytest

from abrail.sim import benches, measure
from abrail.sim.ngspice import Deck, run_many

from conftest import CASES

LOOPS = CASES / "loops"
KICK_AT_S = 10e-6          # every deck's IKICK pulse starts here
W = 2 * np.pi * 1e6        # polynomials are in x = s / W, so that their coefficients stay near 1
poly = np.polynomial.polynomial


# Each section as (numerator, denominator) in ascending powers of x, as the deck's subcircuit of
# the same name realizes it.
def lowpass(f):
    return [1.0], [1.0, W / (2 * np.pi * f)]


def pair(f, q):
    r = W / (2 * np.pi * f)
    return [1.0], [1.0, r / q, r * r]


def notch(f, qz, qp):
    r = W / (2 * np.pi * f)
    return [1.0, r / qz, r * r], [1.0, r / qp, r * r]


def lead(fz, fp):
    return [1.0, W / (2 * np.pi * fz)], [1.0, W / (2 * np.pi * fp)]


def allpass(f):
    a = W / (2 * np.pi * f)
    return [1.0, -a], [1.0, a]


# The chain of each deck, from VSENSE to VOUT (the output pole of COUT with RL || RS last).
CHAINS = {
    "a_one_crossing": lambda p: [lowpass(p["F1"]), lowpass(p["F2"])],
    "b_least_last": lambda p: [lowpass(p["F1"]), notch(p["FN"], p["QZ"], p["QP"]), lowpass(p["F2"]), allpass(p["FA"])],
    "b_least_first": lambda p: [lowpass(p["F1"]), notch(p["FN"], p["QZ"], p["QP"]), lowpass(p["F2"])],
    "c_past_360": lambda p: [lowpass(p["F1"]), lead(p["FZ"], p["FP"]), allpass(p["FA"]), allpass(p["FA"]),
                             pair(p["FR"], p["QR"])],
    "d_unstable_open_loop": lambda p: [pair(p["F0"], p["Q0"]), lead(p["FZ"], p["FP"])],
    "e_unstable": lambda p: [lowpass(p["F1"]), lowpass(p["F2"])],
    "e_limit_cycle": lambda p: [lowpass(p["F1"]), lowpass(p["F2"])],
}


def _params(text: str) -> dict[str, float]:
    out = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            out.update({k: float(v) for k, v in re.findall(r"(\w+)=(\S+)", line)})
    return out


def _deck(name: str) -> Deck:
    text = (LOOPS / f"{name}.sp").read_text()
    (step, stop), = re.findall(r"^tran (\S+) (\S+) 0 \S+$", text, re.MULTILINE)
    points = benches.TRAN_POINTS_FACTOR * math.ceil(round(float(stop) / float(step), 6))
    return Deck(name, text, tables=("tian_v", "tian_i", "kick"), max_tran_points=points, temps_c=(27.0,))


class ClosedForm:
    """T(s) = K * prod(sections) * output pole, and what follows from it exactly."""

    def __init__(self, name: str):
        p = _params((LOOPS / f"{name}.sp").read_text())
        self.num, self.den = np.array([p["K"]]), np.array([1.0])
        for n, d in [*CHAINS[name](p), lowpass(p["FOUT"])]:
            self.num, self.den = poly.polymul(self.num, n), poly.polymul(self.den, d)

    def t(self, f):
        x = 2j * np.pi * np.asarray(f, dtype=float) / W
        return poly.polyval(x, self.num) / poly.polyval(x, self.den)

    def _roots_of(self, g, grid):
        """Every f of the grid's span where g(f) changes sign, refined by bisection in log f."""
        values = g(grid)
        out = []
        for i in np.nonzero(np.sign(values[:-1]) != np.sign(values[1:]))[0]:
            lo, hi = math.log10(grid[i]), math.log10(grid[i + 1])
            for _ in range(60):
                mid = (lo + hi) / 2
                if np.sign(g(np.array([10 ** mid]))[0]) == np.sign(values[i]):
                    lo = mid
                else:
                    hi = mid
            out.append((10 ** ((lo + hi) / 2), values[i] > 0))
        return out

    def crossings(self, grid):
        """(f, PM wrapped into (-180, 180], PM from the phase unwrapped from DC, direction)."""
        unwrapped = np.degrees(np.unwrap(np.angle(self.t(grid))))
        out = []
        for f, above in self._roots_of(lambda f: np.abs(self.t(f)) - 1, grid):
            angle = math.degrees(np.angle(self.t(f)))
            pm = 180 - (-angle) % 360  # 180 + angle, wrapped into (-180, 180]
            # the unwrapped phase at f: the wrapped one moved by the whole turns the grid saw
            near = unwrapped[np.searchsorted(grid, f)]
            out.append((f, pm, 180 + angle + 360 * round((near - angle) / 360), "down" if above else "up"))
        return out

    def axis_crossings(self, grid):
        """(f, -20 log10 |T|) where T crosses the negative real axis."""
        return [(f, -20 * math.log10(abs(self.t(f)))) for f, _ in self._roots_of(lambda f: np.imag(self.t(f)), grid)
                if np.real(self.t(f)) < 0]

    def unstable(self, coefficients) -> int:
        return int(np.sum(poly.polyroots(coefficients).real > 0))

    @property
    def p(self) -> int:
        return self.unstable(self.den)

    @property
    def z(self) -> int:
        return self.unstable(poly.polyadd(self.num, self.den))


GRID = np.logspace(0, 9, 90001)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("loops")
    names = list(CHAINS)
    results = run_many([(_deck(n), root / n) for n in names], workers=2)
    return dict(zip(names, results))


def _loop(run):
    tv, ti = run.tables["tian_v"], run.tables["tian_i"]
    return tv.scale, measure.tian_loop_gain(tv, ti)


@pytest.mark.parametrize("name", list(CHAINS))
def test_tian_probe_reads_the_closed_form_loop_gain(runs, name):
    freq, t = _loop(runs[name])
    exact = ClosedForm(name).t(freq)
    assert np.max(np.abs(t / exact - 1)) < 1e-5


@pytest.mark.parametrize("name", list(CHAINS))
def test_margins_at_every_crossing_match_the_closed_form(runs, name):
    cf = ClosedForm(name)
    freq, t = _loop(runs[name])
    m = measure.loop_margins(freq, t)
    expected = cf.crossings(GRID)
    assert [c.direction for c in m.crossings] == [d for *_, d in expected]
    for got, (f, pm, _, _) in zip(m.crossings, expected):
        assert got.freq_hz == pytest.approx(f, rel=2e-3)
        assert got.phase_margin_deg == pytest.approx(pm, abs=0.25)
    least = min(range(len(expected)), key=lambda k: expected[k][1])
    assert m.judged == least
    assert (m.ugf_hz, m.phase_margin_deg) == (m.crossings[least].freq_hz, m.crossings[least].phase_margin_deg)
    axis = cf.axis_crossings(GRID)
    inside = [gm for _, gm in axis if gm >= 0]
    outside = [gm for _, gm in axis if gm < 0]
    assert [c.gain_margin_db for c in m.gain_crossings] == pytest.approx(inside, abs=0.02)
    assert [c.gain_margin_db for c in m.conditional_crossings] == pytest.approx(outside, abs=0.02)
    assert m.gain_margin_db == (pytest.approx(min(inside), abs=0.02) if inside else math.inf)
    assert m.sensitivity_peak_db == pytest.approx(np.max(-20 * np.log10(np.abs(1 + cf.t(freq)))), abs=0.01)


# What each deck was planted to show, from the closed form: the crossings' directions, which
# one has the least margin, and N, P, Z.
PLANTED = {
    "a_one_crossing": (("down",), 0, 0, 0),
    "b_least_last": (("down", "up", "down"), 2, 0, 0),
    "b_least_first": (("down", "up", "down"), 0, 0, 0),
    "c_past_360": (("down", "up", "down"), 2, 0, 0),
    "d_unstable_open_loop": (("down",), 0, 2, 0),
    "e_unstable": (("down",), 0, 0, 2),
    "e_limit_cycle": (("down",), 0, 0, 2),
}


@pytest.mark.parametrize("name", list(CHAINS))
def test_each_deck_is_what_it_was_planted_to_be(name):
    cf = ClosedForm(name)
    directions, least, p, z = PLANTED[name]
    crossings = cf.crossings(GRID)
    assert tuple(d for *_, d in crossings) == directions
    assert min(range(len(crossings)), key=lambda k: crossings[k][1]) == least
    assert (cf.p, cf.z) == (p, z)


def test_past_360_the_unwrapped_margin_would_read_below_minus_180():
    # The flaw the wrapped margin mends: on c_past_360 both later crossings lie past -360
    # degrees of phase from DC; their margins are 142 and 23 degrees, not -218 and -337.
    later = ClosedForm("c_past_360").crossings(GRID)[1:]
    assert all(unwrapped < -180 < pm for _, pm, unwrapped, _ in later)


@pytest.mark.parametrize("name", list(CHAINS))
def test_nyquist_count_matches_the_closed_loop_poles(runs, name):
    cf = ClosedForm(name)
    n = measure.encirclements(*_loop(runs[name]))
    assert n == cf.z - cf.p
    verdict = measure.nyquist_verdict(n, cf.p)
    assert verdict.closed_loop_unstable == cf.z
    assert verdict.stable is (cf.z == 0)


def test_an_unstable_open_loop_is_proved_by_a_negative_count(runs):
    n = measure.encirclements(*_loop(runs["d_unstable_open_loop"]))
    assert n == -2
    with pytest.raises(measure.MeasureError, match="at least 2"):
        measure.nyquist_verdict(n, 0)
    assert measure.nyquist_verdict(n, 2).stable


@pytest.mark.parametrize("name", list(CHAINS))
def test_the_kick_decays_exactly_when_the_closed_loop_is_stable(runs, name):
    kick = runs[name].tables["kick"]
    reading = measure.kick_response(kick.scale, kick.columns["v(vout)"], KICK_AT_S)
    assert reading.decays is (ClosedForm(name).z == 0)
