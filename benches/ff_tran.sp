*------------------------------------------------------------------------------
* ff_tran.sp: decision flip-flop alone, errors over 40 bits at 250 Mb/s
*------------------------------------------------------------------------------
* The flip-flop is fed as postamp2 feeds it: a Thevenin source whose series resistance is
* postamp2's load resistor (the same kit res_high_po, so it follows the corner), at postamp2's
* output common mode, with postamp2's own output capacitance and the wire to the flip-flop.
* amp is the differential peak-to-peak voltage at the flip-flop's input (checked: amp_meas_mv).
* Frame: t = 0 at a data crossing at the flip-flop input; CK2 high over [0.5, 1.5] and
* [2.5, 3.5] ns, CK low over [1.5, 3.5] ns; bit k is decided at 3.5 ns of its frame and read on
* Q (behind a kit buf_2 and 20 fF) at 5.5 ns. cx = 1 adds 2 fF on OP and ON and 1 fF on M and MB.
* ckskew delays CK's source against CK2's (a CK divided from CK2 lags it by 0.25 to 0.56 ns).
* duty is CK2's high time over its period; each high pulse stays centred at 1 ns and 3 ns of the
* frame, so the crossings stay at the centres of CK2's low phases.
.param amp=0.1
.param cx=0
.param ckskew=0
.param duty=0.5
* Output common mode of postamp2, vocm2_v of doc/results/postamp_ac.txt (make postamp_ac,
* schematic): 1.3935 V ss_cold, 1.4905 V tt, 1.5384 V ff_hot. The corner is told by its supply
* (1.62, 1.8, 1.98 V).
.param vcm2={vdd < 1.7 ? 1.3935 : (vdd > 1.9 ? 1.5384 : 1.4905)}
* The flip-flop's tail is 8 VBN units; postamp2's tail, 10 of the same units from the same VBN,
* is itail2_ua of doc/results/postamp_ac.txt: 64.81 uA ss_cold, 96.516 uA tt, 150.15 uA ff_hot.
* One unit's current feeds the bench's diode-connected unit, so the tail matches the receiver's.
.param iunit={vdd < 1.7 ? 6.481u : (vdd > 1.9 ? 15.015u : 9.6516u)}
* The Thevenin voltage of each side is vcm2 plus or minus amp/4, copied from the two kit
* buffers' outputs (rail to rail, unloaded): gain amp/(4*vdd) on their difference.
.param gsrc={amp/(4*vdd)}
* postamp2's own drain and resistor capacitance: bw2 4.12 GHz at tt with 6.3 kOhm before its
* band-limit capacitor (make postamp_ac at commit cf4a88e) is 6 fF in all, of which about 3.5 fF
* is the flip-flop's input pair: 2.5 fF. Its band-limit capacitor is XCB below, as in postamp2.
* Wire from postamp2 to the flip-flop: 8 fF, as rx_top's Cw_p2p.
.param cpa2=2.5f
.param cwire=8f

VDDF vddf 0 {vdd}
VDDD vddd 0 {vdd}
VBUF vbuf 0 {vdd}
VCM vcm 0 {vcm2}
IREF vbuf vbn {iunit}
XMB vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CVBN vbn 0 30f  ; the VBN line, as rx_top's Cw_vbn

