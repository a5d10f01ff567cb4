"""The bandgap's box-TC target over its Monte Carlo seeds as well as its corners: each seed's deck
steps from its 27 degC point through every whole degree of the range; its reader on ngspice's own
tables (tests/fixtures/bandgap_stepped/) and on garbled ones; the target judged per seed (just past
and just inside its limit, one seed failing among passing ones, the worst in either order, a
record missing or garbled undecided); the failing seeds on the unmet list with their figures; and
the mc step refusing a record whose seeds or second reading it cannot take (no simulation here)."""
import json
import math
from decimal import Decimal

import numpy as np
import pytest

from abrail import steps
from abrail.blocks import bandgap as bg
from abrail.blocks import bandgap_benches as bb
from abrail.blocks import bandgap_flow as bgf
from abrail.blocks import bandgap_second as second
from abrail.sim import reference as ref
from abrail.sim.measure import MeasureError
from abrail.sim.ngspice import RunResult, SimError, Table, parse_table
from abrail.targets import judge_target
from abrail.unmet import Category, unmet_items

from conftest import FIXTURES

P = bg.BandgapParams()
STEPPED = FIXTURES / "bandgap_stepped"
BOX = {t.id: t for t in bgf.design_targets()}["bandgap_box_tc"]
LIMIT = float(BOX.limit)


def _bench(tmp_path):
    net, loop = bb.write_views(tmp_path)
    return bb.ref_bench(net), loop


def _table(name: str) -> Table:
    return parse_table(STEPPED / name)


def _control(text: str) -> list[str]:
    lines = text.splitlines()
    return lines[lines.index(".control") + 1:lines.index(".endc")]


# ---- the deck ------------------------------------------------------------------------------

def test_limit_is_unchanged():
    assert BOX.limit == Decimal("50.5") and BOX.family == "over_temperature"


def test_a_seed_deck_steps_from_27_degc_a_degree_at_a_time(tmp_path):
    bench, loop = _bench(tmp_path)
    jobs = bb.jobs_for(P, bench.netlist, loop, tmp_path / "sim", frozenset({"montecarlo"}))
    seeds = [j for j in jobs if j.kind == "montecarlo"]
    (nominal,) = [j for j in jobs if j.kind == "montecarlo_nominal"]
    # one deck a seed, every temperature in it
    assert [j.cond.seed for j in seeds] == list(bb.MONTE_CARLO_SEEDS)
    assert len({j.folder for j in jobs}) == len(jobs)
    for j in seeds:
        text = j.deck.text
        assert f".options seed={j.cond.seed}" in text and ".lib cornerHBT.lib hbt_typ_mismatch" in text
        assert ".temp 27" in text and ".options reltol=0.0001" in text
        assert ".options itl1=100 itl2=50 itl4=10" in text
        body = [ln for ln in _control(text) if not ln.startswith(("set ", "option numdgt"))]
        # no operating point found from scratch anywhere but at 27 degC, the sweeps' first point
        assert body == ["dc temp 27 125 1", "wrdata stepped_up.txt v(vref)",
                        "dc temp 27 -40 -1", "wrdata stepped_down.txt v(vref)"]
        assert j.deck.tables == ("stepped_up", "stepped_down")
    assert "seed" not in nominal.deck.text.split(".include")[0] and "_mismatch" not in nominal.deck.text
    assert _control(nominal.deck.text)[-4:] == ["dc temp -40 -40 1", "wrdata scratch_t0.txt v(vref)",
                                                "dc temp 125 125 1", "wrdata scratch_t1.txt v(vref)"]


def test_the_plan_asks_every_seed_for_its_box_tc(tmp_path):
    bench, loop = _bench(tmp_path)
    plan = bb.plan_of(bb.jobs_for(P, bench.netlist, loop, tmp_path, frozenset({"montecarlo"})))
    seeds = [c for c in plan if "_seed" in c]
    assert len(seeds) == len(bb.MONTE_CARLO_SEEDS)
    assert all(plan[c] == ["montecarlo", "over_temperature", "untrimmed"] for c in seeds)
    assert plan["tt_typ_typ_code08"] == ["montecarlo_nominal"]


