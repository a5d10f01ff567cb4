"""ngspice benches of a voltage reference (the bandgap), written as decks with control scripts,
and the readers of their figures.

The bench around the block: VIN from an ideal source, the trim pins from ideal sources at the
trim register's logic levels, and IBIAS into a replica of ldo_core's bias diode (the load it
will drive) through a 0 V probe. One deck per corner (a section name cannot be a parameter);
the temperatures of a corner run in one deck, one `op` (or analysis) a temperature; a Monte Carlo
seed's run in one deck too, stepped through the range from 27 degC (stepped_temperature_deck).

This module is apart from the regulator's benches (abrail/sim/benches.py): the full-grid record
of ldo_core holds the hash of those files, and the reference's benches do not change its figures.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from abrail import kit
# The regulator's bench conventions, shared: the control block, the bounds on work, the transient
# PSR's sine, the bound on a transient's time points.
from abrail.sim.benches import (ITL1, ITL2, ITL4, POINTS_PER_EDGE, PSR_TRAN_AMPLITUDE_V,
                                PSR_TRAN_POINTS_PER_PERIOD, RSHUNT_OHM, _control)
from abrail.sim.benches import _max_tran_points as _max_points
from abrail.sim.corners import CapCorner, Corner, HbtCorner, MosCorner, ResCorner
from abrail.sim.measure import MeasureError, db, settling_time_s, value_at
from abrail.sim.ngspice import Deck, Table

# The specification's temperature range at twelve points (at least nine, the ends and 27 degC).
TEMPERATURES_C = (-40.0, -25.0, -10.0, 0.0, 10.0, 27.0, 40.0, 55.0, 70.0, 85.0, 105.0, 125.0)
ROOM_C = 27.0
HOT_COLD_C = (-40.0, 27.0, 125.0)
# The project's supply window (abrail.sim.corners.VIN_WINDOW_V) and its nominal.
VIN_NOMINAL_V = 3.3
VIN_LOW_V = 3.0
VIN_HIGH_V = 3.6
PSR_FREQS_HZ = (10.0, 1e5, 1e6)
NOISE_BAND_HZ = (10.0, 1e6)
START_RAMPS_S = (1e-6, 1e-3)
# Start-up: "within 1 % of final".
START_BAND = 0.01


@dataclass(frozen=True)
class RefCondition:
    """One condition of a reference bench: a corner (its temperature is the deck's first; the
    deck may sweep others), VIN, the trim code, and a seed for a corner with mismatch."""
    corner: Corner
    code: int
    vin_v: float = VIN_NOMINAL_V
    seed: int | None = None

    def __post_init__(self):
        if not VIN_LOW_V - 1e-12 <= self.vin_v <= VIN_HIGH_V + 1e-12:
            raise ValueError(f"VIN {self.vin_v} V is outside the project's supply window")
        if (self.seed is None) == self.corner.mismatch:
            raise ValueError("a corner with mismatch needs a seed, and only such a corner takes one")

    @property
    def label(self) -> str:
        vin = "" if self.vin_v == VIN_NOMINAL_V else f"_{self.vin_v:g}V".replace(".", "p")
        seed = "" if self.seed is None else f"_seed{self.seed:02d}"
        return f"{self.corner.name}{vin}_code{self.code:02d}{seed}"


def ref_corner(mos: MosCorner, hbt: HbtCorner, res: ResCorner, temp_c: float = ROOM_C,
               mismatch: bool = False) -> Corner:
    """A corner of the reference: MOS, bipolar and resistor sections each named (capacitors
    typical: the reference's caps set no DC figure)."""
    name = f"{mos.value[4:]}_{hbt.value[4:]}_{res.value[4:]}{'_mm' if mismatch else ''}"
    return Corner(name, mos, res, CapCorner.TYP, hbt, temp_c, mismatch=mismatch)


def every_corner() -> tuple[Corner, ...]:
    """Every MOS, bipolar and resistor section of the kit crossed: 45 corners."""
    return tuple(ref_corner(m, h, r) for m in MosCorner for h in HbtCorner for r in ResCorner)


TYPICAL = ref_corner(MosCorner.TT, HbtCorner.TYP, ResCorner.TYP)
# The extremes the short benches take: everything slow, everything fast.
SLOW = ref_corner(MosCorner.SS, HbtCorner.WCS, ResCorner.WCS)
FAST = ref_corner(MosCorner.FF, HbtCorner.BCS, ResCorner.BCS)
EXTREMES = (TYPICAL, SLOW, FAST)


@dataclass(frozen=True)
class RefBench:
    """What a deck needs of the block: its netlist, subcircuit name and pins, the pins' roles."""
    netlist: Path
    subckt: str
    pins: tuple[str, ...]
    trim_pins: tuple[str, ...]
    ibias_load: str  # the ngspice line of the device that stands for ldo_core's bias input

    def instance(self, extra: tuple[str, ...] = (), subckt: str | None = None) -> str:
        nets = {"VIN": "vin", "GND": "gndpin", "VREF": "vref", "VBG": "vbg", "IBIAS": "ibias"}
        nets |= {p: p.lower() for p in self.trim_pins}
        return f"XDUT {' '.join([nets[p] for p in self.pins] + list(extra))} {subckt or self.subckt}"


# A trim bit at 1 is the trim register's supply, which follows the die's corner: the slow
# library's with slow MOS, the fast one's with fast MOS, the typical one's otherwise.
_LOGIC_CORNER = {MosCorner.SS: "slow", MosCorner.FF: "fast"}


def logic_high_v(corner: Corner) -> float:
    return kit.stdcell_supplies()[_LOGIC_CORNER.get(corner.mos, "typ")]


def _code_sources(bench: RefBench, cond: RefCondition) -> list[str]:
    high = logic_high_v(cond.corner)
    return [f"V{p} {p.lower()} 0 DC {high if cond.code >> k & 1 else 0:g}" for k, p in enumerate(bench.trim_pins)]


# How the sign-off's benches find an operating point. Each of the 2,049 analyses of the sign-off
# that start from one (every op, ac, dc, noise and each transient but the start-ups), and 90
# points of the line sweeps, failed ngspice's direct Newton iteration (itl1, 100 iterations) and
# found it by dynamic gmin stepping, which starts again from zero (run of commit 0976eba,
# 2026-12-18, ngspice 45). `noopiter` skips the direct attempt; `gminfactor=2` has the stepping
# divide gmin by at most 2 a step (ngspice's default is 10). At tt, typical, the twelve
# operating points over temperature took 2,027 Newton iterations in all, not 4,153, and the loop
# deck's 24 took 4,054, not 8,314. Over the 45 corners 4 of the 35,100 values the operating
# points over temperature echo (six digits) moved by one count of the last digit and none of the
# trim sweeps' 288 did; the tables of the line, PSR, loop and noise analyses moved by at most
# 2.3e-6 of a value, the figures read from them by at most 3.5e-6 of themselves (the line
# regulation, a difference of two VREFs). The Monte Carlo's decks keep ngspice's default path
# (stepped_temperature_deck).
OP_OPTIONS = ".options noopiter gminfactor=2"


def _head(title: str, bench: RefBench, cond: RefCondition, vin: str, extra_pins: tuple[str, ...] = (),
          netlist: Path | None = None, subckt: str | None = None, op_options: bool = True) -> list[str]:
    seed = [] if cond.seed is None else [f".options seed={cond.seed}"]
    inst = bench.instance(extra_pins, subckt)
    return [f"* {title}: {subckt or bench.subckt} at {cond.label}",
            *cond.corner.lib_lines(), *seed,
            f".include {(netlist or bench.netlist).resolve()}",
            inst,
            "VGND gndpin 0 DC 0",
            vin,
            *_code_sources(bench, cond),
            "VPIB ibias ibl DC 0",
            bench.ibias_load,
            f".options rshunt={RSHUNT_OHM:g}",
            f".options itl1={ITL1} itl2={ITL2} itl4={ITL4}",
            *([OP_OPTIONS] if op_options else [])]


def _per_temperature(temps: tuple[float, ...], body) -> list[str]:
    """The control lines of `body(i)` at each temperature in turn, unrolled (the index i names
    the scalars and tables of that temperature)."""
    out: list[str] = []
    for i, temp in enumerate(temps):
        out += [f"option temp={temp:g}", *body(i)]
    return out


# ---- Decks ---------------------------------------------------------------------------------

def npn_paths(npns: tuple[str, ...]) -> list[tuple[str, str]]:
    """(key, ngspice path) of each npn13G2 instance's inner transistor, for its Ic, VBE, VCE."""
    return [(n, f"@q.xdut.xq{n.lower()}.qnpn13g2") for n in npns]


def temperature_deck(bench: RefBench, cond: RefCondition, npns: tuple[str, ...], vbe_node: str, r0_node: str,
                     unit_l_um: tuple[float, float], unit_w_um: float,
                     temps: tuple[float, ...] = TEMPERATURES_C) -> Deck:
    """VREF, VBG, Q4's VBE, the voltage across R0, the supply and IBIAS currents, each npn's Ic, VBE and VCE, and the
    resistance of one short and one long rppd unit (bench replicas), at every temperature."""
    short_l, long_l = unit_l_um
    keys = ["vref", "vbg", "vbe4", "vr0", "ivin", "ibias", "r_short", "r_long"]

    def prints(i: int) -> list[str]:
        out = ["op", f'echo "ABRAIL vref_t{i} $&v(vref)"', f'echo "ABRAIL vbg_t{i} $&v(vbg)"',
               f'echo "ABRAIL vbe4_t{i} $&v(xdut.{vbe_node})"', f'echo "ABRAIL vr0_t{i} $&v(xdut.{r0_node})"',
               f'echo "ABRAIL ivin_t{i} $&i(vin)"',
               f'echo "ABRAIL ibias_t{i} $&i(vpib)"', f'echo "ABRAIL r_short_t{i} $&i(vru)"',
               f'echo "ABRAIL r_long_t{i} $&i(vrl)"']
        for key, path in npn_paths(npns):
            out += [f'echo "ABRAIL ic_{key}_t{i} $&{path}[ic]"', f'echo "ABRAIL vbe_{key}_t{i} $&{path}[vbe]"',
                    f'echo "ABRAIL vbc_{key}_t{i} $&{path}[vbc]"']
        return out
    lines = [*_head("reference over temperature", bench, cond, f"VIN vin 0 DC {cond.vin_v:g}"),
             f"XRU ru 0 0 rppd w={unit_w_um:g}u l={short_l:g}u m=1", "VRU ru 0 DC 1",
             f"XRL rl 0 0 rppd w={unit_w_um:g}u l={long_l:g}u m=1", "VRL rl 0 DC 1",
             *_control(*_per_temperature(temps, prints))]
    scalars = tuple(f"{k}_t{i}" for i in range(len(temps)) for k in keys)
    scalars += tuple(f"{q}_{n}_t{i}" for i in range(len(temps)) for n in npns for q in ("ic", "vbe", "vbc"))
    return Deck("temperature", "\n".join(lines), scalars=scalars, temps_c=temps)


def line_deck(bench: RefBench, cond: RefCondition, temps: tuple[float, ...] = HOT_COLD_C) -> Deck:
    """VREF over VIN from 3.0 to 3.6 V (DC sweep), at each temperature."""
    lines = [*_head("line regulation", bench, cond, f"VIN vin 0 DC {cond.vin_v:g}"),
             *_control(*_per_temperature(temps, lambda i: [f"dc VIN {VIN_LOW_V:g} {VIN_HIGH_V:g} 0.01",
                                                           f"wrdata line_t{i}.txt v(vref)"]))]
    return Deck("line", "\n".join(lines), tables=tuple(f"line_t{i}" for i in range(len(temps))), temps_c=temps)


def psr_deck(bench: RefBench, cond: RefCondition, temps: tuple[float, ...] = HOT_COLD_C) -> Deck:
    """VREF's response to 1 V of AC on VIN, at each temperature."""
    lines = [*_head("PSR of VREF", bench, cond, f"VIN vin 0 DC {cond.vin_v:g} AC 1"),
             *_control(*_per_temperature(temps, lambda i: ["ac dec 20 1 1e7", f"wrdata psr_t{i}.txt v(vref)"]))]
    return Deck("psr", "\n".join(lines), tables=tuple(f"psr_t{i}" for i in range(len(temps))), temps_c=temps)


# One period more than the regulator's deck: the reference's filter settles over the first.
PSR_TRAN_PERIODS = 6


def psr_tran_deck(bench: RefBench, cond: RefCondition, freq_hz: float) -> Deck:
    """The second reading of PSR: a sine on VIN, VREF's ripple read by a fit."""
    period = 1.0 / freq_hz
    step, stop = period / PSR_TRAN_POINTS_PER_PERIOD, PSR_TRAN_PERIODS * period
    name = f"psr_tran_{int(freq_hz)}"
    vin = f"VIN vin 0 DC {cond.vin_v:g} SIN({cond.vin_v:g} {PSR_TRAN_AMPLITUDE_V:g} {freq_hz:g})"
    lines = [*_head(f"PSR of VREF, transient at {freq_hz:g} Hz", bench, cond, vin),
             ".options abstol=1e-14 vntol=1e-9 method=gear",
             *_control(f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "rusage tranpoints rejected",
                       "linearize v(vref) v(vin)", f"wrdata {name}.txt v(vref) v(vin)")]
    return Deck(name, "\n".join(lines), tables=(name,), accepts_transient_op=True,
                max_tran_points=_max_points(step, stop), temps_c=(cond.corner.temp_c,))


def noise_deck(bench: RefBench, cond: RefCondition) -> Deck:
    """Output noise density of VREF over the band, and ngspice's own integral of it."""
    lo, hi = NOISE_BAND_HZ
    lines = [*_head("noise of VREF", bench, cond, f"VIN vin 0 DC {cond.vin_v:g} AC 1"),
             *_control(f"noise v(vref) VIN dec 20 {lo:g} {hi:g}", "setplot noise1",
                       "wrdata noise.txt onoise_spectrum", "setplot noise2",
                       'echo "ABRAIL onoise_total $&onoise_total"')]
    return Deck("noise", "\n".join(lines), scalars=("onoise_total",), tables=("noise",), temps_c=(cond.corner.temp_c,))


def trim_deck(bench: RefBench, cond: RefCondition, codes: int, vbe_node: str,
              temps: tuple[float, ...] = HOT_COLD_C) -> Deck:
    """VREF and Q4's VBE at every trim code, at each temperature (the code is set by altering
    the trim sources; the condition's code is the deck's first)."""
    bits = len(bench.trim_pins)
    high = logic_high_v(cond.corner)

    def body(i: int) -> list[str]:
        out = []
        for c in range(codes):
            out += [f"alter V{p} dc={high if c >> k & 1 else 0:g}" for k, p in enumerate(bench.trim_pins)]
            out += ["op", f'echo "ABRAIL vref_c{c}_t{i} $&v(vref)"', f'echo "ABRAIL vbe4_c{c}_t{i} $&v(xdut.{vbe_node})"']
        return out
    lines = [*_head("trim sweep", bench, cond, f"VIN vin 0 DC {cond.vin_v:g}"), *_control(*_per_temperature(temps, body))]
    assert codes <= 2 ** bits
    scalars = tuple(f"{q}_c{c}_t{i}" for i in range(len(temps)) for c in range(codes) for q in ("vref", "vbe4"))
    return Deck("trim", "\n".join(lines), scalars=scalars, temps_c=temps)


START_POINTS_AFTER_RAMP_S = {1e-6: 40e-6, 1e-3: 0.3e-3}
# The start-up's largest step. At 50 us (a twentieth of the 1 ms ramp) every corner's start-up at
# -40 degC stopped with "timestep too small" as the core woke (VIN near 1.2 to 1.5 V). With the
# npn's self-heating off (abrail.blocks.bandgap, _npn), none of the 540 1 ms start-ups stopped at
# 0.5, 1 or 2 us, and one did at 5 us (sf, hbt typ, res wcs, -40 degC, at QA2) (2026-12-17,
# ngspice 45). On the block of commit 0976eba with gmin at START_GMIN (2026-12-18, ngspice 45):
# none of the 540 stopped at 1, 2 or 3 us; one did at 4 us (ff, bcs, wcs, -25 degC, at the
# cascode line pc) and one at 5 us (tt, wcs, bcs, -40 degC, at the mirror's node sa); at 20 us 36
# of the 45 decks stopped. itl4 raised to 50 or cut to 5 or 3 saved none of the stops it was
# tried on. With gmin at ngspice's default, harder on the deck, one of the 540 stopped at 1 us
# and two at 2 us. 2 us, a step below the last that ran through, takes 730 time points a
# transient on average (at most 821, bound 2,600), where 1 us took 1,349; the record is read on
# the same grid as before (START_READ_STEP_S).
START_MAX_STEP_S = 2e-6
# The grid a start-up's record is read on (`linearize`): the start-up time to 1 us, as when the
# largest step was 1 us. At 2 us the 540 1 ms start-ups' times moved by at most 1 us, their end
# VREF by at most 3 nV and their currents by at most 1e-8 of themselves.
START_READ_STEP_S = 1e-6
# ngspice's conductance across every junction in the start-up decks (its default is 1e-12 S). At
# the default, the divider's two fine units added by the design step (commit after 1737435) were
# enough to stop one 1 ms start-up ("timestep too small" at the mirror's node sa, ss, hbt wcs,
# res typ, -40 degC, as the core woke with VIN near 1.54 V): the deck converged or not by chance.
# With 1e-10 S none of the 1,080 start-ups stopped at 0.5, 1 or 2 us steps (2026-12-17, ngspice
# 45). It adds 0.1 nA a volt beside junctions that carry microamperes.
START_GMIN = 1e-10


def startup_deck(bench: RefBench, cond: RefCondition, ramp_s: float, temps: tuple[float, ...] = TEMPERATURES_C) -> Deck:
    """VIN from 0 to the condition's VIN in ramp_s, VREF recorded, at each temperature. Every
    edge spans POINTS_PER_EDGE largest steps; the record is read on a grid no coarser than
    START_READ_STEP_S."""
    step = min(ramp_s / POINTS_PER_EDGE, START_MAX_STEP_S)
    read = min(ramp_s / POINTS_PER_EDGE, START_READ_STEP_S)
    stop = ramp_s + START_POINTS_AFTER_RAMP_S[ramp_s]
    name = f"startup_{'1us' if ramp_s < 1e-5 else '1ms'}"
    vin = f"VIN vin 0 DC 0 PWL(0 0 {ramp_s:g} {cond.vin_v:g})"
    # uic: the transient starts from zero and finds no operating point (no OP_OPTIONS)
    lines = [*_head(f"start-up, VIN ramp {ramp_s:g} s", bench, cond, vin, op_options=False),
             # gear integration and a tighter reltol, as the regulator's start-up deck; gmin
             # (START_GMIN) beside them
             f".options reltol=1e-4 method=gear gmin={START_GMIN:g}",
             *_control(*_per_temperature(temps, lambda i: [
                 f"tran {read:.6g} {stop:.6g} 0 {step:.6g} uic", "rusage tranpoints rejected",
                 "linearize v(vref) v(vin) i(vpib) i(vin)",
                 f"wrdata {name}_t{i}.txt v(vref) v(vin) i(vpib) i(vin)"]))]
    # One transient a temperature: the runner's parser bounds a deck of one transient, so the
    # reader bounds each of these (`tran_points_each`, startup_point_bound).
    return Deck(name, "\n".join(lines), tables=tuple(f"{name}_t{i}" for i in range(len(temps))),
                accepts_transient_op=True, temps_c=temps)


def startup_point_bound(ramp_s: float) -> int:
    """The most time points, accepted and rejected, one start-up transient may take."""
    step = min(ramp_s / POINTS_PER_EDGE, START_MAX_STEP_S)
    return _max_points(step, ramp_s + START_POINTS_AFTER_RAMP_S[ramp_s])


_ACCEPTED = re.compile(r"^\s*Transient timepoints\s*=\s*(\d+)\s*$")
_REJECTED = re.compile(r"^\s*Rejected timepoints\s*=\s*(\d+)\s*$")


def tran_points_each(out_text: str) -> list[int]:
    """Accepted plus rejected time points of each transient of a run, in order. ngspice's
    `rusage` counts from the start of the session, so each transient's own count is the
    difference from the one before; a count printed without its partner, or one that falls, is
    an unread output."""
    accepted = [int(m.group(1)) for ln in out_text.splitlines() if (m := _ACCEPTED.match(ln))]
    rejected = [int(m.group(1)) for ln in out_text.splitlines() if (m := _REJECTED.match(ln))]
    if len(accepted) != len(rejected):
        raise MeasureError(f"{len(accepted)} counts of accepted time points and {len(rejected)} of rejected ones")
    totals = [a + r for a, r in zip(accepted, rejected)]
    each = [b - a for a, b in zip([0, *totals], totals)]
    if any(n < 0 for n in each):
        raise MeasureError(f"the session's time-point counts fall: {totals}")
    return each


def loop_deck(bench: RefBench, cond: RefCondition, loop_netlist: Path, loop_subckt: str,
              temps: tuple[float, ...] = TEMPERATURES_C) -> Deck:
    """Loop gain of the amplifier's loop by Tian's double injection, broken between the
    amplifier's output (`vout` here: the side that drives) and the mirror's gate line (`vsense`:
    the side that is driven). Both sides keep their loading; the names are the regulator's so
    that the same reader takes both."""
    lines = [*_head("loop gain of the reference, Tian's probe", bench, cond, f"VIN vin 0 DC {cond.vin_v:g}",
                    extra_pins=("vout", "vsense"), netlist=loop_netlist, subckt=loop_subckt),
             "VPROBE vout vsense DC 0 AC 1", "IPROBE 0 vout DC 0 AC 0",
             *_control(*_per_temperature(temps, lambda i: [
                 "alter @vprobe[acmag]=1", "alter @iprobe[acmag]=0",
                 "ac dec 20 0.01 1e9", f"wrdata tian_v_t{i}.txt v(vout) v(vsense) i(vprobe)",
                 "alter @vprobe[acmag]=0", "alter @iprobe[acmag]=1",
                 "ac dec 20 0.01 1e9", f"wrdata tian_i_t{i}.txt v(vout) v(vsense) i(vprobe)"]))]
    tables = tuple(f"tian_{k}_t{i}" for i in range(len(temps)) for k in ("v", "i"))
    return Deck("loop", "\n".join(lines), tables=tables, temps_c=temps)


LINE_STEP_V = 0.3
LINE_STEP_EDGE_S = 1e-6
LINE_STEP_AT_S = 20e-6
LINE_STEP_STOP_S = 420e-6
# The step's response decays when its deviation from the final value in the record's last
# quarter is at most this share of its largest in the first quarter after the step.
STEP_DECAY_RATIO = 0.1
# A step that moves the output by less than this is not read (the tables hold 13 digits).
STEP_FLOOR_V = 1e-9


def line_step_deck(bench: RefBench, cond: RefCondition) -> Deck:
    """VREF's response to a VIN step of +0.3 V with 1 us edges: the second reading of the
    loop's stability (it must settle without a ring that holds)."""
    step = LINE_STEP_EDGE_S / POINTS_PER_EDGE
    t0, t1 = LINE_STEP_AT_S, LINE_STEP_AT_S + LINE_STEP_EDGE_S
    vin = f"VIN vin 0 DC {cond.vin_v:g} PWL(0 {cond.vin_v:g} {t0:g} {cond.vin_v:g} {t1:g} {cond.vin_v + LINE_STEP_V:g})"
    lines = [*_head("VIN step response of VREF", bench, cond, vin), ".options reltol=1e-4 method=gear",
             *_control(f"tran {step:.6g} {LINE_STEP_STOP_S:g} 0 {step:.6g}", "rusage tranpoints rejected",
                       "linearize v(vref)", "wrdata line_step.txt v(vref)")]
    return Deck("line_step", "\n".join(lines), tables=("line_step",), accepts_transient_op=True,
                max_tran_points=_max_points(step, LINE_STEP_STOP_S), temps_c=(cond.corner.temp_c,))


# The Monte Carlo reads each seed at every whole degree of the range, each operating point found
# from the one a degree before (a DC sweep of the temperature), starting from the seed's own
# operating point at 27 degC: with mismatch at typical, some seeds of the bandgap joined with
# ldo_core found no operating point from scratch at -40 and 125 degC, while every seed converged
# at 27 degC and stepping the temperature from there reached them (the kit notes, Convergence).
# The bandgap alone found them from scratch for seeds 1 to 230 (2026-12-18); its decks step all
# the same, so that no seed's figure hangs on a point found from scratch away from 27 degC.
SEED_STEP_C = 1.0
# The stepped sweeps' relative tolerance. At ngspice's default (1e-3) the first step off 27 degC
# left VREF 17 to 23 uV from the operating point found from scratch at the same temperature, and
# the sweep carried that offset to its end; at 1e-4 they agree within 0.1 uV (typical with
# mismatch, seed 1, 2026-12-18, ngspice 45).
STEPPED_RELTOL = 1e-4


def stepped_temperatures(temps: tuple[float, ...] = TEMPERATURES_C) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """The temperatures of the two stepped sweeps: from 27 degC up to the range's top and down to
    its bottom, a degree a step (each sweep starts at 27 degC)."""
    lo, hi = min(temps), max(temps)
    up = tuple(ROOM_C + k * SEED_STEP_C for k in range(round((hi - ROOM_C) / SEED_STEP_C) + 1))
    down = tuple(ROOM_C - k * SEED_STEP_C for k in range(round((ROOM_C - lo) / SEED_STEP_C) + 1))
    if up[-1] != hi or down[-1] != lo:
        raise ValueError(f"the range {lo:g} to {hi:g} degC is not whole steps of {SEED_STEP_C:g} K from {ROOM_C:g} degC")
    return up, down


def stepped_temperature_deck(bench: RefBench, cond: RefCondition, scratch_temps: tuple[float, ...] = ()) -> Deck:
    """VREF at every whole degree from -40 to 125 degC: two DC sweeps of the temperature, each
    starting from an operating point found from scratch at 27 degC (the sweep's first point) and
    stepping a degree at a time, up to 125 and down to -40 degC. `scratch_temps`: VREF found from
    scratch at each of these too (a one-point sweep), the second reading of the stepped one."""
    up, down = stepped_temperatures()
    # The Monte Carlo's figures are those of ngspice's default path to an operating point.
    lines = [*_head("reference over temperature, stepped from 27 degC", bench, cond, f"VIN vin 0 DC {cond.vin_v:g}",
                    op_options=False),
             f".options reltol={STEPPED_RELTOL:g}",
             *_control(f"dc temp {up[0]:g} {up[-1]:g} {SEED_STEP_C:g}", "wrdata stepped_up.txt v(vref)",
                       f"dc temp {down[0]:g} {down[-1]:g} {-SEED_STEP_C:g}", "wrdata stepped_down.txt v(vref)",
                       *(x for i, t in enumerate(scratch_temps)
                         for x in (f"dc temp {t:g} {t:g} 1", f"wrdata scratch_t{i}.txt v(vref)")))]
    tables = ("stepped_up", "stepped_down", *(f"scratch_t{i}" for i in range(len(scratch_temps))))
    # Each sweep begins at the corner's temperature; its own points are its table's scale,
    # which stepped_vref holds to the plan.
    return Deck("stepped", "\n".join(lines), tables=tables, temps_c=(cond.corner.temp_c,))


# ---- Readers -------------------------------------------------------------------------------

def box_tc_ppm(temps_c: list[float], values: list[float]) -> float:
    """Box-method temperature coefficient: (max - min) / (mean x span), in ppm/K."""
    if len(temps_c) < 2 or len(temps_c) != len(values):
        raise MeasureError("a box temperature coefficient needs two or more temperatures, one value each")
    span = max(temps_c) - min(temps_c)
    if span <= 0:
        raise MeasureError("the temperatures span nothing")
    v = np.asarray(values, dtype=float)
    return float((v.max() - v.min()) / (abs(v.mean()) * span) * 1e6)


# The two sweeps' first points are one operating point found twice from scratch at 27 degC.
STEPPED_ROOM_AGREE_V = 1e-9


def stepped_vref(up: Table, down: Table, temps: tuple[float, ...] = TEMPERATURES_C) -> tuple[tuple[float, ...], tuple[float, ...]]:
    """(temperatures, VREF) over the range from the two stepped sweeps, coldest first. A sweep
    that does not hold every step of its plan (one stopped short, a temperature skipped or
    garbled), or two 27 degC points that differ, is an unread run."""
    want_up, want_down = stepped_temperatures(temps)
    for name, table, want in (("up", up, want_up), ("down", down, want_down)):
        if len(table.scale) != len(want) or not np.allclose(table.scale, want, rtol=0, atol=1e-6):
            raise MeasureError(f"the stepped sweep {name} does not hold every temperature of {want[0]:g} to "
                               f"{want[-1]:g} degC a degree apart ({len(table.scale)} points)")
        if "v(vref)" not in table.columns:
            raise MeasureError(f"the stepped sweep {name} holds no VREF")
    v_up, v_down = up.columns["v(vref)"], down.columns["v(vref)"]
    if abs(v_up[0] - v_down[0]) > STEPPED_ROOM_AGREE_V:
        raise MeasureError(f"the two sweeps' 27 degC points differ: {v_up[0]!r} and {v_down[0]!r} V")
    t = [*want_down[:0:-1], *want_up]
    v = [*(float(x) for x in v_down[:0:-1]), *(float(x) for x in v_up)]
    return tuple(t), tuple(v)


def box_extremes(temps_c: tuple[float, ...], values: tuple[float, ...]) -> tuple[float, float]:
    """(the temperature of the least value, that of the greatest); on a tie the coldest."""
    if len(temps_c) != len(values) or not values:
        raise MeasureError("one value a temperature, at least one")
    least = min(range(len(values)), key=lambda i: (values[i], temps_c[i]))
    greatest = max(range(len(values)), key=lambda i: (values[i], -temps_c[i]))
    return temps_c[least], temps_c[greatest]


def line_regulation_mv_per_v(table: Table) -> float:
    """|VREF(3.6 V) - VREF(3.0 V)| / 0.6 V, in mV/V."""
    vin, v = table.scale, table.columns["v(vref)"]
    if len(vin) < 2 or vin[-1] <= vin[0]:
        raise MeasureError("the line sweep has no span")
    return float(abs(v[-1] - v[0]) / (vin[-1] - vin[0]) * 1e3)


def response_db(table: Table, f_hz: float, column: str = "v(vref)") -> float:
    return db(value_at(table.scale, table.columns[column], f_hz))


def startup_reading(table: Table, band: float = START_BAND) -> tuple[float | None, float, float]:
    """(the time at which VREF enters +/-band of its final value and stays, or None when it has
    not settled by the record's end; VREF at the end; the block's supply current less IBIAS at
    the end). The end is the mean over the record's last tenth; a record whose last tenth does
    not lie within the band has not settled, and its end value is read all the same (a core
    resting at zero, or still creeping up on leakage, reads far from its reference there)."""
    t, v = table.scale, table.columns["v(vref)"]
    tail = t >= t[0] + 0.9 * (t[-1] - t[0])
    iq = -table.columns["i(vin)"][tail] - table.columns["i(vpib)"][tail]
    try:
        settled = settling_time_s(t, v, band)
    except MeasureError:
        settled = None
    return settled, float(np.mean(v[tail])), float(np.mean(iq))


def integrated_noise_v(table: Table) -> float:
    """sqrt of the integral of the output noise density (V/sqrt(Hz)) over the swept band,
    trapezoids in f (a second integration of ngspice's own onoise_total)."""
    f, s = table.scale, np.abs(table.columns["onoise_spectrum"])
    if len(f) < 2:
        raise MeasureError("the noise sweep has fewer than two points")
    return float(math.sqrt(np.trapezoid(s ** 2, f)))


def npn_floor_deck(vbe_v: float) -> Deck:
    """The collector current of one diode-connected npn13G2 unit whose VBE is vbe_v at 27 degC:
    the current density at the low end of the model card's VBE range."""
    lines = ["* npn13G2 unit: current at the low end of its model card's VBE range",
             ".lib cornerHBT.lib hbt_typ", f".temp {ROOM_C:g}",
             "IQ 0 c DC 1u", "XQ c c 0 0 npn13G2 Nx=1 selft=0",
             *_control("dc IQ 1n 100u 1n", f"meas dc ic_floor when v(c)={vbe_v:g}",
                       'echo "ABRAIL ic_floor $&ic_floor"')]
    return Deck("npn_floor", "\n".join(lines), scalars=("ic_floor",), temps_c=(ROOM_C,))


def step_response_decays(t: np.ndarray, v: np.ndarray, t_step: float) -> tuple[bool, float, float]:
    """(whether the response to a step at t_step settles, its largest deviation from the final
    value in the first quarter of the record after the step, its largest in the last quarter).
    The final value is the mean over the last tenth of the record: a step moves the level, so
    the deviation is read from where it ends, not from where it began (as a kick's is)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    after = t >= t_step
    if after.sum() < 40:
        raise MeasureError("too few points after the step to read its response")
    ta, va = t[after], v[after]
    final = float(np.mean(va[ta >= ta[0] + 0.9 * (ta[-1] - ta[0])]))
    quarter = (ta[-1] - ta[0]) / 4
    first = float(np.max(np.abs(va[ta < ta[0] + quarter] - final)))
    last = float(np.max(np.abs(va[ta >= ta[-1] - quarter] - final)))
    if first <= STEP_FLOOR_V:
        raise MeasureError(f"the step moved the output by {first:.3g} V: too little to read its settling")
    return last <= STEP_DECAY_RATIO * first, first, last


# ---- Second readings, each at one condition (abrail.blocks.bandgap_second) -----------------

def lc_loop_deck(bench: RefBench, cond: RefCondition, loop_netlist: Path, loop_subckt: str, temp_c: float) -> Deck:
    """The loop gain's second reading, independent of Tian's probe: the loop opened at AC by an
    LC break at the same place (a huge inductor closes it at DC), a current injected into each
    side in turn and the inductor's current read (abrail.sim.measure.lc_break_loop_gain), at
    one temperature."""
    lines = [*_head("loop gain of the reference, LC break", bench, cond, f"VIN vin 0 DC {cond.vin_v:g}",
                    extra_pins=("vout", "vsense"), netlist=loop_netlist, subckt=loop_subckt),
             "LBREAK vout vsense 1e9", "IINJS 0 vsense DC 0 AC 1", "IINJO 0 vout DC 0 AC 0",
             *_control(f"option temp={temp_c:g}",
                       "ac dec 20 0.01 1e9", "wrdata lc_sense.txt v(vout) v(vsense) i(lbreak)",
                       "alter @iinjs[acmag]=0", "alter @iinjo[acmag]=1",
                       "ac dec 20 0.01 1e9", "wrdata lc_out.txt v(vout) v(vsense) i(lbreak)")]
    return Deck("lc_loop", "\n".join(lines), tables=("lc_sense", "lc_out"), temps_c=(temp_c,))


def startup_second_deck(bench: RefBench, cond: RefCondition, ramp_s: float, temp_c: float,
                        npns: tuple[str, ...] = ()) -> Deck:
    """The start-up's second reading at one temperature: VIN ramped by a PULSE, trapezoidal
    integration, the transient started from its operating point at VIN = 0 (no uic), VREF and
    each npn named its Ic, VBE and VBC written for the second reader."""
    step = min(ramp_s / POINTS_PER_EDGE, START_MAX_STEP_S)
    stop = ramp_s + START_POINTS_AFTER_RAMP_S[ramp_s]
    vectors = ["v(vref)", *(f"{path}[{q}]" for _, path in npn_paths(npns) for q in ("ic", "vbe", "vbc"))]
    lines = [*_head(f"start-up, second reading, VIN ramp {ramp_s:g} s", bench, cond,
                    f"VIN vin 0 PULSE(0 {cond.vin_v:g} 0 {ramp_s:g} {ramp_s:g} 1 2)"),
             f".options reltol=1e-4 method=trap gmin={START_GMIN:g}",
             *_control(f"option temp={temp_c:g}", f"save {' '.join(vectors)}",
                       f"tran {step:.6g} {stop:.6g} 0 {step:.6g}", "rusage tranpoints rejected",
                       "linearize", f"wrdata startup_second.txt {' '.join(vectors)}")]
    return Deck("startup_second", "\n".join(lines), tables=("startup_second",), accepts_transient_op=True,
                max_tran_points=_max_points(step, stop), temps_c=(temp_c,))


def vref_op_deck(bench: RefBench, cond: RefCondition, temps: tuple[float, ...]) -> Deck:
    """VREF found from scratch at each temperature, the trim code set by the trim sources' DC
    values (the trim sweep's second reading: one deck a code, no `alter`)."""
    lines = [*_head("VREF at one trim code", bench, cond, f"VIN vin 0 DC {cond.vin_v:g}"),
             *_control(*_per_temperature(temps, lambda i: ["op", f'echo "ABRAIL vref_t{i} $&v(vref)"']))]
    return Deck("vref_op", "\n".join(lines), scalars=tuple(f"vref_t{i}" for i in range(len(temps))), temps_c=temps)


# What the line step's second deck reads (each scalar is "step_" and the key).
LINE_STEP_MEAS_KEYS = ("final", "max", "tmax", "min", "tmin")


def line_step_second_deck(bench: RefBench, cond: RefCondition) -> Deck:
    """The line step's second reading: the same +0.3 V step as a PULSE, trapezoidal
    integration, read by ngspice's .meas: the level over the record's last tenth after the
    step, and VREF's least and greatest value, with their times, over its first quarter."""
    step = LINE_STEP_EDGE_S / POINTS_PER_EDGE
    t0, stop = LINE_STEP_AT_S, LINE_STEP_STOP_S
    quarter, tail = t0 + (stop - t0) / 4, t0 + 0.9 * (stop - t0)
    vin = (f"VIN vin 0 PULSE({cond.vin_v:g} {cond.vin_v + LINE_STEP_V:g} {t0:g} {LINE_STEP_EDGE_S:g} "
           f"{LINE_STEP_EDGE_S:g} 1 2)")
    keys = tuple(f"step_{k}" for k in LINE_STEP_MEAS_KEYS)
    lines = [*_head("VIN step response of VREF, second reading", bench, cond, vin),
             ".options reltol=1e-4 method=trap",
             *_control(f"tran {step:.6g} {stop:g} 0 {step:.6g}", "rusage tranpoints rejected",
                       f"meas tran step_final avg v(vref) from={tail:g} to={stop:g}",
                       f"meas tran step_max max v(vref) from={t0:g} to={quarter:g}",
                       f"meas tran step_tmax max_at v(vref) from={t0:g} to={quarter:g}",
                       f"meas tran step_min min v(vref) from={t0:g} to={quarter:g}",
                       f"meas tran step_tmin min_at v(vref) from={t0:g} to={quarter:g}",
                       *(f'echo "ABRAIL {k} $&{k}"' for k in keys))]
    return Deck("line_step_second", "\n".join(lines), scalars=keys, accepts_transient_op=True,
                max_tran_points=_max_points(step, stop), temps_c=(cond.corner.temp_c,))


def swept_temperature_deck(bench: RefBench, cond: RefCondition) -> Deck:
    """A Monte Carlo seed's second reading: VREF at every whole degree in one DC sweep of the
    temperature from -40 up to 125 degC, its first point found from scratch at -40 degC (the
    primary steps out from 27 degC both ways)."""
    up, down = stepped_temperatures()
    lo, hi = down[-1], up[-1]
    lines = [*_head("reference over temperature, swept from -40 degC", bench, cond, f"VIN vin 0 DC {cond.vin_v:g}"),
             f".options reltol={STEPPED_RELTOL:g}",
             *_control(f"dc temp {lo:g} {hi:g} {SEED_STEP_C:g}", "wrdata swept.txt v(vref)")]
    # The sweep begins at the corner's temperature; its own points are its table's scale.
    return Deck("swept", "\n".join(lines), tables=("swept",), temps_c=(cond.corner.temp_c,))
