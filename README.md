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
      └─[sense FET]── IN ─┬─ SNS ┐ ◄─ keep-alive 0.5 uA   │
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
 bias: copies of IREF for every block; keepalive: 0.5 uA into IN and its 1/10 copy cancelling it at integ_data;
 CLK 2 MHz, EN, VREF 1.2 V, VCM 0.4 V from the bench
```

Top cell `meisense` (top/meisense.spice): VDD VSS IN PWR IREF VREF VCM CLK EN HOLDP HOLDN DONE DRDY ERR.

## Set-up and use
Tools needed on the machine: ngspice 45, Yosys (with read_slang), Icarus Verilog, Python 3 with pip, the
SKY130 kit under $PDK_ROOT, and **signoff**, the project's sign-off command (`signoff help`). Only a last line
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending.

The two set-up commands, each doing everything on a fresh machine:

    make conv     # the main job: build, then one conversion run of the whole channel at the typical corner,
                  # printing each frame's held output against the ideal Vref (Qin/Qref - 1/2); it simulates
                  # 128 us of about 2,000 transistors and takes about 50 minutes

    make test     # the tests of the project's own tools (pytest)

`make check` runs `signoff run` on every configuration in signoff/ (CI does the same in .ci/run).

## Layout of the repository
cells/ leaf blocks (one .subckt a file: vgamp, trimdac, mirror, integ_ota, comparator, bias) · top/ parents
(integrator, meisense) · rtl/ the controller (SystemVerilog) · flow/ synthesis script and the stock OpenROAD
flow · benches/ ngspice decks and the logic benches · tools/ the gm/ID table builder (gmid.py), the gain
extractor (gain.py), the raw-file reader and the netlist writer · model/ the amplifier-decision model of the
controller's bench · signoff/ the sign-off configuration, the locked limits' copy and the pending list ·
tests/ pytest, synthetic cases, logic benches and planted faults · docs/ design notes and the review table.

Every device is sized from the project's own gm/ID tables (`make gmid` writes build/gmid/, made by
tools/gmid.py with ngspice at tt, 27 C); the reason is in the comment beside it.

## Results
All figures come from transistor schematics simulated in ngspice with the kit's models (no layout is drawn yet),
through `signoff sim` or `signoff run` on signoff/meisense.toml, 2026-12-22. "CI" means the `signoff run` of
.ci/run on a fresh clone; the other runs are `signoff sim BENCH --corner ...` of the same commit.

| row (limit) | figure | where | run |
|---|---|---|---|
| vg_error (+-2 mV, mean +- 3 sigma of 20 samples) | -0.94 to +0.79 mV | ff_hot, vd 1.5 V (tt 0.55, ss_cold 0.31) | vgerr in CI |
| vg_error_fine, stretch (+-0.75 mV) | -0.94 mV, missed | ff_hot | vgerr in CI |
| vg_offset_untrimmed, stretch | sigma 1.4 mV (tt), 1.8 mV (ff_hot) | 20 samples | vgerr in CI |
| vg_error_cal (+-2 mV, every sample) | +0.70 mV worst (tt +0.44 to +0.62, ss_cold +0.69 to +0.70, ff_hot -0.41 to -0.43) | 8 of the 9 samples; ff_hot sample 3 not finished in-session | chan_cal in CI |
| cal_time (64 cycles) | 52 cycles (53 in ff_hot sample 2) | the same 8 samples | chan_cal in CI |
| main_tt, main_corners (2 % FS) | 3.05 % FS at tt, missed (1.22 ss_cold, 0.30 ff_hot) | tt, the first 100 % frame after the loop sat at zero current | chan_conv, sim |
| conv_gain (+-2 %) | -0.34 % (tt), -0.53 % (ss_cold), +0.03 % (ff_hot) | every corner | chan_conv, sim |
| hold_settle (0.1 % FS, ss_cold) | 0.47 % FS, missed | ss_cold | chan_conv, sim |
| hold_droop (0.1 % FS, ff_hot) | 0.0011 % FS | ff_hot | chan_conv, sim |
| supply_current (200 uA, tt) | 127 uA | tt | chan_conv, sim |
| vsum_min, project (0.15 V, ff_hot) | 0.145 V, missed | ff_hot | chan_conv, sim |
| zero_step, project (0.1 % FS) | 5.8 % FS (tt), 4.8 (ss_cold), 5.0 (ff_hot), missed | every corner | chan_conv, sim |
| badin_err, badin_hold, project (1; 0.5 % FS) | ERR high in both bad frames at every corner; hold change 0.003 % (tt), 0.00005 % (ss_cold), 0.30 % FS (ff_hot, two cycles of droop) | tt, ss_cold, ff_hot | badin, sim |
| vg_pm (55 deg) | 80.6 deg (27 points, 80.6 to 93.6) | ss_cold, PWR 0.9 V, 100 % FS | vgloop, sim |
| integrator_pm (55 deg) | 62.9 deg (tt), 68.1 (ss_cold), 65.3 (ff_hot) | | intloop, sim |
| mirror_tau, project (1 us) | 0.35 to 0.55 us | worst ff_hot | mirror_dc, sim |
| comp_delay, project (25 ns) | 16.5 to 19.5 ns | worst ff_hot | comp_td, sim |
| trim_lsb, project (0.25 to 0.35 mV) | 0.300 (tt), 0.200 (ss_cold), 0.431 (ff_hot) mV, missed | | trimdac_dc, sim |
| trim_range_pos/neg, project (+-7.9 mV) | +9.58/-9.33 (tt), +6.38/-6.21 (ss_cold), +13.7/-13.4 (ff_hot) mV, missed | | trimdac_dc, sim |
| fb_off, project (10 nA) | 2,500 nA, missed | ff_hot at 1.62 V | vgamp_dc, sim |
| noise, stretch (3 nA) | 40.6 nA, missed (an estimate from .noise) | tt | noise, sim |
| ctrl_bench, ctrl_search_up/down, ctrl_reset | 0 failures, 34 up, 40 down, 0 unknown outputs | Icarus, synthesised netlist | ctrl_tb, ctrl_reset, sim |
| flow_violations, flow slack (0) | 0 violations; setup 397.0/398.9 ns, hold 0.465/0.116 ns (slow/fast, 5 % derate) | stock OpenROAD flow, sky130hd | flow, sim |

Not met and listed in signoff/pending with their figures: main_tt and main_corners (the frame after zero current), zero_step, hold_settle, vsum_min, fb_off, trim_lsb, trim_range_pos and trim_range_neg. At ff_hot the 0 % frames also read 12.8 % of full scale in charge (Qin/Qref 0.128): the feedback device stays on (design review R5), which the charge-based rows do not show. Not built yet (also in
signoff/pending): the real-number model and its rows inl and model_agree, the layout of vgamp and trimdac, the
circuit fault that must move a model figure, and the layout fault. The datasheet closes later work.

Not run: the crossings outside CI (slow and cold; fast and hot at low supply; passives against transistors),
`make spread` (design review R11: the gain's spread over three mismatch samples, three whole-channel runs),
and an extracted layout (none is drawn).

CI's time: the whole-channel runs are about 50 minutes of CPU (chan_conv, 128 us simulated) and 25 minutes
(chan_cal, badin) each; a whole `signoff run` is estimated at 100 minutes on 8 cores (vgerr about 15, the eight
chan_cal samples about 25, then chan_conv about 50). The in-session run of .ci/run on a fresh clone (started
2026-12-22 23:10) was stopped after its chan_cal runs, for lack of session time; the chan_conv and badin figures
above come from `signoff sim` runs of the same commit at the three corners. A whole-channel run costs about
20 s of CPU a simulated microsecond: the synthesised controller's flip-flops need gear integration, reltol 1e-4
and a 20 ns largest step to count right (docs/design-notes.md).

