#!/bin/sh
# Build the control logic netlists
set -eu

library="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell"
mkdir -p build/ctrl

# link the typical Liberty file where the synthesis script reads it
ln -sf "$library/lib/sg13g2_stdcell_typ_1p20V_25C.lib" build/ctrl/stdcell.lib

echo "build_ctrl: synthesising rtl/ctrl.sv"
TMPDIR=/tmp yosys -q -l build/ctrl/yosys.log -s rtl/ctrl.ys

echo "build_ctrl: writing build/ctrl/ctrl.spice"
python3 tools/ctrl_spice.py build/ctrl/ctrl_gates.json "$library/spice/sg13g2_stdcell.spice" build/ctrl/ctrl.spice
