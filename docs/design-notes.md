# meisense design notes

Each design failure met while building the channel, with its cause and its fix. Figures name the bench and
corner that showed them; all come from schematic simulations (no layout is drawn yet).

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
- **Open: hold settling at ss_cold** is 0.053 % in the 1 us HS window (integ_tran), against the plan's
  0.01 % item for the OTA; the row's 0.1 % budget is met. A smaller resistor breaks the 0.15 V summing-node
  limit at ff_hot.

## vgamp and trimdac
- **Slow decision in CAL.** The open Miller capacitor's free plate was pumped to VDD + 0.3 V and forward
  biased its switch's junction; the output crept at 2.8 mV/us. Fix: tie that plate to VDD in CAL.
- **Clamp held the output at the DEC reader's trip point in CAL.** Fix: the clamp's gate goes to VDD in CAL.
- **A soft clamp cut the loop gain.** At V(FB) + 0.2 V the clamp's conductance lowered the output stage's gain:
  at 1 % FS and PWR 1.5 V the loop gain never reached 1. Fix: clamp raised to about V(FB) + 0.45 V.
- **Trim LSB 0.18 mV.** The pair runs at gm/ID about 30. Fix: the replica's step 15 -> 20 mV and reference
  6.25 -> 5 units: 0.303 mV at tt (trimdac_dc).
- **Current floor at ff_hot (open at the first cut).** At 1 % and 10 % FS the feedback device still carried 0.35
  to 1.3 uA, pulling IN 11.7 mV below PWR (vgerr, ff_hot): the clamp, a regular-VT PMOS with a low-VT
  follower, does not track the low-VT feedback device's turn-off at ff, 125 C.
- **Design review R5 with a low-VT feedback device.** Its current at VSG 0.55 V (ss, -40 C) over its current at
  VSG -0.07 V (ff, 125 C) is only 2 to 7 for L 0.35 to 1 um, where the plan needs about 1,000.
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
  cycles early: the toggling flip-flop of the slot counter stopped toggling. The cause is ngspice's local
  truncation error check: its charge floor chgtol (default 1e-14 C) is larger than the charge on a flip-flop's
  inner nodes, so the step after a clock edge was not cut and the master latch raced through. The
  trapezoidal rule failed the same way (DONE at 30.75 us, or never, for 26.75 us). Fix: gear integration with
  chgtol = 1e-15 C in the whole-channel decks (DONE at 26.75 us as in the RTL, about 9 s a simulated us for
  the controller alone); gain.py refuses frames that are not 10 us long, and chan_cal prints cal_cycles, so a
  misbehaving controller shows.
- **CLK and the reset synchroniser drove 36 flip-flops each from one pin or a _1 flip-flop.** Without a clock
  tree the flip-flops saw the bench's 2 ns edge. Fix: flow/synth.tcl inserts one clkbuf_8 on CLK (what a
  clock tree of this size gives) and makes the reset synchroniser's last stage a dfrtp_4.

## Benches
- **VIN search through the whole channel was too slow.** A .dc sweep of a replica of the sense device inside
  the whole-channel deck solved the whole channel (about 2,000 transistors) at every point and had not
  finished after 4 minutes. Fix: the bench programs VIN with a replica of the sense device forced to the
  target current (benches/pmic_stage.spice, vin_program), which needs no search at any corner.
- **Parameter named pwr.** ngspice has a function pwr(), so a .param pwr gave "Expression err". Renamed pwrv.
