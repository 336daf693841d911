* chan_cal: the whole meisense channel on transistors with its controller: power-up, EN, the real
* calibration (SAR on the transistor DEC) at PWR = 1.2 V, then PWR over the span and the sense current from
* 1 % to 100 % of full scale. Prints cal_cycles (EN to DONE, in 2 MHz cycles), code (the trim code that the
* controller holds) and vg_err_mv (the signed V(IN) - V(PWR) of largest magnitude over the nine points).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include ../cells/mirror.spice
.include ../cells/integ_ota.spice
.include ../cells/comparator.spice
.include ../cells/bias.spice
.include ../top/integrator.spice
.include ../build/ctrl/meisense_ctrl.spice
.include ../top/meisense.spice
.include pmic_stage.spice

.param vdd=1.8 tr=2n
* after DONE (about 27.3 us) nine points of 3 us each: PWR 1.2, 0.9, 1.5 V, each at 1 %, 10 %, 100 % FS
.param ta=29u tp=3u

vddch vdd 0 pwl(0 0 1u {vdd})
* PWR stiff; calibration at 1.2 V, then 1.2, 0.9, 1.5 V
vpwr pwr 0 pwl(0 0 1u 1.2 {ta+3*tp} 1.2 {ta+3*tp+tr} 0.9 {ta+6*tp} 0.9 {ta+6*tp+tr} 1.5)
* target sense current in uA: 0 during calibration, then 1 %, 10 %, 100 % of 10 uA at each PWR
vtgt tgt 0 pwl(0 0 {ta} 0 {ta+tr} 0.1 {ta+tp} 0.1 {ta+tp+tr} 1 {ta+2*tp} 1 {ta+2*tp+tr} 10
+ {ta+3*tp} 10 {ta+3*tp+tr} 0.1 {ta+4*tp} 0.1 {ta+4*tp+tr} 1 {ta+5*tp} 1 {ta+5*tp+tr} 10
+ {ta+6*tp} 10 {ta+6*tp+tr} 0.1 {ta+7*tp} 0.1 {ta+7*tp+tr} 1 {ta+8*tp} 1 {ta+8*tp+tr} 10)
xvp tgt pwr vin vin_program
xpmic vin pwr in_s pmic_stage
vsense in_s in 0

vbench vb 0 3.3
iiref vb iref_s pwl(0 0 1u 10u)
riref iref_s 0 20meg
viref iref_s iref 0
vvref vref_s 0 pwl(0 0 1u 1.2)
rvref vref_s vref 1k
vvcm vcm_s 0 pwl(0 0 1u 0.4)
rvcm vcm_s vcm 100
vclk clk_s 0 pulse(0 {vdd} 0.25u {tr} {tr} {0.25u-tr} 0.5u)
rclk clk_s clk 100
ven en_s 0 pwl(0 0 2u 0 {2u+tr} {vdd})
ren en_s en 1k

xch vdd 0 in pwr iref vref vcm clk en holdp holdn done drdy err meisense
xlp 0 holdp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xln 0 holdn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clp holdp 0 50f
cln holdn 0 50f
xod done 0 0 vdd vdd done_b sky130_fd_sc_hd__inv_1
xor drdy 0 0 vdd vdd drdy_b sky130_fd_sc_hd__inv_1
xoe err 0 0 vdd vdd err_b sky130_fd_sc_hd__inv_1


.option method=gear reltol=1e-4
.save v(vdd) v(done) v(in) v(pwr) v(en) v(xch.trim_0) v(xch.trim_1) v(xch.trim_2) v(xch.trim_3) v(xch.trim_4) v(xch.trim_5)

.control
tran 20n 56u
meas tran t_en when v(en)=0.9 rise=1
meas tran t_done when v(done)=0.9 rise=1
let cal_cycles = ceil((t_done - t_en) / 0.5u)
print cal_cycles
* the trim code after DONE
let half = v(vdd)[length(v(vdd))-1] / 2
let code = 0
let code = code + 1 * (v(xch.trim_0)[length(v(vdd))-1] gt half)
let code = code + 2 * (v(xch.trim_1)[length(v(vdd))-1] gt half)
let code = code + 4 * (v(xch.trim_2)[length(v(vdd))-1] gt half)
let code = code + 8 * (v(xch.trim_3)[length(v(vdd))-1] gt half)
let code = code + 16 * (v(xch.trim_4)[length(v(vdd))-1] gt half)
let code = code + 32 * (v(xch.trim_5)[length(v(vdd))-1] gt half)
print code
* virtual-ground error at the end of each 3 us point
let worst = 0
let k = 1
while k < 10
  let tk = 29u + k * 3u - 20n
  meas tran in_pt find v(in) at=$&tk
  meas tran pwr_pt find v(pwr) at=$&tk
  let e_pt = in_pt - pwr_pt
  if abs(e_pt) gt abs(worst)
    let worst = e_pt
  end
  let k = k + 1
end
let vg_err_mv = worst * 1000
print vg_err_mv
.endc
.end
