# The shared drawing helpers of the cell scripts (core, startup, mirrors), in microns; each cell
# script sources this file after loading its cell.

# a rectangle of layer from (x1, y1) to (x2, y2)
proc r {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}
# a via of Metal n to n+1, pads long enough for the minimum metal areas (upright on Metal2 and 4)
proc via {n x y} {
    foreach m [list $n [expr {$n+1}]] {
        set dx [expr {$m == 3 ? 0.25 : 0.15}]
        set dy [expr {$m == 1 ? 0.18 : ($m == 3 ? 0.15 : 0.25)}]
        r m$m [expr {$x-$dx}] [expr {$y-$dy}] [expr {$x+$dx}] [expr {$y+$dy}]
    }
    r via$n [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# the vias of Metal1 up to Metal4 at one point
proc stack {x y} { via 1 $x $y ; via 2 $x $y ; via 3 $x $y }
# a 0.3 um strap of layer along y from x1 to x2, ends in either order
proc hstrap {layer y x1 x2} { r $layer [expr {min($x1,$x2)}] [expr {$y-0.15}] [expr {max($x1,$x2)}] [expr {$y+0.15}] }
# a 0.3 um strap of layer along x from y1 to y2, ends in either order
proc vstrap {layer x y1 y2} { r $layer [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}] }
# a Metal2 riser along x from y1 to y2
proc m2line {x y1 y2} { vstrap m2 $x $y1 $y2 }
# a kit lv device with its lower left corner at x y, gates joined; returns its S/D contact columns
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
# a pSD substrate tie strip (the kit's subconn) in the box, with Metal1 over it
proc ptap {x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    sg13g2::subconn_draw
    r m1 $x1 [expr {$y1-0.1}] $x2 [expr {$y2+0.1}]
}
# an nSD well tie strip in the box, with Metal1 over it
proc ntap {x1 y1 x2 y2} {
    r nsd [expr {$x1-0.07}] [expr {$y1-0.07}] [expr {$x2+0.07}] [expr {$y2+0.07}]
    r m1 $x1 [expr {$y1-0.1}] $x2 [expr {$y2+0.1}]
    r nsc $x1 $y1 $x2 $y2
}
# a rectangle of layer labelled name and made a port
proc pin {name layer x1 y1 x2 y2} {
    r $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}
# a small device's outer S/D out sideways on Metal1, gate up (at g if given); returns their via1s
proc smallpins {cols y h {g ""}} {
    set a [lindex $cols 0]
    set b [lindex $cols end]
    set yc [expr {$y + $h/2.0}]
    r m1 [expr {$a-0.65}] [expr {$yc-0.08}] $a [expr {$yc+0.08}]
    r m1 $b [expr {$yc-0.08}] [expr {$b+0.65}] [expr {$yc+0.08}]
    if {$g eq ""} { set g [expr {($a+$b)/2.0}] }
    r m1 [expr {$g-0.15}] [expr {$y+$h-0.23}] [expr {$g+0.15}] [expr {$y+$h+0.46}]
    r m1 [expr {$g-0.2}] [expr {$y-0.05}] [expr {$g+0.2}] [expr {$y+0.23}]
    via 1 [expr {$a-0.5}] $yc
    via 1 [expr {$b+0.5}] $yc
    via 1 $g [expr {$y+$h+0.31}]
    return [list [list [expr {$a-0.5}] $yc] [list [expr {$b+0.5}] $yc] [list $g [expr {$y+$h+0.31}]]]
}
