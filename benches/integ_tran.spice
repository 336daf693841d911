* integ_tran: four 10 us frames of one meisense integrator (top/integrator.spice), loaded as in the channel
* Input IIN: the OA output (2 units) of a data mirror cells/mirror.spice and 10 fF of wire, as the channel's
* integrators see it (top/meisense.spice); the mirror's input takes 10 uA (full scale, 1 uA at OA) or 0,
* with 50 fF on it; OB (1 unit) is dumped to a bench rail. The mirror's cascode bias VCN and the OTA's
* 2 uA into IB come from the channel's bias block, fed like the channel's by a reference mirror carrying
* IREF = 10 uA (its outputs at 0.4 V, the other IB outputs into diodes).
* Frames (frame k starts at 10(k-1) us): RST high for its first 1 us, integration from 1 us, STOP at 6 us
* (where the reference comparator fires at 1 uA), HS 8.5-9.5 us in frames 1 to 3. The input current steps
* 0.5 us into RST.
*   frame 1: 1 uA, hold capacitor starting empty (VH = 0 V): the channel's first transfer after power-up,
*            the largest upward step (0 V to full scale), which pulls the summing node hardest
*   frame 2: 0 uA: a downward transfer, full scale to VCM
*   frame 3: 1 uA: VH holds 0.4 V while VO ramps to full scale (droop one way), then the transfer of a
*            low to a full-scale value that hold_settle judges in the channel
*   frame 4: 0 uA, no HS (an ERR frame): VH holds full scale over a whole cycle while VO sits at VCM, the
*            largest voltage across the open hold switch the other way (droop)
* Logic inputs come from sky130_fd_sc_hd__buf_1 cells (their own supply, so idd is the block's), fed
* from PWL sources through 1 kohm. VCM 0.4 V through 1 kohm.
* Loads: VH drives the next stage, an nfet_01v8 gate (W 4 um, L 1 um) and 50 fF; VO drives the reference
* comparator's input, estimated as an nfet_01v8 gate (W 4 um, L 1 um) and 20 fF.
* Operating-point checks (an `Error:` line and no figures when one fails): IB carries 1.6 to 2.4 uA; the
* mirror delivers 0.9 to 1.1 uA into SUM over frame 3's integration and still 0.9 to 1.1 uA after STOP
* (steered to VDD), and under 20 nA in frame 2 (the mirror's input node decays in subthreshold: a few nA
* at ff_hot); the block draws 8 to 18 uA in frame 2; VO rises by at least 0.6 V in frame 3.
* Figures:
*   start_step_mv  VO - VCM at the instant RST falls in frame 3 (a line fitted to VO at 0.3 and 0.9 us
*                  after RST falls, taken back to RST's 50 % point): the start residual that the ramp
*                  sees, i.e. reset charge plus the OTA's tracking shift -slope/(2 pi UGF) (on the
*                  reference integrator this acts as a comparator delay of 1/(2 pi UGF))
*   start0_step_mv VO - VCM 0.9 us after RST falls in frame 2 (no input current): the reset's residual plus
*                  the charge of the mirror's decaying output (its input node discharges in subthreshold
*                  after the step to zero, a few nA; about 2 to 4 mV)
*   vo_v           VO at the end of integration in frame 3 (28.4 us, after STOP, before HS)
*   iin_ua         current into IIN over frame 3's integration (21.2 to 25.8 us)
*   hold_err_pct   VH after frame 3's transfer (HS low) against VO before it, % of 0.8 V (0.4 V to full
*                  scale in the 1 us HS window)
*   hold_err0_pct  the same for frame 1's transfer (0 V to full scale)
*   hold_settle_pct VH 10 ns before HS falls in frame 3 against VO before the transfer, % of 0.8 V: the
*                  settling alone, without the switch's charge at turn-off
*   vsum_min_v     least summing-node voltage during the three transfers (R8: >= 0.15 V at ff_hot)
*   droop_pct_fs   VH change over one 10 us cycle, % of 0.8 V, the larger in size of: 29.6 to 39.6 us
*                  (VH at full scale, VO at VCM) and 19.6 to 28.45 us scaled to 10 us (VH 0.4 V, VO ramping up)
*   idd_ua         block supply current, average over frame 2 (no input current steered to VDD)
*   idd_fs_ua      the same over frame 3, with the full-scale input current steered to VDD after STOP
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include integ_setup.spice

* ---- input: data mirror, 10 uA or 0 into its input (with 50 fF: feedback device's drain and wire), OA to IIN ----
iind vbr min pwl(0 10u 10.5u 10u 10.51u 0 20.5u 0 20.51u 10u 30.5u 10u 30.51u 0)
cmin min 0 50f
xmin min moa vbr 0 0 0 0 0 0 0 0 0 0 vcn vbr 0 mirror
* the current into IIN is read here; 10 fF of wire from the mirror to the integrator, as in the channel
vmiin iin moa 0
cw_iin iin 0 10f

* ---- logic drivers: PWL -> 1 kohm -> sky130_fd_sc_hd__buf_1 ----
vrst rsts 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0
+ 30u 0 30.001u {vdd} 31u {vdd} 31.001u 0)
rrst rsts rsti 1k
xbrst rsti 0 0 vdrv vdrv rst sky130_fd_sc_hd__buf_1
vstop stops 0 pwl(0 0 6u 0 6.001u {vdd} 10u {vdd} 10.001u 0 16u 0 16.001u {vdd} 20u {vdd} 20.001u 0 26u 0 26.001u {vdd}
+ 30u {vdd} 30.001u 0 36u 0 36.001u {vdd})
rstop stops stopi 1k
xbstop stopi 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_1
vhs hss 0 pwl(0 0 8.5u 0 8.501u {vdd} 9.5u {vdd} 9.501u 0 18.5u 0 18.501u {vdd} 19.5u {vdd} 19.501u 0
+ 28.5u 0 28.501u {vdd} 29.5u {vdd} 29.501u 0)
rhs hss hsi 1k
xbhs hsi 0 0 vdrv vdrv hs sky130_fd_sc_hd__buf_1

