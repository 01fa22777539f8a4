# cgm_ref layout (IHP SG13G2, Magic Tcl on the kit's device generators).
# Draws design/cgm_ref.spice: the beta-multiplier constant-gm reference on rppd and rhigh in
# series, its start-up, and the 16-unit replica of the DAC units that drives the nbias line.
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
# - XRP (rppd, w 1 um, l 21.5 um, lying along x) stands between two identical dummy stripes
#   (all ends on vss, dropped by LVS as shorted dummies), so that its edges see the same etch
#   and poly density. XRH (rhigh, w 1 um, l 0.5 um) lies in line with XRP, just past its
#   rh end; it is the TC trim, not a matched part.
# - The output replica XMUA/XMUB (tier A) has the DAC's fingers (layout/dac.tcl): one 4u/4u
#   lower finger a unit and a 16u/1u self-cascode finger (the DAC's MB finger) stacked on
#   each, sixteen unit columns between dummy columns, so that each unit sets the current that
#   a DAC unit copies; it sits on tier A's nbias line, which is the port's.
# - Start-up XMS1 (in the n-well's far left), XMS2 and XMS3 (tier B's far left) apart from
#   the core arrays.
#
# Floor plan (y up; x from the left):
#   y  0.5..3.5    vss bus (M2 + M3) over a p-tap row; port vss (left)
#   tier A         replica columns (x 1.5..92.5): lower 5.5..9.5, gap line mu, upper
#                  11.9..27.9; nbias gate bars both sides
#   y 29.3         nbias (M3) to the right edge: port nbias
#   y 30.6         s2 (M3): M2's sources to XRP's s2 end
#   y 31.9         vss2: p-tap strip and Metal1, tied to the bus by the left Metal2 line
#   tier B         XMS2, XMS3 (x 4..11), core columns (x 12.5..50.5): lower 33..37
#                  (gate bar n1 below), gap lines n1 d2 xs, upper 39.4..47.4 (gate bar c1 above);
#                  right of the core, the resistors along x at y 37 / 39.5 / 42 (x 52.3..77.2):
#                  dummy, XRP (s2 at its left end, rh at its right end) then XRH, dummy
#   y 48.6..51.8   M3 channel: c1, pg (reached from below), c1, pg, nbias (from above)
#   tier C         n-well: XMS1 (x 2.5..13.2), mirror columns (x 16.5..83): upper 53..61
#                  (gate bar pg below), gap lines p3 p4 p5, lower 63.4..67.4 (gate bar pg above)
#   y 68.2..71.2   vdd bus (M2 + M3) over an n-tap row; port vdd (left)
# nbias runs down a Metal2 line at x 94 from the channel to tier A's line and its gate bars.
# Tier C is drawn upside down (upper band below), so that its drains and tier B's meet in the
# one channel. Size 94.0 x 70.7 um. Magic's GDS leaves out EXTBlock (111/0) over both
# resistors and nSD (7/0) over the rhigh, without which they are not recognised: they are
# added to the GDS after writing (KLayout's Python module, $PYTHON_EXE).
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/cgm_ref.tcl
# Writes build/layout/cgm_ref.mag and build/layout/cgm_ref.gds (flat).

units microns
file mkdir build/layout

# ---------------------------------------------------------------- resistor size (um)
set rp_w 1.0             ;# XRP and its dummies: rppd width
set rp_l 21.5            ;# XRP and its dummies: rppd length (sets I_u ~ 1/R^2)
set rh_w 1.0             ;# XRH: rhigh width
set rh_l 0.5             ;# XRH: rhigh length (the kit's minimum, Rhi.f)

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
# resistors: no guard ring, no bar contacts (CntB.h1)
set cR   [magic::gencell_makecell sg13g2::rppd w $rp_w l $rp_l guard 0 bar 0 doports 0]
set cH   [magic::gencell_makecell sg13g2::rhigh w $rh_w l $rh_l guard 0 bar 0 doports 0]

load cgm_ref_build
units microns

# ---------------------------------------------------------------- floor plan (um)
set xLe 0.5                 ;# left edge
set xR  94.5                ;# right edge (nbias port)
# tier A
set yAL 5.5  ; set yAU 11.9 ; set ymu 10.7
set xA0 3.0  ; set PA 5.0   ; set NA 18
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
set xnb  94.0               ;# nbias line: tier A's gate bars, tier A's line, the channel

# ---------------------------------------------------------------- tier A: output replica
# columns k = 0..17 at xA0 + PA k; 0 and 17 dummies. Lower 4u/4u: drain at x, source x + 4.38;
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

