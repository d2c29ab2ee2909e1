# codestep.tcl - settling and kick of the comparator's input after trim code steps.
#
#   tclsh scripts/codestep.tcl TRACE_FILE STEPS_FILE
#
# TRACE_FILE: wrdata (wr_singlescale, wr_vecnames) of a transient, time and v(ical).
# STEPS_FILE: a one-row wrdata file with ts1..ts5 and tsend, the times of the five code steps
# and the end of the run (benches/codestep.sp): codes 8, 24, 8, 15, 16, 15 in the six phases.
# Phase k runs from ts_k to the next step; its initial value is the trace just before ts_k, its
# final value the trace at the end of the phase. The 15 <-> 16 steps give 1 LSB.
#   settle_us  worst of the two 16-LSB steps (ts1, ts2): last time the trace is more than
#              0.1 LSB from the final value, after the step
#   kick_lsb   worst over the four steps ts1, ts2, ts4, ts5 of the excursion outside
#              [initial, final], in LSB
#   lsb_mv     mean of the two 1-LSB steps
# Each phase must end still: within 0.02 LSB over its last 2 us, or no figure.
# Prints the three figures and exits 0; on any failure a message on stderr and exit 1.

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval codestep {}

# the trace's value at time t (linear between samples); t inside the trace
proc codestep::at {times values t} {
    set n [llength $times]
    if {$t < [lindex $times 0] || $t > [lindex $times end]} {
        error "time $t is outside the trace ([lindex $times 0] to [lindex $times end])"
    }
    set lo 0
    set hi [expr {$n - 1}]
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $times $mid] <= $t} { set lo $mid } else { set hi $mid }
    }
    set t0 [lindex $times $lo]
    set t1 [lindex $times $hi]
    set v0 [lindex $values $lo]
    set v1 [lindex $values $hi]
    if {$t1 == $t0} { return $v0 }
    return [expr {$v0 + ($v1 - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# a phase's initial value (just before ts) and final value (just before te)
proc codestep::ends {times values ts te} {
    set eps [expr {($te - $ts) * 1e-3}]
    return [list [at $times $values [expr {$ts - $eps}]] [at $times $values [expr {$te - $eps}]]]
}

# one phase from ts to te: {initial final settle kick}, settle in s after ts, kick in volts
proc codestep::phase {times values ts te lsb} {
    set eps [expr {($te - $ts) * 1e-3}]
    lassign [ends $times $values $ts $te] initial final
    set still [at $times $values [expr {$te - 2e-6}]]
    if {abs($final - $still) > 0.02 * $lsb} {
        error "phase from $ts s had not settled at its end\
            (moved [expr {($final - $still) * 1e3}] mV over its last 2 us)"
    }
    set lo [expr {min($initial, $final)}]
    set hi [expr {max($initial, $final)}]
    set settle 0.0
    set kick 0.0
    foreach t $times v $values {
        if {$t <= $ts || $t >= $te - $eps} continue
        if {abs($v - $final) > 0.1 * $lsb} {
            set settle [expr {$t - $ts}]
        }
        set k [expr {max($v - $hi, $lo - $v)}]
        if {$k > $kick} { set kick $k }
    }
    return [list $initial $final $settle $kick]
}

proc codestep::measure {trace_file steps_file} {
    set trace [settle::read_trace $trace_file]
    set scale [lindex [dict get $trace names] 0]
    if {![string equal -nocase $scale time]} {
        error "$trace_file: scale column is '$scale', not time"
    }
    set names [dict get $trace names]
    if {[llength $names] != 2} {
        error "$trace_file: [llength $names] columns, time and one trace are needed"
    }
    set times [settle::scale $trace]
    set values [settle::column $trace [lindex $names 1]]

    set st [settle::read_trace $steps_file]
    if {[llength [settle::scale $st]] != 1} {
        error "$steps_file: one row is needed"
    }
    set ts {}
    foreach n {ts1 ts2 ts3 ts4 ts5 tsend} {
        if {[catch {settle::column $st $n} c]} {
            error "$steps_file: $c"
        }
        lappend ts [lindex $c 0]
    }
    for {set i 1} {$i < 6} {incr i} {
        if {[lindex $ts $i] <= [lindex $ts [expr {$i - 1}]]} {
            error "$steps_file: step times do not increase: $ts"
        }
    }
    # 1 LSB from the two 1-LSB steps (phases 4 and 5), then every phase with it
    lassign [ends $times $values [lindex $ts 3] [lindex $ts 4]] a4 b4
    lassign [ends $times $values [lindex $ts 4] [lindex $ts 5]] a5 b5
    set lsb [expr {(abs($b4 - $a4) + abs($b5 - $a5)) / 2.0}]
    if {$lsb <= 0} {
        error "the 1-LSB steps moved the trace by nothing"
    }
    set settle 0.0
    set kick 0.0
    foreach k {0 1 3 4} {
        set p [phase $times $values [lindex $ts $k] [lindex $ts [expr {$k + 1}]] $lsb]
        if {$k < 2 && [lindex $p 2] > $settle} { set settle [lindex $p 2] }
        if {[lindex $p 3] > $kick} { set kick [lindex $p 3] }
    }
    return [dict create settle_us [expr {$settle * 1e6}] \
        kick_lsb [expr {$kick / $lsb}] lsb_mv [expr {$lsb * 1e3}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "codestep: usage: tclsh codestep.tcl TRACE_FILE STEPS_FILE"
        exit 1
    }
    if {[catch {codestep::measure {*}$argv} r]} {
        puts stderr "codestep: $r"
        exit 1
    }
    foreach n {settle_us kick_lsb lsb_mv} {
        puts [format "%s = %.6g" $n [dict get $r $n]]
    }
    exit 0
}
