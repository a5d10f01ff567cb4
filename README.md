# abrail

A typed Python generator for a quiet on-chip supply on IHP SG13G2: a capless LDO (3.3 V to
1.2 V) built on the two-stage scheme of the reference paper, "A full on-chip CMOS low-dropout
voltage regulator with VCCS compensation" — a folded-cascode error amplifier driving an
sg13_hv_pmos pass device, with a VCCS that injects sC2·vout into the folded node, and about
50 pF of cap_cmim at the output. Its specification is the project's "Capless LDO
specification" (in `../shared/spec/`).

From one description (frozen dataclasses of devices, sizes and placement) abrail writes the
ngspice netlist, the CDL for the kit's LVS deck, the GDS (klayout.db with the kit's SG13_dev
PCells) and the LEF; it runs the benches over corners, holds every figure against the
specification table, and signs the block off in DRC, LVS and extraction.

## On a fresh machine

Run the main job (set-up, then the sign-off of `ldo_core`: benches at the short-form corners,
GDS, DRC, LVS, extraction and re-simulation, the planted faults; it prints the verdict tables
for the schematic and the extracted netlist and the one list of what is unmet):

    make setup signoff

Pass the tests (the sign-off above, then the test suite):

    make test

`.ci/run` installs what it uses (apt packages, then `make setup`) and calls `make test`.
The machine must carry ngspice, KLayout, Magic and the IHP SG13G2 kit under `$PDK_ROOT`
(`/opt/pdk` by default) and a Python with the klayout module as `$PYTHON_EXE` for the kit's
`run_drc.py` and `run_lvs.py`.

## The steps

Each make target is one step; each reads what the step before wrote under `build/ldo_core/`.

| target | what it does | writes |
|---|---|---|
| `netlist` | the ngspice subcircuit from `LdoCoreParams` | `ldo_core.spice` |
| `sim` | every bench at typical (tt, 27 °C) and two extremes (ss/wcs at 125 °C, ff/bcs at −40 °C), each at 0.1 and 10 mA, with a second, independent reading of each figure and the hand analysis | `sim_schematic.json`, `sim/schematic/<condition>/<bench>/` |
| `gds` | layout from the same description; the CDL (with the ties the layout adds), the LEF, and a wrapper that calls the block by position | `ldo_core.gds`, `ldo_core.cdl`, `ldo_core.lef`, `ldo_core_wrap.*` |
| `drc` | the kit's full KLayout DRC deck, density off (density and fill belong to the finished tile) | `drc.json`, `drc/` |
| `lvs` | the kit's KLayout LVS (`run_lvs.py`, deep mode) on the block and on the wrapper | `lvs.json`, `lvs/` |
| `pex` | Magic with the kit's tech: R and C extraction | `pex.json`, `pex/ldo_core.pex.spice` |
| `pexsim` | the same benches on the extracted netlist | `sim_extracted.json` |
| `verdict` | every figure, worst over the conditions and both views, against the specification table | `verdict.json` |
| `faults` | the fixed list of planted faults, each a patch applied to a copy, each caught by its gate | `faults.json` |
| `signoff` | all of the above, then the report and the unmet list | — |
| `golden` | rewrites the golden netlist, CDL and LEF in `tests/cases/golden/` (on request only) | — |

## Benches

ngspice control scripts written by `abrail/sim/benches.py`, with the kit's `.spiceinit`
beside each deck, `PDK=ihp-sg13g2`, and one deck per corner (sections of cornerMOShv,
cornerMOSlv, cornerHBT, cornerRES and cornerCAP.lib). One thread a run, one run folder a
worker, as many workers as cores.

| figure | bench | second, independent reading |
|---|---|---|
| output voltage, quiescent current | operating point | settled start-up transient |
| phase margin, unity-gain frequency | loop gain by Tian's probe between VOUT and VSENSE | loop gain by an LC break at the same place |
| PSR at 10 Hz, 100 kHz, 1 MHz | .ac with AC on VIN | transient with a sine on VIN, read by a fit |
| load regulation | DC sweep of the load, 0.1 to 10 mA | two separate operating points |
| undershoot (1 to 5 mA, 1 µs edges), start-up time, output noise | transient, transient, .noise | — (stretch rows, printed) |

A figure whose two readings disagree is undecided, and an undecided figure is never a pass.

## Where things stand

`make signoff` prints the state; its last section is the list of what is unmet. The output
voltage, the quiescent current and the PSR rows need the bandgap (and the output voltage the
trims) before they can be judged as the specification writes them; until then they stay on
the list with the figure measured with the bench's reference beside them.
