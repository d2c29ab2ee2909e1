# gannet-bias output mirror bank, drawn with the kit's Magic device generators.
# Top, in the NWell: the PMOS line on pb, twelve 4/10 units in one common-centroid row
# F C A B C F | F C B A C F (A isrc0, B isrc1, C the cal copy cd, F the nref feed nf) between two
# dummies. Below it, the NMOS bank: six columns K0 R1 K1 K2 R2 K3 between two dummy columns, each
# column one sink (K) or nref unit (R) stacked upright: the three 14/10 bottoms (d at the foot on
# vss, then b, a) and the 20/2 cascode on top. The nref units sit symmetric about the middle, the
# sinks in pairs K0/K3 and K1/K2 about it. Bias, power-down and cal switch devices to the right.
# Each row's nets run on Metal3 straps; the series nodes on short Metal3 bars in the gaps
# between a column's devices, where the bottoms' gates join on Metal1 across the bank (nref).
# Run from the project's root; writes build/gds/mirrors.gds.

units microns
snap internal
drc off
load mirrors
source layout/draw.tcl

# straps of a row: a Metal2 riser from (x, y) to the net's strap, which grows to reach it
proc tostrap {row net x y} {
    global straps reach
    set ys [dict get $straps($row) $net]
    m2line $x $y $ys
    via 2 $x $ys
    dict lappend reach($row) $net $x
}
proc drawstraps {row x1 x2} {
    global straps reach
    dict for {net ys} $straps($row) {
        set xs [list $x1 $x2]
        if {[dict exists $reach($row) $net]} { lappend xs {*}[dict get $reach($row) $net] }
        r m3 [expr {[tcl::mathfunc::min {*}$xs]-0.3}] [expr {$ys-0.15}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}] [expr {$ys+0.15}]
    }
}

# ---- NMOS bank: columns of d, b, a (14/10 as two 7/10 fingers) and the cascode (20/2) ----
set pitch 22.06
set yd 0.0 ; set yb 8.94 ; set ya 17.88 ; set yc 26.82
set gkb 8.34 ; set gka 17.28 ; set gk 26.22
set straps(c) [dict create ical 1.0 en 1.6 enb 2.2 cal_en 2.8 cenb 3.4 vss 4.0 nf 4.6 \
    nref 5.4 isnk0 6.2 isnk1 7.0 isnk2 7.8 isnk3 8.6 ncas 9.6]
