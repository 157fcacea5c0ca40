# Wigdec: 250 Mb/s optical receiver front end on SKY130, datasheet

Hand-written. Every figure below names the run that made it and what was simulated:

- **schematic**: the leaf cells' xschem netlists with junction areas and rx_top's estimated wire
  loads;
- **extracted**: the drawn decision flip-flop from Magic's capacitance-only extraction of
  layout/decision_ff.tcl. Every bench of signoff/wigdec.toml simulates the flip-flop extracted
  (its layout key) and every other cell on its schematic; the figures of those benches that
  judge the flip-flop, or the whole chain through it, are marked "flip-flop extracted";
- **model**: the real-number channel model (model/channel.sv), fitted at each corner to the
  cells' benches (schematic cells, extracted flip-flop) by the model bench (benches/model.tcl);
- **RTL**, **gate netlist** (Yosys on sky130_fd_sc_hd, in Icarus) and **routed** (the stock
  OpenROAD flow) for the test-mode logic.

"DS" is `make datasheet_data` of 2026-12-25 (17 min 13 s on two cores): `signoff sim
signoff/wigdec.toml BENCH --corner C --out build/datasheet/BENCH_C` for tia_ac, tia_loop, rx_noise,
rx_trim, dac_dc, bias_start, bias_loop, postamp_ac and rx_prbs, and `signoff sim
signoff/decision_ff.toml ff_tran ff_tran_ck_late --corner C`, at tt, ss_cold and ff_hot. Its
printed figures are recorded in doc/results/datasheet.txt. "README" is the recorded `signoff run`
of both configurations (2026-12-25) whose table README.md keeps; where a row has both, the DS run
gave the same figures to the digits printed. Other recorded runs are named where they are used
(doc/results/*.txt). The plots are made by `make plots` (tools/plots.py) from the DS run folders.

Corners: **tt** (tt, 1.8 V, 27 C, resistors and capacitors typical), **ss_cold** (ss, 1.62 V,
-40 C, resistors and capacitors high), **ff_hot** (ff, 1.98 V, 125 C, resistors and capacitors
low).

## 1 Description

Wigdec turns photodiode current into retimed NRZ data at 250 Mb/s for plastic-fibre links. A
shunt-feedback CMOS inverter TIA (lvt devices, res_high_po feedback resistor of about 4 kOhm) takes
the photocurrent on IN; an identical replica TIA, whose input carries the photodiode's 0.5 pF as
a kit MIM capacitor, gives the pseudo-differential reference. A two-stage, resistively loaded
lvt differential post-amplifier (about 19 dB, 493 to 784 MHz with its band-limit capacitors, DS)
drives the decision flip-flop. The flip-flop uses clock current control: its differential front
end draws tail current only while CK2 (500 MHz) is high, and CK2 is phased so that it is low
while the data crosses. The master latch samples the front end over one CK2 high phase in two,
chosen by a phase detector that samples CK (250 MHz) once a CK2 period, so no CK edge cuts its
windows; a retiming latch holds the decision and a slave on CK gives it out. A 5-bit offset-binary
current DAC at the TIA inputs trims the offset over more than +-20 uA; a switched test leg injects
16 unit currents into IN from the test data TD. A beta-multiplier with start-up makes the tail
bias (constant gm) and the DAC unit Iu (a PTAT and a CTAT share, held within 0.70 to 1.06 uA).
Test-mode logic (PRBS7 generator, checker, 16-bit error counter) is synthesisable SystemVerilog
on sky130_fd_sc_hd.

```
  photodiode on IN (0.5 pF)               VDDA ──┬──────────────────────────────┐
        │                                        │                              │
  IN ───┼──●──────[ tia ]── OUTM ──┐       [ bias ] beta-multiplier, start-up    │
        │  │                       │         │ VBN VBNL VBP VBD                  │
 test_leg ─┤  trim_dac ─┐     [ postamp1 ]─[ postamp2 ]─[ decision_ff ]── DOUT / DOUTB
 (TD, TEN) │  T4..T0    │          │                  CK2 (500 MHz) ┘  └ CK (250 MHz)
        INR ┴──●──────[ tia ]── OUTR ┘  replica          VDDF (front end), VDDD (latches)
          0.5 pF MIM                    test-mode logic: prbs7_gen on CKT -> TD
```

Signal polarity: photocurrent flows into IN (photodiode anode on IN); light lowers OUTM against
OUTR, and DOUT is 1 for light (a 1 on TD gives a 1 on DOUT).

## 2 Pins

The receiver's ports are those of `rx_top` in spice/rx_top.spice; the table gives each pin's
function, direction, supply domain and level.

| pin | function | direction | supply | level |
|---|---|---|---|---|
| IN | photodiode anode: photocurrent into the main TIA; also the trim DAC's and test leg's node | analog in (current) | VDDA | DC at the TIA's trip point, 1.063 / 0.876 / 1.276 V at tt / ss_cold / ff_hot (dac_dc vcm_v, DS, schematic); signal 0 to Ipp |
| CK2 | front-end clock, 500 MHz: tail on while high; the master's windows (sample, hold, equalise) are its phases | digital in | VDDD (clock inverters inside) | CMOS 0 / VDD, 50 % duty (40 % and 60 % in section 7) |
| CK | bit clock, 250 MHz: its level picks which CK2 high phase the master samples; the slave passes while it is high | digital in | VDDD | CMOS 0 / VDD, 50 % duty |
| T0 .. T4 | trim code, offset binary (T4 the MSB): bit 1 sinks its units from IN, bit 0 from INR | digital in, static | VDDA | CMOS 0 / VDD |
| TD | test data: the test leg sources 16 Iu into IN while TD and TEN are 1 | digital in | VDDL | CMOS 0 / VDD, real edges (kit buffer in the bench) |
| TEN | test enable: 0 turns the test leg off | digital in, static | VDDL | CMOS 0 / VDD |
| DOUT | retimed data, 1 for light, valid at CK's next rising edge; at ss_cold it can still change as CK falls | digital out | VDDD | CMOS 0 / VDD; load in the bench: a kit buf_2 and 20 fF |
| DOUTB | complement of DOUT | digital out | VDDD | as DOUT |
| VDDA | supply: TIAs, post-amplifier, trim DAC, bias | supply | | 1.62 to 1.98 V |
| VDDF | supply of the flip-flop's clocked front end alone (all of its tail current) | supply | | at the VDDA voltage |
| VDDD | supply of the flip-flop's clocks, latches and outputs | supply | | at the VDDA voltage |
| VDDL | supply of the test leg | supply | | at the VDDA voltage |
| VSSA | ground of every block | ground | | 0 V |

VDDF, VDDD and VDDL are separate pins so that the tail current, the latches' switching and the
test current can each be read at their own pin; they are at one voltage with VDDA.

## 3 Operating conditions

The receiver is specified, simulated and judged over the conditions below.

| condition | value | note |
|---|---|---|
| supply VDDA = VDDF = VDDD = VDDL | 1.62 to 1.98 V, 1.8 V typical | the corners reach both ends |
| temperature | -40 to 125 C, 27 C typical | the corners reach both ends |
| bit rate | 250 Mb/s, bit period T = 4 ns | |
| CK2 | 500 MHz, low over 0 +- 0.5 ns and 2 +- 0.5 ns of the bit frame | t = 0 of the frame is a data crossing at the flip-flop's input |
| CK | 250 MHz, rising at 3.5 ns of the frame (low over [1.5, 3.5] ns), from 0.25 ns early to 0.85 ns late | rows ff_decision_ck_025_early, ff_decision_ck_late (0.6 ns) and ff_decision_ck_085_late, extracted, every corner; the spans found are in section 7 |
| clock edges | from kit clkbuf_4 buffers driving 15 fF of route, sources with 50 ps edges | as in benches/rx_prbs.inc |
| photodiode | 0.5 pF, with 60 fF of pad and bond wire, on IN | the replica carries 0.5 pF on chip |
| photocurrent | 0 to Ipp into IN; the sensitivity row asks for Ipp at most 12 uA pp at a BER of 1e-9 | |
| test leg | 16 Iu: 11.5 to 16.1 uA into IN over the corners (dac_dc leg_on_ua, DS, schematic); 12.6 to 19.1 uA pp at its supply pin (rx_prbs test_pp_ua, DS) | at most 20 uA pp (row prbs_test_amplitude, read at the supply pin) |

Outside the lock's three corners, each block's shortest bench was run once at five crossing
corners (ss with resistors low at -40 C and 125 C, 1.62 V; ff with resistors high at 125 C,
1.98 V and 1.62 V; ff with resistors low at -40 C, 1.98 V): `make crossings`,
doc/results/crossings.txt, schematic. Iu 0.703 to 1.043 uA, every start-up 1, the TIA 68.7 to
71.8 dBOhm and 284 to 592 MHz, the flip-flop alone 0 errors of 40 at 100 mV at all five.

## 4 Electrical characteristics

The table holds every row of signoff/wigdec.limits.toml and the project's own rows of
signoff/wigdec.toml, with the limit, the figure at each corner, what was simulated and the run
that made it. A row with one corner is judged at that corner alone (the lock says why).

| row | limit | tt | ss_cold | ff_hot | view | bench, run |
|---|---|---|---|---|---|---|
| tia_transimpedance | >= 66 dBOhm | 70.63 | 71.50 | 69.21 | schematic | tia_ac, DS and README |
| tia_bandwidth | >= 170 MHz | 483.6 | 491.9 | 351.1 | schematic | tia_ac, DS and README |
| tia_phase_margin | >= 50 deg | 85.9 | 81.7 | 93.7 | schematic | tia_loop, DS and README |
| input_noise (1 kHz to 200 MHz, .noise estimate) | <= 0.5 uA rms | 0.087 | 0.076 | 0.111 | schematic | rx_noise, DS and README |
| offset_residual, worst of 20 fixed-seed mismatch samples | <= 1.5 uA | 0.864 | 0.648 | 0.969 | schematic | rx_trim, DS and README |
| offset_before_trim, 20 samples (stretch, reported, no limit) | | -4.14 to 5.89 | -3.70 to 5.55 | -4.92 to 7.28 | schematic | rx_trim, DS and README |
| trim_range (smaller full scale) | >= 20 uA | 26.44 | 22.68 | 32.45 | schematic | rx_trim, DS and README |
| prbs_typical (127 PRBS7 bits, errors) | 0, at tt | 0 | | | transistors, flip-flop extracted | rx_prbs, DS and README |
| prbs_every_corner (errors) | 0 | 0 | 0 | 0 | transistors, flip-flop extracted | rx_prbs, DS and README |
| prbs_bits_checked | >= 127 bits | 127 | 127 | 127 | transistors, flip-flop extracted | rx_prbs, DS and README |
| prbs_test_amplitude (at the leg's supply pin, an upper bound on its current into IN) | <= 20 uA pp | 15.66 | 12.57 | 19.07 | transistors, flip-flop extracted | rx_prbs, DS and README |
| supply_power (all four supplies, PRBS run) | <= 8 mW, at tt | 2.83 | | | transistors, flip-flop extracted | rx_prbs at commit 491f317 (README) |
| bias_startup (1 us and 100 us supply ramps) | started (1) | 1 | 1 | 1 | schematic | bias_start, DS and README |
| sensitivity (BER 1e-9, worst corner) | <= 12 uA pp | 6.19 | 8.30 | 7.47 | model | model, README (.ci/run, this pass) |
| sensitivity_stretch | <= 8 uA pp (stretch) | 6.19 | 8.30 (missed) | 7.47 | model | model, README (.ci/run, this pass) |
| model_bandwidth_agreement (model / transistor TIA -3 dB) | <= 10 % | 0.31 (483.2 / 481.7 MHz) | 0.26 (487.0 / 485.7) | 0.66 (353.9 / 351.5) | model against schematic | model, README |
| logic_bench (failures) | 0, at tt | 0 | | | RTL around the channel model, Icarus | logic_tb, README |
| logic_single_flip (errors for one flipped bit, each of the 127 positions) | 1, at tt | 1 at all 127 | | | RTL around the channel model, Icarus | logic_tb, README |
| logic_reset (unknown outputs after reset) | 0, at tt | 0 | | | gate netlist, Icarus | logic_reset, README |
| flow_route (violations) | 0 | 0 | | | routed | flow, README |
| flow_setup_slow, flow_hold_slow (ss_n40C_1v60, 5 % derate) | >= 0 ns | 0.066, 0.098 | | | routed | flow, README |
| flow_setup_fast, flow_hold_fast (ff_n40C_1v95, 5 % derate) | >= 0 ns | 2.039, 0.050 | | | routed | flow, README |
| prbs_checker_lock, prbs_checker_errcnt (project rows: tmode in d_cosim on DOUT at the end of rx_prbs) | 1; 0 | 1; 0 | 1; 0 | 1; 0 | transistors, flip-flop extracted; RTL | rx_prbs, README |
| clock_current_control (project row: front-end charge within +-0.25 ns of the crossings over its charge in the evaluation windows) | <= 5 % | 2.55 | 1.42 | 3.41 | transistors, flip-flop extracted | rx_prbs at commit 491f317 (README) |
| vbn_ripple (project row: peak-to-peak ripple on the beta-multiplier's VBN over the counted bits) | <= 10 mV pp | 0.84 | 0.71 | 1.14 | transistors, flip-flop extracted | rx_prbs at commit 491f317 (README) |
| ctat_loop_phase_margin (project row: the bias cell's CTAT loop) | >= 45 deg | 77.9 | 80.4 | 74.8 | schematic | bias_loop, DS and README |

The rows marked "commit 491f317" were run again with the flip-flop of this pass (`signoff sim
signoff/wigdec.toml rx_prbs --corner C`, flip-flop extracted; errors 0, LOCK 1, ERRCNT 0 and
code 19 at every corner, test_pp_ua unchanged); the other rx_prbs figures and Figure 3 are from
the DS run, with the flip-flop before this pass. "README" here includes the `signoff run` of
signoff/wigdec.toml that ended SIGNOFF PASS (2026-12-25, before this pass); rx_prbs there ran with the test-mode logic in d_cosim and a 64-bit preamble (the
DS run, before the logic joined it, with 40 bits). Its rows' figures equal the DS run's to the
digits in the table above, except clock_current_control at ff_hot (2.17 % there, 2.19 % in DS);
the mean crossing offset xoff_ns moved by a few ps (0.002 / -0.002 / 0.011 ns there); the
characteristics table below is the DS run's. The sensitivity and its terms, as the
model bench printed them in the .ci/run signoff run with the flip-flop of this pass (clean clone,
2026-12-25; before this pass, doc/results/model.txt: 6.19 / 6.92 / 7.52 uA pp):

| term (uA pp at IN) | tt | ss_cold | ff_hot |
|---|---|---|---|
| threshold after the tester, leg mean - 2k Iu (k = 2 / 1 / 2) | 3.19 | 4.28 | 3.84 |
| placement, ones' side 2 Iu + DNL (DNL the worst of 10 mismatch seeds) | 1.85 | 1.63 | 2.22 |
| placement, zeros' side Iu + DNL (the tester keeps the higher of two middle codes) | 1.00 | 0.90 | 1.17 |
| 6 sigma at the decision | 1.02 | 0.82 | 1.29 |
| ISI at the sensitivity | 0.00 | 0.00 | 0.02 |
| X/2 referred to IN (X 8 / 100 / 5.5 mV, extracted) | 0.13 | 1.57 | 0.11 |
| sensitivity at BER 1e-9 | 6.19 | 8.30 | 7.47 |
| flip-flop offset, worst of 20 fixed seeds, at IN (what it adds: 0.00 at each corner) | -1.18 | -1.48 | -1.51 |
| error ratio's floor, Q with the leg's 16 Iu as light (row error_ratio_floor, at least 7.035) | 12.1 | 13.2 | 11.8 |

At ss_cold the tester chose k = 1 and held code 20 (window 18 to 23). Before the tester kept the higher middle
code, the floor was Q 7.11 / 17.98 / 6.66 (error ratio 5.8e-13 at tt, 1.4e-11 at ff_hot;
doc/failures.md).

A budget by hand from the same kind of terms (`make budget`, doc/results/budget.txt, k = 2 at
every case) gave 6.42 / 5.67 / 7.87 uA pp, and 7.83 and 5.37 uA pp at the ss res-low and ff
res-high crossings, which the model does not run.

The same DS runs give the characteristics below, which no row judges.

| characteristic | tt | ss_cold | ff_hot | view | bench |
|---|---|---|---|---|---|
| DAC unit current Iu (uA) | 0.853 | 0.732 | 1.047 | schematic | dac_dc |
| DAC DNL, nominal (uA) | 0.011 | 0.012 | 0.015 | schematic | dac_dc |
| trim step at IN, one code (uA, nominal) | 1.71 | 1.46 | 2.09 | schematic | rx_trim step_ua |
| test leg current into IN, on (uA) | 13.21 | 11.49 | 16.05 | schematic | dac_dc leg_on_ua |
| test leg, disabled (TEN = 0), into IN (uA) | 0.0002 | 0.0000 | 0.172 | schematic | dac_dc leg_dis_ua |
| Iu after the supply ramps (uA) | 0.850 | 0.731 | 1.042 | schematic | bias_start |
| transimpedance to the flip-flop's input, DC (kOhm) | 30.8 | 31.9 | 25.5 | schematic | rx_noise zt_kohm |
| noise at the decision referred to IN, 1 kHz to 10 GHz (uA rms, .noise estimate) | 0.170 | 0.137 | 0.215 | schematic | rx_noise sigma_ua |
| post-amplifier gain (dB) and bandwidth (MHz), loaded by the extracted flip-flop | 19.1, 625 | 18.5, 493 | 18.9, 784 | schematic | postamp_ac |
| latency L from TD to the crossing at the flip-flop's input (ns) | 0.887 | 0.928 | 0.942 | transistors, flip-flop extracted | rx_prbs l_ns, commit 491f317 |
| mean crossing offset from CK2's low-phase centre (ns) | 0.003 | 0.006 | 0.011 | transistors, flip-flop extracted | rx_prbs xoff_ns, commit 491f317 |
| supply power, PRBS run (mW) | 2.83 | 1.29 | 5.01 | transistors, flip-flop extracted | rx_prbs power_mw, commit 491f317 |
| trim code chosen with the test leg running | 19 | 19 | 19 | transistors, flip-flop extracted | rx_prbs code |

postamp_ac's figures here differ from doc/results/postamp_ac.txt (`make postamp_ac`, which runs
with `--schematic`) only in bandwidth (625 against 640 MHz at tt), because there the flip-flop
that loads postamp2 is on its schematic.

![Zt against frequency](img/ds_zt.png)

*Figure 1. The main TIA's transimpedance |v(OUTM) / i(IN)| against frequency at the three corners,
with the 0.5 pF photodiode, loaded by postamp1 and the replica side (tia_ac, DS, schematic).*

![input noise density](img/ds_noise.png)

*Figure 2. Input-referred noise density at IN against frequency, from .noise to postamp2's
differential output (rx_noise, DS, schematic; a small-signal estimate of one static state, since
ngspice has no periodic noise analysis). The rise below 100 kHz is flicker noise.*

![error ratio against Ipp](img/ds_ber.png)

*Figure 2a. Bit error ratio against the peak-to-peak photocurrent (0 to Ipp, PRBS7, test leg
off) at the code the tester holds, offset at the worst placement, from Q of the inner eye
(model; `make datasheet_model plot_ber`, 2026-12-25). Above about 8 uA the ratio stops falling:
the threshold stays where the tester put it, so the zeros' margin (threshold less placement,
noise and X/2) no longer grows with Ipp; it stays below 1e-9 at every corner. Drawn from the
model fitted to the flip-flop before this pass (X at most 7 mV at ss_cold); with this pass's cell the
ss_cold curve moves right by about 1.4 uA (sensitivity 6.92 to 8.30 uA pp), not redrawn.*

## 5 Test mode

The test mode checks the whole receiver on chip without light: the test leg turns a PRBS7
pattern on TD into current at IN, and the logic compares DOUT with the pattern.

Blocks. The generator (rtl/prbs7_gen.sv, x^7 + x^6 + 1) runs on its own clock CKT, so the bench
or the tester can place the data against CK; the checker and the 16-bit error counter run on CK.
Nothing crosses between the two clock domains, and each has its own reset synchroniser. TD leaves
the logic through a kit buffer, so the leg sees real edges; DOUT drives a kit buffer whose output
the logic reads.

Placement. CKT's rising edge goes at CK's rising edge + 0.5 ns - L (modulo 4 ns), where L is the
latency from a TD edge to the zero crossing at the flip-flop's input (0.89 to 0.95 ns, DS). The
data then cross at the centre of CK2's low phase, where the front end draws no current (Figure 3).

Sequence:

1. Power up: the bias starts with the supply (bias_startup, 1 us and 100 us ramps).
2. Find the trim code at the test leg's two levels (leg off and on: TEN 0 and 1 with TD held at
   1), keeping the code whose two post-amplifier levels are most nearly symmetric about zero, so
   that the leg's mean (8 Iu) is cancelled with the offset (R2).
3. TEN high, then RST_N released: reset seeds the generator to all ones, clears the counter and
   unlocks the checker.
4. Preamble of 64 bits, in which the checker locks.
5. Count: the counter holds the errors of the bits that follow.

Checker rules (architecture, with the review's S2 and S4):

- The checker loads seven received bits as its LFSR seed and refuses an all-zero seed; it then
  runs its own LFSR and compares, so one flipped bit counts once.
- While LOCK is low, any wrong prediction restarts the seven-bit load (S2); 32 consecutive correct
  predictions set LOCK.
- Errors count only while LOCK is high; after 8 errors in 32 bits LOCK drops and the checker
  reloads.
- There is no seven-zeros rule (S4): the all-zero seed is refused, and the running LFSR counts a
  stuck input anyway.
- The counter saturates at 0xFFFF. The tester keeps only codes with LOCK high.

On transistors, rx_prbs runs this sequence with tmode (rtl/tmode.sv: prbs7_gen, prbs7_check and
err_count) in d_cosim, TD through a kit buffer to the leg and DOUT through a kit buffer to the
checker: LOCK 1 and ERRCNT 0 at the end of the 64-bit preamble and 127 counted bits at every
corner (README), beside its own count of DOUT against the sent bits (0 errors). The checker
locks at bit 47 of the preamble (logic_tb). The logic's timing on sky130_fd_sc_hd (stock
OpenROAD flow, 5 % derate): setup slack 0.066 ns at ss_n40C_1v60 and hold slack 0.050 ns at
ff_n40C_1v95 at 250 MHz on CK and CKT, no routing violation. TD must settle within 3 ns of CKT's
edge. DIN is assumed to change 0.2 to 1.5 ns after CK rises; at ss_cold, with small inputs, CK
early or CK2's duty at 40 %, it can change as late as CK's falling edge, within the DIN path's
setup slack.

![eye, CK2 and the front end's current](img/ds_eye_tt.png)

*Figure 3. rx_prbs at tt (DS; transistors, flip-flop extracted): the eye at the flip-flop's input,
v(P2P) - v(P2N) over the 127 counted bits folded on the bit frame, with CK2, CK and the current of
the flip-flop's clocked front end i(VDDF) on the same time axis. The data cross at t = 0 and 4 ns
(red bands, +-0.25 ns), where CK2 is low and the front end draws almost nothing; its tail current
flows in the evaluation windows (blue). clock_current_control is this ratio of charges: 1.68 %.*

## 6 Trim procedure

The 5-bit DAC is offset binary: code c sinks c units' worth more from IN than from INR, so its
differential current is (2c - 31) Iu and one code step moves the input by 2 Iu (1.46 to 2.09 uA,
DS). No code gives zero; the residual after trim is at most Iu plus the DNL. Figure 4 shows the
offset left at IN against the code.

Procedure of the tester (model/tester.tcl; architecture, S1 and L9), as it runs on the model:

1. Run the test leg near sensitivity (TEN = 1, PRBS7 on TD) with the logic locked.
2. Step the code over 0 to 31 and keep the codes whose record is error-free with LOCK high.
3. Take the centre of that window: it cancels the offset (the front end's and the flip-flop's)
   and the leg's mean of 8 Iu. Of two middle codes, keep the higher.
4. Lower the code by k steps of 2 Iu, so that the threshold sits near half the target
   photocurrent (k = 1: 6 Iu; k = 2: 4 Iu), with k chosen from the measured Iu among those that
   keep the zeros' Q at 7.035 or more (error ratio 1e-12); hold that code.
5. With the leg off, the sensitivity is the smallest 0-to-Ipp photocurrent at which Q reaches 6,
   with the offset placed at the worst point within -(Iu + DNL) .. +(2 Iu + DNL) of the centre
   (the window's centre is quantised twice, L9; keeping the higher middle code bounds it so).

On the model (bench model, README; `make model`, with the worst of the flip-flop's 20 offsets):
the error-free windows with the checker locked are codes 17-23, 16-22 and 17-23 at tt, ss_cold
and ff_hot, centre 20, 19 and 20, and the tester holds 18, 18 and 18 (k = 2, 1, 2: the threshold
nearest 4 uA, half the 8 uA stretch target); without the flip-flop's offset, centres 19, 20
and 19, held 17, 19 and 17. On transistors,
rx_prbs trims by operating points instead (step 2 of section 5) and chose code 19 at every
corner (DS): (2 x 19 - 31) Iu = 7 Iu net from IN, next to the leg's mean of 8 Iu.

![trim transfer](img/ds_trim.png)

*Figure 4. Offset left at IN against the trim code at the three corners (rx_trim, DS, schematic):
the nominal circuit bold, the 20 fixed-seed mismatch samples of each corner thin. The grey band
is the residual limit, +-1.5 uA; the best code of each sample leaves at most 0.97 uA.*

## 7 Decision circuit

The decision flip-flop is the drawn core: an NMOS pair whose tail, drain and load switches CK2
turns on only while it is high (the tail's gate through its own RC filter from VBN), res_high_po
loads with a small cross-coupled PMOS pair; a master latch that samples the front end over one
CK2 high phase in two (EN), holds while CK2 is low after it (RE) and is equalised, M joined to
MB, until the next EN; a phase detector that samples CK once a CK2 period and picks EN's phase;
a retiming latch that holds the decision from RE for the rest of the frame, and a slave on CK.
Its figure of merit is the index 20 log10(VDD/X) F/W, with X the decision voltage, F the clock
rate (250 MHz) and W its power.

How it was measured (`make ff_x` at commit 491f317, doc/results/ff_x.txt and
ff_x_schematic.txt): benches/ff_tran.sp feeds the flip-flop alone as postamp2 feeds it (through
postamp2's kit load resistor, at its output common mode, with its band-limit capacitor, 8 fF of
wire and clocks through kit buffers), with a 40-bit pattern at 250 Mb/s. The amplitude at its
input steps down over 100, 70, 50, 35, 25, 18, 12, 8, 5.5, 4, 2.8 and 2 mV peak-to-peak; a1 and
a0 are the smallest steps with no error on ones and on zeros at them and every step above,
X = (a1 + a0)/2 and Vos = (a1 - a0)/4. W is the flip-flop's mean power from VDDF and VDDD at
100 mV. There is no noise and no mismatch in X; the mismatch offset is in the next table.

| corner | VDD | X extracted (a1 / a0) | W extracted | index, extracted | X schematic | W schematic |
|---|---|---|---|---|---|---|
| tt | 1.8 V | 6.75 mV (5.5 / 8) | 739.4 uW | 1.64e13 dB Hz/W | 4 mV | 389.2 uW |
| ss_cold | 1.62 V | 100 mV (100 / 100) | 465.0 uW | 1.30e13 dB Hz/W | 8 mV | 196.4 uW |
| ff_hot | 1.98 V | 5.5 mV (5.5 / 5.5) | 1312 uW | 9.74e12 dB Hz/W | 4 mV | 856.3 uW |

With 2 fF more on OP/ON and 1 fF on M/MB (cx = 1) X is the same at every corner. Before this
pass (commit f16ad6d, doc/results/ff_x_f16ad6d.txt) the extracted cell gave X 5.4 / at most 7 / 6.75 mV
and W 405.8 / 288.3 / 630.2 uW. At ss_cold the drawn master no longer follows the front end
within its window: its decisions remember the last one by 42 to 90 mV (below), and only 100 mV
decides right (README, doc/failures.md).

Input offset and memory (`signoff sim signoff/decision_ff.toml ff_offset --corner C --samples
20`, extracted, 20 fixed mismatch seeds; trip points found by bisection after a 1 and after a 0):

| corner | offset, range (sigma) | memory of the last decision, trip after 0 less trip after 1 |
|---|---|---|
| tt | -36.1 to 25.5 mV (15.4) | -7.6 to -2.5 mV |
| ss_cold | -44.4 to 30.9 mV (17.6) | 42.5 to 89.6 mV |
| ff_hot | -38.7 to 28.5 mV (15.4) | -5.5 to -2.8 mV |

Clock phase (`signoff sim signoff/decision_ff.toml ff_tran --corner C --at amp=0.1 --at
ckskew=S --at duty=D`, extracted, commit 491f317): CK moved against its nominal place over -1.0
to +1.4 ns, CK2's duty 40, 50 and 60 %. Spans with 0 errors of 40:

| corner | 40 % duty | 50 % duty | 60 % duty |
|---|---|---|---|
| tt | -0.4 to +1.2 ns (and -1.0 to -0.8) | -0.6 to +1.1 ns (and -1.0, +1.4) | -1.0 to +1.4 ns |
| ss_cold | -0.3 to -0.25 and +0.3 to +1.1 ns (at 0: 2 errors here, 0 in the signoff run) | -0.4 to +1.0 ns | none (8 to 11 errors) |
| ff_hot | -1.0 to +1.4 ns | -1.0 to +1.4 ns | -1.0 to +1.4 ns |

The rows ask for CK from 0.25 ns early to 0.85 ns late at 50 % duty and for 40 % and 60 % duty
with CK on time; the 60 % row at ss_cold is pending (signoff/pending). On the schematic,
the same command with --schematic gave 0 errors of 40 at CK -0.25, 0, +0.6 and +0.85 ns with
40, 50 and 60 % duty at all three corners. In the whole receiver (rx_prbs, flip-flop extracted) the flip-flop's input sees 400 mV pp
from the 15.7 uA pp of the test leg at tt (Figure 3).

## 8 Layout

Only the decision flip-flop is drawn: layout/decision_ff.tcl, a Magic script with the kit's
device generators and the painting helpers of layout/paint.tcl (`make layout`; the GDS stays in
build/). The input pair, load resistors, drain switches and cross-coupled pair are matched (the
input pair as a cross-quad), with dummies at the row ends; each matched row is its own mirror
image about the cell's axis, and so is the master latch, whose MX/MBX swap once at the axis. The
retiming latch and the slave sit left of the master, each latch's halves side by side; the
clocks and latches return to VSSA on a metal4 spine of their own to the pin.

| check | result | run |
|---|---|---|
| DRC, the kit's KLayout deck and Magic's rules | 0 errors | README (signoff run signoff/decision_ff.toml --only drc,lvs,pex) |
| LVS, Magic and Netgen | match ("Circuits match uniquely") | README; again in each DS run of the flip-flop (build/datasheet/ff_tran_C/cells/decision_ff/netgen.out) |
| area | 4051 um2 | README (signoff run signoff/decision_ff.toml --only drc,lvs,pex, commit 491f317) |
| wiring capacitance (extraction, C only) | 361.7 fF | make paircap (commit 491f317) |
| paired nets, largest difference | M/MB 0.018 fF, Miller pair 0.019 fF | make paircap (commit 491f317) |
| planted layout fault pair_gates_uncrossed | fails LVS, nothing else | README |

![decision flip-flop layout](img/decision_ff_layout.png)

*Figure 5. The decision flip-flop's layout (`make layout_png`, from the GDS of layout/decision_ff.tcl).*

## 9 What this datasheet does not have

- Figures at the crossing corners for the whole chain and for the model: only each block's
  shortest bench ran there (make crossings), and the budget by hand (make budget).
- Noise in X and in the clocked flip-flop: ngspice has no periodic noise analysis, so sigma is a
  .noise estimate of one static state and X is measured without noise or mismatch.
