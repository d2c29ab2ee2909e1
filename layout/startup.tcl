# gannet-bias start-up, drawn with the kit's Magic device generators. No matching: compact.
# Bottom row: the shunt (xws 10/3), the sense's pull-down diode (xpdd 6/2) and mirror (xpd 0.3/2),
# the logic's NMOS and the strong injector, over a pSD tie strip. Above them a band of Metal3
# straps, one a net; Metal2 risers drop onto it from every terminal. In the NWell on top: the
# logic's PMOS, the strong injector's lift (xsip) and the sense PMOS (xsp 0.5/10, gate pb), an nSD
# tie strip, and the weak injector and the pull-down's feed as three 0.15/10 PMOS strips of six
# series fingers on shared diffusion (U: the feed; W1, W2: the injector, joined at their right ends).
# Run from the project's root; writes build/gds/startup.gds.

units microns
snap internal
drc off
load startup

proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# a via of Metal n to n+1; pads long enough for the minimum metal areas
proc via {n x y} {
    foreach m [list $n [expr {$n+1}]] {
        set dx [expr {$m == 3 ? 0.25 : 0.15}]
        set dy [expr {$m == 1 ? 0.18 : ($m == 3 ? 0.15 : 0.25)}]
        r m$m [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    }
    r via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc stack {x y} { via 1 $x $y ; via 2 $x $y ; via 3 $x $y }
proc m2line {x y1 y2} { r m2 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}] }
proc dev {kind name x y w l nf args} {
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    magic::gencell sg13g2::sg13_lv_$kind $name w $w l $l nf $nf \
        conn_gates 1 viagate 0 doports 0 {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    select clear
    set c0 [expr {$kind eq "pmos" ? 0.46 : 0.15}]
    set p [expr {($x2 - $x1 - 2*$c0) / $nf}]
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$x1 + $c0 + $k*$p}] }
    return $cols
}
proc ptap {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    sg13g2::subconn_draw
    r m1 $x1 [expr {$y1-0.1}] $x2 [expr {$y2+0.1}]
}
proc ntap {x1 y1 x2 y2} {
    r nsd [expr {$x1-0.07}] [expr {$y1-0.07}] [expr {$x2+0.07}] [expr {$y2+0.07}]
    r m1 $x1 [expr {$y1-0.1}] $x2 [expr {$y2+0.1}]
    r nsc $x1 $y1 $x2 $y2
}
proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}
proc smallpins {cols y h} {
    lassign $cols a b
    set yc [expr {$y + $h/2.0}]
    r m1 [expr {$a-0.65}] [expr {$yc-0.08}] $a [expr {$yc+0.08}]
    r m1 $b [expr {$yc-0.08}] [expr {$b+0.65}] [expr {$yc+0.08}]
    set g [expr {($a+$b)/2.0}]
    r m1 [expr {$g-0.15}] [expr {$y+$h-0.23}] [expr {$g+0.15}] [expr {$y+$h+0.46}]
    r m1 [expr {$g-0.2}] [expr {$y-0.05}] [expr {$g+0.2}] [expr {$y+0.23}]
    via 1 [expr {$a-0.5}] $yc
    via 1 [expr {$b+0.5}] $yc
    via 1 $g [expr {$y+$h+0.31}]
    return [list [list [expr {$a-0.5}] $yc] [list [expr {$b+0.5}] $yc] [list $g [expr {$y+$h+0.31}]]]
}

# the band of Metal3 straps: a Metal2 riser from (x, y) to a net's strap
set band {vss 1.8 pd 2.4 nb 3.0 inj 3.6 sn 4.2 sb 4.8 sx 5.4 ok 6.0 en 6.6 enb 7.2 g1 7.8 gsi 8.4 si1 9.0 pb 9.6}
set reach {}
proc tostrap {net x y} {
    global band reach
    set ys [dict get $band $net]
    m2line $x $y $ys
    via 2 $x $ys
    dict lappend reach $net $x
}

# ---- bottom row: xws (inj shunt, gate nb) and xpdd (the pull-down's diode, gate pd) ----
foreach {name x d w l nf gn} {xws 0.0 inj 10 3 1 nb  xpdd 5.0 pd 6 2 1 pd} {
    set cs [dev nmos $name $x 0 $w $l $nf]
    for {set k 0} {$k <= $nf} {incr k} {
        set c [lindex $cs $k]
        if {$k % 2 == 0} {
            tostrap $d $c [dict get $band $d]
        } else {
            tostrap vss $c [dict get $band vss]
            m2line $c -0.92 0.5 ; via 1 $c -0.92
        }
    }
    set g [expr {[lindex $cs 0] + 0.19 + $l/2.0}]
    set yg [expr {$w + 0.59}]
    via 1 $g $yg
    tostrap $gn $g $yg
}
# the pull-down mirror (0.3/2), the logic's NMOS (0.3/0.13) and the strong injector (two 0.3/2
# in series): drain, source, gate
set x 9.5
foreach {name l d s g} {
    xpd 2 sn vss pd
    xi1n 0.13 sb vss sn   xi2n 0.13 sx vss sb   xi3n 0.13 ok vss sb   xi4n 0.13 enb vss en
    xn1n 0.13 gsi vss sx  xn2n 0.13 gsi vss enb xsi1 2 pb si1 gsi     xsi2 2 si1 vss gsi
} {
    set cs [dev nmos $name $x 0 0.3 $l 1 viasrc 0 viadrn 0]
    foreach pt [smallpins $cs 0 1.04] net [list $d $s $g] { tostrap $net {*}$pt }
    set x [expr {$x + ($l > 1 ? 4.0 : 2.5)}]
}
ptap -1.5 -1.0 68.0 -0.84

