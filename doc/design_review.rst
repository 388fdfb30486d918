Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. Findings R1 to R15 come from that review, R16 to
R20 from the review of the variation plan, R21 to R25 from the review of the
variation rework, R26 to R28 from the review of the driver waveform, S1 to
S3 from a second reading of the plan, and P1 and P2 from timed paths that missed their bound. Each row gives the failing case, its severity, the fix or the
reason for none, and the test or run that covers it. A finding whose part is
not built yet names the row of ``signoff/pending`` that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Swapping early and late sigma of sg13g2_buf_8 at 0.2 pF and 0.5 ns moves
       each entry by 0.6 ps, below every gate.
     - high
     - The catching test uses a fixed, strongly skewed sample set (late twice
       early), writes it with the LVF writer and reads the tables back by
       ``sigma_type``.
     - ``sigma_lvf::early_and_late_read_back_by_sigma_type``, which catches
       ``tests/faults/early_late_swap.patch`` under signoff's ``faults``
       check. ``sigma_lvf::opensta_reads_the_committed_lvf_sample`` shows
       OpenSTA taking the late table for max and the early one for min from
       the sample that CI rebuilds.
   * - R2
     - A percentile estimate of sigma has a relative standard error of 0.145 at
       N = 100, so a correct model misses the 10% path gate for about 40% of
       seeds.
     - high
     - Sigma is the sample standard deviation, and early and late the lower
       and upper semi-deviations scaled by two.
     - ``sigma::stats`` tests against hand values. Each gate entry of the
       sigma report, as in ``samples/kelt_mos_tt_buf_8_lvf.sigma.txt``,
       prints its standard error.
   * - R3
     - Global sensitivity through length and threshold gives 2.8 ps where Monte
       Carlo gives 23 ps on sg13g2_buf_8.
     - high
     - Global mode will perturb each of the kit's 34 global multipliers by its
       own sigma.
     - Not built. Stands as ``project:sigma-sensitivity``.
   * - R4
     - The enable arc of sg13g2_ebufn_2 held until TE_B crosses 50% gives
       73.1 ps where signoff's release before the ramp gives -0.8 ps.
     - high
     - Z is precharged to the opposite rail by ``.ic``, which ngspice releases
       at time zero, before the ramp starts at 20 ps. Negative delays are kept
       as measured.
     - ``three_state::enable_matches_a_precharge_released_by_a_switch``
       compares the sample's enable tables at 0.0186 ns and 1.263 ns with a
       deck that precharges Z through a switch opened at 10 ps.
   * - R5
     - A disable delay measured into a pull resistor grows with R C, and
       signoff does not judge disable groups.
     - medium
     - The disable delay runs from the input threshold until the driver
       current into a source holding Z at 10% or 90% of the swing has fallen
       for the last time to 20% of its value at the start of the ramp. The
       plan's 10% is crossed more than once for 1 to Z at slews from 0.08 to
       0.13 ns, where the crossing time jumps by up to 41.5 ps
       (``three_state::disable_current_crosses_a_fifth_once_where_a_tenth_jumps``).
     - ``three_state::disable_matches_a_pull_into_the_hold_level`` compares
       one point of each disable table with a deck that pulls Z through
       100 ohm to the hold level. The two tables differ by more than both
       tolerances together, so swapped 0-to-Z and 1-to-Z tables fail it.
   * - R6
     - OpenSTA adds Z's own capacitance to the load of sg13g2_ebufn_2, so
       tables indexed by the external load alone are 21 to 26% slow at light
       loads.
     - medium
     - Z's rise tables are indexed by external load plus Z's
       ``rise_capacitance`` and its fall tables by external load plus
       ``fall_capacitance``. signoff's reading of the index stands on
       ``signoff/pending`` as 'tool:' rows with the measured offset.
     - ``three_state::opensta_adds_z_capacitance_to_the_load`` runs
       ``report_dcalc`` on the sample at a 2.45 fF load.
       ``three_state::tables_hold_with_the_load_reduced_by_z_capacitance``
       stands in for signoff's items at one point between grid points, and
       ``three_state::z_capacitance_matches_a_resistor_step_with_the_driver_off``
       checks Z's capacitance.
   * - R7
     - Chain sigma is 1.19 (global) and 1.23 (local) times the sum of isolated
       cell sigmas, because each stage passes variation on through its slew.
     - high
     - Each stage carries the next stage's slope of delay to input slew times
       its own transition sigma, correlated with its delay by the correlation
       in the library's ``.local.csv``.
     - ``make pathsigma-gate`` in CI judges ``kelt pathsigma`` on the chain
       ``tests/cases/paths/five.chain`` against 400 ngspice Monte Carlo
       samples, once for local and once for global variation, where the
       slew term enters each multiplier's sum through the stage's transition
       change, and ``make pathsigma`` runs both variations and both input
       edges. The figures with and without the slew term are in
       ``doc/report.md`` under Path sigma. ``path_sigma::two_inverters_by_hand``
       checks the local slew term by hand and
       ``path_sigma::two_stages_under_global_variation_by_hand`` the global
       one.
   * - R8
     - Stages alternating fall and rise are nearly uncorrelated under global
       variation, and OpenSTA adds ocv_sigma as independent.
     - high
     - ocv_sigma tables carry local variation only, and global variation
       goes into the canonical first-order file beside the library.
     - ``kelt sigma --method sensitivity`` writes ``LIB.global.csv``, which
       ``kelt playback --global`` replays against ``_stat`` samples in CI.
       Under local variation ``kelt pathsigma`` on a chain treats the stages
       as independent but for the slew term, and with ``--global`` it sums
       the stages' changes multiplier by multiplier, judged against 400
       ngspice samples of the chain with the ``_stat`` section in CI
       (``doc/report.md``, Path sigma).
   * - R9
     - The sigma and path gates need about four hours on two workers against a
       planned 15 minutes.
     - high
     - The budget is kept in transients, and Monte Carlo runs in CI only where
       a gate needs it.
     - The CI run counts the transients of every step, and ``doc/report.md``
       under CI steps gives each step's time on two cores against the plan.
       CI runs Monte Carlo for the LVF of sg13g2_buf_8, the sensitivity LVF
       and global file of sg13g2_inv_1, three playbacks and the 400 chain
       samples of each half of the path sigma gate, and the LVF and global
       file of the chain's cells are built outside CI.
   * - R10
     - ngspice ran two threads with ``OMP_NUM_THREADS=1`` (19.8 s CPU in
       10.3 s wall).
     - medium
     - The runner appends ``set num_threads=1`` to the .spiceinit copied
       beside each deck.
     - ``spice_runner::one_run_uses_one_thread`` reads the copy in the run
       folder and requires CPU time below 1.2 times wall time.
       ``kit::tests::spiceinit_copy_runs_one_thread`` checks the appended line.
   * - R11
     - sg13g2_buf_8 at 18.6 ps and 1 fF gives 15.98 ps rise transition with
       adaptive 20 ps steps against 11.41 ps at 1 ps.
     - high
     - The maximum step is one fiftieth of the expected transition and never
       above 20 ps, a point is rerun when its measured transition asks for a
       smaller step, and the stop time follows from the expected delay.
     - ``kelt char`` halves the step at the smallest and largest entry of each
       table and leaves out a cell that moves 0.2 ps or more
       (``gate::tests::step_limit``). The char report gives each table's change.
   * - R12
     - ``set rndseed`` redraws on every reset, and one added instance shifts
       every later draw.
     - high
     - Monte Carlo decks set ``.option seed`` and hold one cell instance.
       Table and gate share N = 200 and the seeds.
     - ``sigma_mc::seeds_fix_the_draws`` (one seed twice gives identical
       delays, another seed others), ``sigma_mc::a_point_alone_sees_the_same_draws``
       and the deck checks in the same test. ``make sigma-gate`` in CI
       builds sg13g2_inv_1 by Monte Carlo rebased on the sensitivity
       method with the gate on every landing.
   * - R13
     - Local sensitivity costs 1 + 4T runs a point, 49 for sg13g2_mux2_2.
     - medium
     - The method histogram will be drawn only at the sigma gate's points, and
       the report will give each method's cost.
     - Not built. Stands as ``project:sigma-sensitivity``.
   * - R14
     - ngspice keeps about 1.3 MB a transient, so a 12 x 12 per-sample deck
       holds about 4 GB.
     - medium
     - Each point ends with ``destroy all``, and the pool's workers are bounded
       by memory (512 MB each) as well as cores.
     - ``spice_runner::rendered_deck_frees_every_point`` checks the rendered
       deck. The char report and ``spice_runner::one_run_uses_one_thread``
       give the peak resident size of a run.
   * - R15
     - Enabling the kit's commented ``option klu`` changes results but not the
       cache key.
     - low
     - The key includes the .spiceinit text copied beside the deck.
     - ``cache::tests::key_follows_every_part``.
   * - R16
     - Three 200-sample runs of sg13g2_nand3b_1 B falling at 2.5074 ns and
       0.3 pF gave 59.5, 53.8 and 58.5 ps, so a gate against an independent
       run measures sampling noise.
     - high
     - The sensitivity model's linearisation is measured on the direct runs'
       own draws and printed as a part of every gate figure. R21 and R22
       replaced the gate itself, which now judges the table against the
       direct run for both methods and every sample count.
     - ``sigma::gate::tests::linearisation_is_a_part_of_the_error``, and the
       direct runs write each transistor's drawn ``delvto``, ``factuo``,
       ``l`` and ``w`` to ``.draws.csv``
       (``sigma_mc::direct_runs_print_the_drawn_parameters``).
       ``make sigma-sensitivity`` prints the linearisation of every gate
       entry of sg13g2_inv_1 in CI.
   * - R17
     - Yosys ``abc -liberty`` stops on a 4-bit adder with the six cells, which
       lack an inverter and a two-input NAND.
     - high
     - sg13g2_inv_1 and sg13g2_nand2_1 are characterised, and the six-cell
       subset of the kit and its scaled copy are mapped after ``kelt merge``
       with the kit's inverter and NAND.
     - ``make mapping`` runs ``yosys/map.sh`` on a 4-bit adder and a 4-to-1
       multiplexer with an XOR, with each library that CI writes, and fails
       on a warning, a cell outside the library or a netlist without a cell
       of the library under test. OpenSTA then reads each mapped netlist.
   * - R18
     - The CI budget undercounted chain transients, the sigma gate's second
       edge and the rebuilt subset by 20 to 30 minutes.
     - medium
     - The CI table counts every run, and each issue reports the time of each
       CI step.
     - The char report counts the transients of each cell and stage, and
       ``make test`` prints the time of each step. ``doc/report.md`` gives
       the build, char, unit test, timed path, mapping and signoff times of
       the latest clean-clone run on two cores.
   * - R19
     - A reader that takes the kit's relative ``gauss`` sigma as absolute
       steps pmos ``ctl`` by 0.188 instead of 0.368, and a playback with the
       same steps cannot see it.
     - medium
     - Each local parameter sigma is compared with the standard deviation of
       ngspice's own draws over 200 seeds, and a disagreement stops the run.
       The files beside the library are played back against independent
       runs.
     - ``sigma::mismatch::tests::relative_form_and_its_draws`` shows a
       relative sigma read as absolute failing the draws comparison, and
       ``make sigma-sensitivity`` compares the eight sigmas of
       sg13g2_inv_1 with their draws in CI. ``make sigma-gate`` and
       ``make sigma-sensitivity`` run ``kelt playback`` on the Monte Carlo
       and the sensitivity local files against 200 samples of seeds 1001 to
       1200, within three standard errors of Fisher's z. The global
       parameters and their file stand as ``project:sigma-sensitivity`` and
       ``project:global-playback``.
   * - R20
     - The full sigma library was built with no unseen-point check, so a
       group's sigma could ship never compared with a direct run.
     - medium
     - ``kelt sigma`` runs the gate on every group while it builds, leaves
       out a group that misses and exits with 1.
     - ``sigma::gate`` tests, and the gate report committed with the
       sg13g2_buf_8 sample. ``make sigma`` over every cell has not been run
       and stands as ``project:sigma-mc``.
   * - R21
     - The closed-form sensitivity table of sg13g2_inv_1 gives 37.38 ps for
       the fall delay sigma at 2.0926 ns and 0.22 pF, where the direct
       200-sample run gives 41.59 ps, and R16's gate on the run's own draws
       passes it.
     - high
     - The sensitivity method evaluates its linear model on ngspice's draws
       for the table's seeds, and the gate judges the table entry against the
       direct run. The closed form is printed beside each entry.
     - ``make sigma-sensitivity`` in CI. In the run named in
       ``doc/report.md`` under Sensitivity, the closed form of the inv_1 fall
       delay at 2.3 ns and 1.9 fF is 27.243 ps, where the table gives 29.364
       and 29.847 ps (early and late) and the direct run 29.455 and
       30.014 ps.
   * - R22
     - The first 100 seeds miss the 200-seed sigma of sg13g2_inv_1 by more
       than 2 ps in 43 of 432 fall-delay entries, and a library of fewer than
       200 samples is not judged.
     - high
     - Every sample count is judged against the direct 200-sample run, and
       the report splits each figure into sampling, interpolation and, for
       the sensitivity method, linearisation.
     - ``sigma::gate::tests::gate_at_two_hundred_and_one_hundred_samples``.
       The sensitivity LVF of sg13g2_inv_1 at 100 and at 50 samples (runs
       named in ``doc/report.md`` under Sensitivity) left the group out,
       with sampling parts of 3.036 and 2.343 ps in their worst entries.
   * - R23
     - Bilinear interpolation of direct sigma values of sg13g2_inv_1 at its
       144 grid points gives 8.53 ps for the fall transition at 2.0926 ns and
       0.22 pF against 6.75 ps direct, and the grid is already at 12 points.
     - medium
     - Each nominal interval is checked for sigma at its centre, and its
       midpoint joins the sigma table's own index up to 16 points.
     - ``sigma::sensitivity::tests::sigma_centre_estimate_just_below_and_above_a_quarter_of_the_gate``
       and ``sigma::grid::tests::refinement_bound_of_one_picosecond``. In CI
       the sigma table of sg13g2_inv_1 grows from 12 x 12 to 14 x 15
       points.
   * - R24
     - Screening keeps 21 of the 40 local parameters of sg13g2_a221oi_1 A1, so
       its groups cost about 46,700 transients.
     - medium
     - ``kelt sigma --screen-only`` screens every group before a cell's run
       and records its cost.
     - ``make screening`` (outside CI) screened the 23 groups of the eight
       cells. sg13g2_a221oi_1 A1 keeps 25 of 40, 51 transients a point with
       3 nominal runs of its side states, and its whole build took 26,438
       transients (``doc/report.md``, Sensitivity).
       ``sigma::screening::tests`` cover the 0.2% and 1% rule.
   * - R25
     - A char rule that skips every centre whose second-difference estimate is
       below a quarter of the bound skips centres above half of the bound in
       first intervals, where the one-sided estimate runs up to 16 times low.
     - low
     - The centre of the first interval of each axis is always simulated.
     - ``grid::tests::first_interval_of_each_axis_is_simulated_whatever_its_estimate``
       and the other ``grid::tests`` of the rule. ``kelt char --all-centres``
       simulated every skipped centre of the eight cells once, in the run
       named in ``doc/report.md`` under Skipped centres, and none lay above
       half of the bound.
   * - R26
     - ``kelt merge`` of a kit subset without a waveform and a library with one
       put the one waveform on all four cells. signoff reads a library without
       a waveform as a straight ramp, so a ramp-built cell is re-simulated
       under another edge: sg13g2_mux2_2 A0 rising at 133.6 ps goes from
       141.78 to 151.49 ps (+6.8%).
     - medium
     - ``merge`` reads both waveforms, compares them as it compares the
       thresholds, counts a missing one as a straight ramp and refuses a
       clash. An equal waveform is written once.
     - ``liberty_commands::merge_refuses_a_ramp_or_another_waveform`` in both
       orders and with two waveforms under other template names, and
       ``liberty_commands::merge_writes_an_equal_waveform_once``.
   * - R27
     - sg13g2_inv_1 driven by a ramp of each template slew and loaded to that
       slew has the same tail at every slew from 96.6 ps up, so indexing the
       waveform by slew does not separate fast edges from slow ones. With the
       slow inverter shape, sg13g2_xnor2_1 A falling ran +4.3% in delay.
     - medium
     - The library carries one measured shape, chosen by ``kelt driver-study``
       from the stage errors on the path sigma gate's chain. The report states
       the error left on the stages fed by strong drivers.
     - ``make driver-study`` and its committed report
       ``samples/kelt_mos_tt_chain_driver_study.txt``, whose figures are in
       ``doc/report.md`` under Driver waveform with the stages fed by strong
       drivers.
   * - R28
     - signoff takes the nearest waveform row and scales it. kelt's refined
       slews lie halfway between two template slews, so a table of several
       rows leaves the two tools on different rows by rounding, about 0.3 ps
       apart at grid points and 0.6 ps between them.
     - low
     - The waveform has one row, which kelt and signoff both scale to the
       slew that they need, by the time between the library's slew
       thresholds.
     - ``waveform::tests::refuses_garbled_tables_with_their_line`` refuses a
       table of two slews. ``measure::tests::waveform_scales_to_a_slew_other_than_its_own``
       checks the scaling by hand, and signoff's ``arcs`` check of the
       written library runs its own edges from the same row at grid points
       and between them.
   * - S1
     - Local path sigma needs each stage's delay-to-transition correlation,
       which neither the LVF library nor the global file stores. For equal
       stages with a true correlation of 0.5, assuming 1 is 12% high, and for
       a true correlation of 1, assuming 0 is 17% low.
     - high
     - ``kelt sigma`` writes the local delay-transition correlation of each
       table point beside the library, and ``kelt pathsigma`` reads it.
     - ``kelt sigma`` writes the sigma of delay and transition and their
       correlation at every sigma point to ``.local.csv``, played back in CI
       by ``kelt playback``. ``kelt pathsigma`` interpolates it at each
       stage, tested off the grid in
       ``path::sigma::tests::correlation_between_the_rows_of_its_grid``.
   * - S2
     - The 2 ps sigma gate compares only Monte Carlo tables, while the
       sensitivity method leaves out mobility and width. Where they carry 36%
       of the variance, a 12 ps sigma is written as 9.6 ps.
     - high
     - The same gate will judge tables written by the sensitivity method,
       reusing the direct runs.
     - Not built. The rule is in the row ``project:sigma-sensitivity``.
   * - S3
     - A parser that drops a repeated complex attribute or a nested group on
       the first read still passes parse, write, parse, because both trees lack
       the item.
     - high
     - The round-trip test also compares the written text with the source,
       token by token, with a tokeniser that shares nothing with the parser.
     - ``liberty_roundtrip::kit_libraries_round_trip`` on the six kit files and
       ``liberty_roundtrip::repeated_attributes_survive``. A probe that made
       the parser drop part of each value passed the tree comparison and
       failed the token comparison.
   * - P1
     - OpenSTA 3.1 merges slews over false conditional groups. Six a221oi_1
       C1 stages timed 19.3% slow.
     - high
     - ``sta/timed_path.tcl`` disables every arc disabled by constant.
     - ``make paths`` on ``repeat_c1`` and ``repeat_xnor``, and
       ``timed_paths::the_next_stage_sees_the_slew_of_the_side_state``.
   * - P2
     - Receivers with open outputs draw more charge than the 50% window
       held. An inverter driving eight NAND inputs timed 12.2% fast.
     - high
     - A window chosen by the study, now as in P3.
     - ``make paths`` on ``fanout4`` and ``fanout8``, and
       ``make capacitance-study``.
   * - P3
     - At the third load no window timed both buf_8 receivers (12.0% slow)
       and twelve NAND receivers (13.1% fast).
     - high
     - A mean of the 50% and 80% windows at the first load.
     - ``make paths`` on ``fanout12``, ``fanout16`` and both
       ``inv_to_*_buf8`` chains.
   * - P4
     - At the middle slew single NAND and inverter receivers on bare nets
       timed 10.2% slow.
     - high
     - The study chooses the slew as well.
     - ``make paths`` on ``single_inv``, ``single_nand`` and
       ``single_nand_wire1``.
   * - P5
     - single_inv timed 10.26% slow at a middle slew of the template.
     - high
     - The study weighs the two windows, now 65 to 35 at 0.3294 ns.
     - ``make paths`` at the middle slews on ``single_inv``,
       ``single_nand`` and ``fanout16``.
