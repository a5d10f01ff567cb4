"""The corner probe: which section of each of the kit's corner libraries a deck's lines simulate.

A section name cannot be a parameter in ngspice, so every corner's deck carries its own `.lib`
lines, and nothing in a bench's figures says which sections were loaded: a deck that names ss
and loads the typical hv MOS moves ldo_core's phase margin by tenths of a degree only. The
probe reads them by simulation instead:

- The lines of a deck that can choose a model are every dot-card before `.control` but the
  title, `.temp`, the block's own `.include` and the solver options (`deck_lines`). They must be
  one `.lib` line of each of the kit's five corner libraries; any other card is one the probe
  cannot read, and fails.
- Each `.lib` line is simulated on its own beside eight instances of one small device of each
  kind its library holds, at 27 degC (`probe_deck`): the drain currents of an nmos and a pmos
  of the hv and of the lv library, the collector current of an npn13G2 at a fixed VBE, the
  resistance of rppd, rhigh and rsil, the capacitance of cap_cmim. The devices are written by
  abrail.devices, as the blocks' netlists are.
- The probe's own reference lines load every section of each library by the kit's name for it
  (`KIT_SECTION`, written here, not taken from abrail.sim.corners). Their figures are held
  against the typical section's in the direction and size the kit's section gives
  (`reference_problems`): the resistors' sheet resistance, the MIM's area capacitance and the
  npn's saturation current are parameters of the sections, read from the kit's files; the MOS
  sections are multipliers of PSP parameters with no figure of their own, so each polarity must
  move by at least MOS_MIN_SHIFT, slower in ss, faster in ff, the nmos slower and the pmos faster
  in sf, the other way in fs.
- A line simulated the section whose reference figures it gives (`identify`): the same to a
  millionth, its eight instances equal, without mismatch; with mismatch, instances that differ
  and a mean within MISMATCH_REACH of the way from that section to any other. A line that gives
  no section's figures is undecided, and fails.
"""
from __future__ import annotations

import enum
import hashlib
import math
import re
from dataclasses import dataclass
from pathlib import Path
from typing import Sequence

from abrail import kit
from abrail.devices import MimCap, Mos, MosKind, Npn, Resistor, ResKind
from abrail.sim.benches import CONTROL_HEAD
from abrail.sim.corners import CapCorner, Corner, HbtCorner, MosCorner, ResCorner
from abrail.sim.ngspice import Deck, RunResult, SimError, run_many

Section = MosCorner | HbtCorner | ResCorner | CapCorner


class ProbeError(ValueError):
    """A deck whose model lines the probe cannot read, or a kit file it cannot read."""


class Library(enum.Enum):
    """The kit's corner libraries that a corner names a section of (the value is the file)."""
    MOS_HV = "cornerMOShv.lib"
    MOS_LV = "cornerMOSlv.lib"
    HBT = "cornerHBT.lib"
    RES = "cornerRES.lib"
    CAP = "cornerCAP.lib"

    @property
    def sections(self) -> tuple[Section, ...]:
        return tuple({Library.MOS_HV: MosCorner, Library.MOS_LV: MosCorner, Library.HBT: HbtCorner,
                      Library.RES: ResCorner, Library.CAP: CapCorner}[self])

    @property
    def typical(self) -> Section:
        return self.sections[0]


# The kit's name of each section (the `.LIB` names of its corner files), written out here so that
# the probe's references do not come from the code they check.
KIT_SECTION: dict[Section, str] = {
    MosCorner.TT: "mos_tt", MosCorner.SS: "mos_ss", MosCorner.FF: "mos_ff", MosCorner.SF: "mos_sf",
    MosCorner.FS: "mos_fs",
    HbtCorner.TYP: "hbt_typ", HbtCorner.BCS: "hbt_bcs", HbtCorner.WCS: "hbt_wcs",
    ResCorner.TYP: "res_typ", ResCorner.BCS: "res_bcs", ResCorner.WCS: "res_wcs",
    CapCorner.TYP: "cap_typ", CapCorner.BCS: "cap_bcs", CapCorner.WCS: "cap_wcs",
}


def named_section(corner: Corner, library: Library) -> Section:
    """The section of a library that a corner names."""
    return {Library.MOS_HV: corner.mos, Library.MOS_LV: corner.mos, Library.HBT: corner.hbt,
            Library.RES: corner.res, Library.CAP: corner.cap}[library]


