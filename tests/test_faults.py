"""The planted-fault runner: its fixed list, its patches, and its judgement of each gate: a
verdict reached, the evidence the fault must cause, a control that passes, and for the faults
that LVS alone must catch, DRC and the binding rows passed on the copy. Every way a gate can
fail to reach a verdict is a miss, never a catch."""
import json
from pathlib import Path

import pytest

from abrail import faults
from abrail.faults import (FAULTS, PATCHES, DrcEvidence, Fault, LvsEvidence, RowEvidence, Verdict, apply_patch,
                           copy_sources, judge_binding_rows, judge_drc, judge_fault, judge_lvs, judge_row,
                           worst_figure)
from abrail.flows.drc_deck import kit_deck
from abrail.sim.characterize import Family
from abrail.sim.corners import short_form_conditions
from abrail.spec import row_by_id
from abrail.unmet import CATALOGUE, CATALOGUE_IDS, Category

REPO = Path(__file__).resolve().parents[1]


def test_the_fault_list_is_fixed_and_known():
    assert len(faults.FAULT_IDS) == len(set(faults.FAULT_IDS))
    # A fault stands for a catalogue item, or for none when the project plants it beyond the
    # specification's list (ldo_core's gate contacts under the kit's Cont width, the bandgap's
    # start-up device removed).
    assert {f.catalogue for f in FAULTS} - {None} <= CATALOGUE_IDS
    assert [f.id for f in FAULTS if f.catalogue is None] == ["fault_contact_narrowed", "fault_startup_removed"]
    # Every fault of the catalogue whose block exists today has its patch.
    planted = {f.catalogue for f in FAULTS}
    for needed in ("fault_c2_tenth", "fault_cascode_shorted", "fault_divider_tap_open", "fault_device_missized",
                   "fault_net_shorted", "fault_net_opened", "fault_wl_past_tolerance", "fault_ports_swapped",
                   "fault_spacing_cut", "fault_npn_ratio_1to1"):
        assert needed in planted
    assert all(item.id in planted or item.id in NOT_YET for item in CATALOGUE if item.category is Category.FAULT)


# Faults of the specification whose blocks are not built yet (they stay on the unmet list).
NOT_YET = {"fault_trim_bits_swapped", "fault_guard_ring_removed"}


def test_w_and_l_each_way_one_grid_step():
    wl = [f for f in FAULTS if f.catalogue == "fault_wl_past_tolerance"]
    assert {f.patch for f in wl} == {"w_one_grid_step_wider.patch", "w_one_grid_step_narrower.patch",
                                     "l_one_grid_step_longer.patch", "l_one_grid_step_shorter.patch"}
    for f in wl:
        text = (PATCHES / f.patch).read_text()
        assert "0.005" in text and f.lvs_alone


def test_lvs_alone_faults_run_drc_and_the_binding_rows():
    for f in FAULTS:
        names = [s[0] for s in f.steps]
        if f.lvs_alone:
            assert {"lvs", "drc", "pex", "pexsim"} <= set(names)
        assert names[0] in ("netlist", "gds")


def test_the_control_runs_every_step_of_every_fault():
    by_block = faults.control_steps()
    assert list(by_block) == ["ldo_core", "bandgap"]
    for f in FAULTS:
        assert {s[0] for s in f.steps} <= {s[0] for s in by_block[f.block]}
    sim = next(s for s in by_block["ldo_core"] if s[0] == "sim")
    # The families whose rows the faults must fail, with their second readings.
    assert set(sim[2].split(",")) == {f.evidence.family for f in FAULTS if isinstance(f.evidence, RowEvidence)} | {
        "second"}
    # The bandgap's faults share their steps, so that one record of the control holds both gates.
    assert by_block["bandgap"] == faults.of_block("bandgap")[0].steps == faults.of_block("bandgap")[1].steps
    # The same steps, in the same order, as before faults named their block.
    assert by_block["ldo_core"] == (("netlist",), ("sim", "--families", "loop,psr,regulation,second"), ("gds",),
                                    ("lvs",), ("drc",), ("pex",), ("pexsim", "--families", faults.BINDING_FAMILIES))


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f.id)
def test_each_patch_says_it_is_a_deliberate_test_bug(fault):
    head = "".join((PATCHES / fault.patch).read_text().splitlines(keepends=True)[:5]).lower()
    assert "deliberate test bug" in head


