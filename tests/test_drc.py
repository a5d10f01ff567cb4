"""The DRC runner and parser: a report that is missing, truncated or garbled, or a run that did
not finish, fails; the generated test block is clean on the kit's full deck; a copy with a
Metal3 space cut under the rule fails."""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import pytest

from abrail.flows.drc import DrcParseError, parse_drc_run, parse_lyrdb, run_drc
from abrail.layout import generate

sys.path.insert(0, str(Path(__file__).parent / "cases" / "layout"))
import faults  # noqa: E402
import ldo_like  # noqa: E402


def _lyrdb(items: str = "", extra_categories: str = "") -> str:
    cats = "".join(f"<category><name>{n}</name><description>d</description><categories></categories></category>"
                   for n in ("M1.a", "M2.b", "LU.a"))
    return ("<?xml version='1.0' encoding='utf-8'?>\n<report-database><description>x</description>"
            f"<categories>{cats}{extra_categories}</categories><cells><cell><name>top</name></cell></cells>"
            f"<items>{items}</items></report-database>\n")


ITEM = "<item><category>'M2.b'</category><cell>top</cell><values><value>edge-pair: (0,0;1,0)|(0,1;1,1)</value></values></item>"


def _run_folder(tmp_path: Path, report: str | None, log_end: bool = True) -> Path:
    run = tmp_path / "run"
    run.mkdir()
    if report is not None:
        (run / "blk_blk_full.lyrdb").write_text(report)
    tail = "| INFO | Total DRC Run time: 1.00 seconds\n" if log_end else ""
    (run / "drc_run_2026_01_01_00_00_00.log").write_text("| INFO | Running main checks\n" + tail)
    for table in ("main", "sg13g2_maximal"):
        (run / f"blk_blk_{table}.log").write_text("KLayout DRC run for tables completed in 1 s\n")
    return run


def test_parse_counts_items_per_rule(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text(_lyrdb(ITEM + ITEM))
    assert parse_lyrdb(path) == {"M1.a": 0, "M2.b": 2, "LU.a": 0}


def test_missing_report_raises(tmp_path):
    with pytest.raises(DrcParseError):
        parse_lyrdb(tmp_path / "none.lyrdb")


def test_truncated_report_raises(tmp_path):
    text = _lyrdb(ITEM)
    path = tmp_path / "r.lyrdb"
    path.write_text(text[: len(text) // 2])
    with pytest.raises(DrcParseError):
        parse_lyrdb(path)


def test_garbled_report_raises(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text("Violated rules are : {}\n\x00\x01 not xml")
    with pytest.raises(DrcParseError):
        parse_lyrdb(path)


def test_item_of_unknown_rule_raises(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text(_lyrdb(ITEM.replace("M2.b", "M9.z")))
    with pytest.raises(DrcParseError):
        parse_lyrdb(path)


def test_report_without_the_extra_deck_raises(tmp_path):
    # The maximal deck's tables did not make it into the merged report.
    path = tmp_path / "r.lyrdb"
    path.write_text(_lyrdb().replace("<name>LU.a</name>", "<name>X.y</name>"))
    with pytest.raises(DrcParseError, match="maximal"):
        parse_lyrdb(path)


def test_clean_run_folder_passes(tmp_path):
    assert parse_drc_run(Path("blk.gds"), _run_folder(tmp_path, _lyrdb()), 0, 1.0).passed


def test_run_with_violations_fails(tmp_path):
    result = parse_drc_run(Path("blk.gds"), _run_folder(tmp_path, _lyrdb(ITEM)), 1, 1.0)
    assert not result.passed and result.violations == {"M2.b": 1} and not result.problems


@pytest.mark.parametrize("case", ["no report", "garbled report", "timeout", "crash", "log cut short",
                                  "exit 0 with items", "exit 1 without items"])
def test_untrustworthy_run_fails(tmp_path, case):
    report, code, log_end = _lyrdb(), 0, True
    if case == "no report":
        report = None
    elif case == "garbled report":
        report = "<report-database><categories>"
    elif case == "timeout":
        code = None
    elif case == "crash":
        code = 139
    elif case == "log cut short":
        log_end = False
    elif case == "exit 0 with items":
        report = _lyrdb(ITEM)
    elif case == "exit 1 without items":
        code = 1
    result = parse_drc_run(Path("blk.gds"), _run_folder(tmp_path, report, log_end), code, 1.0)
    assert not result.passed and result.problems


def test_missing_layout_raises(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_drc(tmp_path / "none.gds", tmp_path)


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    return generate(ldo_like.block(), tmp_path_factory.mktemp("ldo_like"))


@pytest.fixture(scope="module")
def clean_run(views, tmp_path_factory):
    return run_drc(views.gds, tmp_path_factory.mktemp("drc"))


@pytest.mark.slow
def test_block_is_drc_clean(clean_run):
    print(clean_run.summary())
    assert clean_run.passed, clean_run.summary()
    assert len(clean_run.counts) > 500  # both decks' rule tables were read


@pytest.mark.slow
def test_spacing_cut_fails_drc(views, tmp_path):
    bad = faults.cut_metal3_space(views.gds, tmp_path / "ldo_like.gds")
    result = run_drc(bad, tmp_path)
    assert not result.passed
    assert "M3.b" in result.violations, result.summary()


@pytest.mark.slow
def test_truncated_real_report_fails(views, clean_run, tmp_path):
    result = clean_run
    report = next(result.run_dir.glob("*_full.lyrdb"))
    copy = tmp_path / "copy"
    shutil.copytree(result.run_dir, copy)
    cut = copy / report.name
    cut.write_text(report.read_text()[: report.stat().st_size // 3])
    assert not parse_drc_run(views.gds, copy, result.returncode, result.seconds).passed
