# curves.tcl - the datasheet's curves: reads one run's files, writes the table that gnuplot plots
# and prints the curve's figures.
#
#   tclsh scripts/curves.tcl powerup    DIR TABLE   DIR/wave.dat, DIR/wave_ref.dat (benches/whole.sp)
#   tclsh scripts/curves.tcl supply     DIR TABLE   DIR/supply.dat (benches/supply.sp)
#   tclsh scripts/curves.tcl drift      DIR TABLE   DIR/drift.dat (benches/drift.sp)
#   tclsh scripts/curves.tcl compliance DIR TABLE   DIR/compliance.dat, compliance_ref.dat
#   tclsh scripts/curves.tcl startup    DIR TABLE   DIR/startup.dat, DIR/ref.dat (benches/startup.sp)
#
# Each input is an ngspice wrdata file (wr_singlescale, wr_vecnames; scripts/settle.tcl reads it).
# Prints `name = number` lines and exits 0; the table is written only then. On any failure (a
# missing file or column, a garbled number, an edge or a point that is not there, a current that
# is not positive) prints a message on stderr, nothing on stdout, writes no table and exits 1.
#
# Figures (times in us from the supply passing 1.08 V, t_ref; currents in uA; changes in %):
#   powerup     t_en_us, t_ok_us, t_strobe1_us, strobes (rising edges of strobe before done),
#               t_calen_fall_us (cal_en's last fall before done), t_done_us, code (0.1 us after
#               done), vref_window_us (en rising to done: VREF must be valid throughout),
#               t_sleep_us (VREF starts to fall), t_clk_last_us (the last rising clock edge).
#               Logic levels are read at half the corner's supply.
#               Also writes TABLE.marks (time, key and label of the edges of en, ok, the first
#               strobe, cal_en and done, and of the bench's sleep entry) and TABLE.codes (each
#               value of the code that holds at least 1 us, and when it starts).
#   supply      pct_<output>: for each output the signed 100 (I(V)/I(V_lowest) - 1) of largest
#               magnitude over the supplies; supply_pct, the largest magnitude of them.
#   drift       i27_ua (isrc0 at 27 C), pct_isrc0 and pct_isnk0 (100 max |I(T)/I(27 C) - 1|),
#               drift27_pct (the larger), span_pct (100 (I(T_last)/I(T_first) - 1) of isrc0, signed),
#               rtc_ppm (the rhigh unit's mean slope from the lowest to the highest temperature
#               over its 27 C value) and tr_dev_pct: 100 max |I/I_TR - 1| of isrc0, where
#               I_TR(T) = I(27 C) (T/T27) (R(27 C)/R(T)), T in kelvin: how far the output departs
#               from following T/R(T).
#   compliance  pct_isnk<k>: for each sink the signed 100 (I/I(0.6 V) - 1) of largest magnitude
#               over the ramp, dev_pct the largest magnitude, v_ramp_lo and v_ramp_hi (the
#               ramp's ends), v2_lo and v2_hi (the voltages, within the ramp, down and up to
#               which every sink stays within 2% of its 0.6 V value without leaving it). The
#               ramp's rows are those after its start time and up to its end: the row at the
#               start holds the value at rest, without the C dV/dt that every ramp row carries,
#               as in the bench's own figure.
#   startup     t95_us (settle::t95: the last entry into +-5% of the reference), ifinal_ua, tref_us.

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval curves {}

# a trace read with settle::read_trace (its errors name the file)
proc curves::read {file} {
    return [settle::read_trace $file]
}

proc curves::col {trace file name} {
    if {[catch {settle::column $trace $name} c]} { error "$file: $c" }
    return $c
}

# one value of a one-row file
proc curves::one {file name} {
    set tr [read $file]
    set n [llength [settle::scale $tr]]
    if {$n != 1} { error "$file: $n rows, one is needed" }
    return [lindex [col $tr $file $name] 0]
}

