# Sigma and LVF

Local variation is written as LVF tables beside the nominal tables of each timing group. `kelt sigma` takes a library written by `kelt char` and writes early and late sigma of delay and transition for every timing group, the combinational groups and the three-state enable and disable groups of sg13g2_ebufn_2, by one of two methods. The sensitivity method steps each transistor's local parameters by one sigma and evaluates the resulting linear model on ngspice's own draws of those parameters. The Monte Carlo method simulates fixed-seed samples of the cell with the corner's mismatch models at a coarse subset of the sensitivity method's sigma grid and scales the sensitivity tables by the ratio of the two. Both methods run the same gate against direct 200-sample Monte Carlo runs at points that the tables never saw. `kelt playback` checks one stored delay-transition correlation against a run of other seeds. The sensitivity method also steps the kit's global multipliers and writes their changes of delay and transition to `LIB.global.csv` beside the library (see Global variation), which `kelt playback --global` replays against samples of the corner's `_stat` section and `kelt pathsigma --global` sums along a path.

## Sensitivity method

### Parameters

Each transistor of the cell has four local parameters, the ones that the kit's `_mismatch` model section draws for each device instance.

| parameter | stepped through | sigma in the kit |
|---|---|---|
| `delvto` | a voltage source in series with the gate | `delvto_mm/sqrt(m*l*w*1e12)`, absolute |
| `factuo` | `alter` of the PSP instance's `factuo` | `factuo_mm/sqrt(m*l*w*1e12)`, absolute |
| `l` | `alter` of the PSP instance's `l` | `dl_mm`, absolute |
| `w` | `alter` of the PSP instance's `w` | `dw_mm`, absolute |

The sigmas are read at run time from the corner's `_mismatch` section of `cornerMOSlv.lib` and the files it includes. `kelt sigma` reads the `agauss` or `gauss` call that the model subckt `sg13_lv_nmos` or `sg13_lv_pmos` gives each parameter, evaluates it with the transistor's `w`, `l` and `m` from the cell's netlist line, and takes `agauss(nom, var, n)` as absolute (sigma var/n) and `gauss(nom, rvar, n)` as relative (sigma |nom| rvar/n). Where the subckt gives a parameter in several `.if` branches, every branch must give the same call. The report names the file and line of each call.

Each sigma read is compared with the standard deviation of ngspice's own draws of that parameter for the 200 seeds from the table's first seed. The draws come from an operating point of each seed's sample deck, which prints `@n.xdut.xNAME.nsg13_lv_nmos[delvto]` and the rest. One more operating point at the nominal corner gives each parameter's nominal value. The two must agree within four standard errors of a standard deviation, a ratio from 0.80 to 1.20 at 200 draws. A sigma that disagrees stops the run with both figures, because a reader that takes a relative sigma as absolute errs by the nominal value. `sigma::mismatch::tests::relative_form_and_its_draws` shows that `gauss(1.5, 0.01, 1)` read as relative agrees with draws of standard deviation 0.015, and read as absolute does not.

### Steps

A step deck holds a copy of the cell's subckt, rendered at run time from the kit netlist, in which every transistor's gate is driven through a source `vshift_xNAME` of value `{shift_xNAME}`. The nmos source lowers the gate and the pmos source raises it, so a positive shift raises the threshold of either type as a positive `delvto` does. Each point of the deck sets every shift through `alterparam`, calls `reset`, and then sets one instance parameter with `alter @n.xdut.xNAME.nsg13_lv_nmos[l] = VALUE` (or `w`, `factuo`, and `nsg13_lv_pmos` alike). The `alter` must follow every `reset`, because `reset` builds the instances afresh from the netlist and drops it. A deck runs at the corner's nominal section, one deck for each point, holding the nominal run and the plus and minus step of every parameter kept. A point is run in the side state of each of its tables, as in the Monte Carlo method (see Side states).

| test | what it shows |
|---|---|
| `sigma_sensitivity::alter_after_reset_matches_an_edited_netlist` | `alter` of the nmos `l` of sg13g2_inv_1 by 2 nm gives the fall delay of a netlist with 132 nm written in, within 0.01 ps, and the next point of the deck, after its `reset`, lies more than 0.1 ps from it, so the `alter` did not outlive the `reset` |
| `sigma_sensitivity::gate_series_threshold_against_alter_delvto` | a one-sigma shift of the gate-series source moves the inverter's delay within 10% of `alter delvto` by the same value, for the nmos on the falling output and the pmos on the rising output |

### Screening

Every parameter is stepped at the four corners and the middle point of each group's nominal grid, both output edges. A parameter's variance of an entry (delay or transition of one edge at one point) is the mean square of its two steps' changes. A parameter is left out of the group where its share of every entry's variance is below 0.2%, as long as the shares left out add up to at most 1% of every entry's variance. Parameters are taken for leaving out from the smallest largest share upwards. The report lists the parameters kept and left out, each with its largest share, and the transients a point that result, 1 + 2K for K kept in each side state measured, with one nominal run of each side state where the group has more than one.

