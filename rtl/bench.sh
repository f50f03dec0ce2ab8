#!/bin/sh
# ----------------------------------------------------------------------
# bench.sh  clock gate logic bench and reset test in Icarus
# ----------------------------------------------------------------------
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work="${SIGNOFF_DIR:-$root/build/work/logic}"
mkdir -p "$work"

fail() {
    echo "logic: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# ---- ports against the transistor cell ----------------------------------
# The logic view keeps the cell's ports in netlist order, without supplies.
netlist="${SIGNOFF_NETLIST:-$root/circuits/clkgate.spice}"
[ -r "$netlist" ] || fail "netlist $netlist is missing"
cell_ports=$(awk 'tolower($1) == ".subckt" && $2 == "clkgate" {
    for (i = 3; i <= NF; i++) if ($i != "VDD" && $i != "VSS") printf "%s ", $i
    found = 1; exit
} END { if (!found) exit 1 }' "$netlist") || fail "no clkgate subcircuit in $netlist"
rtl_ports=$(sed -n '/^module clkgate (/,/);/p' "$root/rtl/clkgate.sv" |
    sed -n 's/^ *\(input\|output\) *logic *\([A-Za-z0-9_]*\).*/\2/p' | tr '\n' ' ')
[ -n "$rtl_ports" ] || fail "no ports found in rtl/clkgate.sv"
[ "$cell_ports" = "$rtl_ports" ] || fail "ports differ: cell $cell_ports, logic $rtl_ports"

# ---- compile ------------------------------------------------------------
iverilog -g2012 -o "$work/clkgate_tb.vvp" -s clkgate_tb \
    "$root/rtl/clkgate.sv" "$root/rtl/clkgate_tb.sv" >"$work/compile.log" 2>&1 || {
    cat "$work/compile.log" >&2
    fail "compile failed"
}

# ---- simulate -----------------------------------------------------------
# The figures count only from a run that reached its last line.
status=0
vvp -n "$work/clkgate_tb.vvp" >"$work/sim.log" 2>&1 || status=$?
if [ "$status" -ne 0 ] || ! grep -q '^logic: end of run$' "$work/sim.log"; then
    grep -v ' = ' "$work/sim.log" >&2 || true
    fail "simulation did not reach its end (exit $status)"
fi
for name in failures reset_unknowns; do
    count=$(grep -cE "^$name = [0-9]+$" "$work/sim.log" || true)
    [ "$count" = 1 ] || fail "figure $name is missing"
done
grep -v '\$finish called' "$work/sim.log"
