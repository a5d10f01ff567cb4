"""The flow steps of ldo_core, one a function of the block's name, each reading what the one
before wrote under build/ldo_core/ (abrail.steps). The registry (abrail.blocks.registry) names
them and the order in which `signoff` runs them; `python3 -m abrail.flow --block ldo_core STEP`
runs one.
"""
from __future__ import annotations

import json
import shutil
from dataclasses import asdict
from pathlib import Path

from abrail import report as rep
from abrail import stamps
from abrail.analysis import compensation, hand
from abrail.blocks import ldo_core
from abrail.sim.benches import DutView, NetlistView
from abrail.sim.characterize import ALL_FAMILIES, Family, characterize, uniform_plan
from abrail.sim.corners import (LOAD_MAX_MA, LOAD_MIN_MA, TEMP_MAX_C, TYPICAL, Condition, MosCorner, corner,
                                monte_carlo_conditions, remaining_corner_conditions, short_form_conditions)
from abrail.steps import REPO, FlowError, fresh, need, out_dir, sim_record, workers

GOLDEN = REPO / "tests" / "cases" / "golden"

MONTE_CARLO = "montecarlo"
CORNERS = "corners"
# C2 is designed where the output pole meets the crossover: at typical, at the lightest load.
C2_DESIGN_CONDITION = Condition(TYPICAL, LOAD_MIN_MA)


def step_netlist(block: str) -> None:
    d = out_dir(block)
    d.mkdir(parents=True, exist_ok=True)
    (d / f"{block}.spice").write_text(ldo_core.netlist())
    print(f"netlist: {d / f'{block}.spice'}")


def _dut(view: NetlistView, netlist: Path) -> DutView:
    return DutView(view, need(netlist), ldo_core.NAME, ldo_core.PINS)


def _simulate(block: str, view: NetlistView, netlist: Path, families: frozenset[Family] = ALL_FAMILIES,
              conditions=None, name: str = "", runs_of: Path | None = None) -> None:
    d = out_dir(block)
    params = ldo_core.LdoCoreParams()
    dut = _dut(view, netlist)
    name = name or view.value
    plan = uniform_plan(conditions or short_form_conditions(), families)
    root = fresh(d / "sim" / name)
    taken, why = _take_runs(runs_of, name, netlist, root) if runs_of is not None else (0, "")
    # The hand analysis and C2's design read named devices' small-signal values, which the
    # extracted netlist (Magic's names, one device a finger) lacks: they are held against the
    # schematic's short form only.
    schematic = view is NetlistView.SCHEMATIC and name == view.value
    ch = characterize(dut, params.bench_setup(), plan, root, device_params=hand.op_params() if schematic else (),
                      workers=workers(), stored=taken > 0)
    data = sim_record(name, netlist, plan, ch)
    if runs_of is not None:
        data["runs_of"] = {"build": str(runs_of), "taken": taken, "why_none": why}
    data["hand"] = (rep.hand_checks(params, ch, _feedback(dut, params, root / "hand"))
                    if schematic and {Family.LOOP, Family.PSR} <= families else [])
    data["c2_design"] = (compensation.c2_design(ch.op_values[C2_DESIGN_CONDITION.label], c_miller=params.miller_farad,
                                                mirror_ratio=params.vccs_mirror_ratio, c2_drawn=params.c2_farad)
                         if schematic else None)
    (d / f"sim_{name}.json").write_text(json.dumps(data, indent=1))
    print(f"sim ({name}): {len(ch.readings)} figures, {len(ch.cross_checks)} cross-checks"
          + ("" if runs_of is None else f"; {taken} runs of {runs_of} taken to be read again{f' (none: {why})' if why else ''}"))


