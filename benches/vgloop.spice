* vgloop: virtual-ground loop gain of vgamp + the bench PMIC stage, broken between SNS and FB by a
* voltage injection at the SNS gate (exact: SNS drives only gates), at PWR = vd and ifrac x 10 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include ../cells/mirror.spice
.include ../cells/bias.spice
.include pmic_stage.spice
.param vdd=1.8 vd=1.2 ifrac=1
vdd vdd 0 {vdd}
* bench PMIC stage: PWR driven stiffly; VIN from vin_program (a replica of the sense device carrying
* ifrac x 10 uA), so the sense current is set at every corner with no search
vpwr pwr 0 {vd}
vtgt tgt 0 {ifrac*10}
xvp tgt pwr vin vin_program
xp vin pwr in pmic_stage
* loop break: T = -v(in)/v(sns); DC 0, so the loop is closed for the operating point
vinj sns in dc 0 ac 1
* CAL low and code 32 (mid-scale) through 1 kohm
vcal cals 0 0
rcal cals cal 1k
vd5 d5s 0 {vdd}
rd0 0 d0 1k
rd1 0 d1 1k
rd2 0 d2 1k
rd3 0 d3 1k
rd4 0 d4 1k
rd5 d5s d5 1k
xvg sns in pwr out cal dec trp trn ib1 vdd 0 vgamp
xtr d0 d1 d2 d3 d4 d5 trp trn ib2 vdd 0 trimdac
xdl dec 0 0 vdd vdd decl sky130_fd_sc_hd__inv_1
* OUT: zero-volt ammeter, then the data mirror's input (cells/mirror.spice), OA and OB at 0.4 V (the
* integrators' summing nodes). VCN comes from the bias block, run from a reference mirror at IREF 10 uA as in
* the channel; the bias block's IBVG and IBTR outputs feed vgamp's and trimdac's IB pins (2 uA each), its
* other outputs feed diode-connected nfet W/L=2/2 (the other blocks' IB reference devices).
vmeas out outm 0
xmir outm moa mob vcn 0 mirror
vmoa moa 0 0.4
vmob mob 0 0.4
irf vdd gref 10u
rrf vdd gref 10meg
xref gref roa rob vcn 0 mirror
vroa roa 0 0.4
vrob rob 0 0.4
xbias gref vcn ib1 ib2 b3 b4 b5 b6 vdd 0 bias
xl3 b3 b3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 b4 b4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
let ifbu = i(vmeas)*1e6
let errm = (v(in) - v(pwr))*1e3
echo op ifb_ua $&ifbu err_mv $&errm vg $&v(xvg.vg)
ac dec 40 10 1g
let t = -v(in)/v(sns)
let mag = abs(t)
let ph = cph(t)*180/pi
let mdb = 20*log10(mag)
meas ac t0db find mdb at=10
echo t0_db = $&t0db
* a loop gain that never reaches 1 has no crossing: the loop does not hold the virtual ground there, so
* no pm_deg is printed and the run fails (the measure ugf finds nothing)
meas ac ugf when mag=1 fall=1
meas ac phu find ph at=ugf
let pm = 180 + phu
echo ugf_hz = $&ugf
echo pm_deg = $&pm
.endc
.end
