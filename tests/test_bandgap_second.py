"""The bandgap's second readings (abrail.blocks.bandgap_second), with no simulation: the second
wave is planned where each figure is least and greatest (in either order) and nowhere else; each
second reading, through its own reader on synthetic runs, agrees just inside its agreement and
disagrees just past it, on each side; each agreement catches a factor of 2, a swapped sign or
edge and a min taken for a max at the sign-off's own figures; a second deck that failed or a
garbled run leaves its figure without a second reading (a failure, never a pass), and a figure
without one is printed undecided, stands in the unmet list and leaves its design target
undecided."""
import json
import math
from dataclasses import replace

import numpy as np
import pytest

from abrail.blocks import bandgap as bg
from abrail.blocks import bandgap_benches as bb
from abrail.blocks import bandgap_flow as bgf
from abrail.blocks import bandgap_second as second
from abrail.sim import reference as ref
from abrail.sim.benches import PSR_TRAN_AMPLITUDE_V, PSR_TRAN_POINTS_PER_PERIOD
from abrail.sim.characterize import CrossCheck, Reading
from abrail.sim.ngspice import RunResult, SimError, Table
from abrail.targets import judge_target
from abrail.unmet import Category

P = bg.BandgapParams()
NPNS = ("QA1", "QB1_1", "QQ4")
CODES = 2 ** P.trim_bits
TT, SS, FF = ref.EXTREMES


@pytest.fixture
def bench(tmp_path):
    net, loop = bb.write_views(tmp_path)
    return second.Bench(bb.ref_bench(net), loop, f"{bg.NAME}_loop", NPNS, CODES)


def _places() -> dict[str, second.At]:
    out = {}
    for c in ref.EXTREMES:
        cond = ref.RefCondition(c, P.default_code)
        for t in ref.HOT_COLD_C:
            label = f"{c.name}_{'m' if t < 0 else ''}{abs(t):g}"
            out[label] = second.At(cond, t)
            out[f"{label}_ramp1us"] = second.At(cond, t, 1e-6)
            out[f"{label}_ramp1ms"] = second.At(cond, t, 1e-3)
        out[c.name] = second.At(cond)
    for s in (1, 2, 3):
        cond = ref.RefCondition(bb.MISMATCH, P.default_code, seed=s)
        out[cond.label] = second.At(cond)
    return out


PLACES = _places()
SEEDS = [lb for lb in PLACES if "_seed" in lb]


def _readings(quantity: str, values: dict[str, float], unit: str = "") -> list[Reading]:
    return [Reading(quantity, v, unit, label, f"runs/{label}") for label, v in values.items()]


# ---- the plan ---------------------------------------------------------------------------------

UNEQUAL = {"tt_typ_typ_27": 20.0, "ss_wcs_wcs_125": 35.0, "ff_bcs_bcs_m40": 12.0}


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("quantity, kind", [("psr_100khz", second.Kind.PSR), ("loop_phase_margin", second.Kind.LOOP),
                                            ("npn_ic_min", second.Kind.STARTUP),
                                            ("trim_step_min_away", second.Kind.TRIM)])
def test_the_second_wave_runs_where_a_figure_is_least_and_greatest_in_either_order(bench, tmp_path, quantity, kind,
                                                                                   order):
    readings = _readings(quantity, dict(list(UNEQUAL.items())[::order]))
    jobs = second.plan(readings, [], PLACES, bench, tmp_path)
    assert {j.kind for j in jobs} == {kind}
    read = {label for j in jobs for q, label in j.figures if q == quantity}
    assert read == {"ss_wcs_wcs_125", "ff_bcs_bcs_m40"}       # the greatest and the least, not the middle
    assert all(j.folder.is_relative_to(tmp_path / "second") for j in jobs)
    assert len({j.folder for j in jobs}) == len(jobs)


def test_a_start_up_extreme_is_read_again_on_its_own_ramp_and_temperature(bench, tmp_path):
    readings = _readings("startup_time", {"ss_wcs_wcs_m40_ramp1ms": 700.0, "ff_bcs_bcs_125_ramp1us": 9.0,
                                          "tt_typ_typ_27_ramp1us": 11.0})
    jobs = second.plan(readings, [], PLACES, bench, tmp_path)
    assert sorted((j.at.cond.corner.name, j.at.temp_c, j.at.ramp_s) for j in jobs) == [
        ("ff_bcs_bcs", 125.0, 1e-6), ("ss_wcs_wcs", -40.0, 1e-3)]
    for j in jobs:
        assert "method=trap" in j.deck.text and "PULSE(0 3.3 0" in j.deck.text and " uic" not in j.deck.text
        assert f"option temp={j.at.temp_c:g}" in j.deck.text


