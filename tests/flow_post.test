# tcltest cases for scripts/flow_post.tcl (the figures of the routed logic).
# Inputs: hand-written files in tests/cases/flow_post, in the layout of what the flow writes:
# flow/sta_corner.tcl's log at each corner, the detailed router's log and DRC report, a KLayout
# report database and the flow's final report.
package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts flow_post.tcl]
source $script
set cases [file join $here cases flow_post]

proc case {name} {
    global cases
    return [file join $cases $name]
}

# the script on six files; returns exit status, stdout and stderr
proc run_post {args} {
    global script
    set rc [catch {exec tclsh $script {*}$args 2>@1} out]
    return [list $rc $out]
}

proc run_out {args} {
    global script
    set rc [catch {exec tclsh $script {*}$args 2>/dev/null} out]
    return [list $rc $out]
}

set clean [list [case route_clean.log] [case route_drc_empty.rpt] [case drc_empty.lyrdb] [case finish_clean.rpt]]

# ---- timing: one corner's log ----
test sta-slow {corner, setup and hold slack of the slow log} -body {
    flow_post::sta [case sta_slow.log]
} -result {slow 498.7750 0.4496}

test sta-negative {negative slacks keep their sign} -body {
    lrange [flow_post::sta [case sta_fast_b.log]] 1 2
} -result {-3.5000 0.0625}

test sta-inf {an infinite slack (nothing timed) fails} -body {
    list [catch {flow_post::sta [case sta_inf.log]} msg] [string match *number* $msg]
} -result {1 1}

test sta-twice {two setup lines fail} -body {
    list [catch {flow_post::sta [case sta_twice.log]} msg] [string match {*2 lines*} $msg]
} -result {1 1}

test sta-no-hold {a log without its hold line fails} -body {
    list [catch {flow_post::sta [case sta_no_hold.log]} msg] [string match {*0 lines*min*} $msg]
} -result {1 1}

test sta-no-corner {a log that names no corner fails} -body {
    catch {flow_post::sta [case sta_no_corner.log]}
} -result 1

test sta-garbled {a garbled slack fails} -body {
    list [catch {flow_post::sta [case sta_garbled.log]} msg] [string match *number* $msg]
} -result {1 1}

test sta-missing {a missing log fails} -body {
    list [catch {flow_post::sta [case no_such.log]} msg] [string match *missing* $msg]
} -result {1 1}

# ---- the worst of two: unequal values, both orders ----
test worst-first {the smaller first} -body {
    flow_post::worst {0.1882 0.4496}
} -result 0.1882

test worst-last {the smaller last} -body {
    flow_post::worst {0.4496 0.1882}
} -result 0.1882

test worst-negative {a negative value is the worst, first or last} -body {
    list [flow_post::worst {-0.125 0.0625}] [flow_post::worst {0.0625 -0.125}]
} -result {-0.125 -0.125}

test worst-empty {no value fails} -body {
    catch {flow_post::worst {}}
} -result 1

# ---- routing and DRC counts ----
test route-last {the count after the last iteration and the last antenna check} -body {
    flow_post::route_log [case route_clean.log]
} -result {0 0 0}

test route-dirty {violations left: 1 DRC, 2 antenna nets (3 pins)} -body {
    flow_post::route_log [case route_dirty.log]
} -result {1 2 3}

test route-no-antenna {a log without the antenna check fails} -body {
    list [catch {flow_post::route_log [case route_no_antenna.log]} msg] [string match *ANT-0002* $msg]
} -result {1 1}

test route-no-drc {a log without the router's count fails} -body {
    list [catch {flow_post::route_log [case route_no_drc.log]} msg] [string match *DRT-0199* $msg]
} -result {1 1}

test route-garbled {a garbled count fails} -body {
    list [catch {flow_post::route_log [case route_garbled.log]} msg] [string match {*not a count*} $msg]
} -result {1 1}

test route-antenna-mismatch {antenna pins without antenna nets fail} -body {
    catch {flow_post::route_log [case route_antenna_mismatch.log]}
} -result 1

test rpt-counts {the router's DRC report: 0, 1 and 2 entries} -body {
    list [flow_post::route_rpt [case route_drc_empty.rpt]] [flow_post::route_rpt [case route_drc_one.rpt]] \
        [flow_post::route_rpt [case route_drc_two.rpt]]
} -result {0 1 2}

