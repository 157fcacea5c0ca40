* ff_offset_behav.spice: a behavioural decision flip-flop with the ports of decision_ff, for
* tests/test_ff_offset.tcl: at CK's rise it reads 1 where v(INP) - v(INN) exceeds
* fvos + fh (0.5 - Q/vdd), Q its last decision (params fvos, fh, vdd of the test's deck). A
* master that tracks the comparison while CK is low and a slave that follows it while CK is high,
* each a switch and a capacitor.
.subckt decision_ff INP INN CK2 CK Q QB VBN VDDA VDDD VSSA
Bc cmp 0 V = vdd*(0.5 + 0.5*tanh(1e5*(v(INP,INN) - fvos - fh*(0.5 - v(Q)/vdd))))
Bnck nck 0 V = vdd - v(CK)
Sm cmp m nck 0 swon
Cm m 0 10f
Bm mb 0 V = v(m)
Ss mb s CK 0 swon
Cs s 0 10f
Bq Q 0 V = v(s)
Bqb QB 0 V = vdd - v(s)
.model swon sw(vt=0.9 vh=0.05 ron=100 roff=1e12)
.ends
