#!/usr/bin/env bash
# Usage: flow/run.sh WORK_FOLDER
set -euo pipefail

if [ $# -ne 1 ]; then
  echo "usage: $0 WORK_FOLDER" >&2
  exit 2
fi

# PATHS
# Both paths are made absolute, because make runs in the flow's own tree.
here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# FLOW
# One core, so that the run fits beside the simulations.
export NUM_CORES=${NUM_CORES:-1}
exec make -C "$FLOW_HOME" DESIGN_CONFIG="$here/cal_sar/config.mk" WORK_HOME="$work"