def _take_runs(build: Path, name: str, netlist: Path, root: Path) -> tuple[int, str]:
    """The runs of another build of the block (the sign-off's, for a planted fault's copy) under
    its sim/<name>/, copied into `root` to be read again (characterize's stored runs), when
    they ran on a netlist byte for byte this one: its hash in that build's extraction record
    (pex.json), the file still that, and this netlist's hash the same. Each deck then read must
    be this run's deck byte for byte once the path of the netlist it includes is this one's (a
    run whose deck differs in any other byte fails); a deck no run was kept for is run. Returns
    how many runs were copied and, when none, why."""
    record = json.loads(need(build / "pex.json").read_text())
    theirs, digest = Path(record["netlist"]).resolve(), record.get("netlist_sha256")
    if not digest or not theirs.is_file() or stamps.file_hash(theirs) != digest:
        return 0, f"{build / 'pex.json'} names no netlist that is still the one extracted"
    if stamps.file_hash(netlist) != digest:
        return 0, "this extracted netlist is not the one those runs ran on"
    ours, taken = f".include {netlist.resolve()}\n", 0
    for deck in sorted((build / "sim" / name).glob("**/*.sp")):
        text = deck.read_text()
        if text.count(f".include {theirs}\n") != 1:
            continue
        dest = root / deck.parent.relative_to(build / "sim" / name)
        shutil.copytree(deck.parent, dest)
        (dest / deck.name).write_text(text.replace(f".include {theirs}\n", ours))
        taken += 1
    return taken, "" if taken else f"{build / 'sim' / name} holds no run of that netlist"


def _feedback(dut: DutView, params: ldo_core.LdoCoreParams, root: Path) -> dict[str, tuple]:
    """The feedback admittance into the held gate (abrail.sim.hand_benches) at each short-form
    condition, on a copy of the block's netlist with its gate as a pin: condition -> (freq, Y)."""
    from abrail.sim import hand_benches as hb
    from abrail.sim.ngspice import run_many
    root.mkdir(parents=True)
    copy_name = f"{dut.subckt}_gate"
    copy = root / f"{copy_name}.spice"
    copy.write_text(hb.gate_pin_netlist(dut.netlist.read_text(), dut.subckt, ldo_core.GATE, copy_name))
    gate_dut = DutView(dut.view, copy, copy_name, (*dut.ports, ldo_core.GATE), dut.roles)
    conds = short_form_conditions()
    runs = run_many([(hb.feedback_deck(gate_dut, params.bench_setup(), c, ldo_core.GATE), root / c.label)
                     for c in conds], workers())
    return {c.label: (r.tables["feedback"].scale, hb.feedback_admittance(r.tables["feedback"]))
            for c, r in zip(conds, runs)}


def step_sim(block: str, families: frozenset[Family] = ALL_FAMILIES) -> None:
    _simulate(block, NetlistView.SCHEMATIC, out_dir(block) / f"{block}.spice", families)


MC_FAMILIES = frozenset({Family.LOOP, Family.PSR, Family.SECOND})
# The Monte Carlo's nominal run: the seeds' condition with mismatch off.
MC_NOMINAL = Condition(TYPICAL, LOAD_MIN_MA)


def _figures_by_bench(readings: list[dict]) -> dict[str, dict[str, tuple]]:
    """condition -> bench (its run folder's name) -> that bench's (quantity, value) pairs."""
    out: dict[str, dict[str, list]] = {}
    for r in readings:
        out.setdefault(r["condition"], {}).setdefault(Path(r["run_folder"]).name, []).append(
            (r["quantity"], r["value"]))
    return {c: {b: tuple(sorted(f)) for b, f in benches.items()} for c, benches in out.items()}


def mismatch_problems(record: dict) -> list[str]:
    """Why the Monte Carlo record does not prove that mismatch was drawn ([] when it does).

    A seed repeats a run at a bench when every figure of that bench is the same. The record
    proves mismatch when, at every bench of the nominal run, no seed repeats the nominal run and
    no two seeds repeat each other: both counts must be zero. Each bench is its own deck with its
    own seed, so a deck that loses its mismatch shows on its own. One figure alone may tie by
    chance: ngspice echoes the operating point's with six digits (10 uV of VOUT, 1 nA of
    current), and two real draws can land on the same one; all of a bench's figures at once do
    not."""
    if "nominal" not in record:
        return ["the record holds no nominal run (mismatch off) to compare the seeds with"]
    nominal = _figures_by_bench(record["nominal"]["readings"]).get(record["nominal"]["condition"])
    if not nominal:
        return ["the nominal run has no figures"]
    seeds = _figures_by_bench(record["readings"])
    problems = [] if len(record["conditions"]) >= 2 else ["fewer than two seeds"]
    first: dict[tuple[str, tuple], str] = {}
    for label in record["conditions"]:
        for bench, figures in nominal.items():
            mine = seeds.get(label, {}).get(bench)
            if mine is None:
                problems.append(f"{label} has no figures from {bench}")
                continue
            if mine == figures:
                problems.append(f"{label} repeats the nominal run at {bench}")
            other = first.setdefault((bench, mine), label)
            if other != label:
                problems.append(f"{label} repeats {other} at {bench}")
    return problems


