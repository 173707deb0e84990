#!/usr/bin/env bash
# Calibration logic through the OpenROAD flow

set -euo pipefail

fail() {
    echo "flow: FAILED: $*" >&2
    exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run_dir=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
work=$run_dir/orfs

# Check the tools and the kit
[[ -n ${FLOW_HOME:-} && -f $FLOW_HOME/Makefile ]] || fail "FLOW_HOME does not hold the OpenROAD flow"
[[ -n ${PDK_ROOT:-} && -d $PDK_ROOT/sky130A ]] || fail "PDK_ROOT does not hold sky130A"
for tool in make openroad jq; do
    command -v "$tool" >/dev/null || fail "$tool is not installed"
done

# Start from an empty run folder
rm -rf "$work"
mkdir -p "$work"
stamp=$work/started
touch "$stamp"

# Run the flow one stage at a time
# WORK_HOME moves every log, report, result and object into the run folder,
# and make runs from there so that stray files land there too.
log=$work/make.log
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
            DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
            "$stage") >>"$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "stage $stage failed, see $log"
    fi
done

# Check that the flow wrote nothing into its own tree
changed=$(find "$FLOW_HOME" -newer "$stamp" -print -quit)
[[ -z $changed ]] || fail "the flow wrote into FLOW_HOME ($changed)"

logs=$work/logs/sky130hd/offset_calibration/base
results=$work/results/sky130hd/offset_calibration/base
for file in "$logs/6_report.json" "$logs/5_2_route.json" \
        "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef"; do
    [[ -s $file ]] || fail "$file is missing or empty"
done

# Check that the final constraints carry the derate
grep -Eq '^set_timing_derate -early 0\.95' "$results/6_final.sdc" &&
    grep -Eq '^set_timing_derate -late 1\.05' "$results/6_final.sdc" ||
    fail "6_final.sdc lacks the 5% derate"

# Read one number from a metrics file
metric() {
    local value
    value=$(jq -er --arg key "$2" '.[$key] | numbers' "$1") ||
        fail "$(basename "$1") has no number for $2"
    awk -v x="$value" 'BEGIN { exit !(x > -1e6 && x < 1e6) }' ||
        fail "$(basename "$1") gives $2 as $value"
    echo "$value"
}

# Read the figures from the flow's own metrics
# 6_report.json holds the finish stage's worst slacks, taken after extraction
# with the slow and fast libraries loaded together. 5_2_route.json holds the
# violations left after the last iteration of the detailed router.
setup=$(metric "$logs/6_report.json" finish__timing__setup__ws)
hold=$(metric "$logs/6_report.json" finish__timing__hold__ws)
violations=$(metric "$logs/5_2_route.json" detailedroute__route__drc_errors)
[[ $violations =~ ^[0-9]+$ ]] || fail "route violations read as $violations"

# Time the final layout at each corner apart
# This confirms that the metrics are the worst over both corners, with the
# flow's own SPEF and constraints.
echo "flow: timing 6_final at each corner"
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
cat >"$work/corners.tcl" <<EOF
define_corners slow fast
read_liberty -corner slow $libs/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $libs/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
foreach corner {slow fast} {
    foreach delay {max min} {
        report_checks -scenes \$corner -path_delay \$delay -format slack_only -digits 4 > $work/\${corner}_\${delay}.rpt
    }
}
EOF
openroad -no_init -threads 2 -exit "$work/corners.tcl" >"$work/corners.log" 2>&1 ||
    fail "OpenSTA on 6_final failed, see $work/corners.log"

# Take the worst group of each report
worst() {
    local file=$work/$1_$2.rpt value
    [[ -s $file ]] || fail "$file is missing or empty"
    value=$(awk '$NF ~ /^-?[0-9]+\.[0-9]+$/ { print $NF }' "$file" | sort -g | head -n 1)
    [[ -n $value ]] || fail "no slack in $file"
    echo "$value"
}

# Compare the metrics with the worse corner, to 1 ps
check() {
    local name=$1 figure=$2 slow=$3 fast=$4
    echo "flow: $name slack ${slow} ns slow, ${fast} ns fast, ${figure} ns in 6_report.json"
    awk -v f="$figure" -v s="$slow" -v q="$fast" \
        'BEGIN { w = s < q ? s : q; d = f - w; exit !(d < 0.001 && d > -0.001) }' ||
        fail "the $name slack in 6_report.json is not the worse of the two corners"
}
slow_setup=$(worst slow max)
fast_setup=$(worst fast max)
slow_hold=$(worst slow min)
fast_hold=$(worst fast min)
check setup "$setup" "$slow_setup" "$fast_setup"
check hold "$hold" "$slow_hold" "$fast_hold"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "route_violations = $violations"
