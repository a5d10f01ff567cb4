"""The specification table against the specification's own text, and the table's self-checks."""
import difflib
import json
from decimal import Decimal
from pathlib import Path

import pytest

from abrail import spec
from abrail.spec import (Bench, Conditions, RowKind, Sense, SpecRow, SpecTextError,
                         check_against_text, load_rows, parse_spec_text, read_spec_text,
                         row_by_id, spec_rows, unit_scale)

REPO_ROOT = Path(__file__).resolve().parents[1]
# The specification lies in shared/ beside the repository; a missing file fails, never skips.
SPEC_TEXT = REPO_ROOT.parent / "shared" / "spec" / "capless-ldo-specification.md"
CASES = Path(__file__).resolve().parent / "cases" / "spec"

ROW_IDS = ["vout_trimmed", "psr_10hz", "psr_100khz", "phase_margin", "load_regulation", "iq_total",
           "psr_1mhz", "undershoot_1_5ma", "startup_time", "output_noise", "area"]


def real_text() -> str:
    return SPEC_TEXT.read_text(encoding="utf-8")


def test_module_reads_the_same_specification_as_the_tests():
    assert spec.SPEC_TEXT_PATH == SPEC_TEXT
    assert read_spec_text() == real_text()


def test_table_agrees_with_the_specification_text():
    assert check_against_text(real_text()) == []


def test_every_row_of_the_specification_is_in_the_table_in_order():
    assert [r.id for r in spec_rows()] == ROW_IDS


@pytest.mark.parametrize("row_id, text", [
    ("vout_trimmed", "1.20 V ±20 mV"),
    ("psr_10hz", "≤ -50 dB"),
    ("psr_100khz", "≤ -20 dB"),
    ("phase_margin", "≥ 45°"),
    ("load_regulation", "≤ 1 mV/mA"),
    ("iq_total", "≤ 100 µA"),
    ("psr_1mhz", "≤ -20 dB"),
    ("undershoot_1_5ma", "≤ 150 mV"),
    ("area", "≤ 0.12 mm²"),
])
def test_limits_read_as_the_specification_writes_them(row_id, text):
    assert row_by_id(row_id).limit_text() == text


def test_kinds_conditions_and_benches():
    binding = {r.id for r in spec_rows() if r.kind is RowKind.BINDING}
    assert binding == set(ROW_IDS[:6])
    expected = Conditions("all corners", (Decimal("-40"), Decimal("125")), (Decimal("0.1"), Decimal("10")))
    for r in spec_rows():
        # The text gives conditions for the binding list only.
        assert r.conditions == (expected if r.kind is RowKind.BINDING else None)
    assert row_by_id("phase_margin").bench is Bench.LOOP_GAIN
    assert row_by_id("psr_10hz").bench is Bench.PSR
    assert row_by_id("vout_trimmed").bench is Bench.TRIM_SWEEP
    assert row_by_id("vout_trimmed").qualifier == "after trim"


def test_rows_without_a_number_are_measured_only_stretch_rows():
    for row_id in ("startup_time", "output_noise"):
        r = row_by_id(row_id)
        assert (r.kind, r.sense, r.limit) == (RowKind.STRETCH, Sense.MEASURED_ONLY, None)
        assert r.bounds == (None, None)


def test_window_bounds_are_exact_decimals():
    assert row_by_id("vout_trimmed").bounds == (Decimal("1.18"), Decimal("1.22"))


def test_unit_scale():
    assert unit_scale("mV", "V") == Decimal("1e-3")
    assert unit_scale("µA", "mA") == Decimal("1e-3")
    assert unit_scale("μA", "µA") == 1  # Greek mu and micro sign are one unit
    assert unit_scale("uA", "µA") == 1  # and so is the ASCII spelling
    with pytest.raises(ValueError):
        unit_scale("dB", "V")


# Each planted copy and the words the check must say about it (None: the text cannot be read).
PLANTED = {
    "limit_changed": "psr_100khz: limit -20 in the table, -25 in the text",
    "row_removed": "load_regulation: the table has the row 'Load regulation' that the text lacks",
    "row_added": "the text has a binding row 'Line regulation' that the table lacks",
    "sense_flipped": "phase_margin: sense at_least in the table, at_most in the text",
    "unit_changed": "iq_total: unit 'µA' in the table, 'mA' in the text",
    "window_changed": "vout_trimmed: tolerance 20 mV in the table, 30 mV in the text",
    "nominal_changed": "vout_trimmed: limit 1.20 in the table, 1.25 in the text",
    "conditions_changed": "psr_10hz: conditions",
    "stretch_limit_changed": "area: limit 0.12 in the table, 0.2 in the text",
    "stretch_row_added": "the text has a stretch row 'line-step overshoot' that the table lacks",
    "stretch_to_binding": "the text names one row twice",
    "heading_garbled": None,
    "limit_garbled": None,
    "stretch_garbled": None,
}