def step_mc(block: str) -> None:
    """The short fixed-seed Monte Carlo: mismatch at typical, 30 seeds, loop and PSR benches,
    and the same benches once with mismatch off. The record keeps the nominal run's figures;
    it is set aside, and the step fails, unless they prove that mismatch was drawn."""
    d = out_dir(block)
    netlist = d / f"{block}.spice"
    _simulate(block, NetlistView.SCHEMATIC, netlist, MC_FAMILIES, monte_carlo_conditions(), name=MONTE_CARLO)
    path = d / f"sim_{MONTE_CARLO}.json"
    record = json.loads(path.read_text())
    path.unlink()  # written again only once it proves mismatch: a failure below leaves no record
    dut = _dut(NetlistView.SCHEMATIC, netlist)
    nominal = characterize(dut, ldo_core.LdoCoreParams().bench_setup(), (MC_NOMINAL,),
                           fresh(d / "sim" / f"{MONTE_CARLO}_nominal"), workers=workers(), families=MC_FAMILIES)
    record["nominal"] = {"condition": MC_NOMINAL.label, "readings": [asdict(r) for r in nominal.readings]}
    problems = mismatch_problems(record)
    if problems:
        rejected = d / f"sim_{MONTE_CARLO}.rejected.json"
        rejected.write_text(json.dumps(record, indent=1))
        raise FlowError(f"the Monte Carlo does not prove mismatch ({rejected}): " + "; ".join(problems))
    path.write_text(json.dumps(record, indent=1))
    print(f"mc: mismatch proven against the nominal run {MC_NOMINAL.label}")


def step_corners(block: str) -> None:
    """The rest of the full corner sweep: every MOS corner at -40, 27 and 125 degC, both loads."""
    _simulate(block, NetlistView.SCHEMATIC, out_dir(block) / f"{block}.spice",
              conditions=remaining_corner_conditions(), name=CORNERS)


FULL = "full"


def step_full(block: str, reread: str | None = None) -> None:
    """Every bench family over the whole binding grid, on the schematic and on the extracted
    netlist; the record goes to abrail/data/full_run.json (commit it) and the run's folders to
    build/<block>/full/<run>/. With `reread`, the runs of that earlier full run are read again by
    today's readers (each checked to be today's deck; what it lacks is run), and its usage is
    carried over from the record that names it."""
    from abrail import grid
    d = out_dir(block)
    commit, dirty = grid.source_commit(REPO)
    usages, usage_of_run = {}, None
    if reread is None:
        run = f"full-{commit}{'-dirty' if dirty else ''}"
        root = fresh(d / FULL / run)
    else:
        run, root = reread, d / FULL / reread
        previous = grid.load_full_run()
        if not root.is_dir() or previous is None or previous.get("run") != run or run.endswith("-dirty"):
            raise FlowError(f"{root}: no clean full run recorded under that name to read again")
        usage_of_run = previous["usage"]
    netlists = {NetlistView.SCHEMATIC.value: need(d / f"{block}.spice"),
                NetlistView.EXTRACTED.value: Path(json.loads(need(d / "pex.json").read_text())["netlist"])}
    setup = ldo_core.LdoCoreParams().bench_setup()
    sims = []
    for view, netlist in netlists.items():
        ch, plan, usage = grid.run_grid(_dut(NetlistView(view), netlist), setup, root / view, workers(), view,
                                        stored=reread is not None)
        sim = sim_record(view, netlist, plan, ch)
        (root / f"sim_{view}.json").write_text(json.dumps(sim, indent=1))
        sims.append(sim)
        usages[view] = usage
        print(f"full grid, {view}: {len(ch.readings)} figures, {len(ch.cross_checks)} cross-checks, "
              f"{len(ch.failures)} failed benches; {usage.text()}")
    record = rep.full_run_record(sims, run, commit, dirty, netlists, usages, root)
    if usage_of_run is not None:
        record.update(usage=usage_of_run, read_again={view: grid.usage_record(u) for view, u in usages.items()})
    grid.FULL_RUN_PATH.write_text(json.dumps(record, indent=1, ensure_ascii=False) + "\n")
    rep.print_full_run(record)
    total = grid.Usage(sum(u.cpu_s for u in usages.values()), sum(u.wall_s for u in usages.values()), workers())
    print(f"full run {run}{' read again' if reread else ''}: {total.text()}")


