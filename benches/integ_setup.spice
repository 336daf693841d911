* integ_setup: the set-up that the integrator's block benches share (integ_tran, integ_reset, hold_mid; included by
* each deck after its own .lib and .param vdd): the block's cells, the supply VDD of the block alone, separate rails
* for the drivers (vdrv) and for the bias block and mirrors (vbr), a reference mirror carrying IREF = 10 uA into the
* channel's bias block (VCN and the OTA's 2 uA into node ib, read by vmib; the other IB outputs into diodes), and
* VCM 0.4 V through 1 kohm (node vcm).
.include ../cells/integ_ota.spice
.include ../cells/mirror.spice
.include ../cells/mirror_ref.spice
.include ../cells/bias.spice
.include ../top/integrator.spice

vdd vdd 0 {vdd}
* separate rails for the bench drivers, bias block and mirrors: not part of the block's current
vdrv vdrv 0 {vdd}
vbr vbr 0 {vdd}

* ---- reference mirror and bias block, as in the channel: VCN and the OTA's IB ----
irf vbr gref 10u
rrf vbr gref 10meg
xmref gref roa rob vcnr 0 mirror_ref
vroa roa 0 0.4
vrob rob 0 0.4
xbias gref vcn vcnr b1 b2 ibs b4 b5 b6 vbr 0 bias
xl1 b1 b1 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 b2 b2 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl4 b4 b4 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl5 b5 b5 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl6 b6 b6 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the OTA's bias current is read here
vmib ibs ib 0

* ---- VCM 0.4 V through 1 kohm ----
vcms vcms 0 0.4
rcm vcms vcm 1k
