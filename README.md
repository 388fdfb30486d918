# kelt

kelt is a Liberty toolkit in Rust for library and reliability engineers on the IHP SG13G2 kit. It parses and writes Liberty without loss, takes subsets of libraries, scales their tables and merges them, characterises standard cells with ngspice into NLDM libraries that OpenSTA and Yosys read, and checks those libraries on whole timed paths and by mapping designs with Yosys. It adds local LVF sigma by the sensitivity method, a linear model of each transistor's parameters evaluated on the kit's own draws, and by Monte Carlo at a coarse subset of the sensitivity method's grid, which scales its tables, judges both against direct Monte Carlo runs at unseen points, and plays a stored correlation back against a run of other seeds. Every input edge of every deck is the library's own `normalized_driver_waveform`, the output edge of a kit inverter that `kelt char` measures first. The sensitivity method also writes the kit's global variation beside the library in the tutorial's canonical first-order form, and plays it back against samples of the kit's statistical section. It computes path sigma from the stages' sigmas, with the variation that each stage passes on through its output slew, under local variation from the LVF tables and under global variation from the canonical form, and judges both against ngspice Monte Carlo of a five-stage chain. `signoff/pending` lists every part of the specification that is not built yet.

The first release characterises eight cells at the typical corner mos_tt: the six cells of the specification (sg13g2_buf_8, sg13g2_nand3b_1, sg13g2_a221oi_1, sg13g2_mux2_2, sg13g2_xnor2_1 and the three-state buffer sg13g2_ebufn_2), and sg13g2_inv_1 and sg13g2_nand2_1, without which Yosys's ABC cannot map a design. The Liberty commands are described in [doc/liberty.md](doc/liberty.md), characterisation in [doc/kelt.md](doc/kelt.md), timed paths and mapping in [doc/paths.md](doc/paths.md), sigma and LVF in [doc/sigma.md](doc/sigma.md), path sigma in [doc/pathsigma.md](doc/pathsigma.md), the measured figures in [doc/report.md](doc/report.md) and the review of the plan in [doc/design_review.rst](doc/design_review.rst).

## Commands

| command | what it does |
|---|---|
| `make char` | builds kelt and characterises the eight cells into `build/lib/mos_tt/kelt_mos_tt.lib` |
| `make test` | runs `make char`, `cargo test --release`, `make paths`, `make mapping`, `make sigma-sensitivity`, `make sigma-gate`, `make pathsigma-gate` and `signoff run signoff/kelt.toml` |
| `make paths` | times the chains of `tests/cases/paths/` with OpenSTA and ngspice and fails when a path delay misses 10%, and reports beside them OpenSTA's delays with the kit's typ library, which no verdict reads |
| `make mapping` | writes the six-cell subset of the kit, its scaled copy and their merges with the kit's inverter and NAND, and maps two designs with each library that CI writes |
| `make sigma-gate` | writes the LVF of sg13g2_inv_1 afresh by Monte Carlo rebased on the sensitivity method at 200 samples with its gate into `build/sigma/`, and plays the stored correlation at a coarse point back against 200 samples of other seeds |
| `make sigma-sensitivity` | writes the LVF and the global file of sg13g2_inv_1 afresh by the sensitivity method at 200 samples with its gate into `build/sigma/`, plays one stored correlation back against 200 samples of other seeds, and plays the global file back at the same point against 50 samples of the kit's `_stat` section |
| `make pathsigma-gate` | computes the local and the global path sigma of `tests/cases/paths/five.chain` for a rising input from the committed LVF sample and its global file, and fails when either misses the standard deviation of 400 ngspice Monte Carlo samples of the chain with that variation by more than 10% |
| `make pathsigma` | runs the path sigma gate for local and global variation, both input edges, on seeds 1 to 400 and 1001 to 1400 with a step test at 1 ps and copies the eight reports to `samples/`, outside CI |
| `make driver-study` | drives each stage of the path sigma chain by a straight ramp, by candidate driver waveforms and by a replay of its real input edge, and copies the report that chose the library's waveform to `samples/`, outside CI |
| `make capacitance-study` | measures every input pin in eight capacitance windows at each slew of the kit template, times every chain with a copy of the library for each, and copies the report that chose the written window and slew to `samples/`, outside CI |
| `make sigma-sample` | writes the LVF of sg13g2_buf_8 by Monte Carlo at 200 samples and copies it to `samples/`, outside CI |
| `make chain-sigma` | writes the sensitivity LVF of the chain's groups at 200 samples and copies it to `samples/`, outside CI |
| `make sigma` | writes the LVF library of the written cells at 200 samples, outside CI |
| `make screening` | screens the local parameters of every group of the written cells and reports each group's cost, outside CI |
| `make sensitivity-a221oi` | writes the sensitivity LVF of sg13g2_a221oi_1 from A1 at 200 samples, outside CI |
| `make centres` | characterises the eight cells again with `--all-centres`, which simulates every centre that refinement skipped and reports its error, outside CI |

