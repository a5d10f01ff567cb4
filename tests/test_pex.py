"""Parasitic extraction: the parser on Magic's real output and broken copies of it, the runner's
failure modes with stand-ins for Magic, and (slow) the whole flow on a layout drawn from the
kit's PCells, simulated in ngspice against its schematic."""
from __future__ import annotations

import re
import sys
import time
from pathlib import Path

import pytest

from abrail.flows import pex
from abrail.sim import ngspice
from abrail.sim.corners import TYPICAL

from conftest import FIXTURES

CASES = Path(__file__).parent / "cases" / "pex"
GOOD = FIXTURES / "pex_small.magic.spice"  # Magic's output for pex_case.small, kept as it was
PORTS = ("VDD", "VSS", "IN", "OUT", "BIAS")


def _copy(tmp_path: Path, text: str, name: str = "x.spice") -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def _edited(tmp_path: Path, old: str, new: str) -> Path:
    """GOOD with one edit, which must take (an edit that misses would test nothing)."""
    text = GOOD.read_text()
    assert text.count(old) == 1, old
    return _copy(tmp_path, text.replace(old, new))


# ----------------------------------------------------------------------------- parser

def test_parser_reads_magic_output():
    net = pex.parse_netlist(GOOD, "pex_small", PORTS)
    assert net.ports == ("IN", "BIAS", "VDD", "VSS", "OUT")  # label order, not ours
    assert dict(net.devices) == {"sg13_hv_nmos": 3, "sg13_hv_pmos": 1, "rppd": 1, "rhigh": 1,
                                 "cap_cmim": 1}
    assert net.resistors == 33
    assert net.capacitors == 34  # the zero-valued ones are not counted
    assert net.floating_nodes == {"a_n1400_100#", "a_n3000_100#"}  # R1's and R2's bodies
    # The MIM's plates see a few fF of parasitics, not its own 73.5 fF (7 x 7 um at 1.5 fF/um2) again.
    assert 1e-15 < net.cap_between("OUT", "VSS") < 15e-15


def test_wrapper_orders_ports_by_name_and_applies_fixups(tmp_path):
    net = pex.parse_netlist(GOOD, "pex_small", PORTS)
    text = net.write(tmp_path / "w.spice", name="ldo_core").read_text()
    assert ".subckt ldo_core VDD VSS IN OUT BIAS\n" in text
    assert "\nXpex IN BIAS VDD VSS OUT ldo_core__magic\n" in text
    assert "a_n1400_100#" not in text and "a_n3000_100#" not in text
    assert re.search(r"^X3 IN.t0 VSS.t9 VSS.t8 rppd .* postsim=1$", text, re.M)
    assert re.search(r"^X4 VDD.t2 BIAS.t3 VSS.t5 rhigh .* postsim=1$", text, re.M)
    reread = pex.parse_netlist(tmp_path / "w.spice", "ldo_core__magic", PORTS)
    assert reread.devices == net.devices and reread.resistors == net.resistors


def test_a_gnd_net_is_renamed(tmp_path):
    # ngspice 45 reads a subckt port named gnd as its node 0: the block's ground pin would be
    # tied to the bench's ground, whatever the bench connects to it.
    path = _copy(tmp_path, re.sub(r"\bVSS\b", "GND", GOOD.read_text()))
    net = pex.parse_netlist(path, "pex_small", ("VDD", "GND", "IN", "OUT", "BIAS"))
    text = net.write(tmp_path / "w.spice").read_text()
    assert ".subckt pex_small VDD GND_net IN OUT BIAS\n" in text
    assert "\nXpex IN BIAS VDD GND_net OUT pex_small__magic\n" in text
    assert not re.search(r"(?<![.\w])GND(?![.\w])", text.split("* fix-ups")[1].split("\n", 1)[1])
    assert re.search(r"^X2 OUT.t1 IN.t1 GND.t7 GND.t6 sg13_hv_nmos", text, re.M)


def test_magic_ports_not_asked_for_stay_inside(tmp_path):
    net = pex.parse_netlist(GOOD, "pex_small", ("VDD", "VSS", "OUT"))
    text = net.write(tmp_path / "w.spice").read_text()
    assert ".subckt pex_small VDD VSS OUT\n" in text
    assert "\nXpex IN BIAS VDD VSS OUT pex_small__magic\n" in text


def test_parser_fails_on_missing_file(tmp_path):
    with pytest.raises(pex.PexError, match="no extracted netlist"):
        pex.parse_netlist(tmp_path / "none.spice", "pex_small", PORTS)


def test_parser_fails_on_empty_file(tmp_path):
    with pytest.raises(pex.PexError, match="empty"):
        pex.parse_netlist(_copy(tmp_path, "\n"), "pex_small", PORTS)


@pytest.mark.parametrize("cut", [0.3, 0.6, 0.95])
def test_parser_fails_on_truncated_netlist(tmp_path, cut):
    text = GOOD.read_text()
    with pytest.raises(pex.PexError, match="truncated"):
        pex.parse_netlist(_copy(tmp_path, text[:int(len(text) * cut)]), "pex_small", PORTS)


