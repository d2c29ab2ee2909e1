# gannet-bias output mirror bank, drawn with the kit's Magic device generators.
# Top, in the NWell: the PMOS line on pb, fourteen 4/10 units in one common-centroid row
# C A C B C F C | C F C B C A C (A isrc0, B isrc1, F the nref feed nf, C the calibration copy)
# between two dummies, mirror-symmetric about its middle: the left half's sources on the left,
# the right half's on the right. The copy's four strings of two pair C units two slots apart,
# the tops (vdd to c1..c4) at slots 0, 4, 9, 13 and the bottoms (c1..c4 to ical) at 2, 6, 7, 11,
# so that tops and bottoms each have the row's centroid; each mid node c1..c4 on a short Metal3
# strap over the one unit between its pair. Below it, the NMOS bank: six columns K0 R1 K1 K2 R2
# K3 between two dummy columns, each column one sink (K) or nref half unit (R) stacked upright:
# the three 10 um long bottoms (d at the foot on vss, then b, a) and the 2 um cascode on top; a
# sink's devices 14/10 and 20/2 as two fingers, a half unit's one finger of each (7/10, 10/2).
# The nref halves sit symmetric about the middle, the sinks in pairs K0/K3 and K1/K2 about it.
# Bias and power-down devices to the right of each row. Each row's nets run on Metal3 straps;
# the series nodes on short Metal3 bars in the gaps between a column's devices, where the
# bottoms' gates join on Metal1 across the bank (nref). The feed's drain comes down to the
# cascode row (Mls) on Metal4 right of the PMOS line.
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

# ---- NMOS bank: columns of d, b, a (10 um long) and the cascode (2 um) ----
# a sink's column (K) and a dummy's: 14/10 bottoms as two 7/10 fingers, source in the middle,
# and the 20/2 cascode as two fingers; an nref half unit's (R): one finger of each, source on the
# left. Columns 1 um apart.
set yd 0.0 ; set yb 8.94 ; set ya 17.88 ; set yc 26.82
set gkb 8.34 ; set gka 17.28 ; set gk 26.22
set straps(c) [dict create en 1.6 enb 2.2 vss 4.0 nf 4.6 \
    nref 5.4 isnk0 6.2 isnk1 7.0 isnk2 7.8 isnk3 8.6 ncas 9.6]
dict for {n v} $straps(c) { dict set straps(c) $n [expr {$yc + $v}] }
set reach(c) {}
set order {dummy isnk0 nref isnk1 isnk2 nref isnk3 dummy}
set xs {}
set x0 0.0
foreach out $order {
    lappend xs $x0
    set x0 [expr {$x0 + ($out eq "nref" ? 10.68 : 21.06) + 1.0}]
}
set xb [expr {$x0 - 1.0}]
for {set i 0} {$i < 8} {incr i} {
    set x0 [lindex $xs $i]
    set out [lindex $order $i]
    set nf [expr {$out eq "nref" ? 1 : 2}]
    set cd [dev nmos d$i $x0 $yd 7 10 $nf]
    set cb [dev nmos b$i $x0 $yb 7 10 $nf]
    set ca [dev nmos a$i $x0 $ya 7 10 $nf]
    set c0 [lindex $cd 0]
    set cn [lindex $cd end]
    if {$out eq "dummy"} {
        # every terminal on vss: the stripes run through from the tie strip, gates join them
        foreach c $cd { m2line $c -0.92 [expr {$ya+7.34}] ; via 1 $c -0.92 }
        r m1 $x0 [expr {$yd+0.07}] [expr {$x0+0.3}] [expr {$yd+0.44}]
        r m1 $x0 [expr {$yd+7.30}] [expr {$x0+0.3}] [expr {$yb+0.44}]
        r m1 $x0 [expr {$yb+7.30}] [expr {$x0+0.3}] [expr {$ya+0.44}]
        r m1 $x0 [expr {$ya+7.30}] [expr {$x0+0.3}] [expr {$ya+7.67}]
        r m1 $c0 [expr {$yd+7.51}] $cn [expr {$yb+0.23}]
        r m1 $c0 [expr {$yb+7.51}] $cn [expr {$ya+0.23}]
        continue
    }
    # each device's source and drain stripes: the middle and the outer two of a sink's, the
    # left and the right one of a half unit's
    if {$nf == 2} { set src [lindex $cd 1] ; set drn [list $c0 $cn] } \
    else { set src $c0 ; set drn [list $cn] }
    # d: source to the tie strip
    m2line $src -0.92 0.5 ; via 1 $src -0.92
    # series nodes: the drain stripes of the lower device and the source stripe of the upper
    foreach {ylo yhi yg} [list $yd $yb $gkb $yb $ya $gka] {
        foreach c $drn { m2line $c [expr {$ylo+7.0}] [expr {$yg+0.25}] ; via 2 $c $yg }
        m2line $src [expr {$yg-0.25}] [expr {$yhi+0.6}] ; via 2 $src $yg
        r m3 [expr {$c0-0.25}] [expr {$yg-0.15}] [expr {$cn+0.25}] [expr {$yg+0.15}]
    }
    # gates of d, b, a: Metal1 across the gaps, and on to the next column's first stripe
    set xn [expr {$i < 6 ? [lindex $xs [expr {$i+1}]] + 0.15 : $cn}]
    r m1 $c0 [expr {$yd+7.51}] $xn [expr {$yb+0.23}]
    r m1 $c0 [expr {$yb+7.51}] $xn [expr {$ya+0.23}]
    # cascode, centred over the column: source to the a-device's drains, drains to the output
    set xcc [expr {$x0 + ($nf == 2 ? 8.0 : 4.0)}]
    set cc [dev nmos c$i $xcc $yc 10 2 $nf]
    if {$nf == 2} { set csrc [lindex $cc 1] ; set cdrn [list [lindex $cc 0] [lindex $cc 2]] } \
    else { set csrc [lindex $cc 0] ; set cdrn [list [lindex $cc 1]] }
    foreach c $drn { m2line $c [expr {$ya+7.0}] [expr {$gk+0.25}] ; via 2 $c $gk }
    m2line $csrc [expr {$gk-0.25}] [expr {$yc+0.6}] ; via 2 $csrc $gk
    r m3 [expr {$c0-0.25}] [expr {$gk-0.15}] [expr {$cn+0.25}] [expr {$gk+0.15}]
    foreach c $cdrn { via 2 $c [dict get $straps(c) $out] }
    set g [expr {[lindex $cc 0] + 1.19}]
    via 1 $g [expr {$yc+10.59}]
    tostrap c ncas $g [expr {$yc+10.59}]
    # nref units: the gate line up to the nref strap (wide-swing diode)
    if {$out eq "nref"} {
        via 1 [expr {$x0+5.3}] $gka
        tostrap c nref [expr {$x0+5.3}] $gka
    }
}
ptap -0.5 -1.0 [expr {$xb+2.02}] -0.84

