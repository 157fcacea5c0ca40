# Design failures

Each failure met while building the receiver, with its cause and its fix. Figures are from ngspice
runs of the schematic netlists (`signoff sim signoff/wigdec.toml BENCH --corner C`) unless a
line says otherwise.

## Circuits

- **TIA dead at ss_cold with regular-Vt devices.** At ss, 1.62 V, -40 C the self-biased inverter
  fell to 5 uA and 45 dBOhm. Cause: two regular-Vt thresholds stacked against 1.62 V left both
  devices in weak inversion. Fix: nfet_01v8_lvt and pfet_01v8_lvt in the TIA inverter.
- **tia_loop read a false 61 degree phase margin.** The break-loop bench shared one bias cell
  between the loop under test and the loads, so a second path closed around the break. Fix: the
  TIA under test and the loads each have their own bias cell in benches/tia_loop.sp.
- **Decision flip-flop: weak PMOS loads and a triode input pair.** The first front end had
  diode-like PMOS loads that left the pair in triode at ss_cold and too little swing for the
  master. Fix: res_high_po loads through PMOS switches, a small cross-coupled PMOS pair for gain,
  and load values set for the pair at the edge of saturation at each corner.
- **Decision flip-flop: master overpowered by the slave.** The slave's input gates loaded the
  master's storage nodes directly, and the charge shared back at CK edges flipped a weakly
  regenerated master. Fix: isolating inverters (XIBA/XIBB) between master and slave.
- **Kit model bins that do not exist.** nfet_01v8_lvt at L = 0.15 um, W = 1 um and pfet_01v8 at
  W = 0.42 um, L = 20 um stop ngspice with a fatal model-bin ("Pclm") error. Fix: sizes moved to
  bins that the kit has (the TIA's lvt nfet at L = 0.25 um; the bias start-up's 20 um pull-up is
  two L = 10 um pfets in series, XPS1 and XPS2).
- **Plain pfet without headroom.** Regular-Vt PMOS mirrors and unit sources (bias, test leg)
  had no headroom at ss_cold, 1.62 V. Fix: pfet_01v8_lvt for the mirrors and the units.
- **Disabled test leg leaked into IN.** With TEN = 0 the leg still sourced sub-threshold current
  into IN, which the trim then had to cancel. Fix: TEN = 0 pulls the cascode gate to VDDA (XPV),
  so the cascode is off and node B falls; about 0.16 uA is left at ff_hot.
- **Test leg cascode in triode.** A fixed cascode gate bias left the unit sources or the cascode
  in triode at one end of the corners, so the leg's current followed the IN voltage. Fix: the
  cascode gate is made in the cell from VBP by an lvt follower (VC = VBP - Vgs), which tracks
  the units' own gate voltage.