def test_the_stepped_temperatures_cover_the_range_a_degree_apart():
    up, down = ref.stepped_temperatures()
    assert up[0] == down[0] == 27.0 and up[-1] == 125.0 and down[-1] == -40.0
    assert np.all(np.diff(up) == 1.0) and np.all(np.diff(down) == -1.0)
    assert set(ref.TEMPERATURES_C) <= set(up) | set(down)
    with pytest.raises(ValueError):
        ref.stepped_temperatures((-40.5, 125.0))


# ---- the reader on ngspice's tables --------------------------------------------------------

def test_stepped_vref_on_ngspice_tables_of_seed_19():
    temps, vrefs = ref.stepped_vref(_table("stepped_up.txt"), _table("stepped_down.txt"))
    assert len(temps) == 166 and temps[0] == -40.0 and temps[-1] == 125.0 and list(temps) == sorted(temps)
    assert ref.box_tc_ppm(list(temps), list(vrefs)) == pytest.approx(105.197, abs=1e-3)
    assert ref.box_extremes(temps, vrefs) == (125.0, -40.0)
    assert vrefs[temps.index(27.0)] == pytest.approx(0.585534, abs=1e-6)


def _cut(table: Table, keep) -> Table:
    return Table(table.scale[keep], {k: v[keep] for k, v in table.columns.items()})


@pytest.mark.parametrize("garble", ["stopped_short", "skipped", "moved", "rooms_differ", "no_vref", "swapped"])
def test_a_garbled_sweep_is_unread(garble):
    up, down = _table("stepped_up.txt"), _table("stepped_down.txt")
    if garble == "stopped_short":
        down = _cut(down, slice(0, -1))
    elif garble == "skipped":
        up = _cut(up, np.arange(len(up.scale)) != 40)
    elif garble == "moved":
        up = Table(up.scale + (np.arange(len(up.scale)) == 40) * 0.5, up.columns)
    elif garble == "rooms_differ":
        v = down.columns["v(vref)"].copy()
        v[0] += 1e-6
        down = Table(down.scale, {"v(vref)": v})
    elif garble == "no_vref":
        up = Table(up.scale, {"v(vbg)": up.columns["v(vref)"]})
    else:
        up, down = down, up
    with pytest.raises(MeasureError):
        ref.stepped_vref(up, down)


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("apart, read", [(0.9 * ref.STEPPED_ROOM_AGREE_V, True), (1.1 * ref.STEPPED_ROOM_AGREE_V, False)])
def test_the_two_27_degc_points_just_inside_and_just_past_their_agreement(sign, apart, read):
    down = _table("stepped_down.txt")
    v = down.columns["v(vref)"].copy()
    v[0] += sign * apart
    down = Table(down.scale, {"v(vref)": v})
    if read:
        ref.stepped_vref(_table("stepped_up.txt"), down)
    else:
        with pytest.raises(MeasureError):
            ref.stepped_vref(_table("stepped_up.txt"), down)


def test_a_garbled_table_file_is_unread(tmp_path):
    text = (STEPPED / "stepped_up.txt").read_text().splitlines()
    text[50] = text[50].replace("e-01", "e-0x")
    (tmp_path / "up.txt").write_text("\n".join(text))
    with pytest.raises(SimError):
        parse_table(tmp_path / "up.txt")
    with pytest.raises(SimError):
        parse_table(tmp_path / "missing.txt")


@pytest.mark.parametrize("order", [1, -1])
def test_box_extremes_in_either_order(order):
    temps, values = (-40.0, 0.0, 27.0, 85.0, 125.0), (0.600, 0.602, 0.601, 0.603, 0.599)
    t, v = temps[::order], values[::order]
    assert ref.box_extremes(t, v) == (125.0, 85.0)
    # on a tie the coldest, whichever comes first
    assert ref.box_extremes(temps[::order], (0.6, 0.6, 0.6, 0.6, 0.6)[::order]) == (-40.0, -40.0)
    with pytest.raises(MeasureError):
        ref.box_extremes(t, v[:-1])


# ---- reading a run -------------------------------------------------------------------------

def _job(tmp_path, kind: str) -> bb.Job:
    bench, loop = _bench(tmp_path)
    jobs = bb.jobs_for(P, bench.netlist, loop, tmp_path / "sim", frozenset({"montecarlo"}))
    return next(j for j in jobs if j.kind == kind)


