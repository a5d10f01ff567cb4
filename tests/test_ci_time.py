"""CI's own limit: .ci/check_time fails a run past the specification's 60 minutes, just past it
and not just inside it, and fails when it is given no start time."""
import subprocess
import time

import pytest

from conftest import REPO

CHECK = REPO / ".ci" / "check_time"


@pytest.mark.parametrize("ago_s, passes", [(3590, True), (3610, False), (0, True)])
def test_a_run_past_the_limit_fails(ago_s, passes):
    run = subprocess.run(["bash", str(CHECK), str(int(time.time()) - ago_s)], capture_output=True, text=True)
    assert (run.returncode == 0) is passes, run.stdout + run.stderr
    assert "the limit is 3600 s" in run.stdout


def test_the_limit_is_the_specifications_and_the_run_calls_it():
    assert "3600" in CHECK.read_text()
    assert '.ci/check_time "$START_S"' in (REPO / ".ci" / "run").read_text()


@pytest.mark.parametrize("args", [[], ["not-a-time"]])
def test_a_check_without_a_start_time_fails(args):
    assert subprocess.run(["bash", str(CHECK), *args], capture_output=True, text=True).returncode != 0
