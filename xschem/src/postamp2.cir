* postamp2: second post-amplifier stage, resistively loaded differential pair.
* Input common mode is postamp1's output, 1.42 V at ss_cold, 1.49 V tt, 1.51 V ff_hot, so the
* tail has headroom: 10 copies of the VBN unit (nfet_01v8 W=2 L=1), Itail 65 uA ss_cold, 100 uA
* tt, 162 uA ff_hot. The pair is postamp1's (nfet_01v8_lvt, gm/Id at most 15 at every corner),
* which keeps the two stages alike.
* Gain gm*RL 2.9 to 3.0 at every corner; RL about 6.4 kOhm at tt; output common mode
* 1.39 V ss_cold, 1.48 V tt, 1.50 V ff_hot, the decision flip-flop's input.
* Figures: make postamp_ac (doc/results/postamp_ac.txt), schematic.
* OUTP-OUTN has the sign of INP-INN (OUTP is the drain of the INN device).
.subckt postamp2 INP INN OUTP OUTN VBN VDDA VSSA
XM1 OUTN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt L=0.25 W=2.8 nf=2 ; gm/Id 14.0 ss_cold, 10.4 tt, 7.1 ff_hot (at most 15); L=0.25 for ro well above RL
XM2 OUTP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt L=0.25 W=2.8 nf=2 ; matched to XM1; small W keeps postamp1's load light
XMT TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 L=1 W=20 nf=10 ; 10 fingers of the W=2 L=1 VBN unit: Itail 100 uA at tt
XRL1 VDDA OUTN VSSA sky130_fd_pr__res_high_po W=0.69 L=12.5 ; RL about 6.4 kOhm at tt: gain 3 with gm at the constant-gm current
XRL2 VDDA OUTP VSSA sky130_fd_pr__res_high_po W=0.69 L=12.5 ; matched to XRL1; W=0.69 for matching over W=0.35
.ends
