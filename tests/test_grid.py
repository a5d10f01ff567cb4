"""The full binding grid: its conditions, the benches' VIN and edges at every condition, the
choice of the worst conditions, and the record that stands for today's netlists."""
import json
import math

import pytest

from abrail import grid
from abrail.blocks import ldo_core
from abrail.sim import benches
from abrail.sim.benches import DutView, NetlistView
from abrail.sim.characterize import ALL_FAMILIES, SMALL_SIGNAL_FAMILIES, Characterization, Reading
from abrail.sim.corners import (GRID_LOADS_MA, GRID_TEMPERATURES_C, TYPICAL, VIN_WINDOW_V, CapCorner, Condition,
                                MosCorner, ResCorner, corner, grid_conditions, grid_corners, hbt_corners_matter,
                                transient_conditions)

from conftest import CASES

DUT = DutView(NetlistView.SCHEMATIC, CASES / "sim" / "toy_regulator.sp", "toy_regulator",
              ("VIN", "VOUT", "VSENSE", "VREF", "GND", "IBIAS"))
SETUP = ldo_core.LdoCoreParams().bench_setup()


def test_the_grid_is_every_corner_temperature_load_and_vin():
    conds = grid_conditions()
    assert len(conds) == 5 * 3 * 3 * 5 * 5 * 3 == 3375
    assert len({c.label for c in conds}) == len(conds)
    assert {c.corner.mos for c in conds} == set(MosCorner)
    assert {c.corner.temp_c for c in conds} == set(GRID_TEMPERATURES_C) == {-40.0, 0.0, 27.0, 85.0, 125.0}
    assert {c.load_ma for c in conds} == set(GRID_LOADS_MA) == {0.1, 0.3, 1.0, 3.0, 10.0}
    assert {c.vin_v for c in conds} == set(VIN_WINDOW_V) == {3.0, 3.3, 3.6}
    # Resistors and capacitors cross the MOS corner independently: slow MOS with fast parts too.
    pairs = {(c.mos, c.res, c.cap) for c in grid_corners()}
    assert (MosCorner.SS, ResCorner.BCS, CapCorner.WCS) in pairs and len(pairs) == 45


def test_the_short_form_corners_are_grid_corners_by_name():
    names = {c.name for c in grid_corners()}
    assert {"tt_27", "ss_125", "ff_m40"} <= names
    assert corner(MosCorner.SS, 125.0, ResCorner.BCS, CapCorner.TYP).name == "ss_res_bcs_cap_typ_125"


def test_labels_name_vin_only_off_the_nominal():
    assert Condition(TYPICAL, 0.1).label == "tt_27_0p1mA"
    assert Condition(TYPICAL, 0.1, 3.6).label == "tt_27_0p1mA_3p6V"
    assert Condition(TYPICAL, 0.1, 3.0).supply_label == "tt_27_3V"


@pytest.mark.parametrize("vin", [2.99, 3.61])
def test_a_vin_just_outside_the_window_is_refused(vin):
    with pytest.raises(ValueError, match="supply window"):
        Condition(TYPICAL, 0.1, vin)


def test_the_transient_conditions_lie_on_the_grid():
    labels = {c.label for c in grid_conditions()}
    tc = transient_conditions()
    assert len(tc) == 5 * 5 * 2 and {c.label for c in tc} <= labels
    assert {(c.corner.res, c.corner.cap, c.vin_v) for c in tc} == {(ResCorner.TYP, CapCorner.TYP, 3.3)}


def test_bipolar_corners_are_pruned_only_for_a_netlist_without_an_npn():
    assert not hbt_corners_matter(ldo_core.netlist())
    assert hbt_corners_matter("XQ1 c b e 0 npn13G2 Nx=1")


DECKS = {
    "op": benches.op_deck, "load_sweep": benches.load_sweep_deck, "tian": benches.tian_deck,
    "lc_break": benches.lc_break_deck, "psr_ac": benches.psr_ac_deck, "noise": benches.noise_deck,
    "load_step": benches.load_step_deck, "line_step": benches.line_step_deck,
    "startup": benches.startup_deck, "kick": benches.kick_deck,
    "psr_tran": lambda d, s, c: benches.psr_tran_deck(d, s, c, 1e5),
    "load_step_meas": benches.load_step_meas_deck, "line_step_meas": benches.line_step_meas_deck,
    "startup_meas": benches.startup_meas_deck, "noise_density": benches.noise_density_deck,
}