def step_gds(block: str) -> None:
    from abrail.layout import supply
    from abrail.layout.views import generate
    views = generate(ldo_core.block(), out_dir(block))
    print(f"gds: {views.gds}\ncdl: {views.cdl}\nlef: {views.lef}")
    print(supply.report(list(views.supply)))


def step_drc(block: str) -> None:
    from abrail.flows.drc import run_drc
    d = out_dir(block)
    result = run_drc(need(d / f"{block}.gds"), fresh(d / "drc"))
    (d / "drc.json").write_text(json.dumps(rep.drc_record(result), indent=1))
    print(result.summary())
    if not result.passed:
        raise FlowError("DRC failed")


def step_lvs(block: str) -> None:
    from abrail.flows.lvs import run_lvs
    d = out_dir(block)
    work = fresh(d / "lvs")
    results = {
        "block": run_lvs(need(d / f"{block}.gds"), need(d / f"{block}.cdl"), work / "block"),
        "wrapper": run_lvs(need(d / f"{block}_wrap.gds"), need(d / f"{block}_wrap.cdl"), work / "wrapper"),
    }
    (d / "lvs.json").write_text(json.dumps({k: rep.lvs_record(v) for k, v in results.items()}, indent=1))
    for k, v in results.items():
        print(f"LVS {k}: {v.summary()}")
    if not all(v.passed for v in results.values()):
        raise FlowError("LVS failed")


# The nets of the supply and output paths that the current-density gate solves, and the
# conditions of its currents: the heaviest load at the hottest temperature, every MOS corner.
EM_NETS = ("VIN", "VOUT", "GND")
EM_OUTPUTS = ("VOUT", "VSENSE")
def em_conditions() -> tuple[Condition, ...]:
    return tuple(Condition(corner(m, TEMP_MAX_C), LOAD_MAX_MA) for m in MosCorner)


def step_em(block: str) -> None:
    """Device terminal currents from operating points at em_conditions() (each terminal at its
    largest), then the current density and IR drop of EM_NETS on the GDS, and every figure of it
    read a second time (abrail.flows.ir_check); fails unless every piece and cut is within its
    derated rating, every input was read and every figure agrees with its second reading."""
    from abrail.flows import current_density as cd
    from abrail.flows import ir_check
    from abrail.flows.current_density import analyse
    from abrail.sim import terminal_currents as tc
    from abrail.sim.ngspice import run_many
    d = out_dir(block)
    netlist, gds, boxes = need(d / f"{block}.spice"), need(d / f"{block}.gds"), need(d / f"{block}.contacts.json")
    work = fresh(d / "em")
    params = ldo_core.LdoCoreParams()
    devices, setup = ldo_core.devices(params), params.bench_setup()
    dut = _dut(NetlistView.SCHEMATIC, netlist)
    conditions = em_conditions()
    runs = run_many([(tc.deck(dut, setup, c, devices), work / c.label) for c in conditions], workers())
    per, problems = {}, []
    for c, run in zip(conditions, runs):
        per[c.label] = tc.terminals(devices, run.scalars)
        problems += tc.kcl_problems(per[c.label], run.scalars, setup, c, "VIN", "GND", EM_OUTPUTS)
    if problems:
        raise FlowError("terminal currents: " + "; ".join(problems))
    currents = d / "terminal_currents.json"
    currents.write_text(json.dumps({"netlist": str(netlist), "conditions": [c.label for c in conditions],
                                    "terminals": tc.worst(per)}, indent=1))
    result = analyse(gds, block, EM_NETS, currents, boxes, TEMP_MAX_C)
    record = rep.em_record(result, [c.label for c in conditions], currents)
    record["second_readings"] = [a.record() for a in ir_check.second_reading(
        result, currents, boxes, cd.kit_tech(TEMP_MAX_C)[0], work / "grid")] if result.nets else []
    record["grid_um"], record["agreement"] = ir_check.GRID_UM, ir_check.AGREEMENT
    (d / "current_density.json").write_text(json.dumps(record, indent=1))
    print("\n".join(rep.em_lines(record)))
    problems = rep.em_record_problems(record)
    if problems:
        raise FlowError("; ".join(problems))


