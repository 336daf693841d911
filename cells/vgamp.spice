* vgamp: virtual-ground amplifier of meisense.
* NMOS-input (low-VT) folded cascode with cascoded tail, floating class-AB (Monticelli) output,
* cascoded-Miller compensation, driving the low-VT PMOS feedback device (source FB, drain OUT).
* Polarity: SNS above PWR makes the output fall and the feedback device conduct more.
* CAL high: SNS-side input switched from SNS to PWR, feedback device held off (gate to VDD, output
* switch open), Miller capacitor opened; DEC = 1 when the output is high (virtual-ground error at the
* present code would be positive). DEC = 0 while CAL is low. TRP is the SNS-side folding node (more
* trim current there makes the settled error more negative), TRN the PWR-side folding node.
* Sizes from build/gmid (tt, 27 C, |VDS| 0.9 V); currents are typical (IB = 2 uA).
.subckt vgamp SNS FB PWR OUT CAL DEC TRP TRN IB VDD VSS

* ---- bias: IB reference and its copies ----
* IB reference diode, 2 uA at 1 uA/um (L 2: gm/ID 14, VGS 0.7); unit for all NMOS sinks
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 2 uA sink feeding the VBP diode
xmb1 VBP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBP diode, 2 uA at 0.29 uA/um (L 4: gm/ID 10), same density as the folding sources
xmb2 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
* 2 uA sink feeding the VCP diode
xmb3 VCP IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VCP diode, 2 uA at 0.5 uA/um (L 4: gm/ID 8, VSG 1.26): PMOS cascodes leave about 0.25 V on the folding sources
xmb4 VCP VCP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 2 uA source feeding the VCN diode
xmb5 VCN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=7 l=4 ad=2.03 as=2.03 pd=14.58 ps=14.58
* VCN diode, 2 uA at 2 uA/um (L 4: gm/ID 7, VGS 0.8): NMOS cascodes leave about 0.15 V on the sinks
xmb6 VCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- class-AB bias stacks (translinear with the output devices) ----
* replica of the output PMOS at 1/8 of its W (same L): 1 uA, the output's density at 8 uA
xmr1 NP1 NP1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.125 l=1 ad=0.3262 as=0.3262 pd=2.83 ps=2.83
* replica of the class-AB PMOS at 1/3 of its W (gm/ID 15)
xmr2 VBPAB VBPAB NP1 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1 uA sink for the PMOS stack
xmr3 VBPAB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 1 uA source for the NMOS stack
xmr4 VBNAB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=3.5 l=4 ad=1.015 as=1.015 pd=7.58 ps=7.58
* replica of the class-AB NMOS at 1/3 of its W (0.75 uA/um, gm/ID 19)
xmr5 VBNAB VBNAB NN1 VSS sky130_fd_pr__nfet_01v8 w=1.33 l=0.5 ad=0.3857 as=0.3857 pd=3.24 ps=3.24
* replica of the output NMOS at 1/8 of its W: 1 uA at 0.33 uA/um (gm/ID 20)
xmr6 NN1 NN1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58

* ---- input stage: cascoded tail and the common-centroid quad ----
* tail sink, 8 x IB = 16 uA (L 2, gm/ID 14)
xmt1 TS0 IB VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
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
* SNS-side folding source, 22 uA at 0.29 uA/um (L 4: gm/ID 10); long for matching; 22 uA leaves about 12 uA in the cascode branch, so the cascode gm exceeds the pair gm and the cascoded-Miller feedforward (gain gm1/gm_casc above the Miller zero) stays under 1 (with 15 uA: loop PM 37 deg at ss_cold, PWR 0.9 V, 10 uA)
xmp1 TRP VBP VDD VDD sky130_fd_pr__pfet_01v8 w=76 l=4 ad=22.04 as=22.04 pd=152.58 ps=152.58
* PWR-side folding source, same
xmp2 TRN VBP VDD VDD sky130_fd_pr__pfet_01v8 w=76 l=4 ad=22.04 as=22.04 pd=152.58 ps=152.58
* PMOS cascode, about 12 uA (22 uA folding less 8 uA pair and about 1.3 uA trim) at 1 uA/um (L 0.5)
xmp3 AL VCP TRP VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* PMOS cascode of the output branch
xmp4 A VCP TRN VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* floating current source of the left branch (PMOS half, 3 uA, gm/ID 15)
xmfp BL VBPAB AL VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* floating current source of the left branch (NMOS half, 3 uA, gm/ID 19)
xmfn AL VBNAB BL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* class-AB control, PMOS (3 uA, gm/ID 15)
xmabp B VBPAB A VDD sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
* class-AB control, NMOS (3 uA, gm/ID 19)
xmabn A VBNAB B VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* NMOS cascode, about 12 uA at 2 uA/um (L 0.5)
xmn3 BL VCN NL VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* NMOS cascode of the output branch
xmn4 B VCN NR VSS sky130_fd_pr__nfet_01v8 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
* NMOS mirror (wide-swing: gate on the cascode drain), about 12 uA at 1.5 uA/um (L 4)
xmn1 NL BL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS mirror output
xmn2 NR BL VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- class-AB output stage ----
* output PMOS, 8 uA quiescent at 0.9 uA/um (L 1: VSG 0.47 ff_hot, 0.86 ss_cold at 13 uA): VSG must cover the folding source and the PMOS cascode (0.35 V) at ff, 125 C, where W36/L0.5 gave 0.15 V and the cascode sat in triode (A0 fell to 46 dB); low VT and the wide output NMOS leave the class-AB pair 0.2 V at 1.62 V, ss, -40 C
xmop AO A VDD VDD sky130_fd_pr__pfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
* output NMOS, 8 uA quiescent at 0.33 uA/um (L 0.5: gm/ID 20, VGS 0.57 ss_cold): wide, so B sits low and the class-AB pair keeps its room at 1.62 V
xmon AO B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* cascoded Miller capacitor from the output to the PWR-side folding node, opened in CAL; 2 pF (31 x 31 um MIM):
* loop PM 80 deg at the worst point (ss_cold, PWR 0.9 V, 10 uA, where the sense conductance is lowest), 49 deg with 1 pF
xcc AO CCB sky130_fd_pr__cap_mim_m3_1 w=31 l=31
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
* output switch to the feedback gate, on while CAL low; low VT so that it stays a low resistance in series with the feedback gate at mid-rail, 1.62 V, -40 C
xmo1 VG CALB AO VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* output switch, PMOS half (low VT, same reason)
xmo2 VG CAL AO VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* holds the feedback device off in CAL
xmo3 VG CALB VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- feedback device ----
* low-VT PMOS, 10 uA at VSG 0.55 V (ss, -40 C, PWR 0.9 V); body on its source (FB)
xmfb OUT VG FB FB sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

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

* ---- estimated wire loads ----
cw_trp TRP VSS 5f
cw_trn TRN VSS 5f
cw_a A VSS 3f
cw_b B VSS 3f
cw_ao AO VSS 5f
cw_vg VG VSS 5f
cw_ins INS VSS 3f
cw_tail TAIL VSS 3f
.ends vgamp
