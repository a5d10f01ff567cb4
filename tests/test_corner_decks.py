"""The corner probe (abrail.sim.corner_probe, abrail.corner_decks): every deck that names a corner
simulates that corner's section of each corner library. Today's sources pass it on a control
copy; copies with a wrong section planted (the shared case c-corner-decks, and the project's own
cases of the lv MOS, npn, resistor, capacitor and mismatch sections, and one corner of many) fail
it, each naming the corners and the library it must."""
import ast
import inspect
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Callable

import pytest

from abrail import corner_decks
from abrail.blocks import registry
from abrail.faults import apply_patch, copy_sources
from abrail.sim import benches, hand_benches, reference, terminal_currents
from abrail.sim import corner_probe as cp
from abrail.sim import temperature_probe as tp
from abrail.sim.corner_probe import Library, LineFigures, Probe, ProbeError
from abrail.sim.corners import CapCorner, HbtCorner, MosCorner, ResCorner
from abrail.steps import workers

from conftest import CASES, FIXTURES

REPO = Path(__file__).resolve().parents[1]
OWN = frozenset({"/b/block.spice"})
LIBS = [".lib cornerMOShv.lib mos_ss", ".lib cornerMOSlv.lib mos_ss", ".lib cornerHBT.lib hbt_wcs",
        ".lib cornerRES.lib res_wcs", ".lib cornerCAP.lib cap_wcs"]


def deck(*netlist: str) -> str:
    return "\n".join(["* title .lib cornerMOShv.lib mos_tt", *netlist, ".control", "op", ".endc", ".end", ""])


# ---- Reading a deck's lines ------------------------------------------------------------------

def test_the_lines_of_a_bench_deck_are_its_five_libraries():
    text = deck(*LIBS, ".temp 125", ".include /b/block.spice", "XDUT a b blk", ".options rshunt=1e+12",
                ".options itl1=100 itl2=50 itl4=10", ".options seed=7", ".options reltol=1e-4 method=gear gmin=1e-10")
    assert cp.deck_lines(text, OWN) == dict(zip(Library, LIBS))


@pytest.mark.parametrize("garbled, why", [
    (deck(*LIBS).replace(".control\n", ""), "no single .control"),
    (deck(*LIBS).replace(".endc\n", ""), "no single .control"),
    (deck(*LIBS) + ".control\nop\n.endc\n", "no single .control"),
    (deck(*LIBS).replace(".end\n", ".end\n.lib cornerMOShv.lib mos_tt\n"), "after .endc"),
    (deck(*LIBS[1:]), "no section of cornerMOShv.lib"),
    (deck(*LIBS, ".lib cornerMOShv.lib mos_tt"), "loaded twice"),
    (deck(*LIBS, ".param sg13g2_hv_nmos_vfbo=1.0"), "cannot read"),
    (deck(*LIBS, ".include /elsewhere/models.lib"), "cannot read"),
    (deck(*LIBS, ".model n1 nmos"), "cannot read"),
    (deck(*LIBS, ".options temp=27"), "option the probe cannot read"),
    (deck(*LIBS, ".lib cornerDIO.lib dio_tt"), "none of the kit's corner libraries"),
    (deck(*LIBS[:4], ".lib cornerCAP.lib cap_wcs ; typical"), "cannot read"),
])
def test_a_deck_the_probe_cannot_read_whole_fails(garbled, why):
    with pytest.raises(ProbeError, match=why):
        cp.deck_lines(garbled, OWN)


def test_a_continued_line_is_read_whole():
    text = deck(*LIBS[:4], ".lib cornerCAP.lib", "+ cap_bcs")
    assert cp.deck_lines(text, OWN)[Library.CAP] == ".lib cornerCAP.lib cap_bcs"


# ---- Identifying a section from figures ------------------------------------------------------

HV_N, HV_P = (p for p in cp.PROBES if p.library is Library.MOS_HV)


def figs(line: str, *per_probe: tuple[Probe, tuple[float, ...]]) -> LineFigures:
    return LineFigures(line, tuple(per_probe))


