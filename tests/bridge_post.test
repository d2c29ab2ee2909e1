# tcltest cases for scripts/bridge_post.tcl (the whole bench's d_cosim run against its kit-cell run).
# Inputs: hand-written one-row files in tests/cases/bridge_*, in ngspice's wrdata layout; the
# kit folder has every output at 1 uA at done, code 16, done at 67.0066 us.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts bridge_post.tcl]
source $script
set kit [file join $here cases bridge_kit]

proc run_post {a b} {
    global script
    set rc [catch {exec tclsh $script $a $b 2>@1} out]
    return [list $rc $out]
}

# worst last and negative: +0.05 % on isnk2, then -4 % on isrc1, the last column. The worst is
# 4 (a plain max gives 0.05; kit over cosim gives 4.1667; a factor 2 gives 8).
test dev-last {the worst deviation is the last value, negative} -body {
    format %.4f [bridge::worst_dev $kit [file join $here cases bridge_last]]
} -result 4.0000

# worst first and positive: +3 % on isnk0, the first column, then -1 % on isnk1.
# Kit over cosim gives 2.9126.
test dev-first {the worst deviation is the first value, positive} -body {
    format %.4f [bridge::worst_dev $kit [file join $here cases bridge_first]]
} -result 3.0000

test figures-last {code 15 against 16, done 1.4 ns apart} -body {
    lassign [run_post $kit [file join $here cases bridge_last]] rc out
    list $rc $out
} -result [list 0 "bridge_dev_pct = 4\nbridge_code_diff = 1\nbridge_dt_done_us = 0.0014"]

# code 18 against 16 and done 0.1066 us earlier: both figures are magnitudes
test figures-first {code 18 against 16, done earlier} -body {
    lassign [run_post $kit [file join $here cases bridge_first]] rc out
    list $rc $out
} -result [list 0 "bridge_dev_pct = 3\nbridge_code_diff = 2\nbridge_dt_done_us = 0.1066"]

test same-run {a run against itself gives zeros} -body {
    lassign [run_post $kit $kit] rc out
    list $rc $out
} -result [list 0 "bridge_dev_pct = 0\nbridge_code_diff = 0\nbridge_dt_done_us = 0"]

test missing-file {a folder without done.dat fails} -body {
    lassign [run_post $kit [file join $here cases bridge_nodone]] rc out
    list $rc [string match *done.dat* $out]
} -result {1 1}

test missing-dir {a missing folder fails} -body {
    lindex [run_post $kit [file join $here cases no_such_folder]] 0
} -result 1

test garbled {a garbled code fails} -body {
    lassign [run_post $kit [file join $here cases bridge_garbled]] rc out
    list $rc [string match *code* $out]
} -result {1 1}

test half-code {a code that is not an integer fails} -body {
    lassign [run_post $kit [file join $here cases bridge_halfcode]] rc out
    list $rc [string match *integer* $out]
} -result {1 1}

test usage {one folder only fails} -body {
    lindex [list [catch {exec tclsh $script $kit 2>@1}]] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
