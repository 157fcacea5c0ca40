rx_noise: input-referred noise to 200 MHz, and noise at the decision referred to IN
*------------------------------------------------------------------------------
* rx_noise.sp: receiver noise to 200 MHz and at the flip-flop's input
*------------------------------------------------------------------------------
* The receiver in a static state (benches/rx_static.inc), loaded by the decision flip-flop held
* evaluating; the photodiode current source IPD drives IN. Three analyses, one deck:
* 1. .noise to postamp2's differential output, 1 kHz - 200 MHz: irn_ua = sqrt(integral of
*    inoise) in uA rms, the input-referred noise of the input_noise row.
* 2. .noise to the same output, 1 kHz - 10 GHz: vn_dec_mv = sqrt(integral of the output noise),
*    all that reaches the flip-flop's input (the post-amplifier passes noise to about 2 GHz).
* 3. .ac at 1 kHz: zt_kohm = |v(P2P) - v(P2N)| / i(IPD), the DC transimpedance from IN to
*    postamp2's differential output (the flip-flop's input).
* sigma_ua = vn_dec / zt: the noise at the decision referred to IN, in uA rms.
* Writes the input noise density of analysis 1 to rx_noise_spectrum.txt (frequency, A^2/Hz).
* ngspice has no periodic noise analysis and its devices are silent in transient: these are the
* small-signal noise of one static state, an estimate for a clocked circuit.
* The poly resistors must make noise: the main TIA's RF sits across the input, so its share of
* the input noise to 200 MHz must lie within 0.5 to 2 times its 4kT/R over that band, with R from
* the kit model at the run's temperature, or no figure is printed.
.include rx_static.inc
.control
set num_threads=1
set sqrnoise
* ngspice keeps a vector only in the plot where it was made: results that cross an analysis are
* carried in shell variables.
noise v(x1.p2p,x1.p2n) ipd dec 20 1k 200meg 1
* the input noise spectrum (A^2/Hz, with sqrnoise) for the datasheet's plot
wrdata rx_noise_spectrum.txt noise1.inoise_spectrum
let irn2 = inoise_total
let rf2 = inoise_total_r.x1.xtia.xrf.rbody_thermal + inoise_total_r.x1.xtia.xrf.rhead_thermal
let rb = @r.x1.xtia.xrf.rbody[p]/@r.x1.xtia.xrf.rbody[i]^2
let rh = @r.x1.xtia.xrf.rhead[p]/@r.x1.xtia.xrf.rhead[i]^2
let tk = @r.x1.xtia.xrf.rbody[temp] + 273.15
let rf4kt = 4*1.380649e-23*tk/(rb + rh)*(200e6 - 1e3)
let ratio = rf2/rf4kt
echo "rx_noise: RF of $&rb + $&rh Ohm at $&tk K: its share of the input noise is $&ratio times 4kT/R"
set rfok = 0
if ratio > 0.5
  if ratio < 2
    set rfok = 1
  end
end
let tmp = sqrt(irn2)*1e6
set irn = $&tmp
noise v(x1.p2p,x1.p2n) ipd dec 20 1k 10g 1
let tmp = sqrt(onoise_total)*1e3
set vn = $&tmp
ac lin 1 1k 1k
let tmp = mag(v(x1.p2p) - v(x1.p2n))*1e-3
set zt = $&tmp
if $rfok = 0
  echo "rx_noise: the poly resistor RF makes less than half or more than twice its 4kT/R noise: no figure"
else
  let irn_ua = $irn
  let vn_dec_mv = $vn
  let zt_kohm = $zt
  if zt_kohm > 1
    if vn_dec_mv > 0
      let sigma_ua = vn_dec_mv/zt_kohm
      print irn_ua
      print vn_dec_mv
      print zt_kohm
      print sigma_ua
    else
      echo "rx_noise: no output noise over 1 kHz - 10 GHz: no figure"
    end
  else
    echo "rx_noise: transimpedance to postamp2's output under 1 kOhm: no figure"
  end
end
.endc
.end
