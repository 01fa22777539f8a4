# strongarm layout (IHP SG13G2, Magic Tcl on the kit's device generators).
# Draws design/strongarm.spice: the StrongARM comparator of the test mode.
#
# Matching. The offset must stay within +-3 mV, and its dynamic part follows any difference of
# capacitance between x1 and x2 or p1 and p2, and above all of their coupling to clkb, which
# steps as the decision starts. On the schematic at tt (bench/cmp_offset.sp, also with a 4x finer
# ramp): 0.5 fF more on x1 moves os_mv by -2.5 mV, 0.5 fF more on p1 by -5 mV, 0.03 fF more from
# x1 to clkb by -0.6 mV. Magic's extraction couples every edge to its nearest neighbour up to
# 8 um away, so a twin must see the same neighbours far out too. Every wire of x1 and p1 has a
# twin of x2 and p2 that is its image, and the block is drawn about one vertical axis (x = 0):
#   - input pair XM1/XM2 (A/B), one row of eight two-finger units (S g D g S, 2.5 um fingers,
#     L 1 um) sharing their source columns, in the order A B B A B A A B. Both devices' units
#     average to the row centre (common centroid), and a half turn about the row centre maps
#     every A unit onto a B unit: A gates are contacted at the top (inp bus), B gates at the
#     bottom (inn bus), A drains on a Metal2 track above the tail track (p1), B drains on one
#     below it (p2), and every vertical Metal3 line that crosses the row spans its full height
#     (p1 at x = -1.945, p2 at +1.945, tail at 0, inp at -7.59, inn at +7.59), so the row with
#     its wiring is point-symmetric with inp <-> inn, p1 <-> p2. A dummy finger (gate, drain and
#     source on vdd) closes each end of the row on its own diffusion, in an n-tap ring. Metal2
#     on the ring's top and bottom is each p track's nearest Metal2 neighbour outwards, so the
#     rows above the input row load p1's track no more than p2's (before it: p2 0.027 fF more,
#     +0.3 mV); a p-tap line below the row mirrors the one above it.
#   - above the row everything is mirror-symmetric about the axis, x1/p1/XM3/XM5/XMR1/XMR3 on
#     the left, their twins on the right: the reset row (XMR3, XMR5 on the axis, XMR4), the pMOS
#     row (XM3, the tail switch XMT on the axis, XM4), the nMOS row (XM5, XMR1 | XMR2, XM6).
#     XMR5 and the clock inverter lie on the axis turned by 90 degrees with a gate contact at
#     both ends, each its own mirror image. XM3 over XM5 and XM4 over XM6 each form a column
#     with their gates joined by a Metal1 strap between the rows; the drains (x1, x2) sit on the
#     outer side, on Metal2 risers that go on up to the SR latch. The cross-coupling runs in the
#     gap between the pMOS and nMOS rows, 1 um clear of XMT's gates (clkb), on two Metal2 lines:
#     on the left half the upper line is x1 (from its drain), the lower one x2 (to XM3's gate);
#     on the right half the reverse. They change places at the axis, where x2 crosses x1 on a
#     1.4 um Metal3 bridge, and x1 hops to Metal3 for the same length on its upper line: the
#     only parts that are not mirror images.
#   - the clock inverter (on the axis), the SR latch (NOR A left, NOR B right, mirrored about
#     the axis) and the output inverter (right) at the top end, apart. clkb leaves the clock
#     inverter on a Metal4 line over the SR latch and descends on Metal4 at x = +-4.2 to XMR1/
#     XMR2 and the reset row (XMT's gate bar below XMT), so no clkb wire on Metal2 or Metal3
#     faces the cross-coupling (a Metal3 clkb line there gave x2 0.03 fF more to clkb, +0.5 mV).
#   - one trim, xTrim: a vss Metal2 strip over the vss line reaches within 0.21 um of x1's
#     riser, the static load that x2 gains from the output inverter and q wiring on its side
#     (x1 0.04 fF more in all, against x2's 0.005 fF more to clkb). With it the extracted block
#     reads the schematic's os_mv at tt, slow_hot and fast_cold, on the bench's 0.25 mV steps
#     and on 0.0625 mV ones (a 0.25 mV systematic offset before it).
# inp and inn enter at the bottom edge (Metal3), clk at the top edge (Metal4), q leaves at the
# right edge (Metal2). vdd: the input row's n-tap ring, the pMOS row's tap strips (Metal1 at
# x = +-3.3) and the top n-tap line, joined by Metal3 at x = +-8.6; vss: p-tap lines under the
# reset row and between the nMOS row and the SR latch, joined by Metal2 at x = +-5.0.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/strongarm.tcl
# Writes build/layout/strongarm.mag and build/layout/strongarm.gds (flat).

