* keepalive_dc: keep-alive current and cancellation 10 IKC - IKA over the drain span, DC
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mirror_ref.spice
.include ../cells/bias.spice
.include ../cells/keepalive.spice
.param vdd=1.8
vddch vdd 0 {vdd}

* IREF from a high-voltage bench source; reference mirror and bias block as in the channel
vbench vb 0 3.3
iiref vb iref 10u
* 20 Mohm of source resistance, as in the channel: it gives IREF a DC path at the first operating point
riref iref 0 20meg
xmr iref ior ioz vcnr 0 mirror_ref
vior ior vcm 0
vioz ioz vcm 0
xbias iref vcn vcnr ibvg ibtr ibid ibir ibiz ibcmp vdd 0 bias
vib1 ibvg vcm 0
vib2 ibtr vcm 0
vib3 ibid vcm 0
vib4 ibir vcm 0
vib5 ibiz vcm 0
vib6 ibcmp vcm 0

* IKA held at PWR (the loop's job in the channel), IKC at VCM (the data integrator's summing node)
vvcm vcm 0 0.4
vin in 0 1.2
xka iref vcnr in ikc vdd 0 keepalive
vkc ikc vcm 0

.control
set num_threads=1
set fail = 0
let worst = 0
let ikamin = 1
let ikamax = 0
let dxw = 0
let margin = 10
foreach pw 0.9 1.2 1.5
  alter vin dc = $pw
  op
  let ika = i(vin)
  let ikc = i(vkc)
  let err = 100 * (10 * ikc - ika) / 10u
  let dx = (v(xka.x) - v(in)) * 1e3
  let vsdc = v(xka.x) - v(xka.cascode)
  let vdsf = v(xka.pk)
  let low = v(xka.vkc)
  let high = v(vdd) - v(xka.vkc)
  echo keepalive_dc PWR $pw V: ika $&ika A, ikc $&ikc A, error $&err % FS, dx $&dx mV, vkc $&low V
  echo "  copy's cascode VSD $&vsdc V, feed VDS $&vdsf V, steering $&v(xka.live) / $&v(xka.stopped) V, start-up $&v(xka.start) V"

* the operating point meant: every check below voids the run
  if (ika lt 1.5u) or (ika gt 2.5u)
    echo "Error: keep-alive current $&ika A at PWR $pw V, window 1.5 to 2.5 uA"
    set fail = 1
  end
  if abs(dx) gt 15
    echo "Error: the copy's drain is $&dx mV from IN at PWR $pw V: the servo is off its operating point"
    set fail = 1
  end
  if (low lt 0.1) or (high lt 0.1)
    echo "Error: the servo's output VKC is $&low V, within 0.1 V of a rail, at PWR $pw V"
    set fail = 1
  end
  if vsdc lt 0.1
    echo "Error: the copy's cascode has $&vsdc V of VSD at PWR $pw V"
    set fail = 1
  end
  if vdsf lt 0.25
    echo "Error: the feed has $&vdsf V of VDS at PWR $pw V, under the reference unit's saturation, so the diode's current is not the feed's"
    set fail = 1
  end
  if (v(xka.live) lt 0.9 * v(vdd)) or (v(xka.stopped) gt 0.1 * v(vdd))
    echo "Error: the copy is not steered to IKC at PWR $pw V"
    set fail = 1
  end
  if v(xka.start) gt 0.1 * v(vdd)
    echo "Error: the start-up pull-down on pk is on at PWR $pw V"
    set fail = 1
  end

  if abs(err) gt abs(worst)
    let worst = err
  end
  if ika lt ikamin
    let ikamin = ika
  end
  if ika gt ikamax
    let ikamax = ika
  end
  if abs(dx) gt abs(dxw)
    let dxw = dx
  end
  if low lt margin
    let margin = low
  end
  if high lt margin
    let margin = high
  end
end
if $fail = 1
  quit 1
end
let ika_ua = ikamin * 1e6
let ika_max = ikamax * 1e6
echo cancel_pct_fs = $&worst
echo ika_ua = $&ika_ua
echo ika_max_ua = $&ika_max
echo dx_mv = $&dxw
echo servo_margin_v = $&margin
.endc
.end
