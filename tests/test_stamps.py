"""Stamps (abrail.stamps) and the control that the sign-off's own records stand for
(abrail.faults.control_from_signoff): a record from other sources, a record changed after its
step, a step that did not start from the record the step before wrote, a step run with less than
the control runs, a step that failed or never ran: each is refused, and a copy runs instead."""
import json
import subprocess
from pathlib import Path

import pytest

from abrail import faults, stamps
from abrail.sim.characterize import Family

LDO = faults.of_block("ldo_core")
CONTROL = faults.control_steps(LDO)["ldo_core"]


def _git_tree(root: Path) -> Path:
    """A small git work tree with one source file, whose build/ git ignores."""
    root.mkdir(parents=True)
    (root / ".gitignore").write_text("build/\n")
    (root / "src.py").write_text("A = 1\n")
    subprocess.run(["git", "init", "-q"], cwd=root, check=True)
    return root


def _step(tree: Path, name: str, files: dict[str, str], options=None, fail=False) -> None:
    """A step that writes `files` into build/ldo_core/, run inside `stamped`."""
    build = tree / "build" / "ldo_core"
    with stamps.stamped(tree, build, "ldo_core", name, options or {}):
        build.mkdir(parents=True, exist_ok=True)
        for f, text in files.items():
            (build / f).write_text(text)
        if fail:
            raise RuntimeError("the step failed")


def _signoff(tree: Path, families=None) -> None:
    """Every step the control runs, as the sign-off runs them (in its order), each writing a
    record the gates read or a view the next step reads."""
    sim_options = {} if families is None else {"families": families}
    _step(tree, "netlist", {"ldo_core.spice": "* netlist\n"})
    _step(tree, "sim", {"sim_schematic.json": json.dumps({"readings": []})}, sim_options)
    _step(tree, "gds", {"ldo_core.gds": "gds"})
    _step(tree, "drc", {"drc.json": json.dumps({"passed": True})})
    _step(tree, "lvs", {"lvs.json": json.dumps({"block": {}})})
    _step(tree, "pex", {"pex.json": json.dumps({"netlist": "x"})})
    _step(tree, "pexsim", {"sim_extracted.json": json.dumps({"readings": []})})


# --------------------------------------------------------------------------- stamps

def test_a_step_that_succeeds_is_stamped_with_what_it_saw_and_wrote(tmp_path):
    tree = _git_tree(tmp_path / "t")
    _step(tree, "netlist", {"ldo_core.spice": "* a\n"})
    _step(tree, "sim", {"sim_schematic.json": "{}"}, {"families": frozenset({Family.PSR, Family.LOOP})})
    build = tree / "build" / "ldo_core"
    netlist, sim = stamps.load(build, "netlist"), stamps.load(build, "sim")
    assert netlist.sources == sim.sources == stamps.source_hash(tree)
    assert dict(sim.options) == {"families": "loop,psr"}
    assert dict(sim.seen) == {"ldo_core.spice": stamps.file_hash(build / "ldo_core.spice")}
    assert list(sim.wrote) == ["sim_schematic.json"] and list(netlist.wrote) == ["ldo_core.spice"]


def test_a_step_that_fails_leaves_no_stamp_not_even_its_last(tmp_path):
    tree = _git_tree(tmp_path / "t")
    _step(tree, "drc", {"drc.json": "{}"})
    assert stamps.load(tree / "build" / "ldo_core", "drc") is not None
    with pytest.raises(RuntimeError):
        _step(tree, "drc", {"drc.json": '{"passed": false}'}, fail=True)
    assert stamps.load(tree / "build" / "ldo_core", "drc") is None


def test_sources_changed_while_the_step_ran_leave_no_stamp(tmp_path):
    tree = _git_tree(tmp_path / "t")
    build = tree / "build" / "ldo_core"
    with stamps.stamped(tree, build, "ldo_core", "sim", {}):
        build.mkdir(parents=True)
        (tree / "src.py").write_text("A = 2\n")
    assert stamps.load(build, "sim") is None


def test_a_folder_that_is_not_the_top_of_a_work_tree_has_no_source_hash(tmp_path):
    tree = _git_tree(tmp_path / "t")
    copy = tree / "build" / "ldo_core" / "faults" / "a_copy"  # as a planted fault's copy lies
    copy.mkdir(parents=True)
    plain = tmp_path / "plain"  # no git work tree at all
    plain.mkdir()
    assert stamps.source_hash(copy) is None and stamps.source_hash(plain) is None
    assert stamps.source_hash(tree) is not None