# Times where VALUES cross LEVEL upwards (dir 1) or downwards (dir -1), interpolated linearly
# between the samples on either side; a sample exactly at the level counts as across.
proc curves::crossings {times values level dir} {
    set out {}
    set t0 {}
    set v0 {}
    foreach t $times v $values {
        if {$t0 ne {}} {
            if {($dir > 0 && $v0 < $level && $v >= $level)
                    || ($dir < 0 && $v0 > $level && $v <= $level)} {
                lappend out [expr {$t0 + ($level - $v0) * ($t - $t0) / double($v - $v0)}]
            }
        }
        set t0 $t
        set v0 $v
    }
    return $out
}

# the first crossing, or an error naming WHAT
proc curves::first {times values level dir what} {
    set c [crossings $times $values $level $dir]
    if {[llength $c] == 0} {
        error "no [expr {$dir > 0 ? {rising} : {falling}}] edge of $what"
    }
    return [lindex $c 0]
}

# the value of a column at time T, interpolated linearly; T must lie within the trace
proc curves::at {times values t} {
    set t0 {}
    foreach x $times v $values {
        if {$x == $t} { return $v }
        if {$t0 ne {} && $t0 < $t && $t < $x} {
            return [expr {$v0 + ($v - $v0) * ($t - $t0) / double($x - $t0)}]
        }
        set t0 $x
        set v0 $v
    }
    error [format "time %.6g s lies outside the trace" $t]
}

proc curves::write_table {file header rows} {
    set fh [open $file w]
    puts $fh "# $header"
    foreach r $rows {
        puts $fh [join [lmap x $r {format %.6g $x}] " "]
    }
    close $fh
}