def test_every_patch_file_is_on_the_list():
    assert {p.name for p in PATCHES.glob("*.patch")} == {f.patch for f in FAULTS}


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


# --------------------------------------------------------------------------- specification rows

PM = RowEvidence("phase_margin", "phase_margin", "loop")
PSR = RowEvidence("psr_10hz", "psr_10hz", "psr")
LABELS = [c.label for c in short_form_conditions()]


def _sim_build(tmp_path, quantity, values, unit, conditions=None, corners=("k0",)):
    build = tmp_path / "build"
    build.mkdir(parents=True, exist_ok=True)
    conditions = conditions or [f"c{i}" for i in range(len(values))]
    readings = [{"quantity": quantity, "value": v, "unit": unit, "condition": c, "run_folder": f"r{i}"}
                for i, (v, c) in enumerate(zip(values, conditions))]
    (build / "sim_schematic.json").write_text(json.dumps({"conditions": conditions, "corners": list(corners),
                                                          "families": sorted(f.value for f in Family),
                                                          "readings": readings}))
    return build


@pytest.mark.parametrize("values,verdict", [
    ([60.0, 44.99, 70.0], Verdict.FAILED),     # one condition just past the limit, the rest passing
    ([44.99, 60.0, 70.0], Verdict.FAILED),
    ([60.0, 70.0, 44.99], Verdict.FAILED),
    ([45.0, 60.0], Verdict.PASSED),            # exactly at the limit passes
    ([45.01, 90.0], Verdict.PASSED),
])
def test_phase_margin_gate(tmp_path, values, verdict):
    got = judge_row(PM, _sim_build(tmp_path, "phase_margin", values, "deg"))
    assert got.verdict is verdict and got.evidence_found is (verdict is Verdict.FAILED), got.detail


@pytest.mark.parametrize("values,verdict", [
    ([-80.0, -49.99], Verdict.FAILED),
    ([-49.99, -80.0], Verdict.FAILED),
    ([-50.0, -80.0], Verdict.PASSED),
    ([-50.01, -90.0], Verdict.PASSED),
])
def test_psr_gate_on_the_other_side(tmp_path, values, verdict):
    assert judge_row(PSR, _sim_build(tmp_path, "psr_10hz", values, "dB")).verdict is verdict


REGULATION = RowEvidence("load_regulation", "load_regulation", "regulation")


@pytest.mark.parametrize("values,verdict", [
    ([0.02, 1.01, 0.03], Verdict.FAILED),
    ([1.01, 0.02, 0.03], Verdict.FAILED),
    ([1.0, 0.02, 0.99], Verdict.PASSED),
])
def test_a_row_read_once_a_corner_is_judged_at_every_corner(tmp_path, values, verdict):
    corners = ["tt_27", "ss_125", "ff_m40"]
    build = _sim_build(tmp_path, "load_regulation", values, "mV/mA", conditions=corners, corners=corners)
    data = json.loads((build / "sim_schematic.json").read_text())
    data["conditions"] = ["tt_27_0p1mA", "tt_27_10mA"]   # the conditions are not where it is read
    (build / "sim_schematic.json").write_text(json.dumps(data))
    assert judge_row(REGULATION, build).verdict is verdict


def test_a_corner_without_its_figure_is_no_verdict(tmp_path):
    build = _sim_build(tmp_path, "load_regulation", [0.02, 0.03], "mV/mA", conditions=["a", "b"],
                       corners=["a", "b", "c"])
    assert judge_row(REGULATION, build).verdict is Verdict.NO_VERDICT


def test_a_condition_without_a_figure_is_no_verdict(tmp_path):
    build = _sim_build(tmp_path, "phase_margin", [60.0, 61.0], "deg", conditions=["a", "b"])
    data = json.loads((build / "sim_schematic.json").read_text())
    data["conditions"].append("c")
    (build / "sim_schematic.json").write_text(json.dumps(data))
    assert judge_row(PM, build).verdict is Verdict.NO_VERDICT


def test_no_figure_is_no_verdict(tmp_path):
    assert judge_row(PM, _sim_build(tmp_path, "psr_10hz", [-10.0], "dB")).verdict is Verdict.NO_VERDICT


def test_a_missing_sim_record_is_no_verdict(tmp_path):
    assert judge_row(PM, tmp_path).verdict is Verdict.NO_VERDICT


