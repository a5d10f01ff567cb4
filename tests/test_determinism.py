"""Same sources, same bytes: the views that abrail writes carry no time stamp and no order that
changes from run to run, and one GDS always extracts to one netlist."""
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from conftest import REPO
from abrail.blocks import ldo_core
from abrail.flows import pex

VIEW_FILES = ("ldo_core.gds", "ldo_core.cdl", "ldo_core.lef", "ldo_core_wrap.gds", "ldo_core_wrap.cdl",
              "ldo_core.spice")
WRITE_VIEWS = """
import sys
from pathlib import Path
from abrail.blocks import ldo_core
from abrail.layout.views import generate
out = Path(sys.argv[1])
generate(ldo_core.block(), out)
(out / "ldo_core.spice").write_text(ldo_core.netlist())
"""


def _write_views(out: Path, hash_seed: str) -> dict[str, bytes]:
    # A process of its own with its own hash seed: an order taken from a set or a dict of
    # strings would change between the two.
    env = dict(os.environ, PYTHONHASHSEED=hash_seed, PYTHONPATH=str(REPO))
    subprocess.run([sys.executable, "-c", WRITE_VIEWS, str(out)], check=True, env=env)
    return {name: (out / name).read_bytes() for name in VIEW_FILES}


def test_views_are_the_same_bytes_on_every_write(tmp_path):
    first = _write_views(tmp_path / "a", "1")
    second = _write_views(tmp_path / "b" / "deeper", "2")
    for name in VIEW_FILES:
        assert first[name], f"{name} is empty"
        assert first[name] == second[name], f"{name} differs between two writes of the same sources"


def test_the_gds_holds_no_time_stamp(tmp_path):
    # GDS2 BGNLIB (record 0x0102) and BGNSTR (0x0502) carry twelve 2-byte date fields; KLayout
    # writes zeros there when asked to leave the time stamps out.
    data = _write_views(tmp_path / "a", "0")["ldo_core.gds"]
    pos, stamps = 0, 0
    while pos < len(data):
        length = int.from_bytes(data[pos:pos + 2], "big")
        if length < 4:
            raise AssertionError(f"a GDS record of length {length} at byte {pos}")
        if data[pos + 2:pos + 4] in (b"\x01\x02", b"\x05\x02"):
            stamps += 1
            assert data[pos + 4:pos + length] == bytes(length - 4), f"a time stamp at byte {pos}"
        pos += length
    assert stamps >= 2


# ----------------------------------------------------------------------------- extraction

SMALL = REPO / "tests" / "fixtures" / "pex_small.magic.spice"
SMALL_PORTS = ("VDD", "VSS", "IN", "OUT", "BIAS")


def _shuffled_lines(src: Path, dest: Path, seed: int) -> Path:
    """Magic's netlist with the element lines of its subckt in another order."""
    lines = src.read_text().splitlines()
    head = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    end = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    body = lines[head + 1:end]
    random.Random(seed).shuffle(body)
    dest.write_text("\n".join(lines[:head + 1] + body + lines[end:]) + "\n")
    return dest


@pytest.mark.parametrize("seed", (1, 2, 3))
def test_the_written_netlist_is_in_a_canonical_order(tmp_path, seed):
    original = pex.parse_netlist(SMALL, "pex_small", SMALL_PORTS)
    shuffled_file = _shuffled_lines(SMALL, tmp_path / SMALL.name, seed)
    shuffled = pex.parse_netlist(shuffled_file, "pex_small", SMALL_PORTS)
    assert [e.text for e in shuffled.elements] != [e.text for e in original.elements]
    a = original.write(tmp_path / "a.spice").read_text()
    b = shuffled.write(tmp_path / "b.spice").read_text()
    assert a == b


@pytest.mark.slow
def test_two_extractions_of_one_gds_are_identical(tmp_path):
    views = tmp_path / "views"
    _write_views(views, "0")
    gds = views / "ldo_core.gds"
    # Two run folders of different path lengths: the length of Magic's working path used to
    # change the order of its output.
    first = pex.extract(gds, ldo_core.NAME, tmp_path / "r1", ldo_core.PINS)
    second = pex.extract(gds, ldo_core.NAME, tmp_path / "a" / "much" / "longer" / "run" / "folder",
                         ldo_core.PINS)
    assert first.run.netlist.read_bytes() == second.run.netlist.read_bytes()
    assert first.netlist.read_bytes() == second.netlist.read_bytes()
    assert first.extracted.resistors > 0 and first.extracted.capacitors > 0
