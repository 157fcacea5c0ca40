tia_loop: loop gain and phase margin of the TIA's shunt-feedback loop (Tian / Middlebrook probe)
*------------------------------------------------------------------------------
* tia_loop.sp: loop gain of the TIA shunt-feedback loop
*------------------------------------------------------------------------------
* The loop is broken at the feedback node, between the inverter's drains (OUT) and the end of RF
* (FB), by a probe: VZ in series (voltage injection) and IZ into OUT (current injection), both at
* 0 V / 0 A DC, so the circuit keeps its closed-loop bias point. Two AC runs, one with each
* injection, give Tv = -v(OUT)/v(FB) and Ti = i(into the inverter)/i(into RF), and the exact
* return ratio T = (Tv Ti - 1)/(Tv + Ti + 2) (Middlebrook's double injection, Tian's form).
* pm_deg = 180 + phase(T) where |T| falls through 1 (meas::phase_margin, in tools/post.tcl).
*
* The tia cell holds RF between its IN and OUT ports, so the break is not reachable from outside.
* The bench therefore measures tia_brk, which tools/break_loop.tcl writes from the cell's own
* netlist (build/netlist/tia.spice) with RF's OUT end brought out as FB. A first AC run checks
* it against the real cell, both closed and with the same loads: if their transimpedance differs
* by more than 0.05 dB or 0.5 degree anywhere up to 10 GHz, or their bias points by more than
* 1 mV, no loop data is written. tools/post.tcl prints pm_deg from that data.
VDD vdda 0 {vdd}

.include ../build/netlist/tia_brk.spice

* Both circuits below carry the loads of tia_ac: replica with its 0.5 pF MIM, trim DAC at mid
* code 16 (T4 = 1, T3..T0 = 0), test leg off (TD = TEN = 0), the wire estimates of rx_top
* (IN: 60 fF bond pad and 25 fF route; INR 25 fF; each TIA output 10 fF), postamp1
* loaded by postamp2 and the decision_ff estimate; each has its own bias cell, so that no signal
* couples between them through VBN, VBP or VBD.
VT4 t4 0 {vdd}

* ==== A: the measured loop (copy with the probe)
IPDB 0 inb dc 0 ac 1
CPDB inb 0 0.5p
XB inb outb vdda 0 fbb tia_brk
VZ fbb outb dc 0 ac 0
IZ 0 outb dc 0 ac 0
XRb inrb outrb vdda 0 tia
XCRb inrb 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XDACb inb inrb 0 0 0 0 t4 vbdb vdda 0 trim_dac
XLEGb inb 0 0 vbpb vdda 0 test_leg
XBIASb vbnb vbnlb vbpb vbdb vdda 0 bias
CWINb inb 0 85f
CWINRb inrb 0 25f
CWOMb outb 0 10f
CWORb outrb 0 10f
XPA1b outrb outb pa1pb pa1nb vbnlb vdda 0 postamp1
XPA2b pa1pb pa1nb pa2pb pa2nb vbnb vdda 0 postamp2
CFFPb pa2pb 0 15f
CFFNb pa2nb 0 15f

* ==== C: the real cell, same loads, for the copy check
IPD 0 in dc 0 ac 1
CPD in 0 0.5p
X1 in outm vdda 0 tia
XR inr outr vdda 0 tia
XCR inr 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5
XDAC in inr 0 0 0 0 t4 vbd vdda 0 trim_dac
XLEG in 0 0 vbp vdda 0 test_leg
XBIAS vbn vbnl vbp vbd vdda 0 bias
CWIN in 0 85f
CWINR inr 0 25f
CWOM outm 0 10f
CWOR outr 0 10f
XPA1 outr outm pa1p pa1n vbnl vdda 0 postamp1
XPA2 pa1p pa1n pa2p pa2n vbn vdda 0 postamp2
CFFP pa2p 0 15f
CFFN pa2n 0 15f

.ac dec 40 1k 10G
.control
set num_threads=1
* run 1: both closed, photodiode drive: the copy against the cell
run
let dmag = abs(db(mag(v(outb))) - db(mag(v(outm))))
let dph = abs(180/pi*(cph(v(outb)) - cph(v(outm))))
let dop = abs(v(inb)[0] - v(in)[0])
let ok = 1
if maximum(dmag) > 0.05
  let ok = 0
end
if maximum(dph) > 0.5
  let ok = 0
end
if real(dop) > 1e-3
  let ok = 0
end
if ok < 1
  echo "tia_loop: tia_brk no longer matches the tia cell: no pm_deg"
end
* run 2: voltage injection (both photodiode sources off)
alter ipdb acmag=0
alter ipd acmag=0
alter vz acmag=1
run
let vb1 = v(fbb)
let va1 = v(outb)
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
if ac1.ok > 0
  wrdata tia_loop.txt tdb tph
end
.endc
.end
