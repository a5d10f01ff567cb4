"""The bandgap's benches over its corners, the figures read from them, and each figure's second,
independent reading; the design of its resistors from its equation, run in code.

Conditions: every MOS, bipolar and resistor section of the kit crossed (45 corners), at twelve
temperatures from -40 to 125 degC, VIN 3.3 V, the default trim code; the line benches sweep VIN
over 3.0 to 3.6 V. What runs where:
- over temperature (operating points at the twelve temperatures): VREF, VBG, Q4's VBE, the
  supply and IBIAS currents, every npn's collector current and voltages: 45 corners;
- line regulation, PSR (.ac), loop gain (Tian's probe at the amplifier's output): 45 corners,
  at -40, 27 and 125 degC (the loop at all twelve);
- start-up from VIN ramps of 1 us and 1 ms: 45 corners, twelve temperatures;
- trim sweep of all 16 codes, noise, the second readings by transient (PSR by a sine on VIN,
  VREF's response to a VIN step): typical and the two extremes (everything slow, everything fast);
- the second wave (abrail.blocks.bandgap_second), after the benches above: a deck of its own at
  the condition where each figure is least and where it is greatest, for each figure not read
  twice there yet; the untrimmed VREF, box TC and drift of a corner derived from its settled
  start-ups;
- the Monte Carlo: 30 fixed seeds with the mismatch sections of MOS, bipolar and resistor
  models at typical, and the nominal run with mismatch off, each in one deck: its operating point
  at 27 degC, then every whole degree from -40 to 125 degC stepped from it (the untrimmed VREF is
  read at 27 degC, the box TC over the range).
"""
from __future__ import annotations

import math
import shutil
from collections.abc import Sequence
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from abrail.analysis import bandgap_design as design
from abrail.blocks import bandgap as bg
from abrail.blocks import bandgap_second as second
from abrail.blocks.ldo_core import LdoCoreParams
from abrail.sim import measure
from abrail.sim import reference as ref
from abrail.sim.characterize import CrossCheck, Failure, Reading
from abrail.sim.corners import HbtCorner, MosCorner, ResCorner
from abrail.sim.ngspice import Deck, RunResult, SimError, run_many

SCHEMATIC = "schematic"
MONTE_CARLO_SEEDS = tuple(range(1, 31))
MISMATCH = ref.ref_corner(MosCorner.TT, HbtCorner.TYP, ResCorner.TYP, mismatch=True)

# Second readings must agree this closely (a factor of 2, a swapped sign or a min for a max fails).
VREF_AGREE_V = 1e-3          # operating point against the settled start-up
# The nominal run's stepped VREF against its operating point found from scratch at the range's
# ends: a twentieth of 1 ppm/K over the range (0.6 V x 165 K x 1e-6 = 99 uV). The stepped sweep at
# ngspice's default tolerance was 17 to 23 uV off (abrail.sim.reference, STEPPED_RELTOL).
STEPPED_AGREE_V = 5e-6
# Where the nominal run's VREF is found from scratch too: the range's ends.
SCRATCH_C = (ref.TEMPERATURES_C[0], ref.TEMPERATURES_C[-1])
IQ_AGREE_REL = 0.02
PSR_AGREE_DB = second.PSR_AGREE_DB  # .ac against a sine on VIN
LINE_AGREE_DB = 3.0          # DC line slope against |PSR| at 10 Hz
NOISE_AGREE_REL = 0.05       # ngspice's integral against ours
# The equation against ngspice: a fraction of VREF. The core's delta-VBE is the equation's times
# the model's emission coefficient (1.018) and a little more; a factor of 2 in R1/R0 or ln(mn)
# moves VREF by about 0.19 V, a lost factor 2 by about 0.09 V.
EQUATION_AGREE_REL = 0.02
TRIM_EQUATION_AGREE_REL = 0.02


def npn_names(netlist_text: str) -> tuple[str, ...]:
    """The npn13G2 instances of a netlist (the bench reads each one's currents and voltages):
    taken from the netlist itself, so that a copy with other npns is read as it is."""
    return tuple(ln.split()[0][2:] for ln in netlist_text.splitlines()
                 if ln.startswith("XQ") and " npn13G2 " in f" {ln} ")


