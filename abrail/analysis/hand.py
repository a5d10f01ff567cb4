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

R_E, the resistance at the gate node, is three branches in parallel: the NMOS cascode over the
folded node (N_F1, P_IN1 and the VCCS cascode P_VC2 in parallel), the PMOS cascoded load, and
the weak-avalanche (impact-ionisation) current of N_CASC1 from the gate node to the substrate.
That third branch is what the model used to miss. (The figures here are analyse() on the stored
short-form run at tt 27 C: tests/fixtures/ldo_core_short_form.json, held by tests/test_hand.py.)
At light load the pass gate sits near VIN, N_CASC1 holds 2.2 V across it at 0.1 mA, and its
avalanche current (0.76 nA) rises so steeply with V_DS that its conductance is 4.2 nS, more than
the two cascodes' together (2.6 nS): R_E falls from 380 to 150 Mohm. The kit's PSP model does
count this current in gds, but there it is 1.6 % of gds and the cascode formula gm ro r_fold
multiplies all of gds away, as if it flowed to the source; it flows to the body instead, past
the cascode's feedback, and so appears at the gate undivided. Its slope follows from the model's own law,
I_avl = A1 dV exp(-A2/dV) I_ds with dV ~ V_DS - V_DSAT:
    g_avl = dI_avl/dV_DS = I_avl (1/dV + A2/dV^2).
At 10 mA the gate is 0.84 V lower, dV shrinks, and g_avl drops by 2.6 decades.

The same current sets how the gate follows VIN (the paper's equation 7 assumes the error
amplifier's output does not move with the supply). The PMOS load (source, mirror gate and
cascode bias all referred to VIN) and the mirror's diode side (its drain nmir follows VIN)
both hand the gate a current per volt of ripple: 1/r_up, and 1/r_down plus N_CASC2's own
avalanche conductance through the 1:1 mirror. With 1/R_E = 1/r_up + 1/r_down + g_avl1 the gate
follows VIN by
    alpha = R_E (1/r_up + 1/r_down + g_avl2),   1 - alpha = R_E (g_avl1 - g_avl2):
it follows VIN but for the difference of the two cascodes' avalanche conductances (alpha 0.76
at 0.1 mA). At 10 mA g_avl1 is gone, alpha > 1 (1.9) and VOUT moves against VIN. The ripple
currents that reach both folded nodes alike (the tail's, the VCCS mirror's and its replica's)
cancel through the mirror and are left out.

The feedback factor has a pole of its own, as the paper's equation 8 gives beta a frequency
dependence: the tap fb is loaded by P_IN2's gate (half its gate-source and gate-body capacitance,
since the tail follows half of the input, plus its gate-drain overlap) and by the rhigh
segments' own capacitance to the substrate. The Elmore time constant of that RC ladder, driven
from VSENSE, puts the pole at 8.9 MHz: beta(s) = beta/(1 + s tau_fb). It reaches only the input
pair's path; the VCCS takes VSENSE before the divider. Without it |T| at the gain-bandwidth
comes out 1.8 dB high, half as much as halving C2 lowers it there.

What the model does not capture: the error amplifier's internal poles (the folded node, the
load mirror's and the VCCS mirror's gate nodes), which the paper's equation 1 also ignores: at
the simulated crossover the phase lags the model's by 13 degrees at 0.1 mA and 35 at 10 mA; the
body term of PSP's avalanche law; the part by which V_DS - V_DSAT understates the model's own
dV; mismatch of the two halves.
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
# The two NMOS cascodes whose drains sit high, at the gate node and at the load mirror's diode
# nmir: their avalanche current (iavl), V_DS, V_DSAT and the avalanche law's A2 at temperature.
_AVALANCHE = {"casc": "xmn_casc1", "casc2": "xmn_casc2"}
_AVALANCHE_PARAMS = (("iavl", "iavl"), ("vds", "vds"), ("vdss", "vdss"), ("a2", "lp_a2"))
# P_IN1's gate capacitances (P_IN2, at the tap, is its twin at the same bias).
_INPUT_CAPS = ("cgg", "cgsol", "cgdol")
# The divider's first segment: its small-signal resistance and the area and perimeter that the
# r3_cmc model charges to each terminal.
_DIVIDER = (("r_seg_div", "r_ac"), ("a1_div", "a1"), ("p1_div", "p1"))
# rhigh's capacitance to the substrate, the kit's model card (ca, cp of rmod_rhigh).
RHIGH_CA_F_PER_UM2 = 90e-18
RHIGH_CP_F_PER_UM = 25e-18


