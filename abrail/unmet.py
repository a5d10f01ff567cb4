"""The one list that CI prints: every row of the specification not met, every design target of
the project not met (abrail.targets), and every block, bench, layout item, view and planted
fault that the specification asks for and that is not built yet.

The specification, CI paragraph: a binding row not yet met stands in one list that CI prints,
and no release is cut while it holds a row. The list is empty only when everything is met and
built. What is built is registered by id in abrail/data/built.json (or passed in as a set);
register a fault only once CI plants it and a check catches it.

The sign-off report (abrail.report) prints this list after the verdict tables.
"""
from __future__ import annotations

import enum
import json
import re
from collections.abc import Iterable, Mapping
from dataclasses import dataclass
from pathlib import Path

from typing import TYPE_CHECKING

from abrail.spec import RowKind, spec_rows
from abrail.verdict import RowVerdict, Status

if TYPE_CHECKING:
    from abrail.targets import TargetVerdict

BUILT_PATH = Path(__file__).resolve().parent / "data" / "built.json"


class Category(enum.Enum):
    BINDING_ROW = "binding row"
    STRETCH_ROW = "stretch row"
    DESIGN_TARGET = "design target"  # the project's own limit on a block's figure, never the specification's
    BLOCK = "block"
    BENCH = "bench"
    LAYOUT = "layout"
    VIEW = "view"
    FAULT = "fault"
    # A check that was run and whose result is known not to hold, kept in the list as a miss
    # (the specification: a failing test case stays in as a listed miss that does not fail CI).
    LISTED_MISS = "listed miss"
    # A figure the sign-off prints without the independent second reading the specification asks
    # of every reported figure (or with one that disagrees): undecided, and it blocks a release.
    SECOND_READING = "second reading"


@dataclass(frozen=True)
class CatalogueItem:
    """One thing the specification asks for. `quote` is the specification's own words for it,
    checked against the text so the catalogue cannot drift from it."""
    id: str
    category: Category
    title: str
    quote: str
    source: str

    def __post_init__(self):
        if not re.fullmatch(r"[a-z][a-z0-9_]*", self.id):
            raise ValueError(f"{self.id!r}: an item id is lower-case snake case")
        if self.category in (Category.BINDING_ROW, Category.STRETCH_ROW, Category.DESIGN_TARGET):
            raise ValueError(f"{self.id}: rows come from the specification table and design targets from "
                             f"the blocks, not from the catalogue")
        if not (self.title and self.quote and self.source.startswith("the specification")):
            raise ValueError(f"{self.id}: an item needs a title, a quote and its source")


_ABRAIL = "the specification, paragraph on abrail"
_LATER = "the specification, paragraph 'Later'"
_WORKS = "the specification, list 'How we will know it works'"
_PATCHES = "the specification, list of patches that must fail"
_CI = "the specification, CI paragraph"


