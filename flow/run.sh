#!/usr/bin/env bash
# ==============================================================================
# run.sh : control logic through the stock OpenROAD flow
# ==============================================================================
set -euo pipefail

work=${1:?usage: flow/run.sh WORK_HOME}
flow_dir=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point at the stock flow}"

# Stale results
# make would take the previous run's steps as done after a change of the
# configuration alone, so every run starts from an empty design folder.
mkdir -p "$work"
work=$(cd "$work" && pwd)
for kind in logs objects reports results; do
    rm -rf "$work/$kind/asap7/phasemult_ctrl"
done

exec make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    FLOW_VARIANT=base NUM_CORES=1 finish
