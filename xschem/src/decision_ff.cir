* decision_ff: decision flip-flop with clock current control.
* Front end A: nfet input pair whose current reaches the outputs only while CK2 is high (drain
* switches XS1/XS2 on CK2, tail from VBN): no current, so no DC path, while CK2 is low, which the
* bench places across the data transitions. Loads: res_high_po RL through PMOS switches on CK2B
* and a cross-coupled PMOS pair (gain boost, kept below latching). While CK2 is low the loads and
* the switches are off and OP/ON hold their last value (the high side kept at VDDA by the
* cross-coupled pair): the master never sees a reset level.
* Master: transfer-gate D-latch on OP/ON, transparent while CK is low, closes on CK rising (end of
* the second evaluation); slave: transfer-gate D-latch, transparent while CK is high.
* Clock inverters are inside; Q = 1 when INP > INN was decided.
* Supplies: VDDA feeds the clocked front end alone (its loads and cross-coupled pair, so all of
* the tail's current), VDDD the clock inverters, latches and output inverters: the front end's
* supply current is the tail current that clock current control gates, and the latches'
* switching stays off it.
.subckt decision_ff INP INN CK2 CK Q QB VBN VDDA VDDD VSSA
XIC2N CK2B CK2 VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ; CK2 inverter: drives the two load gates and the next inverter
XIC2P CK2B CK2 VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ; twice the nfet for a centred trip point
XIC2DN CK2D CK2B VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ; second inverter: CK2 in phase for the drain switches
XIC2DP CK2D CK2B VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ; twice the nfet
XICN CKB CK VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ; CK inverter: latch clocks, same delay as the CK2 chain
XICP CKB CK VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ; twice the nfet
XICDN CKD CKB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ; CK in phase for the latches
XICDP CKD CKB VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ; twice the nfet
XM1 D1 INP TAIL VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ; input pair: small gate load keeps postamp2 at 4.7 GHz (postamp_ac, tt)
XM2 D2 INN TAIL VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=2 ; matched to XM1
XMT TAIL VBN VSSA VSSA sky130_fd_pr__nfet_01v8 L=1 W=16 nf=8 ; 8 fingers of the W=2 L=1 VBN unit: 80 uA while CK2 is high, 40 uA mean
XS1 ON CK2D D1 VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ; clock switch: no current and ON isolated while CK2 is low
XS2 OP CK2D D2 VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ; matched to XS1
XL1 NL1 CK2B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; load switch, on only while evaluating: about 2 kOhm against RL
XRL1 NL1 ON VSSA sky130_fd_pr__res_high_po W=0.35 L=10 ; RL + switch about 16 kOhm: balanced output 1.16 V at tt, 0.85 V ss_cold, 1.41 V ff_hot, pair at the edge of triode
XL2 NL2 CK2B VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ; matched to XL1
XRL2 NL2 OP VSSA sky130_fd_pr__res_high_po W=0.35 L=10 ; matched to XRL1
XC1 ON OP VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ; cross-coupled pair: gain boost, holds the high side while CK2 is low
XC2 OP ON VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ; matched to XC1
XTMN1 OP CKB M VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; master input transfer gate, on while CK is low
XTMP1 OP CKD M VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ; its pfet
XTMN2 ON CKB MB VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; complementary side
XTMP2 ON CKD MB VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ; its pfet
XIMAN MBX M VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; master inverter M -> MBX
XIMAP MBX M VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ; its pfet
XIMBN MX MB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; master inverter MB -> MX
XIMBP MX MB VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ; its pfet
XFMN1 MX CKD M VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; master feedback transfer gate, on while CK is high
XFMP1 MX CKB M VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ; its pfet
XFMN2 MBX CKD MB VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; complementary side
XFMP2 MBX CKB MB VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ; its pfet
XIBAN MBS M VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; isolating inverter M -> MBS: the slave's stored charge must not reach the regenerating master loop
XIBAP MBS M VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ; its pfet
XIBBN MS MB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; isolating inverter MB -> MS, equal load on both master nodes
XIBBP MS MB VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ; its pfet
XTSN1 MS CKD S VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; slave input transfer gate, on while CK is high
XTSP1 MS CKB S VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ; its pfet
XTSN2 MBS CKD SB VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; complementary side
XTSP2 MBS CKB SB VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ; its pfet
XISAN SBX S VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; slave inverter S -> SBX
XISAP SBX S VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ; its pfet
XISBN SX SB VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; slave inverter SB -> SX
XISBP SX SB VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ; its pfet
XFSN1 SX CKB S VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; slave feedback transfer gate, on while CK is low
XFSP1 SX CKD S VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ; its pfet
XFSN2 SBX CKB SB VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ; complementary side
XFSP2 SBX CKD SB VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ; its pfet
XOQN Q SBX VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ; output inverter: drives a kit buf_2 and 20 fF in about 0.1 ns
XOQP Q SBX VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ; twice the nfet
XOQBN QB SX VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ; complementary output, equal load on the slave
XOQBP QB SX VDDD VDDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=2 ; twice the nfet
.ends
