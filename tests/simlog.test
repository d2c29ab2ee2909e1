# simlog.test - tcltest checks of scripts/simlog.tcl (the log lines that void a run).
#
#   tclsh tests/simlog.test      exits 1 if any test fails, 0 otherwise
#
# The logs are the lines ngspice 45 prints at an operating point, typed out here.

package require tcltest 2.5
namespace import ::tcltest::*
configure -verbose {error} {*}$argv

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] scripts simlog.tcl]

set gmin_then_source "Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Note: Source stepping completed
Initial Transient Solution"

test simlog-1 {a clean log has no failure} -body {
    simlog::failures "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed"
} -result {}

test simlog-2 {gmin stepping that failed before a completed source stepping is no failure} -body {
    simlog::failures $gmin_then_source
} -result {}

test simlog-3 {gmin stepping that failed with no completed source stepping is a failure} -body {
    llength [simlog::failures "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nWarning: source stepping failed"]
} -result 3

test simlog-4 {an error after a completed source stepping is still a failure} -body {
    simlog::failures "$gmin_then_source\ndoAnalyses: TRAN:  Timestep too small; time = 1e-06\nError: no such vector nb"
} -result {{Error: no such vector nb}}

test simlog-5 {a failed measure is a failure} -body {
    simlog::failures "$gmin_then_source\ntdone failed!"
} -result {{tdone failed!}}

test simlog-6 {an unknown logic output is a failure} -body {
    llength [simlog::failures "gannet_sar_cosim: unknown logic output: code xxxxx at 2005 ns"]
} -result 1

set failed $::tcltest::numTests(Failed)
cleanupTests
exit [expr {$failed > 0}]
