"""The specification table as typed, frozen data, and a parser of the specification's own text.

The rows live in one data file (abrail/data/spec_table.json, shaped like a CACE parameter list);
this module loads them into `SpecRow`s that check themselves. `check_against_text` holds the
table against the specification's binding list and stretch-rows sentence, so a limit that drifts
from the text, or a row the text has and the table lacks, is caught.

Limits are kept as `Decimal`s written as the text writes them, so that a figure exactly at the
limit passes and one a float step past it fails.
"""
from __future__ import annotations

import enum
import json
import re
import unicodedata
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation
from functools import lru_cache
from pathlib import Path

REPO_ROOT = Path(__file__).resolve().parent.parent
SPEC_TABLE_PATH = Path(__file__).resolve().parent / "data" / "spec_table.json"
# The specification sits in shared/ beside the repository (also in CI's fresh clone).
SPEC_TEXT_PATH = REPO_ROOT.parent / "shared" / "spec" / "capless-ldo-specification.md"

BINDING_SOURCE = "the specification, binding list"
STRETCH_SOURCE = "the specification, stretch rows"


class RowKind(enum.Enum):
    """Binding rows gate (the specification, CI paragraph); stretch rows are measured and printed."""
    BINDING = "binding"
    STRETCH = "stretch"


class Sense(enum.Enum):
    AT_MOST = "at_most"          # figure <= limit
    AT_LEAST = "at_least"        # figure >= limit
    WINDOW = "window"            # nominal - tolerance <= figure <= nominal + tolerance
    MEASURED_ONLY = "measured_only"  # no number in the text: measured and printed

    @property
    def symbol(self) -> str:
        return {"at_most": "≤", "at_least": "≥", "window": "±", "measured_only": ""}[self.value]


class Bench(enum.Enum):
    """The ngspice bench (or layout step) that measures a row; the specification's list of
    benches is PSR, loop gain, line and load steps, start-up, noise and trim sweeps."""
    PSR = "psr"
    LOOP_GAIN = "loop_gain"
    LOAD_STEP = "load_step"
    LINE_STEP = "line_step"
    STARTUP = "startup"
    NOISE = "noise"
    TRIM_SWEEP = "trim_sweep"
    OPERATING_POINT = "operating_point"
    LAYOUT = "layout"


def bounds_of(sense: "Sense", limit: Decimal | None, half_width: Decimal | None) -> tuple[Decimal | None, Decimal | None]:
    """(lowest, highest) figure that passes a limit of this sense; None where unbounded."""
    if sense is Sense.AT_MOST:
        return None, limit
    if sense is Sense.AT_LEAST:
        return limit, None
    if sense is Sense.WINDOW:
        return limit - half_width, limit + half_width
    return None, None


_ASCII_UNITS = {"deg": "°"}


def normal_unit(unit: str) -> str:
    """One spelling per unit: NFKC folds the micro sign into the Greek mu and 'mm²' into
    'mm2'; the ASCII spellings a runner prints ('uA', 'us', 'deg') fold into the same."""
    n = unicodedata.normalize("NFKC", unit).strip()
    n = _ASCII_UNITS.get(n, n)
    return "μ" + n[1:] if n.startswith("u") and len(n) > 1 else n


_PREFIX = {normal_unit(p): Decimal(f) for p, f in
           (("", "1"), ("k", "1e3"), ("m", "1e-3"), ("µ", "1e-6"), ("n", "1e-9"))}


def unit_scale(from_unit: str, to_unit: str) -> Decimal:
    """The factor that turns a figure in from_unit into to_unit, for units that differ only by
    an SI prefix (mV to V); anything else raises."""
    a, b = normal_unit(from_unit), normal_unit(to_unit)
    for pa, fa in _PREFIX.items():
        base = a[len(pa):]
        if not a.startswith(pa) or not base:
            continue
        for pb, fb in _PREFIX.items():
            if b == pb + base:
                return fa / fb
    raise ValueError(f"no SI-prefix conversion from {from_unit!r} to {to_unit!r}")


@dataclass(frozen=True)
class Conditions:
    """Conditions as the binding list states them: corners, temperature range, load range."""
    corners: str
    temperature_c: tuple[Decimal, Decimal]
    load_ma: tuple[Decimal, Decimal]

    def __post_init__(self):
        if not self.corners:
            raise ValueError("conditions need the corners as written")
        for name, (lo, hi) in (("temperature", self.temperature_c), ("load", self.load_ma)):
            if not (isinstance(lo, Decimal) and isinstance(hi, Decimal)) or lo >= hi:
                raise ValueError(f"{name} range must be two increasing Decimals, got {lo}, {hi}")

    def text(self) -> str:
        t, l = self.temperature_c, self.load_ma
        return f"{self.corners}, {t[0]} to {t[1]} °C, {l[0]} to {l[1]} mA load"