def hv(n: float, p: float, spread: float = 0.0) -> LineFigures:
    """hv figures whose instances lie evenly in log about their geometric mean, `spread` apart."""
    k, s = cp.INSTANCES, math.log1p(spread)
    factors = tuple(math.exp(s * (i / (k - 1) - 0.5)) for i in range(k))
    return figs("x", (HV_N, tuple(n * f for f in factors)), (HV_P, tuple(p * f for f in factors)))


REFS = {MosCorner.TT: hv(1.0, 1.0), MosCorner.SS: hv(0.86, 0.84), MosCorner.FF: hv(1.17, 1.18),
        MosCorner.SF: hv(0.93, 1.09), MosCorner.FS: hv(1.08, 0.92)}


@pytest.mark.parametrize("order", [1, -1])
def test_the_nearest_section_is_found_in_either_order(order):
    refs = dict(list(REFS.items())[::order])
    assert cp.identify(hv(0.86, 0.84), refs).section is MosCorner.SS
    assert cp.identify(hv(1.08, 0.92), refs).section is MosCorner.FS


@pytest.mark.parametrize("d, found", [(0.9e-6, True), (1.1e-6, False)])
def test_figures_without_mismatch_must_be_a_sections_to_a_millionth(d, found):
    got = cp.identify(hv(0.86 * (1 + d), 0.84), REFS)
    assert (got.section is MosCorner.SS) == found and not got.mismatch


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("reach, found", [(0.32, True), (0.34, False)])
def test_a_mean_with_mismatch_must_lie_within_a_third_of_the_way(reach, found, order):
    # The way from typical to the nearest other section (fs, 0.083 in log; sf lies 0.086 away),
    # whichever order the references come in.
    gap = cp.log_distance(REFS[MosCorner.TT].means, REFS[MosCorner.FS].means)
    got = cp.identify(hv(math.exp(reach * gap), 1.0, spread=0.02), dict(list(REFS.items())[::order]))
    assert got.mismatch
    assert (got.section is MosCorner.TT) == found


def test_some_devices_with_mismatch_and_some_without_is_undecided():
    mixed = figs("x", (HV_N, tuple(1.0 + 0.01 * i for i in range(cp.INSTANCES))), (HV_P, (1.0,) * cp.INSTANCES))
    assert cp.identify(mixed, REFS).section is None


@pytest.mark.parametrize("s, drawn", [(0.9e-9, False), (1.1e-4, True)])
def test_the_spread_limits_each_side(s, drawn):
    got = cp.identify(hv(1.0, 1.0, spread=s), REFS)
    assert got.section is MosCorner.TT and got.mismatch == drawn


@pytest.mark.parametrize("s", [1.1e-9, 0.9e-4])
def test_a_spread_between_the_limits_is_undecided(s):
    assert cp.identify(hv(1.0, 1.0, spread=s), REFS).section is None


def test_as_near_two_sections_is_undecided():
    assert cp.identify(hv(1.0, 1.0), {MosCorner.SS: hv(0.9, 1.0), MosCorner.FF: hv(1 / 0.9, 1.0)}).section is None


def test_no_reference_is_undecided():
    assert cp.identify(hv(1.0, 1.0), {}).section is None


@pytest.mark.parametrize("values", [(1.0, 2.0), (2.0, 1.0)])
def test_the_spread_is_greatest_over_least_in_either_order(values):
    assert cp.spread(values) == pytest.approx(1.0)


@pytest.mark.parametrize("a, b", [((1.0, 2.0), (1.0, 1.0)), ((2.0, 1.0), (1.0, 1.0))])
def test_the_distance_is_the_greatest_over_the_figures(a, b):
    assert cp.log_distance(a, b) == pytest.approx(0.6931471805599453)


# ---- The references against the kit ----------------------------------------------------------

