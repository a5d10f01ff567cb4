"""A planted fault's copy reads the sign-off's runs of its extracted netlist again
(abrail.blocks.ldo_core_flow._take_runs, `pexsim --runs-of`) only when the netlist is byte for
byte the one those runs ran on, and each run only for a deck that is byte for byte its own once
the netlist's path is the copy's: a different netlist or a different deck is never served."""
import json
from pathlib import Path

import pytest

from abrail import stamps
from abrail.blocks import ldo_core_flow as lcf
from abrail.sim.ngspice import Deck, SimError, read_stored

NETLIST = ".subckt ldo_core VIN VOUT\nR1 VIN VOUT 1k\n.ends ldo_core\n"


def _deck(netlist: Path, temp: str = "27") -> Deck:
    text = f"* op: ldo_core (extracted) at tt_27\n.temp {temp}\n.include {netlist.resolve()}\n.control\nop\n.endc\n.end\n"
    return Deck("op", text, scalars=("vout",), temps_c=(float(temp),))


def _signoff(tmp_path: Path, netlist_text: str = NETLIST) -> Path:
    """A sign-off build with its extraction record and one kept run of the op deck on it."""
    build = tmp_path / "signoff" / "build" / "ldo_core"
    netlist = build / "pex" / "ldo_core.pex.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(netlist_text)
    (build / "pex.json").write_text(json.dumps({"netlist": str(netlist), "netlist_sha256": stamps.file_hash(netlist)}))
    run = build / "sim" / "extracted" / "tt_27" / "op"
    run.mkdir(parents=True)
    (run / "op.sp").write_text(_deck(netlist).text)
    (run / "ngspice.out").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nABRAIL vout 1.2\n")
    (run / "ngspice.err").write_text("")
    (run / "ngspice.rc").write_text("0\n")
    return build


def _copy_netlist(tmp_path: Path, text: str = NETLIST) -> Path:
    netlist = tmp_path / "copy" / "build" / "ldo_core" / "pex" / "ldo_core.pex.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text(text)
    return netlist


def test_the_runs_of_the_same_netlist_are_read_again_with_the_copys_path(tmp_path):
    build, netlist = _signoff(tmp_path), _copy_netlist(tmp_path)
    root = tmp_path / "copy" / "build" / "ldo_core" / "sim" / "extracted"
    root.mkdir(parents=True)
    assert lcf._take_runs(build, "extracted", netlist, root) == (1, "")
    got = read_stored(_deck(netlist), root / "tt_27" / "op")
    assert got.scalars == {"vout": 1.2}
    assert str(build / "pex") not in (root / "tt_27" / "op" / "op.sp").read_text()


def test_a_deck_that_differs_in_any_other_byte_is_never_served(tmp_path):
    build, netlist = _signoff(tmp_path), _copy_netlist(tmp_path)
    root = tmp_path / "root"
    root.mkdir()
    assert lcf._take_runs(build, "extracted", netlist, root)[0] == 1
    with pytest.raises(SimError, match="not this deck"):
        read_stored(_deck(netlist, temp="27.001"), root / "tt_27" / "op")


@pytest.mark.parametrize("damage, why", [
    ("the copy's netlist differs", "not the one those runs ran on"),
    ("the sign-off's netlist changed since", "names no netlist that is still the one extracted"),
    ("no hash in the record", "names no netlist that is still the one extracted"),
    ("no runs kept", "holds no run of that netlist"),
])
def test_no_run_is_taken_from_another_netlist(tmp_path, damage, why):
    build = _signoff(tmp_path)
    netlist = _copy_netlist(tmp_path, NETLIST.replace("1k", "1.005k") if damage == "the copy's netlist differs"
                            else NETLIST)
    record = json.loads((build / "pex.json").read_text())
    if damage == "the sign-off's netlist changed since":
        Path(record["netlist"]).write_text(NETLIST + "* one more line\n")
    elif damage == "no hash in the record":
        del record["netlist_sha256"]
        (build / "pex.json").write_text(json.dumps(record))
    elif damage == "no runs kept":
        (build / "sim" / "extracted" / "tt_27" / "op" / "op.sp").write_text(
            _deck(build / "pex" / "other.spice").text)
    root = tmp_path / "root"
    root.mkdir()
    taken, got = lcf._take_runs(build, "extracted", netlist, root)
    assert taken == 0 and why in got and list(root.iterdir()) == []


def test_without_its_extraction_record_the_step_fails(tmp_path):
    build = _signoff(tmp_path)
    (build / "pex.json").unlink()
    with pytest.raises(lcf.FlowError):
        lcf._take_runs(build, "extracted", _copy_netlist(tmp_path), tmp_path)


def test_only_pexsim_takes_runs_of(capsys):
    from abrail import flow
    assert flow.main(["--block", "ldo_core", "sim", "--runs-of", "elsewhere"]) == flow.USAGE
    assert "takes no --runs-of" in capsys.readouterr().err
