"""The bandgap block: its netlist, the equation as code, its design targets, its readers and
decks, its Monte Carlo proof and its model-range check (no simulation here; see
test_bandgap_sim.py for the ones that run ngspice)."""
import math
import re
from dataclasses import replace
from decimal import Decimal

import numpy as np
import pytest

from abrail import grid, kit
from abrail.analysis import bandgap_design as design
from abrail.blocks import bandgap as bg
from abrail.blocks import bandgap_benches as bb
from abrail.blocks import bandgap_flow as bgf
from abrail.blocks import bandgap_second as second
from abrail.blocks import registry
from abrail.devices import Npn
from abrail.sim import benches
from abrail.sim import reference as ref
from abrail.sim.measure import MeasureError
from abrail.sim.ngspice import Table
from abrail.spec import Sense
from abrail.targets import judge_target
from abrail.unmet import Category

P = bg.BandgapParams()


# ---- netlist -------------------------------------------------------------------------------

def test_registered_with_its_steps():
    entry = registry.get("bandgap")
    assert entry.module is bg
    assert entry.signoff == ("netlist", "design", "sim", "mc", "faults")
    assert "gds" not in entry.steps  # no layout yet: its views stay on the unmet list


def test_netlist_is_kit_devices_only():
    text = bg.netlist()
    body = [ln for ln in text.splitlines() if ln and not ln.startswith(("*", ".subckt", ".ends"))]
    models = {ln.split()[-1] if "npn13G2" not in ln else "npn13G2" for ln in body}
    assert all(ln.startswith(("XM", "XR", "XC", "XQ")) for ln in body)
    words = {w for ln in body for w in ln.split()}
    assert {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "cap_cmim", "npn13G2"} <= words
    assert not any(ln.split()[0][0] in "VIEGFHB" for ln in body)
    del models


def test_npn_ratio_is_one_to_eight_in_unit_instances():
    npns = [d for d in bg.devices(P) if isinstance(d, Npn)]
    by_emitter = {}
    for q in npns:
        by_emitter.setdefault((q.c, q.e), []).append(q.name)
    assert len(by_emitter[("na", "na1")]) == 1 and len(by_emitter[("na1", "GND")]) == 1
    assert len(by_emitter[("nb", "nb1")]) == 8 and len(by_emitter[("nb1", "nr")]) == 8
    assert all("Nx=1" in q.spice() for q in npns)


def test_trim_pins_are_not_internal_nets():
    # SPICE names are case-blind: an inner net named like a pin would be that pin.
    nets = {n.lower() for d in bg.devices(P) for n in d.nets}
    pins = {p.lower() for p in bg.PINS}
    internal = nets - pins - {"gnd"}
    assert not internal & pins


def test_trim_groups_are_binary_and_each_has_its_switch():
    devs = {d.name: d for d in bg.devices(P)}
    for k in range(P.trim_bits):
        units = [n for n in devs if n.startswith(f"RT{k}_")]
        assert len(units) == 2 ** k
        sw = devs[f"S_T{k}"]
        assert sw.g == f"x{k}" and devs[f"N_LS{k}"].g == f"TRIM{k}"


def test_loop_copy_splits_only_the_amplifier_output():
    a = bg.netlist(P).splitlines()
    b = bg.netlist(P, opamp_out="oa", name="bandgap_loop", extra_pins=("oa", "pg")).splitlines()
    diff = [(x, y) for x, y in zip(a[2:], b[2:]) if x != y]
    assert {x.split()[0] for x, _ in diff} == {"XMN_INA", "XMP_L2", ".ends"}


def test_npn_device_lines():
    q = Npn("Q1", "c", "b", "e", "sub")
    assert q.spice() == "XQQ1 c b e sub npn13G2 Nx=1"
    assert Npn("Q1", "c", "b", "e", "sub", self_heating=False).spice().endswith("selft=0")
    assert q.cdl() == "QQ1 c b e sub npn13G2 le=900n we=70n m=1"


def test_params_refuse_nonsense():
    with pytest.raises(ValueError):
        replace(P, array=1)
    with pytest.raises(ValueError):
        replace(P, default_code=16)
    with pytest.raises(ValueError):
        P.r1_units_at(16)


# ---- the equation --------------------------------------------------------------------------

def test_bracket_is_equation_nine():
    vt = bg.thermal_voltage(27.0)
    assert vt == pytest.approx(0.025865, rel=1e-4)
    assert bg.bracket(0.7, 27.0, 3.0, 8.0) == pytest.approx(0.7 + 2 * vt * 3.0 * math.log(8.0))
    assert bg.vref_equation(0.7, 27.0, 3.0, 8.0, 0.5) == pytest.approx(0.5 * bg.bracket(0.7, 27.0, 3.0, 8.0))


