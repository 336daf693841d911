* vgerr: trim search of vgamp + trimdac with inputs shorted at PWR = vd (CAL high), then the
* virtual-ground error V(SNS) - V(PWR) at PWR 0.9 / 1.2 / 1.5 V and 1 / 10 / 100 % of 10 uA (CAL low).
* VIN is set for the target sense current (IN = PWR) and not moved, so an error shows as it would in use: as the
* copy error, printed at every point: the sense current less the current that the same sense device carries
* with its drain at PWR, Isense (1 - (VIN - PWR) / (VIN - IN)) (the device is in triode), over 10 uA. It is the
* virtual-ground error's share alone: the bench replica's own mismatch (isense_ua against itarget_ua, printed
* too) is not the channel's. A point where the loop rests on a rail (the
* feedback gate within 50 mV of a rail, or less than half the 2 uA keep-alive through the feedback device) is an
* error, and voids the run. Prints err_mv (signed, largest magnitude), os_mv (code 32, 10 % FS, CAL low, before
* trim), code, copy_pct_fs (signed, largest magnitude, % FS), and fb0_ua: the lowest feedback current at 0 % of full
* scale over PWR 0.9, 1.2 and 1.5 V after the search (the keep-alive's 2 uA alone; design review F11).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include ../cells/mirror.spice
.include ../cells/mirror_ref.spice
.include ../cells/bias.spice
.include ../cells/keepalive.spice
.include pmic_stage.spice
.param vdd=1.8 vd=1.2 code=32
* KLU: some 20 % less time a cold operating point of this circuit (vgerr, ss_cold sample, alone: 32 s against 40)
.option klu
* itg: the target sense current in uA; calp: CAL level (both altered by the control section)
.param itg=0 calp=1
* full scale of the range in uA (10: low range)
.param range_ua=10
.csparam range_c = {range_ua}
vdd vdd 0 {vdd}
* bench PMIC stage: PWR driven stiffly, at vd for the search (vd straight in the source: a .param set from vd
* would keep the deck's own default, since signoff's value of vd comes later). VIN from vin_program (a replica of
* the sense device carrying itg uA from VIN to PWR); the sense current is measured through vsense
vpwr pwr 0 {vd}
vtgt tgt 0 {itg}
xvp tgt pwr vin vin_program
xp vin pwr ins pmic_stage
vsense ins in 0
* CAL and the code through 1 kohm source impedances (static levels in this DC bench; the search alters them)
vcal cals 0 {vdd*calp}
rcal cals cal 1k
vd0 d0s 0 {vdd*(code-2*floor(code/2))}
vd1 d1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
* the amplifier: SNS and FB both on IN (the sense drain), PWR the power drain's Kelvin
xvg in in pwr out cal dec trp trn ib1 vdd 0 vgamp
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
* keep-alive: 2 uA into IN, its 1/10 copy into the data mirror's output node (as in the channel)
xka gref vcnr in moa vdd 0 keepalive
xl3 b3 b3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 b4 b4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.csparam vddc = {vdd}
.control
* the 100 uA range is not built: a run asked for it fails here, before any analysis
if range_c ne 10
  echo "Error: range_ua = $&range_c asked for; only the 10 uA range is built"
  quit 1
end
set num_threads=1
* Sources are altered between operating points (no reset, so the circuit is not read again); state is kept in
* control variables, since each op opens a new plot.
* ---- untrimmed offset: code 32, CAL low, 10 % FS at PWR = vd ----
let vddv = vddc
set vddl = "$&vddv"
alter vcal dc = 0
alter vtgt dc = 1
op
let os = (v(in) - v(pwr))*1e3
set os_mv = "$&os"
* ---- the trim search (benches/sar_search.spice) ----
.include sar_search.spice
* ---- error over the span: PWR 0.9 / 1.2 / 1.5 V, 1 / 10 / 100 % of 10 uA ----
set errs = 0
set copys = 0
foreach pw 0.9 1.2 1.5
  alter vpwr dc = $pw
  foreach it 0.1 1 10
    alter vtgt dc = $it
    op
    let codenow = (v(d0) gt $vddl/2) + 2*(v(d1) gt $vddl/2) + 4*(v(d2) gt $vddl/2) + 8*(v(d3) gt $vddl/2) + 16*(v(d4) gt $vddl/2) + 32*(v(d5) gt $vddl/2)
    if codenow ne $c or v(cal) gt $vddl/2
      echo Error: the span is measured at code $&codenow with CAL at $&v(cal) V, not at code $c with CAL low
    end
    let e = (v(in) - v(pwr))*1e3
    let ifbu = i(vmeas)*1e6
    let isu = i(vsense)*1e6
    let cp = isu * (1 - (v(vin) - v(pwr)) / (v(vin) - v(in))) * 10
    echo point pwr $pw itarget_ua $it isense_ua $&isu copy_pct_fs $&cp err_mv $&e ifb_ua $&ifbu vg $&v(xvg.vg)
    if v(xvg.vg) lt 0.05 or v(xvg.vg) gt v(vdd) - 0.05 or i(vmeas) lt 1e-6
      echo Error: the loop rests on a rail at PWR $pw V, target $it uA: feedback gate $&v(xvg.vg) V, feedback current $&ifbu uA
    end
    if abs(e) gt abs($errs)
      set errs = "$&e"
    end
    if abs(cp) gt abs($copys)
      set copys = "$&cp"
    end
  end
end

* ---- feedback current at 0 % of full scale: the keep-alive alone holds the loop ----
set fb0 = 1e3
foreach pw 0.9 1.2 1.5
  alter vpwr dc = $pw
  alter vtgt dc = 0
  op
  let ifb0 = i(vmeas)*1e6
  let e0 = (v(in) - v(pwr))*1e3
  echo zero_point pwr $pw ifb_ua $&ifb0 err_mv $&e0 vg $&v(xvg.vg)
  if v(xvg.vg) lt 0.05 or v(xvg.vg) gt v(vdd) - 0.05
    echo Error: the loop rests on a rail at PWR $pw V, 0 % of full scale: feedback gate $&v(xvg.vg) V, feedback current $&ifb0 uA
  end
  if ifb0 lt $fb0
    set fb0 = "$&ifb0"
  end
end
echo err_mv = $errs
echo fb0_ua = $fb0
echo os_mv = $os_mv
echo code = $c
echo vdd_v = $vddl
echo copy_pct_fs = $copys
.endc
.end
