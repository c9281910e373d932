#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)

fail() {
  echo "flow: $*" >&2
  exit 1
}

# TOOLS
[[ -n "${FLOW_HOME:-}" && -f "$FLOW_HOME/Makefile" ]] || fail "FLOW_HOME does not hold the stock flow"
[[ -n "${PDK_ROOT:-}" ]] || fail "PDK_ROOT is not set"
for tool in make yosys openroad klayout iverilog vvp python3; do
  command -v "$tool" > /dev/null || fail "$tool is not on PATH"
done

# WORK FOLDER
# Every result of the flow goes under WORK_HOME, so nothing is written into the repository or FLOW_HOME.
work=${SIGNOFF_DIR:-$(mktemp -d)}/orfs
rm -rf "$work"
mkdir -p "$work"
orfs=(make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)
results=$("${orfs[@]}" print-RESULTS_DIR | sed -n 's/^RESULTS_DIR: //p')
reports=$("${orfs[@]}" print-REPORTS_DIR | sed -n 's/^REPORTS_DIR: //p')
logs=$("${orfs[@]}" print-LOG_DIR | sed -n 's/^LOG_DIR: //p')
[[ -n "$results" && -n "$reports" && -n "$logs" ]] || fail "the stock flow names no results, reports or log folder"

# SYNTHESIS TO ROUTING
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 20 "$work/flow.log" >&2
  fail "the stock flow stopped (log $work/flow.log)"
fi

# TIMING AND ROUTING FIGURES
"${orfs[@]}" run RUN_SCRIPT="$root/flow/report.tcl" RUN_LOG_NAME_STEM=7_timing > "$work/timing.log" 2>&1 \
  || fail "the timing session stopped (log $work/timing.log)"
python3 "$root/flow/figures.py" --timing "$work/timing.log" --drc "$reports/5_route_drc.rpt" \
  --route-log "$logs/5_2_route.log"

# ROUTED NETLIST AGAINST THE MODE TABLE
python3 "$root/tb/run_rtl.py" --netlist "$results/6_final.v" --prefix routed_ --out "$work/routed"
