# cgm_ref layout (IHP SG13G2, Magic Tcl on the kit's device generators).
# Draws design/cgm_ref.spice: the beta-multiplier constant-gm reference on rppd, its start-up,
# and the 8-unit replica of the DAC units that drives the nbias line.
#
# Every device is drawn finger by finger, one single-finger generator cell a finger, in
# columns: a column is a lower device with its series partner above it (self-cascode or
# cascode), the lower drain and the upper source on one x, joined by a Metal1 link through a
# 2.4 um gap where Metal2 lines join the inner nodes of each group. Columns of one tier share
# one gate bar on each side. A shorted dummy column (all terminals on the supply, one Metal1
# plate across the gap) closes each end of each array, so that every active finger has the
# same neighbours.
#
# Matching:
# - Core nMOS (tier B, L 2 um, 4 um fingers): M1 : M2 = 2 : 8 fingers in one row of ten
#   columns, M2 M2 M1 M2 M2 M2 M2 M1 M2 M2: M1 and M2 share their centroid (the row centre),
#   so a linear gradient of VT or oxide moves K = 4 by nothing to first order; the start-up
#   sits at the left end, beyond a dummy column and a gap. The cascodes stand on the same
#   columns (MC1 over the two M1 fingers, MC2 over the two central M2 fingers), so MC1 and
#   MC2 share the row centre too and MC1 sits on the finger whose drain it holds.
# - pMOS mirror (tier C, one n-well): the self-cascode units MP3, MP4, MP5 as twenty columns
#   (lower 4u/2u, upper 8u/0.5u a column), mirror-symmetric about the row centre:
#   5 5 5 5 3 5 4 5 5 5 | 5 5 5 4 5 3 5 5 5 5. MP3, MP4 and MP5 all have their centroid on
#   the row centre, so the 1 : 1 : 8 mirror (the loop's mirror MP3/MP4 and the output MP5)
#   is first-order free of gradients; MP3 (5.5 pitches either side of the centre) and MP4
#   (3.5 pitches) sit inside MP5's spread, so their second moments are close to MP5's.
# - XRP (rppd, w 1 um, l 25 um) stands between two identical dummy stripes (all ends on vss,
#   dropped by LVS as shorted dummies), so that its edges see the same etch and poly density.
# - The output replica XMUA/XMUB (tier A) has the DAC's fingers (layout/dac.tcl): one 4u/4u
#   lower finger a unit and a 16u/1u self-cascode finger (the DAC's MB finger) stacked on
#   each, eight unit columns between dummy columns, so that each unit sets the current that
#   a DAC unit copies; it sits on tier A's nbias line, which is the port's.
# - Start-up XMS1 (in the n-well's far left), XMS2 and XMS3 (tier B's far left) apart from
#   the core arrays.
#
# Floor plan (y up; x from the left):
#   y  0.5..3.5    vss bus (M2 + M3) over a p-tap row; port vss (left)
#   tier A         resistor stripes (x 4..9, 25 um tall), replica columns (x 13.5..64.5):
#                  lower 5.5..9.5, gap line mu, upper 11.9..27.9; nbias gate bars both sides
#   y 29.3         nbias (M3) to the right edge: port nbias
#   y 30.6         s2 (M3): XRP's top end to M2's sources
#   y 31.9         vss2: p-tap strip and Metal1, tied to the bus by the left Metal2 line
#   tier B         XMS2, XMS3 (x 4..11), core columns (x 12.5..50.5): lower 33..37
#                  (gate bar n1 below), gap lines n1 d2 xs, upper 39.4..47.4 (gate bar c1 above)
#   y 48.6..51.8   M3 channel: c1, pg (reached from below), c1, pg, nbias (from above)
#   tier C         n-well: XMS1 (x 2.5..13.2), mirror columns (x 16.5..83): upper 53..61
#                  (gate bar pg below), gap lines p3 p4 p5, lower 63.4..67.4 (gate bar pg above)
#   y 68.2..71.2   vdd bus (M2 + M3) over an n-tap row; port vdd (left)
# nbias runs down a Metal2 line at x 66 from the channel to tier A's line and its gate bars.
# Tier C is drawn upside down (upper band below), so that its drains and tier B's meet in the
# one channel. Size 84.0 x 70.7 um. Magic's GDS leaves out rppd's EXTBlock (111/0), without
# which the resistor is not recognised: it is given as the MASKHINTS_EXTBLOCK property.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cgm_ref.tcl
# Writes build/layout/cgm_ref.mag and build/layout/cgm_ref.gds (flat).