def ref_bench(netlist: Path) -> ref.RefBench:
    """The block's bench: IBIAS into a replica of ldo_core's bias diode, the load it will drive."""
    nb = LdoCoreParams().n_bias
    return ref.RefBench(netlist, bg.NAME, bg.PINS, bg.TRIM_PINS,
                        f"XIBL ibl ibl 0 0 sg13_hv_nmos w={nb.w:g}u l={nb.l:g}u ng={nb.ng} m=1")


def write_views(d: Path, p: bg.BandgapParams | None = None) -> tuple[Path, Path]:
    """The block's netlist and the loop-gain bench's copy with the amplifier's output as a pin."""
    p = p or bg.BandgapParams()
    d.mkdir(parents=True, exist_ok=True)
    net, loop = d / f"{bg.NAME}.spice", d / f"{bg.NAME}_loop.spice"
    net.write_text(bg.netlist(p))
    loop.write_text(bg.netlist(p, opamp_out="oa", name=f"{bg.NAME}_loop", extra_pins=("oa", bg.GATE_LINE)))
    return net, loop


def _temp_label(corner_name: str, temp_c: float) -> str:
    return f"{corner_name}_{'m' if temp_c < 0 else ''}{abs(temp_c):g}"


# ---- The design, run in code --------------------------------------------------------------

DESIGN_TEMPS_C = (26.0, 27.0, 28.0)


def read_slopes(p: bg.BandgapParams, work: Path, workers: int = 1) -> design.Slopes:
    """The slopes and the bracket at 27 degC, typical, default code."""
    net, _ = write_views(work, p)
    bench = ref_bench(net)
    deck = ref.temperature_deck(bench, ref.RefCondition(ref.TYPICAL, p.default_code), npn_names(net.read_text()), bg.Q4_NODE,
                                bg.R0_TOP, (p.unit_l, p.long_l), p.unit_w, DESIGN_TEMPS_C)
    folder = work / "design"
    if folder.exists():
        shutil.rmtree(folder)
    s = run_many([(deck, folder)], workers)[0].scalars
    r_short, r_long = -1.0 / s["r_short_t1"], -1.0 / s["r_long_t1"]
    c = design.tap_ratio(p, r_short, r_long)
    return design.Slopes(dvbe4_dt=(s["vbe4_t2"] - s["vbe4_t0"]) / 2.0, dir0_dt=(s["vr0_t2"] - s["vr0_t0"]) / 2.0,
                         bracket_v=s["vref_t1"] / c, r_short=r_short, r_long=r_long)


def design_record(p: bg.BandgapParams, work: Path) -> dict:
    """The design run again from today's drawn block: R1/R0 for zero temperature coefficient,
    rounded to units, and the divider of whole units nearest the tap the bracket asks for (its
    total kept near the drawn one). The block holds what its equation designs when R1's units
    are the design's and the drawn tap is within 0.2 % of the design's (two dividers of units
    may tie that closely). The derivation is printed by the report."""
    s = read_slopes(p, work)
    ratio, r1_fixed = design.r1_units_for_ztc(s, p)
    c_target = bg.VREF_TARGET_V / s.bracket_v
    c_drawn = design.tap_ratio(p, s.r_short, s.r_long)
    drawn = design.Divider(p.rt_long, p.rt_fine, p.rb_long, p.rb_fine)
    divider = design.divider_for(c_target, p.r1_units_at(p.default_code) * s.r_short, s.r_short, s.r_long,
                                 drawn.total(s.r_short, s.r_long))
    return {"slopes": asdict(s), "r1_over_r0_design": ratio, "r1_fixed_design": r1_fixed,
            "r1_fixed_drawn": p.r1_units, "c_design": c_target, "c_drawn": c_drawn,
            "divider_design": asdict(divider), "divider_drawn": asdict(drawn),
            "agrees": r1_fixed == p.r1_units and abs(c_drawn / c_target - 1) < 2e-3,
            "derivation": design.derivation(s, p) + [
                f"the divider the design draws: Rt {divider.rt_long} long + {divider.rt_fine} short, Rb "
                f"{divider.rb_long} long + {divider.rb_fine} short units (c = "
                f"{divider.ratio(p.r1_units_at(p.default_code) * s.r_short, s.r_short, s.r_long):.5f})"]}


# ---- The plan -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    kind: str
    cond: ref.RefCondition
    deck: Deck
    folder: Path
    temps: tuple[float, ...] = ()
    freq: float = 0.0
    npns: tuple[str, ...] = ()