def refs_with(hv_ss: tuple[float, float] = (0.86, 0.84), rppd_bcs: float = 0.9) -> dict:
    """Reference figures as the kit gives them, with hv ss and rppd at bcs as given."""
    out = {}
    for lib in Library:
        out[lib] = {}
        for s in lib.sections:
            if lib is Library.MOS_HV or lib is Library.MOS_LV:
                n, p = {MosCorner.TT: (1, 1), MosCorner.SS: hv_ss, MosCorner.FF: (1.17, 1.18),
                        MosCorner.SF: (0.93, 1.09), MosCorner.FS: (1.08, 0.92)}[s]
                probes = cp.probes_of(lib)
                out[lib][s] = figs(s.value, (probes[0], (n,) * cp.INSTANCES), (probes[1], (p,) * cp.INSTANCES))
            else:
                ratio = {ResCorner.BCS: rppd_bcs, ResCorner.WCS: 1.1, HbtCorner.BCS: 1.26, HbtCorner.WCS: 0.74,
                         CapCorner.BCS: 0.9, CapCorner.WCS: 1.1}.get(s, 1.0)
                out[lib][s] = figs(s.value, *((p, (ratio,) * cp.INSTANCES) for p in cp.probes_of(lib)))
    return out


KIT = {Library.HBT: {"hbt_typ": {"vbic_is": "1.0"}, "hbt_bcs": {"vbic_is": "1.26"}, "hbt_wcs": {"vbic_is": "0.74"}},
       Library.RES: {s: {"rsh_rppd": v, "rsh_rhigh": v, "rsh_rsil": v} for s, v in
                     (("res_typ", "1.0"), ("res_bcs", "0.9"), ("res_wcs", "1.1"))},
       Library.CAP: {"cap_typ": {"cap_carea": "1.5E-15"}, "cap_bcs": {"cap_carea": "0.9*1.5E-15"},
                     "cap_wcs": {"cap_carea": "1.1*1.5E-15"}}}
KIT[Library.MOS_HV] = KIT[Library.MOS_LV] = {}


def test_references_as_the_kit_gives_them_pass():
    assert cp.reference_problems(refs_with(), KIT) == []


@pytest.mark.parametrize("n, ok", [(0.971, False), (0.969, True), (1.04, False)])
def test_a_mos_section_must_move_each_polarity_by_three_percent_its_way(n, ok):
    assert (cp.reference_problems(refs_with(hv_ss=(n, 0.84)), KIT) == []) == ok


@pytest.mark.parametrize("share, ok", [(0.24, True), (0.26, False), (-0.24, True), (-0.26, False)])
def test_a_kit_parameter_predicts_its_figures_move_within_a_quarter(share, ok):
    rppd = math.exp(math.log(0.9) * (1 + share))
    assert (cp.reference_problems(refs_with(rppd_bcs=rppd), KIT) == []) == ok


def test_a_missing_reference_or_a_garbled_parameter_fails():
    refs = refs_with()
    del refs[Library.CAP][CapCorner.WCS]
    assert any("cornerCAP.lib" in p for p in cp.reference_problems(refs, KIT))
    garbled = {**KIT, Library.HBT: {**KIT[Library.HBT], "hbt_bcs": {"vbic_is": "1.26+x"}}}
    with pytest.raises(ProbeError):
        cp.reference_problems(refs_with(), garbled)
    missing = {**KIT, Library.RES: {k: {} for k in KIT[Library.RES]}}
    with pytest.raises(ProbeError):
        cp.reference_problems(refs_with(), missing)


def test_section_parameters_are_read_from_a_corner_library():
    text = ".LIB res_bcs\n  .param rsh_rppd  = 234.0\n.ENDL res_bcs\n.param outside = 1\n.lib cap_bcs\n" \
           ".param cap_carea = 0.9*1.5E-15\n.endl cap_bcs\n"
    params = cp.section_params(text)
    assert params == {"res_bcs": {"rsh_rppd": "234.0"}, "cap_bcs": {"cap_carea": "0.9*1.5E-15"}}


def test_a_run_that_cannot_run_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))   # no ngspice
    runs = cp.run_lines([LIBS[0]], tmp_path / "store", 1)
    assert not runs.figures and LIBS[0] in runs.failed
    use = corner_decks.use_of("b", "p", "ss_125", corner_of("ss"), corner_deck_of(LIBS), OWN)
    out = corner_decks.judge([use], runs, None, {}, NO_PROGRAMS)
    assert not out.ok and any("could not run" in p for p in out.problems)
    assert any("could not be read" in p for p in out.problems)