def _model(instance: str) -> str:
    return "nsg13_hv_pmos" if instance.startswith("xmp") else "nsg13_hv_nmos"


def _path(instance: str) -> str:
    return f"@n.xdut.{instance}.{_model(instance)}"


def op_params() -> tuple[tuple[str, str, str], ...]:
    """What the operating-point bench must print for the hand analysis."""
    out = []
    for key, inst in _DEVICES.items():
        for p in _PARAMS:
            out.append((f"{p}_{key}", _path(inst), p))
    out += [(f"{c}_pass", _path(_DEVICES["pass"]), c) for c in _PASS_CAPS]
    for key, inst in _AVALANCHE.items():
        out += [(f"{name}_{key}", _path(inst), p) for name, p in _AVALANCHE_PARAMS]
    out += [(f"{c}_in", _path(_DEVICES["in"]), c) for c in _INPUT_CAPS]
    out += [(key, "@n.xdut.xrtop1.nr1", p) for key, p in _DIVIDER]
    # The divider's current, read off the r3_cmc device of its first segment.
    out.append(("ibody_div", "@n.xdut.xrtop1.nr1", "ibody"))
    return tuple(out)


def _par(*rs: float) -> float:
    return 1.0 / sum(1.0 / r for r in rs)  # 1/inf is 0: an open branch drops out


def avalanche_conductance(iavl: float, vds: float, vdsat: float, a2: float) -> float:
    """dI_avl/dV_DS of PSP's weak-avalanche law I_avl = A1 dV exp(-A2/dV) I_ds, dV = V_DS - V_DSAT."""
    dv = vds - vdsat
    if dv <= 0 or iavl <= 0:
        return 0.0
    return iavl * (1.0 / dv + a2 / dv ** 2)


def tap_time_constant(n_segments: int, beta: float, r_seg: float, c_node: float, c_tap: float) -> float:
    """Elmore time constant of beta(s) for a ladder of n equal segments from VSENSE (an AC
    source in the loop) to ground, c_node at every inner node and c_tap more at the tap.
    Each node's capacitor draws s C v_k, v_k its share of VSENSE, and that current makes at the
    tap the transfer resistance between the node and the tap, both ends of the ladder grounded:
        tau = sum_k C_k (v_k/v_sense) Z_tap,k / beta."""
    tap = round(n_segments * (1 - beta))     # segments above the tap
    tau = 0.0
    for k in range(1, n_segments):           # inner nodes, counted from VSENSE
        share = (n_segments - k) / n_segments
        lo, hi = min(k, tap), max(k, tap)
        z = r_seg * lo * (n_segments - hi) / n_segments
        tau += (c_node + (c_tap if k == tap else 0.0)) * share * z
    return tau / beta


