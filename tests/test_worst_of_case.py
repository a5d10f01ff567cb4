"""The worst-of case (the shared case c-worstof): each patch is a deliberate test bug that makes
one worst-of pick the other end, or read a span end to end. Each is applied to its own copy of
the sources (abrail.faults.copy_sources and apply_patch, as the planted faults are), the tests
that must catch it run in that copy alone and must fail there; the same tests pass on one
control copy without a patch. The copies run side by side, one a core, each running only the
tests named for it (a pytest process of a second or two each).

A patch is added to the case by one line of CASE: its file and the tests that must catch it.
"""
from __future__ import annotations

import os
import subprocess
import sys
import xml.etree.ElementTree as ET
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import pytest

from abrail.faults import apply_patch, copy_sources
from abrail.steps import workers

from conftest import CASES, REPO

CD = "tests/test_current_density.py"
BG = "tests/test_bandgap.py"
IR = "tests/test_ir_check.py"
MS = "tests/test_measure.py"
WO = "tests/test_worst_of.py"
# A hang guard only: the named tests of one copy take a second or two.
WATCHDOG_S = 600


@dataclass(frozen=True)
class WorstOfBug:
    """One patch of the case and the tests (pytest node ids, file::function) that must fail on
    the copy it is applied to."""
    patch: Path
    tests: tuple[str, ...]

    def __post_init__(self):
        if self.patch.suffix != ".patch":
            raise ValueError(f"{self.patch}: a planted bug is a .patch file")
        if not self.tests or not all(t.startswith("tests/test_") and "::test_" in t and "[" not in t
                                     for t in self.tests):
            raise ValueError(f"{self.patch.name}: it names the test functions that must catch it")

    @property
    def name(self) -> str:
        return self.patch.stem


