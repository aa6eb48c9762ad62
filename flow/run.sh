#!/usr/bin/env bash
# decim_flow: reudsm_decim through OpenROAD-flow-scripts, then its violations and slacks
# Usage: bash flow/run.sh BUILD_DIR   (ORFS's WORK_HOME goes to BUILD_DIR/orfs; nothing is written in $FLOW_HOME)
# Prints route_violations and the worst setup and hold slack at the slow and fast corners; exits non-zero when a
# step fails or a figure cannot be read.
set -euo pipefail

[ $# -eq 1 ] || { echo "usage: bash flow/run.sh BUILD_DIR" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}"
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
case "$out/" in "$(cd "$FLOW_HOME" && pwd)"/*) echo "flow/run.sh: $out is inside FLOW_HOME" >&2; exit 2;; esac

work=$out/orfs
plat=$FLOW_HOME/platforms/ihp-sg13g2
rm -rf "$work"
start=$(date +%s)
# Two cores at most: one make job, two OpenROAD threads.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 finish \
     > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log"
    echo "flow/run.sh: the flow failed (log: $out/flow.log)" >&2
    exit 1
fi
echo "flow: $(( $(date +%s) - start )) s (log: $out/flow.log)"

res=$work/results/ihp-sg13g2/reudsm_decim/base
rep=$work/reports/ihp-sg13g2/reudsm_decim/base
logs=$work/logs/ihp-sg13g2/reudsm_decim/base
for f in "$res/6_final.odb" "$res/6_final.sdc" "$res/6_final.spef" "$logs/5_2_route.json" "$logs/6_report.log"; do
    [ -s "$f" ] || { echo "flow/run.sh: $f is missing or empty" >&2; exit 1; }
done
# The DRC report of the last routing iteration is written empty when it is clean; it must exist.
[ -f "$rep/5_route_drc.rpt" ] || { echo "flow/run.sh: $rep/5_route_drc.rpt is missing" >&2; exit 1; }

# Routing: violations left by the detailed router (its metric, or its report's count if larger) and nets that break
# the antenna rule after it; the flow itself stops on unrouted nets.
read -r drc ant < <(python3 - "$logs/5_2_route.json" <<'PY'
import json, sys
m = json.load(open(sys.argv[1]))
print(int(m["detailedroute__route__drc_errors"]), int(m["detailedroute__antenna__violating__nets"]))
PY
) || { echo "flow/run.sh: no routing figures in $logs/5_2_route.json" >&2; exit 1; }
listed=$(grep -c "violation type" "$rep/5_route_drc.rpt" || true)
[ "$listed" -gt "$drc" ] && drc=$listed

# Read the slack at each corner in its own session: that corner's Liberty alone, the flow's parasitics, 5 % derate
cat > "$out/sta.tcl" <<'EOF'
read_db $::env(DECIM_ODB)
read_liberty $::env(DECIM_LIB)
read_sdc $::env(DECIM_SDC)
read_spef $::env(DECIM_SPEF)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "decim_setup [format %.3f [sta::worst_slack -max]]"
puts "decim_hold [format %.3f [sta::worst_slack -min]]"
EOF
declare -A fig
for corner in slow fast; do
    case $corner in
        slow) lib=$plat/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$plat/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    log=$out/sta_$corner.log
    DECIM_ODB=$res/6_final.odb DECIM_LIB=$lib DECIM_SDC=$root/flow/constraint.sdc DECIM_SPEF=$res/6_final.spef \
        openroad -no_init -no_splash -threads 2 -exit "$out/sta.tcl" > "$log" 2>&1 \
        || { tail -n 20 "$log"; echo "flow/run.sh: timing at $corner failed" >&2; exit 1; }
    for kind in setup hold; do
        v=$(awk -v k="decim_$kind" '$1 == k { print $2 }' "$log" | tail -n 1)
        # A number, and a finite one: an unconstrained design reports a huge slack, which is no figure.
        if ! awk -v v="$v" 'BEGIN { exit !(v ~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/ && v > -1e3 && v < 1e3) }'; then
            echo "flow/run.sh: no $kind slack at $corner in $log (read '$v')" >&2; exit 1
        fi
        fig[${kind}_$corner]=$v
    done
    if grep -q "\[ERROR\|^Error" "$log"; then grep "\[ERROR\|^Error" "$log"; exit 1; fi
done

cells=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["finish__design__instance__count__stdcell"])' \
        "$logs/6_report.json" 2>/dev/null || echo unread)
die=$(awk '/^UNITS DISTANCE MICRONS/ { u = $4 } /^DIEAREA/ { printf "%.2f x %.2f um", ($7 - $3) / u, ($8 - $4) / u; exit }' \
        "$res/6_final.def" 2>/dev/null || true)
echo "die: ${die:-unread}; cells (fill excluded): $cells; $(sed -n 's/^\(Design area .*\)$/\1/p' "$logs/6_report.log" | tail -n 1)"
echo "route_violations = $(( drc + ant ))"
echo "setup_slack_slow_ns = ${fig[setup_slow]}"
echo "hold_slack_slow_ns = ${fig[hold_slow]}"
echo "setup_slack_fast_ns = ${fig[setup_fast]}"
echo "hold_slack_fast_ns = ${fig[hold_fast]}"
