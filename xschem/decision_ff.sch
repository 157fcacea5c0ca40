v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 180 -1810 3080 -1810 {}
L 4 180 460 3080 460 {}
T {------------------------------------------------------------------------} 200 -1780 0 0 0.4 0.4 {}
T {decision_ff.sch: decision flip-flop with clock current control} 200 -1750 0 0 0.4 0.4 {}
T {------------------------------------------------------------------------} 200 -1720 0 0 0.4 0.4 {}
T {Q = 1 when INP > INN was decided. VDDA feeds the clocked front end alone, VDDD the clocks, latches and outputs.
Front end: current flows only while CK2 is high (drain switches on CK2D, load switches on CK2B); while CK2 is low it holds OP and ON.
Master: holds while CK is high; precharged to VSSA by PC, a short pulse after CK falls; transparent while CK2 is high and CK is low (EN), the second evaluation.
Slave: transparent while CK is high.} 200 -1640 0 0 0.25 0.25 {}
C {iopin.sym} 220 -1500 0 0 {name=p1 lab=INP}
C {iopin.sym} 220 -1470 0 0 {name=p2 lab=INN}
C {iopin.sym} 220 -1440 0 0 {name=p3 lab=CK2}
C {iopin.sym} 220 -1410 0 0 {name=p4 lab=CK}
C {iopin.sym} 220 -1380 0 0 {name=p5 lab=Q}
C {iopin.sym} 220 -1350 0 0 {name=p6 lab=QB}
C {iopin.sym} 220 -1320 0 0 {name=p7 lab=VBN}
C {iopin.sym} 220 -1290 0 0 {name=p8 lab=VDDA}
C {iopin.sym} 220 -1260 0 0 {name=p9 lab=VDDD}
C {iopin.sym} 220 -1230 0 0 {name=p10 lab=VSSA}