# The shared case's seven patches, each written again at today's lines with the same bug
# (tests/cases/c-worstof/README.md says what changed of each).
CASE = (
    WorstOfBug(CASES / "c-worstof" / "cd_worst_drop.patch",
               (f"{CD}::test_a_nets_worst_drop_is_its_largest_in_either_order",)),
    WorstOfBug(CASES / "c-worstof" / "cd_node_max.patch",
               (f"{CD}::test_a_devices_drop_is_its_contact_of_largest_drop_in_either_order",)),
    WorstOfBug(CASES / "c-worstof" / "bg_ic_minmax.patch", (f"{BG}::test_npn_least_and_greatest_in_either_order",)),
    WorstOfBug(CASES / "c-worstof" / "bg_vce_max.patch", (f"{BG}::test_npn_least_and_greatest_in_either_order",)),
    WorstOfBug(CASES / "c-worstof" / "bg_trim_min.patch",
               (f"{BG}::test_trim_steps_least_and_greatest_in_either_order",)),
    WorstOfBug(CASES / "c-worstof" / "bg_drift.patch",
               (f"{BG}::test_vref_drift_is_largest_less_least_wherever_they_lie",)),
    WorstOfBug(CASES / "c-worstof" / "ir_magic_drop.patch",
               (f"{IR}::test_a_device_drop_is_its_largest_contact_in_either_order",)),
)
# The audit of every other worst-of (tests/cases/c-worstof/README.md): a patch for each site that
# had no test on unequal inputs in both orders, each caught by the test written for it.
CASE += (
    WorstOfBug(CASES / "c-worstof" / "kick_quarter_points.patch",
               (f"{MS}::test_a_quarter_with_too_few_points_is_refused_whichever_it_is",)),
    WorstOfBug(CASES / "c-worstof" / "kick_resolution.patch",
               (f"{MS}::test_the_kicks_floor_is_read_against_the_records_largest_value_wherever_it_lies",)),
    WorstOfBug(CASES / "c-worstof" / "kick_swing_crest.patch",
               (f"{MS}::test_a_fast_swing_is_judged_by_its_crest_wherever_in_the_swing_it_lies",)),
    WorstOfBug(CASES / "c-worstof" / "kick_slowest_first.patch",
               (f"{MS}::test_the_slowest_swing_is_held_to_a_quarter_wherever_it_comes",)),
    WorstOfBug(CASES / "c-worstof" / "kick_fastest_last.patch",
               (f"{MS}::test_the_fastest_swing_read_at_its_crest_is_held_wherever_it_comes",)),
    WorstOfBug(CASES / "c-worstof" / "sweep_floor_later_end.patch",
               (f"{MS}::test_the_angle_is_followed_only_where_the_loop_gain_reaches_the_floor",)),
    WorstOfBug(CASES / "c-worstof" / "edge_pulse_rise_only.patch",
               ("tests/test_grid.py::test_the_shortest_edge_of_a_source_is_seen_wherever_it_comes",)),
    WorstOfBug(CASES / "c-worstof" / "edge_pwl_last_only.patch",
               ("tests/test_grid.py::test_the_shortest_edge_of_a_source_is_seen_wherever_it_comes",)),
    WorstOfBug(CASES / "c-worstof" / "area_min.patch",
               (f"{WO}::test_the_areas_two_readings_are_held_against_the_larger_in_either_order",)),
    WorstOfBug(CASES / "c-worstof" / "hand_miss_swap.patch",
               (f"{WO}::test_a_hand_miss_is_printed_from_its_smallest_to_its_largest_gap_in_either_order",)),
    WorstOfBug(CASES / "c-worstof" / "via_guard_size.patch",
               (f"{WO}::test_a_via_rule_below_its_bound_is_refused_on_either_side_of_each_pair",)),
    WorstOfBug(CASES / "c-worstof" / "via_guard_enc.patch",
               (f"{WO}::test_a_via_rule_below_its_bound_is_refused_on_either_side_of_each_pair",)),
    WorstOfBug(CASES / "c-worstof" / "bg_units_guard.patch",
               (f"{WO}::test_a_bandgap_resistor_without_a_unit_is_refused_whichever_it_is",)),
    WorstOfBug(CASES / "c-worstof" / "bg_divider_most_fine.patch",
               (f"{BG}::test_the_divider_takes_the_fewest_fine_units_among_the_best",)),
    WorstOfBug(CASES / "c-worstof" / "bg_mc_drift.patch",
               ("tests/test_bandgap_seed_box.py::test_a_seeds_drift_is_its_largest_less_its_least_wherever_they_lie",)),
    WorstOfBug(CASES / "c-worstof" / "bg_box_span.patch",
               (f"{BG}::test_box_tc_spans_the_coldest_to_the_hottest_wherever_they_lie",)),
    WorstOfBug(CASES / "c-worstof" / "stdcell_first.patch",
               (f"{BG}::test_a_corners_logic_supply_is_the_lower_of_its_two_liberty_files_in_either_order",)),
    WorstOfBug(CASES / "c-worstof" / "hand_zero_last.patch",
               (f"{WO}::test_each_zero_is_the_lower_of_two_roots_whichever_numpy_lists_first",)),
    WorstOfBug(CASES / "c-worstof" / "hand_fit_zero_last.patch",
               (f"{WO}::test_each_zero_is_the_lower_of_two_roots_whichever_numpy_lists_first",)),
    WorstOfBug(CASES / "c-worstof" / "pex_heaviest_first.patch",
               ("tests/test_pex_coupling.py::"
                "test_a_nets_capacitance_to_substrate_goes_from_its_heaviest_piece_in_either_order",)),
    WorstOfBug(CASES / "c-worstof" / "layout_wide_neighbour.patch",
               ("tests/test_layout.py::test_a_wire_beside_a_wide_one_keeps_the_wide_spacing_on_either_side",)),
    WorstOfBug(CASES / "c-worstof" / "layout_wide_gap.patch",
               ("tests/test_layout.py::test_a_wire_beside_a_wide_one_keeps_the_wide_spacing_on_either_side",)),
    WorstOfBug(CASES / "c-worstof" / "layout_column_need.patch",
               ("tests/test_layout.py::test_metal2_columns_keep_their_space_from_the_wider_of_wire_and_via_pad",)),
    WorstOfBug(CASES / "c-worstof" / "drc_rule_worst_place.patch",
               ("tests/test_drc_deck.py::test_a_rule_written_twice_stands_as_its_best_place",
                "tests/test_drc_deck.py::test_a_rule_written_under_the_layout_and_never_stands_as_allowed")),
    WorstOfBug(CASES / "c-worstof" / "drc_computed_loop_least.patch",
               ("tests/test_drc_deck.py::test_a_rule_never_run_stays_out_inside_a_loop_over_a_computed_list",)),
    WorstOfBug(CASES / "c-worstof" / "line_step_resolution_least.patch",
               ("tests/test_line_step.py::test_the_resolution_is_a_part_of_the_largest_deviation_read",)),
)
CONTROL = "control"