def test_without_git_there_is_no_source_hash_and_the_step_still_runs(tmp_path, monkeypatch):
    tree = _git_tree(tmp_path / "t")
    monkeypatch.setenv("PATH", str(tmp_path / "no_tools_here"))
    assert stamps.source_hash(tree) is None
    _step(tree, "netlist", {"ldo_core.spice": "* a\n"})
    assert (tree / "build" / "ldo_core" / "ldo_core.spice").is_file()
    assert stamps.load(tree / "build" / "ldo_core", "netlist") is None


def test_the_source_hash_follows_every_byte_and_new_files(tmp_path):
    tree = _git_tree(tmp_path / "t")
    first = stamps.source_hash(tree)
    (tree / "src.py").write_text("A = 1 \n")
    second = stamps.source_hash(tree)
    (tree / "new.py").write_text("")
    assert len({first, second, stamps.source_hash(tree)}) == 3
    (tree / "build").mkdir()
    (tree / "build" / "ignored.json").write_text("{}")
    assert stamps.source_hash(tree) != first


def test_a_garbled_stamp_is_no_stamp(tmp_path):
    tree = _git_tree(tmp_path / "t")
    _step(tree, "gds", {"ldo_core.gds": "g"})
    path = stamps.stamp_path(tree / "build" / "ldo_core", "gds")
    path.write_text(path.read_text()[:40])
    assert stamps.load(tree / "build" / "ldo_core", "gds") is None
    path.write_text(json.dumps({"block": "ldo_core", "step": "gds", "options": {}, "sources": "ab",
                                "seen": {}, "wrote": {}}))
    assert stamps.load(tree / "build" / "ldo_core", "gds") is None


def test_read_as_stamped_refuses_other_bytes(tmp_path):
    path = tmp_path / "lvs.json"
    path.write_text("{}")
    digest = stamps.file_hash(path)
    assert stamps.read_as_stamped(path, digest) == b"{}"
    path.write_text("{ }")
    with pytest.raises(stamps.StaleRecord):
        stamps.read_as_stamped(path, digest)


# --------------------------------------------------------------------------- the sign-off as the control

def test_a_whole_signoff_of_todays_sources_stands_for_the_control(tmp_path):
    tree = _git_tree(tmp_path / "t")
    _signoff(tree)
    found, why = faults.control_from_signoff(tree, "ldo_core", CONTROL)
    assert why == "" and [s.step for s in found] == ["netlist", "sim", "gds", "drc", "lvs", "pex", "pexsim"]


@pytest.mark.parametrize("damage, why", [
    ("sources changed", "ran on other sources than today's"),
    ("record changed", "sim_schematic.json is no longer what sim wrote"),
    ("step never ran", "has no stamp of its lvs step"),
    ("step failed", "has no stamp of its drc step"),
    ("fewer families", "ran with --families loop,second, which does not cover sim --families"),
    ("netlist rewritten after sim", "sim did not start from the ldo_core.spice that netlist wrote"),
    ("a stamp garbled", "has no stamp of its pex step"),
])
def test_a_signoff_that_is_stale_or_partial_is_refused(tmp_path, damage, why):
    tree = _git_tree(tmp_path / "t")
    _signoff(tree, families="loop,second" if damage == "fewer families" else None)
    build = tree / "build" / "ldo_core"
    if damage == "sources changed":
        (tree / "src.py").write_text("A = 3\n")
    elif damage == "record changed":
        (build / "sim_schematic.json").write_text(json.dumps({"readings": [1]}))
    elif damage == "step never ran":
        stamps.stamp_path(build, "lvs").unlink()
    elif damage == "step failed":
        with pytest.raises(RuntimeError):
            _step(tree, "drc", {"drc.json": "{}"}, fail=True)
    elif damage == "netlist rewritten after sim":
        _step(tree, "netlist", {"ldo_core.spice": "* another netlist\n"})
    elif damage == "a stamp garbled":
        stamps.stamp_path(build, "pex").write_text("{")
    found, got = faults.control_from_signoff(tree, "ldo_core", CONTROL)
    assert found == [] and why in got, got


def test_a_tree_without_git_is_refused(tmp_path):
    found, why = faults.control_from_signoff(tmp_path, "ldo_core", CONTROL)
    assert found == [] and "not a git work tree" in why