def jobs_for(p: bg.BandgapParams, net: Path, loop_net: Path, root: Path, kinds: frozenset[str],
             corners: tuple = None) -> list[Job]:
    """Every deck of the bandgap's sign-off (or of the kinds asked for)."""
    bench = ref_bench(net)
    corners = corners or ref.every_corner()
    code = p.default_code
    npns = npn_names(net.read_text())
    jobs: list[Job] = []

    def add(kind, cond, deck, temps=(), freq=0.0):
        jobs.append(Job(kind, cond, deck, root / cond.label / deck.name, temps, freq, npns))

    for c in corners:
        cond = ref.RefCondition(c, code)
        if "temperature" in kinds:
            add("temperature", cond, ref.temperature_deck(bench, cond, npns, bg.Q4_NODE, bg.R0_TOP,
                                                          (p.unit_l, p.long_l), p.unit_w), ref.TEMPERATURES_C)
        if "line" in kinds:
            add("line", cond, ref.line_deck(bench, cond), ref.HOT_COLD_C)
        if "psr" in kinds:
            add("psr", cond, ref.psr_deck(bench, cond), ref.HOT_COLD_C)
        if "loop" in kinds:
            add("loop", cond, ref.loop_deck(bench, cond, loop_net, f"{bg.NAME}_loop"), ref.TEMPERATURES_C)
        if "startup" in kinds:
            for ramp in ref.START_RAMPS_S:
                add("startup", cond, ref.startup_deck(bench, cond, ramp), ref.TEMPERATURES_C, ramp)
    for c in ref.EXTREMES:
        cond = ref.RefCondition(c, code)
        if "trim" in kinds:
            add("trim", cond, ref.trim_deck(bench, cond, 2 ** p.trim_bits, bg.Q4_NODE), ref.HOT_COLD_C)
        if "noise" in kinds:
            add("noise", cond, ref.noise_deck(bench, cond))
        if "second" in kinds:
            for f in ref.PSR_FREQS_HZ:
                add("psr_tran", cond, ref.psr_tran_deck(bench, cond, f), freq=f)
            add("line_step", cond, ref.line_step_deck(bench, cond))
    if "montecarlo" in kinds:
        for s in MONTE_CARLO_SEEDS:
            cond = ref.RefCondition(MISMATCH, code, seed=s)
            add("montecarlo", cond, ref.stepped_temperature_deck(bench, cond))
        cond = ref.RefCondition(ref.TYPICAL, code)
        add("montecarlo_nominal", cond, ref.stepped_temperature_deck(bench, cond, SCRATCH_C))
    return jobs


def plan_of(jobs: list[Job]) -> dict[str, list[str]]:
    """Condition label -> the groups of figures asked for there (what a design target's family
    names): built from the decks planned, not from what they gave, so that a bench that failed
    leaves its figures missing where they were asked for."""
    plan: dict[str, set[str]] = {}

    def ask(label: str, *groups: str) -> None:
        plan.setdefault(label, set()).update(groups)

    for j in jobs:
        corner = j.cond.corner.name
        if j.kind == "temperature":
            ask(corner, "over_temperature", "untrimmed")
            for t in j.temps:
                ask(_temp_label(corner, t), "temperature")
        elif j.kind in ("line", "psr", "loop", "trim"):
            for t in j.temps:
                ask(_temp_label(corner, t), j.kind, *(("trim_room",) if j.kind == "trim" and t == ref.ROOM_C else ()))
        elif j.kind == "startup":
            for t in j.temps:
                ask(f"{_temp_label(corner, t)}_{_ramp_tag(j.freq)}", "startup")
        elif j.kind == "noise":
            ask(corner, "noise")
        elif j.kind == "line_step":
            ask(_temp_label(corner, ref.ROOM_C), "line_step")
        elif j.kind == "montecarlo":
            ask(j.cond.label, "untrimmed", "montecarlo", "over_temperature")
        elif j.kind == "montecarlo_nominal":
            ask(j.cond.label, "montecarlo_nominal")
    return {k: sorted(v) for k, v in sorted(plan.items())}


SIGNOFF_KINDS = frozenset({"temperature", "line", "psr", "loop", "startup", "trim", "noise", "second"})


# ---- Reading the figures ------------------------------------------------------------------

