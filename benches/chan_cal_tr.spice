* chan_cal_tr: chan_cal with the controller as kit-cell transistors (build/ctrl/meisense_ctrl.spice), outside CI
* (make chan-cal-transistor): its cal_cycles and code must equal those of chan_cal, which runs the same netlist in
* d_cosim. The transistor flip-flops need gear integration and a fine tolerance to count right.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/ctrl/meisense_ctrl.spice
.include chan_cal_run.spice
.option method=gear reltol=1e-4
.end
