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

Run the main job (set-up, then the sign-off of every registered block: `ldo_core` with its
benches at the short-form corners, GDS, DRC, LVS, extraction and re-simulation and its planted
faults, then the `bandgap` with its design from its equation, its benches over 45 corners, its
Monte Carlo and its planted faults; it prints each block's tables, then the project's section:
the design targets, one line a block and the one list of what is unmet):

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
The bandgap's steps follow the table.

| target | what it does | writes |
|---|---|---|
| `netlist` | the ngspice subcircuit from `LdoCoreParams` | `ldo_core.spice` |
| `sim` | every bench at typical (tt, 27 °C) and two extremes (ss/wcs at 125 °C, ff/bcs at −40 °C), each at 0.1 and 10 mA, with a second, independent reading of each figure and the hand analysis | `sim_schematic.json`, `sim/schematic/<condition>/<bench>/` |
| `corners` | the same benches on the schematic at every other MOS corner, at −40, 27 and 125 °C | `sim_corners.json` |
| `mc` | loop gain and PSR under mismatch at typical, 30 fixed seeds, and the same benches once with mismatch off; it fails unless no seed repeats another's or the nominal run's figures | `sim_montecarlo.json` |
| `gds` | layout from the same description; the CDL (with the ties the layout adds), the LEF (each pin typed by its role: VIN, the supply drawn from, and VOUT, the supply made, `USE POWER`; GND `USE GROUND`; VSENSE, VREF and IBIAS `USE SIGNAL`, as the kit's own LEFs type supplies and every other pin, its analog pad's too), and a wrapper that calls the block by position; no time stamps, so the same sources give the same bytes | `ldo_core.gds`, `ldo_core.cdl`, `ldo_core.lef`, `ldo_core_wrap.*`, `ldo_core.contacts.json` (each device's box around its own contacts) |
| `drc` | the kit's full KLayout DRC deck, density off (density and fill belong to the finished tile); the report must hold every rule table that deck writes on every layout, as read from the kit's deck files (`abrail/flows/drc_deck.py`), and no category the deck does not write, and the main deck's log must show each of its switches at its default; a run of part of the deck fails (below) | `drc.json`, `drc/` |
| `lvs` | the kit's KLayout LVS (`run_lvs.py`, deep mode) on the block and on the wrapper | `lvs.json`, `lvs/` |
| `em` | current density and IR drop of VIN, VOUT and GND from the GDS: device terminal currents from operating points at every MOS corner, 125 °C, 10 mA (each terminal at its largest), a resistive network of each net solved, every metal piece and via or contact against the process specification's rating derated to 125 °C; the pass device's drops read again by ngspice on Magic's extraction; fails when any ratio passes 1 (below) | `terminal_currents.json`, `current_density.json`, `em/` |
| `pex` | Magic with the kit's tech: R and C extraction, with every input of Magic's process pinned so that one GDS gives one netlist, written in a canonical order | `pex.json`, `pex/ldo_core.pex.spice` |
| `pexsim` | the same benches on the extracted netlist; `--runs-of BUILD` reads again the runs kept in that build of a netlist byte for byte this one (a planted fault's copy names the sign-off's) | `sim_extracted.json` |
| `verdict` | every figure, worst over every condition of the schematic, the corners, the Monte Carlo and the extracted netlist, against the specification table | `verdict.json` |
| `faults` | the fixed list of planted faults, each a patch applied to a copy, each caught by its gate with the evidence it must cause, and a control without a patch that passes every gate: the sign-off's own records when their stamps show they are today's and whole, else a copy (below) | `faults.json` |
| `signoff` | `make signoff`: every registered block in registry order, each through its own sign-off steps in order (ldo_core: netlist, sim, corners, mc, gds, drc, lvs, em, pex, pexsim, verdict, faults; a step that fails ends the run non-zero), then each block's report and the project's section: the project's design targets, one line a block (its gates, its rows and targets met or not) and the one unmet list; non-zero when any block's gates fail. `make signoff BLOCK=NAME`: that block alone, then the project's section over it | — |
| `report` | a block's report from the records its steps wrote, then the project's section over that block | — |
| `full` | every bench family over the whole binding grid (below) on the schematic and on the extracted netlist, in two passes; about an hour on 8 cores, so it runs on request, in the background | `abrail/data/full_run.json` (commit it), `full/<run>/` |
| `record` | adds the binding rows that the full run meets to `abrail/data/met_rows.json` (on request; commit it); refused unless the full run was made on a clean tree with today's netlists and bench code; once there, a row that is missed fails CI | — |
| `bench` | any regulator netlist on this kit on the same benches, against the specification table (below) | `build/bench/bench.json` |
| `golden` | rewrites the golden netlist, CDL and LEF in `tests/cases/golden/` (on request only) | — |

The bandgap's steps (`python3 -m abrail.flow --block bandgap STEP`, or `make signoff BLOCK=bandgap`
for all of them in order):

| step | what it does | writes |
|---|---|---|
| `netlist` | the ngspice subcircuit from `BandgapParams`, and the loop-gain bench's copy with the amplifier's output as a pin | `bandgap.spice`, `bandgap_loop.spice` |
| `design` | R1/R0 and the VREF tap designed again from the equation at today's operating point (typical, 26 to 28 °C), held against the block as drawn; fails when they differ | `design.json` |
| `sim` | every bench below over the 45 corners, each figure with its second reading; `--benches` and `--corners` run a part (a planted fault runs what it needs) | `sim_schematic.json`, `sim/schematic/<condition>/<bench>/` |
| `mc` | 30 fixed seeds with the mismatch sections of the MOS, npn and resistor models at typical, and the nominal run, one deck each: the untrimmed VREF at 27 °C, and VREF at every whole degree from −40 to 125 °C, stepped from that 27 °C point (the box TC); fails unless no seed repeats the nominal run or another seed, every seed gave its box TC, and the nominal run's stepped VREF agrees with the one found from scratch at −40 and 125 °C | `sim_montecarlo.json` |
| `faults` | the bandgap's planted faults (the npn ratio set to 1:1; the start-up device removed), each on a copy, with a control copy | `faults.json` |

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
`ldo_core` and `bandgap`; `tests/test_registry.py` also registers a toy block beside a stubbed
ldo_core and runs `signoff` over both.

The project's section after the blocks' reports judges rows over every block of the run (a row
measured on several blocks is done only when each has done it), takes what is built from
`abrail/data/built.json` and every block's run, and prints one unmet list.

A design target (`abrail/targets.py`) is a figure of a block that is no row of the
specification: the project's own limit, derived from a row by arithmetic that whoever defines
the target writes out in code (its `derivation`, printed under the target table). It is judged
over the block's sim records with the rows' own worst-of; a missing or non-finite figure at any
condition the records asked for, or a record missing or garbled, leaves it undecided, never
met. Each target names the second readings of its figure (`second`, cross-checks of the record):
as a row's, its worst figure without them at its condition, agreeing, leaves it undecided; a
figure whose second reading disagrees is undecided too, unless the figure and that reading of it
(in the figure's own unit) both lie outside the limit, when the target fails either way. A target not met stands in the unmet list in its own category and blocks a release; it is
printed in its own table as the project's, never as the specification's. The bandgap declares
twelve (below); ldo_core none. A planted fault may name a design target as its evidence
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
| phase margin at every unity crossing (the least judged, each wrapped to (−180°, 180°]), unity-gain frequency, number of crossings, gain margin | loop gain by Tian's probe between VOUT and VSENSE | return ratio at an LC break at the same place, from the admittances of both sides (a current into VSENSE, then one into VOUT, the inductor's current read), so that each side keeps the other's loading |
| stability | Nyquist count of Tian's loop gain (no encirclement of −1, with an open loop that has no unstable pole of its own) | the closed loop's response to a small kick of charge into VOUT decays; the kick runs after Tian's probe, its record after the kick at least 8 periods of the loop's slowest unity crossing (never under 4 µs), its edge 40 ns, stretched with the record for a slow loop and at most 0.4 period of the fastest crossing |
| PSR at 10 Hz, 100 kHz, 1 MHz | .ac with AC on VIN | transient with a sine on VIN, read by a fit |
| load regulation | DC sweep of the load, 0.1 to 10 mA | two separate operating points |
| DC loop gain, peak of the sensitivity function | Tian's loop gain at the sweep's first point, and its largest 1/|1+T| | the same from the LC break's return ratio |
| undershoot (1 to 5 mA, 1 µs edges) | transient, the load step as a PWL, read from its table | a deck of its own: the same step as a PULSE, integrated by gear, read by ngspice's `.meas` (the settled level, the lowest point and its time); the depth within 10 %, the time of the lowest point within one edge (1 µs), so that the falling edge, 20 µs away, is never read for the rising one |
| line step (VIN ± 0.3 V, up at 10 µs, down at 30 µs) | transient, VIN as a PWL; each edge's largest deviation and its time, the figure the larger (`measure.larger_edge`), printed with the edge it came from | a deck of its own: VIN as a PULSE, gear, `.meas` of the output's distance from its settled level over each edge's window and over both; each edge within 10 % and its extreme within 1 µs; the figure within 10 % of the greatest over both edges, and from the edge that greatest lies on. Where the two edges lie no further apart, in either reading, than the two readings of one edge differ (or than the six digits ngspice echoes resolve), which edge is the larger is undecided, and so is the figure |
| start-up time (to within 1 % of the settled output) | transient, VIN ramped by a PWL, gear, the first sample inside the band | a deck of its own: VIN ramped by a PULSE, trapezoidal integration, the last crossing into the band interpolated between samples; within 10 % |
| output noise, 10 Hz to 1 MHz | .noise with VIN named as the input, 20 points a decade, ngspice's integral | .noise with the load's source named as the input (the output's noise does not depend on it), 50 points a decade, the density integrated by the project; within 5 % |

The peak of the sensitivity function |1/(1+T)| and the gain margin are printed beside the phase
margin at every condition; neither is a row of the specification. Every bench runs at its
condition's VIN, and every transient edge spans at least 20 of its largest time steps (PWL and
PULSE edges alike). Every figure the sign-off prints has its second reading: a row whose worst
figure lacks it, or whose second reading disagrees, is undecided, and a figure printed beside the
rows (unity-gain frequency, gain margin, sensitivity peak, crossings, DC loop gain, line step)
that lacks it at its worst condition, or whose second reading there disagrees or is undecided, is
printed as undecided and stands in the unmet list as a missing second reading (it blocks a
release). The layout's area is read from the GDS and again from the LEF's outline (written by
the generator from the cell in memory), within 0.1 %.

In `make signoff BLOCK=ldo_core` of commit dfa39aa (two cores, 2026-12-18) every second reading of
the short form, the corners and the extracted netlist agreed (36 conditions, 18 supplies). The
largest gaps: a line-step edge 6.3 % (20.8 mV against 19.5 mV, schematic, ff −40 °C, 0.1 mA: the
second deck's gear integration reads a sharper crest at 10.175 µs than the primary's at 10.2 µs),
the undershoot 4.6 % (extracted, ff −40 °C), the start-up time 0.5 %, the output noise 0.02 %,
the DC loop gain and the sensitivity peak within 0.01 dB; each extreme's time within 0.83 µs of the
other reading's.

The line step's two edges lie close, closer than the 10 % a value is held to: until commit c900960
the figure could be taken from the smaller edge, or from the rising edge alone, and every test and
cross-check still passed (the shared case c-linestep), since its second reading was held edge by
edge only. Now the figure names its edge, and the .meas deck's greatest deviation over both edges
reads the figure again, value and edge. In `make netlist sim` at commit 80e5f86 (two cores,
2026-12-18, 52 s wall), the primary's edges and figure against the second reading's (mV; every
value within 10 %):

| condition | primary: rising, falling | figure, its edge | second: rising, falling | second: greatest, its edge | edge |
|---|---|---|---|---|---|
| tt 27 °C, 0.1 mA | 26.004, 26.167 | 26.167, falling | 26.358, 26.433 | 26.433, falling | undecided: 0.164 and 0.075 mV apart, the readings of one edge 0.354 mV |
| tt 27 °C, 10 mA | 26.311, 26.611 | 26.611, falling | 26.337, 26.607 | 26.607, falling | agrees |
| ss 125 °C, 0.1 mA | 36.389, 36.668 | 36.668, falling | 36.406, 36.669 | 36.669, falling | agrees |
| ss 125 °C, 10 mA | 36.929, 37.559 | 37.559, falling | 36.955, 37.570 | 37.570, falling | agrees |
| ff −40 °C, 0.1 mA | 19.471, 19.531 | 19.531, falling | 20.795, 20.806 | 20.806, falling | undecided: 0.060 and 0.011 mV apart, the readings of one edge 1.32 mV |
| ff −40 °C, 10 mA | 19.625, 19.783 | 19.783, falling | 19.747, 19.787 | 19.787, falling | undecided: 0.040 mV apart in the second, the readings of one edge 0.122 mV |

