# logic.tcl: the logic's self-checking bench around the model. The search as written
# (rtl/sar.sv, with the kit cells' Verilog for its two clock gates) runs event-driven in Icarus
# through ngspice's d_cosim (tb/sar_cosim.sv: one input vector, one output vector and the
# unknown flag) and trims the Verilog-A model (model/gannet_bias.va) in one transient. Bridges
# stand between them: adc_bridge on clk, en, ok, ovr_en, trim_ovr, cmp and por_n at half the
# supply, dac_bridge on code, done, cal_en, strobe and unknown at the supply. The model has no
# power-on reset: por_n is held at the supply, and en resets the logic. The bench's clock (500 kHz),
# enable, override and trim_ovr come through 1 kOhm with 10 ns edges, VREF through 10 kOhm.
#
# Each trim case is its own instance of the model, with the card's nlnk times the case's factor,
# so the equation's crossing c* runs from below code 0 to past code 31. Only the case's instance
# has its en high; the others hold cmp and ok at 0 V, and the deck sums them into the one cmp
# and ok that the logic reads. The card is the one that the model bench fitted at tt (signoff
# sim signoff/gannet.toml model --corner tt), typed in here; this bench reads no other bench's
# output. Its factors put every crossing at least 0.45 LSB from a code boundary at tt; a
# crossing within 0.1 LSB of one would accept either neighbour (scripts/logic_post.tcl).
#
# Then, on the instance of factor 1.095 (code 23 at tt), the cases that a user sees: the
# override after done (at once, followed, released), the clock and VREF gone after done (with an
# override while the clock is stopped), en cycled, the override mid-search and left, the clock
# stopped mid-search, and VREF absent at en rising. Every event falls in the middle of the
# clock's low phase. scripts/logic_post.tcl reads the trace and judges each case; the bench
# prints a line a case and `failures = N`, and exits 1 only when the simulation fails or a
# measurement can't be made.

set root [pwd]
set bench_name logic.tcl
source [file join $root scripts bench.tcl]
source [file join $root scripts simlog.tcl]
source [file join $root scripts logic_post.tcl]

set dir [env_of SIGNOFF_DIR]
set vdd [env_of SIGNOFF_VDD]
set temp [env_of SIGNOFF_TEMP]
set vref [env_of SIGNOFF_VREF]
set fclk [env_of SIGNOFF_FCLK]
env_of PDK_ROOT
foreach {n v} [list SIGNOFF_VDD $vdd SIGNOFF_TEMP $temp SIGNOFF_VREF $vref SIGNOFF_FCLK $fclk] {
    if {![string is double -strict $v]} { fail "$n = '$v' is not a number" }
}
set T [expr {1.0 / $fclk}]

# the model card fitted at tt by the model bench (nlnk is scaled per case)
set card [dict create nlnk 3.07996 r0 77907.1 tc_core -0.00124268 rcal 400233 tc_cal -0.00227892 \
    m_snk 0.996958 m_src 0.993715 m_cal 1.00806 kline 0.0333712 vdd0 1.2 t0c 27]
# core current factors: below code 0 (0.5, 0.7), inside the range with c* at mid-code (0.735 to
# 1.220: codes 0, 1, 4, 8, 12, 15, 16, 20, 23, 27, 30, 31 at tt) and past code 31 (1.25, 1.5)
set factors {0.500 0.700 0.735 0.751 0.798 0.860 0.923 0.970 0.985 1.048 1.095 1.157 1.204 1.220
             1.250 1.500}
set fnom 1.095

# ---- the schedule, in clock cycles: the clock rises at k T; events fall at (n + 0.75) T ----
proc at {n} { return [expr {($n + 0.75) * $::T}] }
set us1 1e-7   ;# 0.1 us: the override's multiplexer has answered, no clock edge has come

set instances {}     ;# {name factor}
set ev [dict create] ;# source -> list of {time level}: en, en_NAME, ovr_en, to0..to4, vref
set stops {}         ;# {from to}: clock held low
set cases {}

proc ev {src t level} { dict lappend ::ev $src [list $t $level] }
proc enable {inst t level} {
    ev en $t $level
    ev en_$inst $t $level
}
proc trim_ovr {t code} {
    for {set b 0} {$b < 5} {incr b} { ev to$b $t [expr {($code >> $b) & 1}] }
}
proc expect {factor v} {
    global card vdd temp
    if {[catch {logic::expected_code $card $factor $v $vdd $temp} e]} { fail $e }
    return $e
}
proc model_note {e} { return [format ", model's c* %.2f" [dict get $e cstar]] }