units microns
file mkdir build/layout

# ---------------------------------------------------------------- helpers (all in um)
source layout/lib/draw.tcl           ;# g R P PTAP NTAP PORT V1 V2
# one via cut at (x, y) with 0.3 um pads of both metals: via1 (m1-m2), via2 (m2-m3), via3 (m3-m4)
proc VX {cut lo hi x y} {
    R $lo [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R $hi [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# this block's own via1 and via2 (VX pads), in place of layout/lib/draw.tcl's
proc V1 {x y} { VX via1 m1 m2 $x $y }
proc V2 {x y} { VX via2 m2 m3 $x $y }
proc V3 {x y} { VX via3 m3 m4 $x $y }
proc V12 {x y {d u}} {
    V1 $x $y ; V2 $x $y
    switch $d {
        u { R m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.35}] }
        d { R m2 [expr {$x-0.15}] [expr {$y-0.35}] [expr {$x+0.15}] [expr {$y+0.15}] }
        l { R m2 [expr {$x-0.35}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}] }
        r { R m2 [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.35}] [expr {$y+0.15}] }
    }
}
# vertical and horizontal wires of width w (default 0.3) between two points
proc WV {layer x y1 y2 {w 0.3}} { R $layer [expr {$x-$w/2}] $y1 [expr {$x+$w/2}] $y2 }
proc WH {layer y x1 x2 {w 0.3}} { R $layer $x1 [expr {$y-$w/2}] $x2 [expr {$y+$w/2}] }
# place a generated cell with its origin at (x, y)
# a device with its active area centred on (x, y): the generator's origin sits 0.095 um
# towards the gate contact's side (t: top, b: bottom) from the active centre
proc D {cell side x y} {
    if {$side eq "t"} { P $cell $x [expr {$y + 0.095}] } else { P $cell $x [expr {$y - 0.095}] }
}

# ---------------------------------------------------------------- device cells (sizes frozen)
set n  sg13g2::sg13_lv_nmos
set pm sg13g2::sg13_lv_pmos
set off {doports 0 viagate 0 viasrc 0 viadrn 0 guard 0 gate_ring 0}
# input pair: two-finger units of 2.5 um / 1 um (drain in the middle), gates joined in Metal1
set Wi 2.5 ; set Li 1
set cUA [magic::gencell_makecell $pm w $Wi l $Li nf 2 conn_gates 1 topc 1 botc 0 {*}$off]
set cUB [magic::gencell_makecell $pm w $Wi l $Li nf 2 conn_gates 1 topc 0 botc 1 {*}$off]
set cDA [magic::gencell_makecell $pm w $Wi l $Li nf 1 topc 1 botc 0 {*}$off]
set cDB [magic::gencell_makecell $pm w $Wi l $Li nf 1 topc 0 botc 1 {*}$off]
# latch and switches
set cXMT [magic::gencell_makecell $pm w 2 l 0.13 nf 4 conn_gates 1 topc 0 botc 1 {*}$off]
set cP3  [magic::gencell_makecell $pm w 2 l 0.13 nf 1 topc 1 botc 0 {*}$off]
set cN5  [magic::gencell_makecell $n w 1 l 0.13 nf 1 topc 0 botc 1 {*}$off]
set cR   [magic::gencell_makecell $n w 0.5 l 0.13 nf 1 topc 1 botc 0 {*}$off]
set cRb  [magic::gencell_makecell $n w 0.5 l 0.13 nf 1 topc 0 botc 1 {*}$off]
# XMR5 and the clock inverter lie on the axis: turned 90 degrees (gate along x, drain above or
# below the source) with a gate contact at both ends, so that each is its own mirror image
set cR5  [magic::gencell_makecell $n w 0.5 l 0.13 nf 1 topc 1 botc 1 {*}$off]
# clock inverter, NOR gates, output inverter (nMOS contacted above, pMOS below)
set cCN  [magic::gencell_makecell $n w 1 l 0.13 nf 1 topc 1 botc 1 {*}$off]
set cCP  [magic::gencell_makecell $pm w 2 l 0.13 nf 1 topc 1 botc 1 {*}$off]
set cNN  [magic::gencell_makecell $n w 0.3 l 0.13 nf 1 topc 1 botc 0 {*}$off]
set cNP  [magic::gencell_makecell $pm w 1 l 0.13 nf 1 topc 0 botc 1 {*}$off]
set cON  [magic::gencell_makecell $n w 0.5 l 0.13 nf 1 topc 1 botc 0 {*}$off]
set cOP  [magic::gencell_makecell $pm w 1 l 0.13 nf 1 topc 0 botc 1 {*}$off]

