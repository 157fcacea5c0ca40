dac_dc: trim DAC unit current, full scales and DNL over 32 codes; test-leg current into IN on, off, disabled
*------------------------------------------------------------------------------
* dac_dc.sp: trim DAC and test leg at DC, into nodes held at the TIA trip point
*------------------------------------------------------------------------------
* The bias cell makes VBD and VBP. The DAC sinks from, and the test leg sources into, bench nodes
* held at the TIA's trip point, read in the same run from a TIA cell with its input open (IN sits
* within a few mV of it in the receiver: the DAC's 15 Iu a side move IN by I RF / (1 + A)). Those
* holding sources are the bench's ammeters, so leg_on_ua is the leg's current into IN, not at its
* supply pin. 0.42 vdd (0.68 - 0.83 V), the first cut's hold, lies 0.2 - 0.45 V below the trip
* point of today's TIA. Code and control pins are CMOS levels through 1 kohm.
* Iu = (both full scales)/62; DNL on half the differential current (one step = Iu).
VDD vdda 0 {vdd}
XB vbn vbnl vbp vbd vdda 0 bias
* post-amp and FF tail loads on VBN do not change a DC point: not placed here (bias_start has them)
XT trip tripo vdda 0 tia
XD inx inrx t0 t1 t2 t3 t4 vbd vdda 0 trim_dac
VIN inx 0 0
VINR inrx 0 0
VT0 t0s 0 0
VT1 t1s 0 0
VT2 t2s 0 0
VT3 t3s 0 0
VT4 t4s 0 0
RT0 t0s t0 1k
RT1 t1s t1 1k
RT2 t2s t2 1k
RT3 t3s t3 1k
RT4 t4s t4 1k
XL legx td ten vbp vdda 0 test_leg
VLEG legx 0 0
VTD tds 0 {vdd}
VTEN tens 0 {vdd}
RTD tds td 1k
RTEN tens ten 1k
.control
set num_threads=1
* ngspice keeps a vector only in the plot where it was made, and each op makes a new plot:
* results that cross an op are carried in shell variables (set x = $&vec).
op
let tmp = v(vdda)
set vd = $&tmp
let tmp = v(trip)
set vcm = $&tmp
let vcm_v = v(trip)
echo "vcm_v = $&vcm_v"
alter vin dc = $vcm
alter vinr dc = $vcm
alter vleg dc = $vcm
set c = 0
set mxst = -1
set mnst = 1
while $c < 32
  let b0 = $vd*($c - 2*floor($c/2))
  let b1 = $vd*(floor($c/2) - 2*floor($c/4))
  let b2 = $vd*(floor($c/4) - 2*floor($c/8))
  let b3 = $vd*(floor($c/8) - 2*floor($c/16))
  let b4 = $vd*floor($c/16)
  alter vt0 = $&b0
  alter vt1 = $&b1
  alter vt2 = $&b2
  alter vt3 = $&b3
  alter vt4 = $&b4
  op
  let d = (i(vinr) - i(vin))/2
  if $c = 0
    let tmp = 1e6*(i(vin) - i(vinr))
    set fs_inr = $&tmp
    set d0 = $&d
  else
    let st = d - $prev
    if st > $mxst
      set mxst = $&st
    end
    if st < $mnst
      set mnst = $&st
    end
  end
  if $c = 31
    let tmp = 1e6*(i(vinr) - i(vin))
    set fs_in = $&tmp
    set d31 = $&d
    let tmp = 1e6*i(vleg)
    set leg_on = $&tmp
  end
  set prev = $&d
  let tmp = $c + 1
  set c = $&tmp
end
let iu = ($d31 - $d0)/31
let iu_ua = 1e6*iu
let dnl_ua = 1e6*max($mxst - iu, iu - $mnst)
let fs_in_ua = $fs_in
let fs_inr_ua = $fs_inr
let leg_on_ua = $leg_on
echo "iu_ua = $&iu_ua"
echo "fs_in_ua = $&fs_in_ua"
echo "fs_inr_ua = $&fs_inr_ua"
echo "dnl_ua = $&dnl_ua"
echo "leg_on_ua = $&leg_on_ua"
alter vtd = 0
op
let leg_off_ua = 1e6*i(vleg)
echo "leg_off_ua = $&leg_off_ua"
alter vtd = $vd
alter vten = 0
op
let leg_dis_ua = 1e6*i(vleg)
echo "leg_dis_ua = $&leg_dis_ua"
.endc
.end