# ---------------------------------------------------------------- power-up
proc curves::powerup {dir table} {
    set wf [file join $dir wave.dat]
    set rf [file join $dir wave_ref.dat]
    set tref [one $rf tref]
    set tsleep [one $rf tsleep]
    set vs [one $rf vsupply]
    if {$vs <= 0} { error "$rf: vsupply $vs is not positive" }
    set tr [read $wf]
    set t [settle::scale $tr]
    set sig {}
    foreach {key name} {vdd v(vdd) en v(en) vref v(vref) ok v(xdut.ok) clk v(clk)
                        strobe v(xdut.strobe) c0 v(code0) c1 v(code1) c2 v(code2) c3 v(code3)
                        c4 v(code4) done v(done) cal_en v(xdut.cal_en)} {
        dict set sig $key [col $tr $wf $name]
    }
    set th [expr {$vs / 2.0}]
    set g [lmap k {en ok strobe done cal_en clk} {dict get $sig $k}]
    lassign $g en ok strobe done cal_en clk
    set t_en [first $t $en $th 1 "$wf: en"]
    set t_ok [first $t $ok $th 1 "$wf: ok"]
    set t_done [first $t $done $th 1 "$wf: done"]
    if {$t_done <= $t_en} { error "$wf: done rises before en" }
    set strobes [lmap x [crossings $t $strobe $th 1] {expr {$x < $t_done ? $x : [continue]}}]
    if {[llength $strobes] == 0} { error "$wf: no rising edge of strobe before done" }
    set falls [lmap x [crossings $t $cal_en $th -1] {expr {$x < $t_done ? $x : [continue]}}]
    if {[llength $falls] == 0} { error "$wf: no falling edge of cal_en before done" }
    set t_cal [lindex $falls end]
    set clks [crossings $t $clk $th 1]
    if {[llength $clks] == 0} { error "$wf: no rising edge of clk" }
    set t_read [expr {$t_done + 0.1e-6}]
    set code 0
    foreach b {0 1 2 3 4} {
        if {[at $t [dict get $sig c$b] $t_read] > $th} { incr code [expr {1 << $b}] }
    }
    set us [list t_en_us $t_en t_ok_us $t_ok t_strobe1_us [lindex $strobes 0]]
    set figs {}
    foreach {n x} $us { lappend figs $n [expr {($x - $tref) * 1e6}] }
    lappend figs strobes [llength $strobes]
    lappend figs t_calen_fall_us [expr {($t_cal - $tref) * 1e6}]
    lappend figs t_done_us [expr {($t_done - $tref) * 1e6}]
    lappend figs code $code
    lappend figs vref_window_us [expr {($t_done - $t_en) * 1e6}]
    lappend figs t_sleep_us [expr {($tsleep - $tref) * 1e6}]
    lappend figs t_clk_last_us [expr {([lindex $clks end] - $tref) * 1e6}]

    # the table: time from t_ref in us, the analog lanes in volts, logic lanes 0/1, the code
    set rows {}
    set codes {}
    set last {}
    set since {}
    set i 0
    foreach x $t {
        set r [list [expr {($x - $tref) * 1e6}]]
        foreach k {vdd en vref} { lappend r [lindex [dict get $sig $k] $i] }
        foreach k {ok clk strobe cal_en done} {
            lappend r [expr {[lindex [dict get $sig $k] $i] > $th}]
        }
        set c 0
        foreach b {0 1 2 3 4} {
            if {[lindex [dict get $sig c$b] $i] > $th} { incr c [expr {1 << $b}] }
        }
        lappend r $c
        lappend rows $r
        if {$c ne $last} {
            set last $c
            set since $x
        } elseif {$since ne {} && $x - $since >= 1e-6} {
            if {[llength $codes] == 0 || [lindex $codes end] != $c} {
                lappend codes [expr {($since - $tref) * 1e6}] $c
            }
            set since {}
        }
        incr i
    }
    set marks [list $t_en en "en rises" $t_ok ok "ok rises" [lindex $strobes 0] strobe1 \
        "first strobe" $t_cal calen "cal_en falls" $t_done done "done" \
        $tsleep sleep "VREF falls (bench)"]
    write_table $table "t_us vdd en vref ok clk strobe cal_en done code (t from the supply passing 1.08 V)" $rows
    set fh [open $table.marks w]
    puts $fh "# t_us key label"
    foreach {x k n} $marks { puts $fh [format "%.6g %s \"%s\"" [expr {($x - $tref) * 1e6}] $k $n] }
    close $fh
    set fh [open $table.codes w]
    puts $fh "# t_us code (each value that holds at least 1 us, from its start)"
    foreach {x c} $codes { puts $fh [format "%.6g %d" $x $c] }
    close $fh
    return $figs
}

# ---------------------------------------------------------------- supply
proc curves::supply {dir table} {
    set f [file join $dir supply.dat]
    set tr [read $f]
    set v [settle::scale $tr]
    if {[llength $v] < 2} { error "$f: [llength $v] supply, two or more are needed" }
    set outs {isnk0 isnk1 isnk2 isnk3 isrc0 isrc1}
    set figs {}
    set worsts {}
    foreach o $outs {
        set c [col $tr $f $o]
        set i0 [lindex $c 0]
        if {$i0 <= 0} { error "$f: $o = $i0 at [lindex $v 0] V is not positive" }
        set pct [lmap x $c {settle::err_pct $x $i0}]
        dict set cols $o $c
        dict set pcts $o $pct
        set w [settle::worst $pct]
        lappend figs pct_$o $w
        lappend worsts [expr {abs($w)}]
    }
    lappend figs supply_pct [lindex [lsort -real $worsts] end]
    set rows {}
    set i 0
    foreach x $v {
        set r [list $x]
        foreach o $outs { lappend r [expr {[lindex [dict get $cols $o] $i] * 1e6}] }
        foreach o $outs { lappend r [lindex [dict get $pcts $o] $i] }
        lappend rows $r
        incr i
    }
    write_table $table "vdd_v [join [lmap o $outs {expr {"${o}_ua"}}]] [join [lmap o $outs {expr {"${o}_pct"}}]] (pct: against the lowest supply)" $rows
    return $figs
}

