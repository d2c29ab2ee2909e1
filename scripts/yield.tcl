# yield.tcl - calibration yield of gannet-bias on its Verilog-A model, over mismatch and
# temperature (make yield).
#
#   tclsh scripts/yield.tcl sigmas SPEC CORNER                prints the sigmas of a sample run
#   tclsh scripts/yield.tcl deck PARAMS SIGMAS SEED N DECK    writes the yield deck
#   tclsh scripts/yield.tcl curve PARAMS DECK                 writes the output-against-code deck
#   tclsh scripts/yield.tcl table LOG ERR MODELDIR OUT        the curve's table, with the transistors' points
#   tclsh scripts/yield.tcl report LOG ERR HIST               prints the yield, writes the histogram
#
# sigmas: SPEC is the spec folder of `signoff sim signoff/gannet.toml match offset --corner
# CORNER --samples N`; each sample's run.log (match/CORNER_sample_K, offset/CORNER_sample_K)
# holds "sink_pct = x", "source_pct = x", "offset_mv = x". Prints offset_mv, sink_pct and
# source_pct: each the sample standard deviation (n - 1) over the samples, with n_match and
# n_offset; fails with fewer than 2 samples or a sample that lacks its figure.
# deck: PARAMS is a model card fitted at a corner (model.params of the model bench: one .model
# line with the corner's temperature t0c and supply vdd0). SIGMAS holds "name = value" lines:
# offset_mv (sigma of the comparator's offset), sink_pct and source_pct (sigma of one output
# over another, %). Each of N draws takes, from one fixed-seed generator (Tcl's rand, seeded
# with SEED; normal values by Box-Muller):
#   T         uniform over -40..85 C
#   vos       normal, sigma offset_mv
#   dm_snkK   normal, sigma sink_pct / sqrt(2) / 100 (one sink against the bank's mean)
#   dm_srcK   normal, sigma source_pct / sqrt(2) / 100
#   dm_cal    normal, sigma source_pct / (2 sqrt(2)) / 100 (the calibration copy: eight cells, as
#             four source units)
# and the deck calibrates the model at T with the search's rule (bit 4 down to 0: set it, keep
# it while the comparator says too much current), then echoes one line a draw:
#   draw K T CODE ERR     ERR = worst output's |I / (VREF / R_cal(T)) - 1| in % (the target is
#                         the copy's current, as in the whole bench)
# curve: the model at the card's corner (its t0c and vdd0), every code 0..31 applied in turn;
# echoes "code K isnk0 I" (A) and "target I" (VREF / R_cal).
# table: reads the curve run's log (LOG, ERR as for report) and the model bench's run folder
# MODELDIR (core.log: isnk0 at codes 0 and 31; search.log: the transistors' calibrated code and
# isnk0 there), and writes OUT: "code model_ua transistor_ua target_ua", transistor_ua "-" where
# no transistor point was simulated. Fails on a missing code, a repeated one, or a missing file.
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
    set s_cal [expr {[dict get $sig source_pct] / (2.0 * sqrt(2.0)) / 100.0}]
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
        set it [expr {$vref / $rc}]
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

# sample standard deviation of the values of NAME in the run.log of each sample folder
proc yield::sample_sigma {dirs name} {
    set xs {}
    foreach d $dirs {
        set text [read_file [file join $d run.log]]
        set hits [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
        if {[llength $hits] != 2} { fail "[file join $d run.log]: [expr {[llength $hits] / 2}] lines '$name = ...', one is needed" }
        lappend xs [number "$name in $d" [lindex $hits 1]]
    }
    set n [llength $xs]
    if {$n < 2} { fail "$n samples of $name, at least 2 are needed" }
    set m [expr {[tcl::mathop::+ {*}$xs] / double($n)}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $m) ** 2}] }
    return [list [expr {sqrt($ss / ($n - 1))}] $n]
}

proc yield::sample_dirs {spec bench corner} {
    set dirs [lsort -dictionary [glob -nocomplain -types d -directory [file join $spec $bench] ${corner}_sample_*]]
    if {![llength $dirs]} { fail "no sample of $bench at $corner in $spec" }
    return $dirs
}

proc yield::sigma_figures {spec corner} {
    set m [sample_dirs $spec match $corner]
    set o [sample_dirs $spec offset $corner]
    lassign [sample_sigma $o offset_mv] so no
    lassign [sample_sigma $m sink_pct] sk nm
    lassign [sample_sigma $m source_pct] sr -
    return [list offset_mv $so sink_pct $sk source_pct $sr n_match $nm n_offset $no]
}

