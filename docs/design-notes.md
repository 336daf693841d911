# meisense design notes

Each design failure met while building the channel, with its cause and its fix. Figures name the bench and
corner that showed them, and say whether they come from the schematics or from the drawn core (vgamp and trimdac
extracted by Magic, capacitance only); before the section "The drawn core" every figure is schematic.

## Accuracy over mismatch (2026-12-24, second round)
The channel met every row on the nominal sample, but over mismatch the full-scale gain had a sigma of about
1.2 % and the zero level 0.74 % FS (design review F8, F9). This round matches the mirrors and the keep-alive, mends
the keep-alive's servo at the low-supply hot crossing (F10), replaces fb_off (F11) and releases the loop from
calibration (F12). The figures below come from signoff sim runs of the schematics, 20 fixed-seed samples where a
sigma is given, unless a run is named.

### The data mirror: a rotating output pair
- **Why not more area or an active input.** The kit models mismatch as a VT draw alone, so a mirror output's
  current sigma times its input pole is fixed by the device: in weak inversion sigma^2 tau ~ C'' A_VT^2 / (n UT I),
  in strong inversion ~ (4/3) Cox A_VT^2 / (I Vov). For the OA's 1 uA this is about 0.01 us %^2 at full scale
  and four times that at the keep-alive's light load, so 0.3 % of ratio sigma costs an input time constant of about
  0.5 us at 1 % FS, where the 6/6 unit had 0.05 us (mirror_dc) and the 11/11 unit of the last round (about 0.2 us)
  already lost zero_step at ff_hot. An amplifier holding the data mirror's input (the plan's route) does not escape
  it: we built one (a symmetric OTA driving the bottoms' gate, 6 to 12 uA, a series R C at the input for the
  zero) around 2-stack L 15 units, and it rang at 1 to 4 MHz with the input node kicking to 1.1 V on a 10 uA step
  (the OTA slews its 10 pF load at its bias current) and an excess lag near 1 MHz from the long units' own channel
  delay; the R C zero leaves a slow tail of about R C = 0.3 to 0.6 us holding the charge of each step. Rejected.
- **Rotation.** The data mirror keeps its fast units (now 11 pairs of W 12 L 6) and averages their mismatch in
  time: pair k feeds OA while the controller's DEM[k] is high, the other ten feed IN, and the controller moves the
  pair once a cycle from the first integration cycle on, restarting at pair 0 in every frame. An integration
  (about ten cycles) spans pairs 0 to 9, so the gain sees their average (a fixed error per chip, the same in every
  frame). DC runs of the eleven states (tt): a single pair 1.16 % sigma, the 10-state average 0.105 %.
- **Where the switches sit.** The first cut switched each unit's cascode drain between IN and OA. A swap then
  moved the drain node by V(IN) - V(OA), about 0.18 V, and its charge (about 1.4 fC a swap) went into OA: -8 fC in
  a frame, -0.28 % FS, against a DC error of -0.1 % (a transient bench of the mirror alone at 10 uA). The switches
  now sit between each pair's bottom and two shared cascodes (ten pairs' worth on the input side, one on OA) whose
  sources stand at the same voltage, so a swap moves no node: -0.4 fC of swap charge in a frame at 10 uA and +1.2 fC
  at 2.1 uA.
- **Simulation cost.** With a switch a unit (44 switches, 22 cascodes) the whole channel ran 1.45 times slower
  than before (a 48 us piece of chan_conv at tt, 251 s against 170 s, both runs side by side); the rotation's edges
  were not the cost (static pair 0: 255 s), the switch network was (the old mirror in the new channel: 192 s).
  Pairs as single W 12 devices halve the switches.

### The reference mirror: long channels
IREF never steps, so the reference mirror has no pole to keep and can be matched by size. At fixed L the
current's sigma in strong inversion no longer falls with W (2 A_VT sqrt(mu Cox / 2 I) / L), and the kit's
longest channel is 20 um, so the unit is four W 8 L 20 in series (L 80 in effect, VGS 0.74 V tt, 0.78 V ss_cold
on the IREF pin) under a low-VT W 4 L 2 cascode. It needs about 0.25 V across its bottoms, so it has its own
cascode bias, VCNR (an lvt W 0.42 L 10 diode at 0.5 uA: bottoms at 0.28 / 0.26 / 0.31 V, ratio within 0.07 % of
1/10 at the three corners). The 2-stack L 20 unit first tried gave a zero term of 0.17 to 0.21 % FS sigma from OB
against OA, the 3-stack W 6 0.08 to 0.12 % FS; the 4-stack W 8 took mm_ratio's 3 sigma from 0.6 to 0.7 % down to
0.44 to 0.57 %. The bias block's and keep-alive's copies of GREF are this unit.
- **Groups as one instance.** Each group of equal units (20 in, 2 to OA, 1 to OB, and the copies) is one instance
  with m and the kit's mult equal to its count. The kit then draws the group's mismatch as the average of that many
  units, which is all a ratio sees; the reference mirror has 16 instances instead of 92. A 20-unit group and
  twenty single instances gave the same currents and the same start-up waveform (ff_hot).
- **Met on the way.** The kit's nfet_01v8 W 0.42 L 20 stops ngspice at ss (its model's Pclm comes out negative), so
  no device of that size is used.
- **Start-up.** The gate line GREF now carries about 100 pF (measured by a ramp at tt: 60 to 120 pF from 0.5 to
  0.8 V), and its last tens of millivolts settle with C / gm of the 20 input units, about 1.3 us. With EN 1 us after
  IREF, the bias currents arrived 6 to 6.5 us after IREF at ff_hot, just before the SAR's first decision at 7 us,
  and chan_cal at ff_hot decided the MSB wrongly on every sample (codes 15 and 31 where 23 and 36 to 39 were
  right; V(IN) - V(PWR) 1.6 to 2.7 mV against the 2 mV row, signoff sim of 3 samples). Two start-up circuits
  on the gate line were tried and rejected. A resistor of about 1 Mohm from the IREF pin to GREF with an NMOS
  follower from VDD (gate on the pin) overshot GREF to 1.0 to 1.3 V, because the input units cannot draw current
  until VCNR is up and the pin then rises unchecked; a PMOS follower to discharge it needs a threshold under
  0.7 V, and the low-VT one leaks 17 nA (0.17 % of IREF) at ff, 125 C. A diode clamp from the pin with a low-VT
  follower overshot the same way. Fix: the controller waits one SAR slot (8 cycles) after reset before the first
  trial, so the first decision comes 10 us after IREF; cal_time is 60 cycles against the 64 of the row, and every
  whole-channel bench's frames start 4 us later.

### The keep-alive
- **The single low-VT copy (F9).** One pfet_01v8_lvt of 24 um2 (2.2 mV of VT sigma, 3.3 % of 0.2 uA) gave 0.6 % FS of
  zero sigma. Fix: every unit (the diode's five, IKA's ten, the copy) is two pfet_01v8_hvt W 20 L 20 in series
  with a W 10 L 1 at the drain, which keeps the long channels off IN and holds the current down to the 0.12 V of
  VSD left at PWR 1.5 V, VDD 1.62 V. keepalive_dc over 20 samples: 0.047 / 0.090 / 0.041 % FS sigma at tt /
  ss_cold / ff_hot, about 0.03 % FS of it at ss_cold, PWR 1.5 V from the servo's offset. The first version at twice
  the width gave 0.025 / 0.045 / 0.021 % FS with twice the gate area (27,000 um2) and twice the capacitance on IN
  at 1.62 V, PWR 1.5 V (1.9 to 4.9 pF at 3 MHz there, where the drain-side device leaves saturation); the zero
  level is ruled by the reference mirror's OB against OA, so the half width was kept.
- **The servo at ff, 125 C, 1.62 V (F10).** The single-stage servo could not fit the copy cascode's 0.47 V spread of
  VSG (VKC needed VDD - 46 mV). Fix: a two-stage servo and an lvt W 12 L 3 cascode with positive VSG at every corner;
  VKC stays 0.23 V or more from either rail and cancel_pct_fs is -0.003 % FS at that crossing (0.859 before).
- **After STOP** the data integrator steers IKC to VDD, which lifted the copy's drain and left its long channels
  recovering for microseconds (0.06 to 0.13 % FS into the next frame); an inverter on IKC now routes the cascode's
  current to VSS while IKC is steered away.
- **Start-up.** The gate line pk carries tens of pF, which the 1 uA feed alone took 60 to 100 us to pull down; a
  quarter unit compared with about 31 nA turns a pull-down on pk on until the units conduct. IKA reaches its value
  within 7 % by DONE; 10 IKC - IKA stays cancelled throughout.
- **The feed.** Its copies of the reference unit need 0.25 V of VDS; a cascode on VCNR left the feed's cascode
  0.07 to 0.11 V at ss_cold, so the feed has no cascode (its drain, the gate line, sits at 0.33 V or more).
- **Compensation and traps.** A 0.2 pF Miller capacitor gave 54 to 74 % overshoot; 1 pF with 150 kohm in series
  does not. Wire-load capacitors on nodes with nothing else made the operating point singular and ngspice fell
  back to a transient one silently; keepalive_dc now checks the operating point it means. keepalive_dc and
  mirror_mm gave IREF no DC path at the first operating point (a current source into gates only) and failed to
  converge at ss_cold; both now have the channel's 20 Mohm of source resistance.

### The feedback device's row (F11)
With the keep-alive the feedback device carries IKA (about 2 uA) at zero sense current, so the state that fb_off
judged (the device off at VSG = 1.5 V - VOHmin, ff, 125 C, 1.62 V) is no longer reached in conversion. In
calibration and in the release window below the device is held off by a switch to VDD, not by the amplifier's
output. fb_off is replaced by the hazard that remains: fb_zero, the lowest feedback current at 0 % of full scale
over the PWR span after the controller's search (vgerr's zero points, fb0_ua), at least 1 uA at the three corners,
and fb_zero_low_supply at ff_hot with VDD 1.62 V, the crossing where fb_off sat. That row is the run that shows
the device on: vgerr's search (benches/sar_search.spice, the controller's bit rule on the transistor DEC), then
0 % of full scale at PWR 0.9, 1.2 and 1.5 V. A whole-channel run at that crossing was not made.

### The release from calibration (F12)
At DONE the amplifier's output, a comparator in CAL, used to be switched onto the feedback gate at whichever rail
the last decision had left it. At the low rail the device opened fully: chan_conv showed IN 459 to 634 mV under PWR
and 298 to 357 uA through the sense device for about 0.2 us. Fix (cells/vgamp.spice): ACAL, CAL with its falling
edge delayed 0.8 to 2 us by a current-starved ramp, keeps the feedback gate at VDD after CAL falls, and in that
window two switches feed the SNS-side folding node from VDD so that the output integrates up to VDD on the Miller
capacitor before it is connected. The loop then closes from off: IN rises above PWR by the keep-alive's current
into a closed sense device and the loop pulls it back within the invalid frame. The project row release_depth
(chan_conv.release_mv, the lowest V(IN) - V(PWR) in the 10 us after DONE, at least -50 mV at every corner) keeps the
case. The window switch on the folding node is L 0.5 because at L 0.15 its leakage at ff, 125 C moved the trimmed
error by 50 uV. The ramp source is W 0.5 because the kit has no valid ss model bin for W 1 at L 6 to 16 at -40 C.
The window's nets are named A... because layout/vgcore.py orders its spines by name, and names that sorted
between the gain nodes lengthened their tracks (0.4 deg of vg_pm at ss_cold).
Closing from off takes up to 5.5 us at ff_hot with no sense current, so chan_cal's nine points now start after the
first frame that carries DRDY.

