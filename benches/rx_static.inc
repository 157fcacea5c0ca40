*----------------------------------------------------------------------------------------------
* rx_static.inc: the receiver held static for .op, .ac, .noise
*----------------------------------------------------------------------------------------------
* Used by tia_ac, rx_noise and rx_trim; its loads are the real ones of spice/rx_top.spice.
.include ../spice/rx_top.spice
VDDA vdda 0 {vdd}
VDDF vddf 0 {vdd}
VDDD vddd 0 {vdd}
VDDL vddl 0 {vdd}
* Photodiode model (outside the IP): current into IN, 0.5 pF, and its bond pad and wire.
IPD 0 in dc 0 ac 1
CPD in 0 0.5p
CPAD in 0 60f
* Trim code 16 (T4 = 1: 16 units from IN, 15 from INR, the DAC's nearest to zero); rx_trim
* steps the code with alter on these sources.
VT0 t0 0 0
VT1 t1 0 0
VT2 t2 0 0
VT3 t3 0 0
VT4 t4 0 {vdd}
* Test leg off; the flip-flop held evaluating (CK2 high) with its master open (CK low), the
* state in which it loads postamp2 most.
VTEN ten 0 0
VTD td 0 0
VCK2 ck2 0 {vdd}
VCK ck 0 0
X1 in ck2 ck t0 t1 t2 t3 t4 td ten dout doutb vdda vddf vddd vddl 0 rx_top