@pytest.mark.parametrize("row_id,values,worst", [
    ("phase_margin", [60.0, 44.0, 70.0], 44.0),   # at least: the least is worst
    ("psr_10hz", [-80.0, -49.0, -60.0], -49.0),   # at most: the greatest is worst
    ("vout_trimmed", [1.19, 1.205, 1.23], 1.23),  # window: farthest from 1.20 V
])
@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_figure_in_either_order(row_id, values, worst, order):
    readings = [{"value": v, "condition": str(v)} for v in values][::order]
    assert worst_figure(row_by_id(row_id), readings)["value"] == worst


# --------------------------------------------------------------------------- LVS

def _mm(kind, layout, schematic, status="Mismatch"):
    return {"circuit": "ldo_core", "kind": kind, "layout": layout, "schematic": schematic, "status": status}


def _lvs_build(tmp_path, block=(), wrapper=(), circuits=True):
    build = tmp_path / "build"
    build.mkdir(parents=True, exist_ok=True)

    def run(mismatches):
        return {"passed": not mismatches, "summary": "x", "mismatches": list(mismatches),
                "circuits": [{"status": "NoMatch" if mismatches else "Match"}] if circuits else []}
    (build / "lvs.json").write_text(json.dumps({"block": run(block), "wrapper": run(wrapper)}))
    return build


TAP = LvsEvidence("block", ("net",), ("FB",))
SWAP = LvsEvidence("wrapper", ("pin",), ("VREF", "IBIAS"))


@pytest.mark.parametrize("block,wrapper,verdict,found", [
    ((), (), Verdict.PASSED, False),
    ([_mm("net", "$I2", "FB")], [_mm("net", "$I2", "FB")], Verdict.FAILED, True),
    ([_mm("net", "$I2", "FB")], (), Verdict.FAILED, True),                 # the named run fails, the other passes
    ([_mm("net", "$7", "VOUT")], (), Verdict.FAILED, False),               # another net: the wrong evidence
    ([_mm("device", "$2", "FB")], (), Verdict.FAILED, False),              # the name on another kind
    ((), [_mm("net", "$I2", "FB")], Verdict.FAILED, False),                # the name in the other run
])
def test_lvs_gate_reads_its_evidence(tmp_path, block, wrapper, verdict, found):
    got = judge_lvs(TAP, _lvs_build(tmp_path, block, wrapper))
    assert (got.verdict, got.evidence_found) == (verdict, found), got.detail


@pytest.mark.parametrize("wrapper,found", [
    ([_mm("pin", "IBIAS", "VREF", "PortMismatch")], True),
    ([_mm("pin", "VREF", "IBIAS", "PortMismatch")], True),
    ([_mm("pin", "VOUT", "VSENSE", "PortMismatch")], False),
])
def test_port_swap_evidence(tmp_path, wrapper, found):
    assert judge_lvs(SWAP, _lvs_build(tmp_path, (), wrapper)).evidence_found is found


def test_lvs_without_a_circuit_verdict_is_no_verdict(tmp_path):
    assert judge_lvs(TAP, _lvs_build(tmp_path, [_mm("net", "$1", "FB")], circuits=False)).verdict \
        is Verdict.NO_VERDICT


def test_lvs_without_the_wrapper_run_is_no_verdict(tmp_path):
    build = _lvs_build(tmp_path, [_mm("net", "$1", "FB")])
    data = json.loads((build / "lvs.json").read_text())
    del data["wrapper"]
    (build / "lvs.json").write_text(json.dumps(data))
    assert judge_lvs(TAP, build).verdict is Verdict.NO_VERDICT


def test_a_missing_lvs_report_is_no_verdict(tmp_path):
    assert judge_lvs(TAP, tmp_path).verdict is Verdict.NO_VERDICT


# --------------------------------------------------------------------------- DRC

def _drc_build(tmp_path, violations, problems=(), rules=None):
    build = tmp_path / "build"
    build.mkdir(parents=True, exist_ok=True)
    rules = sorted(kit_deck().rules) if rules is None else rules
    (build / "drc.json").write_text(json.dumps({"passed": not violations and not problems, "violations": violations,
                                                "rules_checked": len(rules), "rules": rules,
                                                "problems": list(problems)}))
    return build


