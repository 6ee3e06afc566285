#!/bin/sh
# Outputs of the trim register after reset from unknown and random inputs, run from the project root
set -e

run=${SIGNOFF_DIR:-build/trim/trimreset}
mkdir -p "$run"

iverilog -g2012 -Wall -Wno-timescale -o "$run/trimreset.vvp" benches/trim/trimreset_tb.sv rtl/numtune_trim.sv
status=0
vvp -n "$run/trimreset.vvp" > "$run/trimreset.log" || status=$?
cat "$run/trimreset.log"
[ "$status" -eq 0 ]

# no figure, no pass
grep -q '^unknown_outputs = [0-9][0-9]*$' "$run/trimreset.log"
grep -q '^reset_value_errors = [0-9][0-9]*$' "$run/trimreset.log"