def test_ztc_ratio_from_slopes():
    assert bg.ptat_slope(8.0) == pytest.approx(2 * 8.617333e-5 * math.log(8), rel=1e-6)
    assert bg.r1_over_r0_for_ztc(-1.1e-3, 0.38e-3) == pytest.approx(1.1 / 0.38)
    for bad in ((1e-3, 0.38e-3), (0.0, 0.38e-3), (-1e-3, 0.0), (-1e-3, -0.3e-3)):
        with pytest.raises(ValueError):
            bg.r1_over_r0_for_ztc(*bad)


def test_r1_units_rounds_the_designed_ratio():
    s = design.Slopes(dvbe4_dt=-1.1230e-3, dir0_dt=0.3820e-3, bracket_v=1.0357, r_short=1149.0, r_long=21700.0)
    ratio, fixed = design.r1_units_for_ztc(s, P)
    assert fixed == round(ratio * P.r0_units) - P.default_code == 27
    # a factor of 2 in either slope moves the design by far more than a unit
    assert design.r1_units_for_ztc(replace(s, dir0_dt=2 * s.dir0_dt), P)[1] < 15


def test_divider_search_hits_its_ratio_and_total():
    d = design.divider_for(0.58, 35 * 1149.0, 1149.0, 21700.0, 930e3)
    assert abs(d.ratio(35 * 1149.0, 1149.0, 21700.0) / 0.58 - 1) < 2e-4
    assert 0.9 * 930e3 <= d.total(1149.0, 21700.0) <= 1.1 * 930e3
    with pytest.raises(ValueError):
        design.divider_for(0.58, 35 * 1149.0, 1149.0, 21700.0, 10.0)


def test_the_divider_takes_the_fewest_fine_units_among_the_best():
    # Among the dividers within the total's window whose ratio lies within a part in 10^4 of the
    # best, the one of fewest fine units (short rppd) is drawn, not the one of most. At a ratio
    # of 0.57 four dividers lie that near, of 0, 2, 7 and 9 fine units.
    d = design.divider_for(0.57, 35 * 1149.0, 1149.0, 21700.0, 930e3)
    lo, hi = 930e3 * (1 - design.DIVIDER_WINDOW), 930e3 * (1 + design.DIVIDER_WINDOW)
    longs = range(1, int(hi / 21700.0) + 1)
    cands = [design.Divider(tl, tf, bl, bf) for bl in longs for tl in longs
             for bf in range(design.MAX_FINE_UNITS + 1) for tf in range(design.MAX_FINE_UNITS + 1)]
    cands = [c for c in cands if lo <= c.total(1149.0, 21700.0) <= hi]
    error = {c: abs(c.ratio(35 * 1149.0, 1149.0, 21700.0) / 0.57 - 1) for c in cands}
    best = min(error.values())
    fine = sorted({c.rt_fine + c.rb_fine for c in cands if error[c] <= best + 1e-4})
    assert len(fine) > 1  # else the pick proves nothing
    assert d.rt_fine + d.rb_fine == fine[0] and error[d] <= best + 1e-4


def test_trim_step_by_the_equation():
    step = bg.trim_step_v(P)
    assert 4.0e-3 < step < 5.0e-3
    # the step is PTAT: hotter, larger, in the ratio of absolute temperatures to within the divider's share
    assert bg.trim_step_v(P, 125.0) > step * (398.15 / 300.15) * 0.95


# ---- design targets ------------------------------------------------------------------------

def targets():
    return {t.id: t for t in bgf.design_targets()}


def test_targets_derive_from_rows_and_the_full_run():
    t = targets()
    full = grid.load_full_run()
    iq = next(r for r in full["rows"] if r["id"] == "iq_total")["worst"]
    assert t["bandgap_iq"].limit == Decimal(f"{100 - iq:.2f}")
    assert full["run"] in t["bandgap_iq"].derivation and "iq_total" in t["bandgap_iq"].derivation
    w = t["bandgap_reference_window"]
    assert w.limit == Decimal("0.6000") and w.sense is Sense.WINDOW
    assert float(w.tolerance) == pytest.approx(0.010 + 7 * bg.trim_step_v(P), abs=1e-4)
    assert t["bandgap_box_tc"].limit == Decimal("50.5")
    p10 = next(r for r in full["rows"] if r["id"] == "psr_10hz")["worst"]
    want = 20 * math.log10((10 ** (-50 / 20) - 10 ** (p10 / 20)) * 0.5)
    assert float(t["bandgap_psr_10hz"].limit) == pytest.approx(want, abs=0.05)
    assert float(t["bandgap_trim_step_max"].limit) == pytest.approx(5.0)
    for target in t.values():
        assert "the specification's" not in target.derivation


