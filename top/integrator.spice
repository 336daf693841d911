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
* their leakage is negligible while SUM stays above 0.15 V (design review R8). A hold transfer must not
* pull SUM: the hold switch turns on over tens of ns (see the hold-switch gates), so the OTA keeps up;
* SUM stays above 0.30 V at ff_hot even for the first transfer onto an empty hold capacitor (integ_tran: 0.307 V).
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
* hold-switch gates: a minimum inverter, then two inverters in a chain (hsn in phase with HS, hsb its
* complement after it). They turn the switch on slowly and off fast (design review R8):
*  - on: hsn is pulled up by a weak PMOS into about 65 fF, so it rises over 55 / 65 / 95 ns (10-90 %,
*    ff_hot / tt / ss_cold, integ_tran) and the NMOS switch, a source follower onto hm while VH is below
*    VO, lets the transfer current grow over tens of ns instead of stepping within 1 ns; hsb then falls
*    through a weak NMOS into about 45 fF in 22 ns, 35 / 41 / 62 ns after HS. The OTA, whose output
*    gate slews at a few uA into ~70 fF, follows such a ramp; a current step of 30-50 uA (0.8 to 1.3 V
*    over the resistor) before it answers pulled the summing node to 0.08 V at ff_hot (0 V to full scale)
*  - off: the strong side of each inverter (xihn2, xihp3, L 1) gives edges of 2 to 5 ns, so the PMOS goes
*    off within a few ns of the NMOS: the channel charge then drains mostly to VO before the channel is
*    gone (with a slow turn-off VO, which has only ~0.15 pF, kicks and VH follows it through the resistor)
xihn hsbf HS VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihp hsbf HS VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* hsn pull-down (turn-off): nfet L 1, 4.4 uA/um at VGS 0.77 and far more at 1.8 V (gmid tt): a few ns on 65 fF
xihn2 hsn hsbf VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* hsn pull-up (turn-on, slow): pfet L 8 at VSG 1.8 V gives 2.3 uA/um (gmid tt, |VDS| 0.9 V), about 1 uA
* from W 0.42: 65 fF x 1.8 V / 1 uA is about 120 ns; measured 10-90 % 65 ns at tt (more current at the
* larger |VDS| early in the edge)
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