def _nominal_tables(scratch_offset_v: float = 0.0) -> dict[str, Table]:
    tables = {"stepped_up": _table("nominal_stepped_up.txt"), "stepped_down": _table("nominal_stepped_down.txt"),
              "scratch_t0": _table("scratch_t0.txt"), "scratch_t1": _table("scratch_t1.txt")}
    s = tables["scratch_t1"]
    tables["scratch_t1"] = Table(s.scale, {"v(vref)": s.columns["v(vref)"] + scratch_offset_v})
    return tables


def test_a_seed_run_gives_its_spread_figure_at_27_degc_and_its_box_tc(tmp_path):
    job = _job(tmp_path, "montecarlo")
    out = bb.Readout()
    bb._read_stepped(job, RunResult("stepped", job.folder, {}, {"stepped_up": _table("stepped_up.txt"),
                                                                 "stepped_down": _table("stepped_down.txt")}), out)
    got = {r.quantity: r.value for r in out.readings}
    assert {r.condition for r in out.readings} == {job.cond.label}
    assert got["vref_untrimmed"] == pytest.approx(0.585534, abs=1e-6)
    assert got["box_tc"] == pytest.approx(105.197, abs=1e-3) and got["vref_drift"] == pytest.approx(10.142, abs=1e-3)
    assert (got["vref_least_at"], got["vref_greatest_at"]) == (125.0, -40.0)
    assert not out.checks


def _curved_sweeps(slope_v_per_k: float) -> dict[str, Table]:
    """A seed's two stepped sweeps of a VREF bowed about 27 degC, 0.6 V - 0.1 uV/K^2 (T - 27)^2 +
    slope (T - 27): its greatest inside the range, at 27 + slope / 0.2 uV/K^2."""
    up, down = (np.array(t) for t in ref.stepped_temperatures())
    vref = lambda t: 0.6 - 1e-7 * (t - 27.0) ** 2 + slope_v_per_k * (t - 27.0)  # noqa: E731
    return {"stepped_up": Table(up, {"v(vref)": vref(up)}), "stepped_down": Table(down, {"v(vref)": vref(down)})}


# slope, drift (mV), where the least and the greatest lie: the greatest 0.25 mV above 0.6 V inside
# the range, the least at the cold end (1.1189 mV below 0.6 V) or at the hot one (1.9404 mV)
@pytest.mark.parametrize("slope, drift_mv, least_at, greatest_at", [(1e-5, 1.3689, -40.0, 77.0),
                                                                    (-1e-5, 2.1904, 125.0, -23.0)],
                         ids=["least_cold", "least_hot"])
def test_a_seeds_drift_is_its_largest_less_its_least_wherever_they_lie(tmp_path, slope, drift_mv, least_at,
                                                                       greatest_at):
    job = _job(tmp_path, "montecarlo")
    out = bb.Readout()
    bb._read_stepped(job, RunResult("stepped", job.folder, {}, _curved_sweeps(slope)), out)
    got = {r.quantity: r.value for r in out.readings}
    assert got["vref_drift"] == pytest.approx(drift_mv, rel=1e-9)
    assert (got["vref_least_at"], got["vref_greatest_at"]) == (least_at, greatest_at)


# The nominal run's stepped VREF at 125 degC against the one from scratch there: the fixture's
# own two readings differ by 13 nV, the offset planted comes on top.
@pytest.mark.parametrize("offset, agrees", [(0.0, True), (bb.STEPPED_AGREE_V - 1e-7, True),
                                            (-(bb.STEPPED_AGREE_V - 1e-7), True),
                                            (bb.STEPPED_AGREE_V + 1e-7, False),
                                            (-(bb.STEPPED_AGREE_V + 1e-7), False), (20e-6, False)])
def test_the_nominal_runs_stepped_vref_against_scratch(tmp_path, offset, agrees):
    job = _job(tmp_path, "montecarlo_nominal")
    out = bb.Readout()
    bb._read_stepped(job, RunResult("stepped", job.folder, {}, _nominal_tables(offset)), out)
    assert {r.quantity for r in out.readings} == {"vref_mc_nominal", "box_tc_mc_nominal"}
    checks = {c.condition: c.agrees for c in out.checks}
    assert checks == {f"{job.cond.label}_m40": True, f"{job.cond.label}_125": agrees}


