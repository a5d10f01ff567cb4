"""The DRC runner and parser: a report that is missing, truncated or garbled, one that lacks a
rule table of the kit's full deck or holds a category that deck does not write, a run whose main
deck logged a switch off its default, or a run that did not finish, fails; the generated test
block is clean on the kit's full deck, its report holding every table the deck reader finds and
no other; copies with a Metal3 space cut under the rule or an Activ strip narrower than the rule
fail; the shared case c-drc-feol (the runner given --no_feol) fails, and its control passes."""
from __future__ import annotations

import json
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb
import pytest

from abrail import report
from abrail.faults import apply_patch, copy_sources
from abrail.flows.drc import DrcParseError, parse_drc_run, parse_lyrdb, run_drc
from abrail.flows.drc_deck import DeckFile, KitDeck, kit_deck
from abrail.layout import generate, kit

from conftest import FIXTURES, REPO

sys.path.insert(0, str(Path(__file__).parent / "cases" / "layout"))
import faults  # noqa: E402
import ldo_like  # noqa: E402

# A deck of three files as abrail.flows.drc_deck reads one: front-end and back-end tables of the
# main deck, the extra deck, and a rule the back end writes only when the layout asks for it.
DECK = KitDeck((DeckFile(Path("feol/5_5_activ.drc"), "no_feol", ("Act.a", "Act.b")),
                DeckFile(Path("beol/5_16_metal1.drc"), "no_beol", ("M1.a", "M2.b"), ("MIM.gR",)),
                DeckFile(Path("sg13g2_maximal.drc"), "disable_extra_rules", ("LU.a",))),
               ("tables selected: main", "FEOL enabled: true", "PreCheck DRC enabled: false"))
RULES = ("Act.a", "Act.b", "M1.a", "M2.b", "LU.a")


def _lyrdb(items: str = "", names: tuple[str, ...] = RULES) -> str:
    cats = "".join(f"<category><name>{n}</name><description>d</description><categories></categories></category>"
                   for n in names)
    return ("<?xml version='1.0' encoding='utf-8'?>\n<report-database><description>x</description>"
            f"<categories>{cats}</categories><cells><cell><name>top</name></cell></cells>"
            f"<items>{items}</items></report-database>\n")


ITEM = "<item><category>'M2.b'</category><cell>top</cell><values><value>edge-pair: (0,0;1,0)|(0,1;1,1)</value></values></item>"


def _main_log(lines: tuple[str, ...] = DECK.log_lines) -> str:
    stamp = "2026-01-01 00:00:00 +0000: Memory Usage (1K) : "
    return "".join(f"{stamp}{line}\n" for line in ("Evaluate switches.", *lines)) + \
        f"{stamp}KLayout DRC run for tables 'main' completed in 1 s\n"


def _run_folder(tmp_path: Path, report: str | None, log_end: bool = True,
                main_log: str = _main_log()) -> Path:
    run = tmp_path / "run"
    run.mkdir()
    if report is not None:
        (run / "blk_blk_full.lyrdb").write_text(report)
    tail = "| INFO | Total DRC Run time: 1.00 seconds\n" if log_end else ""
    (run / "drc_run_2026_01_01_00_00_00.log").write_text("| INFO | Running main checks\n" + tail)
    (run / "blk_blk_main.log").write_text(main_log)
    (run / "blk_blk_sg13g2_maximal.log").write_text("KLayout DRC run for maximum ruleSet completed in 1 s\n")
    return run


def test_parse_counts_items_per_rule(tmp_path):
    path = tmp_path / "r.lyrdb"
    path.write_text(_lyrdb(ITEM + ITEM))
    assert parse_lyrdb(path) == {"Act.a": 0, "Act.b": 0, "M1.a": 0, "M2.b": 2, "LU.a": 0}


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


def test_clean_run_folder_passes(tmp_path):
    assert parse_drc_run(Path("blk.gds"), _run_folder(tmp_path, _lyrdb()), 0, 1.0, DECK).passed


