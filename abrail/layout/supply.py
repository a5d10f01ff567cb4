"""The supply path's current arithmetic: each layer's rating from the kit, derated to the top of
the specification's temperature range, and the project's design target under it.

The ratings are the process specification's (section 2.15, 11 years at 105 degC), read by
abrail.kitdoc, derated to the hottest grid temperature by the project's assumption
(abrail.flows.current_density.Derating: Black's equation, Ea 0.9 eV, n 2, x 0.50); the
resistances are the tech LEF's (the specification's largest values, at its measuring
temperature). The current-density gate checks the drawn layout with the same ratings.

The sizes of a device that carries the load current (its strips' straps, its buses' via arrays,
its TopMetal1) are worked out here from the current its nets carry, and the same arithmetic
reads back what was drawn: each element's share of its derated rating, and the resistance of
each leg from a pin to the device.
"""
from __future__ import annotations

import functools
import math
from dataclasses import dataclass, replace

from abrail import kitdoc
from abrail.flows.current_density import CONTACT, Derating
from abrail.layout import kit
from abrail.sim.corners import GRID_TEMPERATURES_C

USE_C = max(GRID_TEMPERATURES_C)    # the specification's hottest condition

# The project's design target for the supply path (the power path's redraw, commit e544f52): at the full load current every
# metal, via and contact at or below half its derated rating, so that what this arithmetic does
# not model (current crowding at the ends of via arrays, the spread of sheet resistance, a
# hotter spot on the die) still leaves margin; and each leg from a pin to the pass device a few
# mV, so that the wiring takes no visible share of the dropout (the straps it replaces dropped
# 80 mV a side at 10 mA).
RATIO = 0.5
DROP_V = 5e-3
# Of DROP_V, what a device's straps and buses may take up to its tile's edge when they are sized;
# the rest is left for the TopMetal1 run from there to the pin, which the router adds and checks.
DEVICE_SHARE = 0.75


@functools.lru_cache(maxsize=None)
def derating() -> Derating:
    return Derating(kitdoc.read_process_spec().ratings.rated_temp_c, USE_C)


def rating(layer: str) -> float:
    """The derated rating at USE_C: mA per um of width for a metal, mA per cut for a via."""
    ratings = kitdoc.read_process_spec().ratings
    base = ratings.per_width(layer) if layer in kit.METALS else ratings.per_cut(layer)
    return base * derating().factor


def ohms(layer: str) -> float:
    """Ohm per square of a metal, ohm per cut of a via (the LEF's values, the kit's maximum)."""
    found = kitdoc.read_tech_lef().get(layer)
    if found is None or found.resistance is None:
        raise kitdoc.KitDocError(f"the tech LEF gives no resistance of {layer}")
    return found.resistance


def cut_layer(lower: str, upper: str) -> str:
    return kit.via_rules()[(lower, upper)].cut


def cuts_needed(layer: str, current_ma: float) -> int:
    """Cuts of `layer` that share `current_ma` within the design target."""
    return math.ceil(current_ma / (RATIO * rating(layer)) - 1e-9)


def parallel_shares(widths: dict[str, float]) -> dict[str, float]:
    """How a current along parallel, densely via-joined wires splits: by conductance."""
    g = {m: w / ohms(m) for m, w in widths.items()}
    total = sum(g.values())
    return {m: v / total for m, v in g.items()}


def strap_layers(strip_ma: float, m1_width: float, strap_width: float) -> tuple[str, ...]:
    """The fewest metals from Metal2 up, each `strap_width` wide and joined to the strip by via
    columns along it, that keep both the straps and the Metal1 strip (its share by conductance)
    within the target."""
    for top in range(2, len(kit.METALS) - 1):
        straps = kit.METALS[1:top]
        shares = parallel_shares({"Metal1": m1_width, **{m: strap_width for m in straps}})
        if all(strip_ma * s / (w * rating(m)) <= RATIO
               for m, s, w in [(m, shares[m], strap_width) for m in straps] + [("Metal1", shares["Metal1"], m1_width)]):
            return straps
    raise ValueError(f"no stack of {strap_width} um straps up to Metal5 carries {strip_ma:.3f} mA a strip")


@dataclass(frozen=True)
class Terminal:
    """One strapped terminal (source or drain) of a device that carries a supply current, as
    drawn: strips with via columns and straps, a bus beside the device, and TopMetal1 from the
    bus to the pin. Lengths in um, currents in mA."""
    device: str
    net: str
    current: float
    strip_current: float         # the busiest strip's
    contacts: int                # on the least-contacted strip
    m1_width: float              # Metal1 under the Via1 column
    strip_cuts: tuple[tuple[str, int], ...]  # cuts a strip has of each via layer along its length
    straps: tuple[str, ...]
    strap_width: float
    strip_length: float          # the active's length along the strip
    strap_reach: float           # from the active's edge to the bus's middle
    bus_plates: tuple[str, ...]  # metals of the bus below TopMetal1
    bus_length: float
    bus_height: float
    bus_cuts: tuple[tuple[str, int], ...]
    lateral: float               # TopMetal1 run along the bus to the riser (0: it rises off the bus)
    riser_width: float
    riser_length: float          # to the tile's edge; the router adds its own run to the pin

    def with_riser(self, extra: float) -> "Terminal":
        return replace(self, riser_length=self.riser_length + extra)


