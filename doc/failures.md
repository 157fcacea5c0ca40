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
  resistors high and ff with resistors low, where the two effects cancel. [Later: mended in the
  bias cell, section "Chain cells, crossings and the CTAT loop" below.]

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

## Chain cells, crossings and the CTAT loop

Figures below are from the schematic netlists. "Box" is a scratch .op deck (bias cell and trim
DAC at code 31 sinking from nodes held at 0.42 vdd, Iu = I/31) over tt and ss/ff with res and cap
low/high, -40/27/125 C and 1.62/1.8/1.98 V; "crossing" is `make crossings`
(doc/results/crossings.txt); lock corners are `signoff sim ... --corner C`. Crossings read
ss, res low, -40 C, 1.62 V (ss-low) and ff, res high, 125 C, 1.62 V (ff-high).

- **CTAT loop with 31 degrees of phase margin (L4).** bias_loop (Tian probe at N6's gate) gave
  pm_deg 31.4 tt, 32.4 ss_cold, 32.5 ff_hot: the loop gain of 38 dB has its pole at D near
  2 MHz and crosses unity at 110 MHz, where the pole at X (1/gm6 against N5's gate) has taken
  its phase. Fix: CC, a 5 x 5 um MIM (57 fF) from D to VSSA, moves the crossing down: 77.9 tt,
  80.4 ss_cold, 74.8 ff_hot, 73.7 - 76.4 deg at the five bias crossings.
- **Iu outside 0.70 - 1.16 uA at the crossings (R5), and its wide window.** First cut: 1.213 uA
  ss-low, 0.693 uA ff-high; lock 0.935 / 0.885 / 1.016 (tt / ss_cold / ff_hot); box 0.693 - 1.269
  (1.83 : 1). Over the box, Iu moved 1.386 : 1 from res low to high, 1.096 : 1 from ss to ff,
  +6.5 % / -8.6 % at -40 / 125 C (tt) and 4.4 % from 1.62 to 1.98 V. The kit moves every resistor
  type the same way at res low and high (res_high_po 325 -> 277 / 370 ohm/sq, ndiff -10 / +10 %,
  pdiff and generic poly -13 to +16 %, iso_pw -27 / +27 %), so no kit resistor opposes another;
  res_high_po's width also moves with the fet corner (sw_polycd +-5.5 nm: +-3 % at W 0.35).
  1. More PTAT share (N7 W 0.5 -> 1.5), RC 4 x 55 um, P3/P4/P10 L 4: box 0.756 - 1.229 (1.63 : 1),
     ss-low 1.163, ff-high 0.756; flat in temperature (+0.9 / -1.8 %), but the PTAT share goes
     as 1/R^1.4 (strong-inversion beta-multiplier), so res rose to 1.40 : 1; ss/ff 1.086.
  2. A ratio of two resistor types, I2 = I1 R_pw / R_hp^2, which cancels the kit's res corner
     (iso_pw moves twice as far as res_high_po). The kit's res_iso_pw in this ngspice returns
     powers of two: 52.4 kohm for every L from 30 to 86 um at W 2.65, 26.2 kohm at L 20, 15.5 kohm
     at L 10; it cannot carry a ratio. Dropped. (It would also hold only while the kit's corners
     move every resistor type together.)
  3. A bandgap-style core (PNPs 1 : 8, OTA, PMOS sources; Vbe/R + Vt ln 8/R2): process- and
     temperature-flat where it started, but .op also found a state with the PNPs nearly off
     (A = B = QB; Iu 0.48 uA at tt, 1.62 V and 1.73 uA at tt, -40 C, 1.8 V) that the OTA's
     systematic offset allows; it needs a start-up that also leaves that state. Not kept.
  4. An open-loop Vbe core (PNP, matched NMOS follower pair, RC; no loop): ss/ff still 1.065,
     box 1.61 : 1 once flat in temperature, no better than 1; it would remove the CTAT loop, an
     architecture change. Not kept.
  5. Kept: RC W 0.69 (4 x 148 um), P3/P4/P10 W 8 L 2 (branch current +7 % from 1.62 to 1.98 V
     instead of +11 %), N7 W 1.2 (PTAT), and N8, an lvt copy of VBN (W 0.42 L 13) whose share
     falls at ss (alone: ss/ff 0.89) and cancels Vgs's process spread. Box 0.702 - 1.060
     (1.51 : 1): res 1.384 : 1, ss/ff 1.009, +1.4 / -1.5 % over temperature, 5.7 % over supply.
     Crossings 0.994 ss-low, 1.004 ss res low 125 C, 0.739 ff-high 1.98 V, 0.703 ff-high,
     1.043 ff res low -40 C 1.98 V; lock 0.850 / 0.731 / 1.042. The window is 0.70 - 1.06 uA,
     not 0.70 - 0.90: what is left is the res corner itself (1.38 : 1 for any V/R current on
     the kit's resistors) and the supply (DAC copy chain 2 %, branch current 2 %). ff_hot's Iu
     sets prbs_test_amplitude (19.07 uA, rx_prbs ff_hot), so the window cannot move up.
- **postamp1's tail in triode at ss-low (R4).** Vds 0.072 V against Vdsat 0.087 V (gm/Id 12.2):
  the constant-gm tail current is 86 uA there (res low) against 58 uA at ss_cold. Scratch
  postamp_ac at the crossing:
  1. VBNL diode 8 units, tail 80 units: Vds 0.069 / Vdsat 0.068, at the edge.
  2. VBNL diode 16 units, tail 160 units: 0.069 / 0.054.
  3. Pair W 2.8 -> 4.2: 0.095 / 0.087, but gm/Id above 15 at ss_cold; W 3.2 (nf 2) falls in
     another model bin (gain 6.8 dB) and is not used.
  4. Kept: 16-unit VBNL diode, 160-unit tail (W 320, nf 160), pair W 3.0: ss-low 0.074 / 0.054
     (gm/Id 12.3), ss_cold 0.109 / 0.049 (gm/Id 14.8), tt 0.292 / 0.067, ff_hot 0.490 / 0.096.
- **Itail x RL above 0.4 V (R4), reported.** From the output common mode (make postamp_ac):
  0.41 V ss_cold, 0.60 V tt, 0.87 V ff_hot (first cut 0.41 / 0.62 / 0.94); the L 2 mirror
  lowered ff_hot's tail current to 148 uA. The constant-gm current spreads with 1/R; not mended.
- **Post-amplifier noise bandwidth (L8).** Sigma at the decision (scratch deck
  build/scratch/noise/run.sh: .noise of v(P2P,P2N) over 1 kHz - 10 GHz from IPD in rx_static,
  sqrt(integral) over the DC transimpedance) was 0.259 / 0.217 / 0.303 uA (tt / ss_cold /
  ff_hot) with postamp stages at 2.6 - 4.3 GHz. Kept: CB, a 2 x 2 um MIM (9.5 fF) across each
  stage's outputs: stages 0.76 - 1.30 GHz, post-amplifier 503 - 799 MHz (448 MHz at ff-high),
  sigma 0.169 / 0.135 / 0.215 uA; rx_prbs still 0 errors at all three corners, latency
  0.88 ns tt (0.66 before).
- **Kit model trap: iso_pw.** sky130_fd_pr__res_iso_pw's resistance steps by powers of two in
  ngspice here (attempt 2 above); no cell uses it.

## Decision flip-flop

Figures below are from benches/ff_tran.sp on the schematic netlist (the flip-flop alone, fed as
postamp2 feeds it, 40 checked bits), run by `signoff sim signoff/wigdec.toml ff_tran --corner C
[--at cx=1]` unless a line says "scratch": those ran the same deck, as signoff writes it, in
ngspice directly with the candidate subcircuit in place of the cell (no file of the tree changed).
cx = 1 adds 2 fF on OP and ON and 1 fF on M and MB, the capacitance that a layout will add.

- **Bench source loaded by its divider.** The first version of the new ff_tran fed the
  flip-flop from kit buffers through a 100 Ohm / 3.5 kOhm divider: 0.4 mA out of a clkbuf_4
  pulled its levels in, and the flip-flop saw 82.9 mV at amp = 0.1 (tt; 95.6 mV with a
  clkbuf_16). Fix: each side's Thevenin voltage copies the unloaded buffers' difference (gain
  amp/(4 VDD)) behind the kit res_high_po of postamp2's load; amp_meas_mv now prints 100.05 mV
  (tt), 100.13 (ss_cold), 100.11 (ff_hot).
- **The master overwrote the front end's decision (L7).** Shown first on the cell as it was
  (master transparent while CK is low, minimum regular-Vt transfer gates): ss_cold, 100 mV,
  cx = 0: 0 errors of 40; cx = 1: 12 errors of 40 (tt and ff_hot with cx = 1: 0). Printed nodes at
  ss_cold, cx = 1, bit 10 (a 1 after three 0s): at 1.70 ns OP-ON -60 mV and M-MB -1084 mV, at
  3.45 ns OP-ON +305 mV but M-MB only +71 mV; bit 11 (a 0): at 1.70 ns OP-ON -17 mV, M-MB
  +921 mV; at 3.45 ns OP-ON -306 mV, M-MB -117 mV. Even with cx = 0 bit 10 reads OP-ON -171 mV at
  1.70 ns, though the first evaluation had made it positive. Cause: the master opens at 1.5 ns,
  while the front end idles with its loads and switches off, and its full-rail old decision
  overwrites OP/ON; at 2.5 ns the front end starts again from the wrong side, and the minimum
  transfer gates, at OP/ON's 0.6-1.1 V (their gate drive there is a few tenths of a volt at
  1.62 V), cannot move M and MB from the rails by 3.5 ns. Attempts (scratch, ss_cold, cx = 1):
  1. Master transparent over [2.5, 3.5] ns only (EN = CK2 and not CK, local gate), holding
     otherwise, minimum gates: 21 errors of 40 at 100 mV, worse: the master now has 1 ns, not
     2 ns, and the weak gates are the bottleneck.
  2. Old timing, input gates nfet_01v8_lvt W 0.84 and pfet W 0.84: 0 errors at 100 and 70 mV,
     8 errors at 50 mV.
  3. Both: 0 errors down to 50 mV, 12 errors at 35 mV. The trace (50 mV in) shows the master still
     dumping its old state when it opens: at 2.7 ns OP/ON sit at 0.42/0.57 V and M/MB at
     0.40/1.02 V; at 3.45 ns OP-ON is 178 mV and M-MB 35 mV.
  4. M and MB equalised between the windows: 0 errors down to 35 mV, 12 to 15 errors at 25 mV;
     the latch's feedback, left on during the equalisation, fought it, and with the feedback on CK
     the master's inverters sat at mid-rail for 1 ns a cycle (crowbar current).
  5. M and MB precharged to VSSA between the windows, feedback on CK: 0 errors down to 18 mV,
     15 errors at 12 mV; no crowbar, since the inverters' inputs sit at 0 V.
  6. Kept: precharge PC = NOR(CK, CKD, CK2D), which rises only after CKD has closed the slave and
     cannot pulse at 3.5 ns (CK rises before CK2D falls); EN = NAND(CK2, CKDB) inverted, with CKDB
     three inverters after CK, so that EN cannot pulse at 1.5 ns; input gates nfet_01v8_lvt.
     Gate widths tried: lvt nfet 0.84 with pfet 0.84 or 0.42: 0 errors down to 12 mV; lvt nfet
     1.68: 0 errors down to 18 mV (the wider gate loads OP/ON and M/MB); lvt nfet 0.42 with pfet
     0.42 (kept), and lvt nfet 0.84 with pfet_01v8_lvt 0.84/0.35: no error at 8 mV. On the kept
     cell (signoff sim, ss_cold, cx = 1, 100 mV): 0 errors of 40; bit 10 reads OP-ON +456 mV at
     1.70 ns and +344 mV at 3.45 ns, M-MB +112 mV at 3.45 ns. make ff_x (doc/results/ff_x.txt):
     X = 4 mV at tt, at most 2 mV at ss_cold, 2.8 mV at ff_hot, with and without cx; the sweep
     has no noise and no mismatch. Clock current control is unchanged: tail_ratio_pct 0.56 %
     (tt), 0.18 % (ss_cold), 0.37 % (ff_hot) at 100 mV. The flip-flop's mean current at 100 mV
     rose from 85.5 to 98.4 uA at tt (the gate and the precharge, on VDDD). (Changed in the second
     pass, below: PC is now a pulse from CK's fall, gated by CK2B; the NOR lost data with CK late
     against CK2.)

## Decision flip-flop layout

Figures below are from the extracted layout (layout/decision_ff.tcl, `make layout`, extracted by
signoff) in `signoff run signoff/decision_ff.toml` or `signoff sim signoff/decision_ff.toml ff_tran
--corner C [--at amp=...]`, and from the schematic where a line says so (`--schematic`). Lines
marked "scratch" ran such a run folder's deck in ngspice with a copy of its cells.spice changed
(extracted capacitors scaled or removed, or device widths changed); no file of the tree changed.

- **End dummies that LVS kept.** The first rows had their end dummies in the active diffusion,
  drain and source on the device's own net (D1, ON, NL1, ...) and gate on the rail. signoff drops
  a dummy only when its gate, drain and source are one net, so they stayed as devices: nfet 38 in
  the layout against 32, pfet 35 against 31 (parallel ones as one). Fix: each end dummy is a
  device of its own with gate, drain and source under one metal1 cover on VSSA or VDDA; the
  dummies between the two fingers of a row (on TAIL, on VDDA) keep their shared diffusion.
- **Master too slow at ss_cold.** Attempts, each a full layout:
  1. Latches in one P row and one N row with all eleven latch tracks in the channel between
     them, so M, MB, MX and MBX ran on metal2 columns about 10 um long. DRC and LVS clean;
     ff_decision 0 errors at tt and ff_hot but 22 of 40 at ss_cold (100 mV). Wiring capacitance
     M 10.0 fF, MB 9.96, MX 8.0, MBX 8.5 (all nets 225.5 fF, 2501.7 um2). Bit 10 at ss_cold:
     OP-ON +174 mV and M-MB +57 mV at 3.45 ns, then M 0.79 V and MB 0.76 V for over 1 ns
     without resolving. Scratch (ss_cold, 100 mV): the capacitance on M, MB, MX and MBX at x0
     and x0.3 gives 0 errors, x0.5 gives 4, x0.7 gives 15; all the clock nets' at x0 gives 21.
  2. Kept: the latch rows face each other across a gap with three tracks for the inner nets
     (M/MB and SB/S, MX and MBS/MS, MBX); the P gates' clocks, OP/ON, SX, SBX and Q/QB run under
     the P row and the N gates' clocks over the N row; master columns from the axis outward FM,
     IMA, TM, PC, IBA. M 5.50 fF, MB 5.57, MX 3.11, MBX 3.01; 0 errors of 40 at tt, ss_cold and
     ff_hot (100 mV), SIGNOFF PASS.
  3. SX and SBX (3.66 fF to each other on adjacent tracks, swinging against each other) parted
     by a VDDD track: ss_cold at 50 mV 15 errors before and after. Kept: 200.4 fF, 2033.9 um2.
  Left, with no limit on it: the extracted cell's decision voltage X (the smallest step of
  100, 50, 25, 12, 8, 4 mV with no error at it and above) is 100 mV at ss_cold, 25 mV at tt and
  25 mV at ff_hot, against at most 2, 4 and 2.8 mV on the schematic (make ff_x). At ss_cold and
  50 mV the master takes every bit the right way (M-MB 31 to 37 mV at 3.45 ns, 147 to 387 mV at
  4.5 ns, common mode 0.65 V at 3.45 ns) but resolves late, and all 15 errors are bits that
  differ from the one before. Scratch at ss_cold, 50 mV: M/MB capacitance x0.3 gives 0 errors,
  x0.5 and x0.7 give 8; the feedback gates XFMN/XFMP or the lvt input gates XTMN at W 0.84 give
  15; the master inverters' nfets XIMAN/XIMBN at W 0.84 give 0 (15 at 25 mV), a schematic change
  that is not made here. The pass at 100 mV is narrow: with only the 3.7 fF between CK2B and
  CK2D removed (scratch, ss_cold, 100 mV) 15 bits fail. (The second pass, below, brings X to
  8, 12 and 8 mV at tt, ss_cold and ff_hot, extracted.)
- **Clock wiring moves the tail's timing and power.** CK2D, CK2B, CKD, CKB and ENB carry 12.5
  to 26 fF of wiring each. ff_tran at ss_cold, 100 mV: CK2D rises at 2.84 ns of the frame
  (2.63 on the schematic) and CKD falls 0.48 ns after CK (0.13); the flip-flop's mean current
  is 190.9 / 152.0 / 253.5 uA at tt / ss_cold / ff_hot against 98.1 / 70.6 / 151.4 on the
  schematic, the front end's 69.7 / 46.7 / 99.3 against 62.8 / 44.0 / 90.6. In rx_prbs the
  front-end charge near the crossings rose to tail_ratio_pct 2.67 % tt, 1.30 % ss_cold, 3.19 %
  ff_hot (0.68, 0.90, 0.48 % with the schematic flip-flop; limit 5 %), and supply_power to
  2.45 mW at tt (2.28 mW). (Second pass, below: CKD 0.27 ns after CK at ss_cold, tail_ratio_pct
  1.68 / 0.65 / 2.19 %, 2.51 mW.)

## Decision flip-flop, second pass

Figures below are from the extracted layout (`make layout`, extracted by signoff) in
`signoff sim signoff/decision_ff.toml ff_tran --corner C --at amp=... --at ckskew=...`, from the
schematic where a line says so (`--schematic`), and from rx_prbs (`signoff sim
signoff/wigdec.toml rx_prbs --corner C`, extracted flip-flop). X is the smallest step of 100, 70,
50, 35, 25, 18, 12, 8, 5.5, 4, 2.8, 2 mV with no error at it and above (no noise, no mismatch).
Lines marked "scratch" ran such a run folder's deck in ngspice with its extracted decision_ff
changed (device widths, gate nets or models); no file of the tree changed. ckskew delays CK's
source against CK2's (benches/ff_tran.sp); a CK divided from CK2 lags it by 0.25 to 0.56 ns.

- **Precharge that waits for CK lost data with a late CK (M1).** PC = NOR(CK, CKD, CK2D) also
  rises between CK2's fall at 3.5 ns and a late CK's rise, and wipes the master before the slave
  has taken it. The new row ff_decision_ck_late (100 mV, ckskew 0.6 ns) on the first layout:
  0 / 21 / 21 errors of 40 at tt / ss_cold / ff_hot (extracted), 19 / 21 / 19 on the schematic.
- **Attempt 1: one-shot from CKD, master and clock inverters doubled.** PC = CKDB and Z (a NAND
  and an inverter), Z = CKD through two L 0.35 inverters; master inverters 0.84 / 1.68 and
  feedback gates 0.84 (M2); the four clock inverters 1.68 / 3.36; layout: each latch clock
  crosses the latches as a mirrored pair of metal4 drops, CK2B as a pair around CK2D on the axis.
  Schematic: 0 errors at 100 mV with ckskew -0.3, 0, 0.245, 0.559 and 0.6 ns at every corner.
  Extracted: X 18 mV tt, 2.8 mV ff_hot, but 19 to 21 errors at every amplitude at ss_cold,
  100 mV too. Cause: CKDB, from the minimum XICB through 9.8 fF of wiring, rose in 0.4 ns at
  ss_cold while Z fell, so PC peaked at 0.89 V and MB kept its old 1.6 V; at tt the short pulse
  left memory (OP-ON at 3.45 ns 4.4 mV after a change, 78 mV after a repeat, 18 mV in). The drops at
  0.8 um pitch also put 5.5 fF between CK2B and CK2D; 1.2 um gave 4.2 fF.
- **Attempt 2: pulse from CK's fall, cut by EN.** PC = CKB and Z and ENB (NAND3 and an
  inverter), so it starts one inverter after CK and never overlaps EN; clock block reordered
  with single tall P devices (CKDB 9.8 -> 5.7 fF). X 5.5 mV tt, 50 mV ss_cold, 5.5 mV ff_hot;
  CK late: 0 / 7 / 0 errors. Cause: ENB, from the minimum NAND through 18 fF, had 0.5 ns edges at
  ss_cold, so PC ended late and the master stayed open 0.5 ns after CK2 fell.
