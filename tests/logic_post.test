# tcltest cases for scripts/logic_post.tcl (the logic bench's judgement).
# Inputs: tests/cases/logic/*.ev, hand-written events that expand_events below turns into a
# trace of the deck's form (rows at each edge's ends, 10 ns edges, levels times the supply), and
# hand-written traces (*.dat) that must fail. The model card is one that the logic bench typed
# in before the calibration copy stayed on (fitted at tt by the model bench then: m_cal 2 into
# 200 kOhm); the cases' known answers are worked out from it, and it stays a valid card.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts logic_post.tcl]
set cases [file join $here cases logic]
set tmp [file join [temporaryDirectory] logic_post_[pid]]
file mkdir $tmp

set card {nlnk 3.0801 r0 77907.1 tc_core -0.00124268 rcal 200137 tc_cal -0.00227939
          m_snk 0.99681 m_src 0.99384 m_cal 2.0032 kline 0.034045 vdd0 1.2 t0c 27}

# ---- the events files into traces ----

# the level of a signal with EVENTS ({time level}, sorted; lsort is stable) at T: 10 ns edges centred on each
# event; an event at 0 sets the start
proc level_at {events t} {
    set v 0.0
    foreach e $events {
        lassign $e te l
        if {$te == 0} { set v $l; continue }
        if {$t >= $te + 5e-9} { set v $l; continue }
        if {$t > $te - 5e-9} { return [expr {$v + ($l - $v) * ($t - $te + 5e-9) / 1e-8}] }
        break
    }
    return $v
}

# writes a trace from an events file: lines `vdd V`, `end T`, `clock PERIOD` (rising at k
# PERIOD, falling half a period later), `stop FROM TO` (no edge between), and `NAME t l t l ...`
# for en ok ovr_en done cal_en unk, code (an integer, split into bits) and code0..code4 (after
# the code's own events at the same time)
proc expand_events {evfile datfile} {
    set fh [open $evfile r]
    set text [read $fh]
    close $fh
    set stops {}
    set sig [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set rest [lrange $line 1 end]
        switch -- [lindex $line 0] {
            vdd { set vdd [lindex $rest 0] }
            end { set tend [lindex $rest 0] }
            clock { set period [lindex $rest 0] }
            stop { lappend stops $rest }
            code {
                foreach {t c} $rest {
                    for {set b 0} {$b < 5} {incr b} { dict lappend sig code$b [list $t [expr {($c >> $b) & 1}]] }
                }
            }
            default { foreach {t l} $rest { dict lappend sig [lindex $line 0] [list $t $l] } }
        }
    }
    for {set k 1} {$k * $period < $tend} {incr k} {
        set tr [expr {$k * $period}]
        set skip 0
        foreach s $stops { if {$tr > [lindex $s 0] && $tr < [lindex $s 1]} { set skip 1 } }
        if {$skip} continue
        dict lappend sig clk [list $tr 1] [list [expr {$tr + 0.5 * $period}] 0]
    }
    set names {clk en ok ovr_en code0 code1 code2 code3 code4 done cal_en unk}
    set times [list 0 $tend]
    foreach n $names {
        if {![dict exists $sig $n]} { dict set sig $n {} }
        dict set sig $n [lsort -real -index 0 [dict get $sig $n]]
        foreach e [dict get $sig $n] {
            set te [lindex $e 0]
            if {$te > 0} { lappend times [expr {$te - 5e-9}] [expr {$te + 5e-9}] }
        }
    }
    set rows {}
    foreach t [lsort -real -unique [lmap t $times { format %.12e $t }]] {
        if {$t < 0 || $t > $tend} continue
        set row [list [format %.12e $t]]
        foreach n $names { lappend row [format %.8e [expr {$vdd * [level_at [dict get $sig $n] $t]}]] }
        lappend rows " [join $row {  }]"
    }
    set fh [open $datfile w]
    puts $fh " time  [join [lmap n $names { string cat v( $n ) }] {  }]"
    puts $fh [join $rows \n]
    close $fh
    return $datfile
}