* Data, bit k over [4k, 4k+4] ns at the sources: 1 0, then 40 checked bits in runs of 1 to 4
* (run lengths 1 1 2 1 3 1 4 2 2 3 2 4 3 3 4 4: each ordered pair of lengths once), then 0 1:
* 1 0 | 0 1 0 0 1 0 0 0 1 0 0 0 0 1 1 0 0 1 1 1 0 0 1 1 1 1 0 0 0 1 1 1 0 0 0 0 1 1 1 1 | 0 1
VDP dp 0 PWL(0 {vdd} 3.975n {vdd} 4.025n 0 11.975n 0 12.025n {vdd} 15.975n {vdd} 16.025n 0
+ 23.975n 0 24.025n {vdd} 27.975n {vdd} 28.025n 0 39.975n 0 40.025n {vdd} 43.975n {vdd} 44.025n 0
+ 59.975n 0 60.025n {vdd} 67.975n {vdd} 68.025n 0 75.975n 0 76.025n {vdd} 87.975n {vdd} 88.025n 0
+ 95.975n 0 96.025n {vdd} 111.975n {vdd} 112.025n 0 123.975n 0 124.025n {vdd} 135.975n {vdd}
+ 136.025n 0 151.975n 0 152.025n {vdd} 167.975n {vdd} 168.025n 0 171.975n 0 172.025n {vdd})
VDN dn 0 PWL(0 0 3.975n 0 4.025n {vdd} 11.975n {vdd} 12.025n 0 15.975n 0 16.025n {vdd}
+ 23.975n {vdd} 24.025n 0 27.975n 0 28.025n {vdd} 39.975n {vdd} 40.025n 0 43.975n 0 44.025n {vdd}
+ 59.975n {vdd} 60.025n 0 67.975n 0 68.025n {vdd} 75.975n {vdd} 76.025n 0 87.975n 0 88.025n {vdd}
+ 95.975n {vdd} 96.025n 0 111.975n 0 112.025n {vdd} 123.975n {vdd} 124.025n 0 135.975n 0
+ 136.025n {vdd} 151.975n {vdd} 152.025n 0 167.975n 0 168.025n {vdd} 171.975n {vdd} 172.025n 0)
Xbdp dp 0 0 vbuf vbuf dpb sky130_fd_sc_hd__clkbuf_4
Xbdn dn 0 0 vbuf vbuf dnb sky130_fd_sc_hd__clkbuf_4
EP thp vcm dpb dnb {gsrc}
EN thn vcm dnb dpb {gsrc}
XRLP thp inp 0 sky130_fd_pr__res_high_po W=0.69 L=12.5 mult=1 m=1
XRLN thn inn 0 sky130_fd_pr__res_high_po W=0.69 L=12.5 mult=1 m=1
CPAP inp 0 {cpa2}
CPAN inn 0 {cpa2}
CWP inp 0 {cwire}
CWN inn 0 {cwire}
* postamp2's band limit (xschem/postamp2.sch, CB): the same kit MIM, 2 x 2 um, across its outputs
XCB inp inn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1

* Clocks from pulse sources through kit clock buffers (real edges), placed in the frame above.
VC2 c2 0 PULSE(0 {vdd} {1n - duty*2n/2 - 25p} 50p 50p {duty*2n - 50p} 2n)
VC1 c1 0 PULSE({vdd} 0 {1.475n + ckskew} 50p 50p 1.95n 4n)
Xbc2 c2 0 0 vbuf vbuf ck2 sky130_fd_sc_hd__clkbuf_4
Xbc1 c1 0 0 vbuf vbuf ck sky130_fd_sc_hd__clkbuf_4
CWC2 ck2 0 15f  ; clock routes, as rx_prbs.inc
CWC1 ck 0 15f

XFF inp inn ck2 ck q qb vbn vddf vddd 0 decision_ff
Xbq q 0 0 vbuf vbuf qo sky130_fd_sc_hd__buf_2
Xbqb qb 0 0 vbuf vbuf qbo sky130_fd_sc_hd__buf_2
CQ qo 0 20f
CQB qbo 0 20f

* Added capacitance on the flip-flop's inner nodes (cx = 0: none).
CXOP xff.op 0 {2f*cx + 1e-22}
CXON xff.on 0 {2f*cx + 1e-22}
CXM xff.m 0 {1f*cx + 1e-22}
CXMB xff.mb 0 {1f*cx + 1e-22}

.csparam vddc={vdd}
.csparam dutyc={duty}
.options interp
.tran 10p 176n
.save v(inp) v(inn) v(ck2) v(qo) v(xff.op) v(xff.on) v(xff.m) v(xff.mb) v(vbn) i(VDDF) i(VDDD)
.control
set num_threads=1
run
let tstep = 10p
let n = length(time)
let tbig = 1
* frame origin t0: the first CK2 rising edge at the flip-flop pin, less 0.5 ns at 50 % duty
* (the high pulse is centred at 1 ns of the frame)
let hi = v(ck2) gt vddc/2
let up = hi[1,n-1] gt hi[0,n-2]
let tup = vecmin(up*time[1,n-1] + (1 - up)*tbig)
if tup ge tbig
  echo "ff_tran: no CK2 edge"
  quit 1
