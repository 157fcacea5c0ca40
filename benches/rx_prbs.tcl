#----------------------------------------------------------------------------------------------
# rx_prbs.tcl: the whole receiver deciding PRBS7 from the test leg
#----------------------------------------------------------------------------------------------
# A signoff command bench: reads SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD, works in
# SIGNOFF_DIR, prints "name = number". Three ngspice passes (trim, latency, prbs), each below;
# any failed run, missing vector or unmeasurable figure exits 1. The test-mode logic (rtl/tmode.sv)
# runs in d_cosim: its generator drives TD, and its checker and counter read DOUT behind its
# buffer; lock and errcnt are their state at the end, beside the Tcl count (errors).
# vbn_ripple_mv and vtail2_ripple_mv are the peak-to-peak of the bias nodes named below over the
# counted bits.
set root [pwd]
source [file join $root tools meas.tcl]
source [file join $root benches rx_prbs_logic.tcl]

foreach v {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD} {
    if {![info exists env($v)]} { puts stderr "rx_prbs: $v is not set (run it through signoff)"; exit 1 }
}
set dir $env(SIGNOFF_DIR)
# The bias nodes whose ripple the PRBS run prints (vbn_ripple_mv, vtail2_ripple_mv), found in
# the netlists that this run simulates (rx_top and the cells) before any simulation, so that a
# node that can't be found fails at once: the beta-multiplier's VBN (the bias cell's first pin in
# rx_top) and the gate of postamp2's tail device XMT, followed up through postamp2's ports. In
# this tree both are rx_top's net VBN (postamp2's VBN pin), which the flip-flop's tail shares,
# and the two figures read one vector.
set cells_text ""
foreach f [list [file join $root spice rx_top.spice] $env(SIGNOFF_NETLIST)] {
    set fh [open $f r]; append cells_text [read $fh] \n; close $fh
}
set bnodes {}
foreach {fig insts pin} {vbn_ripple_mv Xbias 0 vtail2_ripple_mv {Xpa2 XMT} 1} {
    set node x1.[meas::node_path $cells_text rx_top $insts $pin]
    puts "rx_prbs: $fig reads v($node)"
    lappend bnodes $fig $node
}
set vdd [meas::number $env(SIGNOFF_VDD) SIGNOFF_VDD]
set T 4e-9
set trel 20e-9
set preamble 64
set counted 127
set maxlag 8

# The test logic, compiled from source into this run's folder (ngspice lowers the case of a
# path in sim_args, so the file has a plain lower-case name in the working folder).
set rtl {}
foreach f {prbs7_gen prbs7_check err_count tmode} { lappend rtl [file join $root rtl $f.sv] }
exec iverilog -g2012 -o [file join $dir tmode.vvp] {*}$rtl

proc ngspice {name params body} {
    global dir root env
    set deck "* rx_prbs $name pass\n.include \"$env(SIGNOFF_HEADER)\"\n.include \"$env(SIGNOFF_NETLIST)\"\n"
    append deck ".include \"[file join $root spice rx_top.spice]\"\n.include \"[file join $root benches rx_prbs.inc]\"\n"
    foreach {k v} $params { append deck ".param $k=$v\n" }
    append deck "$body\n.end"
    meas::ngspice $dir $name $deck
}

proc code_params {code ten} {
    global vdd
    set p {}
    for {set b 0} {$b < 5} {incr b} { lappend p c$b [expr {(($code >> $b) & 1) ? $vdd : 0}] }
    lappend p ten [expr {$ten ? $vdd : 0}]
    return $p
}

