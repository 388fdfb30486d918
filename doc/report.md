# Report

Every figure here comes from one run unless its section or row names another. Since commit b6c3da1 every input edge of kelt's decks is the library's driver waveform, and the committed samples were made again on it. The sections Driver waveform, Input capacitance window, Conditional timing groups, Monte Carlo rebased on the sensitivity shape, Second simulations, Path sigma, Timed paths and CI steps describe the samples made that way, and each names its runs. The sections Cost, Skipped centres, Tables, Agreement with the kit, Three-state buffer, Sigma, Sensitivity and Mapping describe the library of straight ramps before it and are kept as the record of those runs, with the before figures of the driver waveform taken from them. They come from `.ci/run` on a clean clone of commit 754edc5, limited to two cores by `taskset -c 0,1`, with an empty `HOME`, on 2026-12-21, except Sensitivity, which comes from the same kind of run on commit 033cf52. That run characterised eight cells at mos_tt with an empty cache, the six of the specification and sg13g2_inv_1 and sg13g2_nand2_1, and built the LVF of sg13g2_buf_8. Its char figures are read from `build/lib/mos_tt/kelt_mos_tt.char.txt`, the sigma figures from `build/sigma/kelt_mos_tt_buf_8_lvf.sigma.txt` and `.local.csv`, the timed paths from `build/paths/report.txt` and the kit comparison from `build/signoff/kelt/`. The figures marked before in Cost come from the same kind of run on commit 28d3cae.

## Driver waveform

`kelt char` of the eight cells on the code of commit 11c6348, with six workers and an empty cache, measured the waveform and wrote the library committed as `samples/kelt_mos_tt.lib`, whose tables later commits rebuild byte for byte. Its report gives the driver's two output edges.

| output edge of sg13g2_inv_1 | load | slew | decks of the load search | 80% to 90% over the slew |
|---|---|---|---|---|
| rise, the shape written | 22.203 fF | 0.09660 ns | 4 | 0.339 |
| fall | 30.784 fF | 0.09659 ns | 3 | 0.283 |

`driver_waveform::a_second_deck_of_the_driver_gives_the_table_shape` drives sg13g2_inv_1 by a ramp of 0.0966 ns into 22.203 fF in a deck of its own. From 20% to 50%, 80% to 90% and 90% to 98% of the swing it takes 0.4343, 0.3388 and 0.7159 of its slew, the table's shares to four digits.

### The driver study

`make driver-study` ran 9,600 transients with four workers on a copy of the chain sample that carried the input capacitances of commit 58aed72 (uncommitted), and read the sample for the loads of the stages. The same command on the sample of commit 99510fd, which is that copy byte for byte, read every deck from the cache and wrote the committed report. Its report is `samples/kelt_mos_tt_chain_driver_study.txt`, and the kelt manual gives its choice under Driver waveform. Over the stages u2 to u5, against the replay of each stage's real input edge:

| drive | rising input: summed delay | rising input: sigma | falling input: summed delay | falling input: sigma |
|---|---|---|---|---|
| straight ramp | -20.49 ps, -3.98% | -15.02% | -18.96 ps, -4.87% | -7.07% |
| the library's waveform | +1.55 ps, +0.30% | -2.86% | +7.97 ps, +2.05% | -0.12% |

The sigma column is the root sum of squares of the stage sigmas. The waveform leaves the stages that strong drivers feed slow, because their real edges are steeper in the tail than the inverter's. Those are the errors to expect beside the path figures below.

| stage fed by a strong driver | input | delay against the replay | sigma against the replay |
|---|---|---|---|
| u2 sg13g2_nand3b_1 B, fed by sg13g2_buf_8 | fall at 18.8 ps | +5.52% | +1.13% |
| u2 sg13g2_nand3b_1 B | rise at 18.1 ps | +1.24% | +1.00% |
| u5 sg13g2_xnor2_1 A, fed by sg13g2_mux2_2 | fall at 46.2 ps | +5.66% | +5.38% |
| u5 sg13g2_xnor2_1 A | rise at 36.5 ps | +2.14% | +3.19% |

### Before and after

Before is the library of straight ramps, the committed sample of commit 9ecf786. After is the rebuilt sample. The signoff figures after come from `signoff run signoff/kelt.toml --only arcs,reference,liberty,logic` on the rebuilt library, and before from the same checks on a copy of the configuration that named the earlier sample (uncommitted). The unseen points and timed paths before come from the sections Tables and Timed paths, whose runs wrote the same library bytes, and after from `build/lib/mos_tt/kelt_mos_tt.char.txt` and `make paths` on commit 79389d9.

| figure | before | after |
|---|---|---|
| kit median error, signoff `reference` | 3.24% | 1.79% |
| worst unseen point, share of the bound | 53%, nand3b_1 C rise_transition 1.06 ps | 54%, xnor2_1 A when !B cell_fall 1.76 ps |
| signoff `arcs` items passed | 184 of 195 | 183 of 195 |
| its worst item outside sg13g2_ebufn_2, share of the bound | 49%, mux2_2 S when A0&!A1 fall slew between points, -2.65% | 54%, a221oi_1 C1 fall slew at a grid point, +2.69% |
| timed paths, the five chains' worst error | -8.96%, fanout falling input at 0.0186 ns | +8.28%, all_cells falling input at 0.0186 ns |
| timed paths, range of the errors | -8.96% to +2.81% | +2.88% to +8.28% |
| transients of the char run | 9,676 | 9,080, of which 25 are the driver's |

Every failing `arcs` item is one of sg13g2_ebufn_2, under its two 'tool:' rows, 11 before and 12 after. The kit's own tables lie closer to the library driven by the waveform, at a median of 1.79%.

OpenSTA now times every chain 2.9% to 8.3% slower than ngspice, where it was up to 9% fast. Two causes add up. The stages that strong drivers feed run slow, as the study shows. And pin capacitances rose by up to 21% (sg13g2_inv_1 A from 3.069 to 3.718 fF, sg13g2_nand3b_1 B from 3.029 to 3.458 fF, sg13g2_buf_8 A from 9.650 to 9.687 fF). The charge is taken over the whole input edge, and the waveform's tail lasts until the driven output has finished switching, where the ramp ended before it had and left part of the Miller charge out. A deck of sg13g2_inv_1 with 23.4 fF on its output (uncommitted) gave 3.749 fF over the waveform's edge at 0.3294 ns and 3.643 fF over the ramp's, and 3.749 fF for both once the window ran 2 ns past the edge. signoff's `arcs` check took every input capacitance within its factor of 1.35 before and after.

## Input capacitance window

`make capacitance-study` ran on commit 4e94189 with eight workers, and its report is committed as `samples/kelt_mos_tt_capacitance_study.txt`. It measured every window of every input pin at the first load of its cell's load index and at each of the seven slews of the kit template, and timed the seventeen chains of `tests/cases/paths` with each of the 56 copies of the library. Each chain is timed at both input edges and two slews, and single_inv, single_nand and fanout16 at four slews, 80 paths in all. The decks of 49 copies came from the build folder's cache of a run of the same study with the seven windows of commit 1bcc71b. The first table gives each copy's worst error over the 80 paths with the sign of the end of its range where it lies. A column named by two numbers is the mean of the 50% and 80% windows with those weights.

| slew (ns) | whole edge | start to 80% | start to 50% | 50 to 50 | 55 to 45 | 60 to 40 | 65 to 35 | 70 to 30 |
|---|---|---|---|---|---|---|---|---|
| 0.0186 | +15.68% | -21.42% | -23.95% | -22.44% | -22.54% | -22.64% | -22.75% | -22.85% |
| 0.0966 | +16.33% | +16.96% | -19.34% | -13.44% | -14.03% | -14.63% | -15.22% | -15.81% |
| 0.174 | +16.34% | +19.78% | -18.12% | +10.26% | +9.30% | -10.20% | -11.20% | -12.20% |
| 0.3294 | +16.35% | +20.12% | -16.89% | +11.26% | +10.36% | +9.45% | -9.36% | -10.44% |
| 0.6408 | +16.35% | +20.19% | -15.64% | +11.90% | +11.05% | +10.20% | +9.36% | -9.53% |
| 1.263 | +16.35% | +20.22% | -14.34% | +12.60% | +11.82% | +11.03% | +10.25% | +9.47% |
| 2.5074 | +16.36% | +20.23% | -12.91% | +13.44% | +12.74% | +12.04% | +11.34% | +10.64% |

The mean weighted 55 to 45 at 0.174 ns has the smallest worst error, 9.30%, and five copies lie within 0.5 points of it, 65 to 35 and 60 to 40 at 0.3294 ns, 65 to 35 and 70 to 30 at 0.6408 ns, and 70 to 30 at 1.263 ns. Of the six, the mean weighted 65 to 35 at 0.3294 ns has the smallest error on the fanout chain, 1.47% against 1.53% to 2.47%, and was chosen. Its worst error is 9.36%. The plain mean at 0.174 ns, written before, times single_inv 10.26% slow at a rising input of 0.174 ns. A larger weight on the 50% window lowers every pin's capacitance by nearly the same share, so at each slew it trades the chains of single receivers against fanout16, and the slower the copy's slew, the larger the weight that balances them. The second table gives each chain's worst error at 0.3294 ns, and its last two rows the worst and the range over all 80 paths.

