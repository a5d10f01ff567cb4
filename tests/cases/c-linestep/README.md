# The line-step case, at today's lines

The two patches of the shared case "c-linestep: the line step's figure is the larger of its two
edges, tested both ways" (kept as they came in `tests/fixtures/c-linestep/`), each a deliberate
test bug. Neither applies as given any more: both changed the one line of
`abrail/sim/characterize.py` that took the figure by an inline `max` over the two edges, and the
figure is now picked by `abrail.sim.measure.larger_edge` and carries the edge it came from
(commit "Line step: the figure carries the edge it came from, and its second reading is held
against it"). Each is written again at today's lines with the same bug and the same first two
lines:

- `edge_min.patch`: `larger_edge` takes the edge of the smaller deviation (the shared patch took
  `min` over the deviations at the reader's line);
- `rise_only.patch`: the reader takes the rising edge whatever the deviations (the shared patch
  added the rising edge's deviation alone at the same line).

`tests/test_linestep_case.py` applies each to its own copy, where the tests it names
(`tests/test_line_step.py`) must fail, and holds that the shared files are kept byte for byte.
