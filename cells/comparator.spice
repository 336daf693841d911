* comparator: continuous-time comparator and STOP latch of meisense.
* Preamp: NMOS pair (input common mode 1.2 V) on poly-resistor loads: gain about 10, fast, its offset share
* set by resistor matching. Gain stage: NMOS pair with PMOS mirror (differential to single-ended, gain about
* 50). Inverter: class-A PMOS inverter whose device copies the mirror's density and whose load copies the
* IB unit, so it switches at the gain stage's own balance point at every corner; then a CMOS inverter and
* a transistor-level SR latch (q = NOR2(CLR, qb), qb = NOR3(set, FSTOP, q)): set by the crossing or FSTOP,
* cleared by CLR, CLR dominant. STOP = q through two inverters, STOPB = q through one.
* Polarity: INP > INN -> n1b up, n1a down -> n2 up -> n3 down -> n4 up -> set.
* Bias: 2 uA into IB (diode-connected unit); tails and the inverter load are copies of that unit:
* preamp 8 uA, gain stage 6 uA, inverter 2 uA: 16 uA static (budget 20 uA).
* No bias (review R6): every current source is off and a detector pulls the gain-stage output low ("not crossed").
.subckt comparator INP INN CLR FSTOP STOP STOPB IB VDD VSS
xmib IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; bias reference, diode-connected unit nfet W/L=2/2: 2 uA is 1 uA/um at L=2, gm/ID about 14 (table), VGS 0.69 tt (IB pin in 0.5-0.9 V); long L and moderate inversion so the copies match and keep VDS margin
* preamp
xmt1 t1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; preamp tail: 4 units = 8 uA; tail node 0.5-0.65 V over corners
xmt2 t1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt3 t1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt4 t1 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 n1a INP t1 VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; preamp pair W/L=10/4: 4 uA each is 0.1 uA/um at L=4, gm/ID about 21 (gm 84 uS); 40 um2 each: sigma(dVT) about 0.9 mV from a 30-sample probe (5.6 mV um)
xm2 n1b INN t1 VSS sky130_fd_pr__nfet_01v8 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58  ; preamp pair, matched to xm1
xr1 VDD n1a VSS sky130_fd_pr__res_high_po w=0.35 l=120  ; preamp load, res_high_po W=0.35 L=120: about 126 kohm (about 370 ohm/sq): gain gm*R about 10 at 4 uA, drop about 0.5 V so n1 stays about 0.5 V over the tail at ss_cold
xr2 VDD n1b VSS sky130_fd_pr__res_high_po w=0.35 l=120  ; preamp load, matched to xr1
* gain stage
xmt21 t2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; gain-stage tail: 3 units = 6 uA
xmt22 t2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt23 t2 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6 n2d n1b t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; gain-stage pair W/L=2/1: 3 uA each is 1.5 uA/um at L=1, gm/ID about 12; small gates keep the preamp nodes fast (RC about 4 ns), and its offset is divided by the preamp gain
xm7 n2 n1a t2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; gain-stage pair, matched to xm6
xm8 n2d n2d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; gain-stage mirror, pfet lvt W/L=1/1: 3 uA is 3 uA/um at L=1, gm/ID about 6 (low gm: small offset share), VSG about 0.8 tt; lvt for headroom at 1.62 V; small for a fast mirror pole
xm9 n2 n2d VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; gain-stage mirror, matched to xm8
* class-A inverter: copies the mirror's density at the IB unit current, so it trips where the gain stage balances
xm10 n3 n2 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.67 l=1 ad=0.1943 as=0.1943 pd=1.92 ps=1.92  ; class-A inverter PMOS, pfet lvt W/L=0.67/1: 2/3 of xm8 at 2/3 of its current (2 uA against 3 uA), so the same VSG: it trips at the gain stage's balance
xml3 n3 IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; class-A inverter load: 1 unit = 2 uA
* no-bias detector (review R6): det is high only when IB carries no current; then xnpd pulls n2 low ("not crossed"),
* so no current source can let the latch set itself. With bias, det sits at VSS and xnpd is off (no offset).
xpdet1 det IB pdet VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; detector pull-up, two pfet W/L=0.42/8 in series, gate on IB: under 0.3 uA with bias (VSG = VDD - VIB), on when IB is at 0
xpdet2 pdet IB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xndet det IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; detector pull-down: one IB unit, can sink 2 uA, so det sits near VSS whenever IB is biased
xnpd n2 det VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; no-bias pull-down of the gain-stage output, off (VGS about 0) with bias
* logic inverter: n4 high = crossed
xmin n4 n3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; logic inverter, minimum size
xmip n4 n3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* latch: qb = NOR3(n4, FSTOP, q), q = NOR2(CLR, qb)
xnq1 qb n4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; NOR3 pull-down, minimum size (logic)
xnq2 qb FSTOP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnq3 qb q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpq1 qb q pq1 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1  ; NOR3 series pull-up, 3x wide for the stack
xpq2 pq1 FSTOP pq2 VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xpq3 pq2 n4 VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xnr1 q CLR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; NOR2 pull-down, minimum size
xnr2 q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpr1 q qb pr1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  ; NOR2 series pull-up, 2x wide
xpr2 pr1 CLR VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output drivers: STOPB = not q (one stage), STOP = not qn (pre-driver, then driver); each drives about 60 fF
xni1 qn q VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; pre-driver inverter
xpi1 qn q VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xns STOP qn VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; STOP driver: 60 fF in under 1 ns at ss_cold
xps STOP qn VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; STOP driver pull-up
xnb STOPB q VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; STOPB driver: 60 fF in under 1 ns at ss_cold
xpb STOPB q VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58  ; STOPB driver pull-up
cw_det det VSS 1f  ; estimated wire load
cw_t1 t1 VSS 2f  ; estimated wire load
cw_n1a n1a VSS 3f  ; estimated wire load
cw_n1b n1b VSS 3f  ; estimated wire load
cw_t2 t2 VSS 1f  ; estimated wire load
cw_n2d n2d VSS 2f  ; estimated wire load
cw_n2 n2 VSS 2f  ; estimated wire load
cw_n3 n3 VSS 1f  ; estimated wire load
cw_n4 n4 VSS 1f  ; estimated wire load
cw_q q VSS 1f  ; estimated wire load
cw_qb qb VSS 1f  ; estimated wire load
cw_qn qn VSS 1f  ; estimated wire load
.ends comparator