`.ci/run` checks the tools, runs `make test` and prints `signoff/pending`.

`kelt pathsigma --stages 5 --rho 0.8 samples/kelt_mos_tt_chain_lvf.lib` prints the path sigma of five copies of every arc of the LVF sample, each copy driven at the slew that the arc passes to a copy of itself (doc/pathsigma.md, Every arc).

## Requirements

| tool | used for |
|---|---|
| Rust with cargo | building kelt, with the crates clap, sha2 and plotters (SVG backend only) from crates.io |
| ngspice 45 | every simulation |
| OpenSTA (`sta`) and Yosys | reading the written libraries inside signoff, timed paths and mapping |
| `signoff` | the project's sign-off |
| `PDK_ROOT` holding `ihp-sg13g2` | the kit's netlists, models, Liberty and LEF, read at run time |

ngspice, OpenSTA, Yosys and signoff come with the machine and are never installed by the project.

## Sign-off

`signoff` is a tool that the project needs. `make test` runs `signoff run signoff/kelt.toml` whole on the library just built, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on `signoff/pending`, which is the one list of figures not yet met and of parts not yet built. signoff reads the library with OpenSTA and Yosys, runs the truth tables, re-simulates delay, slew and pin capacitance at points of its own choosing, and compares the tables with the kit's. The configuration is `signoff/kelt.toml`. It includes `signoff/kelt.limits.toml`, an unchanged copy of the locked specification part.

The unseen-point gate and the step test are kelt's own and run inside `kelt char`. The figures of the latest run are in [doc/report.md](doc/report.md), each with the run that made it.

## Layout

| path | contents |
|---|---|
| `src/liberty/` | lexer, parser, writer, typed view, units, interpolation, functions |
| `src/char/` | corners, arcs and side states, deck rendering, measurement, grid refinement, own gates, library writing |
| `src/spice/` | job pool, run folders, cache, SPICE expressions and statements |
| `src/path/` | chain descriptions, the timed-path comparison, local and global path sigma and its Monte Carlo gate |
| `src/sigma/` | the kit's mismatch sigmas and global multipliers (`stat.rs`, `global.rs`), parameter and multiplier steps, screening and the linear model, Monte Carlo sample decks and the rebase of the sensitivity tables on them (`rebase.rs`), statistics, the sigma grids and gate, the files written beside the library (`csv.rs`), the gate histogram drawn by the `plotters` crate into `OUT.gate.svg`, and the LVF writer |
| `sta/` | OpenSTA Tcl of the timed paths |
| `yosys/` | the mapping script |
| `decks/` | SPICE deck templates |
| `signoff/` | `kelt.toml`, the locked `kelt.limits.toml`, `pending` |
| `benches/` | the time to read, parse and write the six kit Liberty files (`cargo bench --bench liberty`) |
| `tests/` | integration tests, `cases/` written for the project, `fixtures/` taken from elsewhere, `faults/` |
| `samples/` | the committed eight-cell library, generated by `make sample`, the Monte Carlo LVF of sg13g2_inv_1, generated by `make mc-sample`, the sensitivity LVF of sg13g2_inv_1, generated by `make sensitivity-sample`, the Monte Carlo LVF of sg13g2_buf_8, generated by `make sigma-sample`, and the sensitivity LVF of the path sigma chain's groups, generated by `make chain-sigma`, each LVF with its gate report, histogram and `.local.csv`, the two sensitivity LVF samples with their `.global.csv`, the path sigma gate reports of `make pathsigma`, the driver study of `make driver-study` and the capacitance study of `make capacitance-study`. signoff compares the first three libraries and the inv_1 global file with each fresh build |
| `doc/` | manual, report and design review |
