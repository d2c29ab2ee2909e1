# tcltest cases for scripts/yield.tcl (the calibration yield record on the model).
# Inputs: hand-written files in tests/cases/yield.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts yield.tcl]
source $script
set cases [file join $here cases yield]

proc run_report {log err} {
    global script cases
    set hist [file join [tcltest::temporaryDirectory] yield_hist.txt]
    set rc [catch {exec tclsh $script report [file join $cases $log] [file join $cases $err] $hist 2>@1} out]
    file delete $hist
    return [list $rc $out]
}

# run.log: errors 1.0, 3.5, 4.0, 4.5 %: within 4 % are 3 of 4 (4.0 counts), within 3 % 1 of 4;
# the worst is 4.5 (last); codes 6..24
test report-1 {yield at 4 % and 3 %, worst and codes} -body {
    lassign [run_report run.log run.err] rc out
    list $rc $out
} -result {0 {n = 4
yield_4pct = 75
yield_3pct = 25
worst_pct = 4.5
code_min = 6
code_max = 24}}

test within-both-orders {within counts the same whatever the order} -body {
    set a {{0 0 16 1.0} {1 0 16 4.5} {2 0 16 3.9}}
    set b {{0 0 16 4.5} {1 0 16 3.9} {2 0 16 1.0}}
    list [format %.3f [yield::within $a 4.0]] [format %.3f [yield::within $b 4.0]] [format %.3f [yield::within $b 3.0]]
} -result {66.667 66.667 33.333}

# bins of 0.25 %: 0.1 -> 0, 0.3 and 0.3 -> 0.25, 0.8 -> 0.75; the worst bin is the last
test histogram-1 {histogram bins, known answer} -body {
    yield::histogram {{0 0 1 0.3} {1 0 1 0.8} {2 0 1 0.1} {3 0 1 0.3}} 0.25
} -result {0.0 1 0.25 2 0.5 0 0.75 1}

test report-error {an error line on standard error fails} -body {
    lassign [run_report run.log error.err] rc out
    list $rc [string match "*the yield run failed*" $out]
} -result {1 1}

test report-garbled {a garbled draw line fails} -body {
    lassign [run_report garbled.log run.err] rc out
    list $rc [string match "*draw 2*" $out]
} -result {1 1}

test report-repeated {a repeated draw fails} -body {
    lassign [run_report repeated.log run.err] rc out
    list $rc [string match "*appears twice*" $out]
} -result {1 1}

test report-missing {a missing draw fails} -body {
    lassign [run_report missing.log run.err] rc out
    list $rc [string match "*draw 2 is missing*" $out]
} -result {1 1}

test report-none {a log with no draw fails} -body {
    lassign [run_report none.log run.err] rc out
    list $rc [string match "*no draw*" $out]
} -result {1 1}

test report-badcode {a code outside 0..31 fails} -body {
    lassign [run_report badcode.log run.err] rc out
    list $rc [string match "*not a code*" $out]
} -result {1 1}

test report-nofile {a missing log fails} -body {
    lassign [run_report nosuch.log run.err] rc out
    list $rc [string match "*cannot read*" $out]
} -result {1 1}

test sigmas-1 {sigmas read} -body {
    set d [yield::sigmas [yield::read_file [file join $cases sigmas.txt]]]
    list [dict get $d offset_mv] [dict get $d sink_pct] [dict get $d source_pct]
} -result {2.0 0.5 0.4}

test sigmas-short {a missing sigma fails} -body {
    yield::sigmas [yield::read_file [file join $cases sigmas_short.txt]]
} -returnCodes error -match glob -result {*no source_pct*}

test sigmas-garbled {a garbled sigma fails} -body {
    yield::sigmas [yield::read_file [file join $cases sigmas_garbled.txt]]
} -returnCodes error -match glob -result {*not a number*}

test card-1 {the card's parameters} -body {
    lassign [yield::card [yield::read_file [file join $cases card.params]]] line d
    list [dict get $d rcal] [dict get $d tc_cal] [dict get $d t0c] [dict get $d vdd0]
} -result {200000 -0.0023 27 1.2}

test card-two {two cards fail} -body {
    yield::card [yield::read_file [file join $cases card_two.params]]
} -returnCodes error -match glob -result {*2 gannet_bias .model lines*}

test card-norcal {a card without rcal fails} -body {
    yield::card [yield::read_file [file join $cases card_norcal.params]]
} -returnCodes error -match glob -result {*no rcal*}

# 4000 draws with sigmas 2 mV, 0.5 % and 0.4 %: the drawn sigmas must be 2 mV, 0.5/sqrt(2) %,
# 0.4/sqrt(2) % and 0.4/2 % within 5 % (a factor sqrt(2) or 2 would be far off), T within
# -40..85 with a mean near 22.5 C, and the same seed must give the same draws
proc sd {xs} {
    set n [llength $xs]
    set m [expr {[tcl::mathop::+ {*}$xs] / $n}]
    set s 0.0
    foreach x $xs { set s [expr {$s + ($x - $m) ** 2}] }
    return [list $m [expr {sqrt($s / ($n - 1))}]]
}
test draws-sigmas {draws have the sigmas asked for} -body {
    set sig [dict create offset_mv 2.0 sink_pct 0.5 source_pct 0.4]
    set ds [yield::draws $sig 7 4000]
    set out {}
    foreach {k want} [list vos 2e-3 dm_snk0 [expr {0.005 / sqrt(2)}] dm_src1 [expr {0.004 / sqrt(2)}] dm_cal [expr {0.004 / (2 * sqrt(2))}]] {
        lassign [sd [lmap d $ds {dict get $d $k}]] m s
        lappend out [expr {abs($s / $want - 1) < 0.05 && abs($m) < 0.1 * $want}]
    }
    set ts [lmap d $ds {dict get $d T}]
    lassign [sd $ts] tm ts_sd
    lappend out [expr {[tcl::mathfunc::min {*}$ts] >= -40 && [tcl::mathfunc::max {*}$ts] <= 85 && abs($tm - 22.5) < 3}]
    lappend out [expr {[yield::draws $sig 7 5] eq [yield::draws $sig 7 5]}]
    lappend out [expr {[yield::draws $sig 7 5] ne [yield::draws $sig 8 5]}]
} -result {1 1 1 1 1 1 1}

test draws-badseed {a seed that is not a positive integer fails} -body {
    yield::draws [dict create offset_mv 1 sink_pct 1 source_pct 1] abc 10
} -returnCodes error -match glob -result {*seed*}

# sample sigmas: sink 1, 2, 3 -> 1; source 0, 0, 3 -> sqrt(3); offset -1, 1, 1 -> sqrt(4/3)
# (a population sigma, n in place of n - 1, would give 0.816, 1.414 and 0.943)
test sigmas-samples {sample standard deviations of the sample runs} -body {
    set f [yield::sigma_figures [file join $cases spec] tt]
    lmap k {offset_mv sink_pct source_pct n_match n_offset} { format %.4f [dict get $f $k] }
} -result {1.1547 1.0000 1.7321 3.0000 3.0000}

test sigmas-samples-missing {a sample without its figure fails} -body {
    yield::sigma_figures [file join $cases bad] tt
} -returnCodes error -match glob -result {*0 lines 'sink_pct = ...'*}

test sigmas-samples-corner {no sample at the corner fails} -body {
    yield::sigma_figures [file join $cases spec] slow_cold
} -returnCodes error -match glob -result {*no sample of match at slow_cold*}

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
