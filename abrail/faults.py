"""The fixed list of planted faults, and the runner that proves each one is caught by the gate
that must catch it, with the evidence it must produce.

Each fault is a patch in tests/cases/faults/ that says in its first lines that it is a
deliberate test bug. The runner copies the sources, applies the patch to the copy, runs the
gate's steps there and reads the gate's report. A fault counts as caught only when
- the gate reached a verdict and the verdict fails (a patch that does not apply, a crashed
  step or a missing report is a miss);
- the failure is the one the fault must cause: the named row of the specification falls
  outside its limit, the named design target of the project (abrail.targets) falls outside its
  limit, LVS reports the named device, net or pin, DRC reports the named rule;
- a control copy, made from the same sources without a patch and run through the same steps
  in the same run, passes that gate: the block's own sign-off records serve as the control when
  their stamps (abrail.stamps) show that the sign-off ran every step the control runs, on
  today's sources, each from the files the step before wrote (control_from_signoff); otherwise a
  copy without a patch runs them;
- for a fault that LVS alone must catch (a W or L off by one grid step, two ports swapped),
  DRC is clean on the fault's copy and every binding row of the specification is within its
  limit on the copy's extracted netlist, as on the control's. Where that netlist is byte for
  byte the one the sign-off simulated (ports swapped in the CDL alone leave the layout as it
  is), the copy reads the sign-off's runs of it again, each deck byte for byte the copy's own
  but for the netlist's path, instead of running them (`pexsim --runs-of`).
Each fault is planted in one block (abrail.blocks.registry) and its steps run there with
`--block <block>`; the control copy runs the steps of every block that has a fault in the run.
The product holds no switch for any of them.
"""
from __future__ import annotations

import enum
import json
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from abrail import stamps
from abrail.flows.drc import table_problems
from abrail.flows.drc_deck import KitDeckError, kit_deck
from abrail.sim.characterize import ALL_FAMILIES
from abrail.spec import RowKind, SpecRow, row_by_id
from abrail.steps import record_plan
from abrail.targets import judge_target as judge_target_over
from abrail.verdict import badness, passes

PATCHES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "faults"
# The block a fault is planted in unless it names another.
BLOCK = "ldo_core"
# A hang guard only: the slowest step of a copy (the extracted netlist's benches) takes about
# two minutes on two cores; a step that runs this long has hung, and a hang is a miss.
WATCHDOG_S = 3600
# The bench families that measure the binding rows, with their second readings; the other
# families measure stretch rows.
BINDING_FAMILIES = "loop,psr,regulation,second"


class Gate(enum.Enum):
    SPEC_ROW = "specification row"
    DESIGN_TARGET = "design target"
    LVS = "LVS"
    DRC = "DRC"


class Verdict(enum.Enum):
    PASSED = "passed"
    FAILED = "failed"
    NO_VERDICT = "no verdict"


@dataclass(frozen=True)
class GateResult:
    """What one gate said of one copy: its verdict, whether the failure the fault must cause
    was among what it reported, and what it saw."""
    verdict: Verdict
    evidence_found: bool
    detail: str

    def __post_init__(self):
        if self.evidence_found and self.verdict is not Verdict.FAILED:
            raise ValueError("evidence of a fault is found only in a failing verdict")

    def record(self) -> dict:
        return {"verdict": self.verdict.value, "evidence_found": self.evidence_found, "detail": self.detail}


@dataclass(frozen=True)
class RowEvidence:
    """The row whose figure must fall outside its limit, the bench quantity that measures it on
    the schematic and the bench family that runs it."""
    row: str
    quantity: str
    family: str

    gate = Gate.SPEC_ROW

    def describe(self) -> str:
        return f"the row {self.row} outside {row_by_id(self.row).limit_text()}"


@dataclass(frozen=True)
class TargetEvidence:
    """The project's design target (abrail.targets, declared by the fault's block in the
    registry) whose figure must fall outside its limit at some condition that the block's
    schematic sim record asked for, and the steps of that block that write the record."""
    target: str
    steps: tuple[tuple[str, ...], ...] = (("netlist",), ("sim",))

    gate = Gate.DESIGN_TARGET

    def __post_init__(self):
        if not self.target or not self.steps or not all(s and s[0] for s in self.steps):
            raise ValueError("target evidence names its design target and the steps that write the record")

    def describe(self) -> str:
        return f"the project's design target {self.target} outside its limit"


