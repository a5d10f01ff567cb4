"""The registry of blocks and the flow over it: ldo_core is registered with its steps and its
sign-off order; an unknown block or a step a block lacks is refused, naming what there is; a
toy second block, registered here beside a stubbed ldo_core (its steps write small records, no
ngspice), goes through `signoff` with no --block, and the project's section prints one line a
block and one unmet list holding the toy block's unmet design target; a block whose report
fails, or a step that fails, makes signoff exit non-zero."""
from __future__ import annotations

import json
import sys
import types
from dataclasses import replace
from decimal import Decimal
from pathlib import Path

import pytest

from abrail import flow, steps
from abrail.blocks import ldo_core, registry
from abrail.blocks.outcome import BlockOutcome
from abrail.blocks.registry import BlockEntry
from abrail.spec import Sense
from abrail.targets import DesignTarget, judge_targets
from abrail.verdict import Measurement, Status, judge

sys.path.insert(0, str(Path(__file__).parent / "cases" / "blocks"))
import toy_ref  # noqa: E402

LDO_CORE_SIGNOFF = ("netlist", "sim", "corners", "mc", "gds", "drc", "lvs", "em", "pex", "pexsim", "verdict",
                    "faults")


def test_the_registry_lists_ldo_core_with_todays_steps_and_order():
    assert "ldo_core" in registry.names()
    entry = registry.get("ldo_core")
    assert entry.module is ldo_core and entry.signoff == LDO_CORE_SIGNOFF
    assert set(entry.steps) == set(LDO_CORE_SIGNOFF) | {"record", "golden", "full"}
    assert entry.steps["faults"] is steps.step_faults


def test_an_unknown_block_names_every_registered_block():
    with pytest.raises(registry.UnknownBlockError, match="'nokit_ref'.*registered blocks are: ldo_core"):
        registry.get("nokit_ref")


@pytest.mark.parametrize("argv", [["--block", "nokit_ref", "netlist"], ["--block", "nokit_ref", "signoff"],
                                  ["--block", "nokit_ref", "report"]])
def test_the_flow_refuses_an_unknown_block(argv, capsys):
    assert flow.main(argv) != 0
    err = capsys.readouterr().err
    assert "no block 'nokit_ref' is registered" in err and "ldo_core" in err


def test_the_flow_refuses_a_step_the_block_lacks(capsys):
    assert flow.main(["--block", "ldo_core", "layout"]) != 0
    assert "the block ldo_core has no step 'layout'; its steps: netlist, sim" in capsys.readouterr().err


def test_the_flow_refuses_an_option_the_step_does_not_take(capsys):
    assert flow.main(["--block", "ldo_core", "gds", "--families", "loop"]) != 0
    assert "takes no --families" in capsys.readouterr().err


# --------------------------------------------------------------------------- entries check themselves

def _entry(**kw) -> BlockEntry:
    base = dict(name="toy_ref", title="toy reference", module=toy_ref, steps={"netlist": lambda b: None},
                signoff=("netlist",), report=lambda d: BlockOutcome(ok=True, problems=[]))
    return BlockEntry(**{**base, **kw})


_GONE = object()


def _module(**changes) -> types.ModuleType:
    """A copy of the toy block's module with things taken away (_GONE) or changed."""
    module = types.ModuleType(toy_ref.__name__)
    module.__dict__.update({k: v for k, v in vars(toy_ref).items() if not k.startswith("__")})
    for k, v in changes.items():
        if v is _GONE:
            delattr(module, k)
        else:
            setattr(module, k, v)
    return module


@pytest.mark.parametrize("kw, why", [
    (dict(name="Toy"), "snake case"),
    (dict(name="all"), "not 'all'"),
    (dict(name="toy_other"), "declares NAME"),
    (dict(title=" "), "title"),
    (dict(signoff=()), "each once"),
    (dict(signoff=("netlist", "netlist")), "each once"),
    (dict(signoff=("netlist", "gds")), "does not have"),
    (dict(steps={"netlist": lambda b: None, "report": lambda b: None}), "flow's own"),
    (dict(steps={"netlist": "not callable"}), "not callable"),
    (dict(report=None), "report"),
])
def test_an_entry_checks_itself(kw, why):
    with pytest.raises(ValueError, match=why):
        _entry(**kw)


@pytest.mark.parametrize("change, why", [
    (dict(PINS=_GONE), "PINS"), (dict(PINS=()), "PINS"), (dict(devices=_GONE), "devices"),
    (dict(netlist=_GONE), "netlist"), (dict(placement=_GONE), "placement"), (dict(placement=1), "placement"),
    (dict(ToyRefParams=_GONE), "not one"), (dict(NAME=_GONE), "declares NAME"),
])
def test_an_entry_refuses_a_module_that_lacks_what_a_block_declares(change, why):
    assert _entry(module=_module()).module.placement is None   # no layout yet is allowed
    with pytest.raises(ValueError, match=why):
        _entry(module=_module(**change))