def test_a_nominal_run_without_its_scratch_point_is_unread(tmp_path):
    job = _job(tmp_path, "montecarlo_nominal")
    tables = _nominal_tables()
    tables["scratch_t0"] = _table("scratch_t1.txt")  # the point at 125 degC where -40 was asked
    with pytest.raises(ValueError):
        bb._read_stepped(job, RunResult("stepped", job.folder, {}, tables), bb.Readout())


# ---- the target over corners and seeds -----------------------------------------------------

SEED_GROUPS = ["montecarlo", "over_temperature", "untrimmed"]


def _agreeing(values: dict[str, float | None]) -> list[dict]:
    """Each box TC's second reading, agreeing."""
    return [{"quantity": "box_tc", "condition": c, "primary": v, "secondary": v, "agrees": True}
            for c, v in values.items() if v is not None]


def _sim(corners: dict[str, float]) -> dict:
    return {"view": "schematic", "plan": {c: ["over_temperature", "untrimmed"] for c in corners}, "supplies": {},
            "readings": [{"quantity": "box_tc", "value": v, "unit": "ppm/K", "condition": c, "run_folder": f"r/{c}"}
                         for c, v in corners.items()], "cross_checks": _agreeing(corners), "failures": []}


def _mc(seeds: dict[str, float | None]) -> dict:
    """A Monte Carlo record: every seed asked for its box TC, each read twice; None leaves a seed
    without one."""
    return {"view": "montecarlo", "plan": {s: SEED_GROUPS for s in seeds}, "supplies": {},
            "readings": [{"quantity": "box_tc", "value": v, "unit": "ppm/K", "condition": s, "run_folder": f"m/{s}"}
                         for s, v in seeds.items() if v is not None], "cross_checks": _agreeing(seeds),
            "failures": []}


CORNERS = {"tt_typ_typ": 10.9, "ss_wcs_wcs": 35.9}


def _seeds(**planted: float) -> dict[str, float]:
    seeds = {f"seed{i:02d}": 10.0 + i for i in range(1, 31)}
    seeds.update({k: v for k, v in planted.items()})
    return seeds


@pytest.mark.parametrize("value, met", [(LIMIT, True), (LIMIT - 1e-6, True), (LIMIT + 1e-6, False)])
def test_one_seed_at_the_limit_just_inside_and_just_past(value, met):
    v = judge_target(BOX, [_sim(CORNERS), _mc(_seeds(seed12=value))])
    assert v.met is met and not v.undecided
    assert len(v.judged) == len(CORNERS) + 30
    if met:
        assert v.failing == () and v.condition == "montecarlo:seed12"
    else:
        assert v.failing == ("montecarlo:seed12",) and v.outside == (pytest.approx(value),)
        assert "montecarlo:seed12 (50.5 ppm/K)" in v.detail()


def test_one_seed_failing_with_every_corner_and_other_seed_passing():
    v = judge_target(BOX, [_sim(CORNERS), _mc(_seeds(seed19=105.2))])
    assert not v.met and v.failing == ("montecarlo:seed19",) and v.worst == pytest.approx(105.2)
    # the corners alone meet it: the seeds are what the target misses
    assert judge_target(BOX, [_sim(CORNERS)]).met


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_seed_whichever_order(order):
    seeds = list(_seeds(seed02=100.2, seed19=105.2, seed11=71.3).items())[::order]
    v = judge_target(BOX, [_sim(CORNERS), _mc(dict(seeds))])
    assert v.condition == "montecarlo:seed19" and v.worst == pytest.approx(105.2)
    assert set(v.failing) == {"montecarlo:seed02", "montecarlo:seed19", "montecarlo:seed11"}
    assert dict(zip(v.failing, v.outside)) == {"montecarlo:seed02": pytest.approx(100.2),
                                               "montecarlo:seed19": pytest.approx(105.2),
                                               "montecarlo:seed11": pytest.approx(71.3)}


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_over_corners_and_seeds_whichever_record_comes_first(order):
    records = [_sim({"tt_typ_typ": 10.9, "ss_wcs_wcs": 45.0}), _mc(_seeds(seed07=48.0))][::order]
    v = judge_target(BOX, records)
    assert v.met and v.condition == "montecarlo:seed07"
    records = [_sim({"tt_typ_typ": 10.9, "ss_wcs_wcs": 49.0}), _mc(_seeds(seed07=48.0))][::order]
    assert judge_target(BOX, records).condition == "schematic:ss_wcs_wcs"


