"""The unmet list: the catalogue against the specification's text, the list itself, the
registry of what is built, and the command CI runs."""
import json
from pathlib import Path

import pytest

from abrail.spec import RowKind, Sense, row_by_id, spec_rows
from abrail.unmet import (BUILT_PATH, CATALOGUE, CATALOGUE_IDS, Category, CatalogueItem, UnmetItem,
                          check_built, check_catalogue_against_text, format_unmet, load_built,
                          unmet_items)
from abrail.verdict import Measurement, Status, judge

REPO_ROOT = Path(__file__).resolve().parents[1]
SPEC_TEXT = REPO_ROOT.parent / "shared" / "spec" / "capless-ldo-specification.md"
CASES = Path(__file__).resolve().parent / "cases" / "spec"


# Every binding row met over the full grid: the list then rests on this run's verdicts alone.
GRID_MET = {r.id: "met" for r in spec_rows() if r.kind is RowKind.BINDING}


def passing_measurements() -> list[Measurement]:
    """One passing figure per row (the middle of a window, inside a bound, any for no limit)."""
    out = []
    for row in spec_rows():
        low, high = row.bounds
        if row.sense is Sense.WINDOW:
            value = float(row.limit)
        elif high is not None:
            value = float(high) - 1
        elif low is not None:
            value = float(low) + 1
        else:
            value = 1.0
        out.append(Measurement(row.id, value, row.unit, "tt_27C", "runs/tt"))
    return out


def test_catalogue_quotes_the_specification_text():
    assert check_catalogue_against_text(SPEC_TEXT.read_text(encoding="utf-8")) == []


@pytest.mark.parametrize("name, expected", [
    ("fault_removed", "fault_c2_tenth: the text no longer says 'C2 cut to a tenth (phase margin)'"),
    ("fault_added", "the text plants the fault 'The pass device halved (load regulation)' and the catalogue lacks it"),
])
def test_planted_fault_list_edits_are_rejected(name, expected):
    assert expected in check_catalogue_against_text((CASES / f"{name}.md").read_text(encoding="utf-8"))


def test_text_without_the_list_of_patches_is_rejected():
    problems = check_catalogue_against_text("")
    assert "expected one list of patches that must fail, found 0" in problems
    assert len(problems) == len(CATALOGUE) + 1


def test_catalogue_covers_what_the_specification_names():
    for item_id in ("ldo_core", "bandgap", "bandgap_trim", "divider_trim", "trim_routine", "corners_sweep",
                    "monte_carlo_30", "ring_vco", "vco_ripple_sensitivity", "trim_register", "test_tile",
                    "tile_pads", "test_mux", "measurement_plan", "verilog_a_model", "datasheet",
                    "low_noise_variant_5ma", "npn_array_cc", "input_pair_cc", "guard_ring_bandgap",
                    "guard_ring_vco", "guard_ring_check", "ldo_core_netlist", "ldo_core_gds", "ldo_core_lef",
                    "ldo_core_drc", "ldo_core_lvs", "ldo_core_pex", "test_tile_drc", "test_tile_lvs",
                    "fault_c2_tenth", "fault_cascode_shorted", "fault_npn_ratio_1to1",
                    "fault_trim_bits_swapped", "fault_divider_tap_open", "fault_guard_ring_removed",
                    "fault_device_missized", "fault_net_shorted", "fault_net_opened", "fault_spacing_cut",
                    "fault_wl_past_tolerance", "fault_ports_swapped"):
        assert item_id in CATALOGUE_IDS


def test_blocks_a_row_needs_are_catalogue_blocks():
    blocks = {i.id for i in CATALOGUE if i.category is Category.BLOCK}
    for row in spec_rows():
        assert set(row.needs) <= blocks, row.id
    assert row_by_id("iq_total").needs == ("regulator",)