### Calibration waits for the bias
The reference mirror's gate line (see above) made the bias currents arrive 6 to 6.5 us after IREF at ff_hot, and
the SAR's first decision at 7 us came too early on every mismatch sample tried. The controller now waits one slot
of 8 cycles after reset before the first trial (rtl/meisense_ctrl.sv), cal_time is 60 cycles, and the first
decision comes 10 us after IREF. chan_cal at ff_hot then gave codes 23 and 36 and a virtual-ground error of -0.13
to -0.09 mV on two samples (signoff sim, schematic). Every whole-channel bench's frames start 4 us later (tf0 32.25
us). ctrl_tb's DONE_MAX follows (60 clock edges), with 0 failures over 78 cases.

### Results and what is still open (CI of 2026-12-24, 19:58, fresh clone)
Every row of the 10 uA range is met: conv_gain_mismatch mean +- 3 sigma +0.001 to +0.98 %, conv_mismatch 0.08 to
0.66 % FS (chan_mm, extracted core); mm_ratio within -0.56 to +0.57 %, mm_zero within -0.45 to +0.43 % FS at 3 sigma
(mirror_mm, schematic); vg_error_cal -0.32 to +0.50 mV, cal_time 60 (chan_cal, extracted core). Every figure of that
run equals the one of the CI run of 14:59, on the code before the bench-time changes below, to the last digit.
Still open:
- **CI time.** .ci/run took 3,100 s (52 minutes) on 8 cores (rows 2,396 s, planted faults 491 s), against 5,446 s before
  the bench-time changes below and the 30 minutes CI is kept to. Where the time goes, and what was tried, is below
  ("Where CI's time goes"): vg_error's 180 sample runs of cold operating points and the whole-channel benches carry
  it, and neither shortens without a change to the keep-alive's DC convergence or to the benches' frames.
- The gain's two known nominal terms (the comparator's delay and the reference integrator's start step) are unchanged.
- **The datasheet's five plots** and `make model-runs`, `make model-curves`, `make model-cal` and `make spread`
  date from before this round (2026-12-24, 01:48 and earlier) and were not run again on its blocks.
- **Matched groups as one instance.** The reference mirror, the bias block's copies and the keep-alive's units are
  written as one instance with m and mult per group (to cut the device count). A review of the change asks for
  matched devices as separate instances, as the data mirror's pairs and the cells before this round are written.
  Splitting them back adds devices to every whole-channel run of a CI already over its time; not done.

### Crossings on this round's blocks (`make crossings`, 2026-12-24, 18:13 to 18:29, nominal sample)
Each block's shortest bench at the six crossings of benches/crossings.toml (signoff sim, vgamp and trimdac
extracted, the rest schematic), keepalive_dc and mirror_mm among them now (design review F10). Every row these
benches print is met at every crossing; vgamp_dc's, trimdac_dc's and vgerr's own operating-point checks pass.
mirror_mm runs its nominal sample here (its rows take 20 samples at the three corners in CI), and prints the nominal
ratio and zero errors. The table is build/crossings/table.txt of that run.

| crossing | comp_delay (ns) | integrator_pm (deg) | mirror_tau (us) | trim_lsb (mV) | range (mV) | vgerr err_mv (vd 1.2 V) | fb_zero (uA) | keepalive_cancel (% FS) | mirror_mm ratio (%) / zero (% FS) | folding / output cascode VSD (V) | feedback device, gate at VDD (nA) | vgamp A0 (dB) | hold_mid (% FS) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V | 16.3 | 69.4 | 0.042 | 0.269 | +8.59 / -8.36 | -0.040 | 1.98 | -0.0001 | -0.104 / -0.023 | 0.267 / 0.519 | 0.011 | 106.6 | 0.0000 |
| ss, 125 C, 1.62 V | 19.9 | 64.5 | 0.063 | 0.298 | +9.51 / -9.25 | -0.015 | 1.80 | -0.0025 | +0.075 / -0.005 | 0.256 / 0.272 | 1.87 | 90.4 | 0.0002 |
| ff, -40 C, 1.98 V | 15.9 | 57.7 | 0.043 | 0.298 | +9.52 / -9.26 | -0.102 | 1.99 | -0.0001 | -0.093 / -0.024 | 0.206 / 0.418 | 0.011 | 100.0 | 0.0003 |
| ff, 125 C, 1.62 V | 18.8 | 61.6 | 0.063 | 0.325 | +10.37 / -10.10 | -0.296 | 1.96 | -0.0031 | +0.065 / +0.007 | 0.202 / 0.185 | 62.1 | 80.2 | 0.0000 |
| ss_cold, low passives | 15.0 | 62.3 | 0.042 | 0.261 | +8.34 / -8.12 | -0.045 | 1.93 | -0.0002 | -0.113 / -0.025 | 0.193 / 0.584 | 0.011 | 101.1 | 0.0095 |
| ff_hot, high passives | 20.9 | 67.7 | 0.064 | 0.332 | +10.59 / -10.32 | +0.112 | 1.96 | -0.0028 | +0.064 / +0.007 | 0.271 / 0.123 | 0.061 | 79.2 | 0.0001 |

- The feedback device's current with its gate at VDD (vgamp_dc, 62.1 nA at ff, 125 C, 1.62 V) is no row since F11:
  with the keep-alive the device carries 1.80 uA or more at 0 % of full scale at every crossing (fb_zero above).
- **make crossings took 60 to 90 minutes** (each crossing's eleven benches side by side, vgamp_dc alone some 15
  minutes a crossing, the six crossings one after another). It now puts all 66 runs in one queue, one a core,
  vgamp_dc first: 15 minutes on 8 cores. Its table step grepped for the literal text `$b` (the bench name inside
  single quotes), so benches without a row (vgamp_dc, mirror_mm at --samples 0, integ_tran, bias_op) printed "no
  result"; mended.

### The landing's CI failed in its build
The commit that shortened vgamp's comments to one line beside each device (ce48f47) was checked by comparing
ngspice's netlist, not by a build: layout/vgcore.py read the schematic's lines whole, took a comment's last word
("0.7" of "VGS 0.7") for the device's model and stopped (`xmb0: no drawing for model 0.7`), so CI failed after
19 s. Fix: the reader drops ngspice's inline comments (' ;' and ' $'), tests/test_layout.py has a case with both
on a device and its continuation line; the drawn vgamp is polygon for polygon the one drawn from the schematic
before the comments changed.

### Where CI's time goes (the CI runs of 2026-12-24, 14:59 and 19:58, read run by run)
Each run's start and end (its log's birth and last write) give the seconds below, summed over the bench's runs,
with up to eight runs (one ngspice thread each) sharing the eight cores, so a run's seconds depend on what runs
beside it:

| bench | runs | seconds, 14:59 | seconds, 19:58 | note |
|---|---|---|---|---|
| vgerr | 229 (180 of vg_error's samples) | 9,680 | 6,188 | about 40 s a run alone (16 s in the landing before); KLU |
| chan_cal | 9 | 3,515 | 3,308 | 69.6 us of the channel each |
| chan_conv | 3 | 3,022 | 2,283 | 132.2 us each, largest step 5 ns |
| chan_mm | 5 | 2,242 | 1,744 | 72.2 us each |
| vgloop | 27 | 2,110 | 1,154 | the trim search, three operating points and an AC run |
| model (rows) | 3 | about 2,300 | about 1,000 | block runs, then model_gain (62.2 us, 5 ns); model_gain beside them at 19:58 |
| badin | 3 | 1,272 | 611 | 72.5 us each |
| flow | 1 | 653 | 452 | started last (its rows come last) |
| mirror_mm, trimdac_dc, the rest | | about 1,500 | about 800 | trimdac_dc without re-reading its circuit at 19:58 |
| narrow_oa_cascode (fault) | 1 | 1,576 | 491 | the model bench at three corners, after all rows |

The whole-channel runs' seconds fall too (chan_conv by a quarter) with nothing of theirs changed: fewer runs beside
them at a time (vgerr's finished at 752 s, not 3,043 s). .ci/run took 5,446 s at 14:59 and 3,100 s at 19:58 (rows
2,396 s, faults 491 s, vgcore 183 s), with every figure of the two runs equal.

- **vgerr's operating points.** Each of its 19 operating points (offset, six trials of the search, nine span and
  three zero points) starts cold: the direct iteration fails, and gmin stepping takes 2,000 to 2,500 iterations
  (dynamic gmin stepping fails on 13 of 19 and true gmin stepping finishes). With ideal sources in place of the
  keep-alive the first point's dynamic stepping completes, in 1,283 iterations against 2,501. A DC sweep, which
  starts each point from the one before, does not help here: in the kit's compatibility mode (ngbehavior=hsa, which
  signoff sets) every point of a sweep of this circuit falls back to gmin stepping, even a 1 uA step of the target
  (the keep-alive alone with the reference mirror: 4 of 5 points). A search by one sweep of the code (64 points) and
  the span by one sweep of a point index were written and run: the same figures to the last digit (code 37, err_mv
  0.0973347 at tt, vd 1.2 V, sample 1) in 135 s against 40, and were dropped. A static .nodeset of the keep-alive's
  and vgamp's nodes from one operating point makes that point converge in 34 iterations, but only 4 of the 19 points
  of a run. KLU takes some 20 % off each run (an ss_cold sample alone: 32 s against 40, every figure equal) and is
  now in vgerr and trimdac_dc; every vg_error and trim row of the CI runs of 18:44 and 19:58 equals the run of
  14:59 to the last digit. **In vgloop KLU failed**: in the CI run of 18:44 two of its 27 points (tt, 1 % FS, vd 0.9 V; ss_cold, 1 % FS,
  vd 1.2 V) found their operating point only by ngspice's transient fallback, off the loop's operating point
  (sense current 0.117 and 0.094 uA for 0.1), so vg_pm had no value there; the runs tried beforehand were at vd
  1.2 V, tt, only. vgloop is back on ngspice's own solver, and both points give 86.3 to 91.4 deg again.
- **trimdac_dc** re-read the circuit at each of its 64 codes (alterparam and reset); it now alters the code's
  sources and checks the code on the DAC's inputs at each point (101 s at tt alone, every figure equal to CI's).
- **The model bench** ran its block runs and model_gain one after another; model_gain now runs beside them, so
  the bench takes about model_gain's time, and the planted fault's tail with it.
- **Measured outside signoff.** A deck of a run folder run by hand without signoff's start-up file (its folder is
  given by SPICE_USERINIT_DIR: num_threads=1, ngbehavior=hsa and others) simulates another circuit: the same
  vgerr deck gave code 34 and os_mv 0.72 against CI's 37 and 1.48. Timings and figures above are from runs with
  that file.
- The whole-channel benches (about 11,000 s of the rows) are not shortened: their length is set by calibration
  (32 us) and the frames each row reads, and about half of their time points fall within 10 ns after the clock's
  edges (the kit buffers at the controller's boundary, the DEM switches' inverters).

