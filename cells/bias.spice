* bias: current copies of IREF for every block of meisense, and the two mirrors' cascode biases
.subckt bias GREF VCN VCNR IBVG IBTR IBID IBIR IBIZ IBCMP VDD VSS
* Every current is a copy of the reference mirror's input unit (GREF is its gate line, the IREF pin), so start-up
* comes from IREF alone and there is no self-biased loop. Static current at IREF = 10 uA: 0.5 + 0.5 + 0.5 + 1 +
* 6 x 2 = 14.5 uA.

* ---- CASCODE BIASES ----
* uncascoded copy of the reference unit: VDS about 1.1 V, a few % over 0.5 uA, which moves VCN by a few mV
xnvl pvm1 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58  ; the reference unit (mirror_ref)
xnvm pvm2 GREF pvm1 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnvmx pvm2x GREF pvm2 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xnvu pv GREF pvm2x VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpv pv pv VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; 0.5 uA at 0.5 uA/um, gm/ID about 9, VSG 0.63 tt
xpvo VCN pv VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; copy into the VCN diode
xpvr VCNR pv VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; copy into the VCNR diode
* VCN, the data mirror's cascode gates: strong inversion (gm/ID about 6), 0.17 V above the cascode units' VGS,
* so the 6/6 bottoms keep 0.16 V tt and 0.135 V ss_cold
xnvcn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VCNR, the reference mirror's: W 0.42 L 10 puts its bottoms at 0.28 / 0.26 / 0.31 V (tt / ss_cold / ff_hot) and
* the OA cascode at 0.1 V or more; the ratio is then within 0.07 % of 1/10 at the three corners
xnvcnr VCNR VCNR VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ---- MAIN BRANCH: TWO CASCODED REFERENCE UNITS, 1 uA ----
xnm1l nm1m1 GREF VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2  ; two reference units, as in mirror_ref
xnm1m nm1m2 GREF nm1m1 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xnm1mx nm1m2x GREF nm1m2 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xnm1u nm1 GREF nm1m2x VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xnc1 pd VCNR nm1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2  ; the reference mirror's cascode, so the copies see its VDS
xpd pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1 uA at 0.5 uA/um, VSG 0.63 tt and 0.75 ss_cold: outputs saturated to VDD - 0.35 V

* ---- OUTPUTS: 2 uA EACH, TWO PMOS UNITS (m=2) ----
xpibvg IBVG pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xpibtr IBTR pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xpibid IBID pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xpibir IBIR pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xpibiz IBIZ pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2
xpibcmp IBCMP pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2

* ---- WIRE LOADS (estimated) ----
cw_pv pv VSS 2f
cw_pd pd VSS 5f
cw_vcn VCN VSS 5f  ; to the data mirror and vgamp's neighbour
cw_vcnr VCNR VSS 5f  ; to the reference mirror and the keep-alive
.ends bias