# ---- NWell: the logic's PMOS, xsip and xsp, sources to the tie strip above them ----
set yS 12.0
set yT 14.3
set x 37.0
foreach {name w l d s g} {
    xi1p 0.3 0.13 sb vdd sn   xi2p 0.3 0.13 sx vdd sb   xi3p 0.6 0.13 ok vdd sb
    xi4p 0.3 0.13 enb vdd en  xn1p 0.6 0.13 g1 vdd sx   xn2p 0.6 0.13 gsi g1 enb
    xsip 0.3 0.13 si1 vdd gsi xsp 0.5 10 sn vdd pb
} {
    set cs [dev pmos $name $x $yS $w $l 1 viasrc 0 viadrn 0]
    set h [expr {$w + 0.74}]
    set pts [smallpins $cs $yS $h]
    tostrap $d {*}[lindex $pts 0]
    tostrap $g {*}[lindex $pts 2]
    lassign [lindex $pts 1] px py
    if {$s eq "vdd"} {
        r m1 [expr {$px-0.15}] $py [expr {$px+0.15}] [expr {$yT+0.08}]
    } else {
        tostrap $s $px $py
    }
    set x [expr {$x + 2.5}]
}
ntap -1.0 $yT 67.5 [expr {$yT+0.16}]

# ---- the series PMOS strips, gates at vss; U: vdd .. pd, W1: vdd .. w5, W2: inj .. w5 ----
set strips {u 15.5 w1 17.8 w2 20.1}
foreach {name y} $strips {
    set cs [dev pmos $name 0 $y 0.15 10 6 conn_gates 0 topc 0 viasrc 0 viadrn 0]
    set cols($name) $cs
    # each S/D contact grown upward (Metal1 area); each gate's contact down to a Metal1 bar
    foreach c $cs { r m1 [expr {$c-0.13}] [expr {$y+0.38}] [expr {$c+0.13}] [expr {$y+0.83}] }
    for {set k 0} {$k < 6} {incr k} {
        r m1 [expr {[lindex $cs $k]+0.33}] [expr {$y-0.6}] [expr {[lindex $cs [expr {$k+1}]]-0.33}] [expr {$y+0.235}]
    }
    r m1 [expr {[lindex $cs 0]+0.33}] [expr {$y-0.6}] [expr {[lindex $cs 6]-0.33}] [expr {$y-0.3}]
    stack 26.0 [expr {$y-0.45}]
}
set yu [dict get $strips u] ; set y1 [dict get $strips w1] ; set y2 [dict get $strips w2]
# vdd: U and W1's left ends to the tie strip
set c [lindex $cols(u) 0]
via 1 $c [expr {$yu+0.65}] ; via 1 $c [expr {$y1+0.65}] ; via 1 $c [expr {$yT+0.08}]
m2line $c [expr {$yT+0.08}] [expr {$y1+0.65}]
# w5: W1 and W2's right ends
set c [lindex $cols(w1) 6]
via 1 $c [expr {$y1+0.65}] ; via 1 $c [expr {$y2+0.65}]
m2line $c [expr {$y1+0.65}] [expr {$y2+0.65}]
# pd: U's right end, out to the right of the PMOS row and down to the band
set c [lindex $cols(u) 6]
r m1 [expr {$c-0.13}] [expr {$yu+0.5}] 67.15 [expr {$yu+0.8}]
via 1 67.0 [expr {$yu+0.65}]
tostrap pd 67.0 [expr {$yu+0.65}]
# inj: W2's left end, out to the left and down on Metal4
set c [lindex $cols(w2) 0]
r m1 -0.95 [expr {$y2+0.4}] $c [expr {$y2+0.7}]
stack -0.8 [expr {$y2+0.65}]
r m4 -0.95 [dict get $band inj] -0.65 [expr {$y2+0.65}]
via 3 -0.8 [dict get $band inj]
dict lappend reach inj -0.8
# the strips' gates to vss on Metal4
r m4 25.85 [dict get $band vss] 26.15 [expr {$y2-0.45}]
via 3 26.0 [dict get $band vss]
dict lappend reach vss 26.0
r nwell -1.5 11.2 68.5 [expr {$y2+1.5}]

# ---- the band's straps, each as long as its net reaches ----
dict lappend reach vss -0.3
dict for {net xs} $reach {
    set ys [dict get $band $net]
    r m3 [expr {min(-0.3,[tcl::mathfunc::min {*}$xs])-0.3}] [expr {$ys-0.15}] [expr {[tcl::mathfunc::max {*}$xs]+0.3}] [expr {$ys+0.15}]
}

# ---- ports ----
foreach net {vss en pb nb inj ok} {
    set ys [dict get $band $net]
    pin $net m3 -0.6 [expr {$ys-0.15}] 0.4 [expr {$ys+0.15}]
}
pin vdd m1 -1.0 [expr {$yT-0.1}] 0.0 [expr {$yT+0.26}]

select top cell
file mkdir build/gds
gds write build/gds/startup.gds
quit -noprompt
