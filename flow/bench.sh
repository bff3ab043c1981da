#!/bin/sh
set -eu

cd "$(dirname "$0")/.."
work=build/flow

# make tracks the RTL but not the flow's own settings, so start afresh
rm -rf "$work"
mkdir -p "$work"

if ! sh flow/run.sh > "$work/bench.log" 2>&1; then
    tail -n 40 "$work/bench.log" >&2
    echo "flow bench: the flow failed, see $work/bench.log" >&2
    exit 1
fi

python3 flow/figures.py "$work"
