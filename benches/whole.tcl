# whole.tcl: the whole-circuit command benches. Each writes its decks in $SIGNOFF_DIR around
# signoff's $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs them in ngspice, and prints their
# figures; it exits 1 when a simulation or a measurement fails.
#
#   tclsh benches/whole.tcl whole         at a corner: benches/whole.sp with the logic on kit-cell
#                                         transistors (build/sar/sar.spice) to 0.2 us after done,
#                                         the figures at done from it; beside it the same deck
#                                         with the logic through d_cosim (benches/sar_cosim.spice)
#                                         to its end, the figures in sleep and at the supply steps
#                                         from it, and the two runs' largest differences at done.
#                                         In a mismatch sample: the d_cosim deck alone, to just
#                                         after its sleep reading.
#   ... whole --ramp-at CORNER            the same; at CORNER the 1 ms ramp case (benches/ramp.sp
#                                         through d_cosim) runs beside them too, its figures
#                                         printed with the prefix ramp_
#   tclsh benches/whole.tcl whole_cosim   benches/whole.sp through d_cosim alone
#   tclsh benches/whole.tcl powerup       benches/whole.sp through d_cosim to 0.2 us after done: the
#                                         calibration alone (the VREF tolerance rows set vref)
#   tclsh benches/whole.tcl brownout      the same, twice, one after the other: as it is, and
#                                         with the supply dipped to 0.9 V for 3 us over the 4th
#                                         strobe of the first run; the code difference, the done
#                                         time, error and strobes of the dipped run, printed with
#                                         the prefix brownout_
#   tclsh benches/whole.tcl modes         benches/modes.sp through d_cosim
#   tclsh benches/whole.tcl ramp          benches/ramp.sp through d_cosim
#   tclsh benches/whole.tcl por           benches/por.sp with the logic on kit-cell transistors,
#                                         at a corner and in a mismatch sample alike: power-up
#                                         with en tied to the supply, where the flops' own
#                                         power-up state shows; t_done_us, and where done rose,
#                                         strobes, code and err_pct
#   tclsh benches/whole.tcl por_state     the same deck to 5 us after the supply passes 1.08 V:
#                                         the logic's state there (state_misses and its parts)
#
# Mismatch acts on the analog devices, not on the logic's function, so a sample needs no
# transistor-logic run (architecture, Blocks; design review DR-11). After done the logic only
# holds its state with its clock gated, so the kit-transistor run stops there; the d_cosim run,
# whose analog cells are the same transistors, gives sleep, the supply steps and the quiescent
# current, to which the logic's own current is added: the two runs' supply currents 0.1 us after
# done differ by the kit cells' current less the d_cosim run's crossing buffers (design notes 51).

set root [pwd]
set bench_name whole.tcl
source [file join $root scripts bench.tcl]
source [file join $root scripts simlog.tcl]

# the kit cells (sg13g2_*) that X lines of FILE instantiate
proc kit_cells_of {file} {
    set cells {}
    set fh [open $file r]
    foreach line [split [read $fh] \n] {
        if {[regexp -nocase {^\s*x\S*\s} $line]} {
            set last [lindex [lmap t [regexp -all -inline {\S+} $line] {
                expr {[string first = $t] < 0 ? $t : [continue]}
            }] end]
            if {[string match -nocase sg13g2_* $last]} { lappend cells [string tolower $last] }
        }
    }
    close $fh
    return [lsort -unique $cells]
}

# every kit cell used must come in $SIGNOFF_NETLIST (the bench's cell list names it)
proc check_cells {netlist files} {
    set fh [open $netlist r]
    set text [read $fh]
    close $fh
    set have {}
    foreach {- name} [regexp -all -inline -nocase -line {^\s*\.subckt\s+(\S+)} $text] {
        lappend have [string tolower $name]
    }
    set missing {}
    foreach f $files {
        foreach c [kit_cells_of $f] {
            if {$c ni $have && $c ni $missing} { lappend missing $c }
        }
    }
    if {[llength $missing]} {
        fail "kit cells used but not in \$SIGNOFF_NETLIST (add them to the bench's cell list\
            in signoff/gannet.toml): [join $missing {, }]"
    }
}

