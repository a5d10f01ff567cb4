"""The reader of the kit's DRC deck (abrail.flows.drc_deck): on the kit it finds every rule table
of the full deck with density off, each with the run_drc.py option that leaves it out, names
built in loops expanded; on a copy of the deck with a file missing or garbled it fails, never
giving a smaller set. Its count against a real run is held in tests/test_drc.py (slow)."""
from __future__ import annotations

import shutil
from pathlib import Path

import pytest

from abrail.flows.drc_deck import KitDeckError, kit_deck, read_kit_deck
from abrail.layout.kit import deck_runner

KIT_DRC = deck_runner("drc").parent
ACTIV = "rule_decks/feol/5_5_activ.drc"
METALN = "rule_decks/beol/5_17_metaln.drc"


def _rules_of(switch: str) -> set[str]:
    return {r for f in kit_deck().files if f.switch == switch for r in f.rules}


def test_every_table_comes_with_the_switch_that_leaves_it_out():
    runner = (KIT_DRC / "run_drc.py").read_text()
    switches = {f.switch for f in kit_deck().files}
    assert switches == {"no_feol", "no_beol", "no_offgrid", "no_angle", "no_pin", "no_forbidden", "disable_extra_rules"}
    # run_drc.py sets no_pin and no_forbidden itself; the others are its options.
    assert all(f'"--{s}"' in runner for s in switches - {"no_pin", "no_forbidden"})
    # The shared case c-drc-feol: run_drc.py --no_feol leaves 50 of the 862 tables out.
    feol = _rules_of("no_feol")
    assert len(feol) == 50
    assert {"Act.a", "Act.b", "Gat.a", "Gat.d", "Cnt.a", "Cnt.g2", "CntB.h1", "NW.b", "NBL.f", "PWB.f1",
            "Sdiod.e", "TGO.f", "LU.b", "pSD.c1", "AFil.j", "GFil.i"} <= feol
    assert {"M1.a", "M3.b", "TM2.a"} <= _rules_of("no_beol")
    assert {"LU.a", "Gat.a3", "NW.a"} <= _rules_of("disable_extra_rules")
    assert not any(f.path.name == "density.drc" for f in kit_deck().files)


def test_names_built_in_loops_are_expanded():
    rules = kit_deck().rules
    assert {"M2.a", "M5.b", "M5.i", "V2.a", "V4.c", "M1Fil.c", "M5Fil.a2", "Seal.b_psd", "Pad.fR_TM2",
            "Slt.e1_M1", "Pin.f_M5", "forbidden.biwind", "activ_drw_Offgrid", "cont_drw_Angle90",
            "metal1_drw_Angle45", "activ_drw_Acute"} <= rules
    assert not {"M6.a", "V5.a", "M6Fil.c", "Pin.i", "Seal.b_metal6"} & rules
    assert not any("#" in r or "{" in r for r in rules)


def test_rules_the_layout_asks_for_may_be_in_a_report_and_need_not():
    deck = kit_deck()
    # MIM.gR only past the recommended MIM area; Seal.l only on a layout with a seal ring.
    assert deck.allowed - deck.rules == {"MIM.gR", "Seal.l"}


def test_the_main_deck_logs_each_switch_at_its_default():
    lines = kit_deck().log_lines
    assert lines[0] == "tables selected: main"
    assert {"FEOL enabled: true", "BEOL enabled: true", "OFFGRID enabled: true", "RECOMMENDED enabled: true",
            "PreCheck DRC enabled: false"} <= set(lines)


# ----------------------------------------------------------------------------- a copy of the kit

@pytest.fixture
def kit_copy(tmp_path) -> Path:
    dest = tmp_path / "drc"
    dest.mkdir()
    for name in ("run_drc.py", "ihp-sg13g2.drc"):
        shutil.copy(KIT_DRC / name, dest / name)
    shutil.copytree(KIT_DRC / "rule_decks", dest / "rule_decks")
    return dest


def _edit(path: Path, old: str, new: str) -> None:
    text = path.read_text()
    assert old in text, f"{old!r} not in {path}"
    path.write_text(text.replace(old, new, 1))


def test_a_copy_of_the_kit_reads_as_the_kit(kit_copy):
    deck = read_kit_deck(kit_copy)
    assert deck.rules == kit_deck().rules and deck.allowed == kit_deck().allowed


def _drop(path: Path) -> None:
    path.unlink()


