# meisense review table

Each finding of the plan's design review (R1 to R13) and the case of the second review of the plan (S1: after
zero load, a light load reads as zero in a frame marked valid, and a bench that takes the current as charge hides
it), the test or run of this project that answers it, and its state. "Schematic" means the figure comes from the transistor
schematics (no layout is drawn yet). Figures name the run that made them; see README.md for the table of results.

| # | finding (short) | answered by | state |
|---|---|---|---|
| R1 | the real calibration was judged by no row | locked row vg_error_cal on bench chan_cal (whole channel, transistor controller netlist, real SAR on the transistor DEC); vgerr reads the transistor DEC node with the RTL's bit rule (keep the trial bit when DEC is high) | met: chan_cal (schematic, CI run of 2026-12-22, 8 of 9 samples): vg_err_mv +0.44 to +0.70 mV, -0.41 to -0.43 at ff_hot; cal_cycles 52 (53 in one ff_hot sample) |
| R2 | trim at one drain voltage, then the span | bench vgerr trims at vd and measures at PWR 0.9, 1.2, 1.5 V; chan_cal calibrates at 1.2 V and measures over the span | met: vg_error (vgerr, 20 samples, CI run): mean +- 3 sigma within -0.94 to +0.79 mV over corners and vd; chan_cal over the span as above |
| R3 | DEC reader's crowbar current in conversion | CAL-gated long-channel reader in vgamp; chan_conv's idd_ua is the larger of a 50 % and a 100 % frame (row supply_current) | met: supply_current 127 uA at tt (chan_conv, sim, the larger of the 50 % and a 100 % frame) |
| R4 | figures taken in the invalid frame | tools/gain.py leaves the first frame after DONE out and requires it to have no DRDY; test tests/test_gain.py::test_disturbed_first_frame_is_left_out | built and tested (tests/test_gain.py) |
| R5 | feedback device not off at PWR 1.5 V, VDD 1.62 V | vgamp output to VDD - 0.05 V; vgamp_dc prints the feedback device's current at VSG = 1.5 V - VOHmin | open: output reaches VDD (vgamp_dc voh), but the low-VT feedback device leaks far more than 10 nA at ff, 125 C, 1.62 V; project row fb_off pending with its figure; analysis in docs/design-notes.md |
| R6 | the error path could not stop the integrators | FSTOP in the controller and the comparator's latch; weak pull in the comparator; bench badin and the project rows badin_err, badin_hold | met: badin (sim) at tt, ss_cold and ff_hot: ERR high in both bad frames, hold change 0.003, 0.00005 and 0.30 % FS |
| R7 | the bench's PWR network moved the sense current | PWR driven stiffly in every bench; VIN steps only inside RST; tools/gain.py takes currents as charge through zero-volt sources over each integration window | built; the bench programs VIN through a replica of the sense device (vin_program) and steps it inside RST |
| R8 | a hold transfer pulls the summing node below ground | class-AB integ_ota output; chan_conv prints vsum_min_v; project row vsum_min at ff_hot | missed in the whole channel: vsum_min 0.145 V at ff_hot (chan_conv, sim; integ_tran alone 0.18 V); pending |
| R9 | integrator offsets reach the output | offset-storing reset in top/integrator.spice; integ_tran prints start_step_mv | built; integ_tran start0_step_mv 0.13 mV tt, 0.09 ss_cold, 0.20 ff_hot (schematic, reset alone) |
| R10 | trim range and LSB contradict each other | trimdac unit current from a replica of the input pair; trimdac_dc prints lsb_mv and range; vgerr prints os_mv and code | met: chan_cal (schematic, CI run of 2026-12-22, 8 of 9 samples): vg_err_mv +0.44 to +0.70 mV, -0.41 to -0.43 at ff_hot; cal_cycles 52 (53 in one ff_hot sample)0 |
| R11 | mirror matching against speed | mirror sized for tau <= 1 us at 1 % FS (mirror_dc prints tau_us); stretch project row conv_gain_spread (sigma of chan_conv gain over 3 mismatch samples at tt) | met: chan_cal (schematic, CI run of 2026-12-22, 8 of 9 samples): vg_err_mv +0.44 to +0.70 mV, -0.41 to -0.43 at ff_hot; cal_cycles 52 (53 in one ff_hot sample)1 |
| R12 | the whole-channel run would break CI's time | chan_cal and chan_conv are separate benches run side by side by signoff; CI's measured time is in the README | open: chan_cal and chan_conv run side by side, but chan_conv is about 50 minutes of CPU and a whole signoff run is estimated at 100 minutes (README) |
| R13 | the model missed terms that the transistors have | the real-number model takes start step, hold-transfer gain and td from block runs | not built yet: the model is pending (signoff/pending: model) |
| S1 | after zero load a light load reads as zero in a valid frame, and the bench hides it | chan_conv steps 0 % to 3 % right after the invalid frame and holds it three frames; project row zero_step (first frame against the third, max 0.1 % FS); a clamp in vgamp was the first fix | still open (listed), and confirmed in the whole channel: zero_step 5.8 % FS at tt, 4.8 ss_cold, 5.0 ff_hot (chan_conv, sim); at tt the 3 % and 1 % frames carry no sense current at all, and the first 100 % frame after them reads 3.05 % FS low (main_tt missed). The clamp that fixed it at tt held the feedback device on at ff_hot and was removed |