@dataclass(frozen=True)
class LvsEvidence:
    """What LVS must report: in the named run (the block alone, or the wrapper that calls it by
    position), an item of one of `kinds` whose name, on either side, is one of `names`."""
    run: str
    kinds: tuple[str, ...]
    names: tuple[str, ...]

    gate = Gate.LVS

    def __post_init__(self):
        if self.run not in LVS_RUNS:
            raise ValueError(f"{self.run!r}: LVS runs are {LVS_RUNS}")
        if not self.kinds or not self.names or any(n != n.upper() for n in self.names):
            raise ValueError("LVS evidence names its kinds and its names, upper case as the deck writes them")

    def describe(self) -> str:
        return f"LVS of the {self.run} reports a {' or '.join(self.kinds)} named {' or '.join(self.names)}"


@dataclass(frozen=True)
class DrcEvidence:
    rule: str

    gate = Gate.DRC

    def describe(self) -> str:
        return f"DRC reports rule {self.rule}"


LVS_RUNS = ("block", "wrapper")
Evidence = RowEvidence | TargetEvidence | LvsEvidence | DrcEvidence


@dataclass(frozen=True)
class Fault:
    id: str             # unique in the list
    catalogue: str | None  # the unmet list's catalogue item this fault stands for; None for a
                           # fault that the project plants beyond the specification's list
    patch: str          # file name in tests/cases/faults/
    evidence: Evidence
    lvs_alone: bool = False  # also shown to pass DRC and the specification rows
    block: str = BLOCK       # the registered block it is planted in

    def __post_init__(self):
        if not self.patch.endswith(".patch"):
            raise ValueError(f"{self.id}: a fault is a .patch file")
        if not self.block:
            raise ValueError(f"{self.id}: a fault names the block it is planted in")
        if self.lvs_alone and self.evidence.gate is not Gate.LVS:
            raise ValueError(f"{self.id}: only an LVS fault can be one that LVS alone catches")

    @property
    def gate(self) -> Gate:
        return self.evidence.gate

    @property
    def steps(self) -> tuple[tuple[str, ...], ...]:
        if isinstance(self.evidence, RowEvidence):
            return ("netlist",), ("sim", "--families", f"{self.evidence.family},second")
        if isinstance(self.evidence, TargetEvidence):
            return self.evidence.steps
        if self.lvs_alone:
            return ("gds",), ("lvs",), ("drc",), ("pex",), ("pexsim", "--families", BINDING_FAMILIES)
        return ("gds",), (self.gate.value.lower(),)


_CASC = LvsEvidence("block", ("device",), ("N_CASC1",))
# The bandgap's faults and their control run the same benches, so that one record holds both
# gates: over temperature at typical (the reference window) and the start-up at the slow MOS
# corner, where a core without its start-up device rests at zero at -40 degC.
_BANDGAP_STEPS = (("netlist",), ("sim", "--benches", "temperature,startup", "--corners", "tt_typ_typ,ss_typ_typ"))
FAULTS = (
    Fault("fault_c2_tenth", "fault_c2_tenth", "c2_tenth.patch", RowEvidence("phase_margin", "phase_margin", "loop")),
    Fault("fault_cascode_shorted", "fault_cascode_shorted", "cascode_shorted.patch",
          RowEvidence("psr_10hz", "psr_10hz", "psr")),
    Fault("fault_device_missized", "fault_device_missized", "pass_device_missized.patch",
          RowEvidence("load_regulation", "load_regulation", "regulation")),
    Fault("fault_divider_tap_open", "fault_divider_tap_open", "divider_tap_open.patch",
          LvsEvidence("block", ("net",), ("FB",))),
    # rt1 wired to rt2 merges two nets of the divider; the comparer may name either net or a
    # segment on them (the segments are alike, so which one it pairs off is its choice).
    Fault("fault_net_shorted", "fault_net_shorted", "net_shorted.patch",
          LvsEvidence("block", ("net", "device"), ("RT1", "RT2", "TOP1", "TOP2", "TOP3"))),
    Fault("fault_net_opened", "fault_net_opened", "net_opened.patch", LvsEvidence("block", ("net",), ("TAIL",))),
    Fault("fault_w_wider", "fault_wl_past_tolerance", "w_one_grid_step_wider.patch", _CASC, lvs_alone=True),
    Fault("fault_w_narrower", "fault_wl_past_tolerance", "w_one_grid_step_narrower.patch", _CASC, lvs_alone=True),
    Fault("fault_l_longer", "fault_wl_past_tolerance", "l_one_grid_step_longer.patch", _CASC, lvs_alone=True),
    Fault("fault_l_shorter", "fault_wl_past_tolerance", "l_one_grid_step_shorter.patch", _CASC, lvs_alone=True),
    # The deck matches top-level pins by name: only the wrapper, which calls the block by
    # position, sees the swap.
    Fault("fault_ports_swapped", "fault_ports_swapped", "ports_swapped.patch",
          LvsEvidence("wrapper", ("pin",), ("VREF", "IBIAS")), lvs_alone=True),
    Fault("fault_spacing_cut", "fault_spacing_cut", "spacing_cut.patch", DrcEvidence("M3.b")),
    # A front-end rule beside the back-end one: a run that leaves the kit's front-end tables out
    # (run_drc.py's --no_feol, the shared case c-drc-feol) reports no Cnt.a.
    Fault("fault_contact_narrowed", None, "contact_narrowed.patch", DrcEvidence("Cnt.a")),
    # Until the regulator joins the bandgap and ldo_core, the output-voltage row is judged through
    # the bandgap's reference window, derived from it; a 1:1 npn pair leaves no delta-VBE.
    Fault("fault_npn_ratio_1to1", "fault_npn_ratio_1to1", "npn_ratio_1to1.patch",
          TargetEvidence("bandgap_reference_window", _BANDGAP_STEPS), block="bandgap"),
    # Without its start-up device the core rests at zero after a VIN ramp at the slow MOS corner
    # and -40 degC (in a run of every corner and temperature on a copy, at every ss and sf corner
    # at -40 degC: 30 of 1,080 ramps ended within 1 mV of zero).
    Fault("fault_startup_removed", None, "startup_removed.patch",
          TargetEvidence("bandgap_startup_vref", _BANDGAP_STEPS), block="bandgap"),
)
FAULT_IDS = tuple(f.id for f in FAULTS)
assert len(set(FAULT_IDS)) == len(FAULT_IDS), "fault ids are unique"