def test_every_planted_spec_case_is_listed():
    planted = {p.stem for p in CASES.glob("*.md")} - {"fault_added", "fault_removed"}
    assert planted == set(PLANTED)


@pytest.mark.parametrize("name", sorted({p.stem for p in CASES.glob("*.md")}))
def test_planted_copy_is_the_specification_with_one_edit(name):
    lines = (CASES / f"{name}.md").read_text(encoding="utf-8").splitlines()
    assert lines[0].startswith("<!-- Deliberate test input")
    ops = difflib.SequenceMatcher(a=real_text().splitlines(), b=lines[1:]).get_opcodes()
    assert len([op for op in ops if op[0] != "equal"]) == 1


@pytest.mark.parametrize("name, expected", sorted(PLANTED.items()))
def test_planted_spec_copy_is_rejected(name, expected):
    text = (CASES / f"{name}.md").read_text(encoding="utf-8")
    if expected is None:
        with pytest.raises(SpecTextError):
            check_against_text(text)
    else:
        problems = check_against_text(text)
        assert any(expected in p for p in problems), problems


def test_missing_spec_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_spec_text(tmp_path / "absent.md")


@pytest.mark.parametrize("text", ["", "Nothing to see.\n", real_text().split("Stretch rows")[0]])
def test_empty_or_cut_spec_text_fails(text):
    with pytest.raises(SpecTextError):
        parse_spec_text(text)


def test_binding_heading_with_no_rows_fails():
    text = real_text()
    head = text.index("Binding specification")
    body_end = text.index("Stretch rows")
    cut = text[:head] + text[head:].split("\n", 1)[0] + "\n\n" + text[body_end:]
    with pytest.raises(SpecTextError, match="no rows"):
        parse_spec_text(cut)


# ---- The rows check themselves ----

def _row(**changes) -> SpecRow:
    fields = dict(id="psr_10hz", title="PSR at 10 Hz", kind=RowKind.BINDING, sense=Sense.AT_MOST,
                  limit=Decimal("-50"), unit="dB", bench=Bench.PSR,
                  conditions=row_by_id("psr_10hz").conditions)
    fields.update(changes)
    return SpecRow(**fields)


def test_a_well_formed_row_builds():
    assert _row().bounds == (None, Decimal("-50"))


@pytest.mark.parametrize("changes", [
    dict(id="PSR-10"),
    dict(limit=None),
    dict(limit=-50.0),
    dict(sense=Sense.MEASURED_ONLY),
    dict(sense=Sense.MEASURED_ONLY, limit=None),  # binding rows have a limit
    dict(tolerance=Decimal("1")),
    dict(tolerance_unit="mV"),
    dict(sense=Sense.WINDOW),
    dict(sense=Sense.WINDOW, tolerance=Decimal("0")),
    dict(sense=Sense.WINDOW, tolerance=Decimal("1"), tolerance_unit="mV"),  # mV is no part of dB
    dict(conditions=None),
    dict(needs=("bandgap",)),
    dict(until_built="bench reference"),
    dict(unit=""),
])
def test_malformed_rows_are_refused(changes):
    with pytest.raises(ValueError):
        _row(**changes)


def _table_copy(tmp_path, edit) -> Path:
    data = json.loads(spec.SPEC_TABLE_PATH.read_text(encoding="utf-8"))
    edit(data)
    path = tmp_path / "table.json"
    path.write_text(json.dumps(data, ensure_ascii=False), encoding="utf-8")
    return path


def test_table_file_missing_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        load_rows(tmp_path / "absent.json")


@pytest.mark.parametrize("edit", [
    lambda d: d["parameters"][1]["spec"].update(sense="less"),
    lambda d: d["parameters"][1]["spec"].update(value="minus fifty"),
    lambda d: d["parameters"].append(dict(d["parameters"][1])),
    lambda d: d["parameters"].clear(),
    lambda d: d["parameters"][0].update(bench="nokit_bench"),
    lambda d: d.update(binding_conditions={"corners": "all corners", "temperature_c": ["125", "-40"],
                                           "load_ma": ["0.1", "10"]}),
])
def test_garbled_table_file_fails(tmp_path, edit):
    with pytest.raises((ValueError, KeyError)):
        load_rows(_table_copy(tmp_path, edit))


def test_garbled_table_file_is_caught_by_the_text_check(tmp_path):
    path = _table_copy(tmp_path, lambda d: d["parameters"][2]["spec"].update(value="-19"))
    problems = check_against_text(real_text(), load_rows(path))
    assert problems == ["psr_100khz: limit -19 in the table, -20 in the text"]