@dataclass(frozen=True)
class Load:
    """One element's share of its derated rating."""
    what: str
    layer: str
    current: float   # mA through it
    capacity: float  # mA it may carry at the derated rating
    ratio: float


def loads(t: Terminal) -> list[Load]:
    out = []

    def add(what, layer, current, capacity):
        out.append(Load(what, layer, current, capacity, current / capacity))

    i, s = t.current, t.strip_current
    add("contacts of a strip", CONTACT, s, t.contacts * rating(CONTACT))
    shares = parallel_shares({"Metal1": t.m1_width, **{m: t.strap_width for m in t.straps}})
    add("strip, its share along it", "Metal1", s * shares["Metal1"], t.m1_width * rating("Metal1"))
    for layer, n in t.strip_cuts:
        add("via column of a strip", layer, s, n * rating(layer))
    # Each strap alone as if the Metal1 took none.
    for m in t.straps:
        add("strap of a strip", m, s * shares[m] / (1 - shares["Metal1"]), t.strap_width * rating(m))
    # Along the bus the plates beside TopMetal1 take their share by conductance of the whole current.
    plates = parallel_shares({**{m: t.bus_height for m in t.bus_plates}, "TopMetal1": t.bus_height})
    for m in t.bus_plates:
        add("bus plate, along the bus", m, i * plates[m], t.bus_height * rating(m))
    for layer, n in t.bus_cuts:
        add("bus via array", layer, i, n * rating(layer))
    if t.lateral:
        add("TopMetal1 along the bus", "TopMetal1", i, t.bus_height * rating("TopMetal1"))
    add("TopMetal1 riser to the pin", "TopMetal1", i, t.riser_width * rating("TopMetal1"))
    return out


def drops(t: Terminal) -> list[tuple[str, float]]:
    """(element, volts) in series from the pin to the device's strips, at the full current and
    the kit's sheet resistances. Bounds, not a solution: the strip's current is taken along its
    first strap alone, and every bus via level as if the whole current crossed it."""
    i, s = t.current * 1e-3, t.strip_current * 1e-3
    out = [("contacts of a strip", s * ohms(CONTACT) / t.contacts)]
    out += [(f"{layer} column of a strip", s * ohms(layer) / n) for layer, n in t.strip_cuts[:1]]
    first = t.straps[0]
    out.append((f"{first} strap along a strip", s * ohms(first) * (t.strip_length / 2 + t.strap_reach) / t.strap_width))
    out += [(f"{layer} array of the bus", i * ohms(layer) / n) for layer, n in t.bus_cuts]
    if t.lateral:
        # Current drawn evenly along the bus: a third of its length, then the run to the riser.
        out.append(("TopMetal1 along the bus", i * ohms("TopMetal1") * (t.bus_length / 3 + t.lateral) / t.bus_height))
    out.append(("TopMetal1 riser to the pin", i * ohms("TopMetal1") * t.riser_length / t.riser_width))
    return out


def report(terminals: list[Terminal]) -> str:
    lines = [f"supply path: ratings derated x{derating().factor:.3f} to {USE_C:.0f} degC; target ratio <= {RATIO}, "
             f"drop <= {DROP_V * 1e3:.0f} mV a leg"]
    for t in terminals:
        lines.append(f"  {t.device} {t.net} ({t.current:.2f} mA; {t.strip_current:.3f} mA a strip)")
        for ld in loads(t):
            lines.append(f"    {ld.layer:9s} {ld.what:28s} {ld.current:7.3f} of {ld.capacity:7.3f} mA  ratio {ld.ratio:.2f}")
        d = drops(t)
        for what, v in d:
            lines.append(f"    drop {what:32s} {v * 1e3:6.3f} mV")
        lines.append(f"    drop, pin to strips: {sum(v for _, v in d) * 1e3:.2f} mV")
    return "\n".join(lines)


def problems(terminals: list[Terminal], drop_v: float = DROP_V) -> list[str]:
    """What breaks the design target: an element above RATIO, a leg's drop above `drop_v`."""
    out = []
    for t in terminals:
        out += [f"{t.device} {t.net}: {ld.layer} {ld.what} at {ld.ratio:.2f} of its derated rating"
                for ld in loads(t) if ld.ratio > RATIO + 1e-9]
        v = sum(v for _, v in drops(t))
        if v > drop_v:
            out.append(f"{t.device} {t.net}: {v * 1e3:.2f} mV from the pin to the strips")
    return out
