* hold_mid: the hold transfer of one meisense integrator (top/integrator.spice) onto a mid-scale value, from a
* held value above it and from one below it. The channel's zero integrator always holds about 0.8 V, and a 50 %
* frame puts the data integrator's VO there too: the middle of the hold transmission gate's range, where both of
* its low-VT devices see about 0.8 V of gate drive less a body-raised threshold. Set-up in integ_setup.spice (the
* channel's bias block fed by a reference mirror carrying IREF = 10 uA gives VCN and the OTA's 2 uA; IIN is the OA
* output, 2 units, of a data mirror with 50 fF on its input and 10 fF of wire; VO and VH loaded as in the channel;
* VCM 0.4 V through 1 kohm). Frames of 10 us as in the channel: RST high for the first 1 us, STOP at 6.6 us, HS
* 8.5 to 9.5 us; the mirror's input steps 0.25 us into RST.
*   frame 1: 10 uA in (1 uA at IIN): VH left at about 1.2 V
*   frame 2: 5 uA (50 %): the transfer from 1.2 V down to about 0.8 V
*   frame 3: 5 uA: the same value again, from about 0.8 V
*   frame 4: 0.1 uA (1 %): VH left at about 0.41 V
*   frame 5: 5 uA: the transfer from 0.41 V up to about 0.8 V
*   frame 6: 5 uA: the same value again
* Logic inputs come from sky130_fd_sc_hd__buf_1 cells on their own supply, fed from PWL sources through 1 kohm.
* Operating-point checks (an `Error:` line and no figures when one fails): IB carries 1.6 to 2.4 uA; IIN carries
* 0.45 to 0.55 uA over the integration of frames 2, 3, 5 and 6; VO ends at least 1.0 V in frame 1, 0.7 to 0.95 V
* in frames 2, 3, 5 and 6 (STOP is fixed, so the mid level is 0.80 V at ss_cold and 0.91 V at ff_hot, where the
* integrating capacitor is lower), and under 0.45 V in frame 4.
* Figures (VO 50 ns before HS rises, VH 0.4 us after HS falls; the transfer's pedestal, equal in the frames
* compared, drops out):
*   down_pct_fs  (VH - VO) in frame 2 less (VH - VO) in frame 3, % of 0.8 V: what a transfer from above leaves
*   up_pct_fs    the same in frame 5 less frame 6: what a transfer from below leaves
*   vh_mid_v     VH after frame 3 (the level that the figures are taken at)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include integ_setup.spice

* ---- input: data mirror (50 fF on its input), OA to IIN; 10, 5, 5, 0.1, 5, 5 uA in frames 1 to 6 ----
iind vbr min pwl(0 10u 10.25u 10u 10.26u 5u 30.25u 5u 30.26u 0.1u 40.25u 0.1u 40.26u 5u)
cmin min 0 50f
xmin min moa vbr 0 0 0 0 0 0 0 0 0 0 vcn vbr 0 mirror
* the current into IIN is read here; 10 fF of wire from the mirror to the integrator, as in the channel
vmiin iin moa 0
cw_iin iin 0 10f

