#----------------------------------------------------------------------------------------------
# model.tcl: the channel model fitted at a corner, its tester and sensitivity
#----------------------------------------------------------------------------------------------
# A signoff command bench: reads SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_CORNER, works in
# SIGNOFF_DIR, prints "name = number". At the run's corner it simulates, on the netlist that
# signoff gives (schematic cells, the extracted flip-flop):
#   model_ac    the receiver held static (benches/rx_static.inc): .ac of the TIA (OUTR - OUTM)
#               and of the chain to the flip-flop input, and a .dc sweep of the photocurrent
#   model_noise benches/rx_noise.sp: sigma at the decision and the DC transimpedance (L8)
#   model_dac   benches/dac_dc.sp with each code's current printed: Iu, DNL, Idac(code), the leg;
#               and at ten fixed mismatch seeds, for the worst DNL
#   model_ff_*  benches/ff_tran.sp at falling amplitudes: the flip-flop's decision voltage X
#   model_ffoff_* benches/ff_offset.sp at the 20 fixed seeds of signoff's mismatch samples: the
#               flip-flop's input offset, the worst of the 20 taken at the model's decision
# fits the channel (model/fit.tcl), writes its parameters (channel_params.svh) and runs the
# model (model/channel.sv, benches/model_tb.sv in Icarus): its latency, its TIA bandwidth
# against the transistors', the tester (model/tester.tcl) over the 32 codes with the leg running,
# and PRBS7 records of light at the held code with the leg off, once without the flip-flop's
# offset and once with the worst. Q comes from each record's inner eye (v_lin at the sampling
# instant, referred to IN by the DC transimpedance) with the threshold placed at the worst point
# within -(Iu + DNL) .. +(2 Iu + DNL) (L9, tester::placement), sigma and X/2. It prints the
# sensitivity (with the offset) and what the offset adds to it, and the error ratio's floor, Q
# with the leg's 16 Iu as light (N6).
# Any failed simulation or figure that can't be measured exits 1.
set root [pwd]
source [file join $root tools meas.tcl]
source [file join $root model fit.tcl]
source [file join $root model tester.tcl]

proc fail {msg} { puts stderr "model: $msg"; exit 1 }
foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($v)]} { fail "$v is not set (run it through signoff)" }
}
set dir $env(SIGNOFF_DIR)
set corner $env(SIGNOFF_CORNER)
# The tester's target photocurrent (S1, L10): the specification's stretch, 8 uA pp; the
# threshold is placed nearest its half.
set target_ua 8.0
set ipp_curve {4 5 6 7 8 9 10 12 14 16}
set ff_amps {0.1 0.07 0.05 0.035 0.025 0.018 0.012 0.008 0.0055 0.004 0.0028 0.002}

proc readfile {path} {
    if {[catch {open $path r} f]} { fail "can't read $path" }
    set t [read $f]; close $f; return $t
}

# One ngspice run of a deck made of the header, the netlist and BODY; returns stdout.
proc ngspice {name body {header {}}} {
    global dir env
    if {$header eq ""} { set header $env(SIGNOFF_HEADER) }
    set deck "* model: $name\n.include \"$header\"\n.include \"$env(SIGNOFF_NETLIST)\"\n$body\n.end"
    if {[catch {meas::ngspice $dir $name $deck} text]} { fail $text }
    return $text
}

# "name = number" lines of a run's output.
proc printed {text name} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> v] || ![string is double -strict $v]} {
        fail "no figure $name in the run's output"
    }
    expr {double($v)}
}

# A bench deck without its title line (the first line, when it is not a comment).
proc bench_body {file} {
    set lines [split [readfile $file] \n]
    if {![string match "\\**" [lindex $lines 0]]} { set lines [lrange $lines 1 end] }
    join $lines \n
}
set static [string map [list ".include ../spice/rx_top.spice" ".include \"[file join $root spice rx_top.spice]\""] \
    [readfile [file join $root benches rx_static.inc]]]
if {![string match "*[file join $root spice rx_top.spice]*" $static]} { fail "rx_static.inc no longer includes ../spice/rx_top.spice" }
proc with_static {body} {
    global static
    if {![string match "*.include rx_static.inc*" $body]} { fail "a bench no longer includes rx_static.inc" }
    string map [list ".include rx_static.inc" $static] $body
}

