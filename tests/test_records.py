"""The sign-off refuses each empty or partial record of its layout gates: DRC must name the
kit's deck and the rule tables it read, LVS must hold the block's and the wrapper's runs,
extraction its R and C counts and its netlist, and the planted faults every fault of the fixed
list exactly once, each caught with its own evidence and passed by the control copy."""
import copy
import json

import pytest

from abrail import faults, report
from abrail.faults import FAULTS, Verdict
from abrail.flows.drc_deck import kit_deck


def drc_ok() -> dict:
    rules = sorted(kit_deck().rules)
    return {"deck": "/kit/libs.tech/klayout/tech/drc/run_drc.py", "gds": "x.gds", "passed": True,
            "summary": "DRC clean", "run_dir": "r", "seconds": 1.0, "violations": {},
            "rules_checked": len(rules), "rules": rules, "problems": []}


def _lvs_run() -> dict:
    return {"deck": "/kit/libs.tech/klayout/tech/lvs/run_lvs.py", "passed": True, "summary": "LVS clean",
            "run_dir": "r", "seconds": 1.0, "problems": [], "mismatches": [],
            "circuits": [{"layout": "ldo_core", "schematic": "LDO_CORE", "status": "Match",
                          "layout_devices": 120, "schematic_devices": 120}]}


def lvs_ok() -> dict:
    return {"block": _lvs_run(), "wrapper": _lvs_run()}


def pex_ok(tmp_path) -> dict:
    netlist = tmp_path / "ldo_core.pex.spice"
    netlist.write_text(".subckt ldo_core\n.ends\n")
    return {"netlist": str(netlist), "raw": "raw", "seconds": 2.0, "devices": {"sg13_hv_pmos": 73},
            "resistors": 1503, "capacitors": 488}


def _caught(f: faults.Fault) -> dict:
    others = {"DRC": {"verdict": "passed", "evidence_found": False, "detail": ""},
              "binding rows": {"verdict": "passed", "evidence_found": False, "detail": ""}} if f.lvs_alone else {}
    return {"id": f.id, "catalogue": f.catalogue, "patch": f.patch, "gate": f.gate.value,
            "evidence": f.evidence.describe(), "lvs_alone": f.lvs_alone, "caught": True, "why_not": [],
            "on_copy": {"verdict": "failed", "evidence_found": True, "detail": "seen"},
            "on_control": {"verdict": "passed", "evidence_found": False, "detail": "clean"},
            "other_gates_on_copy": others}


LDO_FAULTS = faults.of_block("ldo_core")
# Each block's faults record with every fault caught; a fault's index in its own block's record.
BLOCK_INDEX = [(f.block, faults.of_block(f.block).index(f)) for f in FAULTS]


def faults_ok(block: str = "ldo_core") -> dict:
    mine = faults.of_block(block)
    return {"list": [f.id for f in mine], "control": {"copy": "c", "steps": [[block, "gds", 0, ""]],
                                                       "signoff": {block: "0" * 64}, "why_a_copy": {}},
            "faults": [_caught(f) for f in mine]}


# --------------------------------------------------------------------------- whole records pass

def test_whole_records_pass(tmp_path):
    assert report.drc_record_problems(drc_ok()) == []
    assert report.lvs_record_problems(lvs_ok()) == []
    assert report.pex_record_problems(pex_ok(tmp_path)) == []
    assert faults.record_problems(faults_ok()) == []


@pytest.mark.parametrize("check", [report.drc_record_problems, report.lvs_record_problems,
                                   report.pex_record_problems, faults.record_problems])
@pytest.mark.parametrize("empty", [{}, [], None, "x"])
def test_an_empty_section_fails(check, empty):
    assert check(empty)


# --------------------------------------------------------------------------- DRC

def _front_end() -> set[str]:
    return {r for f in kit_deck().files if f.switch == "no_feol" for r in f.rules}