The readings of one edge differ by 0.002 to 1.32 mV, mostly alike on both edges (gear reads a
sharper crest at −40 °C); the edges lie 0.011 to 0.63 mV apart. With the same bench code and
readers, the corners step left the edge undecided at 12 of its 24 conditions (each at −40 °C,
tt, ss, sf and fs at both loads, and ss, ff, sf and fs at 27 °C, 0.1 mA; the one condition whose
rising edge read the larger, sf −40 °C, 0.1 mA, among them) and `make pexsim` at one of six (ff
−40 °C, 0.1 mA); no edge disagreed, and each view's worst figure is decided, from the falling
edge, and agrees: 37.56 mV (schematic, ss 125 °C, 10 mA), 34.09 mV (corners, fs 125 °C, 10 mA),
41.39 mV (extracted, ss 125 °C, 10 mA). On copies of the same sources with the figure taken from the smaller edge or the
rising edge alone (the case's two patches at today's lines), `make netlist sim` gave the rising
edge at all six conditions (36.929 mV at ss 125 °C, 10 mA, within 1.7 % of the second reading's
37.570): the edge disagreed at the three conditions where it is decided, and the worst figure was
printed undecided and listed.

A figure whose two readings disagree is undecided, and an undecided figure is never a pass. A
row that has a second reading is met only when its worst figure has it, agreeing: where the
second bench did not run or gave nothing, the row is undecided (the full grid runs the second
readings at each row's worst condition for this).

The LC break reads the same return ratio as Tian's probe, from another deck and other
arithmetic; until commit c66a7e3 it read the voltage ratio across the break with the sense side
cut off at AC, which is the loop gain only when the sense side's impedance is far above the
output's. On ldo_core (`python3 -m abrail.flow --block ldo_core` `sim`, `corners` and `mc` at
commits db42e40 and 85e0033, two cores, 2026-12-18) every figure of the three records is the
same to the last digit at both commits, at all 60 conditions, but the kick's decay ratio (least
phase margin 64.65°, schematic, ff −40 °C, 0.1 mA); the LC break's phase margin now agrees with
Tian's within 0.051° (0.19° before), and the kick's edge is shorter at the five conditions whose
crossing lies above 10 MHz (up to 11.7 MHz, ff −40 °C, 10 mA), where its last-to-first peak
ratio, 8.2e-8 to 2.7e-6 before, is 7.1e-8 to 1.05e-7 now: every kick decays.

### The models a corner's decks simulate (the corner probe)

A corner's figures do not show which sections its decks loaded (a deck on the wrong section moves
them by amounts that nothing compares), so CI reads the sections by simulation
(`abrail/corner_decks.py`, `abrail/sim/corner_probe.py`; `make corner-probe` prints it):

- Every deck the plans write, through the plans' own code: ldo_core's benches at the conditions of
  its sim, corners, mc and pexsim steps, its terminal-current operating points at the em step's
  conditions and the full grid (every bench family at one condition of each of its 225 corners
  and at each transient condition, schematic and extracted); every bench of the bandgap at the
  corners its sign-off runs it at, and its Monte Carlo. Of each deck the cards before `.control`
  that may choose a model are read: they must be one `.lib` line of each of cornerMOShv,
  cornerMOSlv, cornerHBT, cornerRES and cornerCAP.lib (besides `.temp`, the block's own netlist,
  the solver options and the mismatch seed); any other card fails.
- Each distinct line is simulated at 27 °C beside eight instances each of an hv and an lv nmos and
  pmos (drain current at |VGS| = |VDS|), an npn13G2 (collector current at VBE 0.75 V), rppd, rhigh
  and rsil (resistance) and cap_cmim (capacitance), and the section it simulated is read from its
  figures against the probe's own lines for every section of the kit, written by the kit's names.
- Those reference sections are held to the kit against typical: each MOS section moves each
  polarity's drain current by at least 3 % its way (ss both slower, ff both faster, sf the nmos
  slower and the pmos faster, fs the other way); each bcs and wcs section moves resistance,
  capacitance and the npn's current by the ratio of the sheet resistance, the area capacitance and
  the saturation current that the section sets in the kit's files, within a quarter of that move.
  A line without mismatch must give a section's figures to a millionth with its eight instances
  equal; a mismatch line must draw instances that differ and lie within a third of the way from its
  section towards any other.
- Each corner must then simulate, in every library, the section it names, with mismatch where it
  names it and only there, and its name must begin with its MOS corner; every MOS corner at −40,
  27 and 125 °C, every corner of the grid, the bandgap's 45 and both Monte Carlo corners must be
  named by some deck. A line, deck, reference or kit file the probe cannot read is a failure.

What each section moved against typical (`make corner-probe` at commit 3d6cf06 on 2026-12-18,
ngspice 45; the kit's section parameters in parentheses); all 272 corners (8,190 decks, 24 distinct
lines) simulated the sections they name:

| section | hv nmos, pmos Id | lv nmos, pmos Id | npn13G2 Ic | rppd, rhigh, rsil R | cap_cmim C |
|---|---|---|---|---|---|
| ss | −14.2 %, −16.2 % | −22.4 %, −21.5 % | | | |
| ff | +16.5 %, +18.3 % | +24.7 %, +27.2 % | | | |
| sf | −7.3 %, +8.9 % | −11.7 %, +13.1 % | | | |
| fs | +8.0 %, −8.4 % | +12.0 %, −11.1 % | | | |
| bcs | | | +26.0 % (+26 %) | −9.7 %, −24.7 %, −12.4 % (−10, −25, −14 %) | −9.5 % (−10 %) |
| wcs | | | −25.7 % (−26 %) | +9.7 %, +24.7 %, +12.4 % (+10, +25, +14 %) | +9.5 % (+10 %) |

