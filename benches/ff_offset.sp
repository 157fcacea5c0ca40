*------------------------------------------------------------------------------
* ff_offset.sp: decision flip-flop alone, its input offset (the differential input at which
* its decisions flip), by bisection inside one run
*------------------------------------------------------------------------------
* Fed as benches/ff_tran.sp feeds it: a Thevenin source on each side whose series resistance is
* postamp2's load resistor (the kit res_high_po), at postamp2's output common mode, with
* postamp2's output capacitance, its band-limit MIM and the wire; clocks through kit buffers in
* ff_tran's frame (CK2 high over [0.5, 1.5] and [2.5, 3.5] ns, CK rising at 3.5 ns; a bit is
* decided at 3.5 ns of its frame and read on the buffered Q at 5.5 ns).
* One trial is five 4 ns frames of differential input v(INP) - v(INN):
*   -big, +big, va (decided after a 1), -big, vb (decided after a 0).
* va and vb are DC sources changed with `alter` between trials (no re-parse: the run keeps its
* mismatch sample). Two bisections, one on va and one on vb, find where each decision flips:
* trip1 after a 1, trip0 after a 0. The offset is their mean,
*   ff_vos_mv = (trip1 + trip0)/2,  decision = 1 where v(INP) - v(INN) > ff_vos_mv,
* so a positive ff_vos_mv asks the data for more than zero to read a 1. ff_hyst_mv = trip0 - trip1
* is the flip-flop's memory of its last decision. Each trial checks that the +big and -big frames
* before the tests decided 1 and 0 and that the test levels reached the input.
* Search range +-vrange with nbis halvings: 256 mV / 2^11 = 0.125 mV resolution (0.004 uA at IN).
* The range holds trip points up to +-128 mV: drawn, at ss_cold, the flip-flop's memory of its
* last decision reaches 90 mV and a seed's offset 40 mV, past the +-64 mV of the first range.
.param big=0.15
.param vrange=0.128
.param nbis=11
* Output common mode of postamp2 and a tenth of its tail current, as in ff_tran.sp (from
* doc/results/postamp_ac.txt, schematic); the corner is told by its supply.
.param vcm2={vdd < 1.7 ? 1.3935 : (vdd > 1.9 ? 1.5384 : 1.4905)}
.param iunit={vdd < 1.7 ? 6.481u : (vdd > 1.9 ? 15.015u : 9.6516u)}
.param cpa2=2.5f
.param cwire=8f

VDDF vddf 0 {vdd}
VDDD vddd 0 {vdd}
VBUF vbuf 0 {vdd}
VCM vcm 0 {vcm2}
IREF vbuf vbn {iunit}
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CVBN vbn 0 30f  ; the VBN line, as rx_top's Cw_vbn

* The trial's input, differential: sb the +-big frames, wa and wb the windows of the two test
* frames (2 and 4), edges of 50 ps at the frame boundaries (the data crossings, t = 0 of a frame).
VSB sb 0 PWL(0 -1 3.975n -1 4.025n 1 7.975n 1 8.025n 0 11.975n 0 12.025n -1 15.975n -1 16.025n 0)
VWA wa 0 PWL(0 0 7.975n 0 8.025n 1 11.975n 1 12.025n 0)
VWB wb 0 PWL(0 0 15.975n 0 16.025n 1)
VA va 0 0
VB vb 0 0
BP thp 0 V = v(vcm) + 0.5*({big}*v(sb) + v(va)*v(wa) + v(vb)*v(wb))
BN thn 0 V = v(vcm) - 0.5*({big}*v(sb) + v(va)*v(wa) + v(vb)*v(wb))
XRLP thp inp 0 sky130_fd_pr__res_high_po W=0.69 L=12.5 mult=1 m=1
XRLN thn inn 0 sky130_fd_pr__res_high_po W=0.69 L=12.5 mult=1 m=1
CPAP inp 0 {cpa2}
CPAN inn 0 {cpa2}
CWP inp 0 {cwire}
CWN inn 0 {cwire}
XCB inp inn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