- **Flip-flop tail charge read through the latches' supply.** The first tail-charge figure used
  the whole flip-flop's supply current; at ss_cold the slave latch and output inverter, which
  switch just after CK rises, put 7.9 % of the evaluation charge into the +-0.25 ns window
  (rx_prbs, ss_cold), though the tail itself was off. Cause: the measurement read the latches,
  not the tail. Fix: the flip-flop has two supply pins, VDDA for the clocked front end alone
  (all of the tail's current) and VDDD for clocks, latches and output; rx_top brings the front
  end out as VDDF. The figure now reads the front end: 0.69 % at ss_cold, 0.41 % at tt.

- **postamp1 out of its budget at ss_cold (R4).** With the plan's sizes and the real bias cell,
  postamp1's lvt pair ran at gm/Id 18.9 (postamp2 17.4) at ss_cold and postamp1's tail was in
  triode (Vds 0.085 V, Vdsat 0.124 V): the TIA's trip point, 0.79 V at ss_cold, less the pair's
  Vgs left the tail too little (postamp_ac --schematic, ss_cold). Attempts, each in a scratch
  copy (postamp_ac --schematic at three corners, rx_prbs where named):
  1. Pair W 5 -> 3 um and RL up by a third: gm/Id 15.7 and 14.4 at ss_cold, but postamp1's tail
     still in triode (Vds 0.100 V against 0.124 V).
  2. TIA skewed for a higher trip point (NMOS W 3, PMOS W 40): 0.91 V at ss_cold, tail in
     saturation, gm/Id 14.7 and 14.0; but the TIA's bandwidth fell to 317 MHz at ff_hot and the
     rising and falling crossings split by 0.64 ns there (rx_prbs ff_hot tail_ratio_pct 8.9):
     the test leg's dummy load sat at 0.75 V, far below the new IN.
  3. A low-overdrive tail bias VBNL (four units at one unit's current) with the first TIA:
     Vdsat 0.074 V, but the pair's Vgs of 0.74 V left Vds 0.049 V.
  4. Kept: VBNL for postamp1's tail (40 units), a TIA with NMOS W 4 and PMOS W 32 (trip point
     0.88 V ss_cold, 1.06 V tt, 1.28 V ff_hot), pairs W 2.8 um, RL L 12.5 um, and a test-leg
     dummy that is an eighth-size copy of the TIA inverter, so it sits at the trip point. gm/Id
     14.5 and 14.0 at ss_cold, postamp1's tail at Vds 0.105 V against 0.074 V, gain 18.1 to
     19.1 dB; every row met in signoff run. The swing budget (Itail x RL about 0.4 V) is missed
     at tt and ff_hot, and stays in signoff/pending (review:R4:itail_rl).
- **Iu outside its window at crossing corners (R5).** The DAC unit current is 1.21 uA at ss with
  resistors low at -40 C and 0.69 uA at ff with resistors high at 125 C and 1.62 V, against
  0.70 to 1.16 uA (make crossings, doc/results/crossings.txt). Cause: both of Iu's parts, Vgs/RC
  and the constant-gm copy, fall as the resistors rise, and the lock's corners pair ss with
  resistors high and ff with resistors low, where the two effects cancel. No fix yet; listed in
  signoff/pending (review:R5:iu_crossing).

## Benches and measurements

- **Vectors lost across analyses.** ngspice's control language drops a plot's vectors when a
  new .op runs, so values kept in vectors between passes were gone. Fix: each pass prints its
  figures at once (echo with $&), and the Tcl side collects them.
- **Stray measure figures judged.** A `meas` used only as an intermediate printed a
  "name = value" line that signoff judged as a figure. Fix: intermediates are `let` vectors,
  printed only where they are figures.
- **ngspice notes inside printed numbers.** stderr notes interleaved with stdout and split a
  number. Fix: benches/rx_prbs.tcl keeps the two streams in separate files.
- **d_cosim simulation not reusable across analyses.** The Icarus co-simulation in one ngspice
  process could not be restarted for a second analysis ("can not be reused"). Fix: the trim,
  latency and PRBS passes of rx_prbs are separate ngspice processes.

## Trim DAC, test leg, mismatch and the budget

Figures from `signoff sim signoff/wigdec.toml BENCH --corner C` (schematic), crossings from
`tclsh tools/crossing.tcl`, the budget from `make budget` (doc/results/budget.txt).

- **Mismatch draws follow the netlist's device order.** With trim_dac and test_leg drawn, netgen
  found their netlists equal to the first cut's, and dac_dc and the nominal rx_trim at tt gave
  the same figures (iu_ua 0.93493, leg_on_ua 14.598; offset_ua 0.00019, residual_ua 0.9324), but
  rx_trim's 20 samples at tt moved: worst residual 0.935 -> 0.898 uA, offset -6.65 .. 5.44 ->
  -6.64 .. 5.43 uA. Cause: the draws are taken in netlist order, and xschem lists the array units
  (XS4[15] .. XS4[0]) in another order than the typed-out list; the new netlist with the units
  renamed to the old names gave the new figures, so the order, not the names, moves the draws.
  No fix needed: each unit is still its own device with its own draw, and the rows hold every
  sample.
- **dac_dc held its nodes 0.2 - 0.45 V below the TIA's trip point.** The bench held IN, INR and
  the leg's node at 0.42 vdd (0.68, 0.76, 0.83 V), the first TIA's trip point; today's TIA trips
  at 0.88, 1.06, 1.28 V, so the sinks, the leg's units and its cascode were measured at the wrong
  Vds. Fix: the bench reads the trip point from a TIA cell in the same run (vcm_v) and holds the
  three nodes there. Before -> after: leg_on_ua 14.60 -> 14.54 tt, 13.98 -> 13.96 ss_cold,
  15.76 -> 15.65 ff_hot; iu_ua 0.9349 -> 0.9376, 0.8863 -> 0.8869, 1.0157 -> 1.0208; the
  disabled leg's leak at ff_hot 0.214 -> 0.172 uA.
- **rx_noise's first sigma_ua was 1000 times too large** (264.55 at tt): mV over kOhm is already
  uA. Fixed before it was committed; 0.265 uA at tt.
- **rx_isi's post read another corner's levels at a crossing.** tools/crossing.tcl reruns a deck
  in the folder of signoff sim's base-corner run, whose run.log is the base corner's; the first
  post read the steady levels there and the crossing's waveform, and gave ISI -52 % at ff, res
  high, 125 C, 1.62 V. Fix: the deck writes its set-up, bits and levels to rx_isi_log.txt beside
  its waveform, and the post reads only that; 0.57 % there now.
- **Sensitivity budget over 12 uA at ff_hot and at one crossing** (make budget, k = 1, X = 100 mV
  assumed, not measured): 10.81 tt, 10.21 ss_cold, 12.02 ff_hot, 14.08 at ss, res low, -40 C,
  1.62 V, 8.28 at ff, res high, 125 C, 1.62 V; the stretch 8 uA is missed everywhere. Cause: the
  trim step carries it. Threshold 6 Iu and placement 2 Iu + DNL are 8.25 uA at ff_hot and
  9.82 uA at the crossing (Iu 1.02 and 1.21 uA), X/2 is 1.93 and 2.45 uA (Zt 25.8 and
  20.4 kOhm), 6 sigma 1.81 and 1.80 uA. The zeros side leaves 0.06 - 0.49 uA, so k = 2 (zeros
  short by 1.3 - 1.9 uA) is no way out, and with the leg's measured mean (7.66 Iu at ff_hot, not
  8) the zeros at ff_hot are 0.11 uA short at k = 1. What the DAC and the leg add beyond the step
  is small: DNL at most 0.12 uA over 20 samples a corner; ISI at a small signal at most 0.6 % of
  the swing at the decision over the five cases (rx_isi). No change made in the DAC or the leg:
  the terms to move are Iu (its window and spread, the bias), X (the flip-flop) and sigma (the
  post-amplifier's noise bandwidth, or a larger Zt, since ISI shows bandwidth to spare).
