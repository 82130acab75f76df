#!/usr/bin/env bash
# =============================================================================
# flow.sh    stock OpenROAD flow on the hit counter
# =============================================================================
# Usage: logic/flow.sh [WORK_FOLDER]   (default build/flow)
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
for tool in make yosys openroad klayout; do
  command -v "$tool" >/dev/null 2>&1 || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# Yosys writes scratch files under TMPDIR, and the flow writes only under WORK_HOME.
mkdir -p "$work/tmp"
export TMPDIR="$work/tmp"
export WORK_HOME="$work"
export NUM_CORES="${NUM_CORES:-2}"
# The flow's Yosys starts a batch ABC for every abc call (logic/yosys_fresh_abc.sh).
flow_yosys="$FLOW_HOME/../tools/install/yosys/bin/yosys"
if [ -x "$flow_yosys" ]; then export STROBE_YOSYS="$flow_yosys"; else export STROBE_YOSYS="$(command -v yosys)"; fi
export YOSYS_EXE="$root/logic/yosys_fresh_abc.sh"

cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/logic/flow/config.mk" finish
