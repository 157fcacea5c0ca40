#------------------------------------------------------------------------------
# test_budget.tcl: tests of tools/budget.tcl's arithmetic and parsing
#------------------------------------------------------------------------------
# Made-up inputs with known answers, tight enough to catch a factor of 2, a swapped term or sign;
# unequal cases in both orders where the worst is picked; missing or garbled input, which fails.
package require tcltest 2.5
namespace import ::tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools budget.tcl]

proc near {a b tol} { expr {abs($a - $b) <= $tol} }
# Iu 1 uA, DNL 0.1 uA, sigma 0.25 uA, Zt 30 kOhm, ISI 5 % on each level, X 100 mV:
# threshold 6, placement 2.1, 6 sigma 1.5, X/2 = 0.1 V / 30 kOhm / 2 = 1.6667 uA;
# Ipp = (6 + 2.1 + 1.5 + 1.6667) / 0.95 = 11.8596, ISI = 0.5930;
# zeros = 6 - 2.1 - 1.5 - 0.05 x 11.8596 - 1.6667 = 0.1403.
set f0 {iu_ua 1.0 dnl_ua 0.1 sigma_ua 0.25 zt_kohm 30 isi1_pct 5 isi0_pct 5}

test terms-1 {a known budget, term by term} -body {
    set t [budget::terms $f0 0.1]
    list [near [dict get $t threshold] 6.0 1e-9] [near [dict get $t placement] 2.1 1e-9] \
        [near [dict get $t noise] 1.5 1e-9] [near [dict get $t xhalf] 1.66667 1e-4] \
        [near [dict get $t ipp] 11.8596 1e-3] [near [dict get $t isi] 0.5930 1e-3] \
        [near [dict get $t zeros_margin] 0.1403 1e-3]
} -result {1 1 1 1 1 1 1}
test terms-2 {doubling sigma adds 6 sigma / (1 - c1); doubling Zt halves X/2} -body {
    set a [budget::terms $f0 0.1]
    set b [budget::terms [dict replace $f0 sigma_ua 0.5] 0.1]
    set c [budget::terms [dict replace $f0 zt_kohm 60] 0.1]
    list [near [expr {[dict get $b ipp] - [dict get $a ipp]}] [expr {1.5 / 0.95}] 1e-6] \
        [near [dict get $c xhalf] [expr {[dict get $a xhalf] / 2}] 1e-9]
} -result {1 1}
test terms-3 {k = 2 lowers the threshold by 2 Iu; no ISI gives Ipp as the plain sum} -body {
    set a [budget::terms [dict replace $f0 isi1_pct 0 isi0_pct 0] 0.1 1]
    set b [budget::terms [dict replace $f0 isi1_pct 0 isi0_pct 0] 0.1 2]
    list [near [dict get $b threshold] 4.0 1e-9] [near [dict get $a ipp] 11.26667 1e-4] \
        [near [expr {[dict get $a ipp] - [dict get $b ipp]}] 2.0 1e-9]
} -result {1 1 1}
test terms-3b {the leg's measured mean replaces 8 Iu: 7.5 Iu lowers threshold and Ipp by 0.5 Iu} -body {
    set a [budget::terms [dict replace $f0 isi1_pct 0 isi0_pct 0] 0.1 1 8]
    set b [budget::terms [dict replace $f0 isi1_pct 0 isi0_pct 0] 0.1 1 7.5]
    list [near [dict get $b threshold] 5.5 1e-9] [near [expr {[dict get $a ipp] - [dict get $b ipp]}] 0.5 1e-9] \
        [near [expr {[dict get $a zeros_margin] - [dict get $b zeros_margin]}] 0.5 1e-9] [catch {budget::terms $f0 0.1 2 4}]
} -result {1 1 1 1}
test terms-4 {the 1 level's closure sets the ISI term and the 0 level's only the zeros margin} -body {
    set a [budget::terms [dict replace $f0 isi1_pct 10 isi0_pct 0] 0.1]
    set b [budget::terms [dict replace $f0 isi1_pct 0 isi0_pct 10] 0.1]
    list [near [dict get $a ipp] [expr {11.26667 / 0.9}] 1e-3] [near [dict get $b ipp] 11.26667 1e-4] \
        [near [dict get $b zeros_margin] [expr {6 - 2.1 - 1.5 - 1.12667 - 1.66667}] 1e-3]
} -result {1 1 1}
test terms-5 {a negative closure (overshoot) takes no credit} -body {
    near [dict get [budget::terms [dict replace $f0 isi1_pct -3 isi0_pct -3] 0.1] ipp] 11.26667 1e-4
} -result 1
test terms-6 {a missing term, a garbled one, a closed eye, a bad X or Zt fail} -body {
    list [catch {budget::terms [dict remove $f0 sigma_ua] 0.1}] [catch {budget::terms [dict replace $f0 iu_ua x] 0.1}] \
        [catch {budget::terms [dict replace $f0 isi1_pct 100] 0.1}] [catch {budget::terms $f0 -0.1}] \
        [catch {budget::terms [dict replace $f0 zt_kohm 0] 0.1}] [catch {budget::terms $f0 0.1 7}]
} -result {1 1 1 1 1 1}
test worst-1 {the worst case is the largest Ipp, in either order} -body {
    set a [budget::terms $f0 0.1]
    set b [budget::terms [dict replace $f0 iu_ua 1.2] 0.1]
    list [budget::worst_case [dict create lo $a hi $b]] [budget::worst_case [dict create hi $b lo $a]]
} -result {hi hi}
test worst-2 {the worst of a mismatch range is its larger magnitude, either end} -body {
    list [budget::worst {0.02 0.09}] [budget::worst {-0.3 0.1}] [catch {budget::worst {0.1}}]
} -result {0.09 0.3 1}
test bestk-1 {the tester's k: k = 1 where k = 2 starves the zeros, k = 2 once X is small} -body {
    set f [dict replace $f0 isi1_pct 0 isi0_pct 0]
    set a [budget::best_k $f 0.1]
    set b [budget::best_k $f 0.004]
    list [dict get $a k] [near [dict get $a ipp] 11.26667 1e-4] [dict get $b k] [near [dict get $b ipp] 7.66667 1e-4] \
        [expr {[dict get $b zeros_margin] >= 0}]
} -result {1 1 2 1 1}
test bestk-2 {where no k keeps the zeros' margin, the largest margin (k = 0) is taken and shows short} -body {
    set t [budget::best_k [dict replace $f0 sigma_ua 2.0] 0.1]
    list [dict get $t k] [expr {[dict get $t zeros_margin] < 0}] [string match "*zeros short*" [budget::row x $t]]
} -result {0 1 1}
test xrec-1 {X from make ff_x's record: the larger of the corner's lines, in either order, not another corner's} -body {
    set text "ff_x tt cx=0: x_mv=3, w_uw=177.1\nff_x tt cx=1: x_mv=4, w_uw=178.2\nff_x ss_cold cx=1: x_mv=2, w_uw=116.2 (no error at the lowest step)\nff_x ff_hot cx=0: x_mv=25, w_uw=300\nff_x ff_hot cx=1: x_mv=18, w_uw=301"
    list [budget::x_from_record $text tt] [budget::x_from_record $text ss_cold] [budget::x_from_record $text ff_hot]
} -result {4 2 25}
test xrec-2 {a missing corner, a doubled line and a garbled X fail} -body {
    list [catch {budget::x_from_record "ff_x tt cx=1: x_mv=4" ff_hot}] \
        [catch {budget::x_from_record "ff_x tt cx=1: x_mv=4\nff_x tt cx=1: x_mv=5" tt}] \
        [catch {budget::x_from_record "ff_x tt cx=1: x_mv=4q, w_uw=1" tt}] \
        [catch {budget::x_from_record "ff_x tt cx=1: w_uw=1" tt}]
} -result {1 1 1 1}

