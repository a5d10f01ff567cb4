"""The extracted netlist keeps its couplings: the readers of Magic's .ext and .res.ext, the
capacitances written from them onto the resistor network, and (slow) a small case made for it,
held against the kit's own extraction coefficients, with copies of the result damaged in each
of the three ways the netlist used to be wrong (a coupling written as capacitance to ground, a
net's capacitance to substrate lost, a coupling counted twice), each of which must fail."""
from __future__ import annotations

import re
import sys
from collections import defaultdict
from pathlib import Path

import pytest

from abrail import kit
from abrail.flows import pex
from abrail.flows.magic_ext import ExtError, read_ext, read_res_ext

CASES = Path(__file__).parent / "cases" / "pex"

EXT = """timestamp 0
version 8.3
tech ihp-sg13g2
style ngspice()
scale 1000 1 0.5
node "A" 9 4000 100 0 m3 0 0
node "a_10_20#" 1 2000 20000 0 m3 0 0
substrate "VSS" 0 0 10000 -3000 m1 0 0
cap "A" "a_10_20#" 6000
"""
RES_EXT = """scale 1000 1 0.5
rnode "A.t0" 0 1000 20000 0 0
rnode "A" 0 3000 100 0 0
resist "A" "A.t0" 40
rnode "VSS" 0 0 10000 -3000 0
rnode "VSS.t0" 0 0 100 -3000 0
resist "VSS" "VSS.t0" 5
"""
NETLIST = """.subckt top A VSS
X0 A.t0 a_10_20# VSS rppd l=2u w=0.5u
R0 A A.t0 40
R1 VSS VSS.t0 5
R2 a_10_20# VSS 1k
C0 A VSS 12f
.ends top
"""


def _write(tmp_path: Path, name: str, text: str) -> Path:
    path = tmp_path / name
    path.write_text(text)
    return path


def _caps(net: pex.PexNetlist) -> dict[tuple[str, str], float]:
    return {tuple(sorted(e.nodes)): e.value for e in net.elements if e.name[0] in "Cc"}


def _merged(tmp_path: Path, res: bool = True) -> pex.PexNetlist:
    net = pex.parse_netlist(_write(tmp_path, "n.spice", NETLIST), "top", ("A", "VSS"))
    pieces = read_res_ext(_write(tmp_path, "t.res.ext", RES_EXT)) if res else None
    return pex.with_ext_capacitance(net, read_ext(_write(tmp_path, "t.ext", EXT)), pieces)


# ----------------------------------------------------------------------------- readers

def test_ext_reader_scales_to_farads_and_microns(tmp_path):
    caps = read_ext(_write(tmp_path, "t.ext", EXT))
    assert caps.substrate == "VSS"
    assert caps.nodes["A"].substrate_f == pytest.approx(4e-15)
    assert caps.nodes["a_10_20#"].place.x == pytest.approx(100.0)  # 20000 x 0.5 centimicrons
    assert [(c.a, c.b, c.farads) for c in caps.couplings] == [("A", "a_10_20#", pytest.approx(6e-15))]


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("scale 1000 1 0.5\n", ""),
    lambda t: t.replace('substrate "VSS" 0 0 10000 -3000 m1 0 0\n', ""),
    lambda t: t.replace("cap \"A\" \"a_10_20#\" 6000", "cap \"A\" \"nowhere\" 6000"),
    lambda t: t.replace("6000", "6e3x"),
    lambda t: t.replace("6000", "-6000"),
    lambda t: t.replace('node "A" 9 4000 100 0 m3 0 0', 'node "A" 9'),
    lambda t: t.split("node")[0],
], ids=["no scale", "no substrate", "unknown node", "garbled value", "negative", "short node", "truncated"])
def test_ext_reader_refuses_a_damaged_file(tmp_path, damage):
    with pytest.raises(ExtError):
        read_ext(_write(tmp_path, "t.ext", damage(EXT)))


def test_ext_reader_refuses_a_missing_file(tmp_path):
    with pytest.raises(ExtError, match="no .ext"):
        read_ext(tmp_path / "none.ext")


