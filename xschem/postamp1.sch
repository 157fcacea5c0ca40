v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
postamp1.sch: first post-amplifier stage, loaded lvt pair
------------------------------------------------------------} -360 -560 0 0 0.4 0.4 {}
T {Input common mode is the TIA trip point (0.88 V ss_cold, 1.06 V tt, 1.28 V ff_hot): lvt pair,
tail on VBNL (16 units at one unit's current: a quarter of the VBN overdrive) for headroom.
Itail 59 / 93 / 148 uA, gain 9.1 - 9.7 dB, -3 dB 0.76 - 1.24 GHz (ss_cold / tt / ff_hot;
make postamp_ac, schematic).
OUTP - OUTN has the sign of INP - INN (OUTP is the drain of the INN device).} -360 -440 0 0 0.25 0.25 {}
N 0 -230 0 -260 {lab=VDDA}
N 0 -260 150 -260 {lab=VDDA}
N 150 -260 300 -260 {lab=VDDA}
N 300 -230 300 -260 {lab=VDDA}
N 150 -260 150 -300 {lab=VDDA}
N 0 -170 0 -100 {lab=OUTN}
N 0 -100 0 -30 {lab=OUTN}
N -200 -100 0 -100 {lab=OUTN}
N 300 -170 300 -100 {lab=OUTP}
N 300 -100 300 -30 {lab=OUTP}
N 300 -100 500 -100 {lab=OUTP}
N 0 -100 120 -100 {lab=OUTN}
N 180 -100 300 -100 {lab=OUTP}
N -200 0 -40 0 {lab=INP}
N 340 0 500 0 {lab=INN}
N 0 30 0 60 {lab=TAIL}
N 0 60 150 60 {lab=TAIL}
N 150 60 300 60 {lab=TAIL}
N 300 30 300 60 {lab=TAIL}
N 150 60 150 110 {lab=TAIL}
N -200 140 110 140 {lab=VBNL}
N 150 170 150 200 {lab=VSSA}
N 0 0 40 0 {lab=VSSA}
N 300 0 260 0 {lab=VSSA}
N 150 140 190 140 {lab=VSSA}
C {iopin.sym} -200 0 0 1 {name=p1 lab=INP}
C {iopin.sym} 500 0 0 0 {name=p2 lab=INN}
C {iopin.sym} 500 -100 0 0 {name=p3 lab=OUTP}
C {iopin.sym} -200 -100 0 1 {name=p4 lab=OUTN}
C {iopin.sym} -200 140 0 1 {name=p5 lab=VBNL}
C {iopin.sym} 150 -300 3 0 {name=p6 lab=VDDA}
C {iopin.sym} 150 200 1 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 0 -200 2 0 {name=RL1
W=0.69
L=12.5
model=res_high_po
spiceprefix=X
mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -200 2 0 {name=RL2
W=0.69
L=12.5
model=res_high_po
spiceprefix=X
mult=1}
T {RL about 6.4 kOhm tt: gain 3 with
gm at the constant-gm current;
W 0.69 for matching (RL1, RL2)} 330 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 -200 0 1 {name=l1 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 320 -200 0 1 {name=l2 sig_type=std_logic lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 150 -100 1 0 {name=CB
W=2
L=2
MF=1
model=cap_mim_m3_1
spiceprefix=X}
T {CB: 9.5 fF across the outputs puts
the stage pole near 1 GHz: less
noise bandwidth at the decision} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 0 0 0 {name=M1
L=0.25
W=3.0
nf=2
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
T {gm/Id 14.8 ss_cold, 11.2 tt,
7.9 ff_hot (at most 15);
L 0.25: ro well above RL} -190 30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 0 0 1 {name=M2
L=0.25
W=3.0
nf=2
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
T {matched to M1; small W keeps
the TIA's load light} 360 30 0 0 0.2 0.2 {}
C {lab_pin.sym} 40 0 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 260 0 0 0 {name=l4 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 150 60 0 1 {name=l5 sig_type=std_logic lab=TAIL}
C {sky130_fd_pr/nfet_01v8.sym} 130 140 0 0 {name=MT
L=1
W=320
nf=160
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
T {160 W2/L1 units at VBNL: Vdsat 0.049 V
at Vds 0.109 V ss_cold, 0.054 V at
0.074 V at ss, res low, -40 C, 1.62 V} 220 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 190 140 0 1 {name=l6 sig_type=std_logic lab=VSSA}
