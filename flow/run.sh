#!/bin/bash
# ctrl through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
fail() { echo "flow: $1" >&2; exit 1; }

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

# start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
cd "$work"

# run the flow to the final layout
# Yosys's abc can hang with a long TMPDIR and no terminal, so TMPDIR is set to /tmp.
echo "flow: running the stock flow, log in build/flow/flow.log" >&2
start=$(date +%s)
if ! TMPDIR=/tmp "${orfs[@]}" > flow.log 2>&1; then
    tail -n 30 flow.log >&2
    fail "the flow stopped, see build/flow/flow.log"
fi
echo "flow: flow finished in $(( $(date +%s) - start )) s" >&2

# ask the flow for its libraries and folders
flow_variable() {
    local printed
    printed=$("${orfs[@]}" --no-print-directory "print-$1") || fail "the flow did not print $1"
    sed -n "s/^$1: *//p" <<< "$printed"
}
slow=$(flow_variable SLOW_LIB_FILES)
fast=$(flow_variable FAST_LIB_FILES)
results=$(flow_variable RESULTS_DIR)
reports=$(flow_variable REPORTS_DIR)
logs=$(flow_variable LOG_DIR)
for value in "$slow" "$fast" "$results" "$reports" "$logs"; do
    [ -n "$value" ] || fail "the flow did not name its libraries and folders"
done

# read the figures off the final layout
cd "$root"
python3 flow/report.py --work "$work" --results "$results" --reports "$reports" --logs "$logs" \
    --slow-lib "$slow" --fast-lib "$fast"