units microns
file mkdir build/layout

# ---------------------------------------------------------------- resistor size (um)
set rp_w 1.0             ;# XRP and its dummies: rppd width
set rp_l 25.0            ;# XRP and its dummies: rppd length (sets I_u ~ 1/R^2)

# ---------------------------------------------------------------- helpers (all in um)
source layout/lib/draw.tcl           ;# g R P PTAP NTAP PORT V1 V2
# place a generated cell with its origin at (x, y)
# place a single-finger device with its drain column at xd and its active from ya to ya + w;
# side is where its gate contact is, t (top) or b (bottom). The generator centres the cell on
# its bounding box: the active's centre is 0.095 um away from the gate contact's side.
proc D {cell xd ya w l side} {
    set dy [expr {$side eq "t" ? 0.095 : -0.095}]
    P $cell [expr {$xd + $l / 2.0 + 0.19}] [expr {$ya + $w / 2.0 + $dy}]
}
# p-tap strip (substrate tie) and n-tap strip (well tie): contact box x1..x2, y1..y2
# Metal2 line, 0.3 um wide, vertical at x from y1 to y2
proc M2V {x y1 y2} { R m2 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}] }
# a dummy column's Metal1 plate across the gap, from yl (the lower device's band edge at the gap)
# to yu (the upper device's): one part on the lower device's columns (x .. x + sl) and one on the
# upper device's (x - su .. x), each kept 0.35 um short of the other band, where the
# neighbours' fingers are
proc PLATE {x su sl yl yu} {
    set s [expr {$yu > $yl ? 1.0 : -1.0}]
    R m1 [expr {$x - 0.15}] [expr {$yl - $s * 0.15}] [expr {$x + $sl + 0.15}] [expr {$yu - $s * 0.35}]
    R m1 [expr {$x - $su - 0.15}] [expr {$yl + $s * 0.35}] [expr {$x + 0.15}] [expr {$yu + $s * 0.15}]
}
# horizontal line of a layer, centred on y, w wide
proc LH {layer x1 x2 y w} { R $layer $x1 [expr {$y-$w/2.0}] $x2 [expr {$y+$w/2.0}] }