load strongarm_build
units microns

# ---------------------------------------------------------------- floor plan (um)
# input row centred on (0, 0); reset row at yR, pMOS row at yP, gap lines, nMOS row at yN,
# SR latch nMOS (bottoms at yDn0) and pMOS (bottoms at yDp0)
set pitch 2.76                 ;# unit pitch: two 1 um gates, 0.38 um source/drain gaps
proc xu {k} { return [expr {($k - 3.5) * $::pitch}] }
set order {A B B A B A A B}
set xDum 12.24                 ;# dummy centres (0.21 um of field from the end source column)
set xRing 13.9                 ;# n-tap ring centre lines
set yRing 2.3
set Hb 2.8                     ;# the row's band (n-well) is y = -Hb..Hb
set yBot -3.4                  ;# bottom edge (inp, inn)
set yTp 0.75 ; set yTn -0.75   ;# p1 and p2 tracks (Metal2)
set yBus 1.47                  ;# gate bus centre lines (+ inp, - inn)
set xP 1.945                   ;# p risers (- p1, + p2)
set xI 7.59                    ;# input risers (- inp, + inn), over a gate of units 1 and 6
set yR 4.2                     ;# reset row (w 0.5)
set yP 6.4                     ;# pMOS row (w 2)
set gL 2.2                     ;# latch columns at -gL (XM3, XM5, XMR3) and +gL
set xX 2.8                     ;# x1/x2 risers (Metal2) at -xX/+xX
set xTrim 2.44                  ;# left end of the vss Metal2 strip over the vss line (trim, see there)
set hopL 2.25 ; set hopR 0.85  ;# x1's Metal3 hop on its upper line (same length as the bridge)
set hb 8.6 ; set hm 9.2 ; set ha 9.8 ; set wX 0.55   ;# cross-coupling lines and bridge, 1 um
                               ;# clear of XMT's gate ends (clkb)
set yN 10.8                    ;# nMOS row (w 1)
set xR1 3.4                    ;# XMR1 / XMR2 at -xR1/+xR1
set yS [expr {$yN + 1.15}]    ;# vss p-tap line between the nMOS row and the SR latch
set yDn0 [expr {$yS + 0.55}] ; set yDp0 [expr {$yDn0 + 2.0}]
                               ;# bottoms of the SR latch's nMOS and pMOS actives
set yV [expr {$yDp0 + 2.6}]                   ;# top vdd n-tap line
set yQi [expr {$yV + 0.9}] ; set yQb [expr {$yQi + 0.6}]    ;# qi and qb lines (Metal3)
set yTop [expr {$yQb + 0.8}]                 ;# top edge (clk)
set xRight 14.4                ;# right edge (q)

