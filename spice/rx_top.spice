*----------------------------------------------------------------------------------------------
* rx_top.spice: the Wigdec receiver front end, hand-written
*----------------------------------------------------------------------------------------------
* Light (current into IN) lowers OUTM against the replica's OUTR, so DOUT is 1 for light.
* Supplies, all at one voltage: VDDA (TIAs, post-amplifier, DAC, bias), VDDF (the flip-flop's
* clocked front end alone: its tail current), VDDD (its clocks, latches, outputs), VDDL (test leg).
* Cw capacitors are estimated wire loads between blocks, each with what it stands for.
.subckt rx_top IN CK2 CK T0 T1 T2 T3 T4 TD TEN DOUT DOUTB VDDA VDDF VDDD VDDL VSSA
* The input side: main TIA, replica TIA with the photodiode's 0.5 pF as a kit MIM capacitor.
Xtia  IN  OUTM VDDA VSSA tia
Xrep  INR OUTR VDDA VSSA tia
* 15.5 um x 15.5 um cap_mim_m3_1: 2 fF/um2 area + 0.38 fF/um edge = 0.48 + 0.024 = 0.50 pF
Xcrep INR VSSA sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1
Xdac  IN INR T0 T1 T2 T3 T4 VBD VDDA VSSA trim_dac
Xleg  IN TD TEN VBP VDDL VSSA test_leg
* Post-amplifier: OUTR on INP, OUTM on INN.
Xpa1  OUTR OUTM P1P P1N VBNL VDDA VSSA postamp1
Xpa2  P1P P1N P2P P2N VBN VDDA VSSA postamp2
Xff   P2P P2N CK2 CK DOUT DOUTB VBN VDDF VDDD VSSA decision_ff
Xbias VBN VBNL VBP VBD VDDA VSSA bias
* Estimated wire loads.
Cw_in   IN   VSSA 25f  ; pad-side route to the TIA, DAC and test leg, about 150 um of met2
Cw_inr  INR  VSSA 25f  ; the same route on the replica side, kept symmetric
Cw_om   OUTM VSSA 10f  ; TIA output to postamp1, about 60 um
Cw_or   OUTR VSSA 10f  ; replica output to postamp1, about 60 um
Cw_p1p  P1P  VSSA 5f   ; between the post-amplifier stages, abutted, about 30 um
Cw_p1n  P1N  VSSA 5f
Cw_p2p  P2P  VSSA 8f   ; postamp2 to the flip-flop, about 50 um
Cw_p2n  P2N  VSSA 8f
Cw_vbn  VBN  VSSA 30f  ; tail bias line to postamp2 and the flip-flop, about 200 um
Cw_vbnl VBNL VSSA 10f  ; postamp1 tail bias line, about 60 um
.ends rx_top
