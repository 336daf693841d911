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

## Results
All figures come from transistor schematics simulated in ngspice with the kit's models (no layout is drawn yet,
so none is from an extracted layout, and the real-number model is not built). "Run" names what made each figure:
"whole run" is `signoff run signoff/meisense.toml` RESULTS_RUN; "sim" is `signoff sim signoff/meisense.toml BENCH
--corner C` of the same design on 2026-12-23. In the whole-channel benches the controller's synthesised netlist runs
in ngspice's d_cosim (Icarus) with kit cells as transistors at its boundary; `make chan-cal-transistor` runs
chan_cal with the controller as kit-cell transistors for comparison (below).

RESULTS_TABLE

Listed in signoff/pending with their figures: zero_step (ff_hot), hold_settle (ss_cold), conv_mismatch (the data
and reference mirrors' ratio mismatch) and fb_off. Not built yet (also in signoff/pending): the real-number model
and its rows inl and model_agree, the layout of vgamp and trimdac (signoff/vgcore.toml with the locked
signoff/vgcore.limits.toml), the circuit fault that must move a model figure, and the layout fault. The datasheet
closes later work.

The copy error: with VIN set for the target, a virtual-ground error Verr moves the sense current by Verr over the
sense stage's full-scale drop (34 mV at tt, PWR 1.2 V on the bench's stage). vgerr prints it at every point:
within -1.42 to +1.85 % FS over the 20 samples at each corner and vd (whole run), the largest at ff_hot, PWR 1.5 V,
where the stage drops least.

Runs outside CI, recorded in docs/design-notes.md with their dates: `make chan-cal-transistor` (the same
calibration with the controller as kit-cell transistors: cal_cycles 52 and codes 32 / 32 / 31 at tt / ss_cold /
ff_hot, equal to the d_cosim runs'), `make crossings` (each block's shortest bench at the crossings of the ranges).
Not run: `make spread` (design review R11: the gain's spread over three chan_conv samples at tt); chan_mm's five
samples (row conv_mismatch) show the same spread in CI.

CI_TIME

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