# ---------------------------------------------------------------- device cells
# Generator: gates vertical, S/D contact strips full height; nf = 1 puts the drain on the
# left. viasrc/viadrn 100 put a via1 column and a Metal2 strip on the source/drain.
set n  sg13g2::sg13_lv_nmos
set pm sg13g2::sg13_lv_pmos
set off {doports 0 viagate 0}
# tier A, the replica: lower 4u/4u (XMUA), upper 16u/1u (XMUB)
set cAL  [magic::gencell_makecell $n w 4 l 4 nf 1 topc 0 botc 1 viasrc 100 viadrn 0 {*}$off]
set cAU  [magic::gencell_makecell $n w 16 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 100 {*}$off]
set cALd [magic::gencell_makecell $n w 4 l 4 nf 1 topc 1 botc 0 viasrc 100 viadrn 0 {*}$off]
set cAUd [magic::gencell_makecell $n w 16 l 1 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 {*}$off]
# tier B, the core: lower 4u/2u (M1, M2, XMS2), upper 8u/2u (MC1, MC2); XMS3 0.5u/1u
set cBL  [magic::gencell_makecell $n w 4 l 2 nf 1 topc 0 botc 1 viasrc 100 viadrn 0 {*}$off]
set cBU  [magic::gencell_makecell $n w 8 l 2 nf 1 topc 1 botc 0 viasrc 0 viadrn 100 {*}$off]
set cBLd [magic::gencell_makecell $n w 4 l 2 nf 1 topc 1 botc 0 viasrc 100 viadrn 0 {*}$off]
set cBUd [magic::gencell_makecell $n w 8 l 2 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 {*}$off]
set cS3  [magic::gencell_makecell $n w 0.5 l 1 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 {*}$off]
# tier C, the pMOS mirror (upper band below, lower band above): upper 8u/0.5u, lower 4u/2u;
# XMS1 0.5u/10u
set cCU  [magic::gencell_makecell $pm w 8 l 0.5 nf 1 topc 0 botc 1 viasrc 0 viadrn 100 {*}$off]
set cCL  [magic::gencell_makecell $pm w 4 l 2 nf 1 topc 1 botc 0 viasrc 100 viadrn 0 {*}$off]
set cCUd [magic::gencell_makecell $pm w 8 l 0.5 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 {*}$off]
set cCLd [magic::gencell_makecell $pm w 4 l 2 nf 1 topc 0 botc 1 viasrc 100 viadrn 0 {*}$off]
set cS1  [magic::gencell_makecell $pm w 0.5 l 10 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 {*}$off]
# resistor: no guard ring, no bar contacts (CntB.h1)
set cR   [magic::gencell_makecell sg13g2::rppd w $rp_w l $rp_l guard 0 bar 0 doports 0]

load cgm_ref_build
units microns

# ---------------------------------------------------------------- floor plan (um)
set xLe 0.5                 ;# left edge
set xR  84.5                ;# right edge (nbias port)
# tier A
set yAL 5.5  ; set yAU 11.9 ; set ymu 10.7
set xA0 15.0 ; set PA 5.0   ; set NA 10
# lines between tiers A and B
set ynbA 29.3 ; set ys2 30.6 ; set yv2 31.9
# tier B
set yBL 33.0 ; set yBU 39.4
set yn1 37.6 ; set yd2 38.2 ; set yxs 38.8
set xB0 15.0 ; set PB 3.0   ; set NB 12
# M3 channel between tiers B and C
set yc1L 48.6 ; set ypgL 49.4 ; set yc1H 50.2 ; set ypgH 51.0 ; set ynbC 51.8
# tier C
set yCU 53.0 ; set yCL 63.4
set gyC [dict create 3 61.6 4 62.2 5 62.8]
set xC0 17.5 ; set PC 3.0   ; set NC 22
# vertical lines
set xvss 1.0                ;# vss: bus, vss2, XMS1's gate
set xxs  2.65               ;# xs: XMS2's drains, XMS3's gate, XMS1's drain
set xn1  12.0               ;# n1: tier B's lower gate bar to its gap line
set xc1j 12.5 ; set xpgj 13.5   ;# channel joins c1 low/high and pg low/high
set xpgs 15.0               ;# pg strap of tier C's gate bars
set xc1s 49.5               ;# c1 strap of tier B's upper gate bar
set xnb  66.0               ;# nbias line: tier A's gate bars, tier A's line, the channel

