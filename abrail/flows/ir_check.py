"""A second, independent reading of the drop from a pin to a multi-finger device's terminal.

Magic extracts the GDS with resistance (abrail.flows.pex: its own geometry, its own network,
extresist's own reduction); ngspice solves that net's resistors with the pin held at 0 V and the
device's current drawn equally at each of its fingers' nodes on the net. The current-density
solver reads the same GDS with the same sheet and contact resistances as Magic's tech (the kit's
Magic extract tech, its default variant) and the same current; the two worst drops must agree
within AGREEMENT, close enough to catch a lost factor of 2.
"""
from __future__ import annotations

import re
from dataclasses import dataclass
from pathlib import Path

from abrail import kit as kitpaths
from abrail.flows.current_density import CONTACT, Tech, via_stack
from abrail.flows.pex import _NUMBER, _SUFFIX, net_of
from abrail.layout import kit
from abrail.sim.ngspice import Deck, run_and_parse

MAGIC_EXTRACT_TECH = "libs.tech/magic/ihp-sg13g2-extract.tech"
# Largest ratio between the two readings that still agrees, short of the lost factor 2 it must
# catch. The two differ in how a finger's current enters the metal: Magic gives each finger's
# terminal one node, the solver spreads it over the finger's contacts. While a long strap made
# the drop (80 mV), that was lost in it: on ldo_core as drawn at commit 8a73ca4 the two read 81.0
# and 81.7 mV on VIN, 80.7 and 81.6 mV on VOUT. With the strips strapped and the buses on
# TopMetal1 (a few mV), the strips' own metal is a third of the drop and the finger's entry
# shows: 2.55 against 2.00 mV on VIN, 2.29 against 1.50 mV on VOUT (the em step of 2026-12-18).
AGREEMENT = 1.6


def magic_tech(limits: Tech) -> Tech:
    """Magic's default-variant resistances as a Tech (milliohms per square and per contact in its
    file); the limits are `limits`' own (this reading compares drops, not ratings)."""
    path = kitpaths.root() / MAGIC_EXTRACT_TECH
    if not path.is_file():
        raise kitpaths.KitError(f"{path}: the Magic extract tech is missing")
    block = re.search(r"^\s*variants \(\),\(lvs\)\s*$(.*?)^\s*variants ", path.read_text(), re.S | re.M)
    if block is None:
        raise kitpaths.KitError(f"{path}: no resistances of the default variant")
    resist = {int(n): float(v) / 1e3 for n, v in re.findall(r"^\s*resist \(allm(\d)\)/metal\d\s+(\d+)", block.group(1), re.M)}
    contact = {name: float(v) / 1e3 for name, v in re.findall(r"^\s*contact (\w+)\s+(\d+)", block.group(1), re.M)}
    # Magic counts its metals and vias up from metal1 and via1, as the kit's stack does.
    try:
        sheet = {m: resist[k + 1] for k, m in enumerate(kit.METALS)}
        cuts = {CONTACT: contact["alldiffcont"], **{c: contact[f"via{k + 1}"] for k, (c, _, _) in enumerate(via_stack())}}
    except KeyError as exc:
        raise kitpaths.KitError(f"{path}: the default variant lacks {exc}") from exc
    return Tech(sheet, cuts, limits.metal_limit, limits.cut_limit, f"Magic's default-variant resistances ({path})")


def _value(word: str) -> float:
    m = _NUMBER.fullmatch(word)
    if m is None:
        raise ValueError(f"not a number: {word!r}")
    return float(m.group(1)) * _SUFFIX.get((m.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class SecondReading:
    net: str
    fingers: int
    drop_v: float         # ngspice on Magic's network
    solver_drop_v: float  # the current-density solver with Magic's resistances

    @property
    def agrees(self) -> bool:
        lo, hi = sorted((abs(self.drop_v), abs(self.solver_drop_v)))
        return lo > 0 and hi / lo <= AGREEMENT


def magic_drop(netlist: Path, net: str, model: str, w_um: float, l_um: float, current_a: float,
               folder: Path) -> tuple[float, int]:
    """The worst drop of `net` from its pin to the fingers of the device (model, finger w, l),
    drawing `current_a` from the net split equally over its fingers; and the number of fingers."""
    def on_net(node: str) -> bool:
        return net_of(node) == net

    resistors, fingers = [], []
    for line in Path(netlist).read_text().splitlines():
        words = line.split()
        if not words or line.startswith(("*", ".")):
            continue
        if words[0][0] in "Rr" and len(words) >= 4 and on_net(words[1]) and on_net(words[2]):
            resistors.append((words[1], words[2], _value(words[3])))
        elif words[0][0] in "Xx" and model in words:
            params = dict(w.split("=", 1) for w in words if "=" in w)
            if abs(_value(params.get("w", "0")) - w_um * 1e-6) < 1e-9 and abs(_value(params.get("l", "0")) - l_um * 1e-6) < 1e-9:
                ends = [n for n in (words[1], words[3]) if on_net(n)]
                if len(ends) != 1:
                    raise ValueError(f"{netlist}: a finger of {model} with {len(ends)} ends on {net}")
                fingers.append(ends[0])
    if not resistors or not fingers:
        raise ValueError(f"{netlist}: no resistor network of {net} or no finger of the device on it")
    lines = [f"* second reading: {net} from Magic's extraction"]
    lines += [f"R{k} {a} {b} {r:.6g}" for k, (a, b, r) in enumerate(resistors)]
    lines.append(f"VPIN {net} 0 DC 0")
    lines += [f"IF{k} {node} 0 DC {current_a / len(fingers):.9g}" for k, node in enumerate(fingers)]
    keys = [f"v{k}" for k in range(len(fingers))]
    lines += [".control", "op", *(f'echo "ABRAIL {key} $&v({node})"' for key, node in zip(keys, fingers)),
              ".endc", ".end", ""]
    run = run_and_parse(Deck("ir", "\n".join(lines), scalars=tuple(keys)), folder)
    return max(abs(run.scalars[k]) for k in keys), len(fingers)