# ---------------------------------------------------------------- drift
proc curves::drift {dir table} {
    set f [file join $dir drift.dat]
    set tr [read $f]
    set temps [settle::scale $tr]
    set isrc [col $tr $f isrc0]
    set isnk [col $tr $f isnk0]
    set ru [col $tr $f runit]
    # the temperature is read back from the run: the row within 0.01 C of 27 C
    set k -1
    set i 0
    foreach x $temps {
        if {abs($x - 27) < 0.01} { set k $i }
        incr i
    }
    if {$k < 0} { error "$f: no row at 27 C (temperatures: $temps)" }
    set figs {}
    foreach name {isrc0 isnk0} c [list $isrc $isnk] {
        foreach x $c {
            if {$x <= 0} { error "$f: $name = $x is not positive" }
        }
    }
    foreach x $ru {
        if {$x <= 0} { error "$f: runit = $x is not positive" }
    }
    set i27 [lindex $isrc $k]
    set k27 [lindex $isnk $k]
    set r27 [lindex $ru $k]
    set T27 [expr {[lindex $temps $k] + 273.15}]
    lappend figs i27_ua [expr {$i27 * 1e6}]
    set ps [lmap x $isrc {settle::err_pct $x $i27}]
    set pk [lmap x $isnk {settle::err_pct $x $k27}]
    set ws [expr {abs([settle::worst $ps])}]
    set wk [expr {abs([settle::worst $pk])}]
    lappend figs pct_isrc0 $ws pct_isnk0 $wk drift27_pct [expr {max($ws, $wk)}]
    lappend figs span_pct [settle::err_pct [lindex $isrc end] [lindex $isrc 0]]
    set trange [expr {[lindex $temps end] - [lindex $temps 0]}]
    lappend figs rtc_ppm [expr {1e6 * ([lindex $ru end] - [lindex $ru 0]) / ($r27 * $trange)}]
    set rows {}
    set devs {}
    foreach x $temps a $isrc b $isnk r $ru pa $ps pb $pk {
        set itr [expr {$i27 * (($x + 273.15) / $T27) * ($r27 / $r)}]
        lappend devs [settle::err_pct $a $itr]
        lappend rows [list $x [expr {$a * 1e6}] [expr {$b * 1e6}] $pa $pb [expr {$itr * 1e6}] [expr {$r / 1e3}]]
    }
    lappend figs tr_dev_pct [expr {abs([settle::worst $devs])}]
    write_table $table "temp_c isrc0_ua isnk0_ua isrc0_pct isnk0_pct itr_ua runit_kohm (pct: against 27 C; itr: I(27 C) (T/T27) (R27/R))" $rows
    return $figs
}