@pytest.mark.parametrize("name", sorted(DECKS))
def test_every_bench_takes_its_condition_vin(name):
    texts = {vin: DECKS[name](DUT, SETUP, Condition(TYPICAL, 1.0, vin)).text for vin in VIN_WINDOW_V}
    for vin, text in texts.items():
        (line,) = [ln for ln in text.splitlines() if ln.startswith("VIN ")]
        if name in ("line_step", "line_step_meas"):
            words = line.replace("(", " ").replace(")", " ").split()
            assert f"{vin - 0.3:g}" in words and f"{vin + 0.3:g}" in words
        else:
            assert f"{vin:g}" in line.split(None, 3)[3], line
    assert len(set(texts.values())) == 3


@pytest.mark.parametrize("name", ["load_step", "line_step", "startup", "kick", "load_step_meas", "line_step_meas",
                                  "startup_meas"])
def test_every_transient_resolves_its_edges(name):
    text = DECKS[name](DUT, SETUP, Condition(TYPICAL, 1.0)).text
    assert benches.least_points_per_edge(text) >= benches.POINTS_PER_EDGE


def test_an_edge_of_two_steps_is_seen():
    # A 100 ns edge read on a 50 ns grid: the case that hid a 104.6 mV undershoot.
    text = "tran 5e-08 5e-05 0 5e-08\nILOAD vout 0 PWL(0 1m 1e-05 1m 1.01e-05 5m)"
    assert benches.least_points_per_edge(text) == pytest.approx(2.0)
    assert benches.least_points_per_edge(text.replace("1.01e-05", "1.1e-05")) == 20.0


def test_a_pulse_edge_of_two_steps_is_seen():
    text = "tran 5e-08 5e-05 0 5e-08\nILOAD vout 0 PULSE(1m 5m 1e-05 1e-07 1e-06 1.9e-05 1)"
    assert benches.least_points_per_edge(text) == pytest.approx(2.0)
    assert benches.least_points_per_edge(text.replace("1e-07", "1e-06")) == 20.0


@pytest.mark.parametrize("order", ["short_first", "short_last"])
def test_the_shortest_edge_of_a_source_is_seen_wherever_it_comes(order):
    # Two edges of one source, of 2 and 20 steps, the short one first or last: a PWL's up and
    # down, a PULSE's rise and fall. The deck's figure is the short one's.
    first, second = (1e-07, 1e-06) if order == "short_first" else (1e-06, 1e-07)
    pwl = (f"tran 5e-08 5e-05 0 5e-08\n"
           f"ILOAD vout 0 PWL(0 1m 1e-05 1m {1e-05 + first:g} 5m 3e-05 5m {3e-05 + second:g} 1m)")
    assert benches.least_points_per_edge(pwl) == pytest.approx(2.0)
    pulse = f"tran 5e-08 5e-05 0 5e-08\nILOAD vout 0 PULSE(1m 5m 1e-05 {first:g} {second:g} 1.9e-05 1)"
    assert benches.least_points_per_edge(pulse) == pytest.approx(2.0)


@pytest.mark.parametrize("text", ["ILOAD vout 0 PWL(0 1m 1e-05 5m)", "tran 5e-08 5e-05\nI1 a 0 PWL(0 1m 1e-05)",
                                  "tran 5e-08 5e-05\nI1 a 0 PWL(0 1m 1e-05 5x)",
                                  "tran 5e-08 5e-05\nI1 a 0 PULSE(1m 5m 1e-05 1e-06)"])
def test_a_garbled_transient_is_refused(text):
    with pytest.raises(ValueError):
        benches.least_points_per_edge(text)


UNITS = {"phase_margin": "deg", "iq": "uA", "vout": "V", "gain_margin": "dB", "sensitivity_peak": "dB"}


def _r(quantity, value, condition):
    return Reading(quantity, value, UNITS.get(quantity, "x"), condition, f"runs/{condition}")


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_condition_of_each_row_in_either_order(order):
    readings = [_r("phase_margin", 50.0, "a"), _r("phase_margin", 70.0, "b"),
                _r("iq", 30.0, "a"), _r("iq", 40.0, "b"),
                _r("vout", 1.19, "a"), _r("vout", 1.205, "b"),
                _r("gain_margin", 12.0, "a"), _r("gain_margin", 20.0, "b"),
                _r("sensitivity_peak", 3.0, "a"), _r("sensitivity_peak", 1.0, "b")][::order]
    worst = grid.worst_labels(readings, {"phase_margin": "phase_margin", "iq": "iq_total", "vout": "vout_trimmed"})
    assert worst == {"phase_margin": "a", "iq": "b", "vout": "a", "gain_margin": "a", "sensitivity_peak": "a"}


