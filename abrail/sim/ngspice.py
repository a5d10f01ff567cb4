"""ngspice runner and parser, kept apart.

The runner writes a deck into a fresh run folder beside a copy of the kit's .spiceinit and runs
ngspice in batch with one thread. The parser reads what the deck's control block printed
(`ABRAIL <key> <value>` lines) and the tables it wrote with `wrdata`; every key and table the
deck promised must be there and finite, or the run fails.
"""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from abrail import kit

RESULT_LINE = re.compile(r"^ABRAIL (\S+) (\S+)\s*$")
# ngspice keeps going after many faults; these lines mean a result cannot be trusted. A
# "singular matrix" warning on the way to an operating point is not among them: ngspice prints
# it before gmin stepping, which then succeeds.
FATAL_PATTERNS = (
    re.compile(r"^\s*Error", re.IGNORECASE),
    re.compile(r"simulation\(s\) aborted", re.IGNORECASE),
    re.compile(r"doAnalyses: .*failed", re.IGNORECASE),
    re.compile(r"Timestep too small", re.IGNORECASE),
    re.compile(r"could not find", re.IGNORECASE),
    re.compile(r"unknown subckt", re.IGNORECASE),
)
# When every stepping method fails, ngspice falls back to a "transient op": it ramps the
# sources in time and takes where they settle. An operating-point or small-signal deck refuses
# that point (with a floating node it has been seen to finish "successfully" with a wrong one).
# A transient deck may accept it, because its reader checks that the output sits still before
# the stimulus starts, or holds the figure against a second simulation.
TRANSIENT_OP = re.compile(r"transient op", re.IGNORECASE)
# The counts of a transient, as `rusage tranpoints rejected` prints them ("Transient
# timepoints" are the accepted ones).
TRAN_COUNTS = {"accepted": re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$"),
               "rejected": re.compile(r"^\s*Rejected timepoints\s*=\s*(\d+)\s*$")}
# ngspice prints this line as each analysis begins: the temperature the analysis ran at and the
# nominal one of the models' temperature coefficients, in degC.
TEMP_REPORT = re.compile(r"^Doing analysis at TEMP = (\S+) and TNOM = (\S+)\s*$")
_TEMP_REPORT_START = "Doing analysis at"
# The control commands that run an analysis, each of which prints one TEMP_REPORT.
ANALYSES = frozenset({"op", "ac", "dc", "tran", "noise", "pz", "tf", "sens", "disto"})
# The models' nominal temperature: ngspice's default, which no deck changes.
TNOM_C = 27.0
# The temperature of a deck that names none (a network of ideal resistors).
DEFAULT_TEMP_C = 27.0
# ngspice prints a temperature to six decimals; a report further than this from the deck's claim
# is another temperature.
TEMP_RESOLUTION_C = 5e-7
# A watchdog only: a deck that runs this long has hung, and a hang is a failure. Every deck is
# bounded by counts (Newton iterations, time points); the slowest of them, the start-up of the
# extracted ldo_core at tt 27 degC, took 8.5 s alone on one core (2026-12-17), a hundredth of this.
WATCHDOG_S = 900


class SimError(RuntimeError):
    """A bench that could not run or whose output cannot be read."""


@dataclass(frozen=True)
class Deck:
    name: str
    text: str
    scalars: tuple[str, ...] = ()
    tables: tuple[str, ...] = ()
    accepts_transient_op: bool = False
    # A transient deck's bound on its time points, accepted and rejected, read from its
    # `rusage tranpoints rejected` lines.
    max_tran_points: int | None = None
    # The temperatures, in degC, that the deck's analyses must run at, in order, each written once
    # for a run of analyses at it: (125.0,) for a deck whose every analysis runs at 125 degC,
    # (-40.0, 27.0, 125.0) for one that runs its analyses at each in turn. Its condition names
    # them; the parser holds every analysis's TEMP_REPORT to them.
    temps_c: tuple[float, ...] = ()

    def __post_init__(self):
        if not self.name.replace("_", "").isalnum():
            raise ValueError(f"deck name {self.name!r} must be usable as a file name")
        if not self.scalars and not self.tables:
            raise ValueError(f"deck {self.name} promises no result")
        if not self.temps_c or not all(isinstance(t, (int, float)) and not isinstance(t, bool) and math.isfinite(t)
                                       for t in self.temps_c):
            raise ValueError(f"deck {self.name}: it must name the temperatures its analyses run at (got {self.temps_c})")
        object.__setattr__(self, "temps_c", tuple(float(t) for t in self.temps_c))
        if any(a == b for a, b in zip(self.temps_c, self.temps_c[1:])):
            raise ValueError(f"deck {self.name}: a temperature written twice in a row: {self.temps_c}")
        if self.max_tran_points is not None and self.max_tran_points < 1:
            raise ValueError(f"deck {self.name}: a bound on time points must be positive")


