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
       inverted CK2 that every other row passes (S3). Waveform plot for the datasheet: not
       made yet (signoff/pending: datasheet).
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
     - Not built yet: the checker and counter are in signoff/pending (checker_counter), with
       the rules of R3, S2 and S4 in the row's description.
   * - R4
     - costs margin (ISI)
     - A gain of 3.5 a stage at a 0.6 Vpp limit needed gm/Id near the weak-inversion ceiling,
       wide devices and 200 to 380 MHz a stage.
     - Per stage gm/Id at most 15, Itail x RL about 0.4 V, gain about 3, at least 700 MHz with
       the next stage's load.
     - make postamp_ac prints per stage gain, bandwidth, input-device gm/Id, tail current and
       the tail's Vds against Vdsat at all corners: gm/Id 14.5 and 14.0 at ss_cold, gain 18.1
       to 19.1 dB, 1.9 to 2.1 GHz. The first cut missed gm/Id at ss_cold (18.9) with postamp1's
       tail in triode, because the plan's TIA trip point leaves too little headroom; see
       doc/failures.md for the attempts and the fix. Itail x RL misses its 0.4 V at tt and
       ff_hot, and postamp1's tail is in triode at one crossing corner (signoff/pending:
       review:R4:itail_rl, review:R4:crossing).
   * - R5
     - blocks trim_range
     - At ss_cold an Iu 25 % low gave a range under 20 uA, and the test-amplitude row capped Iu
       from above: the real window was 1.72 : 1.
     - Test leg of 16 units; Iu held within 0.70 to 1.16 uA.
     - trim_range and prbs_test_amplitude rows at all corners (signoff run); Iu printed by
       bias_start: 0.935, 0.886 and 1.016 uA at tt, ss_cold and ff_hot. make crossings (outside
       CI): Iu 1.21 uA at ss, res low, -40 C and 0.69 uA at ff, res high, 125 C, 1.62 V, outside
       the window; still open in signoff/pending (review:R5:iu_crossing).
   * - R6
     - can block bias_startup and hide it
     - The PTAT and CTAT loops behind Iu had no start-up, and a check against .op values can
       pass at Iu = 0.
     - Every self-biased loop has a start-up or hangs from the started beta-multiplier; Iu and
       VBN are judged in absolute windows after 1 us and 100 us ramps.
     - bias_startup row at all corners (signoff run). The planted fault that cuts a start-up
       is not built yet (signoff/pending: fault_circuit_model).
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
     - Not built yet: the tester and model are in signoff/pending (model_tester, and the
       sensitivity row), with this rule in the description. rx_prbs on transistors chooses
       code 19 at all corners with the leg on: (2 x 19 - 31) Iu = 7 Iu net from IN, near the
       leg's mean of 8 Iu, as this case says.
   * - S2
     - blocks the tester
     - Reset holds TD, and so DOUT, at 1; the checker seeds on held ones and runs ahead of the
       data, and no rule reloads it while LOCK is low, so it never locks.
     - While LOCK is low, any wrong prediction restarts the seven-bit load; 32 consecutive
       correct predictions lock; a 64-bit preamble; rx_prbs fails unless LOCK is high and
       ERRCNT is 0 once the checker exists.
     - Not built yet: checker and counter in signoff/pending (checker_counter), rule in the
       description. rx_prbs still counts errors in Tcl (meas::count_errors) with a 40-bit
       preamble.
   * - S3
     - hides a broken technique
     - With one CK2 inversion too many the tail conducts across every crossing, yet the
       decision is right, errors are 0 and the mean current is unchanged: every row passed.
     - The tail-charge figure became the project's row clock_current_control: front-end
       charge within +-0.25 ns of the crossings over its charge in the evaluation windows, at
       most 5 %, every corner. The flip-flop's clocked front end has its own supply pin, so
       the figure reads the tail and not the latches.
     - signoff run: clock_current_control met at all corners. The planted fault ck2_inverted
       (tests/faults/ck2_inverted.patch) on a patched copy at tt gave 0 errors, 2.17 mW and
       tail_ratio_pct 2458: only this row fails.
   * - S4
     - miscounts errors
     - PRBS7 holds one run of six zeros; flipping the 1 before it makes seven zeros, which the
       seven-zeros rule counts as a second error; flipping the 1 after it fires the rule six
       times.
     - Drop the seven-zeros rule: the all-zero seed is refused already, and the running LFSR
       counts a stuck-at-0 input. logic_tb flips each of the 127 positions in turn.
     - Not built yet: checker and logic_tb in signoff/pending (checker_counter), with the rule.
