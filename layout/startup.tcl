# gannet-bias start-up, drawn with the kit's Magic device generators. No matching.
# Bottom row: the shunt (xws 10/3), the weak injector's cascode (xmcc 10/2) and degenerated device
# (xmwc 90/2, nine fingers), the feed's two diodes (xpdd 1.5/2, xpdc 0.3/2), the sense's pull-down
# (xpd, 0.3/10 twice in series), the logic's NMOS and the strong injector, over a pSD tie strip.
# Above them a band of Metal3 straps, one a net; Metal2 risers drop onto it from every terminal of
# the bottom row. In the NWell on top: the logic's PMOS and the strong injector's lift (xsip), an
# nSD tie strip, the feed (U: six 0.15/10 PMOS on shared diffusion, gates at vss), and a row with
# the weak injector's PMOS pair (xwp: 0.3/10 twice, source shared, drains d and inj) and the sense
# PMOS (xsp 0.5/10, gate pb); their terminals drop onto the band on Metal4. Below the tie strip,
# the weak injector's resistor Rw: 30 rhigh segments of 0.5/84 in series along the rows (2520 um,
# one device in the schematic). make gds adds the resistor's nSD and EXTBlock (scripts/rhigh_marks.py).
# Run from the project's root; writes build/gds/startup.gds.

units microns
snap internal
drc off
load startup
source layout/draw.tcl

# the band of Metal3 straps: a Metal2 riser from (x, y) to a net's strap. The nets that the big
# devices' Metal2 columns reach (height 10) sit lowest.
set band {vss 1.8 inj 2.35 d 2.9 dc 3.45 s 4.0 pd 4.55 pc 5.1 nb 5.65 sn 6.2 sb 6.75 sx 7.3
          ok 7.85 en 8.4 enb 8.95 g1 9.5 gsi 10.05 si1 10.6 pb 11.15}
set reach {}
proc tostrap {net x y} {
    global band reach
    set ys [dict get $band $net]
    m2line $x $y $ys
    via 2 $x $ys
    dict lappend reach $net $x
}
# a Metal4 drop from (x, y) (Metal1 there) to a net's strap
proc drop4 {net x y} {
    global band reach
    set ys [dict get $band $net]
    stack $x $y
    r m4 [expr {$x-0.15}] [expr {min($y,$ys)-0.15}] [expr {$x+0.15}] [expr {max($y,$ys)+0.15}]
    via 3 $x $ys
    dict lappend reach $net $x
}

# ---- bottom row: big NMOS, Metal2 columns alternately to two nets, gates joined on top ----
set x 0.0
foreach {name w l nf ev od gn} {
    xws  10 3 1 inj vss nb
    xmcc 10 2 1 d   dc  pc
    xmwc 10 2 9 s   dc  pd
} {
    set cs [dev nmos $name $x 0 $w $l $nf]
    for {set k 0} {$k <= $nf} {incr k} {
        set c [lindex $cs $k]
        set net [expr {$k % 2 == 0 ? $ev : $od}]
        tostrap $net $c [dict get $band $net]
        if {$net eq "vss"} { m2line $c -0.92 0.5 ; via 1 $c -0.92 }
    }
    set g [expr {[lindex $cs 0] + 0.19 + $l/2.0}]
    set yg [expr {$w + 0.59}]
    via 1 $g $yg
    tostrap $gn $g $yg
    set x [expr {[lindex $cs end] + 1.5}]
}
# the feed's diodes, the pull-down (xpd: two 0.3/10 fingers in series, pm between them), the
# logic's NMOS (0.3/0.13) and the strong injector (two 0.3/2 in series): drain, source, gate
set x [expr {$x + 0.5}]
foreach {name w l nf d s g} {
    xpdd 1.5 2 1 pd vss pd  xpdc 0.3 2 1 pc pd pc  xpd 0.3 10 2 sn vss pd
    xi1n 0.3 0.13 1 sb vss sn   xi2n 0.3 0.13 1 sx vss sb   xi3n 0.3 0.13 1 ok vss sb
    xi4n 0.3 0.13 1 enb vss en  xn1n 0.3 0.13 1 gsi vss sx  xn2n 0.3 0.13 1 gsi vss enb
    xsi1 0.3 2 1 pb si1 gsi     xsi2 0.3 2 1 si1 vss gsi
} {
    set cs [dev nmos $name $x 0 $w $l $nf viasrc 0 viadrn 0]
    set g0 [expr {([lindex $cs 0] + [lindex $cs 1])/2.0}]
    foreach pt [smallpins $cs 0 [expr {$w + 0.74}] $g0] net [list $d $s $g] { tostrap $net {*}$pt }
    if {$nf == 2} {
        # the series node's contact: Metal1 grown sideways to the minimum area, clear of the gate
        # contacts' Metal1 along both diffusion edges
        set c [lindex $cs 1]
        r m1 [expr {$c-0.22}] [expr {($w+0.74)/2.0-0.11}] [expr {$c+0.22}] [expr {($w+0.74)/2.0+0.11}]
    }
    set x [expr {[lindex $cs end] + ($l > 1 ? 2.0 : 1.6)}]
}
set xr [expr {$x + 0.5}]
ptap -1.5 -1.0 $xr -0.84

