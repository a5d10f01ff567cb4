"""The ngspice runner and parser fail on every kind of missing or broken output."""
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from abrail.sim.ngspice import Deck, SimError, parse_run, parse_table, run_and_parse

from conftest import CASES

GOOD_DECK = Deck("op", "* x\nR1 a 0 1k\nV1 a 0 1\n.control\nop\necho \"ABRAIL v $&v(a)\"\n.endc\n.end\n", scalars=("v",),
                 temps_c=(27.0,))
# What ngspice prints as the deck's one analysis begins (tests/test_deck_temperature.py holds it).
REPORT_27 = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"


def _fake_run(tmp_path: Path, out: str, rc: str = "0", err: str = "") -> Path:
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "ngspice.out").write_text(REPORT_27 + out)
    (folder / "ngspice.err").write_text(err)
    (folder / "ngspice.rc").write_text(rc + "\n")
    return folder


def test_a_good_run_is_read(tmp_path):
    result = run_and_parse(GOOD_DECK, tmp_path / "r")
    assert result.scalars["v"] == pytest.approx(1.0)


def test_a_run_folder_is_never_reused(tmp_path):
    run_and_parse(GOOD_DECK, tmp_path / "r")
    with pytest.raises(SimError, match="never reused"):
        run_and_parse(GOOD_DECK, tmp_path / "r")


def test_missing_output_fails(tmp_path):
    folder = tmp_path / "empty"
    folder.mkdir()
    with pytest.raises(SimError, match="no ngspice output"):
        parse_run(GOOD_DECK, folder)


def test_nonzero_exit_fails(tmp_path):
    with pytest.raises(SimError, match="exited 1"):
        parse_run(GOOD_DECK, _fake_run(tmp_path, "ABRAIL v 1.0\n", rc="1"))


def test_missing_key_fails(tmp_path):
    with pytest.raises(SimError, match="results missing: v"):
        parse_run(GOOD_DECK, _fake_run(tmp_path, "nothing here\n"))


@pytest.mark.parametrize("raw", ["nan", "inf", "-inf"])
def test_value_not_finite_fails(tmp_path, raw):
    with pytest.raises(SimError, match="not finite"):
        parse_run(GOOD_DECK, _fake_run(tmp_path, f"ABRAIL v {raw}\n"))


def test_unparsed_value_fails(tmp_path):
    with pytest.raises(SimError, match="not a number"):
        parse_run(GOOD_DECK, _fake_run(tmp_path, "ABRAIL v 1.0.0\n"))


def test_a_key_printed_twice_fails(tmp_path):
    with pytest.raises(SimError, match="twice"):
        parse_run(GOOD_DECK, _fake_run(tmp_path, "ABRAIL v 1\nABRAIL v 2\n"))


@pytest.mark.parametrize("line", ["Error: no such vector", "op simulation(s) aborted",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "Note: Transient op finished successfully"])
def test_fatal_lines_fail_even_with_results(tmp_path, line):
    with pytest.raises(SimError):
        parse_run(GOOD_DECK, _fake_run(tmp_path, f"ABRAIL v 1.0\n{line}\n"))


def test_a_crashed_ngspice_fails(tmp_path):
    deck = Deck("op", "* x\nR1 a 0 1k\nX1 a nosuchsubckt\n.control\nop\necho \"ABRAIL v $&v(a)\"\n.endc\n.end\n",
                scalars=("v",), temps_c=(27.0,))
    with pytest.raises(SimError):
        run_and_parse(deck, tmp_path / "r")


def _write_table(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def test_table_complex_columns_are_paired(tmp_path):
    t = parse_table(_write_table(tmp_path / "t.txt",
                                 " frequency v(a) v(a) i(v1)\n 1 0.5 -0.1 2\n 10 0.4 -0.2 3\n"))
    assert np.allclose(t.columns["v(a)"], [0.5 - 0.1j, 0.4 - 0.2j])
    assert np.allclose(t.columns["i(v1)"], [2, 3])


@pytest.mark.parametrize("text,match", [
    ("", "no data"),
    (" frequency v(a)\n", "no data"),
    (" frequency v(a)\n 1 0.5\n 10\n", "ragged|unparsed"),
    (" frequency v(a)\n 1 0.5\n 10 abc\n", "unparsed"),
    (" frequency v(a)\n 1 nan\n", "not finite"),
])
def test_broken_tables_fail(tmp_path, text, match):
    with pytest.raises(SimError, match=match):
        parse_table(_write_table(tmp_path / "t.txt", text))


def test_missing_table_fails(tmp_path):
    with pytest.raises(SimError, match="missing"):
        parse_table(tmp_path / "none.txt")


def test_each_run_is_held_to_one_thread(tmp_path):
    run_and_parse(GOOD_DECK, tmp_path / "r")
    assert "set num_threads=1" in (tmp_path / "r" / ".spiceinit").read_text()


def test_only_a_transient_deck_accepts_a_transient_op(tmp_path):
    out = "Note: Transient op started\nNote: Transient op finished successfully\nABRAIL v 1.0\n"
    tran = Deck("step", GOOD_DECK.text, scalars=("v",), accepts_transient_op=True, temps_c=(27.0,))
    assert parse_run(tran, _fake_run(tmp_path, out)).scalars["v"] == 1.0
    with pytest.raises(SimError, match="Transient op"):
        parse_run(GOOD_DECK, tmp_path / "run")


TRAN_DECK = Deck("step", GOOD_DECK.text, scalars=("v",), max_tran_points=100, temps_c=(27.0,))


@pytest.mark.parametrize("accepted,rejected,ok", [(90, 10, True), (90, 11, False), (101, 0, False), (0, 101, False)])
def test_a_transient_past_its_count_of_time_points_fails(tmp_path, accepted, rejected, ok):
    out = f"ABRAIL v 1.0\nTransient timepoints = {accepted}\nRejected timepoints = {rejected}\n"
    folder = _fake_run(tmp_path, out)
    if ok:
        assert parse_run(TRAN_DECK, folder).scalars["v"] == 1.0
    else:
        with pytest.raises(SimError, match="time points, more than"):
            parse_run(TRAN_DECK, folder)


@pytest.mark.parametrize("counts", ["Transient timepoints = 10\n", "Rejected timepoints = 0\n", "",
                                    "Transient timepoints = 10\nTransient timepoints = 10\nRejected timepoints = 0\n"])
def test_a_transient_without_its_counts_fails(tmp_path, counts):
    with pytest.raises(SimError, match="count of|twice"):
        parse_run(TRAN_DECK, _fake_run(tmp_path, "ABRAIL v 1.0\n" + counts))


def test_a_real_transient_prints_its_counts(tmp_path):
    text = ("* rc\nV1 a 0 PWL(0 0 1u 1)\nR1 a b 1k\nC1 b 0 1n\n.control\ntran 10n 10u 0 10n\n"
            "rusage tranpoints rejected\nlet vend = v(b)[length(v(b)) - 1]\necho \"ABRAIL v $&vend\"\n.endc\n.end\n")
    assert run_and_parse(Deck("rc", text, scalars=("v",), max_tran_points=4000, temps_c=(27.0,)), tmp_path / "a").scalars["v"] > 0.99
    with pytest.raises(SimError, match="more than the 999"):
        run_and_parse(Deck("rc", text, scalars=("v",), max_tran_points=999, temps_c=(27.0,)), tmp_path / "b")