def test_a_psr_extreme_is_read_again_at_its_temperature(bench, tmp_path):
    jobs = second.plan(_readings("psr_1mhz", {"ss_wcs_wcs_125": -51.6, "ff_bcs_bcs_m40": -49.7}), [], PLACES,
                       bench, tmp_path)
    assert sorted((j.deck.name, ".temp 125" in j.deck.text, ".temp -40" in j.deck.text) for j in jobs) == [
        ("psr_tran_1000000", False, True), ("psr_tran_1000000", True, False)]


def test_a_figure_already_read_twice_there_or_not_asked_for_gets_no_deck(bench, tmp_path):
    readings = _readings("psr_10hz", {"tt_typ_typ_27": -70.1, "ss_wcs_wcs_125": -71.4})
    have = [CrossCheck("psr_10hz", "tt_typ_typ_27", -70.1, -70.1, 1.5, False, "", "")]
    jobs = second.plan(readings, have, PLACES, bench, tmp_path)
    assert [j.figures for j in jobs] == [(("psr_10hz", "ss_wcs_wcs_125"),)]
    assert second.plan(readings, [], PLACES, bench, tmp_path, only=frozenset({"iq"})) == []
    # a condition not known to the plan is left without a deck (its figure stays undecided)
    assert second.plan(_readings("psr_10hz", {"nowhere_27": -70.0}), [], PLACES, bench, tmp_path) == []


def test_the_trim_is_read_again_code_by_code_at_the_temperatures_of_its_extremes(bench, tmp_path):
    readings = (_readings("trim_step_min", {"ff_bcs_bcs_27": 4.318, "ss_wcs_wcs_27": 4.334})
                + _readings("trim_step_max_away", {"ff_bcs_bcs_m40": 3.497, "ff_bcs_bcs_125": 6.94}))
    jobs = second.plan(readings, [], PLACES, bench, tmp_path)
    assert all(j.kind is second.Kind.TRIM for j in jobs)
    by_corner = {}
    for j in jobs:
        by_corner.setdefault(j.at.cond.corner.name, []).append(j)
    assert sorted(by_corner) == ["ff_bcs_bcs", "ss_wcs_wcs"]
    ff = by_corner["ff_bcs_bcs"]
    assert sorted(j.at.cond.code for j in ff) == list(range(CODES)) and ff[0].temps == (-40.0, 27.0, 125.0)
    assert by_corner["ss_wcs_wcs"][0].temps == (27.0,)
    # each code set by its sources' levels, never by `alter`
    for j in ff:
        assert "alter" not in j.deck.text and f"VTRIM3 trim3 0 DC {1.32 if j.at.cond.code >= 8 else 0:g}" in j.deck.text
    assert {q for q, _ in ff[0].figures} == set(second.TRIM_QUANTITIES)


def test_every_monte_carlo_seed_and_the_nominal_run_are_swept_again(bench, tmp_path):
    nominal = ref.RefCondition(ref.TYPICAL, P.default_code)
    places = dict(PLACES, **{nominal.label: second.At(nominal)})
    readings = (_readings("vref_untrimmed", {s: 0.6 for s in SEEDS} | {"tt_typ_typ": 0.6})
                + _readings("vref_mc_nominal", {nominal.label: 0.6}))
    jobs = second.plan(readings, [], places, bench, tmp_path)
    assert sorted(j.figures[0][1] for j in jobs) == sorted([*SEEDS, nominal.label])   # not the corner's
    assert all(j.kind is second.Kind.SWEPT and "dc temp -40 125 1" in j.deck.text for j in jobs)


# ---- the readers, on synthetic runs ----------------------------------------------------------

def _sine(freq: float, db: float) -> Table:
    t = np.arange(ref.PSR_TRAN_PERIODS * PSR_TRAN_POINTS_PER_PERIOD + 1) / (PSR_TRAN_POINTS_PER_PERIOD * freq)
    return Table(t, {"v(vref)": 0.6 + PSR_TRAN_AMPLITUDE_V * 10 ** (db / 20) * np.sin(2 * np.pi * freq * t)})


def _lc_tables() -> dict[str, Table]:
    """The LC break's two runs on a loop of three poles: T = 200 / ((1 + s/p1)(1 + s/p2)(1 + s/p3)),
    each side an admittance of 1 uS, the inductor 1e9 H between them."""
    f = np.logspace(-2, 9, 221)
    s = 2j * np.pi * f
    t = 200 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 2e6)) * (1 + s / (2 * np.pi * 5e6)))
    y_oo = y_ss = 1e-6 + 0 * s
    y_os = t * (y_oo + y_ss)
    out = {}
    for name, inject in (("lc_sense", (0.0, 1.0)), ("lc_out", (1.0, 0.0))):
        cols = {k: np.zeros(len(f), complex) for k in ("v(vout)", "v(vsense)", "i(lbreak)")}
        for i in range(len(f)):
            a = np.array([[y_oo[i], y_os[i], 1], [0, y_ss[i], -1], [1, -1, -s[i] * 1e9]])
            cols["v(vout)"][i], cols["v(vsense)"][i], cols["i(lbreak)"][i] = np.linalg.solve(a, [*inject, 0])
        out[name] = Table(f, cols)
    return out