@dataclass(frozen=True)
class HandLoop:
    """The two-node loop (gate node, output node) in primitive small-signal values.

    The derived quantities (A0, poles, zero, PSR) are properties, so that a designer, or a
    test, can change one primitive (R_E, gm_in, C2, ...) and see every figure follow."""
    gm_in: float        # S, input pair
    r_e: float          # ohm, error-amplifier output resistance at the gate
    gmp: float          # S, pass device
    gds_pass: float     # S
    r_out: float        # ohm, rds || (R1+R2) || R_L
    r_divider: float    # ohm, R1 + R2
    beta: float         # R1/(R1+R2)
    c_gate: float       # F, gate to VIN (the pass device's source and body)
    c_m: float          # F, gate to VOUT: CM plus the pass device's C_gd
    c_out: float        # F, VOUT to ground
    c2: float           # F, VCCS capacitor
    mirror_ratio: float  # K of the VCCS mirror
    eta: float          # gm_sf/(gm_sf+gmb_sf), the follower's gain
    gm_sf_total: float  # S, gm_sf + gmb_sf
    alpha: float        # how the gate follows VIN with the loop open, V/V
    tau_fb: float = 0.0  # s, the divider tap's time constant: beta(s) = beta/(1 + s tau_fb)
    g_avl_gate: float = 0.0    # S, N_CASC1's avalanche conductance (inside r_e), for the record
    g_avl_mirror: float = 0.0  # S, N_CASC2's, for the record

    # ---- the paper's quantities
    @property
    def a0(self) -> float:
        """Equation 2."""
        return self.gm_in * self.r_e * self.gmp * self.r_out * self.beta

    def _b(self) -> tuple[float, float]:
        r_e, r_o, c_g, c_o, c_m = self.r_e, self.r_out, self.c_gate, self.c_out, self.c_m
        b1 = r_e * (c_g + c_m) + r_o * (c_o + c_m) + self.gmp * r_e * r_o * c_m
        b2 = r_e * r_o * (c_g * c_o + c_g * c_m + c_o * c_m)
        return b1, b2

    @property
    def poles(self) -> tuple[float, float]:
        """Equations 3 and 4: the two roots of 1 + b1 s + b2 s^2 of the gate node (R_E, C_gate)
        and the output (R_out, C_out) coupled by C_m. The paper's closed forms are these roots
        when the gate's Miller term dominates b1 and leaves the output pole at 1/(R_o C_o). At
        light load R_o is large and C_m splits the poles: the output pole moves up to about
        gmp C_m / (C_o (C_g + C_m)), which equation 3 does not show; the roots keep it."""
        b1, b2 = self._b()
        disc = b1 * b1 - 4 * b2
        if disc < 0:
            w0 = 1 / math.sqrt(b2)  # a complex pair: both at the natural frequency
            return w0, w0
        root = math.sqrt(disc)
        return 2 / (b1 + root), (b1 + root) / (2 * b2)

    @property
    def wp1(self) -> float:
        return self.poles[0]

    @property
    def wp2(self) -> float:
        return self.poles[1]

    @property
    def wz(self) -> float:
        """Equation 5 for our VCCS: wZ = gm beta / (K eta C2)."""
        return self.gm_in * self.beta / (self.mirror_ratio * self.eta * self.c2)

    @property
    def loop_zero(self) -> float:
        """The zero of the loop gain as the model has it: the lowest zero of the feedback
        admittance _y_fb, gm beta [1/(1 + s tau) + (s/wZ)/(1 + s/wpv)], whose numerator is
        1 + s (1/wpv + 1/wZ) + s^2 tau/wZ: equation 5's wZ moved by the follower's pole
        (equation 10) and the tap's."""
        roots = np.roots([self.tau_fb / self.wz, 1 / self.wpv + 1 / self.wz, 1.0])
        return float(np.min(np.abs(roots[np.isfinite(roots)])))

    @property
    def wpv(self) -> float:
        """The follower's pole, equation 10: (gm_sf + gmb_sf) / C2."""
        return self.gm_sf_total / self.c2

    @property
    def gbw_hz(self) -> float:
        """Where the mid-band asymptote gm_in beta / (s C_m) reaches unity."""
        return self.gm_in * self.beta / (2 * math.pi * self.c_m)

    # ---- transfer functions of the two-node circuit
    def _y_fb(self, s: complex) -> complex:
        """Current into the gate node per volt of VOUT: the input pair and the VCCS."""
        vccs = self.gm_in * self.beta * (s / self.wz) / (1 + s / self.wpv)
        return self.gm_in * self.beta / (1 + s * self.tau_fb) + vccs

    def _det(self, s: complex) -> complex:
        b1, b2 = self._b()
        return (1 + b1 * s + b2 * s * s) / (self.r_e * self.r_out)

    def loop_gain(self, f_hz: float) -> complex:
        """Equation 1 with our zero: A0 (1 + s/wZ') / ((1 + s/wp1)(1 + s/wp2)), and the Miller
        zero (1 - s C_m/gmp) that the two-node circuit carries (far above the crossover)."""
        s = 2j * math.pi * f_hz
        return self._y_fb(s) * (self.gmp - s * self.c_m) / self._det(s)

    def psr(self, f_hz: float) -> complex:
        """VOUT/VIN with the loop closed, the paper's equation 6 for our two nodes: the open-loop
        supply gain over 1 + T. VIN reaches the gate through alpha/R_E and C_gate, VOUT through
        the pass device's gmp and rds; at DC this is
            PSR_dc = (gds + gmp (1 - alpha)) r_out / (1 + A0)                 (7, ours)
        which is the paper's 1/(A0) only when (gds + gmp (1 - alpha)) r_out = 1."""
        s = 2j * math.pi * f_hz
        g_e = 1 / self.r_e
        num = ((g_e + s * (self.c_gate + self.c_m)) * (self.gmp + self.gds_pass)
               - (self.gmp - s * self.c_m) * (self.alpha * g_e + s * self.c_gate))
        return num / (self._det(s) + self._y_fb(s) * (self.gmp - s * self.c_m))

    @property
    def psr_dc(self) -> float:
        """Equation 7, ours (signed: negative when VOUT moves against VIN)."""
        return (self.gds_pass + self.gmp * (1 - self.alpha)) * self.r_out / (1 + self.a0)

    @property
    def psr_dc_paper(self) -> float:
        """Equation 7 as the paper writes it: 1/(A beta)."""
        return 1.0 / self.a0

    def _bisect(self, above, lo: float = 1e-3, hi: float = 1e12) -> float:
        if not above(lo) or above(hi):
            raise ValueError("no crossing")
        for _ in range(200):
            mid = math.sqrt(lo * hi)
            lo, hi = (mid, hi) if above(mid) else (lo, mid)
        return math.sqrt(lo * hi)

    def ugf_hz(self) -> float:
        """Unity-gain frequency of the model, by bisection in log f."""
        try:
            return self._bisect(lambda f: abs(self.loop_gain(f)) > 1)
        except ValueError:
            raise ValueError("the hand model has no unity-gain crossing") from None

    def f3db_hz(self) -> float:
        """Where |T| is 3 dB below A0: the dominant pole, read as the simulation is."""
        level = self.a0 / 10 ** (3 / 20)
        return self._bisect(lambda f: abs(self.loop_gain(f)) > level, lo=1e-6)

    @property
    def dominant_pole_hz(self) -> float:
        return min(self.wp1, self.wp2) / (2 * math.pi)