@pytest.mark.parametrize("damage", [
    lambda r: r.pop("deck"),
    lambda r: r.update(deck="/elsewhere/my_drc.py"),
    lambda r: r.pop("rules_checked"),
    lambda r: r.update(rules_checked=0, rules=[]),
    lambda r: r.update(rules_checked=len(r["rules"]) + 1),      # a count that is not the list's
    lambda r: r.update(rules=[x for x in r["rules"] if x != "LU.a"], rules_checked=len(r["rules"]) - 1),
    lambda r: r.update(rules=[x for x in r["rules"] if x != "M1.a"], rules_checked=len(r["rules"]) - 1),
    lambda r: r.update(rules=[x for x in r["rules"] if not x.startswith("Act.")] + ["Act.A", "Act.B"]),
    lambda r: r.update(rules=r["rules"] + ["X.y"], rules_checked=len(r["rules"]) + 1),
    lambda r: r.update(rules=[x for x in r["rules"] if x not in _front_end()], rules_checked=len(r["rules"]) - 50),
    lambda r: r.update(violations={"M1.a": 1}),
    lambda r: r.update(problems=["a table log does not report completion"]),
    lambda r: r.update(passed=False),
    lambda r: r.pop("violations"),
], ids=["no deck", "other deck", "no count", "zero tables", "count not the list", "no maximal deck",
        "no main deck", "tables renamed", "a table the deck does not write", "no front end", "a violation",
        "a problem", "not passed", "no violations key"])
def test_a_partial_or_failing_drc_record_fails(damage):
    rec = drc_ok()
    damage(rec)
    assert report.drc_record_problems(rec)


# --------------------------------------------------------------------------- LVS

@pytest.mark.parametrize("damage", [
    lambda r: r.pop("wrapper"),
    lambda r: r.pop("block"),
    lambda r: r.update(wrapper={}),
    lambda r: r["block"].update(circuits=[]),
    lambda r: r["block"]["circuits"][0].update(layout_devices=0),
    lambda r: r["wrapper"].update(passed=False),
    lambda r: r["block"].pop("deck"),
    lambda r: r["wrapper"].update(mismatches=[{"circuit": "ldo_core", "kind": "pin", "layout": "VREF",
                                               "schematic": "IBIAS", "status": "PortMismatch"}]),
    lambda r: r["block"].update(problems=["the match line appears 0 times, not once"]),
    lambda r: r.update(extra=_lvs_run()),
], ids=["no wrapper run", "no block run", "empty wrapper run", "no circuits", "no devices", "wrapper fails",
        "no deck", "a mismatch", "a problem", "an unknown run"])
def test_a_partial_or_failing_lvs_record_fails(damage):
    rec = lvs_ok()
    damage(rec)
    assert report.lvs_record_problems(rec)


# --------------------------------------------------------------------------- extraction

@pytest.mark.parametrize("damage", [
    lambda r: r.pop("netlist"),
    lambda r: r.update(netlist="/no/such/netlist.spice"),
    lambda r: r.update(resistors=0),
    lambda r: r.update(capacitors=0),
    lambda r: r.pop("capacitors"),
    lambda r: r.update(devices={}),
    lambda r: r.update(resistors=True),
], ids=["no netlist", "netlist gone", "no R", "no C", "no C count", "no devices", "a flag for a count"])
def test_a_partial_pex_record_fails(tmp_path, damage):
    rec = pex_ok(tmp_path)
    damage(rec)
    assert report.pex_record_problems(rec)


# --------------------------------------------------------------------------- planted faults

def test_a_missing_fault_fails():
    rec = faults_ok()
    rec["faults"] = [r for r in rec["faults"] if r["id"] != "fault_l_shorter"]
    assert any("fault_l_shorter appears 0 times" in p for p in faults.record_problems(rec))


def test_a_fault_twice_fails():
    rec = faults_ok()
    rec["faults"].append(copy.deepcopy(rec["faults"][0]))
    assert any("appears 2 times" in p for p in faults.record_problems(rec))


def test_an_unknown_fault_fails():
    rec = faults_ok()
    rec["faults"].append(dict(rec["faults"][0], id="fault_made_up"))
    assert faults.record_problems(rec)


def test_another_list_fails():
    rec = faults_ok()
    rec["list"] = rec["list"][:-1]
    assert faults.record_problems(rec)


