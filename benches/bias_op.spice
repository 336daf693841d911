* bias_op: the bias block with both mirrors on its VCN, IB outputs into diode loads, supply current and start-up
* IREF: 10 uA from a current source with 10 Mohm across it into the reference mirror's IN (= GREF), stepped on
* from 0 at 1 us with a 20 ns edge. The reference mirror's OA/OB sit at 0.4 V (integrator summing nodes); the
* data mirror (5 uA in, OA at 0.4 V, OB to VDD) also hangs on VCN. Each IB output feeds a diode-connected
* nfet W/L=2/2 (the IB reference device of every block) through a zero-volt ammeter.
* Figures: ib_min_ua, ib_max_ua (the six outputs at 30 us), vcn_v, idd_ua (the bias block's own VDD),
* start_us (from the IREF step to the last IB output at 95 % of its final value).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/bias.spice
.include ../cells/mirror.spice
.include ../cells/mirror_ref.spice
.param vdd=1.8
vdd vdd 0 {vdd}
vdb vdb 0 {vdd}
iref vdb gref pwl(0 0 1u 0 1.02u 10u)
rref vdb gref 10meg
* reference mirror: IN is the IREF pin
xmref gref roa rob vcnr 0 mirror_ref
vroa roa 0 0.4
vrob rob 0 0.4
* data mirror at half scale
idat vdb din 5u
rdat vdb din 10meg
xmdat din doa vdd 0 0 0 0 0 0 0 0 0 0 vcn vdd 0 mirror
vdoa doa 0 0.4
xdut gref vcn vcnr ibvg ibtr ibid ibir ibiz ibcmp vdd 0 bias
* loads: the blocks' IB diodes, each behind an ammeter
vmvg ibvg lvg 0
xlvg lvg lvg 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmtr ibtr ltr 0
xltr ltr ltr 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmid ibid lid 0
xlid lid lid 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmir ibir lir 0
xlir lir lir 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmiz ibiz liz 0
xliz liz liz 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmcmp ibcmp lcmp 0
xlcmp lcmp lcmp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
tran 5n 30u
let i1 = i(vmvg)
let i2 = i(vmtr)
let i3 = i(vmid)
let i4 = i(vmir)
let i5 = i(vmiz)
let i6 = i(vmcmp)
meas tran f1 find i1 at=30u
meas tran f2 find i2 at=30u
meas tran f3 find i3 at=30u
meas tran f4 find i4 at=30u
meas tran f5 find i5 at=30u
meas tran f6 find i6 at=30u
meas tran t1 when i1='0.95*f1' rise=1
meas tran t2 when i2='0.95*f2' rise=1
meas tran t3 when i3='0.95*f3' rise=1
meas tran t4 when i4='0.95*f4' rise=1
meas tran t5 when i5='0.95*f5' rise=1
meas tran t6 when i6='0.95*f6' rise=1
meas tran vcnf find v(vcn) at=30u
meas tran iddf find i(vdd) at=30u
let fv = vector(6)
let fv[0] = f1
let fv[1] = f2
let fv[2] = f3
let fv[3] = f4
let fv[4] = f5
let fv[5] = f6
let tv = vector(6)
let tv[0] = t1
let tv[1] = t2
let tv[2] = t3
let tv[3] = t4
let tv[4] = t5
let tv[5] = t6
let ibmin = 1e6*vecmin(fv)
let ibmax = 1e6*vecmax(fv)
let tst = 1e6*(vecmax(tv) - 1e-6)
let idd = -1e6*iddf
echo "ib_min_ua = $&ibmin"
echo "ib_max_ua = $&ibmax"
echo "vcn_v = $&vcnf"
echo "idd_ua = $&idd"
echo "start_us = $&tst"
.endc
.end