@dataclass(frozen=True)
class Figure:
    """One figure a reader takes from a run, before it is given its condition and run folder."""
    quantity: str
    value: float
    unit: str

    def __post_init__(self):
        if not self.quantity or not isinstance(self.unit, str):
            raise ValueError(f"a figure names its quantity and unit: {self.quantity!r}, {self.unit!r}")


def vref_figures(temps_c: Sequence[float], vrefs: Sequence[float]) -> tuple[Figure, ...]:
    """VREF over one sweep of temperature: its box temperature coefficient, and its drift, the
    largest less the least wherever in the sweep they lie (not the last less the first)."""
    return (Figure("box_tc", ref.box_tc_ppm(list(temps_c), list(vrefs)), "ppm/K"),
            Figure("vref_drift", (max(vrefs) - min(vrefs)) * 1e3, "mV"))


def npn_figures(ics_a: Sequence[float], vces_v: Sequence[float]) -> tuple[Figure, ...]:
    """The least and greatest collector current and VCE over the block's npns at one
    temperature, each held against the model card's range by the report."""
    return (Figure("npn_ic_min", min(ics_a) * 1e6, "µA"),
            Figure("npn_ic_max", max(ics_a) * 1e6, "µA"),
            Figure("npn_vce_min", min(vces_v), "V"),
            Figure("npn_vce_max", max(vces_v), "V"))


def trim_figures(vrefs: Sequence[float], default_code: int, tag: str = "") -> tuple[Figure, ...]:
    """The trim sweep at one temperature (VREF at each code, in code order): the least and
    greatest step between neighbouring codes, and the reach down and up from the default code,
    in mV; `tag` marks a temperature away from the one the trim is set at."""
    steps = np.diff(vrefs) * 1e3
    return (Figure(f"trim_step_min{tag}", float(steps.min()), "mV"),
            Figure(f"trim_step_max{tag}", float(steps.max()), "mV"),
            Figure(f"trim_reach_down{tag}", (vrefs[default_code] - vrefs[0]) * 1e3, "mV"),
            Figure(f"trim_reach_up{tag}", (vrefs[-1] - vrefs[default_code]) * 1e3, "mV"))


def startup_points_problem(counts: Sequence[int], temps: int, bound: int) -> str | None:
    """Why the time points of a start-up run cannot stand: not one count a temperature, or the
    largest count past the bound its steps allow; None when they stand."""
    if len(counts) != temps or max(counts) > bound:
        return f"time points a start-up {list(counts)}: not one count a temperature within {bound}"
    return None


class Readout:
    def __init__(self):
        self.readings: list[Reading] = []
        self.checks: list[CrossCheck] = []
        self.failures: list[Failure] = []
        self.vref_op: dict[str, tuple[float, str]] = {}
        self.iq_op: dict[str, tuple[float, str]] = {}
        self.ibias_op: dict[str, tuple[float, str]] = {}
        # corner -> the temperatures of its operating points (its box TC and drift)
        self.sweeps: dict[str, tuple[float, ...]] = {}

    def add(self, quantity: str, value: float, unit: str, label: str, folder: Path) -> None:
        self.readings.append(Reading(quantity, float(value), unit, label, str(folder)))

    def add_figures(self, figures: Sequence[Figure], label: str, folder: Path) -> None:
        for f in figures:
            self.add(f.quantity, f.value, f.unit, label, folder)

    def check(self, quantity, label, primary, secondary, tol, relative, p_run, s_run) -> None:
        self.checks.append(CrossCheck(quantity, label, primary, secondary, tol, relative, str(p_run), str(s_run)))


