"""The project's design targets: a figure of a block that is no row of the specification.

A design target is the project's own limit on one figure of one block, derived from a row of
the specification by arithmetic that whoever defines the target writes out in code, in
`derivation` (for instance a share of the quiescent-current row left to a block once another
block's worst figure over the full grid is taken off). Its limit is the project's, never the
specification's: the specification's rows and limits live in abrail.spec and never change; a
target may change with the design, and its derivation says from what.

A target is judged over a block's sim records (the shape of ldo_core's sim_*.json: a
"readings" list of {quantity, value, unit, condition, run_folder}, with the plan of what ran
where) with the rows' own badness, limit and worst-of (abrail.verdict): at every condition a
record asked for the figure there must be a finite figure in the target's unit; a figure
missing, non-finite, unparsed or in another unit at any asked condition, a second reading of it
that disagrees (unless the figure and that reading of it both lie outside the limit: it fails
either way), a record missing or garbled, or no condition asked at all leaves the target
undecided, and so does a worst figure without its second reading (`second`, the record's
cross-checks at its condition), as a row's. An undecided target is never met.
"""
from __future__ import annotations

import math
import re
from collections.abc import Iterable, Sequence
from dataclasses import dataclass
from decimal import Decimal

from abrail.spec import Sense, bounds_of, row_by_id, spec_rows
from abrail.steps import record_plan
from abrail.unmet import CATALOGUE_IDS
from abrail.verdict import Measurement, Status, format_columns, margin, passes, worst_measurement


@dataclass(frozen=True)
class DesignTarget:
    """One of the project's design targets. `limit` is the bound, or the nominal of a window
    whose half-width is `tolerance`, both in `unit`. `quantity` is the reading's quantity in the
    block's sim records; `family` is the bench family that reads it (a condition asks for the
    figure when its plan ran that family; None: every condition of the record asks for it), and
    `per_supply` says the figure is read once a supply (a corner and an input voltage) rather
    than once a condition. `from_row` is the id of the specification row it derives from, and
    `derivation` the arithmetic, with its figures and the runs they come from. `second` names
    the cross-checks (their quantity in the record's cross_checks) that read the figure again,
    independently, at its condition: the worst figure is decided only when each of them stands
    there and agrees."""
    id: str
    block: str
    title: str
    quantity: str
    unit: str
    sense: Sense
    limit: Decimal
    from_row: str
    derivation: str
    second: tuple[str, ...]
    tolerance: Decimal | None = None
    family: str | None = None
    per_supply: bool = False

    def __post_init__(self):
        if not re.fullmatch(r"[a-z][a-z0-9_]*", self.id):
            raise ValueError(f"{self.id!r}: a design target's id is lower-case snake case")
        if self.id in CATALOGUE_IDS or any(r.id == self.id for r in spec_rows()):
            raise ValueError(f"{self.id}: a design target's id is neither a row's nor a catalogue item's")
        for name in ("block", "title", "quantity", "unit", "derivation"):
            value = getattr(self, name)
            if not isinstance(value, str) or not value.strip():
                raise ValueError(f"{self.id}: a design target needs its {name}")
        if self.sense not in (Sense.AT_MOST, Sense.AT_LEAST, Sense.WINDOW):
            raise ValueError(f"{self.id}: a design target is at most, at least or a window, not {self.sense}")
        if not isinstance(self.limit, Decimal) or not self.limit.is_finite():
            raise ValueError(f"{self.id}: the limit is a finite Decimal")
        if (self.sense is Sense.WINDOW) != (self.tolerance is not None):
            raise ValueError(f"{self.id}: a tolerance is given exactly for a window")
        if self.tolerance is not None and (not isinstance(self.tolerance, Decimal)
                                           or not self.tolerance.is_finite() or self.tolerance <= 0):
            raise ValueError(f"{self.id}: a window's tolerance is a positive Decimal")
        try:
            row_by_id(self.from_row)
        except KeyError:
            raise ValueError(f"{self.id}: it derives from {self.from_row!r}, which is not a row of the "
                             f"specification table") from None
        if self.from_row not in self.derivation:
            raise ValueError(f"{self.id}: the derivation names the row it starts from ({self.from_row})")
        if self.family is not None and not self.family:
            raise ValueError(f"{self.id}: a family is named or None")
        if (not isinstance(self.second, tuple) or not self.second
                or not all(isinstance(q, str) and q for q in self.second)):
            raise ValueError(f"{self.id}: a target names the second readings of its figure (a tuple of quantities)")

    @property
    def bounds(self) -> tuple[Decimal | None, Decimal | None]:
        """(lowest, highest) passing figure in the target's unit; None where unbounded."""
        return bounds_of(self.sense, self.limit, self.tolerance)

    def limit_text(self) -> str:
        gap = "" if self.unit.startswith("°") else " "
        if self.sense is Sense.WINDOW:
            return f"{self.limit} {self.unit} ±{self.tolerance}{gap}{self.unit}"
        return f"{self.sense.symbol} {self.limit}{gap}{self.unit}"


