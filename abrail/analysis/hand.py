"""The loop of ldo_core by hand: the reference paper's equations 2 to 7, rebuilt for our circuit.

Paper ("A full on-chip CMOS low-dropout voltage regulator with VCCS compensation", section 2.1):
    A0  = gm R_E gmp [rds || (R1+R2) || R_L] R1/(R1+R2)              (2)
    wp1 = 1 / ([rds || (R1+R2) || R_L] (C1 - C2 R1/(R1+R2)))           (3)
    wp2 = 1 / ({C_p + gmp [rds || (R1+R2) || R_L] C_gdp} R_E)          (4)
    wZ  = 1 / (R2 C2)                                                  (5)
    PSR_dc ~ 1 / (A_dc beta_dc)                                        (7)

Our circuit differs where the VCCS meets the loop. The paper's C2 acts like a capacitor across
the divider's upper resistor, so its zero is 1/(R2 C2). Ours is a source follower on VSENSE
that drives C2 to ground (it passes eta = gm_sf/(gm_sf + gmb_sf) of vout), and a cascoded
1:K mirror that takes the current into the folded node `fold`; `fold` is the low-impedance
source of the output cascode N_CASC1, so the injected current reaches the gate node as the
input pair's signal current gm*beta*vout does. The current into the gate node is therefore
vout*(gm*beta + K*eta*sC2/(1 + sC2/(gm_sf+gmb_sf))), and
    wZ = gm beta / (K eta C2)  =  1/(R2eq C2)  with  R2eq = K eta/(gm beta),
the paper's form with R2 replaced by the equivalent resistance of our input stage; the
follower's pole (gm_sf+gmb_sf)/C2 of the paper's equation 10 is kept. Equation 3's C2 term
drops out: our C2 does not load VOUT. The Miller capacitor CM adds to C_gdp in equation 4.

R_E is the resistance at the gate node: the NMOS cascode over the folded node (N_F1, P_IN1 and
the VCCS cascode P_VC2 in parallel) against the PMOS cascoded load.
"""
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np

# (key, device instance, PSP operating-point parameter) read from the operating point.
_DEVICES = {
    "in": "xmp_in1", "f1": "xmn_f1", "casc": "xmn_casc1", "vc2": "xmp_vc2", "vm2": "xmp_vm2",
    "load": "xmp_load1", "lcasc": "xmp_lcasc1", "pass": "xmpass", "sf": "xmn_sf",
}
_PARAMS = ("gm", "gds", "gmb")
_PASS_CAPS = ("cgg", "cgsol", "cgdol", "cgd")


def _model(instance: str) -> str:
    return "nsg13_hv_pmos" if instance.startswith("xmp") else "nsg13_hv_nmos"


def op_params() -> tuple[tuple[str, str, str], ...]:
    """What the operating-point bench must print for the hand analysis."""
    out = []
    for key, inst in _DEVICES.items():
        path = f"@n.xdut.{inst}.{_model(inst)}"
        for p in _PARAMS:
            out.append((f"{p}_{key}", path, p))
    path = f"@n.xdut.{_DEVICES['pass']}.{_model(_DEVICES['pass'])}"
    out += [(f"{c}_pass", path, c) for c in _PASS_CAPS]
    # The divider's current, read off the r3_cmc device of its first segment.
    out.append(("ibody_div", "@n.xdut.xrtop1.nr1", "ibody"))
    return tuple(out)


def _par(*rs: float) -> float:
    return 1.0 / sum(1.0 / r for r in rs)  # 1/inf is 0: an open branch drops out


@dataclass(frozen=True)
class HandLoop:
    a0: float           # DC loop gain A*beta, V/V
    wp1: float          # rad/s, output pole
    wp2: float          # rad/s, gate pole
    wz: float           # rad/s, VCCS zero
    wpv: float          # rad/s, the follower's pole (paper equation 10)
    psr_dc_paper: float  # V/V, equation 7 as the paper writes it: 1/(A beta)
    psr_dc: float       # V/V, equation 7 with our open-loop supply gain in front
    r_e: float          # ohm, error-amplifier output resistance
    r_out: float        # ohm, rds || (R1+R2) || R_L
    r_divider: float    # ohm, R1 + R2
    gm_in: float
    gm_pass: float

    def loop_gain(self, f_hz: float) -> complex:
        s = 2j * math.pi * f_hz
        vccs = 1 + (s / self.wz) / (1 + s / self.wpv)
        return self.a0 * vccs / ((1 + s / self.wp1) * (1 + s / self.wp2))

    def ugf_hz(self) -> float:
        """Unity-gain frequency of the two-pole, one-zero model, by bisection in log f."""
        lo, hi = 1e-3, 1e12
        if abs(self.loop_gain(lo)) < 1 or abs(self.loop_gain(hi)) > 1:
            raise ValueError("the hand model has no unity-gain crossing")
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            if abs(self.loop_gain(mid)) > 1:
                lo = mid
            else:
                hi = mid
        return math.sqrt(lo * hi)

    @property
    def dominant_pole_hz(self) -> float:
        return min(self.wp1, self.wp2) / (2 * math.pi)


def _two_poles(r_e: float, c_g: float, r_o: float, c_o: float, gmp: float, c_gd: float) -> tuple[float, float]:
    """The two poles of the gate node (R_E, C_g) and the output (R_o, C_o) coupled by the pass
    device's C_gd: the roots of 1 + b1 s + b2 s^2. Equations 3 and 4 of the paper are these
    roots when the gate's Miller term dominates b1 and leaves the output pole at 1/(R_o C_o).
    At light load R_o is large and C_gd splits the poles: the output pole moves up to about
    gmp C_gd / (C_o (C_g + C_gd)), which equation 3 does not show; the roots keep it."""
    b1 = r_e * (c_g + c_gd) + r_o * (c_o + c_gd) + gmp * r_e * r_o * c_gd
    b2 = r_e * r_o * (c_g * c_o + c_g * c_gd + c_o * c_gd)
    disc = b1 * b1 - 4 * b2
    if disc < 0:
        w0 = 1 / math.sqrt(b2)  # a complex pair: both at the natural frequency
        return w0, w0
    root = math.sqrt(disc)
    return 2 / (b1 + root), (b1 + root) / (2 * b2)