def test_no_deck_at_all_fails(tmp_path):
    out = corner_decks.judge([], cp.ProbeRuns({}, {}, {}), KIT, {}, NO_PROGRAMS)
    assert not out.ok


def test_a_corner_no_deck_names_fails():
    use = corner_decks.use_of("b", "p", "ss_125", corner_of("ss"), corner_deck_of(LIBS), OWN)
    out = corner_decks.judge([use], cp.ProbeRuns({}, {}, {}), KIT, {"b": frozenset({"ss_125", "ff_m40"})}, NO_PROGRAMS)
    assert any("no deck names the corners ff_m40" in p for p in out.problems)
    out = corner_decks.judge([use], cp.ProbeRuns({}, {}, {}), KIT, {"b": frozenset({"ss_125"})}, NO_PROGRAMS)
    assert not any("no deck names" in p for p in out.problems)


def corner_of(mos: str):
    from abrail.sim.corners import corner
    return corner(MosCorner[mos.upper()], 125.0)


NO_PROGRAMS = tp.ProgramRuns({})


# ---- The temperature each corner's decks name and ran at --------------------------------------

def hot_use(claim: float = 125.0, corner=None, named=None):
    from abrail.sim.ngspice import Deck
    d = Deck("op", deck(*LIBS, ".temp 125"), scalars=("x",), temps_c=(claim,))
    return corner_decks.use_of("b", "p", "ss_125", corner or corner_of("ss"), d, OWN, named)


def temperature_rows(use, why: str | None):
    """The judgment of one deck whose temperature program's run says `why` (None: not run)."""
    runs = tp.ProgramRuns({} if why is None else {(use.program, use.temps): why})
    out = corner_decks.judge([use], cp.ProbeRuns({}, {}, {}), KIT, {}, runs)
    return [p for p in out.problems if "degC" in p or "temperature" in p]


def test_a_deck_that_ran_at_its_temperature_passes_the_temperature_check():
    assert temperature_rows(hot_use(), "") == []


def test_a_deck_that_ran_at_another_temperature_fails():
    problems = temperature_rows(hot_use(), "the analyses ran at 27 degC; the deck's condition names 125 degC")
    assert len(problems) == 1 and "ran at 27" in problems[0]


def test_a_program_that_was_not_run_fails():
    assert any("not run" in p for p in temperature_rows(hot_use(), None))


@pytest.mark.parametrize("claim", [124.0, 27.0])
def test_a_deck_that_names_another_temperature_than_its_corner_fails(claim):
    problems = temperature_rows(hot_use(claim), "")
    assert any(f"names {claim:g} degC" in p and "plan names 125" in p for p in problems)


def test_a_corner_whose_name_says_another_temperature_fails():
    from dataclasses import replace
    corner = replace(corner_of("ss"), temp_c=124.0)
    problems = temperature_rows(hot_use(124.0, corner), "")
    assert any("the name says 125 degC, the corner is at 124" in p for p in problems)


def test_a_deck_the_temperature_probe_cannot_read_fails():
    from abrail.sim.ngspice import Deck
    d = Deck("op", deck(*LIBS).replace("op\n", "op\nreset\n"), scalars=("x",), temps_c=(125.0,))
    use = corner_decks.use_of("b", "p", "ss_125", corner_of("ss"), d, OWN)
    assert use.program_error and any("cannot read" in p for p in temperature_rows(use, None))


def corner_deck_of(lines):
    from abrail.sim.ngspice import Deck
    return Deck("op", deck(*lines), scalars=("x",), temps_c=(27.0,))


# ---- Every deck writer that takes a corner, every block --------------------------------------

# Deck writers that name no corner: the npn's current at the low end of its card's VBE range is a
# figure of the typical card.
EXEMPT = {"npn_floor_deck"}


def _writers(module) -> list[str]:
    return [name for name, fn in inspect.getmembers(module, inspect.isfunction)
            if fn.__module__ == module.__name__ and inspect.signature(fn).return_annotation in ("Deck", "Deck | None")]


