"""The registry of blocks: every block the flow signs off, in the order `signoff` takes them.

Plugging a block in is: write its module under abrail/blocks/, then add one `BlockEntry` to
REGISTRY below. An entry declares
- `name` and `title`;
- `module`, the block's module, which declares NAME (the entry's name), PINS, one frozen
  dataclass of its parameters named `...Params`, devices(), placement() (or placement = None
  while the block has no layout) and netlist();
- `steps`, the block's flow steps: step name -> a callable of the block's name that writes
  under build/<name>/ (abrail.steps) and raises when it cannot run or its gate fails;
- `signoff`, the steps that `python3 -m abrail.flow --block <name> signoff` runs, in order;
- `report`, a callable of the block's build folder that prints the block's sections and hands
  back a BlockOutcome (abrail.blocks.outcome);
- `targets`, the project's design targets on this block's figures (abrail.targets), which its
  report judges and a planted fault may name as its evidence.

`report` and `signoff` are the flow's own steps (abrail.flow): a block's `steps` may not use
those names.
"""
from __future__ import annotations

import dataclasses
import re
from collections.abc import Callable, Mapping
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType, ModuleType

from abrail import report as rep
from abrail.blocks import bandgap, ldo_core
from abrail.blocks import bandgap_flow as bgf
from abrail.blocks import ldo_core_flow as lc
from abrail.blocks.outcome import BlockOutcome
from abrail.steps import step_faults
from abrail.targets import DesignTarget

# Steps of the flow itself, for every block.
FLOW_STEPS = ("report", "signoff")
# Steps that every block with a layout signs off with.
LAYOUT_SIGNOFF = ("gds", "drc", "lvs", "em", "pex", "pexsim")


class UnknownBlockError(LookupError):
    """A block name that no entry of the registry carries."""


def params_class(module: ModuleType) -> type:
    """The one frozen dataclass of parameters a block module declares (named ...Params)."""
    found = [v for k, v in vars(module).items() if k.endswith("Params") and isinstance(v, type)
             and dataclasses.is_dataclass(v) and v.__module__ == module.__name__]
    if len(found) != 1:
        raise ValueError(f"{module.__name__}: declares {len(found)} parameter dataclasses named ...Params, not one")
    if not found[0].__dataclass_params__.frozen:
        raise ValueError(f"{module.__name__}: {found[0].__name__} is not frozen")
    return found[0]


@dataclass(frozen=True)
class BlockEntry:
    name: str
    title: str
    module: ModuleType
    steps: Mapping[str, Callable[..., None]]
    signoff: tuple[str, ...]
    report: Callable[[Path], BlockOutcome]
    targets: tuple[DesignTarget, ...] = ()

    def __post_init__(self):
        object.__setattr__(self, "steps", MappingProxyType(dict(self.steps)))
        object.__setattr__(self, "signoff", tuple(self.signoff))
        object.__setattr__(self, "targets", tuple(self.targets))
        if not re.fullmatch(r"[a-z][a-z0-9_]*", self.name) or self.name == "all":
            raise ValueError(f"{self.name!r}: a block's name is lower-case snake case, and not 'all'")
        if not self.title.strip():
            raise ValueError(f"{self.name}: a block needs its title")
        m = self.module
        if getattr(m, "NAME", None) != self.name:
            raise ValueError(f"{self.name}: its module {m.__name__} declares NAME {getattr(m, 'NAME', None)!r}")
        pins = getattr(m, "PINS", None)
        if not isinstance(pins, tuple) or not pins or not all(isinstance(p, str) and p for p in pins):
            raise ValueError(f"{self.name}: its module declares PINS, a tuple of pin names")
        for fn in ("devices", "netlist"):
            if not callable(getattr(m, fn, None)):
                raise ValueError(f"{self.name}: its module declares {fn}()")
        if not hasattr(m, "placement") or not (m.placement is None or callable(m.placement)):
            raise ValueError(f"{self.name}: its module declares placement(), or placement = None without a layout")
        params_class(m)
        for step, fn in self.steps.items():
            if not re.fullmatch(r"[a-z][a-z0-9_]*", step) or step in FLOW_STEPS:
                raise ValueError(f"{self.name}: {step!r} cannot be one of its steps ({', '.join(FLOW_STEPS)} "
                                 f"are the flow's own)")
            if not callable(fn):
                raise ValueError(f"{self.name}: its step {step} is not callable")
        if not self.signoff or len(set(self.signoff)) != len(self.signoff):
            raise ValueError(f"{self.name}: signoff names its steps, each once")
        missing = [s for s in self.signoff if s not in self.steps]
        if missing:
            raise ValueError(f"{self.name}: signoff runs steps it does not have: {missing}")
        if not callable(self.report):
            raise ValueError(f"{self.name}: a block needs its report")
        # A laid-out block is signed off on its layout: DRC, LVS, the current-density and
        # IR-drop gate, the extraction that keeps its couplings, and the benches again on it.
        if m.placement is not None:
            lacking = [s for s in LAYOUT_SIGNOFF if s not in self.signoff]
            if lacking:
                raise ValueError(f"{self.name}: a laid-out block's sign-off runs {', '.join(LAYOUT_SIGNOFF)}; "
                                 f"it lacks {', '.join(lacking)}")
        for t in self.targets:
            if not isinstance(t, DesignTarget) or t.block != self.name:
                raise ValueError(f"{self.name}: {t!r} is not a design target of this block")


