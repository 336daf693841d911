* noise: input-referred current noise of the meisense front end (PMIC sense stage, vgamp with its trim DAC,
* data mirror, bias) at full-scale sense current, from .noise, integrated from 10 Hz to 1/(2T) = 100 kHz with
* T = 5 us, the integration window. ngspice has no periodic noise analysis and its devices are silent in
* transient, so this is an estimate: the small-signal noise at the operating point, with the integrator's
* sampling and folding left out. The data mirror's OA output feeds a 1 kohm resistor to a 0.4 V source
* (the integrator's summing node); input-referred by the transfer from a current source at IN. The trim code is the
* controller's search at PWR 1.2 V (benches/sar_search.spice); the keep-alive runs as in the channel.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/vgamp.spice
.include ../cells/trimdac.spice
.include ../cells/mirror.spice
.include ../cells/mirror_ref.spice
.include ../cells/bias.spice
.include ../cells/keepalive.spice
.include pmic_stage.spice

.param vdd=1.8
vdd vdd 0 {vdd}
vpwr pwr 0 1.2
* VIN for 10 uA, programmed by the replica of the sense device
vtgt tgt 0 0
xvp tgt pwr vin vin_program
xpmic vin pwr ins pmic_stage
vsense ins in 0
* the noise input: an AC current source at the sense drain (no DC)
iin 0 in dc 0 ac 1
vbench vb 0 3.3
iiref vb iref_s 10u
riref iref_s 0 20meg
rirs iref_s iref 1k
* controls: CAL and the code bits (the search alters them, then leaves CAL low at the found code)
vcal cal 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
xvg in in pwr mind cal dec trp trn ibvg vdd 0 vgamp
* the trim DAC's replica step is a poly ratio across VREF - VCM: the bench's 1.2 V and 0.4 V through 1 kohm each
vtrefs trefs 0 1.2
rtrefs trefs tref 1k
vtcms tcms 0 0.4
rtcms tcms tcm 1k
xtr d0 d1 d2 d3 d4 d5 cal trp trn ibtr vdd 0 tref tcm trimdac
xka iref vcnr in iod vdd 0 keepalive
xmd mind iod vdd 0 0 0 0 0 0 0 0 0 0 vcn vdd 0 mirror
xmr iref ior ioz vcnr 0 mirror_ref
xbias iref vcn vcnr ibvg ibtr ibid ibir ibiz ibcmp vdd 0 bias
* next stages: the integrator summing nodes at VCM through 1 kohm; the unused bias outputs into diodes
vcm vcm 0 0.4
rod iod vcm 1k
ror ior vcm 1k
roz ioz vcm 1k
xdid ibid ibid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdir ibir ibir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdiz ibiz ibiz 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdic ibcmp ibcmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdec dec 0 0 vdd vdd dec_b sky130_fd_sc_hd__inv_1


.csparam vddc = {vdd}
.control
let vddv = vddc
set vddl = "$&vddv"
.include sar_search.spice
alter vtgt dc = 10
op
let isu = i(vsense)*1e6
echo op isense_ua $&isu code $c
if abs(isu - 10) gt 1
  echo Error: the sense current is $&isu uA, not 10 uA
end
echo code = $c
noise v(iod) iin dec 20 10 100k
* the integrated-noise plot is the current one after .noise
let in_rms_na = inoise_total * 1e9
print in_rms_na
.endc
.end