* ---- reset (offset storing) ----
* S1: OTA output to SUM, at 0.4 V so an NMOS alone; minimum width and L 0.5 for small charge into SUM
* (about 1 fC -> 0.16 mV on 6.25 pF) and low leakage when off; Ron about 5 kohm inside the unity-gain loop
* (about 10 kohm at ss_cold). At the start of RST it carries the capacitor's reset current into SUM, up to
* about 15 uA at ss_cold in saturation (OTA output near 1.2 V): it sets how fast VO can fall (S2 below)
xs1 OOUT RST SUM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S2: VO to VCM, at 0.4 V; W 0.42 L 0.5. The reset from full scale (integ_reset, ss_cold): VO falls at
* 2.4 V/us, about 15 uA, which is what S1 passes into SUM with the OTA output held at 1.2 V, so S1 and S2
* carry about the same and the OTA holds SUM (0.40 to 0.48 V); VO reaches VCM 450 ns into RST and VO - SUM
* is settled (0.056 mV) by 700 ns, 300 ns before RST falls. L 1 (the first cut) passed about 12 uA at first
* and then set tau about 115 ns at ss_cold: 1.6 mV was left on the capacitor after a full-scale frame and
* 0.07 mV after a 1 % frame, a memory of 0.19 % FS from one frame to the next (integ_reset), which was
* hold_settle's 0.165 % FS in the channel. Not wider: W 0.84 L 0.5 drew more than S1 can feed, so VO
* dragged SUM down (to 0.25 V at ss_cold, 0.09 V at ff_hot, at the start of RST); with L 0.5 SUM stays
* above 0.37 V at ff_hot. Half the channel charge of the L 1 device; off leakage as S1's (L 0.5, VGS -0.4 V)
xs2 VO RST VCM VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* S3: OTA output to VO, 0.3 to 1.6 V: low-VT transmission gate, Ron about 1 kohm over the swing (in the
* loop: its pole with the VO load stays far above the 8 to 12 MHz crossover, intloop)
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
* 23 kohm poly resistor on the VH side. The slow turn-on above limits the transfer current's rise, so the
* resistor no longer has to limit its peak: it is sized for settling. tau = (R + gate) x 2.1 pF: about 45
* ns at ff_hot and 85 ns at ss_cold (res high, cold, VO 1.1 V at 1.62 V where only the PMOS conducts and the
* gate adds about a third), so 0.9 us of conduction settles to 0.005 % at ss_cold (integ_tran); at VO 0.8 V
* the NMOS's width sets it (below, hold_mid). With the resistor between gate and VH, most of the gate's charge
* at turn-off goes to VO; of the rest, landing on hm, the PMOS's share is cancelled by the dummy xhpd and the
* NMOS's is not (its pedestal below).
* NMOS W 2: it carries VO near 0.4 V (VGS >= 1.2 V) and, with the PMOS, the middle of the range, where at
* 1.62 V, ss_cold both devices keep only about 0.8 V of gate drive against a body-raised threshold. The zero
* integrator always holds about 0.8 V and a 50 % frame puts the data integrator there: at the minimum width
* (0.42) the gate was about 75 kohm there and a transfer from 1.2 V left 0.90 % FS of the old value on VH
* (hold_mid, ss_cold; 0.97 % FS of main_corners in the channel); W 1 left 0.039 %, W 2 0.0007 %. Its
* overlap charge at turn-off moves the transfer's pedestal to -0.004 / -0.050 / -0.045 % FS at VO 1.2 / 0.8 /
* 0.41 V (hold_mid, ss_cold; the minimum device gave +0.012 / +0.018 / -0.008), and its off leakage the droop
* at ff_hot to -0.012 % FS (integ_tran, VH at full scale, VO at VCM). A dummy NMOS W 1 on hm, gate hsb,
* over-cancelled the pedestal (+0.033 % FS at 1.2 V) and tripled that droop: not used.
xhn VO hsn hm VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS 1.5/0.6: carries VO near 1.2 V at 1.62 V, ss_cold (VSG 1.2 V); L 0.6 rather than the minimum 0.35
* cuts its off leakage at ff, 125 C, 1.62 V (VSG = VH - VDD = -0.4 V) from 0.7 nA to under 30 pA
xhp VO hsb hm VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.6 ad=0.435 as=0.435 pd=3.58 ps=3.58
* dummy PMOS on hm, gate hsbb (falls just after hsb rises): takes back the main PMOS's share of charge on
* hm; W*L 0.25 um2 trimmed by simulation with the 23 kohm resistor and these edges (integ_tran hold_err_pct
* at full scale: L 0.4 gave +0.032 % at ff_hot, L 0.7 -0.010 %; L 0.6 gave +0.009 % ff_hot, +0.002 % tt,
* -0.003 % ss_cold with the minimum NMOS; with the W 2 NMOS -0.041 / -0.031 / -0.023 %, from the NMOS's
* overlap, which this PMOS dummy does not see)
xihn4 hsbb hsb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xihp4 hsbb hsb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xhpd hm hsbb hm VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* res_high_po 0.35 x 23.8 um: 680 ohm heads + 325 ohm/sq x 24.05/0.35 = 23 kohm
xrh hm VH VSS sky130_fd_pr__res_high_po w=0.35 l=23.8

* ---- estimated wire loads ----
cw_sum SUM VSS 5f
cw_vo VO VSS 10f
cw_oout OOUT VSS 5f
cw_vh VH VSS 5f
cw_hm hm VSS 2f
.ends integrator_sw