# ---- trim: 32 codes x 2 leg levels, .op each, codes changed by alter (no re-parse) ----------
set body "VTDL tdl 0 {vdd}  ; TD held at 1, as the generator holds it in reset\n.control\nset num_threads=1\n"
for {set code 0} {$code < 32} {incr code} {
    foreach ten {0 1} {
        foreach {k v} [code_params $code $ten] {
            set src [expr {$k eq "ten" ? "vten" : "vt[string index $k 1]"}]
            append body "alter $src dc = $v\n"
        }
        append body "op\nlet vd = v(x1.p2p) - v(x1.p2n)\nlet il = -i(vddl)\necho \"trim $code $ten \$&vd \$&il\"\n"
    }
}
append body ".endc"
set text [ngspice trim [concat [code_params 0 0] [list tckt 2.4n]] $body]
set rows {}
foreach line [split $text \n] {
    if {[regexp {^trim (\d+) ([01]) (\S+) (\S+)\s*$} $line -> c ten vd il]} {
        set lev($c,$ten) [meas::number $vd "trim level"]
        set leg($c,$ten) [meas::number $il "leg current"]
    }
}
set table {}
for {set c 0} {$c < 32} {incr c} {
    if {![info exists lev($c,0)] || ![info exists lev($c,1)]} { error "trim: no level printed for code $c" }
    lappend table [list $c $lev($c,0) $lev($c,1)]
}
set code [meas::choose_code $table]
meas::figure code $code
meas::figure pa_off_mv [expr {1e3 * $lev($code,0)}]
meas::figure pa_on_mv [expr {1e3 * $lev($code,1)}]
# The leg's current at its own supply pin VDDL, on (TD = 1) less off: what reaches IN plus the
# leg's cascode follower (1 to 3 uA, which does not reach IN), so an upper bound on the current
# into IN.
meas::figure test_pp_ua [expr {1e6 * ($leg($code,1) - $leg($code,0))}]

# ---- the logic, bridged ------------------------------------------------------------------
# tmode in d_cosim (Icarus): one input vector CKT CK RST_N DIN, one output vector TD ERRCNT[15:0]
# (most significant bit first) LOCK, in the order of its ports. CKT, CK and RST_N come from the
# bench's nodes, DIN from DOUT behind its kit buffer (doutl), each through an adc_bridge at
# VDD/2 with 1 ps delays; TD leaves through a dac_bridge with 100 ps edges into the kit buffer
# of rx_prbs.inc. LOCK and ERRCNT are bridged to 0 / 1 V nodes and measured at tmeas.
proc logic_body {tckt tend saves wrfile wrvecs {tmeas ""}} {
    global vdd trel
    set h [expr {$vdd / 2}]
    set ec {}
    set ecv {}
    for {set b 15} {$b >= 0} {incr b -1} { lappend ec ec$b }
    for {set b 0} {$b < 16} {incr b} { lappend ecv ecv$b }
    set meas {}
    if {$tmeas ne ""} {
        append meas "meas tran lock_end find v(lockv) at=$tmeas\n"
        for {set b 0} {$b < 16} {incr b} { append meas "meas tran ec${b}_end find v(ecv$b) at=$tmeas\n" }
        append saves " v(lockv) [join [lmap n $ecv {string cat v( $n )}]]"
    }
    return "VRST rstn 0 pwl(0 0 $trel 0 [expr {$trel + 100e-12}] $vdd)
.model adcb adc_bridge(in_low=$h in_high=$h rise_delay=1e-12 fall_delay=1e-12)
.model dacb dac_bridge(out_low=0 out_high=$vdd t_rise=100e-12 t_fall=100e-12)
.model dacr dac_bridge(out_low=0 out_high=1 t_rise=100e-12 t_fall=100e-12)
.model tmode d_cosim simulation=\"ivlng\" sim_args=\[\"./tmode.vvp\"\]
AADC \[ckt ck rstn doutl\] \[ckt_d ck_d rstn_d din_d\] adcb
ALOG \[ckt_d ck_d rstn_d din_d\] \[td_d $ec lock_d\] tmode
ADAC \[td_d\] \[tdl\] dacb
AOUT \[lock_d [lreverse $ec]\] \[lockv $ecv\] dacr
.control
set num_threads=1
save $saves
tran 5p $tend 0 20p
let vd = v(x1.p2p) - v(x1.p2n)
wrdata $wrfile $wrvecs
${meas}.endc"
}