proc compile_vvp {root dir} {
    set cells_v [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
    set srcs [list [need_file [file join $root tb sar_cosim.sv]] \
                  [need_file [file join $root build sar sar_syn.v]] \
                  [need_file [file join $cells_v sg13g2_stdcell.v]] \
                  [need_file [file join $cells_v sg13g2_udp.v]]]
    if {[catch {exec iverilog -g2012 -s gannet_sar_cosim -o [file join $dir sar_cosim.vvp] \
                    {*}$srcs 2> [file join $dir iverilog.log]} msg]} {
        fail "iverilog failed on the d_cosim wrapper (see [file join $dir iverilog.log]): $msg"
    }
}

# the ngspice runs started and not yet finished; a failure stops them, so that none outlives the
# bench (bench.tcl's fail, wrapped)
set running {}
rename fail bench_fail
proc fail {msg} {
    foreach ch $::running { catch {exec kill {*}[pid $ch]} }
    bench_fail $msg
}

# Writes DIR/deck.sp and starts ngspice on it in DIR, in the background, its standard output and
# error copied into DIR/ngspice.log; returns the job for finish_deck. Several may run at once.
# SETTINGS: lines written before the body (whole_settings, below, for benches/whole.sp).
# EN_VTH: where the d_cosim logic's en crosses (benches/sar_cosim.spice): half the supply, or -1
# (high from time zero) in a deck that ties en to the supply.
proc start_deck {root dir title logic body settings {extra {}} {en_vth {vdd/2}}} {
    file mkdir $dir
    set lines [list "* $title (written by benches/whole.tcl)" \
        ".include \"[env_of SIGNOFF_HEADER]\"" \
        ".include \"[env_of SIGNOFF_NETLIST]\"" \
        ".include \"[file join $root spice gannet_bias.spice]\"" \
        ".include \"$logic\"" ".param en_vth={$en_vth}"]
    lappend lines {*}$settings ".include \"$body\""
    foreach e $extra { lappend lines ".include \"$e\"" }
    lappend lines .end
    set fh [open [file join $dir deck.sp] w]
    puts $fh [join $lines \n]
    close $fh
    set here [pwd]
    cd $dir
    if {[catch {open |[list ngspice -b deck.sp < /dev/null 2>@1] r} ch]} {
        cd $here
        fail "$title: ngspice did not start: $ch"
    }
    cd $here
    set out [open [file join $dir ngspice.log] w]
    fconfigure $ch -translation binary
    fconfigure $out -translation binary
    lappend ::running $ch
    set ::copied($dir) 0
    chan copy $ch $out -command [list copied $dir]
    return [dict create ch $ch out $out dir $dir title $title t0 [clock milliseconds]]
}

# chan copy's callback: the copy of DIR's output has ended (ERR, if any, is reported by close);
# keeps the time it ended, for the run's wall time
proc copied {dir bytes {err {}}} {
    set ::copied($dir) [clock milliseconds]
}

# Waits for a job of start_deck; fails on a non-zero exit or any error line in the log.
proc finish_deck {job} {
    dict with job {}
    while {$::copied($dir) eq "0"} { vwait ::copied($dir) }
    close $out
    set ::running [lsearch -all -inline -exact -not $::running $ch]
    set rc [catch {close $ch} msg]
    set log [file join $dir ngspice.log]
    set fh [open $log r]
    set text [read $fh]
    close $fh
    set bad [simlog::failures $text]
    if {$rc || [llength $bad]} {
        foreach l [lsort -unique $bad] { puts stderr "  $l" }
        fail "$title: the simulation failed ([expr {$rc ? $msg : {an error in the log}}]; log $log)"
    }
    puts stderr [format "whole.tcl: %s: %.1f s wall" $title [expr {($::copied($dir) - $t0) / 1000.0}]]
}

# CPU seconds of the finished child processes (user + system), from /proc; -1 where unknown
proc child_cpu {} {
    if {[catch {
        set fh [open /proc/self/stat r]
        set f [split [lindex [split [read $fh] )] end]]
        close $fh
        set ticks [expr {[lindex $f 14] + [lindex $f 15]}]
        set hz [exec getconf CLK_TCK]
    }]} { return -1 }
    return [expr {double($ticks) / $hz}]
}

# `name = value` lines that the deck echoes, in the order of NAMES; each must be there once
proc echoed {dir names} {
    set fh [open [file join $dir ngspice.log] r]
    set text [read $fh]
    close $fh
    set out {}
    foreach n $names {
        set hits [regexp -all -inline -line "^$n = (\\S+)\$" $text]
        if {[llength $hits] != 2} { fail "$dir/ngspice.log: [expr {[llength $hits] / 2}] lines '$n = ...', one is needed" }
        lappend out $n [settle::number [lindex $hits 1] "$dir/ngspice.log: $n"]
    }
    return $out
}

proc print_figures {pairs} {
    foreach {n v} $pairs { puts [format "%s = %.6g" $n $v] }
}