def _read_temperature(job: Job, r: RunResult, p: bg.BandgapParams, out: Readout) -> None:
    s, name = r.scalars, job.cond.corner.name
    vrefs = [s[f"vref_t{i}"] for i in range(len(job.temps))]
    out.add_figures(vref_figures(job.temps, vrefs), name, r.folder)
    out.sweeps[name] = tuple(job.temps)
    for i, t in enumerate(job.temps):
        label = _temp_label(name, t)
        iq = -s[f"ivin_t{i}"] - s[f"ibias_t{i}"]
        out.add("vref", vrefs[i], "V", label, r.folder)
        out.add("iq", iq * 1e6, "µA", label, r.folder)
        out.add("ibias", s[f"ibias_t{i}"] * 1e6, "µA", label, r.folder)
        out.vref_op[label] = (vrefs[i], str(r.folder))
        out.iq_op[label] = (iq, str(r.folder))
        out.ibias_op[label] = (s[f"ibias_t{i}"], str(r.folder))
        ics = [s[f"ic_{n}_t{i}"] for n in job.npns]
        vces = [s[f"vbe_{n}_t{i}"] - s[f"vbc_{n}_t{i}"] for n in job.npns]
        out.add_figures(npn_figures(ics, vces), label, r.folder)
        if t == ref.ROOM_C:
            out.add("vref_untrimmed", vrefs[i], "V", name, r.folder)
        if job.cond.corner == ref.TYPICAL:
            r_short, r_long = -1.0 / s[f"r_short_t{i}"], -1.0 / s[f"r_long_t{i}"]
            c = design.tap_ratio(p, r_short, r_long)
            eq = bg.vref_equation(s[f"vbe4_t{i}"], t, p.r1_units_at(p.default_code) / p.r0_units, p.mn, c)
            out.add("vref_equation", eq, "V", label, r.folder)
            out.check("vref_equation", label, vrefs[i], eq, EQUATION_AGREE_REL, True, r.folder, r.folder)


def _read_stepped(job: Job, r: RunResult, out: Readout) -> None:
    """A Monte Carlo deck: VREF at 27 degC (the untrimmed spread) and, over every whole degree of
    the range, its box TC, drift and the temperatures of its least and greatest VREF; for the
    nominal run, its stepped VREF against the one found from scratch at the range's ends."""
    temps, vrefs = ref.stepped_vref(r.tables["stepped_up"], r.tables["stepped_down"])
    label = job.cond.label
    seed = job.kind == "montecarlo"
    out.add("vref_untrimmed" if seed else "vref_mc_nominal", vrefs[temps.index(ref.ROOM_C)], "V", label, r.folder)
    out.add("box_tc" if seed else "box_tc_mc_nominal", ref.box_tc_ppm(list(temps), list(vrefs)), "ppm/K", label,
            r.folder)
    if seed:
        out.add("vref_drift", (max(vrefs) - min(vrefs)) * 1e3, "mV", label, r.folder)
        least_at, greatest_at = ref.box_extremes(temps, vrefs)
        out.add("vref_least_at", least_at, "°C", label, r.folder)
        out.add("vref_greatest_at", greatest_at, "°C", label, r.folder)
    for i, t in enumerate(() if seed else SCRATCH_C):
        scratch = r.tables[f"scratch_t{i}"]
        if len(scratch.scale) != 1 or abs(scratch.scale[0] - t) > 1e-6 or "v(vref)" not in scratch.columns:
            raise ValueError(f"the operating point from scratch at {t:g} degC is not one point at {t:g} degC")
        out.check("vref_stepped", _temp_label(label, t), vrefs[temps.index(t)], float(scratch.columns["v(vref)"][0]),
                  STEPPED_AGREE_V, False, r.folder, r.folder)


def _read_line(job, r, out) -> None:
    for i, t in enumerate(job.temps):
        out.add("line_regulation", ref.line_regulation_mv_per_v(r.tables[f"line_t{i}"]), "mV/V",
                _temp_label(job.cond.corner.name, t), r.folder)


def _read_psr(job, r, out) -> None:
    for i, t in enumerate(job.temps):
        label = _temp_label(job.cond.corner.name, t)
        for f in ref.PSR_FREQS_HZ:
            out.add(f"psr_{_freq(f)}", ref.response_db(r.tables[f"psr_t{i}"], f), "dB", label, r.folder)


def _freq(f: float) -> str:
    return {10.0: "10hz", 1e5: "100khz", 1e6: "1mhz"}[f]


def _read_loop(job, r, out) -> None:
    for i, t in enumerate(job.temps):
        label = _temp_label(job.cond.corner.name, t)
        tv, ti = r.tables[f"tian_v_t{i}"], r.tables[f"tian_i_t{i}"]
        loop = measure.tian_loop_gain(tv, ti)
        m = measure.loop_margins(tv.scale, loop)
        out.add("loop_phase_margin", m.phase_margin_deg, "°", label, r.folder)
        out.add("loop_gain_margin", m.gain_margin_db if math.isfinite(m.gain_margin_db) else second.NO_GAIN_MARGIN_DB,
                "dB", label, r.folder)
        out.add("loop_ugf", m.ugf_hz, "Hz", label, r.folder)
        out.add("loop_dc_gain", m.dc_gain_db, "dB", label, r.folder)
        out.add("loop_encirclements", measure.encirclements(tv.scale, loop), "", label, r.folder)


