#!/bin/sh
set -eu

out=build/rtl
mkdir -p "$out"

iverilog -g2012 -o "$out/counter_tb.vvp" benches/counter_tb.sv rtl/lazosc_counter.sv rtl/lazosc_model.sv

status=0
timeout 600 vvp -n "$out/counter_tb.vvp" > "$out/counter_tb.log" || status=$?
cat "$out/counter_tb.log"

if [ "$status" -ne 0 ]; then
    echo "counter bench: vvp ended with status $status" >&2
    exit 1
fi
for figure in count_1ms count_10ms count_50ms failures; do
    if ! grep -q "^$figure = [0-9][0-9]*\$" "$out/counter_tb.log"; then
        echo "counter bench: no $figure figure" >&2
        exit 1
    fi
done
