# meisense review table

Each finding of the plan's design review (R1 to R13), of the review of the first cut (F1 to F7), of the review of
the landed specification (F8 to F12), of the review of the next steps (N1 to N5: the 100 uA range) and the case of
the second review of the plan (S1: after zero load, a light load reads as zero in a frame marked valid, and a bench
that takes the current as charge hides it) and a finding of the project's own runs (P1), the test or run of this
project that answers it, and its state.
"Extracted core" means the figure comes from a bench in which vgamp and trimdac are their drawn layout extracted by
Magic and every other block is its schematic; "schematic" means a bench with no drawn cell; "model" means the
real-number model of model/ with the parameters of its own block runs at the corner. Figures name the run that made
them: "CI" is .ci/run on a fresh clone of the commit before the one that states these figures (2026-12-25, 12:41 to
14:03, commit eaf90d5; every figure equal to the run of 01:25 on commit a241455, and to the runs of 2026-12-24 19:58
and 23:04 but the flow's slacks and, by at most 0.0004, conv_gain_mismatch, conv_mismatch and three vg_error_cal
samples), which ran `signoff run` on signoff/meisense.toml and signoff/vgcore.toml; docs/datasheet.md has every row
at every corner, README.md the worst corner of each.

| # | finding (short) | answered by | state |
|---|---|---|---|
| R1 | the real calibration was judged by no row | locked row vg_error_cal on bench chan_cal (whole channel, real SAR on the transistor DEC, controller's netlist in d_cosim); vgerr reads the transistor DEC with the RTL's bit rule (benches/sar_search.spice); the planted fault inverted_sar_rule is caught by ctrl_tb, which runs the synthesised netlist around the real-number model's amplifier and trim (model/vgamp_rn.sv: both LSBs of the trim DAC, the CAL-only half unit), 78 cases | met: vg_error_cal -0.45 to +0.25 mV over 9 samples (chan_cal, extracted core, CI); the controller counted 52 cycles and the same codes as transistors (make chan-cal-transistor, before this round's vgamp bias change); the model's SAR ends at vgerr's codes at the three corners (model, CI); ctrl_tb 0 failures, 34 cases up, 37 down (78 cases, and 54 range cases: N3); inverted_sar_rule caught (CI) |
| R2 | trim at one drain voltage, then the span | vgerr trims at vd (0.9, 1.2, 1.5 V) and measures at PWR 0.9, 1.2, 1.5 V; chan_cal calibrates at 1.2 V and measures over the span. The first cut's vgerr searched at 1.2 V whatever vd was (docs/design-notes.md, Benches); mended | met: vg_error -0.51 to +0.41 mV, mean +- 3 sigma of 20 samples at each corner and vd (vgerr, extracted core, CI) |
| R3 | DEC reader's crowbar current in conversion | CAL-gated long-channel reader in vgamp; chan_conv's idd_ua is the larger of a 50 % and a 100 % frame (row supply_current). With the controller in d_cosim only its boundary cells draw supply current | met: supply_current 129.3 uA at tt (chan_conv, extracted core, CI) |
| R4 | figures taken in the invalid frame | tools/gain.py leaves the first frame after DONE out and requires it to have no DRDY; tests/test_gain.py::test_disturbed_first_frame_is_left_out | built and tested (tests/test_gain.py) |
| R5 | feedback device not off at PWR 1.5 V, VDD 1.62 V | vgamp output to VDD - 0.05 V; the feedback device L 1 W 120 (62 nA with its gate at VDD at ff, 125 C, 1.62 V, vgamp_dc); with the keep-alive the loop no longer needs the device off in conversion, so the row fb_off gave way to fb_zero and fb_zero_low_supply (F11) | answered by F11: fb_zero 1.93 uA or more at every corner and 1.96 uA at ff_hot, 1.62 V (vgerr, extracted core, CI); fb_off removed from the rows and from signoff/pending |
| R6 | the error path could not stop the integrators | FSTOP in the controller and the comparator's latch; weak pull in the comparator; bench badin and the project rows badin_err, badin_hold | met: badin at tt, ss_cold and ff_hot: ERR high in both bad frames, hold change at most 0.00005 % FS (extracted core, CI) |
| R7 | the bench's PWR network moved the sense current | PWR driven stiffly in every bench; VIN programmed by a replica of the sense device (vin_program) and stepped inside RST; tools/gain.py takes currents as charge through zero-volt sources over each integration window | built |
| R8 | a hold transfer pulls the summing node below ground | class-AB integ_ota output; hold switch that turns on over 55 to 95 ns; integ_tran starts with the transfer onto an empty hold capacitor; chan_conv prints vsum_min_v (project row vsum_min at ff_hot) | met: vsum_min 0.305 V at ff_hot in the whole channel (chan_conv, extracted core, CI; it was 0.145 V); the reset switch S2 (W 0.42 L 0.5) that finishes the offset-storing reset keeps SUM above 0.37 V (docs/design-notes.md, hold_settle) |
| R9 | integrator offsets reach the output | offset-storing reset in top/integrator.spice; integ_tran prints start_step_mv; the model's block run model_integ reads the start step on the full-scale ramp (ramp_mv) and the end residual at four levels | built; model_integ's ramp -2.0 mV at tt and -2.07 at ss_cold (schematic, model runs, 2026-12-24), +0.25 % of gain in the model; integ_tran start_step_mv -1.99 / -1.76 / -2.27 mV at tt / ss_cold / ff_hot (schematic, signoff sim, 2026-12-23); what the reset remembers of the previous frame is the project row integ_reset_memory, met: at most 0.00005 % FS (integ_reset, schematic, CI); hold_settle 0.0017 % FS at ss_cold (chan_conv, extracted core, CI); a transfer onto mid-scale, which hold_settle does not take, kept 0.90 % FS of the old value at ss_cold (the hold gate's minimum NMOS; docs/design-notes.md, Integrator): with the NMOS at W 2 the project rows hold_mid_down and hold_mid_up read at most 0.0007 % FS (hold_mid, schematic, CI) |
| R10 | trim range and LSB contradict each other | trimdac's replica at the pair's gm/ID (design review F2); project rows trim_lsb, trim_range_pos, trim_range_neg on trimdac_dc at every corner; vgerr prints os_mv and code | met at the three corners: trim_lsb 0.261 to 0.332 mV, ranges at least +8.33 / -8.11 mV (trimdac_dc, extracted core, CI); the replica step is now a poly ratio across VREF - VCM, so the passive crossings read 0.261 and 0.332 mV too (the step on one resistor had given 0.217 and 0.422; docs/design-notes.md, trimdac_dc at both crossings on the drawn core) |
| R11 | mirror matching against speed | mirror sized for tau <= 1 us at 1 % FS (project row mirror_tau); the keep-alive keeps 2 uA in the data mirror at zero sense current; `make spread` (the gain's spread over three chan_conv samples at tt) | mirror_tau 0.045 to 0.069 us at the channel's 1 % FS point, 0.1 uA and the 2 uA keep-alive (mirror_dc, schematic, CI; the mirror alone at 0.1 uA: 0.66 to 1.36 us, printed); the first cut's bench judged tau at 0.24 uA (docs/design-notes.md, mended); the ratio mismatch shows in conv_mismatch (F3) and in `make spread` (gain error sigma 1.36 %, zero-level sigma 0.75 % FS over three samples at tt (extracted core, 2026-12-23)) |
| R12 | the whole-channel run would break CI's time | controller in d_cosim, KLU (F7); CI's time printed by .ci/run and written in README.md | open: .ci/run on a fresh clone 4,719 s on 8 cores (2026-12-25, 12:41, CI; 3,180 s at 01:25, 3,888 s at 00:10, 3,103 s at 23:04, 3,100 s at 19:58), against the 30 minutes CI is kept to; the flow's floorplan (ORFS 452 to about 125 s) and vgcore beside meisense were taken, warm-started DC sweeps in vgerr tried and dropped (docs/design-notes.md, "CI's time, third round") |
| R13 | the model missed terms that the transistors have | the real-number model (model/, one module a block) takes from block runs at each corner the amplifier's offset and the trim's two LSBs (vgerr, trimdac_dc), the mirror's ratio against current (model_mirror), the integrator's capacitance, start step on the ramp, end residual, leak and hold transfer against voltage (model_integ), the comparator's delay and offset on the real ramp (comp_td) and the keep-alive's cancellation (keepalive_dc); benches/model.py compares its full-scale gain with model_gain's transistors (row model_agree) and prints its INL (row inl); planted fault narrow_oa_cascode | met: model_agree -0.020 / -0.015 / -0.007 % at tt / ss_cold / ff_hot (model against the whole channel on the extracted core, CI), the model's gain +0.60 / +0.49 / +0.75 % against +0.62 / +0.50 / +0.75 %; inl 0.008 / 0.019 / 0.005 % FS (model, CI); narrow_oa_cascode caught by inl (0.72 to 1.03 % FS, CI) |
| S1 | after zero load a light load reads as zero in a valid frame, and the bench hides it | chan_conv steps 0 % to 3 % right after the invalid frame and holds it three frames; project row zero_step (first frame against the third, and the third against the channel's own line, max 0.1 % FS); answered by the keep-alive (F1) | met: zero_step 0.0025 / 0.0014 / 0.019 % FS at tt / ss_cold / ff_hot (chan_conv, extracted core, CI; it was 5.8 % FS at tt at the first cut, 0.223 at ff_hot with the 0.5 uA keep-alive), judged at each frame's measured charge; the 2 uA keep-alive with its servo (F1) closed it at ff_hot |
| F1 | dead zone and copy error of the one-quadrant loop | bench sense stage of a PMIC's drop (benches/pmic_stage.spice, W 2: 34 mV at 10 uA, tt, PWR 1.2 V; the first cut's stage kept as pmic_stiff in vgloop); cells/keepalive.spice (2 uA into IN, its 1/10 copy into the data integrator with a servo that holds the copy's drain at V(IN); project row keepalive_cancel on keepalive_dc); the SAR residual centred by a CAL-only half LSB in trimdac; vgerr and chan_cal print the copy error at every point and fail a point resting on a rail; zero_step | met: main_tt 0.31 % FS (it was 3.05), main_corners 0.38 % FS worst (ff_hot; ss_cold read 0.97 before the hold gate's NMOS was widened), zero_step as S1 (chan_conv, extracted core, CI); keepalive_cancel -0.011 to +0.106 % FS (keepalive_dc, schematic, CI); vgerr copy error -1.02 to +1.60 % FS over the samples (extracted core, CI) |
| F2 | trim DAC scale and tracking | trimdac's replica at the pair's width and I*L/W on low-VT diodes, unit reference of 16 unit instances; trimdac_dc checks the replica's VDS and the unit current, and prints lsb_mv and both ranges | met at the three corners and the passive crossings, extracted core (R10) |
| F3 | the zero level rests on one mirror unit | bench chan_mm (calibration, then 0 %, 50 %, 100 % frames) with five fixed-seed mismatch samples at tt, project row conv_mismatch (mean + 3 sigma of err_pct_fs within 2 % FS); the zero channel now on long-channel reference units and a matched keep-alive (F8, F9) | met: conv_mismatch mean +- 3 sigma 0.08 to 0.66 % FS, per sample 0.28 to 0.51 % FS (chan_mm, extracted core, CI; 2.02 % FS in the landing before) |
| F4 | vgloop and noise ran at code 32 with VIN set for IN = PWR | vgloop and noise run the controller's search (benches/sar_search.spice) at their PWR; vgloop shifts each copy's VIN by its own error and fails a point whose sense current is more than 10 % off its target | built; vgloop prints the code it ran at (vg_pm 73.9 deg worst over 27 points, extracted core, CI, in both configurations) |
| F5 | vgamp's branch currents against their sizes | vgamp re-biased (docs/design-notes.md, vgamp); vgamp_dc checked every branch current on the schematic, and now checks each branch by the voltages across its devices, the folding sources' VSD and vgamp's supply, and fails a branch out of its region | mended but for margins: vgamp_dc checks the branches by the voltages across their devices and vgamp's supply (40 to 90 uA), since the extracted netlist keeps no device names; extracted core at 1.62 V (signoff sim, 2026-12-23): supply 51.5 / 49.4 / 55.2 uA, folding-source VSD 0.22 / 0.20 / 0.25 V (0.25 meant), A0 97.2 / 101.8 / 78.5 dB (80 dB meant); this round the VCP stack's sink W 2 L 4 and resistor L 190 (docs/design-notes.md): folding-source VSD 0.22 / 0.24 / 0.20 V, A0 97.9 / 105.8 / 80.9 dB (schematic, signoff sim, 2026-12-24), at ff_hot, 1.62 V 0.20 V and 80.1 dB (vgamp_dc, extracted core, CI), and vgamp_dc passes at all six crossings (extracted core); branch currents on the schematic: class-AB halves 1.1 / 8.7 uA at ss_cold (6 / 6 meant) |
| F6 | noise | vgamp's load and cascodes resized from ngspice's per-device summary | stretch row noise missed (stretch): 12.2 to 16.3 nA, an estimate from .noise (noise, extracted core, CI; 40.6 nA at the first cut) |
| F7 | the whole-channel runs too slow for CI | controller in d_cosim (tools/v2spice.py --cosim, benches/ctrl_cosim.v), kit cells as transistors at the boundary, KLU; one set-up file (benches/chan_setup.spice); vgerr by altered sources; `make chan-cal-transistor` keeps the all-transistor controller run | open: CI 3,180 s (2026-12-25, 01:25; 3,888 s at 00:10 on a slower machine, 3,103 s at 23:04, 3,100 s at 19:58); chan_conv 744 to 768 s of wall time a corner in one ngspice thread beside seven other runs (reltol 1e-4, needed for the gain); vgerr about 32 to 40 s a run alone, every one of its 19 operating points a cold start through gmin stepping (the keep-alive holds ngspice off a warm start, docs/design-notes.md); d_cosim and transistor controller agreed before the settling slot (cal_cycles 52) |
| F8 | the full-scale gain misses its row on about one part in ten over mismatch | data mirror of 11 pairs whose output pair the controller rotates every cycle (DEM), reference mirror of long-channel 4-stack units on its own cascode bias VCNR (docs/design-notes.md, accuracy over mismatch); DC bench mirror_mm (mirrors, bias and keep-alive) with project row mm_ratio (3 sigma of 20 samples within 1 % at every corner); locked row conv_gain_mismatch on chan_mm | met: conv_gain_mismatch mean +- 3 sigma +0.001 to +0.98 % (chan_mm, five samples at tt, extracted core, CI); mm_ratio 3 sigma bounds -0.41 to +0.48 / -0.56 to +0.57 / -0.22 to +0.44 % at tt / ss_cold / ff_hot (mirror_mm, schematic, CI); chan_mm's five samples -> gain error +0.24 to +0.66 % (extracted core, CI), where the landing before had -2.22 % |
| F9 | the zero level carries 0.74 % FS of mismatch that nothing calibrates | keep-alive units of two hvt W 20 L 20 with a W 10 L 1 drain device (800 um2 a unit), the zero channel's OB on the long-channel reference units; project row mm_zero (3 sigma of 20 samples within 0.75 % FS at every corner); conv_mismatch on chan_mm | met: conv_mismatch mean +- 3 sigma 0.08 to 0.66 % FS (chan_mm, extracted core, CI; 2.02 before); mm_zero 3 sigma bounds -0.37 to +0.37 / -0.45 to +0.43 / -0.30 to +0.32 % FS (mirror_mm, schematic, CI); keepalive_dc's 20-sample sigma of 10 IKC - IKA 0.047 / 0.090 / 0.041 % FS (schematic, signoff sim); the wrong header of cells/keepalive.spice is gone with the old design |
| F10 | the keep-alive's servo runs out of range at the low-supply hot crossing | two-stage servo and an lvt W 12 L 3 copy cascode with positive VSG at every corner; keepalive_cancel gets the point ff_hot at VDD 1.62 V (project row keepalive_cancel_low_supply); keepalive_dc and mirror_mm added to make crossings | met: keepalive_cancel -0.0001 / -0.0002 / -0.0028 % FS, keepalive_cancel_low_supply -0.0031 % FS at ff_hot, 1.62 V (keepalive_dc, schematic, CI; 0.859 % FS at the crossing before); `make crossings` on the new blocks (2026-12-24, 18:13, nominal sample): keepalive_cancel -0.0031 to -0.0001 % FS at the six crossings, every row of the crossing benches met (table in docs/design-notes.md) |
| F11 | fb_off tests a state that the channel no longer reaches | fb_off removed; project rows fb_zero (the lowest feedback current at 0 % FS over the PWR span after the controller's search, at least 1 uA, three corners) and fb_zero_low_supply (ff_hot at VDD 1.62 V, fb_off's crossing), both on vgerr | met: fb_zero 1.99 / 1.93 / 2.03 uA at tt / ss_cold / ff_hot, fb_zero_low_supply 1.96 uA at ff_hot, 1.62 V (vgerr, extracted core, CI); the device is held off only by the switch to VDD in CAL and the release window (F12), never by the amplifier's output; no whole-channel run at the crossing was made |
| F12 | the release from calibration pulls the sense drain far under PWR | ACAL, CAL with a delayed falling edge, holds the feedback gate at VDD for 0.8 to 2 us after CAL falls while two switches drive the amplifier's output to VDD, so the loop closes from off (cells/vgamp.spice, drawn in layout/vgcore.py); project row release_depth (chan_conv.release_mv, the lowest V(IN) - V(PWR) in the 10 us after DONE, at least -50 mV at every corner) | met: release_mv -1.07 / -1.02 / -0.95 mV at tt / ss_cold / ff_hot, sense current at most 1.1 to 1.7 uA (chan_conv, extracted core, CI; it was -581 / -459 / -634 mV and 357 / 298 / 305 uA); vgcore DRC clean and LVS matched with the window's devices (CI) |
| N1 | the feedback device cannot carry the high range | the bank of nine more devices of its size, gates at VDD in the low range and in CAL, switched by ARANGE; r100_vg_pm and r100_vg_error | open: not built (signoff/pending: range_front_end, r100_vg_pm, r100_vg_error) |
| N2 | a 2 uA keep-alive is too slow and too small for the high range | 20 uA of keep-alive units behind a series switch in the low range, the copy staying 0.2 uA; zero_step and keepalive_cancel at range_ua = 100 | open: not built (signoff/pending: range_front_end) |
| N3 | the range-change rule flags the wrong frame | rtl/meisense_ctrl.sv: RANGE through a two-flop synchroniser, compared at every cycle with the applied range ARANGE; a frame that differs in cycles 0-16 has no HS and no DRDY, nor has the next, in whose first RST cycle ARANGE changes; a change in calibration is applied with DONE. ctrl_tb's 54 range cases (a change in each cycle of a frame, around DONE and in calibration, toggling, both directions; HS, DRDY and ARANGE at every cycle); ctrl_reset checks ARANGE with RANGE at 0, 1 and unknown; planted fault range_unsynchronised (ARANGE taken from the pin) caught by ctrl_bench. The whole-channel bench that changes RANGE is not built | the controller's part met: ctrl_tb 0 failures in 78 + 54 cases, ctrl_reset 0 unknown outputs, range_unsynchronised caught (CI); the whole-channel bench open (signoff/pending: range_change_bench) |
| N4 | the accuracy table did not add up | the plan's table lists the nominal gain's and zero's terms with their own budgets; conv_gain_mismatch and conv_mismatch (chan_mm, five samples at tt) judge the sum | met: conv_gain_mismatch mean +- 3 sigma +0.001 to +0.98 %, conv_mismatch 0.08 to 0.66 % FS (chan_mm, extracted core, CI) |
| N5 | the new rows would not fit CI's 30 minutes | r100_vg_error on five samples (locked); the high range's runs beside the low range's; CI's time printed by every run | open: CI takes over 50 minutes without the high range (R12) |
| P1 | the loop's rows hold only for stages like the benches' | datasheet, operating conditions; no bench runs a larger drop | stated: a 200 mV stage gives vg_pm 54.3 deg at 1 % FS, tt, PWR 0.9 V (outside CI) |
