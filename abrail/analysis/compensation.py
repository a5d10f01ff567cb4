"""C2 recomputed from our own sizes (never the paper's 0.18 pF).

In the mid band the loop gain at the pass gate is T ~ gm_in*beta / (s*Cc), Cc being everything
from the gate to VOUT (the pass device's C_gd and the Miller capacitor CM), so it crosses unity
at f_u = gm_in*beta / (2*pi*Cc). At 0.1 mA the output pole sits near f_u, and the VCCS zero
wZ = gm_in*beta / (K*eta*C2) (see abrail.analysis.hand) recovers the phase there when it sits a
little below f_u: with wZ = r*2*pi*f_u,
    C2 = Cc / (r * K * eta),
independent of gm_in. K is the VCCS mirror ratio, eta = gm_sf/(gm_sf + gmb_sf) the follower's
gain. r = 0.75 puts the zero a quarter below the crossover.
"""
from __future__ import annotations

ZERO_TO_CROSSOVER = 0.75
# C2 is drawn as a square of cap_cmim on the 5 nm grid: the drawn value may differ from the
# design value by this much and still count as the design's.
DRAWN_TOLERANCE = 0.10


def c2_for_zero(c_gate_drain: float, mirror_ratio: float, eta: float,
                zero_to_crossover: float = ZERO_TO_CROSSOVER) -> float:
    if min(c_gate_drain, mirror_ratio, eta, zero_to_crossover) <= 0:
        raise ValueError("every term of the C2 design must be positive")
    return c_gate_drain / (zero_to_crossover * mirror_ratio * eta)


def c2_design(op: dict[str, float], *, c_miller: float, mirror_ratio: float, c2_drawn: float) -> dict:
    """The design value of C2 from an operating point at light load, against the drawn C2."""
    c_gd = op["cgdol_pass"] + abs(op["cgd_pass"]) + c_miller
    eta = op["gm_sf"] / (op["gm_sf"] + op["gmb_sf"])
    c2 = c2_for_zero(c_gd, mirror_ratio, eta)
    return {"c_gate_drain_f": c_gd, "eta": eta, "mirror_ratio": mirror_ratio, "c2_design_f": c2,
            "c2_drawn_f": c2_drawn, "agrees": abs(c2_drawn / c2 - 1) <= DRAWN_TOLERANCE}