# ---- bias and power-down NMOS, right of the bank ----
set xr [expr {$xb+2.52}]
set cs [dev nmos xls $xr $yc 4 1 1]
r m1 $xr [expr {$yc+4.30}] [expr {$xr+0.3}] [expr {$yc+4.67}]
tostrap c nf [lindex $cs 0] [expr {$yc+4.0}]
tostrap c nref [lindex $cs 1] [expr {$yc+4.0}]
foreach {name dx l d s g} {
    xbn 3.0 10 ncas vss ncas  xenr 15.5 0.13 nref vss enb  xenc 18.0 0.13 ncas vss enb
    xein 20.5 0.13 enb vss en
} {
    set cs [dev nmos $name [expr {$xr+$dx}] $yc 0.3 $l 1 viasrc 0 viadrn 0]
    foreach pt [smallpins $cs $yc 1.04] net [list $d $s $g] { tostrap c $net {*}$pt }
}

# ---- PMOS line on pb: unit slots 0..13 between the dummies ----
set ytop 38.5 ; set yP 40.5
# ical, which moves at each cal_en edge (the preamp's kickback), runs between a vdd shield (vdds,
# joined to vdd at every vdd column) and the copy's own mid-node straps, away from the outputs'
# and the feed's straps (design notes 61)
set straps(p) [dict create vdd 0.9 isrc0 1.5 isrc1 2.1 vdds 2.7 ical 3.3 nf 4.5 pb 5.3]
dict for {n v} $straps(p) { dict set straps(p) $n [expr {$yP + $v}] }
set reach(p) {}
# the copy's mid nodes c1..c4, each on its own short strap on one track
set ymid [expr {$yP + 3.9}]
set mid {}
set line {dummy C A C B C F C C F C B C A C dummy}
# each unit's drain and source: by kind, and for the copy by slot
set nets {A {isrc0 vdd} B {isrc1 vdd} F {nf vdd}}
set strings {0 2 4 6 9 7 13 11}
foreach {top bot} $strings k {1 2 3 4} {
    dict set nets $top [list c$k vdd]
    dict set nets $bot [list ical c$k]
}
set xend [expr {6.04 + 15*11.7 + 11.3}]
for {set j 0} {$j < 16} {incr j} {
    set x [expr {6.04 + $j*11.7}]
    set u [lindex $line $j]
    set slot [expr {$j-1}]
    set w [expr {$u eq "C" || $u eq "dummy" ? 4 : 3.97}]
    set h [expr {$w + 0.74}]
    set cs [dev pmos p$j $x $yP $w 10 1]
    lassign $cs c0 c1
    if {$u eq "dummy"} {
        r m1 [expr {$c0-0.15}] [expr {$yP+0.07}] [expr {$c0+0.15}] [expr {$yP+0.44}]
        r m1 [expr {$c0-0.15}] [expr {$yP+$h-0.44}] [expr {$c0+0.15}] [expr {$yP+$h-0.07}]
        foreach c $cs {
            via 2 $c [dict get $straps(p) vdd]
            via 2 $c [dict get $straps(p) vdds]
            m2line $c [expr {$yP+$h-0.5}] [expr {$yP+6.28}] ; via 1 $c [expr {$yP+6.28}]
        }
        continue
    }
    lassign [dict get $nets [expr {$u eq "C" ? $slot : $u}]] d s
    # left half: source on the left stripe; right half mirrored
    if {$slot < 7} { set xsrc $c0 ; set xdrn $c1 } else { set xsrc $c1 ; set xdrn $c0 }
    foreach net [list $d $s] xc [list $xdrn $xsrc] {
        if {[string match {c[1-4]} $net]} {
            via 2 $xc $ymid
            dict lappend mid $net $xc
        } else {
            via 2 $xc [dict get $straps(p) $net]
            if {$net eq "vdd"} { via 2 $xc [dict get $straps(p) vdds] }
        }
    }
    set g [expr {$c0 + 5.19}]
    via 1 $g [expr {$yP+$h-0.15}]
    tostrap p pb $g [expr {$yP+$h-0.15}]
}
dict for {net xc} $mid {
    r m3 [expr {[tcl::mathfunc::min {*}$xc]-0.25}] [expr {$ymid-0.15}] \
        [expr {[tcl::mathfunc::max {*}$xc]+0.25}] [expr {$ymid+0.15}]
}
# the feed's drain down to the cascode row's nf strap (xls) on Metal4, right of the line
set xf [expr {$xend + 0.7}]
vstrap m4 $xf [dict get $straps(c) nf] [dict get $straps(p) nf]
via 3 $xf [dict get $straps(c) nf] ; via 3 $xf [dict get $straps(p) nf]
dict lappend reach(c) nf $xf ; dict lappend reach(p) nf $xf