- **Attempt 3: PC gated by CK2B, stronger enable gate.** CK2B (from the strong XIC2) ends the
  pulse instead of ENB (ENB wiring 18 -> 14.5 fF); XENN1/2, XENP1/2 W 1.68, XICB 0.84 / 1.68.
  X 8 mV tt, 70 mV ss_cold, 8 mV ff_hot; CK late 0 / 15 / 0. Cause: at ss_cold the master
  regenerates from M and MB at 0.7 to 0.9 V, where regular-Vt gates pass little: at 50 mV all
  7 errors were zeros after a one, whose M-MB grew from 57 to 455 mV in the 1 ns after CKD rose,
  and Q was still high at the read. Scratch (ss_cold, 25 mV, this cell):
  feedback gates W 1.68: 7 errors; feedback nfets lvt: 7; master inverter nfets lvt: 7; both
  lvt: 0 (11 at 12 mV); both lvt and the inverters x1.5: 0 at 12 mV; both lvt and XIMAN/XIMBN
  lvt W 1.26 alone: 0 at 12 mV (21 at 8 mV), and 0 errors with CK 0.6 ns late at every corner.
- **Kept: lvt master loop.** XFMN1/2 nfet_01v8_lvt W 0.84, XIMAN/XIMBN nfet_01v8_lvt W 1.26,
  XIMAP/XIMBP 1.68. Extracted X: 8 mV tt, 12 mV ss_cold, 8 mV ff_hot (schematic 4 / 5.5 /
  5.5 mV). ff_decision and ff_decision_ck_late: 0 errors at every corner; CK 0.6 ns late with the
  old cell failed, as above. ckskew -0.3, 0.245, 0.4, 0.559 ns at 100 mV: 0 errors at every corner.
  CKD follows CK's fall by 0.18 / 0.27 / 0.14 ns (first layout 0.31 / 0.48 / 0.24), CK2D follows
  CK2 by 0.14 / 0.22 / 0.11 ns (0.22 / 0.34 / 0.17). PC rises 0.21 to 0.46 ns after CK falls and
  lasts 0.33 to 0.66 ns; at ss_cold it ends 0.11 ns before EN rises, and with CK 0.6 ns late it
  overlaps EN by 0.17 ns (CK2B cuts it). Starting at CKB, it clears M only after CKD has closed
  the slave (ff_hot, 8 mV, one bit printed: MBS rises 0.17 ns after CKD's fall, SB moves by at
  most 38 mV). Wiring 220.5 fF (200.4), area 2210.3 um2
  (2033.9), SIGNOFF PASS of signoff/decision_ff.toml in a copy of the tree without the two
  pending rows of the flip-flop (DRC, LVS, spec, fault pair_gates_uncrossed). The flip-flop's
  mean current at 100 mV rose to 225.4 / 178.0 / 318.3 uA (189.8 / 151.9 / 251.9): the larger
  clock inverters and enable gate and the lvt master. rx_prbs: 0 errors of 127 at tt, ss_cold
  and ff_hot, tail_ratio_pct 1.68 / 0.65 / 2.19 % (2.67 / 1.30 / 3.19), supply_power 2.51 mW at tt.
  Left: below X at tt and ff_hot 10 of 40 bits fail, all zeros (at 5.5 mV, tt, M-MB at 3.45 ns
  reads -3.5 mV for zeros and +7 mV for ones: about 1.7 mV of offset at M-MB); not pursued.
