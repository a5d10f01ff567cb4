"""The ngspice netlist, the CDL and the LEF of ldo_core against their golden text in
tests/cases/golden/ (rewritten only on request, by `make golden`)."""
import pytest

from abrail.blocks import ldo_core
from abrail.layout.views import generate

from conftest import CASES

GOLDEN = CASES / "golden"


def test_netlist_matches_golden():
    assert ldo_core.netlist() == (GOLDEN / "ldo_core.spice").read_text()


@pytest.fixture(scope="module")
def views(tmp_path_factory):
    return generate(ldo_core.block(), tmp_path_factory.mktemp("golden"))


def test_cdl_matches_golden(views):
    assert views.cdl.read_text() == (GOLDEN / "ldo_core.cdl").read_text()


def test_lef_matches_golden(views):
    assert views.lef.read_text() == (GOLDEN / "ldo_core.lef").read_text()


def test_readable_nets_survive_in_every_view(views):
    # The feedback tap, the folded node and the pass gate keep their names (the ask).
    spice, cdl = ldo_core.netlist(), views.cdl.read_text()
    for net in (ldo_core.FB, ldo_core.FOLD, ldo_core.GATE):
        assert f" {net} " in spice and f" {net} " in cdl


def test_no_ideal_element_in_the_block():
    # Every element of the subcircuit calls a kit model; no E/G/F/H/B source, no ideal R, C, V, I.
    body = ldo_core.netlist().split(".subckt", 1)[1].splitlines()[1:-1]
    kit_models = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "cap_cmim"}
    for line in body:
        assert line[0] == "X", line
        assert kit_models & set(line.split()), line


def test_the_ngspice_ground_port_is_renamed():
    head = ldo_core.netlist().splitlines()[1]
    assert head.split()[1:] == ["ldo_core", "VIN", "VOUT", "VSENSE", "VREF", "GND_net", "IBIAS"]
