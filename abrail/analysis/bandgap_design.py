"""The bandgap's resistors designed from its equation, in code (not by trial of the figures).

Two numbers are designed from the operating point the kit's models give:
- R1/R0 for zero temperature coefficient of the bracket VBE4 + I R1 at 27 degC, from the slopes
  of VBE4 and of I R0 (`abrail.blocks.bandgap.r1_over_r0_for_ztc`), rounded to whole rppd units;
- the divider's ratio c = Rb / (R1 + Rt + Rb) that puts VREF = c x bracket at 0.6 V, realised
  in whole long units plus at most a few short units, its total kept near the divider the block
  asks for.
Each is a closed form of the slopes or the bracket read at one operating point (typical, 26 to
28 degC); the `design` step of the flow reads them from today's block and holds the drawn units
against them.
"""
from __future__ import annotations

from dataclasses import dataclass

from abrail.blocks import bandgap as bg

# The divider may hold at most this many short units in each leg for its fine part.
MAX_FINE_UNITS = 5
# Around the divider total the block asks for, the search may go this far either way.
DIVIDER_WINDOW = 0.1


@dataclass(frozen=True)
class Slopes:
    """Read from the operating points at 26, 27 and 28 degC (central differences)."""
    dvbe4_dt: float   # V/K
    dir0_dt: float    # V/K, the slope of the voltage across R0
    bracket_v: float  # VREF / c at 27 degC, the bracket as the core delivers it
    r_short: float    # ohm, one short rppd unit at 27 degC
    r_long: float     # ohm, one long unit


@dataclass(frozen=True)
class Divider:
    rt_long: int
    rt_fine: int
    rb_long: int
    rb_fine: int

    def ratio(self, r1_ohm: float, r_short: float, r_long: float) -> float:
        rt = self.rt_long * r_long + self.rt_fine * r_short
        rb = self.rb_long * r_long + self.rb_fine * r_short
        return rb / (r1_ohm + rt + rb)

    def total(self, r_short: float, r_long: float) -> float:
        return (self.rt_long + self.rb_long) * r_long + (self.rt_fine + self.rb_fine) * r_short


def tap_ratio(p: bg.BandgapParams, r_short: float, r_long: float, code: int | None = None) -> float:
    """c = Rb / (R1 + Rt + Rb) of the block as drawn, at a trim code (default: the default)."""
    code = p.default_code if code is None else code
    return Divider(p.rt_long, p.rt_fine, p.rb_long, p.rb_fine).ratio(p.r1_units_at(code) * r_short, r_short, r_long)


def r1_units_for_ztc(s: Slopes, p: bg.BandgapParams) -> tuple[float, int]:
    """R1/R0 by the equation, and the fixed units of R1 that give it at the default code."""
    ratio = bg.r1_over_r0_for_ztc(s.dvbe4_dt, s.dir0_dt)
    return ratio, round(ratio * p.r0_units) - p.default_code


def divider_for(c_target: float, r1_ohm: float, r_short: float, r_long: float, total_ohm: float) -> Divider:
    """The divider nearest c_target with its total within DIVIDER_WINDOW of total_ohm: fewest
    fine units among those within a part in 10^4 of the best."""
    cands = []
    lo, hi = total_ohm * (1 - DIVIDER_WINDOW), total_ohm * (1 + DIVIDER_WINDOW)
    for rb_long in range(1, int(hi / r_long) + 1):
        for rt_long in range(1, int(hi / r_long) + 1):
            for rb_fine in range(MAX_FINE_UNITS + 1):
                for rt_fine in range(MAX_FINE_UNITS + 1):
                    d = Divider(rt_long, rt_fine, rb_long, rb_fine)
                    if lo <= d.total(r_short, r_long) <= hi:
                        cands.append((abs(d.ratio(r1_ohm, r_short, r_long) / c_target - 1), rt_fine + rb_fine, d))
    if not cands:
        raise ValueError(f"no divider of whole units totals {total_ohm:.4g} ohm within {DIVIDER_WINDOW:.0%}")
    best = min(c[0] for c in cands)
    return min((c for c in cands if c[0] <= best + 1e-4), key=lambda c: (c[1], c[0]))[2]


def derivation(s: Slopes, p: bg.BandgapParams) -> list[str]:
    """The arithmetic of the design, as printed by the report."""
    ratio, r1_fixed = r1_units_for_ztc(s, p)
    c = tap_ratio(p, s.r_short, s.r_long)
    ideal = bg.ptat_slope(p.mn)
    return [
        f"dVBE4/dT = {s.dvbe4_dt * 1e3:.4f} mV/K; d(I R0)/dT = {s.dir0_dt * 1e3:.4f} mV/K "
        f"(the equation's 2 (k/q) ln({p.mn:g}) = {ideal * 1e3:.4f} mV/K, the core gives {s.dir0_dt / ideal:.3f} of it)",
        f"R1/R0 = -dVBE4/dT / d(I R0)/dT = {ratio:.4f}: R1 = {ratio * p.r0_units:.2f} units of R0's {p.r0_units} "
        f"-> {r1_fixed} fixed + {p.default_code} at the default code (drawn: {p.r1_units} + {p.default_code})",
        f"bracket at 27 degC = {s.bracket_v:.5f} V; c = {bg.VREF_TARGET_V:g} V / bracket = "
        f"{bg.VREF_TARGET_V / s.bracket_v:.5f}; drawn c = {c:.5f} (Rt {p.rt_long} long + {p.rt_fine} short, "
        f"Rb {p.rb_long} long + {p.rb_fine} short units)",
    ]
