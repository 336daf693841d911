* chan_cal: the whole meisense channel, analog blocks on transistors, its controller's netlist in d_cosim: power-up, EN, the real
* calibration (SAR on the transistor DEC) at PWR = 1.2 V, then PWR over the span and the sense current from
* 1 % to 100 % of full scale. Prints cal_cycles (EN to DONE, in 2 MHz cycles), code (the trim code that the
* controller holds), vg_err_mv (the signed V(IN) - V(PWR) of largest magnitude over the nine points) and
* copy_pct_fs (the signed copy error of largest magnitude, in % FS: the sense current less the current that the
* same sense device carries with its drain at PWR, Isense (1 - (VIN - PWR) / (VIN - IN)), over 10 uA; VIN is set
* for the target with IN = PWR and not moved). A point where the loop rests on a rail (the feedback gate within 50 mV of a
* rail) is an error and voids the run. The controller runs in d_cosim (build/ctrl/meisense_ctrl_cosim.spice);
* benches/chan_cal_tr.spice is the same deck with the controller as kit-cell transistors (make chan-cal-transistor).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/ctrl/meisense_ctrl_cosim.spice
.include chan_cal_run.spice
.end