`tests/test_corner_decks.py` runs the probe in CI on a control copy, which must pass, and on
copies with a wrong section planted, each of which must fail at exactly the corners it reaches,
naming the library and the section simulated: the shared case c-corner-decks (the hv MOS at its
typical section in every deck: 216 of the 272 corners), the lv MOS of the other skew at sf and fs,
the npn's bcs and wcs swapped, the bandgap's decks on typical resistors, ldo_core's decks on
typical MIM, the npn without mismatch in both Monte Carlos, and one corner of 272 (ldo_core fs_125)
on wcs resistors. It also holds that every deck writer of `abrail/sim/benches.py`,
`abrail/sim/reference.py` and `abrail/sim/terminal_currents.py` is reached by the plans (but the
npn's current floor, a figure of the typical card), that no other module writes a deck or library
lines, and that every registered block's decks are read. The whole file took 18.8 and 21.2 s in
two runs on two cores (`taskset -c 4,5 python3 -m pytest -q -p no:cacheprovider
tests/test_corner_decks.py`, commit 3d6cf06, 2026-12-18, beside other runs that kept the
machine's eight cores loaded about nine deep; each planted copy writes all its decks again and
runs only the lines the control's runs lack); the probe alone (`taskset -c 4,5 make
corner-probe`) 4.3 s. Not held by it: cards inside the blocks' own netlists, and the grid's
other loads and input voltages of a corner (they change the decks' sources, not their library
lines).

### The temperature each deck runs at

A deck at ss 125 °C that runs at 27 °C gives room-temperature figures under the extreme's name,
and every second reading agrees with them (it runs at the same wrong temperature). So each deck
names the temperatures its analyses must run at (`Deck.temps_c`, from its condition: an ldo_core
deck its corner's; a bandgap deck over temperature each of its temperatures in turn, and one at a
single temperature that one), and two things hold them, both by what ngspice did:

- **Every run.** ngspice prints `Doing analysis at TEMP = … and TNOM = …` as each analysis begins.
  The parser (`abrail.sim.ngspice.temperature_problems`) takes one such report for each analysis
  in the deck's control block, each with TNOM at ngspice's 27 °C, and the temperatures in order
  (a run of equal ones written once) must be the deck's; a missing, extra, garbled or other report
  fails the run, so the step that ran it fails. This holds every deck that runs: ldo_core's benches
  and their second readings on the schematic and the extracted netlist, the hand analysis's
  feedback bench, the em step's operating points and its grid, the bandgap's benches, second wave
  and Monte Carlo, the corner probe's own decks. A DC sweep of the temperature (the bandgap's
  stepped and swept decks) begins at its corner's temperature; its own points are its table's
  scale, which its reader holds to the plan.
- **Every deck a plan writes**, run or not (the corner probe, `abrail/sim/temperature_probe.py`):
  each deck's temperature program keeps, in order, its `.temp` and `.options` cards and its
  control block's `option`, `set` and `unset` commands, with each analysis run as an `op` of a
  one-resistor circuit; any other card or command, or an element or `alter` that names a
  temperature, is one the probe cannot read and fails. Each distinct program runs once and each
  deck is held to its run by the parser's rule. A deck must also name the temperatures its plan
  names (an ldo_core deck its corner's), and a corner whose name ends with a temperature
  (`ss_125`, `ff_m40`) must be at it. `make corner-probe` prints, per corner, the temperatures its
  decks ran at.

`tests/test_deck_temperature.py` holds the parser's rule on reports just past the resolution on
either side, in the other order, missing, extra, garbled and at another TNOM, and on ngspice
itself (a second `.temp`, `.options temp=` alone, `option temp=` in the control block, a deck with
no `.temp`, another `tnom`; ngspice's `.temp` card outranks an `.options temp=` wherever it
stands, and the parser follows what ngspice reports). `tests/test_corner_decks.py` runs the probe
on copies that must fail at exactly the corners they reach: the shared case c-corner-temp (a
second `.temp 27` at the end of every ldo_core deck's head: 180 of the 272 corners, every ldo_core
corner away from 27 °C), ldo_core's noise decks set to 27 °C in their control block (the same
corners), the bandgap's decks over temperature running their 125 °C analyses at 105 °C (its 45
corners, not the Monte Carlo's), and one corner of 272 (ldo_core fs_125) at 124 °C. On the
sources of the commit that added this section (2026-12-18, ngspice 45, two cores, an empty store) `make corner-probe`
read 10,556 decks of 272 corners, ran 199 distinct temperature programs and took 6.1 s; the whole
test file took 39.3 s. Not held by the probe (the parser holds them in every run): a `.temp` or
`.options` card inside a block's own netlist, and a model card that fixes a device's temperature.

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
        --pin VREF=REF --vref 0.6 --pin IBIAS=BIAS --ibias-ua 2 [--vout-window 1.15:1.25]

or `make bench NETLIST=... SUBCKT=... PINS="VIN=VDD_HV VOUT=OUT VSENSE=FB GND=AVSS"
BENCH_ARGS="..."`. Each `--pin` maps one of the specification's roles (VIN, VOUT, VSENSE, VREF,
GND, IBIAS) to a port of the subcircuit, in any case and any order. A role left out gets no
bench source, so no current is forced into an open pin; a port with no role is left open; the
ground port may have any name (the bench's ground net is never ngspice's `gnd`). Without a
VSENSE port the loop cannot be broken where the benches break it and the loop benches do not
run. `--conditions` takes `typical` (tt 27 °C at 0.1 and 10 mA), `short` (CI's short form, the
default) or `corners`. It prints the verdict table against the specification, judged on the
regulator as it is, then for each row left without a decided figure why (the first reason, and
how many more the row's notes in `bench.json` hold), then every bench that failed.

What it decides, and what it leaves undecided (never met):
- A figure counts only where the regulator regulates. At a condition whose output (the
  operating point's) lies outside the window the regulator states (`--vout-window LOW:HIGH`, in
  volts) or, without one, the specification's output row (1.18 to 1.22 V), or was not read,
  every row at that condition, and the load regulation and undershoot of its corner, are
  undecided, with the output printed.
- A row that has a second reading is met only when its worst figure has it (above): run without
  the `second` family (`--families loop`), the phase margin is undecided.
- The loops whose phase margin it gives: a loop whose every path runs through the VOUT–VSENSE
  wire, where both probes break it (a regulator that also senses its output by another path
  inside has a loop they do not cut); whose loop gain over the sweep, 0.01 Hz to 1 GHz at 20
  points a decade, is real within 5° at 0.01 Hz (its lowest pole above about 0.1 Hz), has its
  unity crossings inside the sweep, turns at most 90° between two points (pole pairs up to a Q
  of about 7) and falls below 0.1 by 1 GHz. Otherwise the phase margin is undecided and the
  reason printed. There is no bound on how slow or how fast the unity crossing may be beyond
  the sweep's: the kick's record and edge follow the loop (above). Run through the benches'
  `characterize` on copies of the macro models mreg_a and mreg_f455 (below) with C1 moved, loop
  and second families at tt 27 °C, 0.1 mA (commit 85e0033, two cores, 2026-12-18): from 6.2 kHz
  to 61 MHz unity gain and from 5.7° to 84° of margin both readings agreed to 0.001° and every
  kick decayed; at 87 MHz and 4.0° the sweep was too coarse (T turns 101° between two points),
  and at 623 Hz, the dominant pole at 0.016 Hz, T lay 32° off the real axis at 0.01 Hz: both
  undecided.
- The start-up bench's record is 100 µs and does not follow the loop: a regulator that has not
  settled by then leaves its start-up time, and the second reading of its output voltage and
  quiescent current there, undecided (mreg_a at 10 mA, below).

`tests/test_bench_any.py` runs it on ldo_core behind a wrapper with other port names, another
order and a spare port, and it gives ldo_core's own figures. `tests/test_bench_known.py` runs it
on the four linear macro models of the shared case c-bench-pm (copied into
`tests/fixtures/c-bench-pm/` with their answers from nodal analysis) and holds the phase margin
on both readings to 0.1°, the unity-gain frequency to 0.2 %, PSR to 0.01 dB and load regulation
to 0.1 %; it checks that the dead regulator has no row met, that a margin without its second
reading is undecided, and a loop at 44.9° and 45.1° (mreg_f455 with C1 set by the closed form)
and a stated window a microvolt either side of an output. It runs in the normal suite: 12 s on
two cores (`taskset -c 0,1 python3 -m pytest tests/test_bench_known.py`, 19 tests, commit
85e0033, 2026-12-18).

The case's command on each model (`python3 -m abrail.bench --netlist
tests/fixtures/c-bench-pm/mreg_X.sp --subckt mreg_X --pin VIN=VDD --pin VOUT=OUT --pin
VSENSE=FB --pin GND=VSS --pin VREF=REF --vref 0.6`, short form, commit 85e0033, two cores,
2026-12-18, 8 to 9 s each), against the answers of the case:

| model | phase margin: answer, Tian, LC break | unity gain: answer, read | PSR 10 Hz, 100 kHz, 1 MHz (answer to 0.01 dB) | load regulation | verdict |
|---|---|---|---|---|---|
| mreg_a | 60.75°, 60.74°, 60.74° | 34.17, 34.16 kHz | −83.49, −15.75, −35.96 dB | 1.333 mV/mA | phase margin and PSR at 10 Hz and 1 MHz met; PSR at 100 kHz and load regulation not met; output voltage and quiescent current undecided at 10 mA (the start-up had not settled in 100 µs) |
| mreg_f455 | 45.50°, 45.51°, 45.51° | 5.995, 5.992 MHz | −122.67, −50.16, −30.06 dB | 0.1333 mV/mA | every binding row met |
| mreg_h455 | 45.51°, 45.52°, 45.52° | 4.704, 4.701 MHz | −121.56, −45.95, −25.78 dB | 0.1333 mV/mA | every binding row met |
| mreg_dead | none (no unity crossing) | — | read −140.0 dB, undecided | undecided | no row met: the output sits at −9.96 V at 0.1 mA and −996 V at 10 mA (the ideal load sink pulls a dead output below ground), outside the window |

At commit db42e40 (the same command, two cores, 2026-12-18) mreg_a had no phase margin (its
kick's record, 4 µs after the kick, was shorter than the loop's ring), mreg_f455's LC break read
36.68° against Tian's 45.51° (the divider's load on the output left out), so that its phase
margin was undecided, and mreg_dead's PSR rows were printed met.

## The block: ldo_core

`abrail/blocks/ldo_core.py`. Pins VIN, VOUT, VSENSE, VREF, GND, IBIAS. VOUT (pass device and
output capacitor) and VSENSE (divider and VCCS input) are separate pins joined at the load: the
benches close the loop between them through a 0 V probe, which is where the loop-gain benches
break it. In this issue the bench drives VREF (0.6 V, the divider is 1:1) and pushes 2 µA into
IBIAS; the bandgap and its bias come later.

- Folded-cascode error amplifier on sg13_hv devices: PMOS input pair (40/2 µm), NMOS folding
  sinks and cascodes, PMOS cascoded mirror load.
- Pass device sg13_hv_pmos, 400/0.5 µm in 40 fingers. Its load current has a path of its own
  (`abrail/layout/supply.py`, sized from `CURRENTS` in the module): a Via1 column along every
  strip and Metal2 to Metal4 straps over it, the sources joined in a bus below the device and the
  drains in one above, each with via arrays up to TopMetal1, and TopMetal1 from each bus to the
  VIN and VOUT pins at the top edge (the pass device's row is the top one, so it crosses no MIM
  cap). Every element at 10 mA is at or below half its rating derated to 125 °C and each leg
  drops at most 3.7 mV by the generator's bounds (the gds step prints them); Magic's R extraction
  gives 2.5 mV from the VIN pin to the sources and 2.3 mV from the drains to the VOUT pin at
  10 mA, where the 5 µm Metal3 straps before dropped 80 mV a side.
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
- Each pin's use is part of the description (`PIN_USES`; `Block` refuses a pin without one, a pin
  that carries the load current typed SIGNAL, and a substrate pin not typed GROUND), and the LEF
  writes it. `tests/test_lef_pins.py` reads ldo_core's LEF back with OpenROAD's LEF reader
  (`abrail/flows/lef_pins.py`, after the kit's tech LEF) and holds each pin's USE against its
  role, written in the test: VIN and VOUT POWER, GND GROUND, VSENSE, VREF and IBIAS SIGNAL. Two
  copies with one use swapped (`tests/cases/lef_pins/`: VSENSE typed POWER in the description, and
  a LEF writer that writes GROUND as POWER) must fail it, and a control copy must pass it. The
  DIRECTION of every pin stays INOUT, as the kit writes its supplies; the LEF carries no
  ANTENNA figures.

### Current density and IR drop (the `em` step)

`abrail/flows/current_density.py` (reader and solver), `abrail/sim/terminal_currents.py` (the
currents), `abrail/flows/ir_check.py` (the second reading), `abrail/kitdoc.py` (the kit's figures).

- **Ratings** from the process specification, section 2.15 (11 years at 105 °C), read from the
  PDF by `abrail.kitdoc` and held equal to the tech LEF's `DCCURRENTDENSITY` wherever the LEF
  states one (the LEF gives none for Cont). JMAX applies at every width: the narrow-line
  allowance (IMAX) is not taken, which is at or below the kit's figure.
- **Derating, the project's assumption, not the kit's**: the kit gives none, the specification
  asks for loads up to 125 °C. Black's equation at the same lifetime, Ea = 0.9 eV (the upper end
  for Al-Cu: derating upward in temperature, the larger Ea derates more), n = 2: × 0.500.
- **Resistances** from the tech LEF (the specification's largest values: a worst-case drop),
  the metals' scaled from 27 °C (T0, section 1.2) to 125 °C by the specification's first-order
  coefficients (section 2.13, 3400 to 3700 ppm/K: × 1.33 to 1.36); contacts and vias as given
  (the specification gives them no coefficient).
- **Network**: each metal's share of the net split into rectangles, each cut at every corner of
  its shape, and into pieces of at most 1 µm, touching pieces joined by Rsh (d1 + d2) / shared
  edge, each via and contact its own resistor; the pin at 0 V; a device terminal's current split
  equally over that device's contacts on the net (the assumption: its diffusion evens them out).
  A piece's density is its largest edge current over its side, or its centre's flow where that
  is larger. At an inner corner, where the current turns, the density grows without bound as the
  pieces shrink (as the distance to the corner to the power −1/3): the figure is the density over
  pieces of 1 µm, the gate's resolution, and no piece straddles such a corner.
- **Currents**: PSP's `ids` of each MOS (drain and source; gate and bulk currents left out) and
  r3_cmc's `ibody` of each poly resistor, from the benches' operating-point deck; every run is
  held by Kirchhoff at the pins (VIN, GND, and VOUT with VSENSE) against the bench's sources.
- **Second reading** (`abrail/flows/ir_check.py`): every figure of the gate read again by other
  code from the same inputs: the net from KLayout's own netlist extraction of the metals and cuts
  (not the solver's walk from its pin), each metal on a tensor grid of its own (every edge of the
  layer's shapes a grid line, cells of at most 1 µm), each via and contact its own resistor, the
  cells inside the pin shape the reference, solved by ngspice (KLU), and read as the solver reads:
  each device's drop, the worst of each layer. Each figure must agree with the solver's within
  10 %, so a factor 2 in either reading, on any figure of any net, fails the step
  (`tests/test_ir_check.py`; the shared case c-em2x, the solver's drop of the pass device doubled,
  is run on a copy by `tests/test_em_case.py`). A figure under a millionth of its rating in both
  readings (the MIM plates of GND, which carry no current) is printed as nil on both. Shared by
  the two readings and so not checked by this one: the layout, the terminal currents, each
  device's box of contacts and the equal split over them, the sheet and cut resistances and the
  ratings, and the definition of a piece's density.
- **Why not Magic**: this reading was Magic's extraction with resistance until commit b8ae0fc. On
  the strapped power path Magic's extresist gives a whole via array or plate one node (the
  TopMetal1 plate of VIN meets its bus at one point at the bus's middle, VOUT's likewise) and
  takes the pin at one corner of the pin shape: it read the pass device's drops 1.27 and 1.53
  times the solver's (2.55 against 2.00 mV on VIN, 2.29 against 1.50 mV on VOUT, Magic's own
  resistances), 1.10 and 1.25 times once the solver too took the pin at that corner. No
  agreement can both hold such a reading and catch a factor 2 (2 × 1.50 against 2.29 is 1.31),
  so the reading was replaced, not the agreement widened.

With the power path redrawn, ldo_core passes it with margin (`python3 -m abrail.flow --block
ldo_core em` at commit b8ae0fc, 2026-12-18, two cores, 23 s wall). Worst ratio to the derated
rating, each layer, and the worst drop:

| net | Metal1 | Metal2 | Metal3 | Metal4 | Metal5 | TopMetal1 | Via1 | Via2 | Via3 | Via4 | TopVia1 | Cont | worst drop |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| VIN | 0.195 | 0.359 | 0.150 | 0.307 | 0.215 | 0.437 | 0.143 | 0.096 | 0.069 | 0.128 | 0.206 | 0.110 | 3.62 mV to P_TAIL's source |
| VOUT | 0.182 | 0.318 | 0.137 | 0.348 | 0.171 | 0.044 | 0.143 | 0.076 | 0.080 | 0.147 | 0.184 | 0.115 | 2.81 mV to PASS's drain |
| GND | 0.067 | 0.019 | 0.011 | 0.013 | 0.000 | — | 0.028 | 0.028 | 0.005 | 0.000 | — | 0.034 | 0.76 mV to N_F1's source |

The same run's second reading: all 55 figures of the three nets agree, the 21 drops within
0.7 %, the worst of each layer within 7.9 % (Metal2 of VIN, at a corner of its bus); the MIM
plates on GND's Metal5 and Via4 read nil on both. Against the run of commit c7157ca (pieces that
could straddle a corner) TopMetal1 of VIN went from 0.397 to 0.437, at the inner corner of its L.
The same step on the layout before the redraw (commit 496c43b) read 5.96 on Metal1, 2.61 on Via1
and 134.6 mV on VIN, 6.26, 2.73 and 134.7 mV on VOUT.

### Extraction that keeps its couplings (the `pex` step)

`abrail/flows/pex.py`, `abrail/flows/magic_ext.py`. With `extresist`, the netlist that Magic's
ext2spice writes moves every coupling of a resisted net onto that net's pieces as capacitance
to ground, drops the net's own capacitance to substrate, and keeps the couplings between pins as
well (counted twice). On ldo_core before this was mended, as the issue that asked for this
measured it: the gate's 66 fF to VIN, 19.5 fF to VOUT and fold's 25 fF to fb all went to ground,
the gate's 34.1 fF to substrate was lost, and VOUT carried 98.7 fF too much (read again here from
the `.ext` of commit f7f9299's layout: the gate's 66.1 fF to VIN, 19.5 fF to VOUT and 34.1 fF to
substrate). The `.ext` that the same run writes still holds every coupling and
every capacitance to substrate; the flow keeps Magic's devices and resistor network and writes
the capacitors again from it:

- one capacitor a pair of nets, on the pair of pieces (one of each net) nearest each other, and
  each net's capacitance to substrate from its piece with the largest share of the net's
  capacitance to the substrate net's own node, as Magic's netlist without resistance has them;
  what lumping can move is bounded by each capacitor times the resistance from its piece to the
  farthest piece of its net, and printed in the netlist's header. Spread over the pieces, the
  same capacitances gave thousands of capacitors and benches four times slower;
- the resistor network's quick nodes taken out (TICER's elimination: time constant under 1 ps,
  at most 30 neighbours; exact at DC, each pair of nets keeps its capacitance): the strapped
  pass device's straps and via arrays gave 10,006 resistors, which made the benches twenty
  times slower; 1,575 remain.

`tests/test_pex_coupling.py` extracts a case made for it (two Metal3 wires 100 µm side by side
at 0.5 µm, a third alone over the substrate, each ending on an rppd) and holds the coupling
within 3 % of the kit's sidewall coefficient over the run, the lone wire's capacitance to
substrate between its area and edge terms and 10 % over, the coupled wire's between its
unshielded terms and its whole edge; copies with a coupling written as capacitance to ground, a
net's capacitance to substrate lost, or a coupling counted twice each fail it, and so does
Magic's own netlist with resistance. The totals per pair of nets with and without resistance
agree within 10⁻⁵.

The sidewall convention is Magic's, the kit's own extraction coefficients at their full value
(C = c_sw L / (s + offset), 39.5 aF/µm at 1 µm and 148 aF/µm at 0.3 µm for Metal3), not
KLayout's 2.5D engine's, which halves it by a convention in its source (20 and 74 aF/µm). A 2D
field solve of two Metal3 wires 100 µm long (reported in the issue that asked for this, not run
here) gave 48 aF/µm at 1 µm and 109 aF/µm at 0.3 µm: the full coefficient is 19 % under it at
1 µm and 36 % over at 0.3 µm, the halved one 58 % and 32 % under. The full coefficient is the
kit's, it is nearer at the wider spacings that most of the block's wiring keeps, and where it
errs at tight spacing it errs toward more coupling.

### What the DRC gate holds a run against (the kit's full deck, read from the kit)

A report is a pass only when it is a report of the kit's whole deck. `abrail/flows/drc_deck.py`
reads which files the kit's `run_drc.py` runs in one process, as the runner calls it (density
off): the main deck `ihp-sg13g2.drc` with every table file its `# %include` lines name (each must
be a table file of the folders `run_drc.py` lists, and each of those must be included), and the
optional decks `run_drc.py` runs unless told not to (`sg13g2_maximal.drc`, the extra rules;
`density.drc` left out by the project's choice; `antenna.drc` runs only when asked). From each
file it takes every `.output` name: names built in a loop (`M#{met_no}.a`, the offgrid and angle
checks of every layer, `Pin.#{pin_rule}`, ...) are expanded from the literal lists the loop runs
over, and a name counts when the deck's switches at their defaults let it through (`FEOL`,
`BEOL`, `OFFGRID`, `ANGLE`, `PIN`, `FORBIDDEN`, `RECOMMENDED` on, `PRECHECK_DRC` off; the extra
deck's `$fillerRules`, `$latchUpRules`, `$recommendedRules` on). On this kit that is 862 rule
tables written on every layout, each with the switch that leaves it out (50 behind `no_feol`, the
front end), and two written only when the layout asks for them (MIM.gR past the recommended MIM
area, Seal.l on a layout with a seal ring). A deck file missing, a table not included, or a form of
Ruby the reader does not read (it reads literal lists and hashes, `zip`, `each`,
`each_with_index`, index arithmetic, methods called with a name) is an error, never a smaller set.

The parser (`abrail/flows/drc.py`) then fails a run whose report lacks any of the 862 (naming how
many, a sample, the files and their switch), holds a category outside the 864, or whose main
deck's log shows a switch off its default ("FEOL enabled: false", a table other than `main`, the
pre-check subset); the report and the faults step hold `drc.json`'s tables against the deck again.
The reader's 862 are name for name the categories real runs wrote on the generated test block
(`tests/test_drc.py`) and on a cell of one Metal1 square. The shared case c-drc-feol (the runner
given `--no_feol`) is in the test suite: its copy's DRC fails with 50 of the 862 tables missing and
FEOL off in the log, and the unpatched copy's passes. A planted fault stands in each half of the
deck: the Metal3 spacing cut (M3.b, back end) and ldo_core's gate contacts drawn 0.14 µm wide
(Cnt.a, front end).

Not checked: the extra deck's log states none of its switches, so a run of it without its
recommended or filler rules fails only by the tables it lacks (which it does); whether a table
that ran found every error it should is the kit's rule code, taken as it is (the planted faults
and the test block's planted errors show that the tables they need fire); the density and antenna
decks are not run.

### The planted faults (the `faults` step) and what they cost

Each fault of `abrail/faults.py` is planted on its own copy of the sources and its gate's steps run
there (the row faults: the schematic benches of the row's family with their second readings; the
layout faults: the GDS and LVS, or DRC; the five that LVS alone must catch, the W and L of N_CASC1
one grid step either way and VREF/IBIAS swapped in the CDL: the GDS, LVS, DRC, the extraction and
the binding benches on the copy's own extracted netlist). What changed, and why each part is sound:

- The control. Every flow step now leaves, when it succeeds, a stamp in
  `build/<block>/stamps/<step>.json` (`abrail/stamps.py`): its options, the hash of the sources it
  ran from (every file git knows, as a fault's copy takes them, with the kit's root), and the hash
  of each file directly in `build/<block>/` that it started from and wrote; the stamp goes when the
  step starts again, so a step that failed or crashed has none, and none is written if the sources
  changed while it ran. The faults step takes the block's own sign-off records as its control when
  the stamps of every step the control runs (netlist, sim, gds, lvs, drc, pex, pexsim) are there,
  hold today's sources, ran at least the control's bench families (a family's decks and readings
  are the same whichever others run beside it), each later step started from the files the earlier
  ones wrote, and those files are still what was written; the records are copied into the control's
  folder, each checked against its stamp as it is read. That meets what the rules ask of a control
  (made from the same sources without a patch, run through the same steps in the same run): in CI
  the faults step runs right after those steps in one `make signoff`, and a later `make faults`
  takes them only while the sources are still those they ran from. Otherwise (a step not run,
  failed or run with fewer families, a source or record changed since, or `make faults` alone in a
  fresh tree) a copy without a patch runs the steps as before; the step prints which control it
  used and why, and the faults record and the report say so. The bandgap's faults run benches at
  two corners that its sign-off runs at 45, so its control is still a copy.
- Runs read again. A copy whose extracted netlist is byte for byte the one the sign-off simulated
  (the hash `pex.json` now holds, with the file still that) reads the sign-off's runs of it again
  (`pexsim --runs-of`, given only when the sign-off stands as the control): each deck must be byte
  for byte the copy's own once the netlist's path is the copy's, or the step fails
  (`abrail.sim.ngspice.read_stored`), and a deck no run was kept for is run; the copy's own readers
  read them. Of the 576 decks of a sign-off's sim and pexsim and of the control and twelve copies
  of the step before this change (the sign-off of commit ab99a0f and the faults step of commit
  0976eba, 2026-12-18, content hash of each deck with its included netlist's bytes in place of its
  path), 159 repeat: the control's 57 schematic decks and its 51 extracted ones, and the
  ports-swapped copy's 51 extracted ones, all the sign-off's; no other deck repeats, so nothing
  else is served.
- Order. The copies start longest first (those that run the extracted benches, then DRC, then the
  schematic benches, then those that run LVS alone), so the last to end is a short one. Two copies
  run at once, each step with two ngspice processes, so up to four share the two cores. That costs
  at most 3 % more CPU time and fills a core that a lone step's last run or DRC (one thread) leaves
  idle:
  `taskset -c 4,5 python3 -m abrail.flow --block ldo_core pexsim --families loop,psr,regulation,second`
  in the W-wider copy of commit ab99a0f took 96.2 s wall and 186.3 s user alone, and in that copy
  and the W-narrower one at once 192.4 and 190.4 s wall, 191.5 and 187.2 s user (2026-12-18).

Every verdict and piece of evidence of the faults record is the same before and after (each fault's
gate, verdict, evidence, details on the copy and on the control, and DRC and the binding rows on
the LVS-alone copies, compared field by field), and so is every figure: the sign-off's readings and
cross-checks at the control's families equal those of the control copy before, and the
ports-swapped copy's extracted readings read again equal those it ran before. Measured with
`taskset -c 4,5 python3 -m abrail.flow --block ldo_core faults` under GNU time on this machine
(other jobs on the other cores, load average 1 to 10, so the same step took about 15 % less time in
the last pair of runs than in the first), 2026-12-18, each run after the one before, times of day
UTC:

| run | commit | wall | CPU (user + system) | core use |
|---|---|---|---|---|
| before, 12:14 | 0976eba | 868.6 s | 1,700.7 s | 195 % |
| before, 12:52 | 0976eba | 832.3 s | 1,656.9 s | 199 % |
| before, 13:23 | 0976eba | 735.7 s | 1,445.1 s | 196 % |
| after, 12:33 (after `make netlist sim gds drc lvs pex pexsim`) | ab99a0f | 565.7 s | 1,110.4 s | 196 % |
| after, 13:13 (the same) | d3d6735 | 605.4 s | 1,186.2 s | 195 % |
| after, 13:40 (the same) | adbfae8 | 493.7 s | 970.4 s | 196 % |

Run after run (12:14 with 12:33, 12:52 with 13:13, 13:23 with 13:40) the step now takes 0.65, 0.73
and 0.67 of its wall time and 0.65, 0.72 and 0.67 of its CPU time. The whole `.ci/run` was not run
for this change.

The sign-off's own steps that the control stands for add nothing: they run in the sign-off anyway
(at ab99a0f on the same two cores: netlist 1.0 s, sim 32.0 s, gds 2.3 s, drc 47.5 s, lvs 16.0 s,
pex 3.2 s, pexsim 142.1 s wall), and a stamp costs about 30 ms a step. What is left is the four W
and L copies (their layout differs, so DRC, the extraction and 51 benches on their extracted
netlist run on each: about 250 s of CPU a copy) and the small ones. Not done: DRC of the
ports-swapped copy, whose GDS is byte for byte the sign-off's, still runs (about 46 s of CPU); each
step of a copy is a Python process of its own (about 1 s each, 39 of them).

The extracted netlist's decks with `.options klu` (not in the benches, which this change does not
touch; each deck of tt 27 °C of the sign-off of commit ab99a0f, in a copy of its run folder, run
with `taskset -c 4 ngspice -b` one at a time, 2026-12-18, once as it is and once with the line
added): the transients ran 1.6 to 2.0 times as fast (kick 8.0 to 4.2 s, start-up 5.1 to 2.9 s, line
step 3.8 to 1.9 s, load step 3.7 to 2.3 s, PSR transients 2.5 to 2.8 s down to 1.5 to 1.6 s) with
their tables within 1.3e-6 of each other; the small-signal decks 1.5 to 1.7 times (Tian's probe 2.9
to 1.8 s, LC break 2.8 to 1.7 s, PSR 1.4 to 0.9 s, operating point 1.5 to 1.0 s, load sweep 1.7 to
1.1 s) but not to the same figures: the LC break's phase margin 62.08° against 61.85° and its unity
crossing 0.7 % higher, the PSR table up to 2.4 % apart at some frequency; the noise deck stopped
("Noise simulation is not (yet) supported with 'option KLU'"). The kit's own spice init leaves KLU
off, saying it does not yet work for every simulation.

## The block: bandgap

`abrail/blocks/bandgap.py` (the block, its equation, its trim step), `bandgap_benches.py` (its
benches), `bandgap_flow.py` (its steps, design targets and report). Pins VIN, GND, VREF (0.6 V
for ldo_core), VBG (the divider's top, a test point), IBIAS (a current sourced into ldo_core's
bias pin) and TRIM0 to TRIM3 (1.2 V logic of the trim register). Schematic only: its layout (the
common-centroid array, the guard ring) is the next issue, and its GDS, LEF, DRC, LVS and
extracted views stay on the unmet list.

- **Core**, after the reference paper, section 3.1, equation 9: two stacked ΔVBE stages. Stack A
  is two unit npn13G2 in series, stack B two arrays of eight units in series with R0 under them;
  one cascoded PMOS mirror feeds both alike (n = 1), so the units of B run at an eighth of A's
  current density (m = 8) and an amplifier that holds the stacks' tops equal puts
  I·R0 = 2·VT·ln(mn) across R0. The same mirror feeds R1 and Q4: the bracket
  VBE4 + I·R1 = VBE4 + 2·VT·(R1/R0)·ln(mn). The paper's vertical PNPs have their collectors in the
  substrate; npn13G2 has its own, so each npn is diode-connected and the stacks stand on ground.
  Every npn is a separate Nx = 1 instance (the kit draws one mismatch factor per instance).
- **Output.** npn13G2's bracket at zero temperature coefficient is near 1.04 V (its activation
  energy is 1.056 eV), and ldo_core takes 0.6 V. A divider from VBG gives VREF; it loads VBG, and
  with every resistor of one material (rppd) the loaded node still follows the equation:
  VREF = c·(VBE4 + I·R1) with c = Rb/(R1 + Rt + Rb), a ratio of units that holds over corners and
  temperature. Why a tap and not ldo_core's divider retargeted: ldo_core keeps the 0.6 V it was
  signed off with, the reference's noise and ripple reach VOUT scaled by 2c, as they would through
  a retargeted divider, and a retargeted divider (β near 0.86) would raise ldo_core's loop gain and
  move its crossover, a re-design of its compensation that belongs with the regulator. What the tap
  adds is the divider's own thermal noise; a 5 pF cap_cmim on VREF filters it and the core's noise
  and ripple above its corner.