@dataclass(frozen=True)
class SpecRow:
    """One row of the specification. `limit` is the bound, or the nominal of a window; the
    figure of a measurement is in `unit`. `needs` names blocks without which the row cannot be
    judged as written (the output voltage after trim needs the trims); `until_built` says what
    the bench measures meanwhile."""
    id: str
    title: str
    kind: RowKind
    sense: Sense
    limit: Decimal | None
    unit: str
    bench: Bench
    tolerance: Decimal | None = None
    tolerance_unit: str | None = None
    qualifier: str = ""
    conditions: Conditions | None = None
    needs: tuple[str, ...] = ()
    until_built: str = ""
    note: str = ""

    def __post_init__(self):
        if not re.fullmatch(r"[a-z][a-z0-9_]*", self.id):
            raise ValueError(f"{self.id!r}: a row id is lower-case snake case")
        if not self.title or not self.unit:
            raise ValueError(f"{self.id}: a row needs its title and unit")
        if (self.sense is Sense.MEASURED_ONLY) != (self.limit is None):
            raise ValueError(f"{self.id}: a limit is given exactly when the row is not measured-only")
        if self.sense is Sense.MEASURED_ONLY and self.kind is RowKind.BINDING:
            raise ValueError(f"{self.id}: a binding row must have a limit")
        if self.limit is not None and not isinstance(self.limit, Decimal):
            raise ValueError(f"{self.id}: the limit is a Decimal, as written")
        if (self.sense is Sense.WINDOW) != (self.tolerance is not None):
            raise ValueError(f"{self.id}: a tolerance is given exactly for a window row")
        if self.sense is Sense.WINDOW:
            if not isinstance(self.tolerance, Decimal) or self.tolerance <= 0:
                raise ValueError(f"{self.id}: a window's tolerance is a positive Decimal")
            unit_scale(self.tolerance_unit or self.unit, self.unit)
        elif self.tolerance_unit is not None:
            raise ValueError(f"{self.id}: a tolerance unit without a window")
        if self.kind is RowKind.BINDING and self.conditions is None:
            raise ValueError(f"{self.id}: a binding row carries the binding list's conditions")
        if bool(self.needs) != bool(self.until_built):
            raise ValueError(f"{self.id}: a row that needs blocks says what is measured until then")

    @property
    def source(self) -> str:
        return BINDING_SOURCE if self.kind is RowKind.BINDING else STRETCH_SOURCE

    @property
    def half_width(self) -> Decimal:
        """The window's tolerance in the row's unit."""
        assert self.tolerance is not None
        return self.tolerance * unit_scale(self.tolerance_unit or self.unit, self.unit)

    @property
    def bounds(self) -> tuple[Decimal | None, Decimal | None]:
        """(lowest, highest) passing figure in the row's unit; None where unbounded."""
        return bounds_of(self.sense, self.limit, self.half_width if self.sense is Sense.WINDOW else None)

    def limit_text(self) -> str:
        """The limit written as the specification writes it."""
        if self.sense is Sense.MEASURED_ONLY:
            return "none (measured and printed)"
        gap = "" if self.unit.startswith("°") else " "
        if self.sense is Sense.WINDOW:
            tol_unit = self.tolerance_unit or self.unit
            return f"{self.limit} {self.unit} ±{self.tolerance} {tol_unit}"
        return f"{self.sense.symbol} {self.limit}{gap}{self.unit}"


def _decimal(text: str, where: str) -> Decimal:
    try:
        return Decimal(text.replace("−", "-"))
    except InvalidOperation:
        raise ValueError(f"{where}: {text!r} is not a number") from None


def _row_from_parameter(p: dict, binding_conditions: Conditions) -> SpecRow:
    name = p["name"]
    spec = p["spec"]
    kind = RowKind(p["kind"])
    value = spec.get("value")
    tolerance = spec.get("tolerance")
    return SpecRow(
        id=name,
        title=p["display"],
        kind=kind,
        sense=Sense(spec["sense"]),
        limit=None if value is None else _decimal(value, name),
        unit=spec["unit"],
        bench=Bench(p["bench"]),
        tolerance=None if tolerance is None else _decimal(tolerance, name),
        tolerance_unit=spec.get("tolerance_unit"),
        qualifier=p.get("qualifier", ""),
        # The text states conditions for the binding list only; stretch rows carry none.
        conditions=binding_conditions if kind is RowKind.BINDING else None,
        needs=tuple(p.get("needs", ())),
        until_built=p.get("until_built", ""),
        note=p.get("note", ""),
    )