def of_block(block: str, faults: tuple[Fault, ...] = FAULTS) -> tuple[Fault, ...]:
    """The faults planted in one block, in the list's order."""
    return tuple(f for f in faults if f.block == block)


def copy_sources(repo: Path, dest: Path) -> Path:
    """The files git knows (tracked, or untracked and not ignored), copied to dest."""
    for rel in stamps.source_files(repo):
        (dest / rel).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(repo / rel, dest / rel)
    return dest


def apply_patch(patch: Path, tree: Path) -> str | None:
    """Apply a patch to a copy; the reason it failed, or None."""
    if not patch.is_file():
        return f"{patch}: missing"
    head = "".join(patch.read_text().splitlines(keepends=True)[:5]).lower()
    if "deliberate test bug" not in head:
        return f"{patch.name} does not say in its first lines that it is a deliberate test bug"
    proc = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=tree,
                          capture_output=True, text=True)
    return None if proc.returncode == 0 else f"patch did not apply: {proc.stdout.strip()} {proc.stderr.strip()}"


def run_steps(steps: tuple[tuple[str, ...], ...], tree: Path, block: str) -> list[tuple[str, int, str]]:
    """Run one block's flow steps in a copy, in order; (step, exit code, last line) of each step
    run. A failing step still lets the next run (a failing LVS or DRC step is a verdict, and the
    following steps are the other gates)."""
    env = dict(os.environ, PYTHONPATH=str(tree), PDK="ihp-sg13g2")
    out = []
    for step in steps:
        try:
            proc = subprocess.run([sys.executable, "-m", "abrail.flow", "--block", block, *step], cwd=tree,
                                  env=env, capture_output=True, text=True, timeout=WATCHDOG_S)
            code, text = proc.returncode, (proc.stdout + proc.stderr).strip()
        except subprocess.TimeoutExpired:
            code, text = -1, f"hung past the {WATCHDOG_S} s guard"
        (tree / f"{block}.{step[0]}.out").write_text(text + "\n")
        out.append((step[0], code, text.splitlines()[-1] if text else ""))
    return out


# ----------------------------------------------------------------------------- the gates

def _load(path: Path) -> dict | None:
    return json.loads(path.read_text()) if path.is_file() else None


def worst_figure(row: SpecRow, readings: list[dict]) -> dict:
    """The reading of a row's quantity that is worst against its limit; on a tie the first."""
    if not readings:
        raise ValueError(f"{row.id}: no reading to take the worst of")
    worst = readings[0]
    for r in readings[1:]:
        if badness(row, Decimal(repr(r["value"]))) > badness(row, Decimal(repr(worst["value"]))):
            worst = r
    return worst