@pytest.mark.parametrize("garble", ["missing", "not_a_record", "no_readings", "seed_without_figure",
                                    "unparsed", "nan", "other_unit", "no_plan"])
def test_a_missing_or_garbled_monte_carlo_record_leaves_the_target_undecided(garble):
    mc = _mc(_seeds())
    if garble == "missing":
        mc = None
    elif garble == "not_a_record":
        mc = "{ not json"
    elif garble == "no_readings":
        mc["readings"] = "x"
    elif garble == "seed_without_figure":
        mc = _mc(dict(_seeds(), seed05=None))
    elif garble == "unparsed":
        mc["readings"][4]["value"] = "0.6x"
    elif garble == "nan":
        mc["readings"][4]["value"] = math.nan
    elif garble == "other_unit":
        mc["readings"][4]["unit"] = "ppm"
    else:
        del mc["plan"]
    v = judge_target(BOX, [_sim(CORNERS), mc])
    assert not v.met and v.status_text == "undecided" and v.undecided


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_seed_without_its_second_reading_leaves_the_target_undecided_in_either_order(order):
    mc = _mc(dict(list(_seeds(seed02=100.2, seed19=105.2).items())[::order]))
    mc["cross_checks"] = [c for c in mc["cross_checks"] if c["condition"] != "seed19"]
    v = judge_target(BOX, [_sim(CORNERS), mc])
    assert not v.met and v.condition == "montecarlo:seed19"
    assert any("montecarlo:seed19" in u and "no second reading (box_tc)" in u for u in v.undecided)
    # a seed that is not the worst may lack it
    mc = _mc(_seeds(seed02=100.2, seed19=105.2))
    mc["cross_checks"] = [c for c in mc["cross_checks"] if c["condition"] != "seed02"]
    assert not judge_target(BOX, [_sim(CORNERS), mc]).undecided


def test_every_failing_seed_stands_on_the_unmet_list_with_its_figure():
    v = judge_target(BOX, [_sim(CORNERS), _mc(_seeds(seed02=100.15, seed19=105.2))])
    (item,) = [i for i in unmet_items([], set(), {}, targets=[v]) if i.id == "bandgap_box_tc"]
    assert item.category is Category.DESIGN_TARGET and item.blocks_release
    assert "outside at 2: montecarlo:seed02 (100.15 ppm/K), montecarlo:seed19 (105.2 ppm/K)" in item.detail
    assert "worst 105.2 ppm/K at montecarlo:seed19" in item.detail


# ---- the mc step and the report ------------------------------------------------------------

def _mc_record(tmp_path) -> dict:
    """A Monte Carlo record as the step writes it, read from the fixture's tables (every seed given
    seed 19's sweep, its VREF shifted by the seed so that none repeats another)."""
    bench, loop = _bench(tmp_path)
    jobs = bb.jobs_for(P, bench.netlist, loop, tmp_path / "sim", frozenset({"montecarlo"}))
    out = bb.Readout()
    for j in jobs:
        if j.kind == "montecarlo":
            shift = j.cond.seed * 1e-4
            tables = {k: Table(t.scale, {"v(vref)": t.columns["v(vref)"] + shift})
                      for k, t in (("stepped_up", _table("stepped_up.txt")), ("stepped_down", _table("stepped_down.txt")))}
        else:
            tables = _nominal_tables()
        bb._read_stepped(j, RunResult("stepped", j.folder, {}, tables), out)
    # the second wave, each run swept again: its table the stepped one read from -40 degC up
    b = second.Bench(bench, loop, f"{bg.NAME}_loop", (), 16)
    again = second.plan(out.readings, out.checks, bb.places_of(jobs), b, tmp_path / "sim")
    assert {j.kind for j in again} == {second.Kind.SWEPT} and len(again) == len(bb.MONTE_CARLO_SEEDS) + 1
    results = []
    for j in again:
        shift = j.at.cond.seed * 1e-4 if j.at.cond.seed else 0.0
        temps, vrefs = ref.stepped_vref(*((_table("stepped_up.txt"), _table("stepped_down.txt")) if j.at.cond.seed
                                          else (_table("nominal_stepped_up.txt"), _table("nominal_stepped_down.txt"))))
        results.append(RunResult("swept", j.folder, {}, {"swept": Table(np.array(temps),
                                                                          {"v(vref)": np.array(vrefs) + shift})}))
    checks, failures = second.read(again, results, out.readings, bb.places_of(jobs), {}, b, P.default_code)
    assert not failures
    out.checks += checks
    return {"view": "montecarlo", "plan": bb.plan_of(jobs), "supplies": {},
            "readings": [r.__dict__ for r in out.readings],
            "cross_checks": [dict(c.__dict__, agrees=c.agrees) for c in out.checks], "failures": []}


