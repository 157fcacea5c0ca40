*----------------------------------------------------------------------------------------------
* rx_prbs.inc: the whole receiver in its PRBS bench
*----------------------------------------------------------------------------------------------
* Included by the passes that benches/rx_prbs.tcl writes. Parameters: vdd (corner), tckt (CKT's
* delay), trel (reset release), c0..c4 and ten (code and test enable, altered in the trim pass).
*
* Supplies: one source for each of the receiver's supply pins, all at the corner's vdd.
VDDA vdda 0 {vdd}
VDDF vddf 0 {vdd}
VDDD vddd 0 {vdd}
VDDL vddl 0 {vdd}
VLOG vlog 0 {vdd}
* Photodiode model on IN: 0.5 pF, dark (the test leg gives the signal), and its bond pad and
* wire, as in rx_static.inc.
CPD in 0 0.5p
CPAD in 0 60f
* Trim code and test enable: digital levels from bench sources.
VT0 t0 0 {c0}
VT1 t1 0 {c1}
VT2 t2 0 {c2}
VT3 t3 0 {c3}
VT4 t4 0 {c4}
VTEN ten 0 {ten}
* Clocks: one time base, T = 4 ns. Frame t = 0 at a data crossing at the flip-flop input:
* CK2 (500 MHz) low over 0 +- 0.5 ns and 2 +- 0.5 ns, CK (250 MHz) low over [1.5, 3.5] ns.
* Each source drives a kit clock buffer, which gives the receiver real edges; CKT (the test
* pattern's clock) has the delay tckt that the latency pre-run sets.
VCK2S ck2s 0 pulse(0 {vdd} 0.475n 50p 50p 0.95n 2n)
VCKS  cks  0 pulse(0 {vdd} 3.475n 50p 50p 1.95n 4n)
VCKTS ckts 0 pulse(0 {vdd} {tckt} 50p 50p 1.95n 4n)
XBCK2 ck2s 0 0 vlog vlog ck2 sky130_fd_sc_hd__clkbuf_4
XBCK  cks  0 0 vlog vlog ck  sky130_fd_sc_hd__clkbuf_4
XBCKT ckts 0 0 vlog vlog ckt sky130_fd_sc_hd__clkbuf_4
Cw_ck2 ck2 0 15f  ; clock route to the flip-flop, about 100 um
Cw_ck  ck  0 15f
Cw_ckt ckt 0 5f   ; clock route inside the test logic
* TD leaves the logic (tdl, a bridge's output) through a kit buffer, so the leg sees real edges.
XBTD tdl 0 0 vlog vlog td sky130_fd_sc_hd__buf_2
Cw_td td 0 10f    ; route from the logic to the test leg, about 60 um
* The receiver.
X1 in ck2 ck t0 t1 t2 t3 t4 td ten dout doutb vdda vddf vddd vddl 0 rx_top
* DOUT drives a kit buffer and 20 fF, whose output the logic reads.
XBDO dout 0 0 vlog vlog doutl sky130_fd_sc_hd__buf_2
CDOL doutl 0 20f
XBDB doutb 0 0 vlog vlog doutbl sky130_fd_sc_hd__buf_2
CDBL doutbl 0 20f