### Linear model

At each point the plus step's slope is (D+ - D0)/sigma and the minus step's (D0 - D-)/sigma, for delay and for transition. Sample k of the table's N samples (seeds S to S+N-1) is D0 plus the sum, over the parameters kept, of the sample's drawn deviation from nominal times the slope on its side. Sigma, early, late and the delay-transition correlation of the N linear samples are then computed as for Monte Carlo. The sensitivity table and a Monte Carlo run of the same seeds therefore describe the same devices and differ by the linearisation alone. The report prints, beside each gate entry, the tutorial's closed form with the kit's sigmas, the root sum of squares of (D+ - D-)/2.

### Sigma tables

Sigma tables start from the indices of their group's nominal tables. The centre of each interval is simulated for each output edge in the first interval of either axis, where an axis has two points, or where the second differences of any of its four sigma entries put its bilinear error at a quarter of 2 ps or above, by the same estimate as in `kelt char`. Where bilinear interpolation misses a simulated centre by more than 1 ps in any entry, the interval's four side midpoints are simulated and its midpoint joins the sigma table's own index on the axes whose sides miss, or both where both or neither do. An axis holds at most 16 points. The pass repeats until no centre misses or nothing can be added.

## Monte Carlo method

Monte Carlo sets the level of the sigma tables and the sensitivity method their shape. `kelt sigma --method mc` first runs the sensitivity method on each group as under Sensitivity method, without its global stage, which gives the sigma grid and an entry at every point of it from the linear model on the table's seeds. Monte Carlo with the same seeds then runs at a coarse subset of that grid, both ends and the middle index of each axis to start. At a coarse point the written entries are the Monte Carlo values. At every other point each value (sigma, early and late, of delay and of transition, each output edge) is the sensitivity value there times the ratio of Monte Carlo to the sensitivity method, interpolated bilinearly between the coarse points.

Each interval of the coarse grid is then checked by Monte Carlo at the sigma point nearest its middle in both axes, unless that point is itself a coarse point. Where a written entry misses Monte Carlo there by more than 1 ps, the point's slew and load join the coarse axes, up to 6 points an axis, and the pass repeats on the grown grid. A check that misses and can add neither its slew nor its load leaves the group out of the written library with its error. The disable tables of sg13g2_ebufn_2 do not depend on the load, so their grid keeps its two load points.

The report gives for each group its coarse axes, the ratio at every coarse point with its jackknife standard error over the paired samples, each coarse point added with the check that added it, and the transients of Monte Carlo at the coarse points and at the check points. It then gives each cell's cost, the sensitivity method's transients without its global stage, the Monte Carlo transients and their sum. `LIB.local.csv` holds the Monte Carlo correlation at the coarse points and the linear model's elsewhere, as the report says.

| test | what it shows |
|---|---|
| `sigma::rebase::tests::ratio_off_the_coarse_grid_by_hand` | on coarse corners with ratios 1.0, 1.2, 0.9 and 1.5, the ratio at 2.5 ns and 25 fF, in the last interval of both axes, is 1.30 by hand, a sensitivity entry of 4 ps is written as 5.2 ps, and one value of its own at one corner gives 1.6375 |
| `sigma::rebase::tests::ratio_error_of_four_samples_by_hand` | the jackknife standard error of the ratio, 0.6768 for four paired samples worked out by hand |
| `sigma::rebase::tests::a_check_just_past_the_bound_misses_in_both_orders` | a written entry 1.01 ps above or below Monte Carlo misses and 0.99 ps does not, with the two values in either order, and of two missing entries the larger miss is named in either order |
| `sigma::rebase::tests::a_check_just_past_the_bound_gains_its_point` | a check point 1.01 ps above or below Monte Carlo adds its slew and load to a 3 x 3 grid, and one 0.99 ps above or below does not |
| `sigma::rebase::tests::a_full_coarse_grid_keeps_the_miss` | a miss on a 3 x 3 grid adds its slew and load, and on a grid of 6 points an axis it stays as the group's miss, the larger of two |
| `sigma::report::tests::a_group_left_out_by_the_rebase_says_so` | a group within the gate whose rebase kept a miss is reported as left out by the rebase's check points |
| `sigma::mc::tests::a_missing_or_failed_sample_names_its_seed` | a sample without an output crossing, or with its slew crossings in the wrong order, fails with its seed |
| `sigma_second_simulation::rebased_entry_off_the_coarse_grid_matches_a_second_deck` | the four fall entries of `samples/kelt_mos_tt_inv_1_mc_lvf.lib` at 0.9519 ns and 0.0648 pF, in the last coarse interval of both axes, against seeds 1 to 200 of a deck written apart from kelt's templates, within 2 ps |

## The gate

The gate simulates the points at one third of an interval in both axes that the unseen-point gate of `kelt char` uses, one of them in the last interval of both axes, with 200 Monte Carlo samples from the table's first seed, for every sample count. Every entry of the sigma tables interpolated there must lie within 2 ps of the direct run. A group that misses is left out of the written library and named on standard error and in the report with its measured error.

