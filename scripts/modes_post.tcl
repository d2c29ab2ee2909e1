# modes_post.tcl - the modes bench's figures from the one-row file its deck writes.
#
#   tclsh scripts/modes_post.tcl FILE
#
# FILE (modes.dat): vsupply, trim_ovr, and for each reading R of {a b clo c pre ovr left late}
# the levels R_c0 .. R_c4 (code bits, LSB first) and R_done, in volts. A level below 30% of
# vsupply is 0, above 70% is 1; anything between fails. Prints
#   noref_code    code of reading a (VREF absent at en rising)
#   noref_done    done of reading a
#   cal_code      code of reading b (calibrated with VREF valid)
#   enlow_done    done of reading clo (en pulsed low after sleep)
#   recal_dcode   |code(c) - code(b)|, the code after that pulse against the first calibration
#   recal_done    done of reading c
#   ovr_pre_done  done of reading pre, just before ovr_en rises (0: the override is mid-search)
#   ovr_dcode     |code(ovr) - trim_ovr|, 0.2 us after ovr_en rises
#   ovr_done      done of reading ovr
#   left_code     of readings left and late (after ovr_en falls), the code furthest from 16
#   left_done     the larger done of readings left and late
# and exits 0; on any failure (missing file or column, garbled value, more than one row, a level
# between 30% and 70% of vsupply, vsupply not within 0.5..2 V, trim_ovr not an integer 0..31)
# prints a message on stderr, nothing on stdout, and exits 1.

source [file join [file dirname [file normalize [info script]]] whole_post.tcl]

namespace eval modes {}

# 0 or 1 from a level in volts
proc modes::level {v vs what} {
    if {$v < 0.3 * $vs} { return 0 }
    if {$v > 0.7 * $vs} { return 1 }
    error [format "%s = %.4g V is not a logic level (supply %.4g V)" $what $v $vs]
}

proc modes::figures {file} {
    set d [whole::read1 $file]
    set vs [whole::value $d $file vsupply]
    if {$vs < 0.5 || $vs > 2.0} { error "$file: vsupply $vs V is not within 0.5..2 V" }
    set trim [whole::value $d $file trim_ovr]
    if {$trim != round($trim) || $trim < 0 || $trim > 31} {
        error "$file: trim_ovr $trim is not an integer 0..31"
    }
    set trim [expr {int(round($trim))}]
    foreach r {a b clo c pre ovr left late} {
        set c 0
        for {set i 0} {$i < 5} {incr i} {
            set c [expr {$c + ([level [whole::value $d $file ${r}_c$i] $vs "$file: ${r}_c$i"] << $i)}]
        }
        set code($r) $c
        set done($r) [level [whole::value $d $file ${r}_done] $vs "$file: ${r}_done"]
    }
    set left $code(left)
    if {abs($code(late) - 16) > abs($left - 16)} { set left $code(late) }
    return [list \
        noref_code $code(a) noref_done $done(a) \
        cal_code $code(b) enlow_done $done(clo) \
        recal_dcode [expr {abs($code(c) - $code(b))}] recal_done $done(c) \
        ovr_pre_done $done(pre) \
        ovr_dcode [expr {abs($code(ovr) - $trim)}] ovr_done $done(ovr) \
        left_code $left left_done [expr {max($done(left), $done(late))}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "modes_post: usage: tclsh modes_post.tcl FILE"
        exit 1
    }
    if {[catch {modes::figures [lindex $argv 0]} f]} {
        puts stderr "modes_post: $f"
        exit 1
    }
    foreach {n v} $f { puts "$n = $v" }
    exit 0
}
