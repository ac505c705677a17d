#!/bin/sh
# selftest_seq through the stock ORFS flow, from synthesis to the final GDS.
# Usage: flow/run.sh [work folder], by default build/seq_flow
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
work=${1:-$flow/../build/seq_flow}
: "${FLOW_HOME:?FLOW_HOME is unset}"
: "${PDK_ROOT:?PDK_ROOT is unset}"

mkdir -p "$work"
cd "$work"

# Every run starts afresh, because make would keep results of older sources
rm -rf logs objects reports results

# make runs here, so nothing is written into the flow's own tree. The flow's
# lvs target is left out because it fails with the installed platform.
export PYTHONDONTWRITEBYTECODE=1
exec make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$(pwd)" NUM_CORES=2 finish