# ---- transistors: AC, DC transfer, noise, DAC and leg, flip-flop -----------------------------
ngspice model_ac "$static
.control
set num_threads=1
save v(x1.outr) v(x1.outm) v(x1.p2p) v(x1.p2n)
ac dec 20 1k 10g
let htr = real(v(x1.outr) - v(x1.outm))
let hti = imag(v(x1.outr) - v(x1.outm))
let hcr = real(v(x1.p2p) - v(x1.p2n))
let hci = imag(v(x1.p2p) - v(x1.p2n))
wrdata model_ac.txt htr hti hcr hci
dc ipd -60u 60u 0.5u
let vd = v(x1.p2p) - v(x1.p2n)
wrdata model_dc.txt vd
.endc"
if {[catch {
    set d [meas::read_wrdata [file join $dir model_ac.txt] 4]
    set f [dict get $d x]
    set tia [fit::lp2 $f [dict get $d y1] [dict get $d y2]]
    set mag {}
    foreach a [dict get $d y1] b [dict get $d y2] { lappend mag [expr {20 * log10(hypot($a, $b))}] }
    set bw_tr_mhz [expr {1e-6 * [meas::bandwidth $f $mag]}]
    lassign [fit::cdiv [dict get $d y3] [dict get $d y4] [dict get $d y1] [dict get $d y2]] pr pi
    set pa [fit::lp2 $f $pr $pi]
    set d [meas::read_wrdata [file join $dir model_dc.txt] 1]
    set ii {}
    foreach x [dict get $d x] { lappend ii [expr {1e6 * $x}] }
    set vv {}
    foreach x [dict get $d y1] { lappend vv [expr {1e3 * $x}] }
    set lim [fit::limiter $ii $vv]
} msg]} { fail $msg }

set text [ngspice model_noise [with_static [bench_body [file join $root benches rx_noise.sp]]]]
set sigma_ua [printed $text sigma_ua]
set zt_noise_kohm [printed $text zt_kohm]

set body [bench_body [file join $root benches dac_dc.sp]]
set anchor "  let d = (i(vinr) - i(vin))/2\n"
if {[string first $anchor $body] < 0} { fail "dac_dc.sp no longer computes d as (i(vinr) - i(vin))/2" }
set body [string map [list $anchor "$anchor  echo \"dac_code \$c \$&d\"\n"] $body]
set text [ngspice model_dac $body]
set iu_ua [printed $text iu_ua]
set dnl_ua [printed $text dnl_ua]
set leg_on_ua [printed $text leg_on_ua]
set leg_off_ua [printed $text leg_off_ua]
foreach line [split $text \n] {
    if {[regexp {^dac_code (\d+) (\S+)\s*$} $line -> c v]} { set idac($c) [expr {2e6 * [fit::num $v dac_code]}] }
}
for {set c 0} {$c < 32} {incr c} { if {![info exists idac($c)]} { fail "no current printed for code $c" } }
set ileg_ua [expr {$leg_on_ua - $leg_off_ua}]
# DNL with mismatch (L9's placement): the same deck at ten fixed seeds, the kit's mismatch on
# (the run's header with MC_MM_SWITCH=1 and .option seed=N); the worst of the ten.
set htext [readfile $env(SIGNOFF_HEADER)]
if {![regexp -line {^\.param MC_MM_SWITCH=0\s*$} $htext] || ![regexp -line {^\.option seed=\d+\s*$} $htext]} {
    fail "the header has no '.param MC_MM_SWITCH=0' or '.option seed=' line"
}
proc mm_header {seed} {
    global dir htext
    set h [file join $dir header_mm$seed.spice]
    if {![file exists $h]} {
        set f [open $h w]
        puts $f [regsub -line {^\.option seed=\d+\s*$} [regsub -line {^\.param MC_MM_SWITCH=0\s*$} $htext ".param MC_MM_SWITCH=1"] ".option seed=$seed"]
        close $f
    }
    return $h
}
set dnl_mm_ua 0.0
for {set seed 1} {$seed <= 10} {incr seed} {
    set dnl_mm_ua [expr {max($dnl_mm_ua, [printed [ngspice model_dac_mm$seed $body [mm_header $seed]] dnl_ua])}]
}

