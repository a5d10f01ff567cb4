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

Run the main job (set-up, then the sign-off of every registered block, today `ldo_core` alone:
benches at the short-form corners, GDS, DRC, LVS, extraction and re-simulation, the planted
faults; it prints the verdict tables for the schematic and the extracted netlist, then the
project's section: its design targets, one line a block and the one list of what is unmet):

    make setup signoff

Pass the tests (the sign-off above, then the test suite):

    make test

`.ci/run` installs what it uses (apt packages, then `make setup`) and calls `make test`.
The machine must carry ngspice, KLayout, Magic and the IHP SG13G2 kit under `$PDK_ROOT`
(`/opt/pdk` by default) and a Python with the klayout module as `$PYTHON_EXE` for the kit's
`run_drc.py` and `run_lvs.py`.

## The steps

Each make target is one step of a block; each reads what the step before wrote under
`build/<block>/`. The blocks and their steps are registered in `abrail/blocks/registry.py`
(below); the make targets and `python3 -m abrail.flow --block NAME STEP` run on `BLOCK`, which
is `ldo_core` unless given (`make sim BLOCK=NAME`). An unknown block, or a step the block does
not have, exits non-zero naming the registered blocks or the block's steps. The steps below are
ldo_core's; make's dependencies between them (sim after netlist, and so on) are ldo_core's too.

| target | what it does | writes |
|---|---|---|
| `netlist` | the ngspice subcircuit from `LdoCoreParams` | `ldo_core.spice` |
| `sim` | every bench at typical (tt, 27 °C) and two extremes (ss/wcs at 125 °C, ff/bcs at −40 °C), each at 0.1 and 10 mA, with a second, independent reading of each figure and the hand analysis | `sim_schematic.json`, `sim/schematic/<condition>/<bench>/` |
| `corners` | the same benches on the schematic at every other MOS corner, at −40, 27 and 125 °C | `sim_corners.json` |
| `mc` | loop gain and PSR under mismatch at typical, 30 fixed seeds, and the same benches once with mismatch off; it fails unless no seed repeats another's or the nominal run's figures | `sim_montecarlo.json` |
| `gds` | layout from the same description; the CDL (with the ties the layout adds), the LEF, and a wrapper that calls the block by position; no time stamps, so the same sources give the same bytes | `ldo_core.gds`, `ldo_core.cdl`, `ldo_core.lef`, `ldo_core_wrap.*` |
| `drc` | the kit's full KLayout DRC deck, density off (density and fill belong to the finished tile) | `drc.json`, `drc/` |
| `lvs` | the kit's KLayout LVS (`run_lvs.py`, deep mode) on the block and on the wrapper | `lvs.json`, `lvs/` |
| `pex` | Magic with the kit's tech: R and C extraction, with every input of Magic's process pinned so that one GDS gives one netlist, written in a canonical order | `pex.json`, `pex/ldo_core.pex.spice` |
| `pexsim` | the same benches on the extracted netlist | `sim_extracted.json` |
| `verdict` | every figure, worst over every condition of the schematic, the corners, the Monte Carlo and the extracted netlist, against the specification table | `verdict.json` |
| `faults` | the fixed list of planted faults, each a patch applied to a copy, each caught by its gate with the evidence it must cause, and a control copy without a patch that passes every gate | `faults.json` |
| `signoff` | `make signoff`: every registered block in registry order, each through its own sign-off steps in order (ldo_core: netlist, sim, corners, mc, gds, drc, lvs, pex, pexsim, verdict, faults; a step that fails ends the run non-zero), then each block's report and the project's section: the project's design targets, one line a block (its gates, its rows and targets met or not) and the one unmet list; non-zero when any block's gates fail. `make signoff BLOCK=NAME`: that block alone, then the project's section over it | — |
| `report` | a block's report from the records its steps wrote, then the project's section over that block | — |
| `full` | every bench family over the whole binding grid (below) on the schematic and on the extracted netlist, in two passes; about an hour on 8 cores, so it runs on request, in the background | `abrail/data/full_run.json` (commit it), `full/<run>/` |
| `record` | adds the binding rows that the full run meets to `abrail/data/met_rows.json` (on request; commit it); refused unless the full run was made on a clean tree with today's netlists and bench code; once there, a row that is missed fails CI | — |
| `bench` | any regulator netlist on this kit on the same benches, against the specification table (below) | `build/bench/bench.json` |
| `golden` | rewrites the golden netlist, CDL and LEF in `tests/cases/golden/` (on request only) | — |

## Blocks: the registry

A block is plugged in by writing its module under `abrail/blocks/` and adding one `BlockEntry`
to `REGISTRY` in `abrail/blocks/registry.py`. The module declares `NAME`, `PINS`, one frozen
parameter dataclass named `...Params`, `devices()`, `placement()` (or `placement = None` while
the block has no layout) and `netlist()`. The entry declares the block's name and title, its
module, its flow steps (step name → a callable of the block's name that writes under
`build/<name>/` and raises when it cannot run or its gate fails), the tuple of steps `signoff`
runs for it in order, its report (a callable of its build folder that prints the block's
sections and returns a `BlockOutcome`: whether its gates hold, its problems, the rows of the
specification and the design targets judged on it, the catalogue items its run proves built,
and its rows' status over the full grid when it has a full run), and its design targets. An
entry checks itself and its module when it is made, and a name or a design target's id given
twice is refused when the registry is read. The faults step
(`abrail.steps.step_faults`) serves any block with faults planted in it. Registered today:
`ldo_core` alone; `tests/test_registry.py` registers a toy second block beside a stubbed
ldo_core and runs `signoff` over both.

The project's section after the blocks' reports judges rows over every block of the run (a row
measured on several blocks is done only when each has done it), takes what is built from
`abrail/data/built.json` and every block's run, and prints one unmet list.

A design target (`abrail/targets.py`) is a figure of a block that is no row of the
specification: the project's own limit, derived from a row by arithmetic that whoever defines
the target writes out in code (its `derivation`, printed under the target table). It is judged
over the block's sim records with the rows' own worst-of; a missing or non-finite figure at any
condition the records asked for, or a record missing or garbled, leaves it undecided, never
met. A target not met stands in the unmet list in its own category and blocks a release; it is
printed in its own table as the project's, never as the specification's. No design target is
declared yet (ldo_core has none). A planted fault may name a design target as its evidence
(`abrail.faults.TargetEvidence`): caught when the target's figure falls outside its limit at
some condition of the block's schematic sim record, with the control copy passing.

## Benches

ngspice control scripts written by `abrail/sim/benches.py`, with the kit's `.spiceinit`
beside each deck, `PDK=ihp-sg13g2`, and one deck per corner (sections of cornerMOShv,
cornerMOSlv, cornerHBT, cornerRES and cornerCAP.lib). One thread a run, one run folder a
worker, as many workers as cores.

| figure | bench | second, independent reading |
|---|---|---|
| output voltage, quiescent current | operating point | settled start-up transient |
| phase margin at every unity crossing (the least judged, each wrapped to (−180°, 180°]), unity-gain frequency, number of crossings, gain margin | loop gain by Tian's probe between VOUT and VSENSE | loop gain by an LC break at the same place |
| stability | Nyquist count of Tian's loop gain (no encirclement of −1, with an open loop that has no unstable pole of its own) | the closed loop's response to a small kick of charge into VOUT decays |
| PSR at 10 Hz, 100 kHz, 1 MHz | .ac with AC on VIN | transient with a sine on VIN, read by a fit |
| load regulation | DC sweep of the load, 0.1 to 10 mA | two separate operating points |
| undershoot (1 to 5 mA, 1 µs edges), start-up time, output noise, line step (VIN ± 0.3 V) | transient, transient, .noise, transient | — (stretch rows and a figure with no limit, printed) |

The peak of the sensitivity function |1/(1+T)| and the gain margin are printed beside the phase
margin at every condition; neither is a row of the specification. Every bench runs at its
condition's VIN, and every transient edge spans at least 20 of its largest time steps.

A figure whose two readings disagree is undecided, and an undecided figure is never a pass.

## The binding grid

The specification's binding list holds "over all corners and -40 to 125 °C, with 0.1 to 10 mA
load" at a 3.3 V input. `make full` runs it as a grid of 3,375 conditions: MOS corners tt, ss,
ff, sf and fs, each crossed with the resistor and the capacitor corners typ, bcs and wcs on their
own (not following the MOS corner); −40, 0, 27, 85 and 125 °C; loads 0.1, 0.3, 1, 3 and 10 mA;
VIN 3.0, 3.3 and 3.6 V. The specification names 3.3 V and no range; 3.0 to 3.6 V is the
project's own supply window around it (the line step already moves VIN by 0.3 V each way), and
a row met over the grid is met over that window too. The bipolar corners are not crossed: the
block holds no npn13G2, so they change no figure (`hbt_corners_matter`, tested); they will be
once the bandgap joins the block.

Pass one runs the operating point, .ac and DC-sweep benches (loop gain by Tian's probe, PSR,
noise, the load sweep) at every condition, and the transient benches and second readings (LC
break, kick, transient PSR, line and load steps, start-up) at every MOS corner and temperature
at 0.1 and 10 mA with resistors and capacitors typical at 3.3 V. Pass two runs the transients
and second readings at the grid's worst condition of each row, of the gain margin and of the
sensitivity peak. One ngspice thread a run, all cores; a progress line, then the CPU time, wall
time and core use of each view. The record, `abrail/data/full_run.json`, names the commit, the
hashes of the netlists and of the bench code it ran, every failed bench and every second
reading that disagreed; a binding row is recorded as met only from it, and the unmet list that
CI prints keeps every binding row that the record does not meet for today's netlists and bench
code. CI itself runs the short form (typical and two extremes at 0.1 and 10 mA, the other MOS
corners at −40, 27 and 125 °C, the Monte Carlo) and prints which values of each axis it did
not reach.

## Any regulator on the same benches

    python3 -m abrail.bench --netlist reg.spice --subckt vendor_ldo \
        --pin VIN=VDD_HV --pin VOUT=OUT --pin VSENSE=FB --pin GND=AVSS \
        --pin VREF=REF --vref 0.6 --pin IBIAS=BIAS --ibias-ua 2

or `make bench NETLIST=... SUBCKT=... PINS="VIN=VDD_HV VOUT=OUT VSENSE=FB GND=AVSS"
BENCH_ARGS="..."`. Each `--pin` maps one of the specification's roles (VIN, VOUT, VSENSE, VREF,
GND, IBIAS) to a port of the subcircuit, in any case and any order. A role left out gets no
bench source, so no current is forced into an open pin; a port with no role is left open; the
ground port may have any name (the bench's ground net is never ngspice's `gnd`). Without a
VSENSE port the loop cannot be broken where the benches break it and the loop benches do not
run. It prints the verdict table against the specification, judged on the regulator as it is.
`tests/test_bench_any.py` runs it on ldo_core behind a wrapper with other port names, another
order and a spare port, and it gives ldo_core's own figures.

## The block: ldo_core

`abrail/blocks/ldo_core.py`. Pins VIN, VOUT, VSENSE, VREF, GND, IBIAS. VOUT (pass device and
output capacitor) and VSENSE (divider and VCCS input) are separate pins joined at the load: the
benches close the loop between them through a 0 V probe, which is where the loop-gain benches
break it. In this issue the bench drives VREF (0.6 V, the divider is 1:1) and pushes 2 µA into
IBIAS; the bandgap and its bias come later.

- Folded-cascode error amplifier on sg13_hv devices: PMOS input pair (40/2 µm), NMOS folding
  sinks and cascodes, PMOS cascoded mirror load.
- Pass device sg13_hv_pmos, 400/0.5 µm in 40 fingers.
- Divider of eight rhigh segments (2 × 70 µm), tap `fb`.
- VCCS as in the reference paper, section 3.2: an NMOS source follower on VSENSE drives C2
  (cap_cmim 23 × 23 µm, 0.79 pF), and a cascoded 1:2 PMOS mirror puts its current into the
  folded node `fold`. C2 is designed in `abrail/analysis/compensation.py` from our own sizes
  (C2 = Cc / (r K η), the zero a quarter below the crossover); the paper's 0.18 pF is not used.
- Output capacitor: six cap_cmim of 74 × 74 µm, 49.3 pF (rule MIM.g limits one device to 5625 µm²).
- Two elements beyond the paper's figure, with their reasons in the module: a 0.86 pF cap_cmim
  `CM` from the gate to VOUT beside the pass device's own C_gd (without it the loop oscillates
  at 10 mA), and a replica of the VCCS without C2 into the other folded node (so the VCCS's
  bias leaves no systematic offset).
