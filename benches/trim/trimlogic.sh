#!/bin/sh
# Self-checking bench of the trim register in Icarus, run from the project root
set -e

run=${SIGNOFF_DIR:-build/trim/trimlogic}
mkdir -p "$run"

iverilog -g2012 -Wall -Wno-timescale -o "$run/trimlogic.vvp" benches/trim/trimlogic_tb.sv rtl/numtune_trim.sv
status=0
vvp -n "$run/trimlogic.vvp" > "$run/trimlogic.log" || status=$?
cat "$run/trimlogic.log"
[ "$status" -eq 0 ]

# no figure, no pass
grep -q '^failures = [0-9][0-9]*$' "$run/trimlogic.log"
grep -q '^compared_cycles = [1-9][0-9]*$' "$run/trimlogic.log"
