# dac: layout of the 5-bit binary-weighted nMOS current sink (design/dac.spice).
#
# The 46 current units MA (sg13_lv_nmos 4u/4u, one instance each) sit in a 7 x 7 core with
# three dummy positions, common-centroid by group: every group (pedestal P = 11, b0 = 1,
# b1 = 2, b2 = 4, b3 = 8, b4 = 16, normal-mode pedestal N = 4 units) has its centroid on
# the array's centre, so a linear gradient of VT or oxide across the array moves every
# group's current by the same fraction and the code steps stay equal. b0 sits on the
# centre; b2, b3, b4, N and 4 of P in quads symmetric about both axes; b1 and 4 more of P
# in pairs on the centre row. The last 3 of P share the centre column with the 3 dummies
# (D): P at dy = +1, +2, -3 and D at -1, -2, +3 pitches, so both sums are zero.
# dx, dy in pitches from the centre (5.2 um):
#
#     dy +3:  P  b2 N  D  N  b2 P
#     dy +2:  b3 b4 b4 P  b4 b4 b3
#     dy +1:  b4 b4 b3 P  b3 b4 b4
#     dy  0:  b1 P  P  b0 P  P  b1
#     dy -1:  b4 b4 b3 D  b3 b4 b4
#     dy -2:  b3 b4 b4 D  b4 b4 b3
#     dy -3:  P  b2 N  P  N  b2 P
#
# The mean squared distance from the centre, against a curved gradient: b4 7.0, b3 7.5,
# b1 9, P 8.7, b2 13, N 10 pitches squared (array 8.2).
# A ring of dummy units (gate, drain and source on vss) gives every core unit the same
# neighbours, and the core's dummies are drawn the same way. A p+ substrate tap ring ties
# vss, with a p+ strip in every gap between rows (the centre unit is 21.4 um from the ring,
# past LU.b's 20 um), so every unit has the same strips above and below. Each row carries
# the nbias gate line (Metal2 over the gate contacts), a vss line (Metal1, under the row,
# over the strip's contacts) and one Metal3 track for each group with a unit in that row
# (three at most), which takes the group's drains out of the array to a Metal4 strap per
# group beside it.
# The cascodes MB (L 1 um) sit to the right in two rows, every one of them in fingers of
# 16u, one unit's share: the self-cascode's current follows MB's finger width (a 32u
# finger sinks 1.8 % more than a 16u one in the kit's model), so every group, b0 with its
# single 16u finger too, has the same finger and the same current per unit. Upper row:
# b4 b2 b1 b0 N (27 fingers); lower row: P b3 (19 fingers), then the switches MS
# (L 0.13 um; 16u fingers at most), gates to the bottom.
# Ports on metal: nbias (M2, top), iout (M3, right), b0..b4 and normal (M2, bottom),
# vss (M1 ring).
#
# Run from the project's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/dac.tcl
# Writes build/layout/dac.gds and build/layout/dac.mag (one flat cell).

file mkdir build/layout
set out [file normalize build/layout]

# --- helpers (microns, on the 5 nm grid)
proc g5 {v} { return [format %.3f [expr {round($v / 0.005) * 0.005}]] }
proc R {layer x1 y1 x2 y2} {
    box values [g5 [expr {min($x1, $x2)}]]um [g5 [expr {min($y1, $y2)}]]um \
               [g5 [expr {max($x1, $x2)}]]um [g5 [expr {max($y1, $y2)}]]um
    paint $layer
}
proc V {n x y} {               ;# a 0.2 um via of level n centred at (x, y), with its metal ends
    R via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    sg13g2::via${n}_draw
}
proc nmos {args} {
    return [magic::gencell_makecell sg13g2::sg13_lv_nmos {*}$args m 1 guard 0 doports 0]
}
# place a generated device with its left diffusion edge at x0, centred at yc; returns the
# x of its source/drain columns (column 0 is a drain, then they alternate)
proc place {cell name x0 yc l nf} {
    set corex [expr {($nf - 1) * ($l + 0.38) + $l + 0.68}]
    getcell $cell child 0 0 parent [g5 [expr {$x0 + $corex / 2.0}]]um [g5 $yc]um
    identify $name
    set cols {}
    for {set k 0} {$k <= $nf} {incr k} { lappend cols [expr {$x0 + 0.15 + $k * ($l + 0.38)}] }
    return $cols
}