* ---- the block ----
xint iin vcm rst stop hs vo vh ib vdd 0 integrator

* ---- loads ----
xlvh 0 vh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clvh vh 0 50f
xlvo 0 vo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clvo vo 0 20f

* the hold capacitor starts empty, as after power-up in the channel
.ic v(vh)=0

.tran 2n 40u
.options method=gear

.control
set num_threads=1
run
* ---- operating-point checks ----
let fail = 0
meas tran ib_avg avg i(vmib) from=12u to=18u
let ib_ua = ib_avg * 1e6
meas tran iin_avg avg i(vmiin) from=21.2u to=25.8u
let iin_ua = iin_avg * 1e6
meas tran isteer_avg avg i(vmiin) from=26.5u to=28u
let isteer_ua = isteer_avg * 1e6
meas tran izero_avg avg i(vmiin) from=12u to=18u
let izero_na = izero_avg * 1e9
meas tran iavg0 avg i(vdd) from=10u to=20u
meas tran iavg1 avg i(vdd) from=20u to=30u
let idd_ua = -iavg0 * 1e6
let idd_fs_ua = -iavg1 * 1e6
meas tran vo_v find v(vo) at=28.4u
meas tran vcmv find v(vcm) at=28.4u
echo "op ib_ua $&ib_ua iin_ua $&iin_ua isteer_ua $&isteer_ua izero_na $&izero_na idd_ua $&idd_ua"
if ib_ua < 1.6 or ib_ua > 2.4
  echo "Error: the OTA's bias current is $&ib_ua uA, not 2 uA"
  let fail = 1
end
if iin_ua < 0.9 or iin_ua > 1.1
  echo "Error: the current into IIN during integration is $&iin_ua uA, not 1 uA"
  let fail = 1
end
if isteer_ua < 0.9 or isteer_ua > 1.1
  echo "Error: the current steered to VDD after STOP is $&isteer_ua uA, not 1 uA"
  let fail = 1
end
if abs(izero_na) > 20
  echo "Error: the input current in a zero frame is $&izero_na nA"
  let fail = 1
end
if idd_ua < 8 or idd_ua > 18
  echo "Error: the block draws $&idd_ua uA, outside 8 to 18 uA"
  let fail = 1
end
if vo_v - vcmv < 0.6
  echo "Error: VO rose only to $&vo_v V in the full-scale frame"
  let fail = 1
end
* ---- figures ----
if fail = 0
* start residual, frame 3: RST falls at 21 us (buffer delay is below 1 ns)
  meas tran va find v(vo) at=21.3u
  meas tran vb find v(vo) at=21.9u
  meas tran vcma find v(vcm) at=21.3u
  let v0 = va - (vb - va) * 0.3 / 0.6
  let start_step_mv = (v0 - vcma) * 1000
  meas tran vo0 find v(vo) at=11.9u
  meas tran vcm0 find v(vcm) at=11.9u
  let start0_step_mv = (vo0 - vcm0) * 1000
  meas tran vo_pre find v(vo) at=28.45u
  meas tran vh_post find v(vh) at=29.6u
  let hold_err_pct = (vh_post - vo_pre) / 0.8 * 100
  meas tran vh_end3 find v(vh) at=29.49u
  let hold_settle_pct = (vh_end3 - vo_pre) / 0.8 * 100
  meas tran vo_pre0 find v(vo) at=8.45u
  meas tran vh_post0 find v(vh) at=9.6u
  let hold_err0_pct = (vh_post0 - vo_pre0) / 0.8 * 100
  meas tran vs1 min v(xint.sum) from=8.5u to=9.6u
  meas tran vs2 min v(xint.sum) from=18.5u to=19.6u
  meas tran vs3 min v(xint.sum) from=28.5u to=29.6u
  let vsum_min_v = min(vs1, min(vs2, vs3))
  meas tran vh_end find v(vh) at=39.6u
  meas tran vh1a find v(vh) at=19.6u
  meas tran vh1b find v(vh) at=28.45u
  let droop2 = (vh_end - vh_post) / 0.8 * 100
  let droop1 = (vh1b - vh1a) / 0.8 * 100 * 10 / 8.85
  let droop_pct_fs = droop2
  if abs(droop1) > abs(droop2)
    let droop_pct_fs = droop1
  end
  echo "start_step_mv = $&start_step_mv"
  echo "start0_step_mv = $&start0_step_mv"
  echo "vo_v = $&vo_v"
  echo "iin_ua = $&iin_ua"
  echo "hold_err_pct = $&hold_err_pct"
  echo "hold_err0_pct = $&hold_err0_pct"
  echo "hold_settle_pct = $&hold_settle_pct"
  echo "vsum_min_v = $&vsum_min_v"
  echo "droop_pct_fs = $&droop_pct_fs"
  echo "idd_ua = $&idd_ua"
  echo "idd_fs_ua = $&idd_fs_ua"
end
.endc
.end
