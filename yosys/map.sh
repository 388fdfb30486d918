#!/usr/bin/env bash
# usage: yosys/map.sh LIBERTY DESIGN.v TOP OUTDIR CELLS
# CELLS is a comma-separated list of which at least one must appear in the mapped netlist.
set -euo pipefail

library=$1
design=$2
top=$3
out=$4
wanted=$5
mkdir -p "$out"
log=$out/$top.yosys.log
mapped=$out/$top.mapped.v

fail() {
  echo "map: $top with $library: $*" >&2
  exit 1
}

# mapping
yosys -q -l "$log" -p "read_liberty -lib $library; read_verilog $design; synth -flatten -noabc -top $top; abc -liberty $library -script +strash;ifraig;dc2;strash;&get,-n;&dch,-f;&nf,{D};&put; opt_clean; stat -liberty $library; check -assert; select -assert-none t:\$*; write_verilog -noattr -noexpr $mapped" >/dev/null 2>&1 \
  || {
    grep -q 'selection is not empty: t:\$\*' "$log" && fail "a cell that is not in the library remains after mapping, see $log"
    fail "yosys failed, see $log"
  }
# warnings are matched as yosys and ABC print them, not anywhere in a line, because the log also echoes file names
if grep -qE '(^|: )Warning:' "$log"; then
  fail "yosys warned: $(grep -m 1 -E '(^|: )Warning:' "$log")"
fi

# every cell from the library
known=$(grep -o 'cell *( *[A-Za-z0-9_]* *)' "$library" | sed 's/cell *( *\([A-Za-z0-9_]*\) *)/\1/' | sort -u)
used=$(awk '$1 ~ /^\\?[A-Za-z_$][A-Za-z0-9_$]*$/ && $3 == "(" {print $1}' "$mapped" | sed 's/^\\//' | sort -u)
[ -n "$used" ] || fail "the mapped netlist holds no cell"
for cell in $used; do
  grep -qx "$cell" <<<"$known" || fail "cell $cell is not in the library"
done
hit=no
for cell in ${wanted//,/ }; do
  grep -qx "$cell" <<<"$used" && hit=yes
done
[ "$hit" = yes ] || fail "no cell of $wanted is used"

# OpenSTA reads the result
cat >"$out/$top.sta.tcl" <<TCL
read_liberty $library
read_verilog $mapped
link_design $top
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -unconstrained -digits 4
TCL
sta -no_init -no_splash -exit "$out/$top.sta.tcl" >"$out/$top.sta.log" 2>&1 || fail "OpenSTA failed, see $out/$top.sta.log"
if grep -qE 'Warning|Error' "$out/$top.sta.log"; then
  fail "OpenSTA warned: $(grep -m 1 -E 'Warning|Error' "$out/$top.sta.log")"
fi
grep -q 'data arrival time' "$out/$top.sta.log" || fail "OpenSTA reported no path"

area=$(grep -m 1 'Chip area' "$log" | awk '{print $NF}')
[ -n "$area" ] || fail "yosys printed no area"
echo "map: $top with $(basename "$library"): cells $(echo $used | tr ' ' ','), area $area um2, arrival $(grep -m 1 'data arrival time' "$out/$top.sta.log" | awk '{print $1}') ns"