# ---- NWell: the logic's PMOS and xsip, sources to the tie strip above them, the rest down to
# the band on Metal4 (clear of the bottom row's Metal2 risers) ----
set yS 12.0
set yT 14.3
set x 37.0
foreach {name w d s g} {
    xi1p 0.3 sb vdd sn   xi2p 0.3 sx vdd sb   xi3p 0.6 ok vdd sb
    xi4p 0.3 enb vdd en  xn1p 0.6 g1 vdd sx   xn2p 0.6 gsi g1 enb
    xsip 0.3 si1 vdd gsi
} {
    set cs [dev pmos $name $x $yS $w 0.13 1 viasrc 0 viadrn 0]
    set h [expr {$w + 0.74}]
    set pts [smallpins $cs $yS $h]
    drop4 $d {*}[lindex $pts 0]
    drop4 $g {*}[lindex $pts 2]
    lassign [lindex $pts 1] px py
    if {$s eq "vdd"} {
        r m1 [expr {$px-0.15}] $py [expr {$px+0.15}] [expr {$yT+0.08}]
    } else {
        drop4 $s $px $py
    }
    set x [expr {$x + 2.5}]
}
ntap -1.0 $yT [expr {$xr - 0.5}] [expr {$yT+0.16}]

# ---- long PMOS on shared diffusion, gate contacts on a Metal1 bar below each gate ----
proc strip {name x y w nf} {
    set cs [dev pmos $name $x $y $w 10 $nf conn_gates 0 topc 0 viasrc 0 viadrn 0]
    # each S/D contact grown upward (Metal1 area, clear of the gate contacts' Metal1 along the
    # diffusion's lower edge); each gate's contact down to a Metal1 bar
    set y0 [expr {$w > 0.2 ? $y + 0.29 + $w/2.0 : $y + 0.38}]
    foreach c $cs { r m1 [expr {$c-0.13}] $y0 [expr {$c+0.13}] [expr {$y+max(0.83,$w+0.68)}] }
    for {set k 0} {$k < $nf} {incr k} {
        r m1 [expr {[lindex $cs $k]+0.33}] [expr {$y-0.6}] [expr {[lindex $cs [expr {$k+1}]]-0.33}] [expr {$y+0.235}]
    }
    return $cs
}
# U: the feed, vdd .. pc, gates joined to vss on Metal4
set yu 15.5
set cu [strip u 0 $yu 0.15 6]
r m1 [expr {[lindex $cu 0]+0.33}] [expr {$yu-0.6}] [expr {[lindex $cu 6]-0.33}] [expr {$yu-0.3}]
stack 26.0 [expr {$yu-0.45}]
r m4 25.85 [dict get $band vss] 26.15 [expr {$yu-0.45}]
via 3 26.0 [dict get $band vss]
dict lappend reach vss 26.0
set c [lindex $cu 0]
via 1 $c [expr {$yu+0.65}] ; via 1 $c [expr {$yT+0.08}]
m2line $c [expr {$yT+0.08}] [expr {$yu+0.65}]
set c [lindex $cu 6]
drop4 pc $c [expr {$yu+0.65}]

