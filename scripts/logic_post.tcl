# logic_post.tcl - the judgement of the logic bench (benches/logic.tcl): the code that the
# model's own equations give for a search, and each case of the d_cosim run, read from the trace
# that its deck writes.
#
# Source it (source scripts/logic_post.tcl). Every proc raises a Tcl error, naming what is
# missing or wrong, when a measurement can't be made (a missing or garbled trace, a column it
# needs, a time outside the run, a card without a parameter); a case that is measured and wrong
# is a MISS, never an error.
#
# The trace is an ngspice wrdata file (wr_singlescale, wr_vecnames; scripts/settle.tcl reads it)
# with the columns v(clk) v(en) v(ok) v(ovr_en) v(code0) .. v(code4) v(done) v(cal_en) v(unk):
# the bench's clock and enable, the model's ok, the override, and the logic's outputs after the
# dac bridge. A level below 30% of the supply is 0, above 70% is 1, and between is x (the bridge
# shows an unknown logic value at half the supply), which matches neither 0 nor 1.

source [file join [file dirname [file normalize [info script]]] settle.tcl]

namespace eval logic {
    variable columns {v(clk) v(en) v(ok) v(ovr_en) v(code0) v(code1) v(code2) v(code3) v(code4)
                      v(done) v(cal_en) v(unk)}
    variable card_params {nlnk r0 tc_core rcal tc_cal m_cal kline vdd0 t0c}
    # rising clock edges from ok to done (rtl/sar.sv, its header): 2 to synchronise ok, 4 of
    # settling at code 16, 5 bits of 4, 8 for the outputs; done rises at the 34th
    variable edges_to_done 34
    # a crossing this close to a code boundary (in LSB) accepts either neighbour
    variable guard_lsb 0.1
}

# ---- the model's own equation ----

# The code 1..31 count below the crossing c*: the search keeps a bit while V(vc) > VREF, and
# V(vc) falls as the code rises, so it ends at the number of codes 1..31 with c < c* (code 0 is
# never tried; it is what is left when every bit is cleared).
proc logic::code_below {cstar} {
    if {$cstar <= 1.0} { return 0 }
    if {$cstar > 31.0} { return 31 }
    return [expr {int(ceil($cstar)) - 1}]
}

