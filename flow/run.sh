#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder that holds sky130A}"

# yosys-abc hangs under an unset or dumb terminal with a long TMPDIR
export TMPDIR=/tmp
if [ "${TERM:-dumb}" = dumb ]; then
    export TERM=xterm
fi

# the flow's make must not inherit the top level's options, jobs or variables
unset MAKEFLAGS MFLAGS MAKELEVEL

work=build/flow
variant=sky130hd/ta_sequencer/base
results=$work/results/$variant
reports=$work/reports/$variant
logs=$work/logs/$variant
orfs=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=../../flow/config.mk)

fail() {
    echo "flow/run.sh: $*" >&2
    exit 1
}

# stock flow
rm -rf "$work"
mkdir -p "$work"
if ! "${orfs[@]}" > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi

for file in 6_final.odb 6_final.gds 6_final.spef 6_final.v 1_2_yosys.v; do
    [ -s "$results/$file" ] || fail "the flow left no $results/$file"
done
cp "$results/6_final.odb" "$work/ta_sequencer.odb"
cp "$results/6_final.gds" "$work/ta_sequencer.gds"
cp "$results/6_final.spef" "$work/ta_sequencer.spef"
cp "$results/6_final.v" "$work/ta_sequencer.v"
cp "$results/1_2_yosys.v" "$work/ta_sequencer_synth.v"

# corner libraries, as the flow read them
settings=$("${orfs[@]}" -s print-SLOW_LIB_FILES print-FAST_LIB_FILES print-NUM_CORES)
setting() {
    sed -n "s/^$1: *//p" <<< "$settings"
}
threads=$(setting NUM_CORES)
[ -n "$threads" ] || fail "the flow gave no NUM_CORES"

# timing at each corner
cat > "$work/sta.tcl" <<'EOF'
foreach lib $::env(STA_LIBS) {
    read_liberty $lib
}
read_db $::env(STA_DB)
read_sdc flow/constraint.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
report_check_types -violators

# signal nets with two pins or more and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
    if { [$net isSpecial] || [$net getSigType] in {POWER GROUND} } {
        continue
    }
    set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
    if { $pins >= 2 && [$net getWire] eq "NULL" } {
        incr unrouted
    }
}

puts "figure setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "figure hold [sta::format_time [sta::worst_slack_cmd min] 4]"
puts "figure unrouted $unrouted"
EOF

for corner in slow fast; do
    libs=$(setting "${corner^^}_LIB_FILES")
    [ -n "$libs" ] || fail "the flow gave no ${corner^^}_LIB_FILES"
    if ! STA_LIBS="$libs" STA_DB="$work/ta_sequencer.odb" STA_SPEF="$work/ta_sequencer.spef" \
        openroad -no_init -no_splash -threads "$threads" -exit "$work/sta.tcl" \
        > "$work/sta_$corner.log" 2>&1; then
        tail -n 20 "$work/sta_$corner.log" >&2
        fail "timing at the $corner corner failed, see $work/sta_$corner.log"
    fi
done

# figures
figure() {
    local value
    value=$(awk -v name="$2" '$1 == "figure" && $2 == name { print $3 }' "$work/sta_$1.log")
    if ! [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || awk -v x="$value" 'BEGIN { exit !(x > 1000 || x < -1000) }'; then
        fail "no $2 figure at the $1 corner in $work/sta_$1.log (read '$value')"
    fi
    echo "$value"
}
worst() {
    awk -v a="$1" -v b="$2" 'BEGIN { printf "%.3f\n", (a < b ? a : b) }'
}

# each figure in its own assignment, so that a failed read stops the script
slow_setup=$(figure slow setup)
fast_setup=$(figure fast setup)
slow_hold=$(figure slow hold)
fast_hold=$(figure fast hold)
unrouted=$(figure slow unrouted)
setup=$(worst "$slow_setup" "$fast_setup")
hold=$(worst "$slow_hold" "$fast_hold")

# the final iteration's markers; an empty report is a clean route
drc_report=$reports/5_route_drc.rpt
[ -f "$drc_report" ] || fail "the flow left no $drc_report"
drc=$(grep -c '^ *violation type' "$drc_report" || true)
metric=$(sed -n 's/.*"detailedroute__route__drc_errors": *\([0-9]*\).*/\1/p' "$logs/5_2_route.json")
[ -n "$metric" ] || fail "no detailedroute__route__drc_errors in $logs/5_2_route.json"
[ "$drc" -eq "$metric" ] || fail "$drc_report holds $drc violations but the router counted $metric"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $(( drc + unrouted ))"