# ================================================================ input pair row
for {set k 0} {$k < 8} {incr k} {
    if {[lindex $order $k] eq "A"} { D $cUA t [xu $k] 0 } else { D $cUB b [xu $k] 0 }
}
D $cDA t [expr {-$xDum}] 0
D $cDB b $xDum 0
# gate buses: inp (A bars, top) and inn (B bars, bottom), Metal1 over the generators' bars
R m1 [expr {[xu 0] - 1.38}] 1.39 [expr {[xu 6] + 1.38}] 1.55
R m1 [expr {[xu 1] - 1.38}] -1.55 [expr {[xu 7] + 1.38}] -1.39
# drains to the p tracks, sources to the tail track
for {set k 0} {$k < 8} {incr k} {
    if {[lindex $order $k] eq "A"} { V1 [xu $k] $yTp } else { V1 [xu $k] $yTn }
}
for {set j 0} {$j <= 8} {incr j} { V1 [expr {($j - 4) * $pitch}] 0 }
WH m2 $yTp [expr {[xu 0] - 0.15}] [expr {[xu 6] + 0.15}]
WH m2 $yTn [expr {[xu 1] - 0.15}] [expr {[xu 7] + 0.15}]
WH m2 0 [expr {-4 * $pitch - 0.15}] [expr {4 * $pitch + 0.15}]
# dummies: one Metal1 plate over each dummy, joined to the ring
R m1 [expr {-$xRing + 0.13}] -1.18 [expr {-$xDum + 0.82}] 1.55
R m1 [expr {$xDum - 0.82}] -1.55 [expr {$xRing - 0.13}] 1.18
# n-tap ring and the row's n-well
NTAP [expr {-$xRing - 0.08}] [expr {$yRing - 0.08}] [expr {$xRing + 0.08}] [expr {$yRing + 0.08}]
NTAP [expr {-$xRing - 0.08}] [expr {-$yRing - 0.08}] [expr {$xRing + 0.08}] [expr {-$yRing + 0.08}]
NTAP [expr {-$xRing - 0.08}] [expr {-$yRing + 0.08}] [expr {-$xRing + 0.08}] [expr {$yRing - 0.08}]
NTAP [expr {$xRing - 0.08}] [expr {-$yRing + 0.08}] [expr {$xRing + 0.08}] [expr {$yRing - 0.08}]
R nwell [expr {-$xRing - 0.45}] [expr {-$Hb}] [expr {$xRing + 0.45}] $Hb
# Metal2 over the ring's top and bottom (vdd): the p tracks' nearest Metal2 neighbours across
# the row's edges, so that Metal2 above the row (the reset and pMOS rows) does not load the
# upper track (p1) more than the lower one (p2)
foreach s {-1 1} {
    R m2 [expr {-$xRing - 0.13}] [expr {$s * $yRing - 0.15}] [expr {$xRing + 0.13}] [expr {$s * $yRing + 0.15}]
    foreach x {-12 -6 0 6 12} { R via1 [expr {$x - 0.1}] [expr {$s * $yRing - 0.1}] [expr {$x + 0.1}] [expr {$s * $yRing + 0.1}] }
}
# Metal3 risers, each over the row's full height: p1, p2, tail, inp, inn
V2 [expr {-$xP}] $yTp
V2 $xP $yTn
V2 0 0
V12 [expr {-$xI}] $yBus u
V12 $xI [expr {-$yBus}] d
WV m3 [expr {-$xP}] [expr {-$Hb}] [expr {$yP - 0.4}]
WV m3 $xP [expr {-$Hb}] [expr {$yP - 0.4}]
WV m3 0 [expr {-$Hb}] [expr {$yP - 0.4}]
WV m3 [expr {-$xI}] $yBot $Hb
WV m3 $xI $yBot $Hb

# ================================================================ reset row (XMR3, XMR5, XMR4)
# XMR3/XMR4: drain (p1/p2) inner, source outer. XMR5 turned on the axis at yR5: drain (tail)
# above, source (vss) below, gate contacts at x = +-0.47
D $cR t [expr {-$gL}] $yR
D $cR t $gL $yR
set yR5 4.0
P $cR5 0 $yR5 90
V12 [expr {-$xP}] $yR d
V12 $xP $yR d
V12 0 [expr {$yR5 + 0.255}] d
# vss: p-tap line below the row, sources down to it, out to the vss risers at x = +-5.0
set yRt 3.25
PTAP -2.8 [expr {$yRt - 0.08}] -0.7 [expr {$yRt + 0.08}]
PTAP 0.7 [expr {$yRt - 0.08}] 2.8 [expr {$yRt + 0.08}]
R m1 -0.75 [expr {$yRt - 0.13}] 0.75 [expr {$yRt + 0.13}]
# the half-turn image of what lies just above the row, below it: a p-tap line and the vdd
# stubs, so that p1's track (upper) and p2's (lower) see the same surroundings
PTAP -2.8 [expr {-$yRt - 0.08}] 2.8 [expr {-$yRt + 0.08}]
foreach s {-1 1} {
    R m1 [expr {$s * 3.3 - 0.13}] -3.45 [expr {$s * 3.3 + 0.13}] [expr {-$yRing + 0.13}]
}
foreach x [list [expr {-$gL - 0.255}] [expr {$gL + 0.255}]] {
    R m1 [expr {$x - 0.13}] [expr {$yRt}] [expr {$x + 0.13}] [expr {$yR - 0.15}]
}
R m1 -0.13 $yRt 0.13 [expr {$yR5 - 0.25}]
foreach s {-1 1} {
    V1 [expr {$s * 2.6}] $yRt
    WH m2 $yRt [expr {min($s * 2.6, $s * 5.0)}] [expr {max($s * 2.6, $s * 5.0)}]
}
# clkb: gate contacts (y = yR + 0.47) on one Metal1 line, XMR5's two contacts up to it, and
# up to XMT's gate bar (below XMT)
set yRg [expr {$yR + 0.47}]
R m1 -2.73 [expr {$yRg - 0.08}] 2.73 [expr {$yRg + 0.08}]
foreach s {-1 1} {
    R m1 [expr {$s * 0.39}] [expr {$yR5 - 0.13}] [expr {$s * 0.55}] [expr {$yRg + 0.08}]
}
R m1 -0.13 [expr {$yRg - 0.08}] 0.13 [expr {$yP - 1.14}]

