# model.tcl: the Verilog-A model's command bench. At a corner it simulates the blocks that the
# model stands for, fits the model's parameters to them, runs the model, and holds it against a
# calibration of the same blocks on transistors:
#
#   resistors  the trim alone at each of its 32 codes with 90 mV across it (about the core's
#              n U_T ln 16), and rcal alone with VREF across it; then code 16 and rcal again at the
#              corner's temperature + 10 C. Gives R0 of the trim law R0 (0.75 + 0.5 code / 31)
#              (least squares), the law's worst residual and worst step error (DNL) in LSB, the
#              coefficients tc_core and tc_cal, and R_cal.
#   core       core, start-up, trim, output bank and rcal, outputs held at 0.6 V: at codes 0 and
#              31 (the trim's ends) at the corner's supply, and at code 0 at 1.08 V and 1.32 V.
#              n ln K and the output bank's ratios are the means over the two codes, the line
#              coefficient comes from code 0 (scripts/model_fit.tcl). The calibrated code lies
#              between the two, so the agreement tests the law between its fitted ends.
#   search     the same blocks on transistors calibrated with the search's rule at the corner
#              (benches/held.inc): the code and the six outputs it holds.
#   model      model/gannet_bias.va with the fitted parameters at the corner, searched with the
#              same rule: its code and six outputs.
#
# Prints agree_pct (worst output of the model against the transistors' at their calibrated
# codes), the two codes, every fitted parameter, trim_fit_lsb and trim_dnl_lsb; writes
# model.params (the model card) in $SIGNOFF_DIR. Each block is simulated here (extracted where
# drawn: signoff's $SIGNOFF_NETLIST); nothing is read from another bench. Exits 1 when a
# simulation fails or does not settle, or a figure is missing.

set root [pwd]
set bench_name model.tcl
source [file join $root scripts bench.tcl]
source [file join $root scripts simlog.tcl]
source [file join $root scripts model_fit.tcl]

