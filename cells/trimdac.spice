* trimdac: 6-bit offset-binary trim current DAC of meisense.
* 64 unit sinks on vgamp's folding nodes: code units to TRP (SNS side), 64 - code units to TRN (one
* unit always on TRN), so code 32 is zero trim and each code step moves two units; a higher code makes the
* settled virtual-ground error more negative. D5 is the MSB.
* The unit current follows the input pair's gm: a replica pair (1/16 of a pair side, same current
* density: 0.25 uA/um, L 1) sees a fixed input step dV = IR*R (0.5 uA x 40 kohm = 20 mV); its output
* difference gm_rep*dV sets the unit (difference / 5), so the input-referred LSB = 2*dV/(16*5) = 0.25 mV by
* the ratios; simulated 0.30 mV (the pair runs deeper in weak inversion than its replica: 18 uA tail)
* holds over corners as a voltage (the poly resistor is the only corner term, about +-10 %).
* Sizes from build/gmid (tt, 27 C, |VDS| 0.9 V); currents are typical (IB = 2 uA).
.subckt trimdac D0 D1 D2 D3 D4 D5 TRP TRN IB VDD VSS
* ---- bias ----
* IB reference diode, 2 uA at 1 uA/um (L 2: gm/ID 14)
xmb0 IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 0.5 uA sink into the PMOS bias diode
xmb1 PB IB VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
* PMOS bias diode, 0.5 uA at 0.25 uA/um (L 4: gm/ID 11)
xmb2 PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- input step dV = IR * R on the replica gates ----
* IR = 0.5 uA source
xmr0 G2 PB VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 40 kohm of res_high_po (325 ohm/sq, 120 squares): dV = 0.5 uA x 40 kohm = 20 mV, small against 2nUT so the replica stays linear
xr1 G2 G1 VSS sky130_fd_pr__res_high_po w=1 l=120
* sets the replica common mode near 0.85 V (1.2 uA/um at L 8, gm/ID 6)
xmr1 G1 G1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- replica of the input pair (1/16 of a side) ----
* replica tail, 1 uA (1/16 of the 16 uA pair tail)
xmt RT IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
* replica, 0.5 uA at 0.25 uA/um (L 1: gm/ID 21), as the pair
xmq1 DA G1 RT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica, gate dV higher: carries gm_rep*dV more
xmq2 DD G2 RT VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS mirror of the replica's first side, 0.5 uA (L 8, 32 um2 for matching)
xmp1 DA DA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* copy into the second side
xmp2 DD DA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* takes the difference gm_rep*dV = 0.21 uA at the mirror's density (same VSD as xmp1)
xmpd DD DD VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=8 ad=0.377 as=0.377 pd=3.18 ps=3.18
* copies the difference
xmpc NDG DD VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=8 ad=0.377 as=0.377 pd=3.18 ps=3.18
* unit reference diode: 5 units, so a unit = difference / 5 = 42 nA (weak inversion, gm/ID 25)
xmnd NDG NDG VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=8 ad=1.45 as=1.45 pd=10.58 ps=10.58
* bit 0: 1 unit sink on node U0, steered by D0
* unit sink, 42 nA at 0.042 uA/um (L 8: gm/ID 25); 8 um2 keeps sigma(unit) near 4 % for monotonicity
xu0_0 U0 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steer to TRP when D0 = 1 (also cascodes the units)
xsp0 TRP D0 U0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* steer to TRN when D0 = 0
xsn0 TRN DB0 U0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* inverter for DB0 (kit-cell size)
xin0 DB0 D0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xip0 DB0 D0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* bit 1: 2 unit sinks on node U1, steered by D1
xu1_0 U1 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xu1_1 U1 NDG VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* steer to TRP when D1 = 1 (also cascodes the units)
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
* steer to TRP when D2 = 1 (also cascodes the units)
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
* steer to TRP when D3 = 1 (also cascodes the units)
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
* steer to TRP when D4 = 1 (also cascodes the units)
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
* steer to TRP when D5 = 1 (also cascodes the units)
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
* ---- estimated wire loads ----
cw_ndg NDG VSS 5f
cw_dd DD VSS 2f
.ends trimdac