def section_text(section: Section, mismatch: bool) -> str:
    return KIT_SECTION[section] + (" with mismatch" if mismatch else "")


# ---- The lines of a deck that choose its models --------------------------------------------

# Solver options, which choose no model: the decks' bounds on work, tolerances and integration,
# and how an operating point is sought (noopiter, gminfactor: abrail.sim.reference, OP_OPTIONS).
# The seed of a mismatch draw is the probe's own (PROBE_SEED): the section is what is read.
SOLVER_OPTIONS = frozenset({"rshunt", "itl1", "itl2", "itl4", "reltol", "abstol", "vntol", "method", "gmin",
                            "noopiter", "gminfactor"})
_SEED = "seed"


_CONTROL = re.compile(r"^[ \t]*\.control[ \t]*$", re.IGNORECASE | re.MULTILINE)
_ENDC = re.compile(r"^[ \t]*\.endc[ \t]*$", re.IGNORECASE | re.MULTILINE)
_END = re.compile(r"\s*\.end\s*", re.IGNORECASE)


def _joined(text: str) -> list[str]:
    """The lines with ngspice's continuation lines (`+`) joined to the line before."""
    out: list[str] = []
    for line in text.splitlines():
        if line.startswith("+") and out:
            out[-1] += " " + line[1:]
        else:
            out.append(line)
    return out


def deck_lines(text: str, own_includes: frozenset[str]) -> dict[Library, str]:
    """The `.lib` line of each corner library that a deck loads. `own_includes` are the paths of
    the block's netlists, which the deck includes and which load no model. Raises ProbeError for
    a deck that is not read whole: no single `.control` block closed by `.endc` and `.end`, a
    card that may choose a model other than one `.lib` line of each library, or a library missing."""
    starts, ends = list(_CONTROL.finditer(text)), list(_ENDC.finditer(text))
    if len(starts) != 1 or len(ends) != 1 or ends[0].start() < starts[0].start():
        raise ProbeError("the deck has no single .control block closed by .endc")
    if not _END.fullmatch(text[ends[0].end():]):
        raise ProbeError(f"the deck has lines after .endc other than .end: {text[ends[0].end():].strip()!r}")
    found: dict[Library, str] = {}
    # The first line of a deck is its title, which ngspice never reads as a card.
    for line in _joined(text[:starts[0].start()])[1:]:
        words = line.split()
        if not words or not words[0].startswith("."):
            continue  # an element or a comment: it loads no model
        card = words[0].lower()
        if card == ".temp":
            continue  # the probe reads every section at 27 degC
        if card == ".include" and len(words) == 2 and words[1] in own_includes:
            continue
        if card in (".options", ".option"):
            unknown = [w for w in words[1:] if w.split("=")[0].lower() not in SOLVER_OPTIONS | {_SEED}]
            if unknown:
                raise ProbeError(f"an option the probe cannot read: {' '.join(unknown)}")
            continue
        if card != ".lib" or len(words) != 3:
            raise ProbeError(f"a card that may choose a model, which the probe cannot read: {line.strip()}")
        try:
            library = Library(Path(words[1]).name)
        except ValueError:
            raise ProbeError(f"a library that is none of the kit's corner libraries: {line.strip()}") from None
        if library in found:
            raise ProbeError(f"{library.value} is loaded twice: {found[library]} and {line.strip()}")
        found[library] = " ".join(words)
    missing = [lib.value for lib in Library if lib not in found]
    if missing:
        raise ProbeError(f"no section of {', '.join(missing)}")
    return {lib: found[lib] for lib in Library}


def library_of(line: str) -> Library:
    return Library(Path(line.split()[1]).name)


# ---- The probe's devices --------------------------------------------------------------------

INSTANCES = 8
PROBE_TEMP_C = 27.0
PROBE_SEED = 1
AC_FREQ_HZ = 1e6


class Reading(enum.Enum):
    CURRENT = "current"          # the magnitude of the DC current of the device's bias source
    RESISTANCE = "resistance"    # the bias voltage over that current
    CAPACITANCE = "capacitance"  # the imaginary part of the AC current over 2 pi f, 1 V of AC