* ---- logic drivers: PWL -> 1 kohm -> sky130_fd_sc_hd__buf_1 (RST 0-1 us, STOP 6.6 us, HS 8.5-9.5 us a frame) ----
vrst rsts 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 20u 0 20.001u {vdd} 21u {vdd} 21.001u 0
+ 30u 0 30.001u {vdd} 31u {vdd} 31.001u 0 40u 0 40.001u {vdd} 41u {vdd} 41.001u 0 50u 0 50.001u {vdd} 51u {vdd} 51.001u 0)
rrst rsts rsti 1k
xbrst rsti 0 0 vdrv vdrv rst sky130_fd_sc_hd__buf_1
vstop stops 0 pwl(0 0 6.6u 0 6.601u {vdd} 10u {vdd} 10.001u 0 16.6u 0 16.601u {vdd} 20u {vdd} 20.001u 0 26.6u 0 26.601u {vdd}
+ 30u {vdd} 30.001u 0 36.6u 0 36.601u {vdd} 40u {vdd} 40.001u 0 46.6u 0 46.601u {vdd} 50u {vdd} 50.001u 0 56.6u 0 56.601u {vdd})
rstop stops stopi 1k
xbstop stopi 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_1
vhs hss 0 pwl(0 0 8.5u 0 8.501u {vdd} 9.5u {vdd} 9.501u 0 18.5u 0 18.501u {vdd} 19.5u {vdd} 19.501u 0
+ 28.5u 0 28.501u {vdd} 29.5u {vdd} 29.501u 0 38.5u 0 38.501u {vdd} 39.5u {vdd} 39.501u 0
+ 48.5u 0 48.501u {vdd} 49.5u {vdd} 49.501u 0 58.5u 0 58.501u {vdd} 59.5u {vdd} 59.501u 0)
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
tran 1n 60u 0 5n
* ---- operating-point checks ----
let fail = 0
meas tran ib_avg avg i(vmib) from=12u to=18u
let ib_ua = ib_avg * 1e6
meas tran q2 integ i(vmiin) from=11.001u to=16.601u
meas tran q3 integ i(vmiin) from=21.001u to=26.601u
meas tran q5 integ i(vmiin) from=41.001u to=46.601u
meas tran q6 integ i(vmiin) from=51.001u to=56.601u
let iin2_ua = q2 / 5.6e-6 * 1e6
let iin3_ua = q3 / 5.6e-6 * 1e6
let iin5_ua = q5 / 5.6e-6 * 1e6
let iin6_ua = q6 / 5.6e-6 * 1e6
meas tran vo1 find v(vo) at=8.45u
meas tran vo2 find v(vo) at=18.45u
meas tran vo3 find v(vo) at=28.45u
meas tran vo4 find v(vo) at=38.45u
meas tran vo5 find v(vo) at=48.45u
meas tran vo6 find v(vo) at=58.45u
echo "op ib_ua $&ib_ua iin_ua $&iin2_ua $&iin3_ua $&iin5_ua $&iin6_ua vo $&vo1 $&vo2 $&vo3 $&vo4 $&vo5 $&vo6"
if ib_ua < 1.6 or ib_ua > 2.4
  echo "Error: the OTA's bias current is $&ib_ua uA, not 2 uA"
  let fail = 1
end
if iin2_ua < 0.45 or iin2_ua > 0.55 or iin3_ua < 0.45 or iin3_ua > 0.55 or iin5_ua < 0.45 or iin5_ua > 0.55 or iin6_ua < 0.45 or iin6_ua > 0.55
  echo "Error: the current into IIN in the 50 % frames is not 0.5 uA"
  let fail = 1
end
if vo1 < 1.0 or vo4 > 0.45 or vo2 < 0.7 or vo2 > 0.95 or vo3 < 0.7 or vo3 > 0.95 or vo5 < 0.7 or vo5 > 0.95 or vo6 < 0.7 or vo6 > 0.95
  echo "Error: VO did not reach its levels (frame 1 at least 1.0 V, frames 2, 3, 5, 6 0.7 to 0.95 V, frame 4 under 0.45 V)"
  let fail = 1
end
* ---- figures ----
if fail = 0
  meas tran vh2 find v(vh) at=19.9u
  meas tran vh3 find v(vh) at=29.9u
  meas tran vh5 find v(vh) at=49.9u
  meas tran vh6 find v(vh) at=59.9u
  let down_pct_fs = ((vh2 - vo2) - (vh3 - vo3)) / 0.8 * 100
  let up_pct_fs = ((vh5 - vo5) - (vh6 - vo6)) / 0.8 * 100
  let vh_mid_v = vh3
  echo "down_pct_fs = $&down_pct_fs"
  echo "up_pct_fs = $&up_pct_fs"
  echo "vh_mid_v = $&vh_mid_v"
end
* for reading the transfers' waveforms (run folder only)
write hold_mid.raw v(vo) v(vh) v(xint.xsw.hm) v(xint.xsw.hsn) v(xint.xsw.hsb) v(hs)
.endc
.end
