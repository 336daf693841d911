* integ_reset: the offset-storing reset of one meisense integrator (top/integrator.spice) after a full-scale frame
* against after a 1 % frame: the memory that the reset leaves from one frame to the next (row hold_settle's
* cause at ss_cold, docs/design-notes.md). Set-up as in integ_tran: the channel's bias block fed by a reference
* mirror carrying IREF = 10 uA gives VCN and the OTA's 2 uA; the input IIN is the OA output (2 units) of a data
* mirror with 50 fF on its input and 10 fF of wire to IIN; VO loaded like the reference comparator's input
* (nfet gate W 4 L 1 and 20 fF), VH like the next stage (nfet gate W 4 L 1 and 50 fF). VCM 0.4 V through 1 kohm.
* Frames of 10 us as in the channel: RST high for the first 1 us, STOP at 6.6 us (where the reference integrator
* reaches VREF at ss_cold), HS 8.5 to 9.5 us; the mirror's input steps 0.25 us into RST.
*   frame 1: 10 uA in (1 uA at IIN): VO ends near 1.2 V
*   frame 2: 0.1 uA in (1 %): VO ends near 0.41 V
*   frame 3: 10 uA, the first full-scale frame after a 1 % frame (reset from about 0.41 V)
*   frame 4, 5: 10 uA (reset from about 1.2 V); frame 5 is two frames after frame 3, as gain.py's settle_pct_fs
* Logic inputs come from sky130_fd_sc_hd__buf_1 cells on their own supply, fed from PWL sources through 1 kohm.
* Operating-point checks (an `Error:` line and no figures when one fails): IB carries 1.6 to 2.4 uA; IIN carries
* 0.9 to 1.1 uA over frames 3 and 5's integration and 5 to 20 nA over frame 2's; VO reaches at least 1.0 V at the
* end of frames 1, 3 and 5 and stays under 0.45 V at the end of frame 2.
* Figures:
*   res_lo_mv    VO - SUM 2 ns before RST falls in frame 3 (the charge left on the integrating capacitor, over
*                its value, after a reset from about 0.41 V); the ideal is minus the OTA's offset
*   res_hi_mv    the same in frame 5 (after a reset from full scale)
*   res_diff_pct_fs  (res_hi - res_lo) in % of 0.8 V: the part of the reset that remembers the previous frame
*   settle_pct_fs  VO at the end of frame 3's integration (8.45 us, before HS) against frame 5's, each taken at
*                its own measured charge into IIN (RST falling to STOP), % of 0.8 V: what the channel's
*                settle_pct_fs reads from this block at an equal reference time
*   vsum_rst_min_v lowest summing-node voltage during frame 5's reset (the reset's pull on SUM)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include integ_setup.spice

* ---- input: data mirror (50 fF on its input), OA to IIN; 10, 0.1, 10, 10, 10 uA in frames 1 to 5 ----
iind vbr min pwl(0 10u 10.25u 10u 10.26u 0.1u 20.25u 0.1u 20.26u 10u)
cmin min 0 50f
xmin min moa vbr 0 0 0 0 0 0 0 0 0 0 vcn vbr 0 mirror
* the current into IIN is read here; 10 fF of wire from the mirror to the integrator, as in the channel
vmiin iin moa 0
cw_iin iin 0 10f

* ---- logic drivers: PWL -> 1 kohm -> sky130_fd_sc_hd__buf_1 (RST 0-1 us, STOP 6.6 us, HS 8.5-9.5 us a frame) ----
vrst rsts 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0
+ 30u 0 30.001u {vdd} 31u {vdd} 31.001u 0 40u 0 40.001u {vdd} 41u {vdd} 41.001u 0)
rrst rsts rsti 1k
xbrst rsti 0 0 vdrv vdrv rst sky130_fd_sc_hd__buf_1
vstop stops 0 pwl(0 0 6.6u 0 6.601u {vdd} 10u {vdd} 10.001u 0 16.6u 0 16.601u {vdd} 20u {vdd} 20.001u 0 26.6u 0 26.601u {vdd}
+ 30u {vdd} 30.001u 0 36.6u 0 36.601u {vdd} 40u {vdd} 40.001u 0 46.6u 0 46.601u {vdd})
rstop stops stopi 1k
xbstop stopi 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_1
vhs hss 0 pwl(0 0 8.5u 0 8.501u {vdd} 9.5u {vdd} 9.501u 0 18.5u 0 18.501u {vdd} 19.5u {vdd} 19.501u 0
+ 28.5u 0 28.501u {vdd} 29.5u {vdd} 29.501u 0 38.5u 0 38.501u {vdd} 39.5u {vdd} 39.501u 0
+ 48.5u 0 48.501u {vdd} 49.5u {vdd} 49.501u 0)
rhs hss hsi 1k
xbhs hsi 0 0 vdrv vdrv hs sky130_fd_sc_hd__buf_1

