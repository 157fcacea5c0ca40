* bias: beta-multiplier reference with start-up, and the trim-DAC unit current Iu.
* VBN: gate voltage of a diode-connected sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 (source at VSSA)
*   carrying 10 uA at tt; the current is the constant-gm current, so it tracks 1/R over corners.
*   postamp2's and the FF's tails are copies of that unit device.
* VBNL: gate voltage of four such units in parallel carrying one unit's current (a copy of the
*   beta-multiplier branch): about half the VBN overdrive, so a tail of these units stays in
*   saturation at a lower Vds (postamp1, whose input common mode is the TIA trip point).
* VBP: gate voltage of a diode-connected sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 (source at
*   VDDA) carrying Iu. The test leg's unit PMOS sources are copies of that device.
* VBD: gate voltage of a diode-connected sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 (source at VSSA)
*   carrying Iu. The trim DAC's unit NMOS sinks are copies of that device.
* Iu = (Ictat + Iptat)/4, 0.93 uA nominal: Ictat = Vgs(X)/RC, Vgs of an lvt NMOS at the
*   constant-gm current (falls with temperature and from ss to ff, as RC does), forced across RC by
*   a source follower; Iptat = a 1/22 copy of the constant-gm current (rises with temperature as
*   1/mu). Their sum sits in a PMOS diode of four units (VBP), mirrored into an NMOS diode of
*   four DAC units (VBD). Every resistor is res_high_po.
* Start-up (review R6): SU is pulled up by a weak PMOS and pulls VP low until VBN rises; the
*   CTAT loop and the Iu mirrors take their currents from the beta-multiplier's VP and VBN, so
*   none of them has a zero-current state once the beta-multiplier has started.
* Supply current at tt: 2 x 10 uA (beta-multiplier), 10 uA (VBNL), 0.6 uA (CTAT core), 3.7 uA
*   (VBP), 3.7 uA (VBD), under 1.5 uA (start-up pull-up): about 39 uA.
.subckt bias VBN VBNL VBP VBD VDDA VSSA
XP3 VBN VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; beta-multiplier mirror, same as P4: 1:1 branch currents
XP4 VP VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; lvt keeps Vsg near 0.85 V at ss_cold, 1.62 V, so N2 has Vds > 0.5 V
XN1 VBN VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; the VBN unit device itself: VBN is exactly the tail convention
XN2A VP VBN S VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; K = 4 (four repeated units): (1 - 1/sqrt K) = 0.5 of Vov over R1
XN2B VP VBN S VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; K unit 2 of 4
XN2C VP VBN S VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; K unit 3 of 4
XN2D VP VBN S VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; K unit 4 of 4
XR1 S VSSA VSSA sky130_fd_pr__res_high_po W=0.69 L=19.4 ; 9.4 kohm: 10.0 uA at tt (6.4 uA ss_cold, 16 uA ff_hot)
XPS1 SU VSSA SM VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ; start-up pull-up, two long devices in series: under 1 uA wasted
XPS2 SM VSSA VDDA VDDA sky130_fd_pr__pfet_01v8 W=0.42 L=10 nf=1 ; second half of the pull-up (L=20 alone has no valid ss model bin)
XNS2 VP SU VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ; start-up kick: pulls VP down while SU is high
XNS3 SU VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ; holds SU near 0 V once VBN is up: sinks 10x the pull-up current
XP5 D VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ; I0 = 0.5 uA for the CTAT core, hung from the beta-multiplier
XN5 D X VSSA VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=2 nf=1 ; CTAT core: X = Vgs at I0, 0.49 V tt, lvt for headroom at 1.62 V
XN6 VBP D X VSSA sky130_fd_pr__nfet_01v8_lvt W=4 L=1 nf=1 ; follower closing the loop, carries Ictat 3.2 uA into the VBP diode
XRC1 X RC1 VSSA sky130_fd_pr__res_high_po W=0.35 L=37.8 ; RC = 4 x 37 kohm: Ictat = 3.2 uA at tt, 3/4 of the VBP diode current
XRC2 RC1 RC2 VSSA sky130_fd_pr__res_high_po W=0.35 L=37.8 ; RC segment 2 of 4
XRC3 RC2 RC3 VSSA sky130_fd_pr__res_high_po W=0.35 L=37.8 ; RC segment 3 of 4
XRC4 RC3 VSSA VSSA sky130_fd_pr__res_high_po W=0.35 L=37.8 ; RC segment 4 of 4
XN7 VBP VBN VSSA VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=6.8 nf=1 ; Iptat = 0.45 uA tt: sets the PTAT share that centres Iu from ss_cold to ff_hot
XP8A VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; VBP diode, four test-leg units: carries 4 Iu
XP8B VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; VBP diode unit 2 of 4
XP8C VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; VBP diode unit 3 of 4
XP8D VBP VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; VBP diode unit 4 of 4
XP9A VBD VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; 4 Iu copy into the VBD diode, unit 1 of 4
XP9B VBD VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; copy unit 2 of 4
XP9C VBD VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; copy unit 3 of 4
XP9D VBD VBP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=2 L=2 nf=1 ; copy unit 4 of 4
XN9A VBD VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; VBD diode, four DAC units: Vds = Vgs near 0.7 V, as the DAC sinks see
XN9B VBD VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; VBD diode unit 2 of 4
XN9C VBD VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; VBD diode unit 3 of 4
XN9D VBD VBD VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=8 nf=1 ; VBD diode unit 4 of 4
XP10 VBNL VP VDDA VDDA sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ; copy of the beta-multiplier branch current (10 uA tt) into the VBNL diode; hangs from VP (R6)
XN10A VBNL VBNL VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; VBNL diode: four VBN units at one unit's current, half the overdrive
XN10B VBNL VBNL VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; VBNL diode unit 2 of 4
XN10C VBNL VBNL VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; VBNL diode unit 3 of 4
XN10D VBNL VBNL VSSA VSSA sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ; VBNL diode unit 4 of 4
.ends
