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
     rose from 85.5 to 98.4 uA at tt (the gate and the precharge, on VDDD).
