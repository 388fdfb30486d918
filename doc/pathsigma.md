# Path sigma

`kelt pathsigma` computes the mean and sigma of a path delay from the sigmas of its stages, as sigma_path^2 = sum sigma_i^2 + 2 sum rho_ij sigma_i sigma_j over every pair of stages. It works on N copies of every arc of an LVF library, on N copies of one arc at a given point, on plain numbers, and on a chain of cells in the format of the timed paths. On a chain it also runs a Monte Carlo gate in ngspice. The variation is local, as in the library's `ocv_sigma` tables, or with `--global` on a chain the kit's global variation from the canonical form that `kelt sigma` writes beside the library (see Global variation).

## Every arc

    kelt pathsigma --stages 5 --rho 0.8 lvf.lib

With a library and neither `--chain` nor `--edge`, kelt prints one line for every combinational timing group that has sigma tables, for each input edge. The stages are N copies of the arc in a chain. Each copy is loaded by the next copy's input pin capacitance for the edge that it receives, `rise_capacitance` or `fall_capacitance` or else `capacitance`, and the last copy by the same. The output edges follow `timing_sense`, so an inverting arc alternates two stage kinds and any other arc has one. The side inputs are those of the group's tables, its `when` or, without one, the states that the sigma tables were made in.

The input slew is the fixed point of the arc driving a copy of itself. It starts from the first slew index of the delay table and is carried through the nominal transition tables, one pass through the stage kinds at a time, until a pass moves it by less than 0.1%. After 50 passes that do not settle, the line says so and gives the figures at the last slew. Every stage of one kind then sees the same slew and load, so the tutorial's N equal stages apply to a real arc. `--cell` and `--related-pin` narrow the list, and `--slew NS` with `--load PF` set every stage's point in place of the fixed point.

| column | meaning |
|---|---|
| cell, arc, when | the timing group |
| edges | the first stage's input and output edge, and the second kind's output edge where the arc inverts |
| slew ns, load fF | each kind's input slew and load, first/second |
| stage delay ps, stage sigma ps | each kind's delay from `cell_rise` or `cell_fall` and sigma sqrt((early^2 + late^2) / 2) of that table's two `ocv_sigma` tables |
| path mean ps, path sigma ps, sigma over mean | N stages taking the kinds in turn, with rho between every pair |
| slew | the passes that settled the fixed point, or not settled after 50, or given |

