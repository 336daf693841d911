* integ_tran: three 10 us frames of one meisense integrator (top/integrator.spice)
* Input IIN: a bench cascoded nfet mirror (output node as in the channel's mirror), reference current
* 0 uA in frame 1, 1 uA (full scale) in frame 2, 0 uA in frame 3.
* Frame k starts at 10k us: RST high 0-1 us, integration from 1 us, STOP at 6 us (where the reference
* comparator fires at 1 uA), HS 8.5-9.5 us in frames 1 and 2; frame 3 has no HS (an ERR frame), so VH
* holds frame 2's full-scale value over one whole cycle while VO sits at VCM: the largest voltage across
* the open hold switch, for droop.
* Logic inputs come from sky130_fd_sc_hd__buf_1 cells (their own supply, so idd is the block's), fed
* from PWL sources through 1 kohm. VCM 0.4 V through 1 kohm. IB: 2 uA with 10 Mohm in parallel, own rail.
* Loads: VH drives the next stage, an nfet_01v8 gate (W 4 um, L 1 um) and 50 fF; VO drives the reference
* comparator's input, estimated as an nfet_01v8 gate (W 4 um, L 1 um) and 20 fF.
* Figures:
*   start_step_mv  VO - VCM at the instant RST falls in frame 2 (a line fitted to VO at 0.3 and 0.9 us
*                  after RST falls, taken back to RST's 50 % point): the start residual that the ramp
*                  sees, i.e. reset charge plus the OTA's tracking shift -slope/(2 pi UGF) (on the
*                  reference integrator this acts as a comparator delay of 1/(2 pi UGF))
*   start0_step_mv VO - VCM 0.9 us after RST falls in frame 1 (no input current): the reset's own residual
*   vo_v           VO at the end of integration in frame 2 (18.4 us, after STOP, before HS)
*   hold_err_pct   VH after frame 2's transfer (HS low) against VO before it, % of 0.8 V
*   vsum_min_v     least summing-node voltage during the two transfers (R8: >= 0.15 V at ff_hot)
*   droop_pct_fs   VH change over one 10 us cycle, % of 0.8 V, the larger in size of: 19.6 to 29.6 us
*                  (VH 1.2 V, VO at VCM) and 9.6 to 18.45 us scaled to 10 us (VH 0.4 V, VO ramping up)
*   idd_ua         block supply current, average over frame 1 (no input current steered to VDD)
*   idd_fs_ua      the same over frame 2, with the full-scale input current steered to VDD after STOP
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/integ_ota.spice
.include ../top/integrator.spice
.param vdd=1.8

vdd vdd 0 {vdd}
* separate rails for the bench drivers, IB feed and input mirror: not part of the block's current
vdrv vdrv 0 {vdd}
vbr vbr 0 {vdd}

* ---- bias: 2 uA into IB ----
iib vbr ib 2u
rib vbr ib 10meg

* ---- VCM 0.4 V through 1 kohm ----
vcms vcms 0 0.4
rcm vcms vcm 1k

* ---- input: bench cascoded nfet mirror, 1:1, L 2 unit devices ----
iref vbr nr pwl(0 0 10.5u 0 10.51u 1u 20.5u 1u 20.51u 0)
xmr nr nr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmo nc nr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc iin vcas nc 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcas vcass 0 0.9
rcas vcass vcas 10k
cw_iin iin 0 50f

* ---- logic drivers: PWL -> 1 kohm -> sky130_fd_sc_hd__buf_1 ----
vrst rsts 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0)
rrst rsts rsti 1k
xbrst rsti 0 0 vdrv vdrv rst sky130_fd_sc_hd__buf_1
vstop stops 0 pwl(0 0 6u 0 6.001u {vdd} 10u {vdd} 10.001u 0 16u 0 16.001u {vdd} 20u {vdd} 20.001u 0 26u 0 26.001u {vdd})
rstop stops stopi 1k
xbstop stopi 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_1
vhs hss 0 pwl(0 0 8.5u 0 8.501u {vdd} 9.5u {vdd} 9.501u 0 18.5u 0 18.501u {vdd} 19.5u {vdd} 19.501u 0)
rhs hss hsi 1k
xbhs hsi 0 0 vdrv vdrv hs sky130_fd_sc_hd__buf_1

* ---- the block ----
xint iin vcm rst stop hs vo vh ib vdd 0 integrator

* ---- loads ----
xlvh 0 vh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clvh vh 0 50f
xlvo 0 vo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clvo vo 0 20f

.ic v(vh)=0.4

.tran 2n 30u
.options method=gear

.control
set num_threads=1
run
* start residual, frame 2: RST falls at 11 us (buffer delay is below 1 ns)
meas tran va find v(vo) at=11.3u
meas tran vb find v(vo) at=11.9u
meas tran vcma find v(vcm) at=11.3u
let v0 = va - (vb - va) * 0.3 / 0.6
let start_step_mv = (v0 - vcma) * 1000
meas tran vo0 find v(vo) at=1.9u
meas tran vcm0 find v(vcm) at=1.9u
let start0_step_mv = (vo0 - vcm0) * 1000
meas tran vo_v find v(vo) at=18.4u
meas tran vo_pre find v(vo) at=18.45u
meas tran vh_post find v(vh) at=19.6u
let hold_err_pct = (vh_post - vo_pre) / 0.8 * 100
meas tran vs1 min v(xint.sum) from=8.5u to=9.6u
meas tran vs2 min v(xint.sum) from=18.5u to=19.6u
let vsum_min_v = min(vs1, vs2)
meas tran vh_end find v(vh) at=29.6u
meas tran vh1a find v(vh) at=9.6u
meas tran vh1b find v(vh) at=18.45u
let droop2 = (vh_end - vh_post) / 0.8 * 100
let droop1 = (vh1b - vh1a) / 0.8 * 100 * 10 / 8.85
let droop_pct_fs = droop2
if abs(droop1) > abs(droop2)
  let droop_pct_fs = droop1
end
meas tran iavg0 avg i(vdd) from=0 to=10u
meas tran iavg1 avg i(vdd) from=10u to=20u
let idd_ua = -iavg0 * 1e6
let idd_fs_ua = -iavg1 * 1e6
echo "start_step_mv = $&start_step_mv"
echo "start0_step_mv = $&start0_step_mv"
echo "vo_v = $&vo_v"
echo "hold_err_pct = $&hold_err_pct"
echo "vsum_min_v = $&vsum_min_v"
echo "droop_pct_fs = $&droop_pct_fs"
echo "idd_ua = $&idd_ua"
echo "idd_fs_ua = $&idd_fs_ua"
.endc
.end
