# Working on abrail

House rules that every change keeps. The specification ("Capless LDO specification", in
`../shared/spec/`) is the authority; `../shared/INDEX.md` lists every shared document and
`../shared/kit-notes.md` the measured facts about the kit and the tools.

## Layout of the code
- `abrail/devices.py`: typed kit devices; each writes its ngspice line, its CDL line and its PCell call.
- `abrail/blocks/<block>.py`: one module a block: `NAME`, `PINS`, a frozen `XxxParams`, `devices()`,
  `placement()` (or `placement = None` while it has no layout), `block()` once it has a layout, and
  `netlist()`, from that one source.
- `abrail/blocks/registry.py`: the registry of blocks, in the order `signoff` takes them. A block is
  plugged in by its module and one `BlockEntry`: name, title, module, its flow steps (step name ->
  callable of the block's name), the ordered tuple of steps `signoff` runs for it, its report
  (build folder -> `BlockOutcome`, `abrail/blocks/outcome.py`: ok, problems, the rows and design
  targets judged on it, the catalogue items its run proves built, its rows' status over the full
  grid) and its design targets. An entry checks itself and its module when it is made; `get()` of an
  unknown name lists every registered block.
- `abrail/blocks/ldo_core_flow.py`: ldo_core's steps (netlist, sim, corners, mc, gds, drc, lvs,
  pex, pexsim, verdict, record, golden, full); `abrail/steps.py`: what every block's steps share
  (`build/<block>/`, `FlowError`, the workers, the sim record and its plan, the faults step).
- `abrail/blocks/bandgap.py` (the block, its equation as code, its trim step),
  `abrail/blocks/bandgap_benches.py` (its benches over its 45 corners, the figures and their second
  readings, the design run in code), `abrail/blocks/bandgap_second.py` (the second wave: a deck of
  its own where each figure is least and greatest, its readers and each agreement, and what reads
  each figure again, `SECOND_OF`), `abrail/blocks/bandgap_flow.py` (its steps: netlist, design,
  sim, mc, faults; its design targets; its report), `abrail/analysis/bandgap_design.py` (R1/R0 and
  the VREF tap from the equation), `abrail/sim/reference.py` (the decks and readers of a voltage
  reference). `reference.py` is not among the files whose hash the full-run record of ldo_core
  holds (`grid.BENCH_SOURCES`): a change there asks for no new full run of ldo_core.
- `abrail/targets.py`: the project's design targets (a figure of a block that is no row of the
  specification, with its limit derived from a row and the arithmetic written in code), judged
  over a block's sim records with the verdict's worst-of, and their table.
- `abrail/sim/`: corners and conditions as types (`corners.py`), the benches as ngspice decks
  (`benches.py`), the runner and parser (`ngspice.py`), the readers of figures (`measure.py`) and
  the characterisation over conditions with its cross-checks (`characterize.py`).
- `abrail/sim/corner_probe.py`: the corner probe: the `.lib` lines a deck loads, each simulated beside
  small devices of its library, and the kit section its figures identify; `abrail/corner_decks.py`:
  every deck the plans of every registered block and the full grid write, judged corner by corner
  (`make corner-probe`; `tests/test_corner_decks.py` runs it on a control copy and on planted copies);
  `abrail/sim/temperature_probe.py`: each deck's temperature program, run in ngspice and held to the
  temperatures the deck names. None is among `grid.BENCH_SOURCES`.
- `abrail/analysis/`: the hand analysis (`hand.py`, with the fits of its poles and zero to what ngspice
  measures) and the design of C2 (`compensation.py`); `abrail/sim/hand_benches.py`: the bench that
  holds the hand analysis's poles and zero (the feedback admittance into the held gate, on a copy of
  the netlist with the gate as a pin; not among the files the full-run record hashes).