# ================================================================ pMOS row (XM3, XMT, XM4)
# XM3/XM4: drain (x1/x2) outer, source (p1/p2) inner, gate contact above
D $cP3 t [expr {-$gL}] $yP
D $cP3 t $gL $yP
D $cXMT b 0 $yP
# XMT columns: tail at 0 and +-1.02 (Metal2 strap), vdd at +-0.51 (Metal2 vdd strap)
set yTs [expr {$yP - 0.55}] ; set yVs [expr {$yP + 0.2}]
foreach x {-1.02 0 1.02} { V1 $x $yTs }
WH m2 $yTs -1.17 1.17
V2 0 $yTs
foreach x {-0.51 0.51} { V1 $x $yVs }
WH m2 $yVs -3.45 3.45
# p1/p2 risers land on XM3/XM4 sources
foreach x [list [expr {-$xP}] $xP] { V12 $x $yTs }
# n-well and tap strips (vdd, Metal1 down to the input row's ring)
R nwell -3.75 4.85 3.75 8.0
foreach s {-1 1} {
    set x [expr {$s * 3.3}]
    NTAP [expr {$x - 0.08}] 5.2 [expr {$x + 0.08}] 7.6
    R m1 [expr {$x - 0.13}] [expr {$yRing - 0.13}] [expr {$x + 0.13}] 7.65
    V1 $x $yVs
}
# x1/x2 drains up, jogged out to the risers at -+xX
foreach s {-1 1} {
    set xd [expr {$s * ($gL + 0.255)}]
    V1 $xd [expr {$yP + 0.75}]
    WH m2 [expr {$yP + 0.75}] [expr {min($xd, $s * $xX)}] [expr {max($xd, $s * $xX)}]
}

# ================================================================ cross-coupling (gap)
# gate straps XM3-XM5 (x2) and XM4-XM6 (x1), Metal1 from the pMOS contact (top) to the nMOS one
set yPg [expr {$yP + 1.22}] ; set yNg [expr {$yN - 0.72}]
foreach s {-1 1} {
    set x [expr {$s * $gL}]
    R m1 [expr {$x - 0.13}] [expr {$yPg - 0.08}] [expr {$x + 0.13}] [expr {$yNg + 0.08}]
    V1 $x $hb
}
# x1: riser -xX, upper line on the left to the axis, down the axis, lower line to +gL
WV m2 [expr {-$xX}] [expr {$yP + 0.6}] [expr {$yDn0 + 1.15}]
# x1's upper line hops to Metal3 for as long as x2's bridge (from -hopL to -hopR): both nets
# carry the same lengths of each metal through the crossing
WH m2 $ha [expr {-$xX - 0.15}] [expr {-$hopL + 0.15}]
V2 [expr {-$hopL}] $ha
WH m3 $ha [expr {-$hopL - 0.15}] [expr {-$hopR + 0.15}]
V2 [expr {-$hopR}] $ha
WH m2 $ha [expr {-$hopR - 0.15}] 0.15
WV m2 0 [expr {$hb - 0.15}] [expr {$ha + 0.15}]
WH m2 $hb -0.15 [expr {$gL + 0.15}]
# x2: riser +xX, upper line on the right to +wX, down to the bridge, bridge (Metal3) to -wX,
# down to the lower line, lower line to -gL
WV m2 $xX [expr {$yP + 0.6}] [expr {$yDn0 + 1.15}]
WH m2 $ha [expr {$wX - 0.15}] [expr {$xX + 0.15}]
WV m2 $wX [expr {$hm - 0.15}] [expr {$ha + 0.15}]
V2 $wX $hm
WH m3 $hm [expr {-$wX - 0.15}] [expr {$wX + 0.15}]
V2 [expr {-$wX}] $hm
WV m2 [expr {-$wX}] [expr {$hb - 0.15}] [expr {$hm + 0.15}]
WH m2 $hb [expr {-$gL - 0.15}] [expr {-$wX + 0.15}]