def _blocks() -> list[CatalogueItem]:
    b = Category.BLOCK
    return [
        CatalogueItem("ldo_core", b, "LDO core: folded-cascode error amplifier, PMOS pass device, VCCS compensation",
                      "a folded-cascode error amplifier driving a PMOS pass device",
                      "the specification, opening paragraph"),
        CatalogueItem("hand_analysis", b, "hand analysis as code (A0, wp1, wp2, wZ, PSR) checked against ngspice .ac",
                      "The hand analysis runs as code and is checked against ngspice .ac", _ABRAIL),
        CatalogueItem("c2_recomputed", b, "C2 recomputed for the project's own sizes",
                      "The paper's 0.18 pF value for C2 is recomputed for our own sizes", _ABRAIL),
        CatalogueItem("regulator", b, "the regulator whole: the bandgap and ldo_core in one loop",
                      "a capless LDO built on the two-stage scheme in the reference paper",
                      "the specification, opening paragraph"),
        CatalogueItem("bandgap", b, "npn13G2 bandgap reference with CMOS bias",
                      "the reference is an npn13G2 bandgap with CMOS bias", _ABRAIL),
        CatalogueItem("bandgap_equation", b, "bandgap expression Vref = VBE + 2VT(R1/R0)ln(mn) rebuilt",
                      "Rebuild the bandgap expression Vref = VBE + 2VT(R1/R0)ln(mn)", _ABRAIL),
        CatalogueItem("bandgap_trim", b, "4-bit bandgap resistor trim",
                      "a 4-bit bandgap resistor trim", _ABRAIL),
        CatalogueItem("divider_trim", b, "4-bit divider trim", "a 4-bit divider trim", _ABRAIL),
        CatalogueItem("trim_routine", b, "trim routine: codes from one room-temperature reading, spread proven over corners",
                      "A Python routine picks the codes from a single room-temperature reading and "
                      "then proves the spread across corners", _ABRAIL),
        CatalogueItem("ring_vco", b, "5-stage current-starved ring VCO load on sg13_lv devices",
                      "a 5-stage current-starved ring VCO on sg13_lv devices as the regulator's real load",
                      _ABRAIL),
        CatalogueItem("vco_ripple_sensitivity", b, "supply-ripple-to-frequency sensitivity of the VCO",
                      "it reports supply-ripple-to-frequency sensitivity", _ABRAIL),
        CatalogueItem("trim_register", b, "trim register synthesised with Yosys to sg13g2_stdcell",
                      "The trim register is synthesised with Yosys to sg13g2_stdcell", _ABRAIL),
        CatalogueItem("test_tile", b, "test chip tile with trim, analog test mux and pads",
                      "one test chip tile with trim, an analog test mux and pads",
                      "the specification, opening paragraph"),
        CatalogueItem("tile_pads", b, "kit pad cells instantiated by reference only",
                      "Kit pad cells are instantiated by reference only", _ABRAIL),
        CatalogueItem("test_mux", b, "analog test mux", "an analog test mux",
                      "the specification, opening paragraph"),
        CatalogueItem("measurement_plan", b, "written measurement plan", "a written measurement plan",
                      "the specification, opening paragraph"),
        CatalogueItem("verilog_a_model", b, "Verilog-A LDO model compiled with OpenVAF, agreement shown",
                      "a Verilog-A LDO model compiled with OpenVAF, with its agreement against the "
                      "transistor model shown", _LATER),
        CatalogueItem("datasheet", b, "datasheet", "a datasheet", _LATER),
        CatalogueItem("low_noise_variant_5ma", b, "5 mA low-noise variant for the charge pump",
                      "a 5 mA low-noise variant for the charge pump", _LATER),
    ]


def _benches() -> list[CatalogueItem]:
    benches = "ngspice benches cover PSR, loop gain, line and load steps, start-up, noise and trim sweeps"
    items = [CatalogueItem(f"bench_{name}", Category.BENCH, f"ngspice bench: {title}", benches, _WORKS)
             for name, title in (("psr", "PSR"), ("loop_gain", "loop gain"), ("line_step", "line step"),
                                 ("load_step", "load step"), ("startup", "start-up"),
                                 ("noise", "noise"), ("trim_sweep", "trim sweep"))]
    return items + [
        CatalogueItem("corners_sweep", Category.BENCH, "full corner sweep over the kit's corner libraries",
                      "draw corners from cornerMOShv, cornerMOSlv, cornerHBT, cornerRES and cornerCAP.lib",
                      _WORKS),
        CatalogueItem("monte_carlo_30", Category.BENCH, "30 fixed-seed Monte Carlo runs in CI",
                      "CI runs 30 fixed-seed Monte Carlo runs", _WORKS),
        CatalogueItem("ci_spec_check", Category.BENCH,
                      "CI holds each figure against the table at typical and two extreme corners",
                      "a script holds each measured figure against the specification table at typical "
                      "and at least two extreme corners", _CI),
    ]


def _layouts() -> list[CatalogueItem]:
    lay = Category.LAYOUT
    rings = "guard rings around the bandgap and the VCO"
    return [
        CatalogueItem("ldo_core_layout", lay, "central block laid out whole",
                      "The central block is laid out whole", _CI),
        CatalogueItem("npn_array_cc", lay, "common-centroid 1:8 npn array with dummies",
                      "a common-centroid 1:8 npn array with dummies", "the specification, layout requirements"),
        CatalogueItem("input_pair_cc", lay, "common-centroid input pair", "a common-centroid input pair",
                      "the specification, layout requirements"),
        CatalogueItem("guard_ring_bandgap", lay, "guard ring around the bandgap", rings,
                      "the specification, layout requirements"),
        CatalogueItem("guard_ring_vco", lay, "guard ring around the VCO", rings,
                      "the specification, layout requirements"),
        CatalogueItem("guard_ring_check", lay, "layout script that checks the guard rings are present",
                      "a layout script that checks the guard rings are present",
                      "the specification, layout requirements"),
    ]


