# meisense

meisense is a load-current telemetry channel for a PMIC, on SKY130 1.8 V devices (supply 1.62 to 1.98 V,
-40 to 125 C). It holds the sense FET's drain (IN) at the power FET's drain (PWR, 0.9 to 1.5 V) so the copy
ratio stays exact, and converts the sense current, 0 to 10 uA, into a held differential voltage at 100 kS/s
by reference-timed current integration (current-mode track-and-hold acquisition, after Genov and
Cauwenberghs, "16-channel single-chip current-mode track-and-hold acquisition system with 100 dB dynamic
range", sections 2 and 3.4):

    V(HOLDP) - V(HOLDN) = Vref * (Iin/Iref - 1/2),   Vref = VREF - VCM = 0.8 V,   Iref = 10 uA

A reference current integrates beside the data; a comparator firing at VREF stops every integrator; a
half-current reference channel gives the zero level. Capacitor value and clock drop out. After EN, a 6-bit
SAR trims the virtual-ground amplifier's offset with its inputs shorted at the present drain voltage.

```
 VIN ─┬─[power FET]── PWR ─────────────────────────────┐ (Kelvin, high-Z)
      └─[sense FET]── IN ─┬─ SNS ┐ ◄─ keep-alive 2 uA     │
          (bench)         │   ┌──▼──────────────────────▼──┐  TRP/TRN ┌─────────┐
                          │   │ vgamp: NMOS folded cascode │◄─────────┤ trimdac │◄─ TRIM[5:0]
                          └─FB┤ + floating class-AB output ├─ DEC ─┐   └─────────┘       ▲
                              │ + PMOS feedback device     │       │                     │
                              └────────────┬───────────────┘       │  ┌────────────────┐ │
                                       OUT │ Iin                   └─►│ ctrl (SV, sc_hd)│─┘
 IREF ──► mirror_ref ──┐             mirror_data                     │ sequencer + SAR │─ DONE DRDY ERR
 (10 uA)   │1/10   │1/20                │1/10 + keep-alive copy (-) └─┬─────▲──────────┘
           ▼       ▼                    ▼                   RST,HS,FSTOP│     │ STOP (synchronised)
      integ_ref  integ_zero        integ_data   (3 x integ_ota + MIM)   ▼     │
          │ VO        │ VH             │ VH ──────────────► HOLDP             │
          ▼           └─────────────────────────────────► HOLDN             │
      comparator (VREF) ── STOP latch (set by crossing or FSTOP, cleared in RST) ── steers all three
 bias: copies of IREF for every block; keepalive: 2 uA into IN and its 1/10 copy cancelling it at integ_data;
 mirror_data's output pair rotates on DEM[10:0] from ctrl; CLK 2 MHz, EN, VREF 1.2 V, VCM 0.4 V from the bench
```

The two mirrors set the gain, so both are matched over mismatch. The data mirror has eleven equal pairs; the
controller moves the pair that feeds the data integrator once a cycle (DEM), so every integration sees the
average of ten pairs. The reference mirror, which never steps, uses long-channel units (four W 8 L 20 in series)
on their own cascode bias (VCNR). The keep-alive's units are long-channel high-VT PMOS, and a two-stage servo
holds its cancelling copy's drain at V(IN). After DONE the loop closes from off, with the feedback device held
off for 0.8 to 2 us while the amplifier's output is driven high. The controller waits one slot after EN before
the first trial, because the reference gate line's bias settles with its own time constant.

Top cell `meisense` (top/meisense.spice): VDD VSS IN PWR IREF VREF VCM CLK EN RANGE HOLDP HOLDN DONE DRDY ERR.
RANGE must be held low: the controller's range rule is built, the 100 uA range's front end is not (signoff/pending).

## Results
Figures come from ngspice with the kit's models, or from the real-number model with the parameters of its own
block runs. Where a bench holds vgamp or trimdac (vgerr, vgloop, vgamp_dc, trimdac_dc, noise and the whole-channel
benches chan_conv, chan_cal, chan_mm, badin) those two cells are their drawn layout, extracted by Magic (device
parameters and wiring capacitance, no wire resistance), and every other block is its transistor schematic: such a
figure is marked "extracted core". A figure marked "schematic" comes from a bench with no drawn cell in it (intloop,
integ_reset, hold_mid, comp_td, mirror_dc, keepalive_dc). "model" is the real-number model of model/ (benches/model.py:
its block runs vgerr and trimdac_dc on the extracted core, keepalive_dc, model_mirror, model_integ and comp_td on the
schematics, and the transistors' full-scale gain from model_gain, the whole channel on the extracted core). "Run"
names what made each figure: "CI" is .ci/run on a fresh clone of the commit before the one that wrote these figures
into this page (2026-12-25, 12:41 to 14:03, commit eaf90d5, a clone beside ../shared, so the lock check passed;
every figure equal to the run of 01:25 to 02:18 on commit a241455, the flow's slacks too. Against the runs of
2026-12-24 19:58 and 23:04 every figure is equal except the flow's slacks (a new floorplan and a controller with
RANGE) and, by at most 0.0004 in their own units, conv_gain_mismatch, conv_mismatch and three vg_error_cal samples,
after the controller gained its RANGE input), which ran `signoff run signoff/meisense.toml` and `signoff run
signoff/vgcore.toml`. In the whole-channel benches the controller's synthesised netlist runs in ngspice's d_cosim
(Icarus) with kit cells as transistors at its boundary; `make chan-cal-transistor` runs chan_cal with the controller as kit-cell transistors
for comparison (below).

The table is the worst corner of each row; docs/datasheet.md has every row at every corner with its margin, from the
same run. Both tables are written by tools/datasheet_table.py from that run's report.json and spec/values.csv
(`--worst` for this one; generated, then pasted here).

| row | limit | worst figure (corner) | verdict | source | run |
|---|---|---|---|---|---|
| vg_error (3sigma of 20 samples) | -2 to 2 mV | -0.5107 (ff_hot) | pass | extracted core | CI |
| vg_error_cal (every one of 3 samples) | -2 to 2 mV | 0.499 (tt) | pass | extracted core | CI |
| conv_gain | -2 to 2 % | 0.713 (ff_hot) | pass | extracted core | CI |
| conv_gain_mismatch (3sigma of 5 samples) | -2 to 2 % | 0.9761 (tt) | pass | extracted core | CI |
| inl | <= 0.5 % FS | 0.02108 (ss_cold) | pass | model (block runs: extracted core and schematic) | CI |
| hold_settle | <= 0.1 % FS | 0.002796 (ss_cold) | pass | extracted core | CI |
| hold_droop | <= 0.1 % FS | 0.002554 (ff_hot) | pass | extracted core | CI |
| vg_pm | >= 55 deg | 72.57 (ss_cold) | pass | extracted core | CI |
| cal_time (every one of 3 samples) | <= 64 cycles | 60 (tt) | pass | extracted core | CI |
| supply_current | <= 200 uA | 129.4 (tt) | pass | extracted core | CI |
| noise (stretch) | <= 3 nA | 16.34 (ff_hot) | stretch, missed | extracted core | CI |
| vg_error_fine (stretch) (3sigma of 20 samples) | -0.75 to 0.75 mV | -0.5107 (ff_hot) | stretch, met | extracted core | CI |
| vg_offset_untrimmed (stretch) (every one of 20 samples) | reported | -2.758 to 3.39 (60 values) (tt) | stretch, measured | extracted core | CI |
| main_tt | <= 2 % FS | 0.2957 (tt) | pass | extracted core | CI |
| main_corners | <= 2 % FS | 0.3996 (ff_hot) | pass | extracted core | CI |
| integrator_pm | >= 55 deg | 62.18 (tt) | pass | schematic | CI |
| model_agree | -0.5 to 0.5 % | 0.0474 (ss_cold) | pass | model (block runs: extracted core and schematic) | CI |
| r100_vg_error (3sigma of 5 samples) | -2 to 2 mV | no value | no value, pending | extracted core | CI |
| r100_vg_pm | >= 55 deg | no value | no value, pending | extracted core | CI |
| r100_conv_gain | -2 to 2 % | no value | no value, pending | extracted core | CI |
| r100_main | <= 2 % FS | no value | no value, pending | extracted core | CI |
| r100_hold_settle | <= 0.1 % FS | no value | no value, pending | extracted core | CI |
| r100_supply_current | <= 200 uA | no value | no value, pending | extracted core | CI |
| r100_inl | <= 0.5 % FS | no value | no value, pending | model (block runs: extracted core and schematic) | CI |
| r100_model_agree | -0.5 to 0.5 % | no value | no value, pending | model (block runs: extracted core and schematic) | CI |
| ctrl_bench | <= 0 failures | 0 (tt) | pass | logic (Icarus, synthesised netlist) | CI |
| ctrl_search_up | >= 16 cases | 34 (tt) | pass | logic (Icarus, synthesised netlist) | CI |
| ctrl_search_down | >= 16 cases | 37 (tt) | pass | logic (Icarus, synthesised netlist) | CI |
| ctrl_reset | <= 0 outputs | 0 (tt) | pass | logic (Icarus, synthesised netlist) | CI |
| flow_violations | <= 0 violations | 0 (tt) | pass | logic (Icarus, OpenROAD) | CI |
| flow_setup_slow | >= 0 ns | 397.2 (tt) | pass | logic (Icarus, OpenROAD) | CI |
| flow_hold_slow | >= 0 ns | 0.392 (tt) | pass | logic (Icarus, OpenROAD) | CI |
| flow_setup_fast | >= 0 ns | 399 (tt) | pass | logic (Icarus, OpenROAD) | CI |
| flow_hold_fast | >= 0 ns | 0.128 (tt) | pass | logic (Icarus, OpenROAD) | CI |
| badin_err | >= 1 flag | 1 (tt) | pass | extracted core | CI |
| badin_hold | <= 0.5 % FS | 5e-05 (ff_hot) | pass | extracted core | CI |
| vsum_min | >= 0.15 V | 0.3047 (ff_hot) | pass | extracted core | CI |
| conv_mismatch (3sigma of 5 samples) | <= 2 % FS | 0.6577 (tt) | pass | extracted core | CI |
| mm_ratio (3sigma of 20 samples) | -1 to 1 % | 0.5681 (ss_cold) | pass | schematic | CI |
| mm_zero (3sigma of 20 samples) | -0.75 to 0.75 % FS | -0.4525 (ss_cold) | pass | schematic | CI |
| keepalive_cancel | -0.2 to 0.2 % FS | -0.002808 (ff_hot) | pass | schematic | CI |
| keepalive_cancel_low_supply | -0.2 to 0.2 % FS | -0.003107 (ff_hot) | pass | schematic | CI |
| integ_reset_memory | -0.1 to 0.1 % FS | -0.0001128 (ff_hot) | pass | schematic | CI |
| hold_mid_down | -0.1 to 0.1 % FS | 0.0006875 (ss_cold) | pass | schematic | CI |
| hold_mid_up | -0.1 to 0.1 % FS | -0.0003625 (ss_cold) | pass | schematic | CI |
| zero_step | <= 0.1 % FS | 0.02477 (ff_hot) | pass | extracted core | CI |
| release_depth | >= -50 mV | -1.073 (tt) | pass | extracted core | CI |
| fb_zero | >= 1 uA | 1.926 (ss_cold) | pass | extracted core | CI |
| fb_zero_low_supply | >= 1 uA | 1.964 (ff_hot) | pass | extracted core | CI |
| trim_lsb | 0.25 to 0.35 mV | 0.261 (ss_cold) | pass | extracted core | CI |
| trim_range_pos | >= 7.9 mV | 8.332 (ss_cold) | pass | extracted core | CI |
| trim_range_neg | <= -7.9 mV | -8.112 (ss_cold) | pass | extracted core | CI |
| mirror_tau | <= 1 us | 0.06353 (ff_hot) | pass | schematic | CI |
| comp_delay | <= 25 ns | 19.45 (ff_hot) | pass | schematic | CI |
| vg_pm (vgcore) | >= 55 deg | 72.57 (ss_cold) | pass | extracted core | CI |

Planted faults (CI): inverted_sar_rule and range_unsynchronised caught by ctrl_bench, small_miller_cap by integrator_pm, narrow_oa_cascode by
inl (the model's block run model_mirror sees the data mirror's ratio fall with current), mcon_pitch by trimdac's DRC
(ct.2, signoff/vgcore.toml). vgcore: DRC clean, LVS match (CI), vgamp 26,958 um2, trimdac 29,126 um2.

Listed in signoff/pending: the eight r100 rows of the 100 uA range, which gives no value yet (the benches refuse
range_ua = 100), and the high range's parts not built (range_front_end, range_change_bench, range_model,
range_crossings). The range rule at the controller is built (ctrl_tb's 54 range cases, CI). Nothing else is
pending. docs/datasheet.md says what each pending row would need.

The copy error: with VIN set for the target, a virtual-ground error Verr moves the sense current by Verr over the
sense stage's full-scale drop (34 mV at tt, PWR 1.2 V on the bench's stage). The 10 uA range's rows are met with
that stage; one that drops about 200 mV misses vg_pm at 1 % FS (docs/datasheet.md, operating conditions). vgerr
prints the copy error at every point: within -1.02 to +1.60 % FS over the 20 samples at each corner and vd
(extracted core, CI), the largest where the stage drops least (PWR 1.5 V); after the real calibration -0.76 to +0.87
% FS (chan_cal, 9 samples, CI).

