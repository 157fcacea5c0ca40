bias_start: bias start-up after 1 us and 100 us supply ramps, loaded by the DAC, the test leg and the tail mirrors
*------------------------------------------------------------------------------
* bias_start.sp: bias start-up after slow and fast supply ramps
*------------------------------------------------------------------------------
* Two copies of the bias with their loads, one on each ramp (0 V to {vdd}, through 1 ohm), in one
* transient; both ramps end at 100 us (the fast one starts at 99 us). Iu is read from the DAC at
* code 11111, sinking from a bench node held at the TIA input common mode (0.42*vdd): Iu = I/31.
* Both are judged at 120 us, 20 us after the end of their ramps (the last point of the run), against
* absolute windows: Iu in 0.70 - 1.16 uA and VBN >= 0.70 V (VBN sits at 0.78 - 0.81 V when
* started, 0 V when not). started = 1 only when both copies pass.
.param vcm = {0.42*vdd}
VRF supf 0 pwl(0 0 99u 0 100u {vdd})
VRS sups 0 pwl(0 0 100u {vdd})
RSF supf vddf 1
RSS sups vdds 1
* ---- fast ramp copy ----
XBF vbnf vbnlf vbpf vbdf vddf 0 bias
XDF inf inrf tf tf tf tf tf vbdf vddf 0 trim_dac
RTF vddf tf 1k
VIF inf 0 {vcm}
VIRF inrf 0 {vcm}
XLF legf 0 tenf vbpf vddf 0 test_leg
RTENF vddf tenf 1k
VLF legf 0 {vcm}
* post-amp tails (postamp1: 160 VBNL units, postamp2: 10 VBN units) and the FF tail (8 units), as in those cells
XTF1 vddf vbnlf 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=160
XTF2 vddf vbnf 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=10
XTF3 vddf vbnf 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8
* ---- slow ramp copy ----
XBS vbns vbnls vbps vbds vdds 0 bias
XDS ins inrs ts ts ts ts ts vbds vdds 0 trim_dac
RTS vdds ts 1k
VIS ins 0 {vcm}
VIRS inrs 0 {vcm}
XLS legs 0 tens vbps vdds 0 test_leg
RTENS vdds tens 1k
VLS legs 0 {vcm}
XTS1 vdds vbnls 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=160
XTS2 vdds vbns 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=10
XTS3 vdds vbns 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8
.control
set num_threads=1
save v(vbnf) v(vbns) i(vif) i(vis)
tran 20n 120u
* last point of the run: 120 us, 20 us after both ramps end (no .meas, so nothing else is printed)
let n = length(time) - 1
let t_end_us = 1e6*time[n]
let iu_fast_ua = -1e6*i(vif)[n]/31
let iu_slow_ua = -1e6*i(vis)[n]/31
let vbn_fast_v = v(vbnf)[n]
let vbn_slow_v = v(vbns)[n]
let ok = 1
if t_end_us < 119.9
  let ok = 0
end
if iu_fast_ua < 0.70
  let ok = 0
end
if iu_fast_ua > 1.16
  let ok = 0
end
if iu_slow_ua < 0.70
  let ok = 0
end
if iu_slow_ua > 1.16
  let ok = 0
end
if vbn_fast_v < 0.70
  let ok = 0
end
if vbn_slow_v < 0.70
  let ok = 0
end
let started = ok
echo "iu_fast_ua = $&iu_fast_ua"
echo "iu_slow_ua = $&iu_slow_ua"
echo "vbn_fast_v = $&vbn_fast_v"
echo "vbn_slow_v = $&vbn_slow_v"
echo "started = $&started"
.endc
.end