# The views of every laid-out cell: abrail writes netlist, GDS and LEF (paragraph on abrail);
# each layout passes DRC and LVS and meets its figures after extraction (CI paragraph).
_VIEWS = (
    ("netlist", "ngspice netlist", "it writes the ngspice netlists", _ABRAIL),
    ("gds", "GDS through klayout.db with the SG13_dev PCells",
     "the GDS (through klayout.db, using the SG13_dev PCells)", _ABRAIL),
    ("lef", "LEF", "and the LEF", _ABRAIL),
    ("drc", "zero errors on the kit's full DRC deck", "each layout has zero errors on the kit's full DRC deck", _CI),
    ("lvs", "LVS match with pins and device sizes", "matches its schematic in LVS with pins and device sizes", _CI),
    ("pex", "figures met after parasitic extraction (extracted netlist re-simulated)",
     "meets its figures after parasitic extraction", _CI),
)
_LAID_OUT = (("ldo_core", "LDO core"), ("bandgap", "bandgap"), ("ring_vco", "ring VCO"),
             ("test_tile", "test tile"))


def _views() -> list[CatalogueItem]:
    return [CatalogueItem(f"{cell}_{view}", Category.VIEW, f"{name}: {title}", quote, source)
            for cell, name in _LAID_OUT for view, title, quote, source in _VIEWS]


def _faults() -> list[CatalogueItem]:
    f = Category.FAULT
    return [
        CatalogueItem("fault_c2_tenth", f, "C2 cut to a tenth, caught by the phase margin",
                      "C2 cut to a tenth (phase margin)", _PATCHES),
        CatalogueItem("fault_cascode_shorted", f, "folded-cascode device shorted, caught by PSR at 10 Hz",
                      "The folded-cascode device shorted (PSR at 10 Hz)", _PATCHES),
        CatalogueItem("fault_npn_ratio_1to1", f, "npn ratio 1:1, caught by the output voltage",
                      "The npn ratio set to 1:1 (output voltage)", _PATCHES),
        CatalogueItem("fault_trim_bits_swapped", f, "two trim decoder bits swapped, caught by the trim sweep",
                      "Two trim decoder bits swapped (trim sweep)", _PATCHES),
        CatalogueItem("fault_divider_tap_open", f, "divider tap opened in layout, caught by LVS",
                      "The divider tap opened in layout (LVS)", _PATCHES),
        CatalogueItem("fault_guard_ring_removed", f, "a guard ring removed, caught by the layout check",
                      "A guard ring removed (layout check)", _PATCHES),
        CatalogueItem("fault_device_missized", f, "a key device mis-sized", "a key device mis-sized", _CI),
        CatalogueItem("fault_net_shorted", f, "a net shorted in the layout",
                      "a net shorted or opened in the layout", _CI),
        CatalogueItem("fault_net_opened", f, "a net opened in the layout",
                      "a net shorted or opened in the layout", _CI),
        CatalogueItem("fault_spacing_cut", f, "a spacing cut", "a spacing cut", _CI),
        CatalogueItem("fault_wl_past_tolerance", f, "one device's W or L just past the LVS tolerance",
                      "one device's W or L just past the setup's tolerance", _CI),
        CatalogueItem("fault_ports_swapped", f, "two ports swapped in the subcircuit line",
                      "two ports swapped in the subcircuit line", _CI),
    ]


CATALOGUE: tuple[CatalogueItem, ...] = tuple(_blocks() + _benches() + _layouts() + _views() + _faults())
CATALOGUE_IDS = frozenset(item.id for item in CATALOGUE)
assert len(CATALOGUE_IDS) == len(CATALOGUE), "catalogue ids are unique"


def _flat(text: str) -> str:
    return " ".join(text.split())


_PATCH_HEAD = re.compile(r"^\s*-?\s*These patches, applied to a copy, must fail:\s*$")


def check_catalogue_against_text(text: str) -> list[str]:
    """Every catalogue quote the text lacks, and every planted-fault bullet of the text that
    no catalogue item quotes. A text without the list of patches is reported too."""
    flat = _flat(text)
    problems = [f"{item.id}: the text no longer says {item.quote!r}"
                for item in CATALOGUE if _flat(item.quote) not in flat]
    lines = text.splitlines()
    heads = [i for i, ln in enumerate(lines) if _PATCH_HEAD.match(ln)]
    if len(heads) != 1:
        return problems + [f"expected one list of patches that must fail, found {len(heads)}"]
    quotes = {_flat(item.quote) for item in CATALOGUE if item.category is Category.FAULT}
    for ln in lines[heads[0] + 1:]:
        m = re.match(r"^\s+- (.+?)\.?\s*$", ln)
        if not m:
            break
        if _flat(m[1]) not in quotes:
            problems.append(f"the text plants the fault {m[1]!r} and the catalogue lacks it")
    return problems


# ---- The list -----------------------------------------------------------------------------