# --- device cells from the kit's generator
# unit: gate contact on top only (the row's nbias line), drain via to Metal2 for the tracks
set unit  [nmos w 4 l 4 nf 1 topc 1 botc 0 viasrc 0 viadrn 60 viagate 100]
set dummy [nmos w 4 l 4 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 viagate 0]
# cascodes: 16u fingers (16 um per unit, as the schematic), gates joined on top; source and
# drain vias 97 % of the finger, clear of the gate strip's Metal2
set units {P 11 b4 16 b3 8 b2 4 b1 2 b0 1 N 4}
foreach g {P b4 b3 b2 b1 b0 N} {
    set mbcell($g) [nmos w 16 l 1 nf [dict get $units $g] topc 1 botc 0 conn_gates 1 \
                        viasrc 97 viadrn 97 viagate 100]
}
# switches: 2 um per unit, 16u fingers at most, gate contacts at the bottom (the bit line)
set msw {b4 16 b3 16 b2 8 b1 4 b0 2 N 8}
set msf {b4 2  b3 1  b2 1 b1 1 b0 1 N 1}
foreach g {b4 b3 b2 b1 b0 N} {
    set mscell($g) [nmos w [dict get $msw $g] l 0.13 nf [dict get $msf $g] topc 0 botc 1 \
                        conn_gates 1 viasrc 100 viadrn 100 viagate 100]
}

cellname create dac_h
load dac_h
units internal                   ;# the kit's via procedures measure the box in internal units

# --- the unit array: columns c = 0..8, rows r = 0..8 (dummies on the edge), pitch 5.2 um;
# the map's first line is the top row (r = 7), D a dummy in the core
set P 5.2
set map {
    {P  b2 N  D  N  b2 P }
    {b3 b4 b4 P  b4 b4 b3}
    {b4 b4 b3 P  b3 b4 b4}
    {b1 P  P  b0 P  P  b1}
    {b4 b4 b3 D  b3 b4 b4}
    {b3 b4 b4 D  b4 b4 b3}
    {P  b2 N  P  N  b2 P }
}
set slot {-0.9 -0.1 0.7}         ;# track offsets from a row's unit origin (over the drain via)
set xmid [expr {8 * $P + 3.2}]   ;# tap bar between the array and the cascodes
set ytop 23.85                   ;# tap ring centre lines at +-ytop
for {set r 0} {$r <= 8} {incr r} {
    set y [expr {($r - 4) * $P}]
    # vss line under the row, joined to the tap ring on both sides; in the first row it
    # reaches down into the ring, leaving no notch beside the ring's wide Metal1 (M1.e: 0.22 um
    # beside a line wider than 0.3 um); above the first row it covers the contacts of the p+
    # strip below
    R m1 -3.2 [expr {$r == 0 ? -$ytop : $y - 2.72}] $xmid [expr {$y - 2.22}]
    for {set c 0} {$c <= 8} {incr c} {
        set x [expr {$c * $P}]
        set g D
        if {$r > 0 && $r < 8 && $c > 0 && $c < 8} { set g [lindex $map [expr {7 - $r}] [expr {$c - 1}]] }
        if {$g eq "D"} {
            place $dummy D_${c}_$r [expr {$x - 2.34}] $y 4 1
            R m1 [expr {$x - 2.34}] [expr {$y - 2.6}] [expr {$x + 2.34}] [expr {$y + 2.255}]
            continue
        }
        place $unit MA_${g}_${c}_$r [expr {$x - 2.34}] $y 4 1
        R m1 [expr {$x + 2.06}] [expr {$y - 2.6}] [expr {$x + 2.32}] [expr {$y - 2.0}]
        lappend drains($g,$r) [expr {$x - 2.19}]
    }
    # p+ substrate strip in the gap to the row below, from the ring to the tap bar: pSD 0.315 um
    # from the gates above (pSD.j), the active 0.175 um from the poly heads below (Gat.d)
    if {$r > 0} {
        R psd -3.2 [expr {$y - 2.75}] $xmid [expr {$y - 2.44}]
        R psc -2.6 [expr {$y - 2.67}] [expr {$xmid - 0.6}] [expr {$y - 2.51}]
    }
    if {$r == 0 || $r == 8} continue
    # nbias along the row's gate contacts, out to the vertical line over the tap bar
    R m2 [expr {$P - 1.89}] [expr {$y + 1.98}] [expr {$xmid + 0.15}] [expr {$y + 2.27}]
    # one Metal3 track per group in the row
    set k 0
    foreach g {P b4 b3 b2 b1 b0 N} {
        if {![info exists drains($g,$r)]} continue
        set t [expr {$y + [lindex $slot $k]}]
        lappend tracks($g) [list [expr {[lindex $drains($g,$r) 0] - 0.145}] $t]
        foreach xd $drains($g,$r) { V 2 $xd $t }
        incr k
    }
}

