#!/usr/bin/env bash
set -euo pipefail

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$project/build/flow}/orfs
results=$work/results/sky130hd/areta_sequencer/base

orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$project/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=1 "$@"
}

# STOCK FLOW
# The work folder is emptied first, so that make never takes a step from an earlier run.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$SECONDS
if ! orfs finish > flow.log 2>&1; then
    tail -n 40 flow.log >&2
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "run.sh: the flow took $((SECONDS - start)) s" >&2

# SLACK AT EACH CORNER
for corner in slow fast; do
    variable=${corner^^}_LIB_FILES
    library=$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")
    if [[ ! -f $library ]]; then
        echo "run.sh: $variable in flow/config.mk names no single Liberty file" >&2
        exit 1
    fi
    if ! FLOW_CORNER=$corner FLOW_LIBERTY=$library FLOW_RESULTS=$results \
            FLOW_SDC=$project/flow/constraint.sdc FLOW_REPORT=$work/timing_$corner.rpt \
            sta -no_init -no_splash -exit "$project/flow/slack.tcl" > "sta_$corner.log" 2>&1; then
        cat "sta_$corner.log" >&2
        echo "run.sh: OpenSTA failed at the $corner corner" >&2
        exit 1
    fi
    # A warning here is a name in the SDC or the SPEF that matched nothing
    if grep -q '^Warning' "sta_$corner.log"; then
        grep '^Warning' "sta_$corner.log" >&2
        echo "run.sh: OpenSTA warned at the $corner corner" >&2
        exit 1
    fi
    grep -E '^(setup|hold)_slack_' "sta_$corner.log"
done

# ROUTE
python3 "$project/flow/route_violations.py" \
    "$work/logs/sky130hd/areta_sequencer/base/5_2_route.json" \
    "$work/reports/sky130hd/areta_sequencer/base/5_route_drc.rpt"
