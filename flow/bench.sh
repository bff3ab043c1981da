#!/bin/sh
set -eu

cd "$(dirname "$0")/.."

# lazosc_counter prints its figures under their own names, lazosc_pair_counter with pair_ before them
design=${1:-lazosc_counter}
case "$design" in
    lazosc_counter)
        work=build/flow
        prefix=
        ;;
    lazosc_pair_counter)
        work=build/flow_pair
        prefix=pair_
        ;;
    *)
        echo "flow bench: unknown design $design" >&2
        exit 1
        ;;
esac

# make tracks the RTL but not the flow's own settings, so start afresh
rm -rf "$work"
mkdir -p "$work"

if ! LAZOSC_DESIGN=$design sh flow/run.sh > "$work/bench.log" 2>&1; then
    tail -n 40 "$work/bench.log" >&2
    echo "flow bench: the flow failed, see $work/bench.log" >&2
    exit 1
fi

python3 flow/figures.py "$work" --design "$design" --prefix "$prefix"