- `abrail/layout/`: placement, routing, ties, pins, GDS, CDL, LEF; rule values read from the kit.
- `abrail/flows/`: runner and parser, kept apart, for the kit's DRC, the kit's LVS, Magic's extraction and OpenROAD's LEF reader (`lef_pins.py`: each pin's USE as a placing tool reads it);
  `abrail/flows/drc_deck.py` reads the kit's DRC deck as text (the files `run_drc.py` runs, every
  rule table they write at the deck's default switches, the switch that leaves each out, and what
  the main deck logs of its switches), against which `drc.py`'s parser, the report and the faults
  step hold a run: a run of part of the deck fails;
  `abrail/flows/magic_ext.py` reads Magic's `.ext` and `.res.ext`, from which `pex.py` writes the
  capacitors again (extresist's own netlist turns couplings into capacitance to ground) and takes
  the resistor network's quick nodes out.
  `abrail/flows/current_density.py`: reader and solver of the current-density and IR-drop gate;
  `abrail/flows/ir_check.py`: its second reading (KLayout's net on a grid of its own, solved by ngspice); `abrail/sim/terminal_currents.py`:
  its device terminal currents; `abrail/kitdoc.py`: the figures it reads from the kit's process
  specification (PDF) and tech LEF.
- `abrail/spec.py`, `abrail/data/spec_table.json`: the specification table as data, checked against the text.
- `abrail/verdict.py`, `abrail/unmet.py`, `abrail/report.py`: the verdict, the one unmet list, the report
  (ldo_core's part, `report_ldo_core`, and the project's part over every block of a run,
  `print_project`).
- `abrail/faults.py`, `tests/cases/faults/*.patch`: the fixed list of planted faults, each planted in a
  block (ldo_core unless it names another); its steps run with `--block`, and the control runs
  the steps of every block that has a fault in the run: the block's own sign-off records where
  their stamps stand for those steps, else a copy without a patch.
- `abrail/stamps.py`: the stamp every flow step leaves when it succeeds (its options, the hash of
  the sources it ran from, the hash of each file of `build/<block>/` it started from and wrote),
  from which the faults step tells whether the sign-off's records are today's and whole.
- `abrail/grid.py`: the full binding grid (`make full`), its two passes and the committed record
  `abrail/data/full_run.json`, from which alone a row is recorded as met.
- `abrail/bench.py`: any regulator netlist on the same benches through a map from roles to ports.
- `abrail/flow.py`, `Makefile`: one step a target for any registered block (`--block`, `BLOCK=`; ldo_core
  unless given), each reading what the step before wrote under `build/<block>/`; `signoff` runs a
  block's sign-off steps in order, or every block's without `--block`, then the reports and the
  project's section.

## Rules
- CI (`.ci/run`) ends within 60 minutes on two cores (the specification's CI paragraph): it measures
  its own wall time and fails past 3600 s (`.ci/check_time`). Time it on a clean clone with an empty
  HOME, pinned to two cores (`taskset -c 0,1`), and write the run into README's "How long CI takes";
  no gate, bench, condition or planted fault is dropped to save time.
- A limit is the specification's and never changes; rows are data in `abrail/data/spec_table.json`.
  A design target (`abrail/targets.py`) is the project's own limit on a block's figure, never called
  the specification's: it names the row it derives from and carries its arithmetic, with the figures
  and the runs they come from; one not met stands in the unmet list and blocks a release.
- A check that cannot run fails: a missing tool, file or report section, an unparsed line, a crash
  or a time-out is never a pass, a zero or a silent skip. Each gate has a test that removes or
  garbles its input.
- Every gate has a case just past its limit on each side, and a case where one condition of several
  fails; every worst-of value has a test on unequal inputs in both orders.
- A planted fault is a patch in `tests/cases/faults/` whose first lines say it is a deliberate test
  bug; it is applied to a copy by `abrail.faults`, never switched on in the product. A design is
  never made weaker so that a fault gets caught. Each fault names the evidence its gate must
  report (the row, the LVS device, net or pin, the DRC rule), a control copy without a patch
  passes the same gate in the same run, and a fault that LVS alone must catch is also shown to
  pass DRC and the binding rows. A new patch is written against today's sources and applies
  without an offset. The sign-off's own records stand as the control only when the stamps of
  every step the control runs show one run of today's sources, each step started from the files
  the step before wrote, with at least the control's bench families; a copy may read a run of
  the sign-off again only where its deck is byte for byte the copy's own but for the path of a
  netlist whose bytes are the same (never across different inputs).
- Same sources, same bytes: views carry no time stamp, nothing takes its order from a set or a
  hash, and Magic runs with every input of its process pinned (`abrail.flows.pex`), so two
  extractions of one GDS are identical (`tests/test_determinism.py`).
- A record of a gate (drc.json, lvs.json, pex.json, faults.json) is checked whole by the report:
  an empty or partial record is a failure, never a pass.
- No ideal element stays in a block; benches may put them around it.
- Commit sources, small views, golden text and short reports; never GDS, waveforms, extraction
  output or logs (`.gitignore`). Golden netlists and LEF change only through `make golden`.
- A file a tool wrote (ngspice, Magic) that a test reads lives in `tests/fixtures/`, with one line
  in its README on how it was made (call, commit, date); test inputs the project writes itself
  live in `tests/cases/`.
- Cite a document by title and section, never by file name. Name no process or kit that is not on
  the machine (a wrong-kit test passes the made-up name `nokit`).
- Reports and docs say what was run and what was not, and each figure names the run that made it.
- Met means met over the grid: a binding row goes into `abrail/data/met_rows.json` only from a
  full-grid run (`make full`, then `make record`) whose record names its commit, was made on a
  clean tree, and read today's netlists and today's bench code (their hashes are in the record).
  A change to the block or to `abrail/sim/` therefore asks for a new full run; until then the
  unmet list keeps every binding row, saying why. A change to the readers alone may read the last
  run again (`make full REREAD=<run>`): each stored deck must be today's deck byte for byte, and
  what the run lacks is run.
- Every deck that names a corner simulates that corner's section of each corner library, read by
  simulation (`abrail.corner_decks`). A deck writer or a block added, or a card that may choose a
  model added to a deck, must be one the probe reads: `tests/test_corner_decks.py` fails otherwise.
- Every deck names the temperatures its analyses run at (`Deck.temps_c`, from its condition, never
  from its own text), and every run is held to them by ngspice's own report of each analysis
  (`abrail.sim.ngspice.temperature_problems`); a command or card that sets a temperature must be
  one the temperature probe reads (`abrail.sim.temperature_probe`).
- Every bench takes its condition's VIN, and every transient edge spans at least
  `benches.POINTS_PER_EDGE` of its largest steps (`tests/test_grid.py` holds both).
- A loop is judged at every unity crossing, each margin wrapped to (-180°, 180°], and its
  stability is read twice: the Nyquist count of Tian's loop gain and the closed loop's response to
  a kick. The planted analytic loops in `tests/cases/loops/` must give their known answers.
- A row with a second reading (`report.SECOND_READINGS`) is met only when its worst figure has
  that reading at its condition, agreeing; a figure read once there leaves the row undecided. A
  design target names its figure's second readings (`DesignTarget.second`) and is judged alike;
  a figure the bandgap prints without its second reading is printed undecided and listed.
  `abrail.bench` judges a figure only where the output sits in its window (the regulator's
  stated one, or the specification's output row); elsewhere every row there is undecided.
- A figure that is the greatest or least over parts of one run (ldo_core's line step over VIN's
  two edges) is picked by one small function tested in both orders, carries the part it came from,
  and its second reading is held against it on the value and on the part (`line_step`,
  `line_step_edge`), not only part by part. Where the parts lie no further apart, in either
  reading, than the two readings of one part differ, the part is undecided (`CrossCheck.undecided`:
  it neither agrees nor disagrees; the report prints it UNDECIDED and, where the figure is worst,
  lists it as a missing second reading): never decided by chance, and no tolerance moved to decide it.
- Simulations: one ngspice thread a run (`set num_threads=1` beside the kit's `.spiceinit`), one
  run folder a worker, fixed seeds, limits by count: every deck states itl1, itl2 and itl4, and a
  transient deck declares the most time points it may take (`Deck.max_tran_points`); the
  watchdog in seconds is a hang guard only.
- A bench converges on every ordering of the same extracted network (Magic's own order is now
  pinned, but the next kit or tool version may write another): a deck that converges on one
  ordering and stops on another is a broken deck, fixed in the deck, never by sorting the netlist.