end
let t0 = tup - (1n - dutyc*1n)
* checked bits 2 to 41; their frames span [t0 + 8 ns, t0 + 168 ns]
let win = (time ge (t0 + 8n)) and (time lt (t0 + 168n))
* data crossings at the flip-flop input: mean offset from the frame's t = 0
let vd = v(inp) - v(inn)
let pos = vd gt 0
let xc = (pos[1,n-1] ne pos[0,n-2]) and win[1,n-1]
let nx = mean(xc)*length(xc)
if nx lt 1
  echo "ff_tran: no data crossing at the flip-flop input"
  quit 1
end
let ph = (time[1,n-1] - t0) - 4n*floor((time[1,n-1] - t0)/4n + 0.5)
let xoff_ns = mean(xc*ph)*length(xc)/nx/1n
print xoff_ns
* bits, sampled on the buffered Q at 5.5 ns of each bit's frame; the input swing at 2 ns of the frame.
* errors counts every wrong bit; err_ones the sent ones read as 0 and err_zeros the sent zeros read
* as 1 (19 ones and 21 zeros among the 40), so that tools/ff_x.tcl finds each polarity's threshold.
compose pat values 1 0 0 1 0 0 1 0 0 0 1 0 0 0 0 1 1 0 0 1 1 1 0 0 1 1 1 1 0 0 0 1 1 1 0 0 0 0 1 1 1 1 0 1
let errors = 0
let err_ones = 0
let err_zeros = 0
let bits = 0
let s1 = 0
let s0 = 0
let n1 = 0
let n0 = 0
let k = 2
while k le 41
  let idx = floor((t0 + 4n*k + 5.5n)/tstep + 0.5)
  let want = pat[k]
  if (v(qo)[idx] gt vddc/2) ne want
    let errors = errors + 1
    if want
      let err_ones = err_ones + 1
    else
      let err_zeros = err_zeros + 1
    end
  end
  let bits = bits + 1
  let ix = floor((t0 + 4n*k + 2n)/tstep + 0.5)
  if want
    let s1 = s1 + vd[ix]
    let n1 = n1 + 1
  else
    let s0 = s0 + vd[ix]
    let n0 = n0 + 1
  end
  let k = k + 1
end
let amp_meas_mv = (s1/n1 - s0/n0)/1m
print amp_meas_mv
print errors
print err_ones
print err_zeros
print bits
* front end and master nodes at 1.7 ns and 3.45 ns of the frame, a few bits (text, no figures)
let vfe = v(xff.op) - v(xff.on)
let vms = v(xff.m) - v(xff.mb)
foreach kk 10 11 14 15 16 17
  let ia = floor((t0 + 4n*$kk + 1.7n)/tstep + 0.5)
  let ib = floor((t0 + 4n*$kk + 3.45n)/tstep + 0.5)
  let w = pat[$kk]
  let a1 = vfe[ia]/1m
  let a2 = vms[ia]/1m
  let b1 = vfe[ib]/1m
  let b2 = vms[ib]/1m
  echo "node bit $kk (sent $&w): at 1.70 ns OP-ON $&a1 mV, M-MB $&a2 mV; at 3.45 ns OP-ON $&b1 mV, M-MB $&b2 mV"
end
* Front-end (tail) charge within 0.25 ns of the crossings against that in the evaluation
* windows, over the checked bits; the whole flip-flop's mean current and power (both supplies)
let ifront = -i(VDDF)
let iall = -i(VDDF) - i(VDDD)
let fph = time - t0 - 4n*floor((time - t0)/4n)
let mc = win and ((fph lt 0.25n) or (fph gt 3.75n))
let me = win and (((fph ge 0.5n) and (fph le 1.5n)) or ((fph ge 2.5n) and (fph le 3.5n)))
let qc = mean(ifront*mc)
let qe = mean(ifront*me)
if qe le 0
  echo "ff_tran: no front-end charge in the evaluation windows"
  quit 1
end
let tail_ratio_pct = 100*qc/qe
let ff_ua = mean(iall*win)/mean(win)/1u
let front_ua = mean(ifront*win)/mean(win)/1u
let ff_uw = ff_ua*vddc
print tail_ratio_pct
print ff_ua
print front_ua
print ff_uw
* Peak-to-peak ripple on the bench's VBN line over the checked bits: what the flip-flop's tail
* returns into the bias line that postamp2 shares
let vbw = v(vbn)
let vbn_ripple_mv = (vecmax(vbw*win - (1 - win)*10) - vecmin(vbw*win + (1 - win)*10))/1m
print vbn_ripple_mv
.endc
.end
