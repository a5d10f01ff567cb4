"""The kit's KLayout DRC deck: a runner and a strict parser.

The runner calls the kit's run_drc.py on one GDS in a fresh run folder, with the extra
(maximal) rules on and density off (density belongs to a finished tile with fill). The
parser reads the merged .lyrdb and the run logs, and holds them against the kit's full deck as
abrail.flows.drc_deck reads it from the kit's files: the report must hold every rule table that
deck writes on every layout and no category it never writes, and the main deck's log must show
every switch of the deck at its default. Anything it cannot read, a run of part of the deck, or a
run that did not finish, is a failure with a reason, never a pass.
"""
from __future__ import annotations

import os
import re
import signal
import subprocess
import tempfile
import time
import xml.etree.ElementTree as ET
from dataclasses import dataclass, replace
from pathlib import Path

from abrail import kit
from abrail.flows.drc_deck import KitDeck, kit_deck
from abrail.layout.kit import deck_runner

# One KLayout thread per run (run_drc.py passes --density_thr on to both decks as their thread
# count). With two, KLayout 0.30.8 crashed (signal 11 in a worker thread of the deep-mode local
# processor) in the sg13g2_maximal deck on a GDS byte for byte like ones that passed: in 2 of
# about 8 sign-offs of ldo_core on 2026-12-17. A race that passes or fails by chance is a failure;
# one thread has no race.
THREADS = 1
# A hang guard only: the full deck on ldo_core took 70 s on two cores (the sign-off of
# 2026-12-17); a run that takes this long has hung, and a hang is a failure.
TIMEOUT_S = 1800

# How many names a message about missing or unknown rule tables shows.
SAMPLE = 8


class DrcParseError(RuntimeError):
    """The DRC report or log is missing, truncated or not what the deck writes."""


@dataclass(frozen=True)
class DrcResult:
    gds: Path
    run_dir: Path
    returncode: int | None       # None: the run timed out or did not start
    seconds: float
    counts: dict[str, int]       # rule -> number of violations, for every category in the report
    problems: tuple[str, ...]    # why the result cannot be trusted; empty when it can
    deck: str = ""               # the kit's runner script that made the report

    def __post_init__(self):
        if any(n < 0 for n in self.counts.values()):
            raise ValueError("a negative violation count")

    @property
    def violations(self) -> dict[str, int]:
        return {rule: n for rule, n in sorted(self.counts.items()) if n}

    @property
    def passed(self) -> bool:
        return not self.problems and not self.violations and self.returncode == 0

    def summary(self) -> str:
        if self.passed:
            return f"DRC clean: {len(self.counts)} rules checked in {self.seconds:.0f} s"
        parts = [f"{rule}: {n}" for rule, n in self.violations.items()] + list(self.problems)
        return "DRC FAILED: " + "; ".join(parts)


def run_logged(cmd: list[str], cwd: Path, log: Path, timeout_s: float) -> int | None:
    """Exit code of `cmd`, or None when it ran past `timeout_s`; its output goes to `log`.
    On a time-out the whole process group this call started is killed (KLayout children too)."""
    with open(log, "w") as out:
        proc = subprocess.Popen(cmd, cwd=cwd, stdout=out, stderr=subprocess.STDOUT, start_new_session=True)
        try:
            return proc.wait(timeout=timeout_s)
        except subprocess.TimeoutExpired:
            os.killpg(proc.pid, signal.SIGKILL)
            proc.wait()
            return None


def parse_lyrdb(path: Path) -> dict[str, int]:
    """Rule -> violation count from a KLayout results database; raises on anything malformed."""
    path = Path(path)
    if not path.is_file():
        raise DrcParseError(f"no DRC report at {path}")
    try:
        root = ET.parse(path).getroot()
    except ET.ParseError as exc:
        raise DrcParseError(f"{path}: unreadable report ({exc})") from exc
    if root.tag != "report-database":
        raise DrcParseError(f"{path}: not a KLayout report database (root {root.tag!r})")
    cats, items = root.find("categories"), root.find("items")
    if cats is None or items is None:
        raise DrcParseError(f"{path}: the report has no categories or no items section")
    counts: dict[str, int] = {}
    for cat in cats.iter("category"):
        name = cat.findtext("name")
        if not name:
            raise DrcParseError(f"{path}: a category without a name")
        counts[name.strip()] = 0
    if not counts:
        raise DrcParseError(f"{path}: the report lists no rules")
    for item in items.findall("item"):
        ref = (item.findtext("category") or "").strip().strip("'")
        if ref not in counts:
            raise DrcParseError(f"{path}: an item of unknown rule {ref!r}")
        counts[ref] += 1
    return counts


def _sample(names: set[str]) -> str:
    shown = sorted(names)[:SAMPLE]
    return ", ".join(shown) + (", ..." if len(names) > SAMPLE else "")


