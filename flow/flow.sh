#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh           stock ORFS flow of tx_logic into a work folder
# ------------------------------------------------------------------------------
# usage: flow/flow.sh WORK_DIR [TARGET [VARIABLE=VALUE...]]
# TARGET defaults to finish.
set -euo pipefail

work=${1:?usage: flow/flow.sh WORK_DIR [TARGET [VARIABLE=VALUE...]]}
target=${2:-finish}
shift $(( $# < 2 ? $# : 2 ))
flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)

: "${FLOW_HOME:?FLOW_HOME names no ORFS flow folder}"
mkdir -p "$work"
work=$(cd "$work" && pwd)

# ORFS writes a few files into the folder it starts in.
cd "$work"
exec make -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work" \
  NUM_CORES=1 \
  "$@" \
  "$target"
