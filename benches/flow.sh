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
python3 "$root/benches/flow_figures.py" "$work" "$seconds"