# ----------------------------------------------------------------------------- runner

def run_tests(tree: Path, tests: tuple[str, ...], junit: Path) -> tuple[int, str]:
    """Run the named tests in a copy, its own sources first on the path: pytest's exit code and
    its output; each test case's outcome is in the junit report."""
    env = dict(os.environ, PYTHONPATH=str(tree))
    try:
        proc = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", f"--junitxml={junit}",
                               *tests], cwd=tree, env=env, capture_output=True, text=True, timeout=WATCHDOG_S)
    except subprocess.TimeoutExpired:
        return -1, f"hung past the {WATCHDOG_S} s guard"
    return proc.returncode, proc.stdout + proc.stderr


def run_copy(root: Path, name: str, patch: Path | None, tests: tuple[str, ...]) -> tuple[int, str, dict]:
    """A copy of the sources under root/name, the patch applied (none for the control), the
    tests run there: (exit code, output, outcome of each test case)."""
    tree = copy_sources(REPO, root / name)
    if patch is not None:
        why = apply_patch(patch, tree)
        if why:
            return -1, why, {}
    junit = root / f"{name}.junit.xml"
    code, text = run_tests(tree, tests, junit)
    return code, text, outcomes(junit.read_text()) if junit.is_file() else {}


# ----------------------------------------------------------------------------- parser

def outcomes(junit_text: str) -> dict[str, list[str]]:
    """Test function (file::function) -> the outcome of each of its cases in a junit report:
    passed, failed, error or skipped."""
    out: dict[str, list[str]] = {}
    for case in ET.fromstring(junit_text).iter("testcase"):
        module, name = case.get("classname", ""), case.get("name", "")
        key = f"{module.replace('.', '/')}.py::{name.split('[')[0]}"
        kinds = [child.tag for child in case if child.tag in ("failure", "error", "skipped")]
        out.setdefault(key, []).append({"failure": "failed"}.get(kinds[0], kinds[0]) if kinds else "passed")
    return out


def not_caught(code: int, seen: dict[str, list[str]], tests: tuple[str, ...]) -> list[str]:
    """Why a patched copy's run is no catch (empty when it is one): pytest must have run and
    found failing tests (exit code 1), each named test must have a failing case, and no case may
    have stopped on an error (a copy that cannot run its tests catches nothing)."""
    why = [] if code == 1 else [f"pytest exit code {code}, not 1 (tests ran and failed)"]
    for t in tests:
        if "failed" not in seen.get(t, []):
            why.append(f"{t}: no failing case ({seen.get(t, 'not run')})")
    why += [f"{t}: a case stopped on an error" for t, cases in seen.items() if "error" in cases]
    return why


def not_passed(code: int, seen: dict[str, list[str]], tests: tuple[str, ...]) -> list[str]:
    """Why the control copy's run is no pass (empty when it is one): exit code 0 and every case
    of every named test run and passed, none skipped."""
    why = [] if code == 0 else [f"pytest exit code {code}, not 0"]
    for t in tests:
        cases = seen.get(t, [])
        if not cases or any(c != "passed" for c in cases):
            why.append(f"{t}: {cases or 'not run'}")
    return why


# ----------------------------------------------------------------------------- the case

def control_tests(case: tuple[WorstOfBug, ...]) -> tuple[str, ...]:
    """Every test a patch of the case names, each once: what the control copy runs."""
    return tuple(dict.fromkeys(t for bug in case for t in bug.tests))


