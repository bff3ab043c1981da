#!/bin/sh
set -eu

out=build/rtl
mkdir -p "$out"

iverilog -g2012 -o "$out/reset_tb.vvp" benches/reset_tb.sv rtl/lazosc_counter.sv rtl/lazosc_pair_counter.sv rtl/lazosc_edge_counter.sv

status=0
timeout 120 vvp -n "$out/reset_tb.vvp" > "$out/reset_tb.log" || status=$?
cat "$out/reset_tb.log"

if [ "$status" -ne 0 ]; then
    echo "reset test: vvp ended with status $status" >&2
    exit 1
fi
for figure in unknown_outputs pair_unknown_outputs; do
    if ! grep -q "^$figure = [0-9][0-9]*\$" "$out/reset_tb.log"; then
        echo "reset test: no $figure figure" >&2
        exit 1
    fi
done