@pytest.mark.parametrize("violations,verdict,found", [
    ({}, Verdict.PASSED, False),
    ({"M3.b": 1}, Verdict.FAILED, True),
    ({"M3.b": 202, "M4.b": 68}, Verdict.FAILED, True),
    ({"M4.b": 68}, Verdict.FAILED, False),        # another rule: the wrong evidence
])
def test_drc_gate_reads_its_rule(tmp_path, violations, verdict, found):
    got = judge_drc(DrcEvidence("M3.b"), _drc_build(tmp_path, violations))
    assert (got.verdict, got.evidence_found) == (verdict, found)


def test_a_drc_run_with_problems_is_no_verdict(tmp_path):
    got = judge_drc(DrcEvidence("M3.b"), _drc_build(tmp_path, {"M3.b": 3}, ["the run log does not reach its end"]))
    assert got.verdict is Verdict.NO_VERDICT


@pytest.mark.parametrize("left_out", ["no_feol", "no_beol", "disable_extra_rules"])
def test_a_drc_run_of_part_of_the_deck_is_no_verdict(tmp_path, left_out):
    # The copy's own parser found nothing wrong; the judge holds its tables against the kit's deck.
    rules = sorted(r for f in kit_deck().files if f.switch != left_out for r in f.rules)
    got = judge_drc(DrcEvidence("M3.b"), _drc_build(tmp_path, {"M3.b": 3}, rules=rules))
    assert got.verdict is Verdict.NO_VERDICT and "full deck" in got.detail


# --------------------------------------------------------------------------- binding rows on the extracted netlist

def _ext_sim(pm=70.0, reg=0.1, agrees=True):
    corners = ["tt_27"]
    return {"view": "extracted", "families": ["loop", "regulation"], "conditions": ["tt_27_0p1mA"],
            "corners": corners,
            "readings": [{"quantity": "phase_margin", "value": pm, "unit": "deg", "condition": "tt_27_0p1mA",
                          "run_folder": "r"},
                         {"quantity": "load_regulation", "value": reg, "unit": "mV/mA", "condition": "tt_27",
                          "run_folder": "r"},
                         {"quantity": "vout", "value": 1.2, "unit": "V", "condition": "tt_27_0p1mA", "run_folder": "r"},
                         {"quantity": "iq", "value": 38.0, "unit": "uA", "condition": "tt_27_0p1mA", "run_folder": "r"}],
            "cross_checks": [{"quantity": "phase_margin", "condition": "tt_27_0p1mA", "primary": pm,
                              "secondary": pm, "agrees": agrees, "primary_run": "p", "secondary_run": "s"}]
            + [{"quantity": q, "condition": c, "primary": x, "secondary": x, "agrees": True, "primary_run": "p",
                "secondary_run": "s"}
               for q, c, x in (("stable", "tt_27_0p1mA", 1.0), ("load_regulation", "tt_27", reg),
                               ("vout", "tt_27_0p1mA", 1.2), ("iq", "tt_27_0p1mA", 38.0))]}


@pytest.mark.parametrize("kwargs,verdict", [
    ({}, Verdict.PASSED),
    ({"pm": 44.99}, Verdict.FAILED),
    ({"reg": 1.01}, Verdict.FAILED),
    ({"agrees": False}, Verdict.FAILED),       # an undecided figure is no pass
])
def test_binding_rows_on_the_extracted_netlist(tmp_path, kwargs, verdict):
    (tmp_path / "sim_extracted.json").write_text(json.dumps(_ext_sim(**kwargs)))
    assert judge_binding_rows(tmp_path).verdict is verdict


@pytest.mark.parametrize("quantity", ["phase_margin", "stable", "load_regulation", "vout", "iq"])
def test_a_binding_row_read_once_on_the_copy_is_no_pass(tmp_path, quantity):
    sim = _ext_sim()
    sim["cross_checks"] = [c for c in sim["cross_checks"] if c["quantity"] != quantity]
    (tmp_path / "sim_extracted.json").write_text(json.dumps(sim))
    got = judge_binding_rows(tmp_path)
    assert got.verdict is Verdict.NO_VERDICT and "no second reading" in got.detail


def test_binding_rows_without_a_record_is_no_verdict(tmp_path):
    assert judge_binding_rows(tmp_path).verdict is Verdict.NO_VERDICT


# --------------------------------------------------------------------------- a fault's record