# ---------------------------------------------------------------- tier A: output replica
# columns k = 0..9 at xA0 + PA k; 0 and 9 dummies. Lower 4u/4u: drain at x, source x + 4.38;
# upper 16u/1u: source at x, drain x - 1.38.
set spanA [list 1e9 -1e9]
for {set k 0} {$k < $NA} {incr k} {
    set x [expr {$xA0 + $PA * $k}]
    if {$k == 0 || $k == $NA - 1} {
        D $cALd $x $yAL 4 4 t
        D $cAUd [expr {$x - 1.38}] $yAU 16 1 b
        PLATE $x 1.38 4.38 [expr {$yAL + 4}] $yAU
    } else {
        D $cAL $x $yAL 4 4 b
        D $cAU [expr {$x - 1.38}] $yAU 16 1 t
        R m1 [expr {$x - 0.13}] [expr {$yAL + 3.8}] [expr {$x + 0.13}] [expr {$yAU + 0.2}]
        V1 $x $ymu
        set spanA [list [expr {min([lindex $spanA 0], $x)}] [expr {max([lindex $spanA 1], $x)}]]
        # upper drain up to the nbias line
        set xd [expr {$x - 1.38}]
        M2V $xd [expr {$yAU + 15.9}] [expr {$ynbA + 0.15}]
        V2 $xd $ynbA
    }
    # lower source down to the vss bus
    M2V [expr {$x + 4.38}] 3.4 [expr {$yAL + 0.2}]
}
LH m2 [expr {[lindex $spanA 0] - 0.3}] [expr {[lindex $spanA 1] + 0.3}] $ymu 0.3
# gate bars (nbias): lower gates below, upper gates above, to the nbias line at xnb
set x1 [expr {$xA0 + $PA}]
R m1 [expr {$x1 + 0.19}] [expr {$yAL - 0.415}] [expr {$xnb + 0.15}] [expr {$yAL - 0.115}]
R m1 [expr {$x1 - 1.2}] [expr {$yAU + 16.115}] [expr {$xnb + 0.15}] [expr {$yAU + 16.415}]
V1 $xnb [expr {$yAL - 0.265}]
V1 $xnb [expr {$yAU + 16.265}]
M2V $xnb [expr {$yAL - 0.415}] [expr {$ynbC + 0.15}]
V2 $xnb $ynbA
V2 $xnb $ynbC
LH m3 [expr {$x1 - 1.38 - 0.3}] $xR $ynbA 0.6

# ---------------------------------------------------------------- tier A: XRP and its dummies
# three stripes, XRP in the middle; heads at yrc +- (rp_l/2 + 0.27)
set yrc 16.5
set xres {4.0 6.5 9.0}
set ht [expr {$rp_l / 2.0 + 0.24}]           ;# head Metal2 pad centre from the stripe centre
foreach xr $xres {
    P $cR $xr $yrc
    # bottom end down to the vss bus, as wide as the head's pad (no notch against the bus)
    R m2 [expr {$xr - 0.43}] 3.3 [expr {$xr + 0.43}] [expr {$yrc - $ht + 0.1}]
}
# XRP's top end to s2; the dummies' top ends to vss2
M2V 6.5 [expr {$yrc + $ht - 0.1}] [expr {$ys2 + 0.15}]
V2 6.5 $ys2
foreach xr {4.0 9.0} {
    M2V $xr [expr {$yrc + $ht - 0.1}] [expr {$yv2 + 0.15}]
    V1 $xr $yv2
}
# EXTBlock (111/0) over the stripes, which Magic's GDS omits: as mask hints, after flattening
set extb [list [expr {[lindex $xres 0] - $rp_w / 2.0 - 0.18}] [expr {$yrc - $rp_l / 2.0 - 0.61}] \
               [expr {[lindex $xres end] + $rp_w / 2.0 + 0.18}] [expr {$yrc + $rp_l / 2.0 + 0.61}]]

