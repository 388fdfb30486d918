# Timed paths and mapping

A written library must time whole paths as the transistors do and must be usable for synthesis. `kelt paths` times chains of cells with OpenSTA and with ngspice and compares the path delays, and `yosys/map.sh` maps small designs with Yosys and reads the result back with OpenSTA. Both run in CI on every landing through `make paths` and `make mapping`.

## Chain description

A chain is a text file with one stage a line. The file name without `.chain` is the chain's name and the Verilog module's name. A `#` starts a comment.

| field | meaning |
|---|---|
| instance | instance name, unique in the file |
| cell | cell of the library |
| input | the input pin on the path |
| output | the output pin on the path, or `-` for a load |
| side inputs | every other input of the cell as `PIN=0` or `PIN=1`, separated by commas, or `-` where there is none |
| wire fF | wire capacitance of the output net, or `-` for a load |

The first stage's input is the chain's input `in`, and the last stage's output is `out`. A load line places a cell whose input sits on the output net of the nearest path stage above it and whose output is left open, so that pin capacitance on a net can be tested. Its side inputs are tied as well. In the example u1 drives the inputs of u2 and u3 and 3 fF of wire.

```
# instance  cell            input  output  side inputs  wire fF
u1          sg13g2_inv_1    A      Y       -            3
u2          sg13g2_nand2_1  B      -       A=1          -
u3          sg13g2_nand2_1  A      Y       B=1          2
u4          sg13g2_inv_1    A      Y       -            4
```

A line that begins with `slews` lists further input slews in ns at which the chain is timed, beside the two that every chain is timed at, so no instance may be named `slews`. A chain has one such line at most.

A chain is refused with its file and line when a field is missing, a slew is not a number of ns above zero or is given twice, a cell or pin is not in the library, a side input is left open or given twice, the side inputs do not make the output follow the input, or a three-state output is off under them.

