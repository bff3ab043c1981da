#!/bin/sh
set -eu

out=build/rtl
mkdir -p "$out"

iverilog -g2012 -o "$out/counter_tb.vvp" benches/counter_tb.sv rtl/lazosc_counter.sv rtl/lazosc_edge_counter.sv rtl/lazosc_model.sv
iverilog -g2012 -o "$out/pair_counter_tb.vvp" benches/pair_counter_tb.sv rtl/lazosc_pair_counter.sv rtl/lazosc_edge_counter.sv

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

# the pair bench runs three gates of about 1 s, six minutes of vvp, and is bounded
# by its own watchdog on simulated time rather than by a time-out
status=0
vvp -n "$out/pair_counter_tb.vvp" > "$out/pair_counter_tb.log" || status=$?
cat "$out/pair_counter_tb.log"

if [ "$status" -ne 0 ]; then
    echo "counter bench: the pair bench's vvp ended with status $status" >&2
    exit 1
fi
for gate in 1ms 10ms 50ms 1s 7mhz_1s; do
    for channel in a b; do
        if ! grep -q "^pair_count_${gate}_$channel = [0-9][0-9]*\$" "$out/pair_counter_tb.log"; then
            echo "counter bench: no pair_count_${gate}_$channel figure" >&2
            exit 1
        fi
    done
done
if ! grep -q '^pair_failures = [0-9][0-9]*$' "$out/pair_counter_tb.log"; then
    echo "counter bench: no pair_failures figure" >&2
    exit 1
fi