# xwp: the weak injector's PMOS pair (d, vdd, inj), gates d (a second drop from their bar); xsp: the
# sense PMOS (sn, vdd), gate pb
set yw 17.8
set cw [strip xwp 0 $yw 0.3 2]
lassign $cw c0 c1 c2
r m1 [expr {$c0+0.33}] [expr {$yw-0.6}] [expr {$c2-0.33}] [expr {$yw-0.3}]
drop4 d $c0 [expr {$yw+0.65}]
drop4 d [expr {$c0+3.0}] [expr {$yw-0.45}]
drop4 inj $c2 [expr {$yw+0.65}]
via 1 $c1 [expr {$yw+0.65}] ; via 1 $c1 [expr {$yT+0.08}]
m2line $c1 [expr {$yT+0.08}] [expr {$yw+0.65}]
set cp [strip xsp 24.0 $yw 0.5 1]
lassign $cp c0 c1
drop4 sn $c0 [expr {$yw+0.75}]
drop4 pb [expr {($c0+$c1)/2.0}] [expr {$yw-0.45}]
via 1 $c1 [expr {$yw+0.75}] ; via 1 $c1 [expr {$yT+0.08}]
m2line $c1 [expr {$yT+0.08}] [expr {$yw+0.75}]
r nwell -1.5 11.2 $xr [expr {$yw+1.6}]

# ---- Rw: 30 rhigh segments of 0.5/84 in series (2520 um), 0.98 um apart, joined alternately at
# their ends on Metal1. They are drawn upright in a cell of their own (startup_rw) and placed
# turned a quarter clockwise, so that they lie along the rows: thirty long segments in place of
# ninety short ones, each a device in the extracted netlist. The chain's first end goes up to the
# tie strip (vss), its last up to s on Metal4 ----
set nseg 30
set lseg 84.0
load startup_rw
box 0um 0um 0um 0um
magic::gencell sg13g2::rhigh xrw w 0.5 l $lseg nx $nseg snake 0 guard 0 vias 0 doports 0
select cell xrw
lassign [box values] ox oy bx2 by2
select clear
# the ends' contacts: Metal1 0.05 um over them on every side; the top ones at lseg + 0.71
set yt [expr {$lseg + 0.71}]
for {set k 0} {$k < $nseg} {incr k} {
    set xa [expr {$ox + 0.98*$k}]
    foreach yc [list 0.15 $yt] { r m1 [expr {$xa+0.02}] [expr {$oy+$yc-0.14}] [expr {$xa+0.48}] [expr {$oy+$yc+0.14}] }
}
for {set k 0} {$k < $nseg-1} {incr k} {
    set xa [expr {$ox + 0.98*$k + 0.02}]
    set xb [expr {$ox + 0.98*($k+1) + 0.48}]
    set yc [expr {$k % 2 == 0 ? 0.15 : $yt}]
    r m1 $xa [expr {$oy+$yc-0.08}] $xb [expr {$oy+$yc+0.08}]
}
select top cell
lassign [box values] cx1 cy1 cx2 cy2
load startup
# turned clockwise, a point (x, y) of startup_rw lands at (X0 + y - cy1, Y0 + cx2 - x)
set X0 [expr {-1.0}]
set Y0 [expr {-3.2 - ($cx2 - $cx1)}]
box [format %.3fum $X0] [format %.3fum $Y0] [format %.3fum $X0] [format %.3fum $Y0]
getcell startup_rw 90
proc rwpt {x y} {
    global X0 Y0 cx1 cx2 cy1
    return [list [expr {$X0 + $y - $cy1}] [expr {$Y0 + $cx2 - $x}]]
}
# segment 0 (now the top one): its free end (the upright top) up to the tie strip
lassign [rwpt [expr {$ox+0.25}] [expr {$oy+$yt}]] xa ya
r m1 [expr {$xa-0.08}] [expr {$ya-0.23}] [expr {$xa+0.08}] -0.84
# the last segment (now the bottom one): its free end (the upright top) up to s
lassign [rwpt [expr {$ox+0.98*($nseg-1)+0.25}] [expr {$oy+$yt}]] xe ye
drop4 s $xe $ye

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
