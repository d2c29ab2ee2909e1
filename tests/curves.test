# tcltest cases for scripts/curves.tcl (the datasheet's curves: tables and figures).
# Inputs: files written for these tests in tests/cases/curves/, in ngspice's wrdata layout (a
# line of names, then rows of numbers; column 0 the scale); each failing case is a copy of a
# passing one with the one change its test names. Each known answer is worked out in the comment above
# its test, tight enough that a factor of 2, a swapped edge, sign or reference fails.
package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts curves.tcl]
set cases [file join $here cases curves]
set out [file join [::tcltest::temporaryDirectory] curves_test_out]
file delete -force $out
file mkdir $out

# runs the script: {exit_code stdout stderr}
proc run {kind case table} {
    set fo [file tempfile oname]
    close $fo
    set fe [file tempfile ename]
    close $fe
    set code 0
    if {[catch {exec [info nameofexecutable] $::script $kind [file join $::cases $case] \
            $table >$oname 2>$ename} msg opts]} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "exec: $msg"}]
    }
    set fh [open $oname]; set o [read $fh]; close $fh
    set fh [open $ename]; set e [read $fh]; close $fh
    file delete $oname $ename
    return [list $code $o $e]
}

# figures of a run that must pass, as {name value ...}; anything else is returned as a message
proc figures {kind case {table {}}} {
    if {$table eq {}} { set table [file join $::out $case.tab] }
    lassign [run $kind $case $table] code o e
    if {$code != 0 || $e ne {}} { return "FAILED: exit $code, stderr '$e'" }
    set figs {}
    foreach line [split [string trimright $o \n] \n] {
        if {![regexp {^([a-z_0-9]+) = (\S+)$} $line -> n v] || ![string is double -strict $v]} {
            return "FAILED: unparsed line '$line'"
        }
        lappend figs $n $v
    }
    return $figs
}

# a run that must fail: exit 1, nothing on stdout, no table; returns stderr
proc fails {kind case} {
    set table [file join $::out $case.tab]
    set fh [open $table w]; puts $fh stale; close $fh
    lassign [run $kind $case $table] code o e
    if {$code != 1} { return "exit $code, stdout '$o'" }
    if {$o ne {}} { return "printed '$o'" }
    if {[file exists $table]} { return "left a table" }
    return [string trim $e]
}

proc lines {file} {
    set fh [open $file]
    set t [read $fh]
    close $fh
    return [split [string trimright $t \n] \n]
}

# ---------------------------------------------------------------- powerup
# powerup/: t_ref 1 us, supply 1.2 V (logic level 0.6 V), samples every 0.5 us, edges
# interpolated at mid-step. en 0 -> 1.2 V from 1.0 to 1.5 us: 1.25 us, 0.25 us from t_ref. ok
# 3.0-3.5: 2.25. clk rises 4.25, 6.25, 8.25 (last: 7.25). strobe rises 6.25 and 8.25 before
# done and once more at 11.25 after it (not counted): strobes 2, first 5.25. cal_en rises at
# 1.25 and falls 9.0-9.5 (8.25; its rise would give 0.25). done rises 10.0-10.5 (9.25). code
# at 10.35 us: bits 1, 2, 4 high = 22. VREF window 10.25 - 1.25 = 9. t_sleep 12.5 - 1 = 11.5.
test powerup-1 {power-up edges, times from t_ref} -body {
    figures powerup powerup
} -result {t_en_us 0.25 t_ok_us 2.25 t_strobe1_us 5.25 strobes 2 t_calen_fall_us 8.25 t_done_us 9.25 code 22 vref_window_us 9 t_sleep_us 11.5 t_clk_last_us 7.25}

