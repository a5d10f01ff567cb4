"""What the flow steps of every block share: the block's build folder (build/<block>/), the
error a step raises, the number of workers, the record of a set of benches, and the planted
faults' step, which any block with faults in abrail.faults runs as it is.

A step that cannot run (a missing tool, file or report section, a crash, a time-out) raises;
it never writes a pass.
"""
from __future__ import annotations

import json
import math
import os
import shutil
from dataclasses import asdict
from pathlib import Path

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"


class FlowError(RuntimeError):
    """A step could not run or found its input missing."""


def workers() -> int:
    """One ngspice thread a worker, as many workers as cores."""
    return max(1, len(os.sched_getaffinity(0)))


def out_dir(block: str) -> Path:
    return BUILD / block


def need(path: Path) -> Path:
    if not path.is_file():
        raise FlowError(f"{path}: missing; run the step that writes it first")
    return path


def fresh(path: Path) -> Path:
    if path.exists():
        shutil.rmtree(path)
    path.mkdir(parents=True)
    return path


def sim_record(name: str, netlist: Path, plan: dict, ch) -> dict:
    """The record of one set of benches: what was asked for at each condition (a figure missing
    where its family ran is a figure not measured), the figures, the second readings."""
    supplies: dict[str, set] = {}
    for cond, fams in plan.items():
        supplies.setdefault(cond.supply_label, set()).update(f.value for f in fams)
    families = sorted({f.value for fams in plan.values() for f in fams})
    return {
        "view": name,
        "netlist": str(netlist),
        "conditions": [c.label for c in plan],
        "plan": {c.label: sorted(f.value for f in fams) for c, fams in plan.items()},
        "supplies": {k: sorted(v) for k, v in supplies.items()},
        "supply_of": {c.label: c.supply_label for c in plan},
        "corners": list(dict.fromkeys(c.corner.name for c in plan)),
        "families": families,
        "readings": [asdict(r) for r in ch.readings],
        "cross_checks": [dict(asdict(c), agrees=c.agrees,
                              difference=c.difference if math.isfinite(c.difference) else None)
                         for c in ch.cross_checks],
        "failures": [asdict(f) for f in ch.failures],
    }


def record_plan(sim: dict) -> tuple[dict[str, set], dict[str, set]]:
    """The families asked for at each condition and at each supply of a sim record. A record
    that ran the same families everywhere may name only its conditions, corners and families."""
    if "plan" in sim:
        return ({k: set(v) for k, v in sim["plan"].items()},
                {k: set(v) for k, v in sim["supplies"].items()})
    families = set(sim["families"])
    return {c: families for c in sim["conditions"]}, {c: families for c in sim["corners"]}


def step_faults(block: str) -> None:
    """The faults planted in this block (abrail.faults), each on a copy, and a control without a
    patch that ran the same steps (the block's sign-off records, when their stamps show they are
    today's, else a copy); the record goes to build/<block>/faults.json."""
    from abrail import faults
    planted = faults.of_block(block)
    if not planted:
        raise FlowError(f"no fault is planted in the block {block}")
    d = out_dir(block)
    record = faults.run_all(REPO, fresh(d / "faults"), parallel=workers(), faults=planted)
    (d / "faults.json").write_text(json.dumps(record, indent=1))
    control = record["control"]
    for name, sources in control["signoff"].items():
        print(f"control of {name}: the sign-off's own records (sources {sources[:12]})")
    for name, why in control["why_a_copy"].items():
        print(f"control of {name}: a copy without a patch, as the sign-off's records do not stand for it: {why}")
    for r in record["faults"]:
        print(f"fault {r['id']}: {'caught' if r['caught'] else 'NOT CAUGHT'} by {r['gate']} "
              f"({r['evidence']}): {(r.get('on_copy') or {}).get('detail') or '; '.join(r['why_not'])}")
    problems = faults.record_problems(record, block)
    if problems:
        raise FlowError("planted faults: " + "; ".join(problems))
