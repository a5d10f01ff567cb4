# Stored case for tests/test_hand.py

`ldo_core_short_form.json`: one real run of the ldo_core schematic (default `LdoCoreParams`) at
tt 27 C, 0.1 mA and 10 mA: the op bench's scalars (every key of `hand.op_params()`), Tian's loop
gain (frequency, real and imaginary part) and the .ac PSR at 10 Hz, with the analyse() arguments.

Written from `characterize(dut, p.bench_setup(), short_form_conditions(), root,
device_params=hand.op_params())`: `ch.op_values[label]`, `ch.loop_gain[label]` and the
`psr_10hz` reading. Rewrite it when op_params() gains a key (test_every_op_param_is_in_the_stored_case
says so) or when the block changes enough that the stored loop is no longer ldo_core's.