def test_a_record_read_in_full_has_no_problem(tmp_path):
    rec = _mc_record(tmp_path)
    assert bgf.mismatch_problems(rec) == [] and bgf.stepped_problems(rec) == []
    v = judge_target(BOX, [_sim(CORNERS), rec])
    assert not v.met and len(v.failing) == 30 and not v.undecided


@pytest.mark.parametrize("garble", ["seed_without_box", "no_second_reading", "second_reading_disagrees"])
def test_stepped_problems(tmp_path, garble):
    rec = _mc_record(tmp_path)
    if garble == "seed_without_box":
        rec["readings"] = [r for r in rec["readings"] if not (r["quantity"] == "box_tc" and "seed05" in r["condition"])]
    elif garble == "no_second_reading":
        rec["cross_checks"] = rec["cross_checks"][:1]
    else:
        rec["cross_checks"][1]["agrees"] = False
    assert bgf.stepped_problems(rec)


@pytest.mark.parametrize("garble", ["none", "seed_without_box", "second_reading_disagrees", "failed_seed"])
def test_the_mc_step_keeps_only_a_record_it_can_read(tmp_path, monkeypatch, garble):
    rec = _mc_record(tmp_path / "make")
    if garble == "seed_without_box":
        rec["readings"] = [r for r in rec["readings"] if not (r["quantity"] == "box_tc" and "seed05" in r["condition"])]
    elif garble == "second_reading_disagrees":
        rec["cross_checks"][0]["agrees"] = False
    elif garble == "failed_seed":
        label = next(c for c in rec["plan"] if c.endswith("seed09"))
        rec["readings"] = [r for r in rec["readings"] if r["condition"] != label]
        rec["failures"] = [{"condition": label, "bench": "stepped", "run_folder": "m", "error": "no convergence"}]
    monkeypatch.setattr(steps, "BUILD", tmp_path / "build")
    d = tmp_path / "build" / "bandgap"
    bb.write_views(d)
    monkeypatch.setattr(bb, "run", lambda *a, **k: json.loads(json.dumps(rec)))
    if garble == "none":
        bgf.step_mc("bandgap")
        assert (d / bgf.MC).is_file()
        return
    with pytest.raises(steps.FlowError):
        bgf.step_mc("bandgap")
    assert not (d / bgf.MC).exists() and (d / "sim_montecarlo.rejected.json").is_file()


@pytest.mark.parametrize("order", [1, -1])
def test_the_seeds_least_and_greatest_box_tc_printed_in_either_order(order):
    readings = [{"quantity": q, "value": v, "condition": c}
                for c, box in [("s1", 20.0), ("s2", 105.2), ("s3", 8.3)][::order]
                for q, v in (("box_tc", box), ("vref_untrimmed", 0.6), ("vref_drift", 1.0),
                             ("vref_least_at", -40.0), ("vref_greatest_at", 125.0))]
    checks = [{"quantity": r["quantity"], "condition": r["condition"], "agrees": True} for r in readings
              if r["condition"] != "s2"]
    lines = bgf.seed_box_lines({"readings": readings, "cross_checks": checks})
    assert lines[0].startswith("  least 8.30 ppm/K (s3), greatest 105.20 ppm/K (s2), over 3 seeds")
    assert "UNDECIDED: the greatest: " in lines[0] and "the least" not in lines[0]
    assert [ln.split()[0] for ln in lines[2:]] == ["s1", "s2", "s3"]
    assert [ln.split()[-1] for ln in lines[2:] if "UNDECIDED" not in ln] == ["agrees", "agrees"]
    assert "UNDECIDED: vref_untrimmed: no second reading" in next(ln for ln in lines if ln.split()[0] == "s2")
    assert bgf.seed_box_lines({"readings": [], "cross_checks": []}) == ["  no seed gave a box TC"]