@pytest.mark.parametrize("fields", [
    dict(id="Bandgap"),
    dict(category=Category.BINDING_ROW),
    dict(quote=""),
    dict(source="a file name"),
])
def test_malformed_catalogue_items_are_refused(fields):
    base = dict(id="bandgap", category=Category.BLOCK, title="bandgap", quote="bandgap",
                source="the specification, paragraph on abrail")
    base.update(fields)
    with pytest.raises(ValueError):
        CatalogueItem(**base)


def test_unmet_item_checks_itself():
    with pytest.raises(ValueError):
        UnmetItem("psr_1mhz", Category.STRETCH_ROW, "PSR at 1 MHz", "not met", blocks_release=True)


def test_an_unbuilt_block_is_listed_and_dropped_once_built():
    verdicts = judge([])
    assert "bandgap" in {i.id for i in unmet_items(verdicts, built=set(), grid=GRID_MET)}
    assert "bandgap" not in {i.id for i in unmet_items(verdicts, built={"bandgap"}, grid=GRID_MET)}


def test_an_unknown_built_id_is_refused():
    with pytest.raises(ValueError, match="bandgp"):
        unmet_items(judge([]), built={"bandgp"}, grid=GRID_MET)


def test_nothing_measured_nothing_built_lists_every_row_and_item():
    items = unmet_items(judge([]), built=set(), grid=GRID_MET)
    ids = [i.id for i in items]
    assert ids == [r.id for r in spec_rows()] + [c.id for c in CATALOGUE]
    assert all(i.blocks_release for i in items if i.category is not Category.STRETCH_ROW)
    text = format_unmet(items)
    assert text.startswith(f"UNMET: {len(items)} item(s)")
    for i in items:
        assert i.id in text


def test_a_binding_row_not_met_is_listed_with_its_worst_figure():
    records = passing_measurements() + [Measurement("phase_margin", 44.5, "°", "ss_125C", "runs/0009")]
    items = {i.id: i for i in unmet_items(judge(records), built=CATALOGUE_IDS, grid=GRID_MET)}
    assert list(items) == ["vout_trimmed", "psr_10hz", "psr_100khz", "phase_margin", "iq_total", "psr_1mhz"]
    assert items["phase_margin"].detail == "≥ 45°: not met, worst 44.5° at ss_125C (run runs/0009)"
    # Rows waiting for a block print today's figure, labelled as the bench's.
    for row_id in ("iq_total", "psr_10hz", "psr_100khz", "psr_1mhz"):
        assert "needs regulator" in items[row_id].detail
        assert "with the bench's reference" in items[row_id].detail
    assert [i for i in items if not items[i].blocks_release] == ["psr_1mhz"]


def test_a_psr_row_inside_its_limit_still_needs_the_regulator_and_stays_unmet():
    records = [m for m in passing_measurements() if m.row_id != "psr_10hz"]
    records += [Measurement("psr_10hz", -62.0, "dB", "ss_125C", "runs/0011"),
                Measurement("psr_10hz", -70.0, "dB", "tt_27C", "runs/0011")]
    built = CATALOGUE_IDS - {"regulator"}
    verdicts = judge(records, built=built)
    v = {v.row_id: v for v in verdicts}["psr_10hz"]
    # Today's figure is inside the limit, and still no verdict on the row.
    assert v.status is Status.NEEDS_BLOCK and v.status_text == "needs regulator"
    assert v.missing_blocks == ("regulator",)
    assert (v.worst, v.condition, v.run) == (-62.0, "ss_125C", "runs/0011") and v.margin > 0
    assert v.figure_text() == "-62 dB (with the bench's reference)"
    assert any("inside the limit; not a judgement" in n and "supply ripple" in n for n in v.notes)
    items = {i.id: i for i in unmet_items(verdicts, built=built, grid=GRID_MET)}
    assert items["psr_10hz"].detail == ("≤ -50 dB: needs regulator, worst -62 dB (with the bench's reference) "
                                        "at ss_125C (run runs/0011)")
    assert items["psr_10hz"].blocks_release is True
    # Once the regulator is built, the same figure meets the row and it leaves the list.
    now_built = judge(records, built=CATALOGUE_IDS)
    assert {v.row_id: v for v in now_built}["psr_10hz"].status is Status.MET
    assert "psr_10hz" not in {i.id for i in unmet_items(now_built, built=CATALOGUE_IDS, grid=GRID_MET)}


