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

## The audit of every other worst-of

The specification's CI paragraph: "Each worst, least or greatest value that is judged, reported or
written to Liberty has a test on unequal inputs, in both orders, that fails when min and max
change places." The seven patches above were the sites the shared case named. Every other pick of
`abrail/` was looked for, at the sources of commit 38669eb ("Merge the line step's figure with the
edge it came from ..."): each `max`, `min`, `np.max`, `np.min`, `np.maximum`, `np.minimum`,
`argmax`, `argmin`, end of a sorted list, first or last item taken as an extreme, and loop that keeps
the worse of two, in every module.

How coverage was shown. Each pick was changed in a copy of the sources (`abrail.faults.copy_sources`,
the one line edited there): `min` for `max` and back, a comparison's sense flipped, a sorted list's
end taken from the other end, and, where the test looked as if it held one order only, the first or
the last item taken instead of the extreme. The candidate test files ran on that copy (`-m "not
slow"`, one core). A test is named below only where it failed on the changed copy and passed on the
copy without a change; the tests that need git, which a copy has not (`tests/test_faults.py`'s
patch tests, `tests/test_em_case.py`'s), count for nothing. The scratch script that made the copies
is not kept: the patches of this case are the standing proof, and CI runs them.

Kinds: *judged* (held against a limit, or a gate that refuses a run), *reported* (printed, or
written to a record), *decides* (chooses what runs, what is drawn or what is written), *neither*
(listed with why). "Patch" names this case's patch for the site (shared: one of the seven above);
every site that had no test on unequal inputs in both orders got one, and a patch that
`tests/test_worst_of_case.py` applies to its own copy, where that test must fail. For a site whose
test held one order only, the patch is the one-sided pick that the old test let through.

| site | picks | kind | test that fails on the swap (shown) | patch | note |
|---|---|---|---|---|---|
| sim/measure.py: `_steps_deg` | largest turn of T between two points | judged | `test_measure.py::test_a_sweep_too_coarse_for_the_angle_on_each_side` (+1 more) | — |  |
| sim/measure.py: `_steps_deg` | larger of the step's two ends of \|T\| against the angle floor | judged | `test_measure.py::test_the_angle_is_followed_only_where_the_loop_gain_reaches_the_floor` | sweep_floor_later_end | the test held the later end only; now both |
| sim/measure.py: `loop_margins` (`followed`) | larger end of \|T\| where a step is not followed | judged | no test failed | — | no test can fail: a step over 90° with either end at the floor is refused first by `_steps_deg`, whose pick is the same and is tested (row above); the swap changes no result |
| sim/measure.py: `loop_margins` | least phase margin over the crossings | judged | `test_worst_of.py::test_loop_margins_judge_the_least_margin_at_its_own_crossing_in_either_order`, `test_measure.py::test_least_margin_over_several_crossings_is_judged` (+1 more) | — |  |
| sim/measure.py: `loop_margins` | lower end of a step, to find a crossing of the negative axis | judged | `test_worst_of.py::test_loop_margins_judge_the_least_margin_at_its_own_crossing_in_either_order`, `test_worst_of.py::test_a_real_axis_crossing_outside_the_unit_circle_is_no_gain_margin_in_either_order` (+2 more) | — |  |
| sim/measure.py: `loop_margins` | least gain margin | reported | `test_worst_of.py::test_loop_margins_judge_the_least_margin_at_its_own_crossing_in_either_order` (+1 more) | — |  |
| sim/measure.py: `loop_margins` | greatest sensitivity (nearest approach to −1) | reported | `test_worst_of.py::test_the_sensitivity_peak_is_the_nearest_approach_to_minus_one_in_either_order` (+2 more) | — |  |
| sim/measure.py: `encirclements` | nearer of 0° and 180° at the low end | judged | `test_bench_known.py::test_the_phase_margin_is_the_known_one_on_both_readings`, `test_bench_known.py::test_a_loop_just_either_side_of_the_limit` (+11 more) | — |  |
| sim/measure.py: `undershoot_v` | lowest point in the window | judged | `test_measure.py::test_the_undershoot_is_its_deepest_point_and_its_time_in_either_order` (+3 more) | — |  |
| sim/measure.py: `peak_deviation_v` | greatest deviation | judged | `test_measure.py::test_peak_deviation_is_a_magnitude_either_way`, `test_measure.py::test_the_peak_deviation_is_the_larger_of_either_sense_and_its_time` (+2 more) | — |  |
| sim/measure.py: `peak_deviation_v` | time of the greatest deviation | judged | `test_measure.py::test_the_peak_deviation_is_the_larger_of_either_sense_and_its_time` (+1 more) | — |  |
| sim/measure.py: `settled_from_crossings` | last crossing into the band | judged | `test_characterize_toy.py::test_every_cross_check_agrees_on_the_toy`, `test_measure.py::test_the_second_settling_reader_interpolates_the_last_crossing` | — |  |
| sim/measure.py: `settling_time_s` | last sample outside the band | judged | `test_worst_of.py::test_settling_time_is_after_the_last_excursion_not_the_largest` (+4 more) | — |  |
| sim/measure.py: `_half_swings` | crest of each swing | decides | `test_measure.py::test_a_fast_swing_is_judged_by_its_crest_wherever_in_the_swing_it_lies` | kick_swing_crest | decides which swings must hold 20 points a period |
| sim/measure.py: `kick_response` | fewest points in a quarter of the record | judged | `test_measure.py::test_a_quarter_with_too_few_points_is_refused_whichever_it_is` | kick_quarter_points |  |
| sim/measure.py: `kick_response` | peak of each quarter (E, M, L) | judged | `test_worst_of.py::test_the_kick_reads_each_window_at_its_largest_whenever_it_comes`, `test_measure.py::test_the_slowest_swing_must_fit_a_quarter_on_each_side` (+5 more) | — |  |
| sim/measure.py: `kick_response` | the record's largest value (its resolution) | judged | `test_measure.py::test_the_kicks_floor_is_read_against_the_records_largest_value_wherever_it_lies` | kick_resolution |  |
| sim/measure.py: `kick_response` | slowest swing | judged | `test_measure.py::test_the_slowest_swing_must_fit_a_quarter_on_each_side`, `test_measure.py::test_the_slowest_swing_is_held_to_a_quarter_wherever_it_comes` | kick_slowest_first | the test had two swings of one length; now a slow one first and last |
| sim/measure.py: `kick_response` | fastest swing read at its crest | judged | `test_measure.py::test_the_fastest_swing_read_at_its_crest_is_held_wherever_it_comes` (+1 more) | kick_fastest_last | the test had the fast swings last; now first and last |
| sim/measure.py: `larger_edge`, `edge_at` | the line step's larger edge; the edge a time lies on | judged | `test_line_step.py::test_the_larger_edge_is_picked_in_either_order`, `test_line_step.py::test_the_line_step_reader_gives_the_larger_edge_and_names_it_in_either_order` (+5 more) | — | the line step's own change (case c-linestep); listed, not edited here |
| sim/measure.py: `_settled_before`, `kick_response` | span before the step (`np.ptp`) | judged | — | — | a span: no min and max to change places; an output drifting either way is tested (`test_worst_of.py::test_an_output_drifting_either_way_before_its_step_is_undecided`) |
| sim/characterize.py: `CrossCheck.difference` | larger reading as a relative agreement's denominator | judged | `test_cross_check_edges.py::test_just_inside_the_agreement_the_row_is_judged_on_its_figure` | — |  |
| sim/characterize.py: `edge_undecided` | largest gap of two readings of an edge, the larger edge's resolution, each reading's span of edges | judged | `test_line_step.py::test_edges_close_in_either_reading_leave_the_edge_undecided`, `test_line_step.py::test_an_undecided_edge_neither_agrees_nor_disagrees_and_leaves_the_figure_undecided` (+7 more); on the swap of the resolution, `test_line_step.py::test_the_resolution_is_a_part_of_the_largest_deviation_read` (added after the audit) | `line_step_resolution_least.patch` | the line step's own change |
| sim/characterize.py: `_read_regulation` | the sweep point nearest a load | neither | — | — | finds a point, then refuses one not exactly at the load |
| sim/benches.py: `least_points_per_edge` | fewest steps over a PWL's edges | judged | `test_grid.py::test_the_shortest_edge_of_a_source_is_seen_wherever_it_comes` (+1 more) | edge_pwl_last_only | the test had one edge; now two, the short one first and last |
| sim/benches.py: `least_points_per_edge` | fewest steps over a PULSE's rise and fall | judged | `test_grid.py::test_the_shortest_edge_of_a_source_is_seen_wherever_it_comes` (+1 more) | edge_pulse_rise_only | the test had the short rise only; now the short fall too |
| sim/benches.py: `kick_timing` | slowest and fastest unity crossing | decides | `test_bench_limits.py::test_a_slow_loop_gets_a_record_of_its_own_periods_and_a_fast_one_a_short_edge` | — |  |
| sim/benches.py: `kick_timing` | record at least the base one; edge the shorter of two bounds | decides | `test_bench_limits.py::test_a_loop_crossing_inside_the_band_is_kicked_at_todays_times`, `test_bench_limits.py::test_every_kick_resolves_its_edges_and_bounds_its_points` (+1 more) | — |  |
| sim/benches.py: bias source | `min(time/ramp, 1)`, `max(v, 0)` in a B-source's expression | neither | — | — | clips a source's waveform in the deck |
| verdict.py: `badness` | worst for each sense (≤, ≥, window) | judged | `test_faults.py::test_the_worst_figure_in_either_order`, `test_targets.py::test_the_worst_of_unequal_figures_in_either_order` (+21 more) | — |  |
| verdict.py: `worst_measurement` | worst measurement (also every design target's, targets.py) | judged | `test_targets.py::test_the_worst_of_unequal_figures_in_either_order`, `test_targets.py::test_each_condition_outside_carries_its_worst_figure_there_in_either_order` (+20 more) | — |  |
| verdict.py: `margin` | nearer bound | reported | `test_targets.py::test_the_worst_of_unequal_figures_in_either_order`, `test_worst_of.py::test_window_worst_is_the_farthest_from_nominal_on_either_side_in_either_order` (+2 more) | — |  |
| verdict.py: `format_columns`, unmet.py: `format_unmet` | column widths | neither | — | — | formatting |
| report.py: `hand_misses` | smallest and largest gap of a hand-analysis miss | reported | `test_worst_of.py::test_a_hand_miss_is_printed_from_its_smallest_to_its_largest_gap_in_either_order` | hand_miss_swap | caught before only by a test of the catalogue's text |
| report.py: `em_lines` | a net's worst drop, printed | reported | `test_current_density.py::test_the_printed_worst_drop_is_the_largest_in_either_order` | — |  |
| report.py: `area_unconfirmed` | larger of the two area readings as the denominator | judged | `test_worst_of.py::test_the_areas_two_readings_are_held_against_the_larger_in_either_order` | area_min |  |
| report.py: `spread` | least and greatest over the seeds | reported | `test_bandgap.py::test_spread_in_either_order`, `test_report.py::test_worst_reading_and_spread_in_either_order` | — |  |
| report.py: `worst_reading` | worst of each other figure, printed and kept in the full-run record | reported | `test_grid.py::test_the_worst_condition_of_each_row_in_either_order`, `test_report.py::test_worst_reading_and_spread_in_either_order` (+1 more) | — |  |
| report.py: `OTHER_FIGURES`, `FULL_RUN_OTHER_FIGURES` | which way each other figure is worse (ten entries) | reported | `test_worst_of.py::test_the_report_prints_each_other_figure_at_its_worst_in_either_order` | — | each entry flipped in turn |
| report.py: `project_rows` | a row over blocks: the first block that has not done it | judged | `test_registry.py::test_the_projects_rows_come_from_every_block_that_measured_them` | — |  |
| report.py: `project_rows` | a row's status over the grid: the first block's among those not met | neither | no test failed | — | not a worst-of: every status it chooses among is a miss, and the row is not met either way; no test tells the first block's from the last's |
| kitdoc.py: `read_process_spec` | longest unit prefix a name begins with | neither | no test failed | — | no prefix begins another, so one prefix matches each name and the order changes nothing |
| grid.py: `OTHER_WORST` | least gain margin, greatest sensitivity: where pass two runs | decides | `test_grid.py::test_the_worst_condition_of_each_row_in_either_order` | — |  |
| faults.py: `worst_figure` | worst figure of a planted fault's row | reported | `test_faults.py::test_the_worst_figure_in_either_order` | — |  |
| kit.py: `stdcell_supplies` | lower of a logic corner's two Liberty supplies | decides | `test_bandgap.py::test_a_corners_logic_supply_is_the_lower_of_its_two_liberty_files_in_either_order` (+2 more) | stdcell_first | the kit's files list the lower first; now a folder where one corner lists the higher first |
| devices.py: `MimCap` | shorter side against the kit's minimum | judged | `test_worst_of.py::test_a_mim_side_below_the_kit_minimum_is_refused_on_either_side` | — |  |
| layout/kit.py: `ViaRule` | smaller of size and space; smaller enclosure | judged | `test_worst_of.py::test_a_via_rule_below_its_bound_is_refused_on_either_side_of_each_pair` | via_guard_size, via_guard_enc |  |
| layout/kit.py: `via_rules` | stricter of each pair of the kit's via rules (six picks) | decides | `test_worst_of.py::test_via_rules_take_the_stricter_of_two_rules_in_either_order` (+1 more) | — |  |
| analysis/compensation.py: `c2_for_zero` | least of C2's design terms against zero | judged | `test_compensation.py::test_nonpositive_terms_are_refused` | — |  |
| blocks/bandgap.py: `BandgapParams` | least resistor units | judged | `test_worst_of.py::test_a_bandgap_resistor_without_a_unit_is_refused_whichever_it_is` | bg_units_guard |  |
| analysis/hand.py: `tap_time_constant` | nearer and farther of a node and the tap | judged | `test_worst_of.py::test_the_tap_time_constant_matches_a_nodal_solve_with_the_tap_either_side`, `test_worst_of.py::test_each_zero_is_the_lower_of_two_roots_whichever_numpy_lists_first` (+2 more) | — |  |
| analysis/hand.py: `HandLoop.loop_zero` | lower root of the numerator | judged | `test_worst_of.py::test_each_zero_is_the_lower_of_two_roots_whichever_numpy_lists_first` (+2 more) | hand_zero_last | numpy lists the higher root first; now both orders |
| analysis/hand.py: `HandLoop.dominant_pole_hz` | lower pole | judged | `test_worst_of.py::test_the_dominant_pole_is_the_lower_of_the_two_whichever_is_listed_first` | — |  |
| analysis/hand.py: `fit_zero` | lower fitted zero | judged | `test_worst_of.py::test_each_zero_is_the_lower_of_two_roots_whichever_numpy_lists_first` (+3 more) | hand_fit_zero_last | numpy lists the higher root first; now both orders |
| analysis/hand.py: `_sim_f3db` | first point 3 dB down | judged | `test_hand.py::test_true_values_agree_at_every_stored_condition`, `test_hand.py::test_the_item_is_struck_only_when_every_term_is_compared` | — |  |
| analysis/hand.py: `compare` | larger of the two ratios | judged | `test_worst_of.py::test_a_dominant_pole_off_by_the_ratio_tolerance_either_way` (+1 more) | — |  |
| analysis/hand.py: `analyse` | `max(2, segments)` | neither | — | — | a floor on the divider's segment count |
| analysis/bandgap_design.py: `divider_for` | best ratio error | decides | `test_bandgap.py::test_divider_search_hits_its_ratio_and_total` | — |  |
| analysis/bandgap_design.py: `divider_for` | fewest fine units among the best | decides | `test_bandgap.py::test_the_divider_takes_the_fewest_fine_units_among_the_best` | bg_divider_most_fine | decides the divider the design step holds the block to |
| blocks/bandgap_benches.py: `vref_figures` | VREF drift, largest less least | reported | `test_bandgap.py::test_vref_drift_is_largest_less_least_wherever_they_lie` | bg_drift (shared) |  |
| blocks/bandgap_benches.py: `npn_figures` | least and greatest npn current and VCE | judged | `test_bandgap.py::test_npn_least_and_greatest_in_either_order` | bg_ic_minmax, bg_vce_max (shared) |  |
| blocks/bandgap_benches.py: `trim_figures` | least and greatest trim step | judged | `test_bandgap.py::test_trim_steps_least_and_greatest_in_either_order` | bg_trim_min (shared) |  |
| blocks/bandgap_benches.py: `startup_points_problem` | largest count of time points | judged | `test_bandgap.py::test_startup_points_judge_the_largest_count_in_either_order` | — |  |
| blocks/bandgap_benches.py: `_read_stepped` | a seed's VREF drift, largest less least | reported | `test_bandgap_seed_box.py::test_a_seeds_drift_is_its_largest_less_its_least_wherever_they_lie` (+1 more) | bg_mc_drift | read end to end it passed: the stored seed's extremes lie at the sweep's ends |
| blocks/bandgap_benches.py: `run` (line regulation against PSR) | `max(v, 1e-12)` | neither | — | — | a floor before a logarithm |
| blocks/bandgap_flow.py: `trim_reach_steps`, `trim_step_max_v` | shorter side of the trim; smaller bound | judged | `test_bandgap.py::test_the_trims_reach_is_its_shorter_side_either_way`, `test_bandgap.py::test_the_largest_trim_step_allowed_is_the_smaller_bound_either_way` (+1 more) | — |  |
| blocks/bandgap_flow.py: `seed_box_lines` | seeds' least and greatest box TC | reported | `test_bandgap_seed_box.py::test_the_seeds_least_and_greatest_box_tc_printed_in_either_order` | — |  |
| blocks/bandgap_flow.py: `trim_cover_problems` | corners furthest each side; least reach each side | judged | `test_bandgap.py::test_trim_covers_the_spread_on_each_side`, `test_bandgap.py::test_trim_cover_reads_the_extreme_corners_in_either_order` (+1 more) | — |  |
| blocks/bandgap_flow.py: `print_figures` | least and greatest of each figure | reported | `test_bandgap.py::test_least_and_greatest_printed_in_either_order` (+1 more) | — |  |
| blocks/bandgap_second.py: `extremes` | conditions of the least and greatest (where the second wave runs) | decides | `test_bandgap_second.py::test_the_second_wave_runs_where_a_figure_is_least_and_greatest_in_either_order` (+4 more) | — |  |
| blocks/bandgap_second.py: `box_again` | sorted ends of VREF and of the temperatures | judged | `test_bandgap_second.py::test_box_tc_and_drift_again_are_largest_less_least_wherever_they_lie_in_either_order` (+2 more) | — |  |
| blocks/bandgap_second.py: `Sweep.at` | sweep's least or greatest VREF | judged | `test_bandgap_second.py::test_where_vref_is_least_and_greatest_read_in_volts_on_the_sweep_again`, `test_bandgap_second.py::test_box_tc_and_drift_again_are_largest_less_least_wherever_they_lie_in_either_order` (+1 more) | — |  |
| blocks/bandgap_second.py: `npn_again` | sorted ends of the npns' current and VCE | judged | `test_bandgap_second.py::test_the_npn_and_trim_extremes_again_in_either_order` (+1 more) | — |  |
| blocks/bandgap_second.py: `trim_again` | sorted ends of the trim steps | judged | `test_bandgap_second.py::test_the_npn_and_trim_extremes_again_in_either_order` (+1 more) | — |  |
| blocks/bandgap_second.py: `step_peak_at` | time of the largest deviation | judged | `test_bandgap_second.py::test_the_line_steps_extreme_held_to_one_edge_of_the_primarys_on_each_side` | — |  |
| blocks/bandgap_second.py: `line_step_again` | larger of crest and trough | judged | `test_bandgap_second.py::test_the_line_steps_extreme_held_to_one_edge_of_the_primarys_on_each_side` (+1 more) | — |  |
| sim/reference.py: `box_tc_ppm` | hottest less coldest temperature | reported | `test_bandgap.py::test_box_tc_spans_the_coldest_to_the_hottest_wherever_they_lie`, `test_bandgap.py::test_vref_drift_is_largest_less_least_wherever_they_lie` (+9 more) | bg_box_span | read end to end it passed: every test gave the temperatures sorted |
| sim/reference.py: `box_tc_ppm` | largest less least VREF | reported | `test_bandgap.py::test_box_tc_spans_the_coldest_to_the_hottest_wherever_they_lie`, `test_bandgap.py::test_vref_drift_is_largest_less_least_wherever_they_lie` (+5 more) | — |  |
| sim/reference.py: `box_extremes` | temperatures of the least and greatest VREF | reported | `test_bandgap_seed_box.py::test_box_extremes_in_either_order`, `test_bandgap_seed_box.py::test_a_seeds_drift_is_its_largest_less_its_least_wherever_they_lie` (+2 more) | — |  |
| sim/reference.py: `step_response_decays` | largest deviation in the first and last quarter | judged | `test_bandgap.py::test_step_response_decays_reads_from_the_final_level` | — |  |
| sim/reference.py: `stepped_temperatures`, deck step sizes | the range's ends; `min(ramp/points, cap)` | neither | — | — | bound a sweep (checked against whole steps) or choose a step size |
| sim/terminal_currents.py: `worst` | each terminal's largest current over the conditions | decides | `test_current_density.py::test_the_largest_current_of_each_terminal_in_either_order` | — |  |
| flows/current_density.py: `worst_by_layer` | largest ratio of each layer | judged | `test_current_density.py::test_worst_by_layer_in_either_order`, `test_ir_check.py::test_an_inner_corner_reads_alike_on_both` (+3 more) | — |  |
| flows/current_density.py: `NetResult.worst_drop` | a net's largest drop | judged | `test_current_density.py::test_a_nets_worst_drop_is_its_largest_in_either_order` | cd_worst_drop (shared) |  |
| flows/current_density.py: `piece_density` | larger edge on each axis, the larger axis, edge or centre | judged | `test_current_density.py::test_a_pieces_density_is_its_largest_edge_or_its_centre_in_either_order` | — |  |
| flows/current_density.py: `keep_worst` | the ten worst of each layer | reported | `test_current_density.py::test_the_kept_items_are_each_layers_worst_in_either_order` | — |  |
| flows/current_density.py: `device_drops` | a device's largest contact drop | judged | `test_current_density.py::test_a_devices_drop_is_its_contact_of_largest_drop_in_either_order` | cd_node_max (shared) |  |
| flows/current_density.py: `worst_residual` | largest residual of the solve | judged | `test_current_density.py::test_the_solves_residual_is_its_largest_in_either_order` | — |  |
| flows/current_density.py: `_touching`, `solve_net` | overlap of two intervals; `max(sum, 1e-15)` | neither | — | — | geometry; a floor of the residual's scale |
| flows/ir_check.py: `contact_drops` | a device's largest contact drop (second reading) | judged | `test_ir_check.py::test_a_device_drop_is_its_largest_contact_in_either_order` | ir_magic_drop (shared) |  |
| flows/ir_check.py: `Agreement.agrees` | smaller and larger of the two readings | judged | `test_ir_check.py::test_a_factor_in_either_reading_past_the_agreement_fails`, `test_ir_check.py::test_nil_holds_only_when_both_are_nil` (+3 more) | — |  |
| flows/ir_check.py: `_lines` | `max(1, cells)` | neither | — | — | a floor on a count of cells |
| layout/supply.py: `USE_C` | hottest temperature of the grid (the derating) | decides | `test_layout.py::test_ratings_and_resistances_come_from_the_kit` | — | a pick over a fixed tuple of the grid's temperatures; the test holds the value |
| flows/pex.py: `with_ext_capacitance` | nearest pair of pieces for a coupling | decides | `test_pex_coupling.py::test_couplings_stay_couplings_one_a_pair_of_nets`, `test_pex_coupling.py::test_a_coupling_sits_where_the_two_nets_come_nearest` (+2 more) | — |  |
| flows/pex.py: `with_ext_capacitance` | heaviest piece for the capacitance to substrate | decides | `test_pex_coupling.py::test_a_nets_capacitance_to_substrate_goes_from_its_heaviest_piece_in_either_order` (+1 more) | pex_heaviest_first | the test had the heaviest first by name; now first and last |
| flows/pex.py: `with_ext_capacitance` | least name among equals | neither | — | — | a tie broken by name |
| flows/pex.py: `lumping_bound` | farthest node; largest bound | reported | `test_pex_coupling.py::test_the_largest_bound_and_the_most_conductive_neighbour_whatever_the_order` (+1 more) | — |  |
| flows/pex.py: `reduce_network` | most conductive neighbour | decides | `test_pex_coupling.py::test_the_largest_bound_and_the_most_conductive_neighbour_whatever_the_order` (+1 more) | — |  |
| flows/pex.py: `reduce_network` | fewest neighbours first | neither | — | — | the order of elimination |
| sim/corner_probe.py: `spread` | greatest over least instance | judged | `test_corner_decks.py::test_the_spread_limits_each_side`, `test_corner_decks.py::test_the_spread_is_greatest_over_least_in_either_order` (+2 more) | — |  |
| sim/corner_probe.py: `log_distance` | greatest distance over the figures | judged | `test_corner_decks.py::test_the_distance_is_the_greatest_over_the_figures` (+2 more) | — |  |
| sim/corner_probe.py: `identify` | nearest section; least gap to another section | judged | `test_corner_decks.py::test_the_nearest_section_is_found_in_either_order`, `test_corner_decks.py::test_the_spread_limits_each_side` (+2 more) | — |  |
| layout/build.py: `_stack` | either neighbour wide; the larger gap | decides | `test_layout.py::test_a_wire_beside_a_wide_one_keeps_the_wide_spacing_on_either_side` | layout_wide_neighbour, layout_wide_gap | DRC holds the drawn result at sign-off; no quick test before |
| layout/build.py: `_check_columns` | wider of wire and via pad | judged | `test_layout.py::test_metal2_columns_keep_their_space_from_the_wider_of_wire_and_via_pad` | layout_column_need |  |
| layout/build.py: `_rise_to_pins` | shorter side of a TopMetal1 run against the slit rule | judged | `test_layout.py::test_the_load_current_has_its_own_path_to_its_pins`, `test_layout.py::test_ldo_core_supply_path_meets_the_design_target` | — |  |
| layout/tiles.py: `_supply_path` | busiest strip's current | judged | `test_golden.py::test_lef_matches_golden` | — | shown only by the golden LEF (the path's sizes move) |
| layout/tiles.py: `_supply_path` | fewest Via1 cuts and contacts over a device's strips | judged | no test failed | — | no test: the strips are drawn alike (ldo_core's pass device: 21 Via1 cuts and 29 contacts on each of its 41 strips), so least and greatest are equal; see below |
| layout/tiles.py: `_supply_path` | riser no wider than TopMetal1 without slits | judged | `test_layout.py::test_the_load_current_has_its_own_path_to_its_pins`, `test_layout.py::test_ldo_core_supply_path_meets_the_design_target` | — |  |
| layout/tiles.py, layout/draw.py | stricter of two or three kit rules for a size or a space (12 picks) | decides | `test_golden.py::test_cdl_matches_golden`, `test_golden.py::test_lef_matches_golden` (+4 more) | — | shown by the golden views or the layout tests in the kit's one order of its rules; no test swaps the rules (as the via rules' does) |
| layout/build.py, layout/draw.py, layout/tiles.py | extents of boxes, rows and tracks; `max(1, n)` counts | neither | — | — | geometry: the bounding box of what is drawn |
| steps.py, faults.py, sim/ngspice.py, sim/characterize.py | `max(1, cores)` workers, progress | neither | — | — | bound a pool |