@dataclass(frozen=True)
class TargetVerdict:
    """A target judged over a block's records. `worst` is the worst valid figure (None when
    there is none); `failing` the conditions whose figure lies outside the limit, and `outside`
    the worst figure at each of them, in the same order; `undecided` each condition (or record)
    without a decided figure, with the reason. Met only when every asked condition has a decided
    figure inside the limit."""
    target: DesignTarget
    worst: float | None
    condition: str | None
    run: str | None
    margin: float | None
    judged: tuple[str, ...]
    failing: tuple[str, ...] = ()
    undecided: tuple[str, ...] = ()
    outside: tuple[float, ...] = ()

    def __post_init__(self):
        if len(self.outside) != len(self.failing) or not all(map(math.isfinite, self.outside)):
            raise ValueError(f"{self.target.id}: one finite figure for each condition outside the limit")
        if self.worst is not None and (not math.isfinite(self.worst) or self.condition is None or self.run is None):
            raise ValueError(f"{self.target.id}: a worst figure is finite and names its condition and run")
        if not self.judged and not self.undecided:
            raise ValueError(f"{self.target.id}: a verdict over no condition says why it is undecided")

    @property
    def status(self) -> Status:
        return Status.MET if self.met else Status.NOT_MET

    @property
    def met(self) -> bool:
        return not self.undecided and not self.failing and self.worst is not None

    @property
    def status_text(self) -> str:
        if self.undecided:
            return "undecided"
        return "met" if self.met else "not met"

    def _text(self, value: float) -> str:
        gap = "" if self.target.unit.startswith("°") else " "
        return f"{value:.6g}{gap}{self.target.unit}"

    def figure_text(self) -> str:
        return "no valid figure" if self.worst is None else self._text(self.worst)

    def detail(self) -> str:
        """What decided the verdict, in one line."""
        t = self.target
        parts = [f"the project's design target {t.limit_text()} (from the row {t.from_row}): {self.status_text}"]
        if self.worst is not None:
            parts.append(f"worst {self.figure_text()} at {self.condition} (run {self.run}), "
                         f"over {len(self.judged)} condition(s)")
        if self.failing:
            parts.append(f"outside at {len(self.failing)}: "
                         + ", ".join(f"{c} ({self._text(v)})" for c, v in zip(self.failing, self.outside)))
        if self.undecided:
            parts.append(f"undecided: {'; '.join(self.undecided)}")
        return "; ".join(parts)


# ----------------------------------------------------------------------------- judging

def _is_number(x) -> bool:
    return isinstance(x, (int, float)) and not isinstance(x, bool)


def _of_record(target: DesignTarget, record: object, index: int) -> tuple[list[Measurement], list[str], list[str]]:
    """(the target's measurements in one record, the conditions that record asked for it, why
    the record cannot be read). Conditions are named "<view>:<label>", as the rows' are."""
    if not isinstance(record, dict):
        return [], [], [f"record {index}: {'missing' if record is None else 'not a record'}"]
    view = record.get("view")
    readings = record.get("readings")
    if not isinstance(view, str) or not view or not isinstance(readings, list):
        return [], [], [f"record {index}: garbled (no view or no list of readings)"]
    try:
        plan, supplies = record_plan(record)
        where = supplies if target.per_supply else plan
        asked = [f"{view}:{label}" for label, fams in where.items() if target.family is None or target.family in fams]
    except (KeyError, TypeError, AttributeError) as exc:
        return [], [], [f"record {view}: garbled plan ({type(exc).__name__}: {exc})"]
    checks = record.get("cross_checks")
    if not isinstance(checks, list) or not all(isinstance(c, dict) for c in checks):
        return [], asked, [f"record {view}: garbled (no list of second readings)"]
    disagree: dict[str, list[dict]] = {}
    stands: set[tuple[str, str]] = set()
    for c in checks:
        if c.get("quantity") not in target.second:
            continue
        label = f"{view}:{c.get('condition')}"
        if c.get("agrees") is True:
            stands.add((c["quantity"], label))
        else:
            disagree.setdefault(label, []).append(c)
    ms: list[Measurement] = []
    for r in readings:
        if not isinstance(r, dict) or r.get("quantity") != target.quantity:
            continue
        cond, unit, run = r.get("condition"), r.get("unit"), r.get("run_folder")
        if not all(isinstance(x, str) and x for x in (cond, unit, run)):
            return [], asked, [f"record {view}: a reading of {target.quantity} without its condition, unit or run"]
        label = f"{view}:{cond}"
        value = r.get("value")
        if label in disagree and not _outside_either_way(target, value, disagree[label]):
            why = "; ".join(f"its second reading ({c.get('quantity')}) disagrees: {c.get('primary')} against "
                            f"{c.get('secondary')}" for c in disagree[label])
            ms.append(Measurement(target.id, None, unit, label, run, note=why))
        elif label in disagree:
            # Which reading is right is not known, but either lies outside the limit: a fail stands.
            stands.update((c["quantity"], label) for c in disagree[label])
            ms.append(Measurement(target.id, value, unit, label, run, note="its two readings disagree, and each lies "
                                  "outside the limit: " + "; ".join(f"{c['secondary']!r} ({c['quantity']})"
                                                                    for c in disagree[label])))
        elif not _is_number(value):
            ms.append(Measurement(target.id, None, unit, label, run, note=f"unparsed value {value!r}"))
        else:
            absent = [q for q in target.second if (q, label) not in stands]
            ms.append(Measurement(target.id, value, unit, label, run,
                                  unconfirmed=f"no second reading ({', '.join(absent)}) here" if absent else ""))
    return ms, asked, []