A three-state group is listed as not chained, because its output does not drive the input of a copy of itself, and so is a group whose `timing_sense` is neither positive_unate nor negative_unate. On the committed chain sample, `kelt pathsigma --stages 5 --rho 0.8 samples/kelt_mos_tt_chain_lvf.lib` prints the report below.

    library           samples/kelt_mos_tt_chain_lvf.lib
    stages            5
    rho               0.8
    slew and load     the fixed point of each arc driving a copy of itself, loaded by the copy's input pin, from the first slew index until a pass moves the slew by less than 0.1% (at most 50 passes)

    cell              arc         when           edges                      slew ns     load fF  stage delay ps  stage sigma ps path mean ps path sigma ps sigma over mean  slew
    sg13g2_a221oi_1   A1 to Y     -              rise to fall to rise 0.0965/0.0798 3.006/3.030  98.149/154.901   2.8762/2.3842      604.249       12.2809         2.0324%  settled in 3
    sg13g2_a221oi_1   A1 to Y     -              fall to rise to fall 0.0798/0.0965 3.030/3.006  154.901/98.149   2.3842/2.8762      661.001       11.8300         1.7897%  settled in 3
    sg13g2_a221oi_1   A1 to Y     A2&!B1&!B2&!C1 rise to fall to rise 0.0695/0.0632 3.006/3.030  86.889/121.668   2.4303/1.9846      504.005       10.3225         2.0481%  settled in 3
    sg13g2_a221oi_1   A1 to Y     A2&!B1&!B2&!C1 fall to rise to fall 0.0632/0.0695 3.030/3.006  121.668/86.889   1.9846/2.4303      538.784        9.9141         1.8401%  settled in 3
    sg13g2_a221oi_1   A1 to Y     A2&!B1&B2&!C1  rise to fall to rise 0.0827/0.0637 3.006/3.030  90.059/133.091   2.5962/2.1373      536.360       11.0583         2.0617%  settled in 3
    sg13g2_a221oi_1   A1 to Y     A2&!B1&B2&!C1  fall to rise to fall 0.0637/0.0827 3.030/3.006  133.091/90.059   2.1373/2.5962      579.392       10.6378         1.8360%  settled in 3
    sg13g2_buf_8      A to X      -              rise to rise                0.0146       8.436          49.616          0.7770      248.082        3.5608         1.4353%  settled in 3
    sg13g2_buf_8      A to X      -              fall to fall                0.0153       8.051          57.088          0.9023      285.439        4.1348         1.4486%  settled in 3
    sg13g2_mux2_2     A0 to X     -              rise to rise                0.0272       2.825          94.888          1.8213      474.438        8.3463         1.7592%  settled in 3
    sg13g2_mux2_2     A0 to X     -              fall to fall                0.0349       2.726         132.597          2.3019      662.986       10.5485         1.5911%  settled in 3
    sg13g2_mux2_2     A0 to X     !S&!A1         rise to rise                0.0237       2.825          93.274          1.7839      466.371        8.1750         1.7529%  settled in 3
    sg13g2_mux2_2     A0 to X     !S&!A1         fall to fall                0.0349       2.726         125.146          2.3181      625.728       10.6228         1.6977%  settled in 3
    sg13g2_mux2_2     A0 to X     !S&A1          rise to rise                0.0272       2.825          89.172          1.7224      445.862        7.8930         1.7703%  settled in 3
    sg13g2_mux2_2     A0 to X     !S&A1          fall to fall                0.0295       2.726         130.147          2.2789      650.735       10.4433         1.6048%  settled in 3
    sg13g2_nand3b_1   B to Y      -              rise to fall to rise 0.0402/0.0564 3.109/3.207   80.185/55.875   1.6131/1.1430      352.307        6.5345         1.8548%  settled in 3
    sg13g2_nand3b_1   B to Y      -              fall to rise to fall 0.0564/0.0402 3.207/3.109   55.875/80.185   1.1430/1.6131      327.997        6.1039         1.8610%  settled in 3
    sg13g2_xnor2_1    A to Y      B              rise to rise                0.0381       5.417          98.427          1.9391      492.134        8.8861         1.8056%  settled in 3
    sg13g2_xnor2_1    A to Y      B              fall to fall                0.0466       5.168         106.775          2.0182      533.877        9.2485         1.7323%  settled in 3
    sg13g2_xnor2_1    A to Y      !B             rise to fall to rise 0.0810/0.0583 5.168/5.417  93.719/101.203   2.5768/1.7934      483.562       10.3793         2.1464%  settled in 3
    sg13g2_xnor2_1    A to Y      !B             fall to rise to fall 0.0583/0.0810 5.417/5.168  101.203/93.719   1.7934/2.5768      491.046        9.6619         1.9676%  settled in 3

    An inverting arc alternates two stage kinds, given as first/second. Stage sigma is sqrt((early^2 + late^2) / 2) of the delay's ocv_sigma tables.

`path_sigma::every_arc_line_by_hand` works the sg13g2_buf_8 rising line out from the sample's tables: three passes from 0.0186 ns give 0.0147994, 0.0146370 and 0.0146301 ns, the third moving by 0.047%, and the delay and sigma there. `path_sigma::a_fixed_point_that_does_not_settle_is_reported` doubles the slew in every stage of sg13g2_inv_1 and finds both lines reported as not settled after 50 passes. `path_sigma::every_arc_of_the_inv_1_sample` runs the command on `samples/kelt_mos_tt_inv_1_lvf.lib`, and `path_sigma::every_arc_refusals` refuses a rho outside -1 to 1, a stage count below 1, a library without sigma tables and a cell without them.

## Equal stages

    kelt pathsigma --stages 5 --rho 0.8 --mean 100 --sigma 5
    kelt pathsigma LIB --stages 5 --rho 0.8 --cell sg13g2_inv_1 --related-pin A --edge fall --slew 0.1 --load 0.01

With plain numbers, N stages of the given mean and sigma are correlated at rho in every pair. The path mean is N times the mean, and the report gives the path sigma and sigma over mean. Rho must lie from -1 to 1 and at or above -1/(N-1), below which N stages cannot all be correlated at it. For rho from 0 to 1 the report adds the sum that the tutorial's Simple probability calculations use, sqrt(N) a + N b, where each stage's independent part a and shared part b add linearly (a^2 = (1 - rho) sigma^2, b^2 = rho sigma^2). It is printed as a comparison. The tutorial's case a = 1, b = 4 is a stage sigma of sqrt(17) at rho = 16/17, and kelt gives 20.1246 for the variance sum beside 22.2361 for the linear sum.

