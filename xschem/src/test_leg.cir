* test_leg: switched test current of 16 Iu (15 uA at tt) for the TIA input.
* Sixteen repeated PMOS unit sources (the VBP unit: pfet_01v8_lvt W=2 L=2, Iu each) into one
*   cascode, then a PMOS steering pair: into IN when TD = 1, into a dummy load when TD = 0; both
*   steering switches open when TEN = 0. The dummy is an eighth-size copy of the TIA inverter
*   with its input tied to its output, so it sits at the TIA's trip point at every corner (within
*   0.08 V with the leg's current in it) and node B does not move when TD toggles. It draws
*   about 42 uA at tt from VDDA whatever TEN is (the price of a dummy that tracks IN).
* The cascode gate VC is made inside the cell from VBP: an lvt NMOS follower on VBP, sunk by a
*   long NMOS gated by TEN, gives VC = VBP - 0.45 V (about). With IN at the TIA's trip point the
*   leg puts 13.9 uA (ss_cold) to 15.6 uA (ff_hot) into IN (scratch .op decks, schematic). With
*   TEN = 0 that sink is off and VC is pulled to VDDA: the leg draws no current and leaks
*   0.13 uA into IN at ff_hot with IN at 1.28 V (the cascode and the open switch in series).
* Steering gates: GI = NAND(TD, TEN), GD = NAND(not TD, TEN). The NANDs pull down hard and pull
*   up weakly, so a switch closes before the other opens and node B never floats (clean edges).
.subckt test_leg IN TD TEN VBP VDDA VSSA
XU0 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit source 1 of 16: the VBP unit, Iu = 0.93 uA
XU1 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 2 of 16, repeated: own mismatch draw
XU2 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 3 of 16
XU3 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 4 of 16
XU4 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 5 of 16
XU5 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 6 of 16
XU6 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 7 of 16
XU7 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 8 of 16
XU8 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 9 of 16
XU9 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 10 of 16
XU10 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 11 of 16
XU11 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 12 of 16
XU12 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 13 of 16
XU13 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 14 of 16
XU14 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 15 of 16
XU15 A VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; unit 16 of 16: 16 Iu, 11 - 18.6 uA over corners
XPC B VC A VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.5 nf=4 ; cascode at 15 uA, wide for low Vsg (0.85 V ss_cold): hides the 16 unit drains from B
XNF VDDA VBP VC VSSA sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ; follower making VC = VBP - Vgs, Vgs 0.35 - 0.55 V over corners
XNK1 VC TEN NK VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ; follower load, two long devices in series: 1 - 3 uA while TEN = 1, off when TEN = 0
XNK2 NK TEN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ; second half of the follower load (low current keeps VC low at ss_cold)
XPV VC TEN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ; TEN = 0 pulls VC to VDDA: cascode off, so B falls and both switches leak far less
XSI IN GI B VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ; steering switch to IN: lvt minimum L; W=4 keeps the drop near 0.15 V at ss_cold
XSD DUM GD B VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ; steering switch to the dummy, same size: B stays put when TD toggles
XDN DUM DUM VSSA VSSA sky130_fd_pr__nfet_01v8_lvt L=0.25 W=0.5 nf=1 ; dummy load: an eighth-size copy of the TIA inverter, input tied to output
XDP DUM DUM VDDA VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ; its pfet, an eighth of the TIA's: DUM sits at the TIA trip point at every corner
XTN TDB TD VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ; TD inverter pull-down
XTP TDB TD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ; TD inverter pull-up, 2x for the weaker PMOS
XGIN1 GI TD GIM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; NAND for GI, series pull-down: strong, fast switch closing
XGIN2 GIM TEN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; second series pull-down of GI
XGIP1 GI TD VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ; weak pull-up: the switch opens slower than the other closes
XGIP2 GI TEN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ; weak pull-up from TEN
XGDN1 GD TDB GDM VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; NAND for GD, same sizes as GI's: symmetric steering
XGDN2 GDM TEN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ; second series pull-down of GD
XGDP1 GD TDB VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ; weak pull-up of GD
XGDP2 GD TEN VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ; weak pull-up of GD from TEN
.ends