def test_every_deck_writer_and_every_corner_is_reached_by_the_plans(tmp_path, monkeypatch):
    called = set()
    modules = (benches, hand_benches, reference, terminal_currents)
    writers = {f"{m.__name__}.{n}" for m in modules for n in _writers(m)}
    for module in modules:
        for name in _writers(module):
            fn = getattr(module, name)

            def wrapped(*a, _fn=fn, _name=f"{module.__name__}.{name}", **k):
                called.add(_name)
                return _fn(*a, **k)
            monkeypatch.setattr(module, name, wrapped)
    uses = corner_decks.every_deck(tmp_path)
    assert len(writers) >= 20
    assert writers - called == {f"abrail.sim.reference.{n}" for n in EXEMPT}
    assert all(u.lines and not u.error for u in uses)
    # Every corner the sign-offs and the full grid name, on every run of ldo_core that writes decks.
    from abrail.blocks import bandgap_benches as bb
    from abrail.sim.corners import grid_corners
    names = {(u.block, u.corner.name) for u in uses}
    assert {("ldo_core", c.name) for c in grid_corners()} <= names
    assert ("ldo_core", "tt_27_mismatch") in names
    assert {("bandgap", c.name) for c in reference.every_corner()} | {("bandgap", bb.MISMATCH.name)} <= names
    assert {u.plan for u in uses if u.block == "ldo_core"} == {"sim", "corners", "mc", "pexsim", "em", "full"}




def test_only_known_modules_write_decks_or_library_lines():
    """A deck written anywhere else would escape the probe: each module that builds a Deck or
    calls lib_lines is one the probe reaches (or, for the IR check, one that loads no kit library)."""
    builds, lib_lines = set(), set()
    for path in sorted((REPO / "abrail").rglob("*.py")):
        tree = ast.parse(path.read_text())
        for node in ast.walk(tree):
            if isinstance(node, ast.Call):
                name = node.func.attr if isinstance(node.func, ast.Attribute) else getattr(node.func, "id", "")
                rel = str(path.relative_to(REPO))
                if name == "Deck":
                    builds.add(rel)
                if name == "lib_lines":
                    lib_lines.add(rel)
    assert builds == {"abrail/sim/benches.py", "abrail/sim/reference.py", "abrail/sim/corner_probe.py",
                      "abrail/sim/hand_benches.py", "abrail/flows/ir_check.py", "abrail/sim/temperature_probe.py"}
    assert lib_lines == {"abrail/sim/benches.py", "abrail/sim/reference.py"}
    assert ".lib" not in (REPO / "abrail/flows/ir_check.py").read_text()


def test_every_registered_block_has_its_decks_probed():
    assert set(corner_decks.BLOCKS) == set(registry.names())


# ---- The probe on copies: today's sources pass, every planted case fails ---------------------

CASE_DIR = CASES / "corner_decks"
SHARED = FIXTURES / "c-corner-decks" / "hv_mos_always_tt.patch"


@dataclass(frozen=True)
class Case:
    """A planted case: its patch, the library it makes wrong, which corners must fail (by the
    row of the probe's record, which holds what each corner names), and what that library then
    simulated at each of them."""
    patch: Path
    library: str
    fails: Callable[[dict], bool]
    simulated: Callable[[dict], str]