# a trim case from cycle N: en low for 4 cycles, then high for 37 (done comes after 34);
# returns its calibration check (en low at N + 2, searching at 12 cycles, read at 36)
proc window {n inst factor} {
    set e [expect $factor $::vref]
    set en [expr {$n + 4}]
    enable $inst [at $en] 1
    enable $inst [at [expr {$en + 37}]] 0
    return [list calib [at [expr {$n + 2}]] [at [expr {$en + 12}]] [at [expr {$en + 36}]] \
        [dict get $e accept] [model_note $e]]
}

set n 0
set i 0
foreach f $factors {
    set inst f$i
    lappend instances [list $inst $f]
    lappend cases "trim_f$f" [list [window $n $inst $f]]
    incr n 41
    incr i
}

lappend instances [list nom $fnom]
set enom [dict get [expect $fnom $vref] code]

# calibrate, then override after done: at once, followed, released
set e [expr {$n + 4}]
enable nom [at $e] 1
set first [at [expr {$e + 36}]]
lappend cases cal_nominal [list [list calib [at [expr {$n + 2}]] [at [expr {$e + 12}]] $first \
    [dict get [expect $fnom $vref] accept] [model_note [expect $fnom $vref]]]]
ev ovr_en [at [expr {$e + 38}]] 1
trim_ovr [at [expr {$e + 38}]] 13
trim_ovr [at [expr {$e + 40}]] 18
ev ovr_en [at [expr {$e + 42}]] 0
trim_ovr [at [expr {$e + 43}]] 0
lappend cases ovr_after_done [list \
    [list levels [expr {[at [expr {$e + 38}]] + $us1}] {code 13 done 1 cal_en 0} "raised"] \
    [list levels [expr {[at [expr {$e + 40}]] + $us1}] {code 18 done 1 cal_en 0} "trim_ovr changed"] \
    [list held [expr {[at [expr {$e + 42}]] + $us1}] [at [expr {$e + 46}]] {code done cal_en} \
        [list code $enom done 1 cal_en 0] "released"]]

# the clock and VREF gone after done, an override while the clock is stopped
set s [expr {$e + 46}]
lappend stops [list [at $s] [at [expr {$s + 50}]]]
ev vref [at $s] 0
ev vref [at [expr {$s + 50}]] 1
ev ovr_en [at [expr {$s + 20}]] 1
trim_ovr [at [expr {$s + 20}]] 5
ev ovr_en [at [expr {$s + 25}]] 0
trim_ovr [at [expr {$s + 26}]] 0
lappend cases stop_after_done [list \
    [list held [expr {[at $s] + $us1}] [expr {[at [expr {$s + 20}]] - $us1}] {code done cal_en} \
        [list code $enom done 1 cal_en 0] "clock and VREF gone"] \
    [list levels [expr {[at [expr {$s + 20}]] + $us1}] {code 5 done 1 cal_en 0} "override, no clock"] \
    [list held [expr {[at [expr {$s + 25}]] + $us1}] [at [expr {$s + 50}]] {code done cal_en} \
        [list code $enom done 1 cal_en 0] "override released"] \
    [list levels [at [expr {$s + 54}]] [list code $enom done 1 cal_en 0] "clock back"]]

# en cycled: low clears, high calibrates again to the same code
set n [expr {$s + 55}]
enable nom [at $n] 0
set e [expr {$n + 4}]
enable nom [at $e] 1
lappend cases en_cycle [list \
    [list levels [at [expr {$n + 2}]] {code 16 done 0 cal_en 0} "en low"] \
    [list calib [at [expr {$n + 2}]] [at [expr {$e + 12}]] [at [expr {$e + 36}]] \
        [dict get [expect $fnom $vref] accept] [model_note [expect $fnom $vref]]] \
    [list same $first [at [expr {$e + 36}]]]]

# the override raised mid-search and left: done 0 and code 16 until en is cycled
set n [expr {$e + 37}]
enable nom [at $n] 0
set e [expr {$n + 4}]
enable nom [at $e] 1
ev ovr_en [at [expr {$e + 12}]] 1
trim_ovr [at [expr {$e + 12}]] 7
ev ovr_en [at [expr {$e + 17}]] 0
trim_ovr [at [expr {$e + 18}]] 0
set n [expr {$e + 61}]
enable nom [at $n] 0
set e2 [expr {$n + 4}]
enable nom [at $e2] 1
lappend cases ovr_mid_search [list \
    [list levels [at [expr {$e + 11}]] {done 0 cal_en 1} "searching"] \
    [list levels [expr {[at [expr {$e + 12}]] + $us1}] {code 7 done 1 cal_en 0} "raised"] \
    [list held [expr {[at [expr {$e + 17}]] + $us1}] [at [expr {$e + 61}]] {code done cal_en} \
        {code 16 done 0 cal_en 0} "released"] \
    [list calib [at [expr {$n + 2}]] [at [expr {$e2 + 12}]] [at [expr {$e2 + 36}]] \
        [dict get [expect $fnom $vref] accept] "[model_note [expect $fnom $vref]], en cycled"]]