VC2 c2 0 PULSE(0 {vdd} 475p 50p 50p 950p 2n)
VC1 c1 0 PULSE({vdd} 0 1.475n 50p 50p 1.95n 4n)
Xbc2 c2 0 0 vbuf vbuf ck2 sky130_fd_sc_hd__clkbuf_4
Xbc1 c1 0 0 vbuf vbuf ck sky130_fd_sc_hd__clkbuf_4
CWC2 ck2 0 15f
CWC1 ck 0 15f

XFF inp inn ck2 ck q qb vbn vddf vddd 0 decision_ff
Xbq q 0 0 vbuf vbuf qo sky130_fd_sc_hd__buf_2
Xbqb qb 0 0 vbuf vbuf qbo sky130_fd_sc_hd__buf_2
CQ qo 0 20f
CQB qbo 0 20f

.csparam vddc={vdd}
.csparam vr={vrange}
.csparam nb={nbis}
.options interp
.save v(inp) v(inn) v(ck2) v(qo)
.control
set num_threads=1
let lo1 = -vr
let hi1 = vr
let lo0 = -vr
let hi0 = vr
let it = 0
while it lt nb
  let m1 = (lo1 + hi1)/2
  let m0 = (lo0 + hi0)/2
  set sm1 = "$&m1"
  set sm0 = "$&m0"
  alter va dc = $sm1
  alter vb dc = $sm0
  tran 50p 22n
  let n = length(time)
  let hi = v(ck2) gt vddc/2
  let up = hi[1,n-1] gt hi[0,n-2]
  let tup = vecmin(up*time[1,n-1] + (1 - up))
  if tup ge 1
    echo "ff_offset: no CK2 edge"
    quit 1
  end
* frame origin: the first CK2 rise less 0.5 ns (50 % duty, high pulse centred at 1 ns)
  let t0 = tup - 0.5n
  let d1 = v(qo)[floor((t0 + 9.5n)/50p + 0.5)] gt vddc/2
  let d2 = v(qo)[floor((t0 + 13.5n)/50p + 0.5)] gt vddc/2
  let d3 = v(qo)[floor((t0 + 17.5n)/50p + 0.5)] gt vddc/2
  let d4 = v(qo)[floor((t0 + 21.5n)/50p + 0.5)] gt vddc/2
  if (d1 eq 0) or (d3 eq 1)
    echo "ff_offset: the flip-flop did not decide +-big (frame 1: $&d1, frame 3: $&d3)"
    quit 1
  end
* the test levels at the input, at 2.45 ns of their frames (before the second evaluation window)
  let vd = v(inp) - v(inn)
  let e2 = vd[floor((t0 + 10.45n)/50p + 0.5)] - m1
  let e4 = vd[floor((t0 + 18.45n)/50p + 0.5)] - m0
  if (abs(e2) gt 0.5m + 0.02*abs(m1)) or (abs(e4) gt 0.5m + 0.02*abs(m0))
    echo "ff_offset: the test levels did not reach the input ($&e2, $&e4 V off)"
    quit 1
  end
  if d2
    let hi1 = m1
  else
    let lo1 = m1
  end
  if d4
    let hi0 = m0
  else
    let lo0 = m0
  end
  echo "ff_offset trial $&it: after a 1 at $&m1 V read $&d2, after a 0 at $&m0 V read $&d4"
  set slo1 = "$&lo1"
  set shi1 = "$&hi1"
  set slo0 = "$&lo0"
  set shi0 = "$&hi0"
  set sit = "$&it"
  destroy all
  let lo1 = $slo1
  let hi1 = $shi1
  let lo0 = $slo0
  let hi0 = $shi0
  let it = $sit + 1
end
* A trip at an end of the range was never bracketed.
if (lo1 le -vr) or (hi1 ge vr) or (lo0 le -vr) or (hi0 ge vr)
  echo "ff_offset: a trip point lies outside +-$&vr V"
  quit 1
end
let trip1 = (lo1 + hi1)/2
let trip0 = (lo0 + hi0)/2
let ff_vos_mv = (trip1 + trip0)/2/1m
let ff_hyst_mv = (trip0 - trip1)/1m
let ff_trip1_mv = trip1/1m
let ff_trip0_mv = trip0/1m
print ff_vos_mv
print ff_hyst_mv
print ff_trip1_mv
print ff_trip0_mv
.endc
.end