@pytest.mark.parametrize("damage", [
    lambda t: t.replace("scale 1000 1 0.5\n", ""),
    lambda t: t.replace('rnode "A.t0" 0 1000 20000 0 0', 'rnode "A.t0" 0 1000 20000'),
    lambda t: t.replace("1000 20000", "x 20000"),
], ids=["no scale", "short rnode", "garbled value"])
def test_res_ext_reader_refuses_a_damaged_file(tmp_path, damage):
    with pytest.raises(ExtError):
        read_res_ext(_write(tmp_path, "t.res.ext", damage(RES_EXT)))


# ----------------------------------------------------------------------------- the merge

def test_couplings_stay_couplings_one_a_pair_of_nets(tmp_path):
    caps = _caps(_merged(tmp_path))
    # The resistor's node (one piece) couples to A's piece nearest it, A.t0; A's 4 fF to
    # substrate go from its heaviest piece, A, to VSS's own node; Magic's own 12 fF to ground
    # is gone.
    assert caps == {("A.t0", "a_10_20#"): pytest.approx(6e-15), ("A", "VSS"): pytest.approx(4e-15),
                    ("VSS", "a_10_20#"): pytest.approx(2e-15)}


@pytest.mark.parametrize("weights, heaviest", [((3000, 1000), "A"), ((1000, 3000), "A.t0")],
                         ids=["heaviest_first", "heaviest_last"])
def test_a_nets_capacitance_to_substrate_goes_from_its_heaviest_piece_in_either_order(tmp_path, weights, heaviest):
    # A's pieces in name order, A then A.t0, the heavier (the larger share of extresist's
    # capacitance) first or last: A's 4 fF to substrate go from the heavier.
    res = RES_EXT.replace('rnode "A" 0 3000', f'rnode "A" 0 {weights[0]}').replace(
        'rnode "A.t0" 0 1000', f'rnode "A.t0" 0 {weights[1]}')
    net = pex.parse_netlist(_write(tmp_path, "n.spice", NETLIST), "top", ("A", "VSS"))
    merged = pex.with_ext_capacitance(net, read_ext(_write(tmp_path, "t.ext", EXT)),
                                      read_res_ext(_write(tmp_path, "t.res.ext", res)))
    assert _caps(merged)[(heaviest, "VSS")] == pytest.approx(4e-15)


def test_without_resistance_every_net_is_one_piece(tmp_path):
    caps = _caps(_merged(tmp_path, res=False))
    assert caps == {("A", "a_10_20#"): pytest.approx(6e-15), ("A", "VSS"): pytest.approx(4e-15),
                    ("VSS", "a_10_20#"): pytest.approx(2e-15)}


@pytest.mark.parametrize("near_x", [0, 20000])
def test_a_coupling_sits_where_the_two_nets_come_nearest(tmp_path, near_x):
    # a_10_20# in three pieces, one of them beside one end of A: the coupling goes there,
    # whichever end it is.
    res = RES_EXT + (f'rnode "a_10_20.t0" 0 1 {near_x} 100 0\nrnode "a_10_20.t1" 0 1 10000 5000 0\n'
                     'rnode "a_10_20.t2" 0 1 10000 9000 0\n')
    netlist = NETLIST.replace("R2 a_10_20# VSS 1k", "R2 a_10_20.t0 a_10_20.t1 1k\nR3 a_10_20.t1 a_10_20.t2 1\n"
                                                     "R4 a_10_20.t2 VSS 1k").replace("a_10_20# VSS rppd",
                                                                                     "a_10_20.t0 VSS rppd")
    net = pex.parse_netlist(_write(tmp_path, "n.spice", netlist), "top", ("A", "VSS"))
    merged = pex.with_ext_capacitance(net, read_ext(_write(tmp_path, "t.ext", EXT)),
                                      read_res_ext(_write(tmp_path, "t.res.ext", res)))
    caps = {k: v for k, v in _caps(merged).items() if "VSS" not in k}
    assert caps == {("A" if near_x == 0 else "A.t0", "a_10_20.t0"): pytest.approx(6e-15)}


