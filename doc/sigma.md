# Sigma and LVF

Local variation is written as LVF tables beside the nominal tables of each timing group. The statistics, the writer and the Monte Carlo sample decks are built. The command `kelt sigma --method mc`, the sigma grid, the gate and `LIB.local.csv` are not, and they stand on `signoff/pending` as `project:sigma-mc` and `project:sigma-gate`.

## Statistics

| figure | definition |
|---|---|
| sigma | the sample standard deviation, with N - 1 in the denominator |
| late | the square root of twice the sum of squared deviations above the mean, over N - 1 |
| early | the same for the deviations below the mean |
| standard error of sigma | sigma over the square root of 2 (N - 1), as for a Gaussian |
| standard error of early and late | the standard deviation of the squared terms over the square root of N, divided by twice the semi-deviation |

The factor of two makes early and late equal to sigma for a Gaussian, and early squared plus late squared is always twice sigma squared. A set with a long upper tail has late above early. Where a timing group has no `when`, each sigma point takes the side state that is slowest at nominal.

## Sample decks

A Monte Carlo sample is one deck from `decks/sample.sp`, holding one instance of the cell with the corner's `_mismatch` model section and `.option seed=S+k` for sample k. Every input is driven by a ramp source whose start and end levels are parameters, so the points of every arc, side state and edge follow one another through `alterparam` and `reset` (`decks/sample_point.sp`). ngspice draws each transistor's mismatch once a run, and `reset` keeps the draw, so every point of a deck sees the same sample. A point's maximum step and stop time come from the nominal tables as in `kelt char`. A sample whose measurement fails fails the run, and the sample count is never reduced. Cells with a three-state output are refused for now. `sigma_mc::a_point_alone_sees_the_same_draws` shows that a point simulated alone with seed 7 gets the same 12 delays as in a deck that holds another point before it, so midpoints and gate points can share the seeds of the grid.

`sigma_mc::seeds_fix_the_draws` runs 12 samples of sg13g2_buf_8 A to X rising at two points three times in separate build folders. Two runs with seed 1 give identical delays, seed 1001 gives other delays, and the mean lies within 5% of the nominal table (89.62 ps against 89.84 ps at 0.0966 ns and 24.3 fF, as printed by `cargo test --release --test sigma_mc -- --nocapture` on commit a0cd45d).

## LVF output

Each timing group gets `ocv_sigma_cell_rise`, `ocv_sigma_rise_transition`, `ocv_sigma_cell_fall` and `ocv_sigma_fall_transition`, each twice, with `sigma_type : early` and `sigma_type : late`. Values are written in the library's `time_unit` and indices in its time and capacitance units, with six significant digits. Each table carries its own `index_1` and `index_2` and names an `lu_table_template` of its own size, `sigma_template_RxC`, which is added after the library's last template. Templates of one size with other indices are numbered `sigma_template_RxC_2` and so on. The nominal tables and the header are kept as read.

The writer refuses a negative or non-finite sigma, values that do not match their indices, a timing group that is missing or matched twice, and a timing group that already holds `ocv_sigma` tables.

OpenSTA 3.1 reads the tables with `sta::set_pocv_mode normal` and no warning. It takes the late table for max analysis and the early table for min analysis, so `report_dcalc` prints the late sigma and `report_dcalc -min` the early one.

| test | what it shows |
|---|---|
| `sigma_lvf::early_and_late_read_back_by_sigma_type` | a skewed set (one delay 4 ps above 50 ps and four 1 ps below) gives late 2.828 ps and early 1.414 ps by hand, times the scale of each entry, and both read back by `sigma_type` |
| `sigma_lvf::written_entry_in_nanoseconds` | the written late entries in a 1ns library are 0.00565685 and 0.00848528 |
| `sigma_lvf::opensta_reads_the_sigma_tables` | OpenSTA's delay sigma of sg13g2_buf_8 at 1.263 ns and 0.5184 pF equals the late entry for max and the early entry for min |

The planted faults `tests/faults/early_late_swap.patch` and `tests/faults/sigma_unit.patch` are caught by the first two tests under signoff's `faults` check.
