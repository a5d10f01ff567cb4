"""`abrail.bench` on regulators whose answers are known: the four linear macro models of the
shared case c-bench-pm (tests/fixtures/c-bench-pm/, with their answers from nodal analysis in
its expected.json). Each runs through the command line as a user runs it, at tt 27 degC at both
ends of the load (no corner moves an ideal element).

Held here: the phase margin on both readings (Tian's probe and the LC break, which keeps the
loading of both sides of the break) for a slow loop (unity gain at 34 kHz, so the kick's record
must follow the loop) and for a loop whose divider loads its output; PSR and load regulation; a
regulator whose output does not regulate has no row met; a phase margin without its second
reading is undecided; and a loop just either side of the 45 degree limit, built by moving one
capacitor of a case model to where the closed form puts its margin.
"""
import json
import math

import numpy as np
import pytest

from abrail import bench
from abrail.report import OutputWindow
from abrail.verdict import Status

from conftest import FIXTURES

CASE = FIXTURES / "c-bench-pm"
EXPECTED = json.loads((CASE / "expected.json").read_text())
PINS = ["VIN=VDD", "VOUT=OUT", "VSENSE=FB", "GND=VSS", "VREF=REF"]
# The rows the answers hold, and the families that measure them with their second readings.
MEASURED = "loop,psr,regulation,second"
LOADS = ("tt_27_0p1mA", "tt_27_10mA")
PM_TOLERANCE_DEG = 0.1
UGF_TOLERANCE_REL = 2e-3
PSR_TOLERANCE_DB = 0.01
REG_TOLERANCE_REL = 1e-3


def _bench(out, netlist, subckt, *extra):
    """abrail.bench's exit code, its record and its verdicts, and what it printed."""
    args = ["--netlist", str(netlist), "--subckt", subckt, *(f"--pin={p}" for p in PINS), "--vref", "0.6",
            "--conditions", "typical", "--out", str(out), *extra]
    rc = bench.main(args)
    record = json.loads((out / "bench.json").read_text())
    return rc, record


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    root = tmp_path_factory.mktemp("bench_known")
    out = {}
    for name in EXPECTED:
        out[name] = _bench(root / name, CASE / f"{name}.sp", name, "--families", MEASURED)
    # The dead regulator on every family, as the command of the case runs it.
    out["mreg_dead"] = _bench(root / "mreg_dead", CASE / "mreg_dead.sp", "mreg_dead")
    return out


def _readings(record, quantity):
    return {r["condition"]: r["value"] for r in record["readings"] if r["quantity"] == quantity}


def _checks(record, quantity):
    return {c["condition"]: c for c in record["cross_checks"] if c["quantity"] == quantity}


def _verdicts(record, window=None):
    return {v.row_id: v for v in bench.judge_record(record, window)}


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_the_phase_margin_is_the_known_one_on_both_readings(runs, name):
    rc, record = runs[name]
    want = EXPECTED[name]
    assert rc == 0 and not record["failures"]
    lc, stable = _checks(record, "phase_margin"), _checks(record, "stable")
    for label in LOADS:
        assert _readings(record, "phase_margin")[label] == pytest.approx(want["phase_margin_deg"],
                                                                        abs=PM_TOLERANCE_DEG)
        assert lc[label]["secondary"] == pytest.approx(want["phase_margin_deg"], abs=PM_TOLERANCE_DEG)
        assert _readings(record, "ugf")[label] == pytest.approx(want["unity_gain_Hz"], rel=UGF_TOLERANCE_REL)
        assert _readings(record, "crossings")[label] == want["unity_crossings"]
        assert lc[label]["agrees"] and stable[label]["agrees"] and stable[label]["secondary"] == 1.0
    v = _verdicts(record)["phase_margin"]
    assert v.status is Status.MET and v.worst == pytest.approx(want["phase_margin_deg"], abs=PM_TOLERANCE_DEG)


@pytest.mark.parametrize("name", sorted(EXPECTED))
def test_psr_and_load_regulation_are_the_known_ones(runs, name):
    _, record = runs[name]
    want = EXPECTED[name]
    for f_hz, quantity in ((10.0, "psr_10hz"), (1e5, "psr_100khz"), (1e6, "psr_1mhz")):
        for label in LOADS:
            assert _readings(record, quantity)[label] == pytest.approx(want["psr_dB"][f"{f_hz:g}"],
                                                                      abs=PSR_TOLERANCE_DB)
            assert _checks(record, quantity)[label]["agrees"]
    assert _readings(record, "load_regulation")["tt_27"] == pytest.approx(want["load_regulation_mV_per_mA"],
                                                                          rel=REG_TOLERANCE_REL)


def test_a_regulator_that_does_not_regulate_has_no_row_met(runs, capsys):
    _, record = runs["mreg_dead"]
    verdicts = _verdicts(record)
    assert not [v.row_id for v in verdicts.values() if v.status is Status.MET]
    for row in ("psr_10hz", "psr_100khz", "psr_1mhz", "load_regulation", "output_noise"):
        v = verdicts[row]
        assert v.worst is None and v.status is Status.NOT_MET
        assert any("the regulator does not regulate here" in n for n in v.notes), row
    # Its PSR was read (a dead pass device lets no ripple through), and is not a pass.
    assert all(x < -50 for x in _readings(record, "psr_10hz").values())