_MOS_KINDS = {k.model.removeprefix("sg13_"): k for k in MosKind}
_MOS_LIBRARY = {MosKind.HV_NMOS: Library.MOS_HV, MosKind.HV_PMOS: Library.MOS_HV,
                MosKind.LV_NMOS: Library.MOS_LV, MosKind.LV_PMOS: Library.MOS_LV}
_MOS_SIZE_UM = {Library.MOS_HV: (1.0, 1.0), Library.MOS_LV: (1.0, 0.5)}
# |VGS| = |VDS|: saturated and well above threshold for each library's supply.
_MOS_BIAS_V = {Library.MOS_HV: 1.5, Library.MOS_LV: 0.8}
_RES_KINDS = {k.model: k for k in ResKind}
_RES_SIZE_UM = (1.0, 10.0)
_RES_BIAS_V = 0.1
_CAP_SIDE_UM = 2.0
# Within the npn13G2 card's valid VBE and VCE ranges, at low injection: IC follows IS there.
_NPN_VBE_V, _NPN_VCE_V = 0.75, 1.0


@dataclass(frozen=True)
class Probe:
    """One figure of one small device of a library: the device's kind (its key), the bias of its
    source, how its figure is read, its polarity (MOS) and the kit's section parameter the figure
    is proportional to (None where a section moves no single parameter of the figure)."""
    key: str
    library: Library
    label: str
    reading: Reading
    bias_v: float
    kit_param: str | None = None
    nmos: bool | None = None

    def __post_init__(self):
        if not self.key.isidentifier() or self.bias_v == 0.0:
            raise ValueError(f"{self.key}: a probe has an identifier for a key and a bias")

    def source(self, k: int) -> str:
        return f"v{self.key}{k}"

    def lines(self, k: int) -> list[str]:
        """Instance k: its bias source into node `a`, and the device (written by abrail.devices,
        as the blocks' netlists are) with its own gate or base source where it has one."""
        name, a = f"{self.key}{k}", f"{self.key}{k}_a"
        if self.reading is Reading.CAPACITANCE:
            return [f"{self.source(k)} {a} 0 DC 0 AC {self.bias_v:g}",
                    MimCap(name, a, "0", _CAP_SIDE_UM, _CAP_SIDE_UM).spice()]
        out = [f"{self.source(k)} {a} 0 DC {self.bias_v:g}"]
        if self.key in _MOS_KINDS:
            w, l = _MOS_SIZE_UM[self.library]
            out += [f"v{name}_g {a}_g 0 DC {self.bias_v:g}",
                    Mos(name, _MOS_KINDS[self.key], a, f"{a}_g", "0", "0", w, l).spice()]
        elif self.key == "npn":
            out += [f"v{name}_b {a}_b 0 DC {_NPN_VBE_V:g}",
                    Npn(name, a, f"{a}_b", "0", "0", self_heating=False).spice()]
        else:
            out.append(Resistor(name, _RES_KINDS[self.key], a, "0", "0", *_RES_SIZE_UM).spice())
        return out

    def figure(self, value: complex) -> float:
        if self.reading is Reading.CAPACITANCE:
            return abs(value.imag) / (2 * math.pi * AC_FREQ_HZ * abs(self.bias_v))
        current = abs(value.real)
        return abs(self.bias_v) / current if self.reading is Reading.RESISTANCE else current


# One probe a device kind of abrail.devices: a kind added there and not here fails at import.
PROBES: tuple[Probe, ...] = (
    *(Probe(key, _MOS_LIBRARY[kind], f"{key.replace('_', ' ')} Id", Reading.CURRENT,
            (-1 if kind.is_pmos else 1) * _MOS_BIAS_V[_MOS_LIBRARY[kind]], nmos=not kind.is_pmos)
      for key, kind in _MOS_KINDS.items()),
    Probe("npn", Library.HBT, "npn13G2 Ic", Reading.CURRENT, _NPN_VCE_V, kit_param="vbic_is"),
    *(Probe(key, Library.RES, f"{key} R", Reading.RESISTANCE, _RES_BIAS_V, kit_param=f"rsh_{key}")
      for key in _RES_KINDS),
    Probe("cmim", Library.CAP, "cap_cmim C", Reading.CAPACITANCE, 1.0, kit_param="cap_carea"),
)


def probes_of(library: Library) -> tuple[Probe, ...]:
    return tuple(p for p in PROBES if p.library is library)


