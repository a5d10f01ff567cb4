<!-- Deliberate test input: a copy of the specification's text with one binding row removed (load regulation); the spec checks must reject it. -->
The problem: our PLL group needs a quiet on-chip supply for its VCO and charge pump on IHP SG13G2, with no off-chip capacitor, and we have no regulator we can trust on this process. Today we bench-test vendor-style LDOs in other nodes and guess. We want a capless LDO built on the two-stage scheme in the reference paper: a folded-cascode error amplifier driving a PMOS pass device, with stability set by a voltage-controlled current source that injects sC2·vout into the folded node. That zero replaces any reliance on output-capacitor ESR. It sits on one test chip tile with trim, an analog test mux and pads, plus a written measurement plan.

What we want first is abrail, a typed Python generator. Its dataclasses describe devices, trim ranges and placement, and from them it writes the ngspice netlists, the GDS (through klayout.db, using the SG13_dev PCells) and the LEF. It regulates 3.3 V down to 1.2 V with sg13_hv_pmos as the pass device and sg13_hv devices in the amplifier. The output capacitor is about 50 pF of cap_cmim, and the reference is an npn13G2 bandgap with CMOS bias. The hand analysis runs as code and is checked against ngspice .ac: loop gain A0, the poles wp1 and wp2, the zero wZ = 1/(R2·C2), and the low-frequency PSR ≈ 1/(A·β). The paper's 0.18 pF value for C2 is recomputed for our own sizes, never copied. Rebuild the bandgap expression Vref = VBE + 2VT(R1/R0)ln(mn) as well. Trim works in two places, a 4-bit bandgap resistor trim and a 4-bit divider trim. A Python routine picks the codes from a single room-temperature reading and then proves the spread across corners. The tile also carries a 5-stage current-starved ring VCO on sg13_lv devices as the regulator's real load, and it reports supply-ripple-to-frequency sensitivity. The trim register is synthesised with Yosys to sg13g2_stdcell. Kit pad cells are instantiated by reference only. Layout requirements: a common-centroid 1:8 npn array with dummies, a common-centroid input pair, and guard rings around the bandgap and the VCO, with a layout script that checks the guard rings are present.

Binding specification for the LDO, over all corners and -40 to 125 °C, with 0.1 to 10 mA load:
- Output voltage: 1.20 V ±20 mV after trim.
- PSR at 10 Hz: ≤ -50 dB.
- PSR at 100 kHz: ≤ -20 dB.
- Phase margin, measured with a loop-gain probe: ≥ 45°.
- Quiescent current including the bandgap: ≤ 100 µA.

Stretch rows: PSR at 1 MHz ≤ -20 dB, undershoot for a 1 to 5 mA step with 1 µs edges ≤ 150 mV, start-up time, integrated output noise, and area ≤ 0.12 mm².

Later: a Verilog-A LDO model compiled with OpenVAF, with its agreement against the transistor model shown, a datasheet, and then a 5 mA low-noise variant for the charge pump.

How we will know it works:
- ngspice benches cover PSR, loop gain, line and load steps, start-up, noise and trim sweeps. They load the kit's .spiceinit with PDK=ihp-sg13g2 and draw corners from cornerMOShv, cornerMOSlv, cornerHBT, cornerRES and cornerCAP.lib. CI runs 30 fixed-seed Monte Carlo runs and more on demand.
- The KLayout SG13G2 DRC and LVS decks pass on the whole tile, and the extracted netlist is re-simulated.
- These patches, applied to a copy, must fail:
  - C2 cut to a tenth (phase margin).
  - The folded-cascode device shorted (PSR at 10 Hz).
  - The npn ratio set to 1:1 (output voltage).
  - Two trim decoder bits swapped (trim sweep).
  - The divider tap opened in layout (LVS).
  - A guard ring removed (layout check).

Keep test inputs that the project writes itself in tests/cases/, and files taken from elsewhere in tests/fixtures/.

CI must run this check on every landing: ngspice runs the short form of every test bench and a script holds each measured figure against the specification table at typical and at least two extreme corners, plus a short fixed-seed Monte Carlo where matching matters; every row of this brief's table stays. A binding row not yet met stands in one list that CI prints, no release is cut while it holds a row, and a row once met fails CI when missed; a row marked stretch is measured and printed, and gates nothing. No limit is ever revised. A row that analysis and three recorded attempts show out of reach stays printed as unmet, with the best figure reached; only such a row may stand at a release, named in its notes. The central block is laid out whole; each layout has zero errors on the kit's full DRC deck (density and fill only on a finished tile), matches its schematic in LVS with pins and device sizes (no property errors, no black box of own cells), and meets its figures after parasitic extraction; memories also pass a transistor-level write-and-read pattern test on an array of at most 16x16 or a trimmed one. CI also plants faults (a key device mis-sized, a net shorted or opened in the layout, a spacing cut), fails unless the specification, LVS and DRC checks catch them, and ends within 60 minutes. Every gate has a case just past its limit, for each side and kind, that must fail, and a test compares SDC, derates, limits and corner-RC pairs with the spec's values. Each reported figure and Liberty entry type is compared with an independent simulation tightly enough to catch a factor of 2, a swapped edge or sense, and min for max. Name no process or kit that isn't on this machine, in tests either: a test of a wrong kit name passes the made-up name nokit. For each check over several corners, ports, clocks or layers, plant one case in which a single item fails while the rest pass, once for each side of the limit and each term of the verdict, just past the limit. A bug planted in the project's code is a patch that the test applies to a copy, never a switch in the product. Each such patch says in its first lines that it is a deliberate test bug, and its comments claim nothing false. A design is never made weaker so that a fault gets caught. CI also damages a copy in two more ways, and LVS alone must fail each: one device's W or L just past the setup's tolerance, and two ports swapped in the subcircuit line. Each worst, least or greatest value that is judged, reported or written to Liberty has a test on unequal inputs, in both orders, that fails when min and max change places. A test case that fails stays in, as a listed miss that doesn't fail CI, and is never swapped for one that passes. No file says that a person did what was done here. Nothing that gates CI is chosen by the commit's hash or count. A check that can't run fails: a missing tool, file or report section, an unparsed line, a crash, a time-out or an undecided proof is never a pass, a zero or a silent skip. Each gate has a test that removes or garbles its input and must fail. Reports, comments and docs say what was run or read and what wasn't.

Out of scope: copies of the kits' own macros or bitcells; other foundries' processes; commercial EDA tools; board-level or discrete circuits; a circuit simulator as the product; committed GDS, waveforms or extraction files; web pages and servers.

Only what lands in the project serves us. Project files cite a document by title and section, never by file name or number, and name a limit as the specification's; a check that is skipped, waived or unmet is always written down plainly. Copy the reference documents into shared/ by command, under readable names, with a one-page index; retype or summarise none of them. Where a package named here is not served, use the nearest one that is, and say so in the README.

Preferred language: Python.