Runs outside CI, recorded in docs/design-notes.md with their dates: `make model-curves` and `make model-cal` (the
model's transfer curve and INL at 397 levels, and 200 fixed-seed calibrations, at the three corners),
`make chan-cal-transistor` (the same calibration with the controller as kit-cell transistors; last run before the
settling slot, when it gave cal_cycles 52 equal to the d_cosim runs'), `make crossings` (each block's shortest bench
at the six crossings of the ranges, 15 minutes on 8 cores; last run 2026-12-24, 18:13, on this round's blocks: every
row met), `make spread` (last run 2026-12-23, before this round; chan_mm and mirror_mm now give the spread over
mismatch in CI).

CI's time: .ci/run on a fresh clone with an empty HOME on this 8-core machine took 4,719 s (79 minutes, the run of
2026-12-25 from 12:41), over the 30 minutes that CI is kept to: `signoff run signoff/meisense.toml` spent 4,015 s
on its rows and 662 s on the four planted faults; signoff/vgcore.toml ran beside it. The machine's speed varies:
the same decks took 3,180 s in the run of 01:25; one vgerr run of vg_error took 40.6 s on average there, 29.1 s in
the run of 23:04 (3,103 s) and 51.2 s in the run of 00:10 (3,888 s). vg_error's 180 sample runs (each of their 19
operating points a cold start through gmin stepping), the whole-channel benches and the model bench run twice over
in the faults' stage carry it; cutting it is open work (docs/design-notes.md, "Where CI's time goes" and "CI's time,
third round").