# ---------------------------------------------------------------- tier B: core nMOS
# columns k = 0..11 at xB0 + PB k; 0 and 11 dummies; i = k - 1 is the position in the row.
# Lower 4u/2u: drain at x, source x + 2.38; upper 8u/2u: source at x, drain x - 2.38.
set lrole {dum M2 M2 M1 M2 M2 M2 M2 M1 M2 M2 dum}
set urole {dum -  -  C1 -  C2 C2 -  C1 -  -  dum}
set spanB [dict create n1 [list 6.5 -1e9] d2 [list 1e9 -1e9]]
for {set k 0} {$k < $NB} {incr k} {
    set x [expr {$xB0 + $PB * $k}]
    set lr [lindex $lrole $k]
    set ur [lindex $urole $k]
    set xs [expr {$x + 2.38}]
    if {$lr eq "dum"} {
        D $cBLd $x $yBL 4 2 t
        D $cBUd [expr {$x - 2.38}] $yBU 8 2 b
        PLATE $x 2.38 2.38 [expr {$yBL + 4}] $yBU
        M2V $xs [expr {$yv2 - 0.15}] [expr {$yBL + 0.2}]
        V1 $xs $yv2
        continue
    }
    D $cBL $x $yBL 4 2 b
    # lower source: M1's to vss2, M2's to s2
    if {$lr eq "M1"} {
        M2V $xs [expr {$yv2 - 0.15}] [expr {$yBL + 0.2}]
        V1 $xs $yv2
        set gl n1 ; set gy $yn1
    } else {
        M2V $xs [expr {$ys2 - 0.15}] [expr {$yBL + 0.2}]
        V2 $xs $ys2
        set gl d2 ; set gy $yd2
    }
    set s [dict get $spanB $gl]
    dict set spanB $gl [list [expr {min([lindex $s 0], $x - 0.3)}] [expr {max([lindex $s 1], $x + 0.3)}]]
    if {$ur eq "-"} {
        R m1 [expr {$x - 0.13}] [expr {$yBL + 3.8}] [expr {$x + 0.13}] [expr {$gy + 0.15}]
    } else {
        D $cBU [expr {$x - 2.38}] $yBU 8 2 t
        R m1 [expr {$x - 0.13}] [expr {$yBL + 3.8}] [expr {$x + 0.13}] [expr {$yBU + 0.2}]
        set xd [expr {$x - 2.38}]
        set dl [expr {$ur eq "C1" ? $yc1L : $ypgL}]
        M2V $xd [expr {$yBU + 7.9}] [expr {$dl + 0.15}]
        V2 $xd $dl
    }
    V1 $x $gy
}
# start-up XMS2: two fingers left of the core (drains xs, sources vss2, gates on the n1 bar)
foreach x {5.0 8.0} {
    D $cBL $x $yBL 4 2 b
    set xs [expr {$x + 2.38}]
    M2V $xs [expr {$yv2 - 0.15}] [expr {$yBL + 0.2}]
    V1 $xs $yv2
    R m1 [expr {$x - 0.13}] [expr {$yBL + 3.8}] [expr {$x + 0.13}] [expr {$yxs + 0.15}]
    V1 $x $yxs
}
# start-up XMS3 above XMS2: drain (5.31) pg, gate (contact on top) xs, source (6.69) n1
set yS3 41.0
D $cS3 5.31 $yS3 0.5 1 t
V1 5.31 [expr {$yS3 + 0.25}]
M2V 5.31 [expr {$yS3 + 0.1}] [expr {$ypgL + 0.15}]
V2 5.31 $ypgL
R m1 3.85 [expr {$yS3 + 0.64}] 6.48 [expr {$yS3 + 0.9}]
R m1 3.85 [expr {$yxs - 0.15}] 4.15 [expr {$yS3 + 0.9}]
V1 4.0 $yxs
R m1 6.56 [expr {$yn1 - 0.15}] 6.82 [expr {$yS3 + 0.2}]
V1 6.69 $yn1
# gap lines n1, d2, xs
foreach gl {n1 d2} gy [list $yn1 $yd2] {
    set s [dict get $spanB $gl]
    LH m2 [lindex $s 0] [lindex $s 1] $gy 0.3
}
LH m2 [expr {$xxs - 0.15}] 8.3 $yxs 0.3
# lower gate bar (n1): XMS2, M1, M2; strap to the n1 gap line
R m1 4.9 [expr {$yBL - 0.415}] [expr {$xB0 + $PB * ($NB - 2) + 2.3}] [expr {$yBL - 0.115}]
V1 $xn1 [expr {$yBL - 0.265}]
M2V $xn1 [expr {$yBL - 0.415}] [expr {$yn1 + 0.15}]
# upper gate bar (c1): MC1, MC2; strap up to c1 (low)
R m1 [expr {$xB0 + 3 * $PB - 2.4}] [expr {$yBU + 8.115}] [expr {$xc1s + 0.15}] [expr {$yBU + 8.415}]
V1 $xc1s [expr {$yBU + 8.265}]
M2V $xc1s [expr {$yBU + 8.115}] [expr {$yc1L + 0.15}]
V2 $xc1s $yc1L
# vss2: p-tap strip and Metal1 line under tier B; the s2 line
PTAP 1.5 [expr {$yv2 - 0.08}] 50.5 [expr {$yv2 + 0.08}]
LH m1 [expr {$xvss - 0.15}] 50.55 $yv2 0.6
LH m3 6.35 [expr {$xB0 + $PB * ($NB - 2) + 2.53}] $ys2 0.6