def step_pex(block: str) -> None:
    from abrail.flows.pex import extract
    d = out_dir(block)
    result = extract(need(d / f"{block}.gds"), block, fresh(d / "pex"), ldo_core.PINS)
    # The netlist's hash pins the bytes a later step reads again (pexsim --runs-of).
    record = dict(rep.pex_record(result), netlist_sha256=stamps.file_hash(result.netlist))
    (d / "pex.json").write_text(json.dumps(record, indent=1))
    print(f"pex: {result.netlist} ({sum(result.extracted.devices.values())} devices, "
          f"{result.extracted.resistors} R, {result.extracted.capacitors} C, {result.run.seconds:.0f} s)")


def step_pexsim(block: str, families: frozenset[Family] = ALL_FAMILIES, runs_of: str | None = None) -> None:
    """The benches on the extracted netlist; with runs_of (the build folder of another run of the
    block: a planted fault's copy names the sign-off's), that build's runs of a netlist byte for
    byte this one are read again, not run (_take_runs)."""
    record = json.loads(need(out_dir(block) / "pex.json").read_text())
    _simulate(block, NetlistView.EXTRACTED, Path(record["netlist"]), families,
              runs_of=None if runs_of is None else Path(runs_of))


def step_verdict(block: str) -> None:
    d = out_dir(block)
    sims = [json.loads(need(d / f"sim_{name}.json").read_text()) for name in rep.SIM_RECORDS]
    layout_area = rep.area_mm2(d / f"{block}.gds") if (d / f"{block}.gds").is_file() else None
    try:
        lef_area = rep.lef_area_mm2(d / f"{block}.lef")
    except (OSError, ValueError):
        lef_area = None   # the area is then unconfirmed, and its row undecided
    outcome = rep.collect_measurements(sims, layout_area, lef_area_mm2=lef_area)
    (d / "verdict.json").write_text(json.dumps(outcome, indent=1))
    print(f"verdict: {d / 'verdict.json'}")


def step_record(block: str) -> None:
    """Write the binding rows this sign-off meets into abrail/data/met_rows.json (on request)."""
    for r in rep.record_met_rows(out_dir(block)):
        print(f"recorded: {r.row_id} {r.figure:.6g} {r.unit} at {r.condition} (run {r.run})")


def step_golden(block: str) -> None:
    """Rewrite the golden netlist, CDL and LEF from today's generator (on request only)."""
    from abrail.layout.views import generate
    GOLDEN.mkdir(parents=True, exist_ok=True)
    (GOLDEN / f"{block}.spice").write_text(ldo_core.netlist())
    tmp = fresh(out_dir(block).parent / "golden_tmp")
    views = generate(ldo_core.block(), tmp)
    shutil.copy(views.cdl, GOLDEN / f"{block}.cdl")
    shutil.copy(views.lef, GOLDEN / f"{block}.lef")
    shutil.rmtree(tmp)
    print(f"golden: rewritten in {GOLDEN}")
