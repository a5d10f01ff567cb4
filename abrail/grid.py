"""The full binding grid (`make full`): every bench family over every condition the binding list
names, in two passes, and the record that a binding row is met over the grid.

Pass one runs the operating point, .ac and DC-sweep benches at all 3,375 conditions, and the
transient benches and second readings at every MOS corner and temperature at both ends of the
load range (resistors and capacitors typical, nominal VIN). Pass two runs the transient benches
and second readings at the grid's worst condition of each row and figure. The record is kept in
abrail/data/full_run.json with the commit it ran on, the hash of each netlist it read, and its
CPU time, wall time and core use; a row is recorded as met only from it.
"""
from __future__ import annotations

import hashlib
import json
import resource
import subprocess
import time
from dataclasses import asdict, dataclass
from pathlib import Path

from abrail.sim.characterize import (ALL_FAMILIES, SMALL_SIGNAL_FAMILIES, Characterization, Family, Plan,
                                     Reading, characterize)
from abrail.sim.corners import (GRID_LOADS_MA, GRID_TEMPERATURES_C, LOAD_MIN_MA, VIN_WINDOW_V, CapCorner,
                                Condition, MosCorner, ResCorner, grid_conditions, transient_conditions)
from abrail.spec import row_by_id
from abrail.verdict import Measurement, worst_measurement

FULL_RUN_PATH = Path(__file__).resolve().parent / "data" / "full_run.json"
# Figures that are no row of the specification and whose worst condition also gets the
# transients and second readings: the least gain margin and the greatest sensitivity peak.
OTHER_WORST = (("gain_margin", False), ("sensitivity_peak", True))


def first_plan() -> Plan:
    plan: Plan = {c: SMALL_SIGNAL_FAMILIES for c in grid_conditions()}
    for c in transient_conditions():
        plan[c] = ALL_FAMILIES
    return plan


def worst_labels(readings: tuple[Reading, ...] | list[Reading], row_of: dict[str, str]) -> dict[str, str]:
    """quantity -> the label (condition or supply) of its worst reading: the row's own sense of
    worse for a row of the specification (as the verdict takes it), the least gain margin and the
    greatest sensitivity peak (as the report prints them)."""
    from abrail.report import worst_reading
    out: dict[str, str] = {}
    for quantity, row_id in row_of.items():
        pool = [Measurement(row_id, r.value, r.unit, r.condition, r.run_folder) for r in readings
                if r.quantity == quantity]
        if pool:
            out[quantity] = worst_measurement(row_by_id(row_id), pool).condition
    records = [asdict(r) for r in readings]
    for quantity, higher_is_worse in OTHER_WORST:
        worst = worst_reading(records, quantity, higher_is_worse)
        if worst:
            out[quantity] = worst["condition"]
    return out


def second_plan(plan: Plan, worst: dict[str, str]) -> Plan:
    """Every family at each worst label's condition that pass one did not run them at. A label
    read once a supply (corner and VIN) takes the supply's lightest load."""
    by_label = {c.label: c for c in plan}
    by_supply = {c.supply_label: c.at_load(LOAD_MIN_MA) for c in plan}
    out: Plan = {}
    for label in worst.values():
        cond = by_label.get(label) or by_supply[label]
        if plan.get(cond) != ALL_FAMILIES:
            out[cond] = ALL_FAMILIES
    return out


def merge(first: Characterization, second: Characterization, second_plan_: Plan) -> Characterization:
    """Pass one's figures with pass two's in place of those at the conditions and supplies pass
    two ran again (the same benches give the same figures; pass two adds the rest)."""
    again = {c.label for c in second_plan_} | {c.supply_label for c in second_plan_}
    keep = lambda items: tuple(x for x in items if x.condition not in again)  # noqa: E731
    return Characterization(
        keep(first.readings) + second.readings, keep(first.cross_checks) + second.cross_checks,
        {**{k: v for k, v in first.op_values.items() if k not in again}, **second.op_values},
        {**{k: v for k, v in first.loop_gain.items() if k not in again}, **second.loop_gain},
        keep(first.failures) + second.failures)


