* mirror_dc: the cascoded NMOS mirror alone, DC ratios, input voltage, output compliance and input time constant
* IN is fed by a current source with 10 Mohm across it (the output resistance of the PMOS that feeds it:
* the bench IREF, or the virtual-ground amplifier's feedback device); the current really entering IN is
* read by a zero-volt source, so the ratio is OA/IN as the mirror sees it. OA and OB sit at 0.4 V, the
* integrators' summing nodes (a virtual ground held by each integrator OTA: here a source behind an
* ammeter). VCN comes from the bias block, run from a second (reference) mirror as in the channel.
* IN also carries 50 fF for the feedback device's drain and the wire to it (data mirror).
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
set ea = 0
set eb = 0
foreach ii 0.1u 1u 10u
  alterparam iin = $ii
  reset
  op
  let ia = i(vmoa)
  let ib = i(vmob)
  let iinp = i(vmin)
  let ra = 100*(ia/iinp/0.1 - 1)
  let rb = 100*(ib/iinp/0.05 - 1)
  echo "at $ii: ra_err $&ra % rb_err $&rb % vin $&v(in) vni $&v(xdut.ni) vna $&v(xdut.na)"
  let ea = $ea
  let eb = $eb
  if abs(ra) > abs(ea)
    set ea = "$&ra"
  end
  if abs(rb) > abs(eb)
    set eb = "$&rb"
  end
end
* input voltage at 10 uA
set vinv = "$&v(in)"
* compliance: OA current at 0.3 V and at VDD, at 10 uA in
alterparam voa = 0.3
reset
op
set ia03 = "$&i(vmoa)"
echo "oa at 0.3 V: vna $&v(xdut.na)"
alterparam vsel = 1
reset
op
let comp = 100*abs(i(vmoa) - $ia03)/$ia03
echo "ia03 $ia03 iavdd $&i(vmoa)"
set comps = "$&comp"
* time constant of the input node at 1 % FS: a 5 % step of 0.1 uA
alterparam voa = 0.4
alterparam vsel = 0
alterparam iin = 0.1u
alterparam istep = 5n
reset
tran 2n 12u
meas tran vi0 find v(in) at=1.99u
meas tran vi1 find v(in) at=12u
let v63 = vi0 + 0.632*(vi1 - vi0)
meas tran t63 when v(in)=v63 rise=1 from=2u
let tau = (t63 - 2.0005e-6)*1e6
echo "ratio_a_err_pct = $ea"
echo "ratio_b_err_pct = $eb"
echo "vin_v = $vinv"
echo "oa_compliance_pct = $comps"
echo "tau_us = $&tau"
.endc
.end
