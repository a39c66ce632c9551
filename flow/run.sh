#!/bin/sh
# Usage: flow/run.sh WORK_FOLDER
set -eu

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi
: "${FLOW_HOME:=/opt/orfs/flow}"
flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work"
echo "flow wall time: $(( $(date +%s) - start )) s"
