tia_ac: transimpedance and -3 dB bandwidth of the main TIA in the receiver
*----------------------------------------------------------------------------------------------
* tia_ac.sp: transimpedance and bandwidth of the main TIA
*----------------------------------------------------------------------------------------------
* The receiver (benches/rx_static.inc: spice/rx_top.spice, so the main TIA is loaded by postamp1
* and the replica side, with the trim DAC and test leg on IN), driven by the photodiode model.
* Prints zt_dbohm, 20 log10 |v(OUTM) / i(IPD)| at 1 kHz in dBOhm; tools/post.tcl prints bw_mhz,
* the frequency at which that magnitude has fallen 3 dB (meas::bandwidth).
.include rx_static.inc
.ac dec 40 1k 10G
.control
set num_threads=1
run
let ztdb = db(mag(v(x1.outm)))
let zt_dbohm = ztdb[0]
print zt_dbohm
wrdata tia_ac.txt ztdb
.endc
.end