def probe_deck(line: str) -> Deck:
    """One `.lib` line beside INSTANCES of each probe device of its library, at 27 degC."""
    probes = probes_of(library_of(line))
    dc = [p for p in probes if p.reading is not Reading.CAPACITANCE]
    ac = [p for p in probes if p.reading is Reading.CAPACITANCE]
    lines = [f"* corner probe: {line}", line, f".temp {PROBE_TEMP_C:g}", f".options seed={PROBE_SEED}"]
    lines += [dev for p in probes for k in range(INSTANCES) for dev in p.lines(k)]
    control = [*CONTROL_HEAD]
    tables = []
    if dc:
        control += ["op", "wrdata probe_op.txt " + " ".join(f"i({p.source(k)})" for p in dc for k in range(INSTANCES))]
        tables.append("probe_op")
    if ac:
        control += [f"ac lin 1 {AC_FREQ_HZ:g} {AC_FREQ_HZ:g}",
                    "wrdata probe_ac.txt " + " ".join(f"i({p.source(k)})" for p in ac for k in range(INSTANCES))]
        tables.append("probe_ac")
    lines += [".control", *control, ".endc", ".end", ""]
    return Deck("probe", "\n".join(lines), tables=tuple(tables), temps_c=(PROBE_TEMP_C,))


@dataclass(frozen=True)
class LineFigures:
    """The figures of each probe of a line's library: the instances' values (SI units)."""
    line: str
    values: tuple[tuple[Probe, tuple[float, ...]], ...]

    def __post_init__(self):
        for probe, vals in self.values:
            if len(vals) < 2 or not all(math.isfinite(v) and v > 0 for v in vals):
                raise ValueError(f"{self.line}: {probe.label}: instances {vals} are not two or more positive figures")

    @property
    def probes(self) -> tuple[Probe, ...]:
        return tuple(p for p, _ in self.values)

    @property
    def means(self) -> tuple[float, ...]:
        return tuple(geometric_mean(v) for _, v in self.values)

    @property
    def spreads(self) -> tuple[float, ...]:
        return tuple(spread(v) for _, v in self.values)


def read_figures(line: str, run: RunResult) -> LineFigures:
    probes = probes_of(library_of(line))
    out = []
    for p in probes:
        table = run.tables["probe_ac" if p.reading is Reading.CAPACITANCE else "probe_op"]
        vals = []
        for k in range(INSTANCES):
            column = table.columns.get(f"i({p.source(k)})")
            if column is None or len(column) != 1:
                raise SimError(f"{run.folder}: no single value of i({p.source(k)})")
            vals.append(p.figure(complex(column[0])))
        out.append((p, tuple(vals)))
    return LineFigures(line, tuple(out))


def geometric_mean(values: Sequence[float]) -> float:
    return math.exp(sum(math.log(v) for v in values) / len(values))


def spread(values: Sequence[float]) -> float:
    """How far the greatest of the instances lies above the least, as a fraction of the least."""
    return max(values) / min(values) - 1.0


def log_distance(a: Sequence[float], b: Sequence[float]) -> float:
    """The greatest |ln(a/b)| over a library's figures."""
    if len(a) != len(b) or not a:
        raise ValueError("figures of different libraries compared")
    return max(abs(math.log(x / y)) for x, y in zip(a, b))


# ---- The references and what the kit says of them ------------------------------------------

def reference_line(library: Library, section: Section) -> str:
    return f".lib {library.value} {KIT_SECTION[section]}"


def kit_models() -> Path:
    return kit.root() / "libs.tech" / "ngspice" / "models"


_LIB_START = re.compile(r"^\.lib\s+(\S+)\s*$", re.IGNORECASE)
_LIB_END = re.compile(r"^\.endl\b", re.IGNORECASE)
_PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def _product(expr: str) -> float:
    """A section parameter as the kit writes it: a number, or a product of numbers."""
    try:
        return math.prod(float(x) for x in expr.split("*"))
    except ValueError:
        raise ProbeError(f"a section parameter that is no product of numbers: {expr}") from None


def section_params(text: str) -> dict[str, dict[str, str]]:
    """The `.param` lines of each `.LIB` section of a corner library's text."""
    out: dict[str, dict[str, str]] = {}
    current = None
    for raw in text.splitlines():
        line = raw.strip()
        if m := _LIB_START.match(line):
            current = out.setdefault(m.group(1).lower(), {})
        elif _LIB_END.match(line):
            current = None
        elif current is not None and (m := _PARAM.match(line)):
            current[m.group(1).lower()] = m.group(2)
    return out


