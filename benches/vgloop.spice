* vgloop: virtual-ground loop gain of vgamp + trimdac + the bench PMIC stage, broken between SNS and FB by a
* voltage injection at the SNS gate (exact: SNS drives only gates), at PWR = vd and ifrac x 10 uA of sense current,
* at the trimmed code (the controller's search, benches/sar_search.spice, at PWR = vd). Two copies of the circuit
* run side by side: A on the bench PMIC stage (pmic_stage, tens of mV at full scale) and B on its stiff extreme
* (pmic_stiff, a few mV: the highest sense conductance, so the highest loop gain). Each copy's VIN is shifted by its
* own virtual-ground error (two passes), so that its sense current is the target; a copy whose sense current is
* more than 10 % off the target is an error, and voids the run. Prints pm_deg (the lower of the two), pm_a_deg,
* pm_b_deg, ugf_hz (of the copy with the lower margin), code.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include ../cells/mirror.spice
.include ../cells/mirror_ref.spice
.include ../cells/bias.spice
.include ../cells/keepalive.spice
.include pmic_stage.spice
.param vdd=1.8 vd=1.2 ifrac=1
* full scale of the range in uA (10: low range)
.param range_ua=10
.csparam range_c = {range_ua}
vdd vdd 0 {vdd}
* PWR driven stiffly; the target sense current in uA (the search runs at zero, then ifrac x 10 uA)
vpwr pwr 0 {vd}
vtgt tgt 0 0
* CAL and the code through 1 kohm (static levels; the search alters them); both copies share them
vcal cals 0 {vdd}
rcal cals cal 1k
vd0 d0s 0 0
vd1 d1s 0 0
vd2 d2s 0 0
vd3 d3s 0 0
vd4 d4s 0 0
vd5 d5s 0 0
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
* reference mirror at IREF 10 uA, as in the channel; the bias block feeds both copies' IB pins (2 uA each: IBVG and
* IBTR to copy A, IBID and IBIR to copy B); its other outputs feed diode-connected nfet W/L=2/2
irf vdd gref 10u
rrf vdd gref 10meg
xref gref roa rob vcnr 0 mirror_ref
vroa roa 0 0.4
vrob rob 0 0.4
xbias gref vcn vcnr ib1 ib2 ib1b ib2b b5 b6 vdd 0 bias
xl5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- copy A: the bench PMIC stage ----
xvp tgt pwr vin0 vin_program
vadj vin vin0 0
xp vin pwr ins pmic_stage
vsense ins in 0
* loop break: T = -v(in)/v(sns); DC 0, so the loop is closed for the operating point
vinj sns in dc 0 ac 1
xvg sns in pwr out cal dec trp trn ib1 vdd 0 vgamp
* the trim DAC's replica step is a poly ratio across VREF - VCM: the bench's 1.2 V and 0.4 V through 1 kohm each
vtrefs trefs 0 1.2
rtrefs trefs tref 1k
vtcms tcms 0 0.4
rtcms tcms tcm 1k
xtr d0 d1 d2 d3 d4 d5 cal trp trn ib2 vdd 0 tref tcm trimdac
xdl dec 0 0 vdd vdd decl sky130_fd_sc_hd__inv_1
* keep-alive into IN, its copy into the data mirror's output; OUT through an ammeter into the data mirror, OA and OB
* at 0.4 V (the integrators' summing nodes)
xka gref vcnr in moa vdd 0 keepalive
vmeas out outm 0
xmir outm moa vdd 0 0 0 0 0 0 0 0 0 0 vcn vdd 0 mirror
vmoa moa 0 0.4

* ---- copy B: the stiff extreme ----
xvpb tgt pwr vinb0 vin_program_stiff
vadjb vinb vinb0 0
xpb vinb pwr insb pmic_stiff
vsenseb insb inb 0
vinjb snsb inb dc 0 ac 1
xvgb snsb inb pwr outb cal decb trpb trnb ib1b vdd 0 vgamp
xtrb d0 d1 d2 d3 d4 d5 cal trpb trnb ib2b vdd 0 tref tcm trimdac
xdlb decb 0 0 vdd vdd declb sky130_fd_sc_hd__inv_1
xkab gref vcnr inb moab vdd 0 keepalive
vmeasb outb outmb 0
xmirb outmb moab vdd 0 0 0 0 0 0 0 0 0 0 vcn vdd 0 mirror
vmoab moab 0 0.4

.csparam vddc = {vdd}
.csparam itgt = {ifrac*10}
.control
* the 100 uA range is not built: a run asked for it fails here, before any analysis
if range_c ne 10
  echo "Error: range_ua = $&range_c asked for; only the 10 uA range is built"
  quit 1
end
set num_threads=1
let vddv = vddc
set vddl = "$&vddv"
* ---- the trim search at PWR = vd (copy A decides; both copies get the code) ----
.include sar_search.spice
* ---- the operating point: target current, VIN of each copy shifted by its own error, two passes ----
let it = itgt
set its = "$&it"
alter vtgt dc = $its
op
foreach pass 1 2
  let sa = v(in) - v(pwr)
  let sb = v(inb) - v(pwr)
  alter vadj dc = $&sa
  alter vadjb dc = $&sb
  op
end
let isa = i(vsense)*1e6
let isb = i(vsenseb)*1e6
let erra = (v(in) - v(pwr))*1e3
let errb = (v(inb) - v(pwr))*1e3
echo op A isense_ua $&isa err_mv $&erra vg $&v(xvg.vg) ifb_ua $&i(vmeas)
echo op B isense_ua $&isb err_mv $&errb vg $&v(xvgb.vg) ifb_ua $&i(vmeasb)
if abs(isa - $its) gt 0.1 * $its or abs(isb - $its) gt 0.1 * $its
  echo Error: the loop is not at its operating point: sense current $&isa uA (A) and $&isb uA (B) for $its uA
end
ac dec 20 10 1g
let ta = -v(in)/v(sns)
let tb = -v(inb)/v(snsb)
let maga = abs(ta)
let magb = abs(tb)
let pha = cph(ta)*180/pi
let phb = cph(tb)*180/pi
* the loop gain and phase of both configurations, for the datasheet's plot (tools/datasheet_plots.py)
write vgloop_ac.raw maga pha magb phb
* a loop gain that never reaches 1 has no crossing: the loop does not hold the virtual ground there, so
* no pm_deg is printed and the run fails (the measure finds nothing)
meas ac ugfa when maga=1 fall=1
meas ac ugfb when magb=1 fall=1
meas ac phua find pha at=ugfa
meas ac phub find phb at=ugfb
let pma = 180 + phua
let pmb = 180 + phub
let pm = pma
let ugf = ugfa
if pmb lt pma
  let pm = pmb
  let ugf = ugfb
end
echo pm_a_deg = $&pma
echo pm_b_deg = $&pmb
echo ugf_hz = $&ugf
echo pm_deg = $&pm
echo code = $c
.endc
.end