# --- cascodes and switches, right of the tap bar
# Metal3 levels in the two rows: the feeders (strap to the cascode's sources) lie between
# the array's track bands, as they cross the strap zone; u_g joins MB_g's drains to MS_g.
set yA 11.0
set yB -9.6
set feed {b4 6.6 b2 7.4 b1 8.2 b0 11.8 N 12.6 P -7.0 b3 -7.8}
set lu   {b4 13.4 b2 14.2 b1 15.0 b0 15.8 N 16.6}
set luB  {b3 -12.8 b4 -13.6 b2 -14.4 b1 -15.2 b0 -16.0 N -16.8}
set yo   -12.0                   ;# iout, lower row
set k 0
foreach g {P b4 b3 b2 b1 b0 N} { set xs($g) [expr {$xmid + 1.0 + 0.8 * $k}]; incr k }
set xB0 [expr {$xmid + 6.8}]
# upper row: b4 b2 b1 b0 N; lower row: P b3, then the switches
set x $xB0
foreach {row groups} [list $yA {b4 b2 b1 b0 N} $yB {P b3}] {
    set x $xB0
    foreach g $groups {
        set nf [dict get $units $g]
        set cols($g) [place $mbcell($g) MB_$g $x $row 1 $nf]
        set x [expr {$x + ($nf - 1) * 1.38 + 1.68}]
        set xe($g) $x
        set x [expr {$x + 0.8}]
    }
    # nbias along the row's gate strips, from the vertical line over the tap bar
    R m2 [expr {$xmid - 0.15}] [expr {$row + 7.98}] [expr {$x - 0.8}] [expr {$row + 8.27}]
}
foreach g {b3 b4 b2 b1 b0 N} {
    set w [dict get $msw $g]
    set nf [dict get $msf $g]
    set yc [expr {$yB - 8.0 + $w / 2.0}]            ;# bottoms level with the 16u fingers'
    set mcols($g) [place $mscell($g) MS_$g $x $yc 0.13 $nf]
    set myc($g) $yc
    # gate: down to the bit's pin under the ring
    set xg [expr {[lindex $mcols($g) 0] + 0.255}]
    R m2 [expr {$xg - 0.1}] [expr {-$ytop - 1.2}] [expr {$xg + 0.1}] [expr {$yc - $w / 2.0}]
    set pin($g) [list [expr {$xg - 0.1}] [expr {-$ytop - 1.2}] [expr {$xg + 0.1}] [expr {-$ytop - 0.9}]]
    set x [expr {$x + ($nf - 1) * 0.51 + 0.81 + 0.8}]
}
set xr [expr {max($x, $xe(N) + 0.8) + 0.4}]     ;# right side of the tap ring