def judge_row(evidence: RowEvidence, build: Path) -> GateResult:
    """The schematic's figures of the row's quantity against its limit, at every condition (or
    supply, for a figure read once a corner and input voltage) the record asked for."""
    from abrail.report import FAMILY_OF_QUANTITY, PER_SUPPLY_QUANTITIES
    sim = _load(build / "sim_schematic.json")
    if sim is None:
        return GateResult(Verdict.NO_VERDICT, False, "no schematic simulation record")
    row = row_by_id(evidence.row)
    figures = [r for r in sim["readings"] if r["quantity"] == evidence.quantity]
    plan, supplies = record_plan(sim)
    family = FAMILY_OF_QUANTITY.get(evidence.quantity)
    asked = [label for label, fams in (supplies if evidence.quantity in PER_SUPPLY_QUANTITIES else plan).items()
             if family is None or family in fams]
    absent = sorted(set(asked) - {r["condition"] for r in figures})
    if not figures or absent:
        return GateResult(Verdict.NO_VERDICT, False, f"no figure of {evidence.quantity} at "
                                                      f"{', '.join(absent) or 'any condition'}")
    failing = [r for r in figures if not passes(row, Decimal(repr(r["value"])))]
    worst = worst_figure(row, figures)
    text = f"worst {worst['value']:.4g} {worst['unit']} at {worst['condition']}"
    if not failing:
        return GateResult(Verdict.PASSED, False, f"{evidence.row} within {row.limit_text()} at all "
                                                 f"{len(figures)} conditions: {text}")
    return GateResult(Verdict.FAILED, True, f"{evidence.row} outside {row.limit_text()} at {len(failing)} "
                                            f"of {len(figures)} conditions: {text}")


def judge_target(evidence: TargetEvidence, build: Path, block: str) -> GateResult:
    """The design target over the block's schematic sim record: failed with its evidence when
    its figure lies outside its limit at some condition the record asked for, no verdict when
    the record is missing or garbled, the target is not the block's, or any asked condition
    lacks a decided figure."""
    from abrail.blocks import registry  # the registry reaches this module through the blocks' steps
    try:
        target = registry.target_by_id(evidence.target)
    except LookupError as exc:
        return GateResult(Verdict.NO_VERDICT, False, str(exc))
    if target.block != block:
        return GateResult(Verdict.NO_VERDICT, False, f"{target.id} is a target of {target.block}, not of {block}")
    try:
        sim = _load(build / "sim_schematic.json")
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        return GateResult(Verdict.NO_VERDICT, False, f"the schematic simulation record is garbled: {exc}")
    if sim is None:
        return GateResult(Verdict.NO_VERDICT, False, "no schematic simulation record")
    v = judge_target_over(target, [sim])
    if v.undecided:
        return GateResult(Verdict.NO_VERDICT, False, f"{target.id} undecided: {'; '.join(v.undecided)}")
    text = f"worst {v.figure_text()} at {v.condition}"
    if not v.failing:
        return GateResult(Verdict.PASSED, False, f"{target.id} within {target.limit_text()} at all "
                                                 f"{len(v.judged)} conditions: {text}")
    return GateResult(Verdict.FAILED, True, f"{target.id} outside {target.limit_text()} at {len(v.failing)} "
                                            f"of {len(v.judged)} conditions: {text}")


def judge_lvs(evidence: LvsEvidence | None, build: Path) -> GateResult:
    """Both LVS runs; with evidence, whether the named run reports the named item."""
    data = _load(build / "lvs.json")
    if data is None:
        return GateResult(Verdict.NO_VERDICT, False, "no LVS report")
    runs = {k: data.get(k) for k in LVS_RUNS}
    unread = [k for k, v in runs.items() if not v or not v.get("circuits")]
    if unread:
        return GateResult(Verdict.NO_VERDICT, False, f"LVS gave no circuit verdict in the {', '.join(unread)} run")
    failed = {k: v for k, v in runs.items() if not v["passed"]}
    if not failed:
        return GateResult(Verdict.PASSED, False, "both runs match")
    detail = "; ".join(f"{k}: {v['summary']}" for k, v in failed.items())
    if evidence is None:
        return GateResult(Verdict.FAILED, False, detail)
    named = set(evidence.names)
    hits = [m for m in runs[evidence.run].get("mismatches", [])
            if m["kind"] in evidence.kinds and named & {n.upper() for n in (m["layout"], m["schematic"]) if n}]
    if hits:
        h = hits[0]
        return GateResult(Verdict.FAILED, True, f"{evidence.run}: {h['kind']} {h['layout'] or '-'} / "
                                                f"{h['schematic'] or '-'} {h['status']}; {detail}")
    return GateResult(Verdict.FAILED, False, f"not the evidence asked for ({evidence.describe()}): {detail}")