@dataclass(frozen=True)
class Usage:
    """CPU time of the runs (ngspice processes), the wall time, and the share of the cores used."""
    cpu_s: float
    wall_s: float
    workers: int

    @property
    def core_use(self) -> float:
        return self.cpu_s / (self.wall_s * self.workers) if self.wall_s > 0 else 0.0

    def text(self) -> str:
        return (f"CPU {self.cpu_s:.0f} s, wall {self.wall_s:.0f} s on {self.workers} workers: "
                f"core use {100 * self.core_use:.0f} %")


def _children_cpu() -> float:
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def run_grid(dut, setup, root: Path, workers: int, view: str,
             stored: bool = False) -> tuple[Characterization, Plan, Usage]:
    """Both passes on one netlist view. With `stored`, the runs of an earlier full run under
    `root` are read again by today's readers, each checked to be today's deck, and only what
    it lacks is run."""
    from abrail.report import ROW_OF_QUANTITY
    cpu0, t0 = _children_cpu(), time.monotonic()
    plan = first_plan()
    ch1 = characterize(dut, setup, plan, root / "pass1", workers=workers, keep_going=True,
                       progress=f"full grid, {view}, pass 1", stored=stored)
    plan2 = second_plan(plan, worst_labels(ch1.readings, ROW_OF_QUANTITY))
    ch2 = characterize(dut, setup, plan2, root / "pass2", workers=workers, keep_going=True,
                       progress=f"full grid, {view}, pass 2", stored=stored)
    usage = Usage(_children_cpu() - cpu0, time.monotonic() - t0, workers)
    return merge(ch1, ch2, plan2), {**plan, **plan2}, usage


def file_hash(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


# The code that writes the decks and reads the figures: a change to any of it makes a full run's
# figures another bench's.
BENCH_SOURCES = tuple(Path(__file__).resolve().parent / "sim" / name
                      for name in ("benches.py", "corners.py", "measure.py", "characterize.py", "ngspice.py"))


def bench_hash() -> str:
    h = hashlib.sha256()
    for path in BENCH_SOURCES:
        h.update(path.name.encode() + b"\0" + path.read_bytes())
    return h.hexdigest()


def source_commit(repo: Path) -> tuple[str, bool]:
    """The commit checked out and whether the tree differs from it (a dirty tree's run is not
    one a record can name)."""
    head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=repo, capture_output=True,
                          text=True, check=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=repo,
                           capture_output=True, text=True, check=True).stdout.strip()
    return head, bool(dirty)


def grid_description() -> dict:
    return {"mos": [m.value for m in MosCorner], "res": [r.value for r in ResCorner],
            "cap": [c.value for c in CapCorner], "temperatures_c": list(GRID_TEMPERATURES_C),
            "loads_ma": list(GRID_LOADS_MA), "vin_v": list(VIN_WINDOW_V),
            "conditions": len(grid_conditions()),
            "transient_conditions": [c.label for c in transient_conditions()]}


def load_full_run(path: Path = FULL_RUN_PATH) -> dict | None:
    """The committed record of the last full run, or None when there is none."""
    return json.loads(path.read_text(encoding="utf-8")) if path.is_file() else None


def full_run_problems(record: dict | None, netlists: dict[str, Path]) -> list[str]:
    """Why the full-run record does not stand for today's netlists and benches ([] when it
    does). A bench that failed in it is no reason: the rows it reads are not met there."""
    if record is None:
        return ["no full-grid run is recorded (make full, then commit abrail/data/full_run.json)"]
    problems = []
    if record.get("benches_sha256") != bench_hash():
        problems.append(f"the full run {record.get('run')} ran other benches than today's")
    if record.get("dirty") is not False:
        problems.append(f"the full run {record.get('run')} ran on a tree that differs from its commit")
    for view, path in netlists.items():
        want = record.get("netlists", {}).get(view)
        if not Path(path).is_file():
            problems.append(f"no {view} netlist to compare with the full run")
        elif want is None or want.get("sha256") != file_hash(path):
            problems.append(f"the full run {record.get('run')} ran on another {view} netlist than today's")
    return problems


def usage_record(u: Usage) -> dict:
    return dict(asdict(u), core_use=u.core_use)