def test_the_lumping_bound_is_the_capacitor_times_its_nets_farthest_resistance(tmp_path):
    bound, where = pex.lumping_bound(_merged(tmp_path))
    # 6 fF on A.t0, whose farthest node of A is 40 ohm away, is the most; 4 fF on A (40 ohm),
    # 2 fF on VSS (5 ohm from VSS.t0); R2 joins two nets and is no path of either.
    assert (bound, where) == (pytest.approx(6e-15 * 40), "A.t0")


def test_a_piece_the_netlist_lacks_is_refused(tmp_path):
    net = pex.parse_netlist(_write(tmp_path, "n.spice", NETLIST), "top", ("A", "VSS"))
    pieces = read_res_ext(_write(tmp_path, "t.res.ext", RES_EXT.replace('"A.t0"', '"A.t9"')))
    with pytest.raises(pex.PexError, match="A.t9"):
        pex.with_ext_capacitance(net, read_ext(_write(tmp_path, "t.ext", EXT)), pieces)


def test_the_header_says_where_the_capacitance_comes_from(tmp_path):
    text = _merged(tmp_path).write(tmp_path / "w.spice").read_text()
    assert "capacitance from t.ext (1 couplings kept between nets as 1 capacitors" in text


# ----------------------------------------------------------------------------- the small case

def magic_coefficients(layer: str = "metal3") -> dict[str, tuple[float, ...]]:
    """The kit's Magic extraction coefficients of one metal over substrate (aF/um2, aF/um, and
    the sidewall's aF and offset um), read from its tech file."""
    tech = kit.magicrc().with_name("ihp-sg13g2-extract.tech").read_text()
    found = {}
    for key in ("defaultsidewall", "defaultareacap", "defaultperimeter"):
        m = re.search(rf"^\s*{key}\s+all(\w+)\s+{layer}\s+([-\d.]+)(?:\s+([-\d.]+))?\s*$", tech, re.M)
        assert m, f"the kit's tech has no {key} for {layer}"
        found[key] = tuple(float(v) for v in m.groups()[1:] if v is not None)
    return found


def judge_coupled(net: pex.PexNetlist, case) -> list[str]:
    """Why the extracted small case disagrees with the kit's coefficients (empty if it agrees).
    The sidewall coupling of A and B over their common run; C's capacitance to substrate, its
    wire's area and whole edge (nothing shields it; its stub and pad may add up to 10 %); A's,
    from its area and unshielded edges up to its whole edge (B shields the facing one)."""
    k = magic_coefficients()
    (side, offset), (area,), (perim,) = k["defaultsidewall"], k["defaultareacap"], k["defaultperimeter"]
    total: dict[frozenset, float] = defaultdict(float)
    for e in net.elements:
        if e.name[0] in "Cc":
            total[frozenset(pex.net_of(n) for n in e.nodes)] += e.value * 1e18  # aF
    problems = []
    coupling = total[frozenset({"A", "B"})]
    want = side / (case.space + offset) * case.run
    if not 0.97 * want <= coupling <= 1.02 * want:
        problems.append(f"A-B coupling {coupling:.0f} aF, the coefficients give {want:.0f}")
    for netname, shielded in (("C", 0.0), ("A", 1.0)):
        x0, y0, x1, y1 = case.wires[netname]
        length, width = x1 - x0, y1 - y0
        full = area * length * width + perim * 2 * (length + width)
        low = full - shielded * perim * case.run
        got = total[frozenset({netname, "VSS"})]
        if not low <= got <= 1.10 * full:
            problems.append(f"{netname} to substrate {got:.0f} aF, the coefficients give {low:.0f} to {full:.0f}")
    return problems


