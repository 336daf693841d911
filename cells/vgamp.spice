* vgamp: virtual-ground amplifier of meisense.
* NMOS-input (low-VT) folded cascode with cascoded tail, floating class-AB (Monticelli) output (the left
* branch's floating source is its PMOS half alone, see xmfp),
* cascoded-Miller compensation, driving the low-VT PMOS feedback device (source FB, drain OUT).
* Polarity: SNS above PWR makes the output fall and the feedback device conduct more.
* CAL high: SNS-side input switched from SNS to PWR, feedback device held off (gate to VDD, output
* switch open), Miller capacitor opened; DEC = 1 when the output is high (virtual-ground error at the
* present code would be positive). DEC = 0 while CAL is low. For a window of 0.8 to 1.6 us after CAL falls (ACAL
* still high) the feedback device stays off and the output is driven to VDD, so the loop closes from off.
* TRP is the SNS-side folding node (more trim current there makes the settled error more negative), TRN the
* PWR-side folding node.
* Sizes from build/gmid (tt, 27 C, |VDS| 0.9 V); currents are typical (IB = 2 uA).
.subckt vgamp SNS FB PWR OUT CAL DEC TRP TRN IB VDD VSS

* ---- bias: IB reference and its copies ----
* Currents below are those the op check of benches/vgamp_dc.spice reads (closed loop, 1 uA, PWR 1.2 V):
* tt / ss_cold / ff_hot, all at 1.62 V as signoff sim runs that bench (other bias figures: tt at 1.8 V). sky130's W bins make unlike widths copy with a few % to 20 %
* of error, so ratios are set and checked by simulation.
* IB reference diode, 2 uA at 1 uA/um (L 2: gm/ID 14, VGS 0.7); unit for all NMOS sinks
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 uA sink feeding the VBP diode
xmb1 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBP diode, 2 uA at 0.29 uA/um (L 4: gm/ID 10), same density and W bin as the folding sources (W 3.5 here
* copied 26 % low into W 76)
xmb2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
* sink feeding the VCP stack: W 2 L 4, the reference's W bin at half its W/L: 1.19 / 1.21 / 1.16 uA at tt / ss_cold /
* ff_hot (the longer channel copies about 20 % over 1 uA; schematic, vgamp_dc's operating point at 1.62 V), still
* 1.21 uA at ss_cold with its VDS (VCP) at 0.17 V. The W 1 L 2 sink it replaces copied 0.94 / 0.79 / 1.09 uA and ran
* near triode at ss_cold: the folding sources kept 0.143 V at ss, -40 C, 1.62 V with low passives (make crossings)
xmb3 VCP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCP = VDD - I R - VSG(replica of the PMOS cascode): the folding sources keep I R, about 0.2 V, plus the
* replica's extra VSG at its higher density (1.2 uA/um against 0.5): 0.22 / 0.24 / 0.20 V of VSD at tt / ss_cold /
* ff_hot (vgamp_dc, schematic), 0.19 V at ss, -40 C, 1.62 V with low passives; the same drop sets the output
* branch's PMOS cascode (xmp4), which keeps 0.13 V at ff, 125 C, 1.98 V with high passives (L 260 left it 0.07 V:
* make crossings, docs/design-notes.md). A bare L 4 diode gave 0.16 V, 0.21 with L 5 and 0.1 V of spread over
* corners. res_high_po W 0.35 L 190: about 190 kohm (the kit's fixed 0.35 um width, which Magic extracts by name)
xrcp VDD VCR VSS sky130_fd_pr__res_high_po_0p35 l=190
* replica of the PMOS cascode (L 0.5, about 1.2 uA at 1.2 uA/um: gm/ID 11), body on VDD as the cascode's
xmb4 VCP VCP VCR VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 uA source feeding the VCN diode (1.2 uA: W bin)
xmb5 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58
* VCN diode, 1.2 uA at 1.2 uA/um (L 8: gm/ID 7, VGS 0.85): NMOS cascodes leave 0.19 / 0.17 / 0.21 V on the
* load (W 0.5 gave 0.26-0.32 V, and B, 0.38 V at ff_hot, left the output-branch cascode 0.07 V)
xmb6 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- class-AB bias stacks (translinear with the output devices) ----
* Both loops are low VT: with regular-VT class-AB PMOS the PMOS stack needed 1.66 V and its sink sat at
* 0.14 V at tt, 1.8 V. At ss_cold, 1.62 V the PMOS stack still leaves its sink 0.11 V (0.73 uA).
* replica of the output PMOS at 1/8 of its W (same L): 1 uA, the output's density at 8 uA (0.9 uA/um, gm/ID 10)
xmr1 NP1 NP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.125 l=1 ad=0.3262 as=0.3262 pd=2.83 ps=2.83
* replica of the class-AB PMOS at 1/6 of its W: 1 uA at 0.22 uA/um (L 0.5: gm/ID 15, VSG 0.4; L 0.5 for its low VT)
xmr2 VBPAB VBPAB NP1 VDD sky130_fd_pr__pfet_01v8_lvt w=4.5 l=0.5 ad=1.305 as=1.305 pd=9.58 ps=9.58
* 1 uA sink for the PMOS stack (0.96 / 0.73 / 1.14 uA)
xmr3 VBPAB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 0.7 uA source for the NMOS stack (0.68 / 0.66 / 0.66 uA): half the PMOS stack's current, which balances
* the two loops against the W-bin gain of the wide NMOS devices (at 1.1 uA: 9.6 uA NMOS, 0.8 uA PMOS half)
xmr4 VBNAB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* replica of the class-AB NMOS at 1/6 of its W (L 1: gm/ID 18 at 0.55 uA/um)
xmr5 VBNAB VBNAB NN1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.25 l=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
* replica of the output NMOS at 1/8 of its W (0.34 uA/um, gm/ID 20)
xmr6 NN1 NN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- input stage: cascoded tail and the common-centroid quad ----
* tail sink, 16 uA (L 2, gm/ID 14): W 14 against the W 2 reference copies about 8 x IB (15.9 / 17.0 /
* 15.2 uA) by its W bin
xmt1 TS0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58
* tail cascode, 1 uA/um (L 0.5: gm/ID 18): holds the tail over the 0.9-1.5 V input range
xmt2 TAIL VCN TS0 VSS sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* SNS side, quad A: 4 uA at 0.25 uA/um (L 1: gm/ID 21, VGS 0.48 V): low VT for the 0.9 V input floor
xm1a TRP INS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PWR side, quad B (cross-coupled with A, D)
xm2a TRN PWR TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* PWR side, quad C
xm2b TRN PWR TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* SNS side, quad D; 32 um2 a side keeps sigma(Vos) under 1 mV
xm1b TRP INS TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- folded cascode ----
* SNS-side folding source, 22 uA at 0.29 uA/um (L 4: gm/ID 10; 19.8 / 19.0 / 20.9 uA); long for matching; 22 uA leaves about 12 uA in the cascode branch, so the cascode gm exceeds the pair gm and the cascoded-Miller feedforward (gain gm1/gm_casc above the Miller zero) stays under 1 (with 15 uA: loop PM 37 deg at ss_cold, PWR 0.9 V, 10 uA)
xmp1 TRP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=76 l=4 ad=22.04 as=22.04 pd=152.58 ps=152.58
* PWR-side folding source, same
xmp2 TRN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=76 l=4 ad=22.04 as=22.04 pd=152.58 ps=152.58
* PMOS cascode, 12 uA (22 uA folding less 8 uA pair and about 1.3 uA trim; 10.9 / 9.8 / 12.3 uA) at 0.5 uA/um
* (L 0.5: gm/ID 15); W 24 so its VSG is small and VCP stays 0.17 V above VSS at ss_cold (0.32 tt, 0.53 ff_hot)
xmp3 AL VCP TRP VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* PMOS cascode of the output branch; its VSD is VSG(xmop) less the folding source's: 0.19 V at ff_hot (schematic)
xmp4 A VCP TRN VDD sky130_fd_pr__pfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* floating PMOS source of the left branch: carries the whole branch, 12 uA, at the class-AB PMOS's density
* (W = 2 x xmabp: 0.22 uA/um, gm/ID 15), so AL sits at A. Its NMOS half is gone: with its gate on VBNAB it
* carried 2 nA (BL is the mirror's gate, VGS(xmn1) = 0.74 V, not B); a gate of its own would need
* BL + VGS = 1.66 V at ss_cold, 1.62 V.
xmfp BL VBPAB AL VDD sky130_fd_pr__pfet_01v8_lvt w=54 l=0.5 ad=15.66 as=15.66 pd=108.58 ps=108.58
* class-AB control, PMOS: 6 uA at 0.22 uA/um (L 0.5: gm/ID 15) at balance; 3.3 / 1.1 / 6.2 uA
xmabp B VBPAB A VDD sky130_fd_pr__pfet_01v8_lvt w=27 l=0.5 ad=7.83 as=7.83 pd=54.58 ps=54.58
* class-AB control, NMOS: 6 uA at 0.8 uA/um (L 1: gm/ID 18) at balance; 7.6 / 8.7 / 6.0 uA
xmabn A VBNAB B VSS sky130_fd_pr__nfet_01v8_lvt w=7.5 l=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
* NMOS cascode, 12 uA at 0.5 uA/um (L 1: gm/ID 19); L 1, W 24 for its flicker noise (W 12 L 0.5: 17 % of
* the input noise power at tt, because the load's low VDS lets the cascode's noise through)
xmn3 BL VCN NL VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* NMOS cascode of the output branch
xmn4 B VCN NR VSS sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* NMOS mirror (wide-swing: gate on the cascode drain), 12 uA at 0.75 uA/um (L 8: gm/ID 9, VGS 0.74):
* L 8 for flicker noise (at fixed current its noise current goes as 1/L^2); W 8 L 4 was 85 % of the noise
xmn1 NL BL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* NMOS mirror output
xmn2 NR BL VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- class-AB output stage ----
* output PMOS, 6 uA quiescent (5.4 / 5.2 / 6.5 uA; 8 uA at a balanced pair) at 0.7-0.9 uA/um (L 1: VSG 0.39 ff_hot, 0.78 ss_cold): VSG must cover the folding source and the PMOS cascode at ff, 125 C, where W36/L0.5 gave 0.15 V and the cascode sat in triode (A0 fell to 46 dB); low VT leaves the class-AB pair 0.29 V at 1.62 V, ss, -40 C
xmop AO A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* output NMOS, 6 uA quiescent at 0.37 uA/um (L 0.5: gm/ID 20, VGS 0.55 ss_cold, 0.39 ff_hot): W 16 (was 24) so B
* sits above the output-branch cascode's source at ff_hot, and the class-AB pair keeps 0.29 V at ss_cold
xmon AO B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
* cascoded Miller capacitor from the output to the PWR-side folding node, opened in CAL; 2.9 pF (38 x 38 um MIM):
* the worst point is ss_cold, PWR 0.9 V, 1 % FS on the W 2 bench sense device (highest source resistance, so the
* highest loop gain): vgloop 63.1 deg (74.1 at 10 %, 99.9 at 100 %); 2 pF gave 48.9 deg there
xcc AO CCB sky130_fd_pr__cap_mim_m3_1 w=38 l=38
* Miller switch, on while CAL is low (folding node near VDD: PMOS)
xmcs CCB CAL TRN VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* in CAL the capacitor's inner plate sits on VDD (left floating, it is pumped past VDD and slows the decision)
xmcu CCB CALB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58


* ---- CAL logic and switches ----
* CAL inverter (kit-cell size)
xmi1 CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* CAL inverter
xmi2 CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input switch SNS -> SNS-side gates, on while CAL low; low VT and W 2: at 0.9 V, 1.62 V, -40 C a regular-VT gate was nearly off and its resistance with the pair's gates put a 1-2 MHz pole in the loop (PM 12 deg)
xms1 INS CALB SNS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input switch, PMOS half (low VT, same reason)
xms2 INS CAL SNS VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input short PWR -> SNS-side gates, on while CAL high (sized as xms1)
xms3 INS CAL PWR VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input short, PMOS half (sized as xms2)
xms4 INS CALB PWR VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output switch to the feedback gate, on while ACAL low; low VT so that it stays a low resistance in series with the feedback gate at mid-rail, 1.62 V, -40 C
xmo1 VG ACALB AO VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output switch, PMOS half (low VT, same reason)
xmo2 VG ACAL AO VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds the feedback device off while ACAL is high
xmo3 VG ACALB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- release window: ACAL, CAL with a delayed falling edge ----
* The window's nets are named A... on purpose. layout/vgcore.py orders the spines by name, and spines named CALD
* and RAMP lengthened the gain nodes' tracks (0.4 deg of vg_pm at ss_cold, 1.3 % slower decisions).
* ramp reset in CAL
xmw1 ARAMP CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* ramp enable, on while CAL low
xmw2 ARAMP CAL W1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ramp source, about 0.2 uA from VBP. W 0.5 because W 1 at L 6 to 16 has no valid ss model bin at -40 C.
xmw3 W1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ramp capacitor, about 0.5 pF of gate in inversion
xmw4 VSS ARAMP VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ramp detector NMOS (long channel against crowbar current on the slow ramp)
xmw5 ACAL ARAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* ramp detector PMOS (long channel)
xmw6 ACAL ARAMP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ACALB inverter (kit-cell size)
xmw7 ACALB ACAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* ACALB inverter
xmw8 ACALB ACAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- output forced high in the window ----
* While CAL is low and ACAL high, two switches feed the SNS-side folding node from VDD. The extra current (about
* 25 uA, limited as the node rises toward VDD) runs through the left branch and the NMOS mirror out of the gain
* nodes, so the output integrates up on the Miller capacitor, reaches VDD within 0.4 us and stays there. The
* folding node has a low impedance, so the off switch costs neither the loop nor the decision anything.
* window switch on TRP, off while ACAL low. L 0.5 because at L 0.15 its leakage into TRP at ff, 125 C moved the
* trimmed error by 50 uV; W 4 keeps the forcing current.
xmf1 TRP ACALB F1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* window enable, on while CAL low (sized as xmf1, which it stands in for in CAL)
xmf2 F1 CAL VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- feedback device ----
* low-VT PMOS, body on its source (FB); carries the sense current plus the 2 uA keep-alive. L 1, W 120: at L 0.35
* W 40 it leaked 2,490 nA at ff, 125 C, 1.62 V with its gate at VDD (fb_off), more than the keep-alive, so the loop
* rested on its rail at PWR 1.5 V there; L 1 (short-channel roll-off gone, about 0.1 V more threshold at 125 C)
* leaks 62 nA, and W 120 keeps 10 uA within the output's reach at ss, -40 C, PWR 0.9 V (vgerr -0.04 mV there;
* vg_pm 72.6 deg worst at ss_cold with its larger gate)
xmfb OUT VG FB FB sky130_fd_pr__pfet_01v8_lvt w=120 l=1 ad=34.8 as=34.8 pd=241.58 ps=241.58

* ---- DEC reader: current-starved inverter, 0.45 uA, only in CAL ----
* 0.45 uA source (VBP density)
xmd1 R1 VBP VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=4 ad=0.435 as=0.435 pd=3.58 ps=3.58
* enable, on in CAL
xmd2 R2 CALB R1 VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reader PMOS (long channel)
xmd3 R AO R2 VDD sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reader NMOS (long channel)
xmd4 R AO R3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* enable, on in CAL
xmd5 R3 CAL R4 VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* 0.5 uA sink
xmd6 R4 IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* R high while CAL low, so DEC = 0
xmd7 R CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* DEC driver (kit-cell inverter size): drives kit-cell inputs
xmd8 DEC R VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
* DEC driver
xmd9 DEC R VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends vgamp
