"""The line-step case (the shared case c-linestep): the line step's figure taken from the smaller
of VIN's two edges, or from the rising edge alone. Each patch is a deliberate test bug applied to
its own copy of the sources (abrail.faults.copy_sources and apply_patch), where the tests named
for it run alone and must fail; the same tests pass on one control copy without a patch. The
runner and its judge are those of the worst-of case (tests/test_worst_of_case.py).

The shared patches, kept byte for byte in tests/fixtures/c-linestep/ with the case's README,
changed a line that the figure's own pick has since replaced; each is written again at today's
lines with the same bug and the same first two lines in tests/cases/c-linestep/ (its README says
what changed).
"""
from __future__ import annotations

import hashlib

import pytest

from conftest import CASES, FIXTURES
from test_worst_of_case import (CONTROL, WorstOfBug, assert_applies_without_offset, control_tests, not_caught,
                                not_passed, run_case)

LS = "tests/test_line_step.py"
PICK = f"{LS}::test_the_larger_edge_is_picked_in_either_order"
READER = f"{LS}::test_the_line_step_reader_gives_the_larger_edge_and_names_it_in_either_order"
CASE = (
    WorstOfBug(CASES / "c-linestep" / "edge_min.patch", (PICK, READER)),
    WorstOfBug(CASES / "c-linestep" / "rise_only.patch", (READER,)),
)
SHARED = FIXTURES / "c-linestep"
# The shared case's files as they came (sha256), copied on 2026-12-18.
SHARED_SHA256 = {
    "README.md": "4c5ed911d4e78ae34adf49b97331302ab78ec868299497fb01be2820b51447d1",
    "edge_min.patch": "d1316c285eb66bd7167d876eb0e1da363ff36c70e90f1ec1bc93a168c0095062",
    "rise_only.patch": "692c74a5eaf668cc98ddf6746fcb803f98e905eeab40205eac0764e581f6bd27",
}


@pytest.fixture(scope="module")
def runs(tmp_path_factory) -> dict[str, tuple[int, str, dict]]:
    return run_case(tmp_path_factory.mktemp("linestep_case"), CASE)


def test_the_shared_case_is_kept_as_it_came():
    assert {p.name for p in SHARED.iterdir()} == set(SHARED_SHA256)
    for name, digest in SHARED_SHA256.items():
        assert hashlib.sha256((SHARED / name).read_bytes()).hexdigest() == digest, name


def test_the_case_names_each_shared_patch_once():
    assert sorted(bug.patch.name for bug in CASE) == sorted(n for n in SHARED_SHA256 if n.endswith(".patch"))


@pytest.mark.parametrize("bug", CASE, ids=lambda b: b.name)
def test_each_patch_states_the_shared_patchs_bug_in_its_first_lines(bug):
    ours = bug.patch.read_text().splitlines()[:2]
    assert ours == (SHARED / bug.patch.name).read_text().splitlines()[:2]
    assert "deliberate test bug" in ours[0].lower() and f"c-linestep, {bug.name}" in ours[0]


@pytest.mark.parametrize("bug", CASE, ids=lambda b: b.name)
def test_each_patch_applies_to_todays_sources_without_offset(bug):
    assert_applies_without_offset(bug.patch)


def test_the_control_copy_passes_every_named_test(runs):
    code, text, seen = runs[CONTROL]
    assert not not_passed(code, seen, control_tests(CASE)), text


@pytest.mark.parametrize("bug", CASE, ids=lambda b: b.name)
def test_each_patch_is_caught_on_its_copy_by_its_tests(runs, bug):
    code, text, seen = runs[bug.name]
    assert not not_caught(code, seen, bug.tests), text