def analyse(op: dict[str, float], *, beta: float, c_out: float, c2: float, c_miller: float,
            mirror_ratio: float, r_load: float = math.inf) -> HandLoop:
    """The hand model from the operating point's small-signal values (op keys of op_params()).

    r_load is the load's small-signal resistance: the benches load the block with a current
    sink, which has none (infinite), where the paper's R_L is a resistive load.
    """
    missing = [k for k, _, _ in op_params() if k not in op] + (["vout"] if "vout" not in op else [])
    if missing:
        raise KeyError(f"the operating point lacks {', '.join(missing)}: "
                       "run the op bench with device_params=hand.op_params()")

    def ro(key: str) -> float:
        return 1.0 / op[f"gds_{key}"]

    def g_avl(key: str) -> float:
        return avalanche_conductance(op[f"iavl_{key}"], op[f"vds_{key}"], op[f"vdss_{key}"],
                                     op[f"a2_{key}"])

    vout = op["vout"]
    gm_in = op["gm_in"]
    # Output resistance of the VCCS cascode into fold, and the branches of the gate node.
    r_vccs = (op["gm_vc2"] + op["gmb_vc2"]) * ro("vc2") * ro("vm2")
    r_fold = _par(ro("f1"), ro("in"), r_vccs)
    r_down = (op["gm_casc"] + op["gmb_casc"]) * ro("casc") * r_fold
    r_up = (op["gm_lcasc"] + op["gmb_lcasc"]) * ro("lcasc") * ro("load")
    g_avl_gate = g_avl("casc")      # N_CASC1: drain at the gate node
    g_avl_mirror = g_avl("casc2")   # N_CASC2: drain at the mirror's diode node nmir
    r_e = 1.0 / (1 / r_up + 1 / r_down + g_avl_gate)
    # The gate follows VIN: the current the ripple hands the gate node, times R_E.
    alpha = r_e * (1 / r_up + 1 / r_down + g_avl_mirror)
    gmp = op["gm_pass"]
    r_divider = vout / abs(op["ibody_div"])
    r_out = _par(ro("pass"), r_divider, r_load)
    c_gd_pass = op["cgdol_pass"] + abs(op["cgd_pass"])
    c_gate = op["cgg_pass"] + op["cgsol_pass"] + op["cgdol_pass"] - c_gd_pass
    gm_sf_total = op["gm_sf"] + op["gmb_sf"]
    # The tap's load: P_IN2's gate, half of whose gate-source and gate-body capacitance the
    # tail's half swing takes back (the intrinsic gate-drain part is nil in saturation), and the
    # rhigh segments' capacitance, half of each segment at either end.
    c_input = op["cgg_in"] / 2 + op["cgsol_in"] / 2 + op["cgdol_in"]
    c_end = RHIGH_CA_F_PER_UM2 * op["a1_div"] * 1e12 + RHIGH_CP_F_PER_UM * op["p1_div"] * 1e6
    n_seg = max(2, round(r_divider / op["r_seg_div"]))
    tau_fb = tap_time_constant(n_seg, beta, r_divider / n_seg, 2 * c_end, c_input)
    return HandLoop(gm_in=gm_in, r_e=r_e, gmp=gmp, gds_pass=op["gds_pass"], r_out=r_out,
                    r_divider=r_divider, beta=beta, c_gate=c_gate, c_m=c_gd_pass + c_miller,
                    c_out=c_out, c2=c2, mirror_ratio=mirror_ratio, eta=op["gm_sf"] / gm_sf_total,
                    gm_sf_total=gm_sf_total, alpha=alpha, tau_fb=tau_fb, g_avl_gate=g_avl_gate,
                    g_avl_mirror=g_avl_mirror)


