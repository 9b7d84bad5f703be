#!/usr/bin/env bash
# Sequencer through the stock OpenROAD flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
results=$work/results/sky130hd/sequencer/base
logs=$work/logs/sky130hd/sequencer/base
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

# start from a clean work folder, so that no stale result is reported
rm -rf "$work"
mkdir -p "$work"

# run the stock flow from synthesis to the final layout
echo "running the stock flow on rtl/sequencer.sv, log in build/flow/flow.log"
export WHARFRECT_ROOT=$root
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        FLOW_HOME="$FLOW_HOME" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "error: the flow failed"
    exit 1
fi

# count what detailed routing left
echo "reading the routing metrics"
python3 - "$logs/5_2_route.json" <<'PYTHON'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(f"route_violations = {int(metrics['detailedroute__route__drc_errors'])}")
PYTHON

# time the routed design at the slow and fast corners with its extracted parasitics
echo "timing build/flow at the slow and fast corners"
FLOW_RESULTS=$results \
SLOW_LIB=$cells/sky130_fd_sc_hd__ss_n40C_1v60.lib \
FAST_LIB=$cells/sky130_fd_sc_hd__ff_n40C_1v95.lib \
    openroad -exit -no_init -no_splash "$root/flow/report.tcl" 2>&1 | tee "$work/report.log" | grep -v '^OpenROAD\|^Features\|^This program\|^license'
grep -q '^hold_slack_ns = ' "$work/report.log" || { echo "error: no slack was reported"; exit 1; }
