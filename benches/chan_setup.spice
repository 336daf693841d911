* chan_setup: the whole-channel set-up that chan_conv, chan_cal and badin share (included by each deck, after the
* controller's netlist: build/ctrl/meisense_ctrl_cosim.spice for d_cosim, or build/ctrl/meisense_ctrl.spice for the
* all-transistor run). Each deck defines its own PWR source (vpwr, node pwr), sense-current target (vtgt, node tgt,
* volts = uA), IREF source (iiref into node iref_s) and VREF source (vvref, node vref_s), and params vdd and tr.
* Clock: 2 MHz, first rising edge at 0.25 us; EN rises at 2 us.
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include ../cells/mirror.spice
.include ../cells/integ_ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../cells/keepalive.spice
.include ../top/integrator.spice
.include ../top/meisense.spice
.include pmic_stage.spice

* ---- supplies: the channel's VDD alone is measured (bench sources are separate) ----
vddch vdd 0 pwl(0 0 1u {vdd})
* sense stage: VIN programmed for the target by a replica of the sense device (pmic_stage.spice)
xvp tgt pwr vin vin_program
xpmic vin pwr in_s pmic_stage
* zero-volt source: the sense current's charge is measured here
vsense in_s in 0

* ---- bench reference sources through real source impedances ----
* IREF: a current source on a 3.3 V bench rail, with 20 Mohm of output resistance
vbench vb 0 3.3
riref iref_s 0 20meg
viref iref_s iref 0
rvref vref_s vref 1k
vvcm vcm_s 0 pwl(0 0 1u 0.4)
rvcm vcm_s vcm 100

* ---- clock and enable with real edges, through 100 ohm and 1 kohm ----
vclk clk_s 0 pulse(0 {vdd} 0.25u {tr} {tr} {0.25u-tr} 0.5u)
rclk clk_s clk 100
ven en_s 0 pwl(0 0 2u 0 {2u+tr} {vdd})
ren en_s en 1k
* RANGE low: the 10 uA range (the benches refuse range_ua = 100 until the high range is built)
vrange range_s 0 0
rrange range_s range 1k

* ---- the channel ----
xch vdd 0 in pwr iref vref vcm clk en range holdp holdn done drdy err meisense
* next stage on each held output: an nfet gate (4 um / 1 um) and 50 fF
xlp 0 holdp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln 0 holdn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clp holdp 0 50f
cln holdn 0 50f
* logic outputs: each drives a kit inverter input
xod done 0 0 vdd vdd done_b sky130_fd_sc_hd__inv_1
xor drdy 0 0 vdd vdd drdy_b sky130_fd_sc_hd__inv_1
xoe err 0 0 vdd vdd err_b sky130_fd_sc_hd__inv_1

* Each deck's transient is `tran 1n TSTOP 0 20n` (chan_conv: 5 ns, for its settling figures, at the same cost):
* a 20 ns largest step, and a first step of 0.1 ns, so that the
* controller's first outputs (1 ns after time 0) fall inside an accepted step; with `tran 20n` the first step was
* 2 ns, a step rejected at ff_hot went back to 1.75 ns after Icarus had reached 2 ns, and d_cosim's shim printed
* "Error: time reversal". KLU for the sparse whole-channel matrix; reltol 1e-4: with the default 1e-3 the
* full-scale gain read 0.3 % low at tt (0.28 % against 0.57 %, where trapezoidal and gear agree at 1e-4;
* docs/design-notes.md).
.option reltol=1e-4 klu