Left without a test, and why:

- `loop_margins`'s `followed`: swapping its larger end for the smaller changes no result (a step
  over 90° with either end at the floor is refused before, by `_steps_deg`'s pick, which is
  tested in both orders), so no test can fail on it.
- `_supply_path`'s fewest Via1 cuts and fewest contacts over a device's strips: the tile draws
  every strip of a device alike (each of the 41 strips of ldo_core's pass device, the one device
  with a supply path, holds 21 Via1 cuts and 29 contacts: counted on the layout of commit
  38669eb), so the least and the greatest are equal and no test fails on the swap; a test on
  unequal strips needs a tile that draws them unequal.
- `_supply_path`'s busiest strip: shown only by the golden LEF (the supply path's sizes move), not
  by a test of the pick on its own.
- The stricter of two or three kit rules for a size or a space (`layout/tiles.py`,
  `layout/draw.py`, twelve picks): each swap is shown by the golden views or the layout tests, in
  the one order the kit gives its rules; no test hands them the rules the other way round (as the
  via rules' test does). The drawn result is held by the kit's DRC at sign-off.
- `layout/supply.py`'s `USE_C`: the hottest of the grid's fixed temperatures; the test holds the
  value (125 °C), which a pick of the last item of the tuple would give as well.
- `edge_undecided`'s resolution (`LINE_STEP_EDGE_RESOLUTION_REL` times the largest deviation over
  both readings): its swap to the least was caught by no test in the audit. Mended after it:
  `test_line_step.py::test_the_resolution_is_a_part_of_the_largest_deviation_read` (either edge the
  larger) fails on that swap, and `line_step_resolution_least.patch` plants it.

Landed after the audit's sources: `abrail/flows/drc_deck.py`, the DRC gate's reader of the kit's
deck (the merge of commit 56c5732, "Merge the DRC gate that holds a run against every rule table
of the kit's full deck ..."). Its six picks of how a rule stands in a run of the full deck were
swapped once each on the sources of that commit, with `tests/test_drc_deck.py` and
`tests/test_drc.py` run on the copy: four were caught (the worst standing of a method's call, of
a skip, of a branch and of a loop over a known collection); two were not: the best standing over
the places that write one rule (`DeckFile.rules`, `min` taken as `max`) and a loop over a
collection the reader cannot compute (`_walk`, `max(standing, SOME)` taken as `min`). Mended after
the audit: `test_drc_deck.py::test_a_rule_written_twice_stands_as_its_best_place` and
`::test_a_rule_written_under_the_layout_and_never_stands_as_allowed` (each place first and last)
fail on the first swap (`drc_rule_worst_place.patch`);
`::test_a_rule_never_run_stays_out_inside_a_loop_over_a_computed_list` fails on the second
(`drc_computed_loop_least.patch`), and `::test_a_rule_in_a_loop_over_a_computed_list_is_allowed_not_required`
holds the loop's own standing.