def analyse(op: dict[str, float], *, beta: float, c_out: float, c2: float, c_miller: float,
            mirror_ratio: float, r_load: float = math.inf) -> HandLoop:
    """The hand model from the operating point's small-signal values (op keys of op_params()).

    r_load is the load's small-signal resistance: the benches load the block with a current
    sink, which has none (infinite), where the paper's R_L is a resistive load.
    """
    def ro(key: str) -> float:
        return 1.0 / op[f"gds_{key}"]

    vout = op["vout"]
    gm_in = op["gm_in"]
    # Output resistance of the VCCS cascode into fold, and the two sides of the gate node.
    r_vccs = (op["gm_vc2"] + op["gmb_vc2"]) * ro("vc2") * ro("vm2")
    r_fold = _par(ro("f1"), ro("in"), r_vccs)
    r_down = (op["gm_casc"] + op["gmb_casc"]) * ro("casc") * r_fold
    r_up = (op["gm_lcasc"] + op["gmb_lcasc"]) * ro("lcasc") * ro("load")
    r_e = _par(r_down, r_up)
    gmp = op["gm_pass"]
    r_divider = vout / abs(op["ibody_div"])
    r_out = _par(ro("pass"), r_divider, r_load)
    a0 = gm_in * r_e * gmp * r_out * beta                                   # (2)
    c_gd_pass = op["cgdol_pass"] + abs(op["cgd_pass"])
    c_gate = op["cgg_pass"] + op["cgsol_pass"] + op["cgdol_pass"] - c_gd_pass
    # The Miller capacitor CM sits beside the pass device's C_gd, from gate to VOUT.
    wp1, wp2 = _two_poles(r_e, c_gate, r_out, c_out, gmp, c_gd_pass + c_miller)  # (3), (4)
    # (5), our VCCS: the follower passes eta = gm/(gm+gmb) of vout to C2, and the mirror
    # multiplies the current by K: i = K eta s C2 vout / (1 + s C2/(gm_sf+gmb_sf)).
    gm_sf_total = op["gm_sf"] + op["gmb_sf"]
    eta = op["gm_sf"] / gm_sf_total
    wz = gm_in * beta / (mirror_ratio * eta * c2)
    wpv = gm_sf_total / c2
    # (7): the paper's 1/(A beta) assumes an open-loop supply gain of one. Ours: the ripple
    # reaches VOUT through the pass device's rds and through its Vgs, of which the gate node
    # (a divider of R_up to VIN over R_down to ground) takes back the share R_down/(R_up+R_down).
    gate_follows = r_down / (r_up + r_down)
    open_loop_supply_gain = (op["gds_pass"] + gmp * (1 - gate_follows)) * r_out
    psr_dc = open_loop_supply_gain / (1 + a0)
    return HandLoop(a0, wp1, wp2, wz, wpv, 1.0 / a0, psr_dc, r_e, r_out, r_divider, gm_in, gmp)


# Agreement asked of the hand model against ngspice: a factor of 2 (6.02 dB) must fail.
DB_TOLERANCE = 4.0
RATIO_TOLERANCE = 1.6


def compare(model: HandLoop, freq: np.ndarray, loop_gain: np.ndarray, sim_psr_10hz_db: float) -> list[dict]:
    """The hand model against the simulated loop gain (Tian's probe) and PSR at 10 Hz."""
    mag_db = 20 * np.log10(np.abs(loop_gain))
    sim_a0_db = float(mag_db[0])
    below = np.nonzero(mag_db < sim_a0_db - 3.0)[0]
    sim_pole = float(freq[below[0]]) if len(below) else math.nan
    ups = np.nonzero((mag_db[:-1] >= 0) & (mag_db[1:] < 0))[0]
    sim_ugf = float(freq[ups[-1]]) if len(ups) else math.nan
    pairs = [
        ("a0_db", 20 * math.log10(model.a0), sim_a0_db, "db"),
        ("psr_dc_db", 20 * math.log10(model.psr_dc), sim_psr_10hz_db, "db"),
        ("dominant_pole_hz", model.dominant_pole_hz, sim_pole, "ratio"),
        ("ugf_hz", model.ugf_hz(), sim_ugf, "ratio"),
    ]
    out = []
    for name, h, s, kind in pairs:
        if kind == "db":
            agrees = math.isfinite(s) and abs(h - s) <= DB_TOLERANCE
        else:
            agrees = math.isfinite(s) and max(h / s, s / h) <= RATIO_TOLERANCE
        out.append({"quantity": name, "hand": h, "ngspice": s, "agrees": bool(agrees)})
    out.append({"quantity": "model", "hand": None, "ngspice": None, "agrees": True,
                "values": {"a0_db": 20 * math.log10(model.a0), "wp1_hz": model.wp1 / (2 * math.pi),
                           "wp2_hz": model.wp2 / (2 * math.pi), "wz_hz": model.wz / (2 * math.pi),
                           "wpv_hz": model.wpv / (2 * math.pi),
                           "psr_dc_paper_db": 20 * math.log10(model.psr_dc_paper),
                           "r_e_ohm": model.r_e, "r_out_ohm": model.r_out,
                           "r_divider_ohm": model.r_divider, "gm_in_s": model.gm_in,
                           "gm_pass_s": model.gm_pass}})
    return out
