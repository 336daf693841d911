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
Figures come from ngspice with the kit's models. Where a bench holds vgamp or trimdac (vgerr, vgloop, vgamp_dc,
trimdac_dc, noise and the whole-channel benches chan_conv, chan_cal, chan_mm, badin) those two cells are their
drawn layout, extracted by Magic (device parameters and wiring capacitance, no wire resistance), and every other
block is its transistor schematic: such a figure is marked "extracted core". A figure marked "schematic" comes from
a bench with no drawn cell in it (intloop, integ_reset, hold_mid, comp_td, mirror_dc, keepalive_dc). No figure comes from a
real-number model: it is not built yet. "Run" names what made each figure: "CI" is .ci/run on a fresh clone of the
commit before the one that wrote these figures into this page (2026-12-23, 22:07 to 22:24; the later commit changed
this page and the review table's run window and CI times only), which ran `signoff run signoff/meisense.toml` and `signoff run
signoff/vgcore.toml`. In the whole-channel benches the controller's synthesised netlist runs in ngspice's d_cosim
(Icarus) with kit cells as transistors at its boundary; `make chan-cal-transistor` runs chan_cal with the controller
as kit-cell transistors for comparison (below).

| row (limit) | figure | where | source, run |
|---|---|---|---|
| vg_error (+-2 mV, mean +- 3 sigma of 20 samples) | -0.54 to +0.39 mV | worst ff_hot, vd 0.9 V | extracted core, vgerr, CI |
| vg_error_fine, stretch (+-0.75 mV) | -0.54 mV, met | ff_hot | extracted core, vgerr, CI |
| vg_offset_untrimmed, stretch (reported) | -1.95 to +2.58 mV over 60 values (20 samples at each vd, tt) | tt | extracted core, vgerr, CI |
| vg_error_cal (+-2 mV, every sample) | -0.52 to +0.37 mV | 9 samples, worst ss_cold | extracted core, chan_cal, CI |
| cal_time (64 cycles) | 52 cycles in every sample | 9 samples | extracted core, chan_cal, CI |
| main_tt, main_corners (2 % FS) | 0.31 % FS at tt (0.27 ss_cold, 0.38 ff_hot) | | extracted core, chan_conv, CI |
| conv_gain (+-2 %) | +0.62 % (tt), +0.52 % (ss_cold), +0.71 % (ff_hot) | | extracted core, chan_conv, CI |
| hold_settle (0.1 % FS, ss_cold) | 0.0016 % FS (tt 0.0002, ff_hot 0.0010) | ss_cold | extracted core, chan_conv, CI |
| hold_droop (0.1 % FS, ff_hot) | 0.0010 % FS | ff_hot | extracted core, chan_conv, CI |
| supply_current (200 uA, tt) | 131.1 uA (the controller's boundary cells only: its logic runs in d_cosim) | tt | extracted core, chan_conv, CI |
| vsum_min, project (0.15 V, ff_hot) | 0.305 V | ff_hot | extracted core, chan_conv, CI |
| zero_step, project (0.1 % FS) | 0.0024 (tt), 0.0011 (ss_cold), 0.019 % FS (ff_hot) | | extracted core, chan_conv, CI |
| conv_mismatch, project (2 % FS, mean + 3 sigma of 5 samples) | 2.89 % FS, missed; per sample 0.77 to 2.17 % FS, gain error -1.36 to +3.01 % | tt | extracted core, chan_mm, CI |
| badin_err, badin_hold, project (1; 0.5 % FS) | ERR high in both bad frames at every corner; hold change at most 0.00008 % FS | | extracted core, badin, CI |
| vg_pm (55 deg) | 72.6 deg worst (27 points, 72.6 to 93.0) | ss_cold, PWR 0.9 V, 10 % FS | extracted core, vgloop, CI (both configurations) |
| integrator_pm (55 deg) | 62.2 (tt), 69.9 (ss_cold), 63.1 (ff_hot) deg | | schematic, intloop, CI |
| trim_lsb, project (0.25 to 0.35 mV) | 0.303 (tt), 0.282 (ss_cold), 0.332 (ff_hot) mV | | extracted core, trimdac_dc, CI |
| trim_range_pos/neg, project (+-7.9 mV) | +9.68/-9.42 (tt), +9.00/-8.76 (ss_cold), +10.60/-10.32 (ff_hot) mV | | extracted core, trimdac_dc, CI |
| keepalive_cancel, project (+-0.2 % FS) | -0.011 (tt), +0.106 (ss_cold), -0.011 (ff_hot) % FS | over PWR 0.9 to 1.5 V | schematic, keepalive_dc, CI |
| hold_mid_down, hold_mid_up, project (+-0.1 % FS) | +0.0007 / -0.0004 % FS at ss_cold (tt 0 / -0.00001, ff_hot 0 / -0.0003) | a transfer onto mid-scale from 1.2 V / from 0.41 V | schematic, hold_mid, CI |
| integ_reset_memory, project (+-0.1 % FS) | -0.00002 (tt), 0 (ss_cold), +0.00005 (ff_hot) % FS | | schematic, integ_reset, CI |
| mirror_tau, project (1 us) | 0.053 (tt), 0.045 (ss_cold), 0.069 (ff_hot) us, at 0.1 uA of sense current and the 2 uA keep-alive | | schematic, mirror_dc, CI |
| comp_delay, project (25 ns) | 17.6 (tt), 16.5 (ss_cold), 19.5 (ff_hot) ns | | schematic, comp_td, CI |
| fb_off, project (10 nA) | 62.1 nA, missed | ff_hot at 1.62 V | extracted core, vgamp_dc, CI |
| noise, stretch (3 nA) | 13.9 (tt), 12.2 (ss_cold), 16.3 (ff_hot) nA, missed (an estimate from .noise) | | extracted core, noise, CI |
| ctrl_bench, ctrl_search_up/down, ctrl_reset | 0 failures, 34 up, 40 down, 0 unknown outputs | Icarus, synthesised netlist | ctrl_tb, ctrl_reset, CI |
| flow_violations, flow slack (0) | 0 violations; setup 397.0/398.9 ns, hold 0.465/0.116 ns (slow/fast, 5 % derate) | stock OpenROAD flow, sky130hd | flow, CI |
| vgcore: DRC, LVS | no violation (the kit's KLayout deck and Magic's rules); 55 devices and 11 ports (vgamp), 126 devices and 12 ports (trimdac) match | vgamp 23,199 um2, trimdac 26,765 um2 | layout, signoff/vgcore.toml, CI |
| planted faults | inverted_sar_rule caught by ctrl_bench (468 failures), small_miller_cap by integrator_pm (10.2 deg), mcon_pitch by trimdac's DRC (ct.2) | | CI |

Listed in signoff/pending with their figures and three recorded attempts each (docs/design-notes.md): fb_off and
conv_mismatch (the data and reference mirrors' ratio mismatch). Listed from the crossings: crossing_trim_dac and
crossing_fold_vsd. Not built yet (also in signoff/pending): the real-number model and its rows inl and model_agree,
and the circuit fault that must move a model figure. The datasheet closes later work.

The copy error: with VIN set for the target, a virtual-ground error Verr moves the sense current by Verr over the
sense stage's full-scale drop (34 mV at tt, PWR 1.2 V on the bench's stage). vgerr prints it at every point:
within -0.85 to +1.58 % FS over the 20 samples at each corner and vd (extracted core, CI), the largest at ff_hot,
PWR 1.5 V, 1 % FS, where the stage drops least.

Runs outside CI, recorded in docs/design-notes.md with their dates: `make chan-cal-transistor` (the same
calibration with the controller as kit-cell transistors: cal_cycles 52 and codes 32 / 32 / 31 at tt / ss_cold /
ff_hot, equal to the d_cosim runs'), `make crossings` (each block's shortest bench at the crossings of the ranges;
re-run on the drawn core: the trim LSB follows the poly resistor, and at ss, -40 C, 1.62 V with low passives the
folding sources keep 0.147 V; both listed in signoff/pending; hold_mid at most 0.0095 % FS there), `make spread` (2026-12-23, three fixed-seed mismatch samples of chan_conv at tt, extracted core: full-scale gain error -1.36, +0.27 and +1.33 %, sigma 1.36 %; zero-level error +0.25, -1.25 and -0.60 % FS, sigma 0.75 % FS; the mirrors' ratio mismatch, as in conv_mismatch).

CI's time: .ci/run on a fresh clone with an empty HOME on this 8-core machine took 1,008 s (16.8 minutes), as it
printed. The longest whole-channel run is chan_conv, 378 to 393 s of wall time in one ngspice thread (its CPU at
most that: 128 us simulated, reltol 1e-4, a 5 ns largest step); chan_cal, chan_mm and badin take 98 to 214 s each.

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
                  # 128 us of the channel (its controller in d_cosim) in about 6 minutes of CPU (378 to 393 s a corner in CI)

    make test     # the tests of the project's own tools (pytest)

`make check` runs `signoff run` on every configuration in signoff/ (CI does the same in .ci/run). Outside CI:
`make chan-cal-transistor`, `make crossings`, `make spread`.

## Layout of the repository
cells/ leaf blocks (one .subckt a file: vgamp, trimdac, mirror, integ_ota, comparator, bias, keepalive) · top/
parents (integrator, meisense) · rtl/ the controller (SystemVerilog) · layout/ the drawing of vgamp and trimdac (vgcore.py) · flow/ synthesis script and the stock
OpenROAD flow · benches/ ngspice decks (the whole-channel set-up in chan_setup.spice, the integrator benches' in integ_setup.spice, the trim search in
sar_search.spice), the d_cosim wrapper of the controller and the logic benches · tools/ the gm/ID table builder
(gmid.py), the gain extractor (gain.py), the raw-file reader and the netlist writer (v2spice.py, also the
d_cosim form) · model/ the amplifier-decision model of the
controller's bench · signoff/ the sign-off configuration, the locked limits' copy and the pending list ·
tests/ pytest, synthetic cases, logic benches and planted faults · docs/ design notes and the review table.

Every device is sized from the project's own gm/ID tables (`make gmid` writes build/gmid/, made by
tools/gmid.py with ngspice at tt, 27 C); the reason is in the comment beside it.

