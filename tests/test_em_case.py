"""The shared case c-em2x: the current-density step's second reading must catch a factor 2.

A copy of the sources builds ldo_core's netlist and layout and runs the em step (`python3 -m
abrail.flow --block ldo_core em`): it passes. Then the case's patch, a deliberate test bug that
doubles the solver's drop of the pass device before the second reading compares it, is applied
to the same copy (it touches the comparison only, not the netlist or the layout) and the step is
run again: it must fail, naming the pass device's drop on the nets it feeds (VIN and VOUT), and
nothing else. The patch is the case's, written again at today's lines (tests/cases/c-em2x/).
A factor 2 in the other reading, and on each figure and net, is held by tests/test_ir_check.py.
"""
from __future__ import annotations

import os
import subprocess
import sys

import pytest

from abrail.faults import apply_patch, copy_sources

from conftest import CASES, REPO

PATCH = CASES / "c-em2x" / "solver_doubled.patch"
# A hang guard only: the three steps take about half a minute on two cores.
WATCHDOG_S = 900


def _flow(tree, *args: str) -> subprocess.CompletedProcess:
    env = dict(os.environ, PYTHONPATH=str(tree), PDK="ihp-sg13g2")
    return subprocess.run([sys.executable, "-m", "abrail.flow", "--block", "ldo_core", *args], cwd=tree, env=env,
                          capture_output=True, text=True, timeout=WATCHDOG_S)


@pytest.mark.slow
def test_a_doubled_solver_drop_fails_the_em_step(tmp_path):
    tree = copy_sources(REPO, tmp_path / "copy")
    for step in ("netlist", "gds", "em"):
        run = _flow(tree, step)
        assert run.returncode == 0, f"{step} on the copy without the patch: {run.stdout[-2000:]}{run.stderr[-2000:]}"
    assert apply_patch(PATCH, tree) is None
    run = _flow(tree, "em")
    assert run.returncode != 0, run.stdout[-3000:]
    said = run.stdout + run.stderr
    assert "VIN drop PASS disagrees with its second reading" in said, said[-3000:]
    assert "VOUT drop PASS disagrees with its second reading" in said, said[-3000:]
    failed = [ln for ln in said.splitlines() if "disagrees with its second reading" in ln]
    for line in failed:
        pieces = [p for p in line.split(";") if "disagrees" in p]
        assert all("drop PASS" in p for p in pieces), line


def test_the_case_patch_says_it_is_a_test_bug_and_applies_without_offset(tmp_path):
    head = "".join(PATCH.read_text().splitlines(keepends=True)[:3]).lower()
    assert "deliberate test bug" in head
    tree = copy_sources(REPO, tmp_path / "copy")
    proc = subprocess.run(["patch", "-p1", "--batch", "--forward", "--dry-run", "-i", str(PATCH)], cwd=tree,
                          capture_output=True, text=True)
    assert proc.returncode == 0 and "offset" not in proc.stdout and "fuzz" not in proc.stdout, proc.stdout
