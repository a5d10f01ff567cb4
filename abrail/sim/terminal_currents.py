"""DC currents of a block's device terminals from ngspice operating points: the input of the
current-density gate (abrail.flows.current_density).

One operating-point deck a condition (the benches' own op deck, abrail.sim.benches.op_deck),
printing each MOS's channel current (PSP's `ids` of the N-device inside the kit's subcircuit)
and each poly resistor's current (r3_cmc's `ibody` of its NR1). A MOS's drain and source carry
its channel current; its gate and bulk currents are left out (PASS's avalanche current, drain to
bulk, is 1.4e-11 A at tt, 125 degC, 10 mA). A MIM cap carries no DC. Every operating point is held
by Kirchhoff's law at the block's pins: what the devices on VIN, GND and on VOUT with VSENSE draw
must equal what the bench's sources put into those pins (the signs and the device list both).
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Mapping, Sequence

from abrail.devices import Device, Mos, Resistor
from abrail.sim.benches import BenchSetup, DutView, op_deck
from abrail.sim.corners import Condition
from abrail.sim.ngspice import Deck

# Kirchhoff at a pin holds when what the devices draw matches the bench within this: the gate
# and bulk currents left out (nA at 125 degC) and ngspice's six printed digits.
KCL_REL = 1e-3
KCL_ABS_A = 1e-7


@dataclass(frozen=True)
class Terminal:
    device: str
    terminal: str
    net: str
    current_a: float     # drawn from the net into the device


def _instance(d: Device) -> str:
    return d.spice().split()[0].lower()


def device_params(devices: Sequence[Device]) -> tuple[tuple[str, str, str], ...]:
    out = []
    for d in devices:
        if isinstance(d, Mos):
            out.append((f"ids_{d.name}", f"@n.xdut.{_instance(d)}.n{d.kind.model}", "ids"))
        elif isinstance(d, Resistor):
            out.append((f"ibody_{d.name}", f"@n.xdut.{_instance(d)}.nr1", "ibody"))
    return tuple(out)


def deck(dut: DutView, setup: BenchSetup, cond: Condition, devices: Sequence[Device]) -> Deck:
    return op_deck(dut, setup, cond, device_params(devices))


def terminals(devices: Sequence[Device], scalars: Mapping[str, float]) -> list[Terminal]:
    """Each MOS's drain and source and each resistor's two ends with the current it draws.
    PSP's ids is positive in the on direction of its type: into an NMOS's drain, into a PMOS's
    source. r3_cmc's ibody runs from terminal 2 to terminal 1 inside the resistor."""
    out = []
    for d in devices:
        if isinstance(d, Mos):
            i = scalars[f"ids_{d.name}"]
            into, out_of = ("s", "d") if d.kind.is_pmos else ("d", "s")
            nets = {"d": d.d, "s": d.s}
            out += [Terminal(d.name, into, nets[into], i), Terminal(d.name, out_of, nets[out_of], -i)]
        elif isinstance(d, Resistor):
            i = scalars[f"ibody_{d.name}"]
            out += [Terminal(d.name, "n", d.n, i), Terminal(d.name, "p", d.p, -i)]
    return out


def kcl_problems(terms: Sequence[Terminal], scalars: Mapping[str, float], setup: BenchSetup, cond: Condition,
                 vin: str, gnd: str, outputs: tuple[str, ...]) -> list[str]:
    """Kirchhoff at the pins: VIN's devices draw what the VIN source gives less the bias current
    it feeds; the ground's devices give back that less the load; the outputs' devices give the load."""
    i_vin = -scalars["i_vin"]
    ibias = (setup.ibias_ua or 0.0) * 1e-6 if setup.ibias_into_block else 0.0
    load = cond.load_ma * 1e-3
    want = {vin: i_vin - ibias, gnd: -(i_vin - load), outputs: -load}
    problems = []
    for nets, expected in want.items():
        group = nets if isinstance(nets, tuple) else (nets,)
        got = sum(t.current_a for t in terms if t.net in group)
        if not math.isfinite(got) or abs(got - expected) > KCL_REL * abs(expected) + KCL_ABS_A:
            problems.append(f"{cond.label}: the devices on {'+'.join(group)} draw {got:.6g} A, the bench gives "
                            f"{expected:.6g} A")
    return problems


def worst(per_condition: Mapping[str, Sequence[Terminal]]) -> list[dict]:
    """Each terminal at the condition of its largest |current| (ties: the first condition)."""
    best: dict[tuple[str, str], tuple[str, Terminal]] = {}
    for label, terms in per_condition.items():
        for t in terms:
            key = (t.device, t.terminal)
            if key not in best or abs(t.current_a) > abs(best[key][1].current_a):
                best[key] = (label, t)
    return [{"device": t.device, "terminal": t.terminal, "net": t.net, "current_a": t.current_a, "condition": label}
            for label, t in best.values()]
