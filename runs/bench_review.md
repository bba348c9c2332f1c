# Tests of the benchmark repair against the code before it

Each case of the review of the benchmark's code got a test that must fail
on the code before the repair. We showed that in two ways.

## New tests on the code before the repair

The new and changed test files of tests/ (test_measure.py, test_tables.py,
test_bench.py, test_extract.py) were copied into a checkout of e508485, the
commit that moved the benchmark's definition into
`nimbleswing/benchmark.py` and changed nothing else, and run with
`pytest -q`. 20 failed and 54 passed.

| case | tests that failed | why |
|---|---|---|
| 1, budget judged for a pair that does not work | test_budget_is_not_judged_where_the_pair_does_not_work | the sentence said "within the plan's budget" |
| 2, missing supply dropped | test_a_run_without_one_supply_of_the_cell_fails | no error was raised |
| 3, the lone bits' own clock | test_one_clock_edge_for_every_bit_at_one_offset, test_one_bisection_judges_every_bit, test_clock_times_rise_for_every_offset (3 cases) | two offsets and two bisections in the deck |
| 5, input-fed nets left out | test_nets_fed_from_the_receiver_input_move_with_its_ramp, test_a_swinging_net_with_no_supply_and_no_input_fails | no such function, and nb was held |
| 6, one load in the deck test | test_clocked_deck_bisects_each_load_before_its_run | toff_l and toff_p in the deck |
| 7, clocked offset untested | test_clock_offset_is_the_later_copy_in_both_orders (2 cases) | the offset was a table of two regions |
| 11, any swing above 0 works | test_working_needs_every_bit_and_the_swing_of_its_row, test_swing_floor_is_the_swing_row_of_each_pair, test_swing_floor_of_a_garbled_configuration_fails | 0.2399 V counted as working, and no swing floor was read |
| 1, 4 and 12 | test_budget_just_past_the_bar, test_energy_is_named_as_one_rise_and_one_fall, test_references_are_paired_by_load_in_either_order | these failed on the offset's type before reaching their own assertions, so the planted changes below show cases 4 and 12 apart; the budget's bar itself did not change |
| 13, stale extraction | test_a_netlist_left_by_an_earlier_run_fails, test_a_netlist_without_the_cell_fails | a stale or wrong netlist passed |
| 14, import circle | test_no_module_imports_one_that_imports_it_back | run on a1509b7, where it found bench, measure, bench |

## Planted changes on the repaired code

Each change below was written into a copy of the repaired tree, and only
the named test files were run on that copy. The fast tests ran on the tree
of 6fa1fb6. The first eight changes of the table ran before
test_hand_energy_is_ctot_vdd_vs_for_each_rise existed, and the divided hand
energy was run again once it did. The simulation tests ran on the tree of
4ee9b7e, each with the four cells built and extracted afresh.

| case | change | tests run | tests that failed |
|---|---|---|---|
| 7 | clock offset `max` to `min` in measure.py | test_measure, test_tables, test_bench | test_clock_offset_is_the_later_copy_in_both_orders (both orders) |
| 9 | `Charge.energy` divides by the swing | test_measure | test_hand_energy_is_ctot_vdd_vs_for_each_rise |
| 9 | `Charge.energy` divides by the swing | test_bench_sim | test_hand_energy_of_both_cells_within_a_fifth |
| 9 | `Charge.energy` doubled | test_bench_sim | test_hand_energy_of_both_cells_within_a_fifth |
| 9 | each supply's share of the energy doubled | test_bench_sim | test_lv_vddl_energy_against_c_vddl_vs, test_hand_energy_of_both_cells_within_a_fifth |
| 9 | static power doubled | test_bench_sim | test_static_power_against_an_operating_point |
| 9 | measured energy doubled | test_measure, test_tables, test_bench | test_energy_is_the_charge_less_the_static_power, test_every_supply_of_the_driver_counts |
| 9 | ramp capacitance doubled | test_measure, test_tables, test_bench | test_ramp_capacitance_drops_the_dc_current |
| 10 | far-end change between periods with `+` | test_measure, test_tables, test_bench | test_the_periodic_part_repeats, test_a_drift_between_periods_shows |
| 10 | hand-energy window ends at `(last - 1)` bits | test_measure, test_tables, test_bench | test_hand_charges_take_the_last_period, test_nets_fed_from_the_receiver_input_move_with_its_ramp |
| 10 | hand-energy window starts with `<` | test_measure, test_tables, test_bench | test_hand_charges_take_the_last_period |
| 10 | lone bits' slots `LONE - 1` | test_measure, test_tables, test_bench | test_first_bits_need_the_bit_after_the_lone_bit |
| 1 | budget sentence without the working check | test_tables | test_budget_is_not_judged_where_the_pair_does_not_work |
| 2 | supplies from the ports, VDD only | test_measure | test_every_supply_of_the_driver_counts, test_a_run_without_one_supply_of_the_cell_fails |
| 4 | the old heading "Energy and current" | test_tables | test_energy_is_named_as_one_rise_and_one_fall |
| 5 | every receiver net held in the input ramp | test_measure | test_nets_fed_from_the_receiver_input_move_with_its_ramp |
| 6 | bisection before the first load only | test_bench | test_clocked_deck_bisects_each_load_before_its_run |
| 11 | `working()` with `swing > 0` | test_tables | test_working_needs_every_bit_and_the_swing_of_its_row |
| 12 | results paired by `zip` | test_tables | test_references_are_paired_by_load_in_either_order |
| 13 | old netlists kept | test_extract | test_a_netlist_left_by_an_earlier_run_fails |
| 13 | any existing file accepted | test_extract | test_a_netlist_without_the_cell_fails |

In each simulation run the other seven tests of test_bench_sim passed on
the new deck with one clock offset. Case 8 is a correction of
`runs/ci_time.md` and has no test.