With a library and `--edge`, the stage is one arc, with its output edge, read at one slew and load. The delay is the `cell_rise` or `cell_fall` table of the output edge, and the sigma is sqrt((early^2 + late^2) / 2) of that table's two `ocv_sigma` tables, which is the standard deviation of the samples that kelt sigma took. The report names every table it read with its line.

## Chains

    kelt pathsigma LIB --chain tests/cases/paths/five.chain --edge rise --slew 0.1

The chain file is that of `kelt paths` (doc/paths.md). `--edge` is the edge at the chain's input, and `--slew` the input slew in ns. LIB.local.csv must lie beside the library, as kelt sigma writes it.

Each stage of the path is read at its input slew and its load. The load is the stage's wire plus the pin capacitance of every input on its output net, `rise_capacitance` or `fall_capacitance` for the stage's output edge, or `capacitance` where the pin has neither. The first stage's input slew is `--slew`, and each later stage's is the earlier stage's transition from the nominal tables. The timing group is the one from the stage's input to its output whose `when` the side inputs meet, or the one without `when`.

A stage's output transition varies with its delay, and the next stage's delay moves with its input slew. Each stage's variation therefore includes a slew term, the next stage's nominal slope of delay to input slew times this stage's transition sigma. The slope is a central difference of 1 fs on either side on the interpolated table. The term is correlated with the stage's own delay by the correlation of delay and transition stored in LIB.local.csv, interpolated bilinearly between the rows of the group and output edge and held within -1 to 1 where it extrapolates.

| figure | formula |
|---|---|
| stage sigma | sqrt(sigma_d^2 + (k sigma_t)^2 + 2 rho_dt sigma_d k sigma_t), with k the next stage's slope and 0 for the last stage |
| path mean | the sum of the stages' nominal delays |
| path sigma | the root sum of squares of the stage sigmas, the stages being independent under local variation |
| without slew term | the root sum of squares of the stages' delay sigmas |

The report gives, for each stage, its arc, edges, slew, load, delay, transition, both sigmas, the correlation, the slope, the slew term and the stage sigma. It then names each table read with its line, and the lines of the local file, and ends with the path mean, the path sigma with and without the slew term, and sigma over mean.

## Global variation

    kelt pathsigma LIB --chain tests/cases/paths/five.chain --global --edge rise --slew 0.1

With `--global` the chain is walked as in local mode, and LIB.global.csv beside the library (doc/sigma.md, Global variation) takes the place of the local file. Before any lookup, every row of the file must name a timing group of the library that holds `ocv_sigma` tables, at a slew and load on the indices of those tables, or the command fails with the file's line and what the library lacks.

Each stage's plus and minus changes of delay and transition for multiplier p are interpolated bilinearly, without clamping, from the rows of its group and output edge, which must form a grid. A multiplier that the group left out changes nothing for that stage, and one kept at some rows of the group but not others fails the run.

| figure | formula |
|---|---|
| stage change for p, each side | its delay change plus the next stage's nominal slope to input slew times its transition change, the slope 0 for the last stage |
| path change for p, each side | the sum of the stages' changes |
| late sigma | the root sum of squares over p of the path's plus changes |
| early sigma | the root sum of squares over p of the path's minus changes |
| path sigma | sqrt((early^2 + late^2) / 2) |
| without slew term | the same with every slope set to 0 |

The stages share the multipliers, so their correlation follows from the canonical form and no rho is given. The report gives the stage table (slew, load, nominal delay and transition, next slope), then for the five multipliers with the largest path variance each stage's change and the path's, each the mean of the plus change and the negated minus change, with the multiplier's share of the path variance, (plus^2 + minus^2)/2 over the path sigma squared. It names the global file's lines read for each stage and ends with early, late and path sigma, and the three without the slew term.

`path_sigma::two_stages_under_global_variation_by_hand` works a two-stage chain (sg13g2_buf_8 A then sg13g2_nand3b_1 B, `tests/cases/pathsigma_global/two.chain`) out by hand in its comments from a copy of the chain's LVF sample and the global file `tests/cases/pathsigma_global/two.global.csv`, whose changes are written for the test, and compares every figure of the report to 0.01 ps. One multiplier's slew term, pmos `dphibl` through the transition of sg13g2_buf_8, moves the path sigma by more than 0.01 ps when it is left out or its sign is flipped. `path_sigma::global_files_that_cannot_be_used_fail` refuses a missing global file, a cell and a group the library lacks, a slew and a load off the index, a garbled number and rows that do not form a grid.