T {Front end (VDDA): evaluates while CK2 is high} 860 -1320 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 940 -1200 0 0 {name=L1 L=0.15 W=1 nf=1 body=VDDA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -1200 0 1 {name=L2 L=0.15 W=1 nf=1 body=VDDA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -1200 0 0 {name=l1 lab=CK2B}
C {lab_pin.sym} 1320 -1200 0 1 {name=l2 lab=CK2B}
N 960 -1230 1060 -1230 {lab=VDDA}
N 1060 -1230 1180 -1230 {lab=VDDA}
N 1180 -1230 1280 -1230 {lab=VDDA}
C {lab_pin.sym} 960 -1230 0 0 {name=l3 lab=VDDA}
T {XL1: load switch, on only while evaluating:
about 2 kOhm against RL} 820 -1215 0 1 0.18 0.18 {}
T {XL2: matched to XL1} 1420 -1210 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po.sym} 960 -1100 2 1 {name=RL1 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1280 -1100 2 0 {name=RL2 W=0.35 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 940 -1100 0 0 {name=l4 lab=VSSA}
C {lab_pin.sym} 1300 -1100 0 1 {name=l5 lab=VSSA}
N 960 -1170 960 -1130 {lab=NL1}
N 1280 -1170 1280 -1130 {lab=NL2}
C {lab_wire.sym} 960 -1150 3 0 {name=l81 lab=NL1}
C {lab_wire.sym} 1280 -1150 3 0 {name=l82 lab=NL2}
T {XRL1: RL + switch about 16 kOhm: OP/ON common mode at
the end of an evaluation 1.01 V tt, 1.00 V ss_cold,
0.91 V ff_hot (ff_tran, 100 mV)} 820 -1125 0 1 0.18 0.18 {}
T {XRL2: matched to XRL1} 1420 -1110 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 -990 0 1 {name=C1 L=0.5 W=0.42 nf=1 body=VDDA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 -990 0 0 {name=C2 L=0.5 W=0.42 nf=1 body=VDDA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1060 -1230 1060 -1020 {lab=VDDA}
N 1180 -1230 1180 -1020 {lab=VDDA}
N 960 -1070 960 -960 {lab=ON}
N 960 -960 960 -920 {lab=ON}
N 960 -960 1060 -960 {lab=ON}
N 1280 -1070 1280 -960 {lab=OP}
N 1280 -960 1280 -920 {lab=OP}
N 1180 -960 1280 -960 {lab=OP}
N 1100 -990 1180 -960 {lab=OP}
N 1140 -990 1060 -960 {lab=ON}
C {lab_wire.sym} 960 -1010 3 0 {name=l6 lab=ON}
C {lab_wire.sym} 1280 -1010 3 0 {name=l7 lab=OP}
T {XC1, XC2: cross-coupled pair: gain boost;
holds the high side while CK2 is low} 1420 -1000 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 940 -890 0 0 {name=S1 L=0.15 W=2 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -890 0 1 {name=S2 L=0.15 W=2 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -890 0 0 {name=l8 lab=CK2D}
C {lab_pin.sym} 1320 -890 0 1 {name=l9 lab=CK2D}
T {XS1: clock switch: no current, and ON
isolated, while CK2 is low} 820 -905 0 1 0.18 0.18 {}
T {XS2: matched to XS1} 1420 -900 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet3_01v8.sym} 940 -780 0 0 {name=M1 L=0.15 W=3 nf=2 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 -780 0 1 {name=M2 L=0.15 W=3 nf=2 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 960 -860 960 -810 {lab=D1}
N 1280 -860 1280 -810 {lab=D2}
C {lab_wire.sym} 960 -835 3 0 {name=l10 lab=D1}
C {lab_wire.sym} 1280 -835 3 0 {name=l11 lab=D2}
N 920 -780 880 -780 {lab=INP}
N 1320 -780 1360 -780 {lab=INN}
C {lab_pin.sym} 880 -780 0 0 {name=l12 lab=INP}
C {lab_pin.sym} 1360 -780 0 1 {name=l13 lab=INN}
T {XM1: input pair: small gate load on postamp2
(bw2 4.1 GHz at tt, make postamp_ac)} 820 -770 0 1 0.18 0.18 {}
T {XM2: matched to XM1} 1420 -790 0 0 0.18 0.18 {}
N 960 -750 960 -720 {lab=TAIL}
N 960 -720 1120 -720 {lab=TAIL}
N 1120 -720 1280 -720 {lab=TAIL}
N 1280 -750 1280 -720 {lab=TAIL}
N 1120 -720 1120 -690 {lab=TAIL}
C {lab_wire.sym} 1040 -720 0 0 {name=l14 lab=TAIL}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -660 0 0 {name=MT L=1 W=16 nf=8 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1080 -660 1040 -660 {lab=VBN}
C {lab_pin.sym} 1040 -660 0 0 {name=l15 lab=VBN}
C {lab_pin.sym} 1120 -630 0 1 {name=l16 lab=VSSA}
T {XMT: 8 fingers of the W=2 L=1 VBN unit: 8 unit currents (80 uA at tt);
ff_tran, tt, reads 100-110 uA while evaluating: the switching tail
lifts VBN by up to 70 mV through its gate capacitance} 1240 -670 0 0 0.18 0.18 {}

T {Clock inverters (VDDD)} 860 -540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -440 0 0 {name=IC2P L=0.15 W=3.36 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -320 0 0 {name=IC2N L=0.15 W=1.68 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 -440 980 -380 {lab=CK2}
N 980 -380 980 -320 {lab=CK2}
N 1020 -410 1020 -380 {lab=CK2B}
N 1020 -380 1020 -350 {lab=CK2B}
N 940 -380 980 -380 {lab=CK2}
C {lab_pin.sym} 940 -380 0 0 {name=l17 lab=CK2}
C {lab_pin.sym} 1020 -470 0 1 {name=l18 lab=VDDD}
C {lab_pin.sym} 1020 -290 0 1 {name=l19 lab=VSSA}
N 1020 -380 1140 -380 {lab=CK2B}
C {lab_wire.sym} 1090 -380 0 0 {name=l20 lab=CK2B}
C {sky130_fd_pr/pfet3_01v8.sym} 1160 -440 0 0 {name=IC2DP L=0.15 W=3.36 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1160 -320 0 0 {name=IC2DN L=0.15 W=1.68 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1140 -440 1140 -380 {lab=CK2B}
N 1140 -380 1140 -320 {lab=CK2B}
N 1180 -410 1180 -380 {lab=CK2D}
N 1180 -380 1180 -350 {lab=CK2D}
N 1180 -380 1240 -380 {lab=CK2D}
C {lab_pin.sym} 1240 -380 0 1 {name=l21 lab=CK2D}
C {lab_pin.sym} 1180 -470 0 1 {name=l22 lab=VDDD}
C {lab_pin.sym} 1180 -290 0 1 {name=l23 lab=VSSA}
T {XIC2N: twice the first cut's: with the
drawn wiring CK2D followed CK2 by 0.34 ns
at ss_cold; now 0.22 ns (extracted)
XIC2P: twice the nfet, centred trip point} 940 -260 0 0 0.15 0.15 {}
T {XIC2DN: CK2 in phase for the
drain switches; as XIC2N
XIC2DP: twice the nfet} 1120 -260 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1420 -440 0 0 {name=ICP L=0.15 W=3.36 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 -320 0 0 {name=ICN L=0.15 W=1.68 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 -440 1400 -380 {lab=CK}
N 1400 -380 1400 -320 {lab=CK}
N 1440 -410 1440 -380 {lab=CKB}
N 1440 -380 1440 -350 {lab=CKB}
N 1360 -380 1400 -380 {lab=CK}
C {lab_pin.sym} 1360 -380 0 0 {name=l24 lab=CK}
C {lab_pin.sym} 1440 -470 0 1 {name=l25 lab=VDDD}
C {lab_pin.sym} 1440 -290 0 1 {name=l26 lab=VSSA}
N 1440 -380 1560 -380 {lab=CKB}
C {lab_wire.sym} 1510 -380 0 0 {name=l27 lab=CKB}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 -440 0 0 {name=ICDP L=0.15 W=3.36 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -320 0 0 {name=ICDN L=0.15 W=1.68 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1560 -440 1560 -380 {lab=CKB}
N 1560 -380 1560 -320 {lab=CKB}
N 1600 -410 1600 -380 {lab=CKD}
N 1600 -380 1600 -350 {lab=CKD}
N 1600 -380 1660 -380 {lab=CKD}
C {lab_pin.sym} 1660 -380 0 1 {name=l28 lab=CKD}
C {lab_pin.sym} 1600 -470 0 1 {name=l29 lab=VDDD}
C {lab_pin.sym} 1600 -290 0 1 {name=l30 lab=VSSA}
T {XICN: latch clocks; twice the first
cut's: with the drawn wiring CKD followed
CK by 0.48 ns at ss_cold; now 0.27 ns
(extracted)
XICP: twice the nfet} 1360 -260 0 0 0.15 0.15 {}
T {XICDN: CK in phase for
the latches; as XICN
XICDP: twice the nfet} 1540 -260 0 0 0.15 0.15 {}

T {Master clock gate (VDDD)} 860 -180 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1000 -100 0 0 {name=ICBP L=0.15 W=1.68 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 20 0 0 {name=ICBN L=0.15 W=0.84 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 980 -100 980 -40 {lab=CKD}
N 980 -40 980 20 {lab=CKD}
N 1020 -70 1020 -40 {lab=CKDB}
N 1020 -40 1020 -10 {lab=CKDB}
N 940 -40 980 -40 {lab=CKD}
C {lab_pin.sym} 940 -40 0 0 {name=l87 lab=CKD}
C {lab_pin.sym} 1020 -130 0 1 {name=l88 lab=VDDD}
C {lab_pin.sym} 1020 50 0 1 {name=l89 lab=VSSA}
N 1020 -40 1080 -40 {lab=CKDB}
C {lab_pin.sym} 1080 -40 0 1 {name=l90 lab=CKDB}
C {sky130_fd_pr/pfet3_01v8.sym} 1120 -90 0 0 {name=ENP1 L=0.15 W=1.68 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -90 0 1 {name=ENP2 L=0.15 W=1.68 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1140 -120 1280 -120 {lab=VDDD}
C {lab_pin.sym} 1140 -120 0 0 {name=l91 lab=VDDD}
C {lab_pin.sym} 1100 -90 0 0 {name=l92 lab=CK2}
C {lab_pin.sym} 1320 -90 0 1 {name=l93 lab=CKDB}
N 1140 -60 1140 -40 {lab=ENB}
N 1280 -60 1280 -40 {lab=ENB}
N 1140 -40 1200 -40 {lab=ENB}
N 1200 -40 1280 -40 {lab=ENB}
N 1200 -40 1200 -10 {lab=ENB}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 20 0 0 {name=ENN1 L=0.15 W=1.68 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 20 0 0 {name=l94 lab=CK2}
N 1200 50 1200 70 {lab=NX}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 100 0 0 {name=ENN2 L=0.15 W=1.68 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1160 100 0 0 {name=l95 lab=CKDB}
C {lab_pin.sym} 1200 130 0 1 {name=l96 lab=VSSA}
N 1280 -40 1400 -40 {lab=ENB}
C {lab_wire.sym} 1340 -40 0 0 {name=l97 lab=ENB}
C {sky130_fd_pr/pfet3_01v8.sym} 1420 -100 0 0 {name=IENP L=0.15 W=1.68 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1420 20 0 0 {name=IENN L=0.15 W=0.84 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1400 -100 1400 -40 {lab=ENB}
N 1400 -40 1400 20 {lab=ENB}
N 1440 -70 1440 -40 {lab=EN}
N 1440 -40 1440 -10 {lab=EN}
N 1440 -40 1500 -40 {lab=EN}
C {lab_pin.sym} 1500 -40 0 1 {name=l98 lab=EN}
C {lab_pin.sym} 1440 -130 0 1 {name=l99 lab=VDDD}
C {lab_pin.sym} 1440 50 0 1 {name=l100 lab=VSSA}
T {Precharge pulse (VDDD)} 1600 -120 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1680 -40 0 0 {name=D1P L=0.35 W=0.84 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1680 80 0 0 {name=D1N L=0.35 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1660 -40 1660 20 {lab=CKD}
N 1660 20 1660 80 {lab=CKD}
N 1700 -10 1700 20 {lab=Y1}
N 1700 20 1700 50 {lab=Y1}
N 1620 20 1660 20 {lab=CKD}
C {lab_pin.sym} 1620 20 0 0 {name=l112 lab=CKD}
C {lab_pin.sym} 1700 -70 0 1 {name=l113 lab=VDDD}
C {lab_pin.sym} 1700 110 0 1 {name=l114 lab=VSSA}
N 1700 20 1800 20 {lab=Y1}
C {lab_wire.sym} 1750 20 0 0 {name=l115 lab=Y1}
C {sky130_fd_pr/pfet3_01v8.sym} 1820 -40 0 0 {name=D2P L=0.35 W=0.84 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 1820 80 0 0 {name=D2N L=0.35 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 1800 -40 1800 20 {lab=Y1}
N 1800 20 1800 80 {lab=Y1}
N 1840 -10 1840 20 {lab=Z}
N 1840 20 1840 50 {lab=Z}
C {lab_pin.sym} 1840 -70 0 1 {name=l116 lab=VDDD}
C {lab_pin.sym} 1840 110 0 1 {name=l117 lab=VSSA}
N 1840 20 1900 20 {lab=Z}
C {lab_pin.sym} 1900 20 0 1 {name=l118 lab=Z}
C {sky130_fd_pr/pfet3_01v8.sym} 1960 -30 0 0 {name=PGP1 L=0.15 W=0.84 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2120 -30 0 0 {name=PGP2 L=0.15 W=0.84 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 -30 0 0 {name=PGP3 L=0.15 W=0.84 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
N 1980 -60 2140 -60 {lab=VDDD}
N 2140 -60 2300 -60 {lab=VDDD}
C {lab_pin.sym} 1980 -60 0 0 {name=l119 lab=VDDD}
C {lab_pin.sym} 1940 -30 0 0 {name=l120 lab=CKB}
C {lab_pin.sym} 2100 -30 0 0 {name=l129 lab=CK2B}
C {lab_pin.sym} 2260 -30 0 0 {name=l121 lab=Z}
N 1980 0 1980 20 {lab=PCB}
N 2140 0 2140 20 {lab=PCB}
N 2300 0 2300 20 {lab=PCB}
N 1980 20 2140 20 {lab=PCB}
N 2140 20 2300 20 {lab=PCB}
N 2140 20 2140 50 {lab=PCB}
C {sky130_fd_pr/nfet3_01v8.sym} 2120 80 0 0 {name=PGN1 L=0.15 W=0.84 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 80 0 0 {name=l122 lab=CKB}
N 2140 110 2140 130 {lab=NP1}
C {sky130_fd_pr/nfet3_01v8.sym} 2120 160 0 0 {name=PGN2 L=0.15 W=0.84 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 160 0 0 {name=l123 lab=CK2B}
N 2140 190 2140 210 {lab=NP2}
C {sky130_fd_pr/nfet3_01v8.sym} 2120 240 0 0 {name=PGN3 L=0.15 W=0.84 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2100 240 0 0 {name=l130 lab=Z}
C {lab_pin.sym} 2140 270 0 1 {name=l124 lab=VSSA}
N 2300 20 2400 20 {lab=PCB}
C {lab_wire.sym} 2350 20 0 0 {name=l125 lab=PCB}
C {sky130_fd_pr/pfet3_01v8.sym} 2420 -40 0 0 {name=IPCP L=0.15 W=1.68 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2420 80 0 0 {name=IPCN L=0.15 W=0.84 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2400 -40 2400 20 {lab=PCB}
N 2400 20 2400 80 {lab=PCB}
N 2440 -10 2440 20 {lab=PC}
N 2440 20 2440 50 {lab=PC}
C {lab_pin.sym} 2440 -70 0 1 {name=l126 lab=VDDD}
C {lab_pin.sym} 2440 110 0 1 {name=l127 lab=VSSA}
N 2440 20 2500 20 {lab=PC}
C {lab_pin.sym} 2500 20 0 1 {name=l128 lab=PC}
T {PC: high from CK's fall (CKB) until Z, CKD two slow inverters later, has fallen, and only while CK2 is low
(CK2B): M and MB are cleared in the low phase of CK2 that follows CK's fall, however late CK comes against CK2,
and never between CK2's fall and CK's rise
XD1N, XD1P, XD2N, XD2P: L 0.35: Z falls 0.38-0.75 ns after CK (extracted), well before CK2 falls at 3.5 ns with CK 0.6 ns late
XPGN1-3, XPGP1-3: PCB = NAND(CKB, CK2B, Z); CKB, the last to rise, next to PCB
XIPCN, XIPCP: PC, driving both precharge gates and the wire: a full-swing pulse at every corner} 1600 320 0 0 0.15 0.15 {}
T {XICBN, XICBP: CKDB is CK after three inverters, so EN cannot rise at 1.5 ns before CK2 has fallen; twice the latch inverter, for the NAND's W 1.68
XENN1, XENN2, XENP1, XENP2: ENB = NAND(CK2, CKDB); W 1.68: ENB's drawn wiring and gates made its edges 0.5 ns long at ss_cold,
and the master stayed open 0.5 ns after CK2 fell
XIENN, XIENP: EN for the master's input gates; clock-inverter sizes} 860 170 0 0 0.15 0.15 {}

T {Master latch (VDDD): EN, PC} 1900 -1560 0 0 0.3 0.3 {}
T {Slave latch and outputs (VDDD)} 2440 -1560 0 0 0.3 0.3 {}
T {XFMN2, XFMP2: as XFMN1, XFMP1
XIMBN, XIMBP: as XIMAN, XIMAP
XPC2: as XPC1} 1940 -1500 0 0 0.15 0.15 {}
T {XFSN1, XFSP1: slave feedback gate,
on while CK is low; minimum size} 2460 -1490 0 0 0.15 0.15 {}
C {lab_pin.sym} 1960 -1300 0 0 {name=l31 lab=MBX}
N 1960 -1300 2010 -1300 {lab=MBX}
C {sky130_fd_pr/pfet3_01v8.sym} 2040 -1380 1 0 {name=FMP2 L=0.15 W=0.84 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2040 -1220 3 0 {name=FMN2 L=0.15 W=0.84 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 -1400 0 1 {name=l32 lab=CKB}
C {lab_pin.sym} 2040 -1200 0 1 {name=l33 lab=CKD}
N 2010 -1360 2010 -1300 {lab=MBX}
N 2010 -1300 2010 -1240 {lab=MBX}
N 2070 -1360 2070 -1300 {lab=MB}
N 2070 -1300 2070 -1240 {lab=MB}
N 2070 -1300 2200 -1300 {lab=MB}
N 2200 -1300 2260 -1300 {lab=MB}
N 2200 -1300 2200 -1000 {lab=MB}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 -1360 0 0 {name=IMBP L=0.15 W=1.68 nf=2 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2280 -1240 0 0 {name=IMBN L=0.15 W=1.26 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2260 -1360 2260 -1300 {lab=MB}
N 2260 -1300 2260 -1240 {lab=MB}
N 2300 -1330 2300 -1300 {lab=MX}
N 2300 -1300 2300 -1270 {lab=MX}
N 2300 -1300 2360 -1300 {lab=MX}
C {lab_pin.sym} 2360 -1300 0 1 {name=l34 lab=MX}
C {lab_pin.sym} 2300 -1390 0 1 {name=l35 lab=VDDD}
C {lab_pin.sym} 2300 -1210 0 1 {name=l36 lab=VSSA}
C {lab_pin.sym} 2480 -1300 0 0 {name=l37 lab=SX}
N 2480 -1300 2530 -1300 {lab=SX}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 -1380 1 0 {name=FSP1 L=0.15 W=0.42 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 -1220 3 0 {name=FSN1 L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -1400 0 1 {name=l38 lab=CKD}
C {lab_pin.sym} 2560 -1200 0 1 {name=l39 lab=CKB}
N 2530 -1360 2530 -1300 {lab=SX}
N 2530 -1300 2530 -1240 {lab=SX}
N 2590 -1360 2590 -1300 {lab=S}
N 2590 -1300 2590 -1240 {lab=S}
N 2590 -1300 2620 -1300 {lab=S}
N 2620 -1300 2620 -1000 {lab=S}

C {lab_pin.sym} 1900 -1000 0 0 {name=l40 lab=ON}
N 1900 -1000 1950 -1000 {lab=ON}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 -1080 1 0 {name=TMP2 L=0.15 W=0.42 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1980 -920 3 0 {name=TMN2 L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -1100 0 1 {name=l41 lab=ENB}
C {lab_pin.sym} 1980 -900 0 1 {name=l42 lab=EN}
N 1950 -1060 1950 -1000 {lab=ON}
N 1950 -1000 1950 -940 {lab=ON}
N 2010 -1060 2010 -1000 {lab=MB}
N 2010 -1000 2010 -940 {lab=MB}
N 2010 -1000 2120 -1000 {lab=MB}
N 2120 -1000 2200 -1000 {lab=MB}
N 2120 -1000 2120 -970 {lab=MB}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -940 0 0 {name=PC2 L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -940 0 0 {name=l83 lab=PC}
C {lab_pin.sym} 2120 -910 0 1 {name=l84 lab=VSSA}
N 2200 -1000 2300 -1000 {lab=MB}
C {lab_wire.sym} 2160 -1000 0 0 {name=l43 lab=MB}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 -1060 0 0 {name=IBBP L=0.15 W=0.84 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2320 -940 0 0 {name=IBBN L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2300 -1060 2300 -1000 {lab=MB}
N 2300 -1000 2300 -940 {lab=MB}
N 2340 -1030 2340 -1000 {lab=MS}
N 2340 -1000 2340 -970 {lab=MS}
C {lab_pin.sym} 2340 -1090 0 1 {name=l44 lab=VDDD}
C {lab_pin.sym} 2340 -910 0 1 {name=l45 lab=VSSA}
N 2340 -1000 2470 -1000 {lab=MS}
C {lab_wire.sym} 2410 -1000 0 0 {name=l46 lab=MS}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -1080 1 0 {name=TSP1 L=0.15 W=0.42 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 -920 3 0 {name=TSN1 L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -1100 0 1 {name=l47 lab=CKB}
C {lab_pin.sym} 2500 -900 0 1 {name=l48 lab=CKD}
N 2470 -1060 2470 -1000 {lab=MS}
N 2470 -1000 2470 -940 {lab=MS}
N 2530 -1060 2530 -1000 {lab=S}
N 2530 -1000 2530 -940 {lab=S}
N 2530 -1000 2620 -1000 {lab=S}
N 2620 -1000 2720 -1000 {lab=S}
C {lab_wire.sym} 2580 -1000 0 0 {name=l49 lab=S}
C {sky130_fd_pr/pfet3_01v8.sym} 2740 -1060 0 0 {name=ISAP L=0.15 W=0.84 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2740 -940 0 0 {name=ISAN L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2720 -1060 2720 -1000 {lab=S}
N 2720 -1000 2720 -940 {lab=S}
N 2760 -1030 2760 -1000 {lab=SBX}
N 2760 -1000 2760 -970 {lab=SBX}
C {lab_pin.sym} 2760 -1090 0 1 {name=l50 lab=VDDD}
C {lab_pin.sym} 2760 -910 0 1 {name=l51 lab=VSSA}
N 2760 -1000 2900 -1000 {lab=SBX}
C {lab_wire.sym} 2830 -1000 0 0 {name=l52 lab=SBX}
C {sky130_fd_pr/pfet3_01v8.sym} 2920 -1060 0 0 {name=OQP L=0.15 W=1.68 nf=2 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2920 -940 0 0 {name=OQN L=0.15 W=0.84 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2900 -1060 2900 -1000 {lab=SBX}
N 2900 -1000 2900 -940 {lab=SBX}
N 2940 -1030 2940 -1000 {lab=Q}
N 2940 -1000 2940 -970 {lab=Q}
C {lab_pin.sym} 2940 -1090 0 1 {name=l53 lab=VDDD}
C {lab_pin.sym} 2940 -910 0 1 {name=l54 lab=VSSA}
N 2940 -1000 3020 -1000 {lab=Q}
C {lab_pin.sym} 3020 -1000 0 1 {name=l55 lab=Q}
T {XTMN2, XTMP2: as XTMN1, XTMP1} 1930 -870 0 0 0.15 0.15 {}
T {XIBBN, XIBBP: as XIBAN, XIBAP,
equal load on M and MB} 2270 -870 0 0 0.15 0.15 {}
T {XTSN1, XTSP1: slave input gate,
on while CK is high; minimum size} 2450 -850 0 0 0.15 0.15 {}
T {XISAN, XISAP: slave inverter,
minimum nfet, pfet twice} 2690 -870 0 0 0.15 0.15 {}
T {XOQN, XOQP: drives a kit buf_2
and 20 fF; pfet twice the nfet} 2870 -870 0 0 0.15 0.15 {}

C {lab_pin.sym} 1900 -620 0 0 {name=l56 lab=OP}
N 1900 -620 1950 -620 {lab=OP}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 -700 1 0 {name=TMP1 L=0.15 W=0.42 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 1980 -540 3 0 {name=TMN1 L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1980 -720 0 1 {name=l57 lab=ENB}
C {lab_pin.sym} 1980 -520 0 1 {name=l58 lab=EN}
N 1950 -680 1950 -620 {lab=OP}
N 1950 -620 1950 -560 {lab=OP}
N 2010 -680 2010 -620 {lab=M}
N 2010 -620 2010 -560 {lab=M}
N 2010 -620 2120 -620 {lab=M}
N 2120 -620 2200 -620 {lab=M}
N 2120 -620 2120 -590 {lab=M}
C {sky130_fd_pr/nfet3_01v8.sym} 2100 -560 0 0 {name=PC1 L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2080 -560 0 0 {name=l85 lab=PC}
C {lab_pin.sym} 2120 -530 0 1 {name=l86 lab=VSSA}
N 2200 -620 2300 -620 {lab=M}
C {lab_wire.sym} 2160 -620 0 0 {name=l59 lab=M}
N 2200 -620 2200 -280 {lab=M}
C {sky130_fd_pr/pfet3_01v8.sym} 2320 -680 0 0 {name=IBAP L=0.15 W=0.84 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2320 -560 0 0 {name=IBAN L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2300 -680 2300 -620 {lab=M}
N 2300 -620 2300 -560 {lab=M}
N 2340 -650 2340 -620 {lab=MBS}
N 2340 -620 2340 -590 {lab=MBS}
C {lab_pin.sym} 2340 -710 0 1 {name=l60 lab=VDDD}
C {lab_pin.sym} 2340 -530 0 1 {name=l61 lab=VSSA}
N 2340 -620 2470 -620 {lab=MBS}
C {lab_wire.sym} 2410 -620 0 0 {name=l62 lab=MBS}
C {sky130_fd_pr/pfet3_01v8.sym} 2500 -700 1 0 {name=TSP2 L=0.15 W=0.42 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2500 -540 3 0 {name=TSN2 L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2500 -720 0 1 {name=l63 lab=CKB}
C {lab_pin.sym} 2500 -520 0 1 {name=l64 lab=CKD}
N 2470 -680 2470 -620 {lab=MBS}
N 2470 -620 2470 -560 {lab=MBS}
N 2530 -680 2530 -620 {lab=SB}
N 2530 -620 2530 -560 {lab=SB}
N 2530 -620 2620 -620 {lab=SB}
N 2620 -620 2720 -620 {lab=SB}
C {lab_wire.sym} 2580 -620 0 0 {name=l65 lab=SB}
N 2620 -620 2620 -280 {lab=SB}
C {sky130_fd_pr/pfet3_01v8.sym} 2740 -680 0 0 {name=ISBP L=0.15 W=0.84 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2740 -560 0 0 {name=ISBN L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2720 -680 2720 -620 {lab=SB}
N 2720 -620 2720 -560 {lab=SB}
N 2760 -650 2760 -620 {lab=SX}
N 2760 -620 2760 -590 {lab=SX}
C {lab_pin.sym} 2760 -710 0 1 {name=l66 lab=VDDD}
C {lab_pin.sym} 2760 -530 0 1 {name=l67 lab=VSSA}
N 2760 -620 2900 -620 {lab=SX}
C {lab_wire.sym} 2830 -620 0 0 {name=l68 lab=SX}
C {sky130_fd_pr/pfet3_01v8.sym} 2920 -680 0 0 {name=OQBP L=0.15 W=1.68 nf=2 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2920 -560 0 0 {name=OQBN L=0.15 W=0.84 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
N 2900 -680 2900 -620 {lab=SX}
N 2900 -620 2900 -560 {lab=SX}
N 2940 -650 2940 -620 {lab=QB}
N 2940 -620 2940 -590 {lab=QB}
C {lab_pin.sym} 2940 -710 0 1 {name=l69 lab=VDDD}
C {lab_pin.sym} 2940 -530 0 1 {name=l70 lab=VSSA}
N 2940 -620 3020 -620 {lab=QB}
C {lab_pin.sym} 3020 -620 0 1 {name=l71 lab=QB}
T {XTMN1: master input gate, on while EN (second CK2 window);
lvt: drives M at OP's 0.9-1.0 V common mode; minimum
width, since a wider gate loads OP and raised X
XTMP1: its pfet, minimum size
XPC1: precharges M to VSSA while PC; minimum size} 1930 -490 0 0 0.15 0.15 {}
T {XIBAN, XIBAP: isolating inverter:
the slave's charge stays off
the regenerating master loop} 2270 -500 0 0 0.15 0.15 {}
T {XTSN2, XTSP2: as XTSN1, XTSP1} 2450 -490 0 0 0.15 0.15 {}
T {XISBN, XISBP: as XISAN, XISAP} 2690 -500 0 0 0.15 0.15 {}
T {XOQBN, XOQBP: complementary
output, equal load on the slave} 2870 -500 0 0 0.15 0.15 {}

C {lab_pin.sym} 1960 -280 0 0 {name=l72 lab=MX}
N 1960 -280 2010 -280 {lab=MX}
C {sky130_fd_pr/pfet3_01v8.sym} 2040 -360 1 0 {name=FMP1 L=0.15 W=0.84 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2040 -200 3 0 {name=FMN1 L=0.15 W=0.84 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2040 -380 0 1 {name=l73 lab=CKB}
C {lab_pin.sym} 2040 -180 0 1 {name=l74 lab=CKD}
N 2010 -340 2010 -280 {lab=MX}
N 2010 -280 2010 -220 {lab=MX}
N 2070 -340 2070 -280 {lab=M}
N 2070 -280 2070 -220 {lab=M}
N 2070 -280 2200 -280 {lab=M}
N 2200 -280 2260 -280 {lab=M}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 -340 0 0 {name=IMAP L=0.15 W=1.68 nf=2 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8_lvt.sym} 2280 -220 0 0 {name=IMAN L=0.15 W=1.26 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8_lvt spiceprefix=X}
N 2260 -340 2260 -280 {lab=M}
N 2260 -280 2260 -220 {lab=M}
N 2300 -310 2300 -280 {lab=MBX}
N 2300 -280 2300 -250 {lab=MBX}
N 2300 -280 2360 -280 {lab=MBX}
C {lab_pin.sym} 2360 -280 0 1 {name=l75 lab=MBX}
C {lab_pin.sym} 2300 -370 0 1 {name=l76 lab=VDDD}
C {lab_pin.sym} 2300 -190 0 1 {name=l77 lab=VSSA}
C {lab_pin.sym} 2480 -280 0 0 {name=l78 lab=SBX}
N 2480 -280 2530 -280 {lab=SBX}
C {sky130_fd_pr/pfet3_01v8.sym} 2560 -360 1 0 {name=FSP2 L=0.15 W=0.42 nf=1 body=VDDD ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet3_01v8.sym} 2560 -200 3 0 {name=FSN2 L=0.15 W=0.42 nf=1 body=VSSA ad="'int((nf+1)/2) * W/nf * 0.29'" as="'int((nf+2)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2560 -380 0 1 {name=l79 lab=CKD}
C {lab_pin.sym} 2560 -180 0 1 {name=l80 lab=CKB}
N 2530 -340 2530 -280 {lab=SBX}
N 2530 -280 2530 -220 {lab=SBX}
N 2590 -340 2590 -280 {lab=SB}
N 2590 -280 2590 -220 {lab=SB}
N 2590 -280 2620 -280 {lab=SB}
T {XFMN1, XFMP1: master feedback gate, on while CK is high; W 0.84;
lvt nfet: at ss_cold the loop regenerates from M and MB near 0.8 V,
where a regular nfet passes little
XIMAN: master inverter, lvt W 1.26 for the same reason (gm over
M's drawn 7 fF): with both, X at ss_cold 70 -> 12 mV (extracted)
XIMAP: its pfet, W 1.68} 1940 -170 0 0 0.15 0.15 {}
T {XFSN2, XFSP2: as XFSN1, XFSP1} 2460 -150 0 0 0.15 0.15 {}
