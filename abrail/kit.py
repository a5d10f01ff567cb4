"""Where the IHP SG13G2 kit and its tools lie on this machine.

Every path comes from $PDK_ROOT; a missing kit or tool is an error, never a silent skip.
"""
from __future__ import annotations

import os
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