# The flip-flop's own input offset (N4): benches/ff_offset.sp on the netlist's flip-flop at the 20
# fixed seeds of signoff's mismatch samples (seed N is sample N, as the header above), and the
# worst of the 20 (largest magnitude, sign kept). The model takes it at its decision (VOS_MV).
set offbody [bench_body [file join $root benches ff_offset.sp]]
set vos_mv_list {}
for {set seed 1} {$seed <= 20} {incr seed} {
    lappend vos_mv_list [printed [ngspice model_ffoff_$seed $offbody [mm_header $seed]] ff_vos_mv]
}
if {[catch {set vos_worst_mv [fit::worst_abs $vos_mv_list]} msg]} { fail $msg }

# X: the smallest of ff_x's amplitudes with no error whose next larger step has none either,
# searched from 8 mV down, or up where 8 mV has errors (as make ff_x, assuming that errors
# do not come back at larger amplitudes).
set ffbody [bench_body [file join $root benches ff_tran.sp]]
if {![regexp -line {^\.param amp=\S+$} $ffbody]} { fail "ff_tran.sp has no '.param amp=' line" }
proc ff_errors {amp} {
    global ffbody
    set text [ngspice model_ff_$amp [regsub -line {^\.param amp=\S+$} $ffbody ".param amp=$amp"]]
    set e [printed $text errors]
    set b [printed $text bits]
    if {$b < 40} { fail "ff_tran at $amp V checked $b bits" }
    return $e
}
set i [lsearch -exact $ff_amps 0.008]
if {[ff_errors [lindex $ff_amps $i]] == 0} {
    while {$i + 1 < [llength $ff_amps] && [ff_errors [lindex $ff_amps [expr {$i + 1}]]] == 0} { incr i }
    set x_v [lindex $ff_amps $i]
} else {
    while {1} {
        incr i -1
        if {$i < 0} { fail "the flip-flop has errors at every amplitude up to [lindex $ff_amps 0] V" }
        if {[ff_errors [lindex $ff_amps $i]] == 0} break
    }
    set x_v [lindex $ff_amps $i]
}
set x_mv [expr {1e3 * $x_v}]

# ---- the fit --------------------------------------------------------------------------------
set zt_kohm [expr {1e-3 * [dict get $tia h0]}]
set apa [dict get $pa h0]
set zdc_kohm [expr {$zt_kohm * $apa}]
# the chain's DC slope from the sweep (mV / uA = kOhm) against the AC fit's
if {abs([dict get $lim slope] / $zdc_kohm - 1) > 0.05} {
    fail [format "DC slope %.3f kOhm against the AC fit's %.3f kOhm" [dict get $lim slope] $zdc_kohm]
}
set ioff_ua [expr {$idac(16) - [dict get $lim i0]}]
set xh_ua [expr {$x_mv / 2.0 / $zdc_kohm}]
set params [list DT_NS 0.01 ZT_KOHM $zt_kohm F1_GHZ [expr {1e-9 * [dict get $tia f0_hz]}] Q1 [dict get $tia q] \
    APA $apa F2_GHZ [expr {1e-9 * [dict get $pa f0_hz]}] Q2 [dict get $pa q] VLIM_MV [dict get $lim vlim] \
    IOFF_UA $ioff_ua SIGMA_UA $sigma_ua X_MV $x_mv ILEG_UA $ileg_ua]
if {[catch {set vos_worst_ua [fit::refer_vos $vos_worst_mv [dict get $lim vlim] $zdc_kohm]} msg]} { fail $msg }
for {set c 0} {$c < 32} {incr c} { lappend params [format IDAC_%02d $c] $idac($c) }