def kit_ratio(params: dict[str, dict[str, str]], probe: Probe, section: Section) -> float:
    """The kit's own ratio of a probe's figure at a section to its figure at typical: the ratio
    of the section parameter the figure is proportional to."""
    try:
        here = params[KIT_SECTION[section]][probe.kit_param]
        typical = params[KIT_SECTION[probe.library.typical]][probe.kit_param]
    except KeyError as exc:
        raise ProbeError(f"{probe.library.value}: no {probe.kit_param} in section {exc}") from None
    return _product(here) / _product(typical)


# Each polarity's move in a MOS section: -1 slower, +1 faster (nmos, pmos).
MOS_SKEW: dict[MosCorner, tuple[int, int]] = {
    MosCorner.SS: (-1, -1), MosCorner.FF: (1, 1), MosCorner.SF: (-1, 1), MosCorner.FS: (1, -1)}
# The least move of a drain current a MOS section must make: the kit's sections moved these
# devices' currents by 7.3 to 27.2 % (the probe's reference lines, ngspice 45, 2026-12-18).
MOS_MIN_SHIFT = 0.03
# A figure the kit's section parameter predicts must move by that parameter's ratio within this
# share of the move (in log): the probe devices are sized so that the parameter dominates (a long
# resistor, a MIM whose area term is 95 % of it, an npn at low injection).
KIT_SHIFT_TOLERANCE = 0.25


def reference_problems(refs: dict[Library, dict[Section, LineFigures]],
                       params: dict[Library, dict[str, dict[str, str]]]) -> list[str]:
    """What the reference sections' figures must show against typical for the probe to read
    anything: each section moves each figure in the direction and by the size the kit gives."""
    problems = []
    for library in Library:
        sections = refs.get(library, {})
        if set(sections) != set(library.sections):
            problems.append(f"{library.value}: references of {sorted(KIT_SECTION[s] for s in sections)} only")
            continue
        typical = sections[library.typical]
        for section, figs in sections.items():
            for probe, spread_, mean, typ in zip(figs.probes, figs.spreads, figs.means, typical.means):
                ratio = mean / typ
                if spread_ > EXACT_SPREAD:
                    problems.append(f"{figs.line}: {probe.label}: instances differ by {spread_:.2e} without mismatch")
                if section is library.typical:
                    continue
                if probe.kit_param is not None:
                    kit_r = kit_ratio(params[library], probe, section)
                    if abs(math.log(ratio) - math.log(kit_r)) > KIT_SHIFT_TOLERANCE * abs(math.log(kit_r)):
                        problems.append(f"{figs.line}: {probe.label} moves by {ratio:.4f} against typical, the "
                                        f"kit's {probe.kit_param} by {kit_r:.4f}")
                else:
                    sign = MOS_SKEW[section][0 if probe.nmos else 1]
                    if sign * math.log(ratio) < math.log1p(MOS_MIN_SHIFT):
                        problems.append(f"{figs.line}: {probe.label} moves by {ratio:.4f} against typical; "
                                        f"{KIT_SECTION[section]} makes it {'faster' if sign > 0 else 'slower'} "
                                        f"by at least {100 * MOS_MIN_SHIFT:g} %")
    return problems


# ---- What a line simulated ------------------------------------------------------------------

# Without mismatch the same models give the same figures: to a millionth (they are printed to
# twelve digits), the instances equal to 1e-9 (4.2e-13 at most seen); the closest two sections of
# a library (hv mos_tt and mos_sf) are 0.085 apart in log. With the kit's mismatch sections the
# eight instances of each device differed by 1.1 % (rsil) to 36 % (npn13G2); a spread below
# DRAWN_SPREAD is no draw. A mean of instances with mismatch lies MISMATCH_REACH of the way at most
# from its section's figures towards the nearest other section's (0.13 at most seen, the npn).
# The figures seen: the probe's runs of every reference line and of the five typical mismatch
# lines (seed 1), ngspice 45, 2026-12-18.
EXACT_LOG = 1e-6
EXACT_SPREAD = 1e-9
DRAWN_SPREAD = 1e-4
MISMATCH_REACH = 1.0 / 3.0


