rx_isi: eye closure at the flip-flop input for a small PRBS7 photocurrent at 250 Mb/s
*------------------------------------------------------------------------------
* rx_isi.sp: intersymbol interference of the receiver at a small signal
*------------------------------------------------------------------------------
* The receiver in a static state (benches/rx_static.inc): trim code 16, test leg off, the
* flip-flop held evaluating (its heaviest load on postamp2). The photodiode model on IN (0.5 pF
* and its pad) carries IPD, kept at 0 A, and IPRBS: 0 to ipp PRBS7 at 250 Mb/s, linear edges of
* 0.5 ns (10 - 90 % in 0.4 ns), one whole period (bits 0 - 126 of the pattern that the test
* logic sends) after eight lead-in bits that are the period's last eight, then two more bits.
* The pattern is built in .control from the PRBS7 recursion and put into IPRBS with alter.
* Two operating points give postamp2's differential output for a steady 0 and a steady ipp
* (isi_dc v0 v1); the set-up, the record's bits and those levels go to rx_isi_log.txt and the
* transient's output to rx_isi.txt, both in the run's folder, and benches/rx_isi_post.tcl
* takes the inner eye where the flip-flop decides (meas::latency, meas::eye_at) and at the best
* sampling phase (meas::eye_closure).
.include rx_static.inc
.param ipp_isi = 2u
.param tbit = 4n
.param tedge = 0.5n
.param tstart = 2n
* The flip-flop's last evaluation window opens 2.5 ns after a data crossing at its input and the
* master closes at 3.5 ns (the clock frame): the eye is judged at the crossing + 2.5 ns.
.param tdecide = 2.5n
.csparam ipp = {ipp_isi}
.csparam tb = {tbit}
.csparam te = {tedge}
.csparam t0 = {tstart}
.csparam td = {tdecide}
IPRBS 0 in pwl(0 0 1n 0)
.control
set num_threads=1
* ngspice keeps a vector only in the plot where it was made: what crosses an analysis is kept in
* shell variables or in vectors of the constants plot.
setplot const
set ippv = $&ipp
let nlead = 8
let nbits = nlead + 127 + 2
let prbs = vector(127)
let r = 127
let k = 0
while k < 127
  let b6 = floor(r/64) - 2*floor(r/128)
  let b5 = floor(r/32) - 2*floor(r/64)
  let prbs[k] = b6
  let x = b6 + b5 - 2*floor((b6 + b5)/2)
  let r = 2*r - 128*floor(2*r/128) + x
  let k = k + 1
end
* The record: bit j is prbs[(j - nlead) mod 127]; its edge is centred on t0 + j tb.
let rec = vector(nbits)
let pw = vector(2*(2*nbits + 2))
let pw[0] = 0
let pw[1] = 0
let prev = 0
let j = 0
while j < nbits
  let m = j - nlead + 127
  let m = m - 127*floor(m/127)
  let rec[j] = prbs[m]
  let tj = t0 + j*tb
  let pw[2 + 4*j] = tj - te/2
  let pw[3 + 4*j] = ipp*prev
  let pw[4 + 4*j] = tj + te/2
  let pw[5 + 4*j] = ipp*rec[j]
  let prev = rec[j]
  let j = j + 1
end
let tend = t0 + nbits*tb
let pw[2 + 4*nbits] = tend
let pw[3 + 4*nbits] = ipp*prev
let tmp = nlead
set nl = $&tmp
let tmp = nbits
set nb = $&tmp
set tstop = $&tend
echo "isi_set $&ipp $&tb $&t0 $nl $nb $&td" > rx_isi_log.txt
let j = 0
while j < nbits
  let tmp = j
  set jj = $&tmp
  let tmp = rec[j]
  echo "isi_rec $jj $&tmp" >> rx_isi_log.txt
  let j = j + 1
end
alter @iprbs[pwl] = pw
* Steady levels: no photocurrent, then ipp on IPD.
op
let tmp = v(x1.p2p) - v(x1.p2n)
set v0 = $&tmp
alter ipd dc = $ippv
op
let tmp = v(x1.p2p) - v(x1.p2n)
set v1 = $&tmp
echo "isi_dc $v0 $v1" >> rx_isi_log.txt
alter ipd dc = 0
save v(x1.p2p) v(x1.p2n)
tran 10p $tstop 0 20p
let vd = v(x1.p2p) - v(x1.p2n)
wrdata rx_isi.txt vd
.endc
.end
