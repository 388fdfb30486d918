# kelt manual

kelt reads and writes Liberty without loss and characterises IHP SG13G2 standard cells with ngspice. This page covers `kelt char`. Timed paths and mapping are described in [paths.md](paths.md), and the Liberty commands `kelt check`, `kelt subset`, `kelt scale` and `kelt merge` are described in [liberty.md](liberty.md).

## kelt char

    kelt char --cells sg13g2_buf_8,sg13g2_nand3b_1,sg13g2_a221oi_1,sg13g2_mux2_2,sg13g2_xnor2_1,sg13g2_ebufn_2 --corner mos_tt -o build/lib/mos_tt/kelt_mos_tt.lib

| option | meaning | default |
|---|---|---|
| `--cells LIST` | kit cells, separated by commas | required |
| `--corner NAME` | section of the kit's `cornerMOSlv.lib` | required |
| `-o, --output FILE` | Liberty file to write | required |
| `--build DIR` | folder for the cache and the run folders | `build` |
| `--jobs N` | ngspice workers | cores, bounded by free memory at 512 MB a worker |
| `--all-centres` | also simulate every centre that the refinement rule skipped, and report how far each lies from the tables | off |
| `--max-load C` | last load of every output's load index, in the kit Liberty's `capacitive_load_unit` (pF), which must lie above the template's first load | the output's `max_capacitance` in the kit Liberty |
| `--window-copies DIR` | also write one copy of the library for each slew of the kit template and each capacitance window into `DIR`, for the capacitance study. A copy is named `OUT` with the window's tag (`whole_edge`, `slew_end`, `delay_threshold`, or `delay_and_slew_` and the delay window's weight in percent) and the slew in ps in place of `lib`, such as `kelt_mos_tt.delay_and_slew_55.174ps.lib` | off |

| corner | model section | kit Liberty header | vdd (V) | temperature (C) |
|---|---|---|---|---|
| mos_tt | mos_tt | sg13g2_stdcell_typ_1p20V_25C.lib | 1.2 | 25 |

`PDK_ROOT` must name the folder that holds `ihp-sg13g2`, and `ngspice` must be on `PATH`. kelt sets `PDK=ihp-sg13g2` for every ngspice run, because the machine's default is another kit.

### Outputs

| file | contents |
|---|---|
| `OUT` | the library of every cell that passed |
| `OUT` with `.char.txt` in place of `.lib` | the run's report: transients run and cached, CPU time a transient, peak memory of one ngspice run, transients and ngspice seconds for each cell and each stage, each cell written or left out with its reason, and for each group its axes, its centres simulated and skipped, and for each table the worst unseen-point error, the worst error at a simulated centre, where each lies, and the step-test change. With `--all-centres` it also gives, for each cell, the skipped centres, how many of them lie above half of the bound and above the whole bound, and the worst, and lists every skipped centre above half of the bound |

Both files are written under a temporary name and renamed when complete. A run that fails leaves no library behind.

| exit code | meaning |
|---|---|
| 0 | the library was written; cells left out are named on standard error and in the report |
| 1 | nothing was written: an unknown cell or corner, a missing `PDK_ROOT`, kit file or ngspice, or no cell passed |

### Header

The library header is copied at run time from the kit Liberty of the corner: `delay_model`, the units, the delay and slew thresholds, `slew_derate_from_library`, `nom_process`, `nom_temperature`, `nom_voltage`, `operating_conditions` and `default_operating_conditions`. The corner's supply and temperature are checked against `nom_voltage` and `nom_temperature`. kelt adds `voltage_map` for VDD and VSS, the driver waveform with its template, and one `lu_table_template` for each table size. Cell area is the product of the `SIZE` of the cell's macro in the kit LEF.

### Cells and arcs

Pins, directions, functions and `three_state` expressions come from the kit Liberty, and the cell netlist from the kit's `sg13g2_stdcell.spice`, included as it is. A DC truth-table run in ngspice checks every input vector before any timing run. Each three-state output is pulled towards mid-rail through 100 kohm in that run. An output that its `three_state` expression turns off must settle within 10% of the swing of mid-rail, and every other output within 10% of the rail that its function asks for.

