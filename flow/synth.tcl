# Synthesis of the meisense controller to sky130_fd_sc_hd (typical Liberty), for the whole-channel benches.
# Run by `make ctrl` as `yosys -c flow/synth.tcl`; tools/v2spice.py then writes the SPICE netlist of kit cells.
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : "build/ctrl"}]
read_slang rtl/meisense_ctrl.sv
hierarchy -check -top meisense_ctrl
synth -top meisense_ctrl -flatten
dfflibmap -liberty $lib -dont_use *lpflow*
abc -liberty $lib -dont_use *lpflow*
# What a clock tree and fanout repair would give: one clock buffer drives every flip-flop's CLK, and the
# reset synchroniser's last stage, which drives every RESET_B and SET_B, is the strongest flip-flop of its kind.
read_liberty -lib $lib
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dfrtp_1/w:CLK =sky130_fd_sc_hd__dfstp_1/w:CLK
clkbufmap -buf sky130_fd_sc_hd__clkbuf_8 X:A
select -set rstdrv w:rst_n %ci1:+\[Q\] t:sky130_fd_sc_hd__dfrtp_1 %i
chtype -set sky130_fd_sc_hd__dfrtp_4 @rstdrv
select -clear
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
setundef -zero
splitnets -ports -format _
opt_clean -purge
tee -o $out/synth_stat.txt stat -liberty $lib
write_verilog -noattr -noexpr $out/meisense_ctrl.v
