# tcltest cases for scripts/whole_post.tcl (the whole-circuit bench's figures).
# Inputs: hand-written one-row files in tests/cases/whole*, in ngspice's wrdata layout.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts whole_post.tcl]
source $script

proc run_post {dir} {
    global script
    set rc [catch {exec tclsh $script $dir 2>@1} out]
    return [list $rc $out]
}

# done.dat: errors +1, -3, 0, +2, -1, +0.5 %: the worst is |-3| = 3 (largest not first or last,
# and negative: a plain max would give 2).
test worst-err-1 {worst error at done picks |-3 %|} -body {
    format %.4f [whole::worst_err [file join $here cases whole done.dat]]
} -result 3.0000

# sleep.dat: only the last output is off, +4.5 %: the worst is 4.5 (largest last).
test worst-err-2 {worst error in sleep picks the last output} -body {
    format %.4f [whole::worst_err [file join $here cases whole sleep.dat]]
} -result 4.5000

# line.dat: hi/lo - 1 = +0.5, 0, -1.2, 0, 0, +0.2 %: the worst is 1.2 (negative, in the middle).
# A swapped ratio (lo/hi) would give 1.2146; the factor-2 error 2.4.
test worst-line-1 {line change picks |-1.2 %|, hi over lo} -body {
    format %.4f [whole::worst_line [file join $here cases whole line.dat]]
} -result 1.2000

test cli-ok {the command prints the three figures} -body {
    lassign [run_post [file join $here cases whole]] rc out
    list $rc $out
} -result [list 0 "err_pct = 3\nsleep_err_pct = 4.5\nline_pct = 1.2"]

test cli-missing-dir {a missing folder fails} -body {
    lindex [run_post [file join $here cases no_such_folder]] 0
} -result 1

test cli-missing-output {a file without isrc1 fails} -body {
    lassign [run_post [file join $here cases whole_bad]] rc out
    list $rc [string match *isrc1* $out]
} -result {1 1}

test cli-garbled {a garbled number fails} -body {
    lindex [run_post [file join $here cases whole_garbled]] 0
} -result 1

# the logic's share of the quiescent current: kit 4.34903 uA, d_cosim 4.337 uA 0.1 us after
# done: kit minus d_cosim = 0.01203 uA; swapped folders give the negative, -0.01203
test logic-iq {kit minus d_cosim supply current at done} -body {
    format %.5f [whole::logic_iq [file join $here cases whole_iq kit] [file join $here cases whole_iq cosim]]
} -result 0.01203

test logic-iq-swapped {the order of the folders sets the sign} -body {
    format %.5f [whole::logic_iq [file join $here cases whole_iq cosim] [file join $here cases whole_iq kit]]
} -result -0.01203

test logic-iq-missing {a folder without isup_done.dat fails} -body {
    list [catch {whole::logic_iq [file join $here cases whole_iq kit] [file join $here cases whole]} msg] \
        [string match *isup_done.dat* $msg]
} -result {1 1}

test logic-iq-garbled {a garbled current fails} -body {
    catch {whole::logic_iq [file join $here cases whole_iq kit] [file join $here cases whole_iq garbled]}
} -result 1

# the brown-out case (tests/cases/brownout_*): the dip's flat part from 39.6 + 0.2 to 39.6 + 3.2 us
proc bo {name} {
    global here
    return [whole::brownout [file join $here cases brownout_nominal] [file join $here cases $name] 39.6]
}

# code 7 against 6 (one up): diff 1; done 111.0073 us; worst -2.5 % on isrc1, the last column
# (+1 % on isnk0 first; a plain max gives 1); 9.0000000004 strobes read as 9
test brownout-up {code one up, worst error last and negative} -body {
    set f [bo brownout_up]
    list [dict get $f brownout_code_diff] [format %.4f [dict get $f brownout_t_done_us]] \
        [format %.4f [dict get $f brownout_err_pct]] [dict get $f brownout_strobes]
} -result {1 111.0073 2.5000 9}

# code 5 against 6 (one down): the difference is a magnitude; worst +3 % on isnk0, the first
test brownout-down {code one down, worst error first and positive} -body {
    set f [bo brownout_down]
    list [dict get $f brownout_code_diff] [format %.4f [dict get $f brownout_err_pct]]
} -result {1 3.0000}

test brownout-same {the nominal run against itself: no difference, 5 strobes} -body {
    set f [bo brownout_nominal]
    list [dict get $f brownout_code_diff] [dict get $f brownout_strobes]
} -result {0 5}

test brownout-missed {a 4th strobe past the dip's flat part fails} -body {
    list [catch {bo brownout_missed} msg] [string match {*outside the dip*} $msg]
} -result {1 1}

test brownout-halfstrobe {a strobe count that is not whole fails} -body {
    list [catch {bo brownout_halfstrobe} msg] [string match {*not a whole number*} $msg]
} -result {1 1}

test brownout-garbled {a garbled code fails} -body {
    catch {bo brownout_garbled}
} -result 1

test brownout-nodone {a dipped folder without done.dat fails} -body {
    list [catch {bo brownout_nodone} msg] [string match *done.dat* $msg]
} -result {1 1}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