def _outside_either_way(target: DesignTarget, value, checks: list[dict]) -> bool:
    """Whether a figure and each second reading of it that disagrees lie outside the target's
    limit: each check must read the figure itself (its primary is the figure, in the target's
    unit), so that its secondary is the same figure read again. A disagreement then leaves no
    doubt that the figure fails; it never makes one pass."""
    if not _is_number(value) or not math.isfinite(value) or passes(target, Decimal(repr(float(value)))):
        return False
    for c in checks:
        first, again = c.get("primary"), c.get("secondary")
        if not (_is_number(first) and _is_number(again) and math.isfinite(again)
                and math.isclose(first, value, rel_tol=1e-12, abs_tol=0.0)):
            return False
        if passes(target, Decimal(repr(float(again)))):
            return False
    return True


def judge_target(target: DesignTarget, records: Sequence[dict | None]) -> TargetVerdict:
    """The target over a block's sim records (None for a record that is missing)."""
    measurements: list[Measurement] = []
    asked: list[str] = []
    undecided: list[str] = []
    for i, record in enumerate(records):
        ms, conds, problems = _of_record(target, record, i)
        measurements += ms
        asked += conds
        undecided += problems
    if not records:
        undecided.append("no record")
    elif not asked and not undecided:
        undecided.append(f"no condition of the records asks for {target.quantity}")
    given = {m.condition for m in measurements}
    undecided += [f"{c}: no figure of {target.quantity}" for c in asked if c not in given]
    valid = []
    for m in measurements:
        why = m.problem(target)
        if why:
            undecided.append(f"{m.condition} (run {m.run}): {why}")
        else:
            valid.append(m)
    judged = tuple(dict.fromkeys([*asked, *(m.condition for m in measurements)]))
    worst = worst_measurement(target, valid) if valid else None
    if worst is not None and worst.unconfirmed:
        # As a row's: the figure that decides the target was read once.
        undecided.append(f"the worst figure {worst.value:.6g} {target.unit} at {worst.condition} (run {worst.run}) "
                         f"has {worst.unconfirmed}")
    # each condition outside the limit with its worst figure there, in the order first met
    outside: dict[str, list[Measurement]] = {}
    for m in valid:
        if not passes(target, m.exact):
            outside.setdefault(m.condition, []).append(m)
    gap = margin(target, worst.exact) if worst else None
    return TargetVerdict(target, float(worst.value) if worst else None, worst.condition if worst else None,
                         worst.run if worst else None, float(gap) if gap is not None else None,
                         judged, tuple(outside), tuple(undecided),
                         tuple(float(worst_measurement(target, ms).value) for ms in outside.values()))


def judge_targets(targets: Iterable[DesignTarget], records: Sequence[dict | None]) -> tuple[TargetVerdict, ...]:
    return tuple(judge_target(t, records) for t in targets)


# ----------------------------------------------------------------------------- printing

TABLE_HEADING = ("== the project's design targets: figures of a block that are no row of the specification; "
                 "each limit is the project's, derived from a row by the arithmetic under the table ==")


def format_target_table(verdicts: Iterable[TargetVerdict]) -> str:
    """The design targets in their own table, each followed by its derivation."""
    verdicts = list(verdicts)
    if not verdicts:
        return TABLE_HEADING + "\n  none declared by the blocks of this run"
    header = ("design target", "block", "the project's limit", "from row", "worst", "at", "status")
    lines = [header] + [(v.target.id, v.target.block, v.target.limit_text(), v.target.from_row, v.figure_text(),
                         v.condition or "-", v.status_text) for v in verdicts]
    out = [TABLE_HEADING, format_columns(lines, indent="  ", rule=True)]
    for v in verdicts:
        out.append(f"  {v.target.id}: {v.target.title}; derivation: {v.target.derivation}")
        out += [f"    undecided: {u}" for u in v.undecided]
    return "\n".join(out)
