# The worst-of case, at today's lines

The seven patches of the shared case "c-worstof: each worst, least or greatest value has a test
in both orders", each a deliberate test bug that makes one worst-of pick the other end (or read a
span end to end). None applies as given any more: the worst-ofs they change moved into small
functions (commit 64ed4e1 for the current-density gate, b07ddb8 for the bandgap's readers), the
solver's pieces were cut at every corner of their shape, and the second reading of the
current-density gate was written anew on a grid of its own (commit b8ae0fc). Each is written
again at today's lines with the same bug and the same first two lines, but for ir_magic_drop,
whose bug is now at the grid's contacts (the second reading no longer reads Magic's fingers): its
first line says "contact" where the shared patch said "finger".
`tests/test_worst_of_case.py` applies each to its own copy, where the tests it names must fail.