| chain | whole edge | start to 80% | start to 50% | 50 to 50 | 55 to 45 | 60 to 40 | 65 to 35 | 70 to 30 |
|---|---|---|---|---|---|---|---|---|
| all_cells | +4.56% | +4.95% | -1.81% | +2.53% | +2.29% | +2.04% | +1.80% | +1.59% |
| fanout | +8.38% | +11.39% | -5.70% | +3.78% | +3.01% | +2.24% | +1.47% | -1.56% |
| fanout12 | +3.45% | +7.91% | -14.32% | -4.02% | -4.85% | -5.85% | -6.85% | -7.90% |
| fanout16 | +1.96% | +6.33% | -16.89% | -6.11% | -7.19% | -8.28% | -9.36% | -10.44% |
| fanout4 | +10.18% | +14.76% | -10.28% | +4.29% | +3.26% | +2.23% | -1.66% | -2.90% |
| fanout8 | +5.58% | +9.64% | -10.76% | -2.70% | -3.42% | -4.15% | -4.88% | -5.61% |
| five | +4.54% | +4.00% | +2.23% | +3.11% | +3.02% | +2.94% | +2.85% | +2.76% |
| heavy | +2.89% | +2.80% | +1.63% | +2.22% | +2.16% | +2.10% | +2.04% | +1.98% |
| inv_to_four_buf8 | +10.30% | +10.29% | -8.02% | +2.91% | +2.18% | +1.44% | -1.90% | -2.78% |
| inv_to_three_buf8 | +10.74% | +11.42% | -4.94% | +4.37% | +3.67% | +2.96% | +2.26% | +1.56% |
| repeat_c1 | +9.89% | +11.29% | +3.81% | +7.55% | +7.18% | +6.81% | +6.43% | +6.06% |
| repeat_xnor | +1.87% | +2.05% | -1.66% | +0.62% | +0.47% | -0.46% | -0.59% | -0.71% |
| select | +4.80% | +5.69% | +0.46% | +3.08% | +2.82% | +2.55% | +2.29% | +2.03% |
| side_states | +5.78% | +6.50% | +1.23% | +3.72% | +3.44% | +3.16% | +2.87% | +2.58% |
| single_inv | +15.96% | +19.91% | +1.93% | +10.93% | +10.02% | +9.11% | +8.20% | +7.30% |
| single_nand | +16.35% | +20.12% | +2.30% | +11.26% | +10.36% | +9.45% | +8.55% | +7.66% |
| single_nand_wire1 | +13.59% | +16.84% | +2.38% | +9.56% | +8.84% | +8.12% | +7.40% | +6.68% |
| all paths, worst | 16.35% | 20.12% | 16.89% | 11.26% | 10.36% | 9.45% | 9.36% | 10.44% |
| all paths, range | -0.58% to +16.35% | +1.04% to +20.12% | -16.89% to +3.81% | -6.11% to +11.26% | -7.19% to +10.36% | -8.28% to +9.45% | -9.36% to +8.55% | -10.44% to +7.66% |

Each window alone fails at 0.3294 ns. The whole edge times fanout4, both chains of sg13g2_buf_8 receivers and the three chains of single receivers more than 10% slow, and the 80% window these and fanout and repeat_c1. The 50% window times fanout4, fanout8, fanout12 and fanout16 more than 10% fast.

`char_second_simulation::input_capacitance_matches_a_second_deck_in_the_written_window` measures five pins at the char point (0.3294 ns, 1 fF) in a deck of its own, which takes each window's end from the waveform's points. On the sample of commit 1bcc71b the written values lie within 0.012% of it.

| pin | written rise, fall (fF) | second deck rise, fall (fF) | start to 50%, rise and fall (fF) | start to 80%, rise and fall (fF) | whole edge rise, fall (fF) |
|---|---|---|---|---|---|
| sg13g2_inv_1 A | 3.3021, 3.2224 | 3.3023, 3.2222 | 2.9078, 2.8091 | 4.0351, 3.9894 | 3.7490, 3.7484 |
| sg13g2_buf_8 A | 8.4360, 8.0505 | 8.4370, 8.0507 | 7.5045, 7.1768 | 10.1688, 9.6736 | 9.6903, 9.6891 |
| sg13g2_nand2_1 A | 3.2647, 3.2152 | 3.2647, 3.2156 | 2.8536, 2.7991 | 4.0283, 3.9891 | 3.7485, 3.7486 |
| sg13g2_nand3b_1 A_N | 2.4386, 2.3601 | 2.4389, 2.3603 | 2.1377, 2.0623 | 2.9982, 2.9138 | 2.7986, 2.7983 |
| sg13g2_ebufn_2 A | 2.8392, 2.7290 | 2.8393, 2.7290 | 2.5143, 2.4151 | 3.4428, 3.3121 | 3.2998, 3.2996 |

The windows' columns come from the second deck.

### Before and after

Before is the sample of commit 2938eea, the plain mean of the two windows at 0.174 ns, and after the sample of commit 1bcc71b, whose tables are the same bytes. Only the 57 lines of the 19 input pins' `capacitance`, `rise_capacitance` and `fall_capacitance` differ. The timed paths before come from `make paths` on commit 1cc4567, which added the middle slews, and after from `make paths` on commit 1bcc71b. The signoff figures before come from the CI run of commit 2938eea, and after from `signoff run signoff/kelt.toml --only arcs,reference` on the library of commit 1bcc71b. The path figures come from the reports of `make pathsigma` on the samples of commit 6d94a19 against those committed before it, whose ngspice figures are the same to the last digit.

| figure | before | after |
|---|---|---|
| timed paths, worst error over 80 paths | +10.26%, single_inv rising input at 0.174 ns | -9.36%, fanout16 falling input at 0.0186 ns |
| timed paths, range of the errors | -8.21% to +10.26% | -9.36% to +8.55% |
| kit median error, signoff `reference` | 1.63% | 1.63% |
| signoff `arcs` items passed | 343 of 355 | 343 of 355 |
| kelt's path mean, rising and falling input | 596.814 and 489.224 ps, 0.0% and +1.8% of ngspice | 599.396 and 490.646 ps, +0.4% and +2.1% of ngspice |
| local path sigma, rising input, error on seeds 1 to 400 and 1001 to 1400 | 5.6939 ps, -2.35% and -4.70% | 5.7257 ps, -1.80% and -4.17% |
| local path sigma, falling input | 5.1752 ps, +7.50% and +0.85% | 5.1940 ps, +7.89% and +1.21% |
| global path sigma, rising input | 41.3973 ps, +2.91% and +2.68% | 41.6013 ps, +3.42% and +3.18% |
| global path sigma, falling input | 30.9290 ps, +5.95% and +6.06% | 31.0214 ps, +6.27% and +6.38% |

The 12 `arcs` items that fail are those of sg13g2_ebufn_2 under its two 'tool:' rows, before and after, with the same figures.

The LVF samples were made again from the library of commit 1bcc71b by `make sensitivity-sample`, `make mc-sample` and `make sigma-sample` with eight workers and by `make chain-sigma` with eight workers. Every sigma deck of the first three came from the build folder's cache of runs of the same commands on the library before, so their `.sigma.txt` reports give no decks run and no CPU time or memory. `make chain-sigma` ran 3,771 of its 7,174 decks and read the rest from the cache of a stopped run of the same command on the library before. Their decks do not read the input capacitances. The sigma tables, `.local.csv` and `.global.csv` files and histograms came back byte for byte, only the input capacitance lines of the four libraries changed, and the `.sigma.txt` reports differ only in their deck count, CPU time and memory lines.

## Conditional timing groups

`kelt char` of the eight cells on commit c57c126 of the branch that brought the conditional groups, with six workers and the build cache of the runs before, compared every side state of each combinational group without `when` on its state grid. It ran 5,432 transients and read 8,967 from the cache, 14,399 in all against 9,080 before, and wrote 20 groups of one side state. The tables of every group without `when` came out byte for byte those of the library before.

| cell | input | side states with a group of their own | states covered by the group without `when`, largest difference |
|---|---|---|---|
| sg13g2_a221oi_1 | A1 | A2=1 B1=0 B2=0, A2=1 B1=0 B2=1 | A2=1 B1=1 B2=0, 1.547 ps (62% of the bound), cell_fall at 0.0186 ns and 1 fF |
| sg13g2_a221oi_1 | A2 | A1=1 B1=0 B2=0, A1=1 B1=0 B2=1 | A1=1 B1=1 B2=0, 1.560 ps (57%), cell_fall at 0.0186 ns and 1 fF |
| sg13g2_a221oi_1 | B1 | A1=0 A2=0 B2=1, A1=0 A2=1 B2=1 | A1=1 A2=0 B2=1, the slowest state at every point |
| sg13g2_a221oi_1 | B2 | A1=0 A2=0 B1=1, A1=0 A2=1 B1=1 | A1=1 A2=0 B1=1, the slowest state at every point |
| sg13g2_a221oi_1 | C1 | eight of the nine states | A1=1 A2=0 B1=1 B2=0, the slowest state at every point |
| sg13g2_mux2_2 | A0 | S=0 A1=0, S=0 A1=1 | none |
| sg13g2_mux2_2 | A1 | S=1 A0=0, S=1 A0=1 | none |

C1 with A1, A2, B1 and B2 low lies 47.5 ps (2374% of the bound) below the group without `when` in rise_transition at 0.0186 ns and 1 fF. Both states of each mux2_2 data input get a group, because each is the slower one in one table (A1 low in fall_transition, A1 high in rise_transition, 20.4 to 23.2 ps apart at 2.5074 ns and 1 fF). No other cell has a combinational input with more than one side state.

`tests/cases/paths/side_states.chain` runs through sg13g2_a221oi_1 C1 with A1, A2, B1 and B2 low and sg13g2_mux2_2 A0 with S low and A1 high. `kelt paths` on the library of main at commit edf7d07 timed it 22.20% slow for a falling input at 0.0186 ns (627.02 against 513.13 ps) and 17.11% at 1.263 ns, and the rising input 2.58% and 2.45% slow. With the groups it lies within -0.30% to +1.02%, as the table under Timed paths gives. all_cells holds sg13g2_a221oi_1 A1 with A2 high, B1 low and B2 high, and five holds sg13g2_mux2_2 A0 with S and A1 low, both states with a group of their own.

OpenSTA 3.1 takes the delay of the state's group under case analysis and the group without `when` with the side inputs free (`timed_paths::case_analysis_takes_the_group_of_the_side_state`, one a221oi_1 stage at 0.0966 ns: 95.784 ps against 153.861 ps for the rising output). With case analysis alone it passes on the slew of the group without `when`, 63.6 ps at Y where the state's group gives 49.9 ps for a falling output into 7.7 fF. `sta/timed_path.tcl` disables the arcs that OpenSTA reports as disabled by constant, and `timed_paths::the_next_stage_sees_the_slew_of_the_side_state` then finds the path of `tests/cases/conditional/two.chain`, that stage and an inverter, within 0.01 ps of the tables at both input edges.

`char_second_simulation::a221oi_c1_group_of_its_state_matches_a_second_deck` simulates that state at 0.0966 ns and 6.6 fF in a deck of its own. cell_rise is 106.951 ps in the state's group against 106.954 ps in the deck, where the group without `when` gives 168.844 ps, and cell_fall 71.843 ps against 71.845 ps.

`signoff run signoff/kelt.toml --only logic,arcs,liberty,reference` on that library passed liberty (28 items), reference and logic (8), and took arcs from 179 of 195 to 339 of 355 items: every one of the 160 items of the new groups passed, and the 16 that failed are those under the 'tool:' rows. `make mapping` mapped both designs with every library.

