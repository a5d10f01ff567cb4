"""The bench that holds the hand analysis's poles and zero against ngspice, and its reader.

The hand model (abrail.analysis.hand) writes the loop gain as the current that VSENSE drives into
the pass device's gate node, Y(s) = i_gate / v_sense (the input pair and the VCCS, with the
tap's and the follower's poles), times the transimpedance from that node to VOUT,
Z(s) = v_out / i_gate (the gate and output nodes, R_E, R_out and their capacitances: the poles
wp1 and wp2 of equations 3 and 4). This bench measures Y(s) alone: the gate node held at AC
ground by a huge capacitor through a 0 V source that reads its current, VSENSE driven through the
LC break (a huge inductor from VOUT closes the loop at DC, a huge capacitor carries the AC),
the operating point untouched. Its lowest zero is the loop's zero (wZ of equation 5 with the
follower's and the tap's poles). Tian's loop gain over it
is Z(s) as the loop sees it, the divider's loading of VOUT included, whose poles are wp1 and wp2.

The gate is an internal net of the block, so the bench runs a copy of the block's netlist with
the gate as one more pin (gate_pin_netlist), the same circuit line for line.
"""
from __future__ import annotations

import re

import numpy as np

from abrail.sim.benches import AC_SWEEP, BenchSetup, DutView, _at, _control, _deck_head, _load, _sources
from abrail.sim.corners import Condition
from abrail.sim.ngspice import Deck, SimError, Table

def gate_pin_netlist(text: str, subckt: str, gate: str, copy: str) -> str:
    """The block's netlist with its internal net `gate` as the last pin of a subcircuit named
    `copy`; every device line as it was. Refuses a netlist without exactly one .subckt line of
    `subckt` and its .ends, or in which the gate is already a pin or no device touches it."""
    head = re.compile(rf"^\.subckt\s+{re.escape(subckt)}(\s.*)$", re.IGNORECASE | re.MULTILINE)
    ends = re.compile(rf"^\.ends\s+{re.escape(subckt)}\s*$", re.IGNORECASE | re.MULTILINE)
    if len(head.findall(text)) != 1 or len(ends.findall(text)) != 1:
        raise ValueError(f"the netlist holds no single .subckt {subckt} with its .ends")
    pins = head.search(text).group(1).split()
    if gate in pins:
        raise ValueError(f"{gate} is a pin of {subckt} already")
    body = text[head.search(text).end():ends.search(text).start()]
    if not any(gate in line.split()[1:] for line in body.splitlines() if line.strip()):
        raise ValueError(f"no device of {subckt} touches the net {gate}")
    text = head.sub(lambda m: f".subckt {copy}{m.group(1)} {gate}", text)
    return ends.sub(f".ends {copy}", text)


def feedback_deck(dut: DutView, setup: BenchSetup, cond: Condition, gate_port: str) -> Deck:
    """Y(s): the current that VSENSE drives into the gate node held at AC ground."""
    dut.loop_break()
    gate = dut.net_of(gate_port)
    lines = [*_deck_head("feedback admittance into the held gate", dut, cond), *_sources(dut, setup, cond),
             _load(cond),
             "LBREAK vout vsense 1e9",
             "CINJ vsense vinj 1",
             "VINJ vinj 0 DC 0 AC 1",
             f"CHOLD {gate} hold 1",
             "VHOLD hold 0 DC 0",
             *_control(AC_SWEEP, "wrdata feedback.txt i(vhold) v(vsense)")]
    return Deck("feedback", "\n".join(lines), tables=("feedback",), temps_c=_at(cond))


def feedback_admittance(table: Table) -> np.ndarray:
    """Y = i_gate / v_sense, the current the amplifier drives into the held gate node per volt
    at VSENSE (the current through the hold capacitor)."""
    try:
        i_gate, v_sense = table.columns["i(vhold)"], table.columns["v(vsense)"]
    except KeyError as exc:
        raise SimError(f"the feedback table lacks {exc}") from None
    if np.any(v_sense == 0):
        raise SimError("the feedback bench drove no voltage into VSENSE")
    return i_gate / v_sense