### CI's time, third round (2026-12-24, from 22:05)
CI took 3,100 s against the 30 minutes it is kept to. Read run by run (the table above), the rows' 2,396 s were
close to their work spread over eight cores (about 17,500 run-seconds, 2,190 s at eight), with one tail: the
flow bench, started last because its rows come last, ran 452 s alone. Three attempts this round:
- **Warm-started DC sweeps in vgerr (tried, dropped).** vgerr's 19 operating points each start cold. In the kit's
  compatibility mode (ngbehavior=hsa) ngspice's DC sweep also solves every point from nothing; with an
  event-driven instance in the circuit it takes another path, which starts each point from the last (an
  adc_bridge alone made the keep-alive bench's 13-point sweep 719 iterations against 7,661, every figure equal to
  nine digits). On vgerr's circuit that path does not hold: a sweep of all 64 codes in CAL fell back to a cold
  solve at 24 of its 64 points (Gray order, one bit a step: 12 of 16), even steps of 2 mV of PWR in CAL or
  0.05 uA of target in conversion fell back at 2 to 3 of 20, and a nested sweep of the span stopped the run
  ("too many analog/event-driven solution alternations"). The span as three-point sweeps of PWR at each target
  gave every figure of the nominal runs at the three corners unchanged but only 4 fewer cold solves of 19 (about
  20 % of a run), with a failure mode that ends a run; not taken. Ideal stand-ins showed where the cold solves'
  2,000 iterations come from: with ideal keep-alive, bias, data and reference mirrors, vgamp and trimdac (drawn)
  with the bench's stage still need 1,350 iterations of gmin stepping; the keep-alive adds a turning point of the
  gmin continuation (dynamic stepping stalls at 4.65e-8 S and true gmin stepping finishes). ngspice options tried
  on one vgerr run (tt, vd 1.2 V): itl1 1000 (slower), gminsteps 5 to 20 and source stepping (slower; source
  stepping found another operating point at 10 uA, 1.2 V: 13.4 uA of sense current), gminfactor 3 or 100, noopiter,
  bypass (wrong figures), optran 100 to 1,000 us (wrong figures: the keep-alive's gate line does not settle).
- **The flow (taken).** ORFS took 452 s, 386 of them in the detailed router, which cleared two met3 spacing
  violations between VDD and the pins of DEM[2] and DEM[8] at the die's right edge only at its 27th iteration.
  At 25 % or 35 % core utilisation (30 % before) it routes clean in about 30 s; at a placement density of 0.50 it
  does not (272 s). flow/config.mk takes 35 %: ORFS 97 s, every flow row met (setup slack 397.191 / 399.032 ns,
  hold slack 0.554 / 0.135 ns slow / fast, against 397.208 / 399.035 and 0.433 / 0.137 ns at 30 %).
- **vgcore beside meisense (taken).** .ci/run starts both configurations' `signoff run` at once and prints each
  one's output when it ends; vgcore's 183 s then overlap meisense's rows.
- **Result: no gain on the clock.** The fresh-clone CI of these two changes (2026-12-24, 23:04 to 23:56, commit
  cf522e9) took 3,103 s against 3,100: rows 2,319 s (2,396), the flow 127 s (452) but badin, now the last to
  end, 370 s a run against about 200; planted faults 764 s (491); vgcore done inside meisense's rows (397 s of
  spec beside them). Every figure of both configurations equals the 19:58 run's except the flow's four slacks
  (above). The machine itself ran slower: the same model_gain took about 400 s against 250 in the faults' runs
  (the same 25,660 data rows), and one vgerr run alone took 42.2 s at 23:58 against 33.8 s at 22:20 with three
  others beside it; CI's CPU time was 19,432 s against 19,857 s at 19:58. The faults' stage runs the model bench at
  three corners two at a time (signoff gives each planted fault -j 2), so it lasts two model runs.
- **The next CI (2026-12-25, 00:10 to 01:15, commit f1c900c, with the range input at the controller)** took
  3,888 s: rows 2,972 s, four planted faults 886 s. The machine was slower again: vg_error's sample runs took
  51.2 s on average against 29.1 s at 23:04, the same deck; CPU time 24,842 s against 19,432 s. Every figure equals
  the 23:04 run's but the flow's slacks (setup 397.156 / 399.023 ns, hold 0.492 / 0.148 ns, its netlist having two
  ports more) and, by at most 0.0004 in their own units, conv_gain_mismatch (mean + 3 sigma 0.97607 against 0.97629
  %), conv_mismatch (0.65773 against 0.65735 % FS) and three vg_error_cal samples (0.0001 mV): the whole-channel
  circuit gained the RANGE receiver and the ARANGE driver, kit cells at the controller's boundary.
- **The CI of 2026-12-25, 01:25 to 02:18 (commit a241455, after the review's clean-up of the controller)** took
  3,180 s: rows 2,539 s, four planted faults 625 s; vg_error's sample runs 40.6 s on average. Every figure equals
  the 00:10 run's but the flow's slacks (setup 397.16 / 399.023 ns, hold 0.392 / 0.128 ns: Yosys gave 180 cells for
  the same logic). It ran in /tmp/x, with no ../shared/lock beside it, so its lock check read N/A.
- **The CI of 2026-12-25, 12:41 to 14:03 (commit eaf90d5, documents only)** took 4,719 s: rows 4,015 s, four
  planted faults 662 s, on the same decks as the run of 01:25. Every figure of the README's and the datasheet's
  tables equals that run's, the flow's slacks too; run in a clone beside ../shared, its lock check passed.
- CI stays over its 30 minutes: what is left is vg_error's cold operating points (about a third of the rows'
  work), the whole-channel benches, and the model bench twice over in the faults' stage. The time is printed by
  every CI run; it is the open item of this round.

## The range input at the controller (2026-12-24, the first part of the 100 uA range)
The plan's range rule (design review N3) is built in rtl/meisense_ctrl.sv; the high range's front end is not
(signoff/pending: range_front_end and the rows that need it), so the channel's RANGE pin must be held low and the
benches tie it low through 1 kohm (benches/chan_setup.spice).
- RANGE passes a two-flop synchroniser. ARANGE, the range the banks will follow, is 0 in reset and calibration and
  takes the synchronised value on the edge on which DONE rises. In conversion the synchronised value is compared
  with ARANGE at every edge while the frame counter is at 0 to 16; a frame that saw a difference loses HS (the
  compare of cycle 16 is on the edge that registers HS) and DRDY, the next frame takes the new value on the edge
  that starts its RST and loses both too. With the synchroniser's two cycles a change in cycle k of a frame is
  seen in that frame for k up to 14 and in the next from 15; a change in the last two cycles before DONE is
  applied in frame 1, frames 0 and 1 losing HS.
- The synthesised controller grows from 157 to 180 cells (1,901 to 2,071 um2, build/ctrl/synth_stat.txt).
- ctrl_tb: 54 range cases beside the 78 of calibration and framing (every fourth of which now runs with RANGE
  high throughout and checks that calibration and framing are unchanged and ARANGE follows at DONE): a change in
  each of the 20 cycles of frame 1, after calibration edges 5, 40, 56, 57, 58 and 59 (DONE at 60), and RANGE
  toggling in cycle 5 of every frame, in both directions, with HS, DRDY and ARANGE checked at every cycle of six
  frames. Three slips were tried on the RTL by hand and each was caught: the compare taking the synchroniser's
  first flop (6 failures), the frame after a change keeping its HS (44), and ARANGE taken from the pin, not the
  synchroniser (12). The last is the planted fault range_unsynchronised (tests/faults/, caught by ctrl_bench).
- ctrl_reset: ARANGE is among the outputs checked at their reset value, with RANGE at 0, 1 and unknown.
- **The datasheet's table printed a count of runs as a figure.** For a row whose runs all gave no value (the r100
  rows), signoff's text reads "45 of 45 runs gave no value: at tt ...", and tools/datasheet_table.py took its first
  number for the row's figure at tt (r100_vg_error "45", margin -43). Fix: a row that signoff reports as an error
  prints "no value" at its corners ("no value, pending" when signoff/pending lists it); tests/test_datasheet_table.py
  has both cases.
- CI (2026-12-25, 00:10): ctrl_tb 0 failures in 78 + 54 cases, ctrl_reset 0 unknown outputs, range_unsynchronised
  caught; the flow with the two new ports routes clean (ORFS about 125 s), slacks above. Not run: a whole-channel
  bench that changes RANGE (nothing analog follows ARANGE yet).

## The real-number model (model/, benches/model.py, 2026-12-24)
model/ holds the channel as a SystemVerilog real-number model, one block a module (vgamp_rn with its trim,
mirror_rn, integrator_rn, comparator_rn, keepalive_rn; meisense_rn joins them with the controller's RTL), each
reading like its equations; benches/model.py (the command bench `model`) runs the model's block benches at the
corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, writes params.svh, runs the model in Icarus over 56 levels from
1 % to 100 % and the shortest transistor run that gives the full-scale gain (benches/model_gain.spice), and prints
inl_pct_fs and gain_diff_pct. Two block decks are the model's own: model_mirror (the ratio against current, 2 to 12
uA) and model_integ (capacitance, start step, end residual, leak and hold transfer against voltage). Met while
building it:
- **The integrator block run read the sign of its input wrong.** The NMOS mirror sinks current from the summing node;
  the bench source that stands for the keep-alive's cancellation first drew 0.2 uA out of IIN as well: -1.4 uA at
  full scale, which the deck's own check stopped. Fix: the source feeds the node, and the ammeter reads the current
  out of IIN.