def _record(quantity: str, group: str, values: dict[str, float], unit: str) -> dict:
    """A record of the figures given, each with its second reading there, agreeing."""
    return {"view": "schematic", "plan": {c: [group] for c in values}, "supplies": {},
            "readings": [{"quantity": quantity, "value": v, "unit": unit, "condition": c, "run_folder": "r"}
                         for c, v in values.items()],
            "cross_checks": [{"quantity": q, "condition": c, "primary": v, "secondary": v, "agrees": True}
                             for c, v in values.items() for q in second.SECOND_OF[quantity]],
            "failures": []}


@pytest.mark.parametrize("tid", ["bandgap_reference_window", "bandgap_startup_vref"])
def test_window_just_past_each_side_fails_with_the_rest_inside(tid):
    t = targets()[tid]
    lo, hi = (float(x) for x in t.bounds)
    eps = 1e-6
    inside = {"a": 0.6, "b": 0.6}
    assert judge_target(t, [_record(t.quantity, t.family, inside, "V")]).met
    for edge in (lo + eps, hi - eps):
        assert judge_target(t, [_record(t.quantity, t.family, dict(inside, c=edge), "V")]).met
    for past in (lo - eps, hi + eps):
        v = judge_target(t, [_record(t.quantity, t.family, dict(inside, c=past), "V")])
        assert not v.met and v.failing == ("schematic:c",)


@pytest.mark.parametrize("tid,unit", [("bandgap_box_tc", "ppm/K"), ("bandgap_iq", "µA"),
                                      ("bandgap_psr_10hz", "dB"), ("bandgap_psr_100khz", "dB"),
                                      ("bandgap_line_regulation", "mV/V"), ("bandgap_trim_step_max", "mV"),
                                      ("bandgap_trim_step_min", "mV"), ("bandgap_loop_phase_margin", "°")])
def test_one_sided_targets_just_past_fail(tid, unit):
    t = targets()[tid]
    limit = float(t.limit)
    outward = 1 if t.sense is Sense.AT_MOST else -1
    ok = {"a": limit - outward * 1.0, "b": limit}
    assert judge_target(t, [_record(t.quantity, t.family, ok, unit)]).met
    bad = judge_target(t, [_record(t.quantity, t.family, dict(ok, c=limit + outward * 1e-6), unit)])
    assert not bad.met and bad.failing == ("schematic:c",)
    # the worst is the one past the limit, whichever order the figures come in
    for order in (("a", "c"), ("c", "a")):
        vals = {"a": limit - outward * 1.0, "c": limit + outward * 0.5}
        v = judge_target(t, [_record(t.quantity, t.family, {k: vals[k] for k in order}, unit)])
        assert v.condition == "schematic:c"


def test_target_missing_figure_is_undecided():
    t = targets()["bandgap_box_tc"]
    rec = _record(t.quantity, t.family, {"a": 10.0}, "ppm/K")
    rec["plan"]["b"] = [t.family]
    v = judge_target(t, [rec])
    assert not v.met and v.undecided


# ---- readers -------------------------------------------------------------------------------

def test_box_tc_is_span_over_mean_and_span():
    temps = [-40.0, 27.0, 125.0]
    assert ref.box_tc_ppm(temps, [0.600, 0.601, 0.599]) == pytest.approx(0.002 / (0.6 * 165) * 1e6)
    # order of the figures does not matter, and min and max taken the other way would read zero
    assert ref.box_tc_ppm(temps[::-1], [0.599, 0.601, 0.600]) == pytest.approx(ref.box_tc_ppm(temps, [0.600, 0.601, 0.599]))
    with pytest.raises(MeasureError):
        ref.box_tc_ppm([27.0], [0.6])
    with pytest.raises(MeasureError):
        ref.box_tc_ppm([27.0, 27.0], [0.6, 0.6])


@pytest.mark.parametrize("order", [1, -1], ids=["as_listed", "reversed"])
def test_box_tc_spans_the_coldest_to_the_hottest_wherever_they_lie(order):
    # The temperatures in the order a sweep may give them, the coldest and the hottest inside the
    # list (end to end it spans 27 to 0 degC): the span is 165 K either way.
    temps, vrefs = [27.0, -40.0, 125.0, 0.0][::order], [0.601, 0.600, 0.599, 0.6005][::order]
    assert ref.box_tc_ppm(temps, vrefs) == pytest.approx(0.002 / (np.mean(vrefs) * 165.0) * 1e6)