def judge_drc(evidence: DrcEvidence | None, build: Path) -> GateResult:
    """The DRC record of a copy, its rule tables held here against the kit's full deck too (the
    copy's own parser may be the one planted with a fault)."""
    data = _load(build / "drc.json")
    if data is None:
        return GateResult(Verdict.NO_VERDICT, False, "no DRC report")
    if data.get("problems") or not data.get("rules_checked"):
        return GateResult(Verdict.NO_VERDICT, False, f"DRC did not run to a verdict: {data.get('problems')}")
    try:
        partial = table_problems(data.get("rules") or [], kit_deck())
    except KitDeckError as exc:
        partial = [f"the kit's DRC deck cannot be read: {exc}"]
    if partial:
        return GateResult(Verdict.NO_VERDICT, False, f"DRC did not run the kit's full deck: {partial}")
    if data["passed"] and not data["violations"]:
        return GateResult(Verdict.PASSED, False, f"clean, {data['rules_checked']} rules checked")
    detail = f"violations {data['violations']}"
    if evidence is None:
        return GateResult(Verdict.FAILED, False, detail)
    if data["violations"].get(evidence.rule, 0) > 0:
        return GateResult(Verdict.FAILED, True, detail)
    return GateResult(Verdict.FAILED, False, f"not the evidence asked for ({evidence.describe()}): {detail}")


def judge_binding_rows(build: Path) -> GateResult:
    """Every binding row's figures on the extracted netlist, each decided and within its limit."""
    from abrail.report import measurements_of  # the verdict's own reading of a record
    sim = _load(build / "sim_extracted.json")
    if sim is None:
        return GateResult(Verdict.NO_VERDICT, False, "no extracted-netlist simulation record")
    measurements, expected = measurements_of(sim)
    binding = [r for r in expected if row_by_id(r).kind is RowKind.BINDING]
    if not binding:
        return GateResult(Verdict.NO_VERDICT, False, "no binding row was measured")
    outside = []
    for row_id in binding:
        row = row_by_id(row_id)
        by_condition = {m.condition: m for m in measurements if m.row_id == row_id}
        for cond in expected[row_id]:
            m = by_condition.get(cond)
            if m is None:
                return GateResult(Verdict.NO_VERDICT, False, f"{row_id}: no figure at {cond}")
            if m.value is None or not passes(row, m.exact):
                outside.append(f"{row_id} at {cond}: {m.value if m.value is not None else m.note}")
            elif m.unconfirmed:
                # Inside its limit on one reading only: not shown to pass.
                return GateResult(Verdict.NO_VERDICT, False, f"{row_id} at {cond}: no second reading: {m.unconfirmed}")
    if outside:
        return GateResult(Verdict.FAILED, False, "; ".join(outside))
    return GateResult(Verdict.PASSED, False, f"{', '.join(binding)} within their limits on the extracted netlist")


def judge_gate(fault: Fault, build: Path) -> GateResult:
    ev = fault.evidence
    if isinstance(ev, RowEvidence):
        return judge_row(ev, build)
    if isinstance(ev, TargetEvidence):
        return judge_target(ev, build, fault.block)
    if isinstance(ev, LvsEvidence):
        return judge_lvs(ev, build)
    return judge_drc(ev, build)


def judge_fault(fault: Fault, build: Path, control: Path) -> dict:
    """The fault's record: its gate on the copy and on the control, and for a fault that LVS
    alone must catch, DRC and the binding rows on the copy."""
    gate = judge_gate(fault, build)
    control_gate = judge_gate(fault, control)
    others = {}
    if fault.lvs_alone:
        others = {"DRC": judge_drc(None, build), "binding rows": judge_binding_rows(build)}
    reasons = []
    if gate.verdict is not Verdict.FAILED:
        reasons.append(f"the {fault.gate.value} gate {gate.verdict.value}")
    elif not gate.evidence_found:
        reasons.append("the gate failed without the evidence asked for")
    if control_gate.verdict is not Verdict.PASSED:
        reasons.append(f"the control copy's {fault.gate.value} gate {control_gate.verdict.value}")
    reasons += [f"{name} on the copy {r.verdict.value}, not passed" for name, r in others.items()
                if r.verdict is not Verdict.PASSED]
    return {"id": fault.id, "catalogue": fault.catalogue, "patch": fault.patch, "gate": fault.gate.value,
            "evidence": fault.evidence.describe(), "lvs_alone": fault.lvs_alone,
            "caught": not reasons, "why_not": reasons, "on_copy": gate.record(),
            "on_control": control_gate.record(), "other_gates_on_copy": {k: v.record() for k, v in others.items()}}