def _startup(ramp_s: float) -> Table:
    t = np.linspace(0, ramp_s + ref.START_POINTS_AFTER_RAMP_S[ramp_s], 4001)
    cols = {"v(vref)": 0.6 * (1 - np.exp(-t / (0.15 * t[-1])))}
    for k, (_, path) in enumerate(ref.npn_paths(NPNS)):
        cols |= {f"{path}[ic]": np.full(len(t), (1 + 3 * k) * 1e-6), f"{path}[vbe]": np.full(len(t), 0.70 + 0.04 * k),
                 f"{path}[vbc]": np.full(len(t), 0.001 * k)}
    return Table(t, cols)


def _trim_vrefs(temp_c: float) -> list[float]:
    step = 4.5e-3 * (1 + (temp_c - 27) / 300)
    return [0.56 + c * step + (2e-4 if c >= 8 else 0.0) + (5e-5 if c % 2 else 0.0) for c in range(CODES)]


def _swept(shift: float = 0.0) -> Table:
    temps = np.arange(-40.0, 126.0)
    return Table(temps, {"v(vref)": 0.6 - 2e-7 * (temps - 37) ** 2 + 1e-7 * temps + shift})


def _result(job: second.SecondJob) -> RunResult:
    if job.kind is second.Kind.PSR:
        (q, _), = job.figures
        tables = {job.deck.name: _sine(second.PSR_QUANTITIES[q], -60.0)}
    elif job.kind is second.Kind.LOOP:
        tables = _lc_tables()
    elif job.kind is second.Kind.STARTUP:
        tables = {"startup_second": _startup(job.at.ramp_s)}
    elif job.kind is second.Kind.SWEPT:
        tables = {"swept": _swept()}
    else:
        tables = {}
    if job.kind is second.Kind.TRIM:
        scalars = {f"vref_t{i}": _trim_vrefs(t)[job.at.cond.code] for i, t in enumerate(job.temps)}
    elif job.kind is second.Kind.LINE_STEP:
        scalars = {"step_final": 0.6001, "step_max": 0.6004, "step_tmax": 21.3e-6, "step_min": 0.5997,
                   "step_tmin": 22.0e-6}
    else:
        scalars = {}
    return RunResult(job.deck.name, job.folder, scalars, tables)


def _line_step_primary(peak_at_s: float) -> RunResult:
    t = np.linspace(0, ref.LINE_STEP_STOP_S, 8401)
    v = 0.6001 + 3e-4 * np.exp(-((t - peak_at_s) / 0.3e-6) ** 2)
    return RunResult("line_step", "runs/line_step", {}, {"line_step": Table(t, {"v(vref)": v})})


# One condition (or two) a kind: the readings that put the second wave there.
WAVE = {
    "psr": _readings("psr_10hz", {"tt_typ_typ_27": -60.0}),
    "loop": _readings("loop_phase_margin", {"tt_typ_typ_27": 80.0}),
    "startup": _readings("startup_time", {"ff_bcs_bcs_125_ramp1us": 9.0, "ss_wcs_wcs_m40_ramp1ms": 700.0})
               + _readings("startup_vref", {"ss_wcs_wcs_m40_ramp1ms": 0.6})
               + _readings("npn_ic_min", {"ff_bcs_bcs_125": 1.0}),
    "trim": (_readings("trim_step_min", {"tt_typ_typ_27": 4.5})
             + _readings("trim_reach_up_away", {"ff_bcs_bcs_m40": 30.0})),
    "line_step": _readings("line_step_peak", {"ss_wcs_wcs_27": 0.3}),
    "swept": _readings("vref_untrimmed", {SEEDS[0]: 0.6}),
}


def _second_values(bench, tmp_path, kind: str) -> tuple[list, dict[tuple[str, str], float]]:
    jobs = second.plan(WAVE[kind], [], PLACES, bench, tmp_path)
    checks, failures = second.read(jobs, [_result(j) for j in jobs], WAVE[kind], PLACES,
                                   {"ss_wcs_wcs_27": _line_step_primary(21.3e-6)}, bench, P.default_code)
    assert not failures
    return jobs, {(c.quantity, c.condition): c.secondary for c in checks}


def _off(value: float, tolerance: float, relative: bool, k: float, side: int) -> float:
    """A figure k tolerances from value, above it (side 1) or below it (side -1)."""
    if not relative:
        return value + side * k * tolerance
    d = k * tolerance
    return value / (1 - d) if (side > 0) == (value > 0) else value * (1 - d)