# The code that the search finds on the model's equations (the model's header, (1) to (4)),
# with its core current scaled by FACTOR, VREF in volts, the supply VDD and the temperature TEMP
# in C. CARD is a dict of the card's nlnk r0 tc_core rcal tc_cal m_cal kline vdd0 t0c, with
# vos = 0:
#   V(vc)(c) = A / (0.75 + c / 62),
#   A = FACTOR nlnk U_T m_cal (1 + kline (VDD - vdd0)) rcal (1 + tc_cal dT) / (r0 (1 + tc_core dT))
#   V(vc)(c) > VREF  <=>  c < c* = 62 (A / VREF - 0.75)
# Returns {cstar C* code N accept {codes}}: accept holds the codes found at c* - 0.1 and
# c* + 0.1 LSB, so a crossing within 0.1 LSB of a code boundary, where the model's 0.1 mV
# comparator step and the simulator's tolerances decide, accepts either neighbour. VREF <= 0
# (absent): V(vc) > VREF at every trial, code 31 (c* Inf).
proc logic::expected_code {card factor vref vdd temp} {
    variable card_params
    variable guard_lsb
    foreach p $card_params {
        if {![dict exists $card $p]} { error "model card: no $p" }
        set v [dict get $card $p]
        if {![string is double -strict $v]} { error "model card: $p = '$v' is not a number" }
        set $p [expr {double($v)}]
    }
    foreach p {nlnk r0 rcal m_cal} {
        if {[set $p] <= 0} { error "model card: $p = [set $p] is not positive" }
    }
    foreach {n v} [list factor $factor vref $vref vdd $vdd temp $temp] {
        if {![string is double -strict $v]} { error "$n '$v' is not a number" }
    }
    if {$factor <= 0} { error "factor $factor is not positive" }
    if {$vref <= 0} {
        return [dict create cstar Inf code 31 accept {31}]
    }
    set dT [expr {$temp - $t0c}]
    # U_T = k T / q (CODATA 2018)
    set ut [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
    set a [expr {$factor * $nlnk * $ut * $m_cal * (1.0 + $kline * ($vdd - $vdd0)) \
                 * $rcal * (1.0 + $tc_cal * $dT) / ($r0 * (1.0 + $tc_core * $dT))}]
    set cstar [expr {62.0 * ($a / $vref - 0.75)}]
    set code [code_below $cstar]
    set accept [lsort -integer -unique [list [code_below [expr {$cstar - $guard_lsb}]] \
                                            [code_below [expr {$cstar + $guard_lsb}]]]]
    return [dict create cstar $cstar code $code accept $accept]
}

# ---- the trace ----

# Reads the deck's trace; error on a missing or garbled file or a missing column.
proc logic::load_trace {file vdd} {
    variable columns
    if {![string is double -strict $vdd] || $vdd < 0.5 || $vdd > 2.0} {
        error "supply '$vdd' is not a number within 0.5..2 V"
    }
    set tr [settle::read_trace $file]
    set out [dict create file $file vdd [expr {double($vdd)}] time [settle::scale $tr]]
    foreach c $columns { dict set out col $c [settle::column $tr $c] }
    return $out
}

# The value of NAME (a column, e.g. v(done)) at time T, linear between the rows around it;
# error outside the run.
proc logic::value {tr name t} {
    set time [dict get $tr time]
    set v [dict get $tr col $name]
    if {$t < [lindex $time 0] || $t > [lindex $time end]} {
        error [format "%s: %s at %.4g us is outside the run (%.4g to %.4g us)" [dict get $tr file] \
            $name [expr {$t * 1e6}] [expr {[lindex $time 0] * 1e6}] [expr {[lindex $time end] * 1e6}]]
    }
    set i [lsearch -sorted -real -bisect $time $t]
    if {$i == [llength $time] - 1} { return [lindex $v end] }
    set t0 [lindex $time $i]
    set t1 [lindex $time $i+1]
    set v0 [lindex $v $i]
    return [expr {$v0 + ([lindex $v $i+1] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# 0, 1 or x from a level in volts
proc logic::bit {tr v} {
    set vs [dict get $tr vdd]
    if {$v < 0.3 * $vs} { return 0 }
    if {$v > 0.7 * $vs} { return 1 }
    return x
}

# The logic level of NAME (done, cal_en, ok, ...) at time T: 0, 1 or x
proc logic::level {tr name t} {
    return [bit $tr [value $tr v($name) $t]]
}

# The code at time T, 0..31, or x when a bit is not a logic level
proc logic::code {tr t} {
    set c 0
    for {set i 0} {$i < 5} {incr i} {
        set b [level $tr code$i $t]
        if {$b eq "x"} { return x }
        incr c [expr {$b << $i}]
    }
    return $c
}

# Times of the upward crossings of half the supply by NAME within (T0, T1], linear between
# rows; at most MAX of them (0: all).
proc logic::rises {tr name t0 t1 {max 0}} {
    set time [dict get $tr time]
    set v [dict get $tr col v($name)]
    set half [expr {0.5 * [dict get $tr vdd]}]
    set i [lsearch -sorted -real -bisect $time $t0]
    if {$i < 0} { set i 0 }
    set n [llength $time]
    set out {}
    for {} {$i < $n - 1} {incr i} {
        set ta [lindex $time $i]
        if {$ta > $t1} { break }
        set va [lindex $v $i]
        set vb [lindex $v $i+1]
        if {$va < $half && $vb >= $half} {
            set tb [lindex $time $i+1]
            set tx [expr {$ta + ($half - $va) * ($tb - $ta) / ($vb - $va)}]
            if {$tx > $t0 && $tx <= $t1} {
                lappend out $tx
                if {$max > 0 && [llength $out] >= $max} { break }
            }
        }
    }
    return $out
}

# The levels of NAMES (code counts as one) at time T, as a dict
proc logic::levels {tr names t} {
    set out {}
    foreach n $names {
        dict set out $n [expr {$n eq "code" ? [code $tr $t] : [level $tr $n $t]}]
    }
    return $out
}

# The first row within (T0, T1] at which NAMES differ from their levels at T0: {time levels},
# or {} when they hold
proc logic::first_change {tr names t0 t1} {
    set ref [levels $tr $names $t0]
    set time [dict get $tr time]
    set i [expr {[lsearch -sorted -real -bisect $time $t0] + 1}]
    set n [llength $time]
    for {} {$i < $n} {incr i} {
        set t [lindex $time $i]
        if {$t > $t1} { break }
        set now [levels $tr $names $t]
        if {$now ne $ref} { return [list $t $now] }
    }
    return {}
}

proc logic::us {t} { return [format %.2f [expr {$t * 1e6}]] }

proc logic::show {d} {
    set out {}
    dict for {k v} $d { lappend out "$k $v" }
    return [join $out {, }]
}

# ---- the checks; each returns {ok text}, ok 1 or 0 ----

# A calibration from en rising: FROM lies before it (en low: code 16, done 0), MID in the
# search (done 0, cal_en 1), READ after done (code in ACCEPT, done 1, cal_en 0); ok rises after
# FROM, done rises once after ok, at the 34th rising clock edge after ok.
proc logic::check_calib {tr from mid read accept {model {}}} {
    variable edges_to_done
    set ok 1
    set txt {}
    set pre [levels $tr {code done} $from]
    if {$pre ne {code 16 done 0}} {
        set ok 0
        lappend txt "before en: [show $pre] (16, 0 expected)"
    } else {
        lappend txt "before en: code 16, done 0"
    }
    set tok [lindex [rises $tr ok $from $read 1] 0]
    if {$tok eq ""} {
        return [list 0 [join [concat $txt [list "ok never rose"]] {; }]]
    }
    set code [code $tr $read]
    set want [expr {[llength $accept] == 1 ? $accept : [join $accept " or "]}]
    if {$code ni $accept} { set ok 0 }
    lappend txt "code $code ($want expected$model)"
    set tdone [lindex [rises $tr done $tok $read 1] 0]
    if {$tdone eq ""} {
        set ok 0
        lappend txt "done never rose"
    } else {
        set n [llength [rises $tr clk $tok $tdone]]
        if {$n != $edges_to_done} { set ok 0 }
        lappend txt "done [us [expr {$tdone - $tok}]] us after ok, at clock edge $n ($edges_to_done expected)"
    }
    set m [levels $tr {done cal_en} $mid]
    set r [levels $tr {done cal_en} $read]
    set good [expr {$m eq {done 0 cal_en 1} && $r eq {done 1 cal_en 0}}]
    if {!$good} { set ok 0 }
    lappend txt "searching [show $m], after [show $r][expr {$good ? {} : { (done 0, cal_en 1 then done 1, cal_en 0 expected)}}]"
    return [list $ok [join $txt {; }]]
}

# The levels at time T against WANT, a dict of some of code, done, cal_en
proc logic::check_levels {tr t want {what {}}} {
    set seen [levels $tr [dict keys $want] $t]
    set ok [expr {$seen eq $want}]
    set txt "[expr {$what eq {} ? {} : "$what: "}][show $seen] at [us $t] us"
    if {!$ok} { append txt " ([show $want] expected)" }
    return [list $ok $txt]
}

# NAMES hold their levels through [T0, T1]; with WANT (a dict) they must also be those levels
proc logic::check_held {tr t0 t1 names {want {}} {what {}}} {
    set ref [levels $tr $names $t0]
    set head [expr {$what eq {} ? {} : "$what: "}]
    set ok 1
    set txt "$head[show $ref] from [us $t0] us"
    if {$want ne {} && $ref ne $want} {
        set ok 0
        append txt " ([show $want] expected)"
    }
    set ch [first_change $tr $names $t0 $t1]
    if {$ch ne {}} {
        return [list 0 "$txt, changed to [show [lindex $ch 1]] at [us [lindex $ch 0]] us\
            (held to [us $t1] us expected)"]
    }
    return [list $ok "$txt, held to [us $t1] us"]
}

# The code at TB equals the code at TA
proc logic::check_same {tr ta tb} {
    set a [code $tr $ta]
    set b [code $tr $tb]
    return [list [expr {$a ne "x" && $a eq $b}] "code $b at [us $tb] us, $a at [us $ta] us (equal expected)"]
}

# NAME stays below half the supply through [T0, T1] (the wrapper's unknown flag)
proc logic::check_never {tr name t0 t1} {
    set r [lindex [rises $tr $name $t0 $t1 1] 0]
    set v0 [value $tr v($name) $t0]
    if {$v0 >= 0.5 * [dict get $tr vdd]} {
        return [list 0 "$name high at [us $t0] us"]
    }
    if {$r ne ""} {
        return [list 0 "$name rose at [us $r] us"]
    }
    return [list 1 "$name low from [us $t0] to [us $t1] us"]
}

# ---- cases ----

# One case: NAME and a list of checks, each {kind args...} with kind calib, levels, held, same
# or never. Returns {ok line}.
proc logic::judge_case {tr name checks} {
    if {![llength $checks]} { error "case $name has no check" }
    set ok 1
    set txt {}
    foreach c $checks {
        set kind [lindex $c 0]
        if {$kind ni {calib levels held same never}} { error "case $name: unknown check '$kind'" }
        lassign [check_$kind $tr {*}[lrange $c 1 end]] k t
        set ok [expr {$ok && $k}]
        lappend txt $t
    }
    return [list $ok "$name: [expr {$ok ? {pass} : {MISS}}]: [join $txt {; }]"]
}

# Every case of CASES ({name checks name checks ...}): {lines failures}
proc logic::judge {tr cases} {
    set lines {}
    set failures 0
    foreach {name checks} $cases {
        lassign [judge_case $tr $name $checks] ok line
        if {!$ok} { incr failures }
        lappend lines $line
    }
    return [list $lines $failures]
}