def _damaged(net: pex.PexNetlist, how: str) -> pex.PexNetlist:
    """The extracted case as the old netlist had it, in one of three ways."""
    out = []
    for e in net.elements:
        nets = {pex.net_of(n) for n in e.nodes}
        if e.name[0] not in "Cc":
            out.append(e)
        elif nets == {"A", "B"} and how == "coupling to ground":
            out += [pex.Element(e.name + side, (node, "VSS"), None, e.value, "") for side, node in zip("ab", e.nodes)]
        elif "VSS" in nets and how == "substrate lost":
            continue
        elif nets == {"A", "B"} and how == "counted twice":
            out += [e] + [pex.Element(e.name + side, (node, "VSS"), None, e.value, "")
                          for side, node in zip("ab", e.nodes)]
        else:
            out.append(e)
    return pex.PexNetlist(net.path, net.subckt, net.ports, net.expected_ports, tuple(out))


@pytest.fixture(scope="module")
def coupled_case(tmp_path_factory):
    sys.path.insert(0, str(CASES))
    try:
        import pex_case
    finally:
        sys.path.remove(str(CASES))
    folder = tmp_path_factory.mktemp("coupled")
    case = pex_case.coupled(folder / "pex_coupled.gds")
    rc = pex.extract(case.gds, case.top, folder / "rc", case.ports)
    c_only = pex.extract(case.gds, case.top, folder / "c", case.ports,
                         settings=pex.MagicSettings(resistance=False))
    return case, rc, c_only


@pytest.mark.slow
def test_small_case_holds_the_kit_coefficients(coupled_case):
    case, rc, _ = coupled_case
    assert rc.extracted.resistors > 0
    assert judge_coupled(rc.extracted, case) == []


@pytest.mark.slow
@pytest.mark.parametrize("how", ["coupling to ground", "substrate lost", "counted twice"])
def test_small_case_judge_fails_the_old_netlists_errors(coupled_case, how):
    case, rc, _ = coupled_case
    assert judge_coupled(_damaged(rc.extracted, how), case)


@pytest.mark.slow
def test_magics_own_netlist_with_resistance_fails_the_judge(coupled_case):
    # What ext2spice writes with extresist: the coupling kept between the two pins and again
    # on each as capacitance to ground.
    case, rc, _ = coupled_case
    magic = pex.parse_netlist(rc.run.netlist, case.top, case.ports)
    assert any("A to substrate" in p for p in judge_coupled(magic, case))


@pytest.mark.slow
def test_with_and_without_resistance_the_totals_agree(coupled_case):
    _, rc, c_only = coupled_case

    def totals(net):
        out: dict[frozenset, float] = defaultdict(float)
        for e in net.elements:
            if e.name[0] in "Cc" and not net.floating_nodes.intersection(e.nodes):
                out[frozenset(pex.net_of(n) for n in e.nodes)] += e.value
        return out

    a, b = totals(rc.extracted), totals(c_only.extracted)
    assert a.keys() == b.keys()
    for pair in a:
        assert a[pair] == pytest.approx(b[pair], rel=1e-5, abs=1e-21), pair


# ----------------------------------------------------------------------------- reduction

def _ladder(tmp_path: Path, caps: str = "") -> pex.PexNetlist:
    """A net P in pieces between two device terminals, a side branch and a mesh loop; one
    capacitor from Q to a middle piece."""
    text = f""".subckt top P Q
X0 P.t0 Q Q Q sg13_hv_nmos w=1u l=1u
X1 P.t9 Q Q Q sg13_hv_nmos w=1u l=1u
R0 P P.n1 0.5
R1 P.n1 P.n2 0.25
R2 P.n2 P.t0 2
R3 P.n1 P.n3 1
R4 P.n3 P.t9 4
R5 P.n2 P.n3 3
R6 P.n3 P.n3 7
{caps}.ends top
"""
    return pex.parse_netlist(_write(tmp_path, "l.spice", text), "top", ("P", "Q"))


def _dc(net: pex.PexNetlist, inject: dict[str, float], ground: str) -> dict[str, float]:
    """Node voltages of the resistors with currents injected, `ground` at 0 V (numpy, by hand)."""
    import numpy as np
    nodes = sorted({n for e in net.elements if e.name[0] in "Rr" for n in e.nodes} - {ground})
    index = {n: k for k, n in enumerate(nodes)}
    g = np.zeros((len(nodes), len(nodes)))
    for e in net.elements:
        if e.name[0] in "Rr" and e.nodes[0] != e.nodes[1]:
            for a, b in (e.nodes, e.nodes[::-1]):
                if a in index:
                    g[index[a], index[a]] += 1 / e.value
                    if b in index:
                        g[index[a], index[b]] -= 1 / e.value
    v = np.linalg.solve(g, np.array([inject.get(n, 0.0) for n in nodes]))
    return {n: v[index[n]] for n in nodes}