proc write_params {params} {
    global dir
    set f [open [file join $dir channel_params.svh] w]
    puts $f "// channel_params.svh: the channel's parameters at this corner, written by benches/model.tcl"
    set items {}
    foreach {k v} $params { lappend items [format ".%s(%.6g)" $k $v] }
    puts $f "`define CHANNEL_PARAMS [join $items {, }]"
    close $f
}
proc compile {} {
    global dir root
    set rtl {}
    foreach f {prbs7_gen prbs7_check err_count tmode} { lappend rtl [file join $root rtl $f.sv] }
    if {[catch {exec iverilog -g2012 -DCHANNEL_PARAMS_FILE -I $dir -o [file join $dir model_tb.vvp] \
            [file join $root model channel.sv] {*}$rtl [file join $root benches model_tb.sv] 2>@1} msg]} {
        fail "iverilog: $msg"
    }
}
proc model {name args} {
    global dir
    set here [pwd]
    cd $dir
    set failed [catch {exec vvp -n model_tb.vvp {*}$args > $name.txt 2>@1} msg]
    cd $here
    if {$failed} { fail "vvp $name: $msg" }
    set text [readfile [file join $dir $name.txt]]
    if {![regexp -line {^done$} $text]} { fail "model record $name did not run to its end: see $name.txt" }
    return $text
}
# "bit CODE J SENT DOUT VLIN" lines -> dict code -> {sent dout vlin} lists.
proc bits {text} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^bit (\d+) (\d+) ([01]) ([01x]) (\S+)\s*$} $line -> c j s o v]} {
            if {$o eq "x"} { fail "the model's dout is unknown at code $c bit $j" }
            dict lappend out $c [list $s $o [fit::num $v vlin]]
        }
    }
    return $out
}

# ---- the model: latency, then everything else with it -------------------------------------
write_params [concat $params [list LATENCY_NS 1.0 VOS_MV 0.0]]
compile
set text [model model_lat +mode=lat +trim=19]
if {![regexp -line {^lat r (\S+)$} $text -> lr] || ![regexp -line {^lat f (\S+)$} $text -> lf]} { fail "no latency in model_lat.txt" }
set lat_ns [expr {([fit::num $lr lat] + [fit::num $lf lat]) / 2}]
lappend params LATENCY_NS $lat_ns
write_params [concat $params [list VOS_MV 0.0]]
compile

# TIA bandwidth measured on the model (a sine into IN, the TIA's output), against the transistors'.
set text [model model_ac +mode=ac +nf=30 +f_lo_mhz=30 +f_hi_mhz=2000]
set mf {}; set mm {}
foreach line [split $text \n] {
    if {[regexp {^ac (\S+) (\S+)\s*$} $line -> a b]} { lappend mf [fit::num $a ac]; lappend mm [expr {20 * log10([fit::num $b ac])}] }
}
if {[catch {set bw_model_mhz [expr {1e-6 * [meas::bandwidth $mf $mm]}]} msg]} { fail "model bandwidth: $msg" }
set bw_err_pct [expr {100 * abs($bw_model_mhz - $bw_tr_mhz) / $bw_tr_mhz}]

# Placement of the held threshold about its ideal place, -(Iu + DNL) .. +(2 Iu + DNL) with the
# tester's centring (tester::placement), DNL the larger of nominal and the worst of ten seeds.
set pl [tester::placement $iu_ua [expr {max($dnl_ua, $dnl_mm_ua)}]]
set place_ua [dict get $pl hi]
set place_lo_ua [dict get $pl lo]
# The error ratio's floor kept by the tester's k (N6): the zeros' Q at the lowest placement,
# at least 7.035 (1e-12).
set q_floor_min 7.035
set floor [dict create prlo $place_lo_ua xh $xh_ua sigma $sigma_ua q $q_floor_min]

# Light at the held code, leg off: the eye in uA about the ideal threshold at each Ipp. The
# flip-flop's offset moves v_lin's threshold and the held threshold alike, so the eye about the
# ideal threshold is v_lin / Zdc + t_held - t_ideal either way.
proc light_eye {pass ipp} {
    global hold zdc_kohm t_held t_ideal
    set r [dict get [bits [model model_${pass}_light_$ipp +mode=light +trim=$hold +ipp_ua=$ipp +nbits=127]] $hold]
    if {[llength $r] != 127} { fail "light record at $ipp uA: [llength $r] bits" }
    set s {}; set v {}
    foreach b $r { lappend s [lindex $b 0]; lappend v [expr {[lindex $b 2] / $zdc_kohm + $t_held - $t_ideal}] }
    fit::eye $s $v
}