def test_a_rule_the_layout_asked_for_may_be_in_the_report(tmp_path):
    result = parse_drc_run(Path("blk.gds"), _run_folder(tmp_path, _lyrdb(names=RULES + ("MIM.gR",))), 0, 1.0, DECK)
    assert result.passed, result.summary()


def test_run_with_violations_fails(tmp_path):
    result = parse_drc_run(Path("blk.gds"), _run_folder(tmp_path, _lyrdb(ITEM)), 1, 1.0, DECK)
    assert not result.passed and result.violations == {"M2.b": 1} and not result.problems


def _without(*names: str) -> tuple[str, ...]:
    return tuple(n for n in RULES if n not in names)


# A run of part of the deck, each with what its failure must name.
PARTIAL = {
    "one table removed": (_lyrdb(names=_without("Act.b")), _main_log(), ["lacks 1 of the 5", "Act.b", "no_feol"]),
    "a table renamed": (_lyrdb(names=_without("M2.b") + ("M2.B",)), _main_log(),
                        ["lacks 1 of the 5", "M2.b", "1 categories that the kit's full deck does not write: M2.B"]),
    "a category the deck does not write": (_lyrdb(names=RULES + ("X.y",)), _main_log(), ["does not write: X.y"]),
    "the front end left out": (_lyrdb(names=_without("Act.a", "Act.b")), _main_log(),
                               ["lacks 2 of the 5", "Act.a, Act.b", "switch is no_feol"]),
    "the extra deck left out": (_lyrdb(names=_without("LU.a")), _main_log(), ["LU.a", "disable_extra_rules"]),
    "a switch off in the log": (_lyrdb(), _main_log(("tables selected: main", "FEOL enabled: false",
                                                      "PreCheck DRC enabled: false")), ["'FEOL enabled: true'"]),
    "the pre-check subset in the log": (_lyrdb(), _main_log(("tables selected: main", "FEOL enabled: true",
                                                              "PreCheck DRC enabled: true")), ["PreCheck DRC"]),
    "one table selected": (_lyrdb(), _main_log(("tables selected: activ",) + DECK.log_lines[1:]),
                           ["'tables selected: main'"]),
    "a switch not logged": (_lyrdb(), _main_log(DECK.log_lines[:2]), ["says nothing", "PreCheck DRC"]),
}


@pytest.mark.parametrize("case", list(PARTIAL))
def test_a_run_of_part_of_the_deck_fails(tmp_path, case):
    lyrdb, main_log, named = PARTIAL[case]
    result = parse_drc_run(Path("blk.gds"), _run_folder(tmp_path, lyrdb, main_log=main_log), 0, 1.0, DECK)
    assert not result.passed and result.problems
    text = "; ".join(result.problems)
    assert all(n in text for n in named), text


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
    result = parse_drc_run(Path("blk.gds"), _run_folder(tmp_path, report, log_end), code, 1.0, DECK)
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


@pytest.mark.slow
def test_the_deck_reader_finds_the_tables_a_real_run_writes(clean_run):
    # With density off the kit's full deck wrote 862 tables on every layout tried (the shared
    # case c-drc-feol; ldo_core's sign-off).
    assert set(clean_run.counts) == kit_deck().rules
    assert len(kit_deck().rules) == 862


@pytest.mark.slow
def test_spacing_cut_fails_drc(views, tmp_path):
    bad = faults.cut_metal3_space(views.gds, tmp_path / "ldo_like.gds")
    result = run_drc(bad, tmp_path)
    assert not result.passed
    assert "M3.b" in result.violations, result.summary()


@pytest.mark.slow
def test_a_narrow_activ_fails_drc(views, tmp_path):
    bad = faults.narrow_activ(views.gds, tmp_path / "ldo_like.gds")
    result = run_drc(bad, tmp_path)
    assert not result.passed and not result.problems, result.summary()
    assert "Act.a" in result.violations, result.summary()


