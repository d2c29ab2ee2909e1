# tcltest cases for scripts/model_fit.tcl (the model's parameters from the block benches).
# Inputs: values built here from the law itself, and hand-written logs in tests/cases/model.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts model_fit.tcl]
set cases [file join $here cases model]

proc readf {f} { set fh [open $f r]; set t [read $fh]; close $fh; return $t }

# the law itself, R0 = 100 kOhm: R0 back, no residual, no step error
proc law {r0 {bump {}}} {
    set out {}
    for {set c 0} {$c < 32} {incr c} {
        set r [expr {$r0 * (0.75 + 0.5 * $c / 31.0)}]
        if {[dict exists $bump $c]} { set r [expr {$r + [dict get $bump $c] * $r0 / 62.0}] }
        lappend out $r
    }
    return $out
}
test trim-law-exact {the law gives R0 back, zero residual and step error} -body {
    set d [modelfit::trim_law [law 100e3]]
    list [format %.3f [dict get $d r0]] [format %.6f [expr {abs([dict get $d fit_lsb])}]] \
        [format %.6f [expr {abs([dict get $d dnl_lsb])}]]
} -result {100000.000 0.000000 0.000000}

# segment 2 one unit (2 LSB) short: every code with bit 2 set is 2 LSB low. The step 3 -> 4 is
# then -1 LSB and the step 7 -> 8 +3 LSB: step errors of -2 and +2 LSB, the fitted LSB a little
# off the law's (an LSB of R0/31 in place of R0/62 would give about 1).
test trim-law-short-segment {a segment one unit short shows as a -2 LSB step error} -body {
    set bump {}
    for {set c 0} {$c < 32} {incr c} { if {$c & 4} { dict set bump $c -2.0 } }
    set d [modelfit::trim_law [law 100e3 $bump]]
    set e [expr {abs([dict get $d dnl_lsb])}]
    expr {$e > 1.9 && $e < 2.1}
} -result 1

# two step errors of unequal size at the two ends (code 0 raised: the step 0 -> 1 short; code
# 31 raised: the step 30 -> 31 long), in both orders and signs: the larger one wins, sign kept
test trim-law-worst-order {the worst step error in either order} -body {
    set a [modelfit::trim_law [law 100e3 {0 0.6 31 0.3}]]
    set b [modelfit::trim_law [law 100e3 {0 0.3 31 0.6}]]
    set c [modelfit::trim_law [law 100e3 {0 -0.6 31 -0.3}]]
    list [format %.1f [dict get $a dnl_lsb]] [format %.1f [dict get $b dnl_lsb]] [format %.1f [dict get $c dnl_lsb]]
} -result {-0.6 0.6 0.6}

test trim-law-count {31 resistances fail} -body {
    modelfit::trim_law [lrange [law 100e3] 0 30]
} -returnCodes error -match glob -result {*32 resistances*}

test trim-law-negative {a negative resistance fails} -body {
    modelfit::trim_law [lreplace [law 100e3] 3 3 -5]
} -returnCodes error -match glob -result {*not positive*}

# the core at 27 C with n ln K = 3: the branch current at each end is 3 U_T / R_law; sinks
# equal to the branch, sources 0.99 of it, the copy twice it; the six outputs 1.2 % up at
# 1.32 V and 1.2 % down at 1.08 V: kline = 0.024 / 0.24 = 0.1 per volt
proc core_pairs {{drop {}}} {
    set ut [expr {8.617333262e-5 * 300.15}]
    set d [dict create]
    foreach {tag code scale} {c0 0 1.0 c31 31 1.0 lo 0 0.988 hi 0 1.012} {
        set ib [expr {3.0 * $ut / (100e3 * (0.75 + 0.5 * $code / 31.0))}]
        dict set d ib_$tag $ib
        dict set d icl_$tag [expr {2.0 * $ib * $scale}]
        foreach o {isnk0 isnk1 isnk2 isnk3} { dict set d ${o}_$tag [expr {$ib * $scale}] }
        foreach o {isrc0 isrc1} { dict set d ${o}_$tag [expr {0.99 * $ib * $scale}] }
    }
    if {$drop ne {}} { dict unset d $drop }
    return $d
}
test core-known {n ln K, ratios and line coefficient, known answer} -body {
    set f [modelfit::core [core_pairs] 100e3 27]
    lmap k {nlnk m_snk m_src m_cal kline} { format %.4f [dict get $f $k] }
} -result {3.0000 1.0000 0.9900 2.0000 0.1000}

test core-missing {a missing current fails} -body {
    modelfit::core [core_pairs isrc1_hi] 100e3 27
} -returnCodes error -match glob -result {*no value for isrc1_hi*}

test core-zero {a zero current fails} -body {
    modelfit::core [dict replace [core_pairs] ib_c31 0] 100e3 27
} -returnCodes error -match glob -result {*not positive*}

# model against transistors: +2 % on one output, -3 % on another, in both orders: 3 %
test agreement-both-orders {the worst output, whichever holds it} -body {
    set t [dict create isnk0 1e-6 isnk1 1e-6 isnk2 1e-6 isnk3 1e-6 isrc0 1e-6 isrc1 1e-6]
    set a [dict replace $t isnk1 1.02e-6 isrc1 0.97e-6]
    set b [dict replace $t isnk1 0.97e-6 isrc1 1.02e-6]
    list [format %.3f [modelfit::agreement $a $t]] [format %.3f [modelfit::agreement $b $t]]
} -result {3.000 3.000}

test agreement-missing {a missing output fails} -body {
    set t [dict create isnk0 1e-6 isnk1 1e-6 isnk2 1e-6 isnk3 1e-6 isrc0 1e-6 isrc1 1e-6]
    modelfit::agreement [dict remove $t isrc0] $t
} -returnCodes error -match glob -result {*no value for isrc0*}

test pairs-log {name = value lines of a log, with ngspice's other lines around them} -body {
    set d [modelfit::pairs [readf [file join $cases core.log]]]
    list [dict get $d ib_c0] [dict get $d isnk0_c0] [dict size $d]
} -result {1.2E-06 1.2E-06 3}

test pairs-garbled {a garbled value fails} -body {
    modelfit::pairs [readf [file join $cases garbled.log]]
} -returnCodes error -match glob -result {*r_1 is not a number*}

test pairs-nan {nan fails} -body {
    modelfit::pairs "agree = nan\n"
} -returnCodes error -match glob -result {*not a number*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
