v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 -360 -1000 3300 -1000 3300 60 -360 60 -360 -1000 {}
T {------------------------------------------------------------------------
trim_dac.sch: 5-bit offset-binary trim current DAC at the TIA inputs
------------------------------------------------------------------------} -340 -960 0 0 0.4 0.4 {}
T {Bit b sinks 2^b Iu from IN when Tb = 1, from INR when Tb = 0: (2 code - 31) Iu at IN, no code at zero.
IN and INR sit at the TIA trip point (0.88 - 1.28 V): the sinks keep Vds far above their 0.2 V Vdsat.} -340 -850 0 0 0.25 0.25 {}
C {devices/iopin.sym} 3200 -700 0 0 {name=p1 lab=IN}
C {devices/iopin.sym} 3200 -660 0 0 {name=p2 lab=INR}
C {devices/ipin.sym} -280 -430 0 0 {name=p3 lab=T0}
C {devices/ipin.sym} 420 -430 0 0 {name=p4 lab=T1}
C {devices/ipin.sym} 1120 -430 0 0 {name=p5 lab=T2}
C {devices/ipin.sym} 1820 -430 0 0 {name=p6 lab=T3}
C {devices/ipin.sym} 2520 -430 0 0 {name=p7 lab=T4}
C {devices/ipin.sym} -300 -80 0 0 {name=p8 lab=VBD}
C {devices/iopin.sym} -300 -20 0 1 {name=p9 lab=VDDA}
C {devices/iopin.sym} -300 20 0 1 {name=p10 lab=VSSA}
N 20 -700 720 -700 {lab=IN}
N 720 -700 1420 -700 {lab=IN}
N 1420 -700 2120 -700 {lab=IN}
N 2120 -700 2820 -700 {lab=IN}
N 2820 -700 3200 -700 {lab=IN}
N 180 -660 880 -660 {lab=INR}
N 880 -660 1580 -660 {lab=INR}
N 1580 -660 2280 -660 {lab=INR}
N 2280 -660 2980 -660 {lab=INR}
N 2980 -660 3200 -660 {lab=INR}
N -300 -80 40 -80 {lab=VBD}
N 40 -80 740 -80 {lab=VBD}
N 740 -80 1440 -80 {lab=VBD}
N 1440 -80 2140 -80 {lab=VBD}
N 2140 -80 2840 -80 {lab=VBD}
T {bit 0} -60 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -480 0 0 {name=IP0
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
C {sky130_fd_pr/nfet_01v8.sym} -200 -380 0 0 {name=IN0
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
T {IP0: W 2x for the weaker PMOS
IN0: static, minimum size} -340 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -180 -510 0 1 {name=l1 lab=VDDA}
C {devices/lab_pin.sym} -180 -480 0 1 {name=l2 lab=VDDA}
C {devices/lab_pin.sym} -180 -380 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} -180 -350 0 1 {name=l4 lab=VSSA}
N -180 -450 -180 -430 {lab=TB0}
N -180 -430 -180 -410 {lab=TB0}
N -180 -430 -120 -430 {lab=TB0}
C {devices/lab_pin.sym} -120 -430 0 1 {name=l5 lab=TB0}
N -280 -430 -220 -430 {lab=T0}
N -220 -480 -220 -430 {lab=T0}
N -220 -430 -220 -380 {lab=T0}
N -220 -380 -220 -300 {lab=T0}
N -220 -300 -20 -300 {lab=T0}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=WI0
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
C {sky130_fd_pr/nfet_01v8.sym} 160 -300 0 0 {name=WR0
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
C {devices/lab_pin.sym} 20 -300 0 1 {name=l6 lab=VSSA}
C {devices/lab_pin.sym} 180 -300 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 140 -300 0 0 {name=l8 lab=TB0}
T {WI0: to IN when T0 = 1; minimum W:
< 30 mV drop at 0.93 uA, least C on IN
WR0: to INR when T0 = 0; as WI0} 230 -370 0 0 0.2 0.2 {}
N 20 -330 20 -700 {lab=IN}
N 180 -330 180 -660 {lab=INR}
N 20 -270 20 -240 {lab=N0}
N 180 -270 180 -240 {lab=N0}
N 20 -240 100 -240 {lab=N0}
N 100 -240 180 -240 {lab=N0}
N 100 -240 100 -200 {lab=N0}
C {devices/lab_wire.sym} 60 -240 0 0 {name=w0 lab=N0}
C {sky130_fd_pr/nfet_01v8.sym} 80 -170 0 0 {name=S0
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
C {devices/lab_pin.sym} 100 -170 0 1 {name=l9 lab=VSSA}
C {devices/lab_pin.sym} 100 -140 0 1 {name=l10 lab=VSSA}
N 60 -170 40 -170 {lab=VBD}
N 40 -170 40 -80 {lab=VBD}
T {S0: the VBD unit, Iu (0.93 uA tt);
W*L 16 um2: unit mismatch near 1 %} 160 -210 0 0 0.2 0.2 {}
T {bit 1} 640 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -480 0 0 {name=IP1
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
C {sky130_fd_pr/nfet_01v8.sym} 500 -380 0 0 {name=IN1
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
T {IP1: W 2x for the weaker PMOS
IN1: static, minimum size} 370 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 520 -510 0 1 {name=l11 lab=VDDA}
C {devices/lab_pin.sym} 520 -480 0 1 {name=l12 lab=VDDA}
C {devices/lab_pin.sym} 520 -380 0 1 {name=l13 lab=VSSA}
C {devices/lab_pin.sym} 520 -350 0 1 {name=l14 lab=VSSA}
N 520 -450 520 -430 {lab=TB1}
N 520 -430 520 -410 {lab=TB1}
N 520 -430 580 -430 {lab=TB1}
C {devices/lab_pin.sym} 580 -430 0 1 {name=l15 lab=TB1}
N 420 -430 480 -430 {lab=T1}
N 480 -480 480 -430 {lab=T1}
N 480 -430 480 -380 {lab=T1}
N 480 -380 480 -300 {lab=T1}
N 480 -300 680 -300 {lab=T1}
C {sky130_fd_pr/nfet_01v8.sym} 700 -300 0 0 {name=WI1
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
C {sky130_fd_pr/nfet_01v8.sym} 860 -300 0 0 {name=WR1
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
C {devices/lab_pin.sym} 720 -300 0 1 {name=l16 lab=VSSA}
C {devices/lab_pin.sym} 880 -300 0 1 {name=l17 lab=VSSA}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l18 lab=TB1}
T {WI1: to IN when T1 = 1; minimum W:
< 30 mV drop at 1.86 uA, least C on IN
WR1: to INR when T1 = 0; as WI1} 930 -370 0 0 0.2 0.2 {}
N 720 -330 720 -700 {lab=IN}
N 880 -330 880 -660 {lab=INR}
N 720 -270 720 -240 {lab=N1}
N 880 -270 880 -240 {lab=N1}
N 720 -240 800 -240 {lab=N1}
N 800 -240 880 -240 {lab=N1}
N 800 -240 800 -200 {lab=N1}
C {devices/lab_wire.sym} 760 -240 0 0 {name=w1 lab=N1}
C {sky130_fd_pr/nfet_01v8.sym} 780 -170 0 0 {name=S1[1:0]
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
C {devices/lab_pin.sym} 800 -170 0 1 {name=l19 lab=VSSA}
C {devices/lab_pin.sym} 800 -140 0 1 {name=l20 lab=VSSA}
N 760 -170 740 -170 {lab=VBD}
N 740 -170 740 -80 {lab=VBD}
T {S1[1:0]: 2 Iu, two VBD units,
each its own mismatch draw} 860 -210 0 0 0.2 0.2 {}
T {bit 2} 1340 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -480 0 0 {name=IP2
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
C {sky130_fd_pr/nfet_01v8.sym} 1200 -380 0 0 {name=IN2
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
T {IP2: W 2x for the weaker PMOS
IN2: static, minimum size} 1070 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1220 -510 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l22 lab=VDDA}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l23 lab=VSSA}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l24 lab=VSSA}
N 1220 -450 1220 -430 {lab=TB2}
N 1220 -430 1220 -410 {lab=TB2}
N 1220 -430 1280 -430 {lab=TB2}
C {devices/lab_pin.sym} 1280 -430 0 1 {name=l25 lab=TB2}
N 1120 -430 1180 -430 {lab=T2}
N 1180 -480 1180 -430 {lab=T2}
N 1180 -430 1180 -380 {lab=T2}
N 1180 -380 1180 -300 {lab=T2}
N 1180 -300 1380 -300 {lab=T2}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -300 0 0 {name=WI2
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
C {sky130_fd_pr/nfet_01v8.sym} 1560 -300 0 0 {name=WR2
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
C {devices/lab_pin.sym} 1420 -300 0 1 {name=l26 lab=VSSA}
C {devices/lab_pin.sym} 1580 -300 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 1540 -300 0 0 {name=l28 lab=TB2}
T {WI2: to IN when T2 = 1; minimum W:
< 30 mV drop at 3.72 uA, least C on IN
WR2: to INR when T2 = 0; as WI2} 1630 -370 0 0 0.2 0.2 {}
N 1420 -330 1420 -700 {lab=IN}
N 1580 -330 1580 -660 {lab=INR}
N 1420 -270 1420 -240 {lab=N2}
N 1580 -270 1580 -240 {lab=N2}
N 1420 -240 1500 -240 {lab=N2}
N 1500 -240 1580 -240 {lab=N2}
N 1500 -240 1500 -200 {lab=N2}
C {devices/lab_wire.sym} 1460 -240 0 0 {name=w2 lab=N2}
C {sky130_fd_pr/nfet_01v8.sym} 1480 -170 0 0 {name=S2[3:0]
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
C {devices/lab_pin.sym} 1500 -170 0 1 {name=l29 lab=VSSA}
C {devices/lab_pin.sym} 1500 -140 0 1 {name=l30 lab=VSSA}
N 1460 -170 1440 -170 {lab=VBD}
N 1440 -170 1440 -80 {lab=VBD}
T {S2[3:0]: 4 Iu, four VBD units,
each its own mismatch draw} 1560 -210 0 0 0.2 0.2 {}
T {bit 3} 2040 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 -480 0 0 {name=IP3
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
C {sky130_fd_pr/nfet_01v8.sym} 1900 -380 0 0 {name=IN3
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
T {IP3: W 2x for the weaker PMOS
IN3: static, minimum size} 1770 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 -510 0 1 {name=l31 lab=VDDA}
C {devices/lab_pin.sym} 1920 -480 0 1 {name=l32 lab=VDDA}
C {devices/lab_pin.sym} 1920 -380 0 1 {name=l33 lab=VSSA}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=l34 lab=VSSA}
N 1920 -450 1920 -430 {lab=TB3}
N 1920 -430 1920 -410 {lab=TB3}
N 1920 -430 1980 -430 {lab=TB3}
C {devices/lab_pin.sym} 1980 -430 0 1 {name=l35 lab=TB3}
N 1820 -430 1880 -430 {lab=T3}
N 1880 -480 1880 -430 {lab=T3}
N 1880 -430 1880 -380 {lab=T3}
N 1880 -380 1880 -300 {lab=T3}
N 1880 -300 2080 -300 {lab=T3}
C {sky130_fd_pr/nfet_01v8.sym} 2100 -300 0 0 {name=WI3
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
C {sky130_fd_pr/nfet_01v8.sym} 2260 -300 0 0 {name=WR3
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
C {devices/lab_pin.sym} 2120 -300 0 1 {name=l36 lab=VSSA}
C {devices/lab_pin.sym} 2280 -300 0 1 {name=l37 lab=VSSA}
C {devices/lab_pin.sym} 2240 -300 0 0 {name=l38 lab=TB3}
T {WI3: to IN when T3 = 1; minimum W:
< 30 mV drop at 7.44 uA, least C on IN
WR3: to INR when T3 = 0; as WI3} 2330 -370 0 0 0.2 0.2 {}
N 2120 -330 2120 -700 {lab=IN}
N 2280 -330 2280 -660 {lab=INR}
N 2120 -270 2120 -240 {lab=N3}
N 2280 -270 2280 -240 {lab=N3}
N 2120 -240 2200 -240 {lab=N3}
N 2200 -240 2280 -240 {lab=N3}
N 2200 -240 2200 -200 {lab=N3}
C {devices/lab_wire.sym} 2160 -240 0 0 {name=w3 lab=N3}
C {sky130_fd_pr/nfet_01v8.sym} 2180 -170 0 0 {name=S3[7:0]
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
C {devices/lab_pin.sym} 2200 -170 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 2200 -140 0 1 {name=l40 lab=VSSA}
N 2160 -170 2140 -170 {lab=VBD}
N 2140 -170 2140 -80 {lab=VBD}
T {S3[7:0]: 8 Iu, eight VBD units,
each its own mismatch draw} 2260 -210 0 0 0.2 0.2 {}
T {bit 4} 2740 -760 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -480 0 0 {name=IP4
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
C {sky130_fd_pr/nfet_01v8.sym} 2600 -380 0 0 {name=IN4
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
T {IP4: W 2x for the weaker PMOS
IN4: static, minimum size} 2470 -610 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2620 -510 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 2620 -480 0 1 {name=l42 lab=VDDA}
C {devices/lab_pin.sym} 2620 -380 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 2620 -350 0 1 {name=l44 lab=VSSA}
N 2620 -450 2620 -430 {lab=TB4}
N 2620 -430 2620 -410 {lab=TB4}
N 2620 -430 2680 -430 {lab=TB4}
C {devices/lab_pin.sym} 2680 -430 0 1 {name=l45 lab=TB4}
N 2520 -430 2580 -430 {lab=T4}
N 2580 -480 2580 -430 {lab=T4}
N 2580 -430 2580 -380 {lab=T4}
N 2580 -380 2580 -300 {lab=T4}
N 2580 -300 2780 -300 {lab=T4}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -300 0 0 {name=WI4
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
model=nfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2960 -300 0 0 {name=WR4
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
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2820 -300 0 1 {name=l46 lab=VSSA}
C {devices/lab_pin.sym} 2980 -300 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 2940 -300 0 0 {name=l48 lab=TB4}
T {WI4: to IN when T4 = 1; W 0.84:
15 uA at < 40 mV drop
WR4: to INR when T4 = 0; as WI4} 3030 -370 0 0 0.2 0.2 {}
N 2820 -330 2820 -700 {lab=IN}
N 2980 -330 2980 -660 {lab=INR}
N 2820 -270 2820 -240 {lab=N4}
N 2980 -270 2980 -240 {lab=N4}
N 2820 -240 2900 -240 {lab=N4}
N 2900 -240 2980 -240 {lab=N4}
N 2900 -240 2900 -200 {lab=N4}
C {devices/lab_wire.sym} 2860 -240 0 0 {name=w4 lab=N4}
C {sky130_fd_pr/nfet_01v8.sym} 2880 -170 0 0 {name=S4[15:0]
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
C {devices/lab_pin.sym} 2900 -170 0 1 {name=l49 lab=VSSA}
C {devices/lab_pin.sym} 2900 -140 0 1 {name=l50 lab=VSSA}
N 2860 -170 2840 -170 {lab=VBD}
N 2840 -170 2840 -80 {lab=VBD}
T {S4[15:0]: 16 Iu, sixteen VBD units,
each its own mismatch draw} 2960 -210 0 0 0.2 0.2 {}
