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
 CLK 2 MHz, EN, VREF 1.2 V, VCM 0.4 V from the bench
```

Top cell `meisense` (top/meisense.spice): VDD VSS IN PWR IREF VREF VCM CLK EN HOLDP HOLDN DONE DRDY ERR.

## Results
All figures come from transistor schematics simulated in ngspice with the kit's models (no layout is drawn yet,
so none is from an extracted layout, and the real-number model is not built). "Run" names what made each figure:
"whole run" is `signoff run signoff/meisense.toml` in .ci/run on a fresh clone of the commit before the one that wrote these figures into this page (2026-12-23, 10:10; the later commit changed documents and the figure in one pending reason only); "sim" is `signoff sim signoff/meisense.toml BENCH
--corner C` of the same design on 2026-12-23. In the whole-channel benches the controller's synthesised netlist runs
in ngspice's d_cosim (Icarus) with kit cells as transistors at its boundary; `make chan-cal-transistor` runs
chan_cal with the controller as kit-cell transistors for comparison (below).

| row (limit) | figure | where | run |
|---|---|---|---|
| vg_error (+-2 mV, mean +- 3 sigma of 20 samples) | -0.51 to +0.42 mV | worst ff_hot, vd 1.2 V | vgerr, whole run |
| vg_error_fine, stretch (+-0.75 mV) | -0.51 mV, met | ff_hot | vgerr, whole run |
| vg_offset_untrimmed, stretch | -2.48 to +2.82 mV over 60 samples a corner, sigma about 1.2 mV | | vgerr, whole run |
| vg_error_cal (+-2 mV, every sample) | -0.24 to +0.63 mV, codes 31 to 41 | 9 samples | chan_cal, whole run |
| cal_time (64 cycles) | 52 cycles in every sample | 9 samples | chan_cal, whole run |
| main_tt, main_corners (2 % FS) | 0.44 % FS at tt (0.92 ss_cold, 0.50 ff_hot) | | chan_conv, whole run |
| conv_gain (+-2 %) | +0.53 % (tt), +0.46 % (ss_cold), +0.49 % (ff_hot) | | chan_conv, whole run |
| hold_settle (0.1 % FS, ss_cold) | 0.165 % FS, missed (tt 0.005, ff_hot 0.002) | ss_cold | chan_conv, whole run |
| hold_droop (0.1 % FS, ff_hot) | 0.00097 % FS | ff_hot | chan_conv, whole run |
| supply_current (200 uA, tt) | 127.5 uA (the controller's boundary cells only: its logic runs in d_cosim) | tt | chan_conv, whole run |
| vsum_min, project (0.15 V, ff_hot) | 0.311 V | ff_hot | chan_conv, whole run |
| zero_step, project (0.1 % FS) | 0.080 (tt), 0.053 (ss_cold), 0.223 % FS (ff_hot), missed at ff_hot | | chan_conv, whole run |
| conv_mismatch, project (2 % FS, mean + 3 sigma of 5 samples) | 3.11 % FS, missed; per sample 0.83 to 2.04 % FS, gain error 0.01 to 3.34 % | tt | chan_mm, whole run |
| badin_err, badin_hold, project (1; 0.5 % FS) | ERR high in both bad frames at every corner; hold change at most 0.00005 % FS | | badin, whole run |
| vg_pm (55 deg) | 63.1 deg worst (27 points, 63.1 to 99.9) | ss_cold, PWR 0.9 V, 1 % FS, the bench's W 2 sense stage | vgloop, whole run |
| integrator_pm (55 deg) | 62.5 (tt), 68.8 (ss_cold), 63.7 (ff_hot) deg | | intloop, whole run |
| trim_lsb, project (0.25 to 0.35 mV) | 0.300 (tt), 0.280 (ss_cold), 0.327 (ff_hot) mV | | trimdac_dc, whole run |
| trim_range_pos/neg, project (+-7.9 mV) | +9.57/-9.32 (tt), +8.93/-8.70 (ss_cold), +10.43/-10.16 (ff_hot) mV | | trimdac_dc, whole run |
| mirror_tau, project (1 us) | 0.35 to 0.55 us | worst ff_hot | mirror_dc, whole run |
| comp_delay, project (25 ns) | 16.5 to 19.5 ns | worst ff_hot | comp_td, whole run |
| fb_off, project (10 nA) | 2,490 nA, missed | ff_hot at 1.62 V | vgamp_dc, whole run |
| noise, stretch (3 nA) | 12.1 to 16.3 nA, missed (an estimate from .noise) | worst ff_hot | noise, whole run |
| ctrl_bench, ctrl_search_up/down, ctrl_reset | 0 failures, 34 up, 40 down, 0 unknown outputs | Icarus, synthesised netlist | ctrl_tb, ctrl_reset, whole run |
| flow_violations, flow slack (0) | 0 violations; setup 397.0/398.9 ns, hold 0.465/0.116 ns (slow/fast, 5 % derate) | stock OpenROAD flow, sky130hd | flow, whole run |

Listed in signoff/pending with their figures: zero_step (ff_hot), hold_settle (ss_cold), conv_mismatch (the data
and reference mirrors' ratio mismatch) and fb_off. Not built yet (also in signoff/pending): the real-number model
and its rows inl and model_agree, the layout of vgamp and trimdac (signoff/vgcore.toml with the locked
signoff/vgcore.limits.toml), the circuit fault that must move a model figure, and the layout fault. The datasheet
closes later work.

The copy error: with VIN set for the target, a virtual-ground error Verr moves the sense current by Verr over the
sense stage's full-scale drop (34 mV at tt, PWR 1.2 V on the bench's stage). vgerr prints it at every point:
within -0.88 to +1.63 % FS over the 20 samples at each corner and vd (whole run), the largest at ff_hot, PWR 1.5 V,
where the stage drops least.

Runs outside CI, recorded in docs/design-notes.md with their dates: `make chan-cal-transistor` (the same
calibration with the controller as kit-cell transistors: cal_cycles 52 and codes 32 / 32 / 31 at tt / ss_cold /
ff_hot, equal to the d_cosim runs'), `make crossings` (each block's shortest bench at the crossings of the ranges:
the trim LSB follows the poly resistor, 0.217 to 0.422 mV over the passive crossings, and at ff, 125 C, 1.62 V the
feedback device's leakage (R5) puts the loop on its rail at PWR 1.5 V; both listed in signoff/pending).
Not run: `make spread` (design review R11: the gain's spread over three chan_conv samples at tt); chan_mm's five
samples (row conv_mismatch) show the same spread in CI.

CI's time: .ci/run on a fresh clone with an empty HOME on this 8-core machine took 1,487 s (24.8 minutes, 189 minutes
of CPU), as it printed. The longest whole-channel run is chan_conv, about 11 minutes of CPU (128 us simulated,
reltol 1e-4, a 5 ns largest step); chan_cal, chan_mm and badin take 5 to 6 minutes each, and vgerr about 15 s a run.

## Set-up and use
Tools needed on the machine: ngspice 45, Yosys (with read_slang), Icarus Verilog, Python 3 with pip, the
SKY130 kit under $PDK_ROOT, and **signoff**, the project's sign-off command (`signoff help`). Only a last line
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending.

The two set-up commands, each doing everything on a fresh machine:

    make conv     # the main job: build, then one conversion run of the whole channel at the typical corner,
                  # printing each frame's held output against the ideal Vref (Qin/Qref - 1/2); it simulates
                  # 128 us of the channel (its controller in d_cosim) in about 11 minutes of CPU

    make test     # the tests of the project's own tools (pytest)

`make check` runs `signoff run` on every configuration in signoff/ (CI does the same in .ci/run). Outside CI:
`make chan-cal-transistor`, `make crossings`, `make spread`.

## Layout of the repository
cells/ leaf blocks (one .subckt a file: vgamp, trimdac, mirror, integ_ota, comparator, bias, keepalive) · top/
parents (integrator, meisense) · rtl/ the controller (SystemVerilog) · flow/ synthesis script and the stock
OpenROAD flow · benches/ ngspice decks (the whole-channel set-up in chan_setup.spice, the trim search in
sar_search.spice), the d_cosim wrapper of the controller and the logic benches · tools/ the gm/ID table builder
(gmid.py), the gain extractor (gain.py), the raw-file reader and the netlist writer (v2spice.py, also the
d_cosim form) · model/ the amplifier-decision model of the
controller's bench · signoff/ the sign-off configuration, the locked limits' copy and the pending list ·
tests/ pytest, synthetic cases, logic benches and planted faults · docs/ design notes and the review table.

Every device is sized from the project's own gm/ID tables (`make gmid` writes build/gmid/, made by
tools/gmid.py with ngspice at tt, 27 C); the reason is in the comment beside it.

