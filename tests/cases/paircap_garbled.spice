* paircap_garbled.spice: as paircap_small.spice with one value garbled (tests/test_paircap.tcl)
.subckt latch M MB VSSA
Cw0 M VSSA 2e-15
Cw1 MB VSSA 4x-15
Cw2 M MB 5e-16
.ends latch
