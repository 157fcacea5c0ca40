rx_noise: input-referred noise of the receiver front end, 1 kHz to 200 MHz
* .noise from the photodiode current source IPD to postamp2's differential output in the receiver
* (benches/rx_static.inc), loaded by the decision flip-flop held evaluating. inoise is the output
* noise over the gain from IPD, referred to IN in A/sqrt(Hz); its integral over 1 kHz - 200 MHz
* gives irn_ua = sqrt(inoise_total) in uA rms. ngspice has no periodic noise analysis and its
* devices are silent in transient: this is the small-signal noise of one static state, an
* estimate for a clocked circuit.
* The poly resistors must make noise: the main TIA's RF sits across the input, so its share of
* the input noise must lie within 0.5 to 2 times its 4kT/R over the band, with R from the kit
* model at the run's temperature, or no irn_ua is printed.
.include rx_static.inc
.noise v(x1.p2p,x1.p2n) ipd dec 20 1k 200meg 1
.control
set num_threads=1
set sqrnoise
run
let irn2 = inoise_total
let rf2 = inoise_total_r.x1.xtia.xrf.rbody_thermal + inoise_total_r.x1.xtia.xrf.rhead_thermal
let rb = @r.x1.xtia.xrf.rbody[p]/@r.x1.xtia.xrf.rbody[i]^2
let rh = @r.x1.xtia.xrf.rhead[p]/@r.x1.xtia.xrf.rhead[i]^2
let tk = @r.x1.xtia.xrf.rbody[temp] + 273.15
let rf4kt = 4*1.380649e-23*tk/(rb + rh)*(200e6 - 1e3)
let ratio = rf2/rf4kt
echo "rx_noise: RF of $&rb + $&rh Ohm at $&tk K: its share of the input noise is $&ratio times 4kT/R"
if ratio > 0.5
  if ratio < 2
    let irn_ua = sqrt(irn2)*1e6
    print irn_ua
  else
    echo "rx_noise: RF noise is more than twice 4kT/R: no irn_ua"
  end
else
  echo "rx_noise: the poly resistor RF makes less than half its 4kT/R noise: no irn_ua"
end
.endc
.end