# writes DIR/NAME.sp from LINES, runs it in DIR, returns its standard output; fails on a
# non-zero exit or an error line in either stream
proc run_deck {dir name lines} {
    set deck [file join $dir $name.sp]
    set fh [open $deck w]
    puts $fh [join [concat [list "* model bench: $name (written by benches/model.tcl)"] $lines [list .end]] \n]
    close $fh
    # standard output (the echoed figures) and standard error (ngspice's notes) apart, so that
    # a note never splits a figure's line
    set log [file join $dir $name.log]
    set err [file join $dir $name.err]
    set here [pwd]
    cd $dir
    set t0 [clock milliseconds]
    set rc [catch {exec ngspice -b $name.sp > $log 2> $err < /dev/null} msg]
    cd $here
    set fh [open $log r]
    set text [read $fh]
    close $fh
    set fh [open $err r]
    set etext [read $fh]
    close $fh
    set bad [concat [simlog::failures $text] [simlog::failures $etext]]
    if {$rc || [llength $bad]} {
        foreach l [lsort -unique $bad] { puts stderr "  $l" }
        fail "$name: the simulation failed ([expr {$rc ? $msg : {an error in the log}}]; log $log)"
    }
    puts stderr [format "model.tcl: %s: %.1f s" $name [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return $text
}

proc pairs_of {name text} {
    if {[catch {modelfit::pairs $text} p]} { fail "$name: $p" }
    return $p
}

proc need_of {name pairs names} {
    if {[catch {modelfit::need $pairs $names} v]} { fail "$name: $v" }
    return $v
}

set dir [env_of SIGNOFF_DIR]
set header [need_file [env_of SIGNOFF_HEADER]]
set netlist [need_file [env_of SIGNOFF_NETLIST]]
set vdd [env_of SIGNOFF_VDD]
set temp [env_of SIGNOFF_TEMP]
set vref [env_of SIGNOFF_VREF]
set held [need_file [file join $root benches held.inc]]
set includes [list ".include \"$header\"" ".include \"$netlist\""]
set outputs $modelfit::outputs

# ---- resistors: the trim at every code, rcal; code 16 and rcal 10 C warmer ----
set lines [concat $includes {
    ".param b0=0 b1=0 b2=0 b3=0 b4=0"
    "vsup vdd 0 {vdd}"
    "vb0 t0 0 {b0*vdd}"
    "vb1 t1 0 {b1*vdd}"
    "vb2 t2 0 {b2*vdd}"
    "vb3 t3 0 {b3*vdd}"
    "vb4 t4 0 {b4*vdd}"
    "xtrim vdd 0 rs t0 t1 t2 t3 t4 trim"
    "vrs rs 0 0.09"
    "vrc top 0 {vref}"
    "xrc top 0 rcal"
    ".control"
}]
for {set c 0} {$c < 32} {incr c} {
    for {set b 0} {$b < 5} {incr b} { lappend lines "alterparam b$b = [expr {($c >> $b) & 1}]" }
    lappend lines reset op "let r = -0.09/i(vrs)" "echo \"r_$c = \$&r\""
    if {$c == 16} { lappend lines "let rcv = -$vref/i(vrc)" "echo \"rcal_cold = \$&rcv\"" }
}
set warm [expr {$temp + 10.0}]
foreach b {0 1 2 3} { lappend lines "alterparam b$b = 0" }
lappend lines "alterparam b4 = 1" reset "option temp = $warm" op \
    "let r = -0.09/i(vrs)" "echo \"r16_warm = \$&r\"" \
    "let rcv = -$vref/i(vrc)" "echo \"rcal_warm = \$&rcv\"" .endc
set rp [pairs_of resistors [run_deck $dir resistors $lines]]
set rlist {}
for {set c 0} {$c < 32} {incr c} { lappend rlist [lindex [need_of resistors $rp [list r_$c]] 0] }
if {[catch {modelfit::trim_law $rlist} law]} { fail "resistors: $law" }
lassign [need_of resistors $rp {r16_warm rcal_cold rcal_warm}] r16w rcal rcalw
set r16 [lindex $rlist 16]
set tc_core [expr {(double($r16w) / $r16 - 1.0) / 10.0}]
set tc_cal [expr {(double($rcalw) / $rcal - 1.0) / 10.0}]

# ---- core and output bank at both ends of the trim (codes 0 and 31) at the corner's supply,
# and at code 0 at 1.08 V and 1.32 V ----
set lines [concat $includes {
    ".param b0=0 b1=0 b2=0 b3=0 b4=0"
    "vsup vdd 0 {vdd}"
    "ven ens 0 {vdd}"
    "ren ens en 1k"
    "xcore vdd 0 en pb nb nc rsc inj core"
    "vrs rsc rs 0"
    "xsu vdd 0 en pb nb inj ok startup"
    "vb0 b0s 0 {b0*vdd}"
    "rb0 b0s t0 1k"
    "vb1 b1s 0 {b1*vdd}"
    "rb1 b1s t1 1k"
    "vb2 b2s 0 {b2*vdd}"
    "rb2 b2s t2 1k"
    "vb3 b3s 0 {b3*vdd}"
    "rb3 b3s t3 1k"
    "vb4 b4s 0 {b4*vdd}"
    "rb4 b4s t4 1k"
    "xtrim vdd 0 rs t0 t1 t2 t3 t4 trim"
    "xmir vdd 0 en pb ical s0 s1 k0 k1 k2 k3 mirrors"
    "xwpb pb 0 cparasitic c=250f"
    "xwnb nb 0 cparasitic c=30f"
    "xwical ical 0 cparasitic c=30f"
    "vcs ical icr 0"
    "xrc icr 0 rcal"
    "vk0 k0 0 0.6"
    "vk1 k1 0 0.6"
    "vk2 k2 0 0.6"
    "vk3 k3 0 0.6"
    "vs0 s0 0 0.6"
    "vs1 s1 0 0.6"
    ".save i(vrs) i(vcs) i(vk0) i(vk1) i(vk2) i(vk3) i(vs0) i(vs1)"
    ".control"
    "option noinit"
}]
foreach {tag code v} [list c0 0 $vdd c31 31 $vdd lo 0 1.08 hi 0 1.32] {
    for {set b 0} {$b < 5} {incr b} { lappend lines "alterparam b$b = [expr {($code >> $b) & 1}]" }
    # from the operating point the core rests: a 1 us step limit (benches/held.inc)
    lappend lines "alterparam vdd = $v" reset "tran 50n 40u 0 1u"
    foreach {n node} {ib vrs icl vcs isnk0 vk0 isnk1 vk1 isnk2 vk2 isnk3 vk3 isrc0 vs0 isrc1 vs1} {
        lappend lines "meas tran m_$n find i($node) at=39.8u" "meas tran p_$n find i($node) at=34.8u" \
            "let a = abs(m_$n)" "let moved = abs(m_$n/p_$n - 1)" \
            "echo \"${n}_$tag = \$&a\"" "echo \"moved_${n}_$tag = \$&moved\""
    }
}
lappend lines .endc
set cp [pairs_of core [run_deck $dir core $lines]]
foreach k [dict keys $cp moved_*] {
    if {[dict get $cp $k] > 1e-4} { fail "core: [string range $k 6 end] moved [dict get $cp $k] (relative) over the last 5 us: not settled" }
}
if {[catch {modelfit::core $cp [dict get $law r0] $temp} fit]} { fail "core: $fit" }

# ---- the transistors calibrated with the search's rule (benches/held.inc) ----
set lines [concat $includes [list ".include \"$held\"" ".control" "tran 50n 20u 0 1u"]]
foreach {n node} {isnk0 vk0 isnk1 vk1 isnk2 vk2 isnk3 vk3 isrc0 vs0 isrc1 vs1} {
    lappend lines "meas tran m_$n find i($node) at=19.8u" "meas tran p_$n find i($node) at=14.8u" \
        "let a = abs(m_$n)" "let moved = abs(m_$n/p_$n - 1)" \
        "echo \"t_$n = \$&a\"" "echo \"moved_t_$n = \$&moved\""
}
lappend lines "echo \"t_settled = \$&settled\"" "echo \"t_code = \$&code\"" .endc
set tp [pairs_of search [run_deck $dir search $lines]]
lassign [need_of search $tp {t_settled t_code}] settled code_tr
if {$settled != 1} { fail "search: the trim search did not settle" }
foreach k [dict keys $tp moved_*] {
    if {[dict get $tp $k] > 1e-4} { fail "search: [string range $k 6 end] moved over the last 5 us: not settled" }
}
set trans [dict create]
foreach o $outputs { dict set trans $o [lindex [need_of search $tp [list t_$o]] 0] }

# ---- the model at the corner, searched with the same rule ----
set card [format ".model gb gannet_bias nlnk=%.6g r0=%.6g tc_core=%.6g rcal=%.6g tc_cal=%.6g\
    m_snk=%.6g m_src=%.6g m_cal=%.6g kline=%.6g vdd0=%.6g t0c=%.6g" \
    [dict get $fit nlnk] [dict get $law r0] $tc_core $rcal $tc_cal \
    [dict get $fit m_snk] [dict get $fit m_src] [dict get $fit m_cal] [dict get $fit kline] $vdd $temp]
set fh [open [file join $dir model.params] w]
puts $fh "* gannet_bias model card fitted at corner $::env(SIGNOFF_CORNER) (benches/model.tcl)"
puts $fh $card
close $fh
set lines [list ".temp $temp" $card \
    "vsup vdd 0 $vdd" "ven en 0 $vdd" "vce ce 0 $vdd" "vrf vref 0 $vref" \
    "vt0 t0 0 0" "vt1 t1 0 0" "vt2 t2 0 0" "vt3 t3 0 0" "vt4 t4 0 0" \
    "vk0 k0 0 0.6" "vk1 k1 0 0.6" "vk2 k2 0 0.6" "vk3 k3 0 0.6" "vs0 s0 0 0.6" "vs1 s1 0 0.6" \
    "nbias vdd 0 en ce t0 t1 t2 t3 t4 vref vc cmp ok k0 k1 k2 k3 s0 s1 gb" \
    ".control" "let code = 0"]
foreach b {4 3 2 1 0} {
    lappend lines "alter vt$b dc = $vdd" op \
        "if v(cmp) > [expr {$vdd / 2.0}]" "let code = code + [expr {1 << $b}]" else "alter vt$b dc = 0" end
}
lappend lines op "echo \"m_code = \$&code\""
foreach {n node} {isnk0 vk0 isnk1 vk1 isnk2 vk2 isnk3 vk3 isrc0 vs0 isrc1 vs1} {
    lappend lines "let a = abs(i($node))" "echo \"m_$n = \$&a\""
}
lappend lines .endc
set mp [pairs_of model [run_deck $dir model $lines]]
set code_m [lindex [need_of model $mp {m_code}] 0]
set model [dict create]
foreach o $outputs { dict set model $o [lindex [need_of model $mp [list m_$o]] 0] }
if {[catch {modelfit::agreement $model $trans} agree]} { fail "agreement: $agree" }

foreach {n v} [list agree_pct $agree code_model $code_m code_transistors $code_tr \
        nlnk [dict get $fit nlnk] r0_kohm [expr {[dict get $law r0] / 1e3}] \
        tc_core_ppm [expr {$tc_core * 1e6}] rcal_kohm [expr {$rcal / 1e3}] \
        tc_cal_ppm [expr {$tc_cal * 1e6}] m_snk [dict get $fit m_snk] m_src [dict get $fit m_src] \
        m_cal [dict get $fit m_cal] kline_pct [expr {[dict get $fit kline] * 100.0}] \
        trim_fit_lsb [expr {abs([dict get $law fit_lsb])}] trim_dnl_lsb [expr {abs([dict get $law dnl_lsb])}]] {
    puts [format "%s = %.6g" $n $v]
}