proc trace_of {name} {
    global cases tmp
    return [logic::load_trace [expand_events [file join $cases $name.ev] [file join $tmp $name.dat]] 1.2]
}

set known [trace_of known]

# ---- the model's equation ----

# c* = 62 (A / VREF - 0.75), A = nlnk U_T m_cal rcal / r0 at 27 C and 1.2 V (tc and kline terms
# 0): 3.0801 x 0.0258649 V x 2.0032 x 200137 / 77907.1 = 0.409969 V, A / 0.4 V = 1.024922,
# c* = 17.045: code 17 (a crossing 0.05 LSB past the boundary, so 16 is accepted too)
test expected-tt {the card at factor 1: c* 17.045, code 17, 16 or 17 accepted} -body {
    set e [logic::expected_code $card 1.0 0.4 1.2 27]
    list [format %.3f [dict get $e cstar]] [dict get $e code] [dict get $e accept]
} -result {17.045 17 {16 17}}

# VREF twice as high: A / 0.8 = 0.512461, c* = -14.7: code 0 (a factor of 2 in the divisor)
test expected-vref-double {VREF at 0.8 V: c* -14.73, code 0} -body {
    set e [logic::expected_code $card 1.0 0.8 1.2 27]
    list [format %.2f [dict get $e cstar]] [dict get $e code]
} -result {-14.73 0}

# the factors of the bench around the boundaries: 0.740 (c* 0.52: 0, below the first trial
# code 1), 0.755 (1.48: 1), 0.976 (15.52: 15), 0.991 (16.47: 16), 1.212 (30.52: 30), 1.227
# (31.47: 31), 1.25 (32.93: 31, past the top), 0.5 (-14.73: 0, past the bottom)
test expected-ends {codes just below and above the crossings, both ends and past them} -body {
    lmap f {0.740 0.755 0.976 0.991 1.212 1.227 1.25 0.5} {
        set e [logic::expected_code $card $f 0.4 1.2 27]
        list [format %.2f [dict get $e cstar]] [dict get $e code] [dict get $e accept]
    }
} -result {{0.52 0 0} {1.48 1 1} {15.52 15 15} {16.47 16 16} {30.52 30 30} {31.47 31 31} {32.93 31 31} {-14.73 0 0}}

# c* = 62 (f 1.024922 - 0.75), so f = (0.75 + c*/62) / 1.024922 puts c* where wanted: 9.8 and
# 10.2 give 9 and 10; 9.95 accepts both
test expected-boundary {just below and just above code 10, and within 0.1 LSB of it} -body {
    lmap c {9.8 10.2 9.95} {
        set f [expr {(0.75 + $c / 62.0) / 1.024922}]
        set e [logic::expected_code $card $f 0.4 1.2 27]
        list [format %.2f [dict get $e cstar]] [dict get $e code] [dict get $e accept]
    }
} -result {{9.80 9 9} {10.20 10 10} {9.95 9 {9 10}}}

# the signs of the temperature and supply terms: at 87 C U_T grows by 360.15/300.15, R_cal
# falls by 1 - 0.00227939 x 60 = 0.863237 and R_core by 1 - 0.00124268 x 60 = 0.925439:
# A x 1.199900 x 0.863237 / 0.925439 = A x 1.119250, c* = 62 (1.147144 - 0.75) = 24.62.
# At 1.32 V the line term gives A x (1 + 0.034045 x 0.12) = A x 1.004085: c* = 17.30.
test expected-temp-supply {87 C raises c* to 24.62; 1.32 V to 17.30} -body {
    list [format %.2f [dict get [logic::expected_code $card 1.0 0.4 1.2 87] cstar]] \
         [format %.2f [dict get [logic::expected_code $card 1.0 0.4 1.32 27] cstar]]
} -result {24.62 17.30}

test expected-noref {VREF absent: code 31} -body {
    dict get [logic::expected_code $card 1.0 0.0 1.2 27] code
} -result 31