- **Designed from the equation, in code** (`abrail/analysis/bandgap_design.py`, the `design`
  step): R1/R0 = −(dVBE4/dT)/(d(I·R0)/dT) at 27 °C, from Q4's slope at the current it carries and
  the core's own PTAT slope (1.066 times the equation's 2·(k/q)·ln 8: the model's emission
  coefficient 1.018 and the amplifier's offset), rounded to whole units; then c = 0.6 V / bracket.
  The step also draws the divider: the whole long and short units nearest that c, their total
  near the drawn one. The sign-off of commit 9713b61 designed R1/R0 = 2.941 (35.3 units against
  R0's 12: drawn 27 fixed + 8 at the default code) and c = 0.57931 (drawn, as designed: Rt 17 long
  + 2 short, Rb 26 long + 2 short units, c = 0.57924). The step fails when the block as drawn
  differs from what the equation designs.
- **Bias.** An rhigh resistor from VIN and a cascoded mirror of the core feed two stacked NMOS
  diodes: the lower biases the amplifier's tail and the cascode bias, the upper is the start-up
  device's gate. The resistor keeps the amplifier alive with the core at zero. IBIAS is a cascoded
  mirror of the core: PTAT, 2.1 µA at typical and 27 °C, 1.50 to 3.09 µA over the corners and
  temperatures. ldo_core was signed off with a constant 2 µA; the regulator (next issues) runs its
  benches with this current.
