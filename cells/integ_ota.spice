* integ_ota: two-stage OTA of the meisense integrators (data, reference, zero).
* Stage 1: PMOS low-VT input pair (input common mode VCM = 0.4 V) folded into NMOS cascodes, low-voltage
* PMOS cascode mirror on top. Stage 2: class-AB common-source pair driven by a floating class-AB control
* pair (Monticelli) in the output branch of the folded cascode: GP and GN are both driven by the folded
* cascode's signal currents, and the floating pair xmnab/xmpab fixes the quiescent current of the output
* pair through two translinear loops (xnr1 + xnr2 = xnout + xmnab, xpr1 + xpr2 = xpout + xmpab).
* Cascoded-Miller compensation: Ccn from OUT to the NMOS cascode's source, Ccp from OUT to the PMOS
* cascode's source (no right-half-plane zero, no nulling resistor).
* Why this speed: in an integrator a two-stage OTA needs a differential input of slope/(2 pi UGF) to
* ramp its output (Miller current Cc*dVo/dt from stage 1); on the reference integrator that shift acts
* as a comparator delay of 1/(2 pi UGF). UGF about 12 MHz (tt) keeps it near 13 ns (about 0.25 % of gain).
* Branch currents (tt, measured): reference 2 uA into IB (bias budget); tail 4 uA, folded tops 2 x 0.93 uA,
* output quiescent 3.3 uA, translinear stacks 2 x 0.5 uA, bias branches 2 uA (PMOS diode 1 uA, VCN and VCP
* 0.5 uA each): about 12.3 uA of the block's own (budget 15 uA).
* Measured (tt / ss_cold / ff_hot): A0 102 / 105 / 79 dB at 0.8 V out; peak source at 1.2 V out
* 249 / 162 / 319 uA, peak sink > 900 uA; loop PM in the hold transfer 63 / 70 / 65 deg.
* Mirrors use equal-width unit devices (the kit's models are binned in W).
* Sizes from build/gmid (tt, 27 C, |VDS| 0.9 V): figure quoted beside each device.
.subckt integ_ota INP INN OUT IB VDD VSS

* ---- bias: IB reference and its copies ----
* reference diode, 2 uA into IB: two units nfet 1.3/4, 0.77 uA/um -> gm/ID 12, VGS 0.70 V, gm/gds 308
xmref1 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmref2 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18
* 1 uA sink for the PMOS bias diode: one unit of the reference (unit nfet 1.3/4, 0.77 uA/um, gm/ID 12)
xmnb1 vbp IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18
* PMOS bias diode 1 uA: unit pfet 2.9/2, 0.34 uA/um -> gm/ID 12, VSG 1.15 V, gm/gds 602 (tail's reference)
xmpb vbp vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.9 l=2 ad=0.841 as=0.841 pd=6.38 ps=6.38
* NMOS cascode bias VCN, 0.5 uA from a bias-diode copy at L 4 (half the unit's current) into a long
* diode: nfet W/L 0.42/16 runs at 2.4 uA/um of an L 8 device -> VGS about 0.93 V, 0.3 V above the
* cascodes' 0.62 V, so the folding nodes sit near 0.28 V (sinks' Vdsat about 0.15 V)
xmcn1 vcn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.9 l=4 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmcn2 vcn vcn VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* PMOS cascode bias VCP, 0.5 uA sink (unit at L 8) into a small diode: pfet_lvt W/L 0.42/2 -> VSG about
* 0.77 V, above the cascodes' 0.47 V by the top devices' headroom (about 0.28 V)
xmcp1 vcp IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=8 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmcp2 vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- stage 1: input pair and tail ----
* tail 4 uA: four copies of the unit bias diode (1 uA each, gm/ID 12, gm/gds 602)
xmt1 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.9 l=2 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmt2 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.9 l=2 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmt3 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.9 l=2 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmt4 tail vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.9 l=2 ad=0.841 as=0.841 pd=6.38 ps=6.38
* input pair, 2 uA each: pfet_lvt L 1, 0.133 uA/um -> gm/ID 15, gm 30 uS, VSG 0.47 V; low VT so that with
* the gates at 0.4 V the tail keeps 0.6 V at 1.62 V, ss; body on the source node (no body effect)
xm1 fr INP tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
xm2 fl INN tail tail sky130_fd_pr__pfet_01v8_lvt w=15 l=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
* folding sinks 3 uA (2 uA of the pair + 1 uA of the branch): three units each, gm/ID 12, gm/gds 308
xmsl1 fl IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmsl2 fl IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmsl3 fl IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmsr1 fr IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmsr2 fr IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmsr3 fr IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=4 ad=0.377 as=0.377 pd=3.18 ps=3.18

* ---- stage 1: folded cascode branches, 1 uA each ----
* NMOS cascodes: nfet L 1, 0.5 uA/um -> gm/ID 19, gm/gds 165, VGS 0.62 V (folding nodes near 0.3 V)
xncl pl vcn fl VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xncr gn vcn fr VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* top mirror: pfet_lvt L 2, 0.176 uA/um -> gm/ID 12, gm/gds 157, VSG 0.55 V (low VT: PL stays near
* VDD - 0.6 V, leaving the left NMOS cascode its headroom at 1.62 V)
xtl tl pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.7 l=2 ad=1.653 as=1.653 pd=11.98 ps=11.98
xtr tr pl VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5.7 l=2 ad=1.653 as=1.653 pd=11.98 ps=11.98
* PMOS cascodes: pfet_lvt L 1, 0.133 uA/um -> gm/ID 15, gm/gds 57, VSG 0.47 V; body on source
xcl pl vcp tl tl sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
xcr gp vcp tr tr sky130_fd_pr__pfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* ---- floating class-AB control, 0.5 uA each side ----
* nfet_lvt L 1, 0.5 uA/um -> gm/ID 19.7; pfet_lvt L 1, 0.135 uA/um -> gm/ID 15 (body on source GP)
xmnab gp vbn gn VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpab gn vbpab gp gp sky130_fd_pr__pfet_01v8_lvt w=3.7 l=1 ad=1.073 as=1.073 pd=8.58 ps=8.58
* NMOS translinear stack 0.5 uA (bias-diode copy at L 4): xnr2 = xmnab; xnr1 = xnout/8 (0.5 uA vs 4 uA)
xmsn vbn vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2.9 l=4 ad=0.841 as=0.841 pd=6.38 ps=6.38
xnr2 vbn vbn nmid VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnr1 nmid nmid VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS translinear stack 0.5 uA (reference unit at L 8, half its current): xpr2 = xmpab; xpr1 = xpout/8
xpr1 pmid pmid VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.75 l=1 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xpr2 vbpab vbpab pmid pmid sky130_fd_pr__pfet_01v8_lvt w=3.7 l=1 ad=1.073 as=1.073 pd=8.58 ps=8.58
xmsp vbpab IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.3 l=8 ad=0.377 as=0.377 pd=3.18 ps=3.18

* ---- class-AB output, quiescent about 3.3 uA (tt) ----
* nfet_lvt L 0.5, W 4: 1 uA/um at 4 uA -> gm/ID 18.5, gm 60-74 uS; sinks > 900 uA with GN lifted to 1.2 V
xnout OUT gn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pfet_lvt L 1, W 6: 0.67 uA/um at 4 uA -> gm/ID 10.5, VSG 0.6 V, which leaves the PMOS cascode and top
* device about 0.2 V each above GP; sources >= 150 uA up to VO = 1.2 V at ss_cold
xpout OUT gp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ---- cascoded-Miller compensation ----
* Ccn, Ccp 0.2 pF each (MIM 9.85 um square): UGF = gm1 / (2 pi (Ccn + Ccp)) = 30 uS / (2 pi 0.4 pF) = 12 MHz
* (tracking shift 13 ns, see above); the integrator's loop crosses at 12 MHz with 63 deg (tt)
xccn OUT fr sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85
xccp OUT tr sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* ---- estimated wire loads ----
cw_gn gn VSS 3f
cw_gp gp VSS 3f
cw_fr fr VSS 3f
cw_tr tr VSS 3f
cw_tail tail VSS 3f
cw_pl pl VSS 2f
cw_out OUT VSS 5f
.ends integ_ota
