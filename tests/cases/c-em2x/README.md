# The factor-2 case of the current-density step, at today's lines

The shared case "c-em2x: the current-density step's second reading must catch a factor of 2":
its patch doubles the solver's drop of the pass device before the second reading compares it.
The second reading was written anew (commit b8ae0fc: KLayout's net on a grid of its own, solved
by ngspice, in place of Magic's extraction), so the patch is written again at today's lines with
the same bug; its first lines say it is compared "with the grid" where the shared patch said
"with ngspice on Magic's extraction". `tests/test_em_case.py` runs the em step on a copy before
and after applying it: it must pass, then fail on the pass device's drop on VIN and VOUT.