# ---- latency pre-run: the first TD edges give the latency L from TD to the zero crossing at the
# flip-flop input; CKT's delay is set so that crossings arrive at CK2's low-phase centres -------
set tckt 2.4e-9
set tend [expr {$trel + 30 * $T}]
set saves {v(td) v(x1.p2p) v(x1.p2n) v(ck) v(ck2) v(ckt)}
set body [logic_body $tckt $tend $saves latency.txt {v(td) vd v(ck) v(ck2) v(ckt)}]
ngspice latency [concat [code_params $code 1] [list tckt $tckt]] $body
set d [meas::read_wrdata [file join $dir latency.txt] 5]
set t [dict get $d x]
proc after_t {list t0} { foreach x $list { if {$x > $t0} { return $x } }; error "no edge after $t0" }
proc before_t {list t0} { set b {}; foreach x $list { if {$x < $t0} { set b $x } }; if {$b eq ""} { error "no edge before $t0" }; return $b }
set tdf [after_t [meas::edges $t [dict get $d y1] [expr {$vdd / 2}] -1] $trel]
set tdr [after_t [meas::edges $t [dict get $d y1] [expr {$vdd / 2}] 1] $tdf]
set xf [after_t [meas::edges $t [dict get $d y2] 0 -1] $tdf]
set xr [after_t [meas::edges $t [dict get $d y2] 0 1] $tdr]
set ckt_rise [meas::edges $t [dict get $d y5] [expr {$vdd / 2}] 1]
set L [expr {(($xf - $tdf) + ($xr - $tdr)) / 2}]
set D [expr {(($xf - [before_t $ckt_rise $tdf]) + ($xr - [before_t $ckt_rise $tdr])) / 2}]

# The frame: t = 0 is the centre of CK2's low phase that follows a rising CK edge by about 0.5 ns.
proc frame_zero {t ck ck2 after} {
    global vdd
    set r [after_t [meas::edges $t $ck [expr {$vdd / 2}] 1] $after]
    set target [expr {$r + 0.5e-9}]
    set f2 [before_t [meas::edges $t $ck2 [expr {$vdd / 2}] -1] $target]
    set u2 [after_t [meas::edges $t $ck2 [expr {$vdd / 2}] 1] $f2]
    if {$u2 < $target} { error "clock phasing: CK2 is not low 0.5 ns after CK rises ($r)" }
    return [expr {($f2 + $u2) / 2}]
}
set t0 [frame_zero $t [dict get $d y3] [dict get $d y4] $trel]
set now [expr {[before_t $ckt_rise $tdf] + $D}]
set shift [expr {fmod($t0 - $now, $T)}]
if {$shift > $T / 2} { set shift [expr {$shift - $T}] }
if {$shift <= -$T / 2} { set shift [expr {$shift + $T}] }
set tckt [expr {fmod($tckt + $shift + 2 * $T, $T)}]
meas::figure l_ns [expr {$L * 1e9}]
meas::figure ckt_delay_ns [expr {$tckt * 1e9}]