# ---------------------------------------------------------------- compliance
proc curves::compliance {dir table} {
    set f [file join $dir compliance.dat]
    set rf [file join $dir compliance_ref.dat]
    set t0 [one $rf t_ramp0]
    set t1 [one $rf t_ramp1]
    if {$t1 <= $t0} { error "$rf: the ramp ends ($t1 s) before it starts ($t0 s)" }
    set tr [read $f]
    set t [settle::scale $tr]
    set vk [col $tr $f v(k0)]
    set sinks {isnk0 isnk1 isnk2 isnk3}
    foreach s $sinks { dict set all $s [col $tr $f $s] }
    # the ramp's rows, in order of rising voltage
    set idx {}
    set i 0
    foreach x $t {
        if {$x > $t0 && $x <= $t1} { lappend idx $i }
        incr i
    }
    if {[llength $idx] < 2} { error "$f: [llength $idx] rows within the ramp ($t0 to $t1 s), two or more are needed" }
    set vs [lmap i $idx {lindex $vk $i}]
    set prev {}
    foreach v $vs {
        if {$prev ne {} && $v <= $prev} { error "$f: v(k0) does not rise along the ramp ($prev then $v V)" }
        set prev $v
    }
    if {[lindex $vs 0] > 0.6 || [lindex $vs end] < 0.6} {
        error "$f: the ramp ([lindex $vs 0] to [lindex $vs end] V) does not pass 0.6 V"
    }
    set figs {}
    set worsts {}
    set ok {}
    foreach s $sinks {
        set c [lmap i $idx {lindex [dict get $all $s] $i}]
        set i06 [at $vs $c 0.6]
        if {$i06 <= 0} { error "$f: $s = $i06 A at 0.6 V is not positive" }
        set p [lmap x $c {settle::err_pct $x $i06}]
        dict set pct $s $p
        dict set cur $s $c
        set w [settle::worst $p]
        lappend figs pct_$s $w
        lappend worsts [expr {abs($w)}]
    }
    lappend figs dev_pct [lindex [lsort -real $worsts] end]
    # within 2% of the 0.6 V value on every sink: the run of such rows around 0.6 V
    set n [llength $vs]
    set inb {}
    for {set i 0} {$i < $n} {incr i} {
        set in 1
        foreach s $sinks {
            if {abs([lindex [dict get $pct $s] $i]) > 2.0} { set in 0 }
        }
        lappend inb $in
    }
    set mid 0
    while {$mid < $n - 1 && [lindex $vs [expr {$mid + 1}]] <= 0.6} { incr mid }
    set lo $mid
    while {$lo > 0 && [lindex $inb [expr {$lo - 1}]]} { incr lo -1 }
    set hi $mid
    while {$hi < $n - 1 && [lindex $inb [expr {$hi + 1}]]} { incr hi }
    lappend figs v_ramp_lo [lindex $vs 0] v_ramp_hi [lindex $vs end]
    lappend figs v2_lo [lindex $vs $lo] v2_hi [lindex $vs $hi]
    set rows {}
    for {set i 0} {$i < $n} {incr i} {
        set r [list [lindex $vs $i]]
        foreach s $sinks { lappend r [expr {[lindex [dict get $cur $s] $i] * 1e6}] }
        foreach s $sinks { lappend r [lindex [dict get $pct $s] $i] }
        lappend rows $r
    }
    write_table $table "v_sink isnk0_ua isnk1_ua isnk2_ua isnk3_ua isnk0_pct isnk1_pct isnk2_pct isnk3_pct (pct: against 0.6 V)" $rows
    return $figs
}

# ---------------------------------------------------------------- start-up
proc curves::startup {dir table} {
    set f [file join $dir startup.dat]
    set rf [file join $dir ref.dat]
    set tref [one $rf tref]
    set ifinal [one $rf ifinal]
    set tr [read $f]
    set scl [lindex [dict get $tr names] 0]
    if {![string equal -nocase $scl time]} { error "$f: scale column is '$scl', not time" }
    set t [settle::scale $tr]
    set ia [col $tr $f ia]
    set t95 [settle::t95 $t $ia $tref $ifinal]
    set rows {}
    foreach x $t v $ia {
        lappend rows [list [expr {($x - $tref) * 1e6}] [expr {$v * 1e6}] [expr {$v / $ifinal}]]
    }
    write_table $table "t_us ia_ua ia_rel (t from the supply passing 1.08 V; rel: over the started copy's final current)" $rows
    return [list t95_us [expr {$t95 * 1e6}] ifinal_ua [expr {$ifinal * 1e6}] tref_us [expr {$tref * 1e6}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set kinds {powerup supply drift compliance startup}
    if {$argc != 3 || [lindex $argv 0] ni $kinds} {
        puts stderr "curves: usage: tclsh curves.tcl [join $kinds |] DIR TABLE"
        exit 1
    }
    lassign $argv kind dir table
    if {[catch {curves::$kind $dir $table} figs]} {
        puts stderr "curves: $kind: $figs"
        foreach x [list $table $table.marks $table.codes] { file delete -force $x }
        exit 1
    }
    foreach {n v} $figs { puts [format "%s = %.6g" $n $v] }
    exit 0
}
