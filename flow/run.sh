#!/bin/sh
# sar_cal through the stock OpenROAD flow
set -eu
root=$(pwd)
work=${SIGNOFF_DIR:-$root/build/flow}
mkdir -p "$work"
for t in make yosys openroad sta python3; do
  command -v $t >/dev/null || { echo "flow: $t not found" >&2; exit 1; }
done
[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no stock flow at FLOW_HOME='${FLOW_HOME:-}'" >&2; exit 1; }
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
     NUM_CORES=1 >"$work/flow.log" 2>&1; then
  tail -20 "$work/flow.log" >&2
  echo "flow: the stock flow failed (log: $work/flow.log)" >&2
  exit 1
fi
exec python3 "$root/flow/report.py" "$work"
