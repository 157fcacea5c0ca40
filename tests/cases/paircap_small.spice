* paircap_small.spice: a made-up C-only extraction for tests/test_paircap.tcl, in the two ways
* the project meets (signoff extract: plain values, flat names; Magic's ext2spice: fF values,
* hierarchical names). Totals: m 2.75, mb 5.25, mx 2.25, mbx 0.25, x1/op 1.0, x1/on 2.0 fF.
.subckt latch M MB VSSA
X0 m mb VSSA VSSA sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 M VSSA 2e-15
Cw1 MB VSSA 4e-15
Cw2 M MB 5e-16
Cw3 m mbx 2.5e-16
C4 mb mx 0.75fF
C5 mx VSSA 1.5f
C6 x1/op VSSA 1.0fF
C7 x1/on VSSA 0.002p
.ends latch
.subckt other A B
C0 a b 1f
.ends other
