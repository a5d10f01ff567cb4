"""The report's comparison of the extracted figures with the record of before the power path's redraw (commit e544f52)."""
from __future__ import annotations

import json

from abrail import report


def _verdict(value: float) -> dict:
    return {"views": {"extracted": {"measurements": [
        {"row": "phase_margin", "value": value, "unit": "deg", "condition": "extracted:tt_27_0p1mA"},
        {"row": "psr_10hz", "value": -80.0, "unit": "dB", "condition": "extracted:ss_125_10mA"}]}}}


BEFORE = {"run": "the sign-off of f7f9299", "measurements": [
    {"row": "phase_margin", "condition": "tt_27_0p1mA", "value": 60.0, "unit": "deg"}]}


def test_each_figure_stands_beside_its_own_before():
    text = report.extracted_against_before(_verdict(55.0), BEFORE)
    line = next(ln for ln in text.splitlines() if ln.strip().startswith("phase_margin"))
    assert line.split()[2:4] == ["60", "55"]  # before, then today
    assert "psr_10hz" not in text  # no figure of before at that row and condition
    assert "the sign-off of f7f9299" in text


def test_a_missing_or_empty_record_of_before_says_so():
    assert "no record of before" in report.extracted_against_before(_verdict(55.0), None)
    assert "no record of before" in report.extracted_against_before(_verdict(55.0), {"measurements": []})


def test_the_committed_record_of_before_holds_the_extracted_rows():
    data = json.loads(report.EXTRACTED_BEFORE_PATH.read_text())
    assert data["commit"] == "f7f9299"
    rows = {m["row"] for m in data["measurements"]}
    assert {"phase_margin", "psr_10hz", "psr_100khz", "load_regulation", "iq_total"} <= rows
