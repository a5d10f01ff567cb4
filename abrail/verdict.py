"""Holds measured figures against the specification table and keeps the record of met rows.

A sim runner hands in `Measurement`s (row id, figure in the row's unit, condition label, run
folder); `judge` takes the worst figure of each row over its conditions and gives a status.
A figure that is missing, NaN, infinite, in the wrong unit or unparsed is never a pass.
Rows whose judgement needs a block that does not exist yet (the output voltage after trim, the
quiescent current including the bandgap) are "needs <block>" and stay unmet, with today's
figure printed as measured with the bench's reference.

The met-rows record is the ratchet of the specification's CI paragraph: a binding row once met
fails CI when missed. Stretch rows are measured and printed and gate nothing.
"""
from __future__ import annotations

import enum
import json
import math
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from decimal import Decimal
from pathlib import Path
from typing import Protocol

from abrail.spec import RowKind, Sense, SpecRow, normal_unit, spec_rows

MET_ROWS_PATH = Path(__file__).resolve().parent / "data" / "met_rows.json"


class Status(enum.Enum):
    MET = "met"
    NOT_MET = "not met"
    NOT_MEASURED = "not measured"
    NEEDS_BLOCK = "needs block"
    MEASURED = "measured"  # a row with no limit in the specification: printed only


class Limit(Protocol):
    """What the badness, the pass, the margin and the worst-of read of a limit: a row of the
    specification (abrail.spec.SpecRow) or one of the project's design targets
    (abrail.targets.DesignTarget)."""
    id: str
    unit: str
    sense: Sense
    limit: Decimal | None

    @property
    def bounds(self) -> tuple[Decimal | None, Decimal | None]: ...


@dataclass(frozen=True)
class Measurement:
    """One figure of one row at one condition. `value` is in the row's unit; None stands for
    a figure the runner could not get (a crash, a missing or unparsed line: say which in
    `note`). `note` also names the bench's reference where a block is still missing.
    `unconfirmed` says why a figure lacks the second reading its row has (the row's other,
    independent simulation); empty when it has it, or when its row has none. A row whose worst
    figure is unconfirmed is undecided, never met."""
    row_id: str
    value: float | None
    unit: str
    condition: str
    run: str
    note: str = ""
    unconfirmed: str = ""

    def __post_init__(self):
        for name in ("row_id", "unit", "condition", "run"):
            if not isinstance(getattr(self, name), str) or not getattr(self, name).strip():
                raise ValueError(f"a measurement needs a non-empty {name}")
        if self.value is not None and (isinstance(self.value, bool)
                                       or not isinstance(self.value, (int, float))):
            raise ValueError(f"{self.row_id}: value must be a number or None, got {self.value!r}")
        if not isinstance(self.unconfirmed, str):
            raise ValueError(f"{self.row_id}: unconfirmed must be a reason or empty")

    def problem(self, row: Limit) -> str:
        """Why this figure cannot be judged, or '' when it can."""
        if self.value is None:
            return "no figure" + (f" ({self.note})" if self.note else "")
        if not math.isfinite(self.value):
            return f"figure is {self.value}"
        if normal_unit(self.unit) != normal_unit(row.unit):
            return f"figure in {self.unit!r}, the row is in {row.unit!r}"
        return ""

    @property
    def exact(self) -> Decimal:
        # repr gives the shortest decimal that round-trips, so 1.22 compares as 1.22 exactly.
        return Decimal(repr(float(self.value)))


def badness(row: Limit, value: Decimal) -> Decimal:
    """Larger is worse: the greatest for a <= row, the least for a >= row, the farthest from
    nominal for a window. A row without a limit reports its greatest figure."""
    if row.sense is Sense.AT_LEAST:
        return -value
    if row.sense is Sense.WINDOW:
        return abs(value - row.limit)
    return value


def passes(row: Limit, value: Decimal) -> bool:
    """The limit itself passes; a row without a limit never passes."""
    if row.sense is Sense.MEASURED_ONLY:
        return False
    low, high = row.bounds
    return (low is None or value >= low) and (high is None or value <= high)


def margin(row: Limit, value: Decimal) -> Decimal | None:
    """Distance inside the limit (negative outside), in the row's unit."""
    low, high = row.bounds
    sides = [value - low] if low is not None else []
    sides += [high - value] if high is not None else []
    return min(sides) if sides else None


def worst_measurement(row: Limit, measurements: Iterable[Measurement]) -> Measurement:
    """The valid measurement with the worst figure; on a tie the first one given."""
    valid = [m for m in measurements if not m.problem(row)]
    if not valid:
        raise ValueError(f"{row.id}: no valid measurement to take the worst of")
    worst = valid[0]
    for m in valid[1:]:
        if badness(row, m.exact) > badness(row, worst.exact):
            worst = m
    return worst


