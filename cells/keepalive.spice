* keepalive: 2 uA into the sense drain, and its matched 1/10 copy into the data integrator's input
.subckt keepalive GREF VCN IKA IKC VDD VSS

* NMOS feed into the PMOS diode
xnk1l nk1m1 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; the reference mirror's unit, 0.5 uA at IREF 10 uA; uncascoded, its drain at pk (0.33 V or more) keeps it saturated
xnk1m nk1m2 GREF nk1m1 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnk1mx nk1m2x GREF nk1m2 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnk1u pk GREF nk1m2x VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnk2l nk2m1 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnk2m nk2m2 GREF nk2m1 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnk2mx nk2m2x GREF nk2m2 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnk2u pk GREF nk2m2x VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* KEEP-ALIVE UNITS
* Each unit is three pfet_01v8_hvt in series on the gate line pk: W/L 40/20 twice, which set the current and its
* matching, and W/L 20/1 at the drain, a cascode inside the unit. The short device keeps the long channels' charge
* off IN and holds the unit's current down to the 0.12 V of VSD left at PWR 1.5 V, VDD 1.62 V.

* diode, five units at 1 uA
* The diode's units are 3 % wider than the others, so that IKA sits at 1.94 uA, the middle of its 1.5 to 2.5 uA
* window when the feed current is anywhere from 0.8 to 1.25 of its nominal value.
xpk1a pk1_1 pk VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20.6 l=20 ad=5.974 as=5.974 pd=41.78 ps=41.78 m=5 mult=5
xpk1b pk1_2 pk pk1_1 VDD sky130_fd_pr__pfet_01v8_hvt w=20.6 l=20 ad=5.974 as=5.974 pd=41.78 ps=41.78 m=5 mult=5
xpk1c pk pk pk1_2 VDD sky130_fd_pr__pfet_01v8_hvt w=10.3 l=1 ad=2.987 as=2.987 pd=21.18 ps=21.18 m=5 mult=5

* IKA, ten units into IN
xka1a ka1_1 pk VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10  ; 800 um2 a unit sets the copy's match: 10 IKC - IKA sigma 0.04 to 0.11 % FS over the corners
xka1b ka1_2 pk ka1_1 VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=10 mult=10
xka1c IKA pk ka1_2 VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=10 mult=10  ; VSD 0.12 V at PWR 1.5 V, 1.62 V

* IKC, one unit, drain x held at V(IN)
xkc1a kc1_1 pk VDD VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; the copy: same unit, same VSD as IKA
xkc1b kc1_2 pk kc1_1 VDD sky130_fd_pr__pfet_01v8_hvt w=20 l=20 ad=5.8 as=5.8 pd=40.58 ps=40.58
xkc1c x pk kc1_2 VDD sky130_fd_pr__pfet_01v8_hvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* copy's cascode
xpc cascode vkc x x sky130_fd_pr__pfet_01v8_lvt w=12 l=3 ad=3.48 as=3.48 pd=24.58 ps=24.58  ; lvt: VSG 0.16 V (ff, 125 C) to 0.66 V (ss_cold), VKC 0.23 V or more from either rail; L 3 for low DIBL

* SERVO: TWO-STAGE AMPLIFIER HOLDING x AT V(IN)
* first stage
xstl tailm1 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; reference unit, 0.5 uA
xstm tailm2 GREF tailm1 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xstmx tailm2x GREF tailm2 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xst tail GREF tailm2x VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsa1 stage IKA tail VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; regular VT for matching; narrow: VGS 0.75 V at ss_cold leaves the pair 0.26 V at PWR 1.5 V, 1.62 V
xsa2 mirror x tail VSS sky130_fd_pr__nfet_01v8 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsl2 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; low VT for the pair's headroom; small, so the mirror pole stays well above the crossover
xsl1 stage mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* output stage: 0.5 uA, two copies of the load, so that the first stage balances at the mirror's own voltage
xso1 vkc stage VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xso2 vkc stage VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xskl vkcm1 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; reference unit, 0.5 uA
xskm vkcm2 GREF vkcm1 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xskmx vkcm2x GREF vkcm2 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsk vkc GREF vkcm2x VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Miller compensation
xrz vkc miller VSS sky130_fd_pr__res_high_po_0p35 l=150  ; about 150 kohm, above 1/gm of the output stage: no right-half-plane zero
xcc miller stage sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; about 1 pF: crossover 0.7 MHz, under the follower pole at x

* STEERING
* After STOP the data integrator steers IKC to VDD, which would lift x to VDD and leave the copy's long channels
* recovering for microseconds into the next frame. An inverter on IKC (it trips at 0.6 to 0.74 V) then routes the
* cascode's current to VSS, so x and VKC hold their values through the steering.
xdp live IKC VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; long pair: trips 0.2 V or more above VCM
xdn live IKC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xip stopped live VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin stopped live VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpb IKC live cascode VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; on while IKC is at the summing node
xov cascode stopped VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; on while IKC is steered away; L 4 for low leakage

* START-UP
* The gate line pk carries about 100 pF, which the 1 uA feed alone would take tens of microseconds to pull down
* from VDD at power-up. A quarter unit compares its current with about 31 nA, and below that xbb pulls pk down.
* It lets go late, so IKA overshoots and then settles with the line's own time constant, while 10 IKC - IKA stays
* cancelled.
xbsa sense_1 pk VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58  ; quarter unit, 49 nA at the operating point
xbsb sense_2 pk sense_1 VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
xbsc sense pk sense_2 VDD sky130_fd_pr__pfet_01v8_hvt w=2.5 l=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xbr1 sense_r1 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; about 31 nA: the reference unit's density at W/L 1/16 (four W 0.5 L 20 in series; the kit's W 0.42 L 20 bin is invalid at ss)
xbr2 sense_r2 GREF sense_r1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbr3 sense_r3 GREF sense_r2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbr4 sense GREF sense_r3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbip start sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbin start sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbb pk start VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  ; pulls pk down at 0.15 to 0.25 V/us

* estimated wire loads
cw_pk pk VSS 100f
cw_ika IKA VSS 30f
cw_x x VSS 10f
cw_vkc vkc VSS 5f
cw_tail tail VSS 2f
cw_mirror mirror VSS 2f
cw_stage stage VSS 2f
cw_cascode cascode VSS 2f
cw_live live VSS 2f
cw_stopped stopped VSS 2f
cw_sense sense VSS 2f
cw_start start VSS 2f
.ends keepalive