@pytest.mark.parametrize("given, wanted, covered", [
    ({}, {"families": "loop,psr,regulation,second"}, True),           # no option: every family
    ({"families": "loop,psr,regulation,second"}, {}, False),
    ({"families": "loop,psr,regulation,second"}, {"families": "loop,psr,regulation,second"}, True),
    ({"families": "loop,psr,second"}, {"families": "loop,psr,regulation,second"}, False),
    ({"families": "loop,psr,regulation,second"}, {"families": "loop,psr,second"}, True),
    ({}, {"benches": "startup"}, False),                             # another option: the same only
    ({"benches": "startup"}, {}, False),
    ({"benches": "startup", "corners": "tt"}, {"benches": "startup", "corners": "tt"}, True),
])
def test_a_run_covers_another_only_with_as_many_families_and_the_same_other_options(given, wanted, covered):
    assert faults.covers(given, wanted) is covered


def _no_fault_runs(monkeypatch) -> dict:
    """The faults' own copies stood in for: these tests are about the control. Fault id -> the
    build folder its copy was told to read runs of again."""
    runs_of = {}
    monkeypatch.setattr(faults, "plant_and_run",
                        lambda f, repo, work, build=None: runs_of.update({f.id: build}) or (work / f.id, None, []))
    monkeypatch.setattr(faults, "fault_record", lambda f, tree, problem, steps, control: {"id": f.id})
    return runs_of


def test_the_control_takes_the_signoff_records_and_runs_no_copy(tmp_path, monkeypatch):
    tree = _git_tree(tmp_path / "t")
    _signoff(tree)
    ran = []
    monkeypatch.setattr(faults, "run_steps", lambda steps, t, block: ran.append((t, block)) or [])
    runs_of = _no_fault_runs(monkeypatch)
    record = faults.run_all(tree, tmp_path / "work", parallel=2, faults=LDO)
    control = record["control"]
    assert runs_of == {f.id: tree / "build" / "ldo_core" for f in LDO}
    assert ran == [] and control["why_a_copy"] == {} and control["signoff"] == {"ldo_core": stamps.source_hash(tree)}
    taken = Path(control["copy"]) / "build" / "ldo_core"
    assert sorted(p.name for p in taken.iterdir()) == ["drc.json", "lvs.json", "pex.json", "sim_extracted.json",
                                                      "sim_schematic.json"]
    assert [s[1] for s in control["steps"]] == ["netlist", "sim", "gds", "drc", "lvs", "pex", "pexsim"]


def test_a_stale_signoff_leaves_the_control_to_a_copy(tmp_path, monkeypatch):
    tree = _git_tree(tmp_path / "t")
    _signoff(tree)
    (tree / "src.py").write_text("A = 4\n")
    ran = []
    monkeypatch.setattr(faults, "run_steps",
                        lambda steps, t, block: ran.append((t, block, steps)) or [(s[0], 0, "") for s in steps])
    runs_of = _no_fault_runs(monkeypatch)
    monkeypatch.setattr(faults, "copy_sources", lambda repo, dest: dest)
    record = faults.run_all(tree, tmp_path / "work", parallel=2, faults=LDO)
    control = record["control"]
    assert control["signoff"] == {} and "other sources" in control["why_a_copy"]["ldo_core"]
    assert ran == [(tmp_path / "work" / "control", "ldo_core", CONTROL)]
    assert [s[1] for s in control["steps"]] == [s[0] for s in CONTROL]
    assert runs_of == {f.id: None for f in LDO}  # no run of a stale sign-off is read again


def test_only_the_extracted_netlists_benches_read_runs_again(tmp_path):
    swapped = next(f for f in LDO if f.id == "fault_ports_swapped")
    steps = faults.reading_runs_of(swapped.steps, tmp_path)
    assert [s for s in steps if "--runs-of" in s] == [("pexsim", "--families", faults.BINDING_FAMILIES,
                                                        "--runs-of", str(tmp_path))]
    assert [s for s in steps if "--runs-of" not in s] == [s for s in swapped.steps if s[0] != "pexsim"]
    assert faults.reading_runs_of(swapped.steps, None) == swapped.steps


def test_copies_start_longest_first_and_the_record_keeps_the_list_order():
    order = [f.id for f in faults.longest_first(LDO)]
    lvs_alone = [f.id for f in LDO if f.lvs_alone]
    assert order[:len(lvs_alone)] == lvs_alone
    assert order.index("fault_spacing_cut") < order.index("fault_c2_tenth") < order.index("fault_net_opened")
    assert sorted(order) == sorted(f.id for f in LDO)