@dataclass(frozen=True)
class Identified:
    """The section a line simulated (None when undecided), whether mismatch was drawn, and why."""
    section: Section | None
    mismatch: bool
    distance: float
    note: str = ""

    def text(self) -> str:
        return "undecided" if self.section is None else section_text(self.section, self.mismatch)


def identify(figs: LineFigures, refs: dict[Section, LineFigures]) -> Identified:
    """The section whose reference figures a line's figures give (see the module's text)."""
    if not refs:
        return Identified(None, False, math.inf, "no reference to read it against")
    distances = {s: log_distance(figs.means, r.means) for s, r in refs.items()}
    nearest = min(distances, key=distances.get)
    d = distances[nearest]
    if any(s is not nearest and v == d for s, v in distances.items()):
        return Identified(None, False, d, "as near two sections")
    spreads = figs.spreads
    if all(s <= EXACT_SPREAD for s in spreads):
        if d <= EXACT_LOG:
            return Identified(nearest, False, d)
        return Identified(None, False, d, f"the figures of no section: {d:.2e} (log) from {KIT_SECTION[nearest]}")
    if all(s >= DRAWN_SPREAD for s in spreads):
        gap = min(log_distance(refs[nearest].means, r.means) for s, r in refs.items() if s is not nearest)
        if d <= MISMATCH_REACH * gap:
            return Identified(nearest, True, d)
        return Identified(None, True, d, f"a mean with mismatch {d:.3f} (log) from {KIT_SECTION[nearest]}, past "
                                         f"{MISMATCH_REACH:.2f} of the {gap:.3f} to the next section")
    return Identified(None, False, d, "some devices drew mismatch and some did not: "
                                      + ", ".join(f"{p.label} {s:.1e}" for p, s in zip(figs.probes, spreads)))


def shifts(figs: LineFigures, typical: LineFigures) -> str:
    """Each figure of a line against the typical section's, in per cent."""
    return ", ".join(f"{p.label} {100 * (m / t - 1):+.1f} %" for p, m, t in zip(figs.probes, figs.means, typical.means))


# ---- Running it -----------------------------------------------------------------------------

def run_folder(store: Path, deck: Deck) -> Path:
    """A run's folder named by its deck's text: the same deck is run once in a store, and read
    again from it (abrail.sim.ngspice.read_stored holds the stored deck to this one byte for byte)."""
    return store / hashlib.sha256(deck.text.encode()).hexdigest()[:20]


@dataclass(frozen=True)
class ProbeRuns:
    """Every line's figures, or why it could not be read; the references by library and section."""
    figures: dict[str, LineFigures]
    failed: dict[str, str]
    refs: dict[Library, dict[Section, LineFigures]]


def run_lines(lines: Sequence[str], store: Path, workers: int) -> ProbeRuns:
    """Simulate the reference lines and the lines given (each distinct line once)."""
    reference = {reference_line(lib, s): (lib, s) for lib in Library for s in lib.sections}
    wanted = list(dict.fromkeys([*reference, *lines]))
    decks = {}
    failed: dict[str, str] = {}
    for line in wanted:
        try:
            decks[line] = probe_deck(line)
        except ValueError as exc:
            failed[line] = str(exc)
    todo = list(decks)
    outcomes = run_many([(decks[ln], run_folder(store, decks[ln])) for ln in todo], workers,
                        keep_going=True, stored=True)
    figures: dict[str, LineFigures] = {}
    for line, out in zip(todo, outcomes):
        if isinstance(out, SimError):
            failed[line] = str(out)
            continue
        try:
            figures[line] = read_figures(line, out)
        except (SimError, ValueError) as exc:
            failed[line] = str(exc)
    refs: dict[Library, dict[Section, LineFigures]] = {}
    for line, (lib, section) in reference.items():
        if line in figures:
            refs.setdefault(lib, {})[section] = figures[line]
    return ProbeRuns(figures, failed, refs)


def read_kit_params() -> dict[Library, dict[str, dict[str, str]]]:
    out = {}
    for lib in Library:
        path = kit_models() / lib.value
        if not path.is_file():
            raise ProbeError(f"{path}: missing from the kit")
        out[lib] = section_params(path.read_text(errors="replace"))
    return out