test expected-bad-card {a card without rcal, or with a garbled r0, fails} -body {
    list [catch {logic::expected_code [dict remove $card rcal] 1.0 0.4 1.2 27} m1] $m1 \
         [catch {logic::expected_code [dict replace $card r0 7e4x] 1.0 0.4 1.2 27} m2] $m2
} -result {1 {model card: no rcal} 1 {model card: r0 = '7e4x' is not a number}}

# ---- reading the trace ----

test code-lsb-first {code bits are LSB first: 16 before 60 us, 23 (not 29) after} -body {
    list [logic::code $known 50e-6] [logic::code $known 70e-6]
} -result {16 23}

test levels-between {30% and 70% of the supply bound 0 and 1; between is x} -body {
    list [logic::bit $known 0.359] [logic::bit $known 0.841] [logic::bit $known 0.6]
} -result {0 1 x}

test rises-edges {rising clock edges within (9.5 us, 76.002 us]: 10 .. 76 us, 34 of them} -body {
    set r [logic::rises $known clk 9.5e-6 76.002e-6]
    list [llength $r] [format %.3f [expr {[lindex $r 0] * 1e6}]] [format %.3f [expr {[lindex $r end] * 1e6}]]
} -result {34 10.000 76.000}

test outside-run {a time outside the run fails} -body {
    list [catch {logic::level $known done 101e-6} m] [string match *outside* $m]
} -result {1 1}

# ---- the calibration check ----

test calib-known {known: code 23, done 66.5 us after ok at edge 34: pass} -body {
    logic::check_calib $known 5e-6 30e-6 90e-6 {23}
} -result {1 {before en: code 16, done 0; code 23 (23 expected); done 66.50 us after ok, at clock edge 34 (34 expected); searching done 0, cal_en 1, after done 1, cal_en 0}}

test calib-wrong-code {known read against 29 (the bits read MSB first): MISS} -body {
    lindex [logic::check_calib $known 5e-6 30e-6 90e-6 {29}] 0
} -result 0

test calib-early {done at edge 33: MISS} -body {
    set r [logic::check_calib [trace_of early] 5e-6 30e-6 90e-6 {23}]
    list [lindex $r 0] [regexp {done 64.50 us after ok, at clock edge 33 } [lindex $r 1]]
} -result {0 1}

test calib-late {done at edge 35: MISS} -body {
    set r [logic::check_calib [trace_of late] 5e-6 30e-6 90e-6 {23}]
    list [lindex $r 0] [regexp {done 68.50 us after ok, at clock edge 35 } [lindex $r 1]]
} -result {0 1}

test calib-falling {done on a falling edge, before edge 34: MISS} -body {
    set r [logic::check_calib [trace_of falling] 5e-6 30e-6 90e-6 {23}]
    list [lindex $r 0] [regexp {at clock edge 33 } [lindex $r 1]]
} -result {0 1}

test calib-stopped {a stopped clock: edges counted, not time: done 86.5 us after ok at edge 34} -body {
    set r [logic::check_calib [trace_of stopped] 5e-6 30e-6 110e-6 {23}]
    list [lindex $r 0] [regexp {done 86.50 us after ok, at clock edge 34 } [lindex $r 1]]
} -result {1 1}

test calib-read-too-early {read before done (done 0, cal_en 0 at 70 us): MISS} -body {
    set r [logic::check_calib $known 5e-6 30e-6 70e-6 {23}]
    list [lindex $r 0] [regexp {done never rose} [lindex $r 1]]
} -result {0 1}

test calib-mid-wrong {mid-search read after cal_en fell: MISS} -body {
    lindex [logic::check_calib $known 5e-6 65e-6 90e-6 {23}] 0
} -result 0

test calib-no-ok {no ok, an unknown bit: MISS, not an error} -body {
    set r [logic::check_calib [trace_of never] 5e-6 30e-6 90e-6 {19}]
    list [lindex $r 0] [lindex $r 1]
} -result {0 {before en: code 16, done 0; ok never rose}}

test code-unknown-bit {a bit at half the supply reads x and matches no code} -body {
    set tr [trace_of never]
    list [logic::code $tr 70e-6] [lindex [logic::check_levels $tr 70e-6 {code 19}] 0]
} -result {x 0}