* ---- the block ----
xint iin vcm rst stop hs vo vh ib vdd 0 integrator

* ---- loads ----
xlvh 0 vh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clvh vh 0 50f
xlvo 0 vo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clvo vo 0 20f

.ic v(vh)=0

.control
set num_threads=1
* 5 ns largest step and reltol 1e-4, as chan_conv
option reltol=1e-4
tran 1n 50u 0 5n
* ---- operating-point checks ----
let fail = 0
meas tran ib_avg avg i(vmib) from=12u to=18u
let ib_ua = ib_avg * 1e6
meas tran q3 integ i(vmiin) from=21.001u to=26.601u
meas tran q5 integ i(vmiin) from=41.001u to=46.601u
meas tran q2 integ i(vmiin) from=11.001u to=16.601u
let iin3_ua = q3 / 5.6e-6 * 1e6
let iin5_ua = q5 / 5.6e-6 * 1e6
let iin2_na = q2 / 5.6e-6 * 1e9
meas tran vo1 find v(vo) at=8.45u
meas tran vo2 find v(vo) at=18.45u
meas tran vo3 find v(vo) at=28.45u
meas tran vo5 find v(vo) at=48.45u
echo "op ib_ua $&ib_ua iin3_ua $&iin3_ua iin5_ua $&iin5_ua iin2_na $&iin2_na vo1 $&vo1 vo2 $&vo2 vo3 $&vo3 vo5 $&vo5"
if ib_ua < 1.6 or ib_ua > 2.4
  echo "Error: the OTA's bias current is $&ib_ua uA, not 2 uA"
  let fail = 1
end
if iin3_ua < 0.9 or iin3_ua > 1.1 or iin5_ua < 0.9 or iin5_ua > 1.1
  echo "Error: the current into IIN in the full-scale frames is $&iin3_ua and $&iin5_ua uA, not 1 uA"
  let fail = 1
end
if iin2_na < 5 or iin2_na > 20
  echo "Error: the current into IIN in the 1 % frame is $&iin2_na nA, not 10 nA"
  let fail = 1
end
if vo1 < 1.0 or vo3 < 1.0 or vo5 < 1.0 or vo2 > 0.45
  echo "Error: VO did not reach its levels (frames 1, 3, 5 at least 1.0 V, frame 2 under 0.45 V)"
  let fail = 1
end
* ---- figures ----
if fail = 0
  meas tran vor3 find v(vo) at=20.999u
  meas tran vsr3 find v(xint.sum) at=20.999u
  meas tran vor5 find v(vo) at=40.999u
  meas tran vsr5 find v(xint.sum) at=40.999u
  let res_lo_mv = (vor3 - vsr3) * 1000
  let res_hi_mv = (vor5 - vsr5) * 1000
  let res_diff_pct_fs = (res_hi_mv - res_lo_mv) / 800 * 100
  meas tran vcm3 find v(vcm) at=28.45u
  meas tran vcm5 find v(vcm) at=48.45u
  let settle_pct_fs = ((vo3 - vcm3) - (vo5 - vcm5) * q3 / q5) / 0.8 * 100
  meas tran vsum_rst_min_v min v(xint.sum) from=40u to=41u
  echo "res_lo_mv = $&res_lo_mv"
  echo "res_hi_mv = $&res_hi_mv"
  echo "res_diff_pct_fs = $&res_diff_pct_fs"
  echo "settle_pct_fs = $&settle_pct_fs"
  echo "vsum_rst_min_v = $&vsum_rst_min_v"
end
* for reading the reset's waveforms (run folder only)
write integ_reset.raw v(vo) v(xint.sum) v(xint.oout) v(rst) v(vcm)
.endc
.end
