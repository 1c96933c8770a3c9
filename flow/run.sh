#!/usr/bin/env bash
# pll_ctrl through the OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
cores=${NUM_CORES:-4}
started=$(date +%s)

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Check the tools and the kit
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the OpenROAD flow"
for tool in make yosys openroad iverilog vvp python3; do
    command -v $tool >/dev/null || fail "missing tool: $tool"
done
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/pll_ctrl/base

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$work/sta"

# Run make from the run folder, because some steps write scratch files where they start
echo "flow: synthesis to routed layout on $cores threads, log in $work/make.log"
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES="$cores" > "$work/make.log" 2>&1); then
    tail -n 30 "$work/make.log" >&2
    fail "the stock flow stopped, see $work/make.log"
fi
for file in 6_final.odb 6_final.spef 6_final.v; do
    [ -s "$results/$file" ] || fail "the flow left no $file"
done

# Record the locked loop on the routed netlist, with the cells' zero-delay models
echo "flow: locked-loop activity from a gate-level simulation of 6_final.v"
iverilog -g2012 -s power_bench -o "$work/sta/power_bench.vvp" "$results/6_final.v" \
    "$platform/verilog/sg13g2_stdcell.v" "$root/tests/rtl/harness.sv" "$root/flow/power_bench.sv" \
    > "$work/sta/power_bench_build.log" 2>&1 || fail "power bench did not build, see $work/sta/power_bench_build.log"
vvp -n "$work/sta/power_bench.vvp" +vcd="$work/sta/locked.vcd" > "$work/sta/power_bench.log" 2>&1 \
    || fail "power bench stopped, see $work/sta/power_bench.log"
grep -q '^power_bench: PASS [1-9][0-9]* FAIL 0$' "$work/sta/power_bench.log" \
    || fail "the loop did not hold lock in the power bench, see $work/sta/power_bench.log"

# Time the layout with one corner's Liberty loaded at a time
export FLOW_RESULTS=$results PLL_CTRL_SDC=$root/flow/pll_ctrl.sdc
for corner in slow:slow_1p08V_125C fast:fast_1p32V_m40C; do
    name=${corner%%:*}
    echo "flow: timing at the $name corner"
    FLOW_LIBERTY=$platform/lib/sg13g2_stdcell_${corner#*:}.lib FLOW_PATHS=$work/sta/${name}_paths.rpt \
        openroad -exit -no_init -threads "$cores" "$root/flow/timing.tcl" > "$work/sta/$name.rpt" 2>&1 \
        || fail "timing at $name stopped, see $work/sta/$name.rpt"
done

echo "flow: power at the typical corner"
FLOW_LIBERTY=$platform/lib/sg13g2_stdcell_typ_1p20V_25C.lib FLOW_VCD=$work/sta/locked.vcd \
    openroad -exit -no_init -threads "$cores" "$root/flow/power.tcl" > "$work/sta/power.rpt" 2>&1 \
    || fail "power analysis stopped, see $work/sta/power.rpt"

# Read the figures
cd "$root"
python3 -m bluetank.flow "$work"

# Report the run's own wall time and the CPU time of every step under it. times must run in this
# shell, since a subshell counts no children of its own.
times > "$work/times.txt"
awk -v wall=$(( $(date +%s) - started )) 'END {
    cpu = 0
    for (i = 1; i <= 2; i++) { split($i, part, "m"); cpu += part[1] * 60 + part[2] }
    printf "wall_min = %.1f\ncpu_min = %.1f\ncpu_s = %.0f\n", wall / 60, cpu / 60, cpu
}' "$work/times.txt"