# ---- held, levels, same, never: the first change, with the change first or last ----

test held-change-first {code changes just after the window opens (60 us): MISS at 60 us} -body {
    set r [logic::check_held $known 59.99e-6 90e-6 {code done cal_en}]
    list [lindex $r 0] [regexp {changed to code (x|23), done 0, cal_en (x|0) at 60.00 us} [lindex $r 1]]
} -result {0 1}

test held-change-last {code changes just before the window closes (60.01 us): MISS at 60 us} -body {
    set r [logic::check_held $known 30e-6 60.01e-6 {code done cal_en}]
    list [lindex $r 0] [regexp {changed to .* at 60.00 us} [lindex $r 1]]
} -result {0 1}

test held-pass {held from 61 to 75 us: code 23, done 0, cal_en 0} -body {
    logic::check_held $known 61e-6 75e-6 {code done cal_en} {code 23 done 0 cal_en 0}
} -result {1 {code 23, done 0, cal_en 0 from 61.00 us, held to 75.00 us}}

test held-wrong-level {held, but not at the levels wanted: MISS} -body {
    lindex [logic::check_held $known 61e-6 75e-6 {code done} {code 16 done 0}] 0
} -result 0

test levels {levels at 80 us: code 23, done 1; wanting done 0 is a MISS} -body {
    list [logic::check_levels $known 80e-6 {code 23 done 1}] [lindex [logic::check_levels $known 80e-6 {code 23 done 0}] 0]
} -result {{1 {code 23, done 1 at 80.00 us}} 0}

test same {code at 80 us equals that at 90 us, not that at 50 us} -body {
    list [lindex [logic::check_same $known 80e-6 90e-6] 0] [lindex [logic::check_same $known 50e-6 90e-6] 0]
} -result {1 0}

test never-first {unk rises at 20 us, early in the window: MISS} -body {
    logic::check_never [trace_of never] unk 19e-6 90e-6
} -result {0 {unk rose at 20.00 us}}

test never-last {unk rises at 20 us, at the end of the window: MISS} -body {
    logic::check_never [trace_of never] unk 0 20.01e-6
} -result {0 {unk rose at 20.00 us}}

test never-pass {unk low through the known trace} -body {
    lindex [logic::check_never $known unk 0 100e-6] 0
} -result 1

# ---- cases and the count ----

test judge-count {two cases, one MISS: failures 1, a line each} -body {
    lassign [logic::judge $known [list good [list [list levels 80e-6 {code 23}]] \
        bad [list [list levels 80e-6 {code 22}] [list never unk 0 100e-6]]]] lines failures
    list $failures [lindex $lines 0] [string range [lindex $lines 1] 0 9]
} -result {1 {good: pass: code 23 at 80.00 us} {bad: MISS:}}

test judge-unknown-kind {an unknown check fails} -body {
    catch {logic::judge $known [list x [list [list maybe 1]]]}
} -result 1

test judge-empty-case {a case with no check fails} -body {
    catch {logic::judge $known [list x {}]}
} -result 1

# ---- inputs that must fail ----

test missing-file {a missing trace fails} -body {
    catch {logic::load_trace [file join $cases no_such.dat] 1.2}
} -result 1

test garbled {a nan in the trace fails} -body {
    list [catch {logic::load_trace [file join $cases garbled.dat] 1.2} m] [string match *nan* $m]
} -result {1 1}

test no-column {a trace without v(unk) fails} -body {
    list [catch {logic::load_trace [file join $cases no_column.dat] 1.2} m] [string match *v(unk)* $m]
} -result {1 1}

test truncated {a short row fails} -body {
    catch {logic::load_trace [file join $cases truncated.dat] 1.2}
} -result 1

test bad-supply {a supply of 0 V or a garbled one fails} -body {
    list [catch {logic::load_trace [file join $tmp known.dat] 0}] [catch {logic::load_trace [file join $tmp known.dat] 1.2V}]
} -result {1 1}

file delete -force $tmp
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
