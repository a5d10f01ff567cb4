"""Process corners and operating conditions as types.

Each corner names one section of each of the kit's corner libraries; a section name cannot be
a parameter in ngspice, so every corner gets a deck of its own.
"""
from __future__ import annotations

import enum
from dataclasses import dataclass

# The specification's binding list holds over -40 to 125 degC and 0.1 to 10 mA of load.
TEMP_MIN_C = -40.0
TEMP_MAX_C = 125.0
LOAD_MIN_MA = 0.1
LOAD_MAX_MA = 10.0


class MosCorner(enum.Enum):
    TT = "mos_tt"
    SS = "mos_ss"
    FF = "mos_ff"
    SF = "mos_sf"
    FS = "mos_fs"


class ResCorner(enum.Enum):
    TYP = "res_typ"
    BCS = "res_bcs"
    WCS = "res_wcs"


class CapCorner(enum.Enum):
    TYP = "cap_typ"
    BCS = "cap_bcs"
    WCS = "cap_wcs"


class HbtCorner(enum.Enum):
    TYP = "hbt_typ"
    BCS = "hbt_bcs"
    WCS = "hbt_wcs"


@dataclass(frozen=True)
class Corner:
    name: str
    mos: MosCorner
    res: ResCorner
    cap: CapCorner
    hbt: HbtCorner
    temp_c: float
    # Each instance draws its own mismatch from the kit's *_mismatch sections. The process
    # sections (*_stat) are never loaded with them: the second definition would be ignored.
    mismatch: bool = False

    def __post_init__(self):
        if not self.name.replace("_", "").isalnum():
            raise ValueError(f"corner name {self.name!r} must be usable as a folder name")
        if not TEMP_MIN_C <= self.temp_c <= TEMP_MAX_C:
            raise ValueError(f"{self.name}: {self.temp_c} degC is outside the specification's range")

    def lib_lines(self) -> list[str]:
        # The lv library is loaded too so that a block with sg13_lv devices needs no other deck.
        tail = "_mismatch" if self.mismatch else ""
        return [
            f".lib cornerMOShv.lib {self.mos.value}{tail}",
            f".lib cornerMOSlv.lib {self.mos.value}{tail}",
            f".lib cornerHBT.lib {self.hbt.value}{tail}",
            f".lib cornerRES.lib {self.res.value}{tail}",
            f".lib cornerCAP.lib {self.cap.value}{tail}",
            f".temp {self.temp_c:g}",
        ]


TYPICAL = Corner("tt_27", MosCorner.TT, ResCorner.TYP, CapCorner.TYP, HbtCorner.TYP, 27.0)
SLOW_HOT = Corner("ss_125", MosCorner.SS, ResCorner.WCS, CapCorner.WCS, HbtCorner.WCS, 125.0)
FAST_COLD = Corner("ff_m40", MosCorner.FF, ResCorner.BCS, CapCorner.BCS, HbtCorner.BCS, -40.0)

# The short form that CI runs: typical and two extremes.
SHORT_FORM = (TYPICAL, SLOW_HOT, FAST_COLD)
# Mismatch at typical: the short fixed-seed Monte Carlo of CI.
TYPICAL_MISMATCH = Corner("tt_27_mismatch", MosCorner.TT, ResCorner.TYP, CapCorner.TYP, HbtCorner.TYP, 27.0,
                          mismatch=True)
MONTE_CARLO_SEEDS = tuple(range(1, 31))


# The project's supply window around the specification's 3.3 V input: the specification names
# 3.3 V and no range, and the line step already moves VIN by 0.3 V each way, so the rows are held
# over 3.0 to 3.6 V as well. A condition's label names its VIN when it is not the nominal.
VIN_NOMINAL_V = 3.3
VIN_WINDOW_V = (3.0, VIN_NOMINAL_V, 3.6)


@dataclass(frozen=True)
class Condition:
    """One operating point of a bench: a corner, a load current and an input voltage."""
    corner: Corner
    load_ma: float
    vin_v: float = VIN_NOMINAL_V
    seed: int | None = None  # ngspice's .options seed, for a corner with mismatch

    def __post_init__(self):
        if not LOAD_MIN_MA - 1e-12 <= self.load_ma <= LOAD_MAX_MA + 1e-12:
            raise ValueError(f"load {self.load_ma} mA is outside the specification's range")
        if not VIN_WINDOW_V[0] - 1e-12 <= self.vin_v <= VIN_WINDOW_V[-1] + 1e-12:
            raise ValueError(f"VIN {self.vin_v} V is outside the project's supply window")
        if (self.seed is None) == self.corner.mismatch:
            raise ValueError("a corner with mismatch needs a seed, and only such a corner takes one")

    def _suffix(self) -> str:
        vin = "" if self.vin_v == VIN_NOMINAL_V else f"_{self.vin_v:g}V"
        seed = "" if self.seed is None else f"_seed{self.seed:02d}"
        return vin + seed

    @property
    def supply_label(self) -> str:
        """The condition without its load: the key of the benches that sweep or step the load."""
        return f"{self.corner.name}{self._suffix()}".replace(".", "p")

    @property
    def label(self) -> str:
        return f"{self.corner.name}_{self.load_ma:g}mA{self._suffix()}".replace(".", "p")

    def at_load(self, load_ma: float) -> "Condition":
        return Condition(self.corner, load_ma, self.vin_v, self.seed)