# ----------------------------------------------------------------------------- the runner

def control_steps(faults: tuple[Fault, ...] = FAULTS) -> dict[str, tuple[tuple[str, ...], ...]]:
    """Block -> the steps its faults run, each once, for every block that has a fault: the
    schematic benches once with the union of the rows' bench families, then every other step
    in the order the faults first name it."""
    out: dict[str, tuple[tuple[str, ...], ...]] = {}
    for block in dict.fromkeys(f.block for f in faults):
        mine = of_block(block, faults)
        families = sorted({f.evidence.family for f in mine if isinstance(f.evidence, RowEvidence)})
        steps: list[tuple[str, ...]] = []
        if families:
            steps += [("netlist",), ("sim", "--families", ",".join([*families, "second"]))]
        for f in mine:
            if not isinstance(f.evidence, RowEvidence):
                steps += [s for s in f.steps if s not in steps]
        out[block] = tuple(steps)
    return out


def build_of(tree: Path, block: str) -> Path:
    return tree / "build" / block


def _step_options(step: tuple[str, ...]) -> tuple[str, dict[str, str]]:
    """("sim", "--families", "loop,second") -> ("sim", {"families": "loop,second"})."""
    name, rest = step[0], step[1:]
    if len(rest) % 2 or not all(k.startswith("--") for k in rest[::2]):
        raise ValueError(f"{' '.join(step)}: a step's options come in pairs")
    return name, {k[2:]: v for k, v in zip(rest[::2], rest[1::2])}


def covers(given: dict[str, str], wanted: dict[str, str]) -> bool:
    """Whether a run of a step with the options `given` measured all that a run with `wanted`
    measures, the same way: the same options, except that a run of more bench families covers
    one of fewer (a family's decks and readings are the same whichever others run beside it,
    abrail.sim.characterize; no option is every family)."""
    every = ",".join(sorted(f.value for f in ALL_FAMILIES))

    def families(options: dict[str, str]) -> set[str]:
        return set(options.get("families", every).split(","))

    def others(options: dict[str, str]) -> dict[str, str]:
        return {k: v for k, v in options.items() if k != "families"}

    return families(wanted) <= families(given) and others(wanted) == others(given)


def control_from_signoff(repo: Path, block: str, steps: tuple[tuple[str, ...], ...]) -> tuple[list, str]:
    """The stamps of the block's sign-off that stand for the control's steps (abrail.stamps), in
    the block's sign-off order, and "" when they do; else [] and why not: a step not stamped
    (never run, failed or crashed), run with less than the control runs, stamped from other
    sources than today's, or a record it wrote changed or not the one the next step started from."""
    from abrail.blocks import registry  # the registry reaches this module through the blocks' steps
    sources = stamps.source_hash(repo)
    if sources is None:
        return [], f"{repo} is not a git work tree, so its sources have no hash"
    order = registry.get(block).signoff
    build = build_of(repo, block)
    found = []
    for step in steps:
        name, wanted = _step_options(step)
        stamp = stamps.load(build, name)
        if stamp is None or name not in order:
            return [], f"the sign-off of {block} has no stamp of its {name} step"
        if not covers(dict(stamp.options), wanted):
            given = " ".join(f"--{k} {v}" for k, v in stamp.options.items()) or "no options"
            return [], f"the sign-off's {name} step of {block} ran with {given}, which does not cover {' '.join(step)}"
        found.append(stamp)
    found.sort(key=lambda st: order.index(st.step))
    problems = stamps.chain_problems(build, found, sources)
    return ([], "; ".join(problems)) if problems else (found, "")


