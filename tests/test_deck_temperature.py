"""Every run is held to the temperatures its deck names (abrail.sim.ngspice.temperature_problems):
ngspice's own report of each analysis's temperature, one a analysis, each at the deck's
temperature, TNOM at ngspice's default; and the temperature probe's program of a deck
(abrail.sim.temperature_probe) keeps every card and command that can set one."""
from __future__ import annotations

from pathlib import Path

import pytest

from abrail.sim import benches, ngspice
from abrail.sim import temperature_probe as tp
from abrail.sim.corner_probe import ProbeError
from abrail.sim.corners import SHORT_FORM
from abrail.sim.ngspice import Deck, SimError, parse_run, run_and_parse

from conftest import REPO


def report(temp: float, tnom: float = 27.0) -> str:
    return f"Doing analysis at TEMP = {temp:f} and TNOM = {tnom:f}\n"


def control(*analyses: str) -> str:
    return "* d\nR1 a 0 1\n.control\n" + "".join(f"{a}\n" for a in analyses) + 'echo "ABRAIL x 1"\n.endc\n.end\n'


def fake(tmp_path: Path, out: str) -> Path:
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "ngspice.out").write_text(out + "ABRAIL x 1\n")
    (folder / "ngspice.err").write_text("")
    (folder / "ngspice.rc").write_text("0\n")
    return folder


# ---- The parser's rule -----------------------------------------------------------------------

@pytest.mark.parametrize("temps, analyses, reports", [
    ((125.0,), ("op",), [125.0]),
    ((125.0,), ("ac dec 1 1 10", "ac dec 1 1 10"), [125.0, 125.0]),
    ((-40.0, 27.0, 125.0), ("op", "op", "op", "op"), [-40.0, 27.0, 27.0, 125.0]),
])
def test_runs_at_the_named_temperatures_pass(tmp_path, temps, analyses, reports):
    deck = Deck("d", control(*analyses), scalars=("x",), temps_c=temps)
    assert parse_run(deck, fake(tmp_path, "".join(report(t) for t in reports))).scalars == {"x": 1.0}


@pytest.mark.parametrize("temps, analyses, reports, why", [
    # just past the temperature's resolution, either side
    ((125.0,), ("op",), [125.000001], "ran at 125"),
    ((125.0,), ("op",), [124.999999], "ran at 125"),
    ((-40.0,), ("op",), [27.0], "ran at 27"),
    # one analysis of two at another temperature, first or last
    ((125.0,), ("op", "op"), [27.0, 125.0], "ran at 27, 125"),
    ((125.0,), ("op", "op"), [125.0, 27.0], "ran at 125, 27"),
    # the temperatures in the other order, or one of them missing
    ((-40.0, 125.0), ("op", "op"), [125.0, -40.0], "ran at 125, -40"),
    ((-40.0, 125.0), ("op", "op"), [-40.0, -40.0], "ran at -40 degC"),
    # a report missing, or one more than the analyses
    ((125.0,), ("op", "op"), [125.0], "of 1 analyses; the deck runs 2"),
    ((125.0,), ("op",), [], "of 0 analyses; the deck runs 1"),
    ((125.0,), ("op",), [125.0, 125.0], "of 2 analyses; the deck runs 1"),
])
def test_a_run_at_another_temperature_fails(tmp_path, temps, analyses, reports, why):
    deck = Deck("d", control(*analyses), scalars=("x",), temps_c=temps)
    with pytest.raises(SimError, match=why):
        parse_run(deck, fake(tmp_path, "".join(report(t) for t in reports)))


@pytest.mark.parametrize("tnom", [26.999999, 27.000001, 0.0])
def test_an_analysis_at_another_tnom_fails(tmp_path, tnom):
    deck = Deck("d", control("op"), scalars=("x",), temps_c=(27.0,))
    with pytest.raises(SimError, match="TNOM"):
        parse_run(deck, fake(tmp_path, report(27.0, tnom)))