def load_rows(path: Path = SPEC_TABLE_PATH) -> tuple[SpecRow, ...]:
    """Every row of the table file, checked; a missing or malformed file raises."""
    data = json.loads(path.read_text(encoding="utf-8"))
    bc = data["binding_conditions"]
    conditions = Conditions(
        corners=bc["corners"],
        temperature_c=tuple(_decimal(v, "temperature") for v in bc["temperature_c"]),
        load_ma=tuple(_decimal(v, "load") for v in bc["load_ma"]),
    )
    rows = tuple(_row_from_parameter(p, conditions) for p in data["parameters"])
    ids = [r.id for r in rows]
    if len(set(ids)) != len(ids):
        raise ValueError(f"{path}: a row id appears twice")
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


@lru_cache(maxsize=1)
def spec_rows() -> tuple[SpecRow, ...]:
    """The project's specification table."""
    return load_rows()


def row_by_id(row_id: str) -> SpecRow:
    for row in spec_rows():
        if row.id == row_id:
            return row
    raise KeyError(f"{row_id!r} is not a row of the specification table")


# ---- The specification's text -------------------------------------------------------------

class SpecTextError(ValueError):
    """The text lacks, or garbles, the binding list or the stretch-rows sentence."""


@dataclass(frozen=True)
class TextRow:
    """A row as parsed from the specification's text."""
    kind: RowKind
    title: str
    sense: Sense
    limit: Decimal | None
    unit: str | None
    tolerance: Decimal | None = None
    tolerance_unit: str | None = None
    qualifier: str = ""


@dataclass(frozen=True)
class TextTable:
    conditions: Conditions
    rows: tuple[TextRow, ...]


_NUM = r"[-−]?\d+(?:\.\d+)?"
_BINDING_HEAD = re.compile(
    rf"^Binding specification for the LDO, over (?P<corners>.+?) and (?P<tlo>{_NUM}) to "
    rf"(?P<thi>{_NUM})\s*°C, with (?P<llo>{_NUM}) to (?P<lhi>{_NUM})\s*mA load:\s*$")
_BULLET = re.compile(r"^- (?P<title>[^:]+):\s*(?P<limit>.+?)\.?\s*$")
_STRETCH = re.compile(r"^Stretch rows:\s*(?P<items>.+?)\.\s*$")
_BOUND = re.compile(rf"^(?P<op>≤|≥|<=|>=)\s*(?P<value>{_NUM})\s*(?P<unit>[^\s\d][^\s]*?)(?:\s+(?P<qual>.+))?$")
_WINDOW = re.compile(
    rf"^(?P<value>{_NUM})\s*(?P<unit>[^\s\d±][^\s±]*)\s*±\s*(?P<tol>{_NUM})\s*(?P<tunit>[^\s\d]\S*?)(?:\s+(?P<qual>.+))?$")
_TITLED_BOUND = re.compile(rf"^(?P<title>.+?)\s*(?P<bound>(?:≤|≥|<=|>=)\s*{_NUM}\s*\S+)$")
_OPS = {"≤": Sense.AT_MOST, "<=": Sense.AT_MOST, "≥": Sense.AT_LEAST, ">=": Sense.AT_LEAST}


def _parse_limit(kind: RowKind, title: str, limit: str, line: str) -> TextRow:
    m = _WINDOW.match(limit)
    if m:
        return TextRow(kind, title, Sense.WINDOW, _decimal(m["value"], line), m["unit"],
                       _decimal(m["tol"], line), m["tunit"], m["qual"] or "")
    m = _BOUND.match(limit)
    if m:
        return TextRow(kind, title, _OPS[m["op"]], _decimal(m["value"], line), m["unit"],
                       qualifier=m["qual"] or "")
    raise SpecTextError(f"unparsed limit {limit!r} in {line!r}")


