#!/usr/bin/env bash
# gp_fll place and route
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
log=$work/flow.log
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export FLOW_HOME PDK_ROOT

# Take the RTL from the project unless GP_FLL_RTL names another copy
rtl=$(realpath -e "${GP_FLL_RTL:-$root/rtl/gp_fll.sv}") || { echo "flow: no RTL for gp_fll" >&2; exit 1; }
echo "flow: RTL $rtl" >&2

# Check the flow
for file in "$FLOW_HOME/Makefile" "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"; do
  [ -e "$file" ] || { echo "flow: $file is missing" >&2; exit 1; }
done

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# Run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "flow: $stage" >&2
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
      GP_FLL_ROOT="$root" GP_FLL_RTL="$rtl" "$stage" >>"$log" 2>&1; then
    # Prefix the log lines, because the bench reads "name = number" on both streams.
    tail -n 40 "$log" | sed "s/^/flow log: /" >&2
    echo "flow: $stage failed, log in $log" >&2
    exit 1
  fi
done
echo "flow: finished in $(( $(date +%s) - start )) s" >&2

# Read the figures from the final reports
python3 "$root/flow/figures.py" "$work"