def test_parser_fails_on_broken_line(tmp_path):
    path = _edited(tmp_path, "R7 BIAS.n0 BIAS.t4 36.2736", "R7 BIAS.n0 BIAS.t4")
    with pytest.raises(pex.PexError, match="broken element"):
        pex.parse_netlist(path, "pex_small", PORTS)


def test_parser_fails_on_missing_port(tmp_path):
    path = _edited(tmp_path, ".subckt pex_small IN BIAS VDD VSS OUT",
                   ".subckt pex_small IN BIAS VDD VSS")
    with pytest.raises(pex.PexError, match="no port OUT"):
        pex.parse_netlist(path, "pex_small", PORTS)


def test_parser_fails_on_wrong_subckt(tmp_path):
    with pytest.raises(pex.PexError, match="no subckt ldo"):
        pex.parse_netlist(GOOD, "ldo", PORTS)


def test_parser_fails_on_zero_devices(tmp_path):
    text = "\n".join(line for line in GOOD.read_text().splitlines() if not line.startswith("X"))
    with pytest.raises(pex.PexError, match="no devices"):
        pex.parse_netlist(_copy(tmp_path, text), "pex_small", PORTS)


def test_parser_fails_on_a_device_missing_a_terminal(tmp_path):
    path = _edited(tmp_path, "X5 OUT.t2 VSS.t4 cap_cmim", "X5 OUT.t2 cap_cmim")
    with pytest.raises(pex.PexError, match="cap_cmim with 1 terminals"):
        pex.parse_netlist(path, "pex_small", PORTS)


def test_parser_fails_on_a_port_cut_off_from_devices(tmp_path):
    # OUT keeps its port and capacitors but its metal no longer reaches MP1, MN1 or C1.
    lines = [line for line in GOOD.read_text().splitlines()
             if not (line.startswith("R") and " OUT" in line)]
    with pytest.raises(pex.PexError, match="port OUT reaches no device"):
        pex.parse_netlist(_copy(tmp_path, "\n".join(lines)), "pex_small", PORTS)


def test_parser_refuses_magic_npn(tmp_path):
    # Magic's real output for an npn13G2 with C, B on Metal1 and E on Metal2: emitter dropped.
    with pytest.raises(pex.PexError, match="emitter"):
        pex.parse_netlist(FIXTURES / "npn13g2.magic.spice", "q1", ("C", "B", "E"))


def test_parser_fails_on_global_ground(tmp_path):
    path = _edited(tmp_path, "C8 IN a_n1400_100# 0", "C8 IN 0 0.1f")
    with pytest.raises(pex.PexError, match="global node 0"):
        pex.parse_netlist(path, "pex_small", PORTS)


@pytest.mark.parametrize("text, value", [
    ("0.66541f", 0.66541e-15), ("36.2736", 36.2736), ("2.2k", 2.2e3), ("3meg", 3e6),
    ("1e-15", 1e-15), ("5u", 5e-6), ("0", 0.0)])
def test_spice_value(text, value):
    assert pex.spice_value(text) == pytest.approx(value)


def test_spice_value_refuses_junk():
    with pytest.raises(ValueError):
        pex.spice_value("f1")


# ----------------------------------------------------------------------------- runner

def _fake_magic(tmp_path: Path, body: str) -> str:
    tool = tmp_path / "fake-magic"
    tool.write_text("#!/bin/sh\n" + body + "\n")
    tool.chmod(0o755)
    return str(tool)


@pytest.fixture
def gds(tmp_path) -> Path:
    path = tmp_path / "a.gds"
    path.write_bytes(b"not read by the stand-ins")
    return path


def test_runner_fails_on_missing_tool(tmp_path, gds):
    settings = pex.MagicSettings(executable=str(tmp_path / "no-magic-here"))
    with pytest.raises(pex.PexError, match="not installed"):
        pex.run_magic(gds, "top", tmp_path / "run", settings)


def test_runner_fails_on_missing_kit(tmp_path, gds, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    settings = pex.MagicSettings(executable=_fake_magic(tmp_path, "exit 0"))
    with pytest.raises(pex.PexError, match="no kit named"):
        pex.run_magic(gds, "top", tmp_path / "run", settings)


def test_runner_fails_on_missing_gds(tmp_path):
    with pytest.raises(pex.PexError, match="no such GDS"):
        pex.run_magic(tmp_path / "none.gds", "top", tmp_path / "run")


def test_runner_refuses_a_used_run_folder(tmp_path, gds):
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "top.magic.spice").write_text("old")
    with pytest.raises(pex.PexError, match="must be new"):
        pex.run_magic(gds, "top", tmp_path / "run")


def test_runner_fails_on_crash(tmp_path, gds):
    settings = pex.MagicSettings(executable=_fake_magic(tmp_path, "kill -SEGV $$"))
    with pytest.raises(pex.PexError, match="crashed with signal 11"):
        pex.run_magic(gds, "top", tmp_path / "run", settings)