def run_case(root: Path, case: tuple[WorstOfBug, ...]) -> dict[str, tuple[int, str, dict]]:
    """The control copy and each patch's copy, side by side, one a core: name -> run_copy's result."""
    jobs = [(CONTROL, None, control_tests(case))] + [(bug.name, bug.patch, bug.tests) for bug in case]
    with ThreadPoolExecutor(workers()) as pool:
        results = list(pool.map(lambda job: run_copy(root, *job), jobs))
    return {name: result for (name, _, _), result in zip(jobs, results)}


@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> dict[str, tuple[int, str, dict]]:
    return run_case(tmp_path_factory.mktemp("worst_of_case"), CASE)


def test_the_case_names_each_patch_once():
    assert len({bug.name for bug in CASE}) == len(CASE)
    assert CONTROL not in {bug.name for bug in CASE}


def assert_applies_without_offset(patch: Path) -> None:
    """The patch applies to today's sources as it is: every hunk at its line, without fuzz."""
    out = subprocess.run(["patch", "-p1", "--dry-run", "--batch", "--forward", "-i", str(patch)],
                         cwd=REPO, capture_output=True, text=True)
    assert out.returncode == 0, out.stdout
    assert "offset" not in out.stdout and "fuzz" not in out.stdout, out.stdout


@pytest.mark.parametrize("bug", CASE, ids=lambda b: b.name)
def test_each_patch_applies_to_todays_sources_without_offset(bug):
    head = "".join(bug.patch.read_text().splitlines(keepends=True)[:2]).lower()
    assert "deliberate test bug" in head and "c-worstof" in head
    assert_applies_without_offset(bug.patch)


def test_the_control_copy_passes_every_named_test(runs):
    code, text, seen = runs[CONTROL]
    assert not not_passed(code, seen, control_tests(CASE)), text


@pytest.mark.parametrize("bug", CASE, ids=lambda b: b.name)
def test_each_patch_is_caught_on_its_copy_by_its_tests(runs, bug):
    code, text, seen = runs[bug.name]
    assert not not_caught(code, seen, bug.tests), text


# ----------------------------------------------------------------------------- the judge itself

T = "tests/test_x.py::test_a"


def _junit(*cases: tuple[str, str | None]) -> str:
    body = "".join(f'<testcase classname="tests.test_x" name="{n}">{f"<{k}/>" if k else ""}</testcase>'
                   for n, k in cases)
    return f'<testsuites><testsuite name="pytest">{body}</testsuite></testsuites>'


def test_the_junit_reader_keys_each_case_by_its_function():
    seen = outcomes(_junit(("test_a[p]", None), ("test_a[q]", "failure"), ("test_b", "skipped"), ("test_c", "error")))
    assert seen == {T: ["passed", "failed"], "tests/test_x.py::test_b": ["skipped"],
                    "tests/test_x.py::test_c": ["error"]}


@pytest.mark.parametrize("code, junit, caught", [
    (1, _junit(("test_a[p]", None), ("test_a[q]", "failure")), True),
    (1, _junit(("test_a", None), ("test_b", "failure")), False),      # another test failed, not the named one
    (2, _junit(), False),                                              # collection stopped
    (1, _junit(("test_a", "failure"), ("test_b", "error")), False),   # a case stopped on an error
    (0, _junit(("test_a", None)), False),
    (-1, None, False),                                                 # the patch did not apply, or a hang
])
def test_a_copy_counts_as_caught_only_when_its_named_test_fails(code, junit, caught):
    seen = outcomes(junit) if junit else {}
    assert (not not_caught(code, seen, (T,))) is caught


@pytest.mark.parametrize("code, junit, passes", [
    (0, _junit(("test_a[p]", None), ("test_a[q]", None)), True),
    (0, _junit(("test_a", "skipped")), False),
    (0, _junit(("test_b", None)), False),                              # the named test never ran
    (1, _junit(("test_a", "failure")), False),
    (5, None, False),                                                  # no test collected
])
def test_the_control_counts_as_passed_only_when_every_named_case_passes(code, junit, passes):
    seen = outcomes(junit) if junit else {}
    assert (not not_passed(code, seen, (T,))) is passes
