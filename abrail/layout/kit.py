"""The kit's KLayout side: paths, layer numbers, DRC rule values and the SG13_dev PCells.

Rule values come from the same JSON file the kit's DRC deck reads (the deck prefers the
PCell library's sg13g2_tech_mod.json and falls back to its own default), and layer numbers
from the kit's layer-properties file, so nothing here repeats a number of the kit.
"""
from __future__ import annotations

import functools
import json
import sys
import tempfile
import xml.etree.ElementTree as ET
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from abrail.kit import PDK_NAME, KitError, root

LIBRARY = "SG13_dev"


def klayout_dir(kit: str = PDK_NAME) -> Path:
    """K in the kit notes: the kit's KLayout folder."""
    path = root(kit) / "libs.tech" / "klayout"
    if not path.is_dir():
        raise KitError(f"the kit has no KLayout folder at {path}")
    return path


def deck_runner(deck: str) -> Path:
    """The kit's runner script of one KLayout deck: run_drc.py or run_lvs.py."""
    script = klayout_dir() / "tech" / deck / f"run_{deck}.py"
    if not script.is_file():
        raise KitError(f"no {deck.upper()} runner at {script}")
    return script


def _drc_json(kdir: Path) -> Path:
    # Same order as the deck's run_drc.py: the PCell library's file first, then the deck's default.
    for candidate in (kdir / "python" / "sg13g2_pycell_lib" / "sg13g2_tech_mod.json",
                      kdir / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"):
        if candidate.is_file():
            return candidate
    raise KitError(f"no DRC rule JSON under {kdir}")


@functools.lru_cache(maxsize=None)
def drc_rules(kit: str = PDK_NAME) -> dict[str, float]:
    """Rule name (as in the deck, e.g. 'Mn_b') -> value in um (or um2 for areas)."""
    data = json.loads(_drc_json(klayout_dir(kit)).read_text())
    rules = {}
    for name, value in data["drc_rules"].items():
        try:
            rules[name] = float(value)
        except (TypeError, ValueError):
            continue  # a few entries hold text such as 'No value'
    return rules


def rule(name: str, kit: str = PDK_NAME) -> float:
    rules = drc_rules(kit)
    if name not in rules:
        raise KitError(f"the kit's DRC rules have no {name}")
    return rules[name]


@functools.lru_cache(maxsize=None)
def layer_map(kit: str = PDK_NAME) -> dict[str, tuple[int, int]]:
    """'Metal1.drawing' -> (8, 0), from the kit's sg13g2.lyp."""
    lyp = klayout_dir(kit) / "tech" / "sg13g2.lyp"
    if not lyp.is_file():
        raise KitError(f"no layer properties file at {lyp}")
    out: dict[str, tuple[int, int]] = {}
    for props in ET.parse(lyp).getroot().iter("properties"):
        name, source = props.findtext("name"), props.findtext("source")
        if not name or not source or "/" not in source:
            continue
        layer, datatype = source.split("@")[0].strip().split("/")
        out[name] = (int(layer), int(datatype))
    return out


def layer(name: str, purpose: str = "drawing", kit: str = PDK_NAME) -> tuple[int, int]:
    key = f"{name}.{purpose}"
    layers = layer_map(kit)
    if key not in layers:
        raise KitError(f"the kit's layer table has no {key}")
    return layers[key]


@functools.lru_cache(maxsize=None)
def load_pcells(kit: str = PDK_NAME) -> kdb.Library:
    """Register the kit's PCell library in this process (as the kit notes describe)."""
    kdir = klayout_dir(kit)
    for sub in ("python", "python/pycell4klayout-api/source/python"):
        path = str(kdir / sub)
        if path not in sys.path:
            sys.path.append(path)
    import pya  # noqa: F401  (the kit's PCell code imports pya)
    # On import the kit's library writes each PCell module, preprocessed, to
    # <tempdir>/<module>_pre.py, loads it and deletes it: two processes importing it at once (the
    # planted faults' copies drawing their layouts side by side) race on one file, and one of
    # them stopped with "No such file or directory: '<tempdir>/via_stack_code_pre.py'" (a CI run of
    # commit 05e9d28, 2026-12-18). Each process imports it through a folder of its own.
    saved = tempfile.tempdir
    with tempfile.TemporaryDirectory(prefix="abrail_pcells_") as private:
        tempfile.tempdir = private
        try:
            import sg13g2_pycell_lib  # noqa: F401  (registers the library on import)
        finally:
            tempfile.tempdir = saved
    lib = kdb.Library.library_by_name(LIBRARY)
    if lib is None:
        raise KitError(f"importing sg13g2_pycell_lib did not register {LIBRARY}")
    return lib


@dataclass(frozen=True)
class ViaRule:
    """A square cut and the metal that must surround it, from the kit's rules."""
    cut: str            # layer name of the cut
    size: float         # cut side (e.g. V1_a)
    space: float        # cut to cut in an array of any size (the larger of e.g. V1_b and V1_b1)
    enc_below: float    # enclosure by the lower layer on every side (the larger of the two enclosure rules)
    enc_above: float

    def __post_init__(self):
        if min(self.size, self.space) <= 0 or min(self.enc_below, self.enc_above) < 0:
            raise ValueError(f"{self.cut}: a via rule with a non-positive size or space")


@functools.lru_cache(maxsize=None)
def via_rules(kit: str = PDK_NAME) -> dict[tuple[str, str], ViaRule]:
    """(lower metal, upper metal) -> ViaRule. Enclosures use the endcap value on all sides,
    which satisfies both the side and the endcap rule whatever the wire direction; the cut
    space is the one for large arrays, which holds for any array."""
    r = drc_rules(kit)
    out = {("Metal1", "Metal2"): ViaRule("Via1", r["V1_a"], max(r["V1_b"], r["V1_b1"]), max(r["V1_c"], r["V1_c1"]),
                                         max(r["Vn_c"], r["Vn_c1"]))}
    for n in (2, 3, 4):
        out[(f"Metal{n}", f"Metal{n + 1}")] = ViaRule(
            f"Via{n}", r["Vn_a"], max(r["Vn_b"], r["Vn_b1"]), max(r["Vn_c"], r["Vn_c1"]), max(r["Vn_c"], r["Vn_c1"]))
    out[("Metal5", "TopMetal1")] = ViaRule("TopVia1", r["TV1_a"], r["TV1_b"], r["TV1_c"], r["TV1_d"])
    return out


METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


def metal_width(metal: str, kit: str = PDK_NAME) -> float:
    r = drc_rules(kit)
    return {"Metal1": r["M1_a"], "TopMetal1": r["TM1_a"]}.get(metal, r["Mn_a"])


def metal_space(metal: str, kit: str = PDK_NAME) -> float:
    r = drc_rules(kit)
    return {"Metal1": r["M1_b"], "TopMetal1": r["TM1_b"]}.get(metal, r["Mn_b"])


def metal_min_area(metal: str, kit: str = PDK_NAME) -> float:
    r = drc_rules(kit)
    return {"Metal1": r["M1_d"], "TopMetal1": 0.0}.get(metal, r["Mn_d"])