@dataclass(frozen=True)
class RowVerdict:
    """The judgement of one row. `worst` is the worst valid figure in `unit` (None when there
    is none); `condition` and `run` name the measurement that decided the status."""
    row_id: str
    title: str
    kind: RowKind
    limit: str
    unit: str
    status: Status
    worst: float | None
    condition: str | None
    run: str | None
    margin: float | None
    conditions_judged: tuple[str, ...]
    missing_blocks: tuple[str, ...] = ()
    notes: tuple[str, ...] = ()

    def __post_init__(self):
        if (self.status is Status.NEEDS_BLOCK) != bool(self.missing_blocks):
            raise ValueError(f"{self.row_id}: 'needs block' exactly when blocks are missing")
        if self.status is Status.MET and (self.worst is None or not math.isfinite(self.worst)):
            raise ValueError(f"{self.row_id}: a met row has a finite worst figure")
        if self.status is Status.NOT_MEASURED and (self.worst is not None or self.conditions_judged):
            raise ValueError(f"{self.row_id}: a row not measured has no figure")
        if self.worst is not None and (self.condition is None or self.run is None):
            raise ValueError(f"{self.row_id}: a figure names its condition and run")

    @property
    def status_text(self) -> str:
        if self.status is Status.NEEDS_BLOCK:
            return "needs " + ", ".join(self.missing_blocks)
        return self.status.value

    @property
    def gates(self) -> bool:
        return self.kind is RowKind.BINDING

    def figure_text(self) -> str:
        if self.worst is None:
            return "no valid figure" if self.condition else "-"
        gap = "" if self.unit.startswith("°") else " "
        text = f"{self.worst:.6g}{gap}{self.unit}"
        # Today's figure of a row still missing a block is not the row's judgement.
        return text + " (with the bench's reference)" if self.missing_blocks else text


def _missing(row: SpecRow, condition: str, run: str) -> Measurement:
    return Measurement(row.id, None, row.unit, condition, run, note="expected condition absent")


def judge_row(row: SpecRow, measurements: Iterable[Measurement], built: Iterable[str] = (),
              expected_conditions: Iterable[str] = ()) -> RowVerdict:
    """The verdict of one row over the measurements given for it (all must be of this row).
    A label in expected_conditions with no measurement counts as a figure that is missing."""
    records = list(measurements)
    if any(m.row_id != row.id for m in records):
        raise ValueError(f"{row.id}: judge_row was handed another row's measurement")
    given = {m.condition for m in records}
    records += [_missing(row, c, "(none)") for c in expected_conditions if c not in given]
    built = set(built)
    missing_blocks = tuple(b for b in row.needs if b not in built)
    conditions = tuple(dict.fromkeys(m.condition for m in records))
    notes: list[str] = [row.note] if row.note else []
    base = dict(row_id=row.id, title=row.title, kind=row.kind, limit=row.limit_text(),
                unit=row.unit, conditions_judged=conditions, missing_blocks=missing_blocks)

    if not records:
        notes.append("no measurement given")
        return RowVerdict(status=Status.NEEDS_BLOCK if missing_blocks else Status.NOT_MEASURED,
                          worst=None, condition=None, run=None, margin=None,
                          notes=tuple(notes), **base)

    checked = [(m, m.problem(row)) for m in records]
    invalid = [(m, why) for m, why in checked if why]
    valid = [m for m, why in checked if not why]
    worst = worst_measurement(row, valid) if valid else None
    worst_value = worst.exact if worst else None
    notes.append(f"judged over {len(conditions)} condition(s): {', '.join(conditions)}")
    if row.conditions is not None:
        notes.append(f"the specification asks for {row.conditions.text()}")
    notes += [f"{m.condition}: {m.note}" for m in valid if m.note]
    notes += [f"no valid figure at {m.condition} (run {m.run}): {why}" for m, why in invalid]

    if missing_blocks:
        status = Status.NEEDS_BLOCK
        if worst:
            verdict = "inside" if passes(row, worst_value) else "outside"
            notes.append(f"today's figure {worst.value:.6g} {row.unit} is measured with the bench's "
                         f"reference ({row.until_built}), {verdict} the limit; not a judgement")
    elif invalid:
        status = Status.NOT_MET
    elif row.sense is Sense.MEASURED_ONLY:
        status = Status.MEASURED
    else:
        status = Status.MET if passes(row, worst_value) else Status.NOT_MET

    if invalid and not missing_blocks:
        # The invalid figure decides the row; the worst valid one goes into the notes.
        if worst:
            notes.append(f"worst valid figure {worst.value:.6g} {row.unit} at {worst.condition} "
                         f"(run {worst.run})")
        bad = invalid[0][0]
        return RowVerdict(status=status, worst=None, condition=bad.condition, run=bad.run,
                          margin=None, notes=tuple(notes), **base)
    if worst and worst.unconfirmed:
        gap = "" if row.unit.startswith("°") else " "
        why = (f"undecided: the worst figure {worst.value:.6g}{gap}{row.unit} at {worst.condition} "
               f"(run {worst.run}) has no second reading: {worst.unconfirmed}")
        if not missing_blocks:
            # Neither a pass nor a fail, nor a figure to print as measured: the figure that
            # decides the row was read once.
            return RowVerdict(status=Status.NOT_MET, worst=None, condition=worst.condition, run=worst.run,
                              margin=None, notes=(*notes, why), **base)
        notes.append(why)
    m = margin(row, worst_value) if worst else None
    return RowVerdict(status=status,
                      worst=float(worst.value) if worst else None,
                      condition=worst.condition if worst else None,
                      run=worst.run if worst else None,
                      margin=float(m) if m is not None else None,
                      notes=tuple(notes), **base)


