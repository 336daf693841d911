#!/usr/bin/env bash
# ctrl_reset: reset test of the synthesised controller (tests/logic/ctrl_reset_tb.sv) in Icarus.
# build/ctrl/meisense_ctrl.v runs twice: on the kit's full Verilog models (timing-check views, no unit delay) and
# on its functional models with zero delay (-DFUNCTIONAL, UNIT_DELAY empty). Neither gives a flip-flop an initial
# value, so every flop starts unknown. Prints unknown_outputs: outputs that were x, z or off their reset value in
# either run (the list goes to stderr). Exits non-zero, printing no figure, when a tool or file is missing or a
# run does not finish.
set -u
fail() { echo "ctrl_reset: $*" >&2; exit 1; }

cd "$(dirname "$0")/.." || fail "no project root"
out=${SIGNOFF_DIR:-build/logic/ctrl_reset}
mkdir -p "$out" build || fail "cannot make $out"
kit=${PDK_ROOT:?PDK_ROOT is not set}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for tool in iverilog vvp make yosys flock; do command -v $tool >/dev/null || fail "$tool not found"; done
for f in "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" tests/logic/ctrl_reset_tb.sv rtl/meisense_ctrl.sv; do
    [ -s "$f" ] || fail "missing $f"
done

flock build/.ctrl.lock make -s build/ctrl/meisense_ctrl.v || fail "synthesis (make build/ctrl/meisense_ctrl.v) failed"
[ -s build/ctrl/meisense_ctrl.v ] || fail "missing build/ctrl/meisense_ctrl.v"

# The same output can be off in both runs: count each output once.
declare -A off=()
for view in full functional; do
    defs=()
    [ $view = functional ] && defs=(-DFUNCTIONAL -DUNIT_DELAY=)
    iverilog -g2012 "${defs[@]}" -s ctrl_reset_tb -o "$out/ctrl_reset_$view.vvp" \
        tests/logic/ctrl_reset_tb.sv build/ctrl/meisense_ctrl.v "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" \
        > "$out/compile_$view.log" 2>&1 || { cat "$out/compile_$view.log" >&2; fail "iverilog failed ($view models)"; }
    vvp -n "$out/ctrl_reset_$view.vvp" > "$out/run_$view.log" 2> "$out/off_$view.log" \
        || fail "vvp failed ($view models, see $out/run_$view.log)"
    grep -qx 'ctrl_reset complete' "$out/run_$view.log" || fail "the $view run did not finish"
    grep -q '^unknown_outputs = [0-9][0-9]*$' "$out/run_$view.log" || fail "no figure from the $view run"
    while read -r line; do
        echo "$line [$view models]" >&2
        name=$(sed -n 's/^ctrl_reset: \([A-Z_0-9]*\) is .*/\1/p' <<< "$line")
        [ -n "$name" ] && off[$name]=1
    done < "$out/off_$view.log"
    n=$(sed -n 's/^unknown_outputs = //p' "$out/run_$view.log")
    [ "$n" -le "${#off[@]}" ] || fail "the $view run counts $n outputs off but lists fewer"
done
echo "unknown_outputs = ${#off[@]}"
