Design review
=============

The plan was read by three reviewers before any design work, a second
review added four cases later, the benchmark's code was read again once
it had landed, and one reviewer tried to break the SSDLC redesign before it
was drawn.
These tables keep each finding in our words,
with the test or run that covers it. A finding marked "not yet" names the
step of the plan's order of work that will cover it, and its open item stands
in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 22 14

   * - #
     - finding
     - severity
     - failing case and fix
     - covered by
     - state
   * - 1
     - The source-follower driver has no settled level.
     - high
     - Followers keep conducting below threshold, so an idle wire creeps to
       0.146 V and 0.999 V at ss (3 pF). A lone 10 ns bit at 1 pF gave a 69 mV
       eye at ss, and the first edge after idle took 29 ns. Swing and energy
       are taken in the periodic part at a stated bit time, the lone bit
       after idle is a case of its own, the SSDLC pair is rated only where
       the study shows a working eye at ss, and Liberty starts from the DC
       state. A clamp or keeper goes through review first.
     - the benchmark starts each load from both DC points and takes swing,
       delay and energy from the periodic part (``doc/bench.rst``);
       ``tests/test_measure.py`` (``test_a_bit_is_received_only_inside_its_bit_time``,
       ``test_swing_is_the_far_end_eye``); rows ``ssd_2_swing``,
       ``slc_1_function`` and ``ssdlc_first_bit`` in ``signoff/lowswing.toml``;
       the SSDLC pair's rated region in ``cells/lsrx_slc_1/rating.md``;
       the Liberty keeps the slower of a start from the DC point and one
       after a settled opposite edge, and for lsdrv_ssd_2 the DC start was
       the slower at every point (``doc/characterise.rst``,
       ``tests/test_characterise.py``,
       ``test_the_slowest_side_state_in_both_orders``)
     - in part: the SSDLC pair receives no bit at any load, and its rows
       stand in ``signoff/pending``
   * - 2
     - The energy agreement could not pass as defined.
     - high
     - The loop counted both cells of a pair, the hand figure one, and the
       extracted netlist carries only wiring capacitance. Each cell gets its
       own supply sources, and Ctot of a net is found by ramping that net
       alone on the extracted netlist.
     - ``runs/bench/hand_energy.md`` for the four cells and sg13g2_buf_4 at
       1.0 pF and every corner; ``tests/test_bench_sim.py``
       (``test_lv_vddl_energy_against_c_vddl_vs``,
       ``test_hand_energy_of_both_cells_within_a_fifth``) and
       ``tests/test_measure.py``
       (``test_ramp_capacitance_drops_the_dc_current``,
       ``test_energy_is_the_charge_less_the_static_power``,
       ``test_hand_energy_is_ctot_vdd_vs_for_each_rise``,
       ``test_hand_charges_take_the_last_period``), each comparing in fJ
       and fF or with ``abs=0``
     - in part: lsdrv_ssd_2 and lsrx_pdiff_1 at tt differ by more than 10%,
       row ``nimble:bench:hand_energy``
   * - 3
     - A fixed clock offset makes the PDIFF pair's delay a constant.
     - high
     - With a 10 ns offset every candidate read 10.4 ns to 11.1 ns, and an
       offset tuned at 1 pF captured the previous bit at 3 pF. The clock edge
       is placed by bisection at the earliest offset that captures both
       polarities.
     - the pdiff deck's bisection (``doc/bench.rst``, "Clock placement");
       ``runs/bench/pdiff_*.md`` give the offset at every load;
       ``tests/test_bench_sim.py`` (``test_pdiff_pair_works_at_1pf``),
       ``tests/test_bench.py`` (``test_clock_times_rise_for_every_offset``,
       ``test_one_clock_edge_for_every_bit_at_one_offset``,
       ``test_one_bisection_judges_every_bit``) and the synthetic clocked
       runs of ``tests/test_measure.py``
       (``test_clock_offset_is_the_later_copy_in_both_orders``,
       ``test_a_clocked_bit_counts_only_if_it_settles_before_the_next_clock``,
       ``test_a_lone_bit_is_judged_with_the_same_clock``)
     - covered; until the synthetic clocked tests came (review of the
       benchmark's code, case 7) this row was covered only in part
   * - 4
     - One configuration judged the lv driver only at VDDL = 0.30 V.
     - medium
     - At 0.80 V the far end is about twice as slow. There are two
       configurations and two Liberty sets.
     - ``signoff/lowswing.toml`` and ``signoff/lowswing_clc.toml`` each read
       their own Liberty (``lib/lowswing_*.lib`` and ``lib/lowswing_clc_*.lib``,
       ``doc/characterise.rst``), and signoff's liberty and arcs checks pass
       for lsdrv_lv_2 in both; ``tests/test_characterise.py``
       (``test_the_clc_driver_swings_to_its_own_vddl``)
     - in part: lsdrv_lv_4 and lsrx_clc_1 are not built
   * - 5
     - Vin of the clocked receiver cannot come from a DC sweep.
     - medium
     - A DC sweep of D gives a flat Q. A clocked bisection of D from a fresh
       precharge per step, plus mismatch samples with fixed seeds.
     - \-
     - not yet, step 7
   * - 6
     - The pre-layout fault could slip through the loop's resume.
     - medium
     - A folder left complete by the clean build would be reused by the
       patched loop. The fault's build starts from an empty loop folder, and
       a folder is reused only while a digest of the loop's code and inputs
       matches.
     - ``tests/faults/pre_layout_scoring.patch`` with ``rm -rf build/loop``
       as its build, caught by ``tests/test_loop_candidate.py``
       (``test_the_scored_netlist_is_the_extraction_of_the_candidates_layout``)
       in signoff's faults check; ``tests/test_loop.py``
       (``test_a_finished_candidate_is_reused_only_while_its_digest_matches``)
     - done
   * - 7
     - The Liberty tables stopped short of the cells' range.
     - medium
     - The receiver's input slew reaches 10.8 ns at 3 pF against the kit's
       2.5 ns index. Load index to 3.2 pF for drivers, transition index to
       12 ns for receivers, with bend points.
     - the index axes of ``nimbleswing/characterise.py``
       (``doc/characterise.rst``, "Tables"); signoff's arcs check simulates
       grid points of every table of lsdrv_lv_2, lsrx_slc_1 and lsrx_pdiff_1
       in ``make check``
     - done
   * - 8
     - Characterisation alone broke the CI budget.
     - high
     - 7 by 7 constraint tables with 10 steps came to 274 to 366 core-minutes.
       4 by 4 tables, 6 steps from the neighbouring point, one ngspice process
       per arc, and the budget counted in core-minutes.
     - ``nimbleswing/characterise.py`` runs each arc in one ngspice process
       and bisects each 4 by 4 constraint in 6 steps from its neighbour
       (``tests/test_characterise.py``,
       ``test_a_bisection_that_never_bracketed_fails``,
       ``test_the_snake_visits_neighbours``); ``make lib`` took 21.4
       core-minutes and 11.1 minutes in the 2-core CI run of f4c2a0e
       (``runs/ci_time.md``)
     - done
   * - 9
     - Two energy targets could not be met.
     - high
     - sg13g2_buf_4 drew 1.480 pJ at tt and 1.197 pJ at ss on the 1 pF line,
       and the CLC wire alone needs 0.64 pJ. Targets at 1.0 pF and tt are
       1/6, 0.6 and 1/3 of buf_4 for the three pairs, with ss ratios reported
       only.
     - the ratio stands under each table of ``runs/bench/``
     - in part: the CLC pair is not built
   * - 10
     - A loop candidate costs about twice the budget.
     - medium
     - Six loads at two corners took 49 s to 128 s. A screen at 1.0 pF and tt
       first, one ngspice process per corner, and throughput restated from a
       timed candidate.
     - The four loop runs (at efc2898, 023b176, 192150e and 2addb21): a
       candidate that passes every step took 59 core-s (``lsrx_slc_1``),
       140 core-s (``lsdrv_ssd_2``), 603 core-s (``lsdrv_lv_2``) and 713
       core-s (``lsrx_pdiff_1``). With the dropped and failed ones counted,
       that gave 476, 221, 90 and 33 candidates an hour on 8 cores. The
       eight-candidate runs after the loop's repair, in
       ``runs/loop/timing.md``, give 535, 218, 111 and 43;
       ``tests/test_loop.py``
       (``test_the_screen_runs_one_load_at_tt_and_stops_a_candidate_that_fails``)
     - restated; over budget for three cells, open as
       ``nimble:loop:candidate_time``
   * - 11
     - Parallel workers would overwrite each other's extraction.
     - medium
     - ``signoff extract`` writes one file per cell name. Each candidate gets
       the name CELL__ID, its own configuration and its own folder.
       ``nimbleswing.layout.build_cell`` already writes into a build folder
       of the caller's choice, and the loop will add the renamed cell.
     - ``nimbleswing/loop.py`` renames each layout and CDL to CELL__ID and
       extracts it under ``build/loop/CELL/ID/extract``;
       ``tests/test_loop_candidate.py`` extracts the same GDS again in a
       folder of its own and gets the same netlist
     - done

Second review
-------------

These cases came from reading the plan, with no simulation behind them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 40 26

   * - #
     - case
     - what we did
     - state
   * - 1
     - Nothing gates mismatch in lsrx_pdiff_*, and the loop favours the
       smallest input devices. A 25 mV offset on a 12 ns edge needs about
       1 ns more setup than Liberty states.
     - The rule goes with the cell: a stated-sigma offset limit from the
       fixed-seed mismatch samples is a condition of selection and a gated
       row, and the setup and hold tables grow by that offset over D's slope.
       Row ``nimble:pdiff:offset_gate`` in ``signoff/pending``.
     - not built yet
   * - 2
     - The first-bit row starts from one DC point, so the lone bit of the
       other polarity follows only a few bit times of the opposite level.
     - The benchmark runs every load twice, from a DC point with the input
       low and from one with it high, each taking the lone bit right after
       its own DC point, with the receiver's state nets held by ``.ic`` to
       match the idle input, since its idle-high operating point is not
       unique (``doc/bench.rst``). The rows ``ssdlc_first_bit`` and
       ``pdiff_first_bit`` in ``signoff/lowswing.toml`` judge both. A
       schematic run of the SSDLC pair (``runs/review2/first_bit.md``) had
       shown that the first bit of either polarity is lost, because the wire
       stays inside the receiver's hysteresis. The extracted pair receives no
       bit at all (``runs/bench/ssdlc_*.md``), and its rows stand in
       ``signoff/pending``.
     - built; the SSDLC rows unmet
   * - 3
     - Follower drivers and their receivers share no timing threshold in
       Liberty, since the follower wire has no single swing.
     - Each follower family gets one delay threshold and two slew voltages
       per corner inside the rated eye, used for the driver's output and the
       receiver's input alike. The Liberty keeps the kit's percentages and
       measures the SSDLC wire between the follower levels of
       ``runs/ssdlc/levels.md``, and the PDIFF wire between 0 and VDDL, at
       both cells of each pair (``doc/characterise.rst``).
       ``tests/test_characterise.py``
       (``test_pairs_share_their_wire_levels``,
       ``test_signoff_drives_and_judges_the_follower_wire_at_our_levels``)
       and ``tests/test_sta_bench.py``
       (``test_sta_arrival_at_d_against_the_bench``) cover it. signoff reads
       lsdrv_ssd_2's output against 0 V and VDD, so four of its arcs stand in
       ``signoff/pending`` with a ``tool:`` reason, and
       ``tests/test_follower_arcs.py`` checks those points instead.
     - built
   * - 4
     - The plan's CI budget allows 120 minutes on 2 cores where the limit is
       60, and its two budget figures disagree.
     - Our budget is 60 minutes on the smallest CI machine (2 cores), so
       under 120 core-minutes, divided among the steps in
       ``runs/ci_time.md`` and checked against a timed run.
     - fixed

Review of the benchmark's code after the first four cells
----------------------------------------------------------

After the benchmark landed, its code, tests and reports were read again.
Each case below was shown by a change or a run, and each now has a test
that failed on the code before the repair, or on that code planted back
into the repaired tree (``runs/bench_review.md`` lists the runs).

.. list-table::
   :header-rows: 1
   :widths: 4 30 40 26

   * - #
     - case
     - what we did
     - covered by
   * - 1
     - The SSDLC table said that the pair works at no load and then that
       its 1.0 pF energy was within budget.
     - The budget sentence is written only where the pair works at 1.0 pF,
       and otherwise says that the budget is not judged.
     - ``tests/test_tables.py``
       (``test_budget_is_not_judged_where_the_pair_does_not_work``,
       ``test_budget_just_past_the_bar``)
   * - 2
     - A supply current missing from a run was dropped without an error.
       With VDDL's vectors deleted, the lv driver's energy fell from
       89.8 fJ to 59.9 fJ.
     - The supplies come from the cell's ports, so a missing vector fails.
     - ``tests/test_measure.py``
       (``test_a_run_without_one_supply_of_the_cell_fails``,
       ``test_every_supply_of_the_driver_counts``)
   * - 3
     - The lone bits had a clock offset of their own. At tt and 2.0 pF they
       needed 3.459 ns against 3.337 ns for the periodic bits.
     - CLK rises once every bit at one bisected offset that must capture
       every bit. ``make bench`` was rerun with it.
     - ``tests/test_bench.py``
       (``test_one_clock_edge_for_every_bit_at_one_offset``,
       ``test_one_bisection_judges_every_bit``); ``runs/bench/pdiff_*.md``
   * - 4
     - The energy's name did not say what it counts.
     - Every table, plot label, ``runs/bench/hand_energy.md`` and
       ``doc/bench.rst`` call it the energy of one rise and one fall, the
       review's full switching.
     - ``tests/test_tables.py``
       (``test_energy_is_named_as_one_rise_and_one_fall``)
   * - 5
     - The nets of lsrx_slc_1 fed from A through MP3 (``nb``, ``mn1_1`` to
       ``mn1_3``) were left out of the hand energy.
     - They are left free while the receiver's input is ramped, so their
       charge counts in the driver's hand energy. A swinging net that
       neither a supply nor a data input charges stops the measurement.
     - ``tests/test_measure.py``
       (``test_nets_fed_from_the_receiver_input_move_with_its_ramp``,
       ``test_a_swinging_net_with_no_supply_and_no_input_fails``);
       ``runs/bench/hand_energy.md``
   * - 6
     - The test of the clocked deck built one load, so a generator that
       bisected only before the first load passed it.
     - The test builds two loads and checks that each bisection comes after
       its load's parameters and before its waveforms are written.
     - ``tests/test_bench.py``
       (``test_clocked_deck_bisects_each_load_before_its_run``)
   * - 7
     - The review table called finding 3 covered, yet taking the least
       clock offset instead of the greatest passed every test.
     - Synthetic clocked runs with one copy's CLK 0.2 ns later than the
       other's, in both orders, and a bit that settles just before and just
       after the next clock edge.
     - ``tests/test_measure.py``
       (``test_clock_offset_is_the_later_copy_in_both_orders``,
       ``test_a_clocked_bit_counts_only_if_it_settles_before_the_next_clock``)
   * - 8
     - ``runs/ci_time.md`` gave lclayout times of one run under the heading
       of another.
     - Each time names its run.
     - reading of ``runs/ci_time.md``
   * - 9
     - The energy and capacitance tests could not fail, because
       ``pytest.approx`` adds an absolute tolerance of 1e-12. With the hand
       energy divided by the swing, the lv driver read 1027 fJ against a
       measured 112 fJ and its test passed.
     - Every such comparison is in fJ and fF or has ``abs=0``, and each
       test was run once with its figure doubled or divided, and failed.
     - ``tests/test_bench_sim.py``, ``tests/test_measure.py``
       (``test_hand_energy_is_ctot_vdd_vs_for_each_rise``)
   * - 10
     - Four single-operator changes to ``measure.py`` survived every test:
       the far-end change between periods with a sum, the hand-energy
       window's end or start moved, and the lone bits' slots.
     - A test for each. The random draw that found them is a score for a
       review, not a gate, and stays out of CI.
     - ``tests/test_measure.py`` (``test_the_periodic_part_repeats``,
       ``test_a_drift_between_periods_shows``,
       ``test_hand_charges_take_the_last_period``,
       ``test_first_bits_need_the_bit_after_the_lone_bit``)
   * - 11
     - ``tables.working()`` counted any swing above 0 as an open eye.
     - A pair works where every bit is received and its eye is at least the
       least swing of its swing row in signoff.
     - ``tests/test_tables.py``
       (``test_working_needs_every_bit_and_the_swing_of_its_row``,
       ``test_swing_floor_is_the_swing_row_of_each_pair``)
   * - 12
     - ``pair_table`` paired results with sg13g2_buf_4 by order, not by
       load.
     - Results are paired by load in the tables and the plots, and a load
       without a reference fails.
     - ``tests/test_tables.py``
       (``test_references_are_paired_by_load_in_either_order``,
       ``test_plot_pairs_references_by_load``)
   * - 13
     - ``extract()`` checked only that the netlists existed, in a folder
       that ``make bench`` reuses.
     - Old netlists are removed before the run, and each new one must hold
       its cell's subcircuit.
     - ``tests/test_extract.py``
   * - 14
     - ``measure.py`` took names back from ``bench.py``, which imported it.
     - The benchmark's definition is one module, ``nimbleswing/benchmark.py``,
       that the deck writer, the measurements and the tables read.
     - ``tests/test_imports.py``

Review of the SSDLC redesign
----------------------------

One reviewer who had no part in the redesign got the requirements and the
first version of ``doc/ssdlc.rst``, before the cells were drawn, and tried
to break the design with schematic runs on the benchmark line (typical
wire at every corner, a 32-bit pattern of runs and lone bits, both DC
starts). It confirmed every rated point at tt and ss, the thresholds, the
levels after 20 ns and 40 ns, and the receiver's current at the wire's
levels and after idle. The five findings, a sixth found later, and what
became of them:

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - case
     - what we did
     - covered by
   * - 1
     - The ss rating holds only for a hot die.
     - mos_ss at 25 C, 1.0 pF and 20 ns: 22 of 24 edges, the first bit
       after an idle high lost. 0 C needed 40 ns in that run.
     - Measured on the extracted pair across temperature at mos_ss: 1.0 pF
       needs 40 ns at 25 C, 60 ns at 0 C and 100 ns at -40 C. The rating
       states it, and two rows run the rated deck at 25 C and -40 C.
     - ``runs/ssdlc/bit_time.md``; rows ``ssdlc_function_cold`` and
       ``ssdlc_first_bit_cold``, open in ``signoff/pending``
   * - 2
     - The receiver has no hysteresis, so noise on a slowly crossing wire
       makes runt pulses.
     - ss, 3.0 pF, 60 ns: 10 mV at 100 MHz in series with the receiver's
       input gave 36 output edges for 24.
     - Not fixed. A keeper or a Schmitt stage that gives 20 mV to 30 mV must
       stay below about 1 uA, far weaker than a 0.3 um device of four
       segments, which already lost bits. The rating says that the wire
       must be quiet, and the noise budget belongs to the SNR study.
     - ``nimble:ssdlc:noise`` in ``signoff/pending``
   * - 3
     - A drop of the driver's VDD alone closes the eye, because the high
       level follows the driver's supply and the threshold does not.
     - ss, 1.0 pF, 20 ns with the driver at 1.02 V and the receiver at
       1.08 V: 20 of 24 edges from the high start.
     - Not fixed. The rating assumes one VDD for both cells.
     - ``nimble:ssdlc:supply_offset`` in ``signoff/pending``
   * - 4
     - The energy stays within budget only near the rated bit time, and
       the receiver's first stage conducts while its input crosses.
     - tt, 1.0 pF: 0.474 pJ at 20 ns and 0.618 pJ at 40 ns for the pair.
     - MP2 and MN2 got two-segment gates, which halved the receiver's
       energy in schematic runs. The extracted pair drew 372 fJ at 1.0 pF,
       tt and 20 ns (cf0b8fd), and 379 fJ with the receiver at the loop's
       sizes (1efd50f). The rating table gives the energy at every rated
       point.
     - ``cells/lsrx_slc_1/rating.md``
   * - 5
     - The threshold and the middle of the levels do not move together at
       the skew corners.
     - sf at 1.20 V and 25 C: threshold 0.643 V, middle of the levels
       0.582 V.
     - The page's sentence was corrected, and the study has sf and fs rows
       (margins down to 40 mV and 44 mV).
     - ``runs/ssdlc/levels.md``
   * - 6
     - The pair also fails at 1.08 V.
     - mos_tt at -40 C loses the lone bit after idle. mos_sf and mos_fs at
       25 C and -40 C lose every bit of one polarity.
     - The rating states it.
     - ``doc/ssdlc.rst``

The reviewer also found the study's first thresholds split by the ramp's
lag rather than by hysteresis. The ramps are now 20 us long, and the two
thresholds lie within 2 mV of each other.


Review of the sizing loop
-------------------------

One reviewer read the loop, the Pareto filter, the DRC runner and the new
supply-pin code against the issue and ``doc/loop.rst``, while the first loop
runs were going. It ran single-line changes against the fast tests and
scripts of its own, and ran nothing that calls lclayout, DRC, Magic or
ngspice. Its findings and what became of them:

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - what we did
     - covered by
   * - 1
     - In its parallel mode ``run_drc.py`` logs a rule table that crashed
       and still exits 0 with the other tables' report, so a candidate
       could pass DRC unchecked.
     - ``run_drc.py`` runs in one process (``--mp=1``), where a crash
       stops it, and a log that names a crashed table fails.
     - ``tests/test_drc.py``
       (``test_run_drc_that_cannot_be_trusted_fails``)
   * - 2
     - The resume digest left out the corners, the swing rows and the
       kit's models, so a changed corner would reuse old verdicts.
     - The digest covers ``signoff/lowswing.limits.toml``,
       ``signoff/lowswing.toml`` and ``cornerMOSlv.lib``.
     - ``tests/test_loop.py``
       (``test_the_digest_follows_the_code_inputs_partner_and_widths``)
   * - 3
     - The timing table could count a reused candidate's old times, and
       folders left by an earlier, larger run.
     - ``run.json`` lists the run's candidates and the reused ones, and the
       table reads only the fresh ones.
     - ``tests/test_loop.py``
       (``test_timing_takes_the_median_of_full_candidates_and_the_mean_of_all``)
   * - 4
     - The candidate test passed a candidate that never reached tt and ss.
     - It asks for the screen, tt and ss with their loads, every step's
       time, the figures, the choice and the adopted sizes.
     - ``tests/test_loop_candidate.py``
   * - 5
     - A figure that is not a number stopped the whole loop in the Pareto
       filter.
     - Such a candidate fails with its reason, and the loop goes on.
     - ``tests/test_loop.py``
       (``test_figures_without_a_delay_or_finite_values_fail``)
   * - 6
     - No test caught a supply pin's Metal2 jog merged into another net.
     - A test with another net's Metal2 where the jog must go.
     - ``tests/test_finish.py``
       (``test_supply_pin_jog_never_runs_over_another_nets_metal2``)
   * - 7
     - Seeds past the third in ``lclayout_seeds`` were dropped silently.
     - Every listed seed is tried.
     - ``tests/test_loop.py`` (``test_every_listed_seed_is_kept``)
   * - 8
     - The antenna rules did not run, though the issue asks for every rule
       but density.
     - ``run_drc.py`` gets ``--antenna``.
     - ``tests/test_drc.py``
       (``test_run_drc_reads_the_report_and_asks_for_every_rule_but_density``)
   * - 9
     - ``pareto.front`` returned an empty mask for rows without figures.
     - Such rows fail.
     - ``tests/test_pareto.py`` (``test_rows_without_figures_fail``)
   * - 10
     - Row 2 fell short. The digest read ``cornerMOSlv.lib`` only, while the
       model cards sit in the files that it includes. In the review's run
       in a copy of the project, with nmos ``vfbo`` changed from -0.94312 to
       -0.99 in a copy of the kit, the digest stayed the same while c000 of
       lsdrv_ssd_2 went from 383.1 to 445.7 fJ at tt.
     - The digest follows every ``.include`` and ``.lib`` file from
       ``cornerMOSlv.lib`` and also reads the kit's ``.spiceinit``, each
       OSDI file it loads, the sg13g2_stdcell SPICE netlist and the
       partner's CDL. A kit file that is named but missing stops the run.
     - ``tests/test_loop.py``
       (``test_the_digest_follows_every_kit_file_that_ngspice_reads``, with
       the ``vfbo`` change in a kit copy;
       ``test_the_digest_follows_the_partners_schematic``;
       ``test_a_kit_without_a_file_that_ngspice_reads_stops_the_digest``)
   * - 11
     - A failure of the machine was cached as the candidate's. With
       ``PYTHON_EXE`` unset a candidate failed, and the next run reused
       that failure.
     - Only a verdict on the candidate is reused: DRC violations, lclayout
       at its iteration limit, "Timestep too small" on its netlist, figures
       that are not finite. A missing tool or variable, a time-out, a killed
       worker and any other crash run again.
     - ``tests/test_loop.py``
       (``test_a_candidate_failed_by_an_unset_variable_runs_again_once_it_is_set``,
       ``test_a_failure_of_the_machine_runs_again``,
       ``test_a_verdict_on_the_candidate_is_reused``,
       ``test_a_killed_worker_leaves_no_result_so_the_candidate_runs_again``)
   * - 12
     - ``--report`` after a stopped run mixed two runs, since ``run.json``
       is written at the end of a run and each ``result.json`` as its
       candidate finishes.
     - ``run.json`` keeps each candidate's digest. The report and the timing
       table fail on a result whose digest differs.
     - ``tests/test_loop.py``
       (``test_a_report_after_a_stopped_run_fails_on_the_other_runs_result``,
       ``test_the_timing_table_fails_on_the_other_runs_result``)
   * - 13
     - No test showed that a candidate is laid out at its own widths. Laying
       out every candidate at the committed widths passed every test.
     - A fast test hands two candidates to a stand-in ``build_cell`` and
       compares the sizes it receives. The candidate test runs a second
       candidate away from the committed widths and compares the widths
       and gate nets of the extracted transistors with the candidate's
       vector, for both candidates.
     - ``tests/test_loop.py``
       (``test_each_candidate_reaches_the_layout_at_its_own_widths``);
       ``tests/test_loop_candidate.py``
       (``test_a_candidate_away_from_the_committed_widths_is_laid_out_and_scored_at_them``)
   * - 14
     - The study's threshold test built both thresholds at 0.30 V, so
       swapping the falling and rising thresholds passed.
     - The ramps now give 0.48 V falling and 0.66 V rising.
     - ``tests/test_study.py`` (``test_parse_reads_levels_and_thresholds``)

The same review, run again after the pin-access change, found these smaller
faults as well:

.. list-table::
   :header-rows: 1

   * - finding
     - what we did
     - covered by
   * - ``study.run_corner`` looked for "timestep too small", and ngspice
       prints "Timestep too small" (the options study in
       ``benches/study/ssdlc_options.py`` had the same check).
     - Both compare in lower case, and ``bench.stopped_early`` is shared.
     - ``tests/test_study.py``
       (``test_a_time_step_stop_fails_even_with_every_figure_printed``)
   * - A time-out ended only the direct child, and klayout went on after a
       ``run_drc.py`` time-out.
     - ``nimbleswing.proc`` starts every tool in a process group of its own
       and kills the group.
     - ``tests/test_proc.py``;
       ``tests/test_drc.py``
       (``test_a_run_past_its_time_fails_and_ends_its_children``)
   * - ``run_drc.py`` gave klayout a thread per core even with ``--mp=1``.
     - ``--density_thr=1``, and the timing table says how each step's time
       was taken.
     - ``tests/test_drc.py``
       (``test_run_drc_reads_the_report_and_asks_for_every_rule_but_density``)
   * - A ``DrcError`` on one layout attempt failed the candidate.
     - The loop goes on to the next attempt.
     - ``tests/test_loop.py``
       (``test_a_drc_run_that_fails_moves_on_to_the_next_layout``)
   * - Changes to the run's wall time, the timing table's separator, the
       placement time's sum and the failure reason in the progress line
       passed the fast tests.
     - Tests of each.
     - ``tests/test_loop.py`` (``test_the_run_record_holds_its_wall_time_and_each_digest``,
       ``test_every_row_of_the_timing_table_has_the_headers_columns``,
       ``test_the_placement_time_sums_each_placement_of_the_groups``,
       ``test_progress_names_each_failure_and_counts_in_order``)
   * - ``tests/test_drc.py``'s success case checked only that the counts
       were not empty, and its stand-in wrote two M1.b items in two
       categories.
     - The stand-in writes one category, and the test compares the counts.
     - ``tests/test_drc.py``
   * - A candidate whose figures were not finite kept the status "scored".
     - It is marked failed.
     - ``tests/test_loop.py``
       (``test_a_verdict_on_the_candidate_is_reused``)

Twenty-five single-line changes survived the fast tests at the time of the
review, most of them in the figures, the screen, the digest and the
supply-pin branches. Tests were added for the figures at 1.0 pF and tt,
their units, both corners, the screen's load and gate, the digest's inputs,
the first draw, the refine spread, a drop that stands after failed layouts,
the parasitic sum's rounding, ``run_drc.py``'s exit and report, and the
own-Metal2 pin with its notch. Changes that these tests do not catch, such
as the refine draw's seed or the area term of the own-Metal2 pin's cost,
were not followed further.


Review of the block plan, the loop's code and a routed probe
------------------------------------------------------------

After the sizing loop landed, the changed plan and the loop's code were
read again, and the four cells were placed and routed in a 4-bit, 1 mm
probe block through OpenROAD with the kit's platform. The plan was changed
where a finding concerned the plan. The rest are issues of their own, and
a row below says "not yet" until its issue is done.

.. list-table::
   :header-rows: 1

   * - #
     - finding
     - what we did
     - covered by
   * - 1
     - Six signal pins of the four cells could not be reached by the
       block's router (DRT-0073 on A of lsdrv_ssd_2 and lsdrv_lv_2, X of
       lsrx_slc_1, D and Q of lsrx_pdiff_1, Y of lsdrv_lv_2). A pin's own
       Metal2 was written into OBS, or another net's Metal2 left no Via1
       landing.
     - The LEF puts every shape of a pin's own net into its PORT, with the
       kit's antenna figures. lsdrv_ssd_2, lsdrv_lv_2 and lsrx_pdiff_1 were
       laid out again with other lclayout seeds until every pin was reached
       (``doc/layout.rst``, "Pin access"). The loop drops a layout whose
       pins the router cannot reach.
     - ``nimbleswing.pinaccess`` in ``make check`` on every cell at 28
       placements; ``tests/test_pinaccess.py`` (a pin's own Metal2 in OBS,
       a landing 0.01 um short of M2.b and one at M2.b, bad input);
       ``tests/test_views.py`` (ports hold their own net, antenna
       figures); ``tests/test_loop.py``
       (``test_unreachable_pins_drop_the_candidate_and_are_listed``)
   * - 2
     - VDDL and REF had no working connection in a block, and an open
       supply pin would pass the routed LVS.
     - ``block/pdn.tcl`` joins them by a Metal4 strap each and instance
       grids over the cells, in a second pdngen pass after the platform's
       grid (``doc/block.rst``, "Supplies"). The block's own check fails a
       VDDL or REF pin that touches no special wire of its own net or one of
       another net.
     - ``nimbleswing/blockcheck.py`` in ``make block``;
       ``tests/test_blockcheck.py`` (small databases with a VDDL pin
       unjoined and with REF on VDDL's strap, and the same faults in the
       facts)
   * - 3
     - A 2.5 mm run carries less than the least rated load of 0.5 pF.
     - The run is 3.4 mm of Metal3. OpenRCX gives the two outer bits 530 fF
       and 533 fF and the inner ones 794 fF to 805 fF (``runs/block/wires.md``),
       and ``make block`` fails under 0.5 pF.
     - ``nimbleswing/blockcheck.py``; ``tests/test_blockcheck.py`` (a bit at
       499.9 fF, the least in both orders, the hand figure 20% off either
       way)
   * - 4
     - Neighbouring bus wires couple more than the SSDLC eye can take, and
       nothing simulated it.
     - A grounded shield between the families, Kn from Magic's extraction
       of the routed GDS, and one ngspice run of the extracted bus at ss.
       The block has the shield, a VSS Metal3 track between bit 3 and bit 4
       over the whole run, which its own check asks for.
     - the shield: ``nimbleswing/blockcheck.py``; Kn and the crosstalk run:
       not yet (step 6, the bus with its coupling, and the SNR study)
   * - 5
     - A receiver built from parts joined by klayout.db would make
       klayout.db a router.
     - lclayout routes lsrx_pdiff_1 as one placement, and the loop places
       its groups again for each candidate.
     - ``doc/layout.rst`` ("Placement in groups"); ``tests/test_loop.py``
       (``test_a_cell_placed_in_groups_tries_each_spare_set``)
   * - 6
     - The loop's resume digest reads ``cornerMOSlv.lib`` only, so a
       changed model card reuses old figures.
     - The digest reads every kit file that ngspice reads.
     - Review of the sizing loop, row 10
   * - 7
     - No test shows that a candidate is laid out at its own widths.
     - Tests with a stand-in layout and with a second real candidate.
     - Review of the sizing loop, row 13
   * - 8
     - A failure of the machine is cached as the candidate's verdict, and
       a report after a stopped run mixes two runs.
     - Only verdicts are reused, and ``run.json`` keeps each digest.
     - Review of the sizing loop, rows 11 and 12