GARBLED = {
    "a table file missing": (lambda d: _drop(d / ACTIV), "no deck file there"),
    "the extra deck missing": (lambda d: _drop(d / "rule_decks/sg13g2_maximal.drc"), "no deck file"),
    "the runner missing": (lambda d: _drop(d / "run_drc.py"), "no run_drc.py"),
    "the main deck missing": (lambda d: _drop(d / "ihp-sg13g2.drc"), "no deck file"),
    "a table not included": (lambda d: _edit(d / "ihp-sg13g2.drc", f"# %include {ACTIV}\n", ""),
                             "does not include"),
    "a rule name not a string": (lambda d: _edit(d / ACTIV, "acta_l1.output('Act.a'", "acta_l1.output(act_a_name"),
                                 "not a string"),
    "a loop over a list never written": (lambda d: _edit(d / METALN, "mets_lay = [", "metal_layers = ["),
                                         "never assigned"),
    "a name from an expression not read": (lambda d: _edit(d / METALN, "met_no = index + metal_start_index",
                                                           "met_no = index * metal_start_index"),
                                           "not written in the deck"),
    "a rule in a construct not read": (
        lambda d: _edit(d / ACTIV, "  acta_l1.output('Act.a'", "  while acta_l1.count > 0\n    acta_l1.output('Act.a'"),
        "construct this reader does not read"),
    "a table without its switch": (lambda d: _edit(d / ACTIV, "if TABLES.include?('activ') || FEOL",
                                                   "if TABLES.include?('activ')"), "not guarded by a switch"),
    "a switch not logged": (lambda d: _edit(d / "ihp-sg13g2.drc", 'logger.info("FEOL enabled: #{FEOL}")', ""),
                            "of them logged"),
    "a rule written by two files": (lambda d: _edit(d / METALN, "mn_a_l.output(\"M#{met_no}.a\"",
                                                    "mn_a_l.output('Act.a', 'twice')\n    mn_a_l.output(\"M#{met_no}.a\""),
                                    "written by both"),
    "a table file not text": (lambda d: (d / ACTIV).write_bytes(b"if TABLES\xff\xfe\x00"), "unreadable"),
    "no optional deck in the runner": (lambda d: _edit(d / "run_drc.py", 'run_check_by_flag(not args.disable_extra_rules',
                                                       'run_check_by_flag(not args_disable_extra_rules'),
                                       "cannot read"),
}


@pytest.mark.parametrize("name", list(GARBLED))
def test_a_garbled_deck_fails(kit_copy, name):
    damage, why = GARBLED[name]
    damage(kit_copy)
    with pytest.raises(KitDeckError, match=why):
        read_kit_deck(kit_copy)


def test_an_option_the_runner_lacks_fails(kit_copy):
    with pytest.raises(KitDeckError, match="no option"):
        read_kit_deck(kit_copy, turned_off=frozenset({"no_density", "no_such_deck"}))


def _insert_after_act_a(kit_copy: Path, block: str) -> None:
    _edit(kit_copy / ACTIV, "  acta_l1.forget\n", "  acta_l1.forget\n" + block)


def test_a_rule_under_a_switch_off_at_its_default_is_not_in_the_full_deck(kit_copy):
    _insert_after_act_a(kit_copy, "  if PRECHECK_DRC\n    acta_l1.output('Act.z', 'pre-check only')\n  end\n")
    assert "Act.z" not in read_kit_deck(kit_copy).allowed


def test_a_rule_under_a_switch_on_at_its_default_is_required(kit_copy):
    _insert_after_act_a(kit_copy, "  unless PRECHECK_DRC || !RECOMMENDED\n    acta_l1.output('Act.z', 'z')\n  end\n")
    assert "Act.z" in read_kit_deck(kit_copy).rules


def test_a_rule_under_a_condition_on_the_layout_is_allowed_not_required(kit_copy):
    _insert_after_act_a(kit_copy, "  if activ_drw.count > 3\n    acta_l1.output('Act.z', 'z')\n  end\n")
    deck = read_kit_deck(kit_copy)
    assert "Act.z" in deck.allowed and "Act.z" not in deck.rules


def test_a_skip_in_a_loop_leaves_out_what_follows_it(kit_copy):
    _edit(kit_copy / METALN, "    mn_a_l.forget\n", "    mn_a_l.forget\n    next if RECOMMENDED\n")
    deck = read_kit_deck(kit_copy)
    assert {"M2.a", "M5.a"} <= deck.rules and not {"M2.b", "M5.i"} & deck.allowed


# ---- A rule's standing: the best over the places that write it, the worst over what guards one place

@pytest.mark.parametrize("unconditional_first", [True, False])
def test_a_rule_written_twice_stands_as_its_best_place(kit_copy, unconditional_first):
    never = "  if PRECHECK_DRC\n    acta_l1.output('Act.z', 'pre-check only')\n  end\n"
    every = "  acta_l1.output('Act.z', 'z')\n"
    _insert_after_act_a(kit_copy, every + never if unconditional_first else never + every)
    assert "Act.z" in read_kit_deck(kit_copy).rules


@pytest.mark.parametrize("unconditional_first", [True, False])
def test_a_rule_written_under_the_layout_and_never_stands_as_allowed(kit_copy, unconditional_first):
    never = "  if PRECHECK_DRC\n    acta_l1.output('Act.z', 'pre-check only')\n  end\n"
    some = "  if activ_drw.count > 3\n    acta_l1.output('Act.z', 'z')\n  end\n"
    _insert_after_act_a(kit_copy, some + never if unconditional_first else never + some)
    deck = read_kit_deck(kit_copy)
    assert "Act.z" in deck.allowed and "Act.z" not in deck.rules


def test_a_rule_in_a_loop_over_a_computed_list_is_allowed_not_required(kit_copy):
    _insert_after_act_a(kit_copy, "  activ_drw.polygons.each do |p|\n    acta_l1.output('Act.z', 'z')\n  end\n")
    deck = read_kit_deck(kit_copy)
    assert "Act.z" in deck.allowed and "Act.z" not in deck.rules


def test_a_rule_never_run_stays_out_inside_a_loop_over_a_computed_list(kit_copy):
    _insert_after_act_a(kit_copy, "  activ_drw.polygons.each do |p|\n    if PRECHECK_DRC\n"
                                  "      acta_l1.output('Act.z', 'pre-check only')\n    end\n  end\n")
    assert "Act.z" not in read_kit_deck(kit_copy).allowed
