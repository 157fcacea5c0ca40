v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
tia.sch: shunt-feedback inverter TIA, res_high_po feedback
------------------------------------------------------------} -420 -600 0 0 0.4 0.4 {}
T {Self-biased at the inverter's trip point: 0.87 V ss_cold, 1.06 V tt, 1.28 V ff_hot.
A = (gmn + gmp)/(gdsn + gdsp): 19 ss_cold, 13 tt, 8.5 ff_hot; Zt = (A RF - Rout)/(1 + A).
Used twice: main (IN from the photodiode) and replica (INR, 0.5 pF MIM).} -420 -480 0 0 0.25 0.25 {}
N -260 0 -100 0 {lab=IN}
N -100 -100 -100 0 {lab=IN}
N -100 0 -100 100 {lab=IN}
N -100 -100 -20 -100 {lab=IN}
N -100 100 -20 100 {lab=IN}
N -100 -300 -100 -100 {lab=IN}
N -100 -300 40 -300 {lab=IN}
N 100 -300 220 -300 {lab=OUT}
N 220 -300 220 0 {lab=OUT}
N 20 -70 20 0 {lab=OUT}
N 20 0 20 70 {lab=OUT}
N 20 0 220 0 {lab=OUT}
N 220 0 320 0 {lab=OUT}
N 20 -100 60 -100 {lab=VDDA}
N 20 -160 20 -130 {lab=VDDA}
N 20 100 60 100 {lab=VSSA}
N 20 130 20 160 {lab=VSSA}
N 70 -340 70 -320 {lab=VSSA}
C {iopin.sym} -260 0 0 1 {name=p1 lab=IN}
C {iopin.sym} 320 0 0 0 {name=p2 lab=OUT}
C {iopin.sym} -260 200 0 1 {name=p3 lab=VDDA}
C {iopin.sym} -260 240 0 1 {name=p4 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -100 0 0 {name=MP
L=0.35
W=32
nf=8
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
T {W/L 8 x MN's: trip point 0.87-1.28 V,
postamp1's input common mode} 100 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN
L=0.25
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
T {L 0.25 for ro: A >= 8.5 at
every corner (zt_dbohm)} 100 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 70 -300 1 0 {name=RF
W=1.41
L=16
model=res_high_po
spiceprefix=X
mult=1}
T {11.3 squares: 3.96 kOhm tt, 3.61 kOhm
ff_hot, so zt_dbohm >= 66} 240 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 60 -100 0 1 {name=l1 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 20 -160 3 1 {name=l2 sig_type=std_logic lab=VDDA}
C {lab_pin.sym} 60 100 0 1 {name=l3 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 20 160 1 1 {name=l4 sig_type=std_logic lab=VSSA}
C {lab_pin.sym} 70 -340 0 1 {name=l5 sig_type=std_logic lab=VSSA}
