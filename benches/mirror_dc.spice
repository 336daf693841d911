* mirror_dc: the data and reference mirrors, DC ratios, input voltages, output compliance, input time constant
* The data mirror's IN is fed by a current source with 10 Mohm across it (the feedback device's output resistance)
* and 50 fF (its drain and wire); every point first sets the source until the current entering IN (vmin) is the
* point's own, and a point more than 0.5 % off is an error. OA of both mirrors and OB of the reference mirror sit at
* 0.4 V behind ammeters (the integrators' summing nodes). The reference mirror takes 10 uA from a source with
* 10 Mohm across it, read by vmref; VCN and VCNR come from the bias block that it feeds, as in the channel.
* The data mirror's output pair is set by the parameter pair (0 to 10); every pair's select inverter is checked.
* Prints ratio_a_err_pct (pair 0, largest magnitude over 2, 5 and 12 uA: the keep-alive alone to full scale with it), ratio_avg_err_pct (pairs 0 to 9
* averaged at 12 uA, what one integration sees), vin_v (at 12 uA), oa_compliance_pct (OA at 0.3 V against VDD), ref_a_err_pct,
* ref_b_err_pct, ref_vin_v, and the input time constants at 1 % FS as in the channel (2.1 uA entering IN with the
* keep-alive: tau_us, the row mirror_tau) and alone (0.1 uA: tau_alone_us), each from a 5 nA step.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mirror.spice
.include ../cells/mirror_ref.spice
.include ../cells/bias.spice
.param vdd=1.8
.param iin=10u
.param istep=0
.param pair=0
vdd vdd 0 {vdd}

* ---- data mirror input ----
iref vdd nin pwl(0 {iin} 2u {iin} 2.001u {iin+istep})
rref vdd nin 10meg
vmin nin in 0
cfb in 0 50f

* ---- reference mirror and bias ----
vdb vdb 0 {vdd}
irf vdb grefs 10u
rrf vdb grefs 10meg
vmref grefs gref 0
xref gref roa rob vcnr 0 mirror_ref
vmroa roa_s roa 0
vroa roa_s 0 0.4
vmrob rob_s rob 0
vrob rob_s 0 0.4
xbias gref vcn vcnr b1 b2 b3 b4 b5 b6 vdb 0 bias
xl1 b1 b1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 b2 b2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 b3 b3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 b4 b4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ---- data mirror, OA at the summing-node voltage (or at VDD for compliance) ----
.param voa=0.4
.param vsel=0
vma oa_s 0 {vsel*vdd + (1-vsel)*voa}
vmoa oa_s oa 0
* one-hot pair select from the parameter pair, through 1 kohm as from the controller's drivers
.param s0v={vdd*(1-min(abs(pair-0),1))} s1v={vdd*(1-min(abs(pair-1),1))} s2v={vdd*(1-min(abs(pair-2),1))}
.param s3v={vdd*(1-min(abs(pair-3),1))} s4v={vdd*(1-min(abs(pair-4),1))} s5v={vdd*(1-min(abs(pair-5),1))}
.param s6v={vdd*(1-min(abs(pair-6),1))} s7v={vdd*(1-min(abs(pair-7),1))} s8v={vdd*(1-min(abs(pair-8),1))}
.param s9v={vdd*(1-min(abs(pair-9),1))} s10v={vdd*(1-min(abs(pair-10),1))}
vs0 s0 0 {s0v}
vs1 s1 0 {s1v}
vs2 s2 0 {s2v}
vs3 s3 0 {s3v}
vs4 s4 0 {s4v}
vs5 s5 0 {s5v}
vs6 s6 0 {s6v}
vs7 s7 0 {s7v}
vs8 s8 0 {s8v}
vs9 s9 0 {s9v}
vs10 s10 0 {s10v}
xdut in oa s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 vcn vdb 0 mirror

.control
set num_threads=1
set fail = 0

* ---- pair 0: ratio at 2, 5 and 12 uA entering IN ----
set ea = 0
foreach tgt 2e-6 5e-6 1.2e-5
  set isrc = $tgt
  repeat 2
    alterparam iin = $isrc
    reset
    op
    let isv = $isrc + ($tgt - i(vmin))
    set isrc = "$&isv"
  end
  alterparam iin = $isrc
  reset
  op
  let iinp = i(vmin)
  let dev = abs(iinp/$tgt - 1)
  if dev gt 0.005
    echo "Error: $&iinp A enters IN, not $tgt A"
    set fail = 1
  end
  let ra = 100*(i(vmoa)/iinp/0.1 - 1)
  echo "at $tgt A entering IN (source $isrc): ra_err $&ra % vin $&v(in) ci $&v(xdut.ci) co $&v(xdut.co)"
  let ea = $ea
  if abs(ra) gt abs(ea)
    set ea = "$&ra"
  end
end
set vinv = "$&v(in)"

* ---- reference mirror at 10 uA ----
let iref_in = i(vmref)
let rra = 100*(i(vmroa)/iref_in/0.1 - 1)
let rrb = 100*(i(vmrob)/iref_in/0.05 - 1)
set rra_s = "$&rra"
set rrb_s = "$&rrb"
set rvin = "$&v(gref)"
echo "reference mirror: $&iref_in A in, OA $&rra %, OB $&rrb %, gref $&v(gref) V, vcnr $&v(vcnr) V"
if (iref_in lt 9.9e-6) or (iref_in gt 10.3e-6)
  echo "Error: $&iref_in A enters the reference mirror, not 10 uA"
  set fail = 1
end

* ---- pairs 0 to 9 at 12 uA: the average over one integration ----
set asum = 0
foreach k 0 1 2 3 4 5 6 7 8 9 10
  alterparam pair = $k
  reset
  op
  let vddv = v(vdd)
  let rk = i(vmoa)/i(vmin)/0.1
  echo "pair $k: ratio $&rk of 1/10"
  if $k lt 10
    let asum_n = $asum + rk
    set asum = "$&asum_n"
  end
  if v(xdut.sb$k) gt vddv/2
    echo "Error: pair $k is selected but its select inverter reads $&v(xdut.sb$k) V"
    set fail = 1
  end
  if $k gt 0
    if v(xdut.sb0) lt vddv/2
      echo "Error: pair 0 is still selected while pair $k is"
      set fail = 1
    end
  end
end
let ravg = 100*($asum/10 - 1)
set ravg_s = "$&ravg"
alterparam pair = 0

* ---- compliance: OA at 0.3 V and at VDD, 12 uA in ----
alterparam voa = 0.3
reset
op
set ia03 = "$&i(vmoa)"
alterparam vsel = 1
reset
op
let comp = 100*abs(i(vmoa) - $ia03)/$ia03
set comps = "$&comp"

* ---- input time constants: 2.1 uA (1 % FS with the keep-alive) and 0.1 uA alone ----
alterparam voa = 0.4
alterparam vsel = 0
set taus = ( taus )
foreach tgt 1e-7 2.1e-6
  set isrc = $tgt
  repeat 2
    alterparam iin = $isrc
    reset
    op
    let isv = $isrc + ($tgt - i(vmin))
    set isrc = "$&isv"
  end
  alterparam iin = $isrc
  alterparam istep = 5n
  reset
  tran 2n 12u
  meas tran ient avg i(vmin) from=1u to=1.99u
  let dev = abs(ient/$tgt - 1)
  if dev gt 0.005
    echo "Error: $&ient A enters IN before the step, not $tgt A"
    set fail = 1
  end
  meas tran vi0 find v(in) at=1.99u
  meas tran vi1 find v(in) at=12u
  let v63 = vi0 + 0.632*(vi1 - vi0)
  meas tran t63 when v(in)=v63 rise=1 from=2u
  let tau = (t63 - 2.0005e-6)*1e6
  echo "tau at $tgt A entering IN: $&tau us"
  set taus = ( $taus "$&tau" )
  alterparam istep = 0
end

if $fail = 1
  quit 1
end
echo "ratio_a_err_pct = $ea"
echo "ratio_avg_err_pct = $ravg_s"
echo "vin_v = $vinv"
echo "oa_compliance_pct = $comps"
echo "ref_a_err_pct = $rra_s"
echo "ref_b_err_pct = $rrb_s"
echo "ref_vin_v = $rvin"
echo "tau_alone_us = $taus[2]"
echo "tau_us = $taus[3]"
.endc
.end
