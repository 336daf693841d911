* bias: current copies of IREF for every block of meisense. No self-biased loop: every current is a copy
* of the reference mirror's input (GREF = its IN node, the IREF pin), so start-up comes from IREF alone.
* GREF carries gates only. Chain: GREF -> uncascoded NMOS unit (0.5 uA) -> PMOS diode xpv -> PMOS copy
* -> VCN diode (the cascode bias of both mirrors and of this block's copies); GREF -> two cascoded NMOS
* units (1 uA) -> PMOS diode xpd -> six PMOS outputs of 2 uA (two PMOS units each) into the blocks' IB pins.
* Static current at IREF = 10 uA: 0.5 + 0.5 + 1 + 6 x 2 = 14 uA.
.subckt bias GREF VCN IBVG IBTR IBID IBIR IBIZ IBCMP VDD VSS
* VCN branch: an uncascoded unit (VDS about 1.1 V: about 7 % more current than a mirror unit, 10 mV on VCN)
xnv pv GREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; NMOS unit as in the mirror: nfet W/L=6/6, 0.5 uA at IREF 10 uA (0.083 uA/um, gm/ID about 22); its gate is on GREF, so it copies the reference mirror's input unit; no cascode here, so VCN depends on nothing that VCN sets
xpv pv pv VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; PMOS diode of the VCN branch, pfet lvt W/L=1/2: 0.5 uA is 0.5 uA/um, gm/ID about 9, VSG about 0.63 tt
xpvo VCN pv VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; PMOS copy into the VCN diode, matched to xpv
xnvcn VCN VCN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; VCN diode, nfet lvt W/L=1/8 at 0.5 uA: 0.5 uA/um at L=8 is strong inversion (gm/ID about 6), VGS about 0.17 V above the cascode units' VGS (gm/ID 23), which leaves the mirror bottoms 0.16 V VDS at tt and 0.135 V at ss_cold; chosen in mirror_dc
* main branch: two cascoded units (1 uA) into the PMOS diode
xnm1 nm GREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; NMOS unit as in the mirror: nfet W/L=6/6, 0.5 uA at IREF 10 uA (0.083 uA/um, gm/ID about 22); its gate is on GREF, so it copies the reference mirror's input unit
xnm2 nm GREF VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnc1 pd VCN nm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode unit as in the mirror, nfet lvt W/L=4/1, gate on VCN: the copy sees the mirror's own VDS
xnc2 pd VCN nm VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpd pd pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; PMOS diode, one PMOS unit, pfet lvt W/L=2/2: 1 uA is 0.5 uA/um at L=2, gm/ID about 9, VSG about 0.63 tt and 0.75 ss_cold, VSDsat about 0.2 V: outputs stay in saturation up to VDD - 0.35 V; lvt keeps the diode's drain high enough for the cascoded copy at 1.62 V
xpibvg1 IBVG pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; IBVG: two PMOS units = 2 uA
xpibvg2 IBVG pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpibtr1 IBTR pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; IBTR: two PMOS units = 2 uA
xpibtr2 IBTR pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpibid1 IBID pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; IBID: two PMOS units = 2 uA
xpibid2 IBID pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpibir1 IBIR pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; IBIR: two PMOS units = 2 uA
xpibir2 IBIR pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpibiz1 IBIZ pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; IBIZ: two PMOS units = 2 uA
xpibiz2 IBIZ pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpibcmp1 IBCMP pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; IBCMP: two PMOS units = 2 uA
xpibcmp2 IBCMP pd VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
cw_pv pv VSS 2f  ; estimated wire load
cw_pd pd VSS 5f  ; estimated wire load
cw_nm nm VSS 1f  ; estimated wire load
cw_vcn VCN VSS 5f  ; estimated wire load (VCN runs to both mirrors)
.ends bias