# the clock stopped mid-search for 30 cycles: the search waits, then ends as it would have
set n [expr {$e2 + 37}]
enable nom [at $n] 0
set e [expr {$n + 4}]
enable nom [at $e] 1
lappend stops [list [at [expr {$e + 14}]] [at [expr {$e + 44}]]]
lappend cases stop_mid_search [list \
    [list held [at [expr {$e + 14}]] [at [expr {$e + 44}]] {code done cal_en} {} "clock stopped"] \
    [list levels [at [expr {$e + 14}]] {done 0 cal_en 1} "stopped"] \
    [list calib [at [expr {$n + 2}]] [at [expr {$e + 12}]] [at [expr {$e + 66}]] \
        [dict get [expect $fnom $vref] accept] [model_note [expect $fnom $vref]]]]

# VREF absent at en rising: every bit kept, code 31 and done
set n [expr {$e + 67}]
enable nom [at $n] 0
ev vref [at [expr {$n + 1}]] 0
set e [expr {$n + 4}]
enable nom [at $e] 1
enable nom [at [expr {$e + 37}]] 0
ev vref [at [expr {$e + 37}]] 1
set e0 [expect $fnom 0]
lappend cases noref [list [list calib [at [expr {$n + 2}]] [at [expr {$e + 12}]] \
    [at [expr {$e + 36}]] [dict get $e0 accept] ", VREF 0 V"]]
set nend [expr {$e + 40}]
set tstop [at $nend]
lappend cases unknown [list [list never unk 0 $tstop]]

# ---- the deck ----

# a PWL source from EVENTS ({time level}, level 0 or 1 of FULL volts) from level INIT, 10 ns edges
proc pwl {events full {init 0}} {
    set last [expr {$init * $full}]
    set pts [list 0 $last]
    foreach e [lsort -real -index 0 $events] {
        lassign $e t l
        set v [expr {$l * $full}]
        if {$v == $last} continue
        lappend pts [format %.9g [expr {$t - 5e-9}]] $last [format %.9g [expr {$t + 5e-9}]] $v
        set last $v
    }
    return "pwl([join $pts { }])"
}

# the clock: rises at k T, falls at (k + 0.5) T, held low through each stop
proc clock_pwl {tstop full} {
    set pts [list 0 0]
    for {set k 1} {$k * $::T < $tstop} {incr k} {
        set tr [expr {$k * $::T}]
        set skip 0
        foreach s $::stops {
            if {$tr > [lindex $s 0] && $tr < [lindex $s 1]} { set skip 1 }
        }
        if {$skip} continue
        set tf [expr {$tr + 0.5 * $::T}]
        lappend pts [format %.9g [expr {$tr - 5e-9}]] 0 [format %.9g [expr {$tr + 5e-9}]] $full \
            [format %.9g [expr {$tf - 5e-9}]] $full [format %.9g [expr {$tf + 5e-9}]] 0
    }
    return "pwl([join $pts { }])"
}

set lines [list "* logic bench: gannet_sar through d_cosim around the gannet_bias model (written by benches/logic.tcl)" \
    ".temp $temp" \
    "vsup vdd 0 $vdd" \
    "vout out 0 0.6" \
    "vclks clks 0 [clock_pwl $tstop $vdd]" \
    "rclk clks clk 1k" \
    "vens ens 0 [pwl [dict get $ev en] $vdd]" \
    "ren ens en 1k" \
    "vovrs ovrs 0 [pwl [dict get $ev ovr_en] $vdd]" \
    "rovr ovrs ovr_en 1k"]
