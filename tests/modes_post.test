# tcltest cases for scripts/modes_post.tcl (the modes bench's figures).
# Inputs: hand-written one-row files in tests/cases/modes/, levels of a 1.2 V supply.
# known.dat: readings a 31/done 1, b 16/1, clo 16/0, c 17/1, pre 20/0, ovr 7/1, left 16/0,
# late 16/0; trim_ovr 7. Codes are LSB first: read MSB first, 17 and 16 give 17 and 1
# (recal_dcode 16) and 7 gives 28 (ovr_dcode 21).
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts modes_post.tcl]
source $script
set cases [file join $here cases modes]

proc run_post {f} {
    global script
    set rc [catch {exec tclsh $script $f 2>@1} out]
    return [list $rc $out]
}

test known {every figure of the known case} -body {
    lassign [run_post [file join $cases known.dat]] rc out
    list $rc $out
} -result [list 0 [join {
    "noref_code = 31" "noref_done = 1" "cal_code = 16" "enlow_done = 0" "recal_dcode = 1"
    "recal_done = 1" "ovr_pre_done = 0" "ovr_dcode = 0" "ovr_done = 1" "left_code = 16"
    "left_done = 0"} \n]]

# after the override: 18 then 17, done 1 then 0 -> 18 and 1 (worst first)
test left-first {the code furthest from 16 and the done that is 1 come first} -body {
    set f [modes::figures [file join $cases left_first.dat]]
    dict with f {}
    list $left_code $left_done
} -result {18 1}

# after the override: 16 then 20, done 0 then 1 -> 20 and 1 (worst last)
test left-last {the code furthest from 16 and the done that is 1 come last} -body {
    set f [modes::figures [file join $cases left_last.dat]]
    dict with f {}
    list $left_code $left_done
} -result {20 1}

test level {0.29 of the supply is 0, 0.71 is 1, 0.5 fails} -body {
    list [modes::level 0.348 1.2 x] [modes::level 0.852 1.2 x] [catch {modes::level 0.6 1.2 x}]
} -result {0 1 1}

test mid-level {a bit at half the supply fails} -body {
    lassign [run_post [file join $cases mid_level.dat]] rc out
    list $rc [string match {*a_c0*not a logic level*} $out]
} -result {1 1}

test no-column {a file without late_done fails} -body {
    lassign [run_post [file join $cases no_column.dat]] rc out
    list $rc [string match *late_done* $out]
} -result {1 1}

test garbled {a garbled supply fails} -body {
    lindex [run_post [file join $cases garbled.dat]] 0
} -result 1

test no-supply {a supply of 0 V fails} -body {
    lindex [run_post [file join $cases no_supply.dat]] 0
} -result 1

test missing {a missing file fails} -body {
    lindex [run_post [file join $cases no_such_file.dat]] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
