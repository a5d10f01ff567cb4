"""The LVS runner and parser: a missing or garbled database fails; the generated test block
matches its CDL inside the wrapper (pins, device sizes, ties); each planted fault fails LVS
alone: the divider tap opened in the layout, one MOS W one grid step (5 nm) off, two ports
swapped in the block's .SUBCKT line; an empty layout fails."""
from __future__ import annotations

import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from abrail.flows.lvs import (LvsParseError, Mismatch, error_entries, parse_lvs_run, parse_lvsdb, port_mismatches,
                              run_lvs)
from abrail.layout import generate

sys.path.insert(0, str(Path(__file__).parent / "cases" / "layout"))
import faults  # noqa: E402
import ldo_like  # noqa: E402


def test_missing_lvsdb_raises(tmp_path):
    with pytest.raises(LvsParseError):
        parse_lvsdb(tmp_path / "none.lvsdb")


@pytest.mark.parametrize("text", ["", "#%lvsdb-klayout\nJ(\n", "Congratulations! Netlists match.\n",
                                  "\x00\x01\x02 garbage"])
def test_garbled_lvsdb_raises_or_fails(tmp_path, text):
    path = tmp_path / "blk.lvsdb"
    path.write_text(text)
    try:
        _, problems, _ = parse_lvsdb(path)
    except LvsParseError:
        return
    assert problems  # read without error, but nothing in it can pass


def test_error_entries_are_read():
    text = (" X(a A 1\n  L(\n   M(E B('Port mismatch \\'IBIAS\\' vs. \\'VREF\\''))\n"
            "   M(E B('Net $2 is not matching any net from reference netlist'))\n  )\n")
    assert error_entries(text) == ["error entry: Port mismatch 'IBIAS' vs. 'VREF'",
                                   "error entry: Net $2 is not matching any net from reference netlist"]
    assert error_entries(" M(E  X('other form'))\n")  # an error entry in an unknown form still fails
    assert error_entries(" M(W B('a warning'))\n") == []


def test_port_errors_are_pin_mismatches_of_their_circuit():
    text = (" X(blk BLK 1\n  L(\n  )\n )\n X(blk_wrap BLK_WRAP 1\n  L(\n"
            "   M(E B('Port mismatch \\'IBIAS\\' vs. \\'VREF\\''))\n"
            "   M(E B('Net $2 is not matching any net from reference netlist'))\n  )\n")
    assert port_mismatches(text) == [Mismatch("blk_wrap", "pin", "IBIAS", "VREF", "PortMismatch")]
    assert Mismatch("c", "pin", "IBIAS", None, "x").names() == {"IBIAS"}
    with pytest.raises(ValueError):
        Mismatch("c", "wire", "A", "B", "x")
    with pytest.raises(ValueError):
        Mismatch("c", "net", None, None, "x")


def test_run_folder_without_database_fails(tmp_path):
    (tmp_path / "blk.log").write_text("INFO : Congratulations! Netlists match.\n")
    result = parse_lvs_run(Path("blk.gds"), Path("blk.cdl"), tmp_path, 0, 1.0)
    assert not result.passed and result.problems


def test_missing_inputs_raise(tmp_path):
    with pytest.raises(FileNotFoundError):
        run_lvs(tmp_path / "none.gds", tmp_path / "none.cdl", tmp_path)


@pytest.fixture(scope="module")
def block():
    return ldo_like.block()


@pytest.fixture(scope="module")
def views(block, tmp_path_factory):
    return generate(block, tmp_path_factory.mktemp("ldo_like"))


@pytest.fixture(scope="module")
def clean_run(views, tmp_path_factory):
    return run_lvs(views.wrapper_gds, views.wrapper_cdl, tmp_path_factory.mktemp("lvs"))


@pytest.mark.slow
def test_block_matches_in_wrapper(clean_run, block):
    print(clean_run.summary())
    assert clean_run.passed, clean_run.summary()
    by_name = {c.layout: c for c in clean_run.circuits}
    inner = by_name[block.name]
    # every listed device plus the ties the layout added, on both sides
    assert inner.layout_devices == inner.schematic_devices > len(block.devices)


@pytest.mark.slow
def test_block_matches_alone(views, tmp_path):
    result = run_lvs(views.gds, views.cdl, tmp_path)
    assert result.passed, result.summary()


@pytest.mark.slow
def test_truncated_real_lvsdb_fails(clean_run, views, tmp_path):
    db = next(clean_run.run_dir.glob("*.lvsdb"))
    cut = tmp_path / db.name
    cut.write_text(db.read_text()[: db.stat().st_size // 2])
    (tmp_path / db.with_suffix(".log").name).write_text((clean_run.run_dir / db.with_suffix(".log").name).read_text())
    assert not parse_lvs_run(views.wrapper_gds, views.wrapper_cdl, tmp_path, 0, 1.0).passed


@pytest.mark.slow
def test_divider_tap_opened_fails(block, views, tmp_path):
    bad = faults.open_terminal(block, views.wrapper_gds, tmp_path / views.wrapper_gds.name, "R_TOP", "fb")
    result = run_lvs(bad, views.wrapper_cdl, tmp_path)
    assert not result.passed
    assert any("R_TOP" in p for p in result.problems), result.summary()


@pytest.mark.slow
def test_mos_width_one_grid_step_off_fails(block, views, tmp_path):
    bad = faults.mos_width_off(block, views, "MN_B2", 0.005, tmp_path / views.wrapper_cdl.name)
    result = run_lvs(views.wrapper_gds, bad, tmp_path)
    assert not result.passed
    assert any("MN_B2" in p for p in result.problems), result.summary()


@pytest.mark.slow
def test_swapped_ports_fail_in_wrapper(block, views, tmp_path):
    bad = faults.swap_ports(views.wrapper_cdl, block.name, "VREF", "IBIAS", tmp_path / views.wrapper_cdl.name)
    result = run_lvs(views.wrapper_gds, bad, tmp_path)
    assert not result.passed, result.summary()
    assert any("Port mismatch" in p for p in result.problems), result.summary()


@pytest.mark.slow
def test_swapped_ports_at_top_level_pass(block, views, tmp_path):
    # Known limit of the deck, kept as a record: top-level pins match by name, so the same swap
    # without the wrapper passes. This is why the flow checks the block inside the wrapper.
    bad = faults.swap_ports(views.cdl, block.name, "VREF", "IBIAS", tmp_path / views.cdl.name)
    assert run_lvs(views.gds, bad, tmp_path).passed


@pytest.mark.slow
def test_empty_layout_fails(views, tmp_path):
    layout = kdb.Layout()
    layout.create_cell(views.top)
    empty = tmp_path / views.gds.name
    layout.write(str(empty))
    result = run_lvs(empty, views.cdl, tmp_path)
    assert not result.passed
