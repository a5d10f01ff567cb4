"""Figures read from the kit's documents, never copied into Python.

- The process specification (a PDF; no pdftotext on the machine): section 2.15, the maximum
  current densities and the conditions they are rated for; section 2.13, the metals' sheet
  resistance temperature coefficients; section 1.2, the temperature the figures are measured at.
  The reader takes only what it needs: Flate streams, each font's ToUnicode map, and the text of
  TJ/Tj operators. A section or an entry that is not there is an error, never a default.
- The tech LEF of the kit's standard cells: per layer, its resistance (RPERSQ for a metal, per cut
  for a via or contact) and its DCCURRENTDENSITY where it states one.
"""
from __future__ import annotations

import functools
import re
import zlib
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType
from typing import Mapping

from abrail.kit import KitError, root

PROCESS_SPEC = "libs.doc/doc/SG13G2_os_process_spec.pdf"
TECH_LEF = "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"

# The specification's table names the contact "Contact"; the kit's layer is Cont.
_LAYER_OF_PARAMETER = {"Contact": "Cont"}
# Section 2.15's entries: JMAX of every metal (per um of width) and every cut (per cut), and
# IMAX, the current a narrow line of Metal1 to Metal5 may carry.
METAL_ENTRIES = {f"JMAXM{i}": m for i, m in enumerate(("Metal1", "Metal2", "Metal3", "Metal4", "Metal5",
                                                        "TopMetal1", "TopMetal2"), start=1)}
CUT_ENTRIES = {"JMAXCNT": "Cont", **{f"JMAXVIA{i}": f"Via{i}" for i in range(1, 5)},
               "JMAXTVIA1": "TopVia1", "JMAXTVIA2": "TopVia2"}
NARROW_ENTRIES = {f"IMAXM{i}": f"Metal{i}" for i in range(1, 6)}
_UNITS = {"JMAXM": "mA/µm", "JMAXCNT": "mA/Cnt", "JMAXVIA": "mA/Via", "JMAXTVIA": "mA/Via", "IMAXM": "mA"}


class KitDocError(KitError):
    """A kit document that cannot be read, or lacks a section or an entry the project reads."""


def process_spec() -> Path:
    path = root() / PROCESS_SPEC
    if not path.is_file():
        raise KitDocError(f"{path}: the process specification is missing from the kit")
    return path


def tech_lef() -> Path:
    path = root() / TECH_LEF
    if not path.is_file():
        raise KitDocError(f"{path}: the tech LEF is missing from the kit")
    return path


# ----------------------------------------------------------------------------- the PDF

_OBJECT = re.compile(rb"(\d+) 0 obj(.*?)endobj", re.S)
_STREAM = re.compile(rb"stream\r?\n(.*?)\r?\nendstream", re.S)
_TEXT_OP = re.compile(r"/([\w.+-]+)\s+[-\d.]+\s+Tf|[-\d.]+\s+[-\d.]+\s+T[dD]|\[(.*?)\]\s*TJ|<([0-9A-Fa-f]*)>\s*Tj"
                      r"|(T\*)|(?:[-\d.]+\s+){6}Tm", re.S)


def _objects(data: bytes) -> dict[int, bytes]:
    return {int(m.group(1)): m.group(2) for m in _OBJECT.finditer(data)}


def _stream(obj: bytes, where: str) -> bytes:
    m = _STREAM.search(obj)
    if m is None:
        raise KitDocError(f"{where}: an object without its stream")
    raw = m.group(1)
    if b"FlateDecode" not in obj[:m.start()]:
        return raw
    try:
        return zlib.decompress(raw)
    except zlib.error as exc:
        raise KitDocError(f"{where}: a stream that does not inflate ({exc})") from exc


def _ref(obj: bytes, key: bytes) -> int | None:
    m = re.search(rb"/" + key + rb"\s*(\d+) 0 R", obj)
    return int(m.group(1)) if m else None


def _to_unicode(objects: dict[int, bytes], font: int, where: str) -> dict[int, str]:
    """A font's single-byte codes and the text they stand for, from its ToUnicode CMap."""
    ref = _ref(objects.get(font, b""), b"ToUnicode")
    if ref is None or ref not in objects:
        return {}
    text = _stream(objects[ref], where).decode("latin1")
    out: dict[int, str] = {}
    for block in re.findall(r"beginbfchar(.*?)endbfchar", text, re.S):
        for code, uni in re.findall(r"<([0-9A-Fa-f]+)>\s*<([0-9A-Fa-f]+)>", block):
            out[int(code, 16)] = bytes.fromhex(uni).decode("utf-16-be", "replace")
    for block in re.findall(r"beginbfrange(.*?)endbfrange", text, re.S):
        for lo, hi, first in re.findall(r"<([0-9A-Fa-f]+)>\s*<([0-9A-Fa-f]+)>\s*<([0-9A-Fa-f]+)>", block):
            for k, code in enumerate(range(int(lo, 16), int(hi, 16) + 1)):
                out[code] = chr(int(first, 16) + k)
    return out