def take_signoff_records(repo: Path, block: str, found: list, tree: Path) -> list[list]:
    """The records (.json) the stamped steps wrote, copied into the control's tree, each checked
    against its stamp as it is read; a line of the control's steps for each stamped step."""
    src, dest = build_of(repo, block), build_of(tree, block)
    dest.mkdir(parents=True, exist_ok=True)
    steps = []
    for stamp in found:
        for name, digest in stamp.wrote.items():
            if name.endswith(".json"):
                (dest / name).write_bytes(stamps.read_as_stamped(src / name, digest))
        options = " ".join(f"--{k} {v}" for k, v in stamp.options.items())
        steps.append([block, stamp.step, 0, f"the sign-off's {' '.join(filter(None, (stamp.step, options)))}, "
                                           f"from sources {stamp.sources[:12]}"])
    return steps


def signoff_control(repo: Path, work: Path, faults: tuple[Fault, ...] = FAULTS) -> dict:
    """The control's record as far as the sign-off's own records stand for it: for each block
    that has a fault here, its records where their stamps stand for the control's steps
    (control_from_signoff), else why not; those blocks are left to a copy (run_control_copy)."""
    tree = work / "control"
    tree.mkdir(parents=True)
    steps, signoff, why_a_copy = [], {}, {}
    for block, block_steps in control_steps(faults).items():
        found, why = control_from_signoff(repo, block, block_steps)
        if found:
            signoff[block] = found[0].sources
            steps += take_signoff_records(repo, block, found, tree)
        else:
            why_a_copy[block] = why
    return {"copy": str(tree), "steps": steps, "signoff": signoff, "why_a_copy": why_a_copy}


def run_control_copy(repo: Path, control: dict, faults: tuple[Fault, ...] = FAULTS) -> list[list]:
    """The control's steps of the blocks the sign-off's records do not stand for, run on a copy
    of the sources without a patch (the control's own tree)."""
    tree = copy_sources(repo, Path(control["copy"]))
    by_block = control_steps(faults)
    return [[block, *s] for block in control["why_a_copy"] for s in run_steps(by_block[block], tree, block)]


def reading_runs_of(steps: tuple[tuple[str, ...], ...], build: Path | None) -> tuple[tuple[str, ...], ...]:
    """The steps, the extracted netlist's benches told to read again the runs that `build` (the
    sign-off's folder of the block) kept of a netlist byte for byte the copy's (step_pexsim)."""
    if build is None:
        return steps
    return tuple((*s, "--runs-of", str(build)) if s[0] == "pexsim" else s for s in steps)


def plant_and_run(fault: Fault, repo: Path, work: Path, runs_of: Path | None = None) -> tuple[Path, str | None, list]:
    """The fault's copy, why its patch did not apply (or None), and the steps run there; with
    runs_of, its extracted netlist's benches read the runs kept there again (reading_runs_of)."""
    tree = copy_sources(repo, work / fault.id)
    problem = apply_patch(PATCHES / fault.patch, tree)
    return tree, problem, [] if problem else run_steps(reading_runs_of(fault.steps, runs_of), tree, fault.block)


def fault_record(fault: Fault, tree: Path, problem: str | None, steps: list, control: Path) -> dict:
    """The fault's record, judged against the control copy `control` (its tree)."""
    if problem:
        return {"id": fault.id, "block": fault.block, "catalogue": fault.catalogue, "patch": fault.patch,
                "gate": fault.gate.value, "evidence": fault.evidence.describe(), "lvs_alone": fault.lvs_alone,
                "caught": False, "why_not": [problem], "copy": str(tree)}
    record = judge_fault(fault, build_of(tree, fault.block), build_of(control, fault.block))
    if record["on_copy"]["verdict"] == Verdict.NO_VERDICT.value:
        # Why the gate had nothing to read: each step's exit code and last line on the copy.
        record["why_not"].append("steps on the copy: " + "; ".join(f"{name} exit {code}: {last or '(no output)'}"
                                                                  for name, code, last in steps))
    return dict(record, block=fault.block, copy=str(tree), steps=[list(s) for s in steps])


# The steps that take longest, longest first: the extracted netlist's benches, DRC (one thread),
# the schematic's benches. Copies start in that order, so that the last to end is a short one and
# no core idles while one long copy runs on alone.
SLOW_STEPS = ("pexsim", "drc", "sim")


def longest_first(faults: tuple[Fault, ...]) -> list[Fault]:
    """The faults in the order their copies start: by the slowest step each runs, in the list's
    order among equals."""
    def rank(f: Fault) -> int:
        names = {s[0] for s in f.steps}
        return next((i for i, name in enumerate(SLOW_STEPS) if name in names), len(SLOW_STEPS))
    return sorted(faults, key=rank)


