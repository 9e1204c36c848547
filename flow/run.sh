#!/bin/sh
# tcam_ctrl through the stock OpenROAD flow

set -eu
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at OpenROAD-flow-scripts/flow}"

# Keep every flow output out of the sources
if [ -n "${SIGNOFF_DIR:-}" ]; then
  work="$SIGNOFF_DIR/orfs"
else
  work="$root/build/flow"
fi
mkdir -p "$work"
work=$(cd "$work" && pwd)
cores="${NUM_CORES:-2}"

# Run synthesis to the final report
echo "flow: work folder $work, $cores cores"
start=$(date +%s)
status=0
/usr/bin/time -f "%U %S" -o "$work/time.txt" \
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish > "$work/make.log" 2>&1 || status=$?
end=$(date +%s)
if [ "$status" -ne 0 ]; then
  tail -n 40 "$work/make.log"
  echo "flow: make failed with status $status, see $work/make.log"
  exit 1
fi

# Report the run time
read -r user system < "$work/time.txt"
echo "flow: finished in $((end - start)) s wall, $(echo "$user $system" | awk '{printf "%.0f", $1 + $2}') s CPU"

# Read the figures from the reports
exec python3 "$root/flow/figures.py" "$work" --platform ihp-sg13g2 --design tcam_ctrl