- **ck2_inverted patched the schematic only.** With the layout key, the patched copy failed LVS
  (the old patch on a copy of this tree: unmatched nets ck2b and ck2d), and rx_prbs would have
  simulated the unpatched layout. The patch now swaps the two clock
  nets at the switches in both views (in the layout, the drop down the axis starts on CK2B and
  the mirrored pair on CK2D); build "make -B netlists layout". On a patched copy: LVS match,
  rx_prbs at tt 0 errors of 127, 2.51 mW, tail_ratio_pct 637.9.

## Datasheet runs and plots

Figures from `make datasheet_data` (doc/results/datasheet.txt) and the plots of `make plots`
(tools/plots.py).

- **Corner colours merged in the PNG8 plots.** Median-cut reduction to 32 colours drew tt's blue
  in ss_cold's teal in the first ds_noise.png and in the error-ratio plot of the made-up file, so
  two corners could not be told apart; octree reduction with dithering then broke the grid lines
  into dots. Fix: octree reduction with no dithering; each PNG was looked at after the change and
  its three corner colours are distinct.

## Test-mode logic

Figures from `tclsh benches/flow/flow.tcl` (the stock OpenROAD flow on sky130_fd_sc_hd and
benches/flow/sta.tcl on the routed design, one Liberty corner at a time, 5 % derate) and
`tclsh benches/logic_tb.tcl` (Icarus, RTL). The channel model used by logic_tb in these runs was a
stand-in with the fixed ports (td delayed by LATENCY_NS = 0.75 ns, decided at ck), not the
project's model.

