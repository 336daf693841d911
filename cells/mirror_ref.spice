* mirror_ref: the reference mirror, a cascoded NMOS mirror of 23 long-channel units, 20 in, 2 to OA, 1 to OB
.subckt mirror_ref IN OA OB VCNR VSS
* Each group of units is one instance with m and the kit's mult equal to its count: the kit then draws the
* group's mismatch as the average of that many units, which is all that the ratio sees.

* ---- INPUT: 20 UNITS ----
* Low-voltage cascode: IN carries the bottom gates and the input cascode drains; VCNR leaves each bottom
* about 0.25 V of VDS, which this strong-inversion unit needs to stay saturated.
xli sim1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20  ; four nfet_01v8 W 8 L 20 in series act as one of L 80 (L 20 is the kit's longest)
xmi sim2 IN sim1 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20
xmix sim2x IN sim2 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20
xui ni IN sim2x VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=20 mult=20  ; 0.5 uA a unit at 10 uA in, strong inversion (VGS 0.74 tt, 0.78 ss_cold): at fixed L the current's sigma no longer falls with W, so the length sets it
xci IN VCNR ni VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=20 mult=20  ; low VT, W 4 L 2: gm/gds about 130, so the input's higher drain moves its bottom's VDS by 3 mV only

* ---- OA: 2 UNITS (1/10) ----
xla sam1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xma sam2 IN sam1 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xmax sam2x IN sam2 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xua na IN sam2x VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 mult=2
xca OA VCNR na VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=2 mult=2

* ---- OB: 1 UNIT (1/20) ----
xlb sbm1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmb sbm2 IN sbm1 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmbx sbm2x IN sbm2 VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xub nb IN sbm2x VSS sky130_fd_pr__nfet_01v8 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
xcb OB VCNR nb VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ---- WIRE LOADS (estimated) ----
cw_in IN VSS 10f  ; gate bus of 23 units
cw_oa OA VSS 2f
cw_ob OB VSS 2f
.ends mirror_ref
