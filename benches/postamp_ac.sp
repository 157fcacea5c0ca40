postamp_ac: post-amplifier gain and bandwidth, each stage loaded by its real next stage
*----------------------------------------------------------------------------------------------
* postamp_ac.sp: post-amplifier gain and bandwidth per stage
*----------------------------------------------------------------------------------------------
* Driven from the two TIAs at their trip point; each gain is a ratio of node voltages, so the
* TIA's response drops out. postamp2 drives decision_ff held evaluating (its heaviest load).
* The .op reads per stage gm/Id (at most 15, R4), the tail current and its Vds against Vdsat;
* those read kit device names, so the bench runs with signoff sim --schematic (make postamp_ac).
VDD vdda 0 {vdd}
XB vbn vbnl vbp vbd vdda 0 bias
IPD 0 inm dc 0 ac 1u
CPDM inm 0 0.5p
CPDR inr 0 0.5p
XTM inm outm vdda 0 tia
XTR inr outr vdda 0 tia
X1 outr outm p1 n1 vbnl vdda 0 postamp1
X2 p1 n1 p2 n2 vbn vdda 0 postamp2
VCK2 ck2 0 {vdd}
VCK ck 0 {vdd}
XFF p2 n2 ck2 ck q qb vbn vdda vdda 0 decision_ff
* analyses in .control: op (common modes), then ac
.control
set num_threads=1
op
let vcm_in_v = (v(outr)+v(outm))/2
let vocm1_v = (v(p1)+v(n1))/2
let vocm2_v = (v(p2)+v(n2))/2
set s_vcmi = $&vcm_in_v
set s_vocm1 = $&vocm1_v
set s_vocm2 = $&vocm2_v
let gmid1 = @m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.x1.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let gmid2 = @m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]/@m.x2.xm1.msky130_fd_pr__nfet_01v8_lvt[id]
let itail1_ua = @m.x1.xmt.msky130_fd_pr__nfet_01v8[id]/1u
let itail2_ua = @m.x2.xmt.msky130_fd_pr__nfet_01v8[id]/1u
let vds_tail1 = v(x1.tail)
let vdsat_tail1 = @m.x1.xmt.msky130_fd_pr__nfet_01v8[vdsat]
let vds_tail2 = v(x2.tail)
let vdsat_tail2 = @m.x2.xmt.msky130_fd_pr__nfet_01v8[vdsat]
print gmid1 gmid2 itail1_ua itail2_ua vds_tail1 vdsat_tail1 vds_tail2 vdsat_tail2
ac dec 40 1meg 20g
let vcm_in_v = $s_vcmi
let vocm1_v = $s_vocm1
let vocm2_v = $s_vocm2
let vin = v(outr)-v(outm)
let g1 = db((v(p1)-v(n1))/vin)
let g2 = db((v(p2)-v(n2))/(v(p1)-v(n1)))
let g = db((v(p2)-v(n2))/vin)
let gain1_db = g1[0]
let gain2_db = g2[0]
let gain_db = g[0]
let bw1 = -1
let bw2 = -1
let bw = -1
meas ac bw1 when g1=gain1_db-3 fall=1
meas ac bw2 when g2=gain2_db-3 fall=1
meas ac bw when g=gain_db-3 fall=1
if (bw1 < 0) or (bw2 < 0) or (bw < 0)
  echo "postamp_ac: a -3 dB point was not found"
  quit 1
end
let bw1_mhz = bw1/1e6
let bw2_mhz = bw2/1e6
let bw_mhz = bw/1e6
print vcm_in_v vocm1_v vocm2_v
print gain1_db bw1_mhz gain2_db bw2_mhz gain_db bw_mhz
.endc
.end