# ---- the PRBS run: reset, preamble and counted bits; DOUT (behind a kit buffer and 20 fF) is
# sampled 2 ns after each rising CK edge and compared with the sent bits -----------------------
set nbits [expr {$preamble + $counted}]
set tend [expr {$trel + ($nbits + 3) * $T}]
set saves {v(doutl) v(x1.p2p) v(x1.p2n) v(ck) v(ck2) i(vdda) i(vddf) i(vddd) i(vddl)}
set wrvecs {v(doutl) vd v(ck) v(ck2) i(vdda) i(vddf) i(vddd) i(vddl)}
foreach {fig node} $bnodes {
    if {"v($node)" ni $saves} { lappend saves "v($node)"; lappend wrvecs "v($node)" }
}
set body [logic_body $tckt $tend $saves prbs.txt $wrvecs [expr {$tend - 1e-9}]]
set ptext [ngspice prbs [concat [code_params $code 1] [list tckt $tckt]] $body]
set d [meas::read_wrdata [file join $dir prbs.txt] [llength $wrvecs]]
set t [dict get $d x]
set ckr {}
foreach r [meas::edges $t [dict get $d y3] [expr {$vdd / 2}] 1] { if {$r > $trel} { lappend ckr $r } }
if {[llength $ckr] < $nbits} { error "prbs: [llength $ckr] CK edges after reset, $nbits needed" }
set ckr [lrange $ckr 0 [expr {$nbits - 1}]]
set times {}
foreach r $ckr { lappend times [expr {$r + 2e-9}] }
set rx {}
foreach v [meas::sample $t [dict get $d y1] $times] { lappend rx [expr {$v > $vdd / 2 ? 1 : 0}] }
set res [meas::count_errors $rx [meas::prbs7 $nbits] $preamble $counted $maxlag]
meas::figure lag [dict get $res lag]
meas::figure errors [dict get $res errors]
meas::figure bits [dict get $res bits]
# The checker's own verdict at the end of the run (rows prbs_checker_lock, prbs_checker_errcnt).
set lg [rx_logic::read_end $ptext]
meas::figure lock [dict get $lg lock]
meas::figure errcnt [dict get $lg errcnt]

# Clock current control: the charge of the flip-flop's clocked front end (its own supply VDDF,
# which carries all of the tail's current) within +-0.25 ns of each data crossing against its
# charge in each evaluation window, per window, over the counted bits.
set w0 [lindex $ckr $preamble]
set w1 [lindex $ckr end]
set iff {}
foreach i [dict get $d y6] { lappend iff [expr {-$i}] }
set qx {}
set xs {}
set offs {}
foreach c [meas::crossings $t [dict get $d y2] 0] {
    set tc [lindex $c 0]
    if {$tc > $w0 && $tc < $w1} {
        lappend qx [meas::integrate $t $iff [expr {$tc - 0.25e-9}] [expr {$tc + 0.25e-9}]]
        lappend xs $tc
    }
}
set qe {}
foreach r [lrange $ckr $preamble end-1] {
    set z [frame_zero $t [dict get $d y3] [dict get $d y4] [expr {$r - 1e-12}]]
    foreach a {0.5e-9 2.5e-9} {
        lappend qe [meas::integrate $t $iff [expr {$z + $a}] [expr {$z + $a + 1e-9}]]
    }
    foreach tc $xs { if {$tc > $z - 1e-9 && $tc < $z + 1e-9} { lappend offs [expr {$tc - $z}] } }
}
if {![llength $qx]} { error "prbs: no data crossing at the flip-flop input in the counted bits" }
set mx [expr {[tcl::mathop::+ {*}$qx] / [llength $qx]}]
set me [expr {[tcl::mathop::+ {*}$qe] / [llength $qe]}]
if {$me <= 0} { error "prbs: no flip-flop supply charge in the evaluation windows" }
meas::figure tail_ratio_pct [expr {100 * $mx / $me}]
if {[llength $offs]} {
    meas::figure xoff_ns [expr {1e9 * [tcl::mathop::+ {*}$offs] / [llength $offs]}]
}
set ptot {}
foreach a [dict get $d y5] b [dict get $d y6] c [dict get $d y7] e [dict get $d y8] { lappend ptot [expr {-$vdd * ($a + $b + $c + $e)}] }
meas::figure power_mw [expr {1e3 * [meas::integrate $t $ptot $w0 $w1] / ($w1 - $w0)}]
# Bias ripple over the counted bits (peak-to-peak, mV): the flip-flop's tail switching with CK2
# kicks the VBN line that it shares with postamp2's tail.
foreach {fig node} $bnodes {
    set k [expr {[lsearch -exact $wrvecs "v($node)"] + 1}]
    meas::figure $fig [expr {1e3 * [meas::ripple $t [dict get $d y$k] $w0 $w1]}]
}
