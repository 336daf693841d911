#!/usr/bin/env bash
# flow: the controller through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform sky130hd), then a
# report on the final database at the slow and the fast Liberty, one openroad session each, with the committed
# SDC (flow/constraint.sdc: 2 MHz, 5 % derate) and the flow's extracted parasitics (6_final.spef).
# Prints violations (routing DRC + antenna), setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns,
# hold_slack_fast_ns (and the parts of violations). Exits non-zero, printing no figure, when a tool or file is
# missing, the flow fails or a report can't be read. Work and logs: build/flow/ (never inside $FLOW_HOME).
set -u
fail() { echo "flow: $*" >&2; exit 1; }

cd "$(dirname "$0")/.." || fail "no project root"
root=$(pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad nproc; do command -v $tool >/dev/null || fail "$tool not found"; done
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for f in "$FLOW_HOME/Makefile" flow/config.mk flow/constraint.sdc rtl/meisense_ctrl.sv \
         "$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib" "$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"; do
    [ -s "$f" ] || fail "missing $f"
done

work=build/flow/work
rm -rf "$work" && mkdir -p "$work" || fail "cannot make $work"
cores=$(nproc); [ "$cores" -gt 2 ] && cores=2
log=build/flow/flow.log
start=$(date +%s)
( cd "$work" && TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
      NUM_CORES=$cores finish ) > "$log" 2>&1 || { tail -n 30 "$log" >&2; fail "the flow failed (see $log)"; }
echo "flow: ORFS took $(( $(date +%s) - start )) s" >&2

res=$work/results/sky130hd/meisense_ctrl/base
logs=$work/logs/sky130hd/meisense_ctrl/base
for f in "$res/6_final.odb" "$res/6_final.spef" "$logs/5_2_route.log"; do [ -s "$f" ] || fail "missing $f"; done

# Routing DRC: the detailed router's last count on the routed design, and the entries of its report.
drc_log=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc_log" ] || fail "no violation count in $logs/5_2_route.log"
rpt=$work/reports/sky130hd/meisense_ctrl/base/5_route_drc.rpt
[ -f "$rpt" ] || fail "missing $rpt"
drc_rpt=$(grep -c 'violation type' "$rpt")
drc=$(( drc_log > drc_rpt ? drc_log : drc_rpt ))

# Timing (and antennas) on the final database, one Liberty a session, as sign-off times it.
declare -A fig=()
for corner in slow fast; do
    case $corner in
        slow) l=$lib/sky130_fd_sc_hd__ss_n40C_1v60.lib;;
        fast) l=$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib;;
    esac
    cat > build/flow/report_$corner.tcl <<TCL
read_db $res/6_final.odb
read_liberty $l
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
read_spef $res/6_final.spef
puts "BEGIN check_setup"
check_setup -verbose
puts "END check_setup"
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -violators
puts "figure setup [format %.3f [sta::worst_slack -max]]"
puts "figure hold [format %.3f [sta::worst_slack -min]]"
puts "figure antenna [check_antennas -verbose]"
TCL
    openroad -no_init -no_splash -exit build/flow/report_$corner.tcl > build/flow/report_$corner.log 2>&1 \
        || { tail -n 20 build/flow/report_$corner.log >&2; fail "openroad report failed at $corner"; }
    # Every endpoint constrained, no loop, no unclocked register: check_setup prints nothing.
    if sed -n '/^BEGIN check_setup/,/^END check_setup/p' build/flow/report_$corner.log | grep -v 'check_setup' | grep -q .; then
        sed -n '/^BEGIN check_setup/,/^END check_setup/p' build/flow/report_$corner.log >&2
        fail "check_setup is not clean at $corner"
    fi
    for item in setup hold antenna; do
        v=$(sed -n "s/^figure $item \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" build/flow/report_$corner.log)
        [ -n "$v" ] || fail "no $item figure at $corner (see build/flow/report_$corner.log)"
        awk -v v="$v" 'BEGIN { exit !(v < 1e6) }' || fail "$item slack at $corner is $v: nothing timed?"
        fig[${item}_$corner]=$v
    done
done
[ "${fig[antenna_slow]}" = "${fig[antenna_fast]}" ] || fail "antenna counts differ between sessions"

echo "violations = $(( drc + fig[antenna_slow] ))"
echo "drc_violations = $drc"
echo "antenna_violations = ${fig[antenna_slow]}"
echo "setup_slack_slow_ns = ${fig[setup_slow]}"
echo "hold_slack_slow_ns = ${fig[hold_slow]}"
echo "setup_slack_fast_ns = ${fig[setup_fast]}"
echo "hold_slack_fast_ns = ${fig[hold_fast]}"