def _cases():
    out = []
    for kind in WAVE:
        for q in {"psr": ["psr_10hz"], "loop": list(second.LOOP_QUANTITIES),
                  "startup": ["startup_time", "startup_vref", *second.NPN_QUANTITIES],
                  "trim": ["trim_step_min", "trim_step_max", "trim_reach_down", "trim_reach_up", "trim_step_min_away",
                           "trim_reach_up_away"],
                  "line_step": ["line_step_peak"], "swept": ["vref_untrimmed", "box_tc", "vref_drift"]}[kind]:
            for k, agrees in ((0.99, True), (1.01, False)):
                for side in (1, -1):
                    out.append(pytest.param(kind, q, k, side, agrees, id=f"{q}-{'inside' if agrees else 'past'}-"
                                                                          f"{'above' if side > 0 else 'below'}"))
    return out


@pytest.mark.parametrize("kind, quantity, k, side, agrees", _cases())
def test_each_second_reading_just_inside_and_just_past_its_agreement_on_each_side(bench, tmp_path, kind, quantity, k,
                                                                                   side, agrees):
    jobs, values = _second_values(bench, tmp_path, kind)
    (label, value), = [(lb, v) for (q, lb), v in values.items() if q == quantity][:1]
    tolerance, relative = second.AGREEMENT[quantity]
    primary = [Reading(quantity, _off(value, tolerance, relative, k, side), "", label, "runs/p")]
    checks, _ = second.read(jobs, [_result(j) for j in jobs], primary, PLACES, {}, bench, P.default_code)
    (c,) = [c for c in checks if c.quantity == quantity and c.condition == label]
    assert c.secondary == value and c.agrees is agrees


def test_the_readers_give_what_the_synthetic_runs_hold(bench, tmp_path):
    _, psr = _second_values(bench, tmp_path / "a", "psr")
    assert psr[("psr_10hz", "tt_typ_typ_27")] == pytest.approx(-60.0, abs=1e-6)
    _, start = _second_values(bench, tmp_path / "b", "startup")
    assert start[("npn_ic_min", "ff_bcs_bcs_125")] == pytest.approx(1.0)
    assert start[("npn_ic_max", "ff_bcs_bcs_125")] == pytest.approx(7.0)
    assert start[("npn_vce_min", "ff_bcs_bcs_125")] == pytest.approx(0.70)
    assert start[("npn_vce_max", "ff_bcs_bcs_125")] == pytest.approx(0.78 - 0.002)
    ramp = _startup(1e-3)
    tail = ramp.scale >= 0.9 * ramp.scale[-1]
    assert start[("startup_vref", "ss_wcs_wcs_m40_ramp1ms")] == pytest.approx(np.mean(ramp.columns["v(vref)"][tail]))
    _, trim = _second_values(bench, tmp_path / "c", "trim")
    steps = np.diff(_trim_vrefs(27.0)) * 1e3
    assert trim[("trim_step_min", "tt_typ_typ_27")] == pytest.approx(steps.min())
    assert trim[("trim_step_max", "tt_typ_typ_27")] == pytest.approx(steps.max())
    away = _trim_vrefs(-40.0)
    assert trim[("trim_reach_up_away", "ff_bcs_bcs_m40")] == pytest.approx((away[-1] - away[8]) * 1e3)
    _, step = _second_values(bench, tmp_path / "d", "line_step")
    assert step[("line_step_peak", "ss_wcs_wcs_27")] == pytest.approx(0.4)          # the trough, 0.4 mV under
    assert step[("line_step_peak_at", "ss_wcs_wcs_27")] == pytest.approx(22.0)
    _, swept = _second_values(bench, tmp_path / "e", "swept")
    t = np.arange(-40.0, 126.0)
    v = 0.6 - 2e-7 * (t - 37) ** 2 + 1e-7 * t
    assert swept[("box_tc", SEEDS[0])] == pytest.approx(ref.box_tc_ppm(list(t), list(v)))
    assert swept[("vref_least_at", SEEDS[0])] == pytest.approx(v.min())
    assert swept[("vref_greatest_at", SEEDS[0])] == pytest.approx(v.max())


@pytest.mark.parametrize("at_us, agrees", [(21.3 + 0.99, True), (21.3 - 0.99, True), (21.3 + 1.01, False),
                                           (21.3 - 1.01, False)])
