* trimdac: 6-bit offset-binary trim current DAC of meisense.
* 64 unit sinks on vgamp's folding nodes: code units to TRP (SNS side), 64 - code units to TRN (one unit always
* on TRN), so code 32 is zero trim and each code step moves one unit from TRN to TRP; a higher code makes the
* settled virtual-ground error more negative. D5 is the MSB.
* How the LSB follows the pair's gm: a code step changes I(TRP) - I(TRN) by 2 Iu, which the input pair cancels
* with LSB = 2 Iu / gm_side (gm_side: one side of vgamp's pair, two W 16 L 1 low-VT devices at 4 uA). The unit
* is Iu = (I2 - I1)/16, the output of a replica pair (low VT, W 16 L 8, 0.5 uA a side: the pair's width and I*L/W,
* so the same gm/ID, and gm_rep = gm_side/16) whose gates differ by dV:
* I2 - I1 = gm_rep * dV * c, with c = tanh(x)/x, x = dV/(2 n UT), the replica's compression (0.92 ss_cold,
* 0.94 tt, 0.96 ff_hot). So LSB = 2 dV c / (16 x 16) = dV c / 128, about 0.3 mV: gm cancels, and the LSB is set by
* dV and by device ratios. dV is a poly ratio across the bench's VREF - VCM (0.8 V): R_a 10 units, R_b 1, R_c 10
* (one unit length, so heads and width error cancel in the ratio), dV = 0.8 V / 21 = 38.1 mV at every corner. The
* first design's dV = IR * R (an IB copy times one resistor) followed the poly's +-14 %: inside the window at the
* three corners, where the resistor's corner partly offset c, but 0.217 and 0.422 mV at the passive crossings (ss
* with low, ff with high passives; make crossings). Left uncancelled: c, and vgamp's tail, 8.7 / 9.4 / 8.0 x IB at
* tt / ss_cold / ff_hot (its W 2 reference against its W 16 tail), which the replica's IB/2 tail does not follow:
* the LSB runs 0.267 (ss) to 0.340 mV (ff) at dV 38.9 mV on the schematic (trimdac_dc, signoff sim, 2026-12-24, at
* the corners and both passive crossings alike). Drawn and extracted (trimdac_dc, signoff sim, 2026-12-24): dV 37.9 mV,
* LSB 0.293 / 0.261 / 0.332 mV at tt / ss_cold / ff_hot and 0.261 / 0.332 mV at the passive crossings, range at least
* +8.33 / -8.11 mV, monotonic.
* The residual of the SAR (keep the trial bit when DEC = 1) lies in 0 to +1 LSB whatever fixed offset this DAC adds:
* the final code is the last kept trial, whose error was positive. So one more unit sinks from TRN in CAL only (a
* half LSB: a code step moves a unit from TRN to TRP, two units of difference), and is dumped to VDD in conversion:
* the search then ends with the conversion's error within -0.5 to +0.5 LSB (design review F1: residual centred).
* Current from VDD 2 uA (replica 1, the two copies 1); IB's 2 uA is the bias block's, the divider's 1 uA flows from VREF
* into VCM (pins of the channel), and the units (about 1.9 uA tt) come out of vgamp's folding sources.
* Sizes from build/gmid (tt, 27 C, |VDS| 0.9 V; L 16 read from the L 8 column at equal I*L/W); IB = 2 uA typical.
.subckt trimdac D0 D1 D2 D3 D4 D5 CAL TRP TRN IB VDD VSS VREF VCM
* ---- bias: IB reference and its 1 uA copy, the replica's tail (NMOS unit W 1.5 L 6: 1 uA is 0.67 uA/um, gm/ID 11
* from the L 8 column at equal I*L/W, VGS about 0.71 V) ----
* IB reference diode, half A: 1 uA (two unit instances carry IB = 2 uA)
xmb0a IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
* IB reference diode, half B
xmb0b IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
* ---- replica step dV = (VREF - VCM) R_b / (R_a + R_b + R_c) on the replica gates ----
* res_high_po at the kit's fixed 0.35 um width (Magic extracts the fixed widths by name), 38 um a unit (about
* 38 kohm): R_a and R_c 10 units each (drawn as 10 bodies of 38 um in series, so the drawn ratio counts heads too;
* written here as one device each, whose two heads give the schematic 38.9 mV against the drawn 37.9), R_b one:
* 800 kohm, 1 uA from VREF;
* G1 = VCM + 0.8 V x 10/21 = 0.78 V, a common mode that leaves the replica tail 0.26 V at ss_cold (0.39 ff_hot)
xra VREF G2 VSS sky130_fd_pr__res_high_po_0p35 l=380
xrb G2 G1 VSS sky130_fd_pr__res_high_po_0p35 l=38
xrc G1 VCM VSS sky130_fd_pr__res_high_po_0p35 l=380
* ---- replica of the input pair: one side of it is 1/16 of a pair side at the pair's I*L/W ----
* replica tail, 1 uA = IB/2 (one IB unit), as the pair's tail is 8 x IB
xmt RT IB VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58
* replica side 1: 0.5 uA in W 16 L 8 = 0.25 uA x L/W as the pair's 4 uA in W 16 L 1 (gm/ID 22 for both, tt; the
* two agree within 1 % at every corner); the pair's width bin; 128 um2 a side: sigma(Vos) 0.7 mV against 38 mV
xmq1 DA G1 RT VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* replica side 2, gate dV higher: carries gm_rep*dV (times the tanh compression) more than side 1
xmq2 DB G2 RT VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* ---- difference I2 - I1 into the unit reference; both replica drains on a PMOS diode, so their VDS match ----
* load diode of side 1, low VT (VSG 0.62 V tt, 0.75 V ss_cold: the replica keeps 0.36 V or more of VDS at 1.62 V, -40 C);
* 0.3 uA at W 8 L 16 (gm/ID 10 from the L8 column at equal I*L/W); 128 um2 for matching
xmla DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load diode of side 2 (0.7 uA: gm/ID 8)
xmlb DB DB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copy of I1 into the NMOS diode xmna (its drain sits low like xmcb's, so both copies err alike and the difference keeps)
xmca NA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* copy of I2 into the unit reference node
xmcb NDG DB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=16 ad=2.32 as=2.32 pd=16.58 ps=16.58
* NMOS diode of I1, 0.3 uA at W 1.5 L 16 (gm/ID 12 from the L8 column at equal I*L/W), 24 um2
xmna NA NA VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
* takes I1 out of the unit reference node, leaving it I2 - I1
xmnc NDG NA VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=16 ad=0.435 as=0.435 pd=3.58 ps=3.58
* unit reference diode: 16 unit instances take I2 - I1, so a unit = (I2 - I1)/16, about 30 nA tt (0.03 uA/um,
* L 8: gm/ID 22, VGS 0.54 V)
xmnd_0 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_1 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_2 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_3 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_4 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_5 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_6 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_7 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_8 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_9 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_10 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_11 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_12 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_13 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_14 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnd_15 NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 0: 1 unit sink on node U0, steered by D0
* unit sink, about 30 nA tt at 0.03 uA/um (L 8: gm/ID 22); 8 um2 keeps sigma(unit) near 2.5 %, so the
* MSB step's sigma is about 0.2 LSB (monotonic)
xu0_0 U0 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steer to TRP when D0 = 1 (also cascodes the units); weak inversion at 1 units (W 0.5 L 0.15)
xsp0 TRP D0 U0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* steer to TRN when D0 = 0
xsn0 TRN DB0 U0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter for DB0 (kit-cell size)
xin0 DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip0 DB0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1: 2 unit sinks on node U1, steered by D1
xu1_0 U1 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1_1 U1 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steer to TRP when D1 = 1 (also cascodes the units); weak inversion at 2 units (W 0.5 L 0.15)
xsp1 TRP D1 U1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* steer to TRN when D1 = 0
xsn1 TRN DB1 U1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter for DB1 (kit-cell size)
xin1 DB1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip1 DB1 D1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 2: 4 unit sinks on node U2, steered by D2
xu2_0 U2 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_1 U2 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_2 U2 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu2_3 U2 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steer to TRP when D2 = 1 (also cascodes the units); weak inversion at 4 units (W 0.5 L 0.15)
xsp2 TRP D2 U2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* steer to TRN when D2 = 0
xsn2 TRN DB2 U2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter for DB2 (kit-cell size)
xin2 DB2 D2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip2 DB2 D2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 3: 8 unit sinks on node U3, steered by D3
xu3_0 U3 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_1 U3 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_2 U3 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_3 U3 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_4 U3 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_5 U3 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_6 U3 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu3_7 U3 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steer to TRP when D3 = 1 (also cascodes the units); weak inversion at 8 units (W 0.5 L 0.15)
xsp3 TRP D3 U3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* steer to TRN when D3 = 0
xsn3 TRN DB3 U3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter for DB3 (kit-cell size)
xin3 DB3 D3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip3 DB3 D3 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 4: 16 unit sinks on node U4, steered by D4
xu4_0 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_1 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_2 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_3 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_4 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_5 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_6 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_7 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_8 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_9 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_10 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_11 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_12 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_13 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_14 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu4_15 U4 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steer to TRP when D4 = 1 (also cascodes the units); weak inversion at 16 units (W 0.5 L 0.15)
xsp4 TRP D4 U4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* steer to TRN when D4 = 0
xsn4 TRN DB4 U4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter for DB4 (kit-cell size)
xin4 DB4 D4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip4 DB4 D4 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 5: 32 unit sinks on node U5, steered by D5
xu5_0 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_1 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_2 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_3 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_4 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_5 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_6 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_7 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_8 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_9 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_10 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_11 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_12 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_13 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_14 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_15 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_16 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_17 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_18 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_19 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_20 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_21 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_22 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_23 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_24 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_25 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_26 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_27 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_28 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_29 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_30 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu5_31 U5 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steer to TRP when D5 = 1 (also cascodes the units); weak inversion at 32 units (W 0.5 L 0.15)
xsp5 TRP D5 U5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* steer to TRN when D5 = 0
xsn5 TRN DB5 U5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter for DB5 (kit-cell size)
xin5 DB5 D5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip5 DB5 D5 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* always-on unit to TRN: with it, code 32 gives 32 units on each side (zero trim)
xu6_0 U6 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cascode of the always-on unit
xsn6 TRN VDD U6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* centring unit: one more unit, on TRN in CAL only (a half LSB more positive error while the search decides)
xu7_0 U7 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steer to TRN while CAL is high (the steering switches' size)
xsc7 TRN CAL U7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dump to VDD while CAL is low, so the unit's own current stays the same in both modes
xsd7 VDD CALB U7 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* CAL inverter (kit-cell size)
xinc CALB CAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xipc CALB CAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends trimdac