def _copy_of_run(result, tmp_path: Path, edit) -> Path:
    """The run folder copied, its merged report rewritten by `edit`."""
    copy = tmp_path / "copy"
    shutil.copytree(result.run_dir, copy)
    report = next(copy.glob("*_full.lyrdb"))
    report.write_text(edit(report.read_text()))
    return copy


@pytest.mark.slow
def test_truncated_real_report_fails(views, clean_run, tmp_path):
    copy = _copy_of_run(clean_run, tmp_path, lambda text: text[: len(text) // 3])
    assert not parse_drc_run(views.gds, copy, clean_run.returncode, clean_run.seconds, kit_deck()).passed


@pytest.mark.slow
@pytest.mark.parametrize("edit, named", [
    (lambda text: re.sub(r"<category>\s*<name>Act\.a</name>.*?</category>", "", text, count=1, flags=re.S),
     "lacks 1 of the 862"),
    (lambda text: text.replace("<name>Gat.a</name>", "<name>Gat.A</name>", 1), "does not write: Gat.A"),
], ids=["one category removed", "one category renamed"])
def test_a_real_report_not_of_the_full_deck_fails(views, clean_run, tmp_path, edit, named):
    copy = _copy_of_run(clean_run, tmp_path, edit)
    result = parse_drc_run(views.gds, copy, clean_run.returncode, clean_run.seconds, kit_deck())
    assert not result.passed and named in "; ".join(result.problems), result.summary()


# ----------------------------------------------------------------------------- the shared case

CASE = FIXTURES / "c-drc-feol" / "drc_no_feol.patch"


def test_the_shared_case_is_kept_as_it_came():
    shared = REPO.parent / "shared" / "cases" / "c-drc-feol" / "drc_no_feol.patch"
    if shared.is_file():
        assert shared.read_bytes() == CASE.read_bytes()


def _tiny_gds(path: Path) -> Path:
    """One Metal1 square: the deck writes its categories whatever the layout holds."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    layout.create_cell("tiny").shapes(layout.layer(*kit.layer("Metal1"))).insert(kdb.Box(0, 0, 1000, 1000))
    layout.write(str(path))
    return path


def _drc_on_copy(root: Path, patch: Path | None, gds: Path) -> dict:
    """The DRC record that a copy of the sources (with `patch` applied) writes for `gds`."""
    tree = copy_sources(REPO, root / "tree")
    if patch is not None:
        why = apply_patch(patch, tree)
        assert why is None, why
    script = ("import json, sys\nfrom abrail.flows.drc import run_drc\nfrom abrail.report import drc_record\n"
              "print(json.dumps(drc_record(run_drc(sys.argv[1], sys.argv[2]))))")
    proc = subprocess.run([sys.executable, "-c", script, str(gds), str(root / "drc")], cwd=tree,
                          env=dict(os.environ, PYTHONPATH=str(tree)), capture_output=True, text=True, timeout=1200)
    assert proc.returncode == 0, proc.stderr[-3000:]
    return json.loads(proc.stdout.splitlines()[-1])


@pytest.mark.slow
def test_the_runner_given_no_feol_fails_and_its_control_passes(tmp_path):
    gds = _tiny_gds(tmp_path / "tiny.gds")
    with ThreadPoolExecutor(max_workers=2) as pool:
        patched, control = pool.map(lambda args: _drc_on_copy(*args, gds),
                                    [(tmp_path / "patched", CASE), (tmp_path / "control", None)])
    assert control["passed"] and report.drc_record_problems(control) == [], control["summary"]
    assert not patched["passed"], patched["summary"]
    said = "; ".join(patched["problems"])
    assert "lacks 50 of the 862" in said and "Act.a" in said and "switch is no_feol" in said, said
    assert "'FEOL enabled: true'" in said, said
    # The report holds the copy's tables against the deck itself, whatever the copy's parser said.
    assert any("lacks 50 of the 862" in p for p in report.drc_record_problems(dict(patched, problems=[])))