- **Start-up.** One NMOS pulls the mirror's gate line down from stack A's top, its gate at the bias
  stack's two VGS: on while stack A sits near ground, and once the core runs its VGS is at most
  +11 mV with its source 1.2 V above its body, so it draws nothing once started: 1.4 to 1.8 pA in
  the operating points at tt, ff and fs (bcs and wcs) at −40, 27 and 125 °C, the current of the
  deck's 1 TΩ shunts. With it removed (a copy, start-ups at all 45 corners and twelve temperatures,
  2026-12-17), VREF ended within 1 mV of zero after 30 of the 1,080 ramps, at every ss and sf corner
  at −40 °C (and four ss corners at −25 °C); 42 ended outside the reference window. The planted
  fault runs the start-ups at tt and ss and is caught there.
- **Trim** (4 bits): R1's lowest units are four binary groups (1, 2, 4, 8 units), each shorted by an
  hv NMOS switch whose gate a 100 nA mirror pulls to VIN and an NMOS on its trim pin pulls to ground
  (a bit at 1 opens the switch and adds its group). A trim of R1 is a trim of the PTAT slope: the
  npn area mismatch and the mirror's mismatch scale the PTAT term, so one room-temperature trim of
  R1 corrects the slope they cause too. Step by the equation at 27 °C (`trim_step_v`): 4.54 mV at
  VREF (9.1 mV at VOUT); reach 7 steps up and 8 down from the default code 8.
- **npn13G2 in its model's range.** The model card states Ic below 3 mA per Nx, VBE 0.65 to 0.96 V
  and VCE 0.4 to 2.0 V, measured at 27 °C; the check reads these from the card. The VBE range is
  held as the collector current it spans at 27 °C (at least 0.55 µA a unit, read by a small deck
  from the model): at 125 °C every npn of any bandgap in the quiescent-current budget sits below
  0.65 V (here 0.52 to 0.60 V), since holding 0.65 V there takes about 35 µA a unit, 280 µA in one
  eight-unit array. Said plainly: VBE itself leaves the card's range hot; the current density and
  VCE do not, at any corner and temperature.
- **Self-heating off** in every npn (`selft=0`): each dissipates under 10 µW, 0.1 K through the
  model's thermal resistance. With it on, ngspice stopped ("The temperature limiting function
  received NaN") in 3 to 28 of the 45 corners' 1 ms start-ups as the core woke, on other corners
  for each time step and gmin tried; with it off none of 540 did at 0.5, 1 or 2 µs steps, one did at
  5 µs. The start-up decks also set ngspice's gmin to 1e-10 S: when the
  design step added the divider's fine units, one 1 ms start-up (ss, hbt wcs, res typ, −40 °C)
  stopped at the default 1e-12 S; with 1e-10 S none of 1,080 did at 0.5, 1 or 2 µs steps.
  The 1 ms start-up's largest step is 2 µs since commit e298d83 (it was 1 µs), its record still
  read on a 1 µs grid: on the block of commit 0976eba with gmin at 1e-10 S, none of its 540
  transients stopped at 1, 2 or 3 µs, one did at 4 µs and one at 5 µs, and 36 of the 45 decks
  did at 20 µs; with gmin at ngspice's default, one stopped at 1 µs and two at 2 µs (the 1 ms
  decks as `startup_deck` writes them but for the step, run outside the flow, two cores,
  2026-12-18).

### Its benches

ngspice control scripts in `abrail/sim/reference.py`, one deck per corner (MOS tt/ss/ff/sf/fs ×
HBT typ/bcs/wcs × resistor typ/bcs/wcs = 45 corners, each section of the kit's libraries), twelve
temperatures from −40 to 125 °C in each deck, VIN 3.3 V, the default trim code, IBIAS into a
replica of ldo_core's bias diode, the trim pins at the trim register's supply of the die's corner
(sg13g2_stdcell's slow 1.08 V with ss MOS, fast 1.32 V with ff, typical 1.20 V otherwise, read from
the names of the kit's Liberty files).

| figure | bench | where | second, independent reading |
|---|---|---|---|
| VREF over temperature, supply current, IBIAS | operating points | 45 corners × 12 temperatures | each from the settled 1 µs start-up at the same corner and temperature (VREF within 1 mV, the currents within 2 %); VREF from the equation at typical (below) |
| untrimmed VREF (27 °C), box TC and drift of a corner | the operating points above | 45 corners | derived from the settled 1 µs start-ups' VREF at the twelve temperatures, by arithmetic of its own (sorted values' ends): VREF within 1 mV, box TC and drift within 5 % (the start-up's VREF sits 67 to 86 µV above the operating point's, its gmin being 1e-10 S; the drift moves by under 2 %) |
| npn least and greatest collector current and VCE | operating points | 45 corners × 12 temperatures | at each one's least and greatest condition, a start-up of its own (below) with every npn's Ic, VBE and VBC averaged over its last tenth: currents within 2 %, VCE within 1 mV |
| VREF by the equation | Q4's VBE, VT, R1/R0 and ln 8 from the operating point, c from replica units | typical × 12 temperatures | ngspice's VREF, within 2 % (a factor 2 in R1/R0 or ln(mn), or a lost 2, is about 15 to 30 % off, `tests/test_bandgap_sim.py`) |
| line regulation 3.0 to 3.6 V | DC sweep of VIN | 45 corners × −40, 27, 125 °C | the PSR at 10 Hz, within 3 dB, at every condition |
| PSR at 10 Hz, 100 kHz, 1 MHz | .ac, AC on VIN | 45 corners × −40, 27, 125 °C | a sine on VIN, read by a fit, within 1.5 dB: at typical and the two extremes at 27 °C, and at each frequency's least and greatest condition, at its temperature |
| loop gain: phase and gain margin, unity-gain frequency, Nyquist count | Tian's probe between the amplifier's output and the mirror's gate line (both sides keep their loading) | 45 corners × 12 temperatures | the return ratio again by an LC break at the same place (a 1e9 H inductor closes the loop at DC; a current into each side in turn, the inductor's current read; ldo_core's reader) at each figure's least and greatest condition: the margins within 5° and 1.5 dB, the unity-gain frequency within 25 %; and VREF's response to a 0.3 V VIN step settles (typical and the two extremes, 27 °C) |
| start-up from VIN ramps of 1 µs and 1 ms: time to within 1 % of the end value, and the end value | transient, VIN by a PWL, gear, `uic` | 45 corners × 12 temperatures | at the least and greatest start-up time and end value, a deck of its own: VIN by a PULSE, trapezoidal integration from the operating point at VIN = 0, the time by the last crossing into the band interpolated, within 10 %, the end value within 1 mV |
| trim sweep, 16 codes: least and greatest step, reach down and up | operating points, code by code (`alter` of the trim sources) | typical and the two extremes × −40, 27, 125 °C | each code's VREF by the equation with its own R1, within 2 %; and at the corner and temperature of each figure's least and greatest, the 16 codes again, one deck a code with the code set by its sources' levels, the steps and reach within 10 µV (VREF is echoed to 1 µV; a step is 3.2 to 6.9 mV, the least and greatest at one condition 0.3 to 0.9 mV apart) |
| VREF's peak on a 0.3 V VIN step | transient, VIN by a PWL, gear | typical and the two extremes, 27 °C | at its least and greatest, a deck of its own: VIN by a PULSE, trapezoidal integration, read by `.meas` (the level over the last tenth, the crest and trough of the first quarter and their times): within 10 %, its time within one edge (1 µs) |
| integrated noise of VREF, 10 Hz to 1 MHz | .noise | typical and the two extremes, 27 °C | our own integral of ngspice's density, within 5 % (a check of the reading, not of the model) |
| untrimmed VREF spread | 30 fixed seeds, mismatch of MOS, npn and resistors | typical, 27 °C | the nominal run (mismatch off): no seed may repeat it; every seed swept again (below): its VREF at 27 °C within 5 µV, the spread's mean within 5 µV and σ within 10 µV |
| box TC, drift, where VREF is least and greatest, of each seed and of the nominal run | the same deck: two DC sweeps of the temperature from the seed's 27 °C point, a degree a step, up to 125 and down to −40 °C | typical, 166 temperatures a seed | the nominal run's stepped VREF against its VREF found from scratch at −40 and 125 °C, within 5 µV; every seed and the nominal run swept again in one DC sweep from −40 up to 125 °C (its first point found from scratch), by arithmetic of its own: the box TC within 0.1 ppm/K, the drift within 0.01 mV, and the second sweep's VREF where the first puts the least and greatest within 10 µV of the second's least and greatest (a crest can be flat within 10 µV over 21 °C) |

Every agreement catches a factor of 2, a swapped sign or edge, and a least taken for a greatest
at the sign-off's own figures (`tests/test_bandgap_second.py`, which also puts each second
reading just inside and just past its agreement on each side); each is written with its reason
in `abrail/blocks/bandgap_second.py`. The second wave (`bandgap_second.plan`) runs after the
benches, at the condition where each figure is least and where it is greatest, for every figure
not yet read twice there; every design target's worst figure is one of them. A planted fault's
run, which runs some benches only, reads again the figures of the design targets. The sign-off
prints each figure's least and greatest with its second reading there: one without it, agreeing,
is printed "UNDECIDED", stands in the unmet list as a missing second reading (it blocks a
release), and a design target whose worst figure lacks it is undecided. A figure between its
least and greatest is read once unless it has a second reading at every condition (VREF, the
currents, line regulation, noise, the corners' box TC and drift, every Monte Carlo seed).

**What the sim step costs.** `python3 -m abrail.flow --block bandgap sim`, pinned to two cores
(`taskset -c 6,7`, other runs on the machine's other cores), 2026-12-18: at commit 0976eba
753.5 s wall and 1,496 s of CPU in one run, 650.5 s and 1,292 s in another; on the tree of
commit e298d83 532.3 s and 1,055 s; at commit b7e6de1 (the same decks) 508.2 s and 1,006 s.
Its faults step (`--block bandgap faults`, the same cores): 77.5 s and 145 s, then 70.3 s and
132 s at 0976eba; 62.6 s and 122 s on the tree of e298d83; 52.2 s and 102 s at b7e6de1. Run to
run the same decks took up to 16 % more CPU time on this shared machine; the counts below do
not vary. What changed, in `abrail/sim/reference.py`:
- the 1 ms start-up's largest step, 2 µs where it was 1 µs (above, Self-heating off), read on the
  same 1 µs grid: at tt, typical, its deck took 8,550 time points over its twelve temperatures
  where it took 16,149, and 21,817 Newton iterations where it took 36,098;
- how an operating point is found (`OP_OPTIONS`, `.options noopiter gminfactor=2`), in every deck
  of the sign-off that finds one: each of the 2,049 analyses of the run of 0976eba that start from
  an operating point (and 90 points of its line sweeps) failed ngspice's direct Newton iteration
  after 100 iterations and was found by its dynamic gmin stepping; now the stepping starts at
  once and divides gmin by at most 2 a step (10 by default). At tt, typical: the loop deck took
  4,054 Newton iterations where it took 8,314, the operating points over temperature 2,027 where
  4,153, the trim sweep 6,837 where 20,894. The Monte Carlo's decks are the same byte for byte,
  and the start-ups find no operating point (`uic`).

Every figure of the run of b7e6de1 against the run of 0976eba (11,676 figures each): the
start-up times moved by at most 1 µs (one step of the grid they are read on, 0.15 %), the
start-ups' end VREF by at most 3 nV and their currents by at most 1e-8 of themselves; VREF, VBG
and the npn currents at the operating points by at most one count of the six digits ngspice
echoes (4 of the 35,100 values); the box TC by at most 1.5e-6 ppm/K, the line regulation by at most
1e-6 mV/V, the PSR by at most 3e-6 dB, the loop's margins, unity-gain frequency and DC gain by at
most 3e-10 of themselves; the trim sweep, the noise and the drift not at all. The line step's
residue in its record's last quarter reads 2.8 pV where it read 1.3 pV (it is held against a
tenth of the first peak, 0.58 mV). All 1,926 second readings agree in both, no bench failed in
either, the plan is the same, both planted faults are caught with the same evidence, and the
least and greatest of every figure the report prints are the same to the digits it prints.
The start-ups now take 85 % of the Newton iterations of a corner's decks at tt, typical, the 1 µs
ramp about half of them: its largest step, as the line step's, is the twentieth of a 1 µs edge
(50 ns), which the rule on edges holds. Tried and not kept: KLU and ngspice's bypass (within 2 % of
the analysis time of one start-up transient, 1,050 equations); itl4 at 3, 5 or 50 (saved no stopped
start-up); source stepping, or ngspice's older gmin stepping in ten steps (4,876 and 7,991
iterations for the twelve operating points over temperature, against 2,027); several benches of a
corner in one ngspice process. Loading the kit's models takes 0.22 s a process, about 63 s over the
288 runs: the two start-ups of a corner in one process gave the same tables byte for byte (the 1 ms
ramp set by `alter`), and the operating points over temperature, the line and the PSR in one moved
the PSR by up to 3e-8 of itself (tt, typical); the two together would save about 30 s, and the
reader of the rule on edges does not read a ramp set by `alter`.