- **Error counter as a ripple of half adders.** First flow: the platform's adder map made
  ERRCNT's +1 a chain of 16 sky130_fd_sc_hd__ha_4, 0.29 ns each; setup slack -2.96 ns at
  ss_100C_1v60 (path count[1] to count[13], 7.14 ns). Fix: ADDER_MAP_FILE empty in
  benches/flow/config.mk (ABC's own logic); the checker's error flag registered before the
  counter, and DIN taken into a flop at the checker's input, so no counter path starts at DIN.
- **TD's output budget.** The first SDC asked TD within 1 ns of CKT's edge; the generator's
  set flop alone takes 1.18 ns at the slow corner (slack -0.92 ns). rx_prbs's latency pre-run
  measures from TD's own edges and places CKT to suit, so only a settled TD within the bit
  matters: the budget is now 3 ns after CKT's edge.
- **The slower slow corner.** On one routed design, ss_100C_1v60 gave setup slack +0.29 ns and
  ss_n40C_1v60 -0.54 ns: at 1.60 V the kit's cold slow Liberty is the slower one. The flow
  (SLOW_LIB_FILES) and its timing run now use ss_n40C_1v60, which is also nearest the
  receiver's ss_cold corner (ss, 1.62 V, -40 C).
- **Saturation compare in the increment path.** At ss_n40C_1v60: -0.54 ns, count[7] through a
  nand4, or3_4 (1.13 ns) and or4_4 (1.39 ns) to count[1]: the 16-input "count is 0xFFFF" test
  gated every bit. Fix: a flop, full, set as the count reaches 0xFFFF.
- **Prediction through an XOR3.** Then -0.006 ns: d, sr[6] and sr[5] through an xor3_2
  (0.92 ns) and three more gates to ngood. Fix: the prediction sr[6] ^ sr[5] kept in its own
  flop, so a wrong bit is one XOR2 of two flops; SETUP_SLACK_MARGIN 0.1 ns. Now setup
  +0.066 ns at ss_n40C_1v60 (nload[0] through an or4_2 of 2.0 ns), hold +0.050 ns at
  ff_n40C_1v95, no routing violation, 107 s for the flow and both timing runs.

## Channel model

Figures below are from the model bench (benches/model.tcl: the receiver's schematic cells, the
extracted flip-flop, the channel model in Icarus) run by `signoff sim signoff/wigdec.toml model
--corner C`, or from `tclsh tests/test_model.tcl`.

- **Icarus has no unpacked array parameters.** `parameter real T [0:31] = '{...}` stops iverilog
  13 ("sorry: unpacked array parameters are not supported yet"). Fix: the DAC's 32 measured
  currents are 32 real parameters IDAC_00 .. IDAC_31, read by a case function idac(code).
- **A record that never ended.** The latency record waited with `wait ($realtime > t0)`, which no
  event ever wakes; vvp ran until it was stopped (10 minutes). Fix: a delay of t0 - $realtime;
  the bench's vvp runs end with "done", which the bench requires.
- **Limiting fit short of the limits at ff_hot.** The first DC sweep of the photocurrent (+-40 uA)
  ended at 0.43 of the crossing's slope at ff_hot (Zdc 25.5 kOhm, the post-amplifier limits near
  +-0.9 V), and the fit, which took half the output's full range, stopped the bench. Fix: a
  +-60 uA sweep, and Vlim as the least-squares level of Vlim tanh(Zdc (i - i0) / Vlim) over the
  sweep; the sweep must end below half the crossing's slope.