def test_reduction_is_exact_at_dc_at_every_kept_node(tmp_path):
    net = _ladder(tmp_path)
    small = pex.reduce_network(net)
    inject = {"P.t0": 1e-3, "P.t9": 2e-3}
    want, got = _dc(net, inject, "P"), _dc(small, inject, "P")
    assert set(got) == {"P.t0", "P.t9"}  # every piece that is no port and no terminal went
    for node in got:
        assert got[node] == pytest.approx(want[node], rel=1e-12)


def test_reduction_keeps_each_pair_of_nets_capacitance(tmp_path):
    net = _ladder(tmp_path, "C0 P.n2 Q 3f\nC1 P.t9 Q 1f\n")
    small = pex.reduce_network(net)
    caps = _caps(small)
    # 3 fF leave P.n2 for its most conductive neighbour, P.n1 (4 S against 0.5 and 0.33 S),
    # which leaves in turn for P (2 S, against 1 S and the 0.5 S that P.n2's going added).
    assert caps == {("P", "Q"): pytest.approx(3e-15), ("P.t9", "Q"): pytest.approx(1e-15)}
    assert "quick nodes taken out" in small.write(tmp_path / "w.spice").read_text()


def test_a_slow_node_stays(tmp_path):
    # 1 pF on P.n3, whose resistors sum to 1/1 + 1/4 + 1/3 S: a time constant of 0.63 ps, over
    # a threshold of 0.5 ps and under one of 1 ps.
    net = _ladder(tmp_path, "C0 P.n3 Q 1p\n")
    left = {n for e in pex.reduce_network(net, tau_s=0.5e-12).elements for n in e.nodes}
    assert "P.n3" in left
    assert "P.n3" not in {n for e in pex.reduce_network(net, tau_s=1e-12).elements for n in e.nodes}


def test_a_node_with_too_many_neighbours_stays(tmp_path):
    net = _ladder(tmp_path)  # n1, n2 and n3 each have three neighbours (R6 joins n3 to itself)
    left = {n for e in pex.reduce_network(net, max_degree=2).elements for n in e.nodes}
    assert {"P.n1", "P.n2", "P.n3"} <= left
    left = {n for e in pex.reduce_network(net, max_degree=3).elements for n in e.nodes}
    assert not {"P.n1", "P.n2", "P.n3"} & left


def test_reduction_gives_one_netlist_for_one_input(tmp_path):
    net = _ladder(tmp_path, "C0 P.n2 Q 3f\n")
    a = pex.reduce_network(net).write(tmp_path / "a.spice").read_text()
    b = pex.reduce_network(net).write(tmp_path / "b.spice").read_text()
    assert a == b


@pytest.mark.parametrize("reverse", [False, True], ids=["as written", "reversed"])
def test_the_largest_bound_and_the_most_conductive_neighbour_whatever_the_order(tmp_path, reverse):
    net = _ladder(tmp_path, "C0 P.n2 Q 3f\nC1 P.t9 Q 1f\n")
    if reverse:
        net = pex.PexNetlist(net.path, net.subckt, net.ports, net.expected_ports, net.elements[::-1])
    assert _caps(pex.reduce_network(net)) == {("P", "Q"): pytest.approx(3e-15), ("P.t9", "Q"): pytest.approx(1e-15)}
    # 3 fF on P.n2 times 5.25 ohm to its farthest node, P.t9 (through n1 and n3), outweighs
    # 1 fF on P.t9 times 7.25 ohm to P.t0.
    bound, where = pex.lumping_bound(net)
    assert (bound, where) == (pytest.approx(3e-15 * 5.25), "P.n2")
