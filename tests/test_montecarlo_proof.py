"""The Monte Carlo step proves that mismatch was drawn: on the stored record of a real run
(tests/fixtures/ldo_core_montecarlo.json, with its nominal run) it passes; with the seeds
planted back onto the nominal run (mismatch silently off), with two seeds made identical, with
one bench's mismatch lost, or with a figure or the nominal run missing, it fails."""
import copy
import json

import pytest

from abrail import steps
from abrail.blocks import ldo_core_flow as flow
from abrail.sim.characterize import Characterization, Reading

from conftest import FIXTURES

RECORD = FIXTURES / "ldo_core_montecarlo.json"


@pytest.fixture
def record() -> dict:
    return json.loads(RECORD.read_text())


def _values(readings: list[dict], condition: str) -> dict[str, float]:
    return {r["quantity"]: r["value"] for r in readings if r["condition"] == condition}


def _plant(record: dict, label: str, values: dict[str, float], quantities=None) -> None:
    """Give one seed these values (of the named quantities, or of all)."""
    for r in record["readings"]:
        if r["condition"] == label and r["quantity"] in values and (quantities is None or r["quantity"] in quantities):
            r["value"] = values[r["quantity"]]


def test_the_stored_run_proves_mismatch(record):
    assert len(record["conditions"]) == 30
    assert flow.mismatch_problems(record) == []


def test_a_chance_tie_of_one_six_digit_figure_is_not_a_repeat(record):
    # In the stored run two seeds share a VOUT to six digits and two others a quiescent
    # current; neither pair shares every figure of the operating point.
    for quantity in ("vout", "iq"):
        values = [r["value"] for r in record["readings"] if r["quantity"] == quantity]
        assert len(set(values)) < len(values), quantity
    assert flow.mismatch_problems(record) == []


def test_seeds_that_all_repeat_the_nominal_run_fail(record):
    nominal = _values(record["nominal"]["readings"], record["nominal"]["condition"])
    for label in record["conditions"]:
        _plant(record, label, nominal)
    problems = flow.mismatch_problems(record)
    for label in record["conditions"]:
        for bench in ("op", "tian", "psr_ac"):
            assert f"{label} repeats the nominal run at {bench}" in problems


def test_two_identical_seeds_fail(record):
    first, second = record["conditions"][1], record["conditions"][4]
    _plant(record, second, _values(record["readings"], first))
    assert sorted(flow.mismatch_problems(record)) == [f"{second} repeats {first} at {bench}"
                                                      for bench in ("op", "psr_ac", "tian")]


def test_one_bench_that_lost_its_mismatch_fails(record):
    # Loop gain without mismatch in every seed, while the operating point and PSR have it.
    nominal = _values(record["nominal"]["readings"], record["nominal"]["condition"])
    tian = {r["quantity"] for r in record["readings"] if r["run_folder"].endswith("/tian")}
    for label in record["conditions"]:
        _plant(record, label, nominal, quantities=tian)
    problems = flow.mismatch_problems(record)
    assert len(problems) == 30 + 29  # each seed repeats the nominal run, and each after the first the first
    assert all(p.endswith("at tian") for p in problems)


def test_a_seed_missing_a_bench_fails(record):
    victim = record["conditions"][7]
    record["readings"] = [r for r in record["readings"]
                          if not (r["condition"] == victim and r["run_folder"].endswith("/psr_ac"))]
    assert flow.mismatch_problems(record) == [f"{victim} has no figures from psr_ac"]


@pytest.mark.parametrize("garble", ["no_nominal", "empty_nominal", "one_seed"])
def test_a_record_that_cannot_prove_mismatch_fails(record, garble):
    if garble == "no_nominal":
        del record["nominal"]
    elif garble == "empty_nominal":
        record["nominal"]["readings"] = []
    else:
        record["conditions"] = record["conditions"][:1]
    assert flow.mismatch_problems(record)


# ----------------------------------------------------------------------------- the step itself

def _fake_runs(monkeypatch, tmp_path, record: dict) -> None:
    """step_mc on stand-ins: the seeds' sweep writes `record` (without its nominal run), and the
    nominal run returns the stored nominal figures."""
    monkeypatch.setattr(steps, "BUILD", tmp_path)
    (tmp_path / "ldo_core").mkdir()
    (tmp_path / "ldo_core" / "ldo_core.spice").write_text("* stand-in\n")
    seeds = {k: v for k, v in record.items() if k != "nominal"}

    def simulate(block, view, netlist, families, conditions, name):
        (tmp_path / block / f"sim_{name}.json").write_text(json.dumps(seeds))

    nominal = tuple(Reading(**r) for r in record["nominal"]["readings"])
    monkeypatch.setattr(flow, "_simulate", simulate)
    monkeypatch.setattr(flow, "characterize", lambda *a, **k: Characterization(nominal, (), {}, {}))


def test_the_step_keeps_a_record_that_proves_mismatch(record, monkeypatch, tmp_path):
    _fake_runs(monkeypatch, tmp_path, record)
    flow.step_mc("ldo_core")
    kept = json.loads((tmp_path / "ldo_core" / "sim_montecarlo.json").read_text())
    assert kept["nominal"] == record["nominal"]


def test_the_step_fails_and_sets_aside_a_record_without_mismatch(record, monkeypatch, tmp_path):
    planted = copy.deepcopy(record)
    nominal = _values(record["nominal"]["readings"], record["nominal"]["condition"])
    for label in planted["conditions"]:
        _plant(planted, label, nominal)
    _fake_runs(monkeypatch, tmp_path, planted)
    with pytest.raises(flow.FlowError, match="does not prove mismatch"):
        flow.step_mc("ldo_core")
    # The verdict step cannot pick it up: it needs sim_montecarlo.json.
    assert not (tmp_path / "ldo_core" / "sim_montecarlo.json").exists()
    assert (tmp_path / "ldo_core" / "sim_montecarlo.rejected.json").is_file()


def test_the_step_leaves_no_record_when_the_nominal_run_fails(record, monkeypatch, tmp_path):
    _fake_runs(monkeypatch, tmp_path, record)

    def crash(*args, **kwargs):
        raise RuntimeError("ngspice stopped")

    monkeypatch.setattr(flow, "characterize", crash)
    with pytest.raises(RuntimeError):
        flow.step_mc("ldo_core")
    assert not (tmp_path / "ldo_core" / "sim_montecarlo.json").exists()