- **Over the CPU budget.** The first run at tt took 2 min 10 s: 5 ps steps, 60 frequencies with six
  periods to settle in the model's sine sweep (29 s), 32 code records (30 s). Fix: 10 ps steps
  (the biquads are prewarped bilinear transforms, so the step moves no pole), 30 frequencies with
  20 ns and one period to settle, .ac at 20 points a decade: 1 min 29 s at tt with the mismatch
  DNL below, 1 min 37 s at ss_cold.
- **The model bench ran past its 10-minute time-out at ss_cold** in CI (on commit 8bbc1b5), so
  the sensitivity rows had no value there and the run failed. Cause: the bench had grown to 35 to
  41 decks in a row, 22 to 28 on the extracted flip-flop: the 20 offset seeds (about 12 s each)
  and X's search, which walks up from 8 mV through 8 ff_tran runs (about 33 s each) at ss_cold
  since X moved to 100 mV there. `signoff sim signoff/wigdec.toml model --corner C`, three
  corners at once on an idle 8-core machine: 522 / 661 / 552 s at tt / ss_cold / ff_hot (alone,
  ss_cold also passed 10 minutes). Fix: the bench's time-out is 30 minutes; no deck or figure
  changed (8.30 uA pp at ss_cold in that run, as before).
- **Placement from the nominal DNL.** The first figures used the nominal DAC's DNL (0.011 to
  0.015 uA), while L9's placement is 2 Iu + DNL with mismatch; sens_uapp 6.06 / 6.77 / 7.41 uA at
  tt / ss_cold / ff_hot. Fix: the bench runs dac_dc at ten fixed mismatch seeds and takes the
  worst DNL (0.143, 0.166 uA at tt and ss_cold, the worst of make budget's 20 samples too):
  6.19 / 6.92 / 7.52 uA at tt / ss_cold / ff_hot (0.125 uA worst DNL at ff_hot).
- **Planted fault rf_half_length moves the model's figure out of reach.** RF at half its length
  (tests/faults/rf_half_length.patch) on a patched copy: tia_ac zt_dbohm 64.55 / 65.27 / 63.10
  dBOhm at tt / ss_cold / ff_hot (70.63 / 71.50 / 69.21 unpatched), caught by
  tia_transimpedance at every corner. The model bench at tt on that copy: Zdc 30.8 -> 15.3 kOhm,
  sigma at the decision 0.170 -> 0.264 uA, X/2 0.130 -> 0.262 uA, TIA bandwidth 482 -> 623 MHz;
  the tester still keeps code 19 and holds 17 (k = 2 from Iu alone), so the zeros reach only
  Q 4.09 at the worst placement and no Ipp gives Q 6: sens_uapp is not measured and the bench
  exits 1 (the ones alone would need 6.89 uA). Not a design failure; recorded as the fault's
  figure.

## The logic bench, the model and the plots together

- **logic_tb over ten minutes with the channel model.** With model/channel.sv in place of the
  stand-in, logic_tb had not ended after 10 minutes (stopped): Icarus runs the channel at about
  0.1 M steps a second (40 us of channel at 10 ps steps took 35 s), and the channel stepped all
  through the saturation case's 330,000 bits (1.3 ms). Fix: in logic_tb the channel runs at a
  50 ps step (its biquads are prewarped bilinear sections, stable at any step; the bench needs
  its decisions only), and the saturation case runs its own tmode on clocks of its own, 0.2 ns a
  bit (the RTL has no delays): 45 s, failures 0, flip_errors 1 at all 127 positions.
- **The tester counted errors in Tcl, not at the checker's pins.** The model's tester kept codes
  whose record matched the sent bits, not codes with LOCK high (R3). Fix: the model's records
  run tmode's checker and counter on DOUT with a 64-bit preamble, and a code counts as error-free
  only with LOCK 1 and ERRCNT 0 (a locked code with ERRCNT 0 but a Tcl count above 0 stops the
  bench). At ss_cold the window grew from 16-22 to 16-23 (code 23 now locks with no error); the
  centre (19), the held code and sens_uapp stayed the same.
- **The error-ratio plot refused the model's own file.** tools/plots.py read the header
  "# ipp_ua q ber: channel model at tt ..." as the columns ipp_ua, q, "ber:" and stopped. Fix: a
  trailing colon ends a column name; a test with that header and one with swapped names.
- **The ngspice error scan missed ngspice 45's own words.** The scan that rx_prbs, the model
  bench and the crossing runner each kept a copy of used `\b`, which in a Tcl regular expression
  is a backspace, not a word boundary, so a line "Error on line 2 ..." never matched (only the
  exit code caught such a run); and ngspice 45 says "vector X is not available" and "meas tran
  ... failed!", which "no such vector" and "measure.*failed" did not match. Fix: one procedure,
  meas::ngspice, for all three, with `\y` and both phrasings, held by tests on a divider deck (a
  known answer, a missing vector, a failed measure, a deck that does not parse). The logs of the
  last good runs of rx_prbs, the model and the crossings hold none of these lines.

## Measurements: phase margin, crossing test, paired capacitance, per-polarity X, bias ripple

- **meas::phase_margin read from whatever phase the data started at.** It unwrapped from the
  first point and added 180, so a two-pole loop (DC gain 100, poles 1 MHz and 100 MHz, 52.56
  degrees) printed 360 degrees higher read 412.6, and a loop whose phase starts at 180 (positive
  feedback at DC) read near 230 and would pass a row of at least 50. Fix: the lowest frequency's
  phase is moved by whole turns into (-180, 180]; more than 45 degrees from 0 there fails (wrong
  DC sign, or a sweep that starts above the first pole), and so does a margin above 180. Tests:
  the same loop at +360 and -720 reads 52.56, phases from +-180 fail, a leading phase fails, a
  three-pole loop reads -52.7 (not a wrapped positive figure). tia_loop and bias_loop at tt read
  85.911 and 77.928 degrees before and after.
- **crossing-5 needed an earlier build.** tools/crossing.tcl checked a NAME=VALUE override in the
  deck that signoff sim writes, and signoff sim needs build/netlist/tia.spice, so in a fresh clone
  the test failed on the missing netlist, not on the parameter. Fix: the override is checked on
  the bench's deck source (signoff/wigdec.toml's deck) before anything runs, and a command bench
  (no deck) takes none; the test also checks that no run folder was made. tests/run_tests.tcl in
  a fresh clone with no build/: 147 passed, 0 failed.
- **meas::node_path named an inner net by the wrong instance** (xmt.tail for postamp2's TAIL, seen
  by hand on rx_top before any test): the prefix was taken from the levels below the net's cell
  instead of above it. Fix, and tests on a two-level netlist (a gate on a port, an inner net, a
  net that is a port of the top).
