"""The fixed list of planted faults, and the runner that proves each one is caught.

Each fault is a patch in tests/cases/faults/ that says in its first lines that it is a
deliberate test bug. The runner copies the sources, applies the patch to the copy, runs the
named gate there, and reports the fault caught only when that gate reaches a verdict and the
verdict fails: a patch that does not apply, a crashed step or a missing report is a miss.
The product holds no switch for any of them.
"""
from __future__ import annotations

import enum
import json
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path

from abrail.spec import row_by_id
from abrail.verdict import passes

PATCHES = Path(__file__).resolve().parent.parent / "tests" / "cases" / "faults"
# A watchdog only: a gate that runs this long in a copy has hung, and a hang is a miss.
WATCHDOG_S = 3600


class Gate(enum.Enum):
    SPEC_ROW = "specification row"
    LVS = "LVS"
    DRC = "DRC"


@dataclass(frozen=True)
class Fault:
    id: str          # the unmet list's catalogue id
    patch: str       # file name in tests/cases/faults/
    gate: Gate
    row: str = ""    # for a SPEC_ROW gate: the row whose figure must fail its limit
    quantity: str = ""  # the bench quantity that measures that row
    family: str = ""    # the bench family that measures it

    def __post_init__(self):
        if not self.patch.endswith(".patch"):
            raise ValueError(f"{self.id}: a fault is a .patch file")
        if (self.gate is Gate.SPEC_ROW) != bool(self.row and self.quantity and self.family):
            raise ValueError(f"{self.id}: a specification gate names its row and quantity, others none")

    @property
    def steps(self) -> tuple[tuple[str, ...], ...]:
        if self.gate is Gate.SPEC_ROW:
            return ("netlist",), ("sim", "--families", self.family)
        return ("gds",), (self.gate.value.lower(),)


FAULTS = (
    Fault("fault_c2_tenth", "c2_tenth.patch", Gate.SPEC_ROW, "phase_margin", "phase_margin", "loop"),
    Fault("fault_cascode_shorted", "cascode_shorted.patch", Gate.SPEC_ROW, "psr_10hz", "psr_10hz", "psr"),
    Fault("fault_device_missized", "pass_device_missized.patch", Gate.SPEC_ROW, "load_regulation",
          "load_regulation", "regulation"),
    Fault("fault_divider_tap_open", "divider_tap_open.patch", Gate.LVS),
    Fault("fault_net_shorted", "net_shorted.patch", Gate.LVS),
    Fault("fault_net_opened", "net_opened.patch", Gate.LVS),
    Fault("fault_wl_past_tolerance", "width_one_grid_step.patch", Gate.LVS),
    Fault("fault_ports_swapped", "ports_swapped.patch", Gate.LVS),
    Fault("fault_spacing_cut", "spacing_cut.patch", Gate.DRC),
)


def copy_sources(repo: Path, dest: Path) -> Path:
    """The files git knows (tracked, or untracked and not ignored), copied to dest."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard", "-z"], cwd=repo,
                            capture_output=True, check=True).stdout.decode().split("\0")
    for rel in filter(None, listed):
        src = repo / rel
        if src.is_file():
            (dest / rel).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(src, dest / rel)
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


def _run_steps(fault: Fault, tree: Path) -> list[tuple[str, int, str]]:
    env = dict(os.environ, PYTHONPATH=str(tree), PDK="ihp-sg13g2")
    out = []
    for step in fault.steps:
        proc = subprocess.run([sys.executable, "-m", "abrail.flow", *step], cwd=tree, env=env,
                              capture_output=True, text=True, timeout=WATCHDOG_S)
        text = (proc.stdout + proc.stderr).strip()
        (tree / f"{step[0]}.out").write_text(text + "\n")
        out.append((step[0], proc.returncode, text.splitlines()[-1] if text else ""))
        if proc.returncode != 0:
            break
    return out


def judge_fault(fault: Fault, tree: Path, steps: list[tuple[str, int, str]]) -> tuple[bool, str]:
    """Whether the gate ran to a verdict and failed, and what it saw."""
    build = tree / "build" / "ldo_core"
    if fault.gate is Gate.SPEC_ROW:
        if any(rc != 0 for _, rc, _ in steps):
            return False, f"a step crashed before a verdict: {steps[-1]}"
        sim = json.loads((build / "sim_schematic.json").read_text())
        row = row_by_id(fault.row)
        figures = [r for r in sim["readings"] if r["quantity"] == fault.quantity]
        if not figures:
            return False, f"no figure of {fault.quantity}"
        failing = [r for r in figures if not passes(row, Decimal(repr(r["value"])))]
        if not failing:
            worst = max(figures, key=lambda r: r["value"]) if row.sense.value == "at_most" else min(figures, key=lambda r: r["value"])
            return False, f"{fault.row} still within {row.limit_text()}: worst {worst['value']:.4g} at {worst['condition']}"
        f = failing[0]
        return True, (f"{fault.row} fails {row.limit_text()} at {len(failing)} of {len(figures)} conditions, "
                      f"e.g. {f['value']:.4g} {f['unit']} at {f['condition']}")
    report = build / ("lvs.json" if fault.gate is Gate.LVS else "drc.json")
    if not report.is_file():
        return False, f"no {fault.gate.value} report: {steps[-1] if steps else 'no step ran'}"
    data = json.loads(report.read_text())
    if fault.gate is Gate.DRC:
        if data["passed"] or not data["violations"]:
            return False, "DRC passed"
        return True, f"DRC violations {data['violations']}"
    failed = {k: v for k, v in data.items() if not v["passed"]}
    if not failed:
        return False, "LVS matched"
    if any(not v["circuits"] for v in failed.values()):
        return False, f"LVS gave no circuit verdict: {failed}"
    return True, "; ".join(f"{k}: {v['summary']}" for k, v in failed.items())


def run_fault(fault: Fault, repo: Path, work: Path) -> dict:
    tree = copy_sources(repo, work / fault.id)
    problem = apply_patch(PATCHES / fault.patch, tree)
    if problem:
        return {"id": fault.id, "gate": fault.gate.value, "caught": False, "detail": problem}
    steps = _run_steps(fault, tree)
    caught, detail = judge_fault(fault, tree, steps)
    return {"id": fault.id, "gate": fault.gate.value, "caught": caught, "detail": detail,
            "copy": str(tree)}


def run_all(repo: Path, work: Path) -> list[dict]:
    return [run_fault(f, repo, work) for f in FAULTS]
