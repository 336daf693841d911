# meisense review table

Each finding of the plan's design review (R1 to R13) and of the second review of the plan (S1), the test or
run of this project that answers it, and its state. "Schematic" means the figure comes from the transistor
schematics (no layout is drawn yet). Figures name the run that made them; see README.md for the table of results.

| # | finding (short) | answered by | state |
|---|---|---|---|
| R1 | the real calibration was judged by no row | locked row vg_error_cal on bench chan_cal (whole channel, transistor controller netlist, real SAR on the transistor DEC); vgerr reads the transistor DEC node with the RTL's bit rule (keep the trial bit when DEC is high) | STATE_R1 |
| R2 | trim at one drain voltage, then the span | bench vgerr trims at vd and measures at PWR 0.9, 1.2, 1.5 V; chan_cal calibrates at 1.2 V and measures over the span | STATE_R2 |
| R3 | DEC reader's crowbar current in conversion | CAL-gated long-channel reader in vgamp; chan_conv's idd_ua is the larger of a 50 % and a 100 % frame (row supply_current) | STATE_R3 |
| R4 | figures taken in the invalid frame | tools/gain.py leaves the first frame after DONE out and requires it to have no DRDY; test tests/test_gain.py::test_disturbed_first_frame_is_left_out | STATE_R4 |
| R5 | feedback device not off at PWR 1.5 V, VDD 1.62 V | vgamp output to VDD - 0.05 V; vgamp_dc prints the feedback device's current at VSG = 1.5 V - VOHmin | STATE_R5 |
| R6 | the error path could not stop the integrators | FSTOP in the controller and the comparator's latch; weak pull in the comparator; bench badin and the project rows badin_err, badin_hold | STATE_R6 |
| R7 | the bench's PWR network moved the sense current | PWR driven stiffly in every bench; VIN steps only inside RST; tools/gain.py takes currents as charge through zero-volt sources over each integration window | STATE_R7 |
| R8 | a hold transfer pulls the summing node below ground | class-AB integ_ota output; chan_conv prints vsum_min_v; project row vsum_min at ff_hot | STATE_R8 |
| R9 | integrator offsets reach the output | offset-storing reset in top/integrator.spice; integ_tran prints start_step_mv | STATE_R9 |
| R10 | trim range and LSB contradict each other | trimdac unit current from a replica of the input pair; trimdac_dc prints lsb_mv and range; vgerr prints os_mv and code | STATE_R10 |
| R11 | mirror matching against speed | mirror sized for tau <= 1 us at 1 % FS (mirror_dc prints tau_us); stretch project row conv_gain_spread (sigma of chan_conv gain over 3 mismatch samples at tt) | STATE_R11 |
| R12 | the whole-channel run would break CI's time | chan_cal and chan_conv are separate benches run side by side by signoff; CI's measured time is in the README | STATE_R12 |
| R13 | the model missed terms that the transistors have | the real-number model takes start step, hold-transfer gain and td from block runs | not built yet: the model is pending (signoff/pending: model) |
| S1 | after zero load a light load reads as zero in a valid frame, and the bench hides it | vgamp output clamp to about V(FB) + 0.2 V, so the loop restarts near the feedback device's turn-off; chan_conv steps 0 % to 3 % and holds it three frames; project row zero_step (first against third frame, max 0.1 % FS) | STATE_S1 |
