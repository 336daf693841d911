* model_mirror: the two mirrors' ratios against their input current, for the real-number model (model/mirror_rn.sv)
* The data mirror (cells/mirror.spice, output pair 0) has IN fed by a current source with 10 Mohm across it (the
* feeding PMOS's output resistance) and 50 fF; every point first sets the source until the current entering IN
* (vmin) is the point's own (two corrections of the 10 Mohm's share), and a point more than 0.5 % off is an error
* (an `Error:` line, exit 1, no figures). Points: 2 to 12 uA, the data mirror's span in conversion (the 2 uA
* keep-alive plus 0 to 10 uA of sense current), each a line
*   mirror_point i_ua I ra_pct A          A = 100 (I(OA) / (I / 10) - 1)
* The reference mirror (cells/mirror_ref.spice), fed through vmref and setting VCN and VCNR through the bias block,
* runs 9.5, 10 and 10.5 uA (IREF's span for the model), each a line
*   mirror_ref_point i_ua I ra_pct A rb_pct B        B = 100 (I(OB) / (I / 20) - 1)
* Outputs sit at 0.4 V behind ammeters (the integrators' summing nodes). benches/model.py reads the lines as the
* model's tables; the figures ra_pct_2u, ra_pct_12u (the data mirror's ends), ra_pct_10u and rb_pct_10u (the
* reference mirror's outputs to the reference and zero integrators) are printed too.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/mirror.spice
.include ../cells/mirror_ref.spice
.include ../cells/bias.spice
.param vdd=1.8
.param iin=10u
vdd vdd 0 {vdd}
iref vdd nin {iin}
rref vdd nin 10meg
vmin nin in 0
cfb in 0 50f
* cascode bias: VCN from the bias block, fed by the reference mirror (IREF 10 uA, OA/OB at 0.4 V); the bias
* block's IB outputs each feed a diode-connected nfet W/L=2/2 (the blocks' IB reference devices)
vdb vdb 0 {vdd}
.param iref=10u
irf vdb grefs {iref}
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
* outputs at the summing-node voltage
vmoa oa_s oa 0
voa oa_s 0 0.4
xdut in oa vdb 0 0 0 0 0 0 0 0 0 0 vcn vdb 0 mirror
.control
set num_threads=1
set fail = 0
foreach tgt 2e-6 2.1e-6 2.25e-6 2.5e-6 3e-6 3.5e-6 4e-6 5e-6 6e-6 7e-6 8e-6 9e-6 10e-6 11e-6 12e-6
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
  let iua = iinp * 1e6
  echo "mirror_point i_ua $&iua ra_pct $&ra"
  if $tgt = 2e-6
    set ra2 = "$&ra"
  end
  if $tgt = 12e-6
    set ra12 = "$&ra"
  end
end
foreach iw 9.5e-6 10e-6 10.5e-6
  alterparam iref = $iw
  reset
  op
  let irin = i(vmref)
  if abs(irin/$iw - 1) gt 0.005
    echo "Error: $&irin A enters the reference mirror, not $iw A"
    set fail = 1
  end
  let ra = 100*(i(vmroa)/irin/0.1 - 1)
  let rb = 100*(i(vmrob)/irin/0.05 - 1)
  let iua = irin * 1e6
  echo "mirror_ref_point i_ua $&iua ra_pct $&ra rb_pct $&rb"
  if $iw = 10e-6
    set ra10 = "$&ra"
    set rb10 = "$&rb"
  end
end
if $fail = 1
  quit 1
end
echo "ra_pct_2u = $ra2"
echo "ra_pct_10u = $ra10"
echo "rb_pct_10u = $rb10"
echo "ra_pct_12u = $ra12"
.endc
.end