@dataclass(frozen=True)
class Table:
    """One wrdata table: the scale column and, per vector, a real or complex column."""
    scale: np.ndarray
    columns: dict[str, np.ndarray] = field(default_factory=dict)


@dataclass(frozen=True)
class RunResult:
    deck: str
    folder: Path
    scalars: dict[str, float]
    tables: dict[str, Table]


def run_deck(deck: Deck, folder: Path) -> Path:
    """Run one deck in a run folder that must not exist yet; returns the folder."""
    folder = Path(folder)
    if folder.exists():
        raise SimError(f"{folder}: a run folder is never reused")
    folder.mkdir(parents=True)
    # The kit's .spiceinit, plus one line: this ngspice is built with OpenMP and runs two
    # threads by default (OMP_NUM_THREADS is not read); two such runs on two cores spin on
    # each other's barriers and take a hundred times as long. One thread a run.
    (folder / ".spiceinit").write_text(kit.spiceinit().read_text() + "\nset num_threads=1\n")
    (folder / f"{deck.name}.sp").write_text(deck.text)
    env = dict(os.environ, PDK=kit.PDK_NAME, OMP_NUM_THREADS="1", OMP_WAIT_POLICY="PASSIVE")
    exe = shutil.which("ngspice")
    if exe is None:
        raise SimError("ngspice is not on PATH")
    try:
        proc = subprocess.run([exe, "-b", f"{deck.name}.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=WATCHDOG_S)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{folder}: ngspice hung past the watchdog") from exc
    (folder / "ngspice.out").write_text(proc.stdout)
    (folder / "ngspice.err").write_text(proc.stderr)
    (folder / "ngspice.rc").write_text(f"{proc.returncode}\n")
    return folder


def parse_table(path: Path) -> Table:
    """Read a wrdata table written with wr_singlescale and wr_vecnames."""
    if not path.is_file():
        raise SimError(f"{path}: table missing")
    lines = [ln for ln in path.read_text().splitlines() if ln.strip()]
    if len(lines) < 2:
        raise SimError(f"{path}: table has no data")
    names = lines[0].split()
    try:
        data = np.array([[float(x) for x in ln.split()] for ln in lines[1:]])
    except ValueError as exc:
        raise SimError(f"{path}: unparsed line in table") from exc
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimError(f"{path}: ragged table")
    if not np.all(np.isfinite(data)):
        raise SimError(f"{path}: table holds a value that is not finite")
    columns: dict[str, np.ndarray] = {}
    i = 1
    while i < len(names):
        # A complex vector is written as two columns under the same name.
        if i + 1 < len(names) and names[i + 1] == names[i]:
            columns[names[i]] = data[:, i] + 1j * data[:, i + 1]
            i += 2
        else:
            columns[names[i]] = data[:, i]
            i += 1
    return Table(scale=data[:, 0], columns=columns)


def analysis_count(text: str) -> int:
    """The analyses a deck's control block runs (its lines between .control and .endc whose
    command is one of ANALYSES); the project's control blocks hold no loops."""
    count, inside = 0, False
    for line in text.splitlines():
        word = (line.split() or [""])[0].lower()
        if word == ".control":
            inside = True
        elif word == ".endc":
            inside = False
        elif inside and word in ANALYSES:
            count += 1
    return count


def ran_at(text: str) -> list[tuple[float, float]]:
    """(TEMP, TNOM) of every analysis ngspice reported beginning, in order; a report line that is
    not whole raises."""
    out = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(_TEMP_REPORT_START):
            continue
        m = TEMP_REPORT.match(line)
        try:
            temp, tnom = (float(g) for g in m.groups()) if m else (math.nan, math.nan)
        except ValueError:
            temp = tnom = math.nan
        if not (math.isfinite(temp) and math.isfinite(tnom)):
            raise SimError(f"an unparsed report of an analysis's temperature: {line!r}")
        out.append((temp, tnom))
    return out


def temperature_problems(deck: Deck, text: str) -> list[str]:
    """Why the analyses of a run did not run at the temperatures the deck names (empty when they
    did): one report for each analysis the deck runs, each at TNOM_C, and the temperatures in
    order, each run of equal ones written once, those of `deck.temps_c`."""
    reports = ran_at(text)
    expected = analysis_count(deck.text)
    if len(reports) != expected:
        return [f"ngspice reported the temperature of {len(reports)} analyses; the deck runs {expected}"]
    problems = [f"an analysis ran with TNOM {tnom:g} degC, not {TNOM_C:g}" for _, tnom in reports
                if abs(tnom - TNOM_C) > TEMP_RESOLUTION_C]
    runs: list[float] = []
    for temp, _ in reports:
        if not runs or abs(temp - runs[-1]) > TEMP_RESOLUTION_C:
            runs.append(temp)
    if len(runs) != len(deck.temps_c) or any(abs(a - b) > TEMP_RESOLUTION_C for a, b in zip(runs, deck.temps_c)):
        problems.append(f"the analyses ran at {', '.join(f'{t:g}' for t in runs)} degC; the deck's condition "
                        f"names {', '.join(f'{t:g}' for t in deck.temps_c)} degC")
    return problems


def parse_run(deck: Deck, folder: Path) -> RunResult:
    folder = Path(folder)
    out_path = folder / "ngspice.out"
    rc_path = folder / "ngspice.rc"
    if not out_path.is_file() or not rc_path.is_file():
        raise SimError(f"{folder}: no ngspice output")
    rc = rc_path.read_text().strip()
    if rc != "0":
        raise SimError(f"{folder}: ngspice exited {rc}")
    text = out_path.read_text() + "\n" + (folder / "ngspice.err").read_text()
    fatal = FATAL_PATTERNS if deck.accepts_transient_op else (*FATAL_PATTERNS, TRANSIENT_OP)
    for line in text.splitlines():
        for pat in fatal:
            if pat.search(line):
                raise SimError(f"{folder}: {line.strip()}")
    try:
        problems = temperature_problems(deck, text)
    except SimError as exc:
        raise SimError(f"{folder}: {exc}") from exc
    if problems:
        raise SimError(f"{folder}: " + "; ".join(problems))
    scalars: dict[str, float] = {}
    for line in text.splitlines():
        m = RESULT_LINE.match(line.strip())
        if m:
            key, raw = m.groups()
            try:
                value = float(raw)
            except ValueError as exc:
                raise SimError(f"{folder}: {key} = {raw!r} is not a number") from exc
            if not math.isfinite(value):
                raise SimError(f"{folder}: {key} is not finite")
            if key in scalars:
                raise SimError(f"{folder}: {key} printed twice")
            scalars[key] = value
    missing = [k for k in deck.scalars if k not in scalars]
    if missing:
        raise SimError(f"{folder}: results missing: {', '.join(missing)}")
    if deck.max_tran_points is not None:
        points = _tran_points(text, folder)
        if points > deck.max_tran_points:
            raise SimError(f"{folder}: the transient took {points} time points, more than the "
                           f"{deck.max_tran_points} its step allows")
    tables = {name: parse_table(folder / f"{name}.txt") for name in deck.tables}
    return RunResult(deck=deck.name, folder=folder, scalars=scalars, tables=tables)


def _tran_points(text: str, folder: Path) -> int:
    """Accepted plus rejected time points of the one transient of a run."""
    counts: dict[str, int] = {}
    for line in text.splitlines():
        for key, pat in TRAN_COUNTS.items():
            m = pat.match(line)
            if m:
                if key in counts:
                    raise SimError(f"{folder}: {key} time points printed twice")
                counts[key] = int(m.group(1))
    missing = [k for k in TRAN_COUNTS if k not in counts]
    if missing:
        raise SimError(f"{folder}: no count of {' and '.join(missing)} time points")
    return sum(counts.values())


def run_and_parse(deck: Deck, folder: Path) -> RunResult:
    return parse_run(deck, run_deck(deck, folder))


def read_stored(deck: Deck, folder: Path) -> RunResult:
    """The run of this very deck kept in its folder, read again (by today's parser and
    readers); a folder whose deck differs by a byte is not this deck's run. A folder that is
    not there is run."""
    folder = Path(folder)
    if not folder.exists():
        return run_and_parse(deck, folder)
    stored = folder / f"{deck.name}.sp"
    if not stored.is_file() or stored.read_text() != deck.text:
        raise SimError(f"{folder}: the stored deck is not this deck")
    return parse_run(deck, folder)


def run_many(jobs: list[tuple[Deck, Path]], workers: int | None = None,
             keep_going: bool = False, progress: str = "", stored: bool = False) -> list[RunResult | SimError]:
    """Run decks in parallel, one ngspice process (one thread) a worker, one folder a run.
    Without keep_going the first failure raises; with it a failed run's place holds its SimError
    (any other exception is a fault of the program and raises). With `progress`, a line is
    printed at every twentieth of the runs. With `stored`, each run already in its folder is
    read again instead of run (`read_stored`)."""
    workers = workers or max(1, os.cpu_count() or 1)
    total = len(jobs)
    done = [0]
    lock = threading.Lock()

    def one(deck: Deck, folder: Path) -> RunResult:
        try:
            return (read_stored if stored else run_and_parse)(deck, folder)
        finally:
            if progress:
                with lock:
                    done[0] += 1
                    if done[0] == total or done[0] % max(1, total // 20) == 0:
                        print(f"{progress}: {done[0]}/{total} runs", flush=True)

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(one, deck, folder) for deck, folder in jobs]
        if not keep_going:
            return [f.result() for f in futures]
        out: list[RunResult | SimError] = []
        for f in futures:
            exc = f.exception()
            if exc is not None and not isinstance(exc, SimError):
                raise exc
            out.append(exc or f.result())
        return out
