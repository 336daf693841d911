* vgamp: virtual-ground amplifier of meisense
.subckt vgamp SNS FB PWR OUT CAL DEC TRP TRN IB VDD VSS
* NMOS-input (low-VT) folded cascode with a cascoded tail, floating class-AB output and cascoded-Miller
* compensation, driving the low-VT PMOS feedback device (source FB, drain OUT). SNS above PWR makes the output
* fall and the feedback device conduct more. In CAL the SNS-side gates sit on PWR, the feedback gate on VDD and
* the Miller capacitor is open; DEC = 1 when the output is high. ACAL (CAL with a delayed falling edge) keeps the
* feedback device off and the output at VDD for 0.8 to 2 us after CAL falls, so the loop closes from off.
* Sizes from build/gmid (tt, 27 C, |VDS| 0.9 V); currents are typical (IB = 2 uA). sky130's W bins make unlike
* widths copy with a few % to 20 % of error, so ratios are set and checked by simulation (vgamp_dc).

* ---- BIAS ----
* IB reference diode, the unit of every NMOS sink
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1 uA/um, L 2: gm/ID 14, VGS 0.7
xmb1 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 2 uA into the VBP diode
xmb2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58  ; gm/ID 10; the folding sources' density and W bin
xmb3 VCP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; W 2 L 4: about 1.2 uA, still 1.21 uA at ss_cold with 0.17 V of VDS
* VCP = VDD - I R - VSG(replica): the folding sources keep about 0.2 V of VSD at every corner, and the output
* branch's PMOS cascode follows it
xrcp VDD VCR VSS sky130_fd_pr__res_high_po_0p35 l=190  ; about 190 kohm
xmb4 VCP VCP VCR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; replica of the PMOS cascode, body on VDD as the cascode's
xmb5 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58  ; 1.2 uA into the VCN diode
xmb6 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; gm/ID 7: the NMOS cascodes leave 0.17 to 0.21 V on the load

* ---- CLASS-AB BIAS STACKS ----
* Both loops are low VT, so the PMOS stack fits 1.62 V at ss, -40 C (its sink keeps 0.11 V there).
xmr1 NP1 NP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.125 l=1 ad=0.3262 as=0.3262 pd=2.83 ps=2.83  ; output PMOS replica at 1/8 W
xmr2 VBPAB VBPAB NP1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58  ; class-AB PMOS replica at 1/6 W
xmr3 VBPAB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 1 uA sink
* The NMOS stack runs at half the PMOS stack's current, which balances the loops against the W-bin gain of the
* wide NMOS devices.
xmr4 VBNAB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; 0.7 uA source
xmr5 VBNAB VBNAB NN1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08  ; class-AB NMOS replica at 1/6 W
xmr6 NN1 NN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; output NMOS replica at 1/8 W