for {set b 0} {$b < 5} {incr b} {
    lappend lines "vto${b}s to${b}s 0 [pwl [dict get $ev to$b] $vdd]" "rto$b to${b}s to$b 1k"
}
lappend lines "vrefs vrefs 0 [pwl [dict get $ev vref] $vref 1]" "rref vrefs vref 10k"
set cmps {}
set oks {}
foreach x $instances {
    lassign $x inst f
    set c [dict replace $card nlnk [expr {[dict get $card nlnk] * $f}]]
    set m "gb_$inst gannet_bias"
    dict for {k v} $c { append m " $k=[format %.10g $v]" }
    lappend lines "* instance $inst: core current x $f" \
        "vens_$inst ens_$inst 0 [pwl [dict get $ev en_$inst] $vdd]" \
        "ren_$inst ens_$inst en_$inst 1k" \
        "n$inst vdd 0 en_$inst cal_en code0 code1 code2 code3 code4 vref vc_$inst cmp_$inst ok_$inst\
            out out out out out out gb_$inst" \
        ".model $m"
    lappend cmps "v(cmp_$inst)"
    lappend oks "v(ok_$inst)"
}
lappend lines "* the case's instance drives cmp and ok; every other one holds them at 0 V" \
    "bcmp cmp 0 v = [join $cmps +]" \
    "bok ok 0 v = [join $oks +]" \
    "* por_n at the supply: around the model en alone resets the logic" \
    "rpor vdd por_n 1k" \
    "aadc \[clk en ok ovr_en to0 to1 to2 to3 to4 cmp por_n\] \[dclk den dok dovr dt0 dt1 dt2 dt3 dt4 dcmp dpor\] sar_adc" \
    ".model sar_adc adc_bridge in_low=[expr {$vdd / 2.0}] in_high=[expr {$vdd / 2.0}] rise_delay=10p fall_delay=10p" \
    "asar \[dclk den dok dovr dt0 dt1 dt2 dt3 dt4 dcmp dpor\] \[dc0 dc1 dc2 dc3 dc4 ddone dcal dstb dunk\] sar_vvp" \
    ".model sar_vvp d_cosim simulation=\"ivlng\" sim_args=\[\"sar_cosim.vvp\"\] delay=1n" \
    "adac \[dc0 dc1 dc2 dc3 dc4 ddone dcal dstb dunk\] \[code0 code1 code2 code3 code4 done cal_en strobe unk\] sar_dac" \
    ".model sar_dac dac_bridge out_low=0 out_high=$vdd t_rise=1n t_fall=1n" \
    ".save v(clk) v(en) v(ok) v(ovr_en) v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(cal_en) v(unk)" \
    ".control" \
    "tran 100n $tstop" \
    "set wr_singlescale" \
    "set wr_vecnames" \
    "wrdata logic.dat v(clk) v(en) v(ok) v(ovr_en) v(code0) v(code1) v(code2) v(code3) v(code4) v(done) v(cal_en) v(unk)" \
    ".endc" \
    ".end"

# ---- compile, run, judge ----
cd $dir
file delete -force logic.dat sar_cosim.vvp
set cells_v [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell verilog]
set srcs [list [need_file [file join $root tb sar_cosim.sv]] [need_file [file join $root rtl sar.sv]] \
    [need_file [file join $cells_v sg13g2_stdcell.v]] [need_file [file join $cells_v sg13g2_udp.v]]]
if {[catch {exec iverilog -g2012 -s gannet_sar_cosim -o sar_cosim.vvp {*}$srcs 2> iverilog.log} msg]} {
    fail "iverilog failed on rtl/sar.sv with the d_cosim wrapper (see $dir/iverilog.log): $msg"
}
set fh [open logic.sp w]
puts $fh [join $lines \n]
close $fh
set t0 [clock milliseconds]
set rc [catch {exec ngspice -b logic.sp > logic.log 2> logic.err < /dev/null} msg]
set fh [open logic.log r]
set text [read $fh]
close $fh
set fh [open logic.err r]
append text \n [read $fh]
close $fh
# the wrapper names each unknown output on the log; that is the unknown case's miss, judged
# from the trace, not a failed simulation
set named [regexp -all -line {^gannet_sar_cosim: unknown logic output} $text]
regsub -all -line {^gannet_sar_cosim: unknown logic output.*$} $text {} text
set bad [simlog::failures $text]
if {$rc || [llength $bad]} {
    foreach l [lsort -unique $bad] { puts stderr "  $l" }
    fail "the simulation failed ([expr {$rc ? $msg : {an error in the log}}]; log $dir/logic.log)"
}
puts stderr [format "logic.tcl: ngspice %.1f s, %d cases, %.0f us simulated" \
    [expr {([clock milliseconds] - $t0) / 1000.0}] [expr {[llength $cases] / 2}] [expr {$tstop * 1e6}]]

if {[catch {
    set tr [logic::load_trace [file join $dir logic.dat] $vdd]
    lassign [logic::judge $tr $cases] out failures
} msg]} { fail $msg }
foreach l $out { puts $l }
if {$named} { puts stderr "logic.tcl: the wrapper named $named unknown logic outputs on $dir/logic.log" }
puts "failures = $failures"
exit 0