def pdf_lines(path: Path) -> list[str]:
    """The text of every page in object order, one entry a text line (split at each move of the
    text position), stripped, empty lines left out."""
    path = Path(path)
    if not path.is_file():
        raise KitDocError(f"{path}: no such document")
    data = path.read_bytes()
    if not data.startswith(b"%PDF"):
        raise KitDocError(f"{path}: not a PDF")
    objects = _objects(data)
    pages = sorted(n for n, obj in objects.items() if re.search(rb"/Type\s*/Page[^s]", obj))
    if not pages:
        raise KitDocError(f"{path}: no pages")
    cmaps: dict[int, dict[int, str]] = {}
    lines: list[str] = []
    for page in pages:
        obj = objects[page]
        res_ref = _ref(obj, b"Resources")
        res = objects.get(res_ref, b"") if res_ref else obj
        fm = re.search(rb"/Font\s*<<(.*?)>>", res, re.S)
        if fm is None:
            font_ref = _ref(res, b"Font")
            font_dict = objects.get(font_ref, b"") if font_ref else b""
        else:
            font_dict = fm.group(1)
        fonts = {k.decode(): int(v) for k, v in re.findall(rb"/([\w.+-]+)\s*(\d+) 0 R", font_dict)}
        contents = _ref(obj, b"Contents")
        if contents is None or contents not in objects:
            continue
        text = _stream(objects[contents], f"{path}, page object {page}").decode("latin1")
        cmap: dict[int, str] = {}
        out: list[str] = []
        for m in _TEXT_OP.finditer(text):
            if m.group(1) is not None:
                font = fonts.get(m.group(1))
                if font is not None and font not in cmaps:
                    cmaps[font] = _to_unicode(objects, font, f"{path}, font object {font}")
                cmap = cmaps.get(font, {}) if font is not None else {}
            elif m.group(2) is not None or m.group(3) is not None:
                operand = m.group(2) if m.group(2) is not None else f"<{m.group(3)}>"
                for hexa, kern in re.findall(r"<([0-9A-Fa-f]*)>|(-?\d+)", operand):
                    if hexa:
                        out.append("".join(cmap.get(c, "\ufffd") for c in bytes.fromhex(hexa)))
                    elif kern and int(kern) < -200:   # a wide negative kern is a space
                        out.append(" ")
            else:
                out.append("\n")
        lines += [ln.strip() for ln in "".join(out).split("\n") if ln.strip()]
    return lines


def _section(lines: list[str], head: str, title: str, next_head: str, next_title: str) -> str:
    """The section's lines joined by '|', from its heading to the next section's heading (the
    table of contents holds the same heading, followed by a leader of dots: skipped)."""
    joined = "|".join(lines)
    starts = [m.end() for m in re.finditer(re.escape(f"{head}|{title}|"), joined)]
    ends = [m.start() for m in re.finditer(re.escape(f"|{next_head}|{next_title}|"), joined)]
    for start in starts:
        end = next((e for e in ends if e > start), None)
        if end is not None and not re.match(r"\.{3,}", joined[start:]):
            return joined[start:end]
    raise KitDocError(f"the process specification has no section {head} {title}")


@dataclass(frozen=True)
class Entry:
    name: str          # e.g. JMAXM1
    layer: str         # the kit's layer name
    unit: str
    value: float


@dataclass(frozen=True)
class CurrentRatings:
    """Section 2.15 of the process specification."""
    rated_years: float
    rated_temp_c: float
    entries: Mapping[str, Entry]

    def __post_init__(self):
        object.__setattr__(self, "entries", MappingProxyType(dict(self.entries)))

    def per_width(self, metal: str) -> float:
        """JMAX of a metal, mA per um of width."""
        return self._of(METAL_ENTRIES, metal)

    def per_cut(self, cut: str) -> float:
        """JMAX of a contact or via, mA per cut."""
        return self._of(CUT_ENTRIES, cut)

    def _of(self, names: dict[str, str], layer: str) -> float:
        for name, lay in names.items():
            if lay == layer:
                return self.entries[name].value
        raise KitDocError(f"section 2.15 rates no {layer}")


_ENTRY = re.compile(r"\|([A-Za-z0-9 ]+?)\s*\|((?:IMAX|JMAX)[A-Z0-9]+)\|(mA(?:/µm|/Cnt|/Via)?)\|([\d.]+)\|")