def test_line_regulation_reads_the_ends():
    vin = np.linspace(3.0, 3.6, 61)
    table = Table(vin, {"v(vref)": 0.6 + 1e-4 * (vin - 3.0)})
    assert ref.line_regulation_mv_per_v(table) == pytest.approx(0.1)
    falling = Table(vin, {"v(vref)": 0.6 - 2e-4 * (vin - 3.0)})
    assert ref.line_regulation_mv_per_v(falling) == pytest.approx(0.2)


def _startup(final: float, settle_at: float, creeping: bool = False) -> Table:
    t = np.linspace(0, 40e-6, 801)
    v = final * t / t[-1] if creeping else np.where(t < settle_at, final * t / max(settle_at, 1e-12), final)
    return Table(t, {"v(vref)": v, "i(vpib)": np.full_like(t, 2e-6), "i(vin)": np.full_like(t, -32e-6)})


def test_startup_reading_settled_and_not():
    ts, end, iq = ref.startup_reading(_startup(0.6, 10e-6))
    assert ts == pytest.approx(10e-6, rel=0.02) and end == pytest.approx(0.6) and iq == pytest.approx(30e-6)
    ts, end, _ = ref.startup_reading(_startup(0.6, 10e-6, creeping=True))
    assert ts is None and end < 0.6
    ts, end, _ = ref.startup_reading(_startup(0.0, 10e-6))
    assert end == pytest.approx(0.0)  # a core resting at zero reads zero at the end


def test_integrated_noise_of_a_flat_density():
    f = np.logspace(1, 6, 101)
    table = Table(f, {"onoise_spectrum": np.full_like(f, 100e-9)})
    assert ref.integrated_noise_v(table) == pytest.approx(100e-9 * math.sqrt(1e6 - 10), rel=1e-3)


def test_tran_points_each_from_the_sessions_running_counts():
    text = "Transient timepoints = 10\nRejected timepoints = 2\nTransient timepoints = 17\nRejected timepoints = 2\n"
    assert ref.tran_points_each(text) == [12, 7]
    with pytest.raises(MeasureError):
        ref.tran_points_each("Transient timepoints = 10\n")
    with pytest.raises(MeasureError):
        ref.tran_points_each(text.replace("17", "3"))


def test_npn_names_come_from_the_netlist():
    names = bb.npn_names(bg.netlist(P))
    assert names[:2] == ("QA2", "QA1") and names[-1] == "Q4" and len(names) == 2 + 2 * P.array + 1
    one_to_one = "\n".join(ln for ln in bg.netlist(P).splitlines()
                            if not re.match(r"XQQB[12]_[2-8] ", ln))
    assert len(bb.npn_names(one_to_one)) == 5


def _mc(values: list[float], nominal: float | None = 0.6) -> dict:
    rs = [{"quantity": "vref_untrimmed", "value": v, "condition": f"s{i}"} for i, v in enumerate(values)]
    if nominal is not None:
        rs.append({"quantity": "vref_mc_nominal", "value": nominal, "condition": "nom"})
    return {"readings": rs, "failures": []}


def test_mismatch_proof():
    seeds = [0.6 + 0.001 * (i + 1) for i in range(30)]
    assert bgf.mismatch_problems(_mc(seeds)) == []
    assert any("repeats the nominal" in p for p in bgf.mismatch_problems(_mc([0.6] + seeds[1:])))
    assert any("repeats s0" in p for p in bgf.mismatch_problems(_mc([seeds[0]] + seeds[:29])))
    assert any("not 30" in p for p in bgf.mismatch_problems(_mc(seeds[:29])))
    assert any("nominal" in p for p in bgf.mismatch_problems(_mc(seeds, None)))


def _npn_record(**worst) -> dict:
    base = {"npn_ic_min": 0.8, "npn_ic_max": 10.0, "npn_vce_min": 0.55, "npn_vce_max": 0.8}
    rs = [{"quantity": q, "value": v, "condition": "a"} for q, v in base.items()]
    rs += [{"quantity": q, "value": v, "condition": "b"} for q, v in worst.items()]
    return {"kinds": ["temperature"], "readings": rs,
            "npn_range": {"ic_floor_a": 0.55e-6, "ic_max_per_nx": 3e-3, "vce_min": 0.4, "vce_max": 2.0,
                          "vbe_min": 0.65, "vbe_max": 0.96}}


@pytest.mark.parametrize("q,value", [("npn_ic_min", 0.5499), ("npn_ic_max", 3000.1), ("npn_vce_min", 0.3999),
                                     ("npn_vce_max", 2.0001)])
