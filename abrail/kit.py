"""Where the IHP SG13G2 kit and its tools lie on this machine.

Every path comes from $PDK_ROOT; a missing kit or tool is an error, never a silent skip.
"""
from __future__ import annotations

import os
import re
from dataclasses import dataclass
from pathlib import Path

PDK_NAME = "ihp-sg13g2"


class KitError(RuntimeError):
    """The kit or one of its files is not where it should be."""


def root(kit: str = PDK_NAME) -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    path = Path(pdk_root) / kit
    if not path.is_dir():
        raise KitError(f"no kit named {kit!r} under {pdk_root}")
    return path


def _file(rel: str) -> Path:
    path = root() / rel
    if not path.exists():
        raise KitError(f"{path}: missing from the kit")
    return path


def spiceinit() -> Path:
    return _file("libs.tech/ngspice/.spiceinit")


def klayout_tech() -> Path:
    return _file("libs.tech/klayout")


def magicrc() -> Path:
    return _file("libs.tech/magic/ihp-sg13g2.magicrc")


def python_exe() -> str:
    """The Python that the kit's run_drc.py and run_lvs.py are run with."""
    exe = os.environ.get("PYTHON_EXE")
    if not exe or not Path(exe).is_file():
        raise KitError("PYTHON_EXE is not set to a Python with the klayout module")
    return exe


# The valid-range line of the npn13G2 model card, as the kit writes it:
#   * ic: <(0.003*Nx) A  vbe :(0.65 - 0.96) V  vce :(0.4 - 2.0) V
_NPN_RANGE = re.compile(r"^\*\s*ic:\s*<\(([\d.eE+-]+)\*Nx\)\s*A\s+vbe\s*:\(([\d.]+)\s*-\s*([\d.]+)\)\s*V\s+"
                        r"vce\s*:\(([\d.]+)\s*-\s*([\d.]+)\)\s*V\s*$")


@dataclass(frozen=True)
class NpnRange:
    """The range the kit states its npn13G2 model valid over (its model card, at 27 degC)."""
    ic_max_per_nx: float
    vbe_min: float
    vbe_max: float
    vce_min: float
    vce_max: float


def npn_valid_range() -> NpnRange:
    """Read from the kit's model card; a card without the line is an error."""
    card = _file("libs.tech/ngspice/models/sg13g2_hbt_mod.lib")
    for line in card.read_text(errors="replace").splitlines():
        m = _NPN_RANGE.match(line.strip())
        if m:
            return NpnRange(*(float(x) for x in m.groups()))
    raise KitError(f"{card}: no valid-range line for npn13G2")


_STDCELL_LIB = re.compile(r"^sg13g2_stdcell_(typ|fast|slow)_(\d+)p(\d+)V_\w+\.lib$")


def stdcell_supplies() -> dict[str, float]:
    """The 1.2 V logic family's supply at each corner of sg13g2_stdcell (typ, fast, slow), read
    from the names of the kit's Liberty files (the lower of the two supplies a corner lists)."""
    folder = _file("libs.ref/sg13g2_stdcell/lib")
    found: dict[str, float] = {}
    for path in sorted(folder.iterdir()):
        m = _STDCELL_LIB.match(path.name)
        if m:
            v = float(f"{m.group(2)}.{m.group(3)}")
            found[m.group(1)] = min(v, found.get(m.group(1), v))
    if set(found) != {"typ", "fast", "slow"}:
        raise KitError(f"{folder}: no Liberty file for every corner of sg13g2_stdcell ({sorted(found)})")
    return found