# the whole deck's figures, as far as the run went (upto): what it echoes, then whole_post's
proc whole_figures {dir upto} {
    set f [echoed $dir [expr {$upto > 0 ? {t_done_us code kick_pct kick_lsb kick_peak_pct rcal_ohm iq_ua} \
                                         : {t_done_us code kick_pct kick_lsb kick_peak_pct rcal_ohm}}]]
    if {[catch {
        lappend f err_pct [whole::worst_err [file join $dir done.dat]]
        if {$upto > 0} { lappend f sleep_err_pct [whole::worst_err [file join $dir sleep.dat]] }
        if {$upto > 1} { lappend f line_pct [whole::worst_line [file join $dir line.dat]] }
    } msg]} { fail $msg }
    return $f
}

# a corner's figures: at done from the kit-transistor run, the rest from the d_cosim run, the
# quiescent current with the logic's share added (iq_logic_ua, kit less d_cosim at done)
proc corner_figures {kit cosim} {
    set fk [whole_figures $kit 0]
    set fc [whole_figures $cosim 2]
    if {[catch {whole::logic_iq $kit $cosim} dl]} { fail $dl }
    set f $fk
    foreach n {sleep_err_pct line_pct} { lappend f $n [dict get $fc $n] }
    lappend f iq_cosim_ua [dict get $fc iq_ua] iq_logic_ua $dl iq_ua [expr {[dict get $fc iq_ua] + $dl}]
    return $f
}

set usage "usage: tclsh benches/whole.tcl whole|whole_cosim|powerup|brownout|modes|ramp|por|por_state\
    \[--ramp-at CORNER\]"
set ramp_at {}
if {$argc == 3 && [lindex $argv 1] eq "--ramp-at" && [lindex $argv 0] eq "whole"} {
    set ramp_at [lindex $argv 2]
} elseif {$argc != 1} {
    fail $usage
}
set bench [lindex $argv 0]
if {$bench ni {whole whole_cosim powerup brownout modes ramp por por_state}} { fail $usage }
foreach p [dict get {whole {whole_post bridge_post ramp_post} whole_cosim {whole_post}
                     powerup {whole_post} brownout {whole_post} modes {modes_post}
                     ramp {ramp_post} por {whole_post} por_state {whole_post}} $bench] {
    source [need_file [file join $root scripts $p.tcl]]
}
set dir [env_of SIGNOFF_DIR]
set seed [env_of SIGNOFF_SEED 1]
set corner [env_of SIGNOFF_CORNER]
if {![info exists ::env(PDK_ROOT)]} { fail "PDK_ROOT is not set" }
need_file [env_of SIGNOFF_HEADER]
set netlist [need_file [env_of SIGNOFF_NETLIST]]

set kit_logic [need_file [file join $root build sar sar.spice]]
set cosim_logic [need_file [file join $root benches sar_cosim.spice]]
set cosim_check [need_file [file join $root benches sar_cosim_check.sp]]
set body [need_file [file join $root benches [dict get {whole whole whole_cosim whole powerup whole
    brownout whole modes modes ramp ramp por por por_state por} $bench].sp]]

set kit_run [expr {$bench eq "whole" && $seed eq ""}]
set ramp_run [expr {$kit_run && $corner eq $ramp_at}]
set ramp_body [need_file [file join $root benches ramp.sp]]
check_cells $netlist [concat [expr {$kit_run || $bench in {por por_state} ? [list $kit_logic] : {}}] [list $cosim_logic $body] \
    [expr {$ramp_run ? [list $ramp_body] : {}}]]

# benches/whole.sp's settings: how far it runs, its step limit (tmaxs: 100 ns, 20 ns for the
# run with the logic on kit-cell transistors), the supply dip (none: vdip = vdd), and the
# outputs' 20 ns filters of its kick figure (benches/outfilter.inc). The
# brown-out case dips the supply to 0.9 V for 3 us from 1.4 us before the 4th strobe of the run
# without the dip, whose decision (the search's 4th) is then taken below the supply range; its
# sleep entry comes 40 us later, after the restarted search's done. The strobes follow ok, which
# is asynchronous to the clock, so the first run places the dip (design notes 58)
proc whole_settings {upto {vdip vdd} {tdip tref+20u} {tlate 0} {tmaxs 100n}} {
    return [list ".csparam upto=$upto" ".csparam tmaxs=$tmaxs" \
        ".param vdip='$vdip' tdip='$tdip' tlate='$tlate'" \
        ".include \"[file join $::root benches outfilter.inc]\""]
}
set brownout_vdip 0.9
set brownout_lead_us 1.4
set brownout_tlate 40u

