* meisense: the whole channel (parent cell; included by the whole-channel benches, not a leaf of [library]).
* Leaf blocks from cells/, the integrator parent from top/integrator.spice and the controller's kit-cell
* netlist from build/ctrl/meisense_ctrl.spice (synthesised by `make ctrl`) are included by the deck.
*
* Signal path: the sense drain IN is held at PWR by vgamp, whose PMOS feedback device carries the sense
* current and the 2 uA keep-alive into the data mirror (1/10 to the data integrator, 1/20 dumped to VDD); the
* keep-alive's 1/10 copy cancels it at the data integrator's input. IREF (10 uA) feeds the
* reference mirror: 1/10 to the reference integrator, 1/20 to the zero integrator. The comparator stops all
* three integrators when the reference integrator reaches VREF; HOLDP - HOLDN = Vref (Iin/Iref - 1/2).
.subckt meisense VDD VSS IN PWR IREF VREF VCM CLK EN RANGE HOLDP HOLDN DONE DRDY ERR
* virtual-ground amplifier (SNS and FB both on IN; PWR is the Kelvin reference) and its offset trim
xvg IN IN PWR MIND CAL DEC TRP TRN IBVG VDD VSS vgamp
xtr TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 TRIM_5 CAL TRP TRN IBTR VDD VSS VREF VCM trimdac
* mirrors: data (its output pair rotated by DEM) and reference (OB to the zero integrator)
xmd MIND IOD DEM_0 DEM_1 DEM_2 DEM_3 DEM_4 DEM_5 DEM_6 DEM_7 DEM_8 DEM_9 DEM_10 VCN VDD VSS mirror
xmr IREF IOR IOZ VCNR VSS mirror_ref
* bias: copies of the reference mirror's gate (IREF), cascode bias VCN, 2 uA to each block
xbias IREF VCN VCNR IBVG IBTR IBID IBIR IBIZ IBCMP VDD VSS bias
* keep-alive (design review F1): 2 uA into IN, so the feedback device and the data mirror never carry zero, and
* its matched 1/10 copy into the data integrator's input, so the integrated current is Isense / 10 again
xka IREF VCNR IN IOD VDD VSS keepalive
* integrators: data, reference, zero (the reference integrator's hold output VHR loads it like the others)
xid IOD VCM RST STOP HS VOD HOLDP IBID VDD VSS integrator
xir IOR VCM RST STOP HS VOR VHR IBIR VDD VSS integrator
xiz IOZ VCM RST STOP HS VOZ HOLDN IBIZ VDD VSS integrator
* comparator: fires when the reference integrator reaches VREF, or on FSTOP; cleared in CLR
xcmp VOR VREF CLR FSTOP STOP STOPB IBCMP VDD VSS comparator
* controller: sequencer, SAR trim, framing (kit cells, transistor level)
* RANGE: the full scale asked for (0: 10 uA, 1: 100 uA); ARANGE: the range applied, which the high range's banks will
* follow (not built yet: ARANGE loads only its wire)
xctrl CLK EN STOP DEC RANGE CAL TRIM_0 TRIM_1 TRIM_2 TRIM_3 TRIM_4 TRIM_5 RST CLR FSTOP HS DONE DRDY ERR
+ DEM_0 DEM_1 DEM_2 DEM_3 DEM_4 DEM_5 DEM_6 DEM_7 DEM_8 DEM_9 DEM_10 ARANGE VDD VSS meisense_ctrl
* estimated wire loads of the top-level routes (about 0.1 fF/um of metal 2, lengths from a 300 um x 250 um plan)
cw_mind MIND VSS 10f
cw_iod IOD VSS 10f
cw_ior IOR VSS 10f
cw_ioz IOZ VSS 10f
cw_stop STOP VSS 30f
cw_arange ARANGE VSS 10f
cw_vor VOR VSS 10f
cw_rst RST VSS 30f
cw_hs HS VSS 30f
cw_vcn VCN VSS 10f
cw_vcnr VCNR VSS 20f
cw_dem0 DEM_0 VSS 5f
cw_dem1 DEM_1 VSS 5f
cw_dem2 DEM_2 VSS 5f
cw_dem3 DEM_3 VSS 5f
cw_dem4 DEM_4 VSS 5f
cw_dem5 DEM_5 VSS 5f
cw_dem6 DEM_6 VSS 5f
cw_dem7 DEM_7 VSS 5f
cw_dem8 DEM_8 VSS 5f
cw_dem9 DEM_9 VSS 5f
cw_dem10 DEM_10 VSS 5f
cw_dec DEC VSS 10f
cw_cal CAL VSS 10f
.ends meisense
