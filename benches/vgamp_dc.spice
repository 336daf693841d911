* vgamp_dc: vgamp open-loop gain, offset, output swing, feedback-device leakage, supply
* current and the operating point of its branches, DEC function and decision time (with trimdac on TRP/TRN),
* and recovery from zero current
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include ../cells/mirror.spice
.include ../cells/mirror_ref.spice
.include ../cells/bias.spice
.include pmic_stage.spice
.param vdd=1.8
* pwp: PWR; calp: CAL level; olp: 1 = loop open (SNS and FB from the bench); vid: SNS - PWR when open;
* codea/codeb: trim code before/after tstep; itga/itgb: sense current (uA) before/after tstep
.param pwp=1.2 calp=0 olp=0 vid=0 codea=32 codeb=32 itga=0 itgb=0 tstep=1u
vdd vdd 0 {vdd}
* vgamp's own supply, so its current is measured alone
vddg vddg 0 {vdd}
vpwr pwr 0 {pwp}
* VIN from vin_program: a replica of the sense device carrying the target current (itga, then itgb after a
* 1 ns step at tstep), so the sense current is set at every corner with no search
vtgt tgt 0 pwl(0 {itga} {tstep} {itga} {tstep+1n} {itgb})
xvp tgt pwr vin vin_program
xp vin pwr in pmic_stage
* loop opened by the bench: SNS and FB from stiff sources when olp = 1, else both on IN through 1 ohm
vsnso sno 0 {pwp+vid}
rsno sno sns {1+1e12*(1-olp)}
rsnc in sns {1+1e12*olp}
vfbo fbo 0 {pwp}
rfbo fbo fb {1+1e12*(1-olp)}
rfbc in fb {1+1e12*olp}
* CAL and the code bits through 1 kohm from sources with 1 ns edges at tstep
vcal cals 0 {vdd*calp}
rcal cals cal 1k
.param c0a={codea-2*floor(codea/2)} c1a={floor(codea/2)-2*floor(codea/4)} c2a={floor(codea/4)-2*floor(codea/8)}
.param c3a={floor(codea/8)-2*floor(codea/16)} c4a={floor(codea/16)-2*floor(codea/32)} c5a={floor(codea/32)-2*floor(codea/64)}
.param c0b={codeb-2*floor(codeb/2)} c1b={floor(codeb/2)-2*floor(codeb/4)} c2b={floor(codeb/4)-2*floor(codeb/8)}
.param c3b={floor(codeb/8)-2*floor(codeb/16)} c4b={floor(codeb/16)-2*floor(codeb/32)} c5b={floor(codeb/32)-2*floor(codeb/64)}
vd0 d0s 0 pwl(0 {vdd*c0a} {tstep} {vdd*c0a} {tstep+1n} {vdd*c0b})
vd1 d1s 0 pwl(0 {vdd*c1a} {tstep} {vdd*c1a} {tstep+1n} {vdd*c1b})
vd2 d2s 0 pwl(0 {vdd*c2a} {tstep} {vdd*c2a} {tstep+1n} {vdd*c2b})
vd3 d3s 0 pwl(0 {vdd*c3a} {tstep} {vdd*c3a} {tstep+1n} {vdd*c3b})
vd4 d4s 0 pwl(0 {vdd*c4a} {tstep} {vdd*c4a} {tstep+1n} {vdd*c4b})
vd5 d5s 0 pwl(0 {vdd*c5a} {tstep} {vdd*c5a} {tstep+1n} {vdd*c5b})
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
xvg sns fb pwr out cal dec trp trn ib1 vddg 0 vgamp
* the trim DAC's replica step is a poly ratio across VREF - VCM: the bench's 1.2 V and 0.4 V through 1 kohm each
vtrefs trefs 0 1.2
rtrefs trefs tref 1k
vtcms tcms 0 0.4
rtcms tcms tcm 1k
xtr d0 d1 d2 d3 d4 d5 cal trp trn ib2 vdd 0 tref tcm trimdac
* DEC loaded by a kit inverter (the controller's synchroniser input)
xdl dec 0 0 vdd vdd decl sky130_fd_sc_hd__inv_1
* OUT: zero-volt ammeter, then the data mirror's input (cells/mirror.spice), OA and OB at 0.4 V (the
* integrators' summing nodes). VCN comes from the bias block, run from a reference mirror at IREF 10 uA as in
* the channel; the bias block's IBVG and IBTR outputs feed vgamp's and trimdac's IB pins (2 uA each), its
* other outputs feed diode-connected nfet W/L=2/2 (the other blocks' IB reference devices).
vmeas out outm 0
xmir outm moa vdd 0 0 0 0 0 0 0 0 0 0 vcn vdd 0 mirror
vmoa moa 0 0.4
irf vdd gref 10u
rrf vdd gref 10meg
xref gref roa rob vcnr 0 mirror_ref
vroa roa 0 0.4
vrob rob 0 0.4
xbias gref vcn vcnr ib1 ib2 b3 b4 b5 b6 vdd 0 bias
xl3 b3 b3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 b4 b4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
* ---- 1. supply current: closed loop, 10 % FS ----
alterparam itga = 1
alterparam itgb = 1
reset
op
let idd = -i(vddg)*1e6
echo idd_ua = $&idd
* operating point of vgamp's branches at the same point. The core is drawn, and the extracted netlist has no
* device names to probe, so each branch is checked by the voltages across its devices and the block by its own
* supply current (design 60 uA typ: tail 16, folding sources 2 x 22, output 6, bias and stacks about 8); a
* branch far from its design point fails the run. The branch currents themselves were checked on the schematic
* (docs/design-notes.md, vgamp: tail 16 uA, folding sources 22 uA, cascode branches 12 uA, class-AB halves 6 uA).
let op_vsd_fold1_v = v(vddg) - v(trp)
let op_vsd_fold2_v = v(vddg) - v(trn)
let op_vsd_casc2_v = v(trn) - v(xvg.a)
let op_vds_load2_v = v(xvg.nr)
let op_vds_ncasc2_v = v(xvg.b) - v(xvg.nr)
let op_vds_tail_v = v(xvg.ts0)
let op_vds_tailc_v = v(xvg.tail) - v(xvg.ts0)
let op_vsg_out_v = v(vddg) - v(xvg.a)
let op_vgs_out_v = v(xvg.b)
echo op_vsd_fold1_v = $&op_vsd_fold1_v
echo op_vsd_fold2_v = $&op_vsd_fold2_v
echo op_vsd_casc2_v = $&op_vsd_casc2_v
echo op_vds_load2_v = $&op_vds_load2_v
echo op_vds_ncasc2_v = $&op_vds_ncasc2_v
echo op_vds_tail_v = $&op_vds_tail_v
echo op_vds_tailc_v = $&op_vds_tailc_v
echo op_vsg_out_v = $&op_vsg_out_v
echo op_vgs_out_v = $&op_vgs_out_v
if (idd lt 40) or (idd gt 90)
  echo Error: vgamp supply current $&idd uA, design 60 uA
end
if (op_vsd_fold1_v lt 0.15) or (op_vsd_fold2_v lt 0.15)
  echo Error: folding sources VSD $&op_vsd_fold1_v and $&op_vsd_fold2_v V, design 0.25 V
end
if (op_vsd_casc2_v lt 0.1) or (op_vds_ncasc2_v lt 0.1) or (op_vds_load2_v lt 0.1)
  echo Error: output branch cascodes or load in triode: $&op_vsd_casc2_v, $&op_vds_ncasc2_v, $&op_vds_load2_v V
end
if (op_vds_tail_v lt 0.1) or (op_vds_tailc_v lt 0.1)
  echo Error: tail sink or its cascode in triode: $&op_vds_tail_v, $&op_vds_tailc_v V
end
if (op_vsg_out_v lt 0.3) or (op_vgs_out_v lt 0.3)
  echo Error: an output device is off: VSG $&op_vsg_out_v V, VGS $&op_vgs_out_v V
end
* ---- 2. open loop at PWR 1.2 V: gain, offset, swing ----
alterparam olp = 1
alterparam itga = 0
alterparam itgb = 0
reset
dc vsnso 1.19 1.21 50e-6
let vdi = v(sns) - v(pwr)
meas dc vos find vdi when v(xvg.ao)=0.9
meas dc vol min v(xvg.ao)
meas dc vohc max v(xvg.ao)
let vosm = vos*1e3
echo vos_mv = $&vosm
echo vol_v = $&vol
echo voh12_v = $&vohc
* fine sweep, +-60 uV about the offset, for the gain
let lo = 1.2 + vos - 60e-6
let hi = 1.2 + vos + 60e-6
set los = "$&lo"
set his = "$&hi"
dc vsnso $los $his 1e-6
let g = -deriv(v(xvg.ao))
meas dc a0 max g
let a0db = 20*log10(a0)
echo a0_db = $&a0db
* ---- 3. open loop at PWR = FB = 1.5 V: high side, and the feedback device's current with SNS 10 mV under PWR
* (beyond the untrimmed offset at every corner, so the output is at its high limit) ----
alterparam pwp = 1.5
reset
dc vsnso 1.49 1.51 100e-6
meas dc voh max v(xvg.ao)
let vohd = v(vdd)[0] - voh
let vohdm = vohd*1e3
echo voh_v = $&voh
echo voh_below_vdd_mv = $&vohdm
let ifb = i(vmeas)
meas dc ioff find ifb at=1.49
let ioffn = ioff*1e9
echo fb_off_na = $&ioffn
* ---- 4. DEC: CAL high, inputs shorted at PWR 1.2 V; find the code where DEC flips ----
alterparam olp = 0
alterparam pwp = 1.2
alterparam calp = 1
set c = 0
foreach b 32 16 8 4 2 1
  let trial = $c + $b
  set cs = "$&trial"
  alterparam codea = $cs
  alterparam codeb = $cs
  reset
  op
  if v(dec) gt v(vdd)/2
    set c = $cs
  end
end
echo dec_code = $c
* DEC = 1 at code c, 0 at c + 1 (residual inside one LSB). Decisions at +-1 LSB from the opposite rail:
* code 63 (error far negative, output low) -> c - 1 (error >= +1 LSB): DEC rises;
* code 0 (error far positive, output high) -> c + 2 (error <= -1 LSB): DEC falls
let cm = max($c - 1, 0)
let cp = min($c + 2, 63)
set cms = "$&cm"
set cps = "$&cp"
alterparam codea = 63
alterparam codeb = $cms
reset
tran 2n 5u
meas tran tdr when v(dec)=0.9 rise=1
let tdru = (tdr - 1e-6)*1e6
echo dec_rise_us = $&tdru
alterparam codea = 0
alterparam codeb = $cps
reset
tran 2n 5u
meas tran tdf when v(dec)=0.9 fall=1
let tdfu = (tdf - 1e-6)*1e6
echo dec_fall_us = $&tdfu
* DEC must be 0 while CAL is low
alterparam calp = 0
alterparam codea = 0
alterparam codeb = 0
reset
op
let decl = v(dec)
echo dec_cal_low_v = $&decl
* ---- 5. recovery from zero current: 0 % -> 3 % FS at PWR 0.9 V through the sense device ----
* at the calibrated code from part 4; the error is settled when it is within 0.5 mV of its final value
alterparam pwp = 0.9
alterparam codea = $c
alterparam codeb = $c
alterparam itga = 0
alterparam itgb = 0.3
alterparam tstep = 2u
reset
tran 5n 10u
let e = v(in) - v(pwr)
meas tran efin find e at=10u
meas tran emax max e from=2u to=10u
* settled: the last time after the step that the error is more than 0.5 mV from its final value (no
* measure that can miss: 0 if it never leaves the band; 8 us means not settled by the end)
let late = (time gt 2e-6) * (abs(e - efin) gt 0.5e-3) * time
let zs = (vecmax(late) - 2e-6)*1e6
if vecmax(late) lt 2e-6
  let zs = 0
end
echo zero_step_us = $&zs
* the last time after the step that the current is under 90 % of its final value
let ifb = i(vmeas)
meas tran ifin find ifb at=10u
let low = (time gt 2e-6) * (ifb lt 0.9*ifin) * time
let zi = (vecmax(low) - 2e-6)*1e6
if vecmax(low) lt 2e-6
  let zi = 0
end
echo zero_step_i90_us = $&zi
let ifinu = ifin*1e6
echo zero_step_ifin_ua = $&ifinu
meas tran aorest find v(xvg.ao) at=1.9u
echo zero_rest_ao_v = $&aorest
let emaxm = emax*1e3
echo zero_step_emax_mv = $&emaxm
.endc
.end