@dataclass(frozen=True)
class UnmetItem:
    """One line of the unmet list. Stretch rows gate nothing and block no release; a design
    target not met blocks a release."""
    id: str
    category: Category
    title: str
    detail: str
    blocks_release: bool

    def __post_init__(self):
        if not (self.id and self.title and self.detail):
            raise ValueError("an unmet item needs its id, title and detail")
        if self.category is Category.STRETCH_ROW and self.blocks_release:
            raise ValueError(f"{self.id}: a stretch row never blocks a release")
        if self.category is Category.DESIGN_TARGET and not self.blocks_release:
            raise ValueError(f"{self.id}: a design target not met blocks a release")
        if self.category is Category.LISTED_MISS and self.blocks_release:
            raise ValueError(f"{self.id}: a listed miss gates nothing")


def check_built(built: Iterable[str]) -> frozenset[str]:
    """The built ids, refusing any the catalogue does not know (a typo must not pass unseen)."""
    built = frozenset(built)
    unknown = built - CATALOGUE_IDS
    if unknown:
        raise ValueError(f"registered as built but not in the catalogue: {sorted(unknown)}")
    return built


def load_built(path: Path = BUILT_PATH) -> frozenset[str]:
    data = json.loads(path.read_text(encoding="utf-8"))
    return check_built(data["built"])


def _row_item(row_id: str, v: RowVerdict | None, kind: RowKind, title: str, limit: str) -> UnmetItem:
    category = Category.BINDING_ROW if kind is RowKind.BINDING else Category.STRETCH_ROW
    if v is None:
        detail = f"{limit}: not judged"
    elif v.condition is None:
        detail = f"{limit}: {v.status_text}, no figure"
    else:
        detail = f"{limit}: {v.status_text}, worst {v.figure_text()} at {v.condition} (run {v.run})"
    return UnmetItem(row_id, category, title, detail, blocks_release=kind is RowKind.BINDING)


def unmet_items(verdicts: Iterable[RowVerdict], built: Iterable[str], grid: Mapping[str, str],
                grid_problems: Iterable[str] = (), targets: Iterable[TargetVerdict] = (),
                missing: Mapping[str, str] = {}, listed: Iterable[UnmetItem] = ()) -> list[UnmetItem]:
    """Rows first, in table order: every binding row not met both in this run and over the full
    grid (`grid`: row id -> its status in the full-grid run that stands for today's netlists,
    empty when none does, with `grid_problems` saying why), every stretch row not met or not
    measured (a stretch row with no limit that was measured is done). Then every design target
    of the project not met (undecided counts as not met), with its figure; each blocks a
    release. Then every catalogue item not in `built`, with what a block's run says is missing
    of it (`missing`: item id -> what). Then the items the blocks list themselves (`listed`:
    their listed misses and the like)."""
    built = check_built(built)
    why_no_grid = "; ".join(grid_problems) or "no full-grid run"
    by_id = {v.row_id: v for v in verdicts}
    items = []
    for row in spec_rows():
        v = by_id.get(row.id)
        done = v is not None and (v.status is Status.MET
                                  or (row.kind is RowKind.STRETCH and v.status is Status.MEASURED))
        if not done:
            items.append(_row_item(row.id, v, row.kind, row.title, row.limit_text()))
        elif row.kind is RowKind.BINDING and grid.get(row.id) != Status.MET.value:
            over = f"{grid[row.id]} over the full grid" if row.id in grid else why_no_grid
            items.append(UnmetItem(row.id, Category.BINDING_ROW, row.title,
                                   f"{row.limit_text()}: met in this run, not over the full grid: {over}",
                                   blocks_release=True))
    items += [UnmetItem(t.target.id, Category.DESIGN_TARGET, f"{t.target.title} ({t.target.block})", t.detail(),
                        blocks_release=True) for t in targets if not t.met]
    items += [UnmetItem(item.id, item.category, item.title,
                        f"not built ({item.source})" + (f": {missing[item.id]}" if item.id in missing else ""), True)
              for item in CATALOGUE if item.id not in built]
    unknown = sorted(set(missing) - CATALOGUE_IDS)
    if unknown:
        raise ValueError(f"what is missing is told of items the catalogue does not know: {unknown}")
    items += list(listed)
    return items


def format_unmet(items: list[UnmetItem]) -> str:
    if not items:
        return "UNMET: none. Every row of the specification is met and everything it asks for is built."
    blocking = sum(i.blocks_release for i in items)
    lines = [f"UNMET: {len(items)} item(s), {blocking} of them block a release"]
    width = max(len(i.id) for i in items)
    for i in items:
        lines.append(f"- [{i.category.value}] {i.id.ljust(width)}  {i.title}: {i.detail}")
    return "\n".join(lines)