def parse_spec_text(text: str) -> TextTable:
    """The binding list (with its conditions) and the stretch rows of the specification's text.
    Anything it cannot read raises SpecTextError: an unparsed line is never a pass."""
    lines = [unicodedata.normalize("NFC", ln.rstrip()) for ln in text.splitlines()]
    heads = [i for i, ln in enumerate(lines) if _BINDING_HEAD.match(ln)]
    if len(heads) != 1:
        raise SpecTextError(f"expected one binding-list heading, found {len(heads)}")
    head = _BINDING_HEAD.match(lines[heads[0]])
    conditions = Conditions(
        corners=head["corners"],
        temperature_c=(_decimal(head["tlo"], "temperature"), _decimal(head["thi"], "temperature")),
        load_ma=(_decimal(head["llo"], "load"), _decimal(head["lhi"], "load")),
    )
    rows: list[TextRow] = []
    for ln in lines[heads[0] + 1:]:
        if not ln.strip():
            break
        m = _BULLET.match(ln)
        if not m:
            raise SpecTextError(f"unparsed line in the binding list: {ln!r}")
        rows.append(_parse_limit(RowKind.BINDING, m["title"].strip(), m["limit"].strip(), ln))
    if not rows:
        raise SpecTextError("the binding list has no rows")

    stretch = [ln for ln in lines if ln.startswith("Stretch rows")]
    if len(stretch) != 1 or not _STRETCH.match(stretch[0]):
        raise SpecTextError(f"expected one readable stretch-rows sentence, found {stretch!r}")
    for item in _STRETCH.match(stretch[0])["items"].split(","):
        item = re.sub(r"^and\s+", "", item.strip())
        if not item:
            raise SpecTextError(f"an empty stretch item in {stretch[0]!r}")
        m = _TITLED_BOUND.match(item)
        if m:
            rows.append(_parse_limit(RowKind.STRETCH, m["title"], m["bound"], item))
        elif re.search(r"\d|≤|≥|<|>|±", item):
            raise SpecTextError(f"unparsed stretch item {item!r}")
        else:
            rows.append(TextRow(RowKind.STRETCH, item, Sense.MEASURED_ONLY, None, None))
    return TextTable(conditions, tuple(rows))


def _key(title: str) -> str:
    return unicodedata.normalize("NFKC", title).casefold().strip()


def compare_with_text(table: TextTable, rows: tuple[SpecRow, ...]) -> list[str]:
    """Every difference between the table and the parsed text; an empty list means they agree."""
    problems: list[str] = []
    ours = {_key(r.title): r for r in rows}
    theirs = {_key(t.title): t for t in table.rows}
    if len(theirs) != len(table.rows):
        problems.append("the text names one row twice")
    for key, t in theirs.items():
        r = ours.get(key)
        if r is None:
            problems.append(f"the text has a {t.kind.value} row {t.title!r} that the table lacks")
            continue
        if r.kind is not t.kind:
            problems.append(f"{r.id}: the text makes it {t.kind.value}, the table {r.kind.value}")
        if r.sense is not t.sense:
            problems.append(f"{r.id}: sense {r.sense.value} in the table, {t.sense.value} in the text")
        if r.limit != t.limit:
            problems.append(f"{r.id}: limit {r.limit} in the table, {t.limit} in the text")
        if t.unit is not None and normal_unit(r.unit) != normal_unit(t.unit):
            problems.append(f"{r.id}: unit {r.unit!r} in the table, {t.unit!r} in the text")
        if r.tolerance != t.tolerance or (
                t.tolerance_unit is not None
                and normal_unit(r.tolerance_unit or "") != normal_unit(t.tolerance_unit)):
            problems.append(f"{r.id}: tolerance {r.tolerance} {r.tolerance_unit} in the table, "
                            f"{t.tolerance} {t.tolerance_unit} in the text")
        if _key(r.qualifier) != _key(t.qualifier):
            problems.append(f"{r.id}: qualifier {r.qualifier!r} in the table, {t.qualifier!r} in the text")
        if r.kind is RowKind.BINDING and r.conditions != table.conditions:
            problems.append(f"{r.id}: conditions {r.conditions.text()!r} in the table, "
                            f"{table.conditions.text()!r} in the text")
    for key, r in ours.items():
        if key not in theirs:
            problems.append(f"{r.id}: the table has the row {r.title!r} that the text lacks")
    return problems


def check_against_text(text: str, rows: tuple[SpecRow, ...] | None = None) -> list[str]:
    """Parse the text and compare; SpecTextError if the text cannot be read."""
    return compare_with_text(parse_spec_text(text), spec_rows() if rows is None else rows)


def read_spec_text(path: Path = SPEC_TEXT_PATH) -> str:
    """The specification's text; a missing file raises FileNotFoundError (never a skip)."""
    return path.read_text(encoding="utf-8")