SWAPPED = next(f for f in FAULTS if f.id == "fault_ports_swapped")
SPACING = next(f for f in FAULTS if f.id == "fault_spacing_cut")


def _layout_builds(tmp_path, fault_wrapper, control_wrapper=(), drc=None, pm=70.0):
    copy_build = _lvs_build(tmp_path / "copy", (), fault_wrapper)
    _drc_build(tmp_path / "copy", drc or {})
    (copy_build / "sim_extracted.json").write_text(json.dumps(_ext_sim(pm=pm)))
    control = _lvs_build(tmp_path / "control", (), control_wrapper)
    return copy_build, control


def test_an_lvs_alone_fault_is_caught(tmp_path):
    copy_build, control = _layout_builds(tmp_path, [_mm("pin", "IBIAS", "VREF", "PortMismatch")])
    rec = judge_fault(SWAPPED, copy_build, control)
    assert rec["caught"], rec["why_not"]


@pytest.mark.parametrize("damage", ["control fails", "drc fails", "rows fail", "wrong evidence"])
def test_an_lvs_alone_fault_is_missed(tmp_path, damage):
    swap = [_mm("pin", "IBIAS", "VREF", "PortMismatch")]
    copy_build, control = _layout_builds(
        tmp_path, swap if damage != "wrong evidence" else [_mm("net", "$1", "VOUT")],
        control_wrapper=swap if damage == "control fails" else (),
        drc={"M1.a": 1} if damage == "drc fails" else None, pm=40.0 if damage == "rows fail" else 70.0)
    rec = judge_fault(SWAPPED, copy_build, control)
    assert not rec["caught"] and rec["why_not"]


def test_a_drc_fault_with_a_failing_control_is_missed(tmp_path):
    copy_build = _drc_build(tmp_path / "copy", {"M3.b": 4})
    control = _drc_build(tmp_path / "control", {"M1.a": 1})
    rec = judge_fault(SPACING, copy_build, control)
    assert not rec["caught"] and any("control" in w for w in rec["why_not"])
    control = _drc_build(tmp_path / "control2", {})
    assert judge_fault(SPACING, copy_build, control)["caught"]


def test_the_drc_faults_stand_in_the_front_end_and_in_the_back_end():
    # A gate that runs part of the kit's deck misses one of them (the shared case c-drc-feol).
    switch_of = {rule: f.switch for f in kit_deck().files for rule in f.rules}
    rules = [f.evidence.rule for f in FAULTS if isinstance(f.evidence, DrcEvidence)]
    assert {switch_of[r] for r in rules} == {"no_feol", "no_beol"}


def test_a_fault_definition_checks_itself():
    with pytest.raises(ValueError):
        Fault("x", "fault_spacing_cut", "x.diff", DrcEvidence("M3.b"))
    with pytest.raises(ValueError):
        Fault("x", "fault_spacing_cut", "x.patch", DrcEvidence("M3.b"), lvs_alone=True)
    with pytest.raises(ValueError):
        LvsEvidence("top", ("net",), ("FB",))
    with pytest.raises(ValueError):
        LvsEvidence("block", ("net",), ("fb",))


# --------------------------------------------------------------------------- the project's design targets

def _toy_registered(monkeypatch):
    """A toy block registered beside ldo_core, declaring one design target (tests/test_registry.py)."""
    from abrail.blocks import registry
    from test_registry import TOY_IQ, _toy
    monkeypatch.setattr(registry, "REGISTRY", (registry.get("ldo_core"), _toy([])))
    return TOY_IQ


TOY_FAULT = Fault("fault_toy_iq", "fault_npn_ratio_1to1", "toy_iq.patch", faults.TargetEvidence("toy_ref_iq"),
                  block="toy_ref")


def _target_build(tmp_path, name, values, unit="uA"):
    """A schematic record of the toy's current, each figure with its second reading, agreeing."""
    build = _sim_build(tmp_path / name, "iq", values, unit)
    data = json.loads((build / "sim_schematic.json").read_text())
    checks = [{"quantity": "iq", "condition": r["condition"], "agrees": True} for r in data["readings"]]
    (build / "sim_schematic.json").write_text(json.dumps(dict(data, view="schematic", cross_checks=checks)))
    return build