@pytest.mark.parametrize("line", ["Doing analysis at TEMP = 27.0", "Doing analysis at TEMP = hot and TNOM = 27.000000",
                                  "Doing analysis at TEMP = nan and TNOM = 27.000000",
                                  "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000 again"])
def test_a_garbled_report_fails(tmp_path, line):
    deck = Deck("d", control("op"), scalars=("x",), temps_c=(27.0,))
    with pytest.raises(SimError, match="unparsed report"):
        parse_run(deck, fake(tmp_path, line + "\n"))


@pytest.mark.parametrize("temps", [(), (27.0, 27.0), (float("nan"),), ("27",), (True,)])
def test_a_deck_must_name_its_temperatures(temps):
    with pytest.raises(ValueError):
        Deck("d", control("op"), scalars=("x",), temps_c=temps)


def test_the_analyses_of_a_control_block_are_counted():
    text = control("op", "ac dec 1 1 10", "noise v(a) v1 dec 1 1 10", "dc v1 0 1 1", "tran 1n 10n") + "op\n"
    assert ngspice.analysis_count(text) == 5


# ---- ngspice itself ----------------------------------------------------------------------------

HOT = "* d\n.temp 125\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"ABRAIL x $&v(a)\"\n.endc\n.end\n"


@pytest.mark.parametrize("text, ok", [
    (HOT, True),
    (HOT.replace(".temp 125\n", ".temp 125\n.temp 27\n"), False),
    # ngspice's .temp card outranks an .options temp=, wherever it stands; alone, the option sets it
    (HOT.replace(".temp 125\n", ".temp 125\n.options temp=27\n"), True),
    (HOT.replace(".temp 125\n", ".options temp=27\n"), False),
    (HOT.replace(".control\n", ".control\noption temp=27\n"), False),
    (HOT.replace(".temp 125\n", ""), False),
    (HOT.replace(".temp 125\n", ".temp 125\n.options tnom=28\n"), False),
])
def test_ngspice_reports_the_temperature_it_ran_at(tmp_path, text, ok):
    deck = Deck("d", text, scalars=("x",), temps_c=(125.0,))
    if ok:
        assert run_and_parse(deck, tmp_path / "r").scalars["x"] == pytest.approx(1.0)
    else:
        with pytest.raises(SimError, match="ran at|TNOM"):
            run_and_parse(deck, tmp_path / "r")


def test_each_analysis_at_its_own_temperature_is_read(tmp_path):
    text = HOT.replace(".control\nop\n", ".control\noption temp=-40\nop\nop\noption temp=125\nop\n")
    assert run_and_parse(Deck("d", text, scalars=("x",), temps_c=(-40.0, 125.0)), tmp_path / "a")
    with pytest.raises(SimError, match="ran at -40, 125"):
        run_and_parse(Deck("d", text, scalars=("x",), temps_c=(125.0,)), tmp_path / "b")


# ---- Every bench deck names its corner's temperature -------------------------------------------

@pytest.mark.parametrize("corner", SHORT_FORM, ids=lambda c: c.name)
def test_every_regulator_deck_names_its_corners_temperature(corner):
    from abrail.blocks import ldo_core
    from abrail.sim.corners import short_form_conditions
    from abrail.sim import characterize as ch
    dut = benches.DutView(benches.NetlistView.SCHEMATIC, REPO / "x.spice", ldo_core.NAME, ldo_core.PINS)
    setup = ldo_core.LdoCoreParams().bench_setup()
    for cond in short_form_conditions():
        if cond.corner != corner:
            continue
        decks = [*ch._condition_decks(dut, setup, cond, (), ch.ALL_FAMILIES),
                 *ch._supply_decks(dut, setup, cond, ch.ALL_FAMILIES), benches.kick_deck(dut, setup, cond)]
        assert decks and all(d.temps_c == (corner.temp_c,) for d in decks)


# ---- The temperature program of a deck ---------------------------------------------------------