## kelt paths

    kelt paths --lib build/lib/mos_tt/kelt_mos_tt.lib --corner mos_tt tests/cases/paths/*.chain -o build/paths/report.txt

| option | meaning | default |
|---|---|---|
| `--lib FILE` | library to time with | required |
| `--corner NAME` | section of the kit's `cornerMOSlv.lib` | required |
| `CHAIN...` | chain descriptions | required |
| `-o, --output FILE` | report to write | required |
| `--build DIR` | folder for the cache, run folders and OpenSTA files | `build` |
| `--jobs N` | ngspice workers | cores, bounded by free memory |
| `--kit-lib FILE` | a second library, timed by OpenSTA on the same paths and reported beside the first without a verdict | none |

Each chain is written as a structural Verilog netlist for OpenSTA and as a SPICE deck from `decks/chain.sp` and `decks/chain_point.sp`, so both tools see the same circuit. The deck includes the corner's model section and the kit's `sg13g2_stdcell.spice`, ties side inputs to VDD or VSS, and places a capacitor of the wire value on every net. The input is the edge of `kelt char`, the library's driver waveform scaled so that the time between the library's slew thresholds equals the slew times `slew_derate_from_library`. OpenSTA's `set_input_transition` then names the same edge.

`sta/timed_path.tcl` is plain OpenSTA Tcl. It reads the library and the netlist, sets the wire capacitance of every net with `set_load`, ties each side input with `set_case_analysis`, sets the input slew with `set_input_transition` and prints the arrival at `out` for a rising and a falling input as `arrival SLEW FROM TO VALUE`. Under case analysis OpenSTA 3.1 reports an arc as disabled by constant when it starts at a tied pin, when its group's `when` is false, or when it belongs to the group without `when` and another group's `when` of the same pins is true. It takes the delay from the remaining arcs but the output's slew from all of them, so the slowest state's slew would pass to the next stage. The script therefore disables every arc that OpenSTA reports as disabled by constant with `set_disable_timing`, and each stage then passes on the slew of the group that the side inputs select. A user who times a design with the library under case analysis needs the same lines.

Each chain is timed at two input slews, the first and the next to last `index_1` value of the library's first template, and at the slews of its `slews` line, for both input edges. `make paths` times every chain at 0.0186 and 1.263 ns, and single_inv, single_nand and fanout16 at the template's middle slews 0.174 and 0.3294 ns as well. The delay is measured between the library's input and output delay thresholds, to the last crossing of the output. Every point is simulated at a 1 ps maximum step and again at 0.5 ps, with ngspice's `reltol` at 1e-4. At the default of 1e-3 the step test would measure the solver's tolerance rather than the step, as the report shows under Timed paths. OpenSTA runs first, and each transient ends 1.5 times its arrival plus 200 ps after the input edge ends, so the run length follows the chain.

| check | bound |
|---|---|
| OpenSTA's path delay against ngspice's | within 10% |
| change of ngspice's path delay when the step is halved | under 0.2 ps |

The report gives, for every chain, edge and slew, both delays, the error and the step change, then the worst of each and the verdict. With `--kit-lib` it adds the second library's delay and its error against the same ngspice delay. `make paths` passes the kit's `sg13g2_stdcell_typ_1p20V_25C.lib`, read from `$PDK_ROOT` at run time, and its errors are a record that no verdict reads. The kit's input pins carry `rise_capacitance_range` and `fall_capacitance_range`, whose upper ends OpenSTA takes for the max delays that it reports, so the kit's column loads each net with those. `timed_paths::sta_arrival_with_the_kit_library_matches_hand_calculation` works single_nand at 0.174 ns out from the kit's tables with those ends and finds OpenSTA's arrival within 0.01 ps, and more than 1 ps from the same tables with the plain capacitances. kelt exits with 1 when a path misses either bound, and with 1 and no report when a chain is refused or a run fails, including a warning from OpenSTA.

## Mapping

    yosys/map.sh LIBERTY DESIGN.v TOP OUTDIR CELLS

The script runs Yosys with `synth -flatten -noabc` and then `abc -liberty` on the library, prints `stat -liberty`, runs `check -assert`, asserts with `select -assert-none t:$*` that no internal cell such as an unmapped flip-flop is left, and writes the mapped netlist with `-noexpr`. The ABC script is Yosys's default for Liberty mapping without `scorr` and `dretime`, which only warn that a combinational network has no latches. OpenSTA then reads the mapped netlist with the library and reports a path. The script fails on any error or warning of either tool, on a cell that is not in the library, and when none of CELLS appears in the mapped netlist. `tests/mapping.rs` runs it on a flip-flop, on a design with an implicit wire, on a missing and a garbled library, and with CELLS that the adder does not use, and each must fail.

`make mapping` maps `tests/cases/designs/adder4.v` (a 4-bit adder with carry in and out) and `tests/cases/designs/mux4_xor.v` (a 4-to-1 multiplexer whose output is XORed with a fifth input) with every library that CI writes.

| library | written by | CELLS |
|---|---|---|
| `build/lib/mos_tt/kelt_mos_tt.lib` | `kelt char` | its eight cells |
| `build/liberty/six_inv_nand.lib` | `kelt subset` of the kit's typ file, merged with its sg13g2_inv_1 and sg13g2_nand2_1 | the six cells of the specification |
| `build/liberty/six_slow_inv_nand.lib` | the same six cells after `kelt scale --group cell_rise --factor 1.10`, merged in the same way | the six cells of the specification |

ABC needs an inverter and a two-input NAND. The six-cell subset and its scaled copy lack both and stop ABC, so each is merged with the kit's sg13g2_inv_1 and sg13g2_nand2_1 of the same file into one library, because ABC stops on two separate `-liberty` files. Those two cells are written to `build/liberty/inv_nand.lib` for the merges. That file is not mapped on its own, because ABC refuses a library of only two cell classes.