@pytest.mark.parametrize("left_out", ["gds", "drc", "lvs", "em", "pex", "pexsim"])
def test_a_laid_out_block_signs_off_on_its_layout(left_out):
    steps = {s: (lambda b: None) for s in ("netlist", "gds", "drc", "lvs", "em", "pex", "pexsim")}
    laid_out = _module(placement=lambda p=None: None)
    assert _entry(module=laid_out, steps=steps, signoff=tuple(steps)).signoff == tuple(steps)
    with pytest.raises(ValueError, match=f"lacks {left_out}"):
        _entry(module=laid_out, steps=steps, signoff=tuple(s for s in steps if s != left_out))


def test_an_entry_refuses_parameters_that_are_not_frozen():
    from dataclasses import dataclass

    @dataclass
    class ToyRefParams:
        w: float = 1.0
    ToyRefParams.__module__ = toy_ref.__name__
    with pytest.raises(ValueError, match="not frozen"):
        _entry(module=_module(ToyRefParams=ToyRefParams))


def test_a_target_of_another_block_and_names_given_twice_are_refused():
    with pytest.raises(ValueError, match="not a design target of this block"):
        _entry(targets=(replace(TOY_IQ, block="ldo_core"),))
    with pytest.raises(ValueError, match="registered twice"):
        registry.check((_entry(), _entry()))
    with pytest.raises(ValueError, match="used twice"):
        registry.check((_entry(targets=(TOY_IQ,)), _ldo_stub([], targets=(replace(TOY_IQ, block="ldo_core"),))))


# --------------------------------------------------------------------------- a toy second block

TOY_IQ = DesignTarget(
    id="toy_ref_iq", block="toy_ref", title="quiescent current of the toy reference", quantity="iq", unit="µA",
    sense=Sense.AT_MOST, limit=Decimal("61.9"), from_row="iq_total",
    derivation="100 µA (row iq_total) − 38.1 µA (ldo_core's worst over the full grid, run full-c4b169e23338) "
               "= 61.9 µA", second=("iq",))


def _ldo_stub(ran: list, ok=True, targets=()) -> BlockEntry:
    """ldo_core as registered, its steps and report stood in for: they note that they ran."""
    def step(name):
        def run(block):
            ran.append((block, name))
        return run

    def report(d):
        ran.append(("ldo_core", "report"))
        verdicts = judge([Measurement("phase_margin", 60.0, "°", "schematic:tt", "runs/tt")])
        return BlockOutcome(ok=ok, problems=[] if ok else ["DRC is not clean: {'M3.b': 1}"], verdicts=verdicts,
                            proven=frozenset({"ldo_core_netlist"}), grid_status={"phase_margin": "met"})
    # Stood in for without its layout steps, so its module stands in without its layout.
    module = types.ModuleType(ldo_core.__name__)
    module.__dict__.update({k: v for k, v in vars(ldo_core).items() if not k.startswith("__")}, placement=None)
    return BlockEntry(name="ldo_core", title="LDO core (stood in for)", module=module,
                      steps={s: step(s) for s in ("netlist", "sim", "verdict")},
                      signoff=("netlist", "sim", "verdict"), report=report, targets=targets)


def _toy(ran: list, iq=(20.0, 70.0, 30.0), report_ok=True, report_raises=False, fail_step=None) -> BlockEntry:
    """The toy block: `netlist` writes its netlist, `sim` a small schematic sim record of its
    quiescent current at three conditions, and its report judges its design target on it."""
    def netlist(block):
        ran.append((block, "netlist"))
        d = steps.out_dir(block)
        d.mkdir(parents=True, exist_ok=True)
        (d / f"{block}.spice").write_text(toy_ref.netlist())

    def sim(block):
        ran.append((block, "sim"))
        if fail_step == "sim":
            raise steps.FlowError("the toy bench stopped")
        conds = ["tt_27", "ss_125", "ff_m40"]
        steps.need(steps.out_dir(block) / f"{block}.spice")
        (steps.out_dir(block) / "sim_schematic.json").write_text(json.dumps({
            "view": "schematic", "conditions": conds, "corners": conds, "families": ["op"],
            "readings": [{"quantity": "iq", "value": v, "unit": "uA", "condition": c, "run_folder": f"sim/{c}/op"}
                         for v, c in zip(iq, conds)],
            "cross_checks": [{"quantity": "iq", "condition": c, "primary": v, "secondary": v, "agrees": True}
                             for v, c in zip(iq, conds)], "failures": []}))

    def report(d):
        ran.append(("toy_ref", "report"))
        if report_raises:
            raise FileNotFoundError(d / "sim_schematic.json")
        sim_rec = json.loads((d / "sim_schematic.json").read_text()) if (d / "sim_schematic.json").is_file() else None
        targets = judge_targets((TOY_IQ,), [sim_rec])
        print("== toy_ref: its own section ==")
        problems = [] if report_ok else ["the toy's own gate fails"]
        return BlockOutcome(ok=report_ok, problems=problems, targets=targets)
    return BlockEntry(name="toy_ref", title="toy reference (a test's block)", module=toy_ref,
                      steps={"netlist": netlist, "sim": sim}, signoff=("netlist", "sim"), report=report,
                      targets=(TOY_IQ,))


