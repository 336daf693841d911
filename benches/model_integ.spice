* model_integ: the integrator's figures for the real-number model (model/integrator_rn.sv), one meisense integrator
* (top/integrator.spice) fed as the data integrator is in the channel: the OA output (2 units) of a data mirror
* (cells/mirror.spice) whose input carries the 2 uA keep-alive plus the sense current; a bench source feeds the
* node 0.2 uA, the keep-alive's cancellation current (the keep-alive's own cancellation error is the model's
* keepalive_dc figure). The set-up (bias block, reference mirror, VCM) is benches/integ_setup.spice.
* Eight 10 us frames (frame k starts at 10(k-1) us): RST high for its first 1 us, integration from 1 us, STOP at
* 7 us (6 us of integration, so the full-scale ramp passes the channel's 1.2 V VREF before STOP with the capacitor
* at its high corner: 1.14 V at ss_cold after 5.2 us), HS 8.5 to 9.5 us. The sense current steps 0.5 us into
* RST. Levels (% of 10 uA): 100, 100, 0, 0, 50, 50, 10, 10: the first frame of each pair takes the step, the
* second is read (its hold transfer starts from its own value, as in steady conversion).
* Figures: on the second full-scale frame (RST falls at 11 us)
*   c_pf        the integrating capacitance as the ramp sees it: the charge out of IIN from 13 to 16 us over VO's
*               rise in that time (2 to 5 us into integration, past the start step, the ramp straight)
*   ramp_mv     VREF - VCM - Qx / C, Qx the charge from RST falling until VO crosses 1.2 V: the start step that
*               the reference integrator's comparator sees (the reset's step plus the OTA's tracking lag)
*   ifs_ua      the current into IIN over that frame's integration
* and at the read frame of each level L (0, 10, 50, 100), Q the charge out of IIN from RST falling to STOP rising:
*   end_mv_L    VO - VCM - Q / C 0.3 us after STOP: the end-of-integration residual (reset and steering steps,
*               what leaks during the ramp, the capacitor's change with voltage)
*   leak_pa_L   C x dVO/dt from 0.3 us after STOP to just before HS: the leak at that VO once the input is
*               steered away, in pA (positive: VO rises)
*   hold_mv_L   VH after HS against VO just before it: the hold transfer's error at that VO, in mV
*   vo_v_L      VO just before HS
*   q_v_L       Q / C, the integrated voltage
* Operating-point checks (an `Error:` line and exit 1, no figures, when one fails): the OTA's IB 1.6 to 2.4 uA;
* the full-scale frame's current into IIN 0.9 to 1.1 uA and the 0 % frame's under 20 nA in size; the block's supply
* 8 to 18 uA; VO crosses 1.2 V in the full-scale frame.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.include integ_setup.spice

* ---- input: data mirror with the keep-alive's 2 uA and the sense current; 0.2 uA fed into IIN ----
iind vbr min pwl(0 12u 20.5u 12u 20.51u 2u 40.5u 2u 40.51u 7u 60.5u 7u 60.51u 3u)
cmin min 0 50f
xmin min moa vbr 0 0 0 0 0 0 0 0 0 0 vcn vbr 0 mirror
ikc vbr moa 0.2u
* the current out of IIN into the mirror (the NMOS mirror sinks it) is read here; 10 fF of wire from the mirror to
* the integrator, as in the channel
vmiin iin moa 0
cw_iin iin 0 10f

* ---- logic drivers: PWL -> 1 kohm -> sky130_fd_sc_hd__buf_1 ----
vrst rsts 0 pwl(0 {vdd} 1u {vdd} 1.001u 0 10u 0 10.001u {vdd} 11u {vdd} 11.001u 0 20u 0 20.001u {vdd} 21u {vdd}
+ 21.001u 0 30u 0 30.001u {vdd} 31u {vdd} 31.001u 0 40u 0 40.001u {vdd} 41u {vdd} 41.001u 0 50u 0 50.001u {vdd}
+ 51u {vdd} 51.001u 0 60u 0 60.001u {vdd} 61u {vdd} 61.001u 0 70u 0 70.001u {vdd} 71u {vdd} 71.001u 0)
rrst rsts rsti 1k
xbrst rsti 0 0 vdrv vdrv rst sky130_fd_sc_hd__buf_1
vstop stops 0 pwl(0 0 7u 0 7.001u {vdd} 10u {vdd} 10.001u 0 17u 0 17.001u {vdd} 20u {vdd} 20.001u 0 27u 0 27.001u
+ {vdd} 30u {vdd} 30.001u 0 37u 0 37.001u {vdd} 40u {vdd} 40.001u 0 47u 0 47.001u {vdd} 50u {vdd} 50.001u 0 57u 0
+ 57.001u {vdd} 60u {vdd} 60.001u 0 67u 0 67.001u {vdd} 70u {vdd} 70.001u 0 77u 0 77.001u {vdd})
rstop stops stopi 1k
xbstop stopi 0 0 vdrv vdrv stop sky130_fd_sc_hd__buf_1
vhs hss 0 pwl(0 0 8.5u 0 8.501u {vdd} 9.5u {vdd} 9.501u 0 18.5u 0 18.501u {vdd} 19.5u {vdd} 19.501u 0
+ 28.5u 0 28.501u {vdd} 29.5u {vdd} 29.501u 0 38.5u 0 38.501u {vdd} 39.5u {vdd} 39.501u 0
+ 48.5u 0 48.501u {vdd} 49.5u {vdd} 49.501u 0 58.5u 0 58.501u {vdd} 59.5u {vdd} 59.501u 0
+ 68.5u 0 68.501u {vdd} 69.5u {vdd} 69.501u 0 78.5u 0 78.501u {vdd} 79.5u {vdd} 79.501u 0)
rhs hss hsi 1k
xbhs hsi 0 0 vdrv vdrv hs sky130_fd_sc_hd__buf_1

* ---- the block ----
xint iin vcm rst stop hs vo vh ib vdd 0 integrator

* ---- loads: VH the next stage's gate, VO the comparator's input (as integ_tran) ----
xlvh 0 vh 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clvh vh 0 50f
xlvo 0 vo 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
clvo vo 0 20f

* the hold capacitor starts empty, as after power-up in the channel
.ic v(vh)=0

.tran 2n 80u
.options method=gear

.control
set num_threads=1
run
let fail = 0
meas tran ib_avg avg i(vmib) from=12u to=18u
let ib_ua = ib_avg * 1e6
meas tran ifs_avg avg i(vmiin) from=11.2u to=16u
let ifs_ua = ifs_avg * 1e6
meas tran izero_avg avg i(vmiin) from=31.2u to=36u
let izero_na = izero_avg * 1e9
meas tran iavg avg i(vdd) from=30u to=40u
let idd_ua = -iavg * 1e6
echo "op ib_ua $&ib_ua ifs_ua $&ifs_ua izero_na $&izero_na idd_ua $&idd_ua"
if ib_ua < 1.6 or ib_ua > 2.4
  echo "Error: the OTA's bias current is $&ib_ua uA, not 2 uA"
  let fail = 1
end
if ifs_ua < 0.9 or ifs_ua > 1.1
  echo "Error: the full-scale current into IIN is $&ifs_ua uA, not 1 uA"
  let fail = 1
end
if abs(izero_na) > 20
  echo "Error: the current into IIN in a 0 % frame is $&izero_na nA"
  let fail = 1
end
if idd_ua < 8 or idd_ua > 18
  echo "Error: the block draws $&idd_ua uA, outside 8 to 18 uA"
  let fail = 1
end
meas tran vmax max v(vo) from=11u to=17u
if vmax < 1.2
  echo "Error: VO reaches only $&vmax V in the full-scale frame, under the 1.2 V trip point"
  let fail = 1
end
if fail = 1
  quit 1
end
* ---- the ramp: its capacitance, and the start step at the trip point (second full-scale frame) ----
meas tran qab integ i(vmiin) from=13u to=16u
meas tran voa find v(vo) at=13u
meas tran vob find v(vo) at=16u
let cf = qab / (vob - voa)
let c_pf = cf * 1e12
meas tran tx when v(vo)=1.2 rise=1 from=11u
meas tran qx integ i(vmiin) from=11u to=$&tx
meas tran vcmx find v(vcm) at=$&tx
let ramp_mv = (1.2 - vcmx - qx / cf) * 1000
echo "c_pf = $&c_pf"
let tx_us = (tx - 11u) * 1e6
echo "ramp_mv = $&ramp_mv"
echo "ifs_ua = $&ifs_ua"
echo "tx_us = $&tx_us"
* ---- each level's read frame: 100 % frame 2 (10 us), 0 % frame 4 (30), 50 % frame 6 (50), 10 % frame 8 (70) ----
foreach lv 100 0 50 10
  if $lv = 100
    let t0 = 10u
  end
  if $lv = 0
    let t0 = 30u
  end
  if $lv = 50
    let t0 = 50u
  end
  if $lv = 10
    let t0 = 70u
  end
  let tr = t0 + 1u
  let ts0 = t0 + 6.8u
  meas tran tsk when v(stop)=0.9 rise=1 from=$&ts0
  meas tran qk integ i(vmiin) from=$&tr to=$&tsk
  let tp = tsk + 0.3u
  let tq = t0 + 8.45u
  let tv = t0 + 9.6u
  meas tran vop find v(vo) at=$&tp
  meas tran voq find v(vo) at=$&tq
  meas tran vcmk find v(vcm) at=$&tp
  meas tran vhk find v(vh) at=$&tv
  let end_mv = (vop - vcmk - qk / cf) * 1000
  let leak_pa = cf * (voq - vop) / (tq - tp) * 1e12
  let hold_mv = (vhk - voq) * 1000
  echo "end_mv_$lv = $&end_mv"
  echo "leak_pa_$lv = $&leak_pa"
  echo "hold_mv_$lv = $&hold_mv"
  let q_v = qk / cf
  echo "vo_v_$lv = $&voq"
  echo "q_v_$lv = $&q_v"
end
.endc
.end
