# yield.tcl - calibration yield of gannet-bias on its Verilog-A model, over mismatch and
# temperature (make yield).
#
#   tclsh scripts/yield.tcl deck PARAMS SIGMAS SEED N DECK    writes the yield deck
#   tclsh scripts/yield.tcl report LOG ERR HIST               prints the yield, writes the histogram
#
# deck: PARAMS is a model card fitted at a corner (model.params of the model bench: one .model
# line with the corner's temperature t0c and supply vdd0). SIGMAS holds "name = value" lines:
# offset_mv (sigma of the comparator's offset), sink_pct and source_pct (sigma of one output
# over another, %). Each of N draws takes, from one fixed-seed generator (Tcl's rand, seeded
# with SEED; normal values by Box-Muller):
#   T         uniform over -40..85 C
#   vos       normal, sigma offset_mv
#   dm_snkK   normal, sigma sink_pct / sqrt(2) / 100 (one sink against the bank's mean)
#   dm_srcK   normal, sigma source_pct / sqrt(2) / 100
#   dm_cal    normal, sigma source_pct / 2 / 100 (the calibration copy: two source units)
# and the deck calibrates the model at T with the search's rule (bit 4 down to 0: set it, keep
# it while the comparator says too much current), then echoes one line a draw:
#   draw K T CODE ERR     ERR = worst output's |I / (VREF / (2 R_cal(T))) - 1| in %
# report: reads those lines from the ngspice log LOG (its standard output; ERR is its standard
# error, and an error line in either fails, scripts/simlog.tcl); prints n, yield_4pct, yield_3pct (in % of the
# draws), worst_pct and the codes' range, and writes HIST (bins of 0.25 % of ERR: lower edge,
# count). Fails on a missing or garbled line, a repeated or missing draw, or no draw at all.

source [file join [file dirname [file normalize [info script]]] simlog.tcl]

namespace eval yield {
    variable outputs {isnk0 isnk1 isnk2 isnk3 isrc0 isrc1}
}

proc yield::fail {msg} { error "yield: $msg" }

proc yield::read_file {path} {
    if {![file readable $path]} { fail "cannot read $path" }
    set fh [open $path r]
    set text [read $fh]
    close $fh
    return $text
}

proc yield::number {what v} {
    if {![string is double -strict $v] || [string match -nocase *n* $v]} { fail "$what is not a number: '$v'" }
    return $v
}

# name = value lines
proc yield::sigmas {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*$} $line] || [regexp {^\s*#} $line]} { continue }
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line - n v]} { fail "unparsed line in the sigmas: '$line'" }
        dict set d $n [number $n $v]
    }
    foreach n {offset_mv sink_pct source_pct} {
        if {![dict exists $d $n]} { fail "no $n in the sigmas" }
        if {[dict get $d $n] < 0} { fail "$n is negative" }
    }
    return $d
}

# the .model line of a card, and its parameters as a dict
proc yield::card {text} {
    set lines [regexp -all -inline -line {^\.model\s+\S+\s+gannet_bias\s.*$} $text]
    if {[llength $lines] != 1} { fail "the card holds [llength $lines] gannet_bias .model lines, one is needed" }
    set line [lindex $lines 0]
    set d [dict create]
    foreach {- n v} [regexp -all -inline {(\w+)=(\S+)} $line] { dict set d $n [number $n $v] }
    foreach n {rcal tc_cal t0c vdd0} {
        if {![dict exists $d $n]} { fail "the card has no $n" }
    }
    return [list $line $d]
}

# normal deviate (Box-Muller on Tcl's seeded rand)
proc yield::normal {} {
    set u1 [expr {rand()}]
    while {$u1 <= 0.0} { set u1 [expr {rand()}] }
    set u2 [expr {rand()}]
    return [expr {sqrt(-2.0 * log($u1)) * cos(2.0 * acos(-1.0) * $u2)}]
}

# the draws: a list of dicts (T, vos, dm_*)
proc yield::draws {sig seed n} {
    if {![string is integer -strict $seed] || $seed <= 0} { fail "the seed must be a positive integer: '$seed'" }
    if {![string is integer -strict $n] || $n <= 0} { fail "the number of draws must be a positive integer: '$n'" }
    expr {srand($seed)}
    set s_os [expr {[dict get $sig offset_mv] * 1e-3}]
    set s_snk [expr {[dict get $sig sink_pct] / sqrt(2.0) / 100.0}]
    set s_src [expr {[dict get $sig source_pct] / sqrt(2.0) / 100.0}]
    set s_cal [expr {[dict get $sig source_pct] / 2.0 / 100.0}]
    set out {}
    for {set k 0} {$k < $n} {incr k} {
        set d [dict create T [expr {-40.0 + 125.0 * rand()}] vos [expr {$s_os * [normal]}]]
        foreach o {snk0 snk1 snk2 snk3} { dict set d dm_$o [expr {$s_snk * [normal]}] }
        foreach o {src0 src1} { dict set d dm_$o [expr {$s_src * [normal]}] }
        dict set d dm_cal [expr {$s_cal * [normal]}]
        lappend out $d
    }
    return $out
}