@pytest.fixture
def two_blocks(monkeypatch, tmp_path):
    """Register a stubbed ldo_core and the toy block; the build folder goes to tmp_path."""
    ran: list = []
    monkeypatch.setattr(steps, "BUILD", tmp_path)

    def register(**toy_kw):
        monkeypatch.setattr(registry, "REGISTRY", (_ldo_stub(ran, ok=toy_kw.pop("ldo_ok", True)), _toy(ran, **toy_kw)))
        return ran
    return register


def _project(out: str) -> str:
    return out[out.index("== the project's design targets"):]


def test_signoff_with_no_block_signs_off_every_block_then_the_project(two_blocks, capsys):
    ran = two_blocks()
    assert flow.main(["signoff"]) == 0
    out = capsys.readouterr().out
    assert ran == [("ldo_core", "netlist"), ("ldo_core", "sim"), ("ldo_core", "verdict"), ("toy_ref", "netlist"),
                   ("toy_ref", "sim"), ("ldo_core", "report"), ("toy_ref", "report")]
    assert "== toy_ref: its own section ==" in out
    project = _project(out)
    # One line a block, with its rows and targets met or not.
    lines = [ln for ln in project.splitlines() if ln.startswith("  ldo_core: ") or ln.startswith("  toy_ref: ")]
    assert len(lines) == 2
    assert lines[0].startswith("  ldo_core: ok") and "rows met: phase_margin" in lines[0]
    assert lines[1].startswith("  toy_ref: ok") and "design targets met: none; not met: toy_ref_iq (not met)" in lines[1]
    # One unmet list, holding the toy block's unmet design target with its figure, beside the rows.
    assert project.count("\nUNMET: ") == 1 and project.count("== UNMET: ") == 1
    unmet = project[project.index("\nUNMET: "):]
    (item,) = [ln for ln in unmet.splitlines() if "[design target]" in ln]
    assert "toy_ref_iq" in item and "70 µA at schematic:ss_125" in item
    assert "[binding row] vout_trimmed" in unmet and "[block] bandgap" in unmet
    # Built by the stubbed ldo_core's run; the project's list holds it no more.
    assert "ldo_core_netlist" not in unmet and "ldo_core_gds" in unmet
    # The target's table, with its derivation, calls the limit the project's.
    table = project[:project.index("== sign-off of each block")]
    assert "toy_ref_iq" in table and "61.9 µA = " not in table and "run full-c4b169e23338) = 61.9 µA" in table
    assert "specification's" not in table
    assert "gates hold for every block" in project


def test_block_all_is_the_same_as_no_block(two_blocks, capsys):
    two_blocks()
    assert flow.main(["--block", "all", "signoff"]) == 0
    assert _project(capsys.readouterr().out).count("\nUNMET: ") == 1


def test_signoff_of_one_block_runs_that_block_alone(two_blocks, capsys):
    ran = two_blocks()
    assert flow.main(["--block", "toy_ref", "signoff"]) == 0
    assert ran == [("toy_ref", "netlist"), ("toy_ref", "sim"), ("toy_ref", "report")]
    out = _project(capsys.readouterr().out)
    assert "not signed off in this run, so proving nothing here: ldo_core" in out
    assert "[design target] toy_ref_iq" in out


def test_a_met_target_leaves_the_unmet_list(two_blocks, capsys):
    two_blocks(iq=(20.0, 61.9, 30.0))
    assert flow.main(["signoff"]) == 0
    out = _project(capsys.readouterr().out)
    assert "[design target]" not in out and "design targets met: toy_ref_iq; not met: none" in out


