"""A block's LEF read back by OpenROAD's LEF reader: each pin's use and direction as a placing
tool sees them. A runner and a strict parser, kept apart.

The runner reads the kit's tech LEF, then the block's LEF, and prints one line for every
terminal of every master (`pin MACRO PIN SIGTYPE IOTYPE`). The parser takes nothing else but
OpenROAD's own INFO lines: an error, a warning, an unparsed line, a terminal printed twice or no
terminal at all is a failure, never an empty result.
"""
from __future__ import annotations

import re
import shutil
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from abrail import kitdoc

# A hang guard only: reading two LEFs takes under a second.
TIMEOUT_S = 120
_PIN = re.compile(r"^pin (\S+) (\S+) (SIGNAL|POWER|GROUND|CLOCK|ANALOG|TIEOFF|SCAN|RESET) "
                  r"(INPUT|OUTPUT|INOUT|FEEDTHRU)$")
_INFO = re.compile(r"^\[INFO ODB-\d+\] ")

TCL = """read_lef {tech}
read_lef {lef}
foreach lib [[ord::get_db] getLibs] {{
  foreach m [$lib getMasters] {{
    foreach t [$m getMTerms] {{ puts "pin [$m getName] [$t getName] [$t getSigType] [$t getIoType]" }}
  }}
}}
"""


class LefReadError(RuntimeError):
    """OpenROAD could not read the LEF, or printed what the parser cannot read."""


@dataclass(frozen=True)
class LefPin:
    macro: str
    name: str
    use: str          # OpenROAD's signal type: SIGNAL, POWER, GROUND, ...
    direction: str


def parse_pins(text: str) -> dict[tuple[str, str], LefPin]:
    """(macro, pin) -> LefPin from the runner's output; raises on anything else."""
    pins: dict[tuple[str, str], LefPin] = {}
    for line in text.splitlines():
        line = line.strip()
        if not line or _INFO.match(line):
            continue
        m = _PIN.match(line)
        if not m:
            raise LefReadError(f"OpenROAD printed a line the parser cannot read: {line!r}")
        pin = LefPin(*m.groups())
        if (pin.macro, pin.name) in pins:
            raise LefReadError(f"{pin.macro} {pin.name}: the pin is printed twice")
        pins[(pin.macro, pin.name)] = pin
    if not pins:
        raise LefReadError("OpenROAD read no pin from the LEF")
    return pins


def read_pins(lef: Path, tech: Path | None = None) -> dict[tuple[str, str], LefPin]:
    """Run OpenROAD on the kit's tech LEF and `lef`, and parse what it printed."""
    lef = Path(lef)
    if not lef.is_file():
        raise LefReadError(f"{lef}: no LEF")
    exe = shutil.which("openroad")
    if exe is None:
        raise LefReadError("openroad is not on PATH")
    tech = Path(tech or kitdoc.tech_lef())
    with tempfile.TemporaryDirectory(prefix="lef_pins_") as tmp:
        script = Path(tmp) / "read.tcl"
        script.write_text(TCL.format(tech=tech.resolve(), lef=lef.resolve()))
        try:
            proc = subprocess.run([exe, "-no_init", "-no_splash", "-exit", str(script)], cwd=tmp,
                                  capture_output=True, text=True, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            raise LefReadError(f"{lef}: OpenROAD hung reading it") from exc
    if proc.returncode != 0:
        raise LefReadError(f"{lef}: OpenROAD exited {proc.returncode}: {(proc.stdout + proc.stderr)[-500:]}")
    return parse_pins(proc.stdout + "\n" + proc.stderr)