def judge(measurements: Iterable[Measurement], built: Iterable[str] = (),
          expected_conditions: Mapping[str, Iterable[str]] | None = None,
          rows: tuple[SpecRow, ...] | None = None) -> tuple[RowVerdict, ...]:
    """A verdict for every row of the table, in table order. `built` holds the ids of the
    blocks that exist (see abrail.unmet); `expected_conditions` maps a row id to the labels
    the runner meant to measure, so an absent one is a failure and not a silent gap."""
    rows = spec_rows() if rows is None else rows
    by_row: dict[str, list[Measurement]] = {r.id: [] for r in rows}
    for m in measurements:
        if m.row_id not in by_row:
            raise ValueError(f"measurement of {m.row_id!r}, which is not a row of the table")
        by_row[m.row_id].append(m)
    expected = dict(expected_conditions or {})
    unknown = set(expected) - set(by_row)
    if unknown:
        raise ValueError(f"expected conditions for rows not in the table: {sorted(unknown)}")
    built = frozenset(built)
    return tuple(judge_row(r, by_row[r.id], built, expected.get(r.id, ())) for r in rows)


# ---- Output -------------------------------------------------------------------------------

def verdict_record(v: RowVerdict, row: SpecRow) -> dict:
    finite = v.worst is not None and math.isfinite(v.worst)
    return {
        "id": v.row_id,
        "title": v.title,
        "kind": v.kind.value,
        "gates": v.gates,
        "limit": {"text": v.limit, "sense": row.sense.value,
                  "value": None if row.limit is None else str(row.limit), "unit": row.unit,
                  "tolerance": None if row.tolerance is None else str(row.tolerance),
                  "tolerance_unit": row.tolerance_unit},
        "unit": v.unit,
        "worst": v.worst if finite else None,
        "worst_text": v.figure_text(),
        "margin": v.margin,
        "condition": v.condition,
        "run": v.run,
        "status": v.status.value,
        "status_text": v.status_text,
        "missing_blocks": list(v.missing_blocks),
        "conditions_judged": list(v.conditions_judged),
        "bench": row.bench.value,
        "source": row.source,
        "notes": list(v.notes),
    }


def verdict_json(verdicts: Iterable[RowVerdict], rows: tuple[SpecRow, ...] | None = None) -> dict:
    by_id = {r.id: r for r in (spec_rows() if rows is None else rows)}
    return {"about": "Each row of the specification held against the figures of one run; "
                     "binding rows gate, stretch rows are printed only.",
            "rows": [verdict_record(v, by_id[v.row_id]) for v in verdicts]}


def write_verdict_json(verdicts: Iterable[RowVerdict], path: Path,
                       rows: tuple[SpecRow, ...] | None = None) -> None:
    path.write_text(json.dumps(verdict_json(verdicts, rows), indent=2, ensure_ascii=False,
                               allow_nan=False) + "\n", encoding="utf-8")


def format_columns(lines: list[tuple], indent: str = "", rule: bool = False) -> str:
    """Rows of cells in left-aligned columns two spaces apart; with `rule`, a line of dashes
    under the first row."""
    widths = [max(len(str(line[i])) for line in lines) for i in range(len(lines[0]))]
    out = [indent + "  ".join(str(c).ljust(w) for c, w in zip(line, widths)).rstrip() for line in lines]
    if rule:
        out.insert(1, indent + "  ".join("-" * w for w in widths))
    return "\n".join(out)


