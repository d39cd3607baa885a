#!/usr/bin/env bash
# usage: flow/run.sh WORK
set -euo pipefail

if [ -z "${FLOW_HOME:-}" ]; then
    echo "FLOW_HOME is not set; it must name OpenROAD-flow-scripts' flow folder" >&2
    exit 1
fi
if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK" >&2
    exit 1
fi

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

flow() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" "$@"
}

rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
flow finish

# the flow's own timer at each corner alone, and a count of unrouted nets, on the final database
for corner in slow fast; do
    flow run RUN_SCRIPT="$here/corner.tcl" RUN_LOG_NAME_STEM="6_corner_$corner" CORNER=$corner
done
flow run RUN_SCRIPT="$here/routed.tcl" RUN_LOG_NAME_STEM=6_routed