# ---------------------------------------------------------------- tier C: pMOS mirror
# columns k = 0..21 at xC0 + PC k; 0 and 21 dummies. Upper band (8u/0.5u) below: source at x,
# drain x - 0.88; lower band (4u/2u) above: drain at x, source x + 2.38.
set prole {dum 5 5 5 5 3 5 4 5 5 5 5 5 5 4 5 3 5 5 5 5 dum}
set dlC [dict create 3 $yc1H 4 $ypgH 5 $ynbC]
set spanC [dict create 3 [list 1e9 -1e9] 4 [list 1e9 -1e9] 5 [list 1e9 -1e9]]
for {set k 0} {$k < $NC} {incr k} {
    set x [expr {$xC0 + $PC * $k}]
    set r [lindex $prole $k]
    if {$r eq "dum"} {
        D $cCUd [expr {$x - 0.88}] $yCU 8 0.5 t
        D $cCLd $x $yCL 4 2 b
        PLATE $x 0.88 2.38 $yCL [expr {$yCU + 8}]
    } else {
        D $cCU [expr {$x - 0.88}] $yCU 8 0.5 b
        D $cCL $x $yCL 4 2 t
        R m1 [expr {$x - 0.13}] [expr {$yCU + 7.8}] [expr {$x + 0.13}] [expr {$yCL + 0.2}]
        V1 $x [dict get $gyC $r]
        set s [dict get $spanC $r]
        dict set spanC $r [list [expr {min([lindex $s 0], $x)}] [expr {max([lindex $s 1], $x)}]]
        # upper drain down to its channel line
        set xd [expr {$x - 0.88}]
        set dl [dict get $dlC $r]
        M2V $xd [expr {$dl - 0.15}] [expr {$yCU + 0.1}]
        V2 $xd $dl
    }
    # lower source up to the vdd bus
    M2V [expr {$x + 2.38}] [expr {$yCL + 3.9}] 68.3
}
foreach r {3 4 5} {
    set s [dict get $spanC $r]
    LH m2 [expr {[lindex $s 0] - 0.3}] [expr {[lindex $s 1] + 0.3}] [dict get $gyC $r] 0.3
}
# gate bars (pg): upper gates below, lower gates above; strap at xpgs down to pg (high)
set xlast [expr {$xC0 + $PC * ($NC - 2)}]
R m1 [expr {$xpgs - 0.15}] [expr {$yCU - 0.415}] [expr {$xlast - 0.2}] [expr {$yCU - 0.115}]
R m1 [expr {$xpgs - 0.15}] [expr {$yCL + 4.115}] [expr {$xlast + 2.2}] [expr {$yCL + 4.415}]
V1 $xpgs [expr {$yCU - 0.265}]
V1 $xpgs [expr {$yCL + 4.265}]
M2V $xpgs [expr {$ypgH - 0.15}] [expr {$yCL + 4.415}]
V2 $xpgs $ypgH
# start-up XMS1 at the well's left end: drain (2.65) xs, gate (contact below) vss,
# source (13.03) up to the n-tap row
set yS1 65.0
D $cS1 2.65 $yS1 0.5 10 b
V1 $xxs [expr {$yS1 + 0.25}]
M2V $xxs [expr {$yxs - 0.15}] [expr {$yS1 + 0.4}]
R m1 [expr {$xvss - 0.15}] [expr {$yS1 - 0.3}] 3.0 [expr {$yS1 - 0.14}]
V1 $xvss [expr {$yS1 - 0.22}]
R m1 12.9 [expr {$yS1 + 0.1}] 13.16 68.85
# n-well over the start-up device and the mirror
R nwell 2.0 52.2 83.6 69.3