The pin-access change itself was read once more by a helper with no part
in it, who ran 38 single-line changes of ``pinaccess.py``, ``views.py`` and
the loop against the fast tests in a copy of the project. 25 survived at
the time. It also found that a LEF of CLASS BLOCK or COVER passed the
check with a pin that a CORE cell of the same shapes fails, that a pattern
miss read as a pin named "(pattern)" in the loop's report, and that two
assertions could not fail. The check now refuses any CLASS but CORE and a
pin without a complete PORT, the report names the pattern miss, and tests
were added for the placements (offsets, orientations, rows, neighbours and
routing layers), a stop on a neighbour's pin, the reruns without a pin, a
non-zero exit, a run past its time, partial misses, a label on Metal2,
ports that the layout does not wire and a tie under VDD. The surviving
changes were not all tried again after these tests. Two things stay as
they are: DRT-0085 without DRT-0087 fails the check instead of naming a
cell, and not every pairing of track offset and row height is tried (the
helper ran the four cells and two fixtures at rows 1 to 8, every offset
and both orientations of each row, and found them all reached).

Layout yield repair
-------------------

The loop could size only lsrx_slc_1, because the layout step failed away
from the widths that each cell was drawn at. The layout yield
(``doc/loop.rst``) now measures that step on 32 points of each cell's
ranges, and each kind of failure it found has a case:

.. list-table::
   :header-rows: 1

   * - #
     - case
     - what we did
     - covered by
   * - 1
     - The layout step had no measure of its own.
     - ``make yield`` lays out each point once and gives its first failure.
     - ``tests/test_layout_yield.py`` (``test_each_kind_of_first_failure``,
       ``test_a_clean_point_and_a_failed_one_are_counted_in_both_orders``,
       ``test_a_garbled_ranges_file_fails_the_run_with_its_name``,
       ``test_a_missing_kit_file_fails_the_run_with_its_name``)
   * - 2
     - lsrx_pdiff_1 stops at lclayout's route limit at 31 of 32 points.
     - The cause is stated in ``doc/loop.rst``. More iterations, more spare
       columns and the Steiner router were tried, and none routed. Not
       mended (``nimble:yield:lsrx_pdiff_1``).
     - ``tests/test_layout_cases.py``
       (``test_a_receiver_at_other_widths_lays_out_clean_and_carries_them``,
       a listed miss)
   * - 3
     - lsdrv_lv_2 has Gat.b at 16 of 32 points, a poly contact 0.04 um from
       the gate beside it.
     - A technology file without such contacts was tried and not kept
       (``doc/loop.rst``). Not mended (``nimble:layout:gat_b``).
     - ``tests/test_layout_cases.py``
       (``test_a_poly_contact_keeps_gat_b_from_the_gate_beside_it``, a
       listed miss)
   * - 4
     - A Gat.d cut took a corner of a contact's Cnt.c enclosure (2 points
       each of lsdrv_lv_2 and lsdrv_ssd_2).
     - The contact slides away from the cut where its rules allow
       (``doc/klayout_fixes.rst``).
     - ``tests/test_finish.py``
       (``test_a_contact_in_the_corner_of_a_gat_d_cut_slides_away_from_it``,
       ``test_a_contact_that_cannot_slide_stops_the_build``),
       ``tests/test_layout_cases.py``
       (``test_a_gat_d_cut_beside_a_contact_finishes_clean``)
   * - 5
     - finish.py found no Metal2 track for VDDL (1 point of lsdrv_lv_2).
     - Not mended (``nimble:layout:finish:supply_track``).
     - ``tests/test_layout_cases.py`` (``test_vddl_finds_a_metal2_track``, a
       listed miss)
   * - 6
     - A Gat.d cut would narrow a gate (1 point of lsrx_slc_1).
     - Not mended (``nimble:layout:finish:gate_cut``).
     - ``tests/test_layout_cases.py``
       (``test_a_gat_d_cut_that_would_narrow_a_gate_finishes``, a listed
       miss)
   * - 7
     - A is unreachable at 17 points of three cells, under lclayout's
       Metal2.
     - Pin access by construction is not possible with lclayout, for the
       reasons in ``doc/layout.rst``. A Metal1 bar out to clear Metal2 was
       tried and found no room. The loop still drops such a candidate
       (``nimble:layout:pin_access``).
     - ``tests/test_loop.py``
       (``test_unreachable_pins_drop_the_candidate_and_are_listed``)
   * - 8
     - A failed pin-access run stopped the candidate, and a ``finish.py``
       error or lclayout's own exit was laid out again on every run.
     - A failed pin-access run moves on to the next attempt. ``finish.py``
       errors and lclayout's own exits are verdicts, which a resumed loop
       reuses.
     - ``tests/test_loop.py``
       (``test_a_pin_access_run_that_fails_moves_on_and_is_run_again``,
       ``test_a_finish_error_or_an_own_lclayout_exit_is_a_verdict``),
       ``tests/test_layout_yield.py``
       (``test_an_lclayout_failure_is_its_own_only_when_its_log_says_so``)