# The por benches: their deck alone, the logic on kit-cell transistors in every run (a mismatch
# sample draws the kit cells' transistors too, and their power-up state is what it tests)
if {$bench in {por por_state}} {
    cd $dir
    file delete -force kit
    finish_deck [start_deck $root [file join $dir kit] "$bench, logic on kit-cell transistors" \
        $kit_logic $body [list ".options chgtol=1e-15" ".csparam state=[expr {$bench eq {por_state}}]"]]
    if {$bench eq "por_state"} {
        print_figures [echoed kit {state_misses t_por_us code_5us done_5us cal_en_5us por_n_5us}]
        exit 0
    }
    set f [echoed kit t_done_us]
    if {[file exists [file join kit done.dat]]} {
        lappend f {*}[echoed kit {strobes code}]
        if {[catch {lappend f err_pct [whole::worst_err [file join kit done.dat]]} msg]} { fail $msg }
    } else {
        puts stderr "whole.tcl: por: done did not rise; no figure at done (err_pct, code, strobes)"
    }
    print_figures $f
    exit 0
}

# At a corner the d_cosim deck (and, at the corner --ramp-at names, the 1 ms ramp case through
# d_cosim) run beside the kit-transistor deck, so that the longest runs of the sign-off start
# together; each is its own ngspice process, one thread each. The brown-out bench runs the deck
# without the dip, then the dipped deck, both through d_cosim to done.
cd $dir
file delete -force kit cosim ramp brownout
set c0 [child_cpu]
set t0 [clock milliseconds]
file mkdir cosim
compile_vvp $root [file join $dir cosim]
# the whole deck through d_cosim: to its end at a corner, to its sleep reading in a sample, to
# done for powerup and brownout
switch -- $bench {
    whole { set cosim_upto [expr {$seed ne "" ? 1 : 2}] }
    whole_cosim { set cosim_upto 2 }
    powerup - brownout { set cosim_upto 0 }
    default { set cosim_upto 2 }
}
set settings [expr {$bench in {whole whole_cosim powerup brownout} ? [whole_settings $cosim_upto] : {}}]
set jobs [list [start_deck $root [file join $dir cosim] "$bench, logic through d_cosim" $cosim_logic \
    $body $settings [list $cosim_check] [expr {$bench eq "ramp" ? -1 : {vdd/2}}]]]
if {$ramp_run} {
    file mkdir ramp
    compile_vvp $root [file join $dir ramp]
    lappend jobs [start_deck $root [file join $dir ramp] "ramp, logic through d_cosim" $cosim_logic \
        $ramp_body {} [list $cosim_check] -1]
}
if {$kit_run} {
    # the logic's kit cells need a tight charge tolerance and a 20 ns step limit (benches/whole.sp)
    lappend jobs [start_deck $root [file join $dir kit] "$bench, logic on kit-cell transistors" \
        $kit_logic $body [concat [whole_settings 0 vdd tref+20u 0 20n] [list ".options chgtol=1e-15"]]]
}
foreach j $jobs { finish_deck $j }
if {$bench eq "brownout"} {
    # the dip from brownout_lead_us before the first run's 4th strobe
    set fs [file join cosim state.dat]
    if {[catch {whole::value [whole::read1 $fs] $fs t_strobe4_us} t4]} { fail $t4 }
    set brownout_t0_us [format %.3f [expr {$t4 - $brownout_lead_us}]]
    file mkdir brownout
    compile_vvp $root [file join $dir brownout]
    finish_deck [start_deck $root [file join $dir brownout] "brown-out, logic through d_cosim" \
        $cosim_logic $body [whole_settings 0 $brownout_vdip "tref+${brownout_t0_us}u" $brownout_tlate] \
        [list $cosim_check]]
    lappend jobs brownout
}
puts stderr [format "whole.tcl: %d run(s): %.1f s wall, %.1f s CPU" [llength $jobs] \
    [expr {([clock milliseconds] - $t0) / 1000.0}] [expr {[child_cpu] - $c0}]]

# The brown-out case's figures against the same deck without the dip (whole_post.tcl)
proc brownout_figures {nominal bo} {
    if {[catch {whole::brownout $nominal $bo $::brownout_t0_us} f]} { fail $f }
    return $f
}

switch -- $bench {
    brownout {
        print_figures [brownout_figures cosim brownout]
    }
    whole - whole_cosim - powerup {
        if {$kit_run} {
            print_figures [corner_figures kit cosim]
            if {[catch {print_figures [bridge::figures kit cosim]} msg]} { fail $msg }
        } else {
            print_figures [whole_figures cosim $cosim_upto]
        }
        if {$ramp_run} {
            if {[catch {ramp::figures ramp} f]} { fail $f }
            foreach {n v} $f { print_figures [list ramp_$n $v] }
        }
    }
    modes {
        if {[catch {print_figures [modes::figures [file join cosim modes.dat]]} msg]} { fail $msg }
    }
    ramp {
        if {[catch {print_figures [ramp::figures cosim]} msg]} { fail $msg }
    }
}
exit 0
