* chan_mm: a short conversion of the whole channel (analog blocks on transistors, the controller's netlist in
* d_cosim) for mismatch samples (design review F3: the zero level rests on one mirror unit): power-up, EN,
* calibration at PWR 1.2 V, the invalid frame, then frames at 0 %, 50 % and 100 % of full scale. tools/gain.py
* prints err_pct_fs (largest |held - ideal| over the three valid frames, ideal from the measured charges) and
* gain_err_pct (full-scale gain from the 0 % and 100 % frames).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/ctrl/meisense_ctrl_cosim.spice
.include chan_setup.spice

.param vdd=1.8 tr=2n
* frame k starts at tf0 + k * tfr (see chan_conv); the sense current steps 0.25 us into a frame, inside RST
.param tf0=32.25u tstep=0.25u tfr=10u
vpwr pwr 0 pwl(0 0 1u 1.2)
* levels 0, 0, 50, 100 % of 10 uA in frames 0 (the invalid frame) to 3
vtgt tgt 0 pwl(0 0 {tf0+2*tfr+tstep} 0 {tf0+2*tfr+tstep+tr} 5 {tf0+3*tfr+tstep} 5 {tf0+3*tfr+tstep+tr} 10)
iiref vb iref_s pwl(0 0 1u 10u)
vvref vref_s 0 pwl(0 0 1u 1.2)

.save v(vdd) v(done) v(drdy) v(holdp) v(holdn) v(vref) v(vcm) i(vsense) i(viref) i(vddch)
.save v(xch.rst) v(xch.stop) v(xch.hs) v(xch.xid.sum) v(xch.xir.sum) v(xch.xiz.sum)

.control
tran 1n 72.2u 0 20n
let rst = v(xch.rst)
let stop = v(xch.stop)
let hs = v(xch.hs)
let sumd = v(xch.xid.sum)
let sumr = v(xch.xir.sum)
let sumz = v(xch.xiz.sum)
write chan_mm.raw v(vdd) v(done) v(drdy) v(holdp) v(holdn) v(vref) v(vcm) i(vsense) i(viref) i(vddch) rst stop hs sumd sumr sumz
.endc
.end
