# Wigdec

Wigdec is a 250 Mb/s optical receiver front end for plastic-fibre links, on SkyWater SKY130
(sky130_fd_pr devices, one 1.8 V supply from 1.62 to 1.98 V, -40 to 125 C). A photodiode on IN
drives a shunt-feedback inverter TIA; an identical replica TIA with the photodiode's 0.5 pF on a
kit MIM capacitor gives the reference; a two-stage resistively loaded limiting post-amplifier
follows, and a decision flip-flop retimes the data. The flip-flop uses clock current control: its
differential front end draws current only while CK2 (twice the bit rate) is high, and CK2 is
phased so that no current flows while the data is in transition. A 5-bit trim DAC cancels the
input offset, a switched test leg injects a test pattern, and a beta-multiplier with start-up
biases everything. Test-mode logic is synthesisable SystemVerilog.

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

## Results

Figures from one `signoff run signoff/wigdec.toml` of this tree, all on the **schematic**
netlists of the cells (transistors of the kit; no layout is drawn or extracted yet), read from
build/signoff/wigdec/spec/values.csv. Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
res and cap high), ff_hot (ff, 1.98 V, 125 C, res and cap low).

| row | limit | tt | ss_cold | ff_hot | bench |
|---|---|---|---|---|---|
| tia_transimpedance | >= 66 dBOhm | 70.63 | 71.50 | 69.21 | tia_ac |
| tia_bandwidth | >= 170 MHz | 479.7 | 486.9 | 351.2 | tia_ac |
| tia_phase_margin | >= 50 deg | 86.1 | 81.9 | 93.7 | tia_loop |
| input_noise | <= 0.5 uA rms | 0.088 | 0.077 | 0.110 | rx_noise |
| offset_residual (20 mismatch samples, tt) | <= 1.5 uA | worst 0.935 | | | rx_trim |
| offset_before_trim (stretch, no limit) | | -6.65 to 5.44 | | | rx_trim |
| trim_range | >= 20 uA | 29.06 | 27.49 | 31.63 | rx_trim |
| prbs_typical (127 PRBS7 bits) | 0 errors | 0 | | | rx_prbs |
| prbs_every_corner (schematic flip-flop) | 0 errors | 0 | 0 | 0 | rx_prbs |
| prbs_bits_checked | >= 127 | 127 | 127 | 127 | rx_prbs |
| prbs_test_amplitude | <= 20 uA pp | 16.96 | 14.97 | 18.67 | rx_prbs |
| supply_power | <= 8 mW | 2.27 | | | rx_prbs |
| bias_startup | started | 1 | 1 | 1 | bias_start |
| clock_current_control (project row) | <= 5 % | 0.45 | 0.56 | 0.38 | rx_prbs |

clock_current_control is the project's own row: the charge of the flip-flop's clocked front end
within +-0.25 ns of the data crossings over its charge in the evaluation windows. The planted
fault ck2_inverted (one CK2 inversion too many) leaves every other row met and fails this one.

Not built yet, and so not measured: the real-number model and tester (sensitivity,
model_bandwidth_agreement), the checker and error counter (logic_bench, logic_single_flip,
logic_reset), the flow of the test logic (flow_*), the drawn flip-flop, three of the four planted
faults and the datasheet. signoff/pending lists each with its reason, and the project's own open
findings (post-amplifier swing budget, Iu and postamp1's tail at crossing corners); doc/design_review.rst has the
review's table and doc/failures.md the design failures met.

Recorded make targets: `make postamp_ac` (post-amplifier gain, bandwidth, gm/Id and tail headroom
per stage, doc/results/postamp_ac.txt) and `make crossings` (each block's shortest bench at
crossing corners outside the lock, doc/results/crossings.txt); both on the schematic.

## Commands

    make          netlists of the cells (xschem) and the test logic (Icarus)
    make sim      the whole receiver on transistors at tt: trim, latency pre-run, 40-bit
                  preamble and 127 PRBS7 bits; prints the code, L, errors, tail ratio and power
    make test     the Tcl measurement and logic tests, then signoff run on each configuration
                  in signoff/ (the test command; .ci/run calls it)

The project needs `signoff`, the sign-off command of this machine, beside ngspice 45, xschem,
Icarus Verilog, tclsh 8.6 with tcltest and the sky130A kit under $PDK_ROOT. signoff judges the
rows against the locked limits (signoff/wigdec.limits.toml); its last line is the verdict, and
only SIGNOFF PASS is signed off. This tree ends SIGNOFF OPEN: all that fails is on
signoff/pending.

## Ports (spice/rx_top.spice)

IN (photodiode anode), CK2, CK, T0..T4 (trim code, offset binary), TD (test data), TEN (test
enable), DOUT, DOUTB, VDDA (TIAs, post-amplifier, DAC, bias), VDDF (the flip-flop's clocked
front end), VDDD (the flip-flop's clocks, latches and output), VDDL (test leg), VSSA. VDDF, VDDD
and VDDL are at the VDDA voltage; they are separate so that the tail current, the latches'
switching and the test current can each be read at their own pin.

## Layout of the tree

- xschem/src/BLOCK.cir: the hand-written device lists of the leaf cells, with the reason for
  each size beside the device; xschem/BLOCK.sch is generated from them by tools/cir2sch.tcl
  (`make sch`), and build/netlist/BLOCK.spice by xschem.
- spice/rx_top.spice: the receiver, with estimated wire loads.
- benches/: plain ngspice decks, and rx_prbs.tcl (the whole-circuit bench).
- rtl/: test-mode logic. tools/: measurements (meas.tcl, post.tcl) and generators.
- tests/: tcltest cases (tests/cases: own inputs), planted faults (tests/faults).
- signoff/: the configuration, the locked limits and the pending list.
