# Drawing procedures shared by the blocks' Magic Tcl scripts (all in um, on the 5 nm grid).
# Sourced after `units microns`: g (onto the grid), R (a rectangle of a layer, corners in any
# order), P (place a generated cell with its origin at x, y, optionally turned), PTAP and NTAP (a
# substrate or well tie strip: contacts, implant and Metal1 over the contact box), PORT (a label
# on metal, made a port), V1 and V2 (one via1 or via2 cut at x, y with 0.3 um pads of both
# metals; a script that needs other pads defines its own after sourcing this file).
proc g {v} { return [expr {round($v * 200.0) / 200.0}] }
proc R {layer x1 y1 x2 y2} {
    box values [g [expr {min($x1,$x2)}]] [g [expr {min($y1,$y2)}]] [g [expr {max($x1,$x2)}]] [g [expr {max($y1,$y2)}]]
    paint $layer
}
proc P {cell x y {orient 0}} {
    box values [g $x] [g $y] [g $x] [g $y]
    getcell $cell $orient child 0 0
}
proc PTAP {x1 y1 x2 y2} {
    R psd [expr {$x1-0.07}] [expr {$y1-0.07}] [expr {$x2+0.07}] [expr {$y2+0.07}]
    R psc $x1 $y1 $x2 $y2
    R m1 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
}
proc NTAP {x1 y1 x2 y2} {
    R nsd [expr {$x1-0.07}] [expr {$y1-0.07}] [expr {$x2+0.07}] [expr {$y2+0.07}]
    R nsc $x1 $y1 $x2 $y2
    R m1 [expr {$x1-0.05}] [expr {$y1-0.05}] [expr {$x2+0.05}] [expr {$y2+0.05}]
}
proc PORT {name layer x1 y1 x2 y2} {
    box values [g $x1] [g $y1] [g $x2] [g $y2]
    label $name c $layer
    port make
}
proc V1 {x y} {
    R m1 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R via1 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
proc V2 {x y} {
    R m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R m3 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R via2 [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