# ---- parsing what signoff sim and tools/crossing.tcl print ------------------------------------
test parse-1 {a corner's line and a crossing's line} -body {
    set a [budget::parse_line "dac_dc tt: vcm_v=1.06, iu_ua=0.93757, dnl_ua=0.012261\nNot a sign-off." dac_dc]
    set b [budget::parse_line "dac_dc_ss_cold_reslow_-40C_1.62V: vcm_v=0.87, iu_ua=1.21325, leg_on_ua=19.15" dac_dc]
    list [dict get $a iu_ua] [dict get $b iu_ua] [dict get $b leg_on_ua]
} -result {0.93757 1.21325 19.15}
test parse-2 {the nominal line is taken, not the mismatch line above it} -body {
    set text "rx_trim tt mismatch: offset_ua=-6.6..5.4(sigma 3.2)\nrx_trim tt: offset_ua=0.0002, residual_ua=0.93"
    dict get [budget::parse_line $text rx_trim] residual_ua
} -result 0.93
test parse-3 {a mismatch line gives {min max} for each figure} -body {
    set m [budget::parse_mismatch "dac_dc tt mismatch: iu_ua=0.886..1.0128(sigma 0.0313), dnl_ua=0.019673..0.091379(sigma 0.0211)" dac_dc]
    list [dict get $m dnl_ua] [dict get $m iu_ua]
} -result {{0.019673 0.091379} {0.886 1.0128}}
test parse-4 {no line of the bench, a garbled figure, an empty line fail} -body {
    list [catch {budget::parse_line "rx_noise tt: irn_ua=0.08" dac_dc}] \
        [catch {budget::parse_line "dac_dc tt: iu_ua=0.9x, dnl_ua=0.01" dac_dc}] \
        [catch {budget::parse_line "dac_dc tt: " dac_dc}] \
        [catch {budget::parse_mismatch "dac_dc tt mismatch: dnl_ua=0.02..x(sigma 0.1)" dac_dc}]
} -result {1 1 1 1}

cleanupTests
