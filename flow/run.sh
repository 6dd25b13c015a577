#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh : sequencer through OpenROAD-flow-scripts to routing
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")
threads=${FLOW_THREADS:-2}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

for file in "$FLOW_HOME/Makefile" "$root/flow/config.mk"; do
  [ -f "$file" ] || { echo "run.sh: missing $file"; exit 1; }
done

orfs=(make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME"
      DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads")

# One of the flow's own settings, as ORFS resolves it
flow_setting() {
  local value
  value=$(cd "$work" && "${orfs[@]}" -s "print-$1" | sed -n "s/^$1: //p")
  [ -n "$value" ] || { echo "run.sh: the flow gives no $1" >&2; exit 1; }
  echo "$value"
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------
# Every output of ORFS goes under the work folder, which is emptied first so
# that no earlier stage is reused.
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s.%N)
if ! (cd "$work" && "${orfs[@]}" route) >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "run.sh: the flow stopped, see $work/flow.log"
  exit 1
fi
end=$(date +%s.%N)

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------
MEASURE_RESULTS=$(flow_setting RESULTS_DIR)
MEASURE_REPORTS=$(flow_setting REPORTS_DIR)
MEASURE_LOGS=$(flow_setting LOG_DIR)
MEASURE_RCX=$(flow_setting RCX_RULES)
MEASURE_SDC=$root/flow/constraint.sdc
export MEASURE_RESULTS MEASURE_REPORTS MEASURE_LOGS MEASURE_RCX MEASURE_SDC
slow_liberty=$(flow_setting SLOW_LIB_FILES)
fast_liberty=$(flow_setting FAST_LIB_FILES)

measure() {
  local log=$work/measure_$1.log
  (cd "$work" && MEASURE_FIGURE=$1 MEASURE_LIBERTY=${2:-} \
    openroad -no_init -no_splash -exit -threads "$threads" "$root/flow/measure.tcl") >"$log" 2>&1 \
    || { cat "$log"; echo "run.sh: measurement of $1 failed"; exit 1; }
  grep -E '^[a-z_0-9]+ = ' "$log"
}

measure setup "$slow_liberty"
measure hold "$fast_liberty"
measure violations
awk -v start="$start" -v end="$end" 'BEGIN { printf "flow_minutes = %.2f\n", (end - start) / 60 }'
