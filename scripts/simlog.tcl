# simlog.tcl - the lines of an ngspice log that void a run.
#
#   source scripts/simlog.tcl; simlog::failures $text
#
# Returns every line that names an error, a failure, an abort, a file it could not open or an
# unknown logic output, but two: ngspice's notes that dynamic and true gmin stepping failed at
# the operating point, when the same log goes on to say that source stepping completed (the
# operating point was then found by its third method). A source stepping that failed, or gmin
# stepping that failed with no completed source stepping after it, stays a failure.

namespace eval simlog {}

proc simlog::failures {text} {
    set bad [regexp -all -inline -line -nocase \
        {^.*(?:error|cannot open|failed|abort|unknown logic output).*$} $text]
    if {![regexp -line {^Note: Source stepping completed\s*$} $text]} {
        return $bad
    }
    set kept {}
    foreach l $bad {
        if {![regexp {^Warning: (Dynamic|True) gmin stepping failed\s*$} $l]} {
            lappend kept $l
        }
    }
    return $kept
}
