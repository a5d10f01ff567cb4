"""The block's LEF read back by OpenROAD's LEF reader (abrail.flows.lef_pins), not by the
generator's own strings: each pin's USE against its role. VIN, the supply the regulator draws
from, and VOUT, the supply it makes, are POWER; GND is GROUND; the feedback, the reference and
the bias current are SIGNAL, as the kit's own LEFs type their supplies (sg13g2_stdcell's VDD and
VSS, sg13g2_io's iovdd) and every other pin, its analog pad's too. A copy with one pin's use
swapped (tests/cases/lef_pins/) must fail the test that reads ldo_core's LEF."""
from __future__ import annotations

from dataclasses import replace
from pathlib import Path

import pytest

from abrail.blocks import ldo_core
from abrail.flows.lef_pins import LefPin, LefReadError, parse_pins, read_pins
from abrail.layout import PinUse, generate

from conftest import CASES
from test_worst_of_case import not_caught, not_passed, run_copy

# Each pin's use by its role in the regulator, written here from the roles, not from the block.
ROLE_USE = {"VIN": "POWER", "VOUT": "POWER", "GND": "GROUND", "VSENSE": "SIGNAL", "VREF": "SIGNAL", "IBIAS": "SIGNAL"}


def use_problems(pins: dict[tuple[str, str], LefPin], macro: str, expected: dict[str, str]) -> list[str]:
    """Every pin of `macro` that the LEF lacks, holds beyond `expected`, or types otherwise."""
    got = {name: p.use for (m, name), p in pins.items() if m == macro}
    problems = [f"{pin}: missing from the LEF" for pin in expected if pin not in got]
    problems += [f"{pin}: a pin with no role" for pin in got if pin not in expected]
    problems += [f"{pin}: USE {got[pin]}, its role needs {use}" for pin, use in expected.items()
                 if pin in got and got[pin] != use]
    return problems


# ---- the parser --------------------------------------------------------------------------------

GOOD = "[INFO ODB-0227] LEF file: x.lef, created 1 library cells\npin b VIN POWER INOUT\npin b GND GROUND INOUT\n"


def test_the_parser_reads_each_pin():
    pins = parse_pins(GOOD)
    assert pins[("b", "VIN")] == LefPin("b", "VIN", "POWER", "INOUT")
    assert pins[("b", "GND")].use == "GROUND"


@pytest.mark.parametrize("garbled, why", [
    ("", "no pin"),
    ("[INFO ODB-0227] LEF file: x.lef, created 1 library cells\n", "no pin"),
    (GOOD + "[WARNING ODB-0177] error in LEF\n", "cannot read"),
    (GOOD + "[ERROR ODB-0001] LEF file not found\n", "cannot read"),
    (GOOD.replace("POWER INOUT", "POWER"), "cannot read"),
    (GOOD.replace("POWER", "SUPPLY"), "cannot read"),
    (GOOD + "pin b VIN POWER INOUT\n", "twice"),
])
def test_the_parser_fails_on_what_it_cannot_read(garbled, why):
    with pytest.raises(LefReadError, match=why):
        parse_pins(garbled)


def test_a_missing_or_garbled_lef_fails(tmp_path):
    with pytest.raises(LefReadError, match="no LEF"):
        read_pins(tmp_path / "none.lef")
    bad = tmp_path / "bad.lef"
    bad.write_text("VERSION 5.8 ;\nMACRO b\n  PIN A\n    USE\n")
    with pytest.raises(LefReadError):
        read_pins(bad)


@pytest.mark.parametrize("pin, use", [("VIN", "SIGNAL"), ("VREF", "POWER"), ("GND", "POWER"), ("VOUT", "GROUND")])
def test_one_pin_typed_against_its_role_is_found(pin, use):
    pins = {("b", p): LefPin("b", p, u, "INOUT") for p, u in ROLE_USE.items()}
    assert use_problems(pins, "b", ROLE_USE) == []
    pins[("b", pin)] = LefPin("b", pin, use, "INOUT")
    assert use_problems(pins, "b", ROLE_USE) == [f"{pin}: USE {use}, its role needs {ROLE_USE[pin]}"]
    del pins[("b", pin)]
    assert use_problems(pins, "b", ROLE_USE) == [f"{pin}: missing from the LEF"]


# ---- the description ---------------------------------------------------------------------------

def test_the_block_types_every_pin_once():
    block = ldo_core.block()
    with pytest.raises(ValueError, match="every pin needs one use"):
        replace(block, pin_uses=block.pin_uses[:-1])
    with pytest.raises(ValueError, match="every pin needs one use"):
        replace(block, pin_uses=block.pin_uses + (("VIN", PinUse.POWER),))


@pytest.mark.parametrize("pin", ["VIN", "VOUT", "GND"])
def test_a_pin_that_carries_the_load_current_is_no_signal(pin):
    block = ldo_core.block()
    uses = tuple((n, PinUse.SIGNAL if n == pin else u) for n, u in block.pin_uses)
    with pytest.raises(ValueError, match="typed SIGNAL|not typed GROUND"):
        replace(block, pin_uses=uses)


def test_the_substrate_pin_is_ground():
    block = ldo_core.block()
    uses = tuple((n, PinUse.POWER if n == "GND" else u) for n, u in block.pin_uses)
    with pytest.raises(ValueError, match="not typed GROUND"):
        replace(block, pin_uses=uses)


# ---- ldo_core's LEF, read back -------------------------------------------------------------------

@pytest.fixture(scope="module")
def ldo_core_lef(tmp_path_factory) -> Path:
    return generate(ldo_core.block(), tmp_path_factory.mktemp("lef")).lef


def test_ldo_core_lef_types_each_pin_by_its_role(ldo_core_lef):
    assert set(ROLE_USE) == set(ldo_core.PINS)
    pins = read_pins(ldo_core_lef)
    assert {m for m, _ in pins} == {ldo_core.NAME}
    assert use_problems(pins, ldo_core.NAME, ROLE_USE) == []


# ---- copies with one use swapped -----------------------------------------------------------------

SWAPS = sorted((CASES / "lef_pins").glob("*.patch"))
THIS = "tests/test_lef_pins.py::test_ldo_core_lef_types_each_pin_by_its_role"


def test_the_swapped_cases_are_there():
    assert {p.stem for p in SWAPS} == {"vsense_typed_power", "ground_written_as_power"}


@pytest.mark.slow
@pytest.mark.parametrize("patch", [None, *SWAPS], ids=lambda p: "control" if p is None else p.stem)
def test_a_copy_with_one_use_swapped_fails_and_the_control_passes(tmp_path, patch):
    code, text, seen = run_copy(tmp_path, "copy", patch, (THIS,))
    why = not_passed(code, seen, (THIS,)) if patch is None else not_caught(code, seen, (THIS,))
    assert why == [], f"{why}\n{text[-3000:]}"
