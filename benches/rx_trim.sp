rx_trim: input offset before and after trim, over the 32 codes of the trim DAC (one mismatch sample a run)
*----------------------------------------------------------------------------------------------
* rx_trim.sp: input offset before and after trim, 32 codes
*----------------------------------------------------------------------------------------------
* The receiver in a static state (benches/rx_static.inc) with the test leg off (TEN = 0). For each code, two operating points: no photocurrent, and 0.5 uA into IN (the ruler). Codes change by alter on the code
* sources, with no re-parse, so the sample's mismatch stays. benches/rx_trim_post.tcl turns the
* printed rows into the figures with meas::trim_figures.
.include rx_static.inc
.csparam vddv = {vdd}
.control
set num_threads=1
set code = 0
repeat 32
  let cv = $code
  let b0 = cv - 2 * floor(cv / 2)
  let b1 = floor(cv / 2) - 2 * floor(cv / 4)
  let b2 = floor(cv / 4) - 2 * floor(cv / 8)
  let b3 = floor(cv / 8) - 2 * floor(cv / 16)
  let b4 = floor(cv / 16)
  let l0 = vddv * b0
  let l1 = vddv * b1
  let l2 = vddv * b2
  let l3 = vddv * b3
  let l4 = vddv * b4
  alter vt0 dc = $&l0
  alter vt1 dc = $&l1
  alter vt2 dc = $&l2
  alter vt3 dc = $&l3
  alter vt4 dc = $&l4
  alter ipd dc = 0
  op
  let vp = v(x1.p2p) - v(x1.p2n)
  let vt = v(x1.outr) - v(x1.outm)
  echo "trim $code 0 $&vp $&vt"
  alter ipd dc = 0.5u
  op
  let vp = v(x1.p2p) - v(x1.p2n)
  let vt = v(x1.outr) - v(x1.outm)
  echo "trim $code 1 $&vp $&vt"
  let cn = cv + 1
  set code = "$&cn"
end
.endc
.end
