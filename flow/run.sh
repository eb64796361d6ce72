#!/usr/bin/env bash
set -euo pipefail

flow=$(cd "$(dirname "$0")" && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER}
: "${FLOW_HOME:?FLOW_HOME is not set}"
mkdir -p "$work"
work=$(cd "$work" && pwd)
export PDK=ihp-sg13g2

# the stock rules do not track config.mk or the Tcl hooks, so every run starts empty
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results

make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" NUM_CORES="${NUM_CORES:-2}" finish