def _ramp_tag(ramp_s: float) -> str:
    return "ramp1us" if ramp_s < 1e-5 else "ramp1ms"


def _read_startup(job, r, out) -> None:
    counts = ref.tran_points_each((Path(r.folder) / "ngspice.out").read_text())
    bound = ref.startup_point_bound(job.freq)
    why = startup_points_problem(counts, len(job.temps), bound)
    if why:
        raise ValueError(why)
    for i, t in enumerate(job.temps):
        label = f"{_temp_label(job.cond.corner.name, t)}_{_ramp_tag(job.freq)}"
        table = r.tables[f"{job.deck.name}_t{i}"]
        t_s, final, iq = ref.startup_reading(table)
        out.add("startup_vref", final, "V", label, r.folder)
        out.add("startup_iq", iq * 1e6, "µA", label, r.folder)
        out.add("startup_ibias", float(np.mean(table.columns["i(vpib)"][table.scale >= 0.9 * table.scale[-1]])) * 1e6,
                "µA", label, r.folder)
        if t_s is None:
            out.failures.append(Failure(label, job.deck.name, str(r.folder),
                                        f"VREF had not settled within {ref.START_BAND:.0%} by the record's end "
                                        f"({final:.4g} V there)"))
        else:
            out.add("startup_time", t_s * 1e6, "µs", label, r.folder)


def _read_trim(job, r, p, out) -> None:
    s, codes = r.scalars, 2 ** p.trim_bits
    for i, t in enumerate(job.temps):
        label = _temp_label(job.cond.corner.name, t)
        v = [s[f"vref_c{c}_t{i}"] for c in range(codes)]
        # The trim is set at 27 degC (the routine reads one die there): its steps and reach are
        # judged there; away from it they grow and shrink with the PTAT current, and are printed.
        out.add_figures(trim_figures(v, p.default_code, "" if t == ref.ROOM_C else "_away"), label, r.folder)
        for c in range(codes):
            out.add("trim_vref", v[c], "V", f"{label}_code{c:02d}", r.folder)


def _read_trim_equation(job, r, p, temp_scalars, out) -> None:
    """The trim sweep's second reading: each code's VREF by the equation, from its own VBE4."""
    s = r.scalars
    for i, t in enumerate(job.temps):
        label = _temp_label(job.cond.corner.name, t)
        r_short, r_long = temp_scalars[t]
        for c in range(2 ** p.trim_bits):
            eq = bg.vref_equation(s[f"vbe4_c{c}_t{i}"], t, p.r1_units_at(c) / p.r0_units, p.mn,
                                  design.tap_ratio(p, r_short, r_long, c))
            out.check("trim_vref", f"{label}_code{c:02d}", s[f"vref_c{c}_t{i}"], eq, TRIM_EQUATION_AGREE_REL, True,
                      r.folder, r.folder)


def _read_noise(job, r, out) -> None:
    total = r.scalars["onoise_total"]
    mine = ref.integrated_noise_v(r.tables["noise"])
    out.add("noise", total * 1e6, "µVrms", job.cond.corner.name, r.folder)
    out.check("noise", job.cond.corner.name, total, mine, NOISE_AGREE_REL, True, r.folder, r.folder)


def _read_psr_tran(job, r, psr_by_label, out) -> None:
    tran_db = second.psr_tran_db(r.tables[job.deck.name], job.freq)
    label = _temp_label(job.cond.corner.name, ref.ROOM_C)
    primary = psr_by_label.get((f"psr_{_freq(job.freq)}", label))
    out.check(f"psr_{_freq(job.freq)}", label, primary[0] if primary else None, tran_db, PSR_AGREE_DB, False,
              primary[1] if primary else "", r.folder)


def _read_line_step(job, r, pm_by_label, out) -> None:
    t = r.tables["line_step"]
    decays, first, last = ref.step_response_decays(t.scale, t.columns["v(vref)"], ref.LINE_STEP_AT_S)
    label = _temp_label(job.cond.corner.name, ref.ROOM_C)
    out.add("line_step_peak", first * 1e3, "mV", label, r.folder)
    out.add("line_step_last", last * 1e3, "mV", label, r.folder)
    pm = pm_by_label.get(label)
    # the second reading of stability: a positive phase margin and a step response that settles
    out.check("loop_stable", label, 1.0 if pm and pm[0] > 0 else 0.0, 1.0 if decays else 0.0, 0.0, False,
              pm[1] if pm else "", r.folder)