# the table: one row a sample, time from t_ref; logic lanes 0/1; the code decoded. Row 16
# (8.5 us): t 7.5, vdd 1.2, en 1.2, VREF 0.4, ok 1, clk 1, strobe 1, cal_en 1, done 0, code 22.
test powerup-2 {the table's rows} -body {
    figures powerup powerup
    set l [lines [file join $out powerup.tab]]
    list [llength $l] [lindex $l 0] [lindex $l 15]
} -result {26 {# t_us vdd en vref ok clk strobe cal_en done code (t from the supply passing 1.08 V)} {7.5 1.2 1.2 0.4 1 1 1 1 0 22}}

# marks: the edges above with their keys; codes: 0 from -1 us (t = 0), 16 from 0.5 us
# (1.5 us), 22 from 7 us (8.0 us), each held at least 1 us
test powerup-3 {marks and code values} -body {
    figures powerup powerup
    list [lrange [lines [file join $out powerup.tab.marks]] 1 end] \
         [lrange [lines [file join $out powerup.tab.codes]] 1 end]
} -result {{{0.25 en "en rises"} {2.25 ok "ok rises"} {5.25 strobe1 "first strobe"} {8.25 calen "cal_en falls"} {9.25 done "done"} {11.5 sleep "VREF falls (bench)"}} {{-1 0} {0.5 16} {7 22}}}

test powerup-4 {a missing wave_ref.dat fails} -body {
    fails powerup powerup_noref
} -match glob -result {*wave_ref.dat' does not exist}

test powerup-5 {done that never rises fails} -body {
    fails powerup powerup_nodone
} -match glob -result {*no rising edge of *done}

test powerup-6 {a garbled number fails} -body {
    fails powerup powerup_garbled
} -match glob -result {*wave.dat:16: v(xdut.strobe) '1.2.0' is not a number}

# ---------------------------------------------------------------- supply
# supply_first: against the 1.08 V row, isnk0 0.97 at 1.20 V: -3 % (the worst, first output,
# middle supply); isnk1 -1, isnk2 0, isnk3 +1.5, isrc0 +0.5 (2.01 over 2.00), isrc1 +0.1.
# lo over hi would give 3.09; the 1.32 V row as reference 2.04.
test supply-1 {worst change picked in the first output, mid-range} -body {
    figures supply supply_first
} -result {pct_isnk0 -3 pct_isnk1 -1 pct_isnk2 0 pct_isnk3 1.5 pct_isrc0 0.5 pct_isrc1 0.1 supply_pct 3}

# supply_last: the worst is the last output at the last supply, isrc1 1.04 over 1.00: +4 %
test supply-2 {worst change picked in the last output, at the top of the range} -body {
    figures supply supply_last
} -result {pct_isnk0 1 pct_isnk1 -1 pct_isnk2 0 pct_isnk3 1.5 pct_isrc0 0.5 pct_isrc1 4 supply_pct 4}

# the table: vdd, six currents in uA, six changes in %
test supply-3 {the table's last row} -body {
    figures supply supply_last
    lindex [lines [file join $out supply_last.tab]] end
} -result {1.32 1.005 0.995 1 1.015 2.01 1.04 0.5 -0.5 0 1.5 0.5 4}

test supply-4 {a missing output column fails} -body {
    fails supply supply_nocol
} -match glob -result {*no column 'isrc1'*}

test supply-5 {a reference current of zero fails} -body {
    fails supply supply_zero
} -match glob -result {*isrc0 = 0.0 at 1.08 V is not positive}

test supply-6 {a garbled number fails} -body {
    fails supply supply_garbled
} -match glob -result {*supply.dat:3: isrc1 '1,01e-06' is not a number}

test supply-7 {a missing folder fails} -body {
    fails supply no_such_case
} -match glob -result {*does not exist}

# ---------------------------------------------------------------- drift
# drift_src: isrc0 0.8 / 1.0 / 1.3 uA at -40 / 27 / 85 C: -20 and +30 %, worst 30 (the high end);
# isnk0 1.5 / 2.0 / 2.2: -25 and +10, worst 25; drift27 30; span 1.3/0.8 - 1 = 62.5 %.
# rhigh unit 120 / 100 / 90 kOhm: (90 - 120)/(100 x 125) = -2400 ppm/K. T/R prediction at -40 C:
# (233.15/300.15)(100/120) = 0.647315 uA, 0.8 over it 23.587 %; at 85 C (358.15/300.15)(100/90)
# = 1.325819 uA, -1.947 %: tr_dev 23.5874.
test drift-1 {drift: worst at the source, T/R prediction} -body {
    figures drift drift_src
} -result {i27_ua 1 pct_isrc0 30 pct_isnk0 25 drift27_pct 30 span_pct 62.5 rtc_ppm -2400 tr_dev_pct 23.5874}

# drift_snk: isnk0 1.2 uA at -40 C, -40 %: now the sink is the worst (the other order)
test drift-2 {drift: worst at the sink} -body {
    figures drift drift_snk
} -result {i27_ua 1 pct_isrc0 30 pct_isnk0 40 drift27_pct 40 span_pct 62.5 rtc_ppm -2400 tr_dev_pct 23.5874}

# table row at -40 C: currents in uA, changes in %, the T/R prediction in uA, R in kOhm
test drift-3 {the table's first row} -body {
    figures drift drift_src
    lindex [lines [file join $out drift_src.tab]] 1
} -result {-40 0.8 1.5 -20 -25 0.647315 120}

test drift-4 {no row at 27 C fails} -body {
    fails drift drift_no27
} -match glob -result {*no row at 27 C*}

test drift-5 {a negative current fails} -body {
    fails drift drift_neg
} -match glob -result {*isrc0 = -1.3e-6 is not positive}

test drift-6 {inf fails} -body {
    fails drift drift_garbled
} -match glob -result {*drift.dat:3: runit 'inf' is not a number}

# ---------------------------------------------------------------- compliance
# compliance_a: the ramp starts at 3 us; the rows up to its start (0.6 V and 5 uA at 0, the held
# 0.34 V and 0.5 uA at 3 us) are left out, as the bench's own figure leaves the held value at
# the ramp's start out (a held row carries no C dV/dt, the ramp's rows do). Ramp 0.35 / 0.45 /
# 0.55 / 0.65 / 0.8 V. I(0.6 V) interpolated midway between 0.55 and 0.65 V: 1.0 uA for isnk0
# (0.995, 1.005), isnk1, isnk3 (0.99, 1.01), 2.0 for isnk2. isnk0 -3 % at 0.35 V (the worst,
# first sink), isnk1 +2.5 at 0.8 V, isnk2 0, isnk3 +2 at 0.8 V. Within 2 %: 0.45 to 0.65 V
# (0.35 V fails on isnk0, 0.8 V on isnk1).
test compliance-1 {compliance: worst in the first sink, the 2 % range} -body {
    figures compliance compliance_a
} -result {pct_isnk0 -3 pct_isnk1 2.5 pct_isnk2 0 pct_isnk3 2 dev_pct 3 v_ramp_lo 0.35 v_ramp_hi 0.8 v2_lo 0.45 v2_hi 0.65}

# compliance_b: isnk3 0.95 uA at 0.45 V, -5 %: the last sink is the worst, and 0.45 V leaves the
# 2 % range
test compliance-2 {compliance: worst in the last sink} -body {
    figures compliance compliance_b
} -result {pct_isnk0 -3 pct_isnk1 2.5 pct_isnk2 0 pct_isnk3 -5 dev_pct 5 v_ramp_lo 0.35 v_ramp_hi 0.8 v2_lo 0.55 v2_hi 0.65}

test compliance-3 {the table: the ramp's five rows} -body {
    figures compliance compliance_b
    lrange [lines [file join $out compliance_b.tab]] 1 end
} -result {{0.35 0.97 1 2 1 -3 0 0 0} {0.45 0.99 1 2 0.95 -1 0 0 -5} {0.55 0.995 1 2 0.99 -0.5 0 0 -1} {0.65 1.005 1 2 1.01 0.5 0 0 1} {0.8 1.01 1.025 2 1.02 1 2.5 0 2}}

test compliance-4 {a missing compliance_ref.dat fails} -body {
    fails compliance compliance_noref
} -match glob -result {*compliance_ref.dat' does not exist}

test compliance-5 {a ramp that does not pass 0.6 V fails} -body {
    fails compliance compliance_no06
} -match glob -result {*the ramp (0.35 to 0.59 V) does not pass 0.6 V}

test compliance-6 {a garbled number fails} -body {
    fails compliance compliance_garbled
} -match glob -result {*compliance.dat:6: isnk0 '0.995e-O6' is not a number}

# ---------------------------------------------------------------- startup
# startup_ok: t_ref 1 us, final 1 uA, band 0.95-1.05. Last sample out of band 0.9 uA at 3 us,
# next 1.0 at 4 us: entry at 3.5 us, 2.5 us after t_ref (the first entry counted from 0 would
# give 3.5; a band of 10 % gives 2.0).
test startup-1 {start-up: t95 from t_ref} -body {
    figures startup startup_ok
} -result {t95_us 2.5 ifinal_ua 1 tref_us 1}

test startup-2 {the table: time from t_ref, current in uA and over the final} -body {
    figures startup startup_ok
    lindex [lines [file join $out startup_ok.tab]] 4
} -result {2 0.9 0.9}

test startup-3 {a missing ref.dat fails} -body {
    fails startup startup_noref
} -match glob -result {*ref.dat' does not exist}

test startup-4 {a core stuck at the weak injector's current fails} -body {
    fails startup startup_never
} -match glob -result {*does not settle*}

test startup-5 {a garbled row fails} -body {
    fails startup startup_garbled
} -match glob -result {*startup.dat:5: row has 3 fields, the header names 2}

# ---------------------------------------------------------------- command line
test cli-1 {an unknown curve fails} -body {
    lassign [run nokind startup_ok [file join $out x.tab]] code o e
    list $code $o [string match *usage* $e]
} -result {1 {} 1}

file delete -force $out
set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