def test_npn_range_one_condition_just_past(q, value):
    assert bgf.npn_range_problems(_npn_record()) == []
    problems = bgf.npn_range_problems(_npn_record(**{q: value}))
    assert len(problems) == 1 and q in problems[0] and " at b " in problems[0]


def test_npn_range_missing_is_a_problem():
    rec = _npn_record()
    del rec["npn_range"]
    assert bgf.npn_range_problems(rec)


def test_kit_npn_range_read_and_garbled(tmp_path, monkeypatch):
    r = kit.npn_valid_range()
    assert (r.ic_max_per_nx, r.vbe_min, r.vce_min, r.vce_max) == (0.003, 0.65, 0.4, 2.0)
    card = tmp_path / "card.lib"
    card.write_text("* ic: <(0.003*Nx) A  vbe :(0.65 - 0.96) V  vce :(0.4 - two) V\n")
    monkeypatch.setattr(kit, "_file", lambda rel: card)
    with pytest.raises(kit.KitError):
        kit.npn_valid_range()


# ---- decks ---------------------------------------------------------------------------------

def _bench(tmp_path):
    net, loop = bb.write_views(tmp_path)
    return bb.ref_bench(net), loop


def _each_tran(text: str) -> list[str]:
    """The deck once a transient (the runner's edge reader takes one transient a deck)."""
    lines = text.splitlines()
    trans = [i for i, ln in enumerate(lines) if ln.startswith("tran ")]
    return ["\n".join(ln for j, ln in enumerate(lines) if not ln.startswith("tran ") or j == i) for i in trans]


def test_every_transient_edge_spans_enough_steps(tmp_path):
    bench, _ = _bench(tmp_path)
    cond = ref.RefCondition(ref.TYPICAL, P.default_code)
    decks = [ref.startup_deck(bench, cond, r) for r in ref.START_RAMPS_S] + [ref.line_step_deck(bench, cond)]
    for d in decks:
        for one in _each_tran(d.text):
            assert benches.least_points_per_edge(one) >= benches.POINTS_PER_EDGE, d.name


def test_startups_read_on_the_grid_of_old_beside_their_largest_step(tmp_path):
    """The start-up time is read to 1 us (as when the largest step was 1 us) or finer, whatever the
    largest step; the bound on time points follows the largest step."""
    bench, _ = _bench(tmp_path)
    cond = ref.RefCondition(ref.TYPICAL, P.default_code)
    for ramp in ref.START_RAMPS_S:
        tran = re.findall(r"^tran (\S+) (\S+) 0 (\S+) uic$", ref.startup_deck(bench, cond, ramp).text, re.M)
        assert len(tran) == len(ref.TEMPERATURES_C) and len(set(tran)) == 1
        read, stop, step = (float(x) for x in tran[0])
        assert read <= 1e-6 and read <= step <= ramp / benches.POINTS_PER_EDGE
        assert ref.startup_point_bound(ramp) == benches.TRAN_POINTS_FACTOR * math.ceil(round(stop / step, 6))


def test_monte_carlo_and_startups_keep_ngspices_default_path_to_an_operating_point(tmp_path):
    bench, loop = _bench(tmp_path)
    jobs = bb.jobs_for(P, bench.netlist, loop, tmp_path / "sim", bb.SIGNOFF_KINDS | {"montecarlo"},
                       corners=(ref.TYPICAL,))
    for j in jobs:
        op_free = j.kind.startswith("montecarlo") or j.kind == "startup"
        assert (ref.OP_OPTIONS in j.deck.text.splitlines()) != op_free, j.deck.name


def test_decks_bound_their_work_and_load_ibias(tmp_path):
    bench, loop = _bench(tmp_path)
    cond = ref.RefCondition(ref.TYPICAL, P.default_code)
    jobs = bb.jobs_for(P, bench.netlist, loop, tmp_path / "sim", bb.SIGNOFF_KINDS | {"montecarlo"},
                       corners=(ref.TYPICAL,))
    assert {j.kind for j in jobs} == {"temperature", "line", "psr", "loop", "startup", "trim", "noise",
                                      "psr_tran", "line_step", "montecarlo", "montecarlo_nominal"}
    for j in jobs:
        assert ".options itl1=100 itl2=50 itl4=10" in j.deck.text
        assert "XIBL ibl ibl 0 0 sg13_hv_nmos w=4u l=8u" in j.deck.text
        high = re.escape(f"{ref.logic_high_v(j.cond.corner):g}")
        assert re.search(rf"^VTRIM3 trim3 0 DC {high}$", j.deck.text, re.M)  # default code 8: bit 3 high
    del cond


