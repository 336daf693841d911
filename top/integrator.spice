* integrator: one meisense integrator (data, reference or zero; the three are identical).
* integ_ota with a 6.25 pF MIM integrating capacitor from the summing node SUM to VO, offset-storing
* reset, steering switches, hold switch and a 2 pF MIM hold capacitor.
*
* Phases (logic inputs at VDD, complements made here by own inverters):
*   RST high : S1 ties the OTA output to its - input (unity gain, SUM = VCM + Vos); S2 puts the
*              capacitor's output plate VO on VCM; S3 (OTA output to VO) is open. The capacitor stores Vos,
*              so after RST VO starts at VCM whatever the OTA offset (design review R9).
*   RST low  : S1, S2 open, S3 closed: VO = VCM + I*t/C.
*   STOP     : low, IIN flows into SUM; high, IIN is steered to VDD (the mirror keeps flowing), VO holds.
*   HS high  : VO copied onto VH (2 pF).
* VO is the capacitor's plate, not the OTA output: the integrating current through S3's resistance does
* not reach VO (a 1 uA x 1 kohm drop there would be a 0.1 % gain error on the reference's trip).
* The switches at SUM (S1, steering NMOS) see VGS <= -0.4 V when off, since SUM sits at VCM = 0.4 V:
* their leakage is negligible while SUM stays above 0.15 V (design review R8).
*
* integrator_sw holds everything but the OTA, so that the loop bench (benches/intloop.spice) can put its
* probe between SUM and the OTA input with exactly these devices; `integrator` joins the two.

.subckt integrator IIN VCM RST STOP HS VO VH IB VDD VSS
xota VCM sum oout IB VDD VSS integ_ota
xsw IIN VCM RST STOP HS VO VH VDD VSS sum oout integrator_sw
.ends integrator

.subckt integrator_sw IIN VCM RST STOP HS VO VH VDD VSS SUM OOUT
* ---- capacitors ----
* integrating capacitor 6.25 pF: MIM 55.75 um square (effective 55.9 um at 2 fF/um2), T = C*0.8 V/1 uA = 5 us
xcint VO SUM sky130_fd_pr__cap_mim_m3_1 w=55.75 l=55.75
* hold capacitor 2 pF: MIM 31.47 um square (effective 31.62 um); droop 0.64 mV (0.08 % FS) allows 128 pA
xch VH VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ---- complements: minimum inverters (logic only; their delay gives S3 break-before-make) ----
xirn rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirp rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisn stopb STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisp stopb STOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hold-switch gates: a minimum inverter, then two inverters of L 1 in a chain (hsn in phase with HS, hsb
* its complement after it), which give the switch gates edges of a few ns: the channel charge at
* turn-off then drains mostly to the low-impedance VO side instead of through the resistor onto VH
xihn hsbf HS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihp hsbf HS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xihn2 hsn hsbf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihp2 hsn hsbf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihn3 hsb hsn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihp3 hsb hsn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- reset (offset storing) ----
* S1: OTA output to SUM, at 0.4 V so an NMOS alone; minimum width and L 0.5 for small charge into SUM
* (about 1 fC -> 0.16 mV on 6.25 pF) and low leakage when off; Ron about 5 kohm inside the unity-gain loop
xs1 OOUT RST SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S2: VO to VCM, at 0.4 V; L 1 (Ron about 10 kohm) so the 5 pC reset of the capacitor flows over ~60 ns,
* slowly enough that the unity-gain OTA holds SUM
xs2 VO RST VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S3: OTA output to VO, 0.3 to 1.6 V: low-VT transmission gate, Ron about 1 kohm over the swing (in the
* loop: its pole with the VO load stays far above the 3 MHz crossover)
xs3n OOUT rstb VO VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p OOUT RST VO VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- steering ----
* IIN to SUM while STOP is low: NMOS at 0.4 V, Ron about 5 kohm (5 mV at 1 uA, mirror node stays at 0.4 V);
* L 0.5 keeps its leakage (VGS = -0.4 V when off) and injection small, alike in the three integrators
xstn IIN stopb SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IIN to VDD while STOP is high: PMOS, L 1 so its off leakage into IIN (VGS = 0) stays far below 1 nA at
* ff_hot; Ron is no matter (1 uA only lifts the mirror node to near VDD)
xstp IIN stopb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- hold ----
* low-VT transmission gate (normal-VT devices leave a dead zone near 1 V at 1.62 V, ss) in series with a
* 35 kohm poly resistor on the VH side. The resistor limits the transfer current (0.8 V / 40-60 kohm), so
* the OTA, answering within ~1/(2 pi UGF), keeps SUM above 0.15 V at ff_hot (R8); tau = 85 ns (tt) to
* 130 ns (ss_cold). With the resistor between gate and VH, most of the gate's charge at turn-off goes to
* the low-impedance VO side; the rest, landing on hm, is cancelled by the dummy xhpd.
* NMOS minimum (conducts for VO near 0.4 V, VGS >= 1.2 V).
xhn VO hsn hm VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS 1.5/0.6: carries VO near 1.2 V at 1.62 V, ss_cold (VSG 1.2 V); L 0.6 rather than the minimum 0.35
* cuts its off leakage at ff, 125 C, 1.62 V (VSG = VH - VDD = -0.4 V) from 0.7 nA to under 30 pA
xhp VO hsb hm VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dummy PMOS on hm, gate hsbb (falls just after hsb rises): takes back the main PMOS's share of channel
* charge on hm (about half its channel: W*L 0.17 against 0.9/2 um2, trimmed by simulation at tt and ff_hot)
xihn4 hsbb hsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihp4 hsbb hsb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhpd hm hsbb hm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* res_high_po 0.35 x 37 um: 680 ohm heads + 325 ohm/sq x 37.25/0.35 = 35 kohm
xrh hm VH VSS sky130_fd_pr__res_high_po w=0.35 l=37

* ---- estimated wire loads ----
cw_sum SUM VSS 5f
cw_vo VO VSS 10f
cw_oout OOUT VSS 5f
cw_vh VH VSS 5f
cw_hm hm VSS 2f
.ends integrator_sw