The report splits each entry's error into parts that add up to it.

| part | definition |
|---|---|
| interpolation | the table interpolated at the point less the method's own value there: the linear model on the direct run's first N draws for the sensitivity method, and that value times the ratio interpolated from the coarse points for Monte Carlo |
| rebase | for Monte Carlo, the method's own value less the linear model's, the correction that the ratio makes |
| linearisation | the linear model on the direct run's first N draws less the Monte Carlo value of those N samples |
| sampling | the direct run's first N samples less all 200, zero at N = 200 |

The sensitivity method's draws for the table come from the operating points, and its gate uses the draws that the direct run prints. The two must be the same for every seed, or the run stops. The histogram `OUT.gate.svg` shows the errors of every gate entry of every group, in bins of 0.1 ps, with the bound of 2 ps drawn on each side and the error axis in ps. It is drawn by the `plotters` crate with its SVG backend alone, at 640 by 400 pixels, with one pixel column a bin at the least and an empty bin on either side, so it holds errors from -27.9 ps to below 27.9 ps. Where an error lies outside that range, the report's histogram line gives the reason in place of the file name, no picture is left beside the library, the rest is written and the command exits with 1.

## kelt sigma

    kelt sigma build/lib/mos_tt/kelt_mos_tt.lib --method sensitivity --samples 200 --seed 1 -o build/lib/mos_tt/kelt_mos_tt_lvf.lib

| option | meaning | default |
|---|---|---|
| `LIB` | library written by `kelt char`, whose opening comment names the corner | required |
| `--method sensitivity` or `mc` | the linear model on the kit's own draws, or Monte Carlo rebased on it | required |
| `--samples N` | samples a point, from 50 to 200 | required |
| `--seed S` | seed of the first sample; sample k uses S + k | required |
| `-o, --output FILE` | Liberty file to write | required |
| `--related-pin PIN` | only the timing groups from this input pin, in every cell, or from one cell's pin as `CELL/PIN`; repeatable, and each must select a group of the library | every group |
| `--screen-only` | screen every group's parameters, write only the report, for the sensitivity method | off |
| `--build DIR` | folder for the cache and run folders | `build` |
| `--jobs N` | ngspice workers | cores, bounded by free memory |

| file | contents |
|---|---|
| `OUT` | the library as read, with `ocv_sigma` tables in every group that passed |
| `OUT` with `.local.csv` in place of `.lib` | for every sigma point of every written group and edge, the group (cell, pin, related_pin, timing_type, when), the point in ns and pF, the sigma of delay and of transition in ps and their correlation (see Side states), from the linear samples, or for Monte Carlo from its samples at the coarse points and elsewhere the rebased sigmas with the linear samples' correlation |
| `OUT` with `.sigma.txt` in place of `.lib` | transients asked for, whether simulated or read from the cache, the decks run and read from the cache, the ngspice CPU time a deck run and the largest resident size of one run; for the sensitivity method each global multiplier's and each parameter's sigma, form, source and draws, each group's local and global screening, its sigma grid and centres, and the transients of each stage; for Monte Carlo each group's rebase and each cell's cost (see Monte Carlo method); for each group the number of points simulated and of those at which its delay and transition side states differ, its worst gate entry and verdict, then every gate entry with the table value, the direct value, the error, its parts, the standard error and the closed form |
| `OUT` with `.gate.svg` in place of `.lib` | the histogram of the gate errors, an SVG picture |
| `OUT` with `.draws.csv` in place of `.lib` | for every sample of the gate's direct runs, each transistor's drawn `delvto` in V, `factuo`, `l` and `w` in m |
| `OUT` with `.global.csv` in place of `.lib` | the sensitivity method only: for every sigma point of every written group and edge, the nominal delay and transition and each kept global multiplier's changes (see Global variation) |

The written library gains a second opening comment, `Sigma added by kelt sigma --method M --samples N --seed S`, from which `kelt playback` reads the table's seeds. With `--screen-only` only the report is written.

| exit code | meaning |
|---|---|
| 0 | the library was written with sigma for every group that kelt sigma builds |
| 1 | the library was written without the groups that missed the gate or, for Monte Carlo, had a check point that missed with no room left on the coarse grid, which are named on standard error and in the report |
| 1 | the library was written, but the histogram could not be drawn, as named on standard error and in the report |
| 1 | nothing was written: a sample count outside 50 to 200, an unknown method, a missing or garbled library, a library not written by `kelt char`, a kit without the corner's mismatch section or, for the sensitivity method, its `_stat` section, a sigma that disagrees with its draws, a varied multiplier whose sigma does not read, a `--related-pin` that selects no group, or a failed run |
| 2 | a command-line error |

A timing group of another type than combinational, three_state_enable or three_state_disable is named on standard error and in the report as not built. None of the eight cells has one.

## Global variation