dict for {n v} $straps(c) { dict set straps(c) $n [expr {$yc + $v}] }
set reach(c) {}
set order {dummy isnk0 nref isnk1 isnk2 nref isnk3 dummy}
for {set i 0} {$i < 8} {incr i} {
    set x0 [expr {$i*$pitch}]
    set out [lindex $order $i]
    set cd [dev nmos d$i $x0 $yd 7 10 2]
    set cb [dev nmos b$i $x0 $yb 7 10 2]
    set ca [dev nmos a$i $x0 $ya 7 10 2]
    lassign $cd c0 c1 c2
    if {$out eq "dummy"} {
        # every terminal on vss: the stripes run through from the tie strip, gates join them
        foreach c $cd { m2line $c -0.92 [expr {$ya+7.34}] ; via 1 $c -0.92 }
        r m1 $x0 [expr {$yd+0.07}] [expr {$x0+0.3}] [expr {$yd+0.44}]
        r m1 $x0 [expr {$yd+7.30}] [expr {$x0+0.3}] [expr {$yb+0.44}]
        r m1 $x0 [expr {$yb+7.30}] [expr {$x0+0.3}] [expr {$ya+0.44}]
        r m1 $x0 [expr {$ya+7.30}] [expr {$x0+0.3}] [expr {$ya+7.67}]
        r m1 $c0 [expr {$yd+7.51}] $c2 [expr {$yb+0.23}]
        r m1 $c0 [expr {$yb+7.51}] $c2 [expr {$ya+0.23}]
        continue
    }
    # d: source to the tie strip
    m2line $c1 -0.92 0.5 ; via 1 $c1 -0.92
    # series nodes: the outer stripes of the lower device and the middle one of the upper
    foreach {ylo yhi yg} [list $yd $yb $gkb $yb $ya $gka] {
        foreach c [list $c0 $c2] { m2line $c [expr {$ylo+7.0}] [expr {$yg+0.25}] ; via 2 $c $yg }
        m2line $c1 [expr {$yg-0.25}] [expr {$yhi+0.6}] ; via 2 $c1 $yg
        r m3 [expr {$c0-0.25}] [expr {$yg-0.15}] [expr {$c2+0.25}] [expr {$yg+0.15}]
    }
    # gates of d, b, a: Metal1 across the gaps, and on to the next column
    set xn [expr {$i < 6 ? $c2 + $pitch - 20.76 : $c2}]
    r m1 $c0 [expr {$yd+7.51}] $xn [expr {$yb+0.23}]
    r m1 $c0 [expr {$yb+7.51}] $xn [expr {$ya+0.23}]
    # cascode, centred over the column: source to the a-device's drains, drains to the output
    set cc [dev nmos c$i [expr {$x0+8.0}] $yc 10 2 2]
    foreach c [list $c0 $c2] { m2line $c [expr {$ya+7.0}] [expr {$gk+0.25}] ; via 2 $c $gk }
    m2line [lindex $cc 1] [expr {$gk-0.25}] [expr {$yc+0.6}] ; via 2 [lindex $cc 1] $gk
    r m3 [expr {$c0-0.25}] [expr {$gk-0.15}] [expr {$c2+0.25}] [expr {$gk+0.15}]
    foreach k {0 2} { via 2 [lindex $cc $k] [dict get $straps(c) $out] }
    set g [expr {[lindex $cc 0] + 1.19}]
    via 1 $g [expr {$yc+10.59}]
    tostrap c ncas $g [expr {$yc+10.59}]
    # nref units: the gate line up to the nref strap (wide-swing diode)
    if {$out eq "nref"} {
        via 1 [expr {$x0+5.3}] $gka
        tostrap c nref [expr {$x0+5.3}] $gka
    }
}
ptap -0.5 -1.0 177.5 -0.84

# ---- bias, power-down and cal-enable NMOS, right of the bank ----
set cs [dev nmos xls 178.0 $yc 4 1 1]
r m1 178.0 [expr {$yc+4.30}] 178.3 [expr {$yc+4.67}]
tostrap c nf [lindex $cs 0] [expr {$yc+4.0}]
tostrap c nref [lindex $cs 1] [expr {$yc+4.0}]
foreach {name x l d s g} {
    xbn 181.0 10 ncas vss ncas  xenr 193.5 0.13 nref vss enb  xenc 196.0 0.13 ncas vss enb
    xcin 198.5 0.13 cenb vss cal_en  xein 201.0 0.13 enb vss en
} {
    set cs [dev nmos $name $x $yc 0.3 $l 1 viasrc 0 viadrn 0]
    foreach pt [smallpins $cs $yc 1.04] net [list $d $s $g] { tostrap c $net {*}$pt }
}
set ytop 38.5
ptap -0.5 [expr {$ytop-0.08}] 227.0 [expr {$ytop+0.08}]
# vss: the cascode row's strap to both tie strips
vstrap m4 203.5 [dict get $straps(c) vss] $ytop
via 3 203.5 [dict get $straps(c) vss] ; stack 203.5 $ytop
dict lappend reach(c) vss 203.5
stack 177.2 -0.92
vstrap m4 177.2 -0.92 [dict get $straps(c) vss]
via 3 177.2 [dict get $straps(c) vss]
dict lappend reach(c) vss 177.2