def table_problems(categories: set[str] | list[str], full_deck: KitDeck) -> list[str]:
    """Why a report's categories are not those of a run of the kit's full deck: a rule table the
    deck writes on every layout is missing (the files it comes from, and the switch of the kit's
    deck that leaves each out), or a category is one the deck never writes."""
    categories = set(categories)
    problems = []
    missing = full_deck.rules - categories
    if missing:
        by_switch: dict[str, set[str]] = {}
        for rule in missing:
            f = full_deck.file_of(rule)
            by_switch.setdefault(f.switch, set()).add(f"{f.path.parent.name}/{f.path.name}")
        sources = "; ".join(f"{len(files)} file(s) whose switch is {switch} ({_sample(files)})"
                            for switch, files in sorted(by_switch.items()))
        problems.append(f"the report lacks {len(missing)} of the {len(full_deck.rules)} rule tables of the kit's full "
                        f"deck: {_sample(missing)}, from {sources}")
    unknown = categories - full_deck.allowed
    if unknown:
        problems.append(f"the report holds {len(unknown)} categories that the kit's full deck does not write: "
                        f"{_sample(unknown)}")
    return problems


def _switch_problems(logs: list[Path], full_deck: KitDeck) -> list[str]:
    """Why the main deck's log does not show each of its switches at its default (the table
    main, FEOL, BEOL, ... on, the pre-check subset off), as the kit's deck says it logs them."""
    def said(text: str, label: str) -> list[str]:
        return [line.split(" : ")[-1].strip() for line in text.splitlines() if line.split(" : ")[-1].startswith(label)]

    first_label = full_deck.log_lines[0][:full_deck.log_lines[0].rindex(": ") + 1]
    mains = [t for t in (log.read_text(errors="replace") for log in logs) if said(t, first_label)]
    if len(mains) != 1:
        return [f"expected one log of the main deck (saying {first_label!r}), found {len(mains)}"]
    problems = []
    for line in full_deck.log_lines:
        found = said(mains[0], line[:line.rindex(": ") + 1])
        if found != [line]:
            problems.append(f"the main deck's log says {found or 'nothing'} where a run of the full deck says {line!r}")
    return problems


def _log_problems(run_dir: Path, full_deck: KitDeck) -> list[str]:
    """Signs in the run's logs that the run did not finish, dropped part of the report, or ran
    the main deck with a switch off its default."""
    logs = sorted(run_dir.glob("drc_run_*.log"))
    if len(logs) != 1:
        return [f"expected one run log in {run_dir}, found {len(logs)}"]
    text = logs[0].read_text(errors="replace")
    problems = []
    if "Total DRC Run time" not in text:
        problems.append("the run log does not reach its end")
    for pattern in (r"Error parsing '.*'", r"generated an exception", r"Traceback"):
        problems += [f"run log: {m.group(0)}" for m in re.finditer(pattern, text)]
    table_logs = sorted(set(run_dir.glob("*.log")) - set(logs))
    for table_log in table_logs:
        if "completed in" not in table_log.read_text(errors="replace"):
            problems.append(f"{table_log.name} does not report completion")
    return problems + _switch_problems(table_logs, full_deck)


def parse_drc_run(gds: Path, run_dir: Path, returncode: int | None, seconds: float,
                  full_deck: KitDeck) -> DrcResult:
    """Read a finished run folder against the kit's full deck. Exit codes: 0 clean, 1
    violations; anything else is a failure."""
    problems: list[str] = []
    if returncode is None:
        problems.append("the DRC run timed out")
    elif returncode not in (0, 1):
        problems.append(f"run_drc.py exited with {returncode}")
    reports = sorted(run_dir.glob("*_full.lyrdb"))
    counts: dict[str, int] = {}
    if len(reports) != 1:
        problems.append(f"expected one merged report in {run_dir}, found {len(reports)}")
    else:
        try:
            counts = parse_lyrdb(reports[0])
            problems += table_problems(set(counts), full_deck)
        except DrcParseError as exc:
            problems.append(str(exc))
    problems += _log_problems(run_dir, full_deck)
    violations = any(counts.values())
    if returncode == 0 and violations:
        problems.append("run_drc.py exited 0 but the report holds violations")
    if returncode == 1 and counts and not violations:
        problems.append("run_drc.py exited 1 but the report holds no violation")
    return DrcResult(Path(gds), run_dir, returncode, seconds, counts, tuple(problems))


def run_drc(gds: Path, work: Path, timeout_s: float = TIMEOUT_S) -> DrcResult:
    """Run the kit's full DRC deck (extra rules on, density off) on `gds` in a new folder under `work`."""
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise FileNotFoundError(gds)
    full_deck = kit_deck()  # read first: a deck that cannot be read fails before a run is spent on it
    script = deck_runner("drc")
    python = kit.python_exe()
    Path(work).mkdir(parents=True, exist_ok=True)
    run_dir = Path(tempfile.mkdtemp(prefix=f"drc_{gds.stem}_", dir=Path(work).resolve()))
    cmd = [python, str(script), f"--path={gds}", f"--run_dir={run_dir}", "--no_density", "--mp=1",
           f"--density_thr={THREADS}"]
    start = time.monotonic()
    returncode = run_logged(cmd, run_dir, run_dir / "runner.out", timeout_s)
    return replace(parse_drc_run(gds, run_dir, returncode, time.monotonic() - start, full_deck), deck=str(script))
