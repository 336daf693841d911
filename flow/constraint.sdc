# meisense_ctrl: timing constraints for the stock OpenROAD flow (flow/run_flow.sh) and its final report.
# One clock, CLK at 2 MHz. Every figure is in ns and pF (sky130_fd_sc_hd Liberty units).
current_design meisense_ctrl

set period 500.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# 5 % on-chip variation on every cell and net delay, early and late.
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Inputs: EN (enable, from the PMIC's sequencer), STOP (the comparator's latch), DEC (the virtual-ground
# amplifier's reader) and RANGE (the PMIC's range select) change with no relation to CLK; each goes through a
# two-flop synchroniser (EN as the asynchronous clear of the reset synchroniser). They come from the blocks beside
# the controller, so a 20 % budget (100 ns) of the period bounds their setup and recovery. Driven like a small
# inverter's output.
set async_inputs [get_ports {EN STOP DEC RANGE}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y $async_inputs
set_input_delay -clock clk -max [expr {0.2 * $period}] $async_inputs
set_input_delay -clock clk -min 0.0 $async_inputs
# Exception: these inputs are asynchronous to CLK, so no hold (or removal) relation to it exists; the max-delay
# bound above stays. Matches the paths from EN, STOP, DEC and RANGE to the first synchroniser stages only.
set_false_path -hold -from $async_inputs

# Outputs drive the analog switches, the trim DAC, the comparator latch and the range banks (a few gates and a short
# wire each):
# 20 fF, and 20 % of the period (100 ns) left to the analog side.
set_load 0.02 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_max_transition 1.5 [current_design]