# ---- bias and enable PMOS, right of the line: xbp (ncas), xeip ----
set x [expr {$xend + 1.7}]
set cs [dev pmos xbp $x $yP 1 10 1]
lassign $cs c0 c1
tostrap c ncas $c0 [expr {$yP+0.6}]
via 2 $c1 [dict get $straps(p) vdd] ; dict lappend reach(p) vdd $c1
via 1 [expr {$c0+5.19}] [expr {$yP+1.59}]
tostrap p pb [expr {$c0+5.19}] [expr {$yP+1.59}]
set x [expr {$x + 13.0}]
set cs [dev pmos xeip $x $yP 0.3 0.13 1 viasrc 0 viadrn 0]
set pts [smallpins $cs $yP 1.04]
tostrap c enb {*}[lindex $pts 0]
tostrap p vdd {*}[lindex $pts 1]
tostrap c en {*}[lindex $pts 2]
set xe [expr {$x + 2.5}]
ntap 5.5 [expr {$yP+6.2}] $xe [expr {$yP+6.36}]
r nwell 5.0 [expr {$ytop+0.9}] [expr {$xe+0.5}] [expr {$yP+7.0}]

# ---- ties: the strip between the rows, and vss from the cascode row's strap to both ----
ptap -0.5 [expr {$ytop-0.08}] $xe [expr {$ytop+0.08}]
set xv [expr {$xr + 23.0}]
vstrap m4 $xv [dict get $straps(c) vss] $ytop
via 3 $xv [dict get $straps(c) vss] ; stack $xv $ytop
dict lappend reach(c) vss $xv
set xv [expr {$xb + 1.72}]
stack $xv -0.92
vstrap m4 $xv -0.92 [dict get $straps(c) vss]
via 3 $xv [dict get $straps(c) vss]
dict lappend reach(c) vss $xv

drawstraps c 0.0 $xr
drawstraps p 6.0 $xend

# ---- ports ----
foreach net {isnk0 isnk1 isnk2 isnk3 en vss} {
    set ys [dict get $straps(c) $net]
    pin $net m3 0.0 [expr {$ys-0.15}] 1.0 [expr {$ys+0.15}]
}
foreach net {vdd isrc0 isrc1 ical pb} {
    set ys [dict get $straps(p) $net]
    pin $net m3 6.0 [expr {$ys-0.15}] 7.0 [expr {$ys+0.15}]
}

select top cell
file mkdir build/gds
gds write build/gds/mirrors.gds
quit -noprompt
