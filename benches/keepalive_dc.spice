* keepalive_dc: the keep-alive's cancellation over the drain span, DC (design review F1). IKA is held at PWR by a
* source (the loop's job in the channel), IKC at VCM = 0.4 V (the data integrator's summing node); GREF and VCN come
* from the reference mirror and the bias block at IREF = 10 uA, as in the channel. At PWR 0.9, 1.2 and 1.5 V it reads
* the keep-alive current and the cancellation error 10 IKC - IKA in % of full scale (10 uA). Prints cancel_pct_fs
* (the largest magnitude, signed), ika_ua (the smallest keep-alive current), dx_mv (the servo's error: the copy's
* drain x against IN, largest magnitude). A keep-alive current off its 2 uA design by more than 25 % fails the run.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mirror.spice
.include ../cells/bias.spice
.include ../cells/keepalive.spice
.param vdd=1.8
vddch vdd 0 {vdd}
* IREF from a high-voltage bench source, as a current
vbench vb 0 3.3
iiref vb iref 10u
xmr iref ior ioz vcn 0 mirror
vior ior vcm 0
vioz ioz vcm 0
xbias iref vcn ibvg ibtr ibid ibir ibiz ibcmp vdd 0 bias
vib1 ibvg vcm 0
vib2 ibtr vcm 0
vib3 ibid vcm 0
vib4 ibir vcm 0
vib5 ibiz vcm 0
vib6 ibcmp vcm 0
vvcm vcm 0 0.4
vin in 0 1.2
xka iref vcn in ikc vdd 0 keepalive
vkc ikc vcm 0
.control
set num_threads=1
let worst = 0
let ikamin = 1
let dxw = 0
foreach pw 0.9 1.2 1.5
  alter vin dc = $pw
  op
  let ika = i(vin)
  let ikc = i(vkc)
  let err = 100 * (10 * ikc - ika) / 10u
  let dx = (v(xka.x) - v(in)) * 1e3
  echo keepalive_dc PWR $pw V: ika $&ika A, ikc $&ikc A, error $&err % FS, dx $&dx mV
  if abs(err) gt abs(worst)
    let worst = err
  end
  if ika lt ikamin
    let ikamin = ika
  end
  if abs(dx) gt abs(dxw)
    let dxw = dx
  end
  if (ika lt 1.5u) or (ika gt 2.5u)
    echo Error: keep-alive current $&ika A at PWR $pw V, design 2 uA
  end
end
let ika_ua = ikamin * 1e6
echo cancel_pct_fs = $&worst
echo ika_ua = $&ika_ua
echo dx_mv = $&dxw
.endc
.end
