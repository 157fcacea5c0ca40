* postamp1: first post-amplifier stage, resistively loaded differential pair.
* Input common mode is the TIA trip point, 0.88 V at ss_cold, 1.06 V tt, 1.28 V ff_hot, hence
* the nfet_01v8_lvt pair. The pair's gm/Id is held at most 15 at every corner (R4), so its Vgs
* is 0.77 V at ss_cold and the tail keeps only about 0.1 V: the tail is 40 units of the W=2 L=1
* device at VBNL (four units carrying one unit's current, so about half the VBN overdrive):
* Vdsat 0.074 V at ss_cold. Itail 58 uA ss_cold, 96 uA tt, 160 uA ff_hot (the constant-gm
* current of the bias cell).
* Gain gm*RL 2.8 to 3.0 at every corner (the constant-gm bias holds gm*RL); RL about 6.4 kOhm at
* tt; Itail*RL 0.41 V ss_cold, 0.62 V tt, 0.94 V ff_hot (output common mode VDD - Itail*RL/2).
* Figures: make postamp_ac (doc/results/postamp_ac.txt), schematic.
* OUTP-OUTN has the sign of INP-INN (OUTP is the drain of the INN device).
.subckt postamp1 INP INN OUTP OUTN VBNL VDDA VSSA
XM1 OUTN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt L=0.25 W=2.8 nf=2 ; gm/Id 14.5 ss_cold, 10.6 tt, 7.3 ff_hot (at most 15); L=0.25 for ro well above RL
XM2 OUTP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt L=0.25 W=2.8 nf=2 ; matched to XM1; small W keeps the TIA's load and the stage at 2.7 GHz or more
XMT TAIL VBNL VSSA VSSA sky130_fd_pr__nfet_01v8 L=1 W=80 nf=40 ; 40 fingers of the W=2 L=1 unit at VBNL: Itail 96 uA at tt, in saturation down to 0.074 V at ss_cold
XRL1 VDDA OUTN VSSA sky130_fd_pr__res_high_po W=0.69 L=12.5 ; RL about 6.4 kOhm at tt: gain 3 with gm at the constant-gm current
XRL2 VDDA OUTP VSSA sky130_fd_pr__res_high_po W=0.69 L=12.5 ; matched to XRL1; W=0.69 for matching over W=0.35
.ends