def places_of(jobs: Sequence[Job]) -> dict[str, second.At]:
    """Condition label -> where its figures were read, for every label the plan's decks give."""
    places: dict[str, second.At] = {}
    for j in jobs:
        corner = j.cond.corner.name
        if j.kind == "temperature":
            places[corner] = second.At(j.cond)
        if j.kind in ("temperature", "line", "psr", "loop", "trim"):
            places |= {_temp_label(corner, t): second.At(j.cond, t) for t in j.temps}
        elif j.kind == "startup":
            places |= {f"{_temp_label(corner, t)}_{_ramp_tag(j.freq)}": second.At(j.cond, t, j.freq) for t in j.temps}
        elif j.kind == "line_step":
            places[_temp_label(corner, ref.ROOM_C)] = second.At(j.cond)
        elif j.kind.startswith("montecarlo"):
            places[j.cond.label] = second.At(j.cond)
    return places


def _derived_checks(out: Readout) -> None:
    """A corner's untrimmed VREF, box TC and drift read again from the settled 1 us start-up's
    VREF at each temperature (itself the operating point's second reading)."""
    settled = {x.condition.removesuffix("_ramp1us"): x for x in out.readings
               if x.quantity == "startup_vref" and x.condition.endswith("_ramp1us")}
    first = {(x.quantity, x.condition): x for x in out.readings}
    for name, temps in out.sweeps.items():
        labels = [_temp_label(name, t) for t in temps]
        room = _temp_label(name, ref.ROOM_C)
        if not all(label in settled for label in labels) or room not in settled:
            continue  # a start-up that gave no VREF leaves the corner's figures without a second reading
        box, drift = second.box_again(temps, [settled[label].value for label in labels])
        for q, value, tol, rel in (("box_tc", box, second.DERIVED_DRIFT_REL, True),
                                   ("vref_drift", drift, second.DERIVED_DRIFT_REL, True),
                                   ("vref_untrimmed", settled[room].value, second.DERIVED_VREF_V, False)):
            p = first.get((q, name))
            out.check(q, name, p.value if p else None, value, tol, rel, p.run_folder if p else "",
                      settled[labels[0]].run_folder)


def _second_wave(p: bg.BandgapParams, net: Path, loop_net: Path, root: Path, jobs: list[Job], later: list,
                 out: Readout, workers: int, quantities: frozenset[str] | None) -> list[second.SecondJob]:
    """The second readings' own decks, at each figure's least and greatest condition
    (abrail.blocks.bandgap_second; of the quantities named, or of all), run and read; their
    checks and failures join the readout."""
    b = second.Bench(ref_bench(net), loop_net, f"{bg.NAME}_loop", npn_names(net.read_text()), 2 ** p.trim_bits)
    places = places_of(jobs)
    again = second.plan(out.readings, out.checks, places, b, root, quantities)
    for j in again:
        if j.folder.exists():
            shutil.rmtree(j.folder)
    results = run_many([(j.deck, j.folder) for j in again], workers, keep_going=True,
                       progress="bandgap second readings")
    steps = {_temp_label(j.cond.corner.name, ref.ROOM_C): r for j, r in later if j.kind == "line_step"}
    checks, failures = second.read(again, results, out.readings, places, steps, b, p.default_code)
    out.checks += checks
    out.failures += failures
    return again