# ---- PMOS line on pb ----
set yP 40.5
set straps(p) [dict create vdd 0.9 isrc0 1.6 isrc1 2.3 cd 3.0 nf 3.7 pb 5.3]
dict for {n v} $straps(p) { dict set straps(p) $n [expr {$yP + $v}] }
set reach(p) {}
set line {dummy nf cd isrc0 isrc1 cd nf nf cd isrc1 isrc0 cd nf dummy}
for {set j 0} {$j < 14} {incr j} {
    set x [expr {6.04 + $j*11.7}]
    set d [lindex $line $j]
    set w [expr {$d eq "cd" || $d eq "dummy" ? 4 : 3.97}]
    set h [expr {$w + 0.74}]
    set cs [dev pmos p$j $x $yP $w 10 1]
    lassign $cs c0 c1
    if {$d eq "dummy"} {
        r m1 [expr {$c0-0.15}] [expr {$yP+0.07}] [expr {$c0+0.15}] [expr {$yP+0.44}]
        r m1 [expr {$c0-0.15}] [expr {$yP+$h-0.44}] [expr {$c0+0.15}] [expr {$yP+$h-0.07}]
        foreach c $cs {
            via 2 $c [dict get $straps(p) vdd]
            m2line $c [expr {$yP+$h-0.5}] [expr {$yP+6.28}] ; via 1 $c [expr {$yP+6.28}]
        }
        continue
    }
    via 2 $c0 [dict get $straps(p) $d]
    via 2 $c1 [dict get $straps(p) vdd]
    set g [expr {$c0 + 5.19}]
    via 1 $g [expr {$yP+$h-0.15}]
    tostrap p pb $g [expr {$yP+$h-0.15}]
}
# the feed's drain down to the cascode row's nf strap (xls) on Metal4
vstrap m4 176.5 [dict get $straps(c) nf] [dict get $straps(p) nf]
via 3 176.5 [dict get $straps(c) nf] ; via 3 176.5 [dict get $straps(p) nf]
dict lappend reach(c) nf 176.5 ; dict lappend reach(p) nf 176.5

# ---- bias and cal PMOS, right of the line: xbp (ncas), xcsw, xcip, xeip ----
set cs [dev pmos xbp 205.0 $yP 1 10 1]
lassign $cs c0 c1
tostrap c ncas $c0 [expr {$yP+0.6}]
via 2 $c1 [dict get $straps(p) vdd] ; dict lappend reach(p) vdd $c1
via 1 [expr {$c0+5.19}] [expr {$yP+1.59}]
tostrap p pb [expr {$c0+5.19}] [expr {$yP+1.59}]
foreach {name x w d s g} {xcsw 218.0 2 ical cd cenb  xcip 221.0 0.3 cenb vdd cal_en  xeip 224.0 0.3 enb vdd en} {
    set cs [dev pmos $name $x $yP $w 0.13 1 viasrc 0 viadrn 0]
    set pts [smallpins $cs $yP [expr {$w+0.74}]]
    tostrap c $d {*}[lindex $pts 0]
    tostrap p $s {*}[lindex $pts 1]
    tostrap c $g {*}[lindex $pts 2]
}
ntap 5.5 [expr {$yP+6.2}] 227.0 [expr {$yP+6.36}]
r nwell 5.0 [expr {$ytop+0.9}] 227.5 [expr {$yP+7.0}]

drawstraps c 0.0 176.0
drawstraps p 6.0 170.0

# ---- ports ----
foreach net {isnk0 isnk1 isnk2 isnk3 en cal_en vss ical} {
    set ys [dict get $straps(c) $net]
    pin $net m3 0.0 [expr {$ys-0.15}] 1.0 [expr {$ys+0.15}]
}
foreach net {vdd isrc0 isrc1 pb} {
    set ys [dict get $straps(p) $net]
    pin $net m3 6.0 [expr {$ys-0.15}] 7.0 [expr {$ys+0.15}]
}

select top cell
file mkdir build/gds
gds write build/gds/mirrors.gds
quit -noprompt
