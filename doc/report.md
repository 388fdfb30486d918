# Characterisation report

Every figure here comes from one run unless its row names another. That run is `.ci/run` on a clean clone of commit 8ee58e4, limited to two cores by `taskset -c 0,1`, on 2026-12-20. It characterised sg13g2_buf_8 and sg13g2_nand3b_1 at mos_tt with an empty cache. The char figures are read from `build/lib/mos_tt/kelt_mos_tt.char.txt` and the kit comparison from `build/signoff/kelt/`.

## Cost

| figure | value |
|---|---|
| transients of the char run | 2,257 in 332 decks |
| wall time of the char run | 197 s on two workers |
| ngspice CPU time a transient, deck start-up included | 0.168 s |
| ngspice CPU time over wall time, summed over decks | 0.998 |
| largest resident size of one ngspice run | 17.6 MB |

The plan's budget assumed 0.15 s a transient on one thread. The measured figure is 0.168 s, or 0.087 s of wall time a transient with two workers.

## Tables

Each timing group's tables share one grid. The unseen-point error is the worst of five points at one third of an interval in both axes, and its share is that error over the bound of 5% or 2 ps, whichever is larger. Refinement of nand3b_1 B and C stopped at 12 points an axis.

| group | grid | cell_rise | rise_transition | cell_fall | fall_transition |
|---|---|---|---|---|---|
| buf_8 A to X | 12 x 10 | 0.96 ps (32%) | 0.47 ps (24%) | 0.84 ps (25%) | 0.25 ps (5%) |
| nand3b_1 A_N to Y | 9 x 9 | 0.85 ps (25%) | 0.83 ps (21%) | 2.61 ps (18%) | 0.47 ps (10%) |
| nand3b_1 B to Y | 12 x 12 | 4.85 ps (45%) | 4.64 ps (34%) | 6.11 ps (38%) | 3.48 ps (26%) |
| nand3b_1 C to Y | 12 x 12 | 15.74 ps (21%) | 2.65 ps (36%) | 2.05 ps (15%) | 1.46 ps (11%) |

The worst interval centre after refinement is at 63% of the bound (nand3b_1 B cell_rise). Halving the step at the smallest and largest entry of each table moved no entry by more than 0.091 ps, against the limit of 0.2 ps. No cell was left out.

## Agreement with the kit

signoff's `reference` check gives a median error of 3.11% over 1,956 entries against the kit's typ_1p20V_25C tables, with a limit of 25% for plain netlists. Its report names sg13g2_buf_8 as the furthest cell at 6.07%. The median for sg13g2_nand3b_1, 2.09% over 1,476 entries, is computed from signoff's `models/reference.mos_tt.csv` as the median of the absolute difference over the kit value.

## Second simulations

The tests in `tests/char_second_simulation.rs` compare the committed sample with decks written apart from kelt's templates. They were run with `cargo test --release --test char_second_simulation -- --nocapture` on the same commit.

| figure | library | second simulation | method |
|---|---|---|---|
| nand3b_1 B cell_rise at 0.3294 ns and 0.039 pF | 270.017 ps | 270.020 ps | fixed 0.1 ps step, trig and targ |
| nand3b_1 B cell_fall at the same point | 389.985 ps | 389.984 ps | the same |
| buf_8 A rise_capacitance | 9.664 fF | 9.691 fF | a step through 20 kohm, charge over swing |
| buf_8 A fall_capacitance | 9.635 fF | 9.689 fF | the same |

The delay test allows 1% or 0.5 ps, and cell_fall is 44% above cell_rise at its point, so swapped edges fail it. The capacitance test allows a ratio of 0.8 to 1.25.

## Runner

`spice_runner::one_run_uses_one_thread` ran one deck of three buf_8 points alone with the copied `.spiceinit`. It took 2.58 s of CPU time in 2.59 s of wall time, with a peak resident size of 17.5 MB.

## Liberty core

Parsing the kit's sg13g2_stdcell_typ_1p20V_25C.lib took 25.8 ms and writing it 19.1 ms, as printed by `cargo test --release --test liberty_roundtrip -- --nocapture` on the same commit.

## CI steps

| step | time |
|---|---|
| build, with crates fetched into an empty cargo home | 40 s |
| char of the two cells | 197 s |
| unit and integration tests | 21 s |
| `signoff run signoff/kelt.toml` | 4 s |
| `make test` in all | 262 s |
