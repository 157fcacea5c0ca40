# Wigdec

Wigdec is a 250 Mb/s optical receiver front end for plastic-fibre links, on SkyWater SKY130
(sky130_fd_pr devices, one 1.8 V supply from 1.62 to 1.98 V, -40 to 125 C). A photodiode on IN
drives a shunt-feedback inverter TIA; an identical replica TIA with the photodiode's 0.5 pF on a
kit MIM capacitor gives the reference; a two-stage resistively loaded limiting post-amplifier
follows, and a decision flip-flop retimes the data. The flip-flop uses clock current control: its
differential front end draws current only while CK2 (twice the bit rate) is high, and CK2 is
phased so that no current flows while the data is in transition. A 5-bit trim DAC cancels the
input offset, a switched test leg injects a test pattern, and a beta-multiplier with start-up
biases everything. Test-mode logic (a PRBS7 generator for the test leg, an EX-OR checker and a
16-bit error counter) is synthesisable SystemVerilog on sky130_fd_sc_hd, and a real-number
SystemVerilog model of the channel, with a Tcl tester that trims on it, gives the sensitivity.
The datasheet is doc/datasheet.md.

```
  photodiode on IN (0.5 pF)               VDDA ──┬──────────────────────────────┐
        │                                        │                              │
  IN ───┼──●──────[ tia ]── OUTM ──┐       [ bias ] beta-multiplier, start-up    │
        │  │                       │         │ VBN VBNL VBP VBD                  │
 test_leg ─┤  trim_dac ─┐     [ postamp1 ]─[ postamp2 ]─[ decision_ff ]── DOUT / DOUTB
 (TD, TEN) │  T4..T0    │          │                  CK2 (500 MHz) ┘  └ CK (250 MHz)
        INR ┴──●──────[ tia ]── OUTR ┘  replica          VDDF (front end), VDDD (latches)
          0.5 pF MIM                    test-mode logic: prbs7_gen (CKT) -> TD,
                                        prbs7_check + err_count (CK) <- DOUT
```

## Results

Figures from `signoff run signoff/wigdec.toml` (SIGNOFF PASS) and `signoff run
signoff/decision_ff.toml` (SIGNOFF OPEN: its 60 % duty row at ss_cold is pending) of this tree in
a clean clone by .ci/run (2026-12-25), read from build/signoff/NAME/spec/values.csv. The view
column says what was simulated: **schematic** (the leaf cells' xschem netlists with junction
areas and rx_top's estimated wire loads), **extracted** (the drawn flip-flop, Magic's C-only
extraction of layout/decision_ff.tcl; every other cell on its schematic), **model** (the
real-number channel model, fitted at the corner to the cells' benches, schematic cells and the
extracted flip-flop), **RTL**, **gate netlist** (Yosys on sky130_fd_sc_hd) or **routed** (the
stock OpenROAD flow). signoff's own table labels the rx_prbs and model rows "met on the
schematic"; the view column below is what the netlists held.
Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_hot (ff, 1.98 V,
125 C, res and cap low).