The corner's `_stat` section draws global multipliers once a run, die to die, which the ocv_sigma tables leave out because OpenSTA adds arc sigmas as independent. The sensitivity method keeps them in the tutorial's canonical first-order form (Simplified SSTA), delay = D0 + sum a_p X_p, in `LIB.global.csv`. `kelt sigma --method mc` writes no global file, its report says so, and a global file left beside `OUT` by an earlier run is removed.

### Multipliers

`sigma::stat` reads the `_stat` section of `cornerMOSlv.lib` and the files it includes, and skips what lies inside a subckt. A `.param` set to a `gauss` or `agauss` call is a draw, and the `.param` set to the draw's name is the multiplier that the model cards read, such as `sg13g2_lv_nmos_dphibl = mc_sg13g2_lv_nmos_dphibl`. `gauss(nom, rvar, n)` is relative (sigma |nom| rvar/n) and `agauss(nom, var, n)` absolute (sigma var/n). The kit's section holds 17 multipliers for each of nmos and pmos.

An operating point of a deck that holds only the section and a source at each multiplier's value prints every multiplier (`decks/global_draws.sp`, with `set numdgt=15`, since the smallest sigma is 1e-9 of its nominal value). One deck at the nominal section gives the values that the steps start from, which must equal each draw's centre, and 200 decks with seeds S to S+199 of the `_stat` section give the draws. A multiplier whose 200 draws are all equal is not varied. The report names it with its drawn standard deviation and what the kit's text gives, and it is not stepped. The kit's pmos `muew` call lacks the comma before `num_sigmas`, does not read, and is not varied. Every other multiplier's sigma must agree with the standard deviation of its draws within four standard errors, as for the local parameters, or the run stops with both figures.

| test | what it shows |
|---|---|
| `sigma::stat::tests::kit_counts_and_nmos_dphibl` | 17 nmos and 17 pmos multipliers, nmos `dphibl` relative with sigma 0.9693 times 0.1135 from `sg13g2_moslv_stat.lib:29` |
| `sigma::stat::tests::nokit_has_no_stat_section` | the made-up kit nokit, which has no `mos_tt_stat`, is refused with its file |
| `sigma_global::kit_multipliers_and_their_draws` | against the kit's draws of seeds 1 to 200, 33 multipliers are varied and pmos `muew` is not, with a drawn standard deviation of 0 |
| `sigma::global::tests` | draws just inside and just past their bound, a varied multiplier whose sigma does not read, garbled draws and a nominal value off the draw's centre |

### Global steps

Each varied multiplier is stepped to plus and minus one sigma with `alterparam` at the corner's nominal section, in the step decks of the local parameters. `alterparam` holds until it is set again, so the point after a step sets the multiplier back to its nominal value before its `reset`. Every multiplier is stepped at the five screening points of each group, and kept by the local rule (a share of every screened entry's variance below 0.2% leaves it out, as long as the shares left out add up to at most 1%), screened apart from the local parameters. The kept multipliers are then stepped at every point of the group's sigma table once the local tables and their gate are done, so the global file lies on the same grid as the local one. The report lists each group's multipliers kept and left out with their largest shares and the transients of the global screening and sigma grid.

### LIB.global.csv

One row for each sigma point and output edge of every written group. The key columns are those of `LIB.local.csv`, followed by the nominal delay and transition in ps. For each multiplier that some written group kept, four columns follow, named after it with `_delay_plus_ps`, `_delay_minus_ps`, `_transition_plus_ps` and `_transition_minus_ps`. Each is the stepped value less the nominal one, signed, for a step of one sigma. The four fields are empty where the group left the multiplier out. `sigma::csv` writes and reads the file and refuses a header out of order, a partly empty multiplier, a multiplier empty in every row and a second row for one point, with the file and line.

### Global playback

    kelt playback build/sigma/kelt_mos_tt_inv_1_lvf.lib --global --cell sg13g2_inv_1 --related-pin A --edge fall --slew 0.9519 --load 0.0648 --seed 1001 --samples 50

The command takes the options of Playback with `--global` and `--samples N` (50 to 200, default 50). It runs N samples of the corner's `_stat` section from seed S, one deck a sample, at one point of the global file in the side states of its delay and transition tables. Each deck also prints every multiplier's drawn value. The canonical form evaluates each sample's drawn deviations, in sigmas, with the change of their side, and the figure is the root mean square of the simulated less the predicted values over the simulated standard deviation. Seeds that overlap the 200 whose draws checked the sigmas are refused.

| part of the bound | share of the simulated sigma |
|---|---|
| variance that screening may leave out, the square root of 1% | 0.100 |
| linearisation, the largest linearisation part of a gate entry of the committed sg13g2_inv_1 sensitivity sample as a share of its direct value (rise transition late at 2.0926 ns and 0.0015 pF, -0.077 of 1.435 ps) | 0.054 |
| two standard errors of a sample standard deviation, 2/sqrt(2(N-1)) | 0.202 at N = 50 |

