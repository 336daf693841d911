* chan_conv: the whole meisense channel on transistors with its controller: power-up, EN, calibration, the
* invalid frame, then a staircase of sense currents; tools/gain.py reads the raw file and prints the figures.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/ctrl/meisense_ctrl_cosim.spice
.include chan_setup.spice

.param vdd=1.8
* PWR at mid-span; the span itself is chan_cal's and vgerr's
.param pwrv=1.2
* Frame timing: CLK 2 MHz, first rising edge at 0.25 us; EN rises at 2 us; the controller raises DONE at
* 31.75 us and frame k starts one cycle later, at tf0 + k * 10 us, with RST high for its first two cycles.
* The sense current steps 0.25 us into a frame, inside RST (design review R7).
.param tf0=32.25u tstep=0.25u tfr=10u tr=2n
* target sense current of each level, in uA (vin_program turns it into VIN at this corner)
.param v0=0 v1=0.1 v3=0.3 v50=5 v100=10
* full scale of the range in uA (10: low range)
.param range_ua=10
.csparam range_c = {range_ua}

* PWR driven stiffly by the bench (vd = V(PWR)), ramped with the supply
vpwr pwr 0 pwl(0 0 1u {pwrv})
* sense stage: VIN steps only inside RST; levels 0,3,3,3,1,100,100,100,50,0 % of 10 uA in frames 0..9
* (frame 0 is the invalid frame after DONE; then the 0 % -> 3 % step held three frames, then 1 % -> 100 %)
vtgt tgt 0 pwl(0 0 1u {v0}
+ {tf0+1*tfr+tstep} {v0}   {tf0+1*tfr+tstep+tr} {v3}
+ {tf0+4*tfr+tstep} {v3}   {tf0+4*tfr+tstep+tr} {v1}
+ {tf0+5*tfr+tstep} {v1}   {tf0+5*tfr+tstep+tr} {v100}
+ {tf0+8*tfr+tstep} {v100} {tf0+8*tfr+tstep+tr} {v50}
+ {tf0+9*tfr+tstep} {v50}  {tf0+9*tfr+tstep+tr} {v0})
* IREF: 10 uA from a current source on the 3.3 V bench rail (20 Mohm of output resistance in chan_setup)
iiref vb iref_s pwl(0 0 1u 10u)
vvref vref_s 0 pwl(0 0 1u 1.2)

.save v(vdd) v(done) v(drdy) v(holdp) v(holdn) v(vref) v(vcm) i(vsense) i(viref) i(vddch) v(in) v(pwr)
.save v(xch.rst) v(xch.stop) v(xch.hs) v(xch.xid.sum) v(xch.xir.sum) v(xch.xiz.sum) v(xch.vor)

.control
* the 100 uA range is not built: a run asked for it fails here, before any analysis
if range_c ne 10
  echo "Error: range_ua = $&range_c asked for; only the 10 uA range is built"
  quit 1
end
* 5 ns largest step: with 20 ns the 3 % frames at ss_cold differed by 0.21 % FS, with 5 ns by 0.05 % (same CPU time)
tran 1n 132.2u 0 5n

* release from calibration: deepest IN - PWR and largest sense current over 10 us from DONE's rise
* (a DONE that never rises leaves tdone undefined, and the lines below void the run). The threshold is half
* the final supply: against v(vdd)/2 both are 0 V at the first point, which reads as a crossing.
let donehalf = vecmax(v(vdd))/2
let doneth = v(done) - donehalf
meas tran tdone when doneth=0 rise=1
let window = (time ge tdone) * (time le tdone + 10u)
let vrel = v(in) - v(pwr)
let release_mv = vecmin(vrel*window + 10*(1 - window))*1e3
let release_peak_ua = vecmax(i(vsense)*window - 1*(1 - window))*1e6
echo release_mv = $&release_mv
echo release_peak_ua = $&release_peak_ua
let rst = v(xch.rst)
let stop = v(xch.stop)
let hs = v(xch.hs)
let sumd = v(xch.xid.sum)
let sumr = v(xch.xir.sum)
let sumz = v(xch.xiz.sum)
write chan_conv.raw v(vdd) v(done) v(drdy) v(holdp) v(holdn) v(vref) v(vcm) i(vsense) i(viref) i(vddch) rst stop hs sumd sumr sumz v(in) v(pwr)
.endc
.end