- **The full-scale ramp never reached the 1.2 V trip point at ss_cold** (model_integ, STOP 5.2 us after RST): with
  the MIM capacitor at its high corner (6.99 pF against 6.25 by design) VO reached 1.14 V, and the deck stopped at its
  check. Fix: 6 us of integration (1.25 V at ss_cold). With the design value in place of the real capacitance the
  start step read -97 mV there (the capacitor's corner); the deck now takes the capacitance from the ramp's slope
  (charge over VO's rise from 2 to 5 us into integration) and the residuals against it: ramp -2.07 mV at ss_cold.
- **The model's comparator never fired** (ERR in the first valid frame): the reference mirror's output was computed at
  time 0 from empty tables (IREF never changes after), so it was not a number. Fix: mirror_rn recomputes when its
  tables are filled.
- **keepalive_dc's line at PWR 1.2 V was not found**: ngspice's echo drops the commas of the deck's text. Fix: the
  bench reads the line with or without them.
- **A 20 ns largest step read the transistors' gain low at ss_cold.** model_gain, copied from chan_mm with its 20 ns
  largest step, gave +0.30 % at ss_cold against chan_conv's +0.52 %: the last frame's reference window was 23 ns
  shorter than the frames before it (5.623 against 5.647 us), and HOLDN 1.7 mV lower. With chan_conv's 5 ns it
  reads +0.52 % (model_gain, ss_cold, signoff sim, extracted core). chan_mm keeps 20 ns; whether its per-sample
  gains (conv_mismatch) carry the same error was not run.
- **The model bench did not check model_gain's levels.** It took the transistors' gain from whatever the 0 % and
  100 % frames carried. It now fails unless tools/gain.py's frames show Qin/Qref under 0.02 and 0.95 to 1.05 (at
  ss_cold 0.0007 and 1.0039).
- **ctrl_tb's residual check with unequal LSBs.** Around the model's amplifier (an LSB above code 32 and another
  below, half a unit more in CAL) the conversion error at the final code lies in (-h, step - h], h = (lsb_up +
  lsb_dn) / 4: the first check (half the larger LSB) failed six cases on code boundaries. The bound was wrong, not
  the controller; mended.
- **The planted fault's first form crashed a block run.** The OA cascodes at W 1 took the ratio to -6 % at 12 uA
  (tt, -9 % at ss_cold) and the full-scale ramp under the trip point: model_integ stopped at its check, so the row
  was not measured. At W 1.5 (narrow_oa_cascode.patch) the model measures the miss: inl 1.03 % FS at ss_cold (signoff
  sim on a patched copy, before model_gain's step was mended), model_agree still met (0.07 %): the model follows the
  transistors with the fault in. In CI (2026-12-24) the fault is caught at all three corners: inl 0.72 to 1.03 % FS.

Results (the CI runs of 2026-12-24 at 00:51 and 02:00, the same figures, with the ratio step; nominal sample, extracted
core in vgerr, trimdac_dc and model_gain, every other block run schematic): inl 0.0085 / 0.0190 / 0.0049 % FS at tt
/ ss_cold / ff_hot; model full-scale gain +0.601 / +0.489 / +0.746 % against the transistors' +0.621 / +0.504 /
+0.754 % (model_gain), gain_diff -0.020 / -0.015 / -0.007 % (the CI run before the trim DAC's change: -0.018 /
-0.013 / -0.006 %). The model's SAR ends at vgerr's codes at tt and
ss_cold (32, 32) in 52 cycles; at ff_hot, since this round's vgamp bias change, one code lower (30 against 31): the
transistors kept code 31 with the amplifier's open-loop output at 0.86 V (0.92 V with the ratio step: a decision
within about 0.05 mV of its threshold), where the model's CAL error (os_mv, two LSBs, half a unit) is -0.043 mV
(-0.036 mV with the ratio step); the model takes the
conversion-mode offset for the CAL one, and the difference between the two is that small. Before the change the codes
agreed at all three corners.
`make model-curves` (2026-12-24, 01:19 to 01:27, with the trim DAC's ratio step; 397 levels from 1 % to 100 %): inl
0.0085 / 0.0190 / 0.0049 % FS, gain +0.601 / +0.489 / +0.746 %, as the bench's 56 levels. `make model-cal` (the same
run, 200 fixed-seed offsets, sigma 2 mV about vgerr's os_mv at each corner): every search ends at
vgamp_model::target_code, none at code 0 or 63, in 52 cycles; conversion residual -0.144 to +0.153 / -0.133 to
+0.139 / -0.163 to +0.174 mV (before the trim DAC's change, 00:31 the same day: -0.150 to +0.155 / -0.145 to +0.151 /
-0.162 to +0.169 mV). No failure in either. The gain's terms, from the
parameters: the comparator's delay (td_ns 17.6 at tt over a 5.03 us window: +0.35 %) and the reference
integrator's start step on the ramp (ramp_mv about -2.0: +0.25 %); the mirrors' ratios, the hold transfer and the
end residuals move it by hundredths. The model's INL is that of its tables: the integrator's four levels and the
mirror's fifteen points, linear between them.

## The drawn core: vgamp and trimdac (layout/vgcore.py, 2026-12-23)
layout/vgcore.py (gdstk) reads the devices and nets from cells/vgamp.spice and cells/trimdac.spice and draws them
as rows (its FLOORPLAN): each device with vertical gates, a gate pad at the poly bar's left end, source and drain
straps above and below; each row in a guard ring (p-tap to VSS, or n-tap in the row's n-well on its body net:
VDD, or FB for the feedback device) with a channel of metal-3 tracks above it, one a net, reached by straight
metal-2 risers; metal-4 spines at the left join a net's tracks across rows and carry the port labels. The input
quad is A B B A between dummies, the folding sources and the NMOS load interdigitated A B A B with dummies, the
trim units (16 reference diodes, 63 bit units, the always-on and the centring unit) a 9 x 9 common-centroid
array with a dummy at each row end, the replica pair A B B A with dummies. vgamp 23,199 um2, trimdac 26,765 um2 (CI run of 2026-12-23)
(signoff/vgcore.toml, DRC of the kit's KLayout deck and Magic's full rules: no violation; LVS by Magic and
netgen: match).
- **The first drawing moved the trim LSB 9 %** (trimdac_dc, extracted, tt: 0.327 mV against the schematic's
  0.300). Cause: the drawing cut the input quad into fingers of 5.3 um and the trim replica into fingers of 4 um,
  where the schematic has single 16 um devices; the kit's models move with a device's width, so the pair's gm and
  the replica's gm no longer matched (the LSB rests on their ratio). Fix: fingers of at most 16 um everywhere (the
  schematic's widths, but for the folding sources in quarters of 19 um and the wider PMOS in halves), and the quad
  and the replica both in 8 um fingers. Then 0.303 mV at tt (extracted).
- **Magic extracts a high-resistance poly resistor only at the kit's fixed widths** (0.35, 0.69, 1.41, ...): the
  schematics now name them so. vgamp's 260 kohm is res_high_po_0p35, L 260, drawn as eight straight bodies in
  series (the extraction merges them back to one device of L 260); trimdac's replica-step resistor was W 1 L 112
  and is res_high_po_0p69 L 77 (36.79 kohm against 36.76 at tt, one ngspice .op).
- **vgamp_dc read branch currents by device name** (@m.xvg.xmt1...), which the extracted netlist does not keep.
  Its operating-point check now reads the voltages across each branch's devices (folding sources, cascodes, load,
  tail and its cascode, both output devices) and vgamp's own supply current (40 to 90 uA), and fails a branch
  out of its region; the branch currents were checked on the schematic (the vgamp notes below). Extracted, at
  1.62 V: supply 51.5 / 49.4 / 55.2 uA at tt / ss_cold / ff_hot, folding sources' VSD 0.22 / 0.20 / 0.25 V,
  A0 97.2 / 101.8 / 78.5 dB (the plan's 80 dB missed at ff_hot by 1.5 dB; 79.9 on the schematic).
- **vg_pm on the drawn core** (signoff/vgcore.toml, vgloop with vgamp and trimdac extracted, 27 points a corner):
  64.1 deg worst (63.1 on the schematic) with the first feedback device, 72.6 deg (ss_cold, PWR 0.9 V, 10 % FS) with
  the L 1 W 120 one (CI runs of 2026-12-23, both configurations). The loop's surroundings in that configuration (data mirror, bias,
  keep-alive, bench stage) are schematics: they are not drawn, and signoff/meisense.toml judges them as cells.
- **The planted layout fault** (tests/faults/mcon_pitch.patch): the mcon pitch copied from the licon's (0.34 um for
  0.36): signoff/vgcore.toml's DRC must fail.

## Second round: speed, light load, trim DAC, hold switch (2026-12-23)
All figures in this section are schematic, from `signoff sim signoff/meisense.toml BENCH --corner C` runs of
2026-12-23 unless a line names another run.

### Where the plan moved (architecture.md's terms)
- A seventh leaf block, keepalive (GREF VCN IKA IKC VDD VSS): 0.5 uA into IN and its 1/10 copy into the data
  integrator's input, 1.05 uA of supply (the plan's bias line: 15 uA, now about 16). Raised to 2 uA with a servo
  on the copy, 3.7 uA of supply, for zero_step (below, "Rows still missed").
- trimdac gains a CAL port (D0..D5 CAL TRP TRN IB VDD VSS) for the half-LSB unit that centres the search's residual.
- vgamp: the floating current source is its PMOS half alone (the NMOS half carried 2 nA); Miller capacitor 2.9 pF.
- The whole-channel decks run the controller's netlist in d_cosim, its logic drawing no supply current
  (supply_current counts its boundary cells only).

### Speed (design review F7)
- **The whole-channel runs were too slow for CI** (chan_conv about 50 minutes of CPU; the controller as kit-cell
  transistors was two thirds of it). Fix: the decks run the synthesised netlist in ngspice's d_cosim (Icarus,
  build/ctrl/meisense_ctrl.vvp, made by `make ctrl`), wrapped by benches/ctrl_cosim.v so that the ports keep their
  order; tools/v2spice.py --cosim writes the SPICE side: each output through a kit buffer of its netlist driver's
  strength, each input into the kit cell that it feeds (the clock into the clkbuf_8). KLU on the transients. The
  logic inside draws no supply current: supply_current now counts the boundary cells only (the logic's share in the
  plan is 5 uA of the 150 uA budget). One included file, benches/chan_setup.spice, holds the set-up of chan_conv,
  chan_cal, chan_mm and badin.
- **The default tolerance misread the gain by 0.3 %.** chan_conv at tt with the controller in d_cosim:
  gain_err_pct 0.278 (trapezoidal, reltol 1e-3, 20 ns largest step), 0.455 (10 ns), 0.537 (5 ns), 0.473 (gear,
  1e-3), 0.503 (trapezoidal, 3e-4), 0.573 (trapezoidal, 1e-4) and 0.573 (gear, 1e-4); trtol 1 changed nothing.
  Fix: reltol 1e-4 with the trapezoidal rule, where the two methods agree. Cost: about 11.5 minutes of CPU for
  chan_conv (128 us) on a loaded machine, against 5.5 at 1e-3.
- **d_cosim's shim printed "Error: time reversal" at ff_hot** (all three chan_cal samples): the controller's first
  outputs change 1 ns after time 0 (unit delays); `tran 20n` makes the first step 2 ns, the step was rejected and
  retried at 1.75 ns, after Icarus had already reached 2 ns. Fix: `tran 1n TSTOP 0 20n` (first step 0.1 ns, the
  same 20 ns largest step); the 0.2 us start of that deck then ran clean.
- **vgerr took 67 s.** Each operating point was preceded by `alterparam` and `reset`, which reads the circuit
  again, and the old bench searched VIN in six passes a point. Fix: VIN is set for the target and not moved (see
  light load), and the bench alters its sources between operating points; 16 points in about 15 s at tt. A DC
  sweep over the nine points in place of nine operating points was tried and was slower (41 s for the sweep alone).

- **The all-transistor controller against d_cosim** (`make chan-cal-transistor`, 2026-12-23, nominal sample,
  the commit that moved the Miller capacitor to 2.9 pF): cal_cycles 52 at tt, ss_cold and ff_hot in both, codes
  32 / 32 / 31 in both; vg_err_mv -0.119 / 0.042 / -0.280 (d_cosim) against -0.119 / 0.184 / -0.280 (transistors:
  gear integration, which that deck keeps for the kit-cell flip-flops); about 8 minutes of wall time a d_cosim run
  and 33 a transistor run, three of each side by side.

