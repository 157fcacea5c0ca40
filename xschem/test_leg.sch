v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 -360 -1110 1400 -1110 1400 80 -360 80 -360 -1110 {}
T {------------------------------------------------------------------------
test_leg.sch: switched 16 Iu test current into the TIA input
------------------------------------------------------------------------} -320 -1080 0 0 0.4 0.4 {}
T {TEN = 1, TD = 1: 16 Iu into IN; TD = 0: into the dummy; TEN = 0: off (VC at VDDA, both switches open).
GI = NAND(TD, TEN), GD = NAND(not TD, TEN).} -320 -970 0 0 0.25 0.25 {}
C {devices/iopin.sym} 1100 -420 0 0 {name=p1 lab=IN}
C {devices/ipin.sym} -320 -190 0 0 {name=p2 lab=TD}
C {devices/ipin.sym} -320 -520 0 0 {name=p3 lab=TEN}
C {devices/ipin.sym} -320 -780 0 0 {name=p4 lab=VBP}
C {devices/iopin.sym} -320 -840 0 1 {name=p5 lab=VDDA}
C {devices/iopin.sym} -320 40 0 1 {name=p6 lab=VSSA}
N -320 -840 620 -840 {lab=VDDA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -780 0 0 {name=U[15:0]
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
C {devices/lab_pin.sym} 620 -780 0 1 {name=l1 lab=VDDA}
N 620 -810 620 -840 {lab=VDDA}
T {U[15:0]: 16 VBP units, Iu each (0.93 uA tt): 16 Iu,
11 - 18.6 uA over corners; each its own mismatch draw} 680 -830 0 0 0.2 0.2 {}
N -320 -780 -60 -780 {lab=VBP}
N -60 -780 580 -780 {lab=VBP}
N 620 -750 620 -710 {lab=A}
C {devices/lab_wire.sym} 620 -730 3 0 {name=w1 lab=A}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -680 0 0 {name=PC
L=0.5
W=16
nf=4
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
C {devices/lab_pin.sym} 620 -680 0 1 {name=l2 lab=VDDA}
T {PC: cascode at 15 uA, wide for a low Vsg (0.85 V ss_cold):
hides the sixteen unit drains from B} 680 -720 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -660 0 0 {name=NF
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 20 -690 0 1 {name=l3 lab=VDDA}
C {devices/lab_pin.sym} 20 -660 0 1 {name=l4 lab=VSSA}
N -60 -780 -60 -660 {lab=VBP}
N -60 -660 -20 -660 {lab=VBP}
C {sky130_fd_pr/nfet_01v8.sym} 0 -560 0 0 {name=NK1
L=8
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
C {devices/lab_pin.sym} 20 -560 0 1 {name=l5 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 0 -480 0 0 {name=NK2
L=8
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
C {devices/lab_pin.sym} 20 -480 0 1 {name=l6 lab=VSSA}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l7 lab=VSSA}
N 20 -630 20 -610 {lab=VC}
N 20 -610 20 -590 {lab=VC}
N 20 -530 20 -510 {lab=NK}
C {devices/lab_wire.sym} 20 -520 3 0 {name=w2 lab=NK}
N -320 -520 -60 -520 {lab=TEN}
N -60 -560 -60 -520 {lab=TEN}
N -60 -520 -60 -480 {lab=TEN}
N -60 -560 -20 -560 {lab=TEN}
N -60 -480 -20 -480 {lab=TEN}
C {sky130_fd_pr/pfet_01v8.sym} 180 -720 0 0 {name=PV
L=0.15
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
C {devices/lab_pin.sym} 200 -750 0 1 {name=l8 lab=VDDA}
C {devices/lab_pin.sym} 200 -720 0 1 {name=l9 lab=VDDA}
C {devices/lab_pin.sym} 160 -720 0 0 {name=l10 lab=TEN}
N 200 -690 200 -680 {lab=VC}
N 200 -680 580 -680 {lab=VC}
N 200 -680 200 -610 {lab=VC}
N 20 -610 200 -610 {lab=VC}
C {devices/lab_wire.sym} 420 -680 0 0 {name=w3 lab=VC}
T {NF: follower, VC = VBP - Vgs (Vgs 0.35 - 0.55 V over corners)
NK1, NK2: its load, two long devices in series:
1 - 3 uA while TEN = 1, off when TEN = 0
PV: TEN = 0 pulls VC to VDDA: the cascode off,
so B falls and both switches leak far less} -320 -440 0 0 0.2 0.2 {}
N 620 -650 620 -560 {lab=B}
N 500 -560 620 -560 {lab=B}
N 620 -560 740 -560 {lab=B}
N 500 -560 500 -530 {lab=B}
N 740 -560 740 -530 {lab=B}
C {devices/lab_wire.sym} 560 -560 0 0 {name=w4 lab=B}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 480 -500 0 0 {name=SD
L=0.35
W=4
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
C {devices/lab_pin.sym} 500 -500 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 460 -500 0 0 {name=l12 lab=GD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -500 0 1 {name=SI
L=0.35
W=4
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
C {devices/lab_pin.sym} 740 -500 0 0 {name=l13 lab=VDDA}
C {devices/lab_pin.sym} 780 -500 0 1 {name=l14 lab=GI}
T {SI: to IN, lvt; W 4 keeps its drop near 0.15 V at ss_cold
SD: to the dummy, as SI: B stays put when TD toggles} 840 -570 0 0 0.2 0.2 {}
N 740 -470 740 -420 {lab=IN}
N 740 -420 1100 -420 {lab=IN}
N 500 -470 500 -370 {lab=DUM}
N 320 -370 500 -370 {lab=DUM}
C {devices/lab_wire.sym} 420 -370 0 0 {name=w5 lab=DUM}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -420 0 0 {name=DP
L=0.35
W=4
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
C {devices/lab_pin.sym} 320 -450 0 1 {name=l15 lab=VDDA}
C {devices/lab_pin.sym} 320 -420 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -320 0 0 {name=DN
L=0.25
W=0.5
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
C {devices/lab_pin.sym} 320 -320 0 1 {name=l17 lab=VSSA}
C {devices/lab_pin.sym} 320 -290 0 1 {name=l18 lab=VSSA}
N 320 -390 320 -370 {lab=DUM}
N 320 -370 320 -350 {lab=DUM}
N 280 -420 280 -370 {lab=DUM}
N 280 -370 280 -320 {lab=DUM}
N 280 -370 320 -370 {lab=DUM}
T {DP, DN: an eighth-size TIA inverter,
input on output: DUM sits at the
TIA trip point at every corner} 530 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -160 -240 0 0 {name=TP
L=0.15
W=0.84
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
C {devices/lab_pin.sym} -140 -270 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} -140 -240 0 1 {name=l20 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} -160 -140 0 0 {name=TN
L=0.15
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
C {devices/lab_pin.sym} -140 -140 0 1 {name=l21 lab=VSSA}
C {devices/lab_pin.sym} -140 -110 0 1 {name=l22 lab=VSSA}
N -320 -190 -180 -190 {lab=TD}
N -180 -240 -180 -190 {lab=TD}
N -180 -190 -180 -140 {lab=TD}
N -140 -210 -140 -190 {lab=TDB}
N -140 -190 -140 -170 {lab=TDB}
N -140 -190 -80 -190 {lab=TDB}
C {devices/lab_pin.sym} -80 -190 0 1 {name=l23 lab=TDB}
T {TP, TN: TD inverter,
PMOS 2x for its weaker drive} -320 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 160 -240 0 0 {name=GDP1
L=0.15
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
C {devices/lab_pin.sym} 180 -270 0 1 {name=l24 lab=VDDA}
C {devices/lab_pin.sym} 180 -240 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 140 -240 0 0 {name=l26 lab=TDB}
C {sky130_fd_pr/pfet_01v8.sym} 320 -240 0 0 {name=GDP2
L=0.15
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
C {devices/lab_pin.sym} 340 -270 0 1 {name=l27 lab=VDDA}
C {devices/lab_pin.sym} 340 -240 0 1 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 300 -240 0 0 {name=l29 lab=TEN}
N 180 -210 180 -190 {lab=GD}
N 340 -210 340 -190 {lab=GD}
N 180 -190 260 -190 {lab=GD}
N 260 -190 340 -190 {lab=GD}
N 260 -190 260 -170 {lab=GD}
N 340 -190 400 -190 {lab=GD}
C {devices/lab_pin.sym} 400 -190 0 1 {name=l30 lab=GD}
C {sky130_fd_pr/nfet_01v8.sym} 240 -140 0 0 {name=GDN1
L=0.15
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
C {devices/lab_pin.sym} 260 -140 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 220 -140 0 0 {name=l32 lab=TDB}
C {sky130_fd_pr/nfet_01v8.sym} 240 -60 0 0 {name=GDN2
L=0.15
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
C {devices/lab_pin.sym} 260 -60 0 1 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l34 lab=VSSA}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l35 lab=TEN}
N 260 -110 260 -90 {lab=GDM}
C {devices/lab_wire.sym} 260 -100 3 0 {name=w6 lab=GDM}
C {sky130_fd_pr/pfet_01v8.sym} 520 -240 0 0 {name=GIP1
L=0.15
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
C {devices/lab_pin.sym} 540 -270 0 1 {name=l36 lab=VDDA}
C {devices/lab_pin.sym} 540 -240 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 500 -240 0 0 {name=l38 lab=TD}
C {sky130_fd_pr/pfet_01v8.sym} 680 -240 0 0 {name=GIP2
L=0.15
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
C {devices/lab_pin.sym} 700 -270 0 1 {name=l39 lab=VDDA}
C {devices/lab_pin.sym} 700 -240 0 1 {name=l40 lab=VDDA}
C {devices/lab_pin.sym} 660 -240 0 0 {name=l41 lab=TEN}
N 540 -210 540 -190 {lab=GI}
N 700 -210 700 -190 {lab=GI}
N 540 -190 620 -190 {lab=GI}
N 620 -190 700 -190 {lab=GI}
N 620 -190 620 -170 {lab=GI}
N 700 -190 760 -190 {lab=GI}
C {devices/lab_pin.sym} 760 -190 0 1 {name=l42 lab=GI}
C {sky130_fd_pr/nfet_01v8.sym} 600 -140 0 0 {name=GIN1
L=0.15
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
C {devices/lab_pin.sym} 620 -140 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 580 -140 0 0 {name=l44 lab=TD}
C {sky130_fd_pr/nfet_01v8.sym} 600 -60 0 0 {name=GIN2
L=0.15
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
C {devices/lab_pin.sym} 620 -60 0 1 {name=l45 lab=VSSA}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l46 lab=VSSA}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l47 lab=TEN}
N 620 -110 620 -90 {lab=GIM}
C {devices/lab_wire.sym} 620 -100 3 0 {name=w7 lab=GIM}
T {GD = NAND(TDB, TEN), GI = NAND(TD, TEN).
Pull-downs W 1: strong, a switch closes fast.
Pull-ups W 0.42: weak, a switch opens slower
than the other closes, so B never floats.} 840 -250 0 0 0.2 0.2 {}
