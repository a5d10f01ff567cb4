"""The project's design targets: a target checks itself, is judged over a block's sim records
with the rows' own badness and worst-of (just past its limit on each side fails, one condition
of several fails it, the worst is the worst in either order), an undecided figure, a worst figure
without its second reading or a record missing or garbled is never met, and its table calls the
limit the project's."""
import math
from dataclasses import replace
from decimal import Decimal

import pytest

from abrail.spec import Sense
from abrail.targets import DesignTarget, format_target_table, judge_target
from abrail.unmet import Category, UnmetItem, unmet_items
from abrail.verdict import Status

IQ_DERIVATION = ("100 µA (row iq_total) − 38.1 µA (ldo_core's worst over the full grid, run full-c4b169e23338) "
                 "= 61.9 µA")


def target(sense=Sense.AT_MOST, **kw) -> DesignTarget:
    table = {
        Sense.AT_MOST: dict(id="toy_iq", title="quiescent current of the toy block", quantity="iq", unit="µA",
                            limit=Decimal("61.9"), from_row="iq_total", derivation=IQ_DERIVATION, second=("iq",)),
        Sense.AT_LEAST: dict(id="toy_pm", title="phase margin of the toy loop", quantity="phase_margin", unit="°",
                             limit=Decimal("50"), from_row="phase_margin",
                             derivation="45° (row phase_margin) + 5° kept for the tile's wiring = 50°",
                             second=("phase_margin", "ugf")),
        Sense.WINDOW: dict(id="toy_vref", title="reference voltage of the toy block", quantity="vref", unit="V",
                           limit=Decimal("0.6"), tolerance=Decimal("0.01"), from_row="vout_trimmed",
                           derivation="1.20 V (row vout_trimmed) × 0.5 (divider) = 0.6 V; ±20 mV × 0.5 = ±10 mV",
                           second=("vref",)),
    }
    base = table.get(sense, table[Sense.AT_MOST])
    return DesignTarget(**{"block": "toy_ref", "sense": sense, **base, **kw})


def record(values, t: DesignTarget, view="schematic", unit=None, families=("loop",)) -> dict:
    """A record of the figures given, each with its second readings there, agreeing."""
    conds = [f"c{i}" for i in range(len(values))]
    return {"view": view, "conditions": conds, "corners": ["k0"], "families": list(families),
            "readings": [{"quantity": t.quantity, "value": v, "unit": unit or t.unit, "condition": c,
                          "run_folder": f"runs/{c}"} for v, c in zip(values, conds)],
            "cross_checks": [{"quantity": q, "condition": c, "primary": v, "secondary": v, "agrees": True}
                             for v, c in zip(values, conds) for q in t.second]}


def judged(values, sense=Sense.AT_MOST, **kw):
    t = target(sense, **kw)
    return judge_target(t, [record(values, t)])


# --------------------------------------------------------------------------- just past the limit

@pytest.mark.parametrize("sense, value, met", [
    (Sense.AT_MOST, 61.9, True),          # the limit itself passes
    (Sense.AT_MOST, 61.89, True),
    (Sense.AT_MOST, 61.900001, False),    # just past, above
    (Sense.AT_LEAST, 50.0, True),
    (Sense.AT_LEAST, 50.01, True),
    (Sense.AT_LEAST, 49.99999, False),    # just past, below
    (Sense.WINDOW, 0.61, True),           # both ends of the window pass
    (Sense.WINDOW, 0.59, True),
    (Sense.WINDOW, 0.610001, False),      # just past the upper end
    (Sense.WINDOW, 0.589999, False),      # just past the lower end
])
def test_just_past_the_limit_on_each_side(sense, value, met):
    v = judged([value], sense)
    assert v.met is met and (v.status is Status.MET) is met
    assert v.failing == (() if met else ("schematic:c0",))
    assert not v.undecided


@pytest.mark.parametrize("sense, bad", [(Sense.AT_MOST, 61.91), (Sense.AT_LEAST, 49.99),
                                        (Sense.WINDOW, 0.6101), (Sense.WINDOW, 0.5899)])
@pytest.mark.parametrize("position", [0, 2, 4])
def test_one_condition_of_several_fails_the_target(sense, bad, position):
    good = {Sense.AT_MOST: 30.0, Sense.AT_LEAST: 70.0, Sense.WINDOW: 0.6}[sense]
    values = [good] * 5
    values[position] = bad
    v = judged(values, sense)
    assert not v.met and v.failing == (f"schematic:c{position}",)
    assert v.worst == bad and v.condition == f"schematic:c{position}"
    assert len(v.judged) == 5


