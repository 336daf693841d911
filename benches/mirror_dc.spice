* mirror_dc: the cascoded NMOS mirror alone, DC ratios, input voltage, output compliance and input time constant
* IN is fed by a current source with 10 Mohm across it (the output resistance of the PMOS that feeds it:
* the bench IREF, or the virtual-ground amplifier's feedback device); the current really entering IN is
* read by a zero-volt source, so the ratio is OA/IN as the mirror sees it. OA and OB sit at 0.4 V, the
* integrators' summing nodes (a virtual ground held by each integrator OTA: here a source behind an
* ammeter). VCN comes from the bias block, run from a second (reference) mirror as in the channel.
* IN also carries 50 fF for the feedback device's drain and the wire to it (data mirror).
* The 10 Mohm across the source adds (VDD - V(IN)) / 10 Mohm, 0.14 to 0.15 uA, to the current entering IN, so
* every point first sets the source until the current entering IN (vmin) is the point's own current, and a
* point whose entering current is more than 0.5 % off it is an error (an `Error:` line, exit 1, no figures).
* Time constants: tau_us, the data mirror at 1 % FS as it runs in the channel, where the keep-alive's 2 uA also
* flows (2.1 uA entering IN: the row mirror_tau, design review R11's 1 % FS point); tau_alone_us, the mirror alone
* at 0.1 uA entering IN (printed: no channel runs it there since the keep-alive, design review F1). Both take a
* 5 nA step (5 % of 1 % FS) at 2 us.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mirror.spice
.include ../cells/bias.spice
.param vdd=1.8
.param iin=10u
.param istep=0
vdd vdd 0 {vdd}
* input current: source with 10 Mohm across it, a 1 ns step of istep at 2 us for the time-constant run
iref vdd nin pwl(0 {iin} 2u {iin} 2.001u {iin+istep})
rref vdd nin 10meg
vmin nin in 0
cfb in 0 50f
* cascode bias: VCN from the bias block, itself fed by the reference mirror (IREF 10 uA, OA/OB at 0.4 V);
* the bias block's IB outputs each feed a diode-connected nfet W/L=2/2 (the blocks' IB reference devices)
vdb vdb 0 {vdd}
irf vdb gref 10u
rrf vdb gref 10meg
xref gref roa rob vcn 0 mirror
vroa roa 0 0.4
vrob rob 0 0.4
xbias gref vcn b1 b2 b3 b4 b5 b6 vdb 0 bias
xl1 b1 b1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 b2 b2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl3 b3 b3 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 b4 b4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* outputs at the integrator summing-node voltage
.param voa=0.4
.param vsel=0
vma oa_s 0 {vsel*vdd + (1-vsel)*voa}
vmoa oa_s oa 0
vmob ob_s ob 0
vob ob_s 0 0.4
xdut in oa ob vcn 0 mirror
.control
set num_threads=1
set fail = 0
set ea = 0
set eb = 0
* set_src: the source value that makes the current entering IN equal to $tgt (two corrections of the 10 Mohm's share)
foreach tgt 1e-7 1e-6 1e-5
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
  let ia = i(vmoa)
  let ib = i(vmob)
  let ra = 100*(ia/iinp/0.1 - 1)
  let rb = 100*(ib/iinp/0.05 - 1)
  echo "at $tgt A entering IN (source $isrc): ra_err $&ra % rb_err $&rb % vin $&v(in) vni $&v(xdut.ni) vna $&v(xdut.na)"
  let ea = $ea
  let eb = $eb
  if abs(ra) gt abs(ea)
    set ea = "$&ra"
  end
  if abs(rb) gt abs(eb)
    set eb = "$&rb"
  end
end
* input voltage at 10 uA (the last point)
set vinv = "$&v(in)"
set isrc10 = $isrc
* compliance: OA current at 0.3 V and at VDD, at 10 uA in
alterparam voa = 0.3
reset
op
set ia03 = "$&i(vmoa)"
echo "oa at 0.3 V: vna $&v(xdut.na) entering IN $&i(vmin)"
alterparam vsel = 1
reset
op
let comp = 100*abs(i(vmoa) - $ia03)/$ia03
echo "ia03 $ia03 iavdd $&i(vmoa)"
set comps = "$&comp"
* time constants of the input node: 1 % FS alone (0.1 uA entering IN) and with the keep-alive (2.1 uA)
alterparam voa = 0.4
alterparam vsel = 0
alterparam istep = 0
* taus: a list whose first word is a placeholder, then tau at 0.1 uA, then at 2.1 uA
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
  meas tran ie1 avg i(vmin) from=11u to=12u
  let v63 = vi0 + 0.632*(vi1 - vi0)
  meas tran t63 when v(in)=v63 rise=1 from=2u
  let tau = (t63 - 2.0005e-6)*1e6
  echo "tau at $tgt A entering IN (source $isrc): $&tau us, step entering $&ie1 - $&ient A"
  set taus = ( $taus "$&tau" )
  alterparam istep = 0
end
if $fail = 1
  quit 1
end
echo "ratio_a_err_pct = $ea"
echo "ratio_b_err_pct = $eb"
echo "vin_v = $vinv"
echo "oa_compliance_pct = $comps"
echo "tau_alone_us = $taus[2]"
echo "tau_us = $taus[3]"
.endc
.end
