#!/bin/bash
# The scan logic through the stock ORFS flow on sky130hd, then its routed slack and violations
set -euo pipefail

root=$(pwd)
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
work="$out/orfs"
cores="${FLOW_CORES:-1}"

# abc hangs on a long TMPDIR
export TMPDIR=/tmp

fail() {
    echo "flow: $*" >&2
    exit 1
}

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    fail "FLOW_HOME does not hold the ORFS flow"
fi
if [ -z "${PDK_ROOT:-}" ]; then
    fail "PDK_ROOT is not set"
fi
for file in rtl/scan_logic.sv flow/config.mk flow/constraint.sdc flow/pad_tie.tcl flow/sta.tcl \
        flow/routed.tcl; do
    if [ ! -f "$file" ]; then
        fail "$file not found (run from the project root)"
    fi
done

# Every figure comes from this run, so earlier results are removed first.
rm -rf "$work" "$out/sta"
mkdir -p "$work" "$out/sta"

orfs=(make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="$cores")

# RTL to GDS
# The flow runs in its own work folder, where OpenRCX also leaves its scratch files.
if ! (cd "$work" && /usr/bin/time -f "%e %U %S" -o "$out/flow.time" "${orfs[@]}" finish) \
        > "$out/flow.log" 2>&1; then
    tail -n 30 "$out/flow.log" >&2
    fail "the ORFS flow stopped (log in $out/flow.log)"
fi
read -r wall user system < "$out/flow.time"
echo "flow: $wall s wall, $(awk -v u="$user" -v s="$system" 'BEGIN {print u + s}') s CPU" >&2

results="$work/results/sky130hd/scan_logic/base"
logs="$work/logs/sky130hd/scan_logic/base"
odb="$results/6_final.odb"
for file in "$odb" "$results/6_final.gds" "$logs/5_2_route.log"; do
    if [ ! -f "$file" ]; then
        fail "the flow wrote no $file"
    fi
done

number='^-?[0-9]+(\.[0-9]+)?$'

# routing DRC, antennas and unrouted nets
if ! FLOW_ODB="$odb" FLOW_REPORT="$out/sta/routed.rpt" openroad -no_splash -exit flow/routed.tcl \
        > "$out/sta/routed.log" 2>&1; then
    tail -n 20 "$out/sta/routed.log" >&2
    fail "routed.tcl stopped"
fi
if [ ! -f "$out/sta/routed.rpt.drc" ]; then
    fail "routed.tcl wrote no DRC report"
fi
drc=$(grep -c '^violation type' "$out/sta/routed.rpt.drc" || true)
antenna=$(sed -n 's/^antenna_nets = \([0-9][0-9]*\)$/\1/p' "$out/sta/routed.rpt")
unrouted=$(sed -n 's/^unrouted_nets = \([0-9][0-9]*\)$/\1/p' "$out/sta/routed.rpt")
routed=$(sed -n 's/^routed_nets = \([0-9][0-9]*\)$/\1/p' "$out/sta/routed.rpt")
if [ -z "$antenna" ] || [ -z "$unrouted" ] || [ -z "$routed" ] || [ "$routed" -eq 0 ]; then
    cat "$out/sta/routed.rpt" >&2
    fail "no antenna or net counts in $out/sta/routed.rpt"
fi

# The router's count after its last pass must agree with the check of the final layout.
drc_logged=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
if [ -z "$drc_logged" ]; then
    fail "no violation count in $logs/5_2_route.log"
fi
if [ "$drc" != "$drc_logged" ]; then
    fail "the final layout has $drc routing DRC violations, the router counted $drc_logged"
fi

# slack at each corner
# Each corner is timed alone on the final layout, with parasitics extracted from its wires by the
# kit's OpenRCX rules: maximum RC at the slow corner, minimum at the fast one.
rules="$PDK_ROOT/sky130A/libs.tech/openlane"
setup=""
hold=""
for corner in slow fast; do
    key="$(echo "$corner" | tr a-z A-Z)_LIB_FILES"
    liberty=$(cd "$work" && "${orfs[@]}" -s "print-$key" | sed -n "s/^$key: //p")
    if [ -z "$liberty" ] || [ ! -f "$liberty" ]; then
        fail "no Liberty file for the $corner corner ($key: '$liberty')"
    fi
    case $corner in
        slow) extraction=max ;;
        fast) extraction=min ;;
    esac

    report="$out/sta/$corner.rpt"
    if ! FLOW_ODB="$odb" FLOW_SDC="$root/flow/constraint.sdc" FLOW_LIBERTY="$liberty" \
            FLOW_RC_RULES="$rules/rules.openrcx.sky130A.$extraction.calibre" \
            FLOW_SPEF="$out/sta/$corner.spef" FLOW_REPORT="$report" \
            openroad -no_splash -exit flow/sta.tcl > "$out/sta/$corner.log" 2>&1; then
        tail -n 20 "$out/sta/$corner.log" >&2
        fail "sta.tcl stopped at the $corner corner"
    fi

    # A warning of check_setup or an electrical violation voids the corner's slack.
    for extra in check_setup electrical; do
        if [ ! -f "$report.$extra" ]; then
            fail "sta.tcl wrote no $report.$extra"
        fi
        if grep -q . "$report.$extra"; then
            cat "$report.$extra" >&2
            fail "$corner corner: $report.$extra is not empty"
        fi
    done

    corner_setup=$(sed -n 's/^worst slack max \(.*\)$/\1/p' "$report")
    corner_hold=$(sed -n 's/^worst slack min \(.*\)$/\1/p' "$report")
    if ! [[ "$corner_setup" =~ $number ]] || ! [[ "$corner_hold" =~ $number ]]; then
        cat "$report" >&2
        fail "$corner corner: no slack in $report"
    fi
    echo "flow: $corner corner, setup slack $corner_setup ns, hold slack $corner_hold ns" >&2
    setup=$(awk -v a="$setup" -v b="$corner_setup" 'BEGIN {print (a == "" || b + 0 < a + 0) ? b : a}')
    hold=$(awk -v a="$hold" -v b="$corner_hold" 'BEGIN {print (a == "" || b + 0 < a + 0) ? b : a}')
done

echo "flow: $drc routing DRC violations, $antenna antenna nets, $unrouted of $((routed + unrouted)) nets unrouted" >&2
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $((drc + antenna + unrouted))"