HV, LV, HBT, RES, CAP = (lib.value for lib in Library)
CASE_EXPECT = {
    "hv_mos_always_tt": Case(SHARED, HV, lambda r: r["named"][HV] not in ("mos_tt", "mos_tt with mismatch"),
                             lambda r: "mos_tt"),
    "lv_mos_skews_swapped": Case(CASE_DIR / "lv_mos_skews_swapped.patch", LV,
                                 lambda r: r["named"][LV] in ("mos_sf", "mos_fs"),
                                 lambda r: {"mos_sf": "mos_fs", "mos_fs": "mos_sf"}[r["named"][LV]]),
    "hbt_extremes_swapped": Case(CASE_DIR / "hbt_extremes_swapped.patch", HBT,
                                 lambda r: r["named"][HBT] in ("hbt_bcs", "hbt_wcs"),
                                 lambda r: {"hbt_bcs": "hbt_wcs", "hbt_wcs": "hbt_bcs"}[r["named"][HBT]]),
    "res_typical_in_reference_decks": Case(
        CASE_DIR / "res_typical_in_reference_decks.patch", RES,
        lambda r: r["block"] == "bandgap" and r["named"][RES] in ("res_bcs", "res_wcs"), lambda r: "res_typ"),
    "cap_typical_in_regulator_decks": Case(
        CASE_DIR / "cap_typical_in_regulator_decks.patch", CAP,
        lambda r: r["block"] == "ldo_core" and r["named"][CAP] in ("cap_bcs", "cap_wcs"), lambda r: "cap_typ"),
    "res_wcs_at_one_corner": Case(CASE_DIR / "res_wcs_at_one_corner.patch", RES,
                                  lambda r: (r["block"], r["corner"]) == ("ldo_core", "fs_125"), lambda r: "res_wcs"),
    "hbt_mismatch_dropped": Case(CASE_DIR / "hbt_mismatch_dropped.patch", HBT,
                                 lambda r: "mismatch" in r["named"][HBT], lambda r: "hbt_typ"),
}


def _run_copy(patch: Path | None, root: Path, store: Path) -> tuple[int, dict, str]:
    tree = copy_sources(REPO, root / "tree")
    if patch is not None:
        why = apply_patch(patch, tree)
        if why:
            return -1, {}, why
    out = root / "probe.json"
    env = dict(os.environ, PYTHONPATH=str(tree), PDK="ihp-sg13g2")
    proc = subprocess.run([sys.executable, "-m", "abrail.corner_decks", "--store", str(store), "--json", str(out)],
                          cwd=tree, env=env, capture_output=True, text=True, timeout=600)
    record = json.loads(out.read_text()) if out.is_file() else {}
    return proc.returncode, record, proc.stdout[-3000:] + proc.stderr[-3000:]


@pytest.fixture(scope="session")
def probed(tmp_path_factory):
    """The control copy first (it fills the store with every line today's decks load and every
    reference), then each case's copy on its own copy of that store, two at a time."""
    root = tmp_path_factory.mktemp("corner_decks")
    store = root / "store"
    out = {"control": _run_copy(None, root / "control", store)}

    def one(name: str):
        own = root / name
        if store.exists():
            shutil.copytree(store, own / "store", copy_function=os.link)
        patch = CASE_EXPECT[name].patch if name in CASE_EXPECT else TEMP_CASES[name].patch
        return name, _run_copy(patch, own, own / "store")
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        out.update(dict(pool.map(one, [*CASE_EXPECT, *TEMP_CASES])))
    return out


@pytest.mark.slow
def test_todays_decks_simulate_the_corners_they_name(probed):
    code, record, text = probed["control"]
    assert code == 0 and record["ok"], text
    assert record["problems"] == []
    rows = record["corners"]
    assert len(rows) >= 270 and all(r["ok"] for r in rows)
    # Every row names what it simulated, library by library, the same as what it names.
    assert all(r["simulated"] == r["named"] for r in rows)
    lines = {ln["line"]: ln["simulated"] for ln in record["lines"]}
    assert lines[".lib cornerMOShv.lib mos_ss"] == "mos_ss"
    # Every corner's decks ran at the temperatures they name: an ldo_core corner's at its own.
    for r in rows:
        if r["block"] == "ldo_core":
            assert r["ran_at"] == [r["temp_c"]], r
        else:
            assert r["ran_at"] and all(-40.0 <= t <= 125.0 for t in r["ran_at"]), r
    assert {t for r in rows if r["block"] == "ldo_core" for t in r["ran_at"]} == {-40.0, 0.0, 27.0, 85.0, 125.0}
    assert lines[".lib cornerHBT.lib hbt_typ_mismatch"] == "hbt_typ with mismatch"


