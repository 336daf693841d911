* integrator: one meisense integrator (data, reference or zero; the three are identical)
.subckt integrator IIN VCM RST STOP HS VO VH IB VDD VSS
* integrator_sw holds everything but the OTA, so that benches/intloop.spice can put its probe between SUM and
* the OTA input with exactly these devices
xota VCM sum oout IB VDD VSS integ_ota
xsw IIN VCM RST STOP HS VO VH VDD VSS sum oout integrator_sw
.ends integrator

.subckt integrator_sw IIN VCM RST STOP HS VO VH VDD VSS SUM OOUT
* In RST, S1 puts the OTA in unity gain and S2 holds VO, the capacitor's output plate, at VCM, so the capacitor
* stores the OTA's offset and VO starts at VCM whatever it is. VO is the plate, not the OTA output, so the
* integrating current's drop across S3 does not reach it. The switches at SUM see VGS <= -0.4 V when off.

* ---- CAPACITORS ----
* integrating capacitor 6.25 pF: MIM 55.75 um square (effective 55.9 um at 2 fF/um2), T = C*0.8 V/1 uA = 5 us
xcint VO SUM sky130_fd_pr__cap_mim_m3_1 w=55.75 l=55.75
* hold capacitor 2 pF: MIM 31.47 um square (effective 31.62 um); droop 0.64 mV (0.08 % FS) allows 128 pA
xch VH VSS sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* ---- COMPLEMENTS ----
* minimum inverters; their delay gives S3 break-before-make
xirn rstb RST VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xirp rstb RST VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xisn stopb STOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xisp stopb STOP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ---- HOLD-SWITCH GATES ----
* The hold switch turns on slowly and off fast. On: hsn rises through a weak PMOS into about 65 fF (55 to 95 ns,
* 10-90 %), so the NMOS switch, a follower onto hm, lets the transfer current grow over tens of ns that the OTA
* can follow; a current step pulls the summing node under ground at ff_hot. Off: edges of 2 to 5 ns, so the
* channel charge drains to VO before the channel is gone.
xihn hsbf HS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihp hsbf HS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hsn pull-down (turn-off): nfet L 1, 4.4 uA/um at VGS 0.77 and far more at 1.8 V (gmid tt): a few ns on 65 fF
xihn2 hsn hsbf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hsn pull-up (turn-on, slow): pfet L 8, about 1 uA from W 0.42 at VSG 1.8 V (gmid tt): 65 ns 10-90 % at tt
xihp2 hsn hsbf VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hsn's timing capacitor: nfet gate 2 x 2 um (about 34 fF once hsn passes VT, 0.5 V); with xihn3's gate
* (28 fF) and the rest, about 65 fF on hsn
xcapn VSS hsn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hsb pull-down (turn-on of the PMOS switch): nfet L 8; it starts only as the slow hsn crosses the
* inverter's threshold, and at 19 uA/um (VGS 1.8 V, gmid tt) takes 22 ns to discharge hsb's 45 fF
xihn3 hsb hsn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hsb's timing capacitor: pfet gate 2 x 2 um to VDD (about 34 fF once hsb falls 1 V under VDD)
xcapp VDD hsb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* hsb pull-up (turn-off): pfet L 1, 1.2 uA/um already at VSG 1.17 V (gmid tt) and tens of uA at 1.8 V:
* 3 to 5 ns on 45 fF
xihp3 hsb hsn VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- RESET (OFFSET STORING) ----
* S1: OTA output to SUM, at 0.4 V so an NMOS alone; minimum width and L 0.5 for small charge into SUM
* (about 1 fC -> 0.16 mV on 6.25 pF) and low leakage when off; Ron about 5 kohm inside the unity-gain loop
* (about 10 kohm at ss_cold). At the start of RST it carries the capacitor's reset current into SUM, up to
* about 15 uA at ss_cold in saturation (OTA output near 1.2 V): it sets how fast VO can fall (S2 below)
xs1 OOUT RST SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S2: VO to VCM. W 0.42 L 0.5 passes about the 15 uA that S1 feeds into SUM, so the OTA holds SUM (0.40 to
* 0.48 V) while VO falls from full scale; VO - SUM settles to 0.056 mV 300 ns before RST ends (integ_reset,
* ss_cold). A wider S2 draws more than S1 can feed and drags SUM down at the start of RST.
xs2 VO RST VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S3: OTA output to VO, 0.3 to 1.6 V: low-VT transmission gate, Ron about 1 kohm over the swing (in the
* loop: its pole with the VO load stays far above the 8 to 12 MHz crossover, intloop)
xs3n OOUT rstb VO VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p OOUT RST VO VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- STEERING ----
* IIN to SUM while STOP is low: NMOS at 0.4 V, Ron about 5 kohm (5 mV at 1 uA, mirror node stays at 0.4 V);
* L 0.5 keeps its leakage (VGS = -0.4 V when off) and injection small, alike in the three integrators
xstn IIN stopb SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* IIN to VDD while STOP is high: PMOS, L 1 so its off leakage into IIN (VGS = 0) stays far below 1 nA at
* ff_hot; Ron is no matter (1 uA only lifts the mirror node to near VDD)
xstp IIN stopb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- HOLD ----
* Low-VT transmission gate (regular VT leaves a dead zone near 1 V at 1.62 V, ss) and a 23 kohm poly resistor on
* the VH side, sized for settling: tau = (R + gate) x 2.1 pF, 45 ns at ff_hot to 85 ns at ss_cold, so 0.9 us of
* conduction settles to 0.005 %. Most of the gate's charge at turn-off goes to VO; the dummy xhpd takes back the
* PMOS's share on hm, the NMOS's share stays (its pedestal, -0.05 % FS or less, hold_mid).
* NMOS W 2: mid-range VO (0.8 V, where the zero integrator always holds) at 1.62 V, ss_cold leaves both devices
* about 0.8 V of drive against a body-raised threshold; W 2 keeps the gate's resistance there low enough to settle
xhn VO hsn hm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS 1.5/0.6: carries VO near 1.2 V at 1.62 V, ss_cold (VSG 1.2 V); L 0.6 rather than the minimum 0.35
* cuts its off leakage at ff, 125 C, 1.62 V (VSG = VH - VDD = -0.4 V) from 0.7 nA to under 30 pA
xhp VO hsb hm VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dummy PMOS on hm, gate hsbb (falls just after hsb rises): takes back the main PMOS's share of charge on hm;
* W L 0.25 um2 set by simulation with the 23 kohm resistor and these edges (integ_tran)
xihn4 hsbb hsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihp4 hsbb hsb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhpd hm hsbb hm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* res_high_po 0.35 x 23.8 um: 680 ohm heads + 325 ohm/sq x 24.05/0.35 = 23 kohm
xrh hm VH VSS sky130_fd_pr__res_high_po w=0.35 l=23.8

* ---- WIRE LOADS (estimated) ----
cw_sum SUM VSS 5f
cw_vo VO VSS 10f
cw_oout OOUT VSS 5f
cw_vh VH VSS 5f
cw_hm hm VSS 2f
.ends integrator_sw