def test_stretch_rows_are_listed_but_block_no_release():
    records = [m for m in passing_measurements() if m.row_id != "area"]
    records.append(Measurement("area", 0.2, "mm²", "layout", "runs/gds"))
    items = {i.id: i for i in unmet_items(judge(records), built=CATALOGUE_IDS, grid=GRID_MET)}
    assert items["area"].category is Category.STRETCH_ROW
    assert items["area"].blocks_release is False


def test_the_list_is_empty_only_when_everything_is_met_and_built():
    verdicts = judge(passing_measurements(), built=CATALOGUE_IDS)
    assert unmet_items(verdicts, built=CATALOGUE_IDS, grid=GRID_MET) == []
    assert format_unmet([]).startswith("UNMET: none.")
    one_short = CATALOGUE_IDS - {"fault_ports_swapped"}
    assert [i.id for i in unmet_items(verdicts, built=one_short, grid=GRID_MET)] == ["fault_ports_swapped"]
    missing_row = [v for v in verdicts if v.row_id != "startup_time"]
    assert [i.id for i in unmet_items(missing_row, built=CATALOGUE_IDS, grid=GRID_MET)] == ["startup_time"]


def test_the_committed_built_registry_reads():
    assert load_built(BUILT_PATH) <= CATALOGUE_IDS


@pytest.mark.parametrize("content", ["", "{}", '{"built": ["nokit_block"]}'])
def test_a_garbled_built_registry_fails(tmp_path, content):
    path = tmp_path / "built.json"
    path.write_text(content, encoding="utf-8")
    with pytest.raises((ValueError, KeyError)):
        load_built(path)


def test_check_built_returns_a_frozen_set():
    assert check_built(["bandgap", "bandgap"]) == frozenset({"bandgap"})


def test_a_row_met_here_and_not_over_the_full_grid_stays_listed():
    verdicts = judge(passing_measurements(), built=CATALOGUE_IDS)
    short = dict(GRID_MET, phase_margin="not met")
    items = unmet_items(verdicts, built=CATALOGUE_IDS, grid=short)
    assert [i.id for i in items] == ["phase_margin"]
    assert items[0].blocks_release and "not met over the full grid" in items[0].detail


def test_with_no_full_grid_run_every_binding_row_stays_listed_with_the_reason():
    verdicts = judge(passing_measurements(), built=CATALOGUE_IDS)
    items = unmet_items(verdicts, built=CATALOGUE_IDS, grid={}, grid_problems=["the full run ran on another netlist"])
    binding = [r.id for r in spec_rows() if r.kind is RowKind.BINDING]
    assert [i.id for i in items] == binding
    assert all("the full run ran on another netlist" in i.detail for i in items)


def test_a_listed_miss_gates_nothing_and_what_is_missing_is_told():
    from abrail.unmet import Category, UnmetItem, unmet_items
    with pytest.raises(ValueError):
        UnmetItem("x", Category.LISTED_MISS, "a check", "misses", blocks_release=True)
    miss = UnmetItem("x", Category.LISTED_MISS, "a check", "misses by 30 dB", blocks_release=False)
    items = unmet_items([], set(), {}, missing={"hand_analysis": "wp2 not compared"}, listed=[miss])
    hand = next(i for i in items if i.id == "hand_analysis")
    assert hand.detail.endswith(": wp2 not compared") and hand.blocks_release
    assert items[-1] == miss
    with pytest.raises(ValueError):
        unmet_items([], set(), {}, missing={"no_such_item": "x"})
