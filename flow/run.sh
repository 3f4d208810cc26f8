#!/bin/bash
# Stock OpenROAD flow for pll_ctrl

set -euo pipefail

if [ $# -ne 1 ]; then
    echo "usage: flow/run.sh WORK_FOLDER" >&2
    exit 2
fi

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "$1")

# keep every output out of the kit and the sources (build/ holds the project's runs)
root=$(dirname "$flow_dir")
case "$work/" in
    "$root"/build/*) ;;
    "$FLOW_HOME"/* | "$root"/*)
        echo "flow: $work is inside the kit or the sources" >&2
        exit 2
        ;;
esac

echo "flow: asap7 run in $work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES=2 finish
echo "flow: done"