def test_pass_two_runs_everything_at_the_worst_conditions_not_yet_run():
    a, b = Condition(TYPICAL, 0.3), Condition(TYPICAL, 3.0, 3.6)
    plan = {a: SMALL_SIGNAL_FAMILIES, b: SMALL_SIGNAL_FAMILIES, Condition(TYPICAL, 0.1): ALL_FAMILIES}
    second = grid.second_plan(plan, {"phase_margin": a.label, "load_regulation": b.supply_label,
                                     "iq": "tt_27_0p1mA"})
    assert second == {a: ALL_FAMILIES, b.at_load(0.1): ALL_FAMILIES}


def test_pass_two_figures_replace_pass_one_at_its_conditions():
    a = Condition(TYPICAL, 0.3)
    first = Characterization((_r("iq", 1.0, a.label), _r("iq", 2.0, "other"), _r("load_regulation", 0.1, "tt_27")),
                             (), {}, {})
    second = Characterization((_r("iq", 1.0, a.label), _r("undershoot", 9.0, "tt_27")), (), {}, {})
    merged = grid.merge(first, second, {a: ALL_FAMILIES})
    assert sorted((r.quantity, r.condition) for r in merged.readings) == [
        ("iq", "other"), ("iq", a.label), ("undershoot", "tt_27")]


def _record(tmp_path, **changes):
    net = tmp_path / "n.spice"
    net.write_text("x")
    rec = {"run": "full-abc", "dirty": False, "failures": [], "benches_sha256": grid.bench_hash(),
           "netlists": {"schematic": {"sha256": grid.file_hash(net)}}}
    rec.update(changes)
    return rec, {"schematic": net}


def test_a_full_run_stands_only_for_the_netlists_it_read(tmp_path):
    rec, nets = _record(tmp_path)
    assert grid.full_run_problems(rec, nets) == []
    assert "no full-grid run" in grid.full_run_problems(None, nets)[0]
    assert "differs from its commit" in grid.full_run_problems(dict(rec, dirty=True), nets)[0]
    # A failed bench leaves its rows not met in the record; the record still stands.
    assert grid.full_run_problems(dict(rec, failures=[{}]), nets) == []
    assert "other benches" in grid.full_run_problems(dict(rec, benches_sha256="0" * 64), nets)[0]
    nets["schematic"].write_text("y")
    assert "another schematic netlist" in grid.full_run_problems(rec, nets)[0]
    nets["schematic"].unlink()
    assert "no schematic netlist" in grid.full_run_problems(rec, nets)[0]


def test_core_use_is_cpu_over_wall_and_workers():
    assert grid.Usage(85.0, 10.0, 10).core_use == pytest.approx(0.85)
    assert grid.Usage(0.0, 0.0, 4).core_use == 0.0


def test_a_garbled_full_run_record_fails_to_load(tmp_path):
    path = tmp_path / "full_run.json"
    path.write_text('{"run": "full-abc", "rows": [')
    with pytest.raises(json.JSONDecodeError):
        grid.load_full_run(path)
    assert grid.load_full_run(tmp_path / "absent.json") is None


def test_a_record_without_its_netlists_or_bench_hash_stands_for_nothing(tmp_path):
    rec, nets = _record(tmp_path)
    del rec["netlists"]
    assert "another schematic netlist" in grid.full_run_problems(rec, nets)[0]
    rec, nets = _record(tmp_path)
    del rec["benches_sha256"]
    assert "other benches" in grid.full_run_problems(rec, nets)[0]


def test_the_committed_full_run_record_reads_whole():
    rec = grid.load_full_run()
    assert rec is not None, "abrail/data/full_run.json: make full has not been recorded"
    assert rec["grid"]["conditions"] == len(grid_conditions())
    assert {r["id"] for r in rec["rows"]} >= {"phase_margin", "load_regulation", "psr_10hz"}
    assert set(rec["usage"]) == {"schematic", "extracted"}


def test_a_stored_run_is_read_again_only_for_the_very_same_deck(tmp_path):
    from abrail.sim.ngspice import Deck, SimError, read_stored
    deck = Deck("op", "* a deck\n.control\nop\n.endc\n.end\n", scalars=("x",), temps_c=(27.0,))
    folder = tmp_path / "op"
    folder.mkdir()
    (folder / "op.sp").write_text("* a deck changed since\n.end\n")
    with pytest.raises(SimError, match="not this deck"):
        read_stored(deck, folder)
    (folder / "op.sp").unlink()
    with pytest.raises(SimError, match="not this deck"):
        read_stored(deck, folder)
    (folder / "op.sp").write_text(deck.text)
    (folder / "ngspice.out").write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nABRAIL x 1.5\n")
    (folder / "ngspice.err").write_text("")
    (folder / "ngspice.rc").write_text("0\n")
    assert read_stored(deck, folder).scalars == {"x": 1.5}