- **meas::ripple returned an integer** for a record of integers (4, not 4.0), caught by its own
  known-answer test. Fix: the difference is taken as a double.
- **The VBN ripple is 29 mV pp, not the 72 mV of the review.** rx_prbs at tt (extracted
  flip-flop, schematic cells) reads vbn_ripple_mv 29.08 over the counted bits, 29.05 to 29.08 in
  every 100 ns block after reset (mean 781.7 mV); the review's figure came from scratch decks
  with imitated extraction. Open: the flip-flop's tail on a bias of its own (N3) is to bring it
  below 10 mV pp.

## Decision flip-flop, second pass: clock phase, bias line

- **The master's windows were cut by CK's own edges (lock-up with a moved CK).** The flip-flop
  before this pass (commit f16ad6d, extracted; `signoff sim signoff/decision_ff.toml ff_tran
  --corner C --at amp=0.1 --at ckskew=...`, 40 bits at 100 mV) decided right only over a narrow
  span of CK against CK2:

  | CK skew (ns) | -0.5 | -0.4 | -0.25 | 0 | +0.6 | +0.7 | +0.85 | +1.0 |
  |---|---|---|---|---|---|---|---|---|
  | tt | 19 | 0 | 0 | 0 | 0 | 0 | 0 | 19 |
  | ss_cold | 21 | 21 | 0 | 0 | 0 | 21 | 21 | 21 |
  | ff_hot | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

  At ss_cold every sent zero came out as a one at +0.7 ns and beyond, and at -0.4 ns and before;
  at tt every sent one at -0.5 and +1.0 ns. A CK divided from CK2 lags by 0.25 to 0.56 ns, so at
  ss_cold it had under 0.1 ns to spare. Cause: the master was opened by EN = CK2 and not CKDB and
  cleared by a precharge pulse that started on CK's fall, so each window edge that is not CK2's
  moved with CK: a late CK left the master open into the next CK2 high phase or cleared it after
  CK2 had fallen, an early CK opened it in both CK2 high phases of a frame. No window made from
  CK's level can hold more than about +-0.5 ns of CK2's 2 ns period.
  Fix: the master's windows come from CK2 alone. A phase detector (latches A and B on CK2S, CK2
  four inverters later) samples CK once a CK2 period; latch C carries the selection (SEL) into the
  next CK2 period, held while CK2 is high. The master is precharged while CK2 is low before the
  selected phase (PC = NOR(CK2, PB)), open over the selected CK2 high phase (EN), and held while
  CK2 is low after it (RE = NOR(CK2, not PB)); a retiming latch takes it during RE and holds it
  for 4 ns, so the slave, still on CK, can close anywhere in that span. On the schematic
  (`signoff sim signoff/decision_ff.toml ff_tran --schematic --corner C --at amp=0.1 --at
  ckskew=...`): 0 errors from -0.6 to +1.0 ns at tt, ss_cold and ff_hot, and at 40 % and 60 %
  CK2 duty with CK -0.25, 0 and +0.85 ns; errors only where CK's edge falls on CK2S's rise (-0.8
  and +1.2 ns at tt and ss_cold: 21 of 40), beyond which the other CK2 high phase is selected.
  A precharge of SEL and CK2B alone was not drawn: SEL falls a latch delay after CK2 does, so it
  would have cleared the master for that delay just as RE holds it; PB does not change across
  CK2's fall.
- **The flip-flop's tail kicked the shared bias line.** The tail's gate sat on VBN, which also
  sets postamp2's tail; the tail's drain falls and rises with CK2 and its gate capacitance
  carried that onto the line: ff_tran's VBN (one diode unit and 30 fF) 74.1 / 57.8 / 97.7 mV pp
  at tt / ss_cold / ff_hot, rx_prbs's VBN 29.08 mV pp at tt. Fix: the tail's gate through its own
  filter, res_high_po 4 x 0.35 x 25 um (about 95 kOhm) and a 8 x 8 um MIM (0.134 pF) to VSSA: ff_tran
  5.0 / 3.7 / 7.1 mV pp (schematic), rx_prbs at tt 0.96 mV pp (schematic flip-flop, `signoff sim
  signoff/wigdec.toml rx_prbs --schematic --corner tt`).

## Decision flip-flop layout, third pass: the retiming flip-flop drawn

Met while drawing the flip-flop of xschem/decision_ff.sch (phase detector, retiming latch,
filtered tail gate) in layout/decision_ff.tcl, with the painting helpers moved to
layout/paint.tcl. Figures from `make paircap`, `signoff extract` and `signoff sim
signoff/decision_ff.toml ff_tran --corner C` on the extracted cell, unless said otherwise.

- **The VBN filter's resistor drawn as one snake was 3.8 % short.** The kit generator's snake
  (nx 4, l 25) extracts as one res_high_po of l 96.23 against the schematic's four of 25 in
  series, outside LVS's 1 %. Fix: four straight segments (nx 4) joined on metal1 at alternate
  ends; each extracts at l 25 and the series merge matches.
- **A port label on a generator's metal is not a top-cell shape.** VBN labelled on the
  resistor's own metal1 head: signoff extract "the port VBN has no label on a drawn shape of
  the top cell". Fix: a metal1 pad of the top cell under the label.
- **MIM capacitor against a metal3 strap (capm.11).** A metal3 strap from the VSSA spine onto
  XCF's bottom plate: Magic's "MiM cap spacing to unrelated metal3 < 1.34um", 17 boxes beside
  the strap. Fix: no metal3 near the cap; the bottom plate reaches the spine through the
  generator's own metal4 strip and a metal4 run under the cell, the cap moved so its capm keeps
  1.34 um from the spine.
- **Two clock drops too close once the X tracks were reordered (met4.2).** The ENB drop from the
  clock channel at x = -11.7 ended on a track that now lay below CKB's, so it ran beside CKB's
  mirrored drop at -12.3 for three tracks: 18 boxes. Fix: ENB's drop at -11.2, where it meets
  no other drop's span.
- **A transfer gate's two gates in one slot need an order of tracks that its latch breaks.**
  In the clock block a P and an N gate sharing a metal2 slot need the N gate's net on the lower
  track: TA (N on CK2SB, P on CK2S) asks CK2SB under CK2S, FA and TB the opposite. Fix: FA, TB
  and FC take the P gate to the slot on their left and the N gate to the one on their right,
  half a pitch wider; the LVS matched at the first extraction.
