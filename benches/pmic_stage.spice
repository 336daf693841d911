* meisense bench PMIC stage: the power device and its 1:N sense copy (bench models, not part of the IP),
* and the bench's programmable VIN.
*
* pmic_stage: both devices are pfet_01v8 with gates at 0 V (deep triode) and sources at VIN. PWR is driven
* stiffly by the bench (the power device's drain current flows into that source); IN, the sense drain, is
* loaded by the sense device and 1 pF of pad and wire. The sense current is set by VIN - PWR. N = 100.
* Sense device W = 16 um (2 fingers of 8 um), L = 0.15 um: 10 uA needs about 80 mV at ss, -40 C, PWR 0.9 V
* and a few mV at PWR 1.5 V, so the virtual-ground loop sees the whole range of source conductance.
.subckt pmic_stage VIN PWR IN
xsense IN 0 VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* power device: 100 x the sense device, as 20 fingers of 80 um (a bench model; its current flows into PWR)
xpower PWR 0 VIN VIN sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=20 ad=232 as=255 pd=1660 ps=1826
cin IN 0 1p
.ends pmic_stage

* vin_program: the bench's VIN, programmed by a target sense current. A replica of the sense device (its own
* instance, same size) runs from VINR to PWR with the target current ITGT forced into VINR, so VINR - PWR is
* the drop at which a sense device with its drain at PWR carries ITGT; VIN follows VINR through a unity
* buffer (the PMIC's stiff supply). With the channel holding IN at PWR, the sense current is ITGT to within
* the two devices' mismatch, at every corner, with no search. TGT is a node whose voltage in volts is the
* target current in uA (a bench source), so the current steps exactly when the bench steps it.
.subckt vin_program TGT PWR VIN
xrep PWR 0 VINR VINR sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
gtgt 0 VINR TGT 0 1e-6
evin VIN 0 VINR 0 1
crep VINR 0 10f
.ends vin_program