For each input of an output's function, a side state is an assignment of the other inputs under which the output follows the input and is driven. Every side state is simulated on the state grid, which takes every other point of each axis of the first grid with both ends kept (4 by 4 of the kit template's 7 slews by the cell's 7 loads). At every other point, those of the first grid included, only the states that are slowest at a corner of the enclosing interval of the state grid are simulated, taken for either table of the edge. A state that is slowest at none of those corners would have to cross another state's curve twice within one interval. A run of code that differed only in simulating every state at all 49 points of the first grid (uncommitted, on six workers) wrote the same tables except four of sg13g2_mux2_2 A0 and A1, which differ by at most 0.014 ps, and the same input capacitances within 0.001 fF, whose settling window follows the states simulated at the capacitance point. The state grid took 1,000 of that run's 10,676 transients off. The test `char_second_simulation::a221oi_table_takes_the_slowest_of_three_side_states` compares one point off the state grid with a deck that simulates all three side states of sg13g2_a221oi_1 A1. An input with one sense gets one timing group without `when`, whose tables hold at every point the largest value over its side states, taken for each of the four tables on its own. An input with both senses gets one group a sense, with `when` and `sdf_cond`. Each group has `cell_rise`, `rise_transition`, `cell_fall` and `fall_transition`.

A group without `when` holds the slowest side state at every point, so a path whose side inputs hold a faster state would be timed by the slowest state's table. After the first grids are refined, every side state of a combinational group without `when` is compared on the state grid with the group's four tables. A state that differs by more than the unseen-point bound (5% or 2 ps) at some point gets a timing group of its own, with `when` and `sdf_cond` naming the state (for example `!A1&!A2&!B1&!B2` and `A1 == 1'b0 && A2 == 1'b0 && B1 == 1'b0 && B2 == 1'b0`). Its tables start from the first grid and are refined and gated like any other group's. The group without `when` stays and still holds the slowest state, so a tool that ignores conditions stays on the safe side. A state within the bound everywhere is covered by the group without `when`. The report lists every state with its largest difference, the table and point where it lies, and whether it got a group of its own. OpenSTA takes the delay and the output slew of a state's group when the side inputs are set by `set_case_analysis` and the arcs that it then reports as disabled by constant are disabled with `set_disable_timing`, as `sta/timed_path.tcl` does (Timed paths and mapping, kelt paths). With case analysis alone it passes on the slew of the group without `when`.

| cell | groups |
|---|---|
| sg13g2_buf_8 | A positive |
| sg13g2_nand3b_1 | A_N positive, B and C negative |
| sg13g2_a221oi_1 | A1, A2, B1 and B2 negative over three side states each, C1 negative over nine |
| sg13g2_mux2_2 | A0 and A1 positive, S positive when `!A0&A1` and negative when `A0&!A1` |
| sg13g2_xnor2_1 | A positive when `B` and negative when `!B`, B positive when `A` and negative when `!A` |
| sg13g2_ebufn_2 | A positive with TE_B low, TE_B `three_state_enable` (negative) and `three_state_disable` (positive) |

### Three-state outputs

An input of a `three_state` expression gets a `three_state_enable` and a `three_state_disable` group. For sg13g2_ebufn_2 the enable is TE_B falling and the disable TE_B rising. The rise tables of an enable group describe Z to 1 (A high) and its fall tables Z to 0 (A low). The rise tables of a disable group describe 0 to Z (A low) and its fall tables 1 to Z (A high).

| group | stimulus | delay | transition |
|---|---|---|---|
| enable | Z precharged by `.ic` to the opposite rail, which ngspice releases at time zero, 20 ps before the input edge starts | input threshold to output threshold, negative where Z moves before TE_B reaches its threshold | between the slew thresholds, over the derate |
| disable | Z held by a voltage source at 10% of the swing (0 to Z) or 90% (1 to Z), with no load | input threshold to the last time the current into the source falls to 20% of its value at the start of the input edge | the last falls of that current through the upper and lower slew thresholds, as shares of its starting value, over the derate |