Delay and transition must both lie within the sum, 0.356 at 50 samples. The tests of `sigma::global_playback` take residuals just inside and just past it. `sigma_global::canonical_form_against_one_stat_sample` is a second simulation of the committed global file. Seed 5001 of the `_stat` section moves the delay of sg13g2_inv_1 at 0.174 ns and 0.0122 pF by +6.15 ps on the rise and -10.49 ps on the fall, and the canonical form on that sample's drawn multipliers lands within a quarter of each move of delay and of transition, where twice the sensitivities or their sign flipped do not. `sigma_cli::global_playback_refusals` shows the refusals of overlapping seeds, a sample count out of range, a missing or garbled global file, a point it does not hold, and `--samples` without `--global`.

### Measured

The global multipliers and the inv_1 global file come from `kelt sigma build/sigma/kelt_mos_tt_inv_1.lib --method sensitivity --samples 200 --seed 1 --jobs 6`, the command of `make sigma-sensitivity`, on the code of commit d9934fc with an empty cache, and the chain's from `make chain-sigma`'s command on commit d9934fc (doc/report.md, The LVF of the chain's cells). The committed inv_1 report comes from a later run that read every deck from the cache and wrote the same library and files byte for byte. The CI time of the global stage and of the global playback on two cores is in doc/report.md under CI steps.

Of the 34 multipliers of `mos_tt_stat`, 33 vary, with draws over seeds 1 to 200 at 0.929 to 1.106 times the kit's sigma. pmos `muew` does not read (2 arguments, not 3) and its 200 draws are all 1.052, so it is not stepped.

| group | multipliers kept | transients a point | global screening and sigma grid transients |
|---|---|---|---|
| sg13g2_inv_1/Y from A | 19 of 33 | 39 | 660 and 9,652 |
| sg13g2_buf_8/X from A | 18 of 33 | 37 | 660 and 6,840 |
| sg13g2_nand3b_1/Y from B | 18 of 33 | 37 | 660 and 8,352 |
| sg13g2_a221oi_1/Y from A1 | 19 of 33 | 39 | 924 and 9,652 |
| sg13g2_mux2_2/X from A0 | 18 of 33 | 37 | 1,188 and 9,828 |
| sg13g2_xnor2_1/Y from A when B | 18 of 33 | 37 | 1,320 and 13,340 for both groups |
| sg13g2_xnor2_1/Y from A when !B | 19 of 33 | 39 | |

The inv_1 run took 17,650 transients in 1,180 decks, 89 s on six workers at 0.41 s of ngspice CPU time a deck, against 7,338 transients for its local tables alone. nmos `dphibl` carries up to 75.1% of an entry's variance in sg13g2_inv_1 and nmos `dphibo` up to 20.9%.

`kelt playback --global` of sg13g2_inv_1 fall at 0.9519 ns and 64.8 fF, with 50 samples of `mos_tt_stat` from seed 1001 on the same code, gave the figures below against a bound of 0.356.

| figure | delay | transition |
|---|---|---|
| simulated sigma | 70.4154 ps | 21.4793 ps |
| canonical form's sigma on the same draws | 69.8296 ps | 20.9555 ps |
| residual over the simulated sigma | 0.0470 | 0.1076 |

## Statistics

| figure | definition |
|---|---|
| sigma | the sample standard deviation, with N - 1 in the denominator |
| late | the square root of twice the sum of squared deviations above the mean, over N - 1 |
| early | the same for the deviations below the mean |
| standard error of sigma | sigma over the square root of 2 (N - 1), as for a Gaussian |
| standard error of early and late | the standard deviation of the squared terms over the square root of N, divided by twice the semi-deviation |

The factor of two makes early and late equal to sigma for a Gaussian, and early squared plus late squared is always twice sigma squared. A set with a long upper tail has late above early.

## In CI

`make sigma-sensitivity` takes the sg13g2_inv_1 subset of the library that CI has just written, builds its LVF afresh by the sensitivity method with 200 samples from seed 1, the draws comparison and the gate, and fails when the group misses or a sigma disagrees with its draws. It then runs `kelt playback` on fall at 0.9519 ns and 0.0648 pF with seeds 1001 to 1200, and `kelt playback --global` at the same point with 50 samples of the `_stat` section from seed 1001. `make sigma-gate` then builds the same subset by Monte Carlo with 200 samples from seed 1 and its gate, with its playback on rise at 0.4851 ns and 0.0178 pF, a coarse point. It runs after the sensitivity step, so its sensitivity decks are read from the build's cache. signoff's `[[rebuilt]]` compares each LVF library with its committed sample, `samples/kelt_mos_tt_inv_1_lvf.lib` from `make sensitivity-sample` and `samples/kelt_mos_tt_inv_1_mc_lvf.lib` from `make mc-sample`, which copy the report, the histogram and the `.local.csv` beside it. It also compares the global file that the sensitivity step writes, `build/sigma/kelt_mos_tt_inv_1_lvf.global.csv`, with `samples/kelt_mos_tt_inv_1_lvf.global.csv`. The figures of both steps, their cost and their time on two cores are in `doc/report.md` under Sigma, Sensitivity and CI steps.

## Outside CI

| target | what it runs |
|---|---|
| `make screening` | `kelt sigma --screen-only` on the written library: the parameter sigmas and draws of every cell, and the screening of every group with the transients a point that it keeps |
| `make sensitivity-a221oi` | the sensitivity LVF of sg13g2_a221oi_1 from A1 with its gate |
| `make chain-sigma` | the sensitivity LVF of the groups of the path sigma chain (doc/pathsigma.md) with its gate, copied to `samples/kelt_mos_tt_chain_lvf.lib` with its report, histogram, `.local.csv` and `.global.csv` |
| `make sigma-sample` | the LVF of sg13g2_buf_8 by Monte Carlo at 200 samples from seed 1 with its gate, copied to `samples/kelt_mos_tt_buf_8_lvf.lib` with its report, histogram and `.local.csv` |
| `make sigma` | the LVF library of every written cell at 200 samples from seed 1, into `build/lib/mos_tt/kelt_mos_tt_lvf.lib` |

`make sigma` has not been run by either method and stands on `signoff/pending` as `project:sigma-mc`. The costs measured so far are in `doc/report.md` under Monte Carlo rebased on the sensitivity shape, Sigma and Sensitivity.

## Sample decks

A Monte Carlo sample is one deck from `decks/sample.sp`, holding one instance of the cell with the corner's `_mismatch` model section and `.option seed=S+k` for sample k. Every input is driven by a PWL source from the library's driver waveform (kelt manual, Driver waveform), whose start and end levels are parameters, so the points of every arc, side state and edge follow one another through `alterparam` and `reset` (`decks/sample_point.sp`). ngspice draws each transistor's mismatch once a run, and `reset` keeps the draw, so every point of a deck sees the same sample. A point's maximum step and stop time come from the nominal tables as in `kelt char`. A sample whose measurement fails fails the run, and the sample count is never reduced. `sigma_mc::a_point_alone_sees_the_same_draws` shows that a point simulated alone with seed 7 gets the same 12 delays as in a deck that holds another point before it, so midpoints and gate points can share the seeds of the grid.

`sigma_mc::seeds_fix_the_draws` runs 12 samples of sg13g2_buf_8 A to X rising at two points three times in separate build folders. Two runs with seed 1 give identical delays, seed 1001 gives other delays, and the mean lies within 5% of the nominal table (94.93 ps against 95.16 ps at 0.0966 ns and 24.3 fF, as printed by `cargo test --release --test sigma_mc -- --nocapture` on commit 79389d9).

The gate's direct runs also print each transistor's drawn parameters. The cell's transistors are the `X` instances of its subckt in the kit netlist that call `sg13_lv_nmos` or `sg13_lv_pmos`, and the kit's model subckt holds the device as `nsg13_lv_nmos` or `nsg13_lv_pmos`, so the deck ends with `let draw_xn0_delvto = @n.xdut.xn0.nsg13_lv_nmos[delvto]` and `print draw_xn0_delvto` for each transistor and parameter. A sample that does not print every value fails the run. `sigma_mc::direct_runs_print_the_drawn_parameters` reads the four transistors of sg13g2_buf_8 for three samples, finds identical draws for one seed and other draws for another, and each drawn width within 1% of the netlist's.

## Side states

A timing group without `when` covers several side states of its input, and `kelt char` writes each of its four nominal tables with the largest value over those states at every point, each table on its own. Each sigma table takes the state of its own nominal table at that point. The delay sigma (`ocv_sigma_cell_rise` and `ocv_sigma_cell_fall`) comes from the state of the largest nominal delay, and the transition sigma (`ocv_sigma_rise_transition` and `ocv_sigma_fall_transition`) from the state of the largest nominal transition. Both are chosen from one nominal run of every state at each point that either method simulates, and of equal values the first state wins. Where the two states agree, one set of runs serves both tables. Where they differ, the point is simulated in both, as Monte Carlo samples or as parameter steps, and the gate compares each entry with the direct run in the state of its own table. The report gives for each group the points simulated and the number of them at which the two states differ.

The correlation column of `.local.csv` pairs the delay state's delays with the transition state's transitions over the same seeds, or over the same linear samples for the sensitivity method. A seed draws the same devices in every state, so this is the correlation of the two values that the tables hold, which path sigma combines. `kelt playback` replays it in the same pair of states.

sg13g2_mux2_2 A0 falling at 0.0186 ns and 0.001 pF is such a point. Its delay is 119.697 ps with A1 high and 111.056 ps with A1 low, and its transition 25.930 ps with A1 high and 29.963 ps with A1 low. `sigma_cli::each_sigma_table_takes_its_own_side_state` runs `kelt sigma --method mc --samples 50 --seed 1 --related-pin A0` on the sg13g2_mux2_2 subset of the committed library, with the group's tables cut to their first two slews and loads, and compares the written tables at that point with direct runs of the same seeds in each state through `kelt::sigma::mc::run_samples`. The late fall transition sigma is written as 0.5947 ps, the value of the A1 low run, where the A1 high run gives 0.3907 ps. The fall delay sigma equals the A1 high run's, and the stored correlation that of the A1 high delays with the A1 low transitions. The tables are cut because a run over the whole group of the sample before the driver waveform, with 50 samples, took 11 min 34 s on three workers and left the group out, its rise delay early entry at 1.8852 ns and 0.0048 pF missing the gate by 2.86 ps, 2.84 ps of it sampling. The test took 176 s on two workers, printed by `cargo test --release --test sigma_cli each_sigma_table_takes_its_own_side_state -- --nocapture` on commit 79389d9 while another run shared the machine. `kelt sigma --method sensitivity` on the same cut library of the sample before the driver waveform, with 50 samples from seed 1 (not a test), passed the gate with linearisation parts of at most 0.011 ps in the fall transition entries, so the linear model and the direct runs took the same state.

The committed chain sample `samples/kelt_mos_tt_chain_lvf.lib` is written by this rule. Its report gives the points of each group at which the two states differ.

## Three-state outputs

The tables of a three-state output are indexed by the external load plus the pin's own capacitance of that edge, as `kelt char` writes them, so a sample point's capacitor is the load index less `rise_capacitance` or `fall_capacitance`. A point whose load does not exceed the pin's own capacitance fails the run. The side input that enables the output (TE_B low for sg13g2_ebufn_2) is part of the arc's side state.

Enable and disable points are measured as `kelt char` measures them, each kind in decks of its own with the same seed. An enable deck adds `.ic v(Z)={precharge}`, and each point sets `precharge` to the rail opposite its output edge. A disable deck (`decks/sample_disable.sp` with `decks/sample_disable_point.sp`) holds Z with `vhold` at 10% of the supply for 0 to Z and 90% for 1 to Z and times the driver's current down to 20% of its starting value, with the slew thresholds applied to the same current. ngspice draws the mismatch of the one cell instance alike in every kind of deck. `sigma_mc::three_state_kinds_share_the_draws` runs three samples of seed 3 of A to Z, the enable and the disable of sg13g2_ebufn_2 rising at 0.0966 ns and 52.5 fF, finds identical draws in the three kinds, and each delay within 25% of the nominal table (for example 64.0 ps against 65.1 ps for the disable). `sigma::runner::tests::three_state_points_take_the_load_less_the_pin_capacitance` checks the capacitor of the first sigma point of sg13g2_ebufn_2 A to Z in the committed sample, 1.0 fF for rise and 1.53208 fF for fall at a load index of 6.72254 fF.

One run of `kelt sigma` on the sg13g2_ebufn_2 subset of the committed sample, with 200 samples from seed 1 on six workers, took 51,800 transients, with a largest resident size of 18.5 MB for one sample deck. It ran the code of commit 28d3cae, with part of its grid and first centres read from the cache of an interrupted run of the same decks. Its three groups came out as follows.

| group | sigma grid | worst gate entry | table | direct run | standard error | verdict |
|---|---|---|---|---|---|---|
| Z from A | 4 x 5 | fall delay late at 1.4704 ns, 0.4489 pF | 22.349 ps | 21.514 ps | 1.663 ps | pass |
| Z from TE_B three_state_enable | 4 x 6 | rise delay late at 0.6406 ns, 0.1272 pF | 8.888 ps | 8.125 ps | 0.580 ps | pass |
| Z from TE_B three_state_disable | 8 x 2 | fall transition late at 0.0673 ns, 0.2064 pF | 3.338 ps | 0.336 ps | 0.026 ps | left out |

The disable group's load axis kept its two points, and its slew axis reached 8 points with the miss still standing, so the group was left out of that library. OpenSTA 3.1 read the written library with `sta::set_pocv_mode normal` and no warning. `kelt playback` of the enable group rising at 0.3294 ns and 83.7 fF with seeds 1001 to 1200 gave a correlation of 0.9280 against the stored 0.9363, 0.064 apart in Fisher's z.

On the library of the driver waveform, `make ebufn-sigma` builds the two groups from TE_B by the rebased Monte Carlo method with 200 samples from seed 1. Its run on commit 8e7f23d with five workers took 43,662 transients in 1,942 decks, at 2.35 s of ngspice CPU time a deck and a largest resident size of 51.3 MB for one deck. The committed report `samples/kelt_mos_tt_ebufn_2_te_b_lvf.sigma.txt` comes from a second run on commit a62d296 that read every deck from the cache of the first and adds the check points to the report.

| group | sigma grid | coarse grid | ratio | largest check difference | worst gate entry | table | direct run | verdict |
|---|---|---|---|---|---|---|---|---|
| Z from TE_B three_state_enable | 13 x 16 | 3 x 3 | 0.978 to 1.021 | 0.062 ps | fall delay late at 2.3 ns, 0.4457 pF | 26.990 ps | 26.804 ps | pass |
| Z from TE_B three_state_disable | 10 x 2 | 3 x 2 | 0.887 to 1.062 | 0.231 ps | rise delay late at 0.1224 ns, 0.2064 pF | 2.544 ps | 2.371 ps | pass |

The disable group's check point between 0.0186 and 0.0966 ns is 0.0576 ns, where the library of straight ramps had its long upper tail. There the written 1-to-Z delay sigma is 0.62 ps and Monte Carlo lies within 0.016 ps of each written 1-to-Z entry, so the tail is gone with the driver waveform's edge and no coarse point was added.

## Playback

    kelt playback build/sigma/kelt_mos_tt_inv_1_mc_lvf.lib --cell sg13g2_inv_1 --related-pin A --edge rise --slew 0.4851 --load 0.0178 --seed 1001

| option | meaning | default |
|---|---|---|
| `LIB` | library written by `kelt sigma`, with its `.local.csv` beside it | required |
| `--cell`, `--related-pin`, `--timing-type`, `--when` | the timing group, with `--when` only where the group has one | required, `combinational`, none |
| `--edge rise` or `fall` | output edge | required |
| `--slew NS`, `--load PF` | a point of the sigma grid, as written in `.local.csv` | required |
| `--seed S` | seed of the first of 200 samples | required |
| `-o, --output FILE` | report | `LIB` with `.playback.txt` in place of `.lib` |
| `--build DIR`, `--jobs N` | as for `kelt sigma` | `build`, cores |

The command simulates the point with 200 samples from seed S in the side states that `kelt sigma` takes for the delay and the transition tables, and compares the sample correlation of the delay state's delays and the transition state's transitions with the stored one. Seeds that overlap the table's are refused, because a run with the table's own seeds would reproduce it exactly. Fisher's z of a correlation from n samples has a standard error of 1 over the square root of n - 3 whatever the correlation, so the two z values must lie within 3 standard errors of their difference, 0.302 for 200 samples each. The report also prints both runs' sigma of delay and of transition, unjudged. The command exits with 0 on a pass, 1 on a miss or an error, and 2 on a command-line error. A `.local.csv` with a wrong header, a row whose field count, number, edge or correlation is wrong, a second row for one group, edge and point, or no rows is refused with the file and line. `kelt sigma` writes the file and `kelt playback` and `kelt pathsigma` read it through one module, `src/sigma/csv.rs`, whose tests hold these refusals. A library without the opening comment of `kelt sigma`, a missing or garbled `.local.csv` and a point that it does not hold are refused before any run (`sigma_cli::playback_refusals`).

## LVF output

Each timing group gets `ocv_sigma_cell_rise`, `ocv_sigma_rise_transition`, `ocv_sigma_cell_fall` and `ocv_sigma_fall_transition`, each twice, with `sigma_type : early` and `sigma_type : late`. Values are written in the library's `time_unit` and indices in its time and capacitance units, with six significant digits. Each table carries its own `index_1` and `index_2` and names an `lu_table_template` of its own size, `sigma_template_RxC`, which is added after the library's last template. Templates of one size with other indices are numbered `sigma_template_RxC_2` and so on. The nominal tables and the header are kept as read.

The writer refuses a negative or non-finite sigma, values that do not match their indices, a timing group that is missing or matched twice, and a timing group that already holds `ocv_sigma` tables.

OpenSTA 3.1 reads the tables with `sta::set_pocv_mode normal` and no warning. It takes the late table for max analysis and the early table for min analysis, so `report_dcalc` prints the late sigma and `report_dcalc -min` the early one.

| test | what it shows |
|---|---|
| `sigma_lvf::early_and_late_read_back_by_sigma_type` | a skewed set (one delay 4 ps above 50 ps and four 1 ps below) gives late 2.828 ps and early 1.414 ps by hand, times the scale of each entry, and both read back by `sigma_type` |
| `sigma_lvf::written_entry_in_nanoseconds` | the written late entries in a 1ns library are 0.00565685 and 0.00848528 |
| `sigma_lvf::opensta_reads_the_sigma_tables` | OpenSTA's delay sigma of sg13g2_buf_8 at 1.263 ns and 0.5184 pF equals the late entry for max and the early entry for min |
| `sigma_lvf::mc_samples_read_back_by_sigma_type` | every sigma table of `samples/kelt_mos_tt_inv_1_mc_lvf.lib` and `samples/kelt_mos_tt_buf_8_lvf.lib`, written again into the library they were built on, reads back under its own `sigma_type` |
| `sigma_lvf::mc_samples_written_again_in_the_time_unit` | the same tables written again hold the samples' numbers in the library's time unit, whichever `sigma_type` they stand under |

The planted faults `tests/faults/early_late_swap.patch` and `tests/faults/sigma_unit.patch` are caught under signoff's `faults` check by the first two tests, and on the Monte Carlo samples by the last two, as the faults named early-late-swap-mc-samples and sigma-unit-mc-samples.