### Its design targets

The bandgap's figures are no rows of the specification; each limit is the project's, derived in
code from a row (`bandgap_flow.design_targets`, printed with its arithmetic by every sign-off):

| target | the project's limit | derived from |
|---|---|---|
| untrimmed VREF (corners at 27 °C and every seed) and VREF at the end of every start-up | 0.6 V ± 41.8 mV | the output row: 1.20 V ± 20 mV at VOUT = VREF/β is 0.6 V ± 10 mV, widened by the trim's reach, 7 steps of 4.54 mV |
| box TC of VREF, untrimmed (every corner over its twelve temperatures, and every Monte Carlo seed over every whole degree from −40 to 125 °C) | ≤ 50.5 ppm/K | a quarter of the output row's 40 mV window for the reference's drift: 5 mV at VREF over 165 K |
| supply current less IBIAS | ≤ 61.87 µA | the quiescent-current row's 100 µA less ldo_core's worst 38.13 µA over the full grid |
| PSR of VREF at 10 Hz, 100 kHz | ≤ −57.8 dB, ≤ −30.4 dB | each PSR row less ldo_core's worst over the full grid, scaled by β |
| line regulation | ≤ 1.28 mV/V | the 10 Hz PSR target at DC |
| trim steps at 27 °C | 2.27 to 5.00 mV | half a step at VOUT within a quarter of the output row's ±20 mV; half the equation's step |
| trim reach at 27 °C | 7 and 8 steps of 4.54 mV, ±25 % | the window's reach |
| phase margin of the reference's loop | ≥ 45° | the phase-margin row, for every loop of the regulator |

### Where the bandgap stands

Every figure the bandgap's sign-off prints has its second reading at its least and at its
greatest, agreeing: `python3 -m abrail.flow --block bandgap` `netlist`, `design`, `sim`, `mc`
and `faults`, then `report`, at commit 368d149 (this machine, `taskset -c 2,3`, 2026-12-18). The
schematic record holds 2,126 second readings (1,926 at commit e2310d7), 53 of them from decks of
the second wave (32 of the trim, one a code at the ff/bcs/bcs and ss/wcs/wcs corners; 8
start-ups; 6 PSR transients; 5 LC breaks; 2 line steps), the Monte Carlo's 154 (31 sweeps); none
disagrees, no deck failed, and the unmet list carries no missing second reading. The largest
gaps: the corners' box TC and drift from their start-ups 1.0 % (ff/typ/typ, 10.95 against 11.05
ppm/K; the agreement is 5 %), the line step's peak 0.29 % and its time 25 ns, the start-up time
0.13 %, the npns' currents 0.05 % and VCE 10 µV, the PSR 0.014 dB, the end of a start-up 1.2 nV;
the LC break's margins and unity-gain frequency match Tian's probe to 1e-9, and the trim's steps
and reach to the last echoed digit (the same operating point reached another way). Over the
seeds: the box TC within 0.0005 ppm/K, the drift 0.05 µV, VREF at 27 °C 0.03 µV, the spread's σ
0.4 nV, and the second sweep's VREF at each seed's least and greatest the same to 13 digits. The
planted faults are both caught as before: the 1:1 npn pair's untrimmed VREF reads 19.4 to 19.8
mV at the operating point and 32 to 34 mV at the end of the start-up, two readings that disagree
but lie far outside the window on the same side, so the target fails either way.

From the sign-off of commit 12b2e0f (`make signoff BLOCK=bandgap` on a clean tree, this machine
pinned to two cores with `taskset -c 2,3` beside other runs on the other cores, 2026-12-18: 15.1
min wall, exit status 0): every design target met but one, the box TC, which 5 of the 30 Monte
Carlo seeds miss (below); every one of 1,926 second readings of the corners agrees, and both
second readings of the Monte Carlo's stepped VREF; no bench failed, both planted faults caught
and the control copy passes. The trim reaches 31.0 mV up and 36.5 mV down at 27 °C, where the
worst corner with 3σ of the Monte Carlo beyond it asks for 28.0 mV up and 29.1 mV down. The
figures over the corners and the untrimmed spread in the table below are the same, to the digits
shown, as those of the sign-off of commit 9713b61 (six cores, 2026-12-17: 4.2 min wall). The sim
step of commit b7e6de1 prints the same least and greatest of every figure as that of commit
0976eba, to the digits it prints (2026-12-18; what changed: Its benches, What the sim step costs).

The box TC over the seeds (untrimmed, typical with mismatch, VREF at every whole degree from
−40 to 125 °C, each seed stepped from its own 27 °C point): mean 34.6 ppm/K, σ 26.8, least 8.3
(seed 7), greatest 105.2 (seed 19). Over the target's 50.5 ppm/K, each on the unmet list with its
figure: seeds 19 (105.2 ppm/K, drift 10.1 mV), 2 (100.2), 20 (84.5), 11 (71.3) and 13 (67.5);
seeds 12 and 14 sit just inside (49.2 and 49.1). The nominal run with mismatch off reads 10.9
ppm/K stepped, as the typical corner does over its twelve temperatures. The five seeds over the
limit have their least and greatest VREF at −40 and 125 °C; 19 of the 30 have one of them inside
the range (seed 29's greatest at 69 °C, where −40, 27 and 125 °C alone read 12.1 ppm/K against
its 14.1). The same deck on seeds 31 to 230 (`stepped_temperature_deck` of commit f89c719 run
outside the flow, two cores, once, 2026-12-18, not in CI): 55 of 200 over the
limit, the greatest 141 ppm/K, every seed converged, and each seed's stepped VREF at −40 and
125 °C within 0.06 µV of the one found from scratch there. The target holds the untrimmed die, as
the corners' figures do; what the one room-temperature trim does to a mismatched die's drift is
not shown, since the trim routine is not built, and the target's limit does not change for it.

A design target not met is no failed gate: the sign-off exits 0, prints the target as "not met"
in the project's table and puts it on the unmet list, where it blocks a release; `make test`
goes on to the test suite, so CI does not go red on it.

| figure | over the corners | anchor from an open SG13G2 bandgap (the issue) |
|---|---|---|
| untrimmed VREF at 27 °C | 0.5949 to 0.6062 V (45 corners) | — |
| box TC, −40 to 125 °C, untrimmed | 10.0 to 35.9 ppm/K (drift 1.0 to 3.5 mV); 8.3 to 105.2 ppm/K over the 30 seeds (drift 0.82 to 10.2 mV), 5 seeds over 50.5 | 20 to 39 ppm/K |
| untrimmed spread, 30 seeds | σ 7.64 mV (1.28 %), 3σ 22.9 mV | 3σ 2.4 % after trim |
| supply current less IBIAS | 20.0 to 42.4 µA | 28 µA |
| line regulation, 3.0 to 3.6 V | 0.19 to 0.53 mV/V | — |
| PSR of VREF at 10 Hz / 100 kHz / 1 MHz | ≤ −65.8 / ≤ −55.0 / ≤ −49.7 dB | — |
| integrated noise of VREF, 10 Hz to 1 MHz | 50.0 to 52.2 µVrms (up to twice that at VOUT, 1/β, inside ldo_core's loop bandwidth) | — |
| start-up to within 1 % | 9.0 to 15.1 µs (1 µs ramp); 623 to 730 µs from the ramp's start (1 ms ramp) | — |
| loop phase margin, gain margin | 85.2° to 85.9°, at least 45.9 dB; unity gain near 0.3 MHz | — |
| trim step at 27 °C | 4.32 to 4.85 mV; 3.18 to 6.94 mV at −40 and 125 °C | — |
| npn: least current a unit, VCE | 0.70 µA; 0.52 to 0.80 V | — |

Not yet: the trimmed spread and the trimmed drift of the mismatched dies (the trim routine, which
picks the codes from one room-temperature reading, is not built), the regulator with the bandgap
in its loop (the rows of PSR, quiescent current and output voltage wait for it), the layout and
its views, the common-centroid array and the guard ring. The Monte Carlo runs at typical only;
the trim sweep and noise at typical and the two extremes only.

## Where things stand

`make signoff` prints the state; its last section is the one list of what is unmet.

The power path's redraw and the extraction that keeps its couplings (commits e544f52 and c7157ca) changed the
extracted netlist, so the full run below no longer stands for today's: phase margin and load
regulation, met over the grid on the netlist before, stand on the unmet list as "met in this
run, not over the full grid" until a full run on today's netlists is recorded (`make full`, then
`make record`). That run (`full-c7157caf2172`, the decks of commit c7157ca, six cores) was
started on 2026-12-18 and stopped unrecorded after its schematic half and 2,181 of the 14,550
runs of its extracted half's first pass, once it was plain that it could not end within the
session: its schematic half took 55 minutes (CPU 19,009 s, twice the CPU time of the same decks
in the run below, on the same machine), and its extracted half went at about 85 runs a minute,
near three hours for its first pass. On today's extracted netlist the sign-off's short form gives a
phase margin of 59.3° at worst (extracted, ff −40 °C, 0.1 mA) and a load regulation of
0.021 mV/mA at worst (schematic at the corners, ff 125 °C), both met (the sign-off of a clean
clone of commit 88ca52d, `make signoff BLOCK=ldo_core` on two cores, 2026-12-18).