proc yield::deck {params sigfile seed n deckfile} {
    lassign [card [read_file $params]] line p
    set sig [sigmas [read_file $sigfile]]
    set vdd [dict get $p vdd0]
    set vref 0.4
    set half [expr {$vdd / 2.0}]
    set l [list "* gannet-bias calibration yield on the model (written by scripts/yield.tcl)" \
        "* card: $params; sigmas: $sigfile; seed $seed; $n draws" \
        [string map {".model gb " ".model gb "} $line] \
        "vsup vdd 0 $vdd" "ven en 0 $vdd" "vce ce 0 $vdd" "vrf vref 0 $vref" \
        "vt0 t0 0 0" "vt1 t1 0 0" "vt2 t2 0 0" "vt3 t3 0 0" "vt4 t4 0 0" \
        "vk0 k0 0 0.6" "vk1 k1 0 0.6" "vk2 k2 0 0.6" "vk3 k3 0 0.6" "vs0 s0 0 0.6" "vs1 s1 0 0.6" \
        "nbias vdd 0 en ce t0 t1 t2 t3 t4 vref vc cmp ok k0 k1 k2 k3 s0 s1 gb" \
        ".control"]
    set k 0
    foreach d [draws $sig $seed $n] {
        set T [dict get $d T]
        set rc [expr {[dict get $p rcal] * (1.0 + [dict get $p tc_cal] * ($T - [dict get $p t0c]))}]
        set it [expr {$vref / (2.0 * $rc)}]
        lappend l [format "option temp = %.4f" $T]
        set alters [list [format "vos=%.6g" [dict get $d vos]]]
        foreach o {snk0 snk1 snk2 snk3 src0 src1 cal} { lappend alters [format "dm_%s=%.6g" $o [dict get $d dm_$o]] }
        foreach a $alters { lappend l "alter nbias $a" }
        foreach b {0 1 2 3 4} { lappend l "alter vt$b dc = 0" }
        lappend l "let code = 0"
        foreach b {4 3 2 1 0} {
            lappend l "alter vt$b dc = $vdd" op "if v(cmp) > $half" "let code = code + [expr {1 << $b}]" \
                else "alter vt$b dc = 0" end
        }
        lappend l op "let e = 0"
        foreach node {vk0 vk1 vk2 vk3 vs0 vs1} {
            lappend l [format "let ek = abs(100*(abs(i(%s))/%.8g - 1))" $node $it] "if ek > e" "let e = ek" end
        }
        lappend l [format "echo \"draw %d %.4f \$&code \$&e\"" $k $T]
        incr k
    }
    lappend l .endc .end
    set fh [open $deckfile w]
    puts $fh [join $l \n]
    close $fh
}

# the draw lines of a log: a list of {k T code err}
proc yield::results {text} {
    set out {}
    set seen [dict create]
    foreach line [split $text \n] {
        if {![string match "draw*" [string trimleft $line]]} { continue }
        if {![regexp {^\s*draw\s+(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line - k T c e]} {
            fail "garbled draw line: '$line'"
        }
        number "T of draw $k" $T
        number "code of draw $k" $c
        number "error of draw $k" $e
        if {$c < 0 || $c > 31 || $c != int($c)} { fail "draw $k: code $c is not a code" }
        if {$e < 0} { fail "draw $k: negative error $e" }
        if {[dict exists $seen $k]} { fail "draw $k appears twice" }
        dict set seen $k 1
        lappend out [list $k $T [expr {int($c)}] $e]
    }
    if {![llength $out]} { fail "no draw in the log" }
    for {set k 0} {$k < [llength $out]} {incr k} {
        if {![dict exists $seen $k]} { fail "draw $k is missing" }
    }
    return $out
}

# yield within LIMIT (%): percent of the draws whose worst error is at most LIMIT
proc yield::within {res limit} {
    set ok 0
    foreach r $res { if {[lindex $r 3] <= $limit} { incr ok } }
    return [expr {100.0 * $ok / [llength $res]}]
}

# histogram of the error: bins of WIDTH %, from 0 up to the bin holding the worst draw
proc yield::histogram {res width} {
    set worst 0.0
    foreach r $res { if {[lindex $r 3] > $worst} { set worst [lindex $r 3] } }
    set nb [expr {int(floor($worst / $width)) + 1}]
    set counts [lrepeat $nb 0]
    foreach r $res {
        set b [expr {int(floor([lindex $r 3] / $width))}]
        lset counts $b [expr {[lindex $counts $b] + 1}]
    }
    set out {}
    for {set b 0} {$b < $nb} {incr b} { lappend out [expr {$b * $width}] [lindex $counts $b] }
    return $out
}

proc yield::report {log err hist} {
    set text [read_file $log]
    set bad [concat [simlog::failures $text] [simlog::failures [read_file $err]]]
    if {[llength $bad]} { fail "the yield run failed: [lindex $bad 0]" }
    set res [results $text]
    set worst 0.0
    set cmin 31
    set cmax 0
    foreach r $res {
        lassign $r - - c e
        if {$e > $worst} { set worst $e }
        if {$c < $cmin} { set cmin $c }
        if {$c > $cmax} { set cmax $c }
    }
    set fh [open $hist w]
    puts $fh "# err_pct_lower count (bins of 0.25 %; [llength $res] draws; from $log)"
    foreach {lo n} [histogram $res 0.25] { puts $fh [format "%.2f %d" $lo $n] }
    close $fh
    return [list n [llength $res] yield_4pct [within $res 4.0] yield_3pct [within $res 3.0] \
        worst_pct $worst code_min $cmin code_max $cmax]
}

if {[info exists argv0] && [file tail $argv0] eq "yield.tcl"} {
    set cmd [lindex $argv 0]
    if {[catch {
        switch -- $cmd {
            deck {
                if {$argc != 6} { yield::fail "usage: yield.tcl deck PARAMS SIGMAS SEED N DECK" }
                yield::deck {*}[lrange $argv 1 end]
            }
            report {
                if {$argc != 4} { yield::fail "usage: yield.tcl report LOG ERR HIST" }
                foreach {n v} [yield::report {*}[lrange $argv 1 end]] {
                    puts [format "%s = %.6g" $n $v]
                }
            }
            default { yield::fail "usage: yield.tcl deck|report ..." }
        }
    } msg]} {
        puts stderr $msg
        exit 1
    }
}