# ================================================================ nMOS row (XM5, XMR1 | XMR2, XM6)
D $cN5 b [expr {-$gL}] $yN
D $cN5 b $gL $yN
D $cRb b [expr {-$xR1}] $yN
D $cRb b $xR1 $yN
foreach s {-1 1} {
    # drains (XM5 outer column, XMR1 inner column) to the x riser
    set xd5 [expr {$s * ($gL + 0.255)}] ; set xdr [expr {$s * ($xR1 - 0.255)}]
    V1 $xd5 $yN ; V1 $xdr $yN
    WH m2 $yN [expr {min($xd5, $xdr)}] [expr {max($xd5, $xdr)}]
    # XM5 source (inner) and XMR1 source (outer) up to the vss line
    set xs5 [expr {$s * ($gL - 0.255)}]
    R m1 [expr {$xs5 - 0.13}] [expr {$yN + 0.3}] [expr {$xs5 + 0.13}] $yS
    set xsr [expr {$s * ($xR1 + 0.255)}]
    R m1 [expr {$xsr - 0.13}] [expr {$yN + 0.1}] [expr {$xsr + 0.13}] $yS
    # XMR1 gate (clkb, contact below) out to x = +-4.2, where clkb runs down (Metal4) from
    # the clkb line to the reset row and in to its Metal1 line (Metal2)
    set xc [expr {$s * 4.2}] ; set yN1g [expr {$yN - 0.47}]
    R m1 [expr {min($xc, $s * $xR1) - 0.13}] [expr {$yN1g - 0.08}] [expr {max($xc, $s * $xR1) + 0.13}] [expr {$yN1g + 0.08}]
    V12 $xc $yN1g d ; V3 $xc $yN1g
    R m3 [expr {$xc - 0.15}] [expr {$yN1g - 0.35}] [expr {$xc + 0.15}] [expr {$yN1g + 0.15}]
    set yRv [expr {$yRg + 0.28}]
    WV m4 $xc [expr {$yRv - 0.15}] [expr {$yDn0 + 1.455}]   ;# up to the clkb line (yCb)
    V2 $xc $yRv ; V3 $xc $yRv
    R m3 [expr {$xc - 0.15}] [expr {$yRv - 0.15}] [expr {$xc + 0.15}] [expr {$yRv + 0.35}]
    WH m2 $yRv [expr {min($xc, $s * 2.6) - 0.15}] [expr {max($xc, $s * 2.6) + 0.15}]
    R m1 [expr {$s * 2.6 - 0.15}] [expr {$yRg - 0.08}] [expr {$s * 2.6 + 0.15}] $yRv
    V1 [expr {$s * 2.6}] $yRv
    # vss risers (Metal2) from the reset row's tap line to the vss line
    WV m2 [expr {$s * 5.0}] [expr {$yRt - 0.15}] [expr {$yS + 0.15}]
    V1 [expr {$s * 5.0}] $yS
}
# vss p-tap line
PTAP -5.3 [expr {$yS - 0.08}] 7.0 [expr {$yS + 0.08}]
# Metal2 over the vss line above the cross-coupling: static neighbour for the x lines' ends.
# Its left end (xTrim) is the block's one capacitance trim (see the opening comment): it
# reaches within 0.21 um of x1's riser
WH m2 $yS [expr {-$xTrim}] 1.5
foreach x {-1.2 1.2} { V1 $x $yS }
R m1 -5.35 [expr {$yS - 0.15}] 7.05 [expr {$yS + 0.15}]