LDO_CORE = BlockEntry(
    name=ldo_core.NAME,
    title="LDO core: folded-cascode error amplifier, sg13_hv_pmos pass device, VCCS compensation",
    module=ldo_core,
    steps={"netlist": lc.step_netlist, "sim": lc.step_sim, "corners": lc.step_corners, "mc": lc.step_mc,
           "gds": lc.step_gds, "drc": lc.step_drc, "lvs": lc.step_lvs, "em": lc.step_em, "pex": lc.step_pex,
           "pexsim": lc.step_pexsim, "verdict": lc.step_verdict, "faults": step_faults,
           "record": lc.step_record, "golden": lc.step_golden, "full": lc.step_full},
    signoff=("netlist", "sim", "corners", "mc", "gds", "drc", "lvs", "em", "pex", "pexsim", "verdict", "faults"),
    report=rep.report_ldo_core,
)

BANDGAP = BlockEntry(
    name=bandgap.NAME,
    title="npn13G2 bandgap reference with CMOS bias, start-up and 4-bit R1 trim (schematic; no layout yet)",
    module=bandgap,
    steps={"netlist": bgf.step_netlist, "design": bgf.step_design, "sim": bgf.step_sim, "mc": bgf.step_mc,
           "faults": step_faults},
    signoff=("netlist", "design", "sim", "mc", "faults"),
    report=bgf.report,
    targets=bgf.design_targets(),
)

REGISTRY: tuple[BlockEntry, ...] = (LDO_CORE, BANDGAP)


def check(entries: tuple[BlockEntry, ...]) -> tuple[BlockEntry, ...]:
    """The entries, refusing a name or a design target's id given twice."""
    names = [e.name for e in entries]
    if len(set(names)) != len(names):
        raise ValueError(f"a block is registered twice: {names}")
    ids = [t.id for e in entries for t in e.targets]
    if len(set(ids)) != len(ids):
        raise ValueError(f"a design target's id is used twice: {ids}")
    return entries


def names() -> tuple[str, ...]:
    return tuple(e.name for e in check(REGISTRY))


def get(name: str) -> BlockEntry:
    """The entry of a registered block; UnknownBlockError names every registered block."""
    for e in check(REGISTRY):
        if e.name == name:
            return e
    raise UnknownBlockError(f"no block {name!r} is registered; the registered blocks are: {', '.join(names())}")


def target_by_id(target_id: str) -> DesignTarget:
    for e in check(REGISTRY):
        for t in e.targets:
            if t.id == target_id:
                return t
    raise LookupError(f"no registered block declares the design target {target_id!r}")
