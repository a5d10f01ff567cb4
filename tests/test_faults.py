"""The planted-fault runner: its list, its patches, and its judgement of each gate, including
every way the gate can fail to reach a verdict (which is a miss, never a catch)."""
import json
from pathlib import Path

import pytest

from abrail import faults
from abrail.faults import FAULTS, PATCHES, Fault, Gate, apply_patch, copy_sources, judge_fault
from abrail.unmet import CATALOGUE_IDS

REPO = Path(__file__).resolve().parents[1]


def test_the_fault_list_is_fixed_and_known():
    ids = [f.id for f in FAULTS]
    assert len(ids) == len(set(ids))
    assert set(ids) <= CATALOGUE_IDS
    # The specification's own list, as far as the blocks exist today.
    for needed in ("fault_c2_tenth", "fault_cascode_shorted", "fault_divider_tap_open",
                   "fault_wl_past_tolerance", "fault_ports_swapped", "fault_spacing_cut"):
        assert needed in ids


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f.id)
def test_each_patch_says_it_is_a_deliberate_test_bug(fault):
    head = "".join((PATCHES / fault.patch).read_text().splitlines(keepends=True)[:5]).lower()
    assert "deliberate test bug" in head


@pytest.fixture(scope="module")
def tree_copy(tmp_path_factory):
    return tmp_path_factory.mktemp("src")


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f.id)
def test_each_patch_applies_to_a_copy_and_changes_it(fault, tmp_path):
    tree = copy_sources(REPO, tmp_path / "t")
    assert apply_patch(PATCHES / fault.patch, tree) is None
    target = next(ln.split()[1][2:] for ln in (PATCHES / fault.patch).read_text().splitlines()
                  if ln.startswith("+++ "))
    assert (tree / target).read_text() != (REPO / target).read_text(), "the patch changed nothing"


def test_a_patch_without_its_header_is_refused(tmp_path):
    body = (PATCHES / "c2_tenth.patch").read_text().split("\n", 2)[2]
    bad = tmp_path / "no_header.patch"
    bad.write_text(body)
    tree = copy_sources(REPO, tmp_path / "t")
    assert "deliberate test bug" in apply_patch(bad, tree)


def test_a_patch_that_does_not_apply_is_a_miss(tmp_path):
    garbled = tmp_path / "garbled.patch"
    garbled.write_text((PATCHES / "c2_tenth.patch").read_text().replace("c2_side: float = 23.0", "c2_side: float = 99.0"))
    tree = copy_sources(REPO, tmp_path / "t")
    assert "did not apply" in apply_patch(garbled, tree)


def test_a_missing_patch_is_a_miss(tmp_path):
    assert "missing" in apply_patch(tmp_path / "none.patch", tmp_path)


# --------------------------------------------------------------------------- spec-row gates

PM = Fault("fault_c2_tenth", "c2_tenth.patch", Gate.SPEC_ROW, "phase_margin", "phase_margin", "loop")
PSR = Fault("fault_cascode_shorted", "cascode_shorted.patch", Gate.SPEC_ROW, "psr_10hz", "psr_10hz", "psr")
OK_STEPS = [("netlist", 0, ""), ("sim", 0, "")]


def _tree_with_sim(tmp_path, quantity, values, unit):
    build = tmp_path / "build" / "ldo_core"
    build.mkdir(parents=True)
    readings = [{"quantity": quantity, "value": v, "unit": unit, "condition": f"c{i}", "run_folder": f"r{i}"}
                for i, v in enumerate(values)]
    (build / "sim_schematic.json").write_text(json.dumps({"readings": readings}))
    return tmp_path


@pytest.mark.parametrize("values,caught", [
    ([60.0, 44.99, 70.0], True),     # one condition just past the limit, the rest passing
    ([44.99, 60.0, 70.0], True),
    ([60.0, 70.0, 44.99], True),
    ([45.0, 60.0], False),           # exactly at the limit passes, so the fault is missed
    ([45.01, 90.0], False),
])
def test_phase_margin_gate(tmp_path, values, caught):
    ok, detail = judge_fault(PM, _tree_with_sim(tmp_path, "phase_margin", values, "deg"), OK_STEPS)
    assert ok is caught, detail


@pytest.mark.parametrize("values,caught", [
    ([-80.0, -49.99], True),
    ([-49.99, -80.0], True),
    ([-50.0, -80.0], False),
    ([-50.01, -90.0], False),
])
def test_psr_gate_on_the_other_side(tmp_path, values, caught):
    ok, detail = judge_fault(PSR, _tree_with_sim(tmp_path, "psr_10hz", values, "dB"), OK_STEPS)
    assert ok is caught, detail


def test_a_crashed_simulation_is_a_miss(tmp_path):
    tree = _tree_with_sim(tmp_path, "phase_margin", [10.0], "deg")
    ok, detail = judge_fault(PM, tree, [("netlist", 0, ""), ("sim", 1, "FAILED")])
    assert not ok and "crashed" in detail


def test_no_figure_is_a_miss(tmp_path):
    ok, _ = judge_fault(PM, _tree_with_sim(tmp_path, "psr_10hz", [-10.0], "dB"), OK_STEPS)
    assert not ok


def test_a_missing_sim_report_is_not_a_catch(tmp_path):
    with pytest.raises(FileNotFoundError):
        judge_fault(PM, tmp_path, OK_STEPS)


# --------------------------------------------------------------------------- layout gates

LVS = Fault("fault_divider_tap_open", "divider_tap_open.patch", Gate.LVS)
DRC = Fault("fault_spacing_cut", "spacing_cut.patch", Gate.DRC)


def _tree_with(tmp_path, name, data):
    build = tmp_path / "build" / "ldo_core"
    build.mkdir(parents=True)
    (build / name).write_text(json.dumps(data))
    return tmp_path


def _lvs(passed, circuits=True):
    return {"passed": passed, "summary": "x", "circuits": [{"status": "NoMatch"}] if circuits else []}


@pytest.mark.parametrize("data,caught", [
    ({"block": _lvs(True), "wrapper": _lvs(True)}, False),
    ({"block": _lvs(True), "wrapper": _lvs(False)}, True),     # one of the two runs fails
    ({"block": _lvs(False), "wrapper": _lvs(True)}, True),
    ({"block": _lvs(False, circuits=False), "wrapper": _lvs(True)}, False),  # no verdict at all
])
def test_lvs_gate(tmp_path, data, caught):
    ok, detail = judge_fault(LVS, _tree_with(tmp_path, "lvs.json", data), [("gds", 0, ""), ("lvs", 1, "")])
    assert ok is caught, detail


def test_a_missing_lvs_report_is_a_miss(tmp_path):
    ok, detail = judge_fault(LVS, tmp_path, [("gds", 1, "crash")])
    assert not ok and "no LVS report" in detail


@pytest.mark.parametrize("data,caught", [
    ({"passed": True, "violations": {}}, False),
    ({"passed": False, "violations": {"M3.b": 1}}, True),
    ({"passed": False, "violations": {}}, False),   # failed for another reason: no rule caught it
])
def test_drc_gate(tmp_path, data, caught):
    ok, detail = judge_fault(DRC, _tree_with(tmp_path, "drc.json", data), [("gds", 0, ""), ("drc", 1, "")])
    assert ok is caught, detail
