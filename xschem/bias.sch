v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
bias.sch: beta-multiplier with start-up, DAC unit current Iu
------------------------------------------------------------} -320 -820 0 0 0.4 0.4 {}
T {VBN: gate of the W2/L1 nfet unit at the constant-gm current (10 uA tt); postamp2 and FF tails copy it.
VBNL: 16 such units at one unit's current (a quarter of the overdrive), postamp1's tail.
VBP: gate of the W2/L2 pfet_lvt unit at Iu (test leg); VBD: gate of the W2/L8 nfet unit at Iu (trim DAC).
Iu = (Ictat + Iptat + Ilvt)/4, 0.85 uA tt, 0.70 - 1.06 uA over process, res, -40..125 C, 1.62..1.98 V:
Ictat = Vgs(X)/RC through the follower N6 (CTAT, high at ss), Iptat = N7's copy of the constant-gm current
(PTAT), Ilvt = N8's lvt copy of VBN (low at ss: cancels Vgs's process spread). Every loop hangs from VP, VBN.
Supply current at tt 37 uA (.op, schematic).} -320 -700 0 0 0.25 0.25 {}
T {start-up} -20 -510 0 0 0.35 0.35 {}
T {beta-multiplier} 480 -510 0 0 0.35 0.35 {}
T {VBNL} 980 -510 0 0 0.35 0.35 {}
T {CTAT core: loop N5, N6, RC, CC} 1280 -510 0 0 0.35 0.35 {}
T {Iu: VBP and VBD} 1820 -510 0 0 0.35 0.35 {}
N -120 -440 20 -440 {lab=VDDA}
N 20 -440 480 -440 {lab=VDDA}
N 480 -440 720 -440 {lab=VDDA}
N 720 -440 1020 -440 {lab=VDDA}
N 1020 -440 1320 -440 {lab=VDDA}
N 1320 -440 1860 -440 {lab=VDDA}
N 1860 -440 2220 -440 {lab=VDDA}
N 20 -440 20 -370 {lab=VDDA}
N 480 -440 480 -370 {lab=VDDA}
N 720 -440 720 -370 {lab=VDDA}
N 1020 -440 1020 -370 {lab=VDDA}
N 1320 -440 1320 -370 {lab=VDDA}
N 1860 -440 1860 -370 {lab=VDDA}
N 2220 -440 2220 -370 {lab=VDDA}
N 480 -340 460 -340 {lab=VDDA}
N -120 300 20 300 {lab=VSSA}
N 20 300 220 300 {lab=VSSA}
N 220 300 480 300 {lab=VSSA}
N 480 300 720 300 {lab=VSSA}
N 720 300 1020 300 {lab=VSSA}
N 1020 300 1320 300 {lab=VSSA}
N 1320 300 1560 300 {lab=VSSA}
N 1560 300 1860 300 {lab=VSSA}
N 1860 300 2060 300 {lab=VSSA}
N 2060 300 2220 300 {lab=VSSA}
N 2060 -110 2060 300 {lab=VSSA}
N 20 -10 20 300 {lab=VSSA}
N 220 -110 220 300 {lab=VSSA}
N 480 -10 480 300 {lab=VSSA}
N 720 -110 720 300 {lab=VSSA}
N 1020 -110 1020 300 {lab=VSSA}
N 1320 -110 1320 300 {lab=VSSA}
N 1560 260 1560 300 {lab=VSSA}
N 1860 -110 1860 300 {lab=VSSA}
N 2220 -110 2220 300 {lab=VSSA}
N 480 -140 460 -140 {lab=VSSA}
N 1320 -140 1300 -140 {lab=VSSA}
N 20 -310 20 -290 {lab=SM}
N 20 -290 20 -270 {lab=SM}
N 20 -210 20 -140 {lab=SU}
N 20 -140 20 -70 {lab=SU}
N 20 -140 100 -140 {lab=SU}
N 100 -140 180 -140 {lab=SU}
N 220 -170 220 -250 {lab=VP}
N 220 -250 350 -250 {lab=VP}
N 350 -250 480 -250 {lab=VP}
N 480 -310 480 -250 {lab=VP}
N 480 -250 480 -170 {lab=VP}
N 520 -340 580 -340 {lab=VP}
N 580 -340 680 -340 {lab=VP}
N 580 -340 580 -250 {lab=VP}
N 580 -250 480 -250 {lab=VP}
N 480 -110 480 -90 {lab=S}
N 480 -90 480 -70 {lab=S}
N 520 -140 620 -140 {lab=VBN}
N 620 -140 680 -140 {lab=VBN}
N 620 -140 620 -210 {lab=VBN}
N 620 -210 720 -210 {lab=VBN}
N 720 -310 720 -210 {lab=VBN}
N 720 -210 720 -170 {lab=VBN}
N 720 -210 820 -210 {lab=VBN}
N 1020 -310 1020 -210 {lab=VBNL}
N 1020 -210 1020 -170 {lab=VBNL}
N 980 -140 980 -210 {lab=VBNL}
N 980 -210 1020 -210 {lab=VBNL}
N 1020 -210 1120 -210 {lab=VBNL}
N 1320 -310 1320 -240 {lab=D}
N 1320 -240 1320 -170 {lab=D}
N 1320 -240 1420 -240 {lab=D}
N 1420 -240 1480 -240 {lab=D}
N 1480 -240 1520 -240 {lab=D}
N 1480 -240 1480 -230 {lab=D}
N 1360 -140 1440 -140 {lab=X}
N 1440 -140 1440 -70 {lab=X}
N 1440 -70 1560 -70 {lab=X}
N 1560 -210 1560 -70 {lab=X}
N 1560 -10 1560 5 {lab=RC1}
N 1560 5 1560 20 {lab=RC1}
N 1560 80 1560 95 {lab=RC2}
N 1560 95 1560 110 {lab=RC2}
N 1560 170 1560 185 {lab=RC3}
N 1560 185 1560 200 {lab=RC3}
N 1560 -270 1560 -280 {lab=VBP}
N 1560 -280 1820 -280 {lab=VBP}
N 1820 -280 1860 -280 {lab=VBP}
N 1820 -340 1820 -280 {lab=VBP}
N 1860 -310 1860 -280 {lab=VBP}
N 1860 -280 1860 -170 {lab=VBP}
N 1860 -280 2000 -280 {lab=VBP}
N 2000 -280 2060 -280 {lab=VBP}
N 2060 -280 2100 -280 {lab=VBP}
N 2060 -280 2060 -170 {lab=VBP}
N 2000 -280 2000 -230 {lab=VBP}
N 2100 -280 2100 -340 {lab=VBP}
N 2100 -340 2180 -340 {lab=VBP}
N 2220 -310 2220 -210 {lab=VBD}
N 2220 -210 2220 -170 {lab=VBD}
N 2180 -140 2180 -210 {lab=VBD}
N 2180 -210 2220 -210 {lab=VBD}
N 2220 -210 2320 -210 {lab=VBD}
C {iopin.sym} 820 -210 0 0 {name=p1 lab=VBN}
C {iopin.sym} 1120 -210 0 0 {name=p2 lab=VBNL}
C {iopin.sym} 2000 -230 1 0 {name=p3 lab=VBP}
C {iopin.sym} 2320 -210 0 0 {name=p4 lab=VBD}
C {iopin.sym} -120 -440 0 1 {name=p5 lab=VDDA}
C {iopin.sym} -120 300 0 1 {name=p6 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 0 -340 0 0 {name=PS2
L=10
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 0 -240 0 0 {name=PS1
L=10
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {PS2, PS1: weak pull-up, two
L 10 halves (L 20 has no ss
bin): under 1 uA} -330 -310 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -340 0 0 {name=l1 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} -20 -240 0 0 {name=l2 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 -340 0 1 {name=l3 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -240 0 1 {name=l4 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -290 0 0 {name=l5 sig_type=std_logic lab=SM}
C {lab_pin.sym} 100 -140 1 0 {name=l6 sig_type=std_logic lab=SU}
C {sky130_fd_pr/nfet_01v8.sym} 0 -40 0 0 {name=NS3
L=1
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {holds SU near 0 V once VBN
is up: 10x the pull-up} 40 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -40 0 0 {name=l7 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 20 -40 0 1 {name=l8 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 200 -140 0 0 {name=NS2
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {kick: pulls VP low
while SU is high} 240 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 220 -140 0 1 {name=l9 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 350 -250 1 0 {name=l10 sig_type=std_logic lab=VP}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -340 0 1 {name=P4
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 460 -340 0 0 {name=l11 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -340 0 0 {name=P3
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {P4, P3: 1:1 mirror; lvt: Vsg
0.85 V at ss_cold, 1.62 V; L 2
halves the branch current's
supply dependence (7 %)} 740 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -340 0 1 {name=l12 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 500 -140 0 1 {name=N2[3:0]
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {K = 4 units: (1 - 1/sqrt K)
= 0.5 of Vov across R1} 250 -235 0 0 0.2 0.2 {}
C {lab_pin.sym} 460 -140 0 0 {name=l13 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 700 -140 0 0 {name=N1
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {the VBN unit itself:
VBN is the tail convention} 740 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 720 -140 0 1 {name=l14 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 480 -40 2 0 {name=R1
W=0.69
L=19.4
model=res_high_po
spiceprefix=X
mult=1}
T {9.4 kOhm: 10.0 uA tt
(6.4 ss_cold, 16 ff_hot)} 520 0 0 0 0.2 0.2 {}
C {lab_pin.sym} 500 -40 0 1 {name=l15 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 480 -90 0 0 {name=l16 sig_type=std_logic lab=S}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -340 0 0 {name=P10
L=2
W=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {copy of the branch
current (10 uA tt)} 1040 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 980 -340 0 0 {name=l17 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1020 -340 0 1 {name=l18 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -140 0 0 {name=N10[15:0]
L=1
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {16 VBN units at one
unit's current: a quarter
of the overdrive} 1040 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 1020 -140 0 1 {name=l19 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -340 0 0 {name=P5
L=4
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {I0 = 0.67 uA tt for
the core, hung from VP} 1340 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -340 0 0 {name=l20 sig_type=std_logic lab=VP}
C {lab_pin.sym} 1320 -340 0 1 {name=l21 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 1420 -240 3 0 {name=l22 sig_type=std_logic lab=D}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1340 -140 0 1 {name=N5
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {X = Vgs at I0 (0.50 V tt);
lvt for headroom at 1.62 V} 1100 -40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1300 -140 0 0 {name=l23 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1480 -200 0 0 {name=CC
W=5
L=5
MF=1
model=cap_mim_m3_1
spiceprefix=X}
C {lab_pin.sym} 1480 -170 0 1 {name=l40 sig_type=std_logic lab=VSSA}
T {CC 57 fF: loop phase
margin 75-80 deg (31 alone)} 1600 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1540 -240 0 0 {name=N6
L=1
W=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
T {follower closing the loop:
Ictat 1.78 uA tt into VBP} 1600 -200 0 0 0.2 0.2 {}
C {lab_pin.sym} 1560 -240 0 1 {name=l24 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1440 -70 0 0 {name=l25 sig_type=std_logic lab=X}
C {sky130_fd_pr/res_high_po.sym} 1560 -40 2 0 {name=RC1
W=0.69
L=148
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1560 50 2 0 {name=RC2
W=0.69
L=148
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1560 140 2 0 {name=RC3
W=0.69
L=148
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 1560 230 2 0 {name=RC4
W=0.69
L=148
model=res_high_po
spiceprefix=X
mult=1}
T {RC = 4 x 70 kOhm in series:
Ictat = Vgs/RC = 1.78 uA tt;
W 0.69: half the poly-width
(ss/ff) spread of W 0.35} 1680 40 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -40 0 1 {name=l26 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 50 0 1 {name=l27 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 140 0 1 {name=l28 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1580 230 0 1 {name=l29 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 1560 5 0 0 {name=l30 sig_type=std_logic lab=RC1}
C {lab_pin.sym} 1560 95 0 0 {name=l31 sig_type=std_logic lab=RC2}
C {lab_pin.sym} 1560 185 0 0 {name=l32 sig_type=std_logic lab=RC3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -340 0 0 {name=P8[3:0]
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {VBP diode: four test-leg
units, 4 Iu} 1880 -425 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 -340 0 1 {name=l33 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 1840 -140 0 0 {name=N7
L=6.8
W=1.2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {N7: Iptat 1.13 uA tt, the
PTAT share that flattens
Iu over temperature
N8: Ilvt 0.39 uA tt, its
ss/ff shift opposes Vgs's} 1880 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -140 0 0 {name=l34 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 1860 -140 0 1 {name=l35 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2040 -140 0 0 {name=N8
L=13
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 2020 -140 0 0 {name=l38 sig_type=std_logic lab=VBN}
C {lab_pin.sym} 2060 -140 0 1 {name=l39 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 -340 0 0 {name=P9[3:0]
L=2
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
T {4 Iu copy into
the VBD diode} 2240 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -340 0 1 {name=l36 sig_type=std_logic lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -140 0 0 {name=N9[3:0]
L=8
W=2
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {VBD diode: four DAC units,
Vds = Vgs near 0.7 V,
as the DAC sinks see} 2240 -90 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -140 0 1 {name=l37 sig_type=std_logic lab=VSSA}
