"""Magic's extraction files, read: the capacitances of the `.ext` and the resistor-network
nodes of the `.res.ext`.

Why they are read at all: with `extresist`, the netlist that ext2spice writes moves every
coupling of a resisted net onto that net's pieces as capacitance to ground, drops each resisted
net's own capacitance to substrate, and keeps the couplings between nets whose name survives
(the pins) as well, so those count twice (measured on ldo_core; the kit notes, Extraction). The
`.ext` still holds every coupling and every capacitance to substrate, and the `.res.ext` says
where each piece of a resisted net lies; abrail.flows.pex writes the capacitances from these.

Only the records that carry capacitance or piece positions are read; each is checked, and a
file without its scale, its substrate or any node is refused.
"""
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path
from types import MappingProxyType
from typing import Mapping

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|\S+')


class ExtError(RuntimeError):
    """A Magic extraction file that is missing, truncated or not as Magic writes it."""


def _tokens(line: str) -> list[str]:
    return [t[1:-1] if t.startswith('"') else t for t in _TOKEN.findall(line)]


def _number(text: str, what: str, path: Path) -> float:
    try:
        value = float(text)
    except ValueError:
        raise ExtError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ExtError(f"{path}: {what} is not finite: {text!r}")
    return value


def _records(path: Path, what: str):
    """(where, tokens) of each non-empty line of a Magic file that must exist."""
    path = Path(path)
    if not path.is_file():
        raise ExtError(f"{path}: no {what} file")
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        t = _tokens(line)
        if t:
            yield f"line {number}", t


def _scales(t: list[str], where: str, path: Path) -> tuple[float, float]:
    """The capacitance and length scales of a 'scale r c l' line."""
    if len(t) != 4:
        raise ExtError(f"{path}: {where}: a scale line is 'scale r c l'")
    return _number(t[2], "the capacitance scale", path), _number(t[3], "the length scale", path)


@dataclass(frozen=True)
class Place:
    """A point in um."""
    x: float
    y: float

    def distance2(self, other: "Place") -> float:
        return (self.x - other.x) ** 2 + (self.y - other.y) ** 2

    @classmethod
    def of(cls, x: str, y: str, lscale: float, where: str, path: Path) -> "Place":
        """Magic's coordinates, in centimicrons times the length scale, in um."""
        return cls(_number(x, where, path) * lscale * 0.01, _number(y, where, path) * lscale * 0.01)


@dataclass(frozen=True)
class ExtNode:
    name: str          # as Magic names it in the .ext (an unlabelled net ends in '#')
    substrate_f: float  # capacitance to the substrate net, F
    place: Place       # the node's reference point


@dataclass(frozen=True)
class Coupling:
    a: str
    b: str
    farads: float


@dataclass(frozen=True)
class ExtCaps:
    """The capacitances of a flat cell's .ext: each node's to substrate, and the couplings."""
    path: Path
    substrate: str                 # the node Magic ties the substrate to
    nodes: Mapping[str, ExtNode]
    couplings: tuple[Coupling, ...]

    def __post_init__(self):
        object.__setattr__(self, "nodes", MappingProxyType(dict(self.nodes)))
        if not self.nodes:
            raise ExtError(f"{self.path}: no node")
        if self.substrate not in self.nodes:
            raise ExtError(f"{self.path}: the substrate node {self.substrate} is not a node")
        for c in self.couplings:
            missing = [n for n in (c.a, c.b) if n not in self.nodes]
            if missing:
                raise ExtError(f"{self.path}: a coupling names no node {', '.join(missing)}")
            if c.a == c.b:
                raise ExtError(f"{self.path}: a coupling of {c.a} to itself")


def read_ext(path: Path) -> ExtCaps:
    path = Path(path)
    cscale = lscale = None
    substrate = None
    nodes: dict[str, ExtNode] = {}
    couplings: list[Coupling] = []
    for where, t in _records(path, ".ext"):
        if t[0] == "scale":
            cscale, lscale = _scales(t, where, path)
        elif t[0] in ("node", "substrate", "cap"):
            if cscale is None or lscale is None:
                raise ExtError(f"{path}: {where}: a {t[0]} before the scale line")
            if t[0] in ("node", "substrate"):
                if len(t) < 6:
                    raise ExtError(f"{path}: {where}: a {t[0]} line is '{t[0]} name R C x y type ...'")
                if t[0] == "substrate":
                    if substrate is not None:
                        raise ExtError(f"{path}: {where}: a second substrate line")
                    substrate = t[1]
                # capacitances in aF times cscale; positions in centimicrons times lscale
                c = _number(t[3], f"{where}: the node's capacitance", path) * cscale * 1e-18
                place = Place.of(t[4], t[5], lscale, where, path)
                if t[1] in nodes:
                    raise ExtError(f"{path}: {where}: node {t[1]} twice")
                nodes[t[1]] = ExtNode(t[1], c, place)
            else:
                if len(t) != 4:
                    raise ExtError(f"{path}: {where}: a cap line is 'cap a b value'")
                couplings.append(Coupling(t[1], t[2], _number(t[3], where, path) * cscale * 1e-18))
    if cscale is None:
        raise ExtError(f"{path}: no scale line (not a .ext, or truncated)")
    if substrate is None:
        raise ExtError(f"{path}: no substrate line")
    if any(n.substrate_f < 0 for n in nodes.values()) or any(c.farads < 0 for c in couplings):
        raise ExtError(f"{path}: a negative capacitance")
    return ExtCaps(path, substrate, nodes, tuple(couplings))


@dataclass(frozen=True)
class Piece:
    """One node of a resisted net's network: its name in the netlist, the capacitance
    extresist gave it (the share of the net's couplings it holds, used as a weight) and where
    it lies."""
    name: str
    weight_f: float
    place: Place


def read_res_ext(path: Path) -> dict[str, tuple[Piece, ...]]:
    """Net (as the .ext names it, without a trailing '#') -> its pieces, from a .res.ext."""
    path = Path(path)
    lscale = cscale = None
    pieces: dict[str, list[Piece]] = {}
    for where, t in _records(path, ".res.ext"):
        if t[0] == "scale":
            cscale, lscale = _scales(t, where, path)
        elif t[0] == "rnode":
            if lscale is None or cscale is None:
                raise ExtError(f"{path}: {where}: an rnode before the scale line")
            if len(t) != 7:
                raise ExtError(f"{path}: {where}: an rnode line is 'rnode name R C x y type'")
            weight = _number(t[3], where, path) * cscale * 1e-18
            if weight < 0:
                raise ExtError(f"{path}: {where}: a negative capacitance")
            net = net_of_piece(t[1])
            pieces.setdefault(net, []).append(Piece(t[1], weight, Place.of(t[4], t[5], lscale, where, path)))
    if lscale is None:
        raise ExtError(f"{path}: no scale line (not a .res.ext, or truncated)")
    return {net: tuple(sorted(p, key=lambda q: q.name)) for net, p in pieces.items()}


PIECE_NAME = re.compile(r"^(.*)\.[tn]\d+$")


def net_of_piece(name: str) -> str:
    """extresist names the pieces of net X X.t0, X.n3 (and keeps X for a pin's own node)."""
    m = PIECE_NAME.match(name)
    return m.group(1) if m else name
