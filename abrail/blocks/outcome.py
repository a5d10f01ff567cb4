"""What a block's report hands back to the project (abrail.blocks.registry, abrail.report):
whether its gates hold, why not, the rows of the specification and the project's design
targets judged on it, what its run proves built, and (for a block run over the full binding
grid) each row's status over the grid."""
from __future__ import annotations

from collections.abc import Mapping
from dataclasses import dataclass, field
from types import MappingProxyType

from abrail.targets import TargetVerdict
from abrail.unmet import CATALOGUE_IDS, UnmetItem, check_built
from abrail.verdict import RowVerdict, Status


@dataclass(frozen=True)
class BlockOutcome:
    """`ok`: every gate of the block holds, exactly when `problems` is empty. `verdicts`: the
    rows of the specification judged on this block (may be empty); `targets`: its design
    targets judged; `proven`: catalogue ids of the unmet list that this block's run proves
    built. `grid_status` maps a row id to its status over the full binding grid from a full
    run that stands for today's netlists (empty when the block has none), and `grid_problems`
    says why none stands. `missing` tells, for catalogue items its run does not prove, what is
    missing of them; `listed` holds the items the block adds to the unmet list itself (its
    listed misses). Lists given are kept as tuples."""
    ok: bool
    problems: tuple[str, ...]
    verdicts: tuple[RowVerdict, ...] = ()
    targets: tuple[TargetVerdict, ...] = ()
    proven: frozenset[str] = frozenset()
    grid_status: Mapping[str, str] = field(default_factory=dict)
    grid_problems: tuple[str, ...] = ()
    missing: Mapping[str, str] = field(default_factory=dict)
    listed: tuple[UnmetItem, ...] = ()

    def __post_init__(self):
        for name in ("problems", "verdicts", "targets", "grid_problems", "listed"):
            object.__setattr__(self, name, tuple(getattr(self, name)))
        object.__setattr__(self, "missing", MappingProxyType(dict(self.missing)))
        if set(self.missing) - CATALOGUE_IDS or set(self.missing) & self.proven:
            raise ValueError("what is missing is told of catalogue items the run does not prove")
        if not all(isinstance(i, UnmetItem) for i in self.listed):
            raise ValueError("listed items are UnmetItems")
        object.__setattr__(self, "proven", check_built(self.proven))
        object.__setattr__(self, "grid_status", MappingProxyType(dict(self.grid_status)))
        if not isinstance(self.ok, bool):
            raise ValueError(f"ok is True or False, not {self.ok!r}")
        if not all(isinstance(p, str) and p.strip() for p in (*self.problems, *self.grid_problems)):
            raise ValueError("every problem is a line of text")
        if self.ok == bool(self.problems):
            raise ValueError("a block is ok exactly when it names no problem" if self.ok
                             else "a block that fails names its problems")
        if not all(isinstance(v, RowVerdict) for v in self.verdicts):
            raise ValueError("verdicts are RowVerdicts")
        if not all(isinstance(t, TargetVerdict) for t in self.targets):
            raise ValueError("targets are TargetVerdicts")
        statuses = {s.value for s in Status}
        bad = {k: v for k, v in self.grid_status.items() if v not in statuses}
        if bad:
            raise ValueError(f"grid statuses are verdict statuses: {bad}")