| row | limit | tt | ss_cold | ff_hot | view | bench |
|---|---|---|---|---|---|---|
| tia_transimpedance | >= 66 dBOhm | 70.63 | 71.50 | 69.21 | schematic | tia_ac |
| tia_bandwidth | >= 170 MHz | 483.6 | 491.9 | 351.1 | schematic | tia_ac |
| tia_phase_margin | >= 50 deg | 85.9 | 81.7 | 93.7 | schematic | tia_loop |
| input_noise | <= 0.5 uA rms | 0.087 | 0.076 | 0.111 | schematic | rx_noise |
| offset_residual, worst of 20 mismatch samples | <= 1.5 uA | 0.864 | 0.648 | 0.969 | schematic | rx_trim |
| offset_before_trim (stretch, no limit), 20 samples | | -4.14 to 5.89 | -3.70 to 5.55 | -4.92 to 7.28 | schematic | rx_trim |
| trim_range | >= 20 uA | 26.44 | 22.68 | 32.45 | schematic | rx_trim |
| prbs_typical (127 PRBS7 bits) | 0 errors | 0 | | | extracted flip-flop | rx_prbs |
| prbs_every_corner | 0 errors | 0 | 0 | 0 | extracted flip-flop | rx_prbs |
| prbs_bits_checked | >= 127 | 127 | 127 | 127 | extracted flip-flop | rx_prbs |
| prbs_test_amplitude | <= 20 uA pp | 15.66 | 12.57 | 19.07 | extracted flip-flop | rx_prbs |
| supply_power | <= 8 mW | 2.83 | | | extracted flip-flop | rx_prbs |
| bias_startup | started | 1 | 1 | 1 | schematic | bias_start |
| clock_current_control (project row) | <= 5 % | 2.55 | 1.42 | 3.41 | extracted flip-flop | rx_prbs |
| vbn_ripple (project row) | <= 10 mV pp | 0.84 | 0.71 | 1.14 | extracted flip-flop | rx_prbs |
| prbs_checker_lock, prbs_checker_errcnt (project rows: tmode in d_cosim on DOUT) | 1; 0 | 1; 0 | 1; 0 | 1; 0 | extracted flip-flop, RTL | rx_prbs |
| ctat_loop_phase_margin (project row) | >= 45 deg | 77.9 | 80.4 | 74.8 | schematic | bias_loop |
| sensitivity, BER 1e-9 (and its stretch) | <= 12 (8) uA pp | 6.19 | 8.30 (stretch missed) | 7.47 | model | model |
| error_ratio_floor (project row: zeros' Q at the leg's 16 Iu) | >= 7.035 | 12.14 | 13.25 | 11.76 | model | model |
| model_bandwidth_agreement (model / transistor TIA -3 dB) | <= 10 % | 0.31 (483.2 / 481.7 MHz) | 0.26 (487.0 / 485.7) | 0.66 (353.9 / 351.5) | model against schematic | model |
| logic_bench (failures) | 0 | 0 | | | RTL around the model | logic_tb |
| logic_single_flip (errors for one flipped bit, each of 127 positions) | 1 | 1 at all 127 | | | RTL around the model | logic_tb |
| logic_reset (outputs unknown after reset) | 0 | 0 | | | gate netlist, Icarus | logic_reset |
| flow_route (violations) | 0 | 0 | | | routed | flow |
| flow setup / hold slack, slow (ss_n40C_1v60) and fast (ff_n40C_1v95), 5 % derate | >= 0 ns | slow 0.066 / 0.098, fast 2.039 / 0.050 | | | routed | flow |

clock_current_control is the project's own row: the charge of the flip-flop's clocked front end
within +-0.25 ns of the data crossings over its charge in the evaluation windows. The planted
fault ck2_inverted (the two CK2 nets swapped at the front end's switches, in the schematic and
the layout alike) leaves every other row met and fails this one (tail_ratio_pct 530 to 635 %).
The other planted faults of signoff/wigdec.toml: rf_half_length (the TIA's feedback resistor
drawn at half its length) fails tia_transimpedance at every corner (63.1 to 65.3 dBOhm) and
leaves the model no Ipp at which Q reaches 6; checker_self_sync (the locked checker shifts in the
received bits instead of its own prediction) counts one flipped bit three times and fails
logic_single_flip.
ctat_loop_phase_margin shows the bias cell's CTAT core (a Vgs/R loop closed by a follower)
stable. prbs_test_amplitude is read at the test leg's own supply pin, an upper bound on its
current into IN; dac_dc reads the current into IN itself (13.4 to 16.1 uA over the corners and
crossings, doc/results/crossings.txt).

### The drawn decision flip-flop

layout/decision_ff.tcl draws the cell with the kit's device generators in Magic (`make layout`;
the GDS stays in build/); the few painting helpers (wires, vias, taps, rails, pins, a device
placed by its centre) are in layout/paint.tcl, which later cells' scripts source too. Its own
configuration, signoff/decision_ff.toml, feeds it alone as postamp2 does (postamp2's kit load
resistor at its output common mode, its band-limit capacitor, the wire, kit clock buffers). The
master's windows come from CK2 alone: a phase detector samples CK once a CK2 period and picks the
CK2 high phase in which the master samples (EN); it holds while CK2 is low after it (RE) and is
equalised, M joined to MB, from RE's end to EN's start; a retiming latch holds the decision for
the slave on CK. The retiming latch and the slave are drawn left of the master, not as mirror
images; the front end and the master are. Figures at commit 491f317, extracted unless said:

| check or row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DRC (kit KLayout deck and Magic's rules) | 0 errors | 0 | | |
| LVS (Magic and Netgen) | match | match | | |
| wiring capacitance (C only) and area | | 361.7 fF, 4051 um2 | | |
| paired nets' wiring, largest difference (make paircap) | aim 0.02 fF | M/MB 0.018, MX/MBX 0.006, OP/ON 0.012, D1/D2 0.003, INP/INN 0.001; Miller pair 0.019 fF | | |
| ff_decision, 100 mV pp | 0 errors of 40 | 0 | 0 | 0 |
| CK 0.25 ns early / 0.6 ns late / 0.85 ns late (project rows) | 0 errors | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| CK2 duty 40 % / 60 % (project rows) | 0 errors | 0 / 0 | 0 / 9 (60 % pending; 40 % on the edge: 2 of 40 when the same deck is run outside signoff) | 0 / 0 |
| CK span with 0 errors at 50 % duty (swept -1.0 to +1.4 ns) | | -0.6 to +1.1 ns | -0.4 to +1.0 ns | -1.0 to +1.4 ns (the whole sweep) |
| mean power W at 100 mV (ff_uw) | | 739.4 uW | 465.0 uW | 1312 uW |
| the same on the schematic | | 389.2 uW | 196.5 uW | 856.3 uW |

The flip-flop before and after this pass: `make ff_x` at commit f16ad6d (doc/results/ff_x_f16ad6d.txt,
ff_x_schematic_f16ad6d.txt) and at commit 491f317 (doc/results/ff_x.txt, ff_x_schematic.txt);
the offset from `signoff sim signoff/decision_ff.toml ff_offset --corner C --samples 20` (20 fixed
seeds) on each cell. X = (a1 + a0)/2 with a1 and a0 the least error-free amplitude for ones and
for zeros, Vos = (a1 - a0)/4; index = 20 log10(VDD/X) F/W with F = 250 MHz:

| corner | view | X before / after | Vos before / after | W before / after | index before / after (dB Hz/W) | ff_offset sigma before / after |
|---|---|---|---|---|---|---|
| tt | extracted | 5.4 / 6.75 mV | -1.3 / -0.63 mV | 405.8 / 739.4 uW | 3.11e13 / 1.64e13 | 14.4 / 15.4 mV |
| ss_cold | extracted | at most 7 / 100 mV | at most -2.5 / 0 mV | 288.3 / 465.0 uW | 4.10e13 / 1.30e13 | 19.3 / 17.6 mV |
| ff_hot | extracted | 6.75 / 5.5 mV | -0.63 / 0 mV | 630.2 / 1312 uW | 1.96e13 / 9.74e12 | 15.1 / 15.4 mV |
| tt | schematic | 4 / 4 mV | | 231.9 / 389.2 uW | 5.72e13 / 3.41e13 | |
| ss_cold | schematic | 5.5 / 8 mV | | 148.1 / 196.4 uW | 8.33e13 / 5.87e13 | |
| ff_hot | schematic | 5.5 / 4 mV | | 418.5 / 856.3 uW | 3.05e13 / 1.57e13 | |

At ss_cold the drawn master does not follow the front end within EN: the trip points move by
42 to 90 mV with the last decision (ff_hyst_mv over the 20 seeds), so no amplitude under 100 mV
decides right; X is 1.7 times the schematic's at tt and 1.4 times at ff_hot (the aim was 1.5).
Before, at ss_cold no step down to 2 mV erred on ones (a1 at most 2 mV). This, the 60 % duty row
at ss_cold (and the 40 % row on its edge) and the higher W (clock wire and the equalised
master's inverters) are open, with the attempts, in doc/failures.md.

Figures from `signoff sim signoff/decision_ff.toml ff_tran --corner C --at amp=0.1 --at
ckskew=S --at duty=D` (the flip-flop extracted; `--schematic` for the schematic row), `make
ff_x`, `make paircap`; DRC and LVS from `signoff run signoff/decision_ff.toml --only
drc,lvs,pex`.

The planted layout fault pair_gates_uncrossed (the input pair's gates run straight instead of
crossing) fails LVS.

![decision flip-flop schematic](doc/img/decision_ff_sch.png)
![decision flip-flop layout](doc/img/decision_ff_layout.png)

The whole receiver with this flip-flop extracted (every other cell on its schematic):
`signoff sim signoff/wigdec.toml rx_prbs --corner C` after `signoff extract
signoff/wigdec.toml decision_ff`, at commit 491f317, 127 counted bits of PRBS7 from the test leg:

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| errors of 127; LOCK; ERRCNT | 0; 1; 0 | 0; 1; 0 | 0; 1; 0 |
| tail_ratio_pct (clock_current_control, at most 5 %) | 2.55 | 1.42 | 3.41 |
| vbn_ripple_mv (project row, at most 10 mV pp) | 0.84 | 0.71 | 1.14 |
| xoff_ns (mean crossing offset from CK2's low-phase centre) | 0.003 | 0.006 | 0.011 |
| power_mw (all supplies; supply_power at most 8 at tt) | 2.83 | 1.29 | 5.01 |

The flip-flop before this pass gave tail_ratio_pct 1.68 / 0.65 / 2.17 and 2.51 / 1.11 / 4.33 mW
(the same bench, its extracted cell); vbn_ripple_mv was 29.08 at tt with the tail's gate on VBN
(schematic flip-flop, doc/failures.md).

### Sensitivity (model)

The model bench (benches/model.tcl, bench model of signoff/wigdec.toml) simulates at each corner
the TIA and the chain (.ac, .dc, .noise), the trim DAC's 32 codes and the test leg (.op, nominal
and 10 mismatch seeds for the DNL), the extracted flip-flop's X (ff_tran stepping the
amplitude down) and its input offset at 20 fixed mismatch seeds (ff_offset), fits
model/channel.sv (two second-order sections, a tanh limiter, the offset, each code's current,
the leg, Gaussian noise of sigma at the decision, a decision at the sampling instant with X and
the flip-flop's offset), and runs the tester (model/tester.tcl) on it: with the leg running
PRBS7 it steps the 32 codes, keeps those with the test-mode checker locked and ERRCNT 0 after a
64-bit preamble, takes the window's centre (the higher of two middle codes) and lowers it by k
steps, k chosen from the measured Iu and leg current so that the threshold lands nearest 4 uA
(half the 8 uA stretch) with the zeros' Q at least 7.035. With the leg off and a 0-to-Ipp PRBS7
photocurrent, the sensitivity is the least Ipp at which Q of the inner eye reaches 6 (BER 1e-9),
the threshold swept over -(Iu + DNL) .. +(2 Iu + DNL) about its ideal place, with the worst of
the 20 flip-flop offsets in the model. Terms as the model printed them (bench model of the
.ci/run signoff run in a clean clone, 2026-12-25: schematic cells and the extracted flip-flop of
this pass; `make model` before this pass is in doc/results/model.txt):

| term (uA pp at IN) | tt | ss_cold | ff_hot |
|---|---|---|---|
| window of error-free codes (checker locked, ERRCNT 0), centre, k, held code | 17-23, 20, 2, 18 | 18-23, 21, 1, 20 | 17-23, 20, 2, 18 |
| threshold, leg mean - 2k Iu | 3.19 | 4.28 | 3.84 |
| placement, ones' side 2 Iu + DNL | 1.85 | 1.63 | 2.22 |
| placement, zeros' side Iu + DNL | 1.00 | 0.90 | 1.17 |
| 6 sigma (sigma at the decision, rx_noise's .noise to 10 GHz) | 1.02 | 0.82 | 1.29 |
| ISI at the sensitivity | 0.00 | 0.00 | 0.02 |
| X/2 referred to IN (X 8 / 100 / 5.5 mV) | 0.13 | 1.57 | 0.11 |
| flip-flop offset, worst of 20 seeds (mV at its input; uA at IN) | -36.4; -1.18 | -47.0; -1.48 | -38.4; -1.51 |
| what that offset adds to the sensitivity (cancelled by the tester) | 0.00 | 0.00 | 0.00 |
| **sensitivity, sens_uapp** | **6.19** | **8.30** | **7.47** |
| error ratio's floor: Q with the leg's 16 Iu as light (row: at least 7.035, 1e-12) | 12.1 | 13.2 | 11.8 |

Before this pass (`make model`, doc/results/model.txt) the sensitivity was 6.19 / 6.92 / 7.52 uA
pp: at ss_cold X/2 grew from 0.19 to 1.57 uA with the drawn flip-flop's X (README, flip-flop).
The model's sigma is a .noise estimate of one static state (ngspice has no periodic noise), and
X has no noise or mismatch in it. `make budget` (doc/results/budget.txt), the same sum by hand
from block benches, gave 6.42 / 5.67 / 7.87 uA pp with k = 2 at every corner and 7.83 and
5.37 uA pp at the ss res-low and ff res-high crossings, which the model does not run. The error
ratio against Ipp per corner is in doc/datasheet.md.

### Open

signoff/pending holds no row, part or fault of the specification: all are built and met. It
keeps the project's own open finding on the post-amplifier's swing budget
(review:R4:itail_rl), a row of the drawn flip-flop's own configuration that three recorded
attempts left unmet, ff_decision_ck2_duty_60 at ss_cold (9 errors of 40, extracted; 0 at tt and
ff_hot and on the schematic), and two figures of this pass: the drawn flip-flop's X at ss_cold
(100 mV against 8 mV on the schematic) and, from it, the model's sensitivity at ss_cold over its
stretch (8.30 against 8 uA pp; the row of 12 is met). ff_decision_ck2_duty_40 is met at ss_cold
in the signoff run but on the edge (2 of 40 when the same deck runs outside signoff). The
flip-flop's power is also twice the first drawing's. doc/design_review.rst has the reviews' tables (R, S, L, M and N findings) and
doc/failures.md the design failures met, with their attempts.

Recorded make targets (not part of CI, results in doc/results/): `make postamp_ac`
(post-amplifier gain, bandwidth, gm/Id and tail headroom per stage), `make crossings` (each
block's shortest bench, the flip-flop alone among them, at five crossing corners outside the
lock), `make ff_x` (the flip-flop's X, W and index, extracted and schematic), `make budget`,
`make model` (the model bench at the three corners, doc/results/model.txt and each corner's Q
against Ipp, doc/results/ber_curve_C.txt), `make datasheet_data` (the datasheet's benches at the
three corners, doc/results/datasheet.txt); `make plots`, `make datasheet_model plot_ber`,
`make sch_png` and `make layout_png` draw the pictures (the plots with matplotlib, installed
from PyPI into build/venv). `make logic_tb`, `make logic_reset` and `make flow` run the logic's
three benches outside signoff.

## Commands

    make          netlists of the cells (xschem), the test logic (Icarus) and the flip-flop's
                  layout (Magic, build/gds/decision_ff.gds)
    make sim      the whole receiver on transistors at tt: trim, latency pre-run, 64-bit
                  preamble and 127 PRBS7 bits, the test-mode logic in d_cosim; prints the
                  code, L, errors, LOCK, ERRCNT, tail ratio and power
    make test     the Tcl measurement, model and logic tests, then signoff run on each configuration
                  in signoff/ (the test command; .ci/run calls it)

The project needs `signoff`, the sign-off command of this machine, beside ngspice 45, xschem,
Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its stock flow in $FLOW_HOME,
tclsh 8.6 with tcltest and the sky130A kit under $PDK_ROOT. signoff judges the rows against the locked limits (signoff/wigdec.limits.toml and
signoff/decision_ff.limits.toml), runs DRC, LVS and extraction of the drawn flip-flop, and plants
the faults; its last line is the verdict, and only SIGNOFF PASS is signed off. In this tree
signoff/wigdec.toml ends SIGNOFF PASS and signoff/decision_ff.toml SIGNOFF OPEN, its one failing
row on signoff/pending (2026-12-25, .ci/run in a clean clone): the drawn flip-flop is not signed
off.

## Ports (spice/rx_top.spice)

IN (photodiode anode), CK2, CK, T0..T4 (trim code, offset binary), TD (test data), TEN (test
enable), DOUT, DOUTB, VDDA (TIAs, post-amplifier, DAC, bias), VDDF (the flip-flop's clocked
front end), VDDD (the flip-flop's clocks, latches and output), VDDL (test leg), VSSA. VDDF, VDDD
and VDDL are at the VDDA voltage; they are separate so that the tail current, the latches'
switching and the test current can each be read at their own pin.

## Layout of the tree

- xschem/BLOCK.sch: the seven leaf cells, each drawn as a circuit in xschem and its own source,
  with the reason for each size beside the device; build/netlist/BLOCK.spice is xschem's netlist.
- layout/decision_ff.tcl: the flip-flop's layout, a Magic script with the kit's generators;
  layout/paint.tcl: the painting helpers that each cell's layout script sources.
- spice/rx_top.spice: the receiver, with estimated wire loads between the blocks.
- benches/: plain ngspice decks; command benches rx_prbs.tcl (the whole circuit), model.tcl
  (the model's fit, tester and sensitivity), logic_tb, logic_reset and flow/ (the stock
  OpenROAD flow's configuration, constraints and timing script).
- rtl/: test-mode logic, tmode.sv holding prbs7_gen (CKT), prbs7_check and err_count (CK).
- model/: channel.sv (the real-number channel model), fit.tcl (its fit, Q and the sensitivity),
  tester.tcl (the trim tester).
- tools/: measurements (meas.tcl, post.tcl, budget.tcl, ff_x.tcl), the crossing runner, the
  loop-break netlist writer, the layout picture and the datasheet's plots (plots.py).
- tests/: tcltest cases (tests/cases: own inputs), planted faults (tests/faults).
- signoff/: the two configurations, the locked limits and the pending list.
- doc/: the datasheet, design review, failure notes, recorded results (doc/results) and
  pictures (doc/img).