A disable is timed into a held output, so its tables do not depend on the load. Its load axis holds the first and last load of the cell's axis.

The plan ends the disable delay when the current has fallen to 10%. On sg13g2_ebufn_2, a straight ramp on TE_B feeds about 8% of the starting current into Z until the ramp ends, and the current of 1 to Z dips below 10% and rises above it again at slews from 0.08 to 0.13 ns. Where that happens the crossing time of 10% jumps, which no table can follow. The test `three_state::disable_current_crosses_a_fifth_once_where_a_tenth_jumps` shows it on two pairs of ramps 1.2 ps apart: the first crossing of 10% moves by 18.5 ps at slew 0.08 ns and the last by 41.5 ps at 0.135 ns, while the crossings of 20% move by less than 0.5 ps. The delay therefore ends at 20%. Driven by the driver waveform, which leaves the rail slowly, the same pairs cross 10% once and move it by less than 0.5 ps, and 20% is kept, as the test also checks.

The output's `capacitance`, `rise_capacitance` and `fall_capacitance` are measured with the driver off. The pin is driven by edges of the driver waveform at the middle slew of the kit template, from 0 V to the supply and back, and the charge drawn from the source from the start of one edge to the start of the next, over the supply voltage, is taken for each edge. This is done for every assignment of the other inputs that turns the output off (TE_B high, A low or high), and the largest charge of each edge is written.

OpenSTA indexes an output's tables by the whole net capacitance, which includes the output pin's own capacitance of that edge. The tables of a three-state output are therefore written with `index_2` equal to the external load of the deck plus `rise_capacitance` for the rise tables and plus `fall_capacitance` for the fall tables, so rise and fall tables of one group carry different `index_2` values. `max_capacitance` is the smallest last index of the output's tables.

### Driver waveform

No cell drives a straight ramp. A cell's output leaves the rail slowly and approaches the other rail along a tail, and an input stage that switches high in the swing sees that tail. Every input edge that kelt applies is therefore the output edge of a kit cell, which the library carries as its `normalized_driver_waveform`.

`kelt char` measures it before any arc, in the deck template `driver.sp` with `driver_point.sp`. The driver, sg13g2_inv_1, is driven by a straight ramp of the measurement slew, 0.0966 ns, and its output is loaded until the time between its slew thresholds equals that slew times `slew_derate_from_library`, within 0.01%. The load is found by straight-line steps inside a bracket of loads, at most eight decks an edge. Both output edges are measured and the report gives each edge's load and the time from 80% to 90% of the swing as a share of the slew. The time at which the output first crosses each of 27 levels of its swing is recorded. The first crossing is where the running extreme of the edge reaches the level, so the coupling bump beyond the rail before the edge drops out. The edge approaches the rail exponentially and never reaches it, so its ends are taken where it is within 0.5% of the swing of each rail. That tolerance is 6 mV at 1.2 V and moves only the last segment of the table, from 99% to 100%, which lies above every delay and slew threshold of the kit's Liberty.

| normalized voltages written |
|---|
| 0, 0.01, 0.02, 0.05, 0.1 to 0.9 in steps of 0.05, 0.93, 0.95, 0.97, 0.98, 0.99, 1 |

The library carries one row, the rising output edge of the driver, with the measurement slew as its single `index_1` value and its own `lu_table_template`, `driver_waveform_template`, with the variables `input_net_transition` and `normalized_voltage`. A falling input edge is its mirror. Every tool scales that one row to the slew it needs, so that the time between the library's slew thresholds is the slew times the derate, and kelt and signoff build the same edge at every slew, on and between grid points. A table of several slews would leave the two tools choosing rows differently at kelt's refined slews, because signoff takes the nearest row and kelt's refined slews lie halfway between two template slews (design review R28).

The driver, the measurement slew and the choice of one shape for both edges come from `kelt driver-study`, which drives each stage after the first of the path sigma gate's chain by a straight ramp, by each candidate waveform and by a replay of the stage's real input edge from the nominal chain, 200 Monte Carlo samples a stage with mismatch on the stage alone. The candidate whose summed stage delays and root sum of squares of stage sigmas lie closest to those of the replay, taking the largest of the four errors over both chain input edges, is chosen. The study's report is committed as `samples/kelt_mos_tt_chain_driver_study.txt` and its figures are in the project report under Driver waveform.

    kelt driver-study samples/kelt_mos_tt_chain_lvf.lib --chain tests/cases/paths/five.chain --slew 0.1 --samples 200 --seed 1 -o build/study/driver_study.txt

