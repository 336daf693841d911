#!/usr/bin/env bash
# ctrl_tb: self-checking bench of the calibration controller around the model (tests/logic/ctrl_tb.sv).
# Icarus runs the synthesised netlist build/ctrl/meisense_ctrl.v (sky130_fd_sc_hd cells through the kit's
# functional Verilog models, unit delay in the flip-flops) around the real-number model's amplifier (model/vgamp_rn.sv)
# and tests/logic/comp_stop.sv.
# Prints failures, cases_up, cases_down (and cases_mid, cases, done_cycles_max) as `name = number`.
# Exits non-zero, printing no figure, when a tool or file is missing or the simulation does not finish.
set -u
fail() { echo "ctrl_tb: $*" >&2; exit 1; }

cd "$(dirname "$0")/.." || fail "no project root"
out=${SIGNOFF_DIR:-build/logic/ctrl_tb}
mkdir -p "$out" build || fail "cannot make $out"
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for tool in iverilog vvp make yosys flock; do command -v $tool >/dev/null || fail "$tool not found"; done
for f in "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" model/vgamp_rn.sv tests/logic/comp_stop.sv \
         tests/logic/ctrl_tb.sv rtl/meisense_ctrl.sv; do
    [ -s "$f" ] || fail "missing $f"
done

# The netlist, remade if the RTL is newer (one writer at a time: ctrl_reset may run beside this bench).
flock build/.ctrl.lock make -s build/ctrl/meisense_ctrl.v || fail "synthesis (make build/ctrl/meisense_ctrl.v) failed"
[ -s build/ctrl/meisense_ctrl.v ] || fail "missing build/ctrl/meisense_ctrl.v"

iverilog -g2012 -DFUNCTIONAL '-DUNIT_DELAY=#1' -s ctrl_tb -o "$out/ctrl_tb.vvp" \
    model/vgamp_rn.sv tests/logic/comp_stop.sv tests/logic/ctrl_tb.sv build/ctrl/meisense_ctrl.v \
    "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" > "$out/compile.log" 2>&1 \
    || { cat "$out/compile.log" >&2; fail "iverilog failed"; }
vvp -n "$out/ctrl_tb.vvp" > "$out/run.log" 2> "$out/failures.log" || fail "vvp failed (see $out/run.log)"
head -n 40 "$out/failures.log" >&2
grep -qx 'ctrl_tb complete' "$out/run.log" || fail "the bench did not finish (see $out/run.log, $out/failures.log)"
for name in failures cases_up cases_down; do
    grep -q "^$name = [0-9][0-9]*\$" "$out/run.log" || fail "no figure $name"
done
grep -E '^[a-z_]+ = [0-9]+$' "$out/run.log"
