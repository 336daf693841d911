* meisense bench PMIC stage: the power device and its 1:N sense copy (bench models, not part of the IP),
* and the bench's programmable VIN.
*
* pmic_stage stands for the output switch of a low-current PMIC rail: a 1.8 V PMOS switch, fully on (gate at 0 V,
* deep triode), about 35 ohm at tt, PWR 1.2 V, so 1 mA of load drops about 34 mV; its sense copy is 1:100, so the
* channel's 10 uA full scale sees the same drop. Both devices are pfet_01v8 with sources at VIN. PWR is driven
* stiffly by the bench (the power device's drain current flows into that source); IN, the sense drain, is loaded
* by the sense device and 1 pF of pad and wire. The sense current is set by VIN - PWR. N = 100.
* Sense device W = 2 um, L = 0.15 um: 10 uA needs about 34 mV at tt, PWR 1.2 V, more at ss, -40 C, PWR 0.9 V.
* A virtual-ground error Verr moves the sense current by Verr / (full-scale drop) of full scale (the copy error).
.subckt pmic_stage VIN PWR IN
xsense IN 0 VIN VIN sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* power device: 100 x the sense device, as 20 fingers of 10 um (a bench model; its current flows into PWR)
xpower PWR 0 VIN VIN sky130_fd_pr__pfet_01v8 w=200 l=0.15 nf=20 ad=29 as=32 pd=229 ps=252
cin IN 0 1p
.ends pmic_stage

* vin_program: the bench's VIN, programmed by a target sense current. A replica of the sense device (its own
* instance, same size) runs from VINR to PWR with the target current ITGT forced into VINR, so VINR - PWR is
* the drop at which a sense device with its drain at PWR carries ITGT; VIN follows VINR through a unity
* buffer (the PMIC's stiff supply). With the channel holding IN at PWR, the sense current is ITGT to within
* the two devices' mismatch, at every corner, with no search; an error Verr = V(IN) - V(PWR) shows as a copy
* error. TGT is a node whose voltage in volts is the target current in uA (a bench source), so the current
* steps exactly when the bench steps it.
.subckt vin_program TGT PWR VIN
xrep PWR 0 VINR VINR sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
gtgt 0 VINR TGT 0 1e-6
evin VIN 0 VINR 0 1
crep VINR 0 10f
.ends vin_program

* pmic_stiff and vin_program_stiff: the stiff extreme of the sense stage (a sense device 8 times wider, W = 16 um
* as 2 fingers: 4.3 mV at 10 uA, tt, PWR 1.2 V; 2.6 mV at PWR 1.5 V), where the sense conductance is highest and
* the loop gain with it: vgloop takes the lower phase margin of this and pmic_stage.
.subckt pmic_stiff VIN PWR IN
xsense IN 0 VIN VIN sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
* power device: 100 x the sense device, as 20 fingers of 80 um
xpower PWR 0 VIN VIN sky130_fd_pr__pfet_01v8 w=1600 l=0.15 nf=20 ad=232 as=255 pd=1660 ps=1826
cin IN 0 1p
.ends pmic_stiff
.subckt vin_program_stiff TGT PWR VIN
xrep PWR 0 VINR VINR sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.6 ps=33.2
gtgt 0 VINR TGT 0 1e-6
evin VIN 0 VINR 0 1
crep VINR 0 10f
.ends vin_program_stiff
