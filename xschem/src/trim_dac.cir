* trim_dac: 5-bit offset-binary current DAC at the TIA inputs.
* Binary NMOS sinks of 1, 2, 4, 8 and 16 repeated unit devices (the VBD unit: nfet_01v8 W=2 L=8,
*   Iu each), each group steered to IN when its bit is 1 and to INR when it is 0, so the
*   differential current is (2*code - 31)*Iu and no code gives zero.
* T0..T4 are CMOS levels (0 / VDDA); an inverter per bit makes the complementary steering gate.
* IN and INR sit at the TIA trip point, 0.6 - 0.9 V: the sinks keep Vds near 0.6 V, above their
*   0.2 V saturation voltage, and the switches are minimum length to keep the capacitance on IN
*   to five small drains (about 2 fF).
* Supply current: 31 Iu = 29 uA at tt, always flowing (to IN or INR).
.subckt trim_dac IN INR T0 T1 T2 T3 T4 VBD VDDA VSSA
XS0_0 N0 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 0 sink unit 1 of 1: the VBD unit, W*L = 16 um^2 for unit mismatch near 1 %
XS1_0 N1 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 1 sink unit 1 of 2: the VBD unit, W*L = 16 um^2 for unit mismatch near 1 %
XS1_1 N1 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 1 sink unit 2 of 2, repeated so each copy has its own mismatch draw
XS2_0 N2 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 2 sink unit 1 of 4: the VBD unit, W*L = 16 um^2 for unit mismatch near 1 %
XS2_1 N2 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 2 sink unit 2 of 4, repeated so each copy has its own mismatch draw
XS2_2 N2 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 2 sink unit 3 of 4, repeated so each copy has its own mismatch draw
XS2_3 N2 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 2 sink unit 4 of 4, repeated so each copy has its own mismatch draw
XS3_0 N3 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 3 sink unit 1 of 8: the VBD unit, W*L = 16 um^2 for unit mismatch near 1 %
XS3_1 N3 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 3 sink unit 2 of 8, repeated so each copy has its own mismatch draw
XS3_2 N3 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 3 sink unit 3 of 8, repeated so each copy has its own mismatch draw
XS3_3 N3 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 3 sink unit 4 of 8, repeated so each copy has its own mismatch draw
XS3_4 N3 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 3 sink unit 5 of 8, repeated so each copy has its own mismatch draw
XS3_5 N3 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 3 sink unit 6 of 8, repeated so each copy has its own mismatch draw
XS3_6 N3 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 3 sink unit 7 of 8, repeated so each copy has its own mismatch draw
XS3_7 N3 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 3 sink unit 8 of 8, repeated so each copy has its own mismatch draw
XS4_0 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 1 of 16: the VBD unit, W*L = 16 um^2 for unit mismatch near 1 %
XS4_1 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 2 of 16, repeated so each copy has its own mismatch draw
XS4_2 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 3 of 16, repeated so each copy has its own mismatch draw
XS4_3 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 4 of 16, repeated so each copy has its own mismatch draw
XS4_4 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 5 of 16, repeated so each copy has its own mismatch draw
XS4_5 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 6 of 16, repeated so each copy has its own mismatch draw
XS4_6 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 7 of 16, repeated so each copy has its own mismatch draw
XS4_7 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 8 of 16, repeated so each copy has its own mismatch draw
XS4_8 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 9 of 16, repeated so each copy has its own mismatch draw
XS4_9 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 10 of 16, repeated so each copy has its own mismatch draw
XS4_10 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 11 of 16, repeated so each copy has its own mismatch draw
XS4_11 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 12 of 16, repeated so each copy has its own mismatch draw
XS4_12 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 13 of 16, repeated so each copy has its own mismatch draw
XS4_13 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 14 of 16, repeated so each copy has its own mismatch draw
XS4_14 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 15 of 16, repeated so each copy has its own mismatch draw
XS4_15 N4 VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; bit 4 sink unit 16 of 16, repeated so each copy has its own mismatch draw
XWI0 IN T0 N0 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 0 to IN when T0 = 1; minimum W: under 30 mV drop at 0.93 uA, least capacitance on IN
XWR0 INR TB0 N0 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 0 to INR when T0 = 0; same size as XWI0 for equal drops
XIN0 TB0 T0 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 0 inverter pull-down, static: minimum size
XIP0 TB0 T0 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; bit 0 inverter pull-up, 2x for the weaker PMOS
XWI1 IN T1 N1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 1 to IN when T1 = 1; minimum W: under 30 mV drop at 1.86 uA, least capacitance on IN
XWR1 INR TB1 N1 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 1 to INR when T1 = 0; same size as XWI1 for equal drops
XIN1 TB1 T1 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 1 inverter pull-down, static: minimum size
XIP1 TB1 T1 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; bit 1 inverter pull-up, 2x for the weaker PMOS
XWI2 IN T2 N2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 2 to IN when T2 = 1; minimum W: under 30 mV drop at 3.72 uA, least capacitance on IN
XWR2 INR TB2 N2 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 2 to INR when T2 = 0; same size as XWI2 for equal drops
XIN2 TB2 T2 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 2 inverter pull-down, static: minimum size
XIP2 TB2 T2 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; bit 2 inverter pull-up, 2x for the weaker PMOS
XWI3 IN T3 N3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 3 to IN when T3 = 1; minimum W: under 30 mV drop at 7.44 uA, least capacitance on IN
XWR3 INR TB3 N3 VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 3 to INR when T3 = 0; same size as XWI3 for equal drops
XIN3 TB3 T3 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 3 inverter pull-down, static: minimum size
XIP3 TB3 T3 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; bit 3 inverter pull-up, 2x for the weaker PMOS
XWI4 IN T4 N4 VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ; bit 4 to IN when T4 = 1; W=0.84: 15 uA at under 40 mV drop
XWR4 INR TB4 N4 VSSA sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ; bit 4 to INR when T4 = 0; same size as XWI4 for equal drops
XIN4 TB4 T4 VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; bit 4 inverter pull-down, static: minimum size
XIP4 TB4 T4 VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; bit 4 inverter pull-up, 2x for the weaker PMOS
.ends