def format_verdict_table(verdicts: Iterable[RowVerdict]) -> str:
    header = ("row", "kind", "limit", "worst", "at", "run", "status")
    lines = [header] + [(v.row_id, v.kind.value, v.limit, v.figure_text(), v.condition or "-",
                         v.run or "-", v.status_text) for v in verdicts]
    return format_columns(lines, rule=True)


# ---- Measurements from a file -------------------------------------------------------------

def load_measurements(path: Path) -> list[Measurement]:
    """A JSON list of {"row", "value", "unit", "condition", "run", "note"?}. A value that is
    null or not a number is kept as a figure that could not be got, never dropped."""
    data = json.loads(path.read_text(encoding="utf-8"))
    if not isinstance(data, list):
        raise ValueError(f"{path}: a list of measurements is expected")
    out = []
    for item in data:
        value = item.get("value")
        note = item.get("note", "")
        if value is not None and (isinstance(value, bool) or not isinstance(value, (int, float))):
            note = f"unparsed value {value!r}" + (f"; {note}" if note else "")
            value = None
        out.append(Measurement(item["row"], value, item["unit"], item["condition"], item["run"], note))
    return out


# ---- The met-rows ratchet -----------------------------------------------------------------

@dataclass(frozen=True)
class MetRecord:
    """A binding row once met: the figure, condition and run that met it."""
    row_id: str
    figure: float
    unit: str
    condition: str
    run: str

    def __post_init__(self):
        if not all(isinstance(s, str) and s for s in (self.row_id, self.unit, self.condition, self.run)):
            raise ValueError("a met record needs its row, unit, condition and run")
        if not isinstance(self.figure, (int, float)) or not math.isfinite(self.figure):
            raise ValueError(f"{self.row_id}: a met record has a finite figure")


def load_met_rows(path: Path = MET_ROWS_PATH,
                  rows: tuple[SpecRow, ...] | None = None) -> dict[str, MetRecord]:
    """The record of met rows, checked: each is a binding row, in its unit, with a figure
    inside its limit. A missing or malformed file raises; it never reads as empty."""
    by_id = {r.id: r for r in (spec_rows() if rows is None else rows)}
    data = json.loads(path.read_text(encoding="utf-8"))
    records: dict[str, MetRecord] = {}
    for item in data["rows"]:
        rec = MetRecord(item["row"], item["figure"], item["unit"], item["condition"], item["run"])
        row = by_id.get(rec.row_id)
        if row is None:
            raise ValueError(f"{path}: {rec.row_id!r} is not a row of the table")
        if row.kind is not RowKind.BINDING:
            raise ValueError(f"{path}: {rec.row_id} is a stretch row, and stretch rows never gate")
        if normal_unit(rec.unit) != normal_unit(row.unit):
            raise ValueError(f"{path}: {rec.row_id} recorded in {rec.unit!r}, the row is in {row.unit!r}")
        if not passes(row, Decimal(repr(float(rec.figure)))):
            raise ValueError(f"{path}: {rec.row_id} recorded as met with {rec.figure}, outside its limit")
        if rec.row_id in records:
            raise ValueError(f"{path}: {rec.row_id} recorded twice")
        records[rec.row_id] = rec
    return records


def ratchet_failures(verdicts: Iterable[RowVerdict], met: Mapping[str, MetRecord]) -> list[str]:
    """One CI failure for every recorded row that this verdict does not meet (a row left
    unjudged counts as missed)."""
    by_id = {v.row_id: v for v in verdicts}
    failures = []
    for row_id, rec in met.items():
        v = by_id.get(row_id)
        if v is None:
            failures.append(f"{row_id}: met before ({rec.figure:.6g} {rec.unit} at {rec.condition}, "
                            f"run {rec.run}) and not judged now")
        elif v.status is not Status.MET:
            failures.append(f"{row_id}: met before ({rec.figure:.6g} {rec.unit} at {rec.condition}, "
                            f"run {rec.run}) and now {v.status_text}: worst {v.figure_text()} "
                            f"at {v.condition}, run {v.run}")
    return failures


def write_met_rows(met: Mapping[str, MetRecord], path: Path = MET_ROWS_PATH) -> None:
    data = {"about": "Binding rows of the specification once met, with the worst figure, "
                     "condition and run that met them; a row here fails CI when missed.",
            "rows": [{"row": r.row_id, "figure": r.figure, "unit": r.unit,
                      "condition": r.condition, "run": r.run} for r in met.values()]}
    path.write_text(json.dumps(data, indent=2, ensure_ascii=False) + "\n", encoding="utf-8")