# Agreement asked of the hand model against ngspice. A factor of 2 in any one primitive must
# fail: 2 is 6.02 dB, and these sit well inside it.
DB_TOLERANCE = 3.0
RATIO_TOLERANCE = 1.4
# Mid-band: a hundredth of the gain-bandwidth, decades above the dominant pole and below wZ.
MIDBAND_FRACTION = 0.01
PSR_FREQ_HZ = 10.0


# The poles are read from Z(s) = T(s)/Y(s) up to where its phase has fallen by this much: past
# the second pole's 45 degrees (135 in all), short of the poles above it.
POLE_BAND_DEG = 150.0
# The zero is read from Y(s) up to this many times the frequency where |Y| has risen 3 dB, by a
# ratio of two quadratics; a fit that misses the data by more than ZERO_FIT_RMS (rms of the log
# of their ratio) reads no zero. On ldo_core the fit is within 2e-4 (the short form, 2026-12-18).
ZERO_BAND = 3.0
ZERO_FIT_RMS = 0.01


def fit_poles(freq: np.ndarray, z: np.ndarray) -> tuple[float, float]:
    """The two poles (rad/s, the lower first) of a response read as K / (1 + b1 s + b2 s^2): K
    its value at the sweep's first point (decades below the first pole), b1 and b2 by least
    squares, each point weighted by its own size, up to where its phase has fallen by
    POLE_BAND_DEG. A complex pair gives its natural frequency twice, as HandLoop.poles does.
    (nan, nan) when the response never falls that far or the fit is not a pair of stable poles."""
    phase = np.unwrap(np.angle(z / z[0]))
    past = np.flatnonzero(phase <= -math.radians(POLE_BAND_DEG))
    if not len(past) or past[0] < 3:
        return math.nan, math.nan
    band = slice(0, past[0] + 1)
    s = 2j * math.pi * freq[band]
    x = z[0] / z[band] - 1.0
    weight = np.abs(z[band] / z[0])
    a = np.stack([s, s * s], axis=1) * weight[:, None]
    rhs = x * weight
    (b1, b2), *_ = np.linalg.lstsq(np.concatenate([a.real, a.imag]), np.concatenate([rhs.real, rhs.imag]),
                                   rcond=None)
    if not (b1 > 0 and b2 > 0):
        return math.nan, math.nan
    disc = b1 * b1 - 4 * b2
    if disc < 0:
        return 1 / math.sqrt(b2), 1 / math.sqrt(b2)
    root = math.sqrt(disc)
    return 2 / (b1 + root), (b1 + root) / (2 * b2)