@pytest.mark.parametrize("how", ["fails", "raises"])
def test_a_block_whose_report_fails_makes_signoff_exit_non_zero(two_blocks, capsys, how):
    two_blocks(report_ok=how != "fails", report_raises=how == "raises")
    assert flow.main(["signoff"]) != 0
    out = _project(capsys.readouterr().out)
    assert "  toy_ref: FAILED, 1 problem(s)" in out and "  ldo_core: ok" in out
    assert "== SIGN-OFF FAILED ==" in out and "toy_ref: its gates fail" in out
    assert ("the toy's own gate fails" if how == "fails" else "its report could not run: FileNotFoundError") in out


def test_the_first_blocks_failing_gates_fail_the_project_too(two_blocks, capsys):
    two_blocks(ldo_ok=False)
    assert flow.main(["signoff"]) != 0
    assert "  ldo_core: FAILED, 1 problem(s)" in capsys.readouterr().out


def test_a_failing_step_ends_signoff_non_zero_before_any_report(two_blocks, capsys):
    ran = two_blocks(fail_step="sim")
    assert flow.main(["signoff"]) != 0
    assert ran[-1] == ("toy_ref", "sim") and not any(step == "report" for _, step in ran)
    captured = capsys.readouterr()
    assert "abrail.flow --block toy_ref sim: FAILED: FlowError: the toy bench stopped" in captured.err
    assert "UNMET" not in captured.out


def test_a_step_the_toy_block_lacks_fails(two_blocks, capsys):
    two_blocks()
    assert flow.main(["--block", "toy_ref", "gds"]) != 0
    err = capsys.readouterr().err
    assert "the block toy_ref has no step 'gds'; its steps: netlist, sim, report, signoff" in err


def test_the_flow_lists_both_blocks_when_refusing_an_unknown_one(two_blocks, capsys):
    two_blocks()
    assert flow.main(["--block", "bandgap", "sim"]) != 0
    assert "registered blocks are: ldo_core, toy_ref" in capsys.readouterr().err


def test_a_step_and_the_report_of_one_block(two_blocks, capsys):
    ran = two_blocks()
    assert flow.main(["--block", "toy_ref", "netlist"]) == 0
    assert flow.main(["--block", "toy_ref", "sim"]) == 0
    assert flow.main(["--block", "toy_ref", "report"]) == 0
    assert ran == [("toy_ref", "netlist"), ("toy_ref", "sim"), ("toy_ref", "report")]
    assert "[design target] toy_ref_iq" in capsys.readouterr().out
    # The report of a block whose step has not run: its target is undecided, never met.
    (steps.out_dir("toy_ref") / "sim_schematic.json").unlink()
    assert flow.main(["--block", "toy_ref", "report"]) == 0
    out = capsys.readouterr().out
    assert "toy_ref_iq (undecided)" in out and "record 0: missing" in out


def test_the_projects_rows_come_from_every_block_that_measured_them():
    from abrail import report
    met = judge([Measurement("phase_margin", 60.0, "°", "a", "r")])
    missed = judge([Measurement("phase_margin", 40.0, "°", "b", "r")])
    none = judge([])
    for order in (1, -1):
        outcomes = dict([("one", BlockOutcome(ok=True, problems=[], verdicts=met, grid_status={"phase_margin": "met"})),
                         ("two", BlockOutcome(ok=True, problems=[], verdicts=missed))][::order])
        verdicts, grid, problems = report.project_rows(outcomes)
        pm = next(v for v in verdicts if v.row_id == "phase_margin")
        # The block that misses the row decides it, in either order; no grid status stands for it.
        assert pm.status is Status.NOT_MET and pm.worst == 40.0
        assert "phase_margin" not in grid and "two: no full-grid run" in problems
    outcomes = {"one": BlockOutcome(ok=True, problems=[], verdicts=met, grid_status={"phase_margin": "met"}),
                "two": BlockOutcome(ok=True, problems=[], verdicts=none)}
    verdicts, grid, problems = report.project_rows(outcomes)
    # A block that did not measure the row does not judge it.
    assert next(v for v in verdicts if v.row_id == "phase_margin").status is Status.MET
    assert grid == {"phase_margin": "met"} and problems == []


def test_an_outcome_checks_itself():
    with pytest.raises(ValueError, match="names its problems"):
        BlockOutcome(ok=False, problems=[])
    with pytest.raises(ValueError, match="exactly when"):
        BlockOutcome(ok=True, problems=["x"])
    with pytest.raises(ValueError, match="catalogue"):
        BlockOutcome(ok=True, problems=[], proven=frozenset({"not_an_item"}))
    with pytest.raises(ValueError, match="grid statuses"):
        BlockOutcome(ok=True, problems=[], grid_status={"phase_margin": "fine"})
    o = BlockOutcome(ok=False, problems=["a"], verdicts=list(judge([])))
    assert isinstance(o.problems, tuple) and isinstance(o.verdicts, tuple)
