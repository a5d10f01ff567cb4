"""The temperature probe: the temperatures at which a deck's own cards and commands have ngspice
run its analyses, read by simulation.

Every deck names the temperatures its analyses must run at (`Deck.temps_c`, from its condition),
and the parser holds ngspice's report of each analysis to them in every run
(`abrail.sim.ngspice.temperature_problems`). The probe does the same for every deck a plan
writes, whether or not that plan runs today, without simulating the block:

- A deck's temperature program (`program`) keeps, in order, every card and command of the deck
  that can set a temperature: the `.temp` and `.options` cards before `.control`, and in the
  control block each `option`, `set` and `unset` command, with each analysis run as an `op` of
  a one-resistor circuit (ngspice reports every analysis's temperature as it begins, whatever
  the analysis). The block's netlist, the kit's libraries, the bench's elements and every
  command that only reads or writes results are left out; any other card or command, an
  element or `alter` that names a temperature, or a deck not read whole, is one the probe
  cannot read, and fails.
- Each distinct program runs once (`run_programs`); each deck's claim is then held to that run's
  reports by the parser's own rule.

Left out, and so not held by the probe (the parser holds them in every run of a deck): a `.temp`
or `.options` card inside the block's own netlist, and a model card of the kit that fixes a
device's temperature.
"""
from __future__ import annotations

import hashlib
import re
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from abrail.sim.corner_probe import ProbeError, _CONTROL, _END, _ENDC, _joined
from abrail.sim.ngspice import ANALYSES, Deck, SimError, parse_run, run_deck

# Cards before `.control` that load the block or the kit's models, or read results: none sets a
# temperature (the block's netlist and the kit's files are not read: see the module's text).
_HEAD_DROPPED = frozenset({".include", ".inc", ".lib", ".param", ".meas", ".measure", ".ic", ".nodeset", ".save",
                           ".end"})
_HEAD_KEPT = frozenset({".temp", ".option", ".options"})
# Control commands that only read, write or reshape results.
_CONTROL_DROPPED = frozenset({"echo", "print", "wrdata", "write", "meas", "let", "linearize", "setplot", "rusage",
                              "save", "destroy"})
_CONTROL_KEPT = frozenset({"option", "options", "set", "unset"})
_ALTER = frozenset({"alter", "altermod", "alterparam"})
_TEMP_WORD = re.compile(r"\b(d?temp|temper)\b", re.IGNORECASE)


def program(text: str) -> str:
    """The deck's temperature program (see the module's text); raises ProbeError for a deck the
    probe cannot read whole."""
    starts, ends = list(_CONTROL.finditer(text)), list(_ENDC.finditer(text))
    if len(starts) != 1 or len(ends) != 1 or ends[0].start() < starts[0].start():
        raise ProbeError("the deck has no single .control block closed by .endc")
    if not _END.fullmatch(text[ends[0].end():]):
        raise ProbeError(f"the deck has lines after .endc other than .end: {text[ends[0].end():].strip()!r}")
    head: list[str] = []
    # The first line of a deck is its title, which ngspice never reads as a card.
    for line in _joined(text[:starts[0].start()])[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if not card.startswith("."):
            if _TEMP_WORD.search(line):
                raise ProbeError(f"an element that names a temperature: {line.strip()!r}")
            continue
        if card in _HEAD_KEPT:
            head.append(line.strip())
        elif card not in _HEAD_DROPPED:
            raise ProbeError(f"a card the temperature probe cannot read: {line.strip()!r}")
    control: list[str] = []
    analyses = 0
    for line in text[starts[0].end():ends[0].start()].splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        command = words[0].lower()
        if command in ANALYSES:
            control.append("op")
            analyses += 1
        elif command in _CONTROL_KEPT:
            control.append(line.strip())
        elif command in _ALTER:
            if _TEMP_WORD.search(line):
                raise ProbeError(f"a command that alters a temperature: {line.strip()!r}")
        elif command not in _CONTROL_DROPPED:
            raise ProbeError(f"a control command the temperature probe cannot read: {line.strip()!r}")
    if not analyses:
        raise ProbeError("the deck runs no analysis")
    return "\n".join(["* temperature probe", *head, "VTEMPPROBE tp 0 DC 0", "RTEMPPROBE tp 0 1", ".control",
                      *control, f'echo "ABRAIL analyses {analyses}"', ".endc", ".end", ""])


def _deck(prog: str, temps_c: tuple[float, ...]) -> Deck:
    return Deck("temperature", prog, scalars=("analyses",), temps_c=temps_c)


def run_folder(store: Path, prog: str) -> Path:
    return Path(store) / "temperature" / hashlib.sha1(prog.encode()).hexdigest()[:16]


@dataclass(frozen=True)
class ProgramRuns:
    """Per (program, claim): why its run does not bear the claim out (empty when it does)."""
    problems: dict[tuple[str, tuple[float, ...]], str]


def run_programs(pairs: Sequence[tuple[str, tuple[float, ...]]], store: Path, workers: int) -> ProgramRuns:
    """Run each distinct program once (a run already in the store is read again), then read each
    (program, claim) from its run by the parser (`abrail.sim.ngspice.parse_run`)."""
    pairs = list(dict.fromkeys(pairs))
    programs = list(dict.fromkeys(p for p, _ in pairs))
    failed: dict[str, str] = {}

    def ensure(prog: str) -> None:
        folder = run_folder(store, prog)
        stored = folder / "temperature.sp"
        if folder.exists():
            if not stored.is_file() or stored.read_text() != prog:
                failed[prog] = f"{folder}: the stored program is not this one"
            return
        try:
            run_deck(_deck(prog, (0.0,)), folder)
        except SimError as exc:
            failed[prog] = str(exc)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        list(pool.map(ensure, programs))
    problems: dict[tuple[str, tuple[float, ...]], str] = {}
    for prog, temps in pairs:
        if prog in failed:
            problems[(prog, temps)] = failed[prog]
            continue
        folder = run_folder(store, prog)
        try:
            parse_run(_deck(prog, temps), folder)
            problems[(prog, temps)] = ""
        except SimError as exc:
            problems[(prog, temps)] = str(exc).removeprefix(f"{folder}: ")
    return ProgramRuns(problems)