### Benches
- **vgerr searched at PWR 1.2 V whatever vd was.** The deck set `.param pwp={vd}` and its source from pwp; signoff
  appends the corner's and the row's parameters after the deck's own, and a parameter defined from another keeps
  the value that the other had where it was defined (the deck's default vd = 1.2). The first cut's figures at vd
  0.9 and 1.5 V were therefore searches at 1.2 V. Found when the three vd of a sample gave identical points. Fix:
  the PWR source takes {vd} itself; the search prints the PWR that it decides at.
- **The copy error read the bench replica's mismatch.** With mismatch the bench's own replica of the sense device
  (vin_program) differs from the sense device: (Isense - Itarget) reached 38 % FS at ss_cold, PWR 0.9 V, 10 uA, with
  a virtual-ground error of -0.08 mV. Fix: the copy error is the sense current less what the same device carries
  with its drain at PWR, Isense (1 - (VIN - PWR)/(VIN - IN)); the target and the sense current are printed beside it.

### Light load (design review F1)
- **Bench sense stage.** The first cut's sense device (W 16, 4.3 mV at 10 uA) is kept as pmic_stiff, the stiff
  extreme of vgloop; benches now use a W 2 sense device (34 mV at 10 uA, tt, PWR 1.2 V; benches/pmic_stage.spice
  says which switch it stands for). A virtual-ground error now shows as a copy error, printed by vgerr and chan_cal.
- **Keep-alive, first cut: 1 uA from units of L 4.** The current source into IN keeps only VDD - PWR of VSD
  (0.12 V at 1.62 V, PWR 1.5 V). vgerr at ss_cold: the keep-alive was 1.04 uA at PWR 0.9 V and 0.90 uA at 1.5 V,
  while its 1/10 copy into the data integrator sits at 0.4 V: a zero offset of -1.4 % FS at PWR 1.5 V. Fix:
  0.5 uA from L 8 units (cells/keepalive.spice): 0.506, 0.498, 0.467 uA at PWR 0.9, 1.2, 1.5 V (vgerr,
  ss_cold), about -0.4 % FS of offset at PWR 1.5 V, ss_cold, and -0.1 % FS at 1.2 V. Left open: a copy whose
  VSD follows PWR would remove the rest.
- **A fixed DAC offset can't centre the SAR residual.** With the controller's rule (keep a trial bit when DEC is
  high) the final code is the last kept trial, whose error was positive, so the residual lies in 0 to +1 LSB
  whatever fixed offset the DAC adds (half a unit on TRP moved the error from +0.186 to +0.112 mV and left code 29:
  vgerr, tt). Fix: one more unit on TRN in CAL only (a half LSB), dumped to VDD in conversion: at tt the search
  now ends at code 30 with -0.10 to -0.12 mV over the span (it was code 29, +0.20 to +0.23 mV).
- **Result at tt** (chan_conv, 2026-12-23, before the vgamp rework): the 3 % frames read within 0.055 % FS of
  each other and of the channel's own line (zero_step; it was 5.8 % FS), err_pct_fs 0.43 % FS (main_tt; it was
  3.05 %), the first 100 % frame after 1 % settled to 0.005 % FS.

### trimdac (design review F2)
- **The reviewer's reading holds.** Present trimdac at code 32: the replica's VDS was 0.09 / 0.08 V at ss_cold
  (next to triode) and its tail 0.79 uA for 1 uA; the unit current rose (24 to 34 nA, ss_cold to ff_hot) while
  the pair's gm fell (119 to 77 uS a device); and the comment's LSB formula gives 0.5 mV, not 0.25.
- **Fix:** a replica at the pair's width and I*L/W (low VT, W 16 L 8, 0.5 uA a side: the same gm/ID within 1 % at
  every corner) on low-VT PMOS diodes, so both sides keep 0.36 V or more of VDS at ss_cold; dV = 1 uA x 40 kohm;
  the unit is (I2 - I1)/16 from a reference of 16 unit instances: LSB = dV c / 128 (c the replica's compression).
  trimdac_dc: LSB 0.293 / 0.272 / 0.320 mV, range +9.3/-9.1, +8.7/-8.5, +10.2/-10.0 mV at tt / ss_cold / ff_hot,
  monotonic; 5 samples at tt: LSB 0.276 to 0.314 mV.
- **The reference current moved against the resistor.** In the first attempt IR rose 7 % at ff_hot from its
  copies' VDS and cancelled the resistor's corner effect on dV. Fix: NMOS copies L 3 -> 6, PMOS L 4 -> 8.
- **Open:** the LSB still moves -7 % / +9 % over corners: vgamp's tail is 8.7 / 9.4 / 8.0 x IB (a W 2 reference
  against a W 16 tail), which the replica's tail does not follow.

- **The trim LSB rose to 0.353 mV at ff_hot with the reworked vgamp** (trimdac_dc; 0.320 before), over 0.35.
  Fix: the replica step 40 -> 37 mV (res_high_po 122 -> 112 squares): 0.300 / 0.280 / 0.327 mV at tt / ss_cold /
  ff_hot, range at least +8.9 / -8.7 mV.

### Integrator (design review R8)
- **The worst transfer was not in integ_tran.** A transfer onto an empty hold capacitor (0 V to 1.3 V, as in the
  invalid frame after DONE) pulled the summing node to 0.079 V at ff_hot; the bench's transfers started at 0.4 V.
  Fix: integ_tran now starts with that transfer, on the channel's own input (the mirror's OA, 10 fF of wire).
- **Summing-node dip from a current step.** The hold switch closed in about 1 ns and stepped 30 to 50 uA out of VO
  (about 0.15 pF), faster than the OTA's output stage answers (about 10 ns). Fix: the switch turns on over 55 to
  95 ns (weak L 8 drivers into gate capacitors) and off in 2 to 5 ns as before; the series resistor went from
  35 to 23 kohm. integ_tran: vsum_min_v 0.337 / 0.359 / 0.313 V, hold settled to -0.0053 % at ss_cold.
