* ff_offset_stubs.spice: plain stand-ins for the kit devices of benches/ff_offset.sp, for
* tests/test_ff_offset.tcl only (no kit models): res_high_po at 300 Ohm a square, the MIM at
* 2 fF/um2, the bias diode as a resistor, the kit buffers as smooth switches.
.subckt sky130_fd_pr__res_high_po a b sub W=1 L=1 mult=1
R1 a b {300*L/W}
.ends
.subckt sky130_fd_pr__cap_mim_m3_1 a b W=1 L=1 MF=1
C1 a b {2f*W*L}
.ends
.subckt sky130_fd_pr__nfet_01v8 d g s b L=1 W=1 nf=1 ad=0 as=0 pd=0 ps=0
R1 d s 50k
.ends
.subckt sky130_fd_sc_hd__clkbuf_4 A VGND VNB VPB VPWR X
B1 X VGND V = v(VPWR,VGND)*(0.5 + 0.5*tanh(40*(v(A,VGND) - 0.5*v(VPWR,VGND))))
C1 X VGND 5f
.ends
.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
B1 X VGND V = v(VPWR,VGND)*(0.5 + 0.5*tanh(40*(v(A,VGND) - 0.5*v(VPWR,VGND))))
C1 X VGND 5f
.ends