def test_a_design_target_fault_is_caught(monkeypatch, tmp_path):
    _toy_registered(monkeypatch)
    rec = judge_fault(TOY_FAULT, _target_build(tmp_path, "copy", [20.0, 61.91, 30.0]),
                      _target_build(tmp_path, "control", [20.0, 61.9, 30.0]))
    assert rec["caught"], rec["why_not"]
    assert rec["gate"] == "design target" and "toy_ref_iq outside ≤ 61.9 µA at 1 of 3 conditions" in rec["on_copy"]["detail"]
    assert rec["evidence"] == "the project's design target toy_ref_iq outside its limit"


@pytest.mark.parametrize("copy_values, control_values, why", [
    ([20.0, 61.9, 30.0], [20.0, 30.0], "gate passed"),                    # missed: within the limit on the copy
    ([20.0, 80.0, 30.0], [20.0, 62.0], "control copy's design target gate failed"),   # the control fails
])
def test_a_design_target_fault_is_missed(monkeypatch, tmp_path, copy_values, control_values, why):
    _toy_registered(monkeypatch)
    rec = judge_fault(TOY_FAULT, _target_build(tmp_path, "copy", copy_values),
                      _target_build(tmp_path, "control", control_values))
    assert not rec["caught"] and any(why in w for w in rec["why_not"]), rec["why_not"]


@pytest.mark.parametrize("damage", ["missing", "garbled", "no figure at one condition", "another block's target",
                                    "unknown target"])
def test_a_design_target_without_its_record_is_no_verdict(monkeypatch, tmp_path, damage):
    _toy_registered(monkeypatch)
    build = _target_build(tmp_path, "copy", [20.0, 80.0, 30.0])
    fault = TOY_FAULT
    if damage == "missing":
        (build / "sim_schematic.json").unlink()
    elif damage == "garbled":
        (build / "sim_schematic.json").write_text('{"readings": [{"quantity": "iq", "val')
    elif damage == "no figure at one condition":
        data = json.loads((build / "sim_schematic.json").read_text())
        data["conditions"].append("c3")
        (build / "sim_schematic.json").write_text(json.dumps(data))
    elif damage == "another block's target":
        fault = Fault("fault_toy_iq", "fault_npn_ratio_1to1", "toy_iq.patch", faults.TargetEvidence("toy_ref_iq"))
    else:
        fault = Fault("fault_toy_iq", "fault_npn_ratio_1to1", "toy_iq.patch", faults.TargetEvidence("nokit_iq"),
                      block="toy_ref")
    got = faults.judge_target(fault.evidence, build, fault.block)
    assert got.verdict is Verdict.NO_VERDICT and not got.evidence_found, got.detail
    rec = judge_fault(fault, build, _target_build(tmp_path, "control", [20.0, 30.0]))
    assert not rec["caught"]


def test_a_fault_of_another_block_runs_its_steps_there_and_in_the_control(monkeypatch, tmp_path):
    assert FAULTS[0].block == "ldo_core" and {f.block for f in FAULTS} == {"ldo_core", "bandgap"}
    assert TOY_FAULT.steps == (("netlist",), ("sim",))
    by_block = faults.control_steps(FAULTS + (TOY_FAULT,))
    assert list(by_block) == ["ldo_core", "bandgap", "toy_ref"] and by_block["toy_ref"] == (("netlist",), ("sim",))
    assert by_block["ldo_core"] == faults.control_steps()["ldo_core"]
    calls = []

    class Done:
        returncode, stdout, stderr = 0, "ok\n", ""

    monkeypatch.setattr(faults.subprocess, "run", lambda argv, **kw: calls.append(argv) or Done())
    steps = faults.run_steps(TOY_FAULT.steps, tmp_path, TOY_FAULT.block)
    assert [c[1:] for c in calls] == [["-m", "abrail.flow", "--block", "toy_ref", "netlist"],
                                      ["-m", "abrail.flow", "--block", "toy_ref", "sim"]]
    assert steps == [("netlist", 0, "ok"), ("sim", 0, "ok")]
    assert (tmp_path / "toy_ref.sim.out").is_file()


@pytest.mark.parametrize("fault", FAULTS, ids=lambda f: f.id)
def test_each_patch_applies_to_todays_sources_without_offset(fault):
    import subprocess
    out = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(PATCHES / fault.patch)],
                         cwd=REPO, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout
    assert "offset" not in out.stdout and "fuzz" not in out.stdout, out.stdout
