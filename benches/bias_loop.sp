bias_loop: loop gain and phase margin of the bias cell's CTAT core (Tian / Middlebrook probe)
*------------------------------------------------------------------------------
* bias_loop.sp: loop gain of the bias cell's CTAT core
*------------------------------------------------------------------------------
* The CTAT core is a feedback loop: N5 holds X at its Vgs for P5's current, its drain D drives
* the follower N6, whose source forces X across RC. The probe opens it at N6's gate (D to DG):
* VZ in series and IZ into D, 0 at DC, so the closed-loop bias point stays. Tv = -v(D)/v(DG),
* Ti = i(into D's own devices)/i(into N6's gate), T = (Tv Ti - 1)/(Tv + Ti + 2) (Tian);
* tools/post.tcl prints pm_deg (meas::phase_margin fails if |T| starts below 1 or never crosses).
* bias_brk is tools/break_loop.tcl's copy of the cell's own netlist with N6's gate on port DG.
* No loop data is written, so post fails, when the copy and the cell differ (bias points of X,
* VBN, VBP, VBD by more than 1 mV, or supply to X, VBP, VBD by more than 0.05 dB or 0.5 degree up
* to 10 GHz) or when T's phase at the lowest frequency is more than 45 degrees from 0 (the probe
* is then not in a negative-feedback loop).
* Loads of both, as in the receiver: trim DAC at code 16 and test leg on, into nodes held at the
* TIA input common mode; post-amplifier and flip-flop tails on VBNL and VBN, rx_top's wire loads.
.param vcm = {0.42*vdd}
VDDB vddb 0 dc {vdd} ac 0
VDDC vddc 0 dc {vdd} ac 0

.include ../build/netlist/bias_brk.spice

* ==== B: the measured loop (copy with the probe)
XBB vbnb vbnlb vbpb vbdb vddb 0 db dgb bias_brk
VZ dgb db dc 0 ac 0
IZ 0 db dc 0 ac 0
XDB inb inrb 0 0 0 0 vddb vbdb vddb 0 trim_dac
VINB inb 0 {vcm}
VINRB inrb 0 {vcm}
XLB legb vddb vddb vbpb vddb 0 test_leg
VLEGB legb 0 {vcm}
XT1B vddb vbnlb 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=160
XT2B vddb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=10
XT3B vddb vbnb 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8
CWVBNB vbnb 0 30f
CWVBNLB vbnlb 0 10f

* ==== C: the real cell, same loads, for the copy check
XBC vbnc vbnlc vbpc vbdc vddc 0 bias
XDC inc inrc 0 0 0 0 vddc vbdc vddc 0 trim_dac
VINC inc 0 {vcm}
VINRC inrc 0 {vcm}
XLC legc vddc vddc vbpc vddc 0 test_leg
VLEGC legc 0 {vcm}
XT1C vddc vbnlc 0 0 sky130_fd_pr__nfet_01v8 W=320 L=1 nf=160
XT2C vddc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=20 L=1 nf=10
XT3C vddc vbnc 0 0 sky130_fd_pr__nfet_01v8 W=16 L=1 nf=8
CWVBNC vbnc 0 30f
CWVBNLC vbnlc 0 10f

.ac dec 40 100 10G
.control
set num_threads=1
* run 1: both closed, the supplies as stimulus: the copy against the cell
alter vddb acmag=1
alter vddc acmag=1
run
let ok = 1
let dop = abs(v(xbb.x)[0] - v(xbc.x)[0])
let dvbn = abs(v(vbnb)[0] - v(vbnc)[0])
let dvbp = abs(v(vbpb)[0] - v(vbpc)[0])
let dvbd = abs(v(vbdb)[0] - v(vbdc)[0])
if real(dop) > 1e-3
  let ok = 0
end
if real(dvbn) > 1e-3
  let ok = 0
end
if real(dvbp) > 1e-3
  let ok = 0
end
if real(dvbd) > 1e-3
  let ok = 0
end
let dmx = abs(db(mag(v(xbb.x))) - db(mag(v(xbc.x))))
let dpx = abs(180/pi*(cph(v(xbb.x)) - cph(v(xbc.x))))
let dmp = abs(db(mag(v(vbpb))) - db(mag(v(vbpc))))
let dpp = abs(180/pi*(cph(v(vbpb)) - cph(v(vbpc))))
let dmd = abs(db(mag(v(vbdb))) - db(mag(v(vbdc))))
let dpd = abs(180/pi*(cph(v(vbdb)) - cph(v(vbdc))))
if maximum(dmx) > 0.05
  let ok = 0
end
if maximum(dpx) > 0.5
  let ok = 0
end
if maximum(dmp) > 0.05
  let ok = 0
end
if maximum(dpp) > 0.5
  let ok = 0
end
if maximum(dmd) > 0.05
  let ok = 0
end
if maximum(dpd) > 0.5
  let ok = 0
end
if ok < 1
  echo "bias_loop: bias_brk does not match the bias cell: no pm_deg"
end
* run 2: voltage injection
alter vddb acmag=0
alter vddc acmag=0
alter vz acmag=1
run
let vb1 = v(dgb)
let va1 = v(db)
* run 3: current injection
alter vz acmag=0
alter iz acmag=1
run
let ib = -i(vz)
let tv = -ac2.va1/ac2.vb1
let ti = (1 - ib)/ib
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(mag(t))
let tph = 180/pi*cph(t)
let okp = 1
if abs(tph[0]) > 45
  echo "bias_loop: the loop gain's phase at the lowest frequency is not near 0: no pm_deg"
  let okp = 0
end
if ac1.ok > 0
  if okp > 0
    wrdata bias_loop.txt tdb tph
  end
end
.endc
.end
