#!/bin/sh
# ----------------------------------------------------------------------
# run.sh  clock gate through the stock flow, with its figures
# ----------------------------------------------------------------------
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"

fail() {
    echo "flow: $*" >&2
    exit 1
}

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad klayout; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# ---- work folder --------------------------------------------------------
# Every run starts from an empty folder outside the tracked tree.
work="${SIGNOFF_DIR:-$root/build/flow}/orfs"
rm -rf "$work"
mkdir -p "$work"
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

# ---- stock flow ---------------------------------------------------------
orfs finish >"$work/flow.log" 2>&1 || fail "stock flow failed, see $work/flow.log"
results="$work/results/sky130hd/clkgate/base"
reports="$work/reports/sky130hd/clkgate/base"
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "$results/$file is missing"
done

# ---- one timer session for each corner ----------------------------------
: >"$work/figures.txt"
for corner in slow fast; do
    upper=$(echo "$corner" | tr a-z A-Z)
    libs=$(orfs -s "print-${upper}_LIB_FILES" | sed -n "s/^${upper}_LIB_FILES: //p")
    [ -n "$libs" ] || fail "no Liberty files for the $corner corner"
    FIGURE_CORNER="$corner" FIGURE_LIBS="$libs" FIGURE_RESULTS="$results" \
        FIGURE_REPORTS="$reports" FIGURE_SDC="$root/flow/clkgate.sdc" \
        openroad -no_init -exit "$root/flow/figures.tcl" >"$work/sta_$corner.log" 2>&1 ||
        fail "timer failed at the $corner corner, see $work/sta_$corner.log"
    grep -E '^[a-z_]+ = ' "$work/sta_$corner.log" >>"$work/figures.txt" || true
done

# ---- figures ------------------------------------------------------------
# Every figure must be present once and read as a number.
for name in violations setup_slack_slow_ns hold_slack_slow_ns setup_slack_fast_ns hold_slack_fast_ns; do
    count=$(grep -cE "^$name = -?[0-9]+(\.[0-9]+)?$" "$work/figures.txt" || true)
    [ "$count" = 1 ] || fail "figure $name is not in the timer's output"
done
cat "$work/figures.txt"