| option | meaning | default |
|---|---|---|
| `LIB` | LVF library of the chain's cells with its `.local.csv`, read for the stages' loads and the chain's input edge | required |
| `--chain FILE` | chain description in the format of `kelt paths` | required |
| `--slew NS` | input slew of the chain | required |
| `--samples N`, `--seed S` | Monte Carlo samples a stage and drive, and the first seed | 200, 1 |
| `--corner NAME` | section of the kit's `cornerMOSlv.lib` | mos_tt |
| `-o FILE` | report to write as well as print | required |
| `--build DIR`, `--jobs N` | run folders and cache, and ngspice workers | `build`, cores |

The candidates are the rising and falling output of sg13g2_inv_1 at 0.0966 and 0.3294 ns, each for both edges, and each pair at one slew with each input edge taking the driver's output edge of the same direction. The replay of a stage is its input net in the nominal chain, recorded at the same 27 levels, so the coupling bump of the real edge drops out of it as well.

| drive | largest of the four errors |
|---|---|
| straight ramp | 15.02% |
| sg13g2_inv_1 rising output at 0.0966 ns, both edges | 2.86% |
| sg13g2_inv_1 rising output at 0.3294 ns, both edges | 3.12% |
| sg13g2_inv_1 each input edge by its own output edge at 0.0966 ns | 3.39% |
| sg13g2_inv_1 falling output at 0.0966 ns, both edges | 5.96% |

### Measurement

Every input edge is a PWL source from the library's driver waveform, scaled so that the time between the slew thresholds is the index value times `slew_derate_from_library`. The edge starts 20 ps into the transient, and its input threshold is crossed where the waveform crosses it. A library without a waveform, such as the kit's, drives straight ramps from rail to rail. Delay runs from the input's delay threshold to the output's, and transition is the time between the output's slew thresholds divided by the derate. The load is an ideal capacitor. A failed measurement fails its cell, which is left out of the library. It is never replaced by a default.

The maximum time step of a point is one fiftieth of the expected output transition, at most 20 ps. The expected values come from a pilot run at the four corners of the grid, and later from the measured grid. The pilot runs the lightest load at a 2 ps step for 1 ns after the input threshold and the heaviest at 10 ps for 5 ns. A point whose measured transition asks for a step smaller than the one used by more than a quarter is rerun at the right step, at most twice. The stop time is twice the expected delay plus transition after the input crosses its delay threshold, and it is tripled, at most twice, when the output has not crossed its thresholds.

Every input pin is written with the same rule. Its charge drawn from the input source is taken from the start of its edge to the crossing of the input's delay threshold (50% of the swing) and to the crossing of the far slew threshold (80% of the swing in this kit), each over the voltage swept in its window. The written `rise_capacitance` and `fall_capacitance` are a weighted mean of the two windows' capacitances for that edge, 65% of the 50% window and 35% of the 80% window, and `capacitance` is the mean of rise and fall. The point is the 0.3294 ns slew of the kit template, its middle slew, and the first load of the cell's load index (1 fF), with the input's first side state applied. ngspice finds each window's end on the pin's own voltage, and an edge that never reaches it fails the cell with the pin named. The charge over the whole edge is measured in the same transient, and the report gives every window beside the written value. A three-state output keeps the whole edge with its driver off, as described under Three-state outputs.

### Capacitance window