# One pass of the tester and the light records with the flip-flop's offset vos_mv in the model.
# The tester: the leg running PRBS7 at every code, one 127-bit record each after the checker's
# 64-bit preamble. A code counts as error-free when the checker's LOCK is high and its ERRCNT 0
# at the record's end (R3), as a tester reads them at the pins; the errors against the sent
# bits, counted here, must be 0 at every such code too, or the run fails. Then the Q curve over
# ipp_curve, the floor (Q at the leg's 16 Iu, leg off) and the sensitivity; returns a dict.
proc trim_and_light {pass vos_mv vos_ua} {
    global params idac ioff_ua iu_ua ileg_ua target_ua floor place_ua place_lo_ua sigma_ua xh_ua \
        ipp_curve hold t_held t_ideal
    write_params [concat $params [list VOS_MV $vos_mv]]
    compile
    set text [model model_${pass}_codes +mode=codes +code_lo=0 +code_hi=31 +nbits=127]
    set recs [bits $text]
    set rows {}
    set nlocked 0
    for {set c 0} {$c < 32} {incr c} {
        if {![dict exists $recs $c] || [llength [dict get $recs $c]] != 127} { fail "code $c: no 127-bit record" }
        if {![regexp -line "^chk $c (\[01\]) (\\d+)\\s*\$" $text -> lock cnt]} { fail "code $c: no checker line" }
        set e 0
        foreach r [dict get $recs $c] { if {[lindex $r 0] != [lindex $r 1]} { incr e } }
        if {$lock && $cnt == 0 && $e != 0} { fail "code $c: the checker is locked with ERRCNT 0 but $e of 127 bits are wrong" }
        incr nlocked $lock
        lappend rows [list $c [expr {$idac($c) - $ioff_ua}] $cnt $lock]
    }
    if {[catch {
        set cen [tester::centre $rows]
        set k [tester::choose_k $iu_ua $ileg_ua $target_ua 3 $floor]
        set hold [tester::hold $cen $k]
    } msg]} { fail "tester ($pass): $msg" }
    set t_held [expr {$idac($hold) - $ioff_ua}]
    set t_ideal [expr {$ileg_ua / 2.0 - 2 * $k * $iu_ua}]
    # the threshold that the light meets: the held code's, moved by the flip-flop's offset
    set t_err [expr {$t_held + $vos_ua - $t_ideal}]
    if {$t_err > $place_ua || $t_err < -$place_lo_ua} {
        fail [format "%s: the held threshold %.3f uA (code %d, offset %.3f uA) lies outside the swept placement %.3f - %.3f .. + %.3f uA" \
            $pass [expr {$t_held + $vos_ua}] $hold $vos_ua $t_ideal $place_lo_ua $place_ua]
    }
    set curve {}
    foreach ipp $ipp_curve {
        set e [light_eye $pass $ipp]
        dict set eyes $ipp $e
        set q [dict get [fit::q_worst $e $sigma_ua $xh_ua $place_ua $place_lo_ua] q]
        lappend curve [list $ipp $q [fit::ber $q]]
    }
    # the floor: the leg's own amplitude as light, at the worst placement
    set qf [fit::q_worst [light_eye $pass [format %.4f $ileg_ua]] $sigma_ua $xh_ua $place_ua $place_lo_ua]
    set out [dict create cen $cen k $k hold $hold nlocked $nlocked t_held $t_held t_ideal $t_ideal t_err $t_err \
        curve $curve qf $qf]
    # the sensitivity: the least Ipp with Q 6 at the worst placement, checked on a record of its
    # own; where none exists, the message, so that the terms are printed before the bench fails
    if {[catch {set s [fit::sens [lindex $ipp_curve 0] [dict get $eyes [lindex $ipp_curve 0]] \
            [lindex $ipp_curve end] [dict get $eyes [lindex $ipp_curve end]] $sigma_ua $xh_ua $place_ua 6.0 $place_lo_ua]} msg]} {
        return [dict merge $out [dict create sens_err "$pass: $msg"]]
    }
    set sens [dict get $s ipp]
    set e [light_eye $pass [format %.4f $sens]]
    set qs [fit::q_worst $e $sigma_ua $xh_ua $place_ua $place_lo_ua]
    if {abs([dict get $qs q] - 6.0) > 0.05} { fail [format "%s: Q at the computed sensitivity %.3f uA is %.3f, not 6" $pass $sens [dict get $qs q]] }
    # ISI at the sensitivity: the lowest 1's closure, Ipp less its level above the threshold's zero.
    set isi_ua [expr {$sens - ([dict get $e m1] + $t_ideal)}]
    dict merge $out [dict create sens $sens qs $qs isi_ua $isi_ua]
}

