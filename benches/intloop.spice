* intloop: loop gain of the integrator OTA in the hold-transfer configuration (Tian / Middlebrook)
* The integrator is top/integrator.spice taken as its two parts, integ_ota and integrator_sw, so that the
* probe sits between the summing node SUM (return side: integrating capacitor, switches, input mirror)
* and the OTA's - input SUMA (forward side). Configuration: RST low (S3 closed, capacitor as feedback),
* STOP high (the input mirror steered to VDD), HS high (hold capacitor 2 pF, the next stage's nfet gate
* W 4 um L 1 um and 50 fF load VO through the hold switch). VO also carries the reference comparator's
* input, estimated as an nfet gate W 4 um L 1 um and 20 fF.
* IIN as in the channel and in integ_tran: the OA output (2 units) of a data mirror cells/mirror.spice
* carrying 10 uA in (1 uA out, steered to VDD here) and 10 fF of wire; the mirrors' VCN and each OTA's
* 2 uA into IB come from the channel's bias block, fed by a reference mirror at IREF = 10 uA.
* The operating point is checked first (an `Error:` line and no figures if it fails): each OTA's IB
* carries 1.6 to 2.4 uA and each copy steers 0.9 to 1.1 uA from IIN to VDD.
* Probe: two copies of the configured integrator (bench subcircuit loopcopy) in one .ac run, one with
* a series voltage injection (vinj), one with a shunt current injection (iinj);
* Tv = -v(sum)/v(suma), Ti = iy/ix, T = (Tv*Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection).
* DC: SUM floats in hold; 10 Gohm in series with a source vdc from VO to SUM fixes VO = VCM + vdc
* (up to 1.2 V, the reference integrator's trip level); 10 Gohm is 40 times the capacitor's impedance at
* 100 Hz, where the sweep starts, and 100 times the 1e-12 S gmin that ngspice puts on every node.
* The loop is measured at VO = 0.4, 0.8 and 1.2 V; pm_deg is the least, ugf_hz its crossover.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/integ_ota.spice
.include ../cells/mirror.spice
.include ../cells/mirror_ref.spice
.include ../cells/bias.spice
.include ../top/integrator.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
vbr vbr 0 {vdd}

* ---- reference mirror and bias block, as in the channel: VCN and the OTAs' IB ----
irf vbr gref 10u
rrf vbr gref 10meg
xmref gref roa rob vcnr 0 mirror_ref
vroa roa 0 0.4
vrob rob 0 0.4
xbias gref vcn vcnr b1 b2 ibs1 ibs2 b5 b6 vbr 0 bias
xl1 b1 b1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 b2 b2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* each OTA's bias current is read here
vmib1 ibs1 ib1 0
vmib2 ibs2 ib2 0

* one copy of the integrator in the hold-transfer configuration, opened between SUM and SUMA
.subckt loopcopy SUM SUMA VDD VDRV VBR VCN IB
* VCM 0.4 V through 1 kohm
vcms vcms 0 0.4
rcm vcms vcm 1k
* input: data mirror, 10 uA in (50 fF on its input), 1 uA out of OA (steered to VDD in this phase)
iind VBR min 10u
cmin min 0 50f
xmin min moa vbr 0 0 0 0 0 0 0 0 0 0 vcn vbr 0 mirror
* the current from IIN into the mirror is read here; 10 fF of wire as in the channel
vmiin iin moa 0
cw_iin iin 0 10f
* logic levels through kit buffers: RST low, STOP high, HS high
vrst rsts 0 0
rrst rsts rsti 1k
xbrst rsti 0 0 VDRV VDRV rst sky130_fd_sc_hd__buf_1
vstop stops 0 {vdd}
rstop stops stopi 1k
xbstop stopi 0 0 VDRV VDRV stop sky130_fd_sc_hd__buf_1
vhs hss 0 {vdd}
rhs hss hsi 1k
xbhs hsi 0 0 VDRV VDRV hs sky130_fd_sc_hd__buf_1
* the integrator's two parts
xota vcm SUMA oout IB VDD 0 integ_ota
xsw iin vcm rst stop hs vo vh VDD 0 SUM oout integrator_sw
* DC only: VO = V(SUM) + vdc through 10 Gohm, so VO = VCM + vdc (altered by the control block)
vdc vo vdcm dc 0.8
rdc vdcm SUM 1e10
* loads
xlvh 0 vh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clvh vh 0 50f
xlvo 0 vo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clvo vo 0 20f
.ends loopcopy

* copy 1: voltage injection between SUM and SUMA
x1 sum1 suma1 vdd vdrv vbr vcn ib1 loopcopy
vinj suma1 sum1 dc 0 ac 1
* copy 2: current injection into SUM, SUMA joined through a 0 V source that measures the split
x2 sum2 suma2 vdd vdrv vbr vcn ib2 loopcopy
vmeas suma2 sum2 dc 0
iinj 0 sum2 dc 0 ac 1

.control
set num_threads=1
* ---- operating-point check ----
op
let ib1_ua = i(vmib1) * 1e6
let ib2_ua = i(vmib2) * 1e6
let is1_ua = i(v.x1.vmiin) * 1e6
let is2_ua = i(v.x2.vmiin) * 1e6
echo "op ib1_ua $&ib1_ua ib2_ua $&ib2_ua isteer1_ua $&is1_ua isteer2_ua $&is2_ua"
let fail = 0
if ib1_ua < 1.6 or ib1_ua > 2.4 or ib2_ua < 1.6 or ib2_ua > 2.4
  echo "Error: an OTA's bias current is $&ib1_ua / $&ib2_ua uA, not 2 uA"
  let fail = 1
end
if is1_ua < 0.9 or is1_ua > 1.1 or is2_ua < 0.9 or is2_ua > 1.1
  echo "Error: the steered input current is $&is1_ua / $&is2_ua uA, not 1 uA"
  let fail = 1
end
if fail = 1
  quit 1
end
* the loop's vectors live in the constants plot, seen from every .ac plot below
setplot const
let pm_min = 1000
let ugf_at_min = 0
let levels = vector(3)
let levels[0] = 0.001
let levels[1] = 0.4
let levels[2] = 0.8
let kk = 0
while kk < 3
  let lv = levels[kk]
  alter @v.x1.vdc[dc] = $&lv
  alter @v.x2.vdc[dc] = $&lv
  ac dec 40 100 1g
  let tv = -v(sum1)/v(suma1)
  let ix = -i(vmeas)
  let iy = 1 - ix
  let ti = iy/ix
  let tl = (tv*ti - 1)/(tv + ti + 2)
  let tmag = mag(tl)
  let tph = 180/pi*cph(tl)
  let tdb = db(tl)
  meas ac ugf when tmag=1 fall=1
  meas ac phu find tph at=ugf
  meas ac a0db find tdb at=100
  let pm = 180 + phu
  let vol = 0.4 + lv
  echo "VO at $&vol V: loop gain at 100 Hz $&a0db dB, crossover $&ugf Hz, phase margin $&pm deg"
  if pm < pm_min
    let pm_min = pm
    let ugf_at_min = ugf
  end
  let kk = kk + 1
end
echo "pm_deg = $&pm_min"
echo "ugf_hz = $&ugf_at_min"
.endc
.end
