* keepalive: the virtual-ground loop's keep-alive current and its cancelling copy (design review F1).
* The one-quadrant loop (vgamp's PMOS feedback device can only carry current out of IN) has no operating point
* when the sense current is below Verr / Rsense: it rests on its rail, the data mirror's input discharges, and a
* step from zero reads wrong for frames. IKA sources 0.5 uA into IN, so the feedback device and the data mirror
* always carry the sense current plus 0.5 uA; IKC sources a matched 1/10 copy (0.05 uA) into the data mirror's 1/10
* output (the data integrator's IIN, before the steering switches), so the integrated current is Isense / 10
* again, whatever the keep-alive. Both come from one PMOS diode of the same unit devices, fed by a cascoded copy of
* the reference mirror's input unit (GREF, VCN as in cells/bias.spice): every current is a copy of IREF.
* Residual of the cancellation: the data mirror's ratio error times 0.5 uA; the units' mismatch (about 1.5 % of
* the 0.05 uA copy, 0.01 % FS, one sigma); and the IKA units' VSD, VDD - PWR (0.12 to 1.08 V), against the IKC
* unit's, VDD - 0.4 V: channel-length modulation and, at 1.62 V and PWR 1.5 V, the edge of saturation. Hence
* L 8 (gm/gds about 570 at gm/ID 15, against 300 at L 4) and only 0.5 uA: the keep-alive need only exceed the
* largest trimmed error over the sense device's resistance (about 1 mV / 3.4 kohm = 0.3 uA at tt, PWR 1.2 V).
* Static current at IREF = 10 uA: 0.5 + 0.5 + 0.05 = 1.05 uA.
.subckt keepalive GREF VCN IKA IKC VDD VSS
* NMOS unit as in the mirror: nfet W/L=6/6, 0.5 uA at IREF 10 uA (gm/ID about 22); gate on GREF
xnk nk GREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascode unit as in the mirror (nfet lvt W/L=4/1, gate on VCN), so the copy sees the mirror's own VDS
xnkc pk VCN nk VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode: ten keep-alive units in parallel carry the 0.5 uA, 0.05 uA each
* unit: pfet lvt W/L=3/8, 0.05 uA is 0.0167 uA/um at L 8, gm/ID about 15, VSG about 0.5 tt; 24 um2 for about 1.5 % sigma
xpk1 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpk2 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpk3 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpk4 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpk5 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpk6 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpk7 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpk8 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpk9 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xpk10 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
* IKA: ten units, 0.5 uA into IN (the sense drain, 0.9 to 1.5 V)
xka1 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xka2 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xka3 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xka4 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xka5 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xka6 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xka7 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xka8 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xka9 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
xka10 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
* IKC: one unit, 0.05 uA into the data mirror's 1/10 output (at the summing node, about 0.4 V)
xkc1 IKC pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
cw_pk pk VSS 5f  ; estimated wire load (gate line of 21 units)
cw_nk nk VSS 1f  ; estimated wire load
.ends keepalive