@pytest.mark.parametrize("sense, values, worst", [
    (Sense.AT_MOST, [10.0, 50.0, 30.0], 50.0),      # the greatest is worst
    (Sense.AT_LEAST, [70.0, 55.0, 90.0], 55.0),     # the least is worst
    (Sense.WINDOW, [0.598, 0.6, 0.6095], 0.6095),   # the farthest from nominal is worst
    (Sense.WINDOW, [0.6015, 0.6, 0.5905], 0.5905),
])
@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_of_unequal_figures_in_either_order(sense, values, worst, order):
    v = judged(values[::order], sense)
    assert v.worst == worst and v.met
    assert v.margin == pytest.approx(float(min(abs(Decimal(repr(worst)) - b) for b in target(sense).bounds
                                               if b is not None)))


@pytest.mark.parametrize("order", [1, -1])
def test_each_condition_outside_carries_its_worst_figure_there_in_either_order(order):
    t = target()
    rec = record([61.95, 30.0, 70.0, 62.5][::order], t)
    for r in rec["readings"]:  # two figures at each of two conditions
        r["condition"] = "a" if r["value"] in (61.95, 70.0) else "b"
    v = judge_target(t, [rec])
    assert dict(zip(v.failing, v.outside)) == {"schematic:a": 70.0, "schematic:b": 62.5}
    assert "schematic:a (70 µA)" in v.detail() and "schematic:b (62.5 µA)" in v.detail()


def test_a_verdict_with_a_figure_missing_beside_a_failing_condition_is_refused():
    v = judged([70.0])
    with pytest.raises(ValueError, match="one finite figure"):
        replace(v, outside=())
    with pytest.raises(ValueError, match="one finite figure"):
        replace(v, outside=(math.nan,))


# --------------------------------------------------------------------------- undecided is never met

def _undecided(v):
    assert not v.met and v.status is Status.NOT_MET and v.status_text == "undecided" and v.undecided
    return "; ".join(v.undecided)


@pytest.mark.parametrize("records, why", [
    ([None], "missing"),
    ([], "no record"),
    (["garbled"], "not a record"),
    ([{}], "garbled"),
    ([{"view": "schematic", "readings": "x"}], "garbled"),
    ([{"view": "schematic", "readings": []}], "garbled plan"),
])
def test_a_missing_or_garbled_record_is_not_met(records, why):
    assert why in _undecided(judge_target(target(), records))


def test_a_missing_record_beside_a_good_one_is_not_met():
    t = target()
    assert "missing" in _undecided(judge_target(t, [record([10.0], t), None]))


@pytest.mark.parametrize("value", [float("nan"), float("inf"), float("-inf"), None, "12.0", True])
def test_a_non_finite_or_unparsed_figure_at_one_condition_is_not_met(value):
    t = target()
    rec = record([10.0, 20.0, 30.0], t)
    rec["readings"][1]["value"] = value
    assert "schematic:c1" in _undecided(judge_target(t, [rec]))


def test_an_asked_condition_without_its_figure_is_not_met():
    t = target()
    rec = record([10.0, 20.0, 30.0], t)
    del rec["readings"][2]
    assert "schematic:c2: no figure of iq" in _undecided(judge_target(t, [rec]))


def test_a_figure_in_another_unit_is_not_met():
    t = target()
    assert "the row is in" in _undecided(judge_target(t, [record([0.01], t, unit="mA")]))


def test_a_disagreeing_second_reading_is_not_met():
    t = target()
    rec = record([10.0, 20.0], t)
    rec["cross_checks"] = [{"quantity": "iq", "condition": "c1", "primary": 20.0, "secondary": 70.0,
                            "agrees": False}]
    assert "disagrees" in _undecided(judge_target(t, [rec]))