The CI step times before and after the conditional groups, on two cores, are under CI steps.

## Monte Carlo rebased on the sensitivity shape

`kelt sigma --method mc` on the code of commit 8e7f23d, with six workers, built sg13g2_inv_1 and sg13g2_buf_8 at 200 samples from seed 1. Each run read the sensitivity decks that earlier runs of the same deck text had left in the cache (`make sigma-sensitivity` for inv_1, `make chain-sigma` for buf_8 A) and ran the Monte Carlo decks, 400 for each cell. The committed samples `samples/kelt_mos_tt_inv_1_mc_lvf.lib` and `samples/kelt_mos_tt_buf_8_lvf.lib` come from `make mc-sample` and `make sigma-sample` on commit a62d296, which read every deck from the cache of those runs and add the check points to the reports. The sections Sigma and Three-state buffer give the Monte Carlo method on sigma grids of its own, before the rebase.

| figure | sg13g2_inv_1 A | sg13g2_buf_8 A |
|---|---|---|
| sigma grid, from the sensitivity method | 11 x 12 | 10 x 10 |
| coarse grid, coarse points added | 3 x 3, none | 3 x 3, none |
| ratio of Monte Carlo to the sensitivity method, over the 108 values of the coarse points | 0.957 to 1.058 | 0.990 to 1.013 |
| largest difference at a check point | 0.073 ps, rise transition early at 1.263 ns, 0.18 pF | 0.030 ps, rise transition early at 1.263 ns, 1.44 pF |
| transients of the sensitivity method without its global stage | 7,338 | 9,615 |
| transients of Monte Carlo, coarse points and check points | 3,600 and 1,600 | 3,600 and 1,600 |
| transients of the rebased method | 12,538 | 14,815 |
| transients of the Monte Carlo method before, on a sigma grid of its own | no run of inv_1 alone; 162,400 for inv_1 and nand2_1 together | 16,400 on a 4 x 5 grid |
| transients of the sensitivity method with its global stage | 17,650 | not run alone |
| worst gate entry | rise transition late at 2.0926 ns, 0.22 pF | rise delay late at 1.6778 ns, 1.76 pF |
| its table against the direct run, standard error | 19.451 against 19.206 ps, 1.456 ps | 20.773 against 20.409 ps, 1.446 ps |
| its parts: interpolation, rebase, linearisation, sampling | 0.193, 0.146, -0.093, 0.000 ps | 0.362, -0.006, 0.009, 0.000 ps |
| worst gate entry before | no run of inv_1 alone | 0.686 ps, rise delay late at 1.263 ns, 1.7728 pF, all interpolation |

The ratio's jackknife standard error over the paired samples runs from 0.001 to 0.022 on inv_1. Its largest departures from 1, 0.957 and 1.058, lie in the fall transition early and rise transition late entries at 2.5074 ns and 1 fF, which are 1.70 and 1.27 ps, so the rebase moves them by less than 0.1 ps.

`sigma_second_simulation::rebased_entry_off_the_coarse_grid_matches_a_second_deck` ran seeds 1 to 200 of sg13g2_inv_1 in a deck of its own at 0.9519 ns and 0.0648 pF, in the last coarse interval of both axes.

| entry | written | second deck |
|---|---|---|
| cell_fall early | 21.416 ps | 21.431 ps |
| cell_fall late | 21.865 ps | 21.864 ps |
| fall_transition early | 6.653 ps | 6.630 ps |
| fall_transition late | 6.768 ps | 6.739 ps |

`kelt playback` of the inv_1 sample's correlation at the coarse point rise 0.4851 ns and 0.0178 pF, seeds 1001 to 1200, gave 0.8745 against the stored 0.8803, 0.025 apart in Fisher's z against a bound of 0.302. The disable group of sg13g2_ebufn_2 now passes its gate, as the sigma manual gives under Three-state outputs, and its pending row is gone.

The CI step times before and after the rebase, on two cores, are under CI steps.

## Cost

| figure | before | now |
|---|---|---|
| transients of the char run | 14,849 in 1,456 decks | 9,676 in 815 decks |
| wall time of the char run on two workers | 1,365 s | 604.5 s |
| ngspice CPU time a transient, deck start-up included | 0.181 s | 0.121 s |
| ngspice CPU time over wall time, summed over decks | 0.994 | 0.999 |
| largest resident size of one ngspice run | 29.3 MB | 20.9 MB |
| decks run again after an ngspice failure | 0 | 0 |

The ngspice seconds of a cell are the wall times of its decks, summed. Two workers ran side by side, so half of the sum is the cell's share of the run's wall time.

| cell | transients before | transients now | ngspice s now | share of wall time now |
|---|---|---|---|---|
| sg13g2_a221oi_1 | 4,554 | 2,657 | 307.4 | 154 s |
| sg13g2_mux2_2 | 2,485 | 1,694 | 359.9 | 180 s |
| sg13g2_xnor2_1 | 1,783 | 1,245 | 154.3 | 77 s |
| sg13g2_ebufn_2 | 1,735 | 1,087 | 141.1 | 71 s |
| sg13g2_nand3b_1 | 1,726 | 1,132 | 108.9 | 54 s |
| sg13g2_nand2_1 | 1,392 | 1,007 | 56.6 | 28 s |
| sg13g2_inv_1 | 717 | 554 | 22.7 | 11 s |
| sg13g2_buf_8 | 457 | 300 | 24.9 | 12 s |

| stage | transients before | transients now | ngspice s now |
|---|---|---|---|
| pilot | 340 | 340 | 66.8 |
| state grid | | 1,296 | 124.7 |
| grid | 5,114 | 3,296 | 324.3 |
| centres | 6,921 | 2,848 | 361.6 |
| edges | 2,088 | 1,510 | 218.3 |
| unseen points | 255 | 255 | 40.6 |
| step test | 110 | 110 | 27.1 |
| capacitance, inputs and Z | 21 | 21 | 9.3 |

Three cuts took the char step from 14,849 to 9,676 transients. The kelt manual describes each under Grid and refinement, Cells and arcs, and Runner and cache.

| cut | what it does | transients saved |
|---|---|---|
| centre rule | an interval's centre is simulated only where the second differences put its bilinear error above a quarter of the bound, in the first interval of either axis, or where an axis has two points, and a centre below half of the bound waits until the splits around it are done | 3,561 |
| centres by output edge | the rule is applied to each output edge on its own with its two tables, and edge midpoints are simulated only for the edge whose centre missed | 612 |
| state grid | every side state is simulated at 4 x 4 of the first grid's 7 x 7 points, and elsewhere only the states slowest at a corner of the enclosing state-grid interval | 1,000 |

Each figure is the difference between two runs that differed only in that cut, on six workers with an empty cache, counted without the transients of `--all-centres`. The char code of commit 28d3cae was unchanged up to commit 9c9a86f, so its 14,849 transients are the first run's. The runs of the first two cuts were of uncommitted code, and the run of the third was of commit 9f2e4d0. A fourth change, in commit 448c988, puts the points of every side state and output edge of an arc into one deck, each point setting its state through `alterparam`. It runs no fewer transients, but a run of commit 9f2e4d0 on two cores (`taskset -c 0,1`) took 646 s in 1,172 decks against 604.5 s in 815 decks here, and the two commits wrote the same library byte for byte.

The plan counted about 1,000 of the 4,158 centres of the final grids of the sample of commit 28d3cae as kept by the rule. On the final grids of this run 1,630 of 4,176 centres (each output edge counted apart) were simulated, because a centre that an earlier, coarser pass flagged and simulated stays simulated when later splits around it bring its estimate down.

| cell | centres simulated | centres skipped |
|---|---|---|
| sg13g2_a221oi_1 | 345 | 543 |
| sg13g2_buf_8 | 50 | 112 |
| sg13g2_ebufn_2 | 193 | 365 |
| sg13g2_inv_1 | 139 | 103 |
| sg13g2_mux2_2 | 200 | 398 |
| sg13g2_nand2_1 | 233 | 251 |
| sg13g2_nand3b_1 | 215 | 397 |
| sg13g2_xnor2_1 | 255 | 377 |

## Skipped centres

`kelt char --all-centres` on commit 448c988, on six workers with an empty cache, wrote the same library as this run and then simulated each of the 2,546 skipped centres once. The error is that of the written tables against ngspice at the centre, and its share is of the bound of 5% or 2 ps, whichever is larger. No skipped centre lay above half of the bound, so no skipped centre stands on `signoff/pending`.

| cell | skipped | above half of the bound | above the bound | worst |
|---|---|---|---|---|
| sg13g2_a221oi_1 | 543 | 0 | 0 | 1.422 ps (21%), C1 rise_transition at 0.1353 ns, 0.0052 pF |
| sg13g2_buf_8 | 112 | 0 | 0 | 1.295 ps (23%), cell_fall at 0.1353 ns, 0.0359 pF |
| sg13g2_ebufn_2 | 365 | 0 | 0 | 1.658 ps (20%), enable cell_rise at 1.1074 ns, 0.0110 pF |
| sg13g2_inv_1 | 103 | 0 | 0 | 6.936 ps (18%), cell_rise at 1.5741 ns, 0.0756 pF |
| sg13g2_mux2_2 | 398 | 0 | 0 | 1.043 ps (25%), A1 fall_transition at 0.2517 ns, 0.0353 pF |
| sg13g2_nand2_1 | 251 | 0 | 0 | 2.833 ps (23%), B rise_transition at 0.2517 ns, 0.0583 pF |
| sg13g2_nand3b_1 | 397 | 0 | 0 | 2.844 ps (22%), B rise_transition at 0.2517 ns, 0.0583 pF |
| sg13g2_xnor2_1 | 377 | 0 | 0 | 0.812 ps (21%), B when !A rise_transition at 0.0771 ns, 0.0052 pF |

The audit took 2,826 transients. The largest error, 25% of the bound for mux2_2 A1, is half of the 50% at which a simulated centre splits its interval.

## Tables

The unseen-point error is the worst of five points at one third of an interval in both axes, and its share is that error over the bound of 5% or 2 ps, whichever is larger. The centre error is the worst over the simulated centres of the final grid, against the same bound. The step change is the largest move of the smallest or largest entry of a table when the step is halved, against a limit of 0.2 ps. Each figure is the worst over the cell's tables.

