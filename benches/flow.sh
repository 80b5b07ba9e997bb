#!/bin/sh
# OpenROAD flow of the gain-search logic on sg13g2_stdcell, slow and fast corners
set -eu
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-build/flow}
case $work in
    /*) ;;
    *) work=$root/$work ;;
esac
: "${FLOW_HOME:?FLOW_HOME is not set}"

# Start from an empty flow tree, because make would keep any stale stage
mkdir -p "$work"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# The flow runs in $work, since its last step writes a scratch file to the current folder
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish) > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log"
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi
seconds=$(($(date +%s) - start))

# Figures from the flow's own metrics and its per-corner slack report
python3 - "$work" "$seconds" <<'EOF'
import json
import sys

work, seconds = sys.argv[1], sys.argv[2]
run = "ihp-sg13g2/glenlo_sar/base"

def metric(stage, key):
    path = f"{work}/logs/{run}/{stage}.json"
    value = json.load(open(path)).get(key)
    if not isinstance(value, (int, float)):
        sys.exit(f"{key} missing from {path}")
    return value

route = metric("5_2_route", "detailedroute__route__drc_errors")
cells = metric("6_report", "finish__design__instance__count__stdcell")
area = metric("6_report", "finish__design__instance__area__stdcell")

slack = {}
for line in open(f"{work}/reports/{run}/6_corner_slack.rpt"):
    check, corner, value = line.split()
    slack[check, corner] = float(value)

# An unconstrained corner reports an infinite slack
for (check, corner), value in slack.items():
    if not abs(value) < 100:
        sys.exit(f"{check} slack at the {corner} corner is {value} ns, no path timed")
for check in ("setup", "hold"):
    for corner in ("slow", "fast"):
        if (check, corner) not in slack:
            sys.exit(f"no {check} slack at the {corner} corner")

for corner in ("slow", "fast"):
    print(f"{corner} corner: setup slack {slack['setup', corner]:.4f} ns, "
          f"hold slack {slack['hold', corner]:.4f} ns")
print(f"standard cells: {cells}, cell area {area:.1f} um^2, flow run time {seconds} s")
print(f"route_violations = {route}")
print(f"setup_slack_ns = {min(slack['setup', c] for c in ('slow', 'fast')):.4f}")
print(f"hold_slack_ns = {min(slack['hold', c] for c in ('slow', 'fast')):.4f}")
EOF
