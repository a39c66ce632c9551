#!/bin/sh
# Usage: flow/run.sh WORK_FOLDER [CONFIG], CONFIG flow/config.mk by default
set -eu

if [ $# -lt 1 ] || [ $# -gt 2 ]; then
    echo "usage: flow/run.sh WORK_FOLDER [CONFIG]" >&2
    exit 2
fi
: "${FLOW_HOME:=/opt/orfs/flow}"
flow_dir=$(cd "$(dirname "$0")" && pwd)
config=${2:-$flow_dir/config.mk}
if [ ! -f "$config" ]; then
    echo "error: no flow configuration $config" >&2
    exit 2
fi
config=$(cd "$(dirname "$config")" && pwd)/$(basename "$config")
mkdir -p "$1"
work=$(cd "$1" && pwd)

start=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work"
echo "flow wall time: $(( $(date +%s) - start )) s"
