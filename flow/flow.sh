#!/usr/bin/env bash
# naktu_cal from RTL to routed layout in OpenROAD-flow-scripts, then its timing and routing figures
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$root/build/flow
log=$work/flow.log

for variable in FLOW_HOME PDK_ROOT; do
  if [[ -z ${!variable:-} || ! -d ${!variable} ]]; then
    echo "flow: $variable is not set to a folder" >&2
    exit 1
  fi
done

rm -rf "$work"
mkdir -p "$work"

# ORFS runs in the work folder, so nothing lands in $FLOW_HOME or the sources. The time-out
# turns a tool that hangs into a failure.
if ! timeout --kill-after=30 1800 make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish > "$log" 2>&1; then
  tail -40 "$log" >&2
  echo "flow: OpenROAD-flow-scripts failed, see ${log#"$root"/}" >&2
  exit 1
fi

python3 "$root/flow/figures.py" "$work"