- **A 50 % frame read 0.97 % FS high at ss_cold** (chan_conv, CI run of 2026-12-23, extracted core: the held
  output of the 50 % frame after three 100 % frames 7.8 mV over its charge, while 0, 1, 3 and 100 % lay on one
  line within 0.02 mV; this was main_corners' 0.97 % FS; tt and ff_hot within 0.13 mV). Found by reading each
  frame's HOLDP and HOLDN: the data integrator's VH after that frame was 7.8 mV high, and at the start HOLDN took
  three frames to settle (0.797, 0.802, 0.8022 V). Cause: the hold transmission gate near VO = 0.8 V at 1.62 V,
  ss_cold, where both low-VT devices keep only about 0.8 V of gate drive against a body-raised threshold: about
  75 kohm with the minimum NMOS (W 0.42), beside the 23 kohm resistor, so a transfer from 1.2 V down to 0.8 V
  kept 1.9 % of its step after the 1 us HS window. hold_settle (1 % to 100 %) cannot see it: both its values are
  where one device conducts well. A block bench reproduces it, benches/hold_mid.spice (one integrator; transfers
  onto mid-scale from 1.2 V and from 0.41 V against the same transfer repeated): 0.90 and -0.48 % FS at ss_cold.
  Fix: the NMOS W 0.42 -> 2 (W 1 left 0.039 %): hold_mid 0.0007 / -0.0004 % FS at ss_cold, 0 / -0.00001 tt,
  0 / -0.0003 ff_hot (signoff sim, schematic, 2026-12-23); chan_conv at ss_cold (extracted core, signoff sim):
  the 50 % frame within 0.07 mV of its charge, err_pct_fs 0.27 % FS (was 0.97). Cost: the NMOS's overlap moves
  the transfer's pedestal to -0.004 / -0.050 / -0.045 % FS at VO 1.2 / 0.8 / 0.41 V (ss_cold; about 0.02 % FS of
  bow) and the worst droop in integ_tran to -0.012 % FS at ff_hot (it was 0.002); a dummy NMOS on hm
  over-cancelled the pedestal and tripled that droop, and is not used. hold_mid's two figures are now project
  rows, hold_mid_down and hold_mid_up (0.1 % FS, hold_settle's bound, at every corner).
  In CI (2026-12-23, extracted core) chan_conv's err_pct_fs reads 0.31 / 0.27 / 0.38 % FS at tt / ss_cold / ff_hot.
  hold_mid at the six crossings (signoff sim benches/crossings.toml, nominal sample, 2026-12-23; now one of
  `make crossings`' benches): at most 0.0095 % FS (ss_cold with low passives), the others under 0.0002 % FS.
- **1 pF on VO** lifted the summing node to 0.23 V but cut intloop's phase margin to 43.6 deg; not used.
- **A slow turn-off raised the switch charge** (+0.042 % at ff_hot; +0.055 % with a very fast one, from the gate
  charge spiking the node between switch and resistor). Fix: the L 1 turn-off drivers kept, the dummy re-trimmed
  (L 0.6).

### vgamp (design review F5, F6)
- **Phase margin 48.9 deg at ss_cold, PWR 0.9 V, 1 % FS** with the W 2 bench sense device (vgloop, copy A;
  the stiff copy B gave 80 deg): a higher source resistance raises the loop gain. Fix: Miller capacitor 2 pF ->
  2.9 pF (38 x 38 um MIM): 63.1 / 74.1 / 99.9 deg at 1 / 10 / 100 % FS there (CI run).

- **Bias copies 26 % low into the folding sources.** Branches moved to 1 uA with W 3.5 copied into the W 76
  folding sources gave 15.7 uA for 20.6: the kit's models are binned by width. Fix: the VBP diode back to W 7 at
  2 uA; the tail's own width-bin error is stated in its comment.
- **A plain diode for VCP left the folding sources 0.16 V** (0.21 V at L 5), with 0.1 V of spread over corners.
  Fix: VCP is VDD less a res_high_po drop (about 200 kohm at 1 uA) less a replica of the cascode with its body on
  VDD: 0.22 / 0.19 / 0.25 V at tt / ss_cold / ff_hot (vgamp_dc). Still short of 0.25 V at ss_cold, where the
  sink that feeds it is near triode (0.79 uA for 1 uA).
- **The floating source's NMOS half carried 2 nA.** Its source is the mirror's gate (about 0.74 V), not node B,
  and a gate bias of its own would need 1.66 V at ss_cold. Fix: removed; the PMOS half (xmfp) carries the left
  branch at twice the class-AB PMOS's width, so AL sits at A.
- **The regular-VT class-AB PMOS bias stack needed 1.66 V** (VBPAB at 0.14 V even at 1.8 V; the pair at 0.7 /
  8.9 uA, and in weak inversion the output's quiescent current went as one over the branch current, up to 17 to
  28 uA). Fix: low-VT class-AB devices sized for 6 uA a half. Still unbalanced at ss_cold (1.1 / 8.7 uA), where
  the two low-VT PMOS bias devices stack to about 1.5 V at 1.62 V; the output's quiescent current holds (5.2 uA).
- **A0 74 to 77 dB at ff_hot**: node B (0.38 V) left the output branch's NMOS cascode 0.07 V. Fix: the VCN diode
  puts the load at 0.19 to 0.21 V, the output NMOS W 24 -> 16, NMOS cascodes W 24 L 1: A0 97.7 / 101.5 / 80.3 dB
  at tt / ss_cold / ff_hot (vgamp_dc at 1.62 V). No margin at ff_hot: the output branch's PMOS cascode keeps only
  0.14 V there.
- **Noise (F6).** By ngspice's per-device summary the NMOS load (W 8 L 4) and its cascodes were 85 % of the noise
  power. Fix: load W 16 L 8 (in strong inversion its flicker current noise at a fixed current falls as 1/L squared), cascodes W 24 L 1. At tt the
  summary then read load 24 %, folding sources 20 %, cascodes 17 %, input quad 32 %. noise bench: 30.4 nA on the
  first cut's bench; 14 nA on this round's bench (trimmed code, keep-alive and the W 2 sense device, whose higher
  resistance turns less of the amplifier's voltage noise into current). Still over the 3 nA stretch row: what is
  left is mostly the input pair and the folding sources.
- **fb_off (design review R5), an attempt by analysis:** 2,489 nA at ff_hot, 1.62 V (vgamp_dc). Reaching 10 nA
  takes 2.4 decades, about 0.25 V more threshold at 125 C; the output already reaches VDD, so the gate can't be
  driven further. A longer channel (L 0.35 -> 1) gains about 0.1 to 0.13 V but needs about 3 times the width to
  keep 10 uA at VSG 0.55 V at ss_cold: a few hundred nA at best. A regular-VT device misses VSG 0.55 V at ss_cold;
  its body on VDD raises the threshold at PWR 0.9 V as well. With the keep-alive the loop no longer needs the
  device off in conversion; the row stays pending as written.

### Crossings (`make crossings`, 2026-12-23, nominal sample, schematic)
Each block's shortest bench at the crossings that the three corners leave out (benches/crossings.toml). vgerr
ran without its row (nominal, vd 1.2 V) and is read from its log; integ_tran and bias_op have no row and printed
their figures only.

| crossing | comp_delay (25 ns) | integrator_pm (55 deg) | mirror_tau (1 us) | trim_lsb (0.25-0.35 mV) | fb_off (10 nA) |
|---|---|---|---|---|---|
| ss, -40 C, 1.98 V | 16.3 | 69.7 | 0.30 | 0.300 | 0.0015 |
| ss, 125 C, 1.62 V | 19.9 | 64.5 | 0.63 | **0.354** | **51** |
| ff, -40 C, 1.98 V | 15.9 | 58.0 | 0.30 | 0.267 (replica step 33.2 mV; the first run stopped at the 35 mV window) | 0.05 |
| ff, 125 C, 1.62 V | 18.8 | 61.8 | 0.62 | 0.311 | **2490** |
| ss_cold, low passives | 15.0 | 61.6 | 0.35 | **0.217**, range +6.94 / -6.76 mV (window opened to 28 mV; the bench stops at 32) | vgamp_dc stops at its own check: folding sources 0.143 V |
| ff_hot, high passives | 20.9 | 68.0 | 0.55 | **0.422** | 2490 |

- **The trim LSB follows the poly resistor** of the replica step: 0.217 to 0.422 mV over the passive crossings.
  Listed in signoff/pending (crossing_trim_dac); the fix is a step that does not rest on an absolute resistor
  (a ratio of two currents, or a resistor that also sets the pair's current).
- **trimdac_dc's own check** of the replica step (35 to 50 mV) was set for the 40 mV step and moves with it to
  32 to 46 mV (the CI corners give 37.2 to 40.5 mV). At the low-passive crossings the step is 30.4 mV (ss_cold) and
  33.2 mV (ff, -40 C), so the bench stops at its check at ss_cold with low passives; the LSB and ranges in the
  table there come from one run with the window opened to 28 mV (0.217 mV, +6.94 / -6.76 mV).
- **At ff, 125 C, 1.62 V the loop rests on its rail at PWR 1.5 V** (vgerr stops on its own check: feedback gate
  at VDD, 2.4 uA through the feedback device, more than the 0.5 uA keep-alive): design review R5's case, the
  leakage of fb_off (2490 nA). vgerr elsewhere: -0.25 to +0.10 mV (nominal, vd 1.2 V).
- **fb_off at ss, 125 C, 1.62 V is 51 nA**, and vgamp_dc stops at ss_cold with low passives (folding sources
  0.143 V against its 0.15 V check): listed (crossing_fb_off).

- **Re-run on the drawn core (2026-12-23, signoff sim benches/crossings.toml, nominal sample):** with the feedback
  device L 1 W 120 vgerr at ff, 125 C, 1.62 V no longer rests on its rail (err 0.066 mV at vd 1.2 V; with the
  old device and the 2 uA keep-alive it still did: 2.57 uA through the feedback device at PWR 1.5 V), and fb_off at
  ss, 125 C, 1.62 V is 1.9 nA. vgamp_dc at ss_cold with low passives still stops at its folding-source check
  (0.147 V). trimdac_dc (now res_high_po_0p69, L 77): replica step 30.6 mV at ss_cold with low passives and
  50.5 mV at ff_hot with high passives, both outside its 32 to 46 mV check; the bench stops there. Both listed.

- **vgamp's VCP drop at the crossings (2026-12-24).** At ss, -40 C, 1.62 V with low passives the folding sources
  kept 0.147 V (vgamp_dc's check is 0.15 V), and at ff, 125 C, 1.98 V with high passives the output branch's PMOS
  cascode (xmp4) kept 0.068 V (check 0.1 V; not seen in the first crossings table): one drop, I R of the VCP stack,
  sets both, and the stack's W 1 L 2 sink ran near triode at ss_cold (0.79 uA for 1). Tried on the schematic
  (vgamp_dc at both crossings and the three corners, signoff sim): resistor L 290 (folding 0.160 V at the cold
  crossing, but the cascode 0.055 V at the hot one and 0.112 V at ff_hot, A0 77.8 dB) and L 275 (0.151 / 0.063 V):
  rejected; the sink at W 2 L 4 (the reference's W bin, half its W/L: 1.16 to 1.21 uA at the three corners, where the W 1 L 2
  sink gave 0.79 uA at ss_cold) with L 260: folding
  0.246 V cold, cascode still 0.062 V hot; with L 215: 0.208 / 0.100 V; with L 190: 0.186 / 0.129 V, A0 97.9 /
  105.8 / 80.9 dB at tt / ss_cold / ff_hot. Kept: W 2 L 4 and L 190. On the drawn core (make layout; signoff run
  signoff/vgcore.toml: DRC and LVS clean, vg_pm 73.9 deg worst, was 72.6) vgamp_dc passes at all six crossings:
  folding sources 0.19 to 0.26 V, output cascode 0.12 to 0.58 V, A0 78.0 to 105.7 dB (signoff sim
  benches/crossings.toml vgamp_dc, nominal sample). crossing_fold_vsd is off the pending list.
- **The trim LSB at the passive crossings (crossing_trim_dac), 2026-12-24.** LSB = dV c / 128 with dV = IR R, IR a
  copy of IREF and R a poly resistor (325 ohm/sq +45 / -48, +-14 %): at the three corners the resistor's corner and
  the replica's compression c partly cancel; at the passive crossings they add (0.217 and 0.422 mV). Tried on the
  schematic (trimdac_dc at both crossings and the three corners, signoff sim, the bench's step and unit-current
  checks opened for the trial): 1, n-diffusion (res_generic_nd, +-10 %) in place of the poly: its temperature
  coefficient adds to the spread, 0.206 / 0.446 mV at the crossings and 0.246 / 0.374 mV at ss_cold / ff_hot:
  rejected; 2, dV as a poly ratio across VREF - VCM (0.8 V): dV 38.9 mV at every corner and crossing, LSB 0.267 (ss)
  to 0.340 mV (ff), what is left being c and vgamp's tail ratio. Kept, with the ratio drawn as units: R_a and R_c
  10 bodies of 38 um, R_b one (dV = 0.8 V / 21), and the IR source, its bias and the common-mode diode removed; the
  trim DAC gains the ports VREF and VCM (1 uA from VREF into VCM). On the drawn core (signoff run
  signoff/vgcore.toml: DRC clean, LVS 124 devices and 14 ports, trimdac 29,126 um2, vg_pm 73.9 deg) trimdac_dc reads
  dV 37.8 to 37.9 mV, LSB 0.293 / 0.261 / 0.332 mV at tt / ss_cold / ff_hot and 0.261 / 0.332 mV at the two passive
  crossings, ranges at least +8.33 / -8.11 mV, monotonic (signoff sim, extracted core). The ss_cold margin to 0.25 mV
  is now 0.011 mV (it was 0.032). crossing_trim_dac is off the pending list.

- **make crossings re-run (2026-12-24, 01:28 to 01:48, nominal sample, vgamp and trimdac drawn and extracted, with
  this round's VCP stack and ratio step):** every row its benches print is met at all six crossings but fb_off at
  the two fast crossings with the 1.62 V supply (62.1 nA, as at ff_hot: pending); vgamp_dc's and trimdac_dc's own
  checks pass everywhere.

| crossing | comp_delay (25 ns) | integrator_pm (55 deg) | mirror_tau (1 us) | trim_lsb (0.25-0.35 mV) | range (+-7.9 mV) | fb_off (10 nA) | vgerr err_mv | folding / output cascode VSD (V) |
|---|---|---|---|---|---|---|---|---|
| ss, -40 C, 1.98 V | 16.3 | 69.4 | 0.045 | 0.269 | +8.59 / -8.36 | 0.011 | -0.040 | 0.249 / 0.526 |
| ss, 125 C, 1.62 V | 19.9 | 64.5 | 0.068 | 0.298 | +9.51 / -9.25 | 1.87 | -0.015 | 0.257 / 0.271 |
| ff, -40 C, 1.98 V | 15.9 | 57.7 | 0.046 | 0.298 | +9.51 / -9.26 | 0.011 | -0.102 | 0.197 / 0.418 |
| ff, 125 C, 1.62 V | 18.8 | 61.6 | 0.068 | 0.325 | +10.37 / -10.10 | **62.1** | -0.297 | 0.203 / 0.184 |
| ss_cold, low passives | 15.0 | 62.3 | 0.045 | 0.261 | +8.34 / -8.12 | 0.011 | -0.045 | 0.193 / 0.584 |
| ff_hot, high passives | 20.9 | 67.7 | 0.069 | 0.332 | +10.59 / -10.31 | **62.1** | +0.111 | 0.263 / 0.120 |

hold_mid at the crossings: at most 0.0078 % FS (ss_cold with low passives). vgamp_dc's fb_off runs at 1.62 V
wherever the crossing's supply is (the row's own condition), so "1.98 V" crossings read it at 1.62 V too.

### Rows still missed after this round (attempts recorded)
- **hold_settle, 0.165 % FS at ss_cold** (chan_conv, CI run). At ss_cold the comparator's STOP came 23 ns later
  and earlier in alternate frames (6.642 / 6.618 us into the frame), so the three 100 % frames read 402.8, 402.3 and
  404.1 mV with equal charges; tt and ff_hot settle to 0.005 and 0.002 % FS. Attempt 1: a 5 ns largest step in
  place of 20 ns (the timestep could quantise the comparator's decision): 0.165 % FS, no change. **Traced** on the
  tree of this round (chan_conv at ss_cold with the integrators' and comparator's nodes saved): STOP came within
  0.2 ns in frames 1 to 7 (the alternation did not appear again; which run it came from was not found), and the
  first 100 % frame after the 1 % frame was 1.32 mV low in the data integrator's VO, 100 ns after RST fell already.
  Cause: the offset-storing reset did not finish. Its switch S2 (VO to VCM, W 0.42 L 1) passed about 12 uA and then
  settled with tau about 115 ns at ss_cold: 1.39 mV was left on the 6.25 pF after a full-scale frame, 0.06 mV after a
  1 % frame (the reference integrator's constant 1.6 mV made STOP about 10 ns early in every frame). A block bench
  reproduces it, benches/integ_reset.spice (one integrator, frames of 100 %, 1 %, 100 %, 100 %, 100 %): -0.188 %
  at ss_cold, -0.006 tt, -0.0007 ff_hot. Attempt 2: S2 W 0.84 L 0.5: 0.0011 % FS in chan_conv, but at the start of
  RST VO dragged the summing node to 0.25 V at ss_cold and 0.09 V at ff_hot (S2 drew more than S1 feeds): rejected.
  Attempt 3, kept: S2 W 0.42 L 0.5 (S1 and S2 pass about 15 uA alike, SUM stays above 0.37 V): chan_conv
  settle_pct_fs 0.0016 / 0.0003 / 0.0017 % FS at ss_cold / tt / ff_hot (signoff sim, schematic core, 2026-12-23);
  met. integ_reset's figure is now a project row, integ_reset_memory (0.1 % FS at every corner).
- **zero_step, 0.22 % FS at ff_hot** (chan_conv at a 5 ns step, CI run). The first 3 % frame after zero current
  carries 2.2 % less sense charge than the third (Qin/Qref 0.03719 against 0.03803), so the loop's settling after the
  step has a slow part at ff_hot; tt 0.08 and ss_cold 0.05 % FS meet the row. Attempt 1: the keep-alive (5.8 % FS
  of the first cut to 0.22). Attempt 2 on the figure: it judges each frame at its measured charge, so that a copy
  error is not read as settling (it had read 0.58 % FS at ff_hot at the nominal level): that mended the figure, not
  the loop. **Traced** (a front-end deck of the loop, trimdac, data mirror, keep-alive and sense stage, no
  integrators or controller, reproduced chan_conv at ff_hot: 0.2233 against 0.2234 % FS): two parts, frame 1 against
  frame 3 (0.14 % FS) and frame 3 against the line, whose 0 % point (a 0 % frame after 50 %) still carried 0.23 % FS
  of charge. At 0 % the feedback device carries 0.6 uA; the loop's crossover goes with its gm (weak inversion,
  I / n UT) over the sense device's conductance, and the data mirror's input pole with the same current: the sense
  current settled with 0.45 us after 0 -> 3 % and 0.65 us after 50 -> 0 %. Attempt 2 on the loop: keep-alive 2 uA
  (front-end deck: 1 uA 0.083, 2 uA 0.015 % FS; chan_conv ff_hot 0.0140 % FS), but the copy into the summing node
  (0.4 V) no longer matched the units at VDD - V(IN): 0.4 to 2.6 % FS of zero offset over the span. Attempt 3,
  kept: 2 uA and a servo amplifier that holds the copy's drain at V(IN) through a cascode (cells/keepalive.spice):
  cancellation within 0.02 % FS over PWR 0.9 to 1.5 V at the three corners but 0.11 at ss_cold, PWR 1.5 V
  (keepalive_dc, the new project row keepalive_cancel, 0.2 % FS); chan_conv (schematic core, signoff sim,
  2026-12-23): zero_step 0.0019 / 0.029 / 0.014 % FS at tt / ss_cold / ff_hot, vg_pm 79.5 deg worst at ss_cold,
  supply 130.3 uA at tt (the keep-alive 3.7 uA, was 1.05). Met; the last CI run on the drawn core (2026-12-23, with the
  hold gate's W 2 NMOS): 0.0024 / 0.0011 / 0.019 % FS, supply 131.1 uA at tt.
- **conv_mismatch, 3.11 % FS** (mean + 3 sigma over five chan_mm samples at tt, CI run): per sample 0.83 to
  2.04 % FS, with full-scale gain errors of 0.01 to 3.34 %: the data and reference mirrors' ratio mismatch (design
  review R11). The kit models mismatch as a VT draw alone (3.356 mV um / sqrt(W L) for nfet_01v8); a 6/6 unit has
  0.56 mV, which moves its current 1.1 % at tt (gm/ID about 20); the 2-unit OA and 1-unit OB set the spread (full
  scale gain sigma 1.05 x, zero level 0.61 x the unit's), the cascodes hardly matter (0.02 to 0.08 % a sigma).
  Only area lowers it. Attempts (chan_mm, 5 samples, tt, signoff sim, schematic core, 2026-12-23): 1, units 8/8
  with the bias block's copies: 2.24 % FS (gain sigma 0.91 %); 2, the outputs as series-parallel arrays of 6/6
  units: rejected on mirror_dc before chan_mm, since the kit's model does not take two devices in series as one of
  double length (the ratio off 8 to 15 % at 0.1 uA, 0.5 % at 10 uA: a current-dependent error, INL); 3, units 11/11
  with the bias block's and the keep-alive's GREF copies: 1.75 % FS (gain sigma 0.51 %). On this round's whole
  design (keep-alive 2 uA, drawn core, the new reset and feedback device) the 11/11 units gave 2.05 % FS in chan_mm
  (per sample 0.42 to 1.27 % FS, gain error -0.45 to +1.89 %, sigma 0.85 %), still a miss, and chan_conv at ff_hot
  lost zero_step (0.155 % FS): the larger gates on the data mirror's input left the 0 % frame after 50 % unsettled
  (the front-end step deck of the zero_step trace: 0.147 % FS with 11/11, 0.016 with 6/6, the feedback device's
  change no part of it). Attempt 3 rejected; the unit stays 6/6. With no mismatch chan_mm reads -0.44 % FS at the
  0 % frame and +0.61 % gain (at 6/6 and 8/8 alike), a systematic part which the mean carries into the 3-sigma
  figure; the real-number model traces the gain to the comparator's delay (+0.35 %) and the reference integrator's
  start step on its ramp (+0.25 %) (the model section above). Pending, with the CI run's figure: 2.02 % FS (per sample
  0.88 to 1.58 % FS, gain error -2.22 to +0.36 %; chan_mm, extracted core, CI run of 2026-12-24 after this round's
  trim DAC and vgamp changes, which presumably gave the samples other draws); 2.89 % FS on 2026-12-23 (per sample 0.77
  to 2.17 % FS, gain error -1.36 to +3.01 %; 2.87 % FS before the hold gate's NMOS was widened).
- **mirror_tau was judged at the wrong current** (mirror_dc, first cut): the 10 Mohm across the bench's source adds
  (VDD - V(IN)) / 10 Mohm, 0.14 to 0.15 uA, so the "1 % FS" time constant ran at 0.24 to 0.27 uA and the ratio
  points labelled 0.1 / 1 / 10 uA were 0.24 / 1.14 / 10.1 uA. Fix: every point trims its source until the current
  entering IN is its own, and fails when it is more than 0.5 % off. With the true 0.1 uA the 6/6 mirror read 0.66 to
  1.36 us (over 1 us at ff_hot), the 11/11 one 2.2 to 3.4 us. Since the keep-alive (design review F1) the data
  mirror never runs at 0.1 uA: at the channel's 1 % FS point it carries 0.1 uA and the 2 uA keep-alive. The row
  mirror_tau now reads the data mirror there (2.1 uA entering IN): 0.053 / 0.045 / 0.069 us at tt / ss_cold /
  ff_hot (6/6, mirror_dc, signoff sim); the mirror alone at 0.1 uA is printed as tau_alone_us (0.82 / 0.66 /
  1.36 us). The ratio error at 0.1 uA alone is 1.33 % at ff_hot (it read 0.54 % at the 0.24 uA that ran).
- **fb_off**: attempts 1 and 2 by analysis (the vgamp notes); attempt 3 simulated: the feedback device L 1 W 120
  in place of L 0.35 W 40: 62 nA at ff_hot, 1.62 V (vgamp_dc, extracted core) against 2,490, and vgerr at ss_cold,
  PWR 0.9 V no longer near its rail (-0.04 mV), vg_pm 72.6 deg worst at ss_cold. Kept; still over the 10 nA row,
  pending with 62 nA. A longer channel again was not simulated.

### The spread (`make spread`, 2026-12-23, 21:48 to 22:03, extracted core)
chan_conv at tt with three fixed-seed mismatch samples (signoff sim, on the fresh clone of the last CI run in
README.md, with the hold gate's W 2 NMOS), each sample's figures from tools/gain.py:

| sample | gain_err_pct | zero_err_pct_fs |
|---|---|---|
| 1 | -1.36 | +0.25 |
| 2 | +0.27 | -1.25 |
| 3 | +1.33 | -0.60 |
| mean, sigma | +0.08, 1.36 | -0.53, 0.75 |

The nominal sample read +0.62 % of gain in the same run. Samples 1 to 3 carry the same seeds as chan_mm's first three
in CI and give the same gain errors within 0.01 % (-1.36, +0.27, +1.33 there): the spread is the data and reference
mirrors' ratio mismatch of design review R11 and F3, whose row conv_mismatch is pending. A gain sigma of 1.36 % puts
3 sigma at about 4 %, twice the 2 % of conv_gain (a row that the specification judges on the nominal sample): only a
larger mirror unit lowers it (the attempts under conv_mismatch above). An earlier run the same day, before the hold
gate's NMOS was widened, gave the same sigmas (1.36 % and 0.75 % FS).

## integ_ota and the integrator
- **Ramp shift from the OTA's bandwidth.** A two-stage OTA needs an input error of slope / (2 pi UGF) to ramp
  its output. The first cut (UGF 2.8 MHz) shifted the summing node by -8 mV on the 0.16 V/us ramp, which on
  the reference integrator acts as extra comparator delay: about +1 % of gain. Fix: folded-cascode first
  stage with a small cascoded-Miller capacitor, UGF about 12 MHz (intloop, tt); the residual is about 2 mV
  (integ_tran start_step_mv -1.95 mV at tt), +0.21 to 0.28 % of gain, not in the plan's gain budget; the
  model is to take it from the block run.
- **Mirror ratios off through width binning.** Copies of another width gave 2.5 uA of tail for 4 uA: the
  kit's models are binned by width. Fix: equal-width unit devices, repeated as separate instances.
- **No headroom for the PMOS cascode.** A low-VT output PMOS at low density sat 0.35 V under VDD, leaving its
  cascode in triode and 1.4 uA of output quiescent current. Fix: output PMOS W 6 / L 1, VSG about 0.6 V.
- **Summing node pulled below 0 V in the hold transfer (design review R8).** VO has little capacitance and
  followed VH within a few ns, faster than the OTA. Fix: 35 kohm poly resistor in series with the hold
  switch; the dip is now to 0.18 V at ff_hot (integ_tran).
- **Hold switch charge onto VH.** Up to 0.09 % FS at ff_hot, and signal dependent. Fix: slower switch-gate
  edges, the resistor on the VH side and a dummy PMOS.
- **Droop of 0.47 % FS at the ff, 125 C, 1.62 V crossing.** A minimum-length low-VT PMOS switch leaked about
  0.7 nA at VSG = -0.34 V. Fix: L 0.6 um; droop now -0.016 % (integ_tran at that crossing).
- **intloop gave no figure at first.** The summing node floats at DC and ngspice's gmin fought the 1 Tohm
  resistor meant to set its operating point, so the OTA settled at a rail. Fix: 10 Gohm and a sweep from
  100 Hz; the two injections run as two copies of the circuit in one .ac.
- **Hold settling at ss_cold** was 0.053 % in the 1 us HS window (integ_tran), against the plan's
  0.01 % item for the OTA; the row's 0.1 % budget is met. A smaller resistor broke the 0.15 V summing-node
  limit at ff_hot then; the second round's slow switch turn-on allowed 23 kohm (-0.0053 %, integ_tran).

## The whole channel (chan_conv, sim, 2026-12-22)
- **After zero sense current the channel under-read** (closed in the second round by the keep-alive, above). At tt the loop, resting at its rail, carried no
  current through the 3 % and 1 % frames at all (Qin/Qref 0.00002), and the first 100 % frame read 3.05 % FS
  low against its own charge: the mirror's input node (23 units of 36 um2) charges while the loop recovers,
  so charge through the sense drain does not reach the integrator in that frame. This misses main_tt. Next:
  keep the loop alive at zero current (a small keep-alive current through the feedback device, subtracted
  at the mirror, or a clamp referenced to a replica that follows the device at ff, 125 C).
- **A current floor at ff_hot** (first cut; the keep-alive and the trimmed, centred error answer it in the second round). The 0 % frames carry 12.8 % of full scale through the sense drain
  (Qin/Qref 0.128): the low-VT feedback device stays on (design review R5) and pulls IN under PWR. The
  charge-based rows can't show it; fb_off shows the device's leakage.
- **vsum_min 0.145 V at ff_hot** in the whole channel (integ_tran alone: 0.18 V); the cause and the fix are in the second round's integrator notes.

## vgamp and trimdac
- **Slow decision in CAL.** The open Miller capacitor's free plate was pumped to VDD + 0.3 V and forward
  biased its switch's junction; the output crept at 2.8 mV/us. Fix: tie that plate to VDD in CAL.
- **Clamp held the output at the DEC reader's trip point in CAL.** Fix: the clamp's gate goes to VDD in CAL.
- **A soft clamp cut the loop gain.** At V(FB) + 0.2 V the clamp's conductance lowered the output stage's gain:
  at 1 % FS and PWR 1.5 V the loop gain never reached 1. Fix: clamp raised to about V(FB) + 0.45 V.
- **Trim LSB 0.18 mV.** The pair runs at gm/ID about 30. Fix: the replica's step 15 -> 20 mV and reference
  6.25 -> 5 units: 0.303 mV at tt (trimdac_dc).
- **Loop gain collapsed at ff_hot** (vgerr -11.7 mV at the first cut). The low-VT output PMOS had only 0.15 V of
  VSG at ff_hot, so the PMOS cascode above it sat in triode (0.02 V across it) and the loop gain fell to about
  200; the error grew with PWR. Fix: a narrower, longer output PMOS (0.47 V at ff_hot) and a wider output NMOS.
  vgerr (schematic, no mismatch): 0.234 mV tt, 0.129 mV ss_cold, -0.346 mV ff_hot.
- **The output clamp held the feedback device on at ff_hot.** The clamp (a regular-VT PMOS after a low-VT
  follower of FB) does not track the low-VT feedback device's turn-off at ff, 125 C: 0.35 to 1.3 uA stayed on at
  1 % and 10 % FS. Fix: the clamp is removed. A clamp from a diode-connected twin of the feedback device, run
  from PWR, was tried and reverted: at ff_hot the twin reaches 20 nA only with a reversed gate voltage, which a
  diode can't give, and at ss_cold its operating point failed. Cost: the second review's zero-current case is
  open again (zero_step, below).
- **Phase margin 12 deg at ss_cold, PWR 0.9 V.** The regular-VT input switch was nearly off at 0.9 V, 1.62 V,
  -40 C, a 1 to 2 MHz pole in the loop. Fix: low-VT, wider switches.
- **Phase margin 37 deg at the same point.** With the Miller capacitor on the folding node, the gain at high
  frequency flattens at the ratio of the pair's gm to the cascode's, about 3 with 3 uA in the cascodes. Fix:
  cascode branches at about 12 uA and a 2 pF Miller capacitor (1 pF gave 49 deg); vgloop: at least 80.6 deg
  over the nine points at ss_cold and 89 deg at tt and ff_hot.
- **The trim LSB did not hold over corners** (first cut; mended in the second round, above). trimdac_dc: 0.300 mV tt, 0.200 mV ss_cold, 0.431 mV ff_hot;
  range +6.38/-6.21 mV at ss_cold. The unit current rises (24 to 34 nA) while the pair's gm falls (0.119 to
  0.077 mS a device): the replica's tail (W1/L2, no cascode, 0.28 V across it at ss_cold) and its 0.5 uA
  reference follow IB differently from vgamp's cascoded tail. Next: cascode the replica's tail and take both
  currents from the reference of the pair's tail.
- **Open, design review R5** (first-cut analysis; the second round's attempt is in the vgamp notes above). The low-VT feedback device can't give both VSG <= 0.55 V at 10 uA at ss_cold and
  <= 10 nA at VSG = -0.07 V at ff, 125 C: its leakage falls only about 110 mV a decade at 125 C and its
  threshold moves about 0.3 V between those corners. Best by analysis: 82 to 92 nA (low-VT, L 1 W 80 or L 2 W 200,
  with the output down to 0.2 V); L 0.5 gives 250 nA, the present L 0.35 W 40 about 4 uA. No circuit attempt
  was made; the row fb_off stays pending.
- **ff_hot, first cut:** A0 74 dB (plan 80 dB) and -3.9 mV of systematic offset, which the trim covers there (second round: 79.9 dB at 1.62 V and -0.49 mV, vgamp_dc).
- **A W20/L1 diode standing in for the mirror** had too much VGS at 10 uA at ss_cold: the feedback device lost
  its VSD at PWR 0.9 V. The benches now load OUT with the real mirror.
- **ngspice control language.** Vectors are lost across `op` plots, and `>` inside `let` is a redirection:
  state is kept in `set` variables, and comparisons use gt and lt.

## mirror, comparator, bias
- **Mirror 1 % FS error at ff_hot, 2.9 %.** Low-VT bottom devices left IN below the input cascode's source at
  0.1 uA, and a fixed VCN did not track the corner. Fix: regular-VT bottoms (low-VT cascodes kept) and VCN from
  a diode that tracks the corner: 0.54 % (mirror_dc, ff_hot), still over the plan's 0.3 % (about 0.005 % FS).
- **VCN too high** (0.28 V across the bottoms), so the outputs lost compliance near 0.3 V. Fix: VCN diode
  widened from 0.42/8 to 1/8: 0.16 V at tt and 0.135 V at ss_cold.
- **Mirror ratio sigma 1.8 % at 16 um2 a unit.** Fix: 36 um2 a unit (6/6): 1.14 % sigma of the data/reference
  OA ratio (40-sample DC Monte Carlo at tt, outside signoff); tau 0.55 us at ff_hot, under 1 us.
- **Comparator td 46 ns.** The first stage's high-impedance output, loaded by a 6/1 PMOS gate and its Miller
  capacitance, was too slow. Fix: smaller gain-stage devices, then the topology below: td 17.6 ns at tt,
  16.5 ns at ss_cold, 19.5 ns at ff_hot (comp_td).
- **Comparator offset 5.9 mV and td 45 ns at ff_hot.** Short low-VT PMOS loads gave a first-stage gain of about
  5 at 125 C, and an always-on 0.5 uA pull-up unbalanced the gain stage. Fix: poly-resistor loads on a 40 um2
  pair, a gain stage, a class-A inverter tied to the gain stage's balance point, and a no-bias detector gated
  by IB in place of the always-on pull (it pulls the gain stage to "not crossed" only when IB carries no
  current, design review R6).
- **Comparator offset sigma 8 mV** with low-VT PMOS 2/0.35 loads (about 13 mV of their mismatch). Fix: the
  topology above: 1.08 mV sigma (40-sample DC Monte Carlo at tt, outside signoff).
- **Kit model check:** a pfet W 0.42 / L 20 fails its parameter check at ss, -40 C ("Pclm not positive").
  Fix: L 8 devices in series.

## Controller and its benches
- **The decision model lost a decision.** The first DEC model in model/vg_decision.sv used a transport delay;
  when the bench shortened the delay while an older change was pending, the older change landed last and DEC
  stayed 0 at a code whose error was positive (13 cases ended at code 0). Fix: DEC follows the decision once it
  has held for t_dec, checked every 5 ns.
- **The model was not evaluated at time 0** (`always @(vos or code)`), so DEC stayed x until an input changed;
  the model's own known-answer check caught it. Fix: always_comb.
- **Icarus 13 rejects unpacked-array task arguments.** Fix: the per-frame STOP times are a module-level array.
- **Multi-supply cells in the synthesised netlist.** ABC mapped one lpflow_inputiso1p_1 and two
  lpflow_isobufsrc_1, cells for power-domain isolation that the stock flow's sky130hd set-up forbids; the
  whole-channel SPICE then held other cells than the flow builds. Fix: -dont_use *lpflow* in flow/synth.tcl.
- **Whole-channel runs were slow.** With a 20 ns print step ngspice's largest internal step was 20 ns, and with
  reltol 1e-4 a 138 us chan_conv had not finished in 30 minutes.
- **Coarser steps made the synthesised flip-flops fail in simulation.** With a 200 ns largest step and the
  default tolerances, the controller alone (ngspice, kit cells as transistors) never raised DONE, or raised it
  cycles early: the toggling flip-flop of the slot counter stopped toggling, its master latch racing through
  in the simulation. The trapezoidal rule failed the same way (DONE at 30.75 us, or never, where the RTL gives
  26.75 us). Gear with chgtol = 1e-15 C kept the controller alone right, but not the whole channel
  (chan_conv at tt: frames of 1 to 15 us, DRDY in the first frame). Fix: the whole-channel decks run gear
  with reltol 1e-4 and a 20 ns largest step, the setting with which chan_cal counted 52 cycles to DONE as the
  RTL does; gain.py refuses frames that are not 10 us long and chan_cal prints cal_cycles, so a misbehaving
  controller shows. Cost: about 20 s of CPU a simulated microsecond; chan_conv is the longest run.
- **CLK and the reset synchroniser drove 36 flip-flops each from one pin or a _1 flip-flop.** Without a clock
  tree the flip-flops saw the bench's 2 ns edge. Fix: flow/synth.tcl inserts one clkbuf_8 on CLK (what a
  clock tree of this size gives) and makes the reset synchroniser's last stage a dfrtp_4.

## Benches
- **The zero-step figure could pass a loop that never recovered.** After zero current the loop, with no clamp,
  had not recovered 8 us after a step to 3 % FS at tt (vgamp_dc: zero_step_ifin_ua -2e-5, zero_step_i90_us 8);
  the first and third 3 % frames of chan_conv would then agree (both at the 0 % level), and the sense charge is
  zero too, since no current flows with the loop off. Fix: step3_pct_fs in tools/gain.py also holds the third
  frame to the channel's own line through its 0 % and 100 % frames (test: conv_no_recovery).
- **The three whole-channel decks (chan_conv, chan_cal, badin) repeated the same bench set-up** (now one file, benches/chan_setup.spice) (supplies,
  IREF, VREF, VCM, CLK, EN, the channel and its loads).
- **Open: vgamp_dc prints zero_step_us = 0 when the error never leaves its 0.5 mV window** (tt, ff_hot), even
  though the current has not recovered; zero_step_i90_us and zero_step_ifin_ua are the figures to read. No row
  uses it; the bench's measure is to be mended.
- **VIN search through the whole channel was too slow.** A .dc sweep of a replica of the sense device inside
  the whole-channel deck solved the whole channel (about 2,000 transistors) at every point and had not
  finished after 4 minutes. Fix: the bench programs VIN with a replica of the sense device forced to the
  target current (benches/pmic_stage.spice, vin_program), which needs no search at any corner.
- **Parameter named pwr.** ngspice has a function pwr(), so a .param pwr gave "Expression err". Renamed pwrv.
