# tcltest cases for scripts/ramp_post.tcl (the supply-ramp bench's figures).
# Inputs: hand-written one-row files in tests/cases/ramp_*. t_ref 818.18 us (1 ms to 1.32 V).
# At done the worst output is isrc0 at +2 %, at the end isnk3 at -3 % (so a swap of the two files
# reads 3 and 2).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts ramp_post.tcl]
source $script

proc run_post {d} {
    global script
    set rc [catch {exec tclsh $script [file join $::here cases $d] 2>@1} out]
    return [list $rc $out]
}

# done at 890 us: 71.8182 us after t_ref; code 11101 LSB first = 29 (MSB first would be 23)
test after {done after the supply passes 1.08 V} -body {
    lassign [run_post ramp_after] rc out
    list $rc $out
} -result [list 0 "err_pct = 2\ncode = 29\nt_done_us = 71.8182\nvdd_strobe_v = 1.1\nend_err_pct = 3"]

# done at 620 us, before t_ref: t_done_us is 0, not -198; code 3 against a 0.82 V supply
test before {done before the supply passes 1.08 V reads 0} -body {
    set f [ramp::figures [file join $here cases ramp_before]]
    dict with f {}
    list [format %.4f $t_done_us] $code $vdd_strobe_v
} -result {0.0000 3 0.7}

test mid-bit {a code bit at half the supply fails} -body {
    lassign [run_post ramp_mid_bit] rc out
    list $rc [string match {*c1*not a logic level*} $out]
} -result {1 1}

test no-end {a folder without ramp_end.dat fails} -body {
    lassign [run_post ramp_no_end] rc out
    list $rc [string match *ramp_end.dat* $out]
} -result {1 1}

test garbled {a garbled time fails} -body {
    lindex [run_post ramp_garbled] 0
} -result 1

test missing {a missing folder fails} -body {
    lindex [run_post no_such_folder] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
