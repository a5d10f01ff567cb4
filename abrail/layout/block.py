"""A block to lay out: its devices, its pins and where the devices go.

Rows are stacked bottom to top; each row is a left-to-right list of device names. Every
device of the block is placed exactly once.
"""
from __future__ import annotations

import enum
from dataclasses import dataclass

from abrail.devices import Device, Tap


class PinUse(enum.Enum):
    """What a pin carries, as the LEF's USE keyword types it: a tool that places the block joins a
    POWER or GROUND pin to its supply nets and routes a SIGNAL pin as a signal. The kit's own LEFs
    type their supplies POWER and GROUND and every other pin, the analog pad's too, SIGNAL."""
    SIGNAL = "SIGNAL"
    POWER = "POWER"
    GROUND = "GROUND"


@dataclass(frozen=True)
class Row:
    devices: tuple[str, ...]
    gap: float = 3.0        # um between device tiles (covers NWell to NWell of different nets, NW_b1)

    def __post_init__(self):
        if not self.devices:
            raise ValueError("a row needs at least one device")
        if len(set(self.devices)) != len(self.devices):
            raise ValueError(f"a row names a device twice: {self.devices}")
        if self.gap <= 0:
            raise ValueError("a row gap must be positive")


@dataclass(frozen=True)
class Placement:
    rows: tuple[Row, ...]
    row_gap: float = 2.0      # um between a row (or its channel) and the next thing above or below
    track_pitch: float = 0.8  # um between routing tracks and spines
    wire_width: float = 0.3   # um, Metal2 to Metal4 routing width
    # Nets that carry supply current, with their Metal3 track and Metal4 spine width in um. A MOS
    # terminal on such a net gets a Metal2 column on every finger's strip, not just one.
    wide_nets: tuple[tuple[str, float], ...] = ()
    # Nets that carry the load current, in mA. A MOS with its source on one and its drain on
    # another carries it: its strips are strapped and bussed for that current, and each bus reaches
    # its own pin on TopMetal1 (abrail.layout.supply works out the sizes).
    currents: tuple[tuple[str, float], ...] = ()

    def __post_init__(self):
        if not self.rows:
            raise ValueError("a placement needs at least one row")
        names = [n for row in self.rows for n in row.devices]
        if len(set(names)) != len(names):
            raise ValueError("a device is placed in more than one row")
        if self.row_gap <= 0 or self.track_pitch <= 0 or self.wire_width <= 0:
            raise ValueError("gaps, pitch and width must be positive")
        if self.wire_width >= self.track_pitch:
            raise ValueError("the wire width must be below the track pitch")
        wide = [n for n, _ in self.wide_nets]
        if len(set(wide)) != len(wide):
            raise ValueError("a wide net is listed twice")
        if any(w < self.wire_width for _, w in self.wide_nets):
            raise ValueError("a wide net narrower than the wire width")
        if len({n for n, _ in self.currents}) != len(self.currents) or any(i <= 0 for _, i in self.currents):
            raise ValueError("a current net listed twice, or a current that is not positive")

    def width(self, net: str) -> float:
        return dict(self.wide_nets).get(net, self.wire_width)

    @property
    def names(self) -> tuple[str, ...]:
        return tuple(n for row in self.rows for n in row.devices)


@dataclass(frozen=True)
class Block:
    name: str
    pins: tuple[str, ...]
    devices: tuple[Device, ...]
    placement: Placement
    # Each pin's use, every pin once (the LEF writes it).
    pin_uses: tuple[tuple[str, PinUse], ...]
    # Nets that ptap1 ties bring to the substrate; the layout adds the ties itself.
    substrate_net: str = "GND"

    def __post_init__(self):
        if not self.name.isidentifier():
            raise ValueError(f"{self.name}: a block name must be an identifier")
        names = [d.name for d in self.devices]
        if len(set(names)) != len(names):
            raise ValueError(f"{self.name}: two devices share a name")
        if any(isinstance(d, Tap) for d in self.devices):
            raise ValueError(f"{self.name}: taps are added by the layout, not listed")
        if set(names) != set(self.placement.names):
            missing = set(names) - set(self.placement.names)
            unknown = set(self.placement.names) - set(names)
            raise ValueError(f"{self.name}: placement misses {sorted(missing)} and names unknown {sorted(unknown)}")
        if len(set(self.pins)) != len(self.pins):
            raise ValueError(f"{self.name}: a pin is listed twice")
        nets = {n for d in self.devices for n in d.nets}
        if not set(self.pins) <= nets:
            raise ValueError(f"{self.name}: pins {sorted(set(self.pins) - nets)} touch no device")
        if not {n for n, _ in self.placement.wide_nets} <= nets:
            raise ValueError(f"{self.name}: a wide net touches no device")
        if not {n for n, _ in self.placement.currents} <= set(self.pins):
            raise ValueError(f"{self.name}: a current net that is no pin")
        if self.substrate_net not in nets:
            raise ValueError(f"{self.name}: the substrate net {self.substrate_net} touches no device")
        typed = [n for n, _ in self.pin_uses]
        if sorted(typed) != sorted(self.pins):
            raise ValueError(f"{self.name}: every pin needs one use, and only pins: uses name {typed}, "
                             f"the pins are {list(self.pins)}")
        uses = dict(self.pin_uses)
        # The load current enters and leaves through supply pins; the substrate is ground.
        signal_currents = [n for n, _ in self.placement.currents if uses[n] is PinUse.SIGNAL]
        if signal_currents:
            raise ValueError(f"{self.name}: {signal_currents} carry the load current but are typed SIGNAL")
        if self.substrate_net in uses and uses[self.substrate_net] is not PinUse.GROUND:
            raise ValueError(f"{self.name}: the substrate net {self.substrate_net} is a pin not typed GROUND")

    def pin_use(self, pin: str) -> PinUse:
        return dict(self.pin_uses)[pin]

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(name)