def test_the_line_steps_extreme_held_to_one_edge_of_the_primarys_on_each_side(bench, tmp_path, at_us, agrees):
    jobs = second.plan(WAVE["line_step"], [], PLACES, bench, tmp_path)
    result = [RunResult(j.deck.name, j.folder, {"step_final": 0.6001, "step_max": 0.6004, "step_tmax": at_us * 1e-6,
                                                 "step_min": 0.6, "step_tmin": 30e-6}, {}) for j in jobs]
    checks, _ = second.read(jobs, result, WAVE["line_step"], PLACES, {"ss_wcs_wcs_27": _line_step_primary(21.3e-6)},
                            bench, P.default_code)
    (c,) = [c for c in checks if c.quantity == "line_step_peak_at"]
    assert c.primary == pytest.approx(21.3, abs=0.06) and c.agrees is agrees


def test_the_loop_is_read_again_by_the_lc_break(bench, tmp_path):
    _, values = _second_values(bench, tmp_path, "loop")
    gm, pm, ugf = (values[(q, "tt_typ_typ_27")] for q in ("loop_gain_margin", "loop_phase_margin", "loop_ugf"))
    assert 0 < pm < 90 and 0 < gm < second.NO_GAIN_MARGIN_DB and 1e5 < ugf < 1e6


def _crest(k: float) -> Table:
    """A sweep whose greatest VREF, 0.6 V, lies at 37 degC and whose least, 0.59 V, at 125 degC;
    at 50 degC it lies k times SWEPT_AT_V under the crest, at 110 degC k times over the trough."""
    temps = np.arange(-40.0, 126.0)
    v = np.full(len(temps), 0.595)
    v[temps == 37.0], v[temps == 125.0] = 0.6, 0.59
    v[temps == 50.0] = 0.6 - k * second.SWEPT_AT_V
    v[temps == 110.0] = 0.59 + k * second.SWEPT_AT_V
    return Table(temps, {"v(vref)": v})


@pytest.mark.parametrize("quantity, at, k, agrees", [
    ("vref_greatest_at", 37.0, 0.0, True), ("vref_least_at", 125.0, 0.0, True),
    ("vref_greatest_at", 50.0, 0.99, True), ("vref_greatest_at", 50.0, 1.01, False),     # under the crest
    ("vref_least_at", 110.0, 0.99, True), ("vref_least_at", 110.0, 1.01, False),         # over the trough
    ("vref_greatest_at", 125.0, 0.0, False), ("vref_least_at", 37.0, 0.0, False),        # a min for a max
    ("vref_greatest_at", 74.0, 0.0, False), ("vref_greatest_at", -37.0, 0.0, False),     # doubled, other sign
    ("vref_least_at", 250.0, 0.0, False)])                                                # off the range
def test_where_vref_is_least_and_greatest_read_in_volts_on_the_sweep_again(bench, tmp_path, quantity, at, k, agrees):
    jobs = second.plan(WAVE["swept"], [], PLACES, bench, tmp_path)
    results = [RunResult(j.deck.name, j.folder, {}, {"swept": _crest(k)}) for j in jobs]
    primary = [*WAVE["swept"], Reading(quantity, at, "°C", SEEDS[0], "runs/p")]
    checks, _ = second.read(jobs, results, primary, PLACES, {}, bench, P.default_code)
    (c,) = [c for c in checks if c.quantity == quantity]
    assert c.agrees is agrees


# ---- derived second readings ----------------------------------------------------------------

def _derived(op: dict[float, float], settled: dict[float, float], firsts: dict[str, float]) -> list:
    out = bb.Readout()
    out.sweeps["tt_typ_typ"] = tuple(op)
    for t, v in settled.items():
        out.add("startup_vref", v, "V", f"{bb._temp_label('tt_typ_typ', t)}_ramp1us", "runs/su")
    for q, v in firsts.items():
        out.add(q, v, "", "tt_typ_typ", "runs/op")
    bb._derived_checks(out)
    return {c.quantity: c for c in out.checks}


OPS = {t: 0.6 - 3e-7 * (t - 40) ** 2 for t in ref.TEMPERATURES_C}


