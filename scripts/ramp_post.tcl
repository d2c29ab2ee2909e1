# ramp_post.tcl - the supply-ramp bench's figures from the one-row files its deck writes.
#
#   tclsh scripts/ramp_post.tcl DIR
#
# DIR/ramp.dat: t_ref (the supply passes 1.08 V), t_done (done rises), vdd_done (the supply
# 0.1 us later), c0 .. c4 (the code bits then, LSB first, volts), vdd_strobe (the supply at the
# first strobe); DIR/ramp_done.dat and DIR/ramp_end.dat: the six outputs and itarget 0.1 us after
# done and at the end of the ramp. Prints
#   err_pct       worst output error against itarget 0.1 us after done, in % (absolute)
#   code          the code then; a bit is 1 above 70% of vdd_done, 0 below 30%
#   t_done_us     max(0, t_done - t_ref), in us (design review DR-8)
#   vdd_strobe_v  the supply at the first strobe, V
#   end_err_pct   worst output error at the end of the ramp, in % (absolute)
# and exits 0; on any failure (missing file or column, garbled value, more than one row, a bit
# between 30% and 70% of the supply, t_ref not positive, a supply outside 0..2 V) prints a message
# on stderr, nothing on stdout, and exits 1.

source [file join [file dirname [file normalize [info script]]] modes_post.tcl]

namespace eval ramp {}

proc ramp::figures {dir} {
    set file [file join $dir ramp.dat]
    set d [whole::read1 $file]
    set tref [whole::value $d $file t_ref]
    set tdone [whole::value $d $file t_done]
    set vdone [whole::value $d $file vdd_done]
    set vstb [whole::value $d $file vdd_strobe]
    if {$tref <= 0} { error "$file: t_ref $tref s is not positive" }
    if {$tdone < 0} { error "$file: t_done $tdone s is negative" }
    foreach {n v} [list vdd_done $vdone vdd_strobe $vstb] {
        if {$v <= 0 || $v > 2.0} { error "$file: $n $v V is not within 0..2 V" }
    }
    set code 0
    for {set i 0} {$i < 5} {incr i} {
        set code [expr {$code + ([modes::level [whole::value $d $file c$i] $vdone "$file: c$i"] << $i)}]
    }
    set t [expr {($tdone - $tref) * 1e6}]
    return [list err_pct [whole::worst_err [file join $dir ramp_done.dat]] \
                code $code \
                t_done_us [expr {$t > 0 ? $t : 0.0}] \
                vdd_strobe_v $vstb \
                end_err_pct [whole::worst_err [file join $dir ramp_end.dat]]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1} {
        puts stderr "ramp_post: usage: tclsh ramp_post.tcl DIR"
        exit 1
    }
    if {[catch {ramp::figures [lindex $argv 0]} f]} {
        puts stderr "ramp_post: $f"
        exit 1
    }
    foreach {n v} $f { puts [format "%s = %.6g" $n $v] }
    exit 0
}
