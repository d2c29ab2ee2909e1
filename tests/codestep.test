# codestep.test - tcltest checks of scripts/codestep.tcl (settling and kick after code steps).
#
#   tclsh tests/codestep.test      exits 1 if any test fails, 0 otherwise
#
# The traces are built here from a formula with a known answer, in the wrdata form (a line of
# names, rows of %e numbers) that benches/codestep.sp writes, into a temporary folder: codes 8,
# 24, 8, 15, 16, 15 with steps at 30, 50, 70, 90, 110 us and the end at 130 us; v = 0.44 V -
# code x 6 mV (1 LSB = 6 mV). After a step at ts the trace holds its initial value for 0.5 us,
# with an optional triangular kick away from the final value peaking at ts + 0.26 us (a
# sample), then moves to the final value as exp(-(t - ts - 0.5 us) / tau). So a step of S LSB settles to 0.1 LSB at
# 0.5 us + tau ln(S / 0.1). The garbled inputs are the files tests/cases/codestep_*.txt.

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

set here [file dirname [file normalize [info script]]]
set cases [file join $here cases]
set scripts [file join [file dirname $here] scripts]
source [file join $scripts codestep.tcl]
set tmp [file join [::tcltest::temporaryDirectory] codestep_test_[pid]]
file mkdir $tmp

proc near {value expected {tol 0.01}} {
    if {abs($value - $expected) <= $tol * abs($expected)} { return ok }
    return "$value is not within [expr {100 * $tol}]% of $expected"
}

# taus: one tau a phase (6 phases, s); kicks: one kick a phase in LSB. Writes NAME.dat and
# NAME_steps.dat; returns the two paths.
proc build {name taus kicks {dt 0.02e-6}} {
    set codes {8 24 8 15 16 15}
    set ts {0 30e-6 50e-6 70e-6 90e-6 110e-6}
    set tend 130e-6
    set lsb 6e-3
    set fh [open [file join $::tmp $name.dat] w]
    puts $fh [format "%-16s%-16s" time v(ical)]
    set n [expr {int(round($tend / $dt))}]
    for {set i 0} {$i <= $n} {incr i} {
        set t [expr {$i * $dt}]
        set k 0
        for {set j 1} {$j < 6} {incr j} {
            if {$t > [lindex $ts $j]} { set k $j }
        }
        set fin [expr {0.44 - [lindex $codes $k] * $lsb}]
        if {$k == 0} {
            set v $fin
        } else {
            set ini [expr {0.44 - [lindex $codes [expr {$k - 1}]] * $lsb}]
            set u [expr {$t - [lindex $ts $k]}]
            if {$u < 0.5e-6} {
                set tri [expr {max(0.0, 1.0 - abs($u - 0.26e-6) / 0.24e-6)}]
                set dir [expr {$ini > $fin ? 1.0 : -1.0}]
                set v [expr {$ini + $dir * [lindex $kicks $k] * $lsb * $tri}]
            } else {
                set v [expr {$fin + ($ini - $fin) * exp(-($u - 0.5e-6) / [lindex $taus $k])}]
            }
        }
        puts $fh [format " %.8e  %.8e" $t $v]
    }
    close $fh
    set fh [open [file join $::tmp ${name}_steps.dat] w]
    puts $fh [format "%-16s%-16s%-16s%-16s%-16s%-16s%-16s" idx ts1 ts2 ts3 ts4 ts5 tsend]
    puts $fh [format " %.8e  %.8e  %.8e  %.8e  %.8e  %.8e  %.8e" 0 {*}[lrange $ts 1 end] $tend]
    close $fh
    return [list [file join $::tmp $name.dat] [file join $::tmp ${name}_steps.dat]]
}

set none {0 0 0 0 0 0}
set quick {1e-6 1e-6 1e-6 1e-6 1e-6 1e-6}

test cs-1 {a 16-LSB step settles at 0.5 us + tau ln 160; the slower one is the worst} -body {
    # known: step A (ts1) tau 1 us: 0.5 + ln(160) = 5.575 us; step B tau 0.5 us: 3.04 us
    set r [codestep::measure {*}[build a {1e-6 1e-6 0.5e-6 1e-6 1e-6 1e-6} $none]]
    near [dict get $r settle_us] 5.575
} -result ok

test cs-2 {the same with the slow step second: the worst is still taken} -body {
    # known: step B (ts2) tau 1 us: 5.575 us; step A tau 0.5 us
    set r [codestep::measure {*}[build b {1e-6 0.5e-6 1e-6 1e-6 1e-6 1e-6} $none]]
    near [dict get $r settle_us] 5.575
} -result ok

