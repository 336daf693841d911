* keepalive: the virtual-ground loop's keep-alive current and its cancelling copy (design review F1).
* The one-quadrant loop (vgamp's PMOS feedback device can only carry current out of IN) has no operating point
* when the sense current is below Verr / Rsense: it rests on its rail, the data mirror's input discharges, and a
* step from zero reads wrong for frames. IKA sources 2 uA into IN, so the feedback device and the data mirror
* always carry the sense current plus 2 uA; IKC sources a matched 1/10 copy (0.2 uA) into the data mirror's 1/10
* output (the data integrator's IIN, before the steering switches), so the integrated current is Isense / 10
* again, whatever the keep-alive. Both come from one PMOS diode of the same unit devices, fed by two cascoded copies
* of the reference mirror's input unit (GREF, VCN as in cells/bias.spice): every current is a copy of IREF.
* Why 2 uA and not 0.5 (row zero_step; benches/zs_step.spice): the loop's crossover is about vgamp's unity-gain
* frequency times gm(feedback device) / g(sense device), and at light load the feedback device is in weak inversion,
* gm = I / (n UT), as are the data mirror's units, whose input pole goes with the same current. With 0.5 uA, at
* ff_hot, the loop and the mirror settled with time constants of 0.45 to 0.65 us, so the first 3 % frame after 0 %
* and a 0 % frame after 50 % carried 0.14 and 0.23 % FS of unsettled charge; with 2 uA the sense current settles
* with about 0.2 us (chan_conv, ff_hot) and they carry 0.005 and 0.015 % FS (zero_step 0.014 % FS at ff_hot).
* Why the servo on IKC: IKA's units see VSD = VDD - V(IN), 0.12 to 1.08 V over the span, and a copy at the summing
* node (0.4 V) would see 1.2 V or more; at 2 uA the difference (channel-length modulation, and the edge of
* saturation at 1.62 V, PWR 1.5 V) left 0.4 to 2.6 % FS of zero offset (zs_ka_dc). A small amplifier holds the
* copy's drain x at V(IN) through the cascode xpc: 10 IKC - IKA is within 0.02 % FS over PWR 0.9 to 1.5 V at tt,
* ss_cold and ff_hot, and 0.11 % FS at ss_cold, PWR 1.5 V (the amplifier's input device near triode there, x 5 mV
* under IN); the 0.5 uA cut without a servo left 0.07 to 0.50 % FS.
* Residual of the cancellation: the data mirror's ratio error times 2 uA; the units' mismatch (about 1.5 % of the
* 0.2 uA copy, 0.03 % FS, one sigma); the servo's offset (about 1.7 mV sigma, which moves the copy by under 0.01 %
* FS in saturation and about 0.03 % FS at ss_cold, PWR 1.5 V).
* Static current at IREF = 10 uA: 1 (diode) + 2 (IKA) + 0.2 (IKC) + 0.5 (servo) = 3.7 uA.
.subckt keepalive GREF VCN IKA IKC VDD VSS
* NMOS units as in the mirror: nfet W/L=6/6, 0.5 uA each at IREF 10 uA (gm/ID about 22); gates on GREF; two feed the diode 1 uA
xnk1 nk GREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnk2 nk GREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascode units as in the mirror (nfet lvt W/L=4/1, gate on VCN), so the copies see the mirror's own VDS
xnkc1 pk VCN nk VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnkc2 pk VCN nk VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS diode: five keep-alive units in parallel carry the 1 uA, 0.2 uA each
* unit: pfet lvt W/L=6/4, 0.2 uA is 0.033 uA/um at L 4, gm/ID about 15, VSG about 0.5 tt, VSDsat about 0.13 V;
* 24 um2 for about 1.5 % sigma (as the 0.5 uA cut's W 3 L 8 units, at four times their current); L 4, not 8: the
* servo below gives the copy IKA's own VSD, so the higher gm/gds of L 8 is no longer needed
xpk1 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpk2 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpk3 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpk4 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpk5 pk pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* IKA: ten units, 2 uA into IN (the sense drain, 0.9 to 1.5 V)
xka1 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka2 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka3 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka4 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka5 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka6 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka7 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka8 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka9 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
xka10 IKA pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* IKC: one unit, 0.2 uA; its drain x is servoed to IN's voltage (xpc and the amplifier below), so that it sees the
* IKA units' own VSD, VDD - V(IN), over the whole drain span, in saturation or at its edge alike
xkc1 x pk VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=4 ad=1.74 as=1.74 pd=12.58 ps=12.58
* cascode of the copy, into the data mirror's 1/10 output (the data integrator's summing node, about 0.4 V):
* pfet lvt W/L=20/0.5, 0.2 uA is 0.01 uA/um (deep weak inversion: VSG 0.23 tt, 0.48 ss_cold, -0.07 ff_hot at
* PWR 1.2 V, zs_ka_dc) so that its gate VKC = V(IN) - VSG stays above the amplifier's tail; body on its source
xpc IKC vkc x x sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* servo amplifier: NMOS pair, IN against x, PMOS mirror load, output VKC on the x side (x above IN pulls VKC down,
* which lowers x). It loads IN with a gate only. Pair: nfet lvt W/L=8/2, 0.25 uA each (0.031 uA/um, weak inversion,
* gm/ID about 24; low VT so the tail keeps 0.37 V at PWR 0.9 V, ss_cold); 16 um2 a side, about 1.2 mV sigma
xsa1 ya IKA ts VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsa2 vkc x ts VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* load: pfet lvt W/L=4/2, 0.25 uA each (0.06 uA/um, gm/ID about 17; VSG 0.48 tt, 0.68 ss_cold): low VT for the
* pair's VDS at PWR 1.5 V, VDD 1.62 V (still only 0.05 V on the IN side at ss_cold, whence x 5 mV under IN there)
xsl1 ya ya VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsl2 vkc ya VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* tail: one NMOS unit as in the mirror, 0.5 uA, gate on GREF
xst ts GREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* compensation: the servo's pole at VKC (gm 6 uS into 0.2 pF, about 5 MHz) well under the pole at x
* (gm of xpc, about 6 uS, into some 30 fF)
xcs vkc VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cw_pk pk VSS 5f  ; estimated wire load (gate line of 16 units)
cw_nk nk VSS 1f  ; estimated wire load
cw_x x VSS 2f  ; estimated wire load
cw_vkc vkc VSS 2f  ; estimated wire load
.ends keepalive