The driver waveform's tail lasts until the driven output has switched, so a charge taken over the whole edge counts the whole Miller charge of the receiver. A driving cell's delay to its own 50% point depends on the charge drawn up to that crossing, and its transition on the charge up to 80%. OpenSTA takes one capacitance a pin and edge for both, so a weighted mean of the two windows is written. The charge up to a crossing also depends on how far the receiver's output has moved by then. The first load is nearest the open and lightly loaded receivers of the timed paths. The slower the input edge, the more of the receiver's output swing and Miller charge falls before the crossings, so the plain mean of sg13g2_nand2_1 A rises from 3.011 fF at 0.0966 ns to 3.316 fF at 0.174 ns and 3.441 fF at 0.3294 ns. A net of one receiver and no wire has a fast edge, and a net of sixteen receivers a slow one, and one capacitance a pin must serve both. The plain mean at 0.174 ns times single_inv 10.26% slow, and at 0.3294 ns single_nand 11.26% slow, where fanout16 lies 8.21% and 6.11% fast. A larger weight on the 50% window lowers every pin's capacitance by nearly the same share, and at 65% and 0.3294 ns both ends lie within 10%.

`make capacitance-study` runs `kelt char` of the eight cells with `--window-copies`, which measures every input pin in the eight windows at each of the seven slews of the kit template, all at the first load. Then `kelt capacitance-study` times every chain of `tests/cases/paths` with each of the 56 copies through `kelt paths`, at the slews and input edges that `make paths` times, and chooses the copy with the smallest worst error. Where copies lie within 0.5 points of the smallest worst error, the one among them with the smallest worst error on the fanout chain is chosen. The command fails when `kelt char` writes another window or slew than the chosen one. Its report is committed as `samples/kelt_mos_tt_capacitance_study.txt`. The eight windows are the whole edge, the start to the 50% crossing, the start to the 80% crossing and five weighted means of the last two, whose weights on the 50% window are 50%, 55%, 60%, 65% and 70%. It chose the mean weighted 65 to 35 at 0.3294 ns over the seventeen chains of `tests/cases/paths`, namely all_cells, fanout, fanout4, fanout8, fanout12, fanout16, five, heavy, inv_to_three_buf8, inv_to_four_buf8, repeat_c1, repeat_xnor, select, side_states, single_inv, single_nand and single_nand_wire1, each at 0.0186 and 1.263 ns and single_inv, single_nand and fanout16 at 0.174 and 0.3294 ns as well. The mean weighted 55 to 45 at 0.174 ns has the smallest worst error, 9.30%, and the chosen copy lies within 0.5 points of it at 9.36% with the smallest error on the fanout chain of the copies in that band. The load is not compared by the study. The report gives the study's run and its figures under Input capacitance window.

    kelt capacitance-study --lib build/study/capacitance/kelt_mos_tt.lib --corner mos_tt tests/cases/paths/*.chain -o study.txt

| option | meaning | default |
|---|---|---|
| `--lib FILE` | library written by `kelt char --window-copies`, with its copies in the same folder | required |
| `--corner NAME` | section of the kit's `cornerMOSlv.lib` | required |
| `CHAIN ...` | chain descriptions, as for `kelt paths` | required |
| `-o, --output FILE` | report to write | required |
| `--build DIR` | folder for the cache and the run folders | `build` |
| `--jobs N` | ngspice workers | cores, bounded by free memory |

The report gives each input pin's rise and fall capacitance in every copy, the error of every path in each window at the chosen slew, each copy's worst error, its worst error on the fanout chain and its range, the copy chosen with its reason, and the window and slew that `kelt char` writes. `kelt paths` writes its own report for each copy beside it, with `paths.txt` in place of `lib`.

### Grid and refinement

Slews start from the slew index of the kit's delay template. Loads start from its load index scaled so that the last point equals the `max_capacitance` of the cell's output in the kit Liberty, or `--max-load` where it is given, with the first point kept. After each pass the centres of the grid intervals not yet checked are considered, for each output edge on its own with the two tables of that edge. Where a simulated centre misses bilinear interpolation by more than 2.5% or 1 ps, whichever is larger, the midpoints of the interval's four edges are simulated too, for the output edges that missed. The axis whose edge midpoints miss gains its midpoint, and both axes do where both or neither miss. Only a simulated centre can split an interval.

Bilinear interpolation is exact for the twist of a surface, so its error at an interval's centre is close to h²/8 times the second derivative along each axis, where h is the interval's width on that axis. The second derivative along an axis is estimated from the grid's second differences at both ends of the interval, on both of its edges, and the largest is taken. The estimate of a table is the sum of the two axes. A centre is simulated where the estimate of either table of the edge is above a quarter of the sign-off bound (5% or 2 ps of the interpolated value), in the first interval of either axis, and where an axis has only two points. The first intervals are always simulated because the curvature is largest there and only a one-sided estimate exists, which ran up to 16 times low on the sample that this rule was first counted on (design review R25). A centre whose estimate is above half of the bound is simulated at once. The other centres that the rule keeps wait until a pass has no such centre left, because a split of a neighbouring interval shortens the second differences that flagged them, and a later pass may skip them.

`kelt char --all-centres` simulates every centre that the rule skipped once more after the gates, compares it with the written tables and adds the result to the report. It does not change the library. The test `grid::tests::a_kink_between_half_and_the_whole_bound_is_simulated` is ignored and stands on `signoff/pending`: a kink in the middle of an interval shows in the second differences at a quarter of its error at the centre, so a kink whose error lies between half of the bound and the whole bound is skipped.

The midpoints asked for are taken in order of the size of the miss, and one pass fills at most half of the room left on an axis. An interval whose midpoint is not taken is checked again in the next pass. An axis holds at most 12 points. Only an interval that misses its centre by more than the sign-off bound itself (5% or 2 ps) may take its axes up to 20 points, so that the cell is not left out for want of points. The plan allows 12. With 12 points on each axis the enable group of sg13g2_ebufn_2 missed the unseen-point gate at slow slews and loads below 10 fF, where Z follows TE_B's input edge. The pass repeats until no centre misses or the axes are full.

### Own gates

| gate | rule | where it fails |
|---|---|---|
| unseen points | at five points of each table at one third of an interval in both axes, one of them in the last interval of both, interpolation within 5% or 2 ps of ngspice, whichever is larger | the cell is left out |
| centres | every simulated centre of the final grid within the same bound after refinement | the cell is left out |
| step test | halving the step at the smallest and largest entry of each table moves it by less than 0.2 ps | the cell is left out |

A cell that is left out must stand on `signoff/pending` as `kelt:liberty:CELL/CORNER/present` with its measured error. Otherwise signoff fails its `liberty` check, and CI fails with it.

### Runner and cache

A job is one deck in a run folder of its own worker, `build/run/PID-wN`, which carries the process id so that two kelt runs on one build folder never share a worker's folder. The deck templates are in `decks/`: `driver.sp` with `driver_point.sp` for the driver waveform, `arc.sp` with `arc_point.sp` for each point, `capacitance.sp`, and `truth.sp` with `truth_state.sp` for each vector. The driver deck is the only one with a straight ramp, the edge that the driver is measured under. A deck holds up to 16 points of one arc. Each point sets its side state, input edge and, for an enable, the precharge level through `alterparam`, so points of every side state and output edge of the arc share one deck and one start-up of ngspice, in which it loads the kit's models. The report gives the time of one start-up. Each point ends with `destroy all`. A disable deck holds the points of one side state and edge, because its hold source depends on the edge. The templates `disable.sp` and `disable_point.sp` time disable arcs, and `output_capacitance.sp` measures a three-state output with its driver off. ngspice runs as `ngspice -b` with the kit's `.spiceinit` copied beside the deck and `set num_threads=1` appended, because ngspice ignores `OMP_NUM_THREADS`. Progress goes to standard error as jobs done of the stage's total. On a terminal it is one line that is rewritten after every job. Otherwise a line is written each time another tenth of the stage's jobs has finished, so a CI log holds at most ten lines a stage.

ngspice once ended with exit code 1 and "no simulations run" on a deck that ran clean 549 times afterwards. A job whose ngspice run fails is therefore run once more, and its deck and log are kept under `build/failed/`. A second failure fails the job, and the report counts the reruns.

Results are cached under `build/cache/` by SHA-256 of the deck text, the `.spiceinit` text, the contents of every model and OSDI file that the deck reaches, and the ngspice version. The kit's cell netlist is one of the reached files. A cache hit returns the measured values only, and no waveform is kept.