def run_all(repo: Path, work: Path, parallel: int = 1, faults: tuple[Fault, ...] = FAULTS) -> dict:
    """The control and every fault given, `parallel` copies at a time (each step a process of
    its own: most are single-threaded), the longest first, then each fault judged against the
    control: the sign-off's own records where their stamps stand for the control's steps, else
    a copy without a patch that runs them (first, as it runs every step). Where the sign-off
    stands for the control, a copy whose extracted netlist is byte for byte the sign-off's reads
    the sign-off's runs of it again instead of running them (step_pexsim)."""
    control = signoff_control(repo, work, faults)
    with ThreadPoolExecutor(max_workers=max(1, parallel)) as pool:
        control_job = pool.submit(run_control_copy, repo, control, faults) if control["why_a_copy"] else None
        jobs = {f.id: pool.submit(plant_and_run, f, repo, work,
                                  build_of(repo, f.block) if f.block in control["signoff"] else None)
                for f in longest_first(faults)}
        if control_job is not None:
            control["steps"] += control_job.result()
        runs = [jobs[f.id].result() for f in faults]
    control_tree = Path(control["copy"])
    return {"list": [f.id for f in faults], "control": control,
            "faults": [fault_record(f, *run, control_tree) for f, run in zip(faults, runs)]}


# ----------------------------------------------------------------------------- the record

def record_problems(data: object, block: str = BLOCK) -> list[str]:
    """Why a block's faults record cannot stand: not the fixed list of the faults planted in
    that block exactly once each, no control run (neither the sign-off's records nor a copy named
    for the block), a fault missed, or a fault caught without its evidence. Empty when every
    fault is caught."""
    if not isinstance(data, dict) or not data:
        return ["the faults record is empty or not a record"]
    fixed = of_block(block)
    ids_fixed = [f.id for f in fixed]
    problems = []
    if data.get("list") != ids_fixed:
        problems.append(f"the record's list {data.get('list')} is not the fixed list {ids_fixed}")
    control = data.get("control")
    if not isinstance(control, dict) or not control.get("steps"):
        problems.append("no control run of the unpatched copy")
    elif block not in (control.get("signoff") or {}) and block not in (control.get("why_a_copy") or {}):
        problems.append(f"the control names neither the sign-off's records of {block} nor the copy that ran for it")
    records = data.get("faults")
    if not isinstance(records, list):
        return problems + ["the record holds no list of faults"]
    ids = [r.get("id") for r in records if isinstance(r, dict)]
    for fid in ids_fixed:
        n = ids.count(fid)
        if n != 1:
            problems.append(f"{fid} appears {n} times, not once")
    problems += [f"{fid} is not a fault of the fixed list" for fid in ids if fid not in ids_fixed]
    for r in records:
        if not isinstance(r, dict) or r.get("id") not in ids_fixed:
            continue
        fault = fixed[ids_fixed.index(r["id"])]
        problems += [f"{fault.id}: {p}" for p in _fault_record_problems(fault, r)]
    return problems


def _fault_record_problems(fault: Fault, r: dict) -> list[str]:
    if r.get("why_not"):
        return [f"not caught: {'; '.join(r['why_not'])}"]
    if r.get("caught") is not True:
        return ["not marked caught"]
    on_copy, on_control = r.get("on_copy") or {}, r.get("on_control") or {}
    problems = []
    if on_copy.get("verdict") != Verdict.FAILED.value or on_copy.get("evidence_found") is not True:
        problems.append(f"the copy's gate shows no evidence ({fault.evidence.describe()})")
    if on_control.get("verdict") != Verdict.PASSED.value:
        problems.append("the control copy did not pass the gate")
    if r.get("evidence") != fault.evidence.describe():
        problems.append(f"caught by other evidence than {fault.evidence.describe()!r}")
    others = r.get("other_gates_on_copy") or {}
    if fault.lvs_alone and {k: v.get("verdict") for k, v in others.items()} != {
            "DRC": Verdict.PASSED.value, "binding rows": Verdict.PASSED.value}:
        problems.append("not shown to pass DRC and the binding rows, so not caught by LVS alone")
    return problems


def caught_catalogue_items(data: object, block: str = BLOCK) -> frozenset[str]:
    """Catalogue items whose every fault planted in the block the record shows caught (none when
    the record fails)."""
    if record_problems(data, block):
        return frozenset()
    return frozenset(f.catalogue for f in of_block(block) if f.catalogue is not None)