def test_runner_fails_on_hang(tmp_path, gds):
    settings = pex.MagicSettings(timeout_s=1.0,
                                 executable=_fake_magic(tmp_path, "sleep 60; echo ABRAIL-PEX-DONE"))
    start = time.monotonic()
    with pytest.raises(pex.PexError, match="hung"):
        pex.run_magic(gds, "top", tmp_path / "run", settings)
    assert time.monotonic() - start < 10


def test_runner_fails_on_script_error_with_exit_0(tmp_path, gds):
    # What Magic does on a Tcl error in its script: a message, exit code 0, nothing done.
    body = "echo 'Error parsing \"extract.tcl\": invalid command name \"clock\"' >&2; exit 0"
    settings = pex.MagicSettings(executable=_fake_magic(tmp_path, body))
    with pytest.raises(pex.PexError, match="stopped before the end"):
        pex.run_magic(gds, "top", tmp_path / "run", settings)


def test_runner_fails_on_nonzero_exit(tmp_path, gds):
    body = "echo 'ABRAIL-PEX-FAILED: no cell top' >&2; exit 3"
    settings = pex.MagicSettings(executable=_fake_magic(tmp_path, body))
    with pytest.raises(pex.PexError, match="exit code 3"):
        pex.run_magic(gds, "top", tmp_path / "run", settings)


def test_runner_fails_on_missing_output(tmp_path, gds):
    settings = pex.MagicSettings(executable=_fake_magic(tmp_path, "echo ABRAIL-PEX-DONE"))
    with pytest.raises(pex.PexError, match="wrote no netlist"):
        pex.run_magic(gds, "top", tmp_path / "run", settings)


def test_settings_check_themselves():
    with pytest.raises(ValueError):
        pex.MagicSettings(timeout_s=0)


# ----------------------------------------------------------------------------- whole flow

def _op(tmp_path: Path, include: Path, subckt: str, ports: tuple[str, ...]) -> dict[str, float]:
    """The operating point of `subckt` at VDD 3.3 V, VSS 0, IN 1.2 V at the typical corner."""
    deck = ngspice.Deck("op", "\n".join([
        f"* op of {subckt}", *TYPICAL.lib_lines(), f".include {include}",
        f"X1 {' '.join(ports)} {subckt}", "VVDD VDD 0 3.3", "VVSS VSS 0 0", "VIN IN 0 1.2",
        ".control", "op", 'echo "ABRAIL out $&v(out)"', 'echo "ABRAIL bias $&v(bias)"',
        'echo "ABRAIL i_vdd $&i(vvdd)"', 'echo "ABRAIL i_in $&i(vin)"', ".endc", ".end", ""]),
        scalars=("out", "bias", "i_vdd", "i_in"), temps_c=(TYPICAL.temp_c,))
    folder = tmp_path / f"op_{subckt}"
    result = ngspice.run_and_parse(deck, folder)
    # Stricter than the runner: with a node that has no DC path ngspice fails gmin and source
    # stepping, then prints an answer from its transient operating point without "aborted".
    log = (folder / "ngspice.out").read_text() + (folder / "ngspice.err").read_text()
    assert not re.search(r"singular|stepping failed|transient op", log, re.I), log
    return result.scalars


@pytest.mark.slow
def test_extraction_of_small_case_simulates(tmp_path):
    sys.path.insert(0, str(CASES))
    try:
        import pex_case
    finally:
        sys.path.remove(str(CASES))
    case = pex_case.small(tmp_path / "pex_small.gds")
    result = pex.extract(case.gds, case.top, tmp_path / "run", case.ports, name="pex_small_rc")

    got = result.extracted
    assert dict(got.devices) == case.devices
    assert got.resistors > 10 and got.capacitors > 10
    assert got.floating_nodes  # R1's body, dropped in the output
    assert ".subckt pex_small_rc VDD VSS IN OUT BIAS\n" in result.netlist.read_text()
    mim_f = 1.5e-3 * 7e-6 * 7e-6  # cap_cmim at cap_typ, 1.5 fF/um2 (the kit notes, MIM)
    assert got.cap_between("OUT", "VSS") < 0.3 * mim_f

    schematic = _copy(tmp_path, case.spice(), "schematic.spice")
    want = _op(tmp_path, schematic, case.top, case.ports)
    pex_op = _op(tmp_path, result.netlist, "pex_small_rc", case.ports)
    # The devices are the schematic's (with every parasitic R shorted, OUT matches it);
    # what is left is the IR drop of the wiring and the substrate, at a high-gain node.
    assert pex_op["bias"] == pytest.approx(want["bias"], abs=5e-3)
    assert pex_op["out"] == pytest.approx(want["out"], abs=40e-3)
    assert pex_op["i_vdd"] == pytest.approx(want["i_vdd"], rel=0.02)
    # R2, the rppd, now has the wiring in series.
    assert abs(want["i_in"]) * 0.95 < abs(pex_op["i_in"]) < abs(want["i_in"])