@pytest.mark.parametrize("kept", [SHARED, FIXTURES / "c-corner-temp" / "ldo_decks_at_27C.patch"], ids=lambda p: p.parent.name)
def test_each_shared_case_is_kept_as_it_came(kept):
    shared = Path(__file__).resolve().parents[2] / "shared" / "cases" / kept.parent.name / kept.name
    if shared.is_file():
        assert shared.read_bytes() == kept.read_bytes()
    assert "deliberate test bug" in kept.read_text().splitlines()[0].lower()


def test_every_case_patch_is_run():
    assert {p.stem for p in CASE_DIR.glob("*.patch")} | {SHARED.stem} == set(CASE_EXPECT)


def caught_where_it_must(probed_copy: tuple[int, dict, str], fails: Callable[[dict], bool]) -> tuple[list, set]:
    """The probe failed on a planted copy, at every corner `fails` names and at no other: the
    copy's rows and its failing (block, corner) pairs."""
    code, record, text = probed_copy
    assert code == 1 and record and not record["ok"], text
    rows = record["corners"]
    bad = {(r["block"], r["corner"]) for r in rows if not r["ok"]}
    want = {(r["block"], r["corner"]) for r in rows if fails(r)}
    assert want and bad == want
    return rows, bad


@pytest.mark.slow
@pytest.mark.parametrize("name", sorted(CASE_EXPECT))
def test_a_wrong_section_is_caught_at_every_corner_it_reaches_and_no_other(probed, name):
    case = CASE_EXPECT[name]
    library = case.library
    rows, bad = caught_where_it_must(probed[name], case.fails)
    for r in rows:
        if not r["ok"]:
            assert r["simulated"][library] == case.simulated(r), r
            assert all(library in p and "the corner names" in p for p in r["problems"]), r["problems"]
            assert {k: v for k, v in r["simulated"].items() if k != library} == \
                   {k: v for k, v in r["named"].items() if k != library}
    if name == "res_wcs_at_one_corner":
        assert bad == {("ldo_core", "fs_125")} and len(rows) - len(bad) >= 270


# ---- The temperature a deck runs at: copies with a wrong one planted ---------------------------

TEMP_DIR = CASES / "corner_temp"
SHARED_TEMP = FIXTURES / "c-corner-temp" / "ldo_decks_at_27C.patch"


@dataclass(frozen=True)
class TempCase:
    """A planted case of the temperature: its patch, and which corners must fail (by the row of
    the probe's record)."""
    patch: Path
    fails: Callable[[dict], bool]


TEMP_CASES = {
    "ldo_decks_at_27C": TempCase(SHARED_TEMP, lambda r: r["block"] == "ldo_core" and r["temp_c"] != 27.0),
    "temp_off_at_one_corner": TempCase(TEMP_DIR / "temp_off_at_one_corner.patch",
                                       lambda r: (r["block"], r["corner"]) == ("ldo_core", "fs_125")),
    "noise_decks_at_27C_in_control": TempCase(TEMP_DIR / "noise_decks_at_27C_in_control.patch",
                                              lambda r: r["block"] == "ldo_core" and r["temp_c"] != 27.0),
    "reference_hottest_at_105C": TempCase(TEMP_DIR / "reference_hottest_at_105C.patch",
                                          lambda r: r["block"] == "bandgap" and not r["corner"].endswith("_mm")),
}


def test_every_temperature_case_patch_is_run():
    assert {p.stem for p in TEMP_DIR.glob("*.patch")} | {SHARED_TEMP.stem} == set(TEMP_CASES)


@pytest.mark.slow
@pytest.mark.parametrize("name", sorted(TEMP_CASES))
def test_a_wrong_temperature_is_caught_at_every_corner_it_reaches_and_no_other(probed, name):
    rows, bad = caught_where_it_must(probed[name], TEMP_CASES[name].fails)
    for r in rows:
        if not r["ok"]:
            # Every library as named: the temperature alone is wrong, and the probe says so.
            assert r["simulated"] == r["named"], r
            assert all("the analyses ran at" in p for p in r["problems"]), r["problems"]
    if name == "temp_off_at_one_corner":
        assert bad == {("ldo_core", "fs_125")} and len(rows) - len(bad) >= 270