test cs-3 {a factor of 2 in tau shows as a factor near 2 in settle_us} -body {
    # known: tau 2 us: 0.5 + 2 ln(160) = 10.65 us
    set r [codestep::measure {*}[build c {1e-6 2e-6 2e-6 1e-6 1e-6 1e-6} $none]]
    near [dict get $r settle_us] 10.650
} -result ok

test cs-4 {1 LSB comes from the 15 <-> 16 steps} -body {
    # known: 6 mV a code
    set r [codestep::measure {*}[build d $quick $none]]
    near [dict get $r lsb_mv] 6.0
} -result ok

test cs-5 {no kick gives 0} -body {
    set r [codestep::measure {*}[build e $quick $none]]
    dict get $r kick_lsb
} -result 0.0

test cs-6 {a kick on the first 16-LSB step, a smaller one on the last step: the larger} -body {
    # known: 0.3 LSB in phase 1 (ts1), 0.1 LSB in phase 5 (ts5)
    set r [codestep::measure {*}[build f $quick {0 0.3 0 0 0 0.1}]]
    near [dict get $r kick_lsb] 0.3
} -result ok

test cs-7 {the same two kicks in the other order} -body {
    # known: 0.1 LSB in phase 1, 0.3 LSB in phase 5
    set r [codestep::measure {*}[build g $quick {0 0.1 0 0 0 0.3}]]
    near [dict get $r kick_lsb] 0.3
} -result ok

test cs-8 {a kick on the 15 -> 16 step counts (all five switches move there)} -body {
    # known: 0.2 LSB in phase 4 (ts4)
    set r [codestep::measure {*}[build h $quick {0 0 0 0 0.2 0}]]
    near [dict get $r kick_lsb] 0.2
} -result ok

test cs-9 {the 8 -> 15 step only sets up the 1-LSB steps: its kick is not counted} -body {
    set r [codestep::measure {*}[build i $quick {0 0 0 0.5 0 0}]]
    dict get $r kick_lsb
} -result 0.0

test cs-10 {a movement towards the final value inside the step is no kick (sign)} -body {
    # known: a kick of -0.3 LSB points at the final value and stays inside [initial, final]
    set r [codestep::measure {*}[build j $quick {0 -0.3 0 0 0 0}]]
    dict get $r kick_lsb
} -result 0.0

test cs-11 {a phase that has not settled at its end fails} -body {
    # known: tau 10 us in phase 2 leaves 16 LSB x exp(-19.5/10) = 2.3 LSB at its end
    codestep::measure {*}[build k {1e-6 1e-6 10e-6 1e-6 1e-6 1e-6} $none]
} -returnCodes error -match glob -result {*had not settled*}

test cs-12 {a missing trace fails} -body {
    codestep::measure [file join $cases no_such_trace.dat] [lindex [build l $quick $none] 1]
} -returnCodes error -match glob -result {*does not exist*}

test cs-13 {a garbled trace fails} -body {
    # known: codestep_garbled.txt line 3 holds 3.9O000000e-01 (letter O)
    codestep::measure [file join $cases codestep_garbled.txt] [lindex [build m $quick $none] 1]
} -returnCodes error -match glob -result {*is not a number*}

test cs-14 {a steps file without ts3 fails} -body {
    codestep::measure [lindex [build n $quick $none] 0] [file join $cases codestep_steps_no_ts3.txt]
} -returnCodes error -match glob -result {*ts3*}

test cs-15 {step times that do not increase fail} -body {
    codestep::measure [lindex [build o $quick $none] 0] [file join $cases codestep_steps_order.txt]
} -returnCodes error -match glob -result {*do not increase*}

test cs-16 {a trace with two vectors fails} -body {
    # known: codestep_two_vectors.txt has time, v(ical) and v(pb)
    codestep::measure [file join $cases codestep_two_vectors.txt] [lindex [build p $quick $none] 1]
} -returnCodes error -match glob -result {*3 columns*}

test cs-17 {the front end prints the three figures} -body {
    lassign [build q {1e-6 1e-6 0.5e-6 1e-6 1e-6 1e-6} {0 0.3 0 0 0 0}] tr st
    set out [exec [info nameofexecutable] [file join $scripts codestep.tcl] $tr $st]
    regexp {^settle_us = (\S+)\nkick_lsb = (\S+)\nlsb_mv = (\S+)$} $out -> s k l
    list [near $s 5.575] [near $k 0.3] [near $l 6.0]
} -result {ok ok ok}

test cs-18 {the front end fails with exit 1 and no figure on a missing file} -body {
    set code [catch {exec [info nameofexecutable] [file join $scripts codestep.tcl] \
        [file join $cases no_such_trace.dat] [file join $cases no_such_steps.dat] 2>@1} out]
    list $code [string match {*settle_us*} $out] [string match {codestep: *does not exist*} $out]
} -result {1 0 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