## The drawn core
layout/vgcore.py (gdstk) draws vgamp and trimdac from their schematics' devices (`make layout`, GDS under
build/gds, never committed): rows of devices in guard rings, the input quad A B B A and the trim replica in 8 um
fingers between dummies, the folding sources and the NMOS load interdigitated, the trim units (63 bit units, the
always-on and the centring unit, 16 reference units) in a 9 x 9 common-centroid array with a dummy at each row end, straight metal-3 tracks and metal-4 spines that carry the
port labels. signoff/vgcore.toml checks DRC and LVS and runs vgloop on the extracted cells; signoff/meisense.toml
simulates the same extraction in every bench that holds them. docs/vgamp_layout.png and docs/trimdac_layout.png
(`make layout-png`) show the cells.

## Set-up and use
Tools needed on the machine: ngspice 45, Yosys (with read_slang), Icarus Verilog, Python 3 with pip, the
SKY130 kit under $PDK_ROOT, and **signoff**, the project's sign-off command (`signoff help`). Only a last line
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending.

The two set-up commands, each doing everything on a fresh machine:

    make conv     # the main job: build, then one conversion run of the whole channel at the typical corner,
                  # printing each frame's held output against the ideal Vref (Qin/Qref - 1/2); it simulates
                  # 132 us of the channel (its controller in d_cosim); 740 to 780 s a corner in the CI of 2026-12-24, 19:58,
                  # beside seven other runs

    make test     # the tests of the project's own tools (pytest)