def run(p: bg.BandgapParams, net: Path, loop_net: Path, root: Path, kinds: frozenset[str], workers: int,
        corners: tuple | None = None, second_of: frozenset[str] | None = None) -> dict:
    """Run the benches asked for and read every figure; a bench that fails is a failure record,
    and the figures it would have given are missing (undecided, never a pass). Then the second
    wave: the figures of `second_of` (all, by default) read again where they are least and
    greatest."""
    jobs = jobs_for(p, net, loop_net, root, kinds, corners)
    for j in jobs:
        if j.folder.exists():
            shutil.rmtree(j.folder)
    results = run_many([(j.deck, j.folder) for j in jobs], workers, keep_going=True, progress="bandgap benches")
    out = Readout()
    resistances: dict[float, tuple[float, float]] = {}
    later = []
    for job, res in zip(jobs, results):
        if isinstance(res, SimError):
            out.failures.append(Failure(job.cond.label, job.deck.name, str(job.folder), str(res)))
            continue
        try:
            if job.kind == "temperature":
                _read_temperature(job, res, p, out)
                if job.cond.corner == ref.TYPICAL:
                    resistances = {t: (-1.0 / res.scalars[f"r_short_t{i}"], -1.0 / res.scalars[f"r_long_t{i}"])
                                   for i, t in enumerate(job.temps)}
            elif job.kind == "line":
                _read_line(job, res, out)
            elif job.kind == "psr":
                _read_psr(job, res, out)
            elif job.kind == "loop":
                _read_loop(job, res, out)
            elif job.kind == "startup":
                _read_startup(job, res, out)
            elif job.kind == "trim":
                _read_trim(job, res, p, out)
                later.append((job, res))
            elif job.kind == "noise":
                _read_noise(job, res, out)
            elif job.kind in ("psr_tran", "line_step"):
                later.append((job, res))
            elif job.kind.startswith("montecarlo"):
                _read_stepped(job, res, out)
        except (measure.MeasureError, KeyError, ValueError) as exc:
            out.failures.append(Failure(job.cond.label, job.deck.name, str(job.folder), f"unread: {exc}"))
    by = {(x.quantity, x.condition): (x.value, x.run_folder) for x in out.readings}
    pm_by_label = {c: v for (q, c), v in by.items() if q == "loop_phase_margin"}
    for job, res in later:
        try:
            if job.kind == "trim":
                if not resistances:
                    raise ValueError("the trim's second reading needs the typical corner's resistances")
                _read_trim_equation(job, res, p, resistances, out)
            elif job.kind == "psr_tran":
                _read_psr_tran(job, res, by, out)
            elif job.kind == "line_step":
                _read_line_step(job, res, pm_by_label, out)
        except (measure.MeasureError, KeyError, ValueError) as exc:
            out.failures.append(Failure(job.cond.label, job.deck.name, str(job.folder), f"unread: {exc}"))
    # the operating point's VREF and Iq against the settled start-up at the same temperature
    for x in list(out.readings):
        at = x.condition.removesuffix("_ramp1us")
        if x.condition.endswith("_ramp1us") and x.quantity == "startup_vref" and at in out.vref_op:
            v, run_op = out.vref_op[at]
            out.check("vref", at, v, x.value, VREF_AGREE_V, False, run_op, x.run_folder)
        if x.condition.endswith("_ramp1us") and x.quantity == "startup_ibias" and at in out.ibias_op:
            v, run_op = out.ibias_op[at]
            out.check("ibias", at, v * 1e6, x.value, IQ_AGREE_REL, True, run_op, x.run_folder)
        if x.condition.endswith("_ramp1us") and x.quantity == "startup_iq" and at in out.iq_op:
            v, run_op = out.iq_op[at]
            out.check("iq", at, v * 1e6, x.value, IQ_AGREE_REL, True, run_op, x.run_folder)
    # line regulation (DC slope) against |PSR| at 10 Hz
    for (q, label), (v, folder) in by.items():
        if q == "line_regulation" and ("psr_10hz", label) in by:
            psr = by[("psr_10hz", label)]
            out.check("line_regulation", label, 20 * math.log10(max(v, 1e-12) * 1e-3), psr[0], LINE_AGREE_DB, False,
                      folder, psr[1])
    _derived_checks(out)
    again = _second_wave(p, net, loop_net, root, jobs, later, out, workers, second_of)
    return {"view": SCHEMATIC, "netlist": str(net), "kinds": sorted(kinds),
            "corners": [c.name for c in (corners or ref.every_corner())],
            "temperatures": list(ref.TEMPERATURES_C),
            "plan": plan_of(jobs), "supplies": {},
            "readings": [asdict(x) for x in out.readings],
            "cross_checks": [dict(asdict(c), agrees=c.agrees,
                                  difference=c.difference if math.isfinite(c.difference) else None)
                             for c in out.checks],
            "failures": [asdict(f) for f in out.failures],
            "second_wave": [{"kind": j.kind.value, "figures": [list(f) for f in j.figures], "run_folder": str(j.folder)}
                            for j in again]}