def test_plan_asks_where_benches_ran(tmp_path):
    bench, loop = _bench(tmp_path)
    jobs = bb.jobs_for(P, bench.netlist, loop, tmp_path, frozenset({"temperature", "startup"}),
                       corners=(ref.TYPICAL,))
    plan = bb.plan_of(jobs)
    assert plan["tt_typ_typ"] == ["over_temperature", "untrimmed"]
    assert plan["tt_typ_typ_m40"] == ["temperature"]
    assert plan["tt_typ_typ_125_ramp1ms"] == ["startup"]
    assert len([k for k in plan if k.endswith("_ramp1us")]) == len(ref.TEMPERATURES_C)


def test_every_corner_is_the_kit_sections_crossed():
    names = [c.name for c in ref.every_corner()]
    assert len(names) == len(set(names)) == 45
    assert {c.hbt for c in ref.every_corner()} == set(ref.HbtCorner)
    assert len(ref.TEMPERATURES_C) >= 9 and ref.TEMPERATURES_C[0] == -40 and ref.TEMPERATURES_C[-1] == 125


def test_step_response_decays_reads_from_the_final_level():
    t = np.linspace(0, 420e-6, 8401)
    settle = 0.6 + 1e-4 * (t > 20e-6) + 1e-3 * np.exp(-(t - 20e-6) / 2e-6) * np.sin(2e6 * (t - 20e-6)) * (t > 20e-6)
    decays, first, last = ref.step_response_decays(t, settle, 20e-6)
    assert decays and first > 5e-4 and last < 1e-6
    ring = 0.6 + 1e-3 * np.sin(2 * np.pi * 1e5 * (t - 20e-6)) * (t > 20e-6)
    assert not ref.step_response_decays(t, ring, 20e-6)[0]
    with pytest.raises(MeasureError):
        ref.step_response_decays(t, np.full_like(t, 0.6), 20e-6)


def test_a_corners_logic_supply_is_the_lower_of_its_two_liberty_files_in_either_order(tmp_path, monkeypatch):
    # The files are read in name order: 1p20V before 1p50V, but 10p00V before 9p90V (digit by
    # digit), so that one corner lists its lower supply first and another its higher.
    libs = tmp_path / "lib"
    libs.mkdir()
    for name in ("typ_1p20V_25C", "typ_1p50V_25C", "fast_10p00V_m40C", "fast_9p90V_m40C", "slow_1p35V_125C",
                 "slow_1p08V_125C"):
        (libs / f"sg13g2_stdcell_{name}.lib").write_text("")
    assert [p.name for p in sorted(libs.iterdir())][:2] == ["sg13g2_stdcell_fast_10p00V_m40C.lib",
                                                            "sg13g2_stdcell_fast_9p90V_m40C.lib"]
    monkeypatch.setattr(kit, "_file", lambda rel: libs)
    assert kit.stdcell_supplies() == {"typ": 1.2, "fast": 9.9, "slow": 1.08}


def _cover_record(corners, up, down):
    rs = [{"quantity": "vref_untrimmed", "value": v, "condition": f"c{i}"} for i, v in enumerate(corners)]
    rs += [{"quantity": "trim_reach_up", "value": u, "condition": f"r{i}"} for i, u in enumerate(up)]
    rs += [{"quantity": "trim_reach_down", "value": d, "condition": f"r{i}"} for i, d in enumerate(down)]
    return {"readings": rs}


def test_trim_covers_the_spread_on_each_side():
    sp = {"sigma": 0.008}
    corners = [0.595, 0.600, 0.606]
    # needed: up 0.6 - (0.595 - 0.024) = 29 mV, down (0.606 + 0.024) - 0.6 = 30 mV
    assert bgf.trim_cover_problems(_cover_record(corners, [31.0, 29.1], [36.0, 30.1]), sp) == []
    up = bgf.trim_cover_problems(_cover_record(corners, [31.0, 28.9], [36.0, 30.1]), sp)
    assert len(up) == 1 and "up" in up[0]
    down = bgf.trim_cover_problems(_cover_record(corners, [31.0, 29.1], [29.9, 36.0]), sp)
    assert len(down) == 1 and "down" in down[0]
    assert bgf.trim_cover_problems({"readings": []}, sp)


def test_report_of_missing_records_fails(tmp_path):
    outcome = bgf.report(tmp_path)
    assert not outcome.ok
    assert {p.split(":")[0] for p in outcome.problems} >= {"design.json", "sim_schematic.json",
                                                          "sim_montecarlo.json", "faults.json"}
    assert not any(t.met for t in outcome.targets)