| cell | worst unseen point | worst simulated centre | largest step change |
|---|---|---|---|
| sg13g2_a221oi_1 | 7.79 ps (45%), A1 cell_fall | 5.77 ps (52%), C1 cell_fall | 0.134 ps |
| sg13g2_buf_8 | 5.51 ps (40%), cell_fall | 5.87 ps (40%), cell_fall | 0.086 ps |
| sg13g2_ebufn_2 | 0.65 ps (33%), enable cell_rise | 1.67 ps (84%), enable cell_rise | 0.065 ps |
| sg13g2_inv_1 | 3.06 ps (48%), cell_rise | 2.27 ps (64%), cell_rise | 0.147 ps |
| sg13g2_mux2_2 | 0.90 ps (45%), S negative fall_transition | 0.87 ps (43%), the same | 0.176 ps |
| sg13g2_nand2_1 | 2.67 ps (39%), A cell_rise | 2.13 ps (54%), A cell_rise | 0.110 ps |
| sg13g2_nand3b_1 | 1.06 ps (53%), C rise_transition | 1.12 ps (56%), the same | 0.091 ps |
| sg13g2_xnor2_1 | 1.73 ps (48%), B positive rise_transition | 1.89 ps (47%), the same | 0.115 ps |

These worst figures are those of the run of commit 28d3cae within 0.01 ps, and the tables of the two samples that kept their size differ by at most 0.09 ps (a221oi_1 C1 rise_transition), below the step test's 0.2 ps.

Grid points after refinement, slews by loads:

| group | grid | group | grid |
|---|---|---|---|
| a221oi_1 A1 | 11 x 9 | mux2_2 A0 | 10 x 11 |
| a221oi_1 A2 | 10 x 9 | mux2_2 A1 | 9 x 11 |
| a221oi_1 B1 | 10 x 10 | nand2_1 A | 12 x 12 |
| a221oi_1 B2 | 11 x 10 | nand2_1 B | 12 x 12 |
| a221oi_1 C1 | 12 x 12 | nand3b_1 A_N | 9 x 9 |
| buf_8 A | 10 x 10 | nand3b_1 B | 12 x 12 |
| ebufn_2 A | 9 x 10 | nand3b_1 C | 12 x 12 |
| ebufn_2 TE_B enable | 14 x 16 | xnor2_1 A when B | 9 x 10 |
| ebufn_2 TE_B disable | 13 x 2 | xnor2_1 A when !B | 11 x 10 |
| inv_1 A | 12 x 12 | xnor2_1 B when A | 9 x 9 |
| mux2_2 S when !A0&A1 | 10 x 10 | xnor2_1 B when !A | 10 x 11 |
| mux2_2 S when A0&!A1 | 7 x 9 |  |  |

Every grid is that of commit 28d3cae but mux2_2 S when !A0&A1, which gained a slew point (9 x 10 before). Refinement of a221oi_1 C1, nand3b_1 B and C, inv_1 A and nand2_1 A and B stopped at 12 points an axis with centres still above half the bound. The enable group of ebufn_2 missed the sign-off bound at slow slews and loads below 10 fF, where Z follows TE_B's ramp, so it went past 12 points on both axes. No cell was left out.

## Agreement with the kit

signoff's `reference` check gives a median error of 3.24% over 10,010 entries against the kit's typ_1p20V_25C tables, with a limit of 25% for plain netlists. The medians for each cell are computed from signoff's `models/reference.mos_tt.csv` as the median of the absolute difference over the kit value. signoff compares the combinational and enable tables, and not the disable tables.

| cell | entries | median error |
|---|---|---|
| sg13g2_a221oi_1 | 2,172 | 3.77% |
| sg13g2_buf_8 | 400 | 6.08% |
| sg13g2_ebufn_2 | 1,182 | 4.99% |
| sg13g2_inv_1 | 576 | 5.82% |
| sg13g2_mux2_2 | 1,488 | 2.36% |
| sg13g2_nand2_1 | 1,152 | 4.75% |
| sg13g2_nand3b_1 | 1,476 | 2.36% |
| sg13g2_xnor2_1 | 1,564 | 1.93% |

## Three-state buffer

Z's capacitance with TE_B high is 5.723 fF for rise and 5.128 fF for fall, the larger of A low and A high for each edge. The written tables of Z are indexed by the external load plus these values.

signoff simulates the index of Z's tables as an external capacitor. Of its 18 arcs items on sg13g2_ebufn_2, 7 pass and 11 fail, all of them delay and slew items of the A and enable groups. Its liberty and logic items on the cell pass. At the failing items the tables lie 6.0% to 12.1% below signoff's delays and 5.8% to 41.0% below its slews, the most at light loads. These items stand on `signoff/pending` as the two 'tool:' rows of sg13g2_ebufn_2. In their place, the test below with the load reduced by Z's capacitance checks the same groups.

## Second simulations

The tests in `tests/char_second_simulation.rs` and `tests/three_state.rs` compare the committed sample with decks written apart from kelt's templates. Each input edge of those decks is the library's driver waveform, scaled by the test itself from the table it reads. They were run with `cargo test --release --test char_second_simulation --test three_state -- --nocapture` on commit 79389d9, whose sample is the one that the driver waveform section names.

| figure | library | second simulation | method | allowed |
|---|---|---|---|---|
| nand3b_1 B cell_rise at 0.3294 ns and 0.039 pF | 293.327 ps | 293.334 ps | fixed 0.1 ps step, trig and targ | 1% or 0.5 ps |
| nand3b_1 B cell_fall at the same point | 414.819 ps | 414.830 ps | the same | 1% or 0.5 ps |
| the same two driven by a straight ramp of the same slew | | 270.019 and 389.983 ps | the same | must miss by more than twice the allowance |
| a221oi_1 A1 cell_rise at 0.3294 ns and 0.0648 pF | 779.802 ps | 779.801 ps | the slowest of the three side states (B1 high), each in an instance of its own, fixed 0.1 ps step | 1% or 0.5 ps |
| a221oi_1 A1 cell_fall at the same point | 489.457 ps | 489.478 ps | the same (B1 and B2 low) | 1% or 0.5 ps |
| buf_8 A rise_capacitance | 9.687 fF | 9.691 fF | a step through 20 kohm, charge over swing | ratio 0.8 to 1.25 |
| buf_8 A fall_capacitance | 9.687 fF | 9.689 fF | the same | ratio 0.8 to 1.25 |
| ebufn_2 disable cell_rise (0 to Z) at 0.0966 ns | 65.123 ps | 65.343 ps | Z pulled through 10 ohm to the hold level | 5% or 1 ps |
| ebufn_2 disable cell_fall (1 to Z) at 0.0966 ns | 20.751 ps | 20.940 ps | the same | 5% or 1 ps |
| ebufn_2 enable cell_rise at 0.0186 ns, 1 fF external | 32.685 ps | 32.684 ps | Z precharged through a switch opened at 10 ps | 1% or 0.5 ps |
| ebufn_2 enable cell_rise at 1.263 ns | 18.526 ps | 18.520 ps | the same | 1% or 0.5 ps |
| ebufn_2 enable cell_fall at 0.0186 ns | 51.332 ps | 51.349 ps | the same | 1% or 0.5 ps |
| ebufn_2 enable cell_fall at 1.263 ns | 178.365 ps | 178.384 ps | the same | 1% or 0.5 ps |
| ebufn_2 Z rise_capacitance, TE_B high | 5.723 fF | 5.723 fF | a step through 20 kohm, larger of A low and high | ratio 0.8 to 1.25 |
| ebufn_2 Z fall_capacitance, TE_B high | 5.190 fF | 5.255 fF | the same | ratio 0.8 to 1.25 |
| ebufn_2 A cell_rise at 0.25 ns and 0.05 pF of net | 263.918 ps | 265.306 ps | external load 0.05 pF less Z's capacitance | 5% or 2 ps |
| ebufn_2 A cell_fall at the same point | 233.932 ps | 235.469 ps | the same | 5% or 2 ps |
| ebufn_2 A rise_transition | 192.544 ps | 192.496 ps | the same | 5% or 2 ps |
| ebufn_2 A fall_transition | 134.684 ps | 134.597 ps | the same | 5% or 2 ps |
| ebufn_2 enable cell_rise at the same point | 240.801 ps | 242.360 ps | the same | 5% or 2 ps |
| ebufn_2 enable cell_fall | 204.035 ps | 205.203 ps | the same | 5% or 2 ps |
| ebufn_2 enable rise_transition | 214.938 ps | 214.502 ps | the same | 5% or 2 ps |
| ebufn_2 enable fall_transition | 133.550 ps | 133.531 ps | the same | 5% or 2 ps |

The two buf_8 capacitance rows hold the whole edge of commit 79389d9. The sample of commit 1bcc71b, which writes the 50% and 80% windows weighted 65 to 35 at 0.3294 ns and the first load, gives 8.436 fF and 8.051 fF against the step's 9.691 fF and 9.689 fF, ratios of 0.870 and 0.831, and the test passes. The window's own second simulation is given under Input capacitance window.

cell_fall of nand3b_1 B is 41% above cell_rise at its point, and 0 to Z of the disable arc is three times 1 to Z, so swapped edges or swapped disable tables fail these tests. The straight ramp of the same slew gives a delay 23.3 ps (rise) and 24.8 ps (fall) shorter, so a table built from ramps fails them as well. The a221oi_1 A1 point lies off the state grid in both axes, and its slowest rise is 17.25 ps above the next side state's, so a table that lost its slowest side state there fails. Through a 100 ohm pull the disable deck gives 67.032 ps and 22.783 ps. The 1-to-Z point then lies 2.03 ps from the table where 1.14 ps is allowed, because Z's own capacitance and the charge that TE_B's edge feeds into it act through the resistor. That case stays in the tests as an ignored test and on `signoff/pending` as `project:disable-pull-100-ohm`.

`three_state::opensta_adds_z_capacitance_to_the_load` runs `report_dcalc` of OpenSTA 3.1 on the sample with ebufn_2 driving 2.45 fF at an input slew of 0.1 ns. OpenSTA looks up 8.1730 fF for the rise tables and 7.6400 fF for the fall tables, against 8.1725 fF and 7.6405 fF from the external load plus Z's capacitance. Its delays equal the tables at those loads within 0.01 ps.

## Sigma

