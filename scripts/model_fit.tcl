# model_fit.tcl - the model's parameters from the block benches' figures, and its agreement with
# the transistors (benches/model.tcl runs the benches; make yield reads the fitted parameters).
#
#   source scripts/model_fit.tcl
#   modelfit::pairs TEXT                 every "name = number" line of a log, as a dict
#   modelfit::need PAIRS NAMES           the named values, failing on a missing one
#   modelfit::trim_law RLIST             R0 of R(code) = R0 (0.75 + 0.5 code / 31), least squares
#                                        over the 32 codes; the worst residual and the worst step
#                                        error (DNL), both in LSB of the fitted law (R0 / 62)
#   modelfit::core PAIRS R0 TEMP         the core's and the output bank's parameters
#   modelfit::agreement MODEL TRANS      worst |I_model / I_transistors - 1| over the outputs, %
#
# The law's LSB is half a trim unit: R0 = 31 units, so one code is R0 / 62. Every proc fails
# (an error) on a missing, non-numeric or non-positive value where a resistance or current must
# be positive.

namespace eval modelfit {
    variable outputs {isnk0 isnk1 isnk2 isnk3 isrc0 isrc1}
    variable kB_q 8.617333262e-5   ;# Boltzmann's constant over the charge, V/K
}

proc modelfit::number {name value} {
    if {![string is double -strict $value] || [string match -nocase *nan* $value]
        || [string match -nocase *inf* $value]} {
        error "modelfit: $name is not a number: '$value'"
    }
    return $value
}

proc modelfit::pairs {text} {
    set d [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line - name value]} {
            dict set d $name [number $name $value]
        }
    }
    return $d
}

proc modelfit::need {pairs names} {
    set out {}
    foreach n $names {
        if {![dict exists $pairs $n]} { error "modelfit: no value for $n" }
        lappend out [dict get $pairs $n]
    }
    return $out
}

# R(code) law: g(c) = 0.75 + 0.5 c / 31; R0 = sum(R g) / sum(g^2)
proc modelfit::trim_law {rlist} {
    if {[llength $rlist] != 32} { error "modelfit: the trim law needs 32 resistances, got [llength $rlist]" }
    set sg 0.0
    set sgg 0.0
    set c 0
    foreach r $rlist {
        number "R($c)" $r
        if {$r <= 0} { error "modelfit: R($c) is not positive: $r" }
        set g [expr {0.75 + 0.5 * $c / 31.0}]
        set sg [expr {$sg + $r * $g}]
        set sgg [expr {$sgg + $g * $g}]
        incr c
    }
    set r0 [expr {$sg / $sgg}]
    set lsb [expr {$r0 / 62.0}]
    set fit 0.0
    set dnl 0.0
    set c 0
    set prev {}
    foreach r $rlist {
        set e [expr {($r - $r0 * (0.75 + 0.5 * $c / 31.0)) / $lsb}]
        if {abs($e) > abs($fit)} { set fit $e }
        if {$prev ne {}} {
            set s [expr {($r - $prev) / $lsb - 1.0}]
            if {abs($s) > abs($dnl)} { set dnl $s }
        }
        set prev $r
        incr c
    }
    return [dict create r0 $r0 fit_lsb $fit dnl_lsb $dnl]
}

# The core and the output bank at the trim's two ends (PAIRS from the core bench, the trim's
# fitted R0 and the corner's temperature in C):
#   nlnk   = mean over codes 0 and 31 of I_branch R_law(code) / U_T    the core's n ln K
#   m_snk  = mean sink / I_branch, m_src = mean source / I_branch, m_cal = I_cal / I_branch,
#            each the mean over the two codes
#   kline  = (I(1.32 V) - I(1.08 V)) / (0.24 V I(vdd)), sum of the six outputs at code 0, 1/V
# Names in PAIRS: ib_N, icl_N, isnk0_N .. isrc1_N for N = c0, c31 (the corner's supply) and
# lo, hi (code 0 at 1.08 V and 1.32 V); currents in A, all positive.
proc modelfit::core {pairs r0 temp_c} {
    variable outputs
    variable kB_q
    set names {}
    foreach tag {c0 c31 lo hi} {
        foreach o [concat ib icl $outputs] { lappend names ${o}_$tag }
    }
    foreach n $names {
        set v [lindex [need $pairs $n] 0]
        if {$v <= 0} { error "modelfit: $n is not positive: $v" }
    }
    if {![string is double -strict $r0] || $r0 <= 0} { error "modelfit: R0 is not positive: $r0" }
    set ut [expr {$kB_q * ($temp_c + 273.15)}]
    set nlnk 0.0; set m_snk 0.0; set m_src 0.0; set m_cal 0.0
    foreach {tag code} {c0 0 c31 31} {
        set ib [dict get $pairs ib_$tag]
        set rlaw [expr {$r0 * (0.75 + 0.5 * $code / 31.0)}]
        set nlnk [expr {$nlnk + 0.5 * $ib * $rlaw / $ut}]
        foreach o {isnk0 isnk1 isnk2 isnk3} { set m_snk [expr {$m_snk + [dict get $pairs ${o}_$tag] / $ib / 8.0}] }
        foreach o {isrc0 isrc1} { set m_src [expr {$m_src + [dict get $pairs ${o}_$tag] / $ib / 4.0}] }
        set m_cal [expr {$m_cal + 0.5 * [dict get $pairs icl_$tag] / $ib}]
    }
    set mid 0.0; set lo 0.0; set hi 0.0
    foreach o $outputs {
        set mid [expr {$mid + [dict get $pairs ${o}_c0]}]
        set lo [expr {$lo + [dict get $pairs ${o}_lo]}]
        set hi [expr {$hi + [dict get $pairs ${o}_hi]}]
    }
    return [dict create nlnk $nlnk m_snk $m_snk m_src $m_src m_cal $m_cal \
        kline [expr {($hi - $lo) / (0.24 * $mid)}]]
}

# worst relative difference of the model's outputs against the transistors', in %; both dicts
# hold isnk0 .. isrc1 (A, positive)
proc modelfit::agreement {model trans} {
    variable outputs
    set worst -1.0
    foreach o $outputs {
        set m [lindex [need $model $o] 0]
        set t [lindex [need $trans $o] 0]
        if {$t <= 0} { error "modelfit: the transistors' $o is not positive: $t" }
        set e [expr {100.0 * abs($m / $t - 1.0)}]
        if {$e > $worst} { set worst $e }
    }
    return $worst
}