# ---------------------------------------------------------------- M3 channel and joins
# c1 and pg twice: the low lines take tier B's drains, the high lines tier C's; joined here
set c1L [list $xc1j $xc1s] ; set pgL [list 5.31 $xpgj]
for {set k 1} {$k < $NB - 1} {incr k} {
    set xd [expr {$xB0 + $PB * $k - 2.38}]
    switch [lindex $urole $k] { C1 {lappend c1L $xd} C2 {lappend pgL $xd} }
}
set c1H [list $xc1j] ; set pgH [list $xpgj $xpgs] ; set nbC [list $xnb]
for {set k 1} {$k < $NC - 1} {incr k} {
    set xd [expr {$xC0 + $PC * $k - 0.88}]
    switch [lindex $prole $k] { 3 {lappend c1H $xd} 4 {lappend pgH $xd} 5 {lappend nbC $xd} }
}
foreach L [list $c1L $pgL $c1H $pgH $nbC] y [list $yc1L $ypgL $yc1H $ypgH $ynbC] {
    LH m3 [expr {[tcl::mathfunc::min {*}$L] - 0.3}] [expr {[tcl::mathfunc::max {*}$L] + 0.3}] $y 0.5
}
M2V $xc1j [expr {$yc1L - 0.15}] [expr {$yc1H + 0.15}]
V2 $xc1j $yc1L
V2 $xc1j $yc1H
M2V $xpgj [expr {$ypgL - 0.15}] [expr {$ypgH + 0.15}]
V2 $xpgj $ypgL
V2 $xpgj $ypgH

# ---------------------------------------------------------------- supply buses
# vss bus (M2 + M3) over a p-tap row; the left Metal2 line takes it to vss2 and XMS1's gate
R m2 $xLe 0.5 65.0 3.5
R m3 $xLe 0.5 65.0 3.5
R via2 [expr {$xLe + 0.3}] 0.8 64.7 3.2
PTAP 1.0 1.92 64.5 2.08
R m1 0.95 1.77 64.55 2.23
R via1 1.1 1.9 64.4 2.1
M2V $xvss 0.5 [expr {$yS1 - 0.07}]
V1 $xvss $yv2
# vdd bus (M2 + M3) over an n-tap row
NTAP 2.5 68.52 83.0 68.68
R m1 2.45 68.35 83.05 68.85
R via1 2.6 68.5 82.9 68.7
R m2 $xLe 68.2 $xR 71.2
R m3 $xLe 68.2 $xR 71.2
R via2 [expr {$xLe + 0.3}] 68.5 [expr {$xR - 0.3}] 70.9

# ---------------------------------------------------------------- ports (schematic order)
PORT nbias metal3 [expr {$xR - 0.6}] [expr {$ynbA - 0.3}] $xR [expr {$ynbA + 0.3}]
PORT vdd   metal3 $xLe 68.2 [expr {$xLe + 2.0}] 71.2
PORT vss   metal3 $xLe 0.5 [expr {$xLe + 2.0}] 3.5

# ---------------------------------------------------------------- write
flatten cgm_ref
load cgm_ref
units internal
set hint {}
foreach v $extb { lappend hint [expr {round($v * 200.0)}] }
property MASKHINTS_EXTBLOCK [join $hint " "]
units microns
cd build/layout
save cgm_ref
gds write cgm_ref
quit -noprompt
