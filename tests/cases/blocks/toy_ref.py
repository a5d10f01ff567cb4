"""A toy second block for the registry tests: a divider of two rhigh segments between VDD and
GND with its tap on REF, schematic only (placement = None). It is no design of the project; it
declares what a block module declares, so that a test can register it beside ldo_core."""
from __future__ import annotations

from dataclasses import dataclass

from abrail.devices import Device, Resistor, ResKind

NAME = "toy_ref"
PINS = ("VDD", "REF", "GND")


@dataclass(frozen=True)
class ToyRefParams:
    w: float = 1.0
    l: float = 10.0


def devices(p: ToyRefParams | None = None) -> tuple[Device, ...]:
    p = p or ToyRefParams()
    return (Resistor("R1", ResKind.RHIGH, "VDD", "REF", "GND", p.w, p.l),
            Resistor("R2", ResKind.RHIGH, "REF", "GND", "GND", p.w, p.l))


# No layout yet.
placement = None


def netlist(p: ToyRefParams | None = None) -> str:
    lines = [f".subckt {NAME} VDD REF GND_net"]
    lines += [" ".join({"GND": "GND_net"}.get(w, w) for w in d.spice().split()) for d in devices(p)]
    return "\n".join([*lines, f".ends {NAME}"]) + "\n"
