* postamp1: first post-amplifier stage, resistively loaded differential pair.
* Input common mode is the TIA trip point (about 0.68 V at ss_cold by plan), hence the
* nfet_01v8_lvt pair. Tail = 10 copies of the VBN unit (nfet_01v8 W=2 L=1 at 10 uA), 0.1 mA at tt.
* Gain gm*RL about 3 at gm/Id <= 15 (out of weak inversion at every corner); Itail*RL about 0.5 V
* (1 Vpp differential limit); output common mode VDD - Itail*RL/2, about VDD - 0.25 V.
* OUTP-OUTN has the sign of INP-INN (OUTP is the drain of the INN device).
.subckt postamp1 INP INN OUTP OUTN VBN VDDA VSSA
XM1 OUTN INP TAIL VSSA sky130_fd_pr__nfet_01v8_lvt L=0.25 W=5 nf=2 ; gm/Id about 14 at 50 uA (at most 15): gain 3 with RL; L=0.25 for ro well above RL
XM2 OUTP INN TAIL VSSA sky130_fd_pr__nfet_01v8_lvt L=0.25 W=5 nf=2 ; matched to XM1; W/L kept small: Cgs + Miller load of the previous stage
XMT TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 L=1 W=20 nf=10 ; 10 fingers of the W=2 L=1 VBN unit: Itail 100 uA
XRL1 VDDA OUTN VSSA sky130_fd_pr__res_high_po W=0.69 L=9.5 ; RL 5 kOhm at tt: gain 3, Itail*RL 0.5 V (output common mode VDD-0.25 V)
XRL2 VDDA OUTP VSSA sky130_fd_pr__res_high_po W=0.69 L=9.5 ; matched to XRL1; W=0.69 for matching over W=0.35
.ends