def fit_zero(freq: np.ndarray, y: np.ndarray) -> float:
    """The lowest zero (rad/s) of a response read as a ratio of two quadratics (Sanathanan and
    Koerner's iteration on Levy's linear fit) up to ZERO_BAND times the frequency where |y| has
    risen 3 dB above its first point; nan when it never rises so, or the fit misses the data by
    more than ZERO_FIT_RMS."""
    risen = np.flatnonzero(np.abs(y / y[0]) >= math.sqrt(2))
    if not len(risen):
        return math.nan
    band = freq <= ZERO_BAND * freq[risen[0]]
    if band.sum() < 8:
        return math.nan
    w_ref = 2 * math.pi * math.sqrt(freq[band][0] * freq[band][-1])
    s, h = 2j * math.pi * freq[band] / w_ref, y[band]
    weight = 1 / np.abs(h)
    for _ in range(20):
        a = np.stack([np.ones_like(s), s, s * s, -h * s, -h * s * s], axis=1) * weight[:, None]
        rhs = h * weight
        coef, *_ = np.linalg.lstsq(np.concatenate([a.real, a.imag]), np.concatenate([rhs.real, rhs.imag]),
                                   rcond=None)
        den = 1 + coef[3] * s + coef[4] * s * s
        weight = 1 / np.abs(h) / np.abs(den)
    fit = (coef[0] + coef[1] * s + coef[2] * s * s) / den
    if not np.sqrt(np.mean(np.abs(np.log(fit / h)) ** 2)) <= ZERO_FIT_RMS:
        return math.nan
    zeros = np.roots(coef[2::-1])
    return float(np.min(np.abs(zeros))) * w_ref if len(zeros) else math.nan


def _interp_db(freq: np.ndarray, mag_db: np.ndarray, f: float) -> float:
    return float(np.interp(math.log10(f), np.log10(freq), mag_db))


def _sim_f3db(freq: np.ndarray, mag_db: np.ndarray) -> float:
    level = mag_db[0] - 3.0
    below = np.nonzero(mag_db < level)[0]
    if not len(below) or below[0] == 0:
        return math.nan
    i = below[0]
    x0, x1 = math.log10(freq[i - 1]), math.log10(freq[i])
    y0, y1 = mag_db[i - 1], mag_db[i]
    return 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))


