# gannet-bias core, drawn with the kit's Magic device generators.
# Rows from the bottom: A the 1:16 NMOS pair as 19 equal 30/3 units (dummy, 8 MN2, MN1,
# 8 MN2, dummy: MN2's centroid on MN1), B the cascodes MCB over MN2 and MCD over MN1 with the
# power-down switches, C the PMOS pair as four 4/10 fingers on one diffusion, ABBA (xpa, xpb,
# xpb, xpa; sources shared) between dummies, each finger like the mirror bank's units: pb's
# diode must have their finger width, or the outputs stop tracking the branch current.
# Each row's nets run on Metal3 straps across its devices; Metal4 risers join the rows.
# Ties: a pSD strip under row A and between rows B and C, an nSD strip over row C.
# Run from the project's root; writes build/gds/core.gds.

units microns
snap internal
drc off
load core
cellname rename core core
source layout/draw.tcl

proc gatebar {x1 x2 ytop} { r m1 $x1 [expr {$ytop-0.23}] $x2 [expr {$ytop-0.07}] }

# ---- row A: MN1 in the middle of MN2's 16 units, a dummy at each end ----
set pitchA 11.44
set hA 10.74
set sA {vss 1.6 rs 3.9 y 6.2 nb 8.5}
foreach {n ys} $sA { hstrap m3 $ys -0.3 216.7 }
for {set i 0} {$i < 19} {incr i} {
    set x [expr {$i*$pitchA}]
    set cols [dev nmos a$i $x 0 10 3 3]
    if {$i == 0 || $i == 18} {
        # dummy: gate, drain and source on vss, and on the tie strip below
        r m1 $x 0.07 [expr {$x+0.3}] 0.44
        r m1 $x [expr {$hA-0.44}] [expr {$x+0.3}] [expr {$hA-0.07}]
        foreach c $cols { via 2 $c [dict get $sA vss] }
        foreach c [list [lindex $cols 0] [lindex $cols 3]] { m2line $c -0.92 0.5 ; via 1 $c -0.92 }
    } elseif {$i == 9} {
        foreach k {0 2} { via 2 [lindex $cols $k] [dict get $sA nb] }
        foreach k {1 3} { via 2 [lindex $cols $k] [dict get $sA vss] }
        # the diode: gate line to nb
        set g [expr {[lindex $cols 0] + 1.69}]
        via 1 $g [expr {$hA-0.15}]
        m2line $g [dict get $sA nb] [expr {$hA-0.15}]
        via 2 $g [dict get $sA nb]
    } else {
        foreach k {0 2} { via 2 [lindex $cols $k] [dict get $sA y] }
        foreach k {1 3} { via 2 [lindex $cols $k] [dict get $sA rs] }
    }
    if {$i == 1} { set gx1 [lindex $cols 0] }
    if {$i == 17} { set gx2 [lindex $cols 3] }
}
gatebar $gx1 $gx2 $hA
gatebar $gx1 $gx2 0.23
ptap -0.5 -1.0 216.9 -0.84

# ---- row B: cascodes and the power-down switches ----
set yB 12.0
set hB 10.74
set sB {inj 13.6 enb 14.2 en 15.4 vss 16.6 nb 17.8 y 19.0 pb 20.2 nc 21.4}
proc sb {n} { global sB; dict get $sB $n }
# MCB 100/1 as 10 fingers over MN2: drains pb, sources y, gate nc
set cb [dev nmos mcb 88.0 $yB 10 1 10]
hstrap m3 [sb pb] 87.8 102.3
hstrap m3 [sb y] 87.8 102.3
for {set k 0} {$k <= 10} {incr k} {
    via 2 [lindex $cb $k] [sb [expr {$k % 2 ? "y" : "pb"}]]
}
set g [expr {[lindex $cb 0] + 0.69}]
via 1 $g [expr {$yB+$hB-0.15}]
m2line $g [sb nc] [expr {$yB+$hB-0.15}]
via 2 $g [sb nc]
# MCD 10/1 over MN1: drain and gate nc, source nb
set cd [dev nmos mcd 104.0 $yB 10 1 1]
r m1 104.0 [expr {$yB+$hB-0.44}] 104.3 [expr {$yB+$hB-0.07}]
via 2 [lindex $cd 0] [sb nc]
via 2 [lindex $cd 1] [sb nb]
# injection diode xdi 0.5/1: drain and gate inj, source nc
set cdi [dev nmos xdi 107.0 $yB 0.5 1 1 viasrc 0 viadrn 0]
set p [smallpins $cdi $yB 1.24]
lassign [lindex $p 0] px py ; m2line $px $py [sb inj] ; via 2 $px [sb inj]
lassign [lindex $p 1] px py ; m2line $px $py [sb nc] ; via 2 $px [sb nc]
lassign [lindex $p 2] px py ; m2line $px $py [sb inj] ; via 2 $px [sb inj]
# switches: xein (enb from en), xenb (nb to vss), xenc (nc to vss)
foreach {name x d gt} {xein 112.0 enb en xenb 114.5 nb enb xenc 117.0 nc enb} {
    set cs [dev nmos $name $x $yB 0.3 0.13 1 viasrc 0 viadrn 0]
    set p [smallpins $cs $yB 1.04]
    foreach k {0 1 2} net [list $d vss $gt] {
        lassign [lindex $p $k] px py
        m2line $px $py [sb $net]
        via 2 $px [sb $net]
    }
}
hstrap m3 [sb inj] 106.3 108.1
hstrap m3 [sb enb] 111.3 159.3
hstrap m3 [sb en] 111.9 160.1
hstrap m3 [sb vss] 112.8 119.9
hstrap m3 [sb nb] 104.6 114.5
hstrap m3 [sb nc] 88.5 117.0
ptap 84.0 23.42 162.0 23.58

