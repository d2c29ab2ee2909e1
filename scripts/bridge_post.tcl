# bridge_post.tcl - how far the whole bench's d_cosim run lies from its kit-cell run, at done.
#
#   tclsh scripts/bridge_post.tcl KIT_DIR COSIM_DIR
#
# Each folder holds the whole deck's one-row files done.dat (isnk0..3, isrc0..1, itarget, 0.1 us
# after done) and state.dat (t_done_us, code). The kit-cell run stops just after done, so the two
# runs are held together there; the sleep and supply-step figures come from the d_cosim run.
# Prints
#   bridge_dev_pct     = max over the six outputs at done of |100 (cosim / kit - 1)|
#   bridge_code_diff   = |code(cosim) - code(kit)|
#   bridge_dt_done_us  = |t_done_us(cosim) - t_done_us(kit)|
# and exits 0; on any failure (a missing file or column, a garbled value, more than one row, a
# code that is not an integer 0..31, a kit output that is not positive) prints a message on
# stderr, nothing on stdout, and exits 1.

source [file join [file dirname [file normalize [info script]]] whole_post.tcl]

namespace eval bridge {
    variable files {done.dat {}}
}

# |100 (b / a - 1)| of each output value named in the files, worst of all
proc bridge::worst_dev {kit cosim} {
    variable files
    set devs {}
    foreach {f prefixes} $files {
        set a [whole::read1 [file join $kit $f]]
        set b [whole::read1 [file join $cosim $f]]
        if {$prefixes eq {}} { set prefixes {{}} }
        foreach p $prefixes {
            foreach o $whole::outputs {
                set va [whole::value $a [file join $kit $f] $p$o]
                set vb [whole::value $b [file join $cosim $f] $p$o]
                if {$va <= 0} { error "[file join $kit $f]: $p$o = $va is not positive" }
                lappend devs [settle::err_pct $vb $va]
            }
        }
    }
    return [expr {abs([settle::worst $devs])}]
}

# t_done_us and code of one run
proc bridge::state {dir} {
    set file [file join $dir state.dat]
    set d [whole::read1 $file]
    return [list [whole::value $d $file t_done_us] [whole::code $d $file]]
}

# the three figures as a name value list
proc bridge::figures {kit cosim} {
    lassign [state $kit] ta ca
    lassign [state $cosim] tb cb
    return [list bridge_dev_pct [worst_dev $kit $cosim] \
                bridge_code_diff [expr {abs($cb - $ca)}] \
                bridge_dt_done_us [expr {abs($tb - $ta)}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 2} {
        puts stderr "bridge_post: usage: tclsh bridge_post.tcl KIT_DIR COSIM_DIR"
        exit 1
    }
    if {[catch {bridge::figures {*}$argv} f]} {
        puts stderr "bridge_post: $f"
        exit 1
    }
    foreach {n v} $f { puts [format "%s = %.6g" $n $v] }
    exit 0
}
