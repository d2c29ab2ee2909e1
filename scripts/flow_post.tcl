# flow_post.tcl - the figures of the routed logic (gannet_sar through the OpenROAD flow).
#
#   tclsh scripts/flow_post.tcl STA_SLOW STA_FAST ROUTE_LOG ROUTE_DRC DRC_LYRDB FINISH_RPT
#
# STA_SLOW, STA_FAST: what flow/sta_corner.tcl printed at each corner, each on its own in
#   OpenSTA: its "sta_corner: corner NAME, ..." line and one "worst slack max X" and one
#   "worst slack min Y" (ns). The two must name the corners slow and fast.
# ROUTE_LOG: the detailed router's log (5_2_route.log): its last "Number of violations = N."
#   (DRT-0199, the count after the last iteration) and the last "Found N net violations."
#   (ANT-0002) with its "Found N pin violations." (ANT-0001), from the antenna check that follows
#   routing.
# ROUTE_DRC: the detailed router's DRC report (5_route_drc.rpt), one "violation type:" entry a
#   violation; empty when there are none. Its count must equal the log's.
# DRC_LYRDB: the report database of the platform's KLayout DRC deck (sg13g2_minimal) on the
#   final GDS, run with its global density rules off (6_drc_block.lyrdb): one item a violation.
# FINISH_RPT: the flow's final report (6_finish.rpt): its "max slew violation count N",
#   "max fanout violation count N" and "max cap violation count N", one of each.
#
# Prints
#   setup_slack_ns = worst setup (and recovery, gating) slack of the two corners
#   hold_slack_ns  = worst hold slack of the two corners
#   violations     = routing DRC + antenna nets + KLayout DRC + max slew + max fanout + max cap
# and exits 0. Each part goes to stderr. On any failure (a missing file, a line missing, twice
# where once is expected, or garbled, a corner missing or repeated, counts that disagree) prints
# a message on stderr, nothing on stdout, and exits 1.

namespace eval flow_post {}

proc flow_post::read_file {file} {
    if {![file isfile $file] || ![file readable $file]} {
        error "$file: missing"
    }
    set f [open $file r]
    set text [read $f]
    close $f
    return $text
}

# every match of the regexp (one capture) on a line of text, in order
proc flow_post::matches {text re} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp $re $line -> v]} {
            lappend found $v
        }
    }
    return $found
}

proc flow_post::number {file what v} {
    if {![string is double -strict $v] || [string match -nocase *inf* $v]
            || [string match -nocase *nan* $v]} {
        error "$file: $what '$v' is not a number"
    }
    return $v
}

proc flow_post::count {file what v} {
    if {![regexp {^[0-9]+$} $v]} {
        error "$file: $what '$v' is not a count"
    }
    return [scan $v %d]
}

# the one value that a line gives, where exactly one line must give it
proc flow_post::once {file text re what} {
    set found [matches $text $re]
    if {[llength $found] != 1} {
        error "$file: [llength $found] lines of $what, one expected"
    }
    return [lindex $found 0]
}

# the last value that a line gives, where at least one must
proc flow_post::last {file text re what} {
    set found [matches $text $re]
    if {[llength $found] == 0} {
        error "$file: no line of $what"
    }
    return [lindex $found end]
}

# corner, worst setup slack, worst hold slack of one corner's OpenSTA log
proc flow_post::sta {file} {
    set text [read_file $file]
    set corner [once $file $text {^sta_corner: corner ([A-Za-z0-9_]+),} "corner"]
    set setup [number $file "setup slack" \
        [once $file $text {^worst slack max (\S+)\s*$} "worst slack max"]]
    set hold [number $file "hold slack" \
        [once $file $text {^worst slack min (\S+)\s*$} "worst slack min"]]
    return [list $corner $setup $hold]
}

# the smallest of a list of numbers
proc flow_post::worst {values} {
    if {[llength $values] == 0} {
        error "no value to take the worst of"
    }
    set w [lindex $values 0]
    foreach v [lrange $values 1 end] {
        if {$v < $w} { set w $v }
    }
    return $w
}

