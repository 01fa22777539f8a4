# pair: the cross-coupled nMOS pair (design/pair.spice), XM1 (d=a g=b s=tail) and
# XM2 (d=b g=a s=tail), each sg13_lv_nmos w=32u l=0.13u as 16 fingers of 2 um.
#
# One row of 16 two-finger units (S g D g S, the drain in the middle, the sources shared with
# the next unit on tail), in the order A B B A  B A A B  A B B A  B A A B (A = XM1, B = XM2):
#   - common centroid: both devices' units average to the row centre (8.5 of 1..16);
#   - a 180-degree turn about the row centre maps every A unit onto a B unit, so the whole cell
#     (devices, tracks, buses, straps) is point-symmetric with a <-> b: equal drain and gate
#     capacitance on a and b, the two ends of the balanced line;
#   - each device owns one of the two row-end fingers (A at the left end, B at the right end),
#     so the end fingers' diffusion stress falls on both alike.
# A gates are contacted at the top only, B gates at the bottom only; the fingers stay 2 um, as
# the schematic sizes them for a gate resistance far below 1/gm.
# Wiring (Metal2 over the row): a-track (upper third) on the A drains, tail track (middle) on
# all 17 source columns, b-track (lower third) on the B drains. The cross-over: at the left end
# a Metal2 strap takes the a-track down to the bottom gate bus (B gates); at the right end the
# mirror strap takes the b-track up to the top gate bus (A gates). The two gate lines never
# overlap (each crosses the other zero times), so no crossing loads one more than the other.
# Port a is at the left edge, b at the right edge, meeting the line ends; tail leaves on a Metal3
# strap across the row centre (to both edges, so that it couples to a and b alike); vss is the
# substrate ring.
# Dummies: one finger at each row end on its own diffusion, gate and diffusions on vss, at the
# minimum active spacing from the end source column. Size 19.9 x 4.6 um.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/pair.tcl
# writes build/layout/pair.mag and build/layout/pair.gds (one flat cell "pair").

file mkdir build/layout

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}
# a via of the minimum cut (0.2 um in Magic's units, 0.19 um drawn) centred at x y
proc via {layer x y} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

set pitch 1.02          ;# unit pitch: two fingers at 0.51 um (0.13 gate + 2 x 0.19 to contact centre)
set order {A B B A B A A B A B B A B A A B}
set xc 7.65             ;# row centre (a tail column), the centre of the point symmetry
# the generator centres each cell on its bounding box, which a one-sided gate contact makes
# taller on one side: shift by half that to put every diffusion at y = -1..+1
set dy 0.095

set common {w 2 l 0.13 guard 0 gate_ring 0 viasrc 0 viadrn 0 viagate 0 doports 0}
set ua [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$common nf 2 conn_gates 1 topc 1 botc 0]
set ub [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$common nf 2 conn_gates 1 topc 0 botc 1]
set dt [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$common nf 1 topc 1 botc 0]
set db [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$common nf 1 topc 0 botc 1]

# --- devices, placed in a scratch cell and flattened into "pair"
load pair_units
box values 0 0 0 0
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$k * $pitch}]
    if {[lindex $order $k] eq "A"} {
        getcell $ua child 0 0 parent ${x}um ${dy}um
    } else {
        getcell $ub child 0 0 parent ${x}um -${dy}um
    }
}
# dummies: diffusion 0.21 um (Act.b) from the end source column's diffusion
getcell $dt child 0 0 parent -1.275um ${dy}um
getcell $db child 0 0 parent 16.575um -${dy}um
flatten pair
load pair

# --- drain and source columns to the Metal2 tracks (columns are Metal1, y -0.93..0.93)
for {set k 0} {$k < 16} {incr k} {
    set x [expr {$k * $pitch}]
    if {[lindex $order $k] eq "A"} { via via1 $x 0.65 } else { via via1 $x -0.65 }
}
for {set j 0} {$j <= 16} {incr j} {
    via via1 [expr {-0.51 + $j * $pitch}] 0
}
rect m2 -2.28  0.50 14.43  0.80    ;# a-track: port a at the left edge .. last A drain (14.28)
rect m2  0.87 -0.80 17.58 -0.50    ;# b-track: first B drain (1.02) .. port b at the right edge
rect m2 -0.66 -0.15 15.96  0.15    ;# tail track over the 17 source columns

# --- gate buses (Metal1 over the poly contacts, y 1.14..1.30 and -1.30..-1.14)
rect m1 -0.51  1.14 16.73  1.42    ;# top bus: A gates, net b
rect m1 -1.43 -1.42 15.81 -1.14    ;# bottom bus: B gates, net a
# cross-over straps (Metal2), mirror images through the row centre
rect m2 -1.425 -1.43 -1.125 0.80   ;# a: a-track down to the bottom bus
via via1 -1.275 -1.28
rect m2 16.425 -0.80 16.725 1.43   ;# b: b-track up to the top bus
via via1 16.575 1.28

# --- tail: Metal3 strap across the row centre, to both edges
via via1 $xc 0
via via2 $xc 0
rect m3 [expr {$xc - 0.2}] -2.30 [expr {$xc + 0.2}] 2.30

# --- substrate ring (p+ tap, contacts, Metal1) on vss; centre lines x -2.13, 17.43, y +-2.15,
# 0.58 um clear of the gate buses (at the 0.2 um minimum the buses had 2.3 fF more to vss)
foreach {x1 y1 x2 y2} {-2.28 2.00 17.58 2.30  -2.28 -2.30 17.58 -2.00
                       -2.28 -2.30 -1.98 2.30  17.28 -2.30 17.58 2.30} {
    rect psd $x1 $y1 $x2 $y2
    rect m1 [expr {$x1 + 0.02}] [expr {$y1 + 0.02}] [expr {$x2 - 0.02}] [expr {$y2 - 0.02}]
}
foreach {x1 y1 x2 y2} {-1.90 2.07 17.20 2.23  -1.90 -2.23 17.20 -2.07
                       -2.21 -1.50 -2.05 1.50  17.35 -1.50 17.51 1.50} {
    rect psc $x1 $y1 $x2 $y2
}
# dummies on vss: their diffusion columns and gate contact joined to the ring in Metal1
rect m1 -2.26  0.80 -0.89  2.02    ;# left dummy: gate contact at the top
rect m1 16.19 -2.02 17.56 -0.80    ;# right dummy: gate contact at the bottom

# --- ports, on metal in this cell
proc pin {name layer x1 y1 x2 y2 n} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $n
    select clear
}
pin a    m2 -2.28  0.50 -1.98  0.80 1
pin b    m2 17.28 -0.80 17.58 -0.50 2
pin tail m3 [expr {$xc - 0.2}] -0.15 [expr {$xc + 0.2}] 0.15 3
pin vss  m1 -1.90 -2.28 -1.50 -2.02 4

select top cell
puts "pair: bounding box [box values] (um)"
drc check
drc catchup
puts "pair: Magic DRC errors [drc list count total]"
# GDS first: saving to a path renames the cell after the path
gds write build/layout/pair.gds
save build/layout/pair.mag
quit -noprompt