- **Paired nets that would not balance at first.** With MX/MBX, RX/RBX and SBX/SX swapping once
  at the axis (the net that bridges on metal2 against the one that turns on metal3), D1/D2 on the
  same metals and the INP/INN crossing kept, make paircap gave MX/MBX 0.092, INP/INN -0.074,
  D1/D2 -0.023 (D2 with both legs run on to D1's height), OP/ON 0.020 fF and the Miller pair
  M-MBX/MB-MX 1.115/1.156 fF. Cause: the metal2 bridge of each swap couples to both sides' M
  columns, INN's metal2 crossing carries more than INP's metal1 one, and the far ends of ON and
  MB see other neighbours than OP and M. Fix: trims set by make paircap: INP's metal1 crossing
  0.38 um past each gate column, one D2 leg only, ON 0.12 um, MB 0.38 um and RBX 0.3 um past
  their last column, and a 1 um metal2 stub on MBX beside M's column; every pair then within
  0.017 fF and the Miller pair 1.174/1.156 fF (0.019).
- **Clock wiring: VDDD current.** ff_tran at tt, extracted: ff_ua 369.2 uA (front_ua 67.4) on
  the first drawing against 151.3 (59.7) on the schematic; the same deck with every wiring
  capacitor of the extraction set to zero (a scratch copy of the run folder) gave 153.7 uA, so
  the wiring costs about 210 uA. Complementary clocks ran side by side: CK2B and CK2D 5.5 fF,
  RE and REB 4.85 fF, CKB and CKD 5.07 fF. Fix, in part: X tracks 1 um apart, ordered so that
  neighbours switch the same way at CK2's edges, CK2B's drops 1.8 um from the axis (RE-REB 1.99,
  CKB-CKD 3.17, CK2B-CK2D 4.79 fF): 363.3 uA at tt. Open: the clock nets still carry 10 to 21 fF
  each (RE 18.0, REB 20.5, CK2B 20.8, CKB 21.7 fF), most of it in tracks that span the latches.
- **The extracted flip-flop fails at ss_cold (mended in the next section but for 40 % and 60 % CK2 duty).** ff_tran at ss_cold, extracted: 19 of 40
  wrong, every sent one read as 0, at CK -0.25, 0 and +0.85 ns; tt and ff_hot 0 of 40 at all
  three; the schematic 0 of 40 at all three at ss_cold. Cause, from scratch copies of the
  ss_cold run folder with node voltages saved: (1) CK2S rises 0.66 ns after CK2D instead of the
  schematic's 0.27 ns (XDS1 and XDS2, L 0.35, drive 4.1 fF of DS1 and 10.1 fF of CK2S wiring),
  so latch A samples CKB after it has fallen, PB stays at 0, PBF at 1, and RE never rises: R, S
  and Q stay at 0; (2) with the wiring of the phase detector and of the EN, RE and PC gates
  scaled by 0.3 the master still fails: at 3.5 ns M has reached 0.72 V (schematic 0.79 V)
  against its inverters' trip of about 0.75 V, RE rises about 0.25 ns later, and the master
  resolves the wrong way (every sent zero read as 1). The extracted netlist passes at ss_cold
  with every wiring capacitor scaled by 0.25 and fails at 0.5 (15 of 40) and 1. By groups, with
  every other net's wiring at a quarter: the master's and front end's nets alone at full wiring
  (M/MB 7.2, OP/ON 8.7, MX/MBX 5.0 fF; the first cut's drawing, which passed at ss_cold, had
  M/MB 6.7/6.8 fF) give 16 of 40 wrong, the phase detector's alone 19; the clocks' (CK2B, CK2D,
  CKB, CKD), the EN, RE and PC gates' and the retiming and slave latches' alone 0; the phase
  detector's and the master's at a quarter with all else at full, 15. Fix: not found in the
  layout alone, which would need the clock and master wiring cut to about a third; the
  schematic's margins at ss_cold (the CK2S delay, the master's charge within EN, RE's rise) have
  to allow for drawn wiring. At 40 % CK2 duty the extracted cell fails at tt as well (12 of 40,
  every one read as 0; the schematic 0 of 40; ff_hot 0, and 0 at 60 % duty at tt and ff_hot);
  not diagnosed further.

## Decision flip-flop, drawn: the slow corner and CK2's duty

The drawing of the section before decided right at tt and ff_hot and not at ss_cold. Each cause
below was found on a scratch copy of the ss_cold run folder of `signoff sim
signoff/decision_ff.toml ff_tran --corner ss_cold` (extracted, node voltages saved, one device
size or one wire changed at a time in the extracted netlist), then mended in
xschem/decision_ff.sch and layout/decision_ff.tcl together and run again extracted.

- **CK2S came 0.65 ns after CK2D instead of about 0.27 ns.** XDS2 (L 0.35) drove 10 fF of drawn
  wire and four gates; latch A sampled CKB just before its edge and PB never toggled. Fix: XDS2 at
  L 0.15, 1.68/0.84; XDS1 keeps L 0.35 for the delay (CK2S 0.29 ns after CK2D at ss_cold, drawn).
- **PB settled past CK2's fall.** Through latch B and its 16 fF of wire PB changed 0.78 ns after
  CK2S and PBF 0.5 ns later, in the middle of the CK2 low phase, so RE and PC (gated by PBF and PB)
  overlapped. Fix: latch D, transparent while CK2 is high, carries SEL through the low phase that
  follows (HB); RE = NOR(CK2, HB). PB now only has to settle before CK2's next rise (latch C).
- **RE rose in 0.6 ns.** NOR with W 1.68 series pfets into 18 fF. Fix: W 3.36.
- **The retiming latch and the slave ran their cross-held nets across the whole row** (drawn as
  mirror images: RX/RBX 10.2 fF, SX/SBX 13.5 fF each); R reached the slave 0.5 ns late and Q 1.3
  ns after the schematic's. Fix: both latches gathered left of the master, each latch's halves side
  by side (RX 5.6, RBX 6.0, SX and SBX 3.5 fF; MS, from the master's right half, now crosses: 6.1
  fF). They decide nothing (the master has regenerated), so they are not drawn as mirror images.
- **The master regenerated in 0.6 to 0.8 ns.** Precharged to VSSA, M and MB rose through the
  input gates only to 0.6 to 0.75 V by EN's end, under its inverters' switching point, and the loop
  through the feedback gates first had to lift both. Fix: PC = NOR(RE, EN) joins M to MB through
  XPC1 and XPC2 (lvt, W 1.26, middle node EQ) from RE's end to EN's start, so each decision starts
  near VDD/2. At W 0.84 the pair left about 50 mV of the last decision on M and MB (ones after a
  zero decided with +130 mV at EN's end, zeros after a zero with -255 mV).
- **MS and MBS settled too late for RE's end.** Fix: XIBA/XIBB 1.68/0.84 (a second pfet column).
- **Q one inverter too late.** Fix: Q = not SB and QB = not S (was not SBX, not SX); slave input
  gates W 0.84.
- Tried and not kept: each master inverter's input joined to its own output while PC (auto-zero
  to its switching point): it regenerated no faster (0.8 ns), 6 of 40 wrong at ss_cold; the
  master inverters' lvt nfets doubled to 2.52: the pfets then could not pull the rising node up,
  8 of 40 wrong (drawn), 12 of 40 at 60 % duty (scratch netlist).

After these (commit 491f317, `signoff sim signoff/decision_ff.toml ff_tran --corner C --at
amp=0.1 --at ckskew=S --at duty=D`, extracted): ff_decision, CK 0.25 ns early, 0.6 ns late and
0.85 ns late decide right at tt, ss_cold and ff_hot; the CK2 duty rows at tt and ff_hot. Power went
up: ff_uw 739 / 465 / 1312 uW at tt / ss_cold / ff_hot (406 / 288 / 630 before this pass):
the clock wires (CK2B 26.7, CK2D 24.3, REB 20.5, CKB 18.7, RE 17.7 fF) and the equalised master,
whose inverters conduct while their inputs sit near VDD/2.

- **CK2 duty 40 % and 60 % at ss_cold (60 % open, its row pending; 40 % on the edge).** With CK2 high for 1.2 ns the master's
  hold window (RE) is 0.8 ns and CK2 falls 0.1 ns later; the master at ss_cold, drawn, takes about
  0.6 ns to regenerate, the retiming latch and the slave another 0.9 ns, and zeros after a one miss
  RE's end or reach Q after the bench reads it (5.5 ns into the frame). At 40 % the evaluation
  window is 0.8 ns and M starts closer to its switching point. Attempts (ff_tran, ss_cold,
  extracted, CK on time, errors of 40 at 40 % / 60 %):
  1. M equalised to MB (W 0.84), PC from RE and EN, retiming latch and slave gathered: 10 / 13.
  2. XIBA/XIBB doubled, equalising gates W 1.26: 4 / 9.
  3. Q from SB and QB from S, slave input gates W 0.84: 1 / 9; 2 / 9 after make paircap's trims
     (commit 491f317, the design as committed). In `signoff run signoff/decision_ff.toml` the
     40 % row decided all 40 right at ss_cold; the same run.sp run by ngspice alone read 2 of
     40 wrong: the case sits on the edge of the solver's rounding.
  What is left is the master's regeneration time at ss_cold with its drawn wire (M and MB 8.3 fF,
  MX and MBX 5.0 fF): a clocked cross-coupled pair on M and MB, or a master drawn more compactly,
  would be the next step. Schematic: 0 of 40 at all three corners.

