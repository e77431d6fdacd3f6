#!/usr/bin/env bash
# The Slorq logic (pll_ctrl) through the stock OpenROAD flow, RTL to routed
# GDS, on sky130hd: synthesis, floorplan, placement, clock tree, global and
# detailed route, fill and the final report (extraction to SPEF included).
#
#   flow/run_flow.sh [WORK]      (default: build/flow, from the project root)
#
# The flow is $FLOW_HOME's own Makefile and scripts, unchanged; the design is
# flow/config.mk (sources, corners, margins) and flow/constraint.sdc. Every
# output goes under WORK (logs/ objects/ reports/ results/), which is cleared
# first, so that nothing is reused from an earlier run. NUM_CORES (1 or 2,
# default 1) is the flow's thread count.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${1:-$root/build/flow}
cores=${NUM_CORES:-1}

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must point at the kit}"
if [[ ! -f $FLOW_HOME/Makefile ]]; then
  echo "run_flow: no Makefile in FLOW_HOME ($FLOW_HOME)" >&2
  exit 2
fi
if [[ $cores != 1 && $cores != 2 ]]; then
  echo "run_flow: NUM_CORES must be 1 or 2 (got $cores)" >&2
  exit 2
fi
# the tools on PATH (the flow's defaults look for a build of its own)
openroad_exe=$(command -v openroad) || { echo "run_flow: no openroad on PATH" >&2; exit 2; }
yosys_exe=$(command -v yosys) || { echo "run_flow: no yosys on PATH" >&2; exit 2; }
sta_exe=$(command -v sta) || { echo "run_flow: no sta on PATH" >&2; exit 2; }

mkdir -p "$work"
work=$(cd "$work" && pwd)
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The flow runs in WORK, so that a file a step writes in its own folder
# lands there too. Its make starts clean of any caller's make: a caller's
# MAKEFLAGS (`make -j 3 ...` above signoff) would hand it -j and a job
# server, and the stock flow's Makefile run in parallel stopped at its
# floorplan ("No rule to make target .../2_1_floorplan.sdc"); the flow's
# own parallelism is NUM_CORES, its tools' threads.
cd "$work"
unset MAKEFLAGS MFLAGS MAKEOVERRIDES MAKELEVEL
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$root/flow/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES="$cores" \
  OPENROAD_EXE="$openroad_exe" \
  OPENSTA_EXE="$sta_exe" \
  YOSYS_EXE="$yosys_exe" \
  finish