* ---- INPUT STAGE ----
xmt1 TS0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58  ; tail sink, 16 uA by its W bin
xmt2 TAIL VCN TS0 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; tail cascode: holds the tail over the 0.9 to 1.5 V input range
* common-centroid quad: A and D on SNS, B and C on PWR; low VT for the 0.9 V input floor, 32 um2 a side keeps
* sigma(Vos) under 1 mV
xm1a TRP INS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 4 uA, gm/ID 21
xm2a TRN PWR TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm2b TRN PWR TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm1b TRP INS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- FOLDED CASCODE ----
* The folding sources carry 22 uA, which leaves about 12 uA in each cascode branch, so the cascode's gm
* exceeds the pair's and the cascoded-Miller feedforward stays under 1.
xmp1 TRP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=76 l=4 ad=22.04 as=22.04 pd=152.58 ps=152.58  ; gm/ID 10, long for matching
xmp2 TRN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=76 l=4 ad=22.04 as=22.04 pd=152.58 ps=152.58
xmp3 AL VCP TRP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; W 24: small VSG, so VCP stays 0.17 V above VSS at ss_cold
xmp4 A VCP TRN VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; output branch
* floating PMOS source of the left branch: the whole branch at the class-AB PMOS's density, so AL sits at A.
* It has no NMOS half, whose gate would need BL + VGS = 1.66 V at ss_cold, 1.62 V.
xmfp BL VBPAB AL VDD sky130_fd_pr__pfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58
xmabp B VBPAB A VDD sky130_fd_pr__pfet_01v8_lvt w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58  ; class-AB control, 6 uA at balance
xmabn A VBNAB B VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58  ; class-AB control, 6 uA at balance
xmn3 BL VCN NL VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58  ; NMOS cascode, L 1 W 24 for its flicker noise at the load's low VDS
xmn4 B VCN NR VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* wide-swing NMOS mirror, gate on the cascode drain
xmn1 NL BL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; L 8 for flicker noise (its noise current goes as 1/L^2)
xmn2 NR BL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* ---- CLASS-AB OUTPUT STAGE ----
* The output PMOS's VSG must cover the folding source and the PMOS cascode at ff, 125 C; low VT leaves the
* class-AB pair 0.29 V at 1.62 V, ss, -40 C.
xmop AO A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58  ; 6 uA quiescent, L 1
xmon AO B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58  ; 6 uA quiescent, gm/ID 20; W 16 keeps B above the output cascode's source at ff_hot
* cascoded Miller capacitor to the PWR-side folding node, open in CAL. The worst point is ss_cold, PWR 0.9 V,
* 1 % FS on the bench's W 2 sense device, where the loop gain is highest.
xcc AO CCB sky130_fd_pr__cap_mim_m3_1 w=38 l=38  ; 2.9 pF
xmcs CCB CAL TRN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; on while CAL is low
* In CAL the capacitor's inner plate sits on VDD. Left floating, it is pumped past VDD and slows the decision.
xmcu CCB CALB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- CAL LOGIC AND SWITCHES ----
xmi1 CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmi2 CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input switches and short: low VT and W 2, so the gates stay driven at 0.9 V, 1.62 V, -40 C without a pole in
* the loop
xms1 INS CALB SNS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; SNS to the SNS-side gates, on while CAL is low
xms2 INS CAL SNS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xms3 INS CAL PWR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PWR to the SNS-side gates, on while CAL is high
xms4 INS CALB PWR VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output switch to the feedback gate, on while ACAL is low; low VT for its resistance at mid-rail, -40 C
xmo1 VG ACALB AO VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmo2 VG ACAL AO VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmo3 VG ACALB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; holds the feedback device off while ACAL is high

* ---- RELEASE WINDOW: ACAL ----
* The window's nets are named A... on purpose: layout/vgcore.py orders its spines by name, and other names
* lengthened the gain nodes' tracks.
xmw1 ARAMP CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  ; ramp reset in CAL
xmw2 ARAMP CAL W1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; ramp enable
xmw3 W1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; about 0.2 uA; W 0.5 because W 1 at L 6 to 16 has no valid ss model bin at -40 C
xmw4 VSS ARAMP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; ramp capacitor, about 0.5 pF of gate
xmw5 ACAL ARAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; ramp detector, long channels against crowbar current
xmw6 ACAL ARAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmw7 ACALB ACAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmw8 ACALB ACAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- OUTPUT FORCED HIGH IN THE WINDOW ----
* While CAL is low and ACAL high, the switches feed the SNS-side folding node from VDD. About 25 uA runs through
* the left branch and the NMOS mirror out of the gain nodes, so the output integrates up to VDD within 0.4 us.
xmf1 TRP ACALB F1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; L 0.5: at L 0.15 its leakage at ff, 125 C moved the trimmed error by 50 uV
xmf2 F1 CAL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; stands in for xmf1 in CAL, so the leakage into TRP is the same in CAL and in conversion

* ---- FEEDBACK DEVICE ----
* Carries the sense current plus the 2 uA keep-alive. L 1 keeps its leakage with the gate at VDD to 62 nA at ff,
* 125 C, 1.62 V, and W 120 keeps 10 uA within the output's reach at ss, -40 C, PWR 0.9 V.
xmfb OUT VG FB FB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=241.58 ps=241.58

* ---- DEC READER: CURRENT-STARVED INVERTER, ONLY IN CAL ----
xmd1 R1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58  ; 0.45 uA source
xmd2 R2 CALB R1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; on in CAL
xmd3 R AO R2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmd4 R AO R3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmd5 R3 CAL R4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  ; on in CAL
xmd6 R4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; 0.5 uA sink
xmd7 R CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; R high while CAL is low, so DEC = 0
xmd8 DEC R VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88  ; drives kit-cell inputs
xmd9 DEC R VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vgamp
