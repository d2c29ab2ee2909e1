# whole_post.tcl - the whole-circuit bench's figures from the one-row files its deck writes.
#
#   tclsh scripts/whole_post.tcl DIR
#
# DIR/done.dat and DIR/sleep.dat: the six output currents (isnk0..3, isrc0..1, sinks taken
# positive) and itarget = VREF / (k R_cal); DIR/line.dat: the same outputs at 1.08 V (lo_*)
# and 1.32 V (hi_*). Prints
#   err_pct       = max over outputs of |100 (i/itarget - 1)| at done
#   sleep_err_pct = the same in sleep (VREF off, clock stopped)
#   line_pct      = max over outputs of |100 (hi/lo - 1)|
# and exits 0; on any failure (missing file or column, garbled value, more than one row, a
# missing output) prints a message on stderr, nothing on stdout, and exits 1. whole::code,
# whole::logic_iq and whole::brownout (below) serve the whole bench and scripts/bridge_post.tcl.

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval whole {
    variable outputs {isnk0 isnk1 isnk2 isnk3 isrc0 isrc1}
}

# The value of column NAME in a one-row file.
proc whole::value {data file name} {
    set col [settle::column $data $name]
    if {[llength $col] != 1} {
        error "$file: [llength $col] rows, one is needed"
    }
    return [lindex $col 0]
}

proc whole::read1 {file} {
    set data [settle::read_trace $file]
    if {[llength [settle::scale $data]] != 1} {
        error "$file: [llength [settle::scale $data]] rows, one is needed"
    }
    return $data
}

# Worst |error| of the six outputs against itarget, in %.
proc whole::worst_err {file} {
    variable outputs
    set data [read1 $file]
    set target [value $data $file itarget]
    set errs {}
    foreach o $outputs {
        lappend errs [settle::err_pct [value $data $file $o] $target]
    }
    return [expr {abs([settle::worst $errs])}]
}

# Worst |change| of the six outputs from 1.08 V to 1.32 V, in % of the 1.08 V value.
proc whole::worst_line {file} {
    variable outputs
    set data [read1 $file]
    set errs {}
    foreach o $outputs {
        lappend errs [settle::err_pct [value $data $file hi_$o] [value $data $file lo_$o]]
    }
    return [expr {abs([settle::worst $errs])}]
}

# The held code of a one-row state.dat, as an integer; a value that is not an integer 0..31 fails.
proc whole::code {data file} {
    set c [value $data $file code]
    if {$c != round($c) || $c < 0 || $c > 31} { error "$file: code $c is not an integer 0..31" }
    return [expr {int(round($c))}]
}

# The logic's share of the supply current that the d_cosim run leaves out: the supply current
# 0.1 us after done (DIR/isup_done.dat, isup_ua) of the run with the logic on kit-cell
# transistors less that of the d_cosim run, whose logic draws nothing but its crossing buffers.
# In uA, kit minus d_cosim; negative where the buffers draw more than the kit cells.
proc whole::logic_iq {kit cosim} {
    set fk [file join $kit isup_done.dat]
    set fc [file join $cosim isup_done.dat]
    return [expr {[value [read1 $fk] $fk isup_ua] - [value [read1 $fc] $fc isup_ua]}]
}

# The brown-out case against the same power-up without the dip, from each folder's state.dat
# (t_done_us, code, strobes: the strobes up to done, t_strobe4_us: the 4th strobe's time, both
# times from the supply passing 1.08 V) and the dipped run's done.dat. The dip is flat from
# T0_US + 0.2 to T0_US + 3.2 us; a 4th strobe outside that span fails (the dip then tests no
# decision), as does a strobe count that is not a whole number. Returns brownout_code_diff
# (|code(dipped) - code(nominal)|), brownout_t_done_us, brownout_err_pct (worst output at done
# against its target) and brownout_strobes.
proc whole::brownout {nominal bo t0_us} {
    set fn [file join $nominal state.dat]
    set fb [file join $bo state.dat]
    set dn [read1 $fn]
    set db [read1 $fb]
    set cn [code $dn $fn]
    set cb [code $db $fb]
    set t4 [value $db $fb t_strobe4_us]
    if {$t4 < $t0_us + 0.2 || $t4 > $t0_us + 3.2} {
        error "$fb: the 4th strobe at $t4 us lies outside the dip's flat part\
            ([expr {$t0_us + 0.2}] to [expr {$t0_us + 3.2}] us)"
    }
    set ns [value $db $fb strobes]
    if {abs($ns - round($ns)) > 1e-6} { error "$fb: strobes = $ns is not a whole number" }
    return [list brownout_code_diff [expr {abs($cb - $cn)}] \
                brownout_t_done_us [value $db $fb t_done_us] \
                brownout_err_pct [worst_err [file join $bo done.dat]] \
                brownout_strobes [expr {int(round($ns))}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "whole_post: usage: tclsh whole_post.tcl DIR"
        exit 1
    }
    set dir [lindex $argv 0]
    if {[catch {
        set e [whole::worst_err [file join $dir done.dat]]
        set s [whole::worst_err [file join $dir sleep.dat]]
        set l [whole::worst_line [file join $dir line.dat]]
    } msg]} {
        puts stderr "whole_post: $msg"
        exit 1
    }
    puts [format "err_pct = %.6g" $e]
    puts [format "sleep_err_pct = %.6g" $s]
    puts [format "line_pct = %.6g" $l]
    exit 0
}