The CI step builds the LVF of sg13g2_buf_8 A to X with 200 samples from seed 1. Its figures are read from the run's `build/sigma/kelt_mos_tt_buf_8_lvf.sigma.txt` and `.local.csv`. The library and the `.local.csv` were byte for byte the samples committed then, which the driver waveform has since replaced. The report committed then was that of the run of commit 033cf52, which built the same library and prints the same gate entries with the parts of each error. The sg13g2_ebufn_2 figures come from one run of `kelt sigma` on six workers described in the sigma manual under Three-state outputs.

| figure | sg13g2_buf_8 | sg13g2_ebufn_2 |
|---|---|---|
| groups | 1 | 3 |
| transients | 16,400 | 51,800 |
| transients a sample | 82 in six decks | 259 |
| largest resident size of one sample deck | 17.5 MB | 18.5 MB |
| sigma grids | 4 x 5 | A 4 x 5, enable 4 x 6, disable 8 x 2 |
| worst gate entry (table against direct run, standard error) | 19.523 against 18.794 ps (1.302 ps) | A 22.349 against 21.514 ps (1.663 ps), enable 8.888 against 8.125 ps (0.580 ps) |
| left out | none | disable, 3.338 against 0.336 ps |

The correlation of delay and transition at the corners of the A to X and A to Z grids is below. It is close to 1 at the fast slew, where the output edge follows the load alone, and falls at the slow slew, where the input ramp sets the delay. At the slow slew and light load of a falling output it is negative for both cells.

| cell | edge | 0.0186 ns, lightest | 0.0186 ns, heaviest | 2.5074 ns, lightest | 2.5074 ns, heaviest |
|---|---|---|---|---|---|
| sg13g2_buf_8 | rise | 0.966 | 0.999 | 0.652 | 0.702 |
| sg13g2_buf_8 | fall | 0.941 | 0.990 | -0.320 | 0.420 |
| sg13g2_ebufn_2 A | rise | 0.775 | 0.999 | 0.776 | 0.708 |
| sg13g2_ebufn_2 A | fall | 0.931 | 0.998 | -0.431 | 0.713 |

The lightest and heaviest loads are 1 fF and 2.4 pF for sg13g2_buf_8, and 6.7 fF and 605.7 fF of net for sg13g2_ebufn_2. The full library of `make sigma` has not been built. A Monte Carlo run on sg13g2_inv_1 and sg13g2_nand2_1 with the code of commit 4480143 on six workers, with its decks read from the cache of an interrupted run of the same decks, took 162,400 transients for their three groups, on sigma grids of 8 x 8, 8 x 8 and 7 x 8 points. Its worst gate entries were 8.377 ps in the table against 6.559 ps direct (standard error 0.523 ps) for inv_1 fall transition late at 2.1963 ns and 0.2216 pF, and 18.683 against 17.836 ps (1.420 ps) for nand2_1 A fall delay late at 0.9519 ns and 84.4 fF. At the counts of these Monte Carlo runs the 23 groups need between 0.5 and 1.1 million transients, 25 to 55 core-hours at the char run's 0.181 s of CPU time a transient.

## Sensitivity

The sensitivity LVF of sg13g2_inv_1 A to Y comes from `make sigma-sensitivity` in the run of commit 033cf52, with 200 samples from seed 1, and its figures are read from that run's `build/sigma/kelt_mos_tt_inv_1_lvf.sigma.txt`, committed then as `samples/kelt_mos_tt_inv_1_lvf.sigma.txt`. The library, its `.local.csv` and its histogram were byte for byte the samples committed then, which the driver waveform has since replaced. The step's playback of fall at 0.9519 ns and 64.8 fF with seeds 1001 to 1200 found a correlation of 0.4012 against the stored 0.4498, 0.059 apart in Fisher's z where 0.302 is allowed. The sg13g2_a221oi_1 A1 figures come from `kelt sigma build/a221oi/kelt_mos_tt_a221oi_1.lib --method sensitivity --samples 200 --seed 1 --related-pin A1` on the sg13g2_a221oi_1 subset of the sample committed then, the command of `make sensitivity-a221oi`, run on commit cf20a57 with six workers. Its gate histogram is `doc/sensitivity_a221oi_1_a1.gate.png`, as that run wrote it.

| figure | sg13g2_inv_1 A | sg13g2_a221oi_1 A1 |
|---|---|---|
| parameters kept | 8 of 8 | 25 of 40 |
| transients a point | 17 | 51, and 3 nominal runs of the side states |
| nominal grid | 12 x 12 | 11 x 9 |
| sigma grid | 14 x 15 | 14 x 12 |
| midpoints added, slew and load | 2 and 3 | 3 and 3 |
| centres simulated and skipped, each edge counted apart | 69 and 295 | 68 and 218 |
| transients of screening, sigma grid and centres, gate points | 170, 8,704, 170 | 810, 21,777, 510 |
| transients in all, with the direct runs and nominal side-state runs | 11,044 | 26,438 |
| wall time | 253 s on two cores, 494 s of ngspice CPU time in 933 decks | 9.6 minutes on six workers, 41.7 minutes of CPU time |
| worst gate entry | fall transition early at 2.3 ns, 0.26 pF | fall delay early at 2.3 ns, 0.26 pF |
| its table and direct run | 9.309 and 8.713 ps | 46.659 and 46.110 ps |
| its error, interpolation and linearisation | 0.596, 0.365 and 0.231 ps | 0.548, 0.286 and 0.263 ps |
| standard error of the direct run | 0.629 ps | 3.604 ps |
| verdict | pass | pass |

Each of the eight parameter sigmas of sg13g2_inv_1 agreed with its draws over seeds 1 to 200, at ratios from 0.971 to 1.106. The nmos `delvto` draws have 1.106 times the kit's sigma, as the plan found. In sg13g2_a221oi_1 the `delvto` of its first transistor has the same ratio, 1.106, and the 40 ratios lie from 0.888 to 1.155.

The closed form with the kit's sigmas lies up to 4.6 ps below the direct run, where the linear model on the draws of the same seeds lies within 0.35 ps. The figures below are the delay entries of the falling output at the gate points, in ps, with the draws-based value the linear model on the direct run's draws.

| cell | point | closed form | draws-based early, late | direct run early, late |
|---|---|---|---|---|
| sg13g2_inv_1 | 0.0251 ns, 1.9 fF | 0.496 | 0.548, 0.545 | 0.546, 0.552 |
| sg13g2_inv_1 | 0.537 ns, 56.2 fF | 9.653 | 10.727, 10.702 | 10.732, 10.712 |
| sg13g2_inv_1 | 0.0251 ns, 260 fF | 18.466 | 20.251, 20.076 | 19.938, 20.320 |
| sg13g2_inv_1 | 2.3 ns, 1.9 fF | 27.243 | 29.456, 29.945 | 29.455, 30.014 |
| sg13g2_inv_1 | 2.3 ns, 260 fF | 41.296 | 45.897, 45.778 | 45.901, 45.808 |
| sg13g2_a221oi_1 A1 | 0.0316 ns, 2.9 fF | 1.741 | 1.761, 1.754 | 1.753, 1.778 |
| sg13g2_a221oi_1 A1 | 0.537 ns, 79.2 fF | 13.331 | 13.678, 13.597 | 13.590, 13.702 |
| sg13g2_a221oi_1 A1 | 0.0316 ns, 260 fF | 28.696 | 28.831, 28.407 | 28.592, 28.704 |
| sg13g2_a221oi_1 A1 | 2.3 ns, 2.9 fF | 31.231 | 33.075, 32.998 | 32.978, 33.046 |
| sg13g2_a221oi_1 A1 | 2.3 ns, 260 fF | 44.843 | 46.373, 46.071 | 46.110, 46.350 |

With fewer samples the gate judges the sampling error too. Runs of sg13g2_inv_1 on commit 033cf52 at 100 and at 50 samples from seed 1, with their step decks and direct runs read from the cache of the 200-sample run, left the group out.

| samples | sigma grid | worst gate entry | error | sampling | interpolation | linearisation |
|---|---|---|---|---|---|---|
| 200 | 14 x 15 | fall transition early at 2.3 ns, 0.26 pF | 0.596 ps | 0 | 0.365 ps | 0.231 ps |
| 100 | 14 x 15 | fall delay early at 2.3 ns, 0.26 pF | 3.024 ps | 3.036 ps | -0.028 ps | 0.016 ps |
| 50 | 13 x 14 | rise delay late at 2.0926 ns, 1.9 fF | 2.398 ps | 2.343 ps | 0.092 ps | -0.036 ps |

`make screening` on commit 033cf52 with six workers screened every group of the eight cells, with its step decks read from the cache of an earlier run of the same decks that took 8.3 minutes and 40.5 minutes of CPU time. The nominal grid's transients are its points, both edges, times the transients a point, before centres, midpoints and gate points. On inv_1 and a221oi_1 A1 the whole build took 2.3 and 2.5 times those.

| group | nominal grid | parameters kept | transients a point | nominal grid's transients |
|---|---|---|---|---|
| sg13g2_a221oi_1/Y from A1 | 11 x 9 | 25 of 40 | 51, and 3 nominal runs of the side states | 10,692 |
| sg13g2_a221oi_1/Y from A2 | 10 x 9 | 25 of 40 | 51, and 3 nominal runs of the side states | 9,720 |
| sg13g2_a221oi_1/Y from B1 | 10 x 10 | 24 of 40 | 49, and 3 nominal runs of the side states | 10,400 |
| sg13g2_a221oi_1/Y from B2 | 11 x 10 | 24 of 40 | 49, and 3 nominal runs of the side states | 11,440 |
| sg13g2_a221oi_1/Y from C1 | 12 x 12 | 26 of 40 | 53, and 9 nominal runs of the side states | 17,856 |
| sg13g2_buf_8/X from A | 10 x 10 | 15 of 16 | 31 | 6,200 |
| sg13g2_ebufn_2/Z from A | 9 x 10 | 24 of 32 | 49 | 8,820 |
| sg13g2_ebufn_2/Z from TE_B three_state_enable | 14 x 16 | 31 of 32 | 63 | 28,224 |
| sg13g2_ebufn_2/Z from TE_B three_state_disable | 13 x 2 | 24 of 32 | 49 | 2,548 |
| sg13g2_inv_1/Y from A | 12 x 12 | 8 of 8 | 17 | 4,896 |
| sg13g2_mux2_2/X from S when !A0&A1 | 10 x 10 | 24 of 48 | 49 | 9,800 |
| sg13g2_mux2_2/X from S when A0&!A1 | 7 x 9 | 32 of 48 | 65 | 8,190 |
| sg13g2_mux2_2/X from A0 | 10 x 11 | 28 of 48 | 57, and 2 nominal runs of the side states | 12,980 |
| sg13g2_mux2_2/X from A1 | 9 x 11 | 28 of 48 | 57, and 2 nominal runs of the side states | 11,682 |
| sg13g2_nand2_1/Y from A | 12 x 12 | 12 of 16 | 25 | 7,200 |
| sg13g2_nand2_1/Y from B | 12 x 12 | 12 of 16 | 25 | 7,200 |
| sg13g2_nand3b_1/Y from A_N | 9 x 9 | 24 of 32 | 49 | 7,938 |
| sg13g2_nand3b_1/Y from B | 12 x 12 | 17 of 32 | 35 | 10,080 |
| sg13g2_nand3b_1/Y from C | 12 x 12 | 17 of 32 | 35 | 10,080 |
| sg13g2_xnor2_1/Y from A when B | 9 x 10 | 24 of 40 | 49 | 8,820 |
| sg13g2_xnor2_1/Y from A when !B | 11 x 10 | 17 of 40 | 35 | 7,700 |
| sg13g2_xnor2_1/Y from B when A | 9 x 9 | 26 of 40 | 53 | 8,586 |
| sg13g2_xnor2_1/Y from B when !A | 10 x 11 | 17 of 40 | 35 | 7,700 |
| all 23 groups | | | | 228,752 |