@pytest.mark.parametrize("k, agrees", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("side", [1, -1])
@pytest.mark.parametrize("quantity", ["box_tc", "vref_drift", "vref_untrimmed"])
def test_a_corners_figures_derived_from_its_start_ups_just_inside_and_just_past(quantity, side, k, agrees):
    settled = {t: v + 80e-6 for t, v in OPS.items()}
    box, drift = second.box_again(list(settled), list(settled.values()))
    again = {"box_tc": box, "vref_drift": drift, "vref_untrimmed": settled[27.0]}[quantity]
    tolerance, relative = ((second.DERIVED_VREF_V, False) if quantity == "vref_untrimmed"
                           else (second.DERIVED_DRIFT_REL, True))
    c = _derived(OPS, settled, {quantity: _off(again, tolerance, relative, k, side)})[quantity]
    assert c.secondary == pytest.approx(again) and c.agrees is agrees


def test_a_corner_with_a_start_up_missing_has_no_derived_second_reading():
    settled = {t: v for t, v in OPS.items() if t != 85.0}
    checks = _derived(OPS, settled, {"box_tc": 1.0, "vref_drift": 1.0, "vref_untrimmed": 0.6})
    assert not {"box_tc", "vref_drift", "vref_untrimmed"} & set(checks)


@pytest.mark.parametrize("order", [1, -1])
def test_box_tc_and_drift_again_are_largest_less_least_wherever_they_lie_in_either_order(order):
    temps, vrefs = [-40.0, 0.0, 40.0, 125.0][::order], [0.6, 0.602, 0.603, 0.601][::order]
    box, drift = second.box_again(temps, vrefs)
    assert drift == pytest.approx(3.0) and box == pytest.approx(3e-3 / (0.6015 * 165) * 1e6)
    sweep = second.Sweep(tuple(temps), tuple(vrefs))
    assert sweep.at("vref_least_at", -40.0) == (0.6, 0.6) and sweep.at("vref_greatest_at", 40.0) == (0.603, 0.603)


@pytest.mark.parametrize("order", [1, -1])
def test_the_npn_and_trim_extremes_again_in_either_order(order):
    t = _startup(1e-6)
    names = NPNS[::order]
    assert second.npn_again(t, names)["npn_ic_min"] == pytest.approx(1.0)
    assert second.npn_again(t, names)["npn_vce_max"] == pytest.approx(0.778)
    vrefs = _trim_vrefs(27.0)
    got = second.trim_again(vrefs, P.default_code, "")
    steps = sorted(np.diff(vrefs) * 1e3)
    assert (got["trim_step_min"], got["trim_step_max"]) == (pytest.approx(steps[0]), pytest.approx(steps[-1]))


# ---- each agreement catches a factor 2, a sign and a min for a max ---------------------------

DB = 20 * math.log10(2)
# quantity: (its figure in the sign-off of commit e2310d7, the other extreme at the same condition or None, in dB)
SIGNOFF = {
    "psr_10hz": (-65.83, None, True), "psr_100khz": (-55.01, None, True), "psr_1mhz": (-49.71, None, True),
    "loop_phase_margin": (85.24, None, False), "loop_gain_margin": (45.94, None, True),
    "loop_ugf": (2.59e5, None, False),
    "startup_time": (8.95, None, False), "startup_vref": (0.5999, None, False),
    "npn_ic_min": (0.698, 5.586, False), "npn_ic_max": (5.586, 0.698, False),
    "npn_vce_min": (0.5270, 0.6004, False), "npn_vce_max": (0.6004, 0.5270, False),
    "trim_step_min": (4.318, 4.845, False), "trim_step_max": (4.845, 4.318, False),
    "trim_reach_down": (36.48, 31.04, False), "trim_reach_up": (31.04, 36.48, False),
    "trim_step_min_away": (3.178, 3.497, False), "trim_step_max_away": (3.497, 3.178, False),
    "trim_reach_down_away": (26.68, 22.75, False), "trim_reach_up_away": (22.75, 26.68, False),
    "line_step_peak": (0.579, None, False), "line_step_peak_at": (21.05, None, False),
    "vref_untrimmed": (0.5855, None, False), "box_tc": (8.339, None, False), "vref_drift": (0.8204, None, False),
    # where VREF is least and greatest, read in volts: the least (greatest) VREF of seed 7, its
    # greatest (least) 0.82 mV away
    "vref_least_at": (0.59565, 0.59647, False), "vref_greatest_at": (0.59647, 0.59565, False),
    "vref_mc_nominal": (0.5996, None, False), "box_tc_mc_nominal": (10.90, None, False),
}


def test_every_agreement_is_checked_here():
    assert set(SIGNOFF) == set(second.AGREEMENT)


@pytest.mark.parametrize("quantity", sorted(SIGNOFF))
def test_each_agreement_catches_a_factor_2_a_sign_and_a_min_for_a_max(quantity):
    value, other, in_db = SIGNOFF[quantity]
    tolerance, relative = second.AGREEMENT[quantity]
    wrong = [value + DB, value - DB] if in_db else [2 * value, value / 2]
    wrong += [-value] + ([other] if other is not None else [])
    for w in wrong:
        assert not CrossCheck(quantity, "c", value, w, tolerance, relative, "", "").agrees, w
    assert CrossCheck(quantity, "c", value, value, tolerance, relative, "", "").agrees


@pytest.mark.parametrize("value, tolerance, relative", [
    (10.9, second.DERIVED_DRIFT_REL, True), (1.078, second.DERIVED_DRIFT_REL, True),
    (0.5999, second.DERIVED_VREF_V, False)])
def test_the_derived_agreements_catch_a_factor_2_and_a_sign(value, tolerance, relative):
    for w in (2 * value, value / 2, -value):
        assert not CrossCheck("q", "c", value, w, tolerance, relative, "", "").agrees


# ---- a second reading missing, failed or garbled --------------------------------------------

def test_a_failed_second_deck_is_a_failure_and_leaves_its_figures_without_a_check(bench, tmp_path):
    jobs = second.plan(WAVE["startup"], [], PLACES, bench, tmp_path)
    results = [SimError("timestep too small") if j.at.ramp_s == 1e-3 else _result(j) for j in jobs]
    checks, failures = second.read(jobs, results, WAVE["startup"], PLACES, {}, bench, P.default_code)
    assert ("startup_vref", "ss_wcs_wcs_m40_ramp1ms") not in {(c.quantity, c.condition) for c in checks}
    assert [f.error for f in failures] == ["timestep too small"]


def test_one_code_of_the_trim_failing_leaves_the_corners_trim_without_a_check(bench, tmp_path):
    jobs = second.plan(WAVE["trim"], [], PLACES, bench, tmp_path)
    results = [SimError("no convergence") if j.at.cond.code == 5 and j.at.cond.corner == TT else _result(j)
               for j in jobs]
    checks, failures = second.read(jobs, results, WAVE["trim"], PLACES, {}, bench, P.default_code)
    assert {c.condition for c in checks} == {"ff_bcs_bcs_m40"} and len(failures) == 1


@pytest.mark.parametrize("garble", ["no_npn_column", "start_up_not_settled", "sweep_short", "lc_other_freqs",
                                    "psr_too_short"])
def test_a_garbled_second_run_is_a_failure_never_a_check(bench, tmp_path, garble):
    kind, fix = {"no_npn_column": ("startup", lambda t: {"startup_second": Table(t["startup_second"].scale, {
                     k: v for k, v in t["startup_second"].columns.items() if "[ic]" not in k})}),
                 "start_up_not_settled": ("startup", lambda t: {"startup_second": Table(
                     t["startup_second"].scale, dict(t["startup_second"].columns, **{
                         "v(vref)": np.linspace(0, 0.6, len(t["startup_second"].scale))}))}),
                 "sweep_short": ("swept", lambda t: {"swept": Table(t["swept"].scale[:-1],
                                                                    {"v(vref)": t["swept"].columns["v(vref)"][:-1]})}),
                 "lc_other_freqs": ("loop", lambda t: {"lc_sense": t["lc_sense"], "lc_out": Table(
                     t["lc_out"].scale * 1.1, t["lc_out"].columns)}),
                 "psr_too_short": ("psr", lambda t: {k: Table(v.scale[:50], {c: x[:50] for c, x in v.columns.items()})
                                                     for k, v in t.items()})}[garble]
    jobs = second.plan(WAVE[kind], [], PLACES, bench, tmp_path)
    results = [replace(r, tables=fix(r.tables)) for r in (_result(j) for j in jobs)]
    checks, failures = second.read(jobs, results, WAVE[kind], PLACES, {}, bench, P.default_code)
    assert failures
    broken = {"no_npn_column": "npn_ic_min", "start_up_not_settled": "startup_time", "sweep_short": "box_tc",
              "lc_other_freqs": "loop_phase_margin", "psr_too_short": "psr_10hz"}[garble]
    assert broken not in {c.quantity for c in checks}


def test_a_second_job_names_what_it_reads_and_each_agreement(bench, tmp_path):
    job = second.plan(WAVE["psr"], [], PLACES, bench, tmp_path)[0]
    with pytest.raises(ValueError, match="reads some figure"):
        replace(job, figures=())
    with pytest.raises(ValueError, match="no agreement"):
        replace(job, figures=(("psr_2hz", "tt_typ_typ_27"),))
    with pytest.raises(ValueError, match="ramp"):
        second.At(job.at.cond, 27.0, 1e-4)


def _signoff_record() -> dict:
    """A schematic record in which every printed figure has its second reading at its least and
    greatest, agreeing."""
    readings, checks = [], []
    for q, unit, _ in bgf.FIGURES:
        for label, v in (("lo", 1.0), ("hi", 2.0)):
            readings.append({"quantity": q, "value": v, "unit": unit, "condition": label, "run_folder": "r"})
            checks += [{"quantity": c, "condition": label, "primary": v, "secondary": v, "agrees": True}
                       for c in second.SECOND_OF[q]]
    return {"view": "schematic", "corners": ["lo", "hi"], "readings": readings, "cross_checks": checks, "failures": []}


def test_every_printed_figure_read_twice_is_listed_nowhere(capsys):
    assert bgf.print_figures(_signoff_record()) == []
    out = capsys.readouterr().out
    assert "UNDECIDED" not in out and out.count("each read twice, agreeing") == len(bgf.FIGURES)
    assert {q for q, _, _ in bgf.FIGURES} <= set(second.SECOND_OF)


@pytest.mark.parametrize("change", ["absent", "disagrees"])
@pytest.mark.parametrize("quantity", ["startup_time", "loop_phase_margin", "npn_vce_max", "line_step_peak", "box_tc"])
def test_a_printed_extreme_without_its_second_reading_is_undecided_and_listed(capsys, quantity, change):
    rec = _signoff_record()
    wanted = second.SECOND_OF[quantity][-1]
    if change == "absent":
        rec["cross_checks"] = [c for c in rec["cross_checks"]
                               if not (c["quantity"] == wanted and c["condition"] == "hi")]
    else:
        next(c for c in rec["cross_checks"] if c["quantity"] == wanted and c["condition"] == "hi")["agrees"] = False
    listed = bgf.print_figures(rec)
    assert [i.id for i in listed] == [f"bandgap_second_schematic_{quantity}_greatest"]
    assert listed[0].category is Category.SECOND_READING and listed[0].blocks_release
    assert ("was run here" if change == "absent" else "disagrees") in listed[0].detail
    assert "UNDECIDED: the greatest" in capsys.readouterr().out


@pytest.mark.parametrize("target_id", [t.id for t in bgf.design_targets()])
def test_each_design_targets_worst_figure_without_its_second_reading_is_undecided(target_id):
    t = next(x for x in bgf.design_targets() if x.id == target_id)
    values = {"a": float(t.limit) - (0.001 if t.sense.name != "AT_LEAST" else -0.001), "b": float(t.limit)}
    worst = "b" if t.sense.name != "WINDOW" else "a"
    rec = {"view": "schematic", "plan": {c: [t.family] for c in values}, "supplies": {},
           "readings": [{"quantity": t.quantity, "value": v, "unit": t.unit, "condition": c, "run_folder": "r"}
                        for c, v in values.items()],
           "cross_checks": [{"quantity": q, "condition": c, "agrees": True} for c in values for q in t.second],
           "failures": []}
    if t.sense.name == "WINDOW":
        rec["readings"][0]["value"] = float(t.limit) + float(t.tolerance) * 0.9
    assert judge_target(t, [rec]).met
    rec["cross_checks"] = [c for c in rec["cross_checks"] if c["condition"] != worst]
    v = judge_target(t, [rec])
    assert not v.met and v.status_text == "undecided" and any("no second reading" in u for u in v.undecided)


@pytest.mark.parametrize("garble", [{"quantity": "box_tc"}, "x", dict(quantity="box_tc", condition="hi", agrees="yes")])
def test_a_record_with_garbled_second_readings_fails_the_report(tmp_path, garble):
    rec = _signoff_record()
    assert bgf.checks_problems(rec, "sim_schematic.json") == []
    rec["cross_checks"][3] = garble
    (tmp_path / "sim_schematic.json").write_text(json.dumps(rec))
    outcome = bgf.report(tmp_path)
    assert not outcome.ok and any(p.startswith("sim_schematic.json: garbled second reading") for p in outcome.problems)
    rec["cross_checks"] = None
    assert bgf.checks_problems(rec, "sim_schematic.json")


# ---- the Monte Carlo's spread read again ----------------------------------------------------

def _spread_record(shift: dict[str, float]) -> dict:
    values = {s: 0.59 + 0.01 * i for i, s in enumerate(SEEDS)}
    return {"readings": [{"quantity": "vref_untrimmed", "value": v, "condition": s} for s, v in values.items()],
            "cross_checks": [{"quantity": "vref_untrimmed", "condition": s, "secondary": v + shift.get(s, 0.0)}
                             for s, v in values.items()]}


@pytest.mark.parametrize("k, agrees", [(0.99, True), (1.01, False)])
@pytest.mark.parametrize("side", [1, -1])
def test_the_seeds_spread_read_again_just_inside_and_just_past(k, side, agrees):
    # every seed moved alike moves the mean alone
    rec = _spread_record({s: side * k * second.SPREAD_MEAN_V for s in SEEDS})
    assert (bgf.spread_second(rec) == "") is agrees
    # the greatest seed moved out (or in) until the sigma moves by k tolerances
    sigma = np.std([0.59, 0.60, 0.61], ddof=1)
    lo, hi = 0.0, 1e-3
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if abs(np.std([0.59, 0.60, 0.61 + side * mid], ddof=1) - sigma) < k * second.SPREAD_SIGMA_V \
            else (lo, mid)
    rec = _spread_record({SEEDS[-1]: side * lo})
    assert ("sigma" not in bgf.spread_second(rec)) is agrees


def test_a_seed_without_its_second_reading_leaves_the_spread_undecided():
    rec = _spread_record({})
    rec["cross_checks"] = rec["cross_checks"][1:]
    assert SEEDS[0] in bgf.spread_second(rec)
