Design review
=============

Before any circuit was built, the plan's cases were worked by hand arithmetic and the kit's
model files, and each fault found (R1 to R8) was fixed in the plan. A second reading of the plan
and the specification, with no simulation, added four cases (S1 to S4). This table keeps each
case, its severity, the fix, and the test or run that covers it in this project, or the reason
that it is still open. Figures are from the schematic netlists; "signoff run" is
``signoff run signoff/wigdec.toml`` (all rows, three corners), "make postamp_ac" the recorded
post-amplifier run in doc/results/postamp_ac.txt.

.. list-table::
   :header-rows: 1
   :widths: 5 12 30 25 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - R1
     - blocks the technique
     - The test pattern was launched on the clock that closes the master latch, so the data
       crossings (latency about 1.35 ns) fell inside the flip-flop's evaluation window and its
       tail conducted across transitions.
     - The test logic has its own clock CKT. A pre-run measures the latency L from TD to the
       crossing at the flip-flop input and sets CKT's delay so that crossings arrive at the
       centres of CK2's low phases.
     - rx_prbs prints l_ns, ckt_delay_ns, xoff_ns (mean crossing offset from the low-phase
       centre) and tail_ratio_pct; the own row clock_current_control (at most 5 %, every
       corner) judges it, and the planted fault ck2_inverted shows that the row catches an
       inverted CK2 that every other row passes (S3). Waveform plot: doc/img/ds_eye_tt.png in
       doc/datasheet.md (make plots from rx_prbs at tt, extracted flip-flop): the eye, CK2 and
       the front end's current on one time axis.
   * - R2
     - blocks the PRBS rows
     - A trim by .op before the test leg was enabled nulled only the offset; with the leg on,
       IN carried 0 or 15 uA and the threshold sat next to the 0 level.
     - The code is chosen at the leg's two levels: the one whose two post-amplifier levels are
       most nearly symmetric about zero.
     - rx_prbs prints code, pa_off_mv and pa_on_mv; meas::choose_code has tcltest cases in
       tests/test_meas.tcl (known answer, both orders, garbled and missing input).
   * - R3
     - blocks logic_single_flip and the tester
     - A checker seeded from its first seven samples seeds on stale bits; seven zeros lock the
       LFSR onto a dead state that reads error-free.
     - Refuse an all-zero seed, lock after 32 correct predictions, count only while locked,
       and keep codes only with LOCK high. The plan's "seven zeros count as an error" rule is
       dropped (S4).
     - logic_tb (RTL around the channel model): a clean record at added latencies of 0 to 3
       cycles locks at bit 47 with 0 errors; each of the 127 single flips counts 1 (row
       logic_single_flip); stuck-at-0 and stuck-at-1 from reset never lock; stuck after LOCK
       counts exactly 8 and unlocks; a bit error in the seed load relocks in 38 to 44 bits;
       saturation at 0xFFFF; a reference of the rules compared at every CK edge (logic_bench,
       0 failures). The planted fault checker_self_sync (3 per flip) fails logic_single_flip.
       The model's tester keeps a code only with the checker locked and ERRCNT 0
       (benches/model.tcl, tester::window's LOCK column, tests/test_model.tcl tester-8).
   * - R4
     - costs margin (ISI)
     - A gain of 3.5 a stage at a 0.6 Vpp limit needed gm/Id near the weak-inversion ceiling,
       wide devices and 200 to 380 MHz a stage.
     - Per stage gm/Id at most 15, Itail x RL about 0.4 V, gain about 3, at least 700 MHz with
       the next stage's load.
     - make postamp_ac prints per stage gain, bandwidth, input-device gm/Id, tail current and
       the tail's Vds against Vdsat at all corners: gm/Id 14.5 and 14.0 at ss_cold, gain 18.1
       to 19.1 dB, 1.9 to 2.1 GHz before the band limit of L8. The first cut missed gm/Id at ss_cold (18.9) with postamp1's
       tail in triode, because the plan's TIA trip point leaves too little headroom; see
       doc/failures.md for the attempts and the fix. Itail x RL misses its 0.4 V at tt and
       ff_hot (signoff/pending: review:R4:itail_rl). postamp1's tail, once in triode at ss, res
       low, -40 C, is saturated there since a 16-unit VBNL diode and a 160-unit tail (make
       crossings: Vds 0.074 V, Vdsat 0.054 V); the post-amplifier is now band-limited (L8):
       make postamp_ac 18.5 to 19.1 dB, 503 to 799 MHz.
   * - R5
     - blocks trim_range
     - At ss_cold an Iu 25 % low gave a range under 20 uA, and the test-amplitude row capped Iu
       from above: the real window was 1.72 : 1.
     - Test leg of 16 units; Iu held within 0.70 to 1.16 uA.
     - trim_range and prbs_test_amplitude rows at all corners (signoff run); Iu printed by
       bias_start: 0.850, 0.731 and 1.042 uA at tt, ss_cold and ff_hot. The crossings missed the
       window (1.21 uA at ss, res low, -40 C; 0.69 uA at ff, res high, 125 C, 1.62 V) until the
       bias cell took an lvt share, a wider RC, a larger PTAT share and an L 2 mirror (four
       attempts in doc/failures.md): make crossings 0.703 to 1.043 uA at all five.
   * - R6
     - can block bias_startup and hide it
     - The PTAT and CTAT loops behind Iu had no start-up, and a check against .op values can
       pass at Iu = 0.
     - Every self-biased loop has a start-up or hangs from the started beta-multiplier; Iu and
       VBN are judged in absolute windows after 1 us and 100 us ramps.
     - bias_startup row at all corners (signoff run). No planted fault cuts a start-up: the
       circuit fault that moves a model figure is rf_half_length (the TIA's RF at half length:
       tia_transimpedance 63.1 to 65.3 dBOhm, and the model finds no Ipp with Q 6).
   * - R7
     - costs margin
     - The transimpedance was taken three ways in the budget lines.
     - One Zt per corner, Zt = (A RF - Rout)/(1 + A); RF about 4 kOhm.
     - tia_transimpedance at all corners (signoff run): 69.2 to 71.5 dBOhm. make crossings:
       69.1 dBOhm and 588 MHz at ff, res low, -40 C; 68.7 dBOhm at ss, res low, -40 C.
   * - R8
     - no fault
     - A trim search by alterparam and reset might draw new mismatch per code.
     - signoff keeps a sample's mismatch across alterparam and reset; rx_trim changes codes
       with alter on the code sources, with no re-parse.
     - rx_trim prints off15_ua and off16_ua, the offset at two codes one step apart, with
       step_ua, in every sample.
   * - S1
     - blocks sensitivity
     - A trim made with the test leg switching 0 to 16 Iu also cancels the leg's mean, so the
       threshold sits near 8 Iu (9.3 uA at Iu = 1.16 uA). With the leg off and light of 0 to
       12 uA the 1 level is only 2.7 uA above it, short of the 6 sigma margin; a model that
       assumes a centred threshold passes the row anyway.
     - After trimming, lower the code by one (threshold near 6 Iu), hold that code, and measure
       the sensitivity with a 0-to-Ipp photocurrent and the test leg off.
     - The model's tester (model/tester.tcl on model/channel.sv, bench model): centre code 19
       at every corner (windows 16-22, 16-23, 16-22), held 17 / 18 / 17 with k = 2 / 1 / 2
       (threshold nearest half of 8 uA); sensitivity with the leg off and a 0-to-Ipp
       photocurrent: 6.19 / 6.92 / 7.52 uA pp at tt / ss_cold / ff_hot (signoff run, model).
       rx_prbs on transistors chooses code 19 at all corners with the leg on: (2 x 19 - 31) Iu
       = 7 Iu net from IN, near the leg's mean of 8 Iu, as this case says.
   * - S2
     - blocks the tester
     - Reset holds TD, and so DOUT, at 1; the checker seeds on held ones and runs ahead of the
       data, and no rule reloads it while LOCK is low, so it never locks.
     - While LOCK is low, any wrong prediction restarts the seven-bit load; 32 consecutive
       correct predictions lock; a 64-bit preamble; rx_prbs fails unless LOCK is high and
       ERRCNT is 0 once the checker exists.
     - rx_prbs runs tmode (generator, checker and counter) in d_cosim with a 64-bit preamble;
       the project's rows prbs_checker_lock and prbs_checker_errcnt read LOCK 1 and ERRCNT 0 at
       every corner beside the Tcl count (0 errors of 127). logic_tb: relock 38 to 46 bits
       after a loss.
   * - S3
     - hides a broken technique
     - With one CK2 inversion too many the tail conducts across every crossing, yet the
       decision is right, errors are 0 and the mean current is unchanged: every row passed.
     - The tail-charge figure became the project's row clock_current_control: front-end
       charge within +-0.25 ns of the crossings over its charge in the evaluation windows, at
       most 5 %, every corner. The flip-flop's clocked front end has its own supply pin, so
       the figure reads the tail and not the latches.
     - signoff run: clock_current_control met at all corners. The planted fault ck2_inverted
       (tests/faults/ck2_inverted.patch, the two clock nets swapped at the switches in both the
       schematic and the layout, so the patched copy stays LVS-clean) on a patched copy at tt,
       extracted flip-flop: 0 errors, 2.51 mW and tail_ratio_pct 638; only this row fails, in
       every signoff run.
   * - S4
     - miscounts errors
     - PRBS7 holds one run of six zeros; flipping the 1 before it makes seven zeros, which the
       seven-zeros rule counts as a second error; flipping the 1 after it fires the rule six
       times.
     - Drop the seven-zeros rule: the all-zero seed is refused already, and the running LFSR
       counts a stuck-at-0 input. logic_tb flips each of the 127 positions in turn.
     - rtl/prbs7_check.sv has no seven-zeros rule; logic_tb: flip_errors 1 at each of the 127
       positions, and stuck-at-0 from reset never locks.

Review of the first cut (L1 to L10)
-----------------------------------

The first cut was read whole and run (CI in a clean clone, rx_trim with 20 samples at ff_hot,
the flip-flop rendered and its eye plotted at three corners), and a reader with no part in it ran
scratch decks on the schematic netlists. The findings, their fixes and what covers them now.
"make crossings", "make budget", "make ff_x" and "make postamp_ac" are recorded runs in
doc/results/; "signoff run" is the run of both configurations in signoff/.

.. list-table::
   :header-rows: 1
   :widths: 5 12 30 25 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - L1
     - blocks the leaf views
     - The seven leaf schematics were typed out from device lists as a grid with a label on
       every pin and no wire; the flip-flop could not be read.
     - Each leaf is drawn in xschem as a circuit (devices placed by function, wires, size
       reasons beside the devices, repeated units as instance arrays) and is its own source;
       the device lists and their writer are gone.
     - Before any circuit changed, netgen found each drawn netlist equal to the typed-out one
       (devices, nets, sizes; all seven), and a tree with the seven drawn schematics and no
       other change gave the typed-out tree's figures at tt to the last digit: rx_prbs code 19,
       0 errors of 127, tail_ratio_pct 0.454, 2.274 mW; tia_ac 70.625 dBOhm, 479.75 MHz
       (tia_loop, bias_start, dac_dc, postamp_ac, rx_trim and ff_tran were compared as each
       cell was drawn). make sch_png draws doc/img/decision_ff_sch.png.
   * - L2
     - costs margin
     - The test amplitude was read at the leg's supply pin, which includes its cascode
       follower, and Iu at a crossing would take 16 Iu near 20 uA.
     - dac_dc reads the leg's current into a node held at the TIA trip point measured in the
       same run; Iu's crossing miss closed at its cause (L3, R5 below).
     - dac_dc: leg_on_ua 13.4 to 16.1 uA over the lock corners and the five crossings (make
       crossings); rx_prbs's test_pp_ua (an upper bound) 12.6 / 15.7 / 19.1 uA, at most 20.
   * - L3
     - hides a crossing miss
     - The flip-flop, DAC and test leg had never seen the crossings.
     - make crossings runs bias_start, bias_loop, dac_dc, postamp_ac and ff_tran (the
       flip-flop alone, with postamp2's common mode and tail from postamp_ac at that crossing)
       at the same five crossings, beside tia_ac and tia_loop.
     - doc/results/crossings.txt: Iu 0.703 to 1.043 uA, every start-up 1, CTAT loop 73.7 to
       76.4 deg, DAC full scale at least 21.8 uA, ff_tran 0 errors of 40 at 100 mV at all five
       (schematic flip-flop).
   * - L4
     - can hide an oscillation
     - The bias cell's CTAT core (Vgs/R loop closed by a follower) had no stability bench.
       Measured once built: 31 to 33 deg.
     - A 57 fF kit MIM from the core's high-impedance node D to VSSA.
     - bias_loop (Tian double injection at the follower's gate on bias_brk, written from the
       cell's own netlist and checked against it), own row ctat_loop_phase_margin at least
       45 deg: 77.9 / 80.4 / 74.8 deg; bias_startup still met.
   * - L5
     - blocks mismatch at every corner
     - offset_residual ran its 20 samples at tt alone.
     - The locked row lists all three corners (60 samples).
     - signoff run: worst residual 1.04 uA (ff_hot, sample 5) of 60, limit 1.5; offset
       before trim -4.9 to 7.3 uA.
   * - L6
     - blocks the drawn-core row
     - A bench of the flip-flop with postamp2 cannot be signed off until postamp2 is drawn.
     - signoff/decision_ff.toml holds the flip-flop alone, fed through postamp2's own kit load
       resistor at postamp2's output common mode, with its band-limit capacitor and the wire;
       rx_prbs carries the chain with the extracted flip-flop (layout key in
       signoff/wigdec.toml).
     - signoff run signoff/decision_ff.toml: SIGNOFF PASS (DRC 0 in the kit's KLayout deck and
       Magic's rules, LVS match, wiring 220.5 fF, 2210 um2); ff_decision 0 errors of 40 at
       100 mV at tt, ss_cold and ff_hot on the extracted cell; signoff run
       signoff/wigdec.toml: rx_prbs with the extracted flip-flop 0 errors of 127 at all three.
   * - L7
     - blocks the drawn-core row
     - ss_cold, 100 mV pp: 12 errors of 40 once +2 fF sat on OP/ON and +1 fF on M/MB, because
       the master opened at 1.5 ns while the front end idled and wrote its old decision back.
     - The master is transparent over the second evaluation window only (EN = CK2 and not CK)
       and precharged low before it, with lvt input gates; the review of that change (M1 to
       M3 below) moved the precharge to a one-shot from CK's falling edge and widened the
       master's inverters.
     - ff_tran prints v(OP,ON) and v(M,MB) at 1.7 and 3.45 ns of the frame. Extracted: 0
       errors at 100 mV at every corner; X (make ff_x) 8 / 12 / 8 mV at tt / ss_cold /
       ff_hot, 18 mV at ss_cold with +2/+1 fF more; schematic 4 / 5.5 / 5.5 mV. rx_prbs with
       the extracted flip-flop: clock_current_control 1.68 / 0.65 / 2.19 %.
   * - L8
     - costs sensitivity
     - The noise at the decision, postamp2's output noise over its whole band, is 2 to 2.9
       times irn_ua (200 MHz).
     - rx_noise prints sigma_ua (1 kHz to 10 GHz over the DC transimpedance) beside irn_ua; a
       band-limit capacitor (kit MIM, 9.5 fF) across each post-amplifier stage's outputs.
     - rx_noise: sigma_ua 0.17 / 0.14 / 0.22 uA (0.26 / 0.23 / 0.30 before the band limit),
       irn_ua 0.087 / 0.076 / 0.111; rx_prbs still 0 errors at every corner. The model's noise
       is sigma_ua; tests/test_model.tcl: doubling sigma moves sens_uapp by 1.02 uA (6 x 0.17).
   * - L9
     - costs sensitivity
     - The tester's window centre is quantised twice, so the offset can sit up to 2 Iu + DNL
       off.
     - The budget's placement term is 2 Iu + DNL (DNL the worst of 20 mismatch samples).
     - make budget; the model bench sweeps the threshold over +-(2 Iu + DNL) (DNL the worst of
       10 mismatch seeds: 1.85 / 1.63 / 2.22 uA); tests/test_model.tcl holds tester::centre to
       L9's six-code case (keeps the code at 6.364 uA) and its mirror (7.864 uA).
   * - L10
     - can miss the sensitivity limit
     - Threshold 6 Iu + placement + 6 sigma + ISI + X/2 came to 10 to 11.5 uA at the corners
       and above 12 at the ss, res-low crossing.
     - Each term measured per case (make budget); Iu held within 0.70 to 1.06 uA (it was
       0.69 to 1.27 over the crossings); sigma lowered by the band limit; the flip-flop's X
       lowered (L7, M2); the tester's k chosen per case as the least Ipp that keeps the zeros'
       margin (k = 2 at every case here).
     - make budget (chain terms on the schematic netlists, X of the extracted flip-flop): Ipp
       6.42 / 5.67 / 7.87 uA at tt / ss_cold / ff_hot, 7.83 and 5.37 uA at the two crossings,
       k = 2 at each; worst 7.87 uA (ff_hot), under the 12 uA limit and the 8 uA stretch, with
       zeros' margins of 0.14 to 0.51 uA. The model (bench model, signoff run) measures and
       prints each term per corner: sens_uapp 6.19 / 6.92 / 7.52 uA pp, worst 7.52 at ff_hot,
       under the limit and the stretch; k = 2 / 1 / 2. Sigma is from .noise of one static state
       and X has no noise or mismatch.

Review of the flip-flop's master timing (M1 to M3)
--------------------------------------------------

The L7 fix changed the flip-flop's timing (master transparent over the second evaluation window
only, precharged low before it), so a reader with no part in it worked cases through the changed
cell from the specification, the plan and the cell alone, with scratch decks on its schematic
netlist at the three corners (added capacitors standing in for the layout; no noise). Cases
that held: 0 errors at 100 mV with +2/+1, +5/+3 and +10/+5 fF on OP/ON and M/MB; PRBS7 over 127
bits at 10 mV; data 0.3 to 0.6 ns off its place; CK early by up to 0.5 ns; no DC path and no
front-end current while CK2 is low; the planted fault ck2_inverted caught by the tail-charge row
alone (ff_tran 410 to 487 %, rx_prbs at ss_cold 933 %, 0 errors); power-up from a 20 ns and a
1 us ramp; input offset from three mismatch seeds at ss_cold no worse than the first cut's. Not
worked: noise, supply bounce, the crossings, mismatch beyond three seeds.

.. list-table::
   :header-rows: 1
   :widths: 5 12 30 25 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - M1
     - loses the data with a divided CK
     - PC = NOR(CK, CKD, CK2D) precharged the master after EN closed and before a late CK
       rose: errors from CK 160-180 ps late at ff_hot, 200-250 ps at tt, 300-400 ps at
       ss_cold; a CK divided from CK2 by a kit flip-flop lags by 245 to 559 ps and gave 19 to
       22 errors of 41 at every corner (the first cut: 0); a CK2 duty cycle of 40 % the same.
     - PC is a pulse from CK's fall (CKB), ended by CKD two L 0.35 inverters later and allowed
       only while CK2 is low (CK2B), so it never waits for CK's rise.
     - Own row ff_decision_ck_late (signoff/decision_ff.toml: CK 0.6 ns late, 100 mV, every
       corner, extracted): 21 errors at ss_cold and ff_hot on the cell before the fix, 0 at all
       three after; also 0 at -0.3, 0.245, 0.4 and 0.559 ns.
   * - M2
     - costs margin
     - At ss_cold the master reached only 21 to 47 % of OP-ON by 3.45 ns after the precharge,
       and its minimum inverters regenerated slowly: X was a clock-to-Q limit on a cliff
       (errors at 8 mV with +3/+2 fF, at 25 mV with +5/+3 fF); extracted, X was 100 mV at
       ss_cold.
     - The master's feedback nfets lvt W 0.84, its inverter nfets lvt W 1.26 with pfets 1.68;
       the clock inverters 1.68 / 3.36 so that CKD follows CK by 0.27 ns at ss_cold extracted
       (0.48 before); the clocks relaid as mirrored drops.
     - make ff_x: X extracted 8 / 12 / 8 mV at tt / ss_cold / ff_hot (25 / 100 / 25 mV
       before), schematic 4 / 5.5 / 5.5 mV; ff_decision 0 errors at every corner extracted.
   * - M3
     - no fault
     - EN and PC overlapped by 44 to 84 ps at 2.5 ns, pulling OP/ON down while the loads were
       on.
     - Gone with M1's pulse, which ends well before CK2 rises at nominal timing; with CK 0.6 ns
       late at ss_cold, CK2B cuts the pulse 0.17 ns into EN.
     - ff_decision_ck_late; ff_decision.

Review of the flip-flop's second pass (N1 to N9)
------------------------------------------------

The findings N1 to N9 on the drawn flip-flop and its benches, each with the change made and the
test or run that covers it. Runs named here were made at commit 491f317 or later on the same
cell: ``signoff sim signoff/decision_ff.toml ff_tran --corner C --at amp=0.1 --at ckskew=S --at
duty=D`` (extracted unless said), ``make ff_x``, ``make paircap``, ``signoff sim
signoff/decision_ff.toml ff_offset --corner C --samples 20`` and ``signoff sim
signoff/wigdec.toml rx_prbs --corner C``.

.. list-table::
   :header-rows: 1
   :widths: 5 12 30 25 28

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - N1
     - locks up in use
     - With CK moved against CK2 the old cell (commit f16ad6d, extracted) failed at -0.5 and
       +1.0 ns at tt (19 of 40) and at -0.5, -0.4, +0.7, +0.85, +1.0 ns at ss_cold (21 of 40).
     - The master's windows come from CK2 alone: a phase detector samples CK once a CK2 period
       (latches A, B), latch C selects the CK2 high phase (EN), latch D holds the selection
       through the low phase after it (RE); a retiming latch holds the decision for the slave
       on CK. Drawn and sized for its wire (doc/failures.md).
     - Rows ff_decision_ck_025_early, ff_decision_ck_late (0.6 ns), ff_decision_ck_085_late:
       0 errors at tt, ss_cold and ff_hot, extracted. Widest span with 0 errors at 50 % duty,
       extracted: ss_cold -0.4 to +1.0 ns, ff_hot -1.0 to +1.4 ns and beyond, tt -0.6 to +1.1
       ns (datasheet section 7).
   * - N2
     - costs X and power
     - M/MB 6.71/6.82 fF, Miller pair 0.89/1.06 fF, D1/D2 4.67/4.51 fF; X doubled.
     - MX/MBX swap once at the axis, D1/D2 on the same metals, trims set by make paircap; the
       retiming latch and the slave moved off the axis.
     - make paircap (tools/paircap.tcl, tests/test_paircap.tcl): M/MB 0.018, MX/MBX 0.006,
       OP/ON 0.012, D1/D2 0.003, INP/INN 0.001 fF, Miller pair 0.019 fF. make ff_x prints a1
       and a0 apart (tools/ff_x.tcl): extracted X 6.75 / 100 / 5.5 mV at tt / ss_cold / ff_hot
       (schematic 4 / 8 / 4 mV). The 1.5 times aim is met at ff_hot (1.4), not at tt (1.7) or
       ss_cold (12.5): unmet, doc/failures.md. Clock wiring is not shorter (CK2B 26.7 fF): W went up.
   * - N3
     - disturbs the bias
     - The tail's gate on VBN kicked it 72 mV pp at tt.
     - XMT's gate through RF1-RF4 (res_high_po, about 95 kOhm) and CF (MIM 0.134 pF).
     - Row vbn_ripple (signoff/wigdec.toml, at most 10 mV pp, every corner): ff_tran 4.8 / 3.5
       / 6.9 mV pp extracted; rx_prbs in the README.
   * - N4
     - hides an offset
     - The flip-flop's own offset was in no figure.
     - benches/ff_offset.sp (two bisections, 20 fixed seeds); the model takes the worst seed at
       its decision (VOS_MV); the tester keeps the higher of two middle codes.
     - Row ff_input_offset (reported, 20 samples, every corner); tests/test_ff_offset.tcl;
       tests/test_model.tcl (the tester's centring cancels a given offset).
   * - N5
     - hidden path
     - Clock and latch return current on the pair's VSSA spines; 40/60 % duty not run.
     - The clocks' and latches' VSSA on a metal4 spine of its own to the VSSA pin.
     - Rows ff_decision_ck2_duty_40/60: 0 errors at tt and ff_hot, extracted; at ss_cold 0 (on
       the edge) and 9 of 40, the 60 % row pending after three attempts (signoff/pending,
       doc/failures.md).
   * - N6
     - thin at high power
     - The error ratio stopped falling at about 1e-12 (tt) and 1e-10.5 (ff_hot).
     - The tester keeps the higher middle code and refuses a k whose zeros' Q is under 7.035.
     - Row error_ratio_floor (signoff/wigdec.toml); tests/test_model.tcl.
   * - N7
     - test order
     - crossing-5 failed in a fresh clone (no build/netlist/tia.spice yet).
     - The override is checked on the bench's deck source.
     - tests/test_tools.tcl (crossing-5), run by .ci/run in a fresh clone.
   * - N8
     - a check that cannot fail
     - meas::phase_margin read 412.6 deg for a phase printed 360 deg high and would pass a
       loop with positive feedback at DC.
     - The low-frequency phase is brought into (-180, 180] deg first; a loop whose phase there
       is not near 0 deg, or a margin above 180 deg, fails.
     - tests/test_meas.tcl (wrapped phase, positive-feedback loop).
   * - N9
     - misleads users
     - Datasheet: DOUT updated just after CK's rise; at ss_cold (CK early, 40 % duty) it may
       change until CK falls.
     - Sections 2 and 5, tmode.sdc's comment: valid at CK's next rise.
     - Wording only; no test.
