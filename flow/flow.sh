#!/usr/bin/env bash
# ============================================================================
# flow.sh             controller from RTL to routed layout in ORFS
# ============================================================================
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$(realpath -m "${1:-$root/build/flow}")

# Fresh work folder
# ORFS rebuilds only what is out of date, so an old run would be reported
# again.  Only an empty folder or an earlier run of this script is removed.
if [[ -e $work && -n $(ls -A "$work") && ! -e $work/flow.log ]]; then
  echo "flow.sh: $work is not a flow work folder" >&2
  exit 1
fi
rm -rf "$work"
mkdir -p "$work"

# Two threads, so that CI's other jobs keep their cores
if ! make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/flow.log" 2>&1; then
  tail -40 "$work/flow.log" >&2
  echo "flow.sh: ORFS stopped, see $work/flow.log" >&2
  exit 1
fi