## Global variation

The figures of the global multipliers, the global files of sg13g2_inv_1 and of the chain, and the global playback are in doc/sigma.md under Global variation, and those of the global path sigma gate in doc/pathsigma.md under Global variation.

## Path sigma

The gate figures come from `make pathsigma` on the samples of commit 6d94a19 with eight workers, whose four local reports are committed as `samples/kelt_mos_tt_chain_five_rise.pathsigma.txt`, `samples/kelt_mos_tt_chain_five_fall.pathsigma.txt` and the same names ending `_seed1001.pathsigma.txt`. Each ran 400 samples of `tests/cases/paths/five.chain` at a 2 ps step and again at 1 ps, with an input slew of 0.1 ns driven by the library's waveform, against the committed LVF sample `samples/kelt_mos_tt_chain_lvf.lib`. That sample holds the input capacitances of the written point under Input capacitance window and the groups of one side state under Conditional timing groups, and the chain's u4, sg13g2_mux2_2 A0 with S and A1 low, is read from its group of that state. kelt's figures do not depend on the seeds. The ngspice figures equal those of the run on commit 1202de7 to the last digit. The chain's decks differ from that run's only in their stop time, which follows kelt's path mean.

| figure | rising input | falling input |
|---|---|---|
| kelt's path mean | 599.396 ps | 490.646 ps |
| kelt's path sigma | 5.7257 ps | 5.1940 ps |
| kelt's sigma without the slew term | 5.0906 ps | 4.4252 ps |
| seeds 1 to 400: ngspice mean | 596.825 ps | 480.582 ps |
| seeds 1 to 400: ngspice sigma, with its standard error | 5.8308 ps, 0.2064 ps | 4.8141 ps, 0.1704 ps |
| seeds 1 to 400: kelt's error, and without the slew term | -1.80%, -12.70% | +7.89%, -8.08% |
| seeds 1 to 400: root sum of squares of the chain's stage sigmas | 5.2392 ps | 4.3250 ps |
| seeds 1 to 400: ngspice sigma at 1 ps, and its change from 2 ps | 5.8351 ps, 0.07% | 4.8161 ps, 0.04% |
| seeds 1001 to 1400: ngspice mean | 597.527 ps | 480.935 ps |
| seeds 1001 to 1400: ngspice sigma, with its standard error | 5.9750 ps, 0.2115 ps | 5.1318 ps, 0.1817 ps |
| seeds 1001 to 1400: kelt's error, and without the slew term | -4.17%, -14.80% | +1.21%, -13.77% |
| seeds 1001 to 1400: ngspice sigma at 1 ps, and its change from 2 ps | 5.9778 ps, 0.05% | 5.1343 ps, 0.05% |
| transients of each run, and the ngspice CPU time of its decks on seeds 1 to 400 | 800, 698 s | 800, 676 s |
| verdict on both seed sets | pass | pass |

All four runs pass the 10% bound. Every deck came from the build folder's cache of the same decks, run with four workers on a copy of the committed chain sample that carried the same input capacitances (uncommitted), and the CPU times above are those of that run. The falling input on seeds 1 to 400 lies 2.1 points inside the bound, 0.6 of its standard error of 3.5%. The rising input, which CI runs, lies 8.2 points inside. Before the driver waveform the same chain gave -8.17% (rising) and -2.18% (falling) on seeds 1 to 400.

kelt's path mean lies 0.4% above ngspice's for the rising input and 2.1% above it for the falling input. The stages that strong drivers feed run slow under the inverter's shape (Driver waveform above), and the falling chain holds two of them, u2 and u5.

| stage | rising input: table | rising input: chain | falling input: table | falling input: chain |
|---|---|---|---|---|
| u1 sg13g2_buf_8 A | 1.5831 ps | 1.5812 ps | 1.3294 ps | 1.4398 ps |
| u2 sg13g2_nand3b_1 B | 1.7200 ps | 1.7088 ps | 1.0621 ps | 1.0164 ps |
| u3 sg13g2_a221oi_1 A1 | 2.7192 ps | 2.6605 ps | 2.3506 ps | 2.2046 ps |
| u4 sg13g2_mux2_2 A0 | 3.1162 ps | 3.4222 ps | 2.7327 ps | 2.7694 ps |
| u5 sg13g2_xnor2_1 A | 1.8288 ps | 1.8000 ps | 1.9221 ps | 1.7520 ps |

Each row gives the stage's delay sigma in its table at its lookup point and in the chain on seeds 1 to 400. sg13g2_mux2_2 A0, whose table held 2.5608 ps against 3.4235 ps in the chain under straight ramps, holds 3.1162 ps against 3.4222 ps. The chain's input stage switches in the tail of its input edge, which its table now sees. Input capacitance window gives the path figures before and after the capacitance point moved to 0.3294 ns and the weights 65 to 35.

### The LVF of the chain's cells

The global file `samples/kelt_mos_tt_chain_lvf.global.csv` comes from the command of `make chain-sigma` on commit d9934fc with six workers and an empty cache, which wrote the sigma tables and `.local.csv` byte for byte the committed ones. It took 48.5 minutes and 149,093 transients, 5,161 decks run and 201 read from the cache of the inv_1 run, at 3.14 s of ngspice CPU time a deck, so its global stage took 52,764 of the transients. Before it, `make chain-sigma` built the sensitivity LVF of the chain's six groups (sg13g2_xnor2_1 from A has one group for B high and one for B low) at 200 samples from seed 1, with eight workers and an empty cache for its sigma decks, on commit 39dc204. The run took 30 minutes and 96,329 transients in 3,780 decks, at 2.76 s of ngspice CPU time a deck. The histogram `samples/kelt_mos_tt_chain_lvf.gate.svg` comes from a later `make chain-sigma` that read all 3,780 decks from that run's cache and wrote the same library and `.local.csv` byte for byte, and the d9934fc run drew the same histogram. Every group passed its gate in both runs, with the figures below. Each sigma table takes the side state of its own nominal table, and the states of delay and transition differ at 111 of 225 points of sg13g2_a221oi_1 A1 and at 145 of 220 of sg13g2_mux2_2 A0.

| group | parameters kept | transients a point | sigma grid | parameter step transients | worst gate entry | its error |
|---|---|---|---|---|---|---|
| sg13g2_buf_8/X from A | 15 of 16 | 31 | 10 x 10 | 7,615 | rise delay late at 1.6778 ns, 1.76 pF | 0.372 ps |
| sg13g2_nand3b_1/Y from B | 17 of 32 | 35 | 11 x 11 | 10,450 | fall delay early at 2.0926 ns, 0.22 pF | 0.446 ps |
| sg13g2_a221oi_1/Y from A1 | 25 of 40 | 51 | 10 x 9 | 17,556 | fall transition early at 1.6778 ns, 0.22 pF | 0.600 ps |
| sg13g2_mux2_2/X from A0 | 33 of 48 | 67 | 8 x 11 | 24,995 | fall delay early at 1.6778 ns, 0.44 pF | 0.291 ps |
| sg13g2_xnor2_1/Y from A when B | 24 of 40 | 49 | 9 x 10 | 20,198 for both groups | rise delay early at 2.0926 ns, 0.22 pF | 0.445 ps |
| sg13g2_xnor2_1/Y from A when !B | 17 of 40 | 35 | 10 x 10 | | fall transition early at 2.0926 ns, 0.22 pF | 0.577 ps |

## Timed paths

`make paths` timed the seventeen chains of `tests/cases/paths/` with the library of commit 1bcc71b, each at the first and the next to last slew of its first template and single_inv, single_nand and fanout16 at 0.174 and 0.3294 ns as well, for both input edges, with eight workers. Every deck came from the build folder's cache of the capacitance study's run of the same deck text on that code. Every OpenSTA path delay lies within 10% of ngspice's, the worst 9.36% below it, and halving the 1 ps step moved no ngspice delay by more than 0.031 ps. The last two columns time the same netlists by OpenSTA with the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, a record that no verdict reads. OpenSTA loads each net of those with the upper ends of the kit's input capacitance ranges.