proc yield::curve {params deckfile} {
    lassign [card [read_file $params]] line p
    set vdd [dict get $p vdd0]
    set l [list "* gannet-bias output against code on the model (written by scripts/yield.tcl)" \
        "* card: $params" ".temp [dict get $p t0c]" $line \
        "vsup vdd 0 $vdd" "ven en 0 $vdd" "vce ce 0 0" "vrf vref 0 0.4" \
        "vt0 t0 0 0" "vt1 t1 0 0" "vt2 t2 0 0" "vt3 t3 0 0" "vt4 t4 0 0" \
        "vk0 k0 0 0.6" "vk1 k1 0 0.6" "vk2 k2 0 0.6" "vk3 k3 0 0.6" "vs0 s0 0 0.6" "vs1 s1 0 0.6" \
        "nbias vdd 0 en ce t0 t1 t2 t3 t4 vref vc cmp ok k0 k1 k2 k3 s0 s1 gb" ".control"]
    for {set c 0} {$c < 32} {incr c} {
        for {set b 0} {$b < 5} {incr b} { lappend l "alter vt$b dc = [expr {(($c >> $b) & 1) ? $vdd : 0}]" }
        lappend l op "let a = abs(i(vk0))" "echo \"code $c isnk0 \$&a\""
    }
    set rc [dict get $p rcal]
    lappend l [format "echo \"target %.8g\"" [expr {0.4 / $rc}]] .endc .end
    set fh [open $deckfile w]
    puts $fh [join $l \n]
    close $fh
}

proc yield::curve_points {text} {
    set pts [dict create]
    set target {}
    foreach line [split $text \n] {
        if {[regexp {^\s*code\s} $line]} {
            if {![regexp {^\s*code\s+(\d+)\s+isnk0\s+(\S+)\s*$} $line - c i]} { fail "garbled curve line: '$line'" }
            number "isnk0 at code $c" $i
            if {[dict exists $pts $c]} { fail "code $c appears twice" }
            dict set pts $c $i
        } elseif {[regexp {^\s*target\s} $line]} {
            if {![regexp {^\s*target\s+(\S+)\s*$} $line - target]} { fail "garbled target line: '$line'" }
            number target $target
        }
    }
    for {set c 0} {$c < 32} {incr c} {
        if {![dict exists $pts $c]} { fail "no model point at code $c" }
    }
    if {$target eq {}} { fail "no target line" }
    return [list $pts $target]
}

proc yield::value_of {text name file} {
    set hits [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $hits] != 2} { fail "$file: [expr {[llength $hits] / 2}] lines '$name = ...', one is needed" }
    return [number $name [lindex $hits 1]]
}

proc yield::table {log err modeldir out} {
    set text [read_file $log]
    set bad [concat [simlog::failures $text] [simlog::failures [read_file $err]]]
    if {[llength $bad]} { fail "the curve run failed: [lindex $bad 0]" }
    lassign [curve_points $text] pts target
    set core [file join $modeldir core.log]
    set search [file join $modeldir search.log]
    set ctext [read_file $core]
    set stext [read_file $search]
    set tr [dict create 0 [value_of $ctext isnk0_c0 $core] 31 [value_of $ctext isnk0_c31 $core]]
    set tc [value_of $stext t_code $search]
    if {$tc != int($tc) || $tc < 0 || $tc > 31} { fail "$search: t_code $tc is not a code" }
    dict set tr [expr {int($tc)}] [value_of $stext t_isnk0 $search]
    set fh [open $out w]
    puts $fh "# code model_ua transistor_ua target_ua (model: $log; transistors: $modeldir)"
    for {set c 0} {$c < 32} {incr c} {
        set t [expr {[dict exists $tr $c] ? [format %.6g [expr {1e6 * [dict get $tr $c]}]] : "-"}]
        puts $fh [format "%d %.6g %s %.6g" $c [expr {1e6 * [dict get $pts $c]}] $t [expr {1e6 * $target}]]
    }
    close $fh
}

if {[info exists argv0] && [file tail $argv0] eq "yield.tcl"} {
    set cmd [lindex $argv 0]
    if {[catch {
        switch -- $cmd {
            sigmas {
                if {$argc != 3} { yield::fail "usage: yield.tcl sigmas SPEC CORNER" }
                foreach {n v} [yield::sigma_figures {*}[lrange $argv 1 end]] {
                    puts [format "%s = %.6g" $n $v]
                }
            }
            curve {
                if {$argc != 3} { yield::fail "usage: yield.tcl curve PARAMS DECK" }
                yield::curve {*}[lrange $argv 1 end]
            }
            table {
                if {$argc != 5} { yield::fail "usage: yield.tcl table LOG ERR MODELDIR OUT" }
                yield::table {*}[lrange $argv 1 end]
            }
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
