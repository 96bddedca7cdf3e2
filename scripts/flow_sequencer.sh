#!/usr/bin/env bash
# Sequencer flow and timing

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=$(realpath -m "${FLOW_WORK:-$root/build/flow}")
config=$root/flow/config.mk
corners=(slow fast)
started=$(date +%s)

export TMPDIR=/tmp
export NUM_CORES=2
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}

results=$work/results/sky130hd/gb_sequencer/base
reports=$work/reports/sky130hd/gb_sequencer/base
logs=$work/logs/sky130hd/gb_sequencer/base
timing=$work/timing

# Start from a clean work folder
echo "flow: work folder $work"
rm -rf "$work"
mkdir -p "$work" "$timing"

# Run each step of the stock flow
for step in synth floorplan place cts route finish; do
    echo "flow: $step"
    if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$config" WORK_HOME="$work" "$step" \
            > "$work/make_$step.log" 2>&1; then
        tail -n 30 "$work/make_$step.log"
        echo "flow: $step failed, see $work/make_$step.log" >&2
        exit 1
    fi
done

# Time each corner on its own
for corner in "${corners[@]}"; do
    echo "flow: timing at $corner"
    GB_CORNER=$corner GB_RESULTS=$results GB_SDC=$root/flow/constraint.sdc \
        GB_REPORT=$timing/timing_$corner.rpt \
        openroad -no_init -no_splash -exit "$root/flow/time_corner.tcl" \
        > "$timing/openroad_$corner.log" 2>&1 || {
        tail -n 30 "$timing/openroad_$corner.log"
        echo "flow: timing at $corner failed" >&2
        exit 1
    }
done

# Keep the reports beside the bench's own log
if [[ -n ${SIGNOFF_DIR:-} ]]; then
    cp "$timing"/timing_*.rpt "$reports/5_route_drc.rpt" "$SIGNOFF_DIR"/
fi

# Print the size
cells=$(awk '/Cell type report/ {found = 1; next}
    found && /^ *Total/ {print sum; exit}
    found && !/Fill cell|Tap cell/ {sum += $(NF - 1)}' "$logs/6_report.log")
echo "flow: ${cells:-unknown} cells without fill and taps, $(grep -m1 '^Design area' "$logs/6_report.log" || echo 'design area unknown')"
awk '/^UNITS DISTANCE MICRONS/ {unit = $4}
    /^DIEAREA/ {printf "flow: die %.2f um by %.2f um\n", ($7 - $3) / unit, ($8 - $4) / unit}' "$results/6_final.def"

# Print the figures
python3 "$root/scripts/flow_figures.py" --drc "$reports/5_route_drc.rpt" \
    --route-log "$logs/5_2_route.log" "$timing/timing_slow.rpt" "$timing/timing_fast.rpt"

echo "flow: done in $(( $(date +%s) - started )) s"