@pytest.mark.parametrize("sense, figure, again, fails", [
    (Sense.AT_MOST, 70.0, 61.91, True),        # both past the limit: it fails whichever reading is right
    (Sense.AT_MOST, 70.0, 61.9, False),        # the second reading just inside: undecided
    (Sense.AT_MOST, 61.9, 70.0, False),        # the figure inside, its second reading past: undecided
    (Sense.WINDOW, 0.62, 0.5899, True),        # past each side of a window
    (Sense.WINDOW, 0.62, 0.59, False),
    (Sense.AT_LEAST, 40.0, 49.99, True),
    (Sense.AT_LEAST, 40.0, 50.0, False),
])
def test_two_disagreeing_readings_both_past_the_limit_fail_and_else_are_undecided(sense, figure, again, fails):
    t = target(sense)
    good = {Sense.AT_MOST: 30.0, Sense.AT_LEAST: 70.0, Sense.WINDOW: 0.6}[sense]
    rec = record([good, figure], t)
    for c in rec["cross_checks"]:
        if c["condition"] == "c1":
            c.update(secondary=again, agrees=False)
    v = judge_target(t, [rec])
    if fails:
        assert v.failing == ("schematic:c1",) and not v.undecided and v.worst == figure
    else:
        assert "disagrees" in _undecided(v) and not v.failing


def test_a_disagreeing_reading_in_another_unit_never_decides_a_fail():
    t = target()
    rec = record([30.0, 70.0], t)
    rec["cross_checks"][1].update(primary=36.9, secondary=80.0, agrees=False)   # read as dB, say
    assert "disagrees" in _undecided(judge_target(t, [rec]))


def test_a_target_no_condition_asks_for_is_not_met():
    t = target(family="psr")
    assert "no condition of the records asks for iq" in _undecided(judge_target(t, [record([10.0], t)]))


def test_a_family_asks_only_where_it_ran():
    t = target(family="psr")
    rec = record([10.0, 70.0], t)
    rec["plan"] = {"c0": ["psr"], "c1": ["loop"]}
    rec["supplies"] = {"k0": ["loop", "psr"]}
    v = judge_target(t, [rec])
    # c1 did not run the family, but its figure is there: it is judged all the same.
    assert not v.undecided and v.failing == ("schematic:c1",)
    rec["readings"] = rec["readings"][1:]
    assert "schematic:c0: no figure" in _undecided(judge_target(t, [rec]))


def test_a_figure_read_once_a_supply_is_asked_at_every_supply():
    t = target(per_supply=True)
    rec = record([10.0], t)
    rec["readings"][0]["condition"] = rec["cross_checks"][0]["condition"] = "k0"
    assert judge_target(t, [rec]).met
    rec["corners"] = ["k0", "k1"]
    assert "schematic:k1: no figure" in _undecided(judge_target(t, [rec]))


def test_several_records_are_judged_together():
    t = target()
    sch, ext = record([10.0, 20.0], t), record([10.0, 61.95], t, view="extracted")
    v = judge_target(t, [sch, ext])
    assert v.failing == ("extracted:c1",) and len(v.judged) == 4
    v = judge_target(t, [ext, sch])
    assert v.worst == 61.95 and v.condition == "extracted:c1"


# --------------------------------------------------------------------------- the worst read twice

def _drop_second(rec: dict, condition: str, quantity: str | None = None) -> dict:
    rec["cross_checks"] = [c for c in rec["cross_checks"] if not (c["condition"] == condition
                                                                  and quantity in (None, c["quantity"]))]
    return rec


@pytest.mark.parametrize("sense, values, worst_at", [
    (Sense.AT_MOST, [10.0, 50.0, 30.0], 1), (Sense.AT_LEAST, [70.0, 55.0, 90.0], 1),
    (Sense.WINDOW, [0.598, 0.6, 0.6095], 2), (Sense.WINDOW, [0.6015, 0.6, 0.5905], 2)])
@pytest.mark.parametrize("order", [1, -1])
def test_a_worst_figure_without_its_second_reading_is_undecided_in_either_order(sense, values, worst_at, order):
    t = target(sense)
    worst = values[worst_at]
    rec = record(values[::order], t)
    label = next(r["condition"] for r in rec["readings"] if r["value"] == worst)
    why = _undecided(judge_target(t, [_drop_second(rec, label)]))
    assert f"schematic:{label}" in why and "no second reading" in why
    # the figure is still shown as the worst, and a figure that is not the worst may lack it
    assert judge_target(t, [rec]).worst == worst
    other = next(r["condition"] for r in rec["readings"] if r["value"] != worst)
    assert judge_target(t, [_drop_second(record(values[::order], t), other)]).met


def test_each_second_reading_a_target_names_must_stand_at_the_worst():
    t = target(Sense.AT_LEAST)        # read again as a phase margin and a unity-gain frequency
    rec = _drop_second(record([70.0, 55.0], t), "c1", "ugf")
    assert "no second reading (ugf)" in _undecided(judge_target(t, [rec]))