- The ngspice view calls the ground net `GND_net`: ngspice reads a node named gnd as node 0,
  even as a subcircuit's port.

## Where things stand

`make signoff` prints the state; its last section is the one list of what is unmet. The table
gives each row's worst figure over the whole binding grid, both views, from the full run
`full-c4b169e23338` (the decks of commit c4b169e, run on 2026-12-17 in 83 minutes on 8 cores,
CPU 39,439 s, core use 99 %; read again by the readers of commit 78c7587, which follow the loop
gain's angle only where |T| reaches 0.1, and recorded in `abrail/data/full_run.json`): 89,527
figures and 2,536 second readings, none of them disagreeing, no bench failed, and no Nyquist
encirclement of −1 at any of the 6,750 loops.

| row | limit | worst over the grid | where | status |
|---|---|---|---|---|
| output voltage | 1.20 V ± 20 mV after trim | 1.1997 V untrimmed with the bench's reference | schematic, ff, res typ, cap bcs, 125 °C, 10 mA, 3.6 V | needs the bandgap and the trims |
| PSR at 10 Hz | ≤ −50 dB | −64.5 dB (−75.0 dB at 3.3 V, −87.2 dB at 3.0 V) | schematic, ff, res bcs, cap wcs, 125 °C, 10 mA, 3.6 V | needs the bandgap (its own supply ripple) |
| PSR at 100 kHz | ≤ −20 dB | −28.0 dB | extracted, ss 125 °C, 10 mA, 3.0 V | needs the bandgap |
| phase margin (Tian's probe) | ≥ 45° | 56.5° (64.4° on the schematic) | extracted, sf, res bcs, cap bcs, 125 °C, 0.1 mA, 3.6 V | met over the grid |
| load regulation | ≤ 1 mV/mA | 0.039 mV/mA | extracted, ff, res wcs, cap bcs, 125 °C, 3.6 V | met over the grid |
| quiescent current | ≤ 100 µA with the bandgap | 38.1 µA for ldo_core alone | schematic, ff 125 °C, 1 mA, 3.6 V | needs the bandgap |
| PSR at 1 MHz (stretch) | ≤ −20 dB | −9.6 dB | extracted, ss 125 °C, 0.1 mA, 3.0 V | needs the bandgap; outside the limit with the bench's reference |
| undershoot, 1 → 5 mA (stretch) | ≤ 150 mV | 56.3 mV | extracted, ss 125 °C, 3.0 V | met at the 67 supplies run (see the grid) |
| start-up time (stretch) | measured | 10.1 µs | schematic, tt 85 °C, 0.1 mA | printed |
| output noise 10 Hz–1 MHz (stretch) | measured | 230 µVrms | extracted, ss, res wcs, cap bcs, 125 °C, 0.1 mA, 3.0 V | printed |
| area (stretch) | ≤ 0.12 mm² | 0.099 mm² (CI's layout step) | ldo_core alone | met for the core; the bandgap is not in it yet |

Printed beside the phase margin, and no rows of the specification: the worst gain margin is
7.5 dB on the extracted netlist (9.1 dB on the schematic), both at fs, res bcs, cap bcs, 125 °C,
3 mA, 3.6 V; it is under 10 dB at 2,150 of the 3,375 extracted conditions (all at 0.3 mA and
above) and at 745 of the schematic's (all at 1 mA and above). The peak of the sensitivity
function is at most 6.2 dB (extracted, ss, res bcs, cap bcs, 125 °C, 1 mA, 3.6 V). Every loop of the grid crosses unity once. The rows met over the grid are recorded in
`abrail/data/met_rows.json` with that run; CI fails when its short form misses one.

`.ci/run` on a clean clone of commit 47de954 with an empty HOME (the command the stop hook
prints, pinned to two cores of this machine with `taskset -c 0,1`) passed in 24 minutes with
1004 tests (2026-12-17). Its short form gives a phase margin of 57.9° (extracted, ff −40 °C,
0.1 mA) and a load regulation of 0.021 mV/mA (schematic, ff 125 °C), inside the full run's worst,
and its list of what is unmet holds no row that the full run meets. Layout in that run: zero
errors on the kit's full DRC deck with density off (862 rule tables read); LVS matches the block
and the wrapper that calls it by position; Magic extracts 1503 R and 488 C; the GDS, the
schematic and the extracted netlist are byte for byte those of the full run's checkout, in
another folder. All twelve planted faults are caught by their gates with the evidence each must
cause, and the control copy passes every gate:

| fault | gate | evidence seen |
|---|---|---|
| C2 cut to a tenth | phase margin | 28.1° at ff −40 °C, 0.1 mA (3 of 6 conditions under 45°) |
| folded cascode shorted | PSR at 10 Hz | +5.7 dB at ff −40 °C, 10 mA (all 6 conditions) |
| pass device a twentieth of its width | load regulation | 646 mV/mA at ss 125 °C (all 3 corners) |
| divider tap opened in the layout | LVS, block | net FB |
| rt1 shorted to rt2 in the layout | LVS, block | divider segment TOP3 |
| the input pair's tail opened in the layout | LVS, block | net TAIL |
| N_CASC1's W one 5 nm step wider, narrower; its L one step longer, shorter | LVS alone, block | device N_CASC1; DRC clean and every binding row within its limit on the copy's extracted netlist |
| VREF and IBIAS swapped in the .SUBCKT line | LVS alone, wrapper | pins IBIAS / VREF; DRC clean and every binding row within its limit on the copy's extracted netlist |
| routing tracks 0.15 µm apart | DRC | M3.b (202) |

The hand analysis agrees with ngspice at all six short-form conditions on A0, the dominant pole,
the mid-band gain, the gain at the gain-bandwidth and twice it, and the PSR at 10 Hz; it leaves
out the internal poles near crossover, so its phase margin is not compared (the module says so).

## What was run and what was not

- Run in CI on every landing: every bench above on the schematic at each MOS corner (tt, ss, ff,
  sf, fs) at −40, 27 and 125 °C, with resistors, capacitors and bipolars at wcs with ss, bcs with
  ff and typical otherwise, each at 0.1 and 10 mA and 3.3 V; the same benches on the extracted
  netlist at tt 27 °C, ss/wcs 125 °C and ff/bcs −40 °C; the 30-seed Monte Carlo (mismatch at
  typical, 0.1 mA, loop gain and PSR with their second readings) and its nominal run; DRC, LVS,
  extraction; the planted faults and their control copy; the test suite, including the planted
  analytic loops, `abrail.bench` on the renamed wrapper, two extractions of one GDS compared byte
  for byte and the start-up deck on five orderings of the extracted netlist. The report prints
  which values of each axis of the grid CI did not reach.
- Run on request (`make full`), once, as above: the whole grid on both views. Not in it: the
  bipolar corners (no npn in the block), mismatch at any condition but typical, and the
  transients and second readings away from the MOS-corner-and-temperature set and each row's
  worst condition (the argument is in `abrail/grid.py`).
- Figures read by one simulation only (no second reading yet): undershoot, start-up time, output
  noise, the line-step deviation and the DC loop gain (the last is held against the hand analysis).
- The Nyquist reading takes the open loop as stable (P = 0): ldo_core's open loop was not shown
  to have no unstable pole of its own other than by the kick agreeing with it at the 60
  conditions of each view where both ran. A loop with N < 0 (an unstable open loop) leaves its phase margin undecided.
- The planted faults that LVS alone must catch are shown to pass the binding rows on the copy's
  extracted netlist at the short form with the loop, PSR and regulation benches and their second
  readings; the transient and noise benches (stretch rows only) are not run on those copies.
- Every gate's own inputs are removed or garbled by a test and must fail; CI prints any cross-check
  that disagrees, and such a figure counts as not met.

- The block registry (abrail/blocks/registry.py) was checked on 2026-12-17 by one run of
  `make signoff BLOCK=ldo_core` at commit a8de21b on this machine pinned to four cores
  (`taskset -c 4-7`; 10.6 min wall), which passed, against the same command at commit b4c8998
  (before the registry) run in a separate clone the same day. Every ldo_core section the two printed (cross-checks, other
  figures, loop tables, Nyquist lines, the spread, C2, the hand analysis, layout, planted faults,
  the five verdict tables, the conditions not reached; 909 lines) and the unmet list are the same
  line for line once column padding (the clones' paths differ in length), DRC and LVS run
  folders and seconds are set aside; the sim and verdict records are equal, and the netlist, GDS,
  CDL, LEF and extracted netlist byte for byte. The step order now is the registry's (DRC and
  LVS before the extraction; make ran them after it). The first attempt of that run stopped at
  its DRC step on a KLayout crash (below); the second passed. Then `pytest` over the whole suite
  (1120 tests, the slow ones with them) passed. No second block is registered yet: the only other
  block run through `signoff` is the toy block of `tests/test_registry.py`, whose steps write
  small records (no ngspice); no design target is declared, and no fault is planted outside
  ldo_core.

## Notes on the kit and tools found here

- The ngspice on these machines is built with OpenMP and runs two threads a run whatever
  OMP_NUM_THREADS says; two runs on two cores then spin on each other and take about a hundred
  times as long. Each run folder's `.spiceinit` adds `set num_threads=1`.
- With its tight absolute tolerances the transient PSR bench converges only with the default
  reltol. Each deck carries `.options rshunt=1e12`, which removes the singular first Newton step
  that the rhigh models' internal nodes give (1 TΩ beside the gate's 147 to 354 MΩ, at tt 27 °C in
  the short-form run kept in `tests/fixtures/`, adds under 0.02 % of its conductance). With
  10 TΩ, 96 of the grid's 3,375 conditions found no operating point on the schematic, or found it
  only through ngspice's transient fallback, all at 0 °C and 0.1 mA; with 1 TΩ none did, for the
  operating-point and PSR decks on the schematic and the operating point on the extracted netlist.
- At light load the NMOS cascode of the folded node sees 2.2 V and PSP's avalanche current from
  drain to body sets the amplifier's output resistance (see `abrail/analysis/hand.py`).
- Magic writes the same extracted network in a different order on each run. With ngspice's
  default reltol the start-up transient stopped with "Timestep too small" on some orderings of
  the extracted ldo_core: on 10 of 78 at ff −40 °C and 4 of 78 at tt 27 °C (none at ss 125 °C),
  with the deck of commit bb646c6 (ngspice 45, 2026-12-17). Near VIN = 1.1 V the block wakes up
  and nodes of the VCCS mirrors swing 0.6 V in under 20 ns; the step control entered that with
  its largest step (50 ns), the Newton iteration of the step failed on most orderings, and
  whether the retries converged was decided by rounding alone. The start-up deck runs with
  reltol 1e-4, which shrinks the step to 3.5 to 4 ns there: all 78 orderings then converge at
  the three short-form corners with the same figures. The load step, the line step and the
  transient PSR converged on 38 of them before and after. `tests/test_startup_orderings.py` runs
  five orderings. The start-up load is a sink that needs headroom: an ideal 0.1 mA sink pulled the
  unpowered output to −0.98 V and the divider's rhigh past their model's vmax.
- Over the grid the start-up still stopped by rounding at a few conditions of the schematic (fs
  0 °C 10 mA; ff 0 °C 0.1 mA; sf −40 °C 10 mA), each time at the bias node as VIN passed 1 to
  1.7 V, and converged when anything at all was changed. The start-up deck now integrates with
  gear and feeds the bias through a source with the compliance of a mirror (no current once the
  bias node reaches VIN): with both, none of 150 start-ups on each view (every MOS corner at five
  temperatures, both ends of the load, three VIN) and none of 120 orderings of the extracted
  netlist stopped; with either alone, one or two of the 150 did.
- Every deck states its iteration limits (itl1, itl2, itl4), and a transient fails when it takes
  more than four times the time points its largest step implies. `ngspice.WATCHDOG_S` (900 s) is
  a hang guard only: the slowest deck, the start-up of the extracted ldo_core at tt 27 °C, took
  8.5 s alone on one core.

- KLayout 0.30.8 crashed once in the kit's DRC (2026-12-17, sg13g2_maximal deck, two threads,
  exit 11, a segmentation fault inside a compound-region job) on ldo_core's GDS, byte for byte the
  same as the GDS on which the deck ran clean before and after. The DRC step failed as it must
  (no merged report, the log not reaching its end); the run was repeated. It was the one crash in
  the 17 runs of the deck in the three sign-offs of that day (the planted faults' copies
  included); not reproduced on purpose.

No package was substituted: every package the project imports is served as named.
