#!/bin/sh
# Trim register through the stock ORFS flow on sky130hd, then routed timing at the slow and fast corners
set -e

root=$(pwd)
run=${SIGNOFF_DIR:-build/trim/trimflow}
mkdir -p "$run"
run=$(cd "$run" && pwd)
work=$run/orfs
orfs="make -C $FLOW_HOME --no-print-directory DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2"

# Start clean, because make would keep the steps of an earlier run by hand.
rm -rf "$work"

start=$(date +%s)
if ! $orfs > "$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log"
    exit 1
fi
echo "flow_seconds = $(($(date +%s) - start))"

results=$work/results/sky130hd/numtune_trim/base
test -s "$results/6_final.gds"

# detailed routing violations
python3 -c '
import json, sys
print("route_violations =", int(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"]))
' "$work/logs/sky130hd/numtune_trim/base/5_2_route.json"

# routed timing, one corner's Liberty at a time
for corner in slow fast; do
    lib=$($orfs -s print-$(echo $corner | tr a-z A-Z)_LIB_FILES | sed -n 's/^[A-Z]*_LIB_FILES: //p')
    test -n "$lib"
    TRIM_CORNER=$corner TRIM_LIB=$lib TRIM_ODB=$results/6_final.odb TRIM_SPEF=$results/6_final.spef \
        TRIM_SDC=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit "$root/flow/trimsta.tcl" > "$run/sta_$corner.log" 2>&1
    grep "^[a-z]*_slack_${corner}_ns = " "$run/sta_$corner.log"
done > "$run/slacks.txt"
cat "$run/slacks.txt"

awk -F' = ' '
    /^setup_slack_/ { setups++; if (setups == 1 || $2 < setup) setup = $2 }
    /^hold_slack_/ { holds++; if (holds == 1 || $2 < hold) hold = $2 }
    END {
        if (setups != 2 || holds != 2)
            exit 1
        print "setup_slack_ns = " setup
        print "hold_slack_ns = " hold
    }' "$run/slacks.txt"