def compare(model: HandLoop, freq: np.ndarray, loop_gain: np.ndarray, sim_psr_10hz_db: float,
            feedback: np.ndarray) -> list[dict]:
    """The hand model against the simulated loop gain (Tian's probe), the feedback admittance
    into the held gate (abrail.sim.hand_benches, on the same sweep) and the .ac PSR at 10 Hz.

    Compared, each where the two-pole-one-zero model is honest:
      a0_db            |T| at the sweep's first point (well below the dominant pole): eq. 2
      dominant_pole_hz the -3 dB frequency of |T|: eqs. 3-4, through R_E, gmp, r_out, C_m
      wp1_hz, wp2_hz   eqs. 3-4 against the two poles fitted to T/Y, the gate-to-VOUT
                       transimpedance as the loop sees it (fit_poles)
      wz_hz            the model's loop zero (eq. 5 with the follower's and the tap's poles)
                       against the lowest zero fitted to Y (fit_zero)
      midband_db       |T| at a hundredth of the gain-bandwidth, gm_in beta/(2 pi f C_m):
                       the mid-band gain, free of R_E and of every pole but the dominant one
      gbw_db           |T| at the gain-bandwidth itself: there the VCCS zero lifts |T| above
                       the mid-band asymptote (eq. 5, through C2), and at light load the
                       split output pole pulls it down (through C_out)
      gbw2_db          |T| at twice the gain-bandwidth: at heavy load the plateau K eta C2/C_m
                       that the zero leaves, at light load the output pole's roll-off (C_out);
                       the ignored internal poles cost under 0.3 dB here, but 27 degrees
                       (tt 27 C, the stored run of tests/test_hand.py)
      psr_10hz_db      the closed-loop PSR at 10 Hz (eqs. 6-7 for our two nodes; magnitude)
      psr_paper_db     the specification's PSR ~ 1/(A beta) (the paper's eq. 7) against the same
                       PSR: printed with its agreement or its miss, and gating nothing (it
                       assumes the gate does not follow VIN; ours does, by alpha)
    Not compared, because the model cannot predict them by construction: the unity-gain
    frequency and phase margin. At heavy load the VCCS zero holds |T| close to unity over a wide
    band, so the crossing (and its phase) is set by the error amplifier's internal poles that
    the paper's equation 1 ignores; a fraction of a dB there moves the crossing a long way. The
    model's UGF is kept in the record, not judged.
    """
    if feedback.shape != loop_gain.shape:
        raise ValueError("the feedback admittance and the loop gain are not on one sweep")
    mag_db = 20 * np.log10(np.abs(loop_gain))
    hand_ugf = model.ugf_hz()  # raises if the model never crosses unity
    f_mid = MIDBAND_FRACTION * model.gbw_hz
    f_gbw = model.gbw_hz
    wp1, wp2 = fit_poles(freq, loop_gain / feedback)
    wz = fit_zero(freq, feedback)

    def hand_db(f: float) -> float:
        return 20 * math.log10(abs(model.loop_gain(f)))

    in_sweep = lambda f: freq[0] <= f <= freq[-1]
    two_pi = 2 * math.pi
    pairs = [
        ("a0_db", 20 * math.log10(model.a0), float(mag_db[0]), "db", True),
        ("dominant_pole_hz", model.f3db_hz(), _sim_f3db(freq, mag_db), "ratio", True),
        ("wp1_hz", model.wp1 / two_pi, wp1 / two_pi, "ratio", True),
        ("wp2_hz", model.wp2 / two_pi, wp2 / two_pi, "ratio", True),
        ("wz_hz", model.loop_zero / two_pi, wz / two_pi, "ratio", True),
        ("midband_db", hand_db(f_mid), _interp_db(freq, mag_db, f_mid) if in_sweep(f_mid) else math.nan, "db", True),
        ("gbw_db", hand_db(f_gbw), _interp_db(freq, mag_db, f_gbw) if in_sweep(f_gbw) else math.nan, "db", True),
        ("gbw2_db", hand_db(2 * f_gbw),
         _interp_db(freq, mag_db, 2 * f_gbw) if in_sweep(2 * f_gbw) else math.nan, "db", True),
        ("psr_10hz_db", 20 * math.log10(abs(model.psr(PSR_FREQ_HZ))), sim_psr_10hz_db, "db", True),
        ("psr_paper_db", 20 * math.log10(model.psr_dc_paper), sim_psr_10hz_db, "db", False),
    ]
    out = []
    for name, h, s, kind, gates in pairs:
        if kind == "db":
            agrees = math.isfinite(s) and abs(h - s) <= DB_TOLERANCE
        else:
            agrees = math.isfinite(s) and s > 0 and max(h / s, s / h) <= RATIO_TOLERANCE
        out.append({"quantity": name, "hand": h, "ngspice": s, "agrees": bool(agrees), "gates": gates})
    out.append({"quantity": "model", "hand": None, "ngspice": None, "agrees": True, "gates": False,
                "values": {"a0_db": 20 * math.log10(model.a0), "wp1_hz": model.wp1 / two_pi,
                           "wp2_hz": model.wp2 / two_pi, "wz_hz": model.wz / two_pi,
                           "loop_zero_hz": model.loop_zero / two_pi,
                           "wpv_hz": model.wpv / two_pi, "gbw_hz": f_gbw,
                           "tap_pole_hz": 1 / (two_pi * model.tau_fb) if model.tau_fb else math.inf,
                           "midband_hz": f_mid, "ugf_hz": hand_ugf,
                           "psr_dc_db": 20 * math.log10(abs(model.psr_dc)),
                           "psr_dc_paper_db": 20 * math.log10(model.psr_dc_paper),
                           "alpha": model.alpha, "r_e_ohm": model.r_e,
                           "g_avl_gate_s": model.g_avl_gate, "g_avl_mirror_s": model.g_avl_mirror,
                           "r_out_ohm": model.r_out, "r_divider_ohm": model.r_divider,
                           "gm_in_s": model.gm_in, "gm_pass_s": model.gmp}})
    return out
