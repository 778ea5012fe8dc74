#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow/rx_ctrl

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
	echo "error: FLOW_HOME holds no OpenROAD-flow-scripts"
	exit 1
fi

rm -rf "$work"
mkdir -p "$work"

# the stock flow, to the routed and filled block
export RX_CTRL_ROOT=$root
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/rx_ctrl.mk" WORK_HOME="$work" \
	NUM_CORES=1 finish > "$work/flow.log" 2>&1; then
	tail -n 30 "$work/flow.log"
	echo "error: the flow failed, log in $work/flow.log"
	exit 1
fi

# figures from the flow's reports
python3 -m moulin.flow \
	"$work/logs/ihp-sg13g2/rx_ctrl/base/6_report.json" \
	"$work/logs/ihp-sg13g2/rx_ctrl/base/5_2_route.json"