def test_report_of_a_garbled_record_fails(tmp_path):
    from abrail import flow
    (tmp_path / "sim_schematic.json").write_text("{ not json")
    entry = registry.get("bandgap")
    monkey_entry = replace(entry, report=lambda d: bgf.report(tmp_path))
    assert not flow.block_outcome(monkey_entry).ok


def test_sim_refuses_an_unknown_bench_or_corner():
    from abrail.steps import FlowError
    with pytest.raises(FlowError):
        bgf.step_sim("bandgap", benches="temperature,nosuch")
    with pytest.raises(FlowError):
        bgf._corners("tt_typ_typ,nokit_corner")


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_printed_in_either_order(order, capsys):
    rs = [{"quantity": "box_tc", "value": v, "condition": c, "unit": "ppm/K"}
          for v, c in [(12.0, "low"), (35.0, "high"), (20.0, "mid")][::order]]
    checks = [{"quantity": "box_tc", "condition": "high", "agrees": True}]
    listed = bgf.print_figures({"view": "schematic", "corners": ["a"], "readings": rs, "cross_checks": checks,
                                "failures": []})
    line = next(ln for ln in capsys.readouterr().out.splitlines() if "box temperature" in ln)
    assert "least 12 ppm/K (low)" in line and "greatest 35 ppm/K (high)" in line
    # the least has no second reading: undecided, and on the unmet list; the greatest has it
    assert "UNDECIDED: the least: no second reading (box_tc)" in line and "the greatest" not in line
    assert [(i.id, i.category, i.blocks_release) for i in listed] == [
        ("bandgap_second_schematic_box_tc_least", Category.SECOND_READING, True)]
    assert "12 ppm/K at low" in listed[0].detail


@pytest.mark.parametrize("order", [1, -1])
def test_spread_in_either_order(order):
    from abrail import report
    rs = [{"quantity": "vref_untrimmed", "value": v} for v in [0.59, 0.61, 0.60][::order]]
    sp = report.spread(rs, "vref_untrimmed")
    assert (sp["min"], sp["max"]) == (0.59, 0.61) and sp["sigma"] == pytest.approx(0.01)
    with pytest.raises(ValueError):
        report.spread(rs[:1], "vref_untrimmed")


def test_trim_cover_reads_the_extreme_corners_in_either_order():
    sp = {"sigma": 0.008}
    for corners in ([0.595, 0.600, 0.606], [0.606, 0.600, 0.595]):
        assert bgf.trim_cover_problems(_cover_record(corners, [29.1, 31.0], [30.1, 36.0]), sp) == []
        assert bgf.trim_cover_problems(_cover_record(corners, [31.0, 28.9], [36.0, 30.1]), sp)


@pytest.mark.parametrize("order", [1, -1], ids=["least_first", "least_last"])
def test_trim_cover_holds_each_sides_least_reach_in_either_order(order):
    sp, corners = {"sigma": 0.008}, [0.595, 0.600, 0.606]  # needs 29 mV up, 30 mV down
    up = bgf.trim_cover_problems(_cover_record(corners, [28.9, 31.0, 30.0][::order], [36.0, 31.0]), sp)
    down = bgf.trim_cover_problems(_cover_record(corners, [31.0, 36.0], [29.9, 36.0, 31.0][::order]), sp)
    assert len(up) == 1 and "28.9 mV up" in up[0]
    assert len(down) == 1 and "29.9 mV down" in down[0]


# ---- every least and greatest value the bandgap's readers take, in either order -------------

# Orders of four unequal values whose least is the first and greatest the third: both inside,
# and each of them first and last.
ORDERS = {"inside": (1, 0, 2, 3), "least_first": (0, 1, 2, 3), "least_last": (1, 2, 3, 0),
          "greatest_first": (2, 1, 3, 0), "greatest_last": (0, 1, 3, 2)}


def _figures(figures) -> dict:
    return {f.quantity: (f.value, f.unit) for f in figures}


@pytest.mark.parametrize("order", [1, -1], ids=["as_swept", "reversed"])
def test_vref_drift_is_largest_less_least_wherever_they_lie(order):
    # Over twelve temperatures VREF peaks 1.5 mV above 0.6 V at the fifth and dips 1.0 mV below
    # at the ninth; its ends lie 0.2 mV above and 0.1 mV below (end to end: 0.3 mV).
    dev_mv = [0.2, 0.6, 1.0, 1.3, 1.5, 1.2, 0.7, 0.0, -1.0, -0.6, -0.3, -0.1]
    vrefs = [0.6 + x * 1e-3 for x in dev_mv][::order]
    temps = list(ref.TEMPERATURES_C)
    got = _figures(bb.vref_figures(temps, vrefs))
    assert got["vref_drift"] == (pytest.approx(2.5), "mV")
    assert got["box_tc"] == (pytest.approx(2.5e-3 / (np.mean(vrefs) * 165.0) * 1e6), "ppm/K")


