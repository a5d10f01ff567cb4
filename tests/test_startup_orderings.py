"""The start-up bench converges on every ordering of one extracted network, to the same figures.

Magic writes the same network in a different order on each run: the element lines come out
shuffled and the pieces NET.tK / NET.nK of each net numbered anew. A new order changes the
rounding of every solve (the settled supply current moves in its 7th digit). The test shuffles
Magic's netlist of ldo_core (tests/fixtures) in the same two ways, with fixed seeds, runs the
start-up deck at ff, -40 degC, 0.1 mA on each ordering, and asks that each converges, that the
figures agree, and that no step is retried as the block wakes up: a retried step is where the
deck's convergence came down to rounding. Run on 2026-12-17 with ngspice 45, the start-up deck
of commit bb646c6 stopped with "Timestep too small" on the orderings of seeds 13, 17 and 235,
and a start-up deck with ngspice's default reltol and a load that needs headroom on those of
seeds 205 and 235.
"""
import dataclasses
import gzip
import random
import re
from collections import Counter

import numpy as np
import pytest

from abrail.blocks import ldo_core
from abrail.flows.pex import net_of, parse_netlist
from abrail.sim import benches, measure
from abrail.sim.benches import DutView, NetlistView
from abrail.sim.corners import FAST_COLD, Condition
from abrail.sim.ngspice import run_and_parse

from conftest import REPO

FIXTURE = REPO / "tests" / "fixtures" / "ldo_core.magic.spice.gz"
# None is Magic's own order.
SEEDS = (None, 13, 17, 205, 235)
CONDITION = Condition(FAST_COLD, 0.1)
# Agreement asked across orderings: the start-up time to one output step, the settled output
# to 10 uV and the settled supply current to 1e-4 of itself.
STARTUP_TOLERANCE_S = benches.STARTUP_STEP_S
VOUT_TOLERANCE_V = 10e-6
IVIN_TOLERANCE_REL = 1e-4
# The block wakes up as VIN passes 1.1 V, 3.3 us into the ramp. After a failed Newton iteration
# ngspice retries with an eighth of the step; the step control alone shrank no step below 0.33 of
# the one before in this window (237 runs of the deck, 2026-12-17), while the deck of commit
# bb646c6 retried a step here on 65 of 84 orderings at ff -40 degC.
WAKE_UP_S = (2e-6, 6e-6)
RETRY_RATIO = 0.2

_PIECE = re.compile(r"^(.*)\.([tn])(\d+)$")


def shuffled(text: str, seed: int) -> str:
    """The subckt's element lines in a random order, and the pieces of each net (NET.tK and
    NET.nK, each kind apart) renumbered by a random permutation of their numbers."""
    rng = random.Random(seed)
    lines = text.splitlines()
    head = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".subckt"))
    end = next(i for i, ln in enumerate(lines) if ln.lower().startswith(".ends"))
    body = lines[head + 1:end]
    numbers: dict[tuple[str, str], set[int]] = {}
    for line in body:
        for token in line.split()[1:]:
            m = _PIECE.match(token)
            if m:
                numbers.setdefault((m.group(1), m.group(2)), set()).add(int(m.group(3)))
    rename: dict[str, str] = {}
    for (net, kind), found in sorted(numbers.items()):
        old = sorted(found)
        new = old[:]
        rng.shuffle(new)
        rename.update({f"{net}.{kind}{a}": f"{net}.{kind}{b}" for a, b in zip(old, new)})
    out = []
    for line in body:
        tokens = line.split(" ")
        out.append(" ".join([tokens[0], *(rename.get(t, t) for t in tokens[1:])]))
    rng.shuffle(out)
    return "\n".join([*lines[:head + 1], *out, *lines[end:]]) + "\n"


def _signature(path):
    """What an ordering must not change: devices, and every R and C value with its nets."""
    net = parse_netlist(path, "ldo_core", ldo_core.PINS)
    values = Counter((e.name[0].upper(), frozenset(map(net_of, e.nodes)), e.value)
                     for e in net.elements if e.model is None)
    return dict(net.devices), net.resistors, net.capacitors, values


@pytest.fixture(scope="module")
def orderings(tmp_path_factory):
    root = tmp_path_factory.mktemp("orderings")
    magic = gzip.decompress(FIXTURE.read_bytes()).decode()
    runs = {}
    for seed in SEEDS:
        name = "magic" if seed is None else f"seed{seed}"
        raw = root / name / "ldo_core.magic.spice"
        raw.parent.mkdir()
        raw.write_text(magic if seed is None else shuffled(magic, seed))
        bench_netlist = parse_netlist(raw, "ldo_core", ldo_core.PINS).write(root / name / "ldo_core.pex.spice")
        dut = DutView(NetlistView.EXTRACTED, bench_netlist, "ldo_core", ldo_core.PINS)
        deck = benches.startup_deck(dut, ldo_core.LdoCoreParams().bench_setup(), CONDITION)
        # The deck as it is, plus its time points as ngspice took them (written after the run).
        deck = dataclasses.replace(deck, tables=(*deck.tables, "steps"), text=deck.text.replace(
            "\nlinearize ", "\nwrdata steps.txt v(vout)\nlinearize ", 1))
        runs[name] = (raw, run_and_parse(deck, root / name / "run"))
    return runs


@pytest.mark.slow
def test_the_shuffles_are_other_orderings_of_one_network(orderings):
    raw_texts = {name: raw.read_text() for name, (raw, _) in orderings.items()}
    assert len(set(raw_texts.values())) == len(SEEDS)
    signatures = [_signature(raw) for raw, _ in orderings.values()]
    assert all(s == signatures[0] for s in signatures[1:])


@pytest.mark.slow
def test_startup_converges_to_the_same_figures_on_every_ordering(orderings):
    figures = {}
    for name, (_, run) in orderings.items():
        table = run.tables["startup"]
        vout = table.columns["v(vout)"]
        figures[name] = (measure.settling_time_s(table.scale, vout, 0.01), float(vout[-1]),
                         -float(table.columns["i(vin)"][-1]))
    t_ref, v_ref, i_ref = figures["magic"]
    for name, (t, v, i) in figures.items():
        assert abs(t - t_ref) <= STARTUP_TOLERANCE_S, (name, t, t_ref)
        assert abs(v - v_ref) <= VOUT_TOLERANCE_V, (name, v, v_ref)
        assert abs(i - i_ref) <= IVIN_TOLERANCE_REL * i_ref, (name, i, i_ref)


@pytest.mark.slow
def test_no_step_is_retried_as_the_block_wakes_up(orderings):
    for name, (_, run) in orderings.items():
        t = run.tables["steps"].scale
        dt = np.diff(t)
        inside = (t[2:] > WAKE_UP_S[0]) & (t[2:] < WAKE_UP_S[1])
        ratios = dt[1:][inside] / dt[:-1][inside]
        assert ratios.size and ratios.min() > RETRY_RATIO, (name, float(ratios.min()))