# ---------------------------------------------------------------- tier B: XRP, XRH, dummies
# three rppd stripes along x right of the core, XRP in the middle; the generator's cells turned
# a quarter. A stripe's poly ends at xrc +- (rp_l/2 + 0.43); its head pads (Metal2, 0.37 um
# along x) are centred at xrc +- (rp_l/2 + 0.24). XRH (rhigh) in line past XRP's right end.
set xrc 63.5                         ;# stripes' centre
set yres {37.0 39.5 42.0}            ;# dummy, XRP, dummy
set yrp 39.5
set hx  [expr {$rp_l / 2.0 + 0.24}]  ;# head pad centre from the stripe centre
set xlv 51.5 ; set xrv 78.5          ;# vss lines of the dummies' left and right ends
# XRH's centre: its pSD (the poly grown 0.18 um) 0.8 um from XRP's, well past the 0.31 um at
# which Magic's GDS joins pSD shapes (rhigh's pSD must equal its nSD, Rhi.b)
set xrh [expr {$xrc + ($rp_l / 2.0 + 0.61) + 0.8 + ($rh_l / 2.0 + 0.61)}]
set hh  [expr {$rh_l / 2.0 + 0.24}]  ;# XRH's head pad centre from its centre
foreach yr $yres { P $cR $xrc $yr 90 }
P $cH $xrh $yrp 90
# dummies: both ends out along x (Metal2, as wide as the pads) to the vss lines
foreach yr [list [lindex $yres 0] [lindex $yres end]] {
    R m2 [expr {$xlv - 0.15}] [expr {$yr - 0.43}] [expr {$xrc - $hx + 0.1}] [expr {$yr + 0.43}]
    R m2 [expr {$xrc + $hx - 0.1}] [expr {$yr - 0.43}] [expr {$xrv + 0.15}] [expr {$yr + 0.43}]
}
foreach xv [list $xlv $xrv] {
    M2V $xv [expr {$yv2 - 0.15}] [expr {[lindex $yres end] + 0.43}]
    V1 $xv $yv2
}
# XRP's left end (s2): a Metal2 stub up into the gap, Metal3 down to the s2 line
set xs2 [expr {$xrc - $hx}]
R m2 [expr {$xs2 - 0.15}] [expr {$yrp + 0.3}] [expr {$xs2 + 0.15}] [expr {$yrp + 1.15}]
V2 $xs2 [expr {$yrp + 1.0}]
R m3 [expr {$xs2 - 0.15}] [expr {$ys2 - 0.3}] [expr {$xs2 + 0.15}] [expr {$yrp + 1.15}]
# rh: XRP's right end to XRH's left end (Metal2), labelled; XRH's right end to the vss line
R m2 [expr {$xrc + $hx - 0.1}] [expr {$yrp - 0.43}] [expr {$xrh - $hh + 0.1}] [expr {$yrp + 0.43}]
box values [g [expr {$xrc + $hx + 0.3}]] [g [expr {$yrp - 0.2}]] [g [expr {$xrh - $hh - 0.3}]] [g [expr {$yrp + 0.2}]]
label rh c metal2
R m2 [expr {$xrh + $hh - 0.1}] [expr {$yrp - 0.43}] [expr {$xrv + 0.15}] [expr {$yrp + 0.43}]
# vss2: p-tap strip and Metal1 line under tier B and the resistors; the s2 line
PTAP 1.5 [expr {$yv2 - 0.08}] $xrv [expr {$yv2 + 0.08}]
LH m1 [expr {$xvss - 0.15}] [expr {$xrv + 0.15}] $yv2 0.6
LH m3 [expr {$xB0 + $PB + 2.08}] [expr {$xs2 + 0.15}] $ys2 0.6
# resistor marks that Magic's GDS omits, added after writing as {layer x1 y1 x2 y2}: EXTBlock
# over the three stripes and over XRH, nSD over XRH (each the poly grown 0.18 um, as its pSD)
set rpx [expr {$rp_l / 2.0 + 0.43 + 0.18}]
set rhx [expr {$rh_l / 2.0 + 0.43 + 0.18}]
set rwy [expr {$rp_w / 2.0 + 0.18}]
set marks [list \
    [list 111 [expr {$xrc - $rpx}] [expr {[lindex $yres 0] - $rwy}] [expr {$xrc + $rpx}] [expr {[lindex $yres end] + $rwy}]] \
    [list 111 [expr {$xrh - $rhx}] [expr {$yrp - $rwy}] [expr {$xrh + $rhx}] [expr {$yrp + $rwy}]] \
    [list 7   [expr {$xrh - $rhx}] [expr {$yrp - $rwy}] [expr {$xrh + $rhx}] [expr {$yrp + $rwy}]]]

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
R m2 $xLe 0.5 $xR 3.5
R m3 $xLe 0.5 $xR 3.5
R via2 [expr {$xLe + 0.3}] 0.8 [expr {$xR - 0.3}] 3.2
PTAP 1.0 1.92 [expr {$xR - 0.5}] 2.08
R m1 0.95 1.77 [expr {$xR - 0.45}] 2.23
R via1 1.1 1.9 [expr {$xR - 0.6}] 2.1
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
cd build/layout
save cgm_ref
gds write cgm_ref
# the resistor marks (layer, box in um) into the GDS
exec $::env(PYTHON_EXE) -c {
import sys
import klayout.db as db
lay = db.Layout(); lay.read("cgm_ref.gds")
top = lay.top_cell(); dbu = lay.dbu
for m in sys.argv[1:]:
    l, x1, y1, x2, y2 = m.split()
    top.shapes(lay.layer(int(l), 0)).insert(db.Box(*(round(float(v) / dbu) for v in (x1, y1, x2, y2))))
lay.write("cgm_ref.gds")
} {*}$marks
quit -noprompt