# detailed-route DRC violations, antenna nets and antenna pins from the router's log
proc flow_post::route_log {file} {
    set text [read_file $file]
    set drc [count $file "DRT-0199 count" \
        [last $file $text {\[INFO DRT-0199\]\s+Number of violations = (\S+)\.\s*$} "DRT-0199 violations"]]
    set nets [count $file "antenna net count" \
        [last $file $text {\[INFO ANT-0002\] Found (\S+) net violations\.\s*$} "ANT-0002 net violations"]]
    set pins [count $file "antenna pin count" \
        [last $file $text {\[INFO ANT-0001\] Found (\S+) pin violations\.\s*$} "ANT-0001 pin violations"]]
    if {($nets == 0) != ($pins == 0)} {
        error "$file: $nets antenna nets against $pins antenna pins"
    }
    return [list $drc $nets $pins]
}

# entries of the router's DRC report (an empty report has none)
proc flow_post::route_rpt {file} {
    set text [read_file $file]
    set n 0
    foreach line [split $text \n] {
        if {[regexp {^\s*violation type:} $line]} {
            incr n
        } elseif {$n == 0 && [string trim $line] ne {}} {
            error "$file: a line before the first violation entry: '[string range $line 0 60]'"
        }
    }
    return $n
}

# items of a KLayout report database (.lyrdb): the count and each item's category. The file
# must be whole (its root closed) and hold an items list; an item without a category is garbled.
proc flow_post::lyrdb {file} {
    set text [string trim [read_file $file]]
    if {[string first "<?xml" $text] != 0 || ![regexp {<report-database>} $text]
            || ![string match "*</report-database>" $text]} {
        error "$file: not a whole KLayout report database"
    }
    if {![regexp {<items>(.*)</items>} $text -> items] && ![regexp {<items/>} $text]} {
        error "$file: no items list"
    }
    if {![info exists items]} { set items {} }
    set cats {}
    foreach chunk [lrange [split [string map {<item> \x01} $items] \x01] 1 end] {
        if {![regexp {<category>'?([^<']+)'?</category>} $chunk -> c]} {
            error "$file: an item without a category"
        }
        lappend cats $c
    }
    return [list [llength $cats] $cats]
}

# max slew, fanout and capacitance violation counts of the flow's final report
proc flow_post::finish {file} {
    set text [read_file $file]
    set out {}
    foreach kind {slew fanout cap} {
        lappend out [count $file "max $kind count" \
            [once $file $text "^max $kind violation count (\\S+)\\s*\$" "max $kind violation count"]]
    }
    return $out
}

# the three figures as a name value list; the parts go to stderr
proc flow_post::figures {sta_slow sta_fast route_log route_rpt drc_lyrdb finish_rpt} {
    set corners {}
    set setups {}
    set holds {}
    foreach f [list $sta_slow $sta_fast] {
        lassign [sta $f] c s h
        lappend corners $c
        lappend setups $s
        lappend holds $h
        puts stderr [format "flow_post: %s: worst setup slack %s ns, worst hold slack %s ns" $c $s $h]
    }
    if {[lsort $corners] ne {fast slow}} {
        error "the timing logs name the corners '[join $corners {, }]', not slow and fast"
    }
    lassign [route_log $route_log] drc nets pins
    set rpt [route_rpt $route_rpt]
    if {$rpt != $drc} {
        error "$route_rpt: $rpt entries, but $route_log counts $drc violations"
    }
    lassign [lyrdb $drc_lyrdb] klayout cats
    lassign [finish $finish_rpt] slew fanout cap
    set which [expr {$klayout ? " ([join [lsort -unique $cats] {, }])" : {}}]
    puts stderr "flow_post: routing DRC $drc, antenna nets $nets (pins $pins), KLayout DRC\
        $klayout$which, max slew $slew, max fanout $fanout, max cap $cap"
    return [list setup_slack_ns [worst $setups] hold_slack_ns [worst $holds] \
        violations [expr {$drc + $nets + $klayout + $slew + $fanout + $cap}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 6} {
        puts stderr "flow_post: usage: tclsh flow_post.tcl STA_SLOW STA_FAST ROUTE_LOG ROUTE_DRC DRC_LYRDB FINISH_RPT"
        exit 1
    }
    if {[catch {flow_post::figures {*}$argv} f]} {
        puts stderr "flow_post: $f"
        exit 1
    }
    foreach {n v} $f {
        if {$n eq "violations"} {
            puts "$n = $v"
        } else {
            puts [format "%s = %.6g" $n $v]
        }
    }
    exit 0
}
