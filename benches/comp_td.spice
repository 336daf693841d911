* comp_td: the comparator alone on the real ramp: delay, offset, FSTOP set, CLR clear, no-bias state, supply current
* INP: the reference integrator's output (0.4 V, then 0.16 V/us from 1 us), through 1 kohm (the OTA's
* closed-loop output impedance and wire). INN: VREF 1.2 V from the bench through 1 kohm with 1 pF.
* IB: 2 uA from a current source with 10 Mohm across it (a PMOS mirror output of the bias block).
* CLR, FSTOP: from sky130_fd_sc_hd__inv_1 cells (the controller's kit cells), their inputs driven through
* 1 kohm with 0.2 ns edges. STOP and STOPB: each loaded by 60 fF (six switch gates and wire) and STOP also
* by a kit inverter (the controller's synchroniser input).
* Sequence: 0-1 us CLR; 1-6.6 us ramp 0.4 -> 1.3 V (crossing at about 6 us: td); 8-9 us CLR, INP back to 0.4 V
* (clr_ok); 10-10.2 us FSTOP (fstop_ok); 11-11.4 us FSTOP inside CLR (11-11.5 us), CLR must win (clr_ok);
* 12.5-17.4 us ramp to 1.19 V, then 1 mV/us to 1.21 V (offset_mv). A second run with IB open repeats it
* (nobias_ok: STOP low throughout except the FSTOP pulse window).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/comparator.spice
.param vdd=1.8
.param ribv=10meg
.param iibv=2u
vdd vdd 0 {vdd}
* bench sources on their own supply so idd is the comparator's alone
vdb vdb 0 {vdd}
iib vdb ib {iibv}
rib vdb ib {ribv}
vinp inps 0 pwl(0 0.4 1u 0.4 6.625u 1.3 8u 1.3 8.5u 0.4 12.5u 0.4 17.4375u 1.19 37.4375u 1.21 38u 1.21)
rinp inps inp 1k
vinn inns 0 1.2
rinn inns inn 1k
cinn inn 0 1p
* logic inputs: kit inverters (inputs are the complement)
vclrb clrbs 0 pwl(0 0 1u 0 1.0002u {vdd} 8u {vdd} 8.0002u 0 9u 0 9.0002u {vdd} 11u {vdd} 11.0002u 0 11.5u 0 11.5002u {vdd})
rclrb clrbs clrb 1k
xiclr clrb 0 0 vdb vdb clr sky130_fd_sc_hd__inv_1
vfsb fsbs 0 pwl(0 {vdd} 10u {vdd} 10.0002u 0 10.2u 0 10.2002u {vdd} 10.99u {vdd} 10.9902u 0 11.4u 0 11.4002u {vdd})
rfsb fsbs fsb 1k
xifs fsb 0 0 vdb vdb fstop sky130_fd_sc_hd__inv_1
xdut inp inn clr fstop stop stopb ib vdd 0 comparator
cstop stop 0 60f
cstopb stopb 0 60f
xsync stop 0 0 vdb vdb syncb sky130_fd_sc_hd__inv_1
.control
set num_threads=1
tran 0.5n 38u
meas tran tcross when v(inp)=v(inn) rise=1
meas tran tstop when v(stop)='vdd/2' rise=1
meas tran tn2 when v(xdut.n2)=v(xdut.n2d) rise=1 from=5u
meas tran tn4 when v(xdut.n4)='vdd/2' rise=1
meas tran tn1 when v(xdut.n1b)=v(xdut.n1a) rise=1 from=5u
let td = (tstop - tcross)*1e9
meas tran idd1 avg i(vdd) from=2u to=5u
meas tran idd2 avg i(vdd) from=7u to=7.9u
meas tran stop_clr find v(stop) at=8.9u
meas tran stop_pre find v(stop) at=9.9u
meas tran stop_fs find v(stop) at=10.9u
meas tran stop_both find v(stop) at=11.45u
meas tran stop_after find v(stop) at=12.4u
meas tran toff when v(stop)='vdd/2' rise=3
meas tran vpo find v(inp) at=toff
meas tran vno find v(inn) at=toff
let offs = (vpo - vno)*1e3
let iddv = -1e6*idd1
if idd2 lt idd1
  let iddv = -1e6*idd2
end
let vdv = v(vdd)[0]
let clrok = (stop_clr lt 0.1*vdv)*(stop_both lt 0.1*vdv)*(stop_after lt 0.1*vdv)
let fsok = (stop_pre lt 0.1*vdv)*(stop_fs gt 0.9*vdv)
set tds = "$&td"
set offss = "$&offs"
set idds = "$&iddv"
set clroks = "$&clrok"
set fsoks = "$&fsok"
* no bias: IB open
alterparam iibv = 0
alterparam ribv = 1e15
reset
tran 1n 38u
meas tran smax1 max v(stop) from=0.5u to=9.9u
meas tran smax2 max v(stop) from=12u to=38u
let vdv = v(vdd)[0]
let nbok = (smax1 lt 0.1*vdv)*(smax2 lt 0.1*vdv)
echo "td_ns = $tds"
echo "offset_mv = $offss"
echo "idd_ua = $idds"
echo "clr_ok = $clroks"
echo "fstop_ok = $fsoks"
echo "nobias_ok = $&nbok"
.endc
.end