def test_a_worst_figure_past_its_limit_without_its_second_reading_is_undecided_not_failed():
    t = target()
    v = judge_target(t, [_drop_second(record([10.0, 70.0], t), "c1")])
    assert v.failing == ("schematic:c1",) and "no second reading" in _undecided(v)


def test_a_second_reading_of_another_quantity_or_condition_does_not_stand_for_it():
    t = target()
    rec = record([10.0, 20.0], t)
    rec["cross_checks"][1] = dict(rec["cross_checks"][1], quantity="vout")
    assert "no second reading (iq)" in _undecided(judge_target(t, [rec]))
    rec = record([10.0, 20.0], t)
    rec["cross_checks"][1] = dict(rec["cross_checks"][1], condition="c0")
    assert "no second reading (iq)" in _undecided(judge_target(t, [rec]))


@pytest.mark.parametrize("checks", [None, "x", ["x"]])
def test_garbled_second_readings_are_not_met(checks):
    t = target()
    rec = record([10.0], t)
    rec["cross_checks"] = checks
    assert "garbled" in _undecided(judge_target(t, [rec]))


# --------------------------------------------------------------------------- a target checks itself

@pytest.mark.parametrize("change, why", [
    (dict(from_row="quiescent_current"), "not a row"),
    (dict(sense=Sense.MEASURED_ONLY), "at most, at least or a window"),
    (dict(tolerance=Decimal("1")), "tolerance"),
    (dict(limit=61.9), "Decimal"),
    (dict(limit=Decimal("NaN")), "Decimal"),
    (dict(derivation=""), "derivation"),
    (dict(derivation="100 µA - 38.1 µA = 61.9 µA"), "names the row"),
    (dict(id="iq_total"), "neither a row's"),
    (dict(id="bandgap"), "neither a row's"),
    (dict(id="Toy"), "snake case"),
    (dict(quantity=""), "quantity"),
    (dict(second=()), "second readings"),
    (dict(second="iq"), "second readings"),
    (dict(second=("",)), "second readings"),
])
def test_a_target_checks_itself(change, why):
    with pytest.raises(ValueError, match=why):
        target(**change)


@pytest.mark.parametrize("tolerance", [None, Decimal("0"), Decimal("-0.01")])
def test_a_window_needs_a_positive_tolerance(tolerance):
    with pytest.raises(ValueError):
        target(Sense.WINDOW, tolerance=tolerance)


def test_the_limit_text_of_each_sense():
    assert target().limit_text() == "≤ 61.9 µA"
    assert target(Sense.AT_LEAST).limit_text() == "≥ 50°"
    assert target(Sense.WINDOW).limit_text() == "0.6 V ±0.01 V"


# --------------------------------------------------------------------------- printed

def test_the_table_is_the_projects_with_each_derivation_and_never_the_specifications():
    verdicts = [judged([70.0]), judged([55.0], Sense.AT_LEAST), judge_target(target(Sense.WINDOW), [None])]
    text = format_target_table(verdicts)
    assert text.startswith("== the project's design targets")
    assert IQ_DERIVATION in text and "5° kept for the tile's wiring" in text
    assert "the project's limit" in text and "specification's" not in text
    lines = {ln.split()[0]: ln for ln in text.splitlines()[3:6]}
    assert "not met" in lines["toy_iq"] and "70 µA" in lines["toy_iq"]
    assert lines["toy_pm"].rstrip().endswith("met") and "undecided" in lines["toy_vref"]
    assert "none declared" in format_target_table([])


def test_an_unmet_target_is_one_item_of_the_unmet_list_with_its_figure():
    missed, met = judged([30.0, 70.0]), judged([55.0], Sense.AT_LEAST)
    items = [i for i in unmet_items([], {"ldo_core"}, {}, targets=[missed, met])
             if i.category is Category.DESIGN_TARGET]
    assert [i.id for i in items] == ["toy_iq"]
    assert items[0].blocks_release and "70 µA at schematic:c1" in items[0].detail
    assert "the project's design target ≤ 61.9 µA" in items[0].detail
    undecided = judge_target(target(), [None])
    (item,) = [i for i in unmet_items([], {"ldo_core"}, {}, targets=[undecided])
               if i.category is Category.DESIGN_TARGET]
    assert "undecided" in item.detail
    with pytest.raises(ValueError, match="blocks a release"):
        UnmetItem("toy_iq", Category.DESIGN_TARGET, "t", "d", blocks_release=False)