def current_ratings(lines: list[str]) -> CurrentRatings:
    """Every entry of section 2.15, checked against its name's layer and unit."""
    text = "|" + _section(lines, "2.15", "Maximum Current Densities", "2.16", "Layer Thickness Values")
    cond = re.match(r"\|\(\s*(\d+)\s*years\s*@\s*(\d+)\s*°C\s*\)", text)
    if cond is None:
        raise KitDocError("section 2.15 does not state the lifetime and temperature of its ratings")
    entries: dict[str, Entry] = {}
    expected = {**METAL_ENTRIES, **CUT_ENTRIES, **NARROW_ENTRIES}
    for m in _ENTRY.finditer(text):
        parameter, name, unit, value = m.groups()
        layer = _LAYER_OF_PARAMETER.get(parameter, parameter)
        if name not in expected:
            raise KitDocError(f"section 2.15: an entry the reader does not know: {name}")
        if layer != expected[name]:
            raise KitDocError(f"section 2.15: {name} is given for {parameter}, not {expected[name]}")
        want = next(u for prefix, u in sorted(_UNITS.items(), key=lambda kv: -len(kv[0])) if name.startswith(prefix))
        if unit != want:
            raise KitDocError(f"section 2.15: {name} in {unit}, not {want}")
        if name in entries:
            raise KitDocError(f"section 2.15: {name} given twice")
        entries[name] = Entry(name, layer, unit, float(value))
    missing = sorted(set(expected) - set(entries))
    if missing:
        raise KitDocError(f"section 2.15 lacks {', '.join(missing)}")
    return CurrentRatings(float(cond.group(1)), float(cond.group(2)), entries)


_TC = re.compile(r"TC1RS(MET|TM)\|?(\d)\|ppm/K\|(\d+)\|")


def sheet_tc_per_k(lines: list[str]) -> dict[str, float]:
    """Section 2.13: metal -> first-order temperature coefficient of its sheet resistance, 1/K."""
    text = _section(lines, "2.13", "Resistances, Line Width Deltas, Temperature Coefficients", "2.14",
                    "Contact & Via Resistances")
    out = {}
    for kind, n, ppm in _TC.findall(text.replace(" ", "")):
        metal = f"Metal{n}" if kind == "MET" else f"TopMetal{n}"
        if metal in out:
            raise KitDocError(f"section 2.13: the temperature coefficient of {metal} given twice")
        out[metal] = float(ppm) * 1e-6
    missing = [m for m in (*(f"Metal{i}" for i in range(1, 6)), "TopMetal1", "TopMetal2") if m not in out]
    if missing:
        raise KitDocError(f"section 2.13 lacks the temperature coefficient of {', '.join(missing)}")
    return out


def measured_at_c(lines: list[str]) -> float:
    """Section 1.2: the temperature T0 the electrical figures are measured at."""
    m = re.search(r"at T\|0\|=\s*(-?\d+)\s*°C", "|".join(lines))
    if m is None:
        raise KitDocError("the process specification does not state T0, the temperature of its measurements")
    return float(m.group(1))


@dataclass(frozen=True)
class ProcessSpec:
    ratings: CurrentRatings
    sheet_tc_per_k: Mapping[str, float]
    measured_at_c: float


@functools.lru_cache(maxsize=None)
def read_process_spec(path: Path | None = None) -> ProcessSpec:
    lines = pdf_lines(path or process_spec())
    return ProcessSpec(current_ratings(lines), MappingProxyType(sheet_tc_per_k(lines)), measured_at_c(lines))


# ----------------------------------------------------------------------------- the tech LEF

@dataclass(frozen=True)
class LefLayer:
    name: str
    type: str                        # ROUTING or CUT (others are not read)
    resistance: float | None         # ohm per square (ROUTING) or per cut (CUT)
    dc_density: float | None         # DCCURRENTDENSITY AVERAGE: mA/um (ROUTING) or mA per cut (CUT)


def read_tech_lef(path: Path | None = None) -> dict[str, LefLayer]:
    """Every ROUTING and CUT layer of the LEF with its resistance and DC current density."""
    path = Path(path or tech_lef())
    text = path.read_text()
    out: dict[str, LefLayer] = {}
    for m in re.finditer(r"^LAYER\s+(\S+)\s*$(.*?)^END\s+\1\s*$", text, re.S | re.M):
        name, body = m.groups()
        lines = [" ".join(ln.split("#")[0].split()) for ln in body.splitlines()]
        lines = [ln for ln in lines if ln]
        kind = next((ln.split()[1] for ln in lines if ln.startswith("TYPE ")), None)
        if kind not in ("ROUTING", "CUT"):
            continue
        res = [ln for ln in lines if ln.startswith("RESISTANCE ")]
        dens = [ln for ln in lines if ln.startswith("DCCURRENTDENSITY AVERAGE ")]
        if len(res) > 1 or len(dens) > 1:
            raise KitDocError(f"{path}: layer {name} states its resistance or current density twice")
        out[name] = LefLayer(name, kind, _lef_number(res[0], path) if res else None,
                             _lef_number(dens[0], path) if dens else None)
    if not out:
        raise KitDocError(f"{path}: no routing or cut layer")
    return out


def _lef_number(line: str, path: Path) -> float:
    m = re.fullmatch(r"(?:RESISTANCE(?: RPERSQ)?|DCCURRENTDENSITY AVERAGE)\s+([\d.eE+-]+)\s*;", line)
    if m is None:
        raise KitDocError(f"{path}: unparsed line {line!r}")
    return float(m.group(1))
