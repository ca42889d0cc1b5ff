#!/bin/sh
# Control logic bench in Icarus
set -u

cells="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
work=build/ctrl/logic
fail() { echo "logic_bench: $1" >&2; exit 2; }

# synthesise the gate netlist
tools/build_ctrl.sh >&2 || fail "synthesis failed"
mkdir -p "$work"

# compile the bench on the RTL and on the gates
echo "logic_bench: compiling" >&2
iverilog -g2012 -o "$work/rtl.vvp" tb/ctrl_tb.sv rtl/ctrl.sv \
    > "$work/rtl_compile.log" 2>&1 || fail "RTL compile failed, see $work/rtl_compile.log"

# Icarus warns that it ignores the cells' ifnone edge paths; the bench does not use timing.
iverilog -g2012 -o "$work/gates.vvp" tb/ctrl_tb.sv build/ctrl/ctrl_gates.v \
    "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" \
    > "$work/gates_compile.log" 2>&1 || fail "gate compile failed, see $work/gates_compile.log"

# run both and add up their counts
failures=0
unknown=0
for view in rtl gates; do
    echo "logic_bench: running the $view view" >&2
    vvp -n "$work/$view.vvp" > "$work/$view.log" 2>&1 || fail "$view run failed"
    sed -n '/^ctrl_tb:/p' "$work/$view.log" >&2
    count=$(sed -n 's/^failures = \([0-9]*\)$/\1/p' "$work/$view.log")
    unknowns=$(sed -n 's/^unknown_outputs = \([0-9]*\)$/\1/p' "$work/$view.log")
    [ -n "$count" ] && [ -n "$unknowns" ] || fail "$view run printed no result"
    echo "logic_bench: $view failures $count, unknown outputs $unknowns" >&2
    failures=$((failures + count))
    unknown=$((unknown + unknowns))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
