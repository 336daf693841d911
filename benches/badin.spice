* badin: the whole meisense channel with bad inputs (design review R6). After calibration and a valid
* 50 % frame, IREF is removed for one frame, then restored with VREF at VDD - 0.1 V, above the integrators'
* swing (VDD - 0.25 V), for another. Neither frame may stop on its own: the controller's FSTOP must set the
* latch, ERR must rise, and neither frame may copy anything onto the hold. Prints err_flag (1 if ERR is high
* at the end of each bad frame) and hold_change_pct_fs (change of HOLDP - HOLDN from the valid frame's DRDY
* to the end of the second bad frame, in % of the 0.8 V full scale).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/ctrl/meisense_ctrl_cosim.spice
.include chan_setup.spice

.param vdd=1.8 tr=2n
* frame k starts at tf0 + k * tfr (see chan_conv); frame 1 is valid, frames 2 and 3 are bad
.param tf0=32.25u tfr=10u

vpwr pwr 0 pwl(0 0 1u 1.2)
* 50 % of full scale from the start
vtgt tgt 0 pwl(0 0 1u 0 2u 5)

* IREF: 10 uA, removed 0.25 us into frame 2 (inside RST), restored 0.25 us into frame 3
iiref vb iref_s pwl(0 0 1u 10u {tf0+2*tfr+0.25u} 10u {tf0+2*tfr+0.25u+tr} 0 {tf0+3*tfr+0.25u} 0 {tf0+3*tfr+0.25u+tr} 10u)
* VREF: 1.2 V, then VDD - 0.1 V from 0.25 us into frame 3
vvref vref_s 0 pwl(0 0 1u 1.2 {tf0+3*tfr+0.25u} 1.2 {tf0+3*tfr+0.25u+tr} {vdd-0.1})

.save v(vdd) v(done) v(holdp) v(holdn) v(err) v(drdy) v(xch.stop)

.control
tran 1n 72.5u 0 20n
* the valid frame's result, in its DRDY cycle (cycle 19 of frame 1)
meas tran h1p find v(holdp) at=52.0u
meas tran h1n find v(holdn) at=52.0u
* ERR at the end of each bad frame, and the hold at the end of the second
meas tran e2 find v(err) at=62.1u
meas tran e3 find v(err) at=72.1u
meas tran h3p find v(holdp) at=72.1u
meas tran h3n find v(holdn) at=72.1u
let half = v(vdd)[length(v(vdd))-1] / 2
let err_flag = (e2 gt half) * (e3 gt half)
let hold_change_pct_fs = 100 * abs((h3p - h3n) - (h1p - h1n)) / 0.8
print err_flag
print hold_change_pct_fs
.endc
.end