DECK = "\n".join(["* op at ss_125", ".lib cornerMOShv.lib mos_ss", ".temp 125", ".include /b/block.spice",
                  "XDUT a b blk", "VIN a 0 DC 3.3", ".options rshunt=1e+12", ".options seed=7",
                  ".control", "set wr_singlescale", "option klu", "op", 'echo "ABRAIL v $&v(a)"',
                  "alter @vin[acmag]=0", "ac dec 1 1 10", "wrdata t.txt v(a)", "tran 1n 10n", ".endc", ".end", ""])


def test_a_program_keeps_every_card_and_command_that_can_set_a_temperature():
    prog = tp.program(DECK)
    lines = prog.splitlines()
    assert lines[1:4] == [".temp 125", ".options rshunt=1e+12", ".options seed=7"]
    control = lines[lines.index(".control") + 1:lines.index(".endc")]
    assert control == ["set wr_singlescale", "option klu", "op", "op", "op", 'echo "ABRAIL analyses 3"']
    assert ".lib" not in prog and ".include" not in prog and "XDUT" not in prog


@pytest.mark.parametrize("garbled, why", [
    (DECK.replace(".endc\n", ""), "no single .control"),
    (DECK + ".control\nop\n.endc\n", "no single .control"),
    (DECK.replace(".end\n", ".end\n.temp 27\n"), "after .endc"),
    (DECK.replace(".temp 125", ".temp 125\n.step temp 0 125 25"), "card the temperature probe cannot read"),
    (DECK.replace("XDUT a b blk", "XDUT a b blk temp=27"), "element that names a temperature"),
    (DECK.replace("VIN a 0 DC 3.3", "VIN a 0 DC 3.3\nR9 a 0 1k dtemp=10"), "element that names a temperature"),
    (DECK.replace("alter @vin[acmag]=0", "alter @r9[temp]=27"), "alters a temperature"),
    (DECK.replace("option klu", "option klu\nreset"), "control command the temperature probe cannot read"),
    (DECK.replace("option klu", "option klu\nforeach t 27 125"), "control command the temperature probe cannot read"),
    (DECK.replace("op\n", "").replace("ac dec 1 1 10\n", "").replace("tran 1n 10n\n", ""), "runs no analysis"),
])
def test_a_deck_the_program_cannot_read_whole_fails(garbled, why):
    with pytest.raises(ProbeError, match=why):
        tp.program(garbled)


@pytest.mark.parametrize("text, claim, ran", [
    (DECK, (125.0,), ""),
    (DECK.replace(".temp 125", ".temp 125\n.temp 27"), (125.0,), "ran at 27"),
    (DECK.replace("option klu", "option klu\noption temp=27"), (125.0,), "ran at 27"),
    (DECK.replace("ac dec 1 1 10", "option temp=-40\nac dec 1 1 10"), (125.0,), "ran at 125, -40"),
    (DECK.replace(".temp 125", ".options temp=0"), (125.0,), "ran at 0"),
])
def test_a_program_runs_its_deck_at_the_temperatures_its_cards_set(tmp_path, text, claim, ran):
    prog = tp.program(text)
    runs = tp.run_programs([(prog, claim)], tmp_path / "store", 1)
    why = runs.problems[(prog, claim)]
    assert (why == "") if not ran else (ran in why), why
    # the store serves the same program again, and a changed one is refused
    again = tp.run_programs([(prog, claim)], tmp_path / "store", 1)
    assert again.problems == runs.problems
    (tp.run_folder(tmp_path / "store", prog) / "temperature.sp").write_text(prog + "* changed\n")
    assert "not this one" in tp.run_programs([(prog, claim)], tmp_path / "store", 1).problems[(prog, claim)]


def test_a_program_that_cannot_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))   # no ngspice
    prog = tp.program(DECK)
    assert "not on PATH" in tp.run_programs([(prog, (125.0,))], tmp_path / "store", 1).problems[(prog, (125.0,))]