# ---- row C: the PMOS pair, ABBA, a dummy at each end; the pull-up switches ----
set yC 25.5
set hC 4.74
set sC {nc 26.5 vdd 27.5 pb 28.5}
set yTC [expr {$yC+5.58}]
foreach {n ys} $sC { hstrap m3 $ys 85.0 153.5 }
set cp [dev pmos pair 97.36 $yC 4 10 4]
foreach k {0 1 2 3 4} n {nc vdd pb vdd nc} { via 2 [lindex $cp $k] [dict get $sC $n] }
set g [expr {[lindex $cp 0] + 5.19}]
via 1 $g [expr {$yC+$hC-0.15}]
m2line $g [dict get $sC pb] [expr {$yC+$hC-0.15}]
via 2 $g [dict get $sC pb]
foreach {name x} {dpl 85.66 dpr 140.2} {
    set cs [dev pmos $name $x $yC 4 10 1]
    set a [lindex $cs 0]
    r m1 [expr {$a-0.15}] [expr {$yC+0.07}] [expr {$a+0.15}] [expr {$yC+0.44}]
    r m1 [expr {$a-0.15}] [expr {$yC+$hC-0.44}] [expr {$a+0.15}] [expr {$yC+$hC-0.07}]
    foreach c $cs { via 2 $c [dict get $sC vdd] ; m2line $c [expr {$yC+4.2}] $yTC ; via 1 $c $yTC }
}
# xenp (pb to vdd) and xeip (enb from en)
foreach {name x d} {xenp 156.0 pb xeip 159.0 enb} {
    set cs [dev pmos $name $x $yC 0.3 0.13 1 viasrc 0 viadrn 0]
    set p [smallpins $cs $yC 1.04]
    lassign [lindex $p 0] px py
    if {$d eq "pb"} {
        m2line $px $py [dict get $sC pb] ; via 2 $px [dict get $sC pb]
    } else {
        m2line $px [sb enb] $py ; via 2 $px [sb enb]
    }
    lassign [lindex $p 1] px py
    r m1 [expr {$px-0.15}] $py [expr {$px+0.15}] $yTC
    lassign [lindex $p 2] px py
    m2line $px [sb en] $py ; via 2 $px [sb en]
}
hstrap m3 [dict get $sC pb] 153.0 156.2
ntap 85.0 [expr {$yTC-0.08}] 162.0 [expr {$yTC+0.08}]
r nwell 84.5 [expr {$yC-0.5}] 162.5 [expr {$yTC+0.6}]

# ---- Metal4 risers between rows ----
proc riser {x y1 y2} { vstrap m4 $x $y1 $y2 ; via 3 $x $y1 ; via 3 $x $y2 }
riser 90.0 [dict get $sA y] [sb y]
riser 105.0 [dict get $sA nb] [sb nb]
riser 95.0 [sb pb] [dict get $sC pb]
riser 100.0 [sb nc] [dict get $sC nc]
riser 119.5 [dict get $sA vss] [sb vss]
# the tie strip between rows B and C to vss
vstrap m4 119.5 [sb vss] 23.5
via 3 119.5 23.5 ; via 2 119.5 23.5 ; via 1 119.5 23.5

# ---- ports, on Metal3 ----
pin vdd m3 85.0 [expr {[dict get $sC vdd]-0.15}] 86.0 [expr {[dict get $sC vdd]+0.15}]
pin vss m3 -0.3 [expr {[dict get $sA vss]-0.15}] 0.7 [expr {[dict get $sA vss]+0.15}]
pin en m3 159.1 [expr {[sb en]-0.15}] 160.1 [expr {[sb en]+0.15}]
pin pb m3 87.8 [expr {[sb pb]-0.15}] 88.8 [expr {[sb pb]+0.15}]
pin nb m3 -0.3 [expr {[dict get $sA nb]-0.15}] 0.7 [expr {[dict get $sA nb]+0.15}]
pin nc m3 116.0 [expr {[sb nc]-0.15}] 117.0 [expr {[sb nc]+0.15}]
pin rs m3 -0.3 [expr {[dict get $sA rs]-0.15}] 0.7 [expr {[dict get $sA rs]+0.15}]
pin inj m3 106.3 [expr {[sb inj]-0.15}] 107.3 [expr {[sb inj]+0.15}]

select top cell
file mkdir build/gds
gds write build/gds/core.gds
quit -noprompt