### Measured


The global half of `make pathsigma` ran on the samples of commit 6d94a19 with eight workers, against the committed LVF sample and its global file, with the same chain, slew, samples, steps and seed sets as the local half (doc/report.md, Path sigma) and the corner's `mos_tt_stat` section in every deck. The sample's input capacitances are those of the window and slew chosen by the capacitance study (kelt manual, Capacitance window), and u4, sg13g2_mux2_2 A0 with S and A1 low, is read from its group of one side state (kelt manual, Cells and arcs). Its four reports are committed as `samples/kelt_mos_tt_chain_five_global_rise.pathsigma.txt`, `samples/kelt_mos_tt_chain_five_global_fall.pathsigma.txt` and the same names ending `_seed1001.pathsigma.txt`.

| figure | rising input | falling input |
|---|---|---|
| kelt's global path sigma, early and late | 41.6013 ps, 40.4211 and 42.7488 ps | 31.0214 ps, 30.2268 and 31.7961 ps |
| kelt's sigma without the slew term | 37.7578 ps | 26.5513 ps |
| seeds 1 to 400: ngspice mean | 598.363 ps | 481.671 ps |
| seeds 1 to 400: ngspice sigma, with its standard error | 40.2258 ps, 1.4240 ps | 29.1908 ps, 1.0333 ps |
| seeds 1 to 400: kelt's error, and without the slew term | +3.42%, -6.14% | +6.27%, -9.04% |
| seeds 1 to 400: root sum of squares of the chain's stage sigmas | 20.5931 ps | 15.7399 ps |
| seeds 1 to 400: ngspice sigma at 1 ps, and its change from 2 ps | 40.2413 ps, 0.04% | 29.1959 ps, 0.02% |
| seeds 1001 to 1400: ngspice mean | 599.733 ps | 482.684 ps |
| seeds 1001 to 1400: ngspice sigma, with its standard error | 40.3184 ps, 1.4273 ps | 29.1612 ps, 1.0323 ps |
| seeds 1001 to 1400: kelt's error, and without the slew term | +3.18%, -6.35% | +6.38%, -8.95% |
| transients of each run, and the ngspice CPU time of its decks on seeds 1 to 400 | 800, 722 s | 800, 687 s |
| verdict on both seed sets | pass | pass |

All four runs pass the 10% bound. The path sigma is about twice the root sum of squares of the chain's own stage sigmas, because every stage moves with the same multipliers. nmos `dphibl` carries 63.0% of the rising path's variance and nmos `dphibo` 17.4%. The rising input, which CI runs, lies 6.6 points inside the bound, about twice its standard error of 3.5%. Without the slew term both inputs would also pass. The ngspice figures are those of the run on commit 971b1fa to the last digit, because the chain's decks differ from that run's only in their stop time, which follows kelt's path mean. Every deck came from the cache of a run on a copy of the sample with the same input capacitances, as for the local half, and the CPU times are that run's.

## The Monte Carlo gate

    kelt pathsigma LIB --chain tests/cases/paths/five.chain --edge rise --slew 0.1 --samples 400 --seed 1 --step 2 -o report.txt

With `--samples N` the chain is simulated N times in ngspice, one deck a sample, each with `.option seed=S+k` in the netlist and the corner's `_mismatch` section, or with `--global` its `_stat` section, which draws the multipliers once for the whole chain. The deck is that of `kelt paths`, from `decks/chain.sp` and `decks/chain_point.sp`, with the side inputs tied to the rails and the wires as capacitors. The input is the library's driver waveform scaled to the given slew, and the path delay runs from the input's delay threshold to the last crossing of the output's. Each transient ends 1.5 times kelt's path mean plus 200 ps after the input edge.

| check | bound |
|---|---|
| kelt's path sigma against the standard deviation of the N path delays | within 10% of the latter, on either side |
| the Monte Carlo sigma at `--step` against that at `--step-test` on the same samples | within 2% |

Each deck also measures the last crossing of every stage's output net at its delay level and at both slew levels, so that the chain's own stage delays and transitions can be set beside kelt's stage figures. A stage's delay in the chain runs from the crossing of its input net to that of its output net. A sample whose deck fails or lacks any of these measurements fails the run, naming its seed.

