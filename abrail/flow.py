"""The sign-off flow of every registered block (abrail.blocks.registry), one step a command;
each step reads what the one before wrote under build/<block>/.

    python3 -m abrail.flow [--block NAME] STEP

STEP is one of the block's own steps (ldo_core: netlist, sim, corners, mc, gds, drc, lvs, pex,
pexsim, verdict, faults, record, golden, full; bandgap: netlist, design, sim, mc, faults; the
Makefile names the same), or one of the flow's:
- `report`: the block's report, then the project's section over that block;
- `signoff`: the block's sign-off steps in its registry order, then its report and the
  project's section. Without --block (or with --block all) every registered block is signed
  off in registry order, then the project's section is printed once over all of them: one
  line a block and the one unmet list.
--block defaults to ldo_core, except for `signoff`, where it defaults to every block.

A step that cannot run (a missing tool, file or report section, a crash, a time-out) exits
non-zero; it never writes a pass. An unknown block, or a step the block does not have, exits
non-zero naming what there is.
"""
from __future__ import annotations

import argparse
import inspect
import os
import sys
from collections.abc import Callable

from abrail import report as rep
from abrail import stamps
from abrail.blocks import registry
from abrail.blocks.outcome import BlockOutcome
from abrail.sim.characterize import ALL_FAMILIES, Family
from abrail.steps import REPO, out_dir

DEFAULT_BLOCK = "ldo_core"
ALL = "all"
# Exit codes: a step or a gate failed; the command asked for what is not there.
FAILED, USAGE = 1, 2


class UsageError(ValueError):
    """A block or a step that is not there, or an option the step does not take."""


def _fail(where: str, exc: BaseException) -> None:
    print(f"abrail.flow {where}: FAILED: {type(exc).__name__}: {exc}", file=sys.stderr)


def step_of(entry: registry.BlockEntry, step: str) -> Callable[..., None]:
    if step not in entry.steps:
        raise UsageError(f"the block {entry.name} has no step {step!r}; its steps: "
                         f"{', '.join([*entry.steps, *registry.FLOW_STEPS])}")
    return entry.steps[step]


def run_step(entry: registry.BlockEntry, step: str, options: dict) -> None:
    """One of the block's own steps, with the options given on the command line (an option the
    step does not take is refused before it runs), stamped when it succeeds (abrail.stamps)."""
    fn = step_of(entry, step)
    takes = inspect.signature(fn).parameters
    refused = [f"--{k.replace('_', '-')}" for k in options if k not in takes]
    if refused:
        raise UsageError(f"the step {step} of {entry.name} takes no {' or '.join(refused)}")
    with stamps.stamped(REPO, out_dir(entry.name), entry.name, step, options):
        fn(entry.name, **options)


def block_outcome(entry: registry.BlockEntry) -> BlockOutcome:
    """The block's report; a report that crashes is a failed block, never a pass."""
    try:
        outcome = entry.report(out_dir(entry.name))
    except Exception as exc:  # a report that cannot run fails its block
        _fail(f"--block {entry.name} report", exc)
        return BlockOutcome(ok=False, problems=[f"its report could not run: {type(exc).__name__}: {exc}"])
    if not isinstance(outcome, BlockOutcome):
        return BlockOutcome(ok=False, problems=[f"its report handed back {type(outcome).__name__}, not an outcome"])
    return outcome


def report(names: list[str]) -> int:
    """The reports of the blocks named, then the project's section over them."""
    outcomes = {}
    for name in names:
        print(f"\n===== {name}: {registry.get(name).title} =====")
        outcomes[name] = block_outcome(registry.get(name))
    ok = rep.print_project(outcomes, [n for n in registry.names() if n not in outcomes])
    if not ok:
        print("abrail.flow report: FAILED: sign-off failed: see the report above", file=sys.stderr)
    return 0 if ok else FAILED


def signoff(names: list[str]) -> int:
    """Each block's sign-off steps in order (the first that fails ends the run, as make does),
    then the reports and the project's section."""
    for name in names:
        entry = registry.get(name)
        for step in entry.signoff:
            print(f"abrail.flow --block {name} {step}", flush=True)
            try:
                run_step(entry, step, {})
            except Exception as exc:  # every failure of a step is a failed step, printed and non-zero
                _fail(f"--block {name} {step}", exc)
                return FAILED
    return report(names)


def blocks_of(block: str | None, step: str) -> list[str]:
    """The blocks a command runs on; raises UsageError for a block that is not registered."""
    if block is None:
        block = ALL if step == "signoff" else DEFAULT_BLOCK
    if block == ALL:
        if step not in registry.FLOW_STEPS:
            raise UsageError(f"--block {ALL} is for {' and '.join(registry.FLOW_STEPS)} only, not {step}")
        return list(registry.names())
    try:
        return [registry.get(block).name]
    except registry.UnknownBlockError as exc:
        raise UsageError(str(exc)) from None


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="abrail.flow", description=__doc__.split("\n\n")[0])
    ap.add_argument("--block", default=None,
                    help=f"a registered block (default {DEFAULT_BLOCK}; for signoff, every block); "
                         f"'{ALL}' for signoff and report: every block")
    ap.add_argument("step", help="a step of the block, or report, or signoff")
    ap.add_argument("--reread", metavar="RUN", help="full only: read the runs of that full run again")
    ap.add_argument("--benches", help="bandgap sim only: the benches to run, comma-separated (default all)")
    ap.add_argument("--corners", help="bandgap sim only: the corners to run them at, comma-separated (default all)")
    ap.add_argument("--families", help="sim and pexsim only: the bench families to run, comma-separated "
                                       f"(default all: {','.join(sorted(f.value for f in ALL_FAMILIES))}); "
                                       "a planted fault runs those it needs")
    ap.add_argument("--runs-of", metavar="BUILD", help="pexsim only: read again the runs kept in that build "
                                                         "folder of the block where they ran on this very netlist "
                                                         "(a planted fault's copy names the sign-off's)")
    args = ap.parse_args(argv)
    os.environ["PDK"] = "ihp-sg13g2"
    try:
        options: dict = {}
        if args.families is not None:
            options["families"] = frozenset(Family(f) for f in args.families.split(","))
        if args.reread is not None:
            options["reread"] = args.reread
        for name in ("benches", "corners", "runs_of"):
            if getattr(args, name) is not None:
                options[name] = getattr(args, name)
        names = blocks_of(args.block, args.step)
        if args.step in registry.FLOW_STEPS and options:
            raise UsageError(f"{args.step} takes no --families, --reread, --benches, --corners or --runs-of")
        entry = None if args.step in registry.FLOW_STEPS else registry.get(names[0])
        if entry is not None:
            step_of(entry, args.step)
    except (UsageError, ValueError) as exc:
        print(f"abrail.flow: {exc}", file=sys.stderr)
        return USAGE
    try:
        if entry is None:
            return signoff(names) if args.step == "signoff" else report(names)
        run_step(entry, args.step, options)
    except UsageError as exc:
        print(f"abrail.flow: {exc}", file=sys.stderr)
        return USAGE
    except Exception as exc:  # every failure of a step is a failed step, printed and non-zero
        _fail(args.step, exc)
        return FAILED
    return 0

if __name__ == "__main__":
    sys.exit(main())
