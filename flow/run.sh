#!/bin/sh
# tcam_seq and tcam_core through the stock OpenROAD flow

set -eu
cd "$(dirname "$0")/.."
root=$(pwd)
work="$root/build/flow"

# Print the figures of the last run alone with --figures
if [ "${1:-}" = "--figures" ]; then
  exec python3 "$root/flow/figures.py" "$work"
fi
if [ $# -ne 0 ]; then
  echo "usage: sh flow/run.sh [--figures]"
  exit 2
fi

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"
cores="${NUM_CORES:-2}"
mkdir -p "$work"
start=$(date +%s)

# Derate the core for the droop of VDDL behind the drawn header
# The kit's .spiceinit loads the OSDI models and finds the model and cell files.
echo "flow: droop chain at ss_cold, work folder $work"
rm -rf "$work/droop"
mkdir -p "$work/droop"
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$work/droop/"
switch="$root/build/extracted/logic_switch.spice"
if [ ! -s "$switch" ]; then
  echo "flow: $switch is missing; the droop chain runs on the extracted header (make logic)"
  exit 1
fi
cp "$switch" "$work/droop/logic_switch.spice"
(cd "$work/droop" && PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PDK=ihp-sg13g2 /usr/bin/time -f "%U %S" -o time.txt \
  ngspice -b "$root/benches/droop_chain.sp" > droop_chain.log 2>&1) || {
  tail -n 20 "$work/droop/droop_chain.log"
  echo "flow: the droop chain failed, see $work/droop/droop_chain.log"
  exit 1
}
if ! factor=$(python3 "$root/flow/figures.py" --droop-factor "$work/droop/droop_chain.log"); then
  echo "$factor"
  exit 1
fi
droop=$(sed -n 's/^droop_v = //p' "$work/droop/droop_chain.log")
echo "flow: droop of $droop V slows the chain by a factor of $factor," \
  "late derate of tcam_core $(echo "$factor" | awk '{printf "%.4f", 1.05 * $1}')"

# Run one block from synthesis to the final report
run_block() {
  block=$1
  config=$2
  rm -rf "${work:?}/$block"
  mkdir -p "$work/$block"
  /usr/bin/time -f "%U %S" -o "$work/$block/time.txt" \
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/$config" WORK_HOME="$work/$block" \
    NUM_CORES="$cores" finish > "$work/$block/make.log" 2>&1
}

# Run both blocks side by side
echo "flow: tcam_seq and tcam_core, $cores cores each"
run_block tcam_seq seq.mk &
seq_pid=$!
(export TCAM_DROOP_FACTOR="$factor"; run_block tcam_core core.mk) &
core_pid=$!
failed=""
wait "$seq_pid" || failed="$failed tcam_seq"
wait "$core_pid" || failed="$failed tcam_core"
for block in $failed; do
  tail -n 30 "$work/$block/make.log"
  echo "flow: make failed for $block, see $work/$block/make.log"
done
[ -z "$failed" ] || exit 1

# Time the routed core again at 200 MHz operation
echo "flow: tcam_core at 2.5 ns"
results="$work/tcam_core/results/ihp-sg13g2/tcam_core/base"
reports="$work/tcam_core/reports/ihp-sg13g2/tcam_core/base"
TCAM_DROOP_FACTOR=$factor TCAM_CORE_PERIOD=2.5 TCAM_BUDGETS="$root/flow/budgets.tcl" \
  TCAM_RESULTS="$results" TCAM_REPORT="$reports/6_corners_200mhz.rpt" \
  PLATFORM_DIR="$FLOW_HOME/platforms/ihp-sg13g2" \
  /usr/bin/time -f "%U %S" -o "$work/tcam_core/stretch_time.txt" \
  openroad -no_init -exit "$root/flow/stretch.tcl" > "$work/tcam_core/stretch.log" 2>&1 || {
  tail -n 20 "$work/tcam_core/stretch.log"
  echo "flow: the 2.5 ns timing failed, see $work/tcam_core/stretch.log"
  exit 1
}

# Report the run time
end=$(date +%s)
cpu=$(cat "$work/droop/time.txt" "$work"/tcam_*/time.txt "$work/tcam_core/stretch_time.txt" \
  | awk '{total += $1 + $2} END {printf "%.0f", total}')
echo "flow: finished in $((end - start)) s wall, $cpu s CPU"

# Read the figures from the reports
exec python3 "$root/flow/figures.py" "$work"