def test_the_bench_says_why_a_row_is_undecided(runs):
    lines = bench.undecided_lines(bench.judge_record(runs["mreg_dead"][1]))
    for row in ("psr_10hz", "psr_100khz", "psr_1mhz"):
        (line,) = [ln for ln in lines if ln.strip().startswith(f"{row} undecided:")]
        assert "outside 1.18 to 1.22 V" in line and "does not regulate" in line


def test_a_phase_margin_without_its_second_reading_is_undecided(tmp_path, capsys):
    rc, record = _bench(tmp_path / "h455", CASE / "mreg_h455.sp", "mreg_h455", "--families", "loop")
    assert rc == 0 and _readings(record, "phase_margin")["tt_27_0p1mA"] == pytest.approx(45.507, abs=0.1)
    v = _verdicts(record)["phase_margin"]
    assert v.status is Status.NOT_MET and v.worst is None
    assert any("has no second reading" in n for n in v.notes)
    assert "phase_margin undecided: the worst figure" in capsys.readouterr().out


# ----------------------------------------------------------------------------- just past the limits

def _parts(text: str) -> dict[str, float]:
    return {ln.split()[0]: float(ln.split()[-1]) for ln in text.splitlines()
            if ln[:1] in "GRC" and len(ln.split()) >= 4}


def _closed_form_pm(p: dict[str, float]) -> float:
    """The phase margin of T = beta gm1 Z1 gm2 Zo (the case's closed form), with its crossing
    found by bisection in log frequency."""
    def t(f):
        s = 2j * math.pi * f
        z1 = 1 / (1 / p["R1"] + s * p["C1"])
        zo = 1 / (1 / p["Rvin"] + 1 / p["Ro"] + 1 / (p["Rt"] + p["Rb"]) + s * p["Cout"])
        return p["Rb"] / (p["Rt"] + p["Rb"]) * p["Gea"] * z1 * p["Gp"] * zo

    lo, hi = 0.0, 10.0  # log10 of frequency
    for _ in range(200):
        mid = (lo + hi) / 2
        lo, hi = (mid, hi) if abs(t(10 ** mid)) > 1 else (lo, mid)
    return 180 + math.degrees(np.angle(t(10 ** lo)))


def _with_margin(target_deg: float) -> str:
    """mreg_f455 with C1 moved so that its closed-form phase margin is target_deg."""
    text = (CASE / "mreg_f455.sp").read_text()
    parts = _parts(text)
    lo, hi = math.log10(parts["C1"]) - 1, math.log10(parts["C1"]) + 1  # more C1, more margin
    for _ in range(100):
        mid = (lo + hi) / 2
        lo, hi = (lo, mid) if _closed_form_pm(dict(parts, C1=10 ** mid)) > target_deg else (mid, hi)
    line = next(ln for ln in text.splitlines() if ln.startswith("C1 "))
    return text.replace(line, f"C1 n1 VSS {10 ** hi!r}")


@pytest.mark.parametrize("target, status", [(44.9, Status.NOT_MET), (45.1, Status.MET)])
def test_a_loop_just_either_side_of_the_limit(tmp_path, target, status):
    netlist = tmp_path / "mreg_f455.sp"
    netlist.write_text(_with_margin(target))
    assert _closed_form_pm(_parts(netlist.read_text())) == pytest.approx(target, abs=1e-6)
    _, record = _bench(tmp_path / "out", netlist, "mreg_f455", "--families", "loop,second")
    v = _verdicts(record)["phase_margin"]
    assert v.status is status and v.worst == pytest.approx(target, abs=0.05)
    assert all(c["agrees"] for c in record["cross_checks"])


@pytest.mark.parametrize("side", ["inside", "outside"])
def test_one_load_just_outside_the_stated_window_leaves_every_row_there_undecided(runs, side):
    # The 10 mA output of mreg_h455 lies below the 0.1 mA one by its load regulation; the window's
    # low end a microvolt below it, then a microvolt above it.
    _, record = runs["mreg_h455"]
    vout = _readings(record, "vout")
    low = vout["tt_27_10mA"] + (1e-6 if side == "outside" else -1e-6)
    verdicts = _verdicts(record, OutputWindow(low, 1.3, "a test's stated window"))
    for row in ("psr_10hz", "phase_margin", "load_regulation"):
        v = verdicts[row]
        if side == "inside":
            assert v.status is Status.MET, row
        else:
            assert v.status is Status.NOT_MET and v.worst is None
            assert v.condition.endswith("tt_27_10mA" if row != "load_regulation" else "tt_27")
            assert any("tt_27_10mA" in n and "does not regulate" in n for n in v.notes)
    # The light load still regulates: its figures stand, decided.
    assert verdicts["psr_10hz"].conditions_judged == ("schematic:tt_27_0p1mA", "schematic:tt_27_10mA")


@pytest.mark.parametrize("window", ["1.3:1.1", "0:1.2", "1.1", "a:b", "1.1:nan"])
def test_a_garbled_window_is_refused(window):
    with pytest.raises(bench.BenchError, match="--vout-window"):
        bench.parse_window(window)


def test_the_default_window_is_the_specifications_output_row():
    w = bench.parse_window(None)
    assert (w.low_v, w.high_v) == (1.18, 1.22) and "specification" in w.source