# group straps (Metal4) beside the array: the row tracks and the feeder of each group
foreach g {P b4 b3 b2 b1 b0 N} {
    set f [dict get $feed $g]
    set ys [list $f]
    foreach tr $tracks($g) {
        lassign $tr x0 t
        R m3 $x0 [expr {$t - 0.19}] [expr {$xs($g) + 0.145}] [expr {$t + 0.19}]
        V 3 $xs($g) $t
        lappend ys $t
    }
    R m4 [expr {$xs($g) - 0.15}] [tcl::mathfunc::min {*}$ys] [expr {$xs($g) + 0.15}] [tcl::mathfunc::max {*}$ys]
    V 3 $xs($g) $f
    R m3 [expr {$xs($g) - 0.145}] [expr {$f - 0.18}] [expr {[lindex $cols($g) end] + 0.145}] [expr {$f + 0.18}]
    for {set k 1} {$k < [llength $cols($g)]} {incr k 2} { V 2 [lindex $cols($g) $k] $f }
}
# a source/drain column of a switch to a Metal3 level (Metal2 up from the device's middle)
proc mscol {x yc L} {
    R m2 [expr {$x - 0.1}] $yc [expr {$x + 0.1}] $L
    V 2 $x $L
}
# cascode drains: the pedestal's to iout, b3's to its switch in the lower row; the upper
# row's to Metal4 lines down to their switches
foreach g {P b3 b4 b2 b1 b0 N} {
    set L [expr {$g eq "P" ? $yo : ($g eq "b3" ? [dict get $luB b3] : [dict get $lu $g])}]
    for {set k 0} {$k < [llength $cols($g)]} {incr k 2} { V 2 [lindex $cols($g) $k] $L }
    if {$g eq "P"} continue
    set xsrc [lindex $mcols($g) 1]
    set LB [dict get $luB $g]
    if {$g eq "b3"} {
        R m3 [expr {[lindex $cols($g) 0] - 0.145}] [expr {$L - 0.2}] [expr {$xsrc + 0.145}] [expr {$L + 0.2}]
    } else {
        R m3 [expr {min([lindex $cols($g) 0], $xsrc) - 0.145}] [expr {$L - 0.2}] \
             [expr {max([lindex $cols($g) end], $xsrc) + 0.145}] [expr {$L + 0.2}]
        V 3 $xsrc $L
        R m4 [expr {$xsrc - 0.15}] $LB [expr {$xsrc + 0.15}] $L
        V 3 $xsrc $LB
        R m3 [expr {$xsrc - 0.3}] [expr {$LB - 0.2}] [expr {$xsrc + 0.3}] [expr {$LB + 0.2}]
    }
    mscol $xsrc $myc($g) $LB
    for {set k 0} {$k < [llength $mcols($g)]} {incr k 2} { mscol [lindex $mcols($g) $k] $myc($g) $yo }
}
# iout along the lower row, out through the ring to the right edge
R m3 [expr {[lindex $cols(P) 0] - 0.145}] [expr {$yo - 0.3}] [expr {$xr + 1.2}] [expr {$yo + 0.3}]
# nbias: vertical line over the tap bar, from the array's lowest row line to the pin
R m2 [expr {$xmid - 0.15}] [expr {-3 * $P + 1.98}] [expr {$xmid + 0.15}] [expr {$ytop + 1.2}]

# --- substrate tap ring (vss) around both, a bar between them and one between the rows
proc tapbar {x1 y1 x2 y2} {
    R psd $x1 $y1 $x2 $y2
    R m1 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        R psc [expr {$x1 + 0.7}] [expr {($y1 + $y2) / 2.0 - 0.08}] [expr {$x2 - 0.7}] [expr {($y1 + $y2) / 2.0 + 0.08}]
    } else {
        R psc [expr {($x1 + $x2) / 2.0 - 0.08}] [expr {$y1 + 0.7}] [expr {($x1 + $x2) / 2.0 + 0.08}] [expr {$y2 - 0.7}]
    }
}
set rp [dict merge $sg13g2::ruleset {plus_diff_type psd plus_contact_type psc sub_type psub \
                                      diff_width 0.5}]
box values [g5 [expr {($xr - 3.2) / 2.0}]]um 0um [g5 [expr {($xr - 3.2) / 2.0}]]um 0um
sg13g2::guard_ring [expr {$xr + 3.2}] [expr {2 * $ytop}] $rp
foreach {x1 y1 x2 y2} [list -3.45 -$ytop -2.95 $ytop  [expr {$xr - 0.25}] -$ytop [expr {$xr + 0.25}] $ytop \
                           -3.45 [expr {-$ytop - 0.25}] [expr {$xr + 0.25}] [expr {-$ytop + 0.25}] \
                           -3.45 [expr {$ytop - 0.25}] [expr {$xr + 0.25}] [expr {$ytop + 0.25}]] {
    R m1 $x1 $y1 $x2 $y2         ;# Metal1 over the whole ring, not only its contact rows
}
tapbar [expr {$xmid - 0.25}] -$ytop [expr {$xmid + 0.25}] $ytop
tapbar $xmid 0.45 $xr 0.95

# --- ports, in the schematic's order
proc pin {name layer x1 y1 x2 y2 n} {
    R $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make $n
}
pin iout  m3 [expr {$xr + 0.6}] [expr {$yo - 0.3}] [expr {$xr + 1.2}] [expr {$yo + 0.3}] 1
pin nbias m2 [expr {$xmid - 0.15}] [expr {$ytop + 0.9}] [expr {$xmid + 0.15}] [expr {$ytop + 1.2}] 2
set n 3
foreach {g name} {b0 b0 b1 b1 b2 b2 b3 b3 b4 b4 N normal} { pin $name m2 {*}$pin($g) $n; incr n }
pin vss m1 -3.45 -1.0 -2.95 1.0 9

# --- one flat cell, so that the .mag stands alone
select clear
box values 0 0 0 0
flatten dac
load dac
cd $out
save dac
gds write dac.gds
quit -noprompt
