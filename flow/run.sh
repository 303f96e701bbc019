#!/bin/sh
set -e
cd "$(dirname "$0")/.."
: "${FLOW_HOME:=/opt/orfs/flow}"
: "${NUM_CORES:=$(nproc)}"
export FLOW_HOME NUM_CORES
export TMPDIR=/tmp
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$PWD/build/flow" "$@"