# Without the flip-flop's offset (the figure as it was), then with the worst of the 20 seeds:
# the sensitivity is the latter's, and the difference is what the offset adds.
set r0 [trim_and_light vos0 0.0 0.0]
set r [trim_and_light vos $vos_worst_mv $vos_worst_ua]
set cen [dict get $r cen]
set k [dict get $r k]
set hold [dict get $r hold]
set curve [dict get $r curve]
set qf [dict get $r qf]

# ---- figures: the terms and the curve first, so that a corner whose Q never reaches 6 still
# shows them before the bench exits 1 ----------------------------------------------------------
set f [open [file join $dir ber_curve.txt] w]
puts $f [format "# ipp_ua q ber: channel model at %s (model.tcl), threshold at the worst placement within -(Iu + DNL) .. +(2 Iu + DNL), code %d held, flip-flop offset %.3f mV" $corner $hold $vos_worst_mv]
foreach c $curve { puts $f [format "%g %.4f %.4e" {*}$c] }
close $f

meas::figure bw_err_pct $bw_err_pct
meas::figure bw_model_mhz $bw_model_mhz
meas::figure bw_tia_mhz $bw_tr_mhz
meas::figure thr_ua $t_ideal
meas::figure place_ua $place_ua
meas::figure place_lo_ua $place_lo_ua
meas::figure six_sigma_ua [expr {6 * $sigma_ua}]
meas::figure xhalf_ua $xh_ua
meas::figure k $k
meas::figure codes_locked [dict get $r nlocked]
meas::figure code_centre [dict get $cen code]
meas::figure code_held $hold
meas::figure window_lo [dict get $cen lo]
meas::figure window_hi [dict get $cen hi]
meas::figure thr_held_ua [dict get $r t_held]
meas::figure thr_err_ua [dict get $r t_err]
meas::figure iu_ua $iu_ua
meas::figure dnl_ua $dnl_ua
meas::figure dnl_mm_ua $dnl_mm_ua
meas::figure ileg_ua $ileg_ua
meas::figure sigma_ua $sigma_ua
meas::figure x_mv $x_mv
meas::figure zt_kohm $zt_kohm
meas::figure zdc_kohm $zdc_kohm
meas::figure zt_noise_kohm $zt_noise_kohm
meas::figure apa $apa
meas::figure f1_ghz [expr {1e-9 * [dict get $tia f0_hz]}]
meas::figure q1 [dict get $tia q]
meas::figure f2_ghz [expr {1e-9 * [dict get $pa f0_hz]}]
meas::figure q2 [dict get $pa q]
meas::figure vlim_mv [dict get $lim vlim]
meas::figure ioff_ua $ioff_ua
meas::figure latency_ns $lat_ns
foreach c $curve {
    lassign $c ipp q b
    meas::figure q_at_${ipp}ua $q
    meas::figure ber_at_${ipp}ua $b
}
# The flip-flop's offset: the worst of the 20 seeds at its decision and referred to IN, and the
# error ratio's floor (the leg's 16 Iu as light, worst placement) with it.
meas::figure ff_vos_worst_mv $vos_worst_mv
meas::figure ff_vos_worst_ua $vos_worst_ua
meas::figure q_floor [dict get $qf q]
meas::figure q0_floor [dict get $qf q0]
meas::figure ber_floor [fit::ber [dict get $qf q]]
meas::figure q_floor_vos0 [dict get [dict get $r0 qf] q]
meas::figure code_held_vos0 [dict get $r0 hold]

# ---- the sensitivity: the least Ipp with Q 6 at the worst placement ---------------------------
foreach x [list $r0 $r] { if {[dict exists $x sens_err]} { fail [dict get $x sens_err] } }
set sens [dict get $r sens]
set qs [dict get $r qs]
meas::figure sens_uapp $sens
meas::figure q_sens [dict get $qs q]
meas::figure isi_ua [dict get $r isi_ua]
meas::figure q0_sens [dict get $qs q0]
meas::figure sens_vos0_uapp [dict get $r0 sens]
meas::figure ff_vos_sens_ua [expr {$sens - [dict get $r0 sens]}]