# ================================================================ clock inverter, SR latch, output inverter
# nMOS centred at yDn0 + w/2, pMOS at yDp0 + w/2; nMOS contacts at yDn0 + w + 0.22,
# pMOS contacts at yDp0 - 0.22; one Metal1 gate strap a column
proc col {cn wn cp wp x} {
    D $cn t $x [expr {$::yDn0 + $wn / 2.0}]
    D $cp b $x [expr {$::yDp0 + $wp / 2.0}]
    R m1 [expr {$x - 0.13}] [expr {$::yDn0 + $wn + 0.14}] [expr {$x + 0.13}] [expr {$::yDp0 - 0.14}]
}
# n-well and vdd n-tap line
R nwell -5.7 [expr {$yDn0 + 1.4}] 7.4 [expr {$yV + 0.45}]
NTAP -5.3 [expr {$yV - 0.08}] 7.0 [expr {$yV + 0.08}]
R m1 -8.75 [expr {$yV - 0.13}] 8.75 [expr {$yV + 0.13}]
set yGs [expr {$yDn0 + 1.15}]  ;# gate-strap taps (x1, x2, qb, qi, qb)
# clock inverter on the axis, both devices turned: XMCN (vss below, clkb above), XMCP (clkb
# below, vdd above); clkb leaves between them on the Metal4 clkb line; clk comes down the axis
# (Metal4) to a Metal2 line over XMCP and reaches the gate contacts at both ends
set yCN [expr {$yDn0 + 0.405}] ; set yCP [expr {$yCN + 1.8}]
P $cCN 0 $yCN 90
P $cCP 0 $yCP 90
R m1 -0.13 $yS 0.13 [expr {$yCN - 0.25}]
R m1 -0.13 [expr {$yCN + 0.25}] 0.13 [expr {$yCP - 0.25}]
R m1 -0.13 [expr {$yCP + 0.25}] 0.13 $yV
set yCb [expr {($yCN + $yCP) / 2.0}]
V12 0 $yCb d ; V3 0 $yCb
R m3 -0.15 [expr {$yCb - 0.35}] 0.15 [expr {$yCb + 0.15}]
WH m4 $yCb -4.35 4.35
set yCk [expr {$yCP + 0.8}]
foreach s {-1 1} {
    R m1 [expr {min($s * 0.72, $s * 1.3)}] [expr {$yCN - 0.08}] [expr {max($s * 0.72, $s * 1.3)}] [expr {$yCN + 0.08}]
    R m1 [expr {$s * 1.22 - 0.08}] [expr {$yCN - 0.08}] [expr {$s * 1.22 + 0.08}] $yCk
    V1 [expr {$s * 1.22}] $yCk
}
WH m2 $yCk -1.37 1.37
V2 0 $yCk ; V3 0 $yCk
R m3 -0.15 [expr {$yCk - 0.15}] 0.15 [expr {$yCk + 0.35}]
WV m4 0 $yCk $yTop
# NOR A (x1, qb -> qi) at -2.8 (x1 column) and -4.0 (qb column); NOR B mirrored
foreach s {-1 1} {
    set x1c [expr {$s * $xX}] ; set xqc [expr {$s * 4.0}]
    col $cNN 0.3 $cNP 1 $x1c
    col $cNN 0.3 $cNP 1 $xqc
    # x1 (x2) riser ends on its column's strap
    V1 $x1c $yGs
    # nMOS: outer columns of the pair to vss, inner ones (q node) joined
    set yc [expr {$yDn0 + 0.15}]
    foreach x [list [expr {$x1c - $s * 0.255}] [expr {$xqc + $s * 0.255}]] {
        R m1 [expr {$x - 0.13}] [expr {$yS}] [expr {$x + 0.13}] [expr {$yc + 0.08}]
    }
    R m1 [expr {min($x1c + $s * 0.255, $xqc - $s * 0.255) - 0.13}] [expr {$yc - 0.08}] \
         [expr {max($x1c + $s * 0.255, $xqc - $s * 0.255) + 0.13}] [expr {$yc + 0.08}]
    # pMOS: x1 column source (outer) to vdd; series node joined; qb column drain (outer) = q node
    set yp [expr {$yDp0 + 0.5}]
    set xv [expr {$x1c - $s * 0.255}]
    R m1 [expr {$xv - 0.13}] [expr {$yp}] [expr {$xv + 0.13}] $yV
    R m1 [expr {min($x1c + $s * 0.255, $xqc - $s * 0.255) - 0.13}] [expr {$yp - 0.08}] \
         [expr {max($x1c + $s * 0.255, $xqc - $s * 0.255) + 0.13}] [expr {$yp + 0.08}]
    # q node: nMOS junction up (Metal2 at the pair's middle) to the pMOS drain (outer)
    set xm [expr {$s * 3.4}] ; set xo [expr {$xqc + $s * 0.255}]
    V1 $xm $yc
    WV m2 $xm [expr {$yc - 0.15}] [expr {$yDp0 + 1.45}]
    WH m2 [expr {$yDp0 + 1.3}] [expr {min($xm, $xo) - 0.15}] [expr {max($xm, $xo) + 0.15}]
    V1 $xo [expr {$yDp0 + 0.75}]
    WV m2 $xo [expr {$yDp0 + 0.6}] [expr {$yDp0 + 1.45}]
    # the other input: strap tap on the outer side at +-5.0
    R m1 [expr {min($xqc, $s * 5.0) - 0.15}] [expr {$yGs - 0.15}] [expr {max($xqc, $s * 5.0) + 0.15}] [expr {$yGs + 0.15}]
    V1 [expr {$s * 5.0}] $yGs
}
# qi: NOR A output (Metal2 at -4.255) up to the qi line, down at +5.0 to NOR B's qi input
# qb: NOR B output (Metal2 at +4.255) up to the qb line, down at -5.0 to NOR A's qb input,
#     and on to the output inverter's input at +5.6
WV m2 -4.255 [expr {$yDp0 + 1.3}] [expr {$yQi + 0.15}]
V2 -4.255 $yQi
WH m3 $yQi -4.405 5.15
V2 5.0 $yQi
WV m2 5.0 $yGs $yQi
WV m2 4.255 [expr {$yDp0 + 1.3}] [expr {$yQb + 0.15}]
V2 4.255 $yQb
WH m3 $yQb -5.15 5.75
V2 -5.0 $yQb
WV m2 -5.0 $yGs $yQb
V2 5.6 $yQb
WV m2 5.6 $yGs $yQb
# output inverter at 6.5: source left (vss, vdd), drain right (q), input tapped at +5.6
col $cON 0.5 $cOP 1 6.5
R m1 6.115 [expr {$yS}] 6.375 [expr {$yDn0 + 0.2}]
R m1 6.115 [expr {$yDp0 + 0.8}] 6.375 $yV
R m1 5.45 [expr {$yGs - 0.15}] 6.63 [expr {$yGs + 0.15}]
V1 5.6 $yGs
V1 6.755 [expr {$yDn0 + 0.25}] ; V1 6.755 [expr {$yDp0 + 0.5}]
WV m2 6.755 [expr {$yDn0 + 0.1}] [expr {$yDp0 + 0.65}]
WH m2 [expr {$yDn0 + 1.3}] 6.605 $xRight

# ================================================================ vdd risers (Metal3 at x = +-8.6)
foreach s {-1 1} {
    set x [expr {$s * 8.6}]
    V12 $x $yRing
    V12 $x $yV
    WV m3 $x $yRing $yV
}

# ---------------------------------------------------------------- ports (schematic order)
PORT inp metal3 [expr {-$xI - 0.15}] $yBot [expr {-$xI + 0.15}] [expr {$yBot + 0.3}]
PORT inn metal3 [expr {$xI - 0.15}] $yBot [expr {$xI + 0.15}] [expr {$yBot + 0.3}]
PORT clk metal4 -0.15 [expr {$yTop - 0.3}] 0.15 $yTop
PORT q   metal2 [expr {$xRight - 0.3}] [expr {$yDn0 + 1.15}] $xRight [expr {$yDn0 + 1.45}]
PORT vdd metal1 -8.75 [expr {$yV - 0.13}] -8.15 [expr {$yV + 0.13}]
PORT vss metal1 -4.65 [expr {$yS - 0.15}] -4.05 [expr {$yS + 0.15}]

# ---------------------------------------------------------------- write
flatten strongarm
load strongarm
cd build/layout
save strongarm
gds write strongarm
quit -noprompt