| chain | input | output | slew (ns) | OpenSTA (ps) | ngspice (ps) | error | step change (ps) | kit's library (ps) | kit's library error |
|---|---|---|---|---|---|---|---|---|---|
| all_cells | rise | fall | 0.0186 | 677.88 | 665.89 | 1.80% | 0.007 | 676.86 | 1.65% |
| all_cells | rise | fall | 1.263 | 896.57 | 880.95 | 1.77% | 0.000 | 912.62 | 3.59% |
| all_cells | fall | rise | 0.0186 | 776.12 | 774.55 | 0.20% | 0.015 | 780.90 | 0.82% |
| all_cells | fall | rise | 1.263 | 981.03 | 976.35 | 0.48% | 0.031 | 1,008.87 | 3.33% |
| fanout | rise | fall | 0.0186 | 145.05 | 142.94 | 1.47% | 0.000 | 133.91 | -6.31% |
| fanout | rise | fall | 1.263 | 462.34 | 466.18 | -0.82% | 0.003 | 419.15 | -10.09% |
| fanout | fall | rise | 0.0186 | 183.13 | 182.61 | 0.28% | 0.002 | 169.35 | -7.26% |
| fanout | fall | rise | 1.263 | 491.32 | 495.63 | -0.87% | 0.001 | 448.44 | -9.52% |
| fanout12 | rise | fall | 0.0186 | 231.77 | 246.14 | -5.84% | 0.003 | 219.32 | -10.90% |
| fanout12 | rise | fall | 1.263 | 678.19 | 720.76 | -5.91% | 0.025 | 663.17 | -7.99% |
| fanout12 | fall | rise | 0.0186 | 292.28 | 313.79 | -6.85% | 0.003 | 269.42 | -14.14% |
| fanout12 | fall | rise | 1.263 | 732.67 | 780.88 | -6.17% | 0.002 | 704.05 | -9.84% |
| fanout16 | rise | fall | 0.0186 | 271.55 | 294.33 | -7.74% | 0.008 | 258.25 | -12.26% |
| fanout16 | rise | fall | 0.174 | 370.27 | 392.24 | -5.60% | 0.012 | 356.25 | -9.18% |
| fanout16 | rise | fall | 0.3294 | 450.38 | 476.29 | -5.44% | 0.021 | 436.12 | -8.44% |
| fanout16 | rise | fall | 1.263 | 755.36 | 812.48 | -7.03% | 0.021 | 741.24 | -8.77% |
| fanout16 | fall | rise | 0.0186 | 341.13 | 376.37 | -9.36% | 0.002 | 315.22 | -16.25% |
| fanout16 | fall | rise | 0.174 | 436.84 | 470.02 | -7.06% | 0.001 | 403.06 | -14.25% |
| fanout16 | fall | rise | 0.3294 | 518.53 | 553.11 | -6.25% | 0.001 | 482.57 | -12.75% |
| fanout16 | fall | rise | 1.263 | 823.18 | 888.05 | -7.30% | 0.003 | 787.88 | -11.28% |
| fanout4 | rise | rise | 0.0186 | 543.63 | 549.48 | -1.06% | 0.003 | 514.49 | -6.37% |
| fanout4 | rise | rise | 1.263 | 907.51 | 896.69 | 1.21% | 0.000 | 845.63 | -5.69% |
| fanout4 | fall | fall | 0.0186 | 711.26 | 723.26 | -1.66% | 0.003 | 678.84 | -6.14% |
| fanout4 | fall | fall | 1.263 | 1,061.83 | 1,052.58 | 0.88% | 0.006 | 995.01 | -5.47% |
| fanout8 | rise | fall | 0.0186 | 190.48 | 196.45 | -3.04% | 0.000 | 179.92 | -8.42% |
| fanout8 | rise | fall | 1.263 | 583.23 | 612.70 | -4.81% | 0.023 | 568.69 | -7.18% |
| fanout8 | fall | rise | 0.0186 | 239.10 | 249.49 | -4.16% | 0.002 | 220.10 | -11.78% |
| fanout8 | fall | rise | 1.263 | 623.92 | 655.93 | -4.88% | 0.004 | 599.55 | -8.60% |
| five | rise | rise | 0.0186 | 562.19 | 560.15 | 0.36% | 0.010 | 566.23 | 1.08% |
| five | rise | rise | 1.263 | 777.71 | 771.07 | 0.86% | 0.006 | 798.65 | 3.58% |
| five | fall | fall | 0.0186 | 452.90 | 443.80 | 2.05% | 0.005 | 448.18 | 0.99% |
| five | fall | fall | 1.263 | 664.69 | 646.29 | 2.85% | 0.009 | 680.47 | 5.29% |
| heavy | rise | rise | 0.0186 | 669.90 | 659.27 | 1.61% | 0.005 | 673.28 | 2.13% |
| heavy | rise | rise | 1.263 | 907.33 | 889.17 | 2.04% | 0.005 | 919.86 | 3.45% |
| heavy | fall | fall | 0.0186 | 800.18 | 797.28 | 0.36% | 0.009 | 807.48 | 1.28% |
| heavy | fall | fall | 1.263 | 1,021.99 | 1,012.97 | 0.89% | 0.009 | 1,044.77 | 3.14% |
| inv_to_four_buf8 | rise | rise | 0.0186 | 218.53 | 217.01 | 0.70% | 0.004 | 239.98 | 10.59% |
| inv_to_four_buf8 | rise | rise | 1.263 | 632.95 | 637.68 | -0.74% | 0.001 | 680.68 | 6.74% |
| inv_to_four_buf8 | fall | fall | 0.0186 | 244.99 | 249.75 | -1.90% | 0.001 | 269.81 | 8.03% |
| inv_to_four_buf8 | fall | fall | 1.263 | 653.07 | 663.59 | -1.58% | 0.002 | 704.18 | 6.12% |
| inv_to_three_buf8 | rise | fall | 0.0186 | 247.93 | 242.45 | 2.26% | 0.003 | 257.09 | 6.04% |
| inv_to_three_buf8 | rise | fall | 1.263 | 629.96 | 626.06 | 0.62% | 0.002 | 659.33 | 5.31% |
| inv_to_three_buf8 | fall | rise | 0.0186 | 289.80 | 288.61 | 0.41% | 0.003 | 300.43 | 4.10% |
| inv_to_three_buf8 | fall | rise | 1.263 | 663.02 | 664.15 | -0.17% | 0.006 | 693.65 | 4.44% |
| repeat_c1 | rise | rise | 0.0186 | 462.17 | 443.86 | 4.12% | 0.001 | 449.77 | 1.33% |
| repeat_c1 | rise | rise | 1.263 | 739.30 | 694.60 | 6.43% | 0.010 | 682.84 | -1.69% |
| repeat_c1 | fall | fall | 0.0186 | 498.49 | 480.60 | 3.72% | 0.002 | 485.67 | 1.05% |
| repeat_c1 | fall | fall | 1.263 | 784.35 | 748.86 | 4.74% | 0.004 | 735.74 | -1.75% |
| repeat_xnor | rise | rise | 0.0186 | 669.31 | 673.25 | -0.59% | 0.014 | 675.31 | 0.31% |
| repeat_xnor | rise | rise | 1.263 | 881.67 | 881.18 | 0.06% | 0.017 | 876.66 | -0.51% |
| repeat_xnor | fall | fall | 0.0186 | 757.18 | 759.97 | -0.37% | 0.008 | 774.21 | 1.87% |
| repeat_xnor | fall | fall | 1.263 | 975.65 | 973.83 | 0.19% | 0.009 | 987.55 | 1.41% |
| select | rise | rise | 0.0186 | 435.46 | 429.10 | 1.48% | 0.006 | 437.36 | 1.92% |
| select | rise | rise | 1.263 | 628.14 | 617.54 | 1.72% | 0.003 | 603.76 | -2.23% |
| select | fall | fall | 0.0186 | 452.80 | 443.67 | 2.06% | 0.006 | 445.69 | 0.45% |
| select | fall | fall | 1.263 | 632.71 | 618.53 | 2.29% | 0.006 | 602.15 | -2.65% |
| side_states | rise | rise | 0.0186 | 563.17 | 547.47 | 2.87% | 0.007 | 543.80 | -0.67% |
| side_states | rise | rise | 1.263 | 778.94 | 758.49 | 2.70% | 0.004 | 776.33 | 2.35% |
| side_states | fall | fall | 0.0186 | 521.80 | 513.14 | 1.69% | 0.005 | 522.06 | 1.74% |
| side_states | fall | fall | 1.263 | 733.71 | 715.64 | 2.52% | 0.007 | 753.26 | 5.26% |
| single_inv | rise | rise | 0.0186 | 222.49 | 207.22 | 7.37% | 0.012 | 209.56 | 1.13% |
| single_inv | rise | rise | 0.174 | 277.62 | 256.57 | 8.20% | 0.014 | 254.23 | -0.91% |
| single_inv | rise | rise | 0.3294 | 308.42 | 285.33 | 8.09% | 0.015 | 278.17 | -2.51% |
| single_inv | rise | rise | 1.263 | 402.28 | 380.13 | 5.83% | 0.009 | 356.86 | -6.12% |
| single_inv | fall | fall | 0.0186 | 224.61 | 211.01 | 6.44% | 0.012 | 210.94 | -0.03% |
| single_inv | fall | fall | 0.174 | 279.35 | 259.60 | 7.61% | 0.012 | 254.41 | -2.00% |
| single_inv | fall | fall | 0.3294 | 307.27 | 286.26 | 7.34% | 0.012 | 277.59 | -3.03% |
| single_inv | fall | fall | 1.263 | 386.58 | 367.21 | 5.27% | 0.012 | 343.73 | -6.39% |
| single_nand | rise | rise | 0.0186 | 309.60 | 289.71 | 6.87% | 0.010 | 279.21 | -3.62% |
| single_nand | rise | rise | 0.174 | 366.22 | 338.50 | 8.19% | 0.009 | 324.82 | -4.04% |
| single_nand | rise | rise | 0.3294 | 397.26 | 367.03 | 8.24% | 0.011 | 349.44 | -4.79% |
| single_nand | rise | rise | 1.263 | 493.16 | 462.06 | 6.73% | 0.006 | 430.49 | -6.83% |
| single_nand | fall | fall | 0.0186 | 325.81 | 305.26 | 6.73% | 0.007 | 293.41 | -3.88% |
| single_nand | fall | fall | 0.174 | 381.22 | 351.79 | 8.37% | 0.009 | 337.68 | -4.01% |
| single_nand | fall | fall | 0.3294 | 409.82 | 377.52 | 8.55% | 0.009 | 361.41 | -4.27% |
| single_nand | fall | fall | 1.263 | 492.49 | 458.05 | 7.52% | 0.013 | 430.17 | -6.09% |
| single_nand_wire1 | rise | rise | 0.0186 | 354.66 | 333.44 | 6.36% | 0.008 | 317.88 | -4.67% |
| single_nand_wire1 | rise | rise | 1.263 | 558.33 | 522.69 | 6.82% | 0.007 | 481.83 | -7.82% |
| single_nand_wire1 | fall | fall | 0.0186 | 373.55 | 351.45 | 6.29% | 0.006 | 334.58 | -4.80% |
| single_nand_wire1 | fall | fall | 1.263 | 559.91 | 521.34 | 7.40% | 0.014 | 484.48 | -7.07% |