def test_no_control_run_fails():
    rec = faults_ok()
    del rec["control"]
    assert any("control" in p for p in faults.record_problems(rec))


def test_a_control_that_names_neither_the_signoff_nor_a_copy_fails():
    rec = faults_ok()
    assert faults.record_problems(rec) == []
    rec["control"]["signoff"] = {}
    assert any("names neither" in p for p in faults.record_problems(rec))
    rec["control"]["why_a_copy"] = {"ldo_core": "the sign-off of ldo_core has no stamp of its lvs step"}
    assert faults.record_problems(rec) == []
    rec["control"]["why_a_copy"] = {"bandgap": "another block's copy"}
    assert faults.record_problems(rec)


@pytest.mark.parametrize("block,index", BLOCK_INDEX, ids=[f.id for f in FAULTS])
def test_one_fault_caught_by_the_wrong_evidence_fails(block, index):
    rec = faults_ok(block)
    assert faults.record_problems(rec, block) == []
    rec["faults"][index]["on_copy"]["evidence_found"] = False
    assert faults.record_problems(rec, block)


@pytest.mark.parametrize("block,index", BLOCK_INDEX, ids=[f.id for f in FAULTS])
def test_one_fault_whose_control_failed_fails(block, index):
    rec = faults_ok(block)
    rec["faults"][index]["on_control"]["verdict"] = "failed"
    assert faults.record_problems(rec, block)


def test_a_fault_claiming_other_evidence_fails():
    rec = faults_ok()
    rec["faults"][3]["evidence"] = "LVS of the block reports a net named VOUT"
    assert faults.record_problems(rec)


@pytest.mark.parametrize("gate", ["DRC", "binding rows"])
@pytest.mark.parametrize("fault", [f for f in FAULTS if f.lvs_alone], ids=lambda f: f.id)
def test_an_lvs_alone_fault_also_caught_elsewhere_fails(fault, gate):
    rec = faults_ok()
    entry = next(r for r in rec["faults"] if r["id"] == fault.id)
    entry["other_gates_on_copy"][gate]["verdict"] = Verdict.FAILED.value
    assert faults.record_problems(rec)


def test_a_missed_fault_fails():
    rec = faults_ok()
    rec["faults"][0].update(caught=False, why_not=["the specification row gate passed"])
    assert faults.record_problems(rec)


def test_caught_items_only_from_a_whole_record():
    assert faults.caught_catalogue_items(faults_ok()) == {f.catalogue for f in LDO_FAULTS} - {None}
    rec = faults_ok()
    rec["faults"].pop()
    assert faults.caught_catalogue_items(rec) == frozenset()


# --------------------------------------------------------------------------- what a run proves

def _write(d, name, data):
    (d / name).write_text(json.dumps(data))


def test_whole_records_prove_their_items(tmp_path):
    _write(tmp_path, "drc.json", drc_ok())
    _write(tmp_path, "lvs.json", lvs_ok())
    _write(tmp_path, "faults.json", faults_ok())
    (tmp_path / "ldo_core.gds").write_bytes(b"\0")
    proven = report.proven_items(tmp_path)
    assert {"ldo_core_drc", "ldo_core_lvs", "ldo_core_layout", "fault_c2_tenth", "fault_wl_past_tolerance"} <= proven


@pytest.mark.parametrize("name,data", [("drc.json", {}), ("lvs.json", {"block": _lvs_run()}),
                                       ("faults.json", {"faults": []})])
def test_partial_records_prove_nothing(tmp_path, name, data):
    _write(tmp_path, "drc.json", drc_ok())
    _write(tmp_path, "lvs.json", lvs_ok())
    _write(tmp_path, "faults.json", faults_ok())
    (tmp_path / "ldo_core.gds").write_bytes(b"\0")
    _write(tmp_path, name, data)
    proven = report.proven_items(tmp_path)
    lost = {"drc.json": {"ldo_core_drc", "ldo_core_layout"}, "lvs.json": {"ldo_core_lvs", "ldo_core_layout"},
            "faults.json": {"fault_c2_tenth"}}[name]
    assert not proven & lost