The report adds the Monte Carlo mean, its sigma with its standard error (sigma / sqrt(2(N - 1))), and kelt's sigma with and without the slew term as a share of it. A table then gives for each stage kelt's delay sigma, slew term and stage sigma beside the chain's stage delay mean, delay sigma, transition sigma and the correlation of its delay with the next stage's, and the root sum of squares of the chain's stage sigmas beside its path sigma. The report ends with the step test where it ran, the transients, CPU and wall time, and the verdict. kelt exits with 1 when the gate fails, after writing the report.

The chain's stage figures describe the stages as they sit in the chain, driven by the previous stage's waveform. They are a diagnosis and no part of the verdict. kelt's stage sigma holds the slew term of the stage's own transition, which in the chain shows up in the next stage's delay, so the two columns differ stage by stage even where the path sigmas agree.

## Options

| option | meaning | default |
|---|---|---|
| `LIB` | LVF library written by kelt sigma | none, plain numbers |
| `--stages N` | equal stages | required for every arc, one arc and plain numbers |
| `--rho R` | correlation between every pair of equal stages | required for plain numbers and copies |
| `--mean M`, `--sigma S` | one stage's mean and sigma | required for plain numbers |
| `--cell`, `--related-pin`, `--when` | the arcs listed, or the one arc to copy, with `--when` for one arc where the pin has more than one group | every arc |
| `--edge rise\|fall` | the output edge of the copied arc, or the chain's input edge | required for one arc and for chains |
| `--slew NS` | input slew in ns | the fixed point for every arc, required for one arc and chains |
| `--load PF` | load of the copied arcs in pF, with `--slew` | the next copy's input pin for every arc, required for one arc |
| `--chain FILE` | chain description | |
| `--global` | global variation from LIB.global.csv, on a chain only | local |
| `--samples N` | chain samples of the gate, from 50 to 1000 | no gate |
| `--seed S` | seed of the gate's first sample | 1 |
| `--corner NAME` | section of the kit's `cornerMOSlv.lib` for the gate | mos_tt |
| `--step PS` | maximum transient step of the gate | 2 |
| `--step-test PS` | a second step at which every sample also runs | no step test |
| `-o FILE` | report to write as well as print | |
| `--build DIR`, `--jobs N` | run folders and cache, and ngspice workers | `build`, cores |

A chain is refused with its file and line where `kelt paths` refuses it, and where a stage's cell or timing group is not in the library or lacks one of its six tables. A library without any `ocv_sigma` table, a missing or garbled local file, a group whose local rows do not form a grid, and options that belong to another mode are refused with a message. Nothing is written then.

## The gate in CI

`make pathsigma-gate` runs the gate on every landing, on the committed LVF sample `samples/kelt_mos_tt_chain_lvf.lib` and the chain `tests/cases/paths/five.chain`, with a rising input of 0.1 ns, 400 samples from seed 1 and a 2 ps step, once for local variation and once with `--global` from the sample's global file. The chain is the one of the plan's design review: sg13g2_buf_8 A, sg13g2_nand3b_1 B, sg13g2_a221oi_1 A1, sg13g2_mux2_2 A0 and sg13g2_xnor2_1 A with B high, with 2 to 4 fF of wire on each net. sg13g2_a221oi_1 has B1 high, the slowest of its three side states for a rising output where doc/report.md compares them under Second simulations, and sg13g2_mux2_2 has A1 low, which gave the longer path for a rising input in `kelt paths` (doc/report.md, Path sigma). `make pathsigma` runs both variations and both input edges on seeds 1 to 400 and on seeds 1001 to 1400 with the step test at 1 ps outside CI and copies the eight reports to `samples/`. A miss of the second seed set stands on `signoff/pending` by name with its error.

The LVF sample and its global file are made by `make chain-sigma`, the sensitivity method at 200 samples from seed 1 on the chain's groups, which `kelt sigma --related-pin CELL/PIN` selects. sg13g2_xnor2_1 from A has two groups, for B high and for B low, so the sample holds six. The figures of its runs are in doc/report.md under Path sigma.

## Planted fault

`tests/faults/rho_sign.patch` subtracts the correlation term of the path variance instead of adding it. signoff applies it to a copy under its `faults` check, and `path_sigma::rho_half_between_two_stages` must then fail: two stages of sigma 5 at rho 0.5 give 8.6603 with the term added and 5 with it subtracted.