`make check` runs `signoff run` on every configuration in signoff/ (CI does the same in .ci/run). Outside CI:
`make model-curves`, `make model-cal`, `make chan-cal-transistor`, `make crossings`, `make spread`. The datasheet
(docs/datasheet.md) and its plots: `python3 tools/datasheet_table.py` and `python3 tools/datasheet_plots.py` on a
CI run's build/signoff folders and make model-runs' build/model.

## Layout of the repository
cells/ leaf blocks (one .subckt a file: vgamp, trimdac, mirror, mirror_ref, integ_ota, comparator, bias, keepalive) · top/
parents (integrator, meisense) · rtl/ the controller (SystemVerilog) · layout/ the drawing of vgamp and trimdac (vgcore.py) · flow/ synthesis script and the stock
OpenROAD flow · benches/ ngspice decks (the whole-channel set-up in chan_setup.spice, the integrator benches' in integ_setup.spice, the trim search in
sar_search.spice), the d_cosim wrapper of the controller and the logic benches · tools/ the gm/ID table builder
(gmid.py), the gain extractor (gain.py), the raw-file reader and the netlist writer (v2spice.py, also the
d_cosim form), the model's INL and the datasheet's table and plots (inl.py, datasheet_table.py, datasheet_plots.py) ·
model/ the real-number model, one module a block (its bench benches/model.py) · signoff/ the sign-off configuration, the locked limits' copy and the pending list ·
tests/ pytest, synthetic cases, logic benches and planted faults · docs/ the datasheet with its plots, design
notes and the review table.

Every device is sized from the project's own gm/ID tables (`make gmid` writes build/gmid/, made by
tools/gmid.py with ngspice at tt, 27 C); the reason is in the comment beside it.

