* mirror: cascoded NMOS mirror of unit cells (bottom + cascode), 20 in : 2 to OA (1/10) : 1 to OB (1/20).
* Low-voltage cascode: IN carries the bottom gates and the input cascode drains, so a copy is a unit
* with its gate on IN and its cascode gate on VCN (the bias block makes both). Unit current 0.5 uA at
* 10 uA in. Every unit is its own instance so each draws its own mismatch; the outputs see the same
* current density, VDS and VGS as the input, so the ratio is set by the unit count alone.
* Ratio sigma (design review R11, F3): the kit's mismatch is a VT draw alone, 3.356 mV um / sqrt(W L) for
* nfet_01v8, so a unit's current sigma is (gm/ID) x sigma(VT): about 1.1 % for the 6/6 unit at 0.5 uA (1.1 to
* 1.4 % from 10 uA down to 0.1 uA in, tt). The 2-unit OA and the 1-unit OB set the data/reference spread (the
* 20 inputs average out): full-scale gain sigma 1.05 x, zero level (the reference mirror's OB/OA) 0.61 x the
* unit sigma in % FS, 100 % frame error 0.99 x. The cascodes' mismatch moves the bottoms' VDS only: 1 sigma (3
* mV) is 0.02 to 0.08 % of current. Area is what lowers it; the gm/ID is held by the 0.7 V input budget at
* ss_cold and by the copies of this unit in the bias block and the keep-alive; the area is held by the data
* mirror's input pole at light load (gate area on IN against I / (n UT)): with 11/11 units (chan_mm 1.75 % FS mean
* + 3 sigma) the 0 % frame after 50 % had not settled at ff_hot (zero_step 0.155 % FS in chan_conv, against 0.017
* with 6/6), so the unit stays 6/6 and conv_mismatch stays pending (docs/design-notes.md).
.subckt mirror IN OA OB VCN VSS
* input side: 20 units; bottoms' drains on ni, cascodes from ni to IN
xmi1 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; bottom unit, nfet_01v8 W/L=6/6: 0.5 uA at 10 uA in is 0.083 uA/um, gm/ID about 20 (weak to moderate inversion: 1 sigma of VT moves a unit's current 1.1 % tt, 1.3 % ss_cold, 0.9 % ff_hot at 10 uA), VGS 0.575 tt and 0.64 ss_cold (mirror_dc), under the 0.7 V input budget; regular VT keeps IN above the input cascode's source at 1 % FS; L=6 for gm/gds near 300 (VDS error); 36 um2 each, sigma(VT) 0.56 mV, for about 1.2 % sigma of the data/reference gain ratio (1.8 % at 16 um2, 40-sample probe; chan_mm: 3.11 % FS mean + 3 sigma); the 23 gates give an input time constant at 1 % FS as in the channel (0.1 uA and the keep-alive's 2 uA entering IN) of 0.045 to 0.069 us, and 0.66 to 1.36 us with 0.1 uA alone, which no channel point runs since the keep-alive (mirror_dc)
xmi2 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi3 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi4 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi5 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi6 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi7 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi8 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi9 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi10 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi11 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi12 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi13 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi14 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi15 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi16 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi17 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi18 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi19 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmi20 ni IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xci1 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; cascode unit, nfet_01v8_lvt W/L=4/1: 0.125 uA/um, gm/ID about 23 (weak inversion), VGS about 0.45 tt: low VT and wide so VCN - VGS leaves the bottom about 0.16 V of VDS at 10 uA (0.135 V ss_cold) and OA/OB keep working to 0.3 V
xci2 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci3 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci4 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci5 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci6 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci7 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci8 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci9 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci10 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci11 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci12 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci13 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci14 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci15 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci16 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci17 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci18 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci19 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xci20 IN VCN ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OA: 2 units (1/10)
xma1 na IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; same unit as the input
xma2 na IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xca1 OA VCN na VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; same cascode unit as the input
xca2 OA VCN na VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* OB: 1 unit (1/20)
xmb1 nb IN VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58  ; same unit as the input
xcb1 OB VCN nb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; same cascode unit as the input
cw_in IN VSS 5f  ; estimated wire load (gate bus of 23 units)
cw_ni ni VSS 3f  ; estimated wire load
cw_na na VSS 1f  ; estimated wire load
cw_nb nb VSS 1f  ; estimated wire load
.ends mirror
