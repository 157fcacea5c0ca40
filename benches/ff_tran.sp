ff_tran: decision flip-flop driven by postamp2, 24-bit fixed pattern at 250 Mb/s
* Data: a fixed 24-bit pattern (runs of 1 to 4 bits) from two complementary PWL sources through
* kit clock buffers, attenuated by a resistive divider (source impedance about 1 kOhm, 50 fF) into
* postamp2 at the common mode that postamp1 gives; postamp2 drives the FF. CK2 (500 MHz) and CK
* (250 MHz) from pulse sources through kit clock buffers, placed in the frame t = 0 at a data
* crossing at the FF input: CK2 high over [0.5, 1.5] and [2.5, 3.5] ns, CK low over [1.5, 3.5] ns.
* The FF's clocked front end has its own supply source VDDF (its tail current); its clock
* inverters, latches and output are on VDDD. Q and QB each drive a kit buf_2 with 20 fF.
* Bits are sampled on Q at frame 5.5 ns (one bit latency: decided at 3.5 ns, held to 7.5 ns).
.param amp=40m          $ differential peak-to-peak at postamp2's input
.param tsh=0        $ clock source delay against the data source (both through clkbuf_4)
.param vcm2={vdd-0.31}  $ postamp2 input common mode, as postamp1 gives it at tt (make postamp_ac)
.param kdiv={amp/(2*vdd)}
.param r2=1k
.param r1={r2*(1/kdiv-1)}

VDD vdda 0 {vdd}
VDDF vddf 0 {vdd}
VDDD vddd 0 {vdd}
VCM vcm 0 {vcm2}
* VBN bench reference: 10 uA into the diode-connected unit (the bias cell's convention)
IREF vdda vbn 10u
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* data pattern 0 1 0 1 1 0 0 1 1 1 0 1 0 0 0 1 0 1 1 1 1 0 0 1, bit k over [4k, 4k+4] ns
VDP dp 0 PWL(0 0 3.975n 0 4.025n {vdd} 7.975n {vdd} 8.025n 0 11.975n 0 12.025n {vdd} 19.975n {vdd}
+ 20.025n 0 27.975n 0 28.025n {vdd} 39.975n {vdd} 40.025n 0 43.975n 0 44.025n {vdd} 47.975n {vdd}
+ 48.025n 0 59.975n 0 60.025n {vdd} 63.975n {vdd} 64.025n 0 67.975n 0 68.025n {vdd} 83.975n {vdd}
+ 84.025n 0 91.975n 0 92.025n {vdd})
VDN dn 0 PWL(0 {vdd} 3.975n {vdd} 4.025n 0 7.975n 0 8.025n {vdd} 11.975n {vdd} 12.025n 0 19.975n 0
+ 20.025n {vdd} 27.975n {vdd} 28.025n 0 39.975n 0 40.025n {vdd} 43.975n {vdd} 44.025n 0 47.975n 0
+ 48.025n {vdd} 59.975n {vdd} 60.025n 0 63.975n 0 64.025n {vdd} 67.975n {vdd} 68.025n 0 83.975n 0
+ 84.025n {vdd} 91.975n {vdd} 92.025n 0)
Xbdp dp 0 0 vdda vdda dpb sky130_fd_sc_hd__clkbuf_4
Xbdn dn 0 0 vdda vdda dnb sky130_fd_sc_hd__clkbuf_4
R1P dpb inp2 {r1}
R2P inp2 vcm {r2}
C1P inp2 0 50f
R1N dnb inn2 {r1}
R2N inn2 vcm {r2}
C1N inn2 0 50f

* clocks
VC2 c2 0 PULSE(0 {vdd} {0.5n+tsh} 50p 50p {1n-50p} 2n)
VC1 c1 0 PULSE({vdd} 0 {1.5n+tsh} 50p 50p {2n-50p} 4n)
Xbc2 c2 0 0 vdda vdda ck2 sky130_fd_sc_hd__clkbuf_4
Xbc1 c1 0 0 vdda vdda ck sky130_fd_sc_hd__clkbuf_4

X2 inp2 inn2 fp fn vbn vdda 0 postamp2
XFF fp fn ck2 ck q qb vbn vddf vddd 0 decision_ff
Xbq q 0 0 vdda vdda qo sky130_fd_sc_hd__buf_2
Xbqb qb 0 0 vdda vdda qbo sky130_fd_sc_hd__buf_2
CQ qo 0 20f
CQB qbo 0 20f

.options interp
.tran 10p 100n
.save v(fp) v(fn) v(ck2) v(ck) v(qo) i(VDDF) i(VDDD)
.control
set num_threads=1
run
let tstep = 10p
* frame origin: first CK2 rising edge at the FF pin, minus 0.5 ns
let tck2 = -1
meas tran tck2 when v(ck2)=0.9 rise=1
let vh = 0
if tck2 < 0
  echo "ff_tran: CK2 edge not found"
  quit 1
end
let t0 = tck2 - 0.5n
* data crossing at the FF input at bit boundary 5 (bit 5 starts at 20 ns): offset from frame 0
let tx = -1
meas tran tx when v(fp)=v(fn) td=18n cross=1
if tx < 0
  echo "ff_tran: data crossing not found"
  quit 1
end
let xoff_ns = (tx - t0 - 20n)/1n
print xoff_ns
* pattern, one bit per 4 ns
compose pat values 0 1 0 1 1 0 0 1 1 1 0 1 0 0 0 1 0 1 1 1 1 0 0 1
let errors = 0
let bits = 0
let k = 2
while k < 22
  let ts = t0 + 4n*k + 5.5n
  let idx = floor(ts/tstep + 0.5)
  let qv = v(qo)[idx]
  let want = pat[k]
  if (qv > 0.9) ne want
    let errors = errors + 1
  end
  let bits = bits + 1
  let k = k + 1
end
print errors
print bits
* Front-end (tail) current: charge near crossings against charge while evaluating, bits 2 to 21;
* ff_ua is the whole flip-flop's mean supply current (both supplies)
let iff = -i(VDDF)
let ph = time - t0 - 4n*floor((time - t0)/4n)
let win = (time ge (t0 + 8n)) and (time lt (t0 + 88n))
let mc = win and ((ph lt 0.25n) or (ph gt 3.75n))
let me = win and (((ph ge 0.5n) and (ph le 1.5n)) or ((ph ge 2.5n) and (ph le 3.5n)))
let iall = -i(VDDF) - i(VDDD)
let qall = mean(iall*win)*length(iall)*tstep
let qc = mean(iff*mc)*length(iff)*tstep
let qe = mean(iff*me)*length(iff)*tstep
let ff_ua = qall/80n/1u
let tail_ratio_pct = 100*qc/qe
print ff_ua
print tail_ratio_pct
.endc
.end