The kit's library times single_inv within -6.39% to +1.13%, single_nand within -6.83% to -3.62% and single_nand_wire1 within -7.82% to -4.67% of ngspice. It gives no measured reason for a wider bound on chains of single receivers, so the 10% bound stands for them. It times fanout16 8.44% to 16.25% fast, fanout12 7.99% to 14.14% fast and inv_to_four_buf8 up to 10.59% slow.

repeat_c1 and repeat_xnor pass six times in a row through one group of one side state, sg13g2_a221oi_1 C1 with A1, A2, B1 and B2 low and sg13g2_xnor2_1 A with B high. At ngspice's default `reltol` of 1e-3, halving the step moved the falling path of repeat_xnor at 1.263 ns by 0.235 ps. A deck of that path alone gave 973.825, 974.060, 973.919 and 973.869 ps at steps of 1, 0.5, 0.25 and 0.125 ps, and at `reltol` 1e-4 it gave 973.832, 973.823 and 973.836 ps at 1, 0.5 and 0.25 ps (uncommitted copies of the deck that `kelt paths` wrote on commit 6bd14f8, with the step and `reltol` changed). The 64 chain transients of the eight chains of `make paths` on commit 13359ab, with an empty build folder, took 2.37 s of ngspice CPU time each on average.

One transient of the eight-stage all_cells chain at the slow slew, 3.83 ns long at a 1 ps step, took 6.7 s on one core when run alone on commit b8ee5d6, the least of three runs. With 2 ps against 1 ps the largest change was 0.184 ps, in all_cells at the slow slew with a falling input. That run was made on uncommitted code that differed only in the step, so 1 ps is the step that the chains need.

The nets of many receivers are timed fast. fanout16 lies 5.44% to 9.36% below ngspice and fanout12 5.84% to 6.85% below. Their receivers off the path have open outputs, which switch while the driver's edge is still passing, so the second half of the net's edge carries Miller charge that no single capacitance gives the driver's delay and transition both. A deck that measured each stage of fanout's falling-input case (uncommitted, on commit b42cee3, with the library of that commit) gave 55.6 ps for the inverter against 59.7 ps in OpenSTA, and a 20% to 80% time at its output of 84.6 ps against 67.2 ps in the table. The next stage, sg13g2_nand2_1 driven by that slower edge, took 77.9 ps against 64.6 ps. With 5 fF on each open output the inverter's edge took 71.6 ps and the NAND 73.2 ps, so the driver's output is far from a ramp where unloaded gates switch on it. The chains of single receivers are timed slow, single_inv, single_nand and single_nand_wire1 5.27% to 8.55% above ngspice. The net of one receiver has a fast edge, so the receiver's output has hardly moved when its input crosses 50% and 80%, and it draws less charge than at the written point's slew. repeat_c1, whose receivers are sg13g2_a221oi_1 C1 driving the next stage, lies 3.72% to 6.43% above.

## Mapping

`make mapping` mapped both designs with each library that CI writes. Every run passed `check -assert` and OpenSTA's reading of the mapped netlist with no warning. The arrival is OpenSTA's longest path with 0.1 ns input slews and 5 fF on each output.

| design | library | cells | area (um2) | arrival (ns) |
|---|---|---|---|---|
| adder4 | kelt_mos_tt.lib | 8 inv_1, 12 nand2_1, 8 xnor2_1 | 246.7584 | 0.6345 |
| adder4 | six_inv_nand.lib | the same | 246.7584 | 0.6477 |
| adder4 | six_slow_inv_nand.lib | the same | 246.7584 | 0.6571 |
| mux4_xor | kelt_mos_tt.lib | 1 inv_1, 3 mux2_2, 1 xnor2_1 | 79.8336 | 0.4214 |
| mux4_xor | six_inv_nand.lib | the same | 79.8336 | 0.4296 |
| mux4_xor | six_slow_inv_nand.lib | the same | 79.8336 | 0.4296 |

The mux4_xor arrival does not move with the scaled copy, because only `cell_rise` is scaled and the longest path of that design ends in a falling output. `build/liberty/inv_nand.lib`, the two kit cells that both merges take, is not mapped on its own, because ABC refuses a library of only two cell classes.

## Runner

`spice_runner::one_run_uses_one_thread` ran one deck of three buf_8 points alone with the copied `.spiceinit`. On commit 8ee58e4 it took 2.58 s of CPU time in 2.59 s of wall time, with a peak resident size of 17.5 MB.

A deck that loads the kit's models and one sg13g2_ebufn_2 instance and runs no analysis took 0.14 to 0.21 s of wall time in five runs of `ngspice -b` on commit 754edc5. Points of one arc therefore share a deck whatever their side state and output edge.

## Liberty core

The six kit Liberty files each hold 84 cells, 319 pins, 384 timing groups and 2,197 tables, as counted by `kelt check`. The times below were printed by `cargo bench --bench liberty` on commit d79b63a, pinned to one core (`taskset -c 5`), as the median of seven runs. Between runs on this machine the same file's parse time ranged from about 9 to 16 ms.

| file | size (bytes) | read (ms) | parse (ms) | write (ms) |
|---|---|---|---|---|
| sg13g2_stdcell_typ_1p20V_25C.lib | 1,720,231 | 0.9 | 14.5 | 17.6 |
| sg13g2_stdcell_typ_1p50V_25C.lib | 1,717,445 | 0.9 | 16.0 | 19.9 |
| sg13g2_stdcell_slow_1p08V_125C.lib | 1,715,979 | 1.0 | 16.5 | 22.3 |
| sg13g2_stdcell_slow_1p35V_125C.lib | 1,713,881 | 1.0 | 16.1 | 19.9 |
| sg13g2_stdcell_fast_1p32V_m40C.lib | 1,721,355 | 0.9 | 16.1 | 19.2 |
| sg13g2_stdcell_fast_1p65V_m40C.lib | 1,715,385 | 0.9 | 10.6 | 11.9 |
| all six in turn | | 5.9 | 94.5 | 122.8 |

## CI steps

Five runs on a clean clone with two cores (`taskset -c 0,1`) and an empty home took the times below. Commit 4512019 came before the capacitance window and commit 752295a brought it. Commit 2fd2892 added the conditional groups and the side_states chain, and commit 61ba503 the rebase of Monte Carlo, which builds sg13g2_inv_1 by both methods in place of sg13g2_buf_8 by Monte Carlo alone. Commit 961886c holds the fourteen chains of timed paths and the capacitance written as the mean of two windows. Other work ran on the machine's other cores during the runs of 4512019, 2fd2892, 61ba503 and 961886c and none during that of 752295a. The plan's CI table gives each step's budget in minutes on two cores, with a ceiling of 45 minutes in all.

| step | 4512019 | 752295a | 2fd2892 | 61ba503 | 961886c | plan |
|---|---|---|---|---|---|---|
| build, with crates fetched into an empty cargo home | 39 s | 37 s | 35 s | 41 s | 46 s | 1 min |
| char of the eight cells | 427 s | 422 s, 9,080 transients | 696 s, 14,399 transients | 651 s, 14,399 transients | 760 s | 15 min for at most 10,000 transients |
| unit and integration tests | 227 s | 248 s | 289 s | 391 s | 460 s | 2 min |
| timed paths | 36 s | 38 s, five chains, 40 transients | 53 s, six chains, 48 transients | 48 s | 147 s, fourteen chains, 112 transients | 1.5 min, with mapping |
| mapping, with the subset, scale and merge commands | 1 s | 2 s | 2 s | 2 s | 2 s | |
| LVF of sg13g2_inv_1 by the sensitivity method at 200 samples with its gate and global file, 17,650 transients in 1,180 decks | 254 s | 270 s, 0.45 s of ngspice CPU time a deck | 246 s, 0.41 s a deck | 239 s, 0.40 s a deck | 265 s | 5 min for sg13g2_inv_1 by both methods, about 12,300 transients |
| playback of its correlation, 200 samples | 15 s | 15 s | 14 s | 13 s | 16 s | 1.5 min, with the other playbacks |
| global playback at the same point, 50 `_stat` samples | 5 s | 5 s | 4 s | 4 s | 4 s | |
| LVF by Monte Carlo at 200 samples with its gate | 414 s, sg13g2_buf_8, 16,400 transients | 489 s, the same | 458 s, the same | 73 s, sg13g2_inv_1 rebased, 12,538 transients, 5,200 of them in 400 decks run at 0.36 s a deck and the rest from the cache | 87 s | the 5 min above |
| playback of its correlation, 200 samples | 17 s | 20 s | 19 s | 14 s | 16 s | |
| path sigma gate, local, rising input, 400 chain transients at 2 ps | 149 s, 296 s of ngspice CPU time | 147 s, 294 s | 135 s, 269 s | 131 s, 260 s | 143 s | 7 min for the local and the global half, 800 chain runs at about 1 s |
| path sigma gate, global, rising input, 400 chain transients at 2 ps | 144 s, 288 s of ngspice CPU time | 155 s, 309 s | 141 s, 281 s | 129 s, 257 s | 156 s | |
| `signoff run signoff/kelt.toml`, with the planted faults | 101 s, 4 faults in 92 s | 121 s, 4 in 112 s | 115 s, 4 in 105 s | 155 s, 6 in 145 s | 236 s, 6 in 224 s | 2 min |
| `make test` in all | 1,829 s | 1,969 s | 2,207 s | 1,891 s | 2,338 s | about 35 min for the whole table |

`make test` took 31.5 minutes on commit 61ba503, 13.5 below the plan's 45. The capacitance window added no transient to any step, since the two windows are measured in the capacitance decks' own transients. The conditional groups took the char step from 9,080 to 14,399 transients, past the plan's 10,000 for that step and within its 15 minutes. The rebase took the Monte Carlo step from 458 to 73 s, since it reads the sensitivity method's decks that the step before it ran, and the two inv_1 steps with their playbacks now take 5.7 minutes against the plan's 5 for both methods. The unit step grew from 289 to 391 s and stands past its 2 minutes. It now holds `sigma_cli::each_sigma_table_takes_its_own_side_state`, whose Monte Carlo run runs the sensitivity method first, and the second deck of 200 samples of the rebased inv_1 entries. The share of each in the step was not timed. The signoff step took 155 s against its 2 minutes with two more faults. The two halves of the path sigma gate took 4.3 of their 7 minutes. On commit 961886c `make test` took 39.0 minutes, 6.0 below the plan's 45. The timed paths step, which times 56 paths at two steps, took 147 s against its 1.5 minutes, and the signoff step took 236 s against its 2 minutes.