test rpt-garbled {a report with text but no entry fails} -body {
    catch {flow_post::route_rpt [case route_drc_garbled.rpt]}
} -result 1

test rpt-missing {a missing report fails} -body {
    catch {flow_post::route_rpt [case no_such.rpt]}
} -result 1

test lyrdb-counts {KLayout items: none, and four in three rules} -body {
    list [flow_post::lyrdb [case drc_empty.lyrdb]] [flow_post::lyrdb [case drc_four.lyrdb]]
} -result {{0 {}} {4 {M1.b M1.b V1.a M2.b}}}

test lyrdb-cut {a report database cut short fails} -body {
    list [catch {flow_post::lyrdb [case drc_cut.lyrdb]} msg] [string match {*not a whole*} $msg]
} -result {1 1}

test lyrdb-no-category {an item without a category fails} -body {
    catch {flow_post::lyrdb [case drc_no_category.lyrdb]}
} -result 1

test lyrdb-other {a file of another kind fails} -body {
    catch {flow_post::lyrdb [case finish_clean.rpt]}
} -result 1

test finish-counts {max slew, fanout and cap counts} -body {
    list [flow_post::finish [case finish_clean.rpt]] [flow_post::finish [case finish_dirty.rpt]]
} -result {{0 0 0} {8 16 32}}

test finish-no-fanout {a report without the fanout count fails} -body {
    list [catch {flow_post::finish [case finish_no_fanout.rpt]} msg] [string match *fanout* $msg]
} -result {1 1}

test finish-twice {a count given twice fails} -body {
    catch {flow_post::finish [case finish_twice.rpt]}
} -result 1

# ---- the whole script ----
# known answer: setup from slow (498.775 against 499.4825), hold from fast (0.1882 against 0.4496)
test figures-known {the flow's own figures} -body {
    run_out [case sta_slow.log] [case sta_fast.log] {*}$clean
} -result [list 0 "setup_slack_ns = 498.775\nhold_slack_ns = 0.1882\nviolations = 0"]

test figures-swapped-args {the fast log first gives the same} -body {
    run_out [case sta_fast.log] [case sta_slow.log] {*}$clean
} -result [list 0 "setup_slack_ns = 498.775\nhold_slack_ns = 0.1882\nviolations = 0"]

# the other order: setup worst at fast (-3.5 against 1500), hold worst at slow (-0.125 against 0.0625)
test figures-other-order {worst setup at fast, worst hold at slow, both negative} -body {
    run_out [case sta_slow_b.log] [case sta_fast_b.log] {*}$clean
} -result [list 0 "setup_slack_ns = -3.5\nhold_slack_ns = -0.125\nviolations = 0"]

# every count at once, each a different power of 2: routing DRC 1, antenna nets 2 (pins 3, not
# counted), KLayout 4, max slew 8, fanout 16, cap 32; any term lost or doubled changes the sum
test figures-violations {the six counts add up to 63} -body {
    run_out [case sta_slow.log] [case sta_fast.log] [case route_dirty.log] [case route_drc_one.rpt] \
        [case drc_four.lyrdb] [case finish_dirty.rpt]
} -result [list 0 "setup_slack_ns = 498.775\nhold_slack_ns = 0.1882\nviolations = 63"]

test figures-rpt-disagrees {a DRC report of 2 entries against a log of 1 fails} -body {
    lassign [run_post [case sta_slow.log] [case sta_fast.log] [case route_dirty.log] \
        [case route_drc_two.rpt] [case drc_four.lyrdb] [case finish_dirty.rpt]] rc out
    list $rc [string match {*2 entries*1 violations*} $out]
} -result {1 1}

test figures-same-corner {two slow logs fail} -body {
    lassign [run_post [case sta_slow.log] [case sta_slow.log] {*}$clean] rc out
    list $rc [string match {*not slow and fast*} $out]
} -result {1 1}

test figures-missing {a missing final report fails, with nothing on stdout} -body {
    run_out [case sta_slow.log] [case sta_fast.log] {*}[lrange $clean 0 2] [case no_such.rpt]
} -result {1 {child process exited abnormally}}

test figures-garbled {a garbled slack fails, with nothing on stdout} -body {
    run_out [case sta_slow.log] [case sta_garbled.log] {*}$clean
} -result {1 {child process exited abnormally}}

test usage {five files fail} -body {
    lindex [run_post [case sta_slow.log] [case sta_fast.log] {*}[lrange $clean 0 2]] 0
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