def short_form_conditions() -> tuple[Condition, ...]:
    return tuple(Condition(c, load) for c in SHORT_FORM for load in (LOAD_MIN_MA, LOAD_MAX_MA))


_FOLLOWS_MOS = {MosCorner.SS: "WCS", MosCorner.FF: "BCS"}


def corner(mos: MosCorner, temp_c: float, res: ResCorner | None = None, cap: CapCorner | None = None) -> Corner:
    """A corner named from its sections. Resistors, capacitors and bipolars follow the MOS corner
    unless given (worst-case speed with slow MOS, best-case with fast, typical with typical and
    the skewed corners); a corner whose resistors or capacitors do not follow names them."""
    side = _FOLLOWS_MOS.get(mos, "TYP")
    res = res or ResCorner[side]
    cap = cap or CapCorner[side]
    tag = "" if (res, cap) == (ResCorner[side], CapCorner[side]) else f"_{res.value}_{cap.value}"
    name = f"{mos.value[4:]}{tag}_{'m' if temp_c < 0 else ''}{abs(temp_c):g}"
    return Corner(name, mos, res, cap, HbtCorner[side], temp_c)


# Every MOS corner of the kit at the ends and the middle of the specification's temperature range.
FULL_TEMPERATURES_C = (TEMP_MIN_C, 27.0, TEMP_MAX_C)
FULL_CORNERS = tuple(corner(m, t) for m in MosCorner for t in FULL_TEMPERATURES_C)


def remaining_corner_conditions() -> tuple[Condition, ...]:
    """The corner sweep of every sign-off less the short form, which runs on its own."""
    short = {c.name for c in SHORT_FORM}
    return tuple(Condition(c, load) for c in FULL_CORNERS if c.name not in short
                 for load in (LOAD_MIN_MA, LOAD_MAX_MA))


def monte_carlo_conditions(seeds: tuple[int, ...] = MONTE_CARLO_SEEDS) -> tuple[Condition, ...]:
    """Mismatch at typical and the lightest load, where the phase margin is least."""
    return tuple(Condition(TYPICAL_MISMATCH, LOAD_MIN_MA, seed=s) for s in seeds)


# ---- The full binding grid (`make full`) --------------------------------------------------

GRID_TEMPERATURES_C = (TEMP_MIN_C, 0.0, 27.0, 85.0, TEMP_MAX_C)
GRID_LOADS_MA = (LOAD_MIN_MA, 0.3, 1.0, 3.0, LOAD_MAX_MA)


def grid_corners() -> tuple[Corner, ...]:
    """Every MOS corner crossed with every resistor and capacitor corner, each on its own, at
    five temperatures. Bipolar corners follow the MOS corner: see `hbt_corners_matter`."""
    return tuple(corner(m, t, r, c) for m in MosCorner for r in ResCorner for c in CapCorner
                 for t in GRID_TEMPERATURES_C)


def grid_conditions() -> tuple[Condition, ...]:
    """The whole binding grid: 225 corners, five loads, three input voltages."""
    return tuple(Condition(c, load, vin) for c in grid_corners() for vin in VIN_WINDOW_V
                 for load in GRID_LOADS_MA)


def transient_conditions() -> tuple[Condition, ...]:
    """Where the transient benches and second readings run on the whole grid: every MOS corner
    and temperature at the ends of the load range, resistors and capacitors typical, nominal VIN.
    The grid's worst condition of each row is added to these once the grid has run."""
    return tuple(Condition(corner(m, t, ResCorner.TYP, CapCorner.TYP), load)
                 for m in MosCorner for t in GRID_TEMPERATURES_C for load in (LOAD_MIN_MA, LOAD_MAX_MA))


def hbt_corners_matter(netlist_text: str) -> bool:
    """The bipolar sections change only npn devices: a netlist without one gives the same figures
    at every bipolar corner, so the grid need not cross them (the argument of the pruning)."""
    return "npn13g2" in netlist_text.lower()