The table gives each row's worst figure over the whole binding grid, both views, from the full
run `full-c4b169e23338` on the netlists before the power path's redraw (the decks of commit c4b169e, run on 2026-12-17 in 83 minutes on 8 cores,
CPU 39,439 s, core use 99 %; read again by the readers of commit 78c7587, which follow the loop
gain's angle only where |T| reaches 0.1, and recorded in `abrail/data/full_run.json`): 89,527
figures and 2,536 second readings, none of them disagreeing, no bench failed, and no Nyquist
encirclement of −1 at any of the 6,750 loops.

| row | limit | worst over the grid | where | status |
|---|---|---|---|---|
| output voltage | 1.20 V ± 20 mV after trim | 1.1997 V untrimmed with the bench's reference | schematic, ff, res typ, cap bcs, 125 °C, 10 mA, 3.6 V | needs the regulator (the bandgap in the loop) and the trims |
| PSR at 10 Hz | ≤ −50 dB | −64.5 dB (−75.0 dB at 3.3 V, −87.2 dB at 3.0 V) | schematic, ff, res bcs, cap wcs, 125 °C, 10 mA, 3.6 V | needs the regulator (the bandgap's own supply ripple in the loop) |
| PSR at 100 kHz | ≤ −20 dB | −28.0 dB | extracted, ss 125 °C, 10 mA, 3.0 V | needs the regulator |
| phase margin (Tian's probe) | ≥ 45° | 56.5° (64.4° on the schematic) | extracted, sf, res bcs, cap bcs, 125 °C, 0.1 mA, 3.6 V | met over the grid on the netlists before the redraw; over the grid on today's, not yet run |
| load regulation | ≤ 1 mV/mA | 0.039 mV/mA | extracted, ff, res wcs, cap bcs, 125 °C, 3.6 V | met over the grid on the netlists before the redraw; over the grid on today's, not yet run |
| quiescent current | ≤ 100 µA with the bandgap | 38.1 µA for ldo_core alone | schematic, ff 125 °C, 1 mA, 3.6 V | needs the regulator (the bandgap's current in it) |
| PSR at 1 MHz (stretch) | ≤ −20 dB | −9.6 dB | extracted, ss 125 °C, 0.1 mA, 3.0 V | needs the regulator; outside the limit with the bench's reference |
| undershoot, 1 → 5 mA (stretch) | ≤ 150 mV | 56.3 mV | extracted, ss 125 °C, 3.0 V | met at the 67 supplies run (see the grid) |
| start-up time (stretch) | measured | 10.1 µs | schematic, tt 85 °C, 0.1 mA | printed |
| output noise 10 Hz–1 MHz (stretch) | measured | 230 µVrms | extracted, ss, res wcs, cap bcs, 125 °C, 0.1 mA, 3.0 V | printed |
| area (stretch) | ≤ 0.12 mm² | 0.101 mm² (CI's layout step) | ldo_core alone | met for the core; the bandgap is not in it yet |

Printed beside the phase margin, and no rows of the specification: the worst gain margin is
7.5 dB on the extracted netlist (9.1 dB on the schematic), both at fs, res bcs, cap bcs, 125 °C,
3 mA, 3.6 V; it is under 10 dB at 2,150 of the 3,375 extracted conditions (all at 0.3 mA and
above) and at 745 of the schematic's (all at 1 mA and above). The peak of the sensitivity
function is at most 6.2 dB (extracted, ss, res bcs, cap bcs, 125 °C, 1 mA, 3.6 V). Every loop of the grid crosses unity once. The rows met over the grid are recorded in
`abrail/data/met_rows.json` with that run; CI fails when its short form misses one.

ldo_core's sign-off on today's layout and extraction (`make signoff BLOCK=ldo_core` on a clean
clone of commit 88ca52d, two cores, 2026-12-18): zero errors on the kit's full DRC deck with
density off (862 rule tables read; that run did not yet hold them against the deck, which since
reads the same 862 from the kit's files: section "What the DRC gate holds a run against"); LVS
matches the block and the wrapper; the current-density
gate passes (above); Magic's extraction, written with its couplings and its quick nodes taken
out, holds 1,575 R and 324 C; all twelve planted faults are caught with the evidence each must
cause (net_opened by LVS at net TAIL, spacing_cut by DRC at M3.b, the four W and L faults by LVS
alone with DRC and every binding row passing on the copy), and the control copy passes. The CI run
of commit 128d746 (two cores, 2026-12-18, section "How long CI takes") signed both blocks off: the
DRC report held every one of the 862 tables the kit's deck writes, all thirteen planted faults of
ldo_core were caught (the gate contacts under Cnt.a by DRC, Cnt.a 31), and every run's analyses
ran at the temperatures their decks name.

### How long CI takes

The specification's CI paragraph: CI ends within 60 minutes. `.ci/run` measures its own wall time
and fails past 3600 s (`.ci/check_time`, `tests/test_ci_time.py`). Measured on clean clones with an
empty HOME, `CI=true`, pinned to two cores (`/usr/bin/time -v taskset -c 0,1 bash .ci/run`):

| commit | wall | CPU (user + system) | tests | where the time went |
|---|---|---|---|---|
| db42e40 (before this work), 2026-12-18 | 43.5 min | 4,890 s | 1,279 | ldo_core before its faults 8.5 min, its planted faults 16.5, the bandgap's sim 13.2, its mc and faults 2, pytest 3.3 |
| 450a5fd, 2026-12-18 | 27.3 min | 2,986 s | 1,758 | ldo_core before its faults 7.1 min, its planted faults 7.1, the bandgap's sim 7.9, its mc and faults 1.3, pytest 3.8 |
| f4414f5 (the bandgap's second wave merged), 2026-12-18 | 27.7 min | 3,053 s | 1,990 | ldo_core before its faults 7.6 min, its planted faults 7.4, the bandgap's sim 8.0, its mc and faults 1.4, pytest 3.3 |
| 128d746 (the DRC deck, the temperature check, the line step's edge, the LEF's uses, the worst-of audit), 2026-12-18, the machine otherwise idle | 45.4 min | 4,982 s | 2,277 | ldo_core before its faults 12.2 min, its planted faults 11.8, the bandgap's sim 12.5, its mc and faults 2.2, pytest 6.7 |

The same command on commit 2eb5154 took 81.5 minutes earlier the same day, with 8,821 s of user
time against 4,757 s for the run of db42e40 above: CPU time on this machine varies by up to a factor
1.85 with what else it runs, and from day to day with nothing else running (the run of 128d746 had
the machine to itself and took 45.4 minutes, below); `.ci/run` fails any run that passes 60. What
made it shorter, every gate, bench, condition and planted fault kept:

- the planted faults: the sign-off's own records stand as the control copy when stamps show a run
  of today's sources (section "The planted faults"), a copy whose extracted netlist is the
  sign-off's reads its runs again, copies start longest first (16.5 → 7.1 min);
- every transient of ldo_core's benches solves with KLU, the same figures within 2e-6 (`benches.py`,
  TRAN_SOLVER): the kick of the extracted netlist in half the time;
- the bandgap's 1 ms start-up at a 2 µs largest step read on its 1 µs grid, and its operating points
  found by gmin stepping alone (`reference.py`, section "Its benches");
- the kit's PCell library imported through a temporary folder of each process's own: two copies
  drawing their layouts at once raced on one file in /tmp (a CI run of commit 05e9d28 lost a planted
  fault to it), which is mended, not a saving.

What the work of this round added to CI, in the same runs: the em step's second reading on a grid
(seconds), the hand analysis's feedback bench (six decks), the second readings of the undershoot,
the line step, the start-up time and the noise (four decks a condition and one a supply), the
bandgap's second wave and its seeds swept again (about 45 s), the corner probe (about 20 s), and
the shared cases c-em2x, c-worstof, c-bench-pm and c-corner-decks in the test suite (about a minute).

What the next round added (in the run of 128d746 above): the DRC gate's check of the kit's whole
deck, with the front-end fault's copy in the faults step (GDS and DRC, about 60 s of one core) and
in the test suite the narrow Activ's DRC on the test block (45 and 51 s in two runs on two cores),
the shared case c-drc-feol (20 and 17 s wall) and the deck reader's quick tests (about 4 s); the
temperature programs of the corner probe and its four planted copies (about 20 s); the LEF read
back by OpenROAD with its two planted copies (about 12 s); the line-step case and the worst-of
case's 26 more patches (about 35 s). Most of the run's growth from 27.7 to 45.4 minutes is this
machine's speed, not the work: the bandgap's `sim` step, whose code this round did not change but
for the temperature check of every run, took 808 s wall on the sources of commit 468b698 and 836 s
on those of 128d746, run side by side on two cores each (`taskset -c 2,3` and `4,5`, 2026-12-19),
where it took 8.0 minutes in the run of f4414f5. The 60-minute limit is 14.6 minutes away on this
machine today; `.ci/run` fails past it.

Before the power path's redraw: `.ci/run` on clean clones of commits 55e81d9 and 1737435 with an empty HOME (the command the
stop hook prints, pinned to two cores of this machine with `taskset -c 0,1`) passed in 29.5
minutes each, with 1185 and 1199 tests (2026-12-17), both blocks signed off; the figures and faults below are ldo_core's from
the earlier run of commit 47de954 (24 minutes, 1004 tests), which the run of 55e81d9 repeats (its
planted faults give the same evidence, the bandgap's two faults are caught as above). Its short form gives a phase margin of 57.9° (extracted, ff −40 °C,
0.1 mA) and a load regulation of 0.021 mV/mA (schematic, ff 125 °C), inside the full run's worst,
and its list of what is unmet holds no row that the full run meets. Layout in that run: zero
errors on the kit's full DRC deck with density off (862 rule tables read); LVS matches the block
and the wrapper that calls it by position; Magic extracts 1503 R and 488 C (the layout and the
extraction before the redraw); the GDS, the schematic and the extracted netlist are byte for byte
those of the full run's checkout, in another folder. All twelve planted faults are caught by
their gates with the evidence each must cause, and the control copy passes every gate:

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

A thirteenth fault of ldo_core was planted after these runs: every MOS gate contact drawn 0.14 µm
wide, 20 nm under the kit's Cnt.a, a front-end table (`contact_narrowed.patch`). Its copy alone
with a control copy (`abrail.faults.run_all` on that fault, `taskset -c 2,3`, 2026-12-18): caught
with Cnt.a 31 on the copy, the control clean with 862 tables; 63 s wall and 123 s of CPU for both,
57 s of DRC a copy. In a CI run it adds one copy (GDS and DRC, about 60 s of one core) to the
faults step, whose control is the sign-off's records; the CI run of commit 128d746 caught it with
Cnt.a 31 (section "How long CI takes" gives that run's time).

The hand analysis (`abrail/analysis/hand.py`) is held against ngspice at the six short-form
conditions on every term the specification names. A0 is |T| at the sweep's first point. The poles
wp1 and wp2 (equations 3 and 4) are held against the two poles fitted to T(s)/Y(s), where Y(s) is
the current that VSENSE drives into the pass device's gate when that node is held at AC ground (a
bench of its own, `abrail/sim/hand_benches.py`, on a copy of the netlist with the gate as a pin),
so that T/Y is the gate-to-VOUT transimpedance as the loop sees it. The zero wZ (equation 5, with
the follower's pole of equation 10 and the tap's pole, as the model's loop gain has it) is held
against the lowest zero fitted to Y(s). Beside them: the dominant pole as the −3 dB point of |T|,
the mid-band gain, |T| at the gain-bandwidth and twice it, and the PSR at 10 Hz by the project's
own expression, (gds + gmp (1 − α)) r_out / (1 + A0). In `make sim` of commit 8871a14 (two cores,
2026-12-18) every one of these agrees (the poles and the zero within a factor 1.4, the gains and
the PSR within 3 dB): wp2 3.24 MHz against 3.17 MHz fitted at tt 27 °C, 0.1 mA, 40.3 against
39.6 MHz at 10 mA, within 9 % at every condition; the loop's zero 3.48 MHz against 2.96 MHz at tt
27 °C (equation 5 alone gives 2.70 MHz), within a factor 1.25 at every condition. A factor 2 in gmp
or C_out moves wp2 out of agreement, one in C2, the VCCS mirror ratio or the follower's gain moves
wZ out (`tests/test_hand.py`).

The specification's own PSR ≈ 1/(A·β) (the paper's equation 7) is compared too and misses: −115.8
dB against ngspice's −82.8 dB at tt 27 °C, 0.1 mA, 32 to 42 dB below ngspice at every condition. The
paper's form assumes that the error amplifier's output does not move with the supply; ours follows
VIN by α (0.76 at 0.1 mA, 1.9 at 10 mA, from the cascodes' avalanche currents: the module says
why), which the project's expression carries. The miss stands in the unmet list as a listed miss
that gates nothing, and the hand-analysis item of the list is struck only when every term is
compared at every condition and every comparison that gates agrees (otherwise the list says what is
missing). The model leaves out the amplifier's internal poles near crossover, so its phase margin
is not compared (the module says so).

## What was run and what was not

- Run in CI on every landing: every bench above on the schematic at each MOS corner (tt, ss, ff,
  sf, fs) at −40, 27 and 125 °C, with resistors, capacitors and bipolars at wcs with ss, bcs with
  ff and typical otherwise, each at 0.1 and 10 mA and 3.3 V; the same benches on the extracted
  netlist at tt 27 °C, ss/wcs 125 °C and ff/bcs −40 °C; the 30-seed Monte Carlo (mismatch at
  typical, 0.1 mA, loop gain and PSR with their second readings) and its nominal run; DRC, LVS,
  extraction; the planted faults and their control copy; the test suite, including the planted
  analytic loops, `abrail.bench` on the renamed wrapper and on the four macro models of the
  shared case c-bench-pm, two extractions of one GDS compared byte for byte, the start-up deck on
  five orderings of the extracted netlist, the worst-of case and the line-step case (below). The
  report prints which values of each axis of the grid CI did not reach.
- Run in CI for the bandgap: every bench of its table above at the conditions named there, its
  design step, its Monte Carlo (each seed at 27 °C and, for its box TC, at every whole degree from
  −40 to 125 °C), its two planted faults with their control copy, and
  `tests/test_bandgap_sim.py` (the equation against ngspice at twelve temperatures with a factor 2
  planted in each term, the design, the trim step). Not run for the bandgap: any layout view (not
  drawn yet), a full grid with a regulator load (it has none; its benches load IBIAS only), the
  Monte Carlo away from typical process, the trim sweep and noise away from typical and the two
  extremes, and the trimmed spread and trimmed drift (the trim routine is not built). The
  Monte Carlo's deck over 200 more seeds (31 to 230) was run once outside the flow on 2026-12-18,
  not in CI. The Monte Carlo's temperatures cost CI about 19 s on two cores (its step took 9.4 to 10.5 s
  wall at commit db42e40 and 27.2 to 30.5 s at 12b2e0f, three runs each, `taskset -c 2,3`,
  2026-12-18, beside other runs). The second wave costs CI about 44 s on two cores: the `sim`
  step took 626.9 and 647.9 s wall at commit e2310d7 and 642.6 and 650.1 s at 368d149 and
  63bb1e2, the wave itself 22.5 and 22.9 s of it (its 53 decks and their reading, from the last
  bench to the record, 1.2 s before); the `mc` step 17.4 and 17.5 s, then 36.2 and 38.3 s (its
  31 sweeps 18.9 s); the `faults` step 69.0 s, then 72.7 s (two runs a commit of `sim` and `mc`,
  one of `faults`, `taskset -c 2,3`, 2026-12-18, beside other runs; the wall time of the benches
  moves by 20 s from run to run).
- The temperature each deck runs at: held in every run that CI makes (ngspice's report of each
  analysis against the deck's own temperatures), and for every deck a plan writes, the full grid's
  too, by the corner probe's temperature programs (section "The temperature each deck runs at").
  Not held: a `.temp` or `.options` card inside a block's own netlist, by the probe (every run
  holds it), and a model card that fixes a device's temperature.
- The LEF: each pin's USE read back by OpenROAD and held against its role (`tests/test_lef_pins.py`).
  Not held: each pin's DIRECTION (all INOUT, as the kit writes its supplies), and the LEF's OBS
  against what a router needs; no ANTENNA figures are written.
- Run on request (`make full`), once, as above: the whole grid on both views. Not in it: the
  bipolar corners (no npn in the block), mismatch at any condition but typical, and the
  transients and second readings away from the MOS-corner-and-temperature set and each row's
  worst condition (the argument is in `abrail/grid.py`).
- Every figure of ldo_core that the sign-off prints is read by two independent simulations
  (the Benches table). The second readings of the transients and the noise run wherever the
  transient and noise benches run in CI (the short form, the corners and the extracted netlist);
  the planted faults' copies run the binding families only, whose second readings they carry.
  Every figure the bandgap's sign-off prints is read twice where it is least and where it is
  greatest (its Benches table says how), and a design target's worst figure with them; VREF, the
  supply and IBIAS currents, line regulation, the noise, the corners' untrimmed VREF, box TC and
  drift, and every Monte Carlo seed are read twice at every condition. Not read twice: the
  other conditions of the PSR, the loop, the start-up, the npns, the trim and the line step (the
  figures between their least and greatest), and the npns' VBE (judged as the current it spans,
  whose least is read twice). Of the second readings, the trim's reads the same operating point set
  another way (code by code, by the sources' levels instead of `alter`) and the noise's the same
  .noise run integrated again: they catch a wrong deck or reader, not a wrong model.
- The Nyquist reading takes the open loop as stable (P = 0): ldo_core's open loop was not shown
  to have no unstable pole of its own other than by the kick agreeing with it at the 60
  conditions of each view where both ran. A loop with N < 0 (an unstable open loop) leaves its phase margin undecided.
- The planted faults that LVS alone must catch are shown to pass the binding rows on the copy's
  extracted netlist at the short form with the loop, PSR and regulation benches and their second
  readings; the transient and noise benches (stretch rows only) are not run on those copies. The
  ports-swapped copy, whose extracted netlist is byte for byte the sign-off's, reads the
  sign-off's runs of it again rather than running them (above).
- Every gate's own inputs are removed or garbled by a test and must fail; CI prints any cross-check
  that disagrees, and such a figure counts as not met.
- Each worst, least or greatest value that the current-density gate, the bandgap's readers,
  report and design targets, and the project's report judge or print has a test on unequal
  inputs, in both orders, that fails when min and max change places (the drift over
  temperature: largest less least, its extremes away from the sweep's ends); the opening of
  `tests/test_worst_of.py` lists these sites and the files that test them. The second
  reading of the current-density gate takes each device's drop at its contact of largest drop,
  tested in both orders (`tests/test_ir_check.py`).
- Every other pick of `abrail/` (each max, min, argmax, argmin, sorted end, first or last item
  taken as an extreme) was audited at the sources of commit 38669eb: each was swapped in a copy of
  the sources and the tests run there, and the table in `tests/cases/c-worstof/README.md` names,
  for each site, whether it is judged, reported, decides something or neither, and the test that
  failed on its swap. Twenty-three picks had no test on unequal inputs in both orders (among them
  the kick reader's fewest points a quarter, its resolution, a swing's crest and its slowest and
  fastest swing, the shortest edge of a PULSE's fall, the layout area's agreement, a seed's drift
  and the box TC's span with their extremes inside the sweep, the Liberty supply of a logic
  corner, the heaviest piece of an extracted net, the wide-metal spacing); each has one now, with
  a patch in the worst-of case (below). Left without a test, each with its reason in that README:
  one pick whose swap changes no result (`loop_margins`'s followed steps), two over strips the
  power tile draws alike (fewest Via1 cuts and contacts), the busiest strip (shown by the golden
  LEF alone), twelve picks of the stricter of two kit rules for a drawn size (shown by the golden
  views in the kit's one order), `USE_C` (a value held, not an order), and the line step's edge
  resolution in `edge_undecided`, whose swap no test caught (the line step's own change). The
  DRC gate's reader of the kit's deck (`abrail/flows/drc_deck.py`) landed after that commit: of
  its six picks, two were swapped without a test failing (see that README).
- The test suite runs the worst-of case (`tests/test_worst_of_case.py`): the twenty-three patches
  of the audit above, and the seven patches of the
  shared case "c-worstof: each worst, least or greatest value has a test in both orders" (a net's
  worst drop, a device's drop over its contacts, the second reading's drop over a device's
  contacts, the bandgap's least npn current, its largest npn VCE, its least trim step, its VREF
  drift read end to end), each a deliberate test bug applied to its own copy of the sources,
  where the tests named for it run alone and must fail; the same tests must pass on one control
  copy. None applies as the case gave it any more: each is written again at today's lines with
  the same bug (`tests/cases/c-worstof/`, whose README says what changed). Six of them took 11.6
  to 12.6 s wall (10.1 to 11.1 s of CPU) in three runs of `taskset -c 2,3 python3 -m pytest -q -p
  no:cacheprovider tests/test_worst_of_case.py` at commit 7da7018 on 2026-12-18, on two cores
  that other jobs shared (load average 8.5 to 9.6 on eight cores); the seven, 24 s on two cores
  shared the same way (at commit 55dee88, with `tests/test_em_case.py`: 71 s for both files). The
  thirty and the control took 45.2 to 47.0 s wall (44.9 to 45.7 s of CPU) in three runs of
  `taskset -c 6 python3 -m pytest -q -p no:cacheprovider tests/test_worst_of_case.py` at commit
  f318d61 on 2026-12-18, on one core (load average 0.8 to 1.4 on eight cores).
- The test suite runs the line-step case (`tests/test_linestep_case.py`): the two patches of the
  shared case "c-linestep: the line step's figure is the larger of its two edges, tested both
  ways" (the figure from the smaller edge; from the rising edge alone), kept byte for byte in
  `tests/fixtures/c-linestep/` and written again at today's lines with the same bugs
  (`tests/cases/c-linestep/`, whose README says what changed), each applied to its own copy where
  the tests of `tests/test_line_step.py` named for it must fail, with a control copy where they
  pass. The file took 3.3 to 3.4 s wall (5.1 to 5.3 s of CPU) in three runs of `taskset -c 4,5
  python3 -m pytest -q -p no:cacheprovider tests/test_linestep_case.py` at commit 80e5f86 on
  2026-12-18 (load average 3.7 on eight cores).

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
  (1120 tests, the slow ones with them) passed. That check was made before the bandgap was
  registered (the second block, above, with its design targets and its two faults); since then
  ldo_core's netlist comes from the subcircuit writer both blocks share, byte for byte the golden
  netlist (`tests/test_golden.py`).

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

- KLayout 0.30.8 crashed in the kit's DRC (2026-12-17, sg13g2_maximal deck, two threads, exit
  11, a segmentation fault in a deep-mode worker thread) on ldo_core's GDS, byte for byte the same
  as GDS on which the deck ran clean before and after: once in the 17 runs of the registry's
  three sign-offs, and again in the clean-clone CI run of commit 6c7867e. The DRC step failed as it
  must (no merged report, the log not reaching its end). Since commit 55e81d9 the deck runs with
  one thread (`abrail/flows/drc.py`, THREADS): no worker threads, no race; the full deck on
  ldo_core took 38 s on one core.

No package was substituted: every package the project imports is served as named.
