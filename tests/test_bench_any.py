"""`abrail.bench`: any regulator on the same benches, through a map from the specification's
roles to its ports. On ldo_core behind a wrapper with other port names, another order and a
port with no role, it must give ldo_core's own figures."""
import math

import pytest

from abrail import bench
from abrail.blocks import ldo_core
from abrail.sim.benches import BenchSetup, DutView, NetlistView, Role
from abrail.sim.characterize import Family, characterize
from abrail.sim.corners import FAST_COLD, TYPICAL, Condition

from conftest import CASES

WRAPPER_PINS = ["VIN=VDD_HV", "VOUT=out", "VSENSE=FB_IN", "VREF=REF_IN", "GND=AVSS", "IBIAS=BIAS_SRC"]
FAMILIES = frozenset({Family.LOOP, Family.PSR, Family.REGULATION, Family.NOISE})
CONDITIONS = (Condition(TYPICAL, 0.1), Condition(FAST_COLD, 10.0, vin_v=3.6))


@pytest.fixture(scope="module")
def both(tmp_path_factory):
    root = tmp_path_factory.mktemp("bench_any")
    core = root / "ldo_core.spice"
    core.write_text(ldo_core.netlist())
    wrapped = root / "vendor_ldo.spice"
    wrapped.write_text(ldo_core.netlist() + "\n" + (CASES / "sim" / "ldo_core_renamed.sp").read_text())
    setup = ldo_core.LdoCoreParams().bench_setup()
    own = characterize(DutView(NetlistView.SCHEMATIC, core, ldo_core.NAME, ldo_core.PINS), setup, CONDITIONS,
                       root / "own", workers=2, families=FAMILIES)
    dut = bench.dut_of(wrapped, "vendor_ldo", WRAPPER_PINS)
    other = bench.run(dut, setup, CONDITIONS, root / "wrapped", workers=2, families=FAMILIES)
    return own, other, dut


def test_the_pin_map_resolves_names_without_case_and_leaves_the_spare_port_open(both):
    _, _, dut = both
    assert dut.ports == ("AVSS", "SPARE", "REF_IN", "OUT", "FB_IN", "VDD_HV", "BIAS_SRC")
    assert dut.instance() == "XDUT gndpin open_spare vref vout vsense vin ibias vendor_ldo"


@pytest.mark.slow
def test_the_wrapper_gives_ldo_core_own_figures(both):
    own, other, _ = both
    assert not own.failures and not other["failures"]
    mine = {(r.quantity, r.condition): r.value for r in own.readings}
    theirs = {(r["quantity"], r["condition"]): r["value"] for r in other["readings"]}
    assert set(mine) == set(theirs) and len(mine) > 20
    for key, value in mine.items():
        # The same circuit with other node names: the matrix is ordered otherwise, nothing more.
        assert math.isclose(theirs[key], value, rel_tol=1e-4, abs_tol=1e-6), key


@pytest.mark.slow
def test_the_wrapper_is_judged_against_the_specification_table(both):
    # The families ran without their second readings: ldo_core's figures lie inside the rows'
    # limits, and the rows are undecided, never met, on figures read once.
    _, other, _ = both
    verdicts = {v.row_id: v for v in bench.judge_record(other)}
    for row, quantity, inside in (("phase_margin", "phase_margin", lambda x: x >= 45.0),
                                  ("psr_10hz", "psr_10hz", lambda x: x <= -50.0)):
        assert all(inside(r["value"]) for r in other["readings"] if r["quantity"] == quantity)
        v = verdicts[row]
        assert v.status.value == "not met" and v.worst is None
        assert any("has no second reading" in n for n in v.notes), v.notes


def test_a_role_left_out_gets_no_source(tmp_path):
    net = tmp_path / "reg.spice"
    net.write_text(".subckt reg VDD OUT VSS\nR1 VDD OUT 1k\nR2 OUT VSS 1k\n.ends\n")
    dut = bench.dut_of(net, "reg", ["VIN=VDD", "VOUT=OUT", "GND=VSS"])
    assert not dut.has(Role.VREF) and not dut.has(Role.IBIAS) and not dut.has(Role.VSENSE)
    assert BenchSetup(None, None).lines(dut) == []
    assert dut.output_link() == []
    with pytest.raises(ValueError, match="VREF"):
        BenchSetup(0.6, None).lines(dut)


@pytest.mark.parametrize("pins, message", [
    (["VIN=VDD", "VOUT=OUT"], "GND"),
    (["VIN=VDD", "VOUT=OUT", "GND=NOPE"], "no port NOPE"),
    (["VIN=VDD", "VOUT=OUT", "GND=VSS", "VSENSE=OUT"], "two roles"),
    (["VIN=VDD", "VOUT=OUT", "GND=VSS", "VREFX=OUT"], "ROLE=PORT"),
    (["VIN=VDD", "VOUT=OUT", "GND"], "ROLE=PORT"),
])
def test_a_bad_pin_map_is_refused(tmp_path, pins, message):
    net = tmp_path / "reg.spice"
    net.write_text(".subckt reg VDD OUT\n+ VSS\nR1 VDD OUT 1k\n.ends\n")
    with pytest.raises(ValueError, match=message):
        bench.dut_of(net, "reg", pins)


def test_a_missing_subcircuit_is_refused(tmp_path):
    net = tmp_path / "reg.spice"
    net.write_text(".subckt other A B\n.ends\n")
    with pytest.raises(bench.BenchError, match="no .subckt reg"):
        bench.subckt_ports(net, "reg")


def test_the_command_fails_on_a_bad_pin_map(tmp_path, capsys):
    net = tmp_path / "reg.spice"
    net.write_text(".subckt reg VDD OUT VSS\n.ends\n")
    assert bench.main(["--netlist", str(net), "--subckt", "reg", "--pin", "VIN=VDD", "--pin", "VOUT=OUT",
                       "--out", str(tmp_path / "out")]) == 1
    assert "GND" in capsys.readouterr().err