- **X at ss_cold, drawn: 100 mV (open).** `make ff_x` at commit 491f317: X 6.75 / 100 / 5.5 mV
  extracted at tt / ss_cold / ff_hot, 5.5 mV on the schematic at ss_cold; ff_offset at ss_cold
  (20 seeds) gives trip points after a 0 higher than after a 1 by 42.5 to 89.6 mV. Cause, from a
  scratch copy at 35 mV: over EN, OP-ON reaches -150 to +170 mV but M-MB only a tenth of it, and
  its sign follows the last decisions: at ss_cold the input gates (W 0.42) pass M's level near
  VDD/2 with little overdrive, and M sits where its inverters' gain, and so their Miller load, is
  largest. Tried on scratch netlists of the drawn cell (amplitude steps 100 / 50 / 25 / 12 / 8 mV,
  errors of 40): input gates twice and three times as wide: 0 / 12 / 13 / 19 / 19 and 1 / 12 /
  15 / 19 / 20; M precharged to VSSA as before (W 0.42): 19 to 21 at every step, with the master's
  inverter nfets doubled 11 / 21 / ..., with both and wider input gates 2 / 21 / ...; EN and RE
  from CK2D, so that the master samples on into the front end's hold: 7 / 15 / 16 / 19 / 20; the
  equaliser at W 0.84 and at W 1.26, with the isolating inverters single: 0 / 12 / 21 and 0 / 12
  / 17. What would mend it: a master whose sampling node is not the regenerating inverters' input
  (a preamplifier or a separate sampling capacitor), or a compact drawing of M and MB.

## The flip-flop's own offset and the error ratio's floor

- **The error ratio stopped falling at about 5.8e-13 at tt and 1.4e-11 at ff_hot** (model,
  schematic cells and extracted flip-flop: `make model` before this change, doc/results/model.txt
  at commit f16ad6d; Q 7.11 and 6.66 at 16 uA, the same from 7 uA up). Cause, from the model's
  equations: with the code held, the zeros' level stays at no light, so their Q,
  (threshold - placement - X/2) / sigma, has no Ipp in it; only the ones' Q rises. At k = 2 the
  threshold is the leg's mean less 4 Iu (3.19 uA tt, 3.84 uA ff_hot), and the placement swept
  below it was the full 2 Iu + DNL (1.85 and 2.22 uA), because the tester kept the lower of two
  middle codes: (3.84 - 2.22 - 0.16) / 0.215 = 6.8 at ff_hot. Taking k = 1 there instead would
  have kept the floor but cost the stretch (about 9.6 uA pp). Fix, in the tester: the window's
  end codes lie within one step inside its ends, so their midpoint lies within Iu of the leg's
  mean, and an even window puts the two middle codes half a step either side of it; keeping the
  higher one bounds the held threshold to -(Iu + DNL) .. +(2 Iu + DNL) of its ideal place
  (tester::placement), so the zeros lose at most Iu + DNL and the ones, which set the
  sensitivity, still 2 Iu + DNL. tester::choose_k now also refuses a k whose zeros' Q at the
  lowest placement is under 7.035 (1e-12). After (`make model`, same views, with the flip-flop's
  worst offset in the model): Q at the leg's 16 Iu 12.14 / 23.36 / 11.54 at tt / ss_cold /
  ff_hot (error ratio 3e-34 or less), held by the new row error_ratio_floor (Q at least 7.035);
  sens_uapp unchanged, 6.19 / 6.92 / 7.52 uA pp.
- **The flip-flop's offset is twice the estimate for its input pair.** ff_offset (extracted, 20
  fixed seeds, `signoff sim signoff/decision_ff.toml ff_offset --corner C --samples 20`): sigma
  14.4 / 19.3 / 15.1 mV at tt / ss_cold / ff_hot, from -34.2 to 22.4, -36.8 to 36.1 and -35.4 to
  21.8 mV, against about 7.5 mV from Pelgrom for the 3/0.15 um pair alone; the cross-coupled
  0.42/0.5 um PMOS pair, the loads and the drain switches add to it. Not a failure of a row: the
  tester's centring on the checker cancels it within one step (model bench: the held threshold
  with the worst seed's offset, -1.11 / +1.16 / -1.39 uA at IN, lies -0.04 / +0.55 / -0.17 uA
  from its ideal place, and the sensitivity moves by under 1e-5 uA at each corner). It does use
  trim range: the window of error-free codes moved by one code (centre 20 for 19 at tt and
  ff_hot). At ss_cold the same seed read up to 3.5 mV apart in the model's netlist and in the
  flip-flop's own (sample 15: 18.5 and 15.0 mV): inside X/2 (6 mV there) the decision follows
  the solver's steps, so ff_offset resolves the offset to about X/4, not to its 0.125 mV step.
- **ff_offset's first input check fired on settled data.** It compared the input with the test
  level at 0.45 ns of the frame, where the Thevenin feed (about 5.8 kOhm with postamp2's MIM, the
  wire and the pair: tau about 0.19 ns) still carried 10.6 mV of the previous 150 mV frame. Fix:
  the check reads at 2.45 ns, before the master's evaluation window, where the level has settled.
- **A behavioural flip-flop of XSPICE gates decided nothing on the second trial** of one
  ngspice session (alter, then tran again), so the first cut of tests/test_ff_offset.tcl failed
  on the stand-in, not on the bench. Fix: the stand-in is a switch-and-capacitor master and slave.
- **fit::refer_vos divided integers** (10 mV / 650 mV read 0), caught by its own known-answer
  test (refer-1) before any run used it. Fix: its inputs are taken as doubles.