@pytest.mark.parametrize("order", ORDERS.values(), ids=ORDERS.keys())
def test_npn_least_and_greatest_in_either_order(order):
    # Collector currents 1, 5, 9 and 3 µA; VCEs 2.1, 0.9, 0.4 and 1.2 V (the greatest first, the
    # least third): each least and greatest at another npn, and moving with the order.
    ics = [(1e-6, 5e-6, 9e-6, 3e-6)[k] for k in order]
    vces = [(2.1, 0.9, 0.4, 1.2)[k] for k in order]
    got = _figures(bb.npn_figures(ics, vces))
    assert got == {"npn_ic_min": (pytest.approx(1.0), "µA"), "npn_ic_max": (pytest.approx(9.0), "µA"),
                   "npn_vce_min": (0.4, "V"), "npn_vce_max": (2.1, "V")}
    with pytest.raises(ValueError):
        bb.Figure("", 1.0, "V")


# Trim steps (mV) of 16 codes: 2 mV but for a least of 1.0 and a greatest of 3.5 mV, at
# neither end, at the ends, and each in the other's place.
TRIM_STEPS = {"inside": [2.0] * 4 + [1.0] + [2.0] * 5 + [3.5] + [2.0] * 4,
              "ends": [1.0] + [2.0] * 13 + [3.5]}
TRIM_STEPS.update({f"{k}_reversed": v[::-1] for k, v in list(TRIM_STEPS.items())})


@pytest.mark.parametrize("steps", TRIM_STEPS.values(), ids=TRIM_STEPS.keys())
@pytest.mark.parametrize("tag", ["", "_away"])
def test_trim_steps_least_and_greatest_in_either_order(steps, tag):
    vrefs = list(0.585 + np.cumsum([0.0] + steps) * 1e-3)
    got = _figures(bb.trim_figures(vrefs, P.default_code, tag))
    assert got == {f"trim_step_min{tag}": (pytest.approx(1.0), "mV"), f"trim_step_max{tag}": (pytest.approx(3.5), "mV"),
                   f"trim_reach_down{tag}": (pytest.approx(sum(steps[:P.default_code])), "mV"),
                   f"trim_reach_up{tag}": (pytest.approx(sum(steps[P.default_code:])), "mV")}


@pytest.mark.parametrize("order", ORDERS.values(), ids=ORDERS.keys())
def test_startup_points_judge_the_largest_count_in_either_order(order):
    # One start-up of four past its bound of 500 points, or all within it (one just at it).
    assert bb.startup_points_problem([(100, 300, 900, 200)[k] for k in order], 4, 500)
    assert bb.startup_points_problem([(100, 300, 500, 200)[k] for k in order], 4, 500) is None
    assert bb.startup_points_problem([100, 300, 200], 4, 500)


@pytest.mark.parametrize("default_code, reach", [(8, 7), (7, 7), (3, 3), (12, 3)])
def test_the_trims_reach_is_its_shorter_side_either_way(default_code, reach):
    assert bgf.trim_reach_steps(replace(P, default_code=default_code)) == reach


@pytest.mark.parametrize("cap, step, allowed", [(5e-3, 4e-3, 5e-3), (5e-3, 2e-3, 3e-3)],
                         ids=["the_cap_smaller", "the_step_smaller"])
def test_the_largest_trim_step_allowed_is_the_smaller_bound_either_way(cap, step, allowed):
    assert bgf.trim_step_max_v(cap, step) == pytest.approx(allowed)


def test_trim_logic_follows_the_corner_from_the_kits_liberty_names(tmp_path, monkeypatch):
    assert kit.stdcell_supplies() == {"typ": 1.2, "fast": 1.32, "slow": 1.08}
    assert [ref.logic_high_v(c) for c in ref.EXTREMES] == [1.2, 1.08, 1.32]
    bench, _ = _bench(tmp_path)
    slow = ref.trim_deck(bench, ref.RefCondition(ref.SLOW, P.default_code), 16, bg.Q4_NODE)
    assert "VTRIM3 trim3 0 DC 1.08" in slow.text and "alter VTRIM0 dc=1.08" in slow.text
    libs = tmp_path / "lib"
    libs.mkdir()
    (libs / "sg13g2_stdcell_typ_1p20V_25C.lib").write_text("")
    monkeypatch.setattr(kit, "_file", lambda rel: libs)
    with pytest.raises(kit.KitError):
        kit.stdcell_supplies()
