# peak_det layout (IHP SG13G2, Magic Tcl on the kit's device generators).
# Draws design/peak_det.spice: the AC-coupled nMOS source-follower peak detector on resonator 2,
# with its baseline sampled in each quench, outp (held peak minus delta_h) and outn (baseline)
# for the StrongARM comparator.
#
# Matching. The decision is taken a few mV either side of the threshold, and outp - outn at rest
# (the quiet level) is set by I_b*R_d and by every charge and stray that lands on one side only,
# so the block is drawn mirror-symmetric about one vertical axis (x = 0): the a2 side and the
# outp side on the left, the b2 side and the outn side on the right.
#   - XCCA/XCCB (coupling), XRBA/XRBB (gate bias), XCH/XCS (hold and sample caps), XRD/XRD2
#     (delta_h), XRIP/XRIN (comparator isolation), XCIP/XCIN (comparator input caps) and the
#     outp/outn switch pairs XMSN3/XMSP3 and XMSN2/XMSP2 are mirror pairs at equal distances
#     from the axis, drawn the same way round, with their wires mirrored (equal lengths and
#     layers): h reaches XRD on a Metal4 riser at x = -7.45, bs reaches XRD2 on its mirror at
#     x = +7.45; outp and outn rise on Metal4 at x = -/+10.245 to their caps and resistors.
#   - XMF1/XMF2 share one diffusion on the axis: 4 fingers of 2 um in the order A B B A
#     (A = XMF1, 2 fingers; B = XMF2, 2 fingers), drain (vdd) and source (h) strips alternating,
#     so both followers have one centroid on the axis; a dummy finger at each end (gate, drain and
#     source on vdd) gives every active finger the same neighbours. A gates are contacted at the
#     top (ga bus), B gates at the bottom (gb bus).
#   - What has no mirror partner stays on the axis or beside it: the bias branch (XMSW, XR1, XR2,
#     XMD, XCVB, XMOFF), the control inverters, the reset (XCDF, XRDF, XMRST), the baseline
#     switch XMSN/XMSP (h to bs, on the outn side by nature) and the bleed sink XMB beside its
#     reference XMD (4:1, both L = 1 um, same orientation).
#   - Sample and sampb lines. The held baseline (bs, mn, outn) floats from the end of the sample
#     phase to the strobe, and sample falls while sampb rises by VDD, so any difference between a
#     held node's coupling to the two lines stays on it as charge: about 4.8 mV of quiet level per
#     fF of difference at tt (~0.25 pF held). bs crosses the sampb line (Metal2) on its Metal3 way
#     up to XCS, and the outn and outp risers cross it on Metal4; each therefore also runs down
#     across the sample line and along it (balancing tabs: T_BS on bs, T_OUT on outn, mirrored on
#     outp). Extracted (Magic, C only): C(outn, sample) = 0.071 fF, C(outn, sampb) = 0.072 fF;
#     C(bs, sample) = 0.109 fF, C(bs, sampb) = 0.090 fF. Without the tabs (0.042 / 0.070 and
#     0.037 / 0.089 fF) the quiet level read 0.35 to 0.54 mV below the schematic's. bs keeps
#     0.019 fF more to sample on purpose: with both nodes balanced (T_BS = 1.0) the level stayed
#     0.15 mV below the schematic's at tt (0.03 slow_hot, 0.10 fast_cold), from the held side's
#     ~10 fF of wiring to vss, the gate nodes' strays and the extracted junction areas; with the
#     offset the drawn level is within 0.06 mV of the schematic's at the three corners.
#
# Floor plan (um, y up; the block spans x -21..21):
#   y  0..13   XCCA  XCVB  XCCB: a2 and b2 enter at the bottom edge on TopMetal1 (the
#              resonator line ends) and drop through TopVia1 onto the coupling caps' Metal5
#              bottom plates; ga and gb leave the top plates upwards on TopMetal1, through
#              TopVia1 past the plates' edge onto Metal5
#   y 13..24   XRBA   follower row (axis)   XRBB; vb bus below the row; ga (gb) runs on Metal5
#              straight up from its cap to the level of the A (B) gate bus above (below) the
#              row, across to a stack beside it, with a Metal5 branch up to XRBA's (XRBB's) top
#   y 25..33   logic row: vss rail + p-taps, nMOS, n-well with pMOS, vdd rail + n-taps:
#              XMSN3/XMSP3 | XMI2 | XMI1 | XMOFF/XMSW | XMRST | XMSN/XMSP | XMSN2/XMSP2
#   y 33..45   XCH   bias (XR1, XR2, XMB, XMD)   XCS
#   y 45..64   XRIP XRD   reset (XCDF, XRDF)   XRD2 XRIN
#   y 55..66   XCIP   XCIN: outp and outn leave at the top edge on TopMetal1 towards the
#              comparator
# Metal4 spines at both side edges carry vss from the rails and the caps' bottom plates; det_en,
# sample, vdd and vss are labelled at the left edge.
#
# Resistors: rhigh and rppd without bends ('bar 0'); Magic writes them without EXTBlock (111/0)
# and rhigh without nSD (7/0), so the GDS gets both over each resistor body after writing
# (KLayout, $PYTHON_EXE). Capacitors: cap_cmim, top plate on TopMetal1. XCCA/XCCB are turned
# with the bottom plate (Metal5, which carries the plate's capacitance to the substrate) on a2/b2,
# the resonator line ends, where a few fF are absorbed by the line, and the top plate on ga/gb,
# whose stray divides the swing (k = Cc/(Cc + Cg + C_stray)). Extracted (Magic, C only):
# C(ga, all but a2) 5.25 fF with the plates the other way round, 4.88 fF turned (C(gb) 5.32 and
# 4.95 fF), both with the earlier 30 um Metal2 route from the cap by XRBA's top to the gate bus
# (about 2.4 fF of it); the rest is 1.1 fF the two gate contacts and their Metal1 (0.35 fF of it
# to gb), 0.2 fF XRBA's head and 1.2 fF the top plate and its TopVia1 stack: the kit's Magic
# rules give the TopMetal1 over a lone 6.3 um MIM 0.84 fF to the substrate, as if the bottom
# plate under it did not shield it.
# Coupling ratio. The detector was sized (design notes D1) for k = Cc/(Cc + Cg + C_stray) ~ 0.8
# with Cc = 60 fF (6.3 um), Cg ~ 13 fF and an estimated 1 fF of stray; drawn, k was 0.772 and the
# held level at a given tone (0.772/0.81)^2 of the design's. ga and gb now leave their TopVia1 on
# Metal5 straight to their gate buses (the Metal2 route by the resistors' tops is gone):
# extracted, C(ga, all but a2) 4.23 fF (vss 2.98, vdd 0.37, gb 0.35, vb 0.26, h 0.18) and
# C(gb, all but b2) 3.79 fF (vss 2.84, vb 0.24, vdd 0.18, h 0.09); the 0.45 fF between them is
# the row's own (A gates on top beside the vdd-tied dummy gate pads and under the h riser, B
# gates at the bottom), and since the held level goes with the mean of k^2 over the two gates it
# moves the trip only to second order. C_CC = 6.9 um (72.5 fF) brings the drawn k to 0.808 (ga)
# and 0.812 (gb) against Cg = 13 fF (design notes D1; 0.810/0.814 with C(ga, a2) 0.80 fF
# counted in Cc).
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/peak_det.tcl
# Writes build/layout/peak_det.mag and build/layout/peak_det.gds (flat).

units microns
file mkdir build/layout

# ---------------------------------------------------------------- sizes (the schematic's)
# resistor lengths (um), all without bends
set L_R1  2.0     ;# XR1   rhigh w 0.5
set L_R2  6.1     ;# XR2   rhigh w 0.5
set L_RB  10.0    ;# XRBA, XRBB rhigh w 0.5
set L_RD  3.7     ;# XRD, XRD2 rppd w 1
set L_RI  6.5     ;# XRIP, XRIN rhigh w 0.5
set L_RDF 16.0    ;# XRDF  rhigh w 0.5
# capacitor sides (um, square)
set C_CC  6.9     ;# XCCA, XCCB
set C_VB  8.0     ;# XCVB
set C_H   10.0    ;# XCH, XCS
set C_IN  5.8     ;# XCIP, XCIN
set C_DF  4.5     ;# XCDF
# balancing tabs over the sample line (um of run along it; see the opening comment)
set T_BS  2.0     ;# bs, Metal3, 0.3 wide: sets C(bs, sample) against C(bs, sampb)
set T_OUT 1.9     ;# outn (and its mirror on outp), Metal4, 0.6 wide: C(outn, sample) = C(outn, sampb)

# ---------------------------------------------------------------- helpers (all in um)
source layout/lib/draw.tcl           ;# g R P PTAP NTAP PORT V1 V2
# horizontal and vertical wires of width w, centred on their line, ends extended by w/2
proc H {layer y x1 x2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {min($x1,$x2) - $h}] [expr {$y - $h}] [expr {max($x1,$x2) + $h}] [expr {$y + $h}]
}
proc V {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    R $layer [expr {$x - $h}] [expr {min($y1,$y2) - $h}] [expr {$x + $h}] [expr {max($y1,$y2) + $h}]
}
# one cut of via n (1..4) at (x, y), 0.3 um pads of both metals
set ::vl {via1 via2 via3 via4}
proc VIA {n x y {lo 0.15} {hi 0.15}} {
    R m$n [expr {$x-0.15}] [expr {$y-$lo}] [expr {$x+0.15}] [expr {$y+$hi}]
    R m[expr {$n+1}] [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    R [lindex $::vl [expr {$n-1}]] [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}
# a stack of vias from metal lo to metal hi at (x, y)
proc STK {x y lo hi} {
    for {set n $lo} {$n < $hi} {incr n} { VIA $n $x $y }
    for {set n [expr {$lo + 1}]} {$n < $hi} {incr n} { PAD m$n $x $y }
}
# a 0.3 x 0.5 um pad (minimum metal area) where a via meets no wire
proc PAD {layer x y} {
    R $layer [expr {$x-0.15}] [expr {$y-0.25}] [expr {$x+0.15}] [expr {$y+0.25}]
}
# TopVia1 (Magic's via5 box 0.62 um) with its Metal5 pad, on a TopMetal1 shape drawn apart
proc TV {x y} {
    R m5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
    R via5 [expr {$x-0.31}] [expr {$y-0.31}] [expr {$x+0.31}] [expr {$y+0.31}]
}

# ---------------------------------------------------------------- device cells
set n  sg13g2::sg13_lv_nmos
set pm sg13g2::sg13_lv_pmos
set off {doports 0 viagate 0 viasrc 0 viadrn 0}
# MOS generator: w is per finger; nf = 1 puts the drain on the left (either strip may serve as
# drain, the device being symmetric); a one-sided gate contact moves the cell centre 0.095 um
# towards it. The S/D strips of an l = 0.13 device sit at +-0.255 um from its gate.
array set mcell {}
proc mos {type w l side} {
    global n pm off mcell
    set key "$type/$w/$l/$side"
    if {![info exists mcell($key)]} {
        set t [expr {$type eq "n" ? $n : $pm}]
        set tc [expr {$side eq "top"}] ; set bc [expr {$side eq "bot"}]
        set mcell($key) [magic::gencell_makecell $t w $w l $l nf 1 topc $tc botc $bc {*}$off]
    }
    return $mcell($key)
}
# place a one-finger device with its diffusion bottom at yb, gate at x
proc M1F {type x yb w l side} {
    set yc [expr {$yb + $w / 2.0}]
    set dy [expr {$side eq "top" ? 0.095 : -0.095}]
    P [mos $type $w $l $side] $x [expr {$yc + $dy}]
}
proc rcell {type w l} {
    return [magic::gencell_makecell sg13g2::$type w $w l $l bar 0 guard 0 doports 0]
}
proc ccell {s} {
    return [magic::gencell_makecell sg13g2::cap_cmim w $s l $s doports 0]
}
# resistor bodies, for the EXTBlock and nSD layers added to the GDS: {type x1 y1 x2 y2}
set resbodies {}
# a vertical resistor centred at (x, y); its terminal pads (Metal2) at y -/+ (l/2 + 0.24)
proc RES {type w l x y} {
    P [rcell $type $w $l] $x $y
    set hl [expr {$l / 2.0 + 0.43}]
    lappend ::resbodies [list $type [expr {$x - $w/2.0}] [expr {$y - $hl}] [expr {$x + $w/2.0}] [expr {$y + $hl}]]
}
proc rtop {l y} { return [expr {$y + $l / 2.0 + 0.24}] }
proc rbot {l y} { return [expr {$y - $l / 2.0 - 0.24}] }

load peak_det_build
units microns

# ================================================================ tier 1: coupling caps, XCVB
set yC1 [expr {$C_CC / 2.0 + 3.35}]             ;# keeps a2/b2's TopMetal1 1.64 um below the plate's
set xCC 13.0
set hc [expr {$C_CC / 2.0 - 0.2}]              ;# top-plate contact half side
set hp [expr {$C_CC / 2.0 + 0.6}]              ;# Metal5 plate half side
set yA2 0.9                                    ;# a2/b2 TopVia1, 1.64 um (TopMetal1 space) below the plate's
set yGV [expr {$yC1 + $hp + 0.7}]              ;# ga/gb TopVia1 and stack, past the Metal5 plate
foreach s {-1 1} {
    set x [expr {$s * $xCC}]
    P [ccell $C_CC] $x $yC1
    # a2 / b2 (bottom plate): TopMetal1 from the bottom edge to a TopVia1 on a Metal5 tab that
    # joins the plate's lower edge
    R m6 [expr {$x - 0.82}] 0 [expr {$x + 0.82}] [expr {$yA2 + 0.75}]
    TV $x $yA2
    R m5 [expr {$x - 0.82}] [expr {$yA2 - 0.31}] [expr {$x + 0.82}] [expr {$yC1 - $hp + 0.1}]
    # ga / gb (top plate): TopMetal1 up past the plate's edge, TopVia1 onto the Metal5 route
    R m6 [expr {$x - 0.82}] [expr {$yC1 + $hc - 0.5}] [expr {$x + 0.82}] [expr {$yGV + 0.7}]
    TV $x $yGV
}
P [ccell $C_VB] 0 $yC1
set hpv [expr {$C_VB / 2.0 + 0.6}]
# vb: top plate up to TopVia1 over the plate's edge, down to Metal2
set yVB [expr {$yC1 + $hpv + 0.7}]
R m6 -0.82 [expr {$yC1 + $C_VB / 2.0 - 0.5}] 0.82 [expr {$yVB + 0.7}]
TV 0 $yVB
STK 0 $yVB 2 5
# vss: bottom plate to a Metal4 rail along the bottom edge
R via4 [expr {-$C_VB / 2.0}] [expr {$yC1 - $hpv + 0.2}] [expr {$C_VB / 2.0}] [expr {$yC1 - $hpv + 0.4}]
R m4 [expr {-$C_VB / 2.0 - 0.1}] 0.3 [expr {$C_VB / 2.0 + 0.1}] [expr {$yC1 - $hpv + 0.45}]
R m4 -21 0.3 21 1.3

# ================================================================ tier 2: XRBA/XRBB, followers
set yRB 18.5 ; set xRB 10.0
set yRBt [rtop $L_RB $yRB] ; set yRBb [rbot $L_RB $yRB]
foreach s {-1 1} { RES rhigh 0.5 $L_RB [expr {$s * $xRB}] $yRB }
# vb bus (Metal2) under the row: XRBA and XRBB bottoms, XCVB's top plate
H m2 $yRBb [expr {-$xRB}] $xRB
V m2 0 $yVB $yRBb
# follower row: 6 fingers of 2 um at 0.51 um pitch, k = 0..5 at x = (k - 2.5)*0.51:
# dummy A B B A dummy; strips s0..s6 at x = (j - 3)*0.51: vdd vdd h vdd h vdd vdd
set yF 18.0
P [magic::gencell_makecell $n w 2 l 0.13 nf 6 topc 1 botc 1 {*}$off] 0 $yF
set yPt [expr {$yF + 1.22}] ; set yPb [expr {$yF - 1.22}]   ;# gate pad centres
set yGa [expr {$yF + 1.9}]  ; set yGb [expr {$yF - 1.9}]    ;# ga and gb buses (Metal2)
# dummies: gate (top pad) joined to the outer strip in Metal1; both outer strips are on the
# vdd bus with the drains (all vdd)
foreach s {-1 1} {
    R m1 [expr {$s * 1.66}] [expr {$yF + 0.8}] [expr {$s * 1.40}] [expr {$yF + 1.30}]
    R m1 [expr {$s * 1.66}] [expr {$yF + 1.14}] [expr {$s * 1.145}] [expr {$yF + 1.30}]
}
# A gates (k = 1, 4) up to the ga bus, B gates (k = 2, 3) down to the gb bus
foreach x {-0.765 0.765} {
    R m1 [expr {$x - 0.15}] [expr {$yPt - 0.08}] [expr {$x + 0.15}] [expr {$yGa + 0.15}]
    VIA 1 $x $yGa
}
foreach x {-0.255 0.255} {
    R m1 [expr {$x - 0.15}] [expr {$yGb - 0.15}] [expr {$x + 0.15}] [expr {$yPb + 0.08}]
    VIA 1 $x $yGb
}
# unused gate pads: Metal1 grown to the minimum area
foreach x {-0.255 0.255} { R m1 [expr {$x - 0.13}] [expr {$yPt - 0.08}] [expr {$x + 0.13}] [expr {$yPt + 0.30}] }
foreach x {-1.275 -0.765 0.765 1.275} { R m1 [expr {$x - 0.13}] [expr {$yPb - 0.30}] [expr {$x + 0.13}] [expr {$yPb + 0.08}] }
# h (s2, s4) on a Metal2 bus above the row centre, vdd (s1, s3, s5) on one below it
set yH [expr {$yF + 0.4}] ; set yD [expr {$yF - 0.4}]
H m2 $yH -0.51 0.51
foreach x {-0.51 0.51} { VIA 1 $x $yH }
H m2 $yD -1.53 1.53
foreach x {-1.53 -1.02 0 1.02 1.53} { VIA 1 $x $yD }
# ga (gb): from XCCA's (XCCB's) TopVia1 straight up on Metal5 to the level of its gate bus and
# across to a stack beside the row, Metal2 to the A (B) gates; a Metal5 branch up to XRBA's
# (XRBB's) top. Metal5, not Metal2, and no detour by the resistor's top: every fF on ga/gb
# divides the swing (k = Cc/(Cc + Cg + C_stray))
set xGv 1.2
foreach {s yG xg} [list -1 $yGa 0.765 1 $yGb -0.255] {
    set x [expr {$s * $xCC}]
    V m5 $x $yGV $yG
    H m5 $yG $x [expr {$s * $xGv}]
    STK [expr {$s * $xGv}] $yG 2 5
    H m2 $yG [expr {$s * $xGv}] $xg
    V m5 [expr {$s * $xRB}] $yG $yRBt
    STK [expr {$s * $xRB}] $yRBt 2 5
    PAD m2 [expr {$s * $xRB}] $yRBt
}

# ================================================================ tier 3: logic row
set Yb 27.0                     ;# nMOS diffusion bottom
set Ypb [expr {$Yb + 2.2}]      ;# pMOS diffusion bottom (inverters, XMSW)
set Ypt [expr {$Yb + 3.2}]      ;# pMOS diffusion top (switches)
set ySm [expr {$Yb - 0.55}]     ;# sample line (Metal2)
set ySb [expr {$Yb + 3.6}]      ;# sampb line (Metal2)
set yIn [expr {$Yb + 1.45}]     ;# input jogs, enb, det_en
set yVss [expr {$Yb - 1.3}]     ;# vss rail centre
set yVdd [expr {$Yb + 5.0}]     ;# vdd rail centre
set yHb 25.0                    ;# h bus (Metal3) under the row
# rails
PTAP -20.8 [expr {$yVss - 0.08}] 20.8 [expr {$yVss + 0.08}]
R m1 -21 [expr {$yVss - 0.3}] 21 [expr {$yVss + 0.3}]
R m2 -21 [expr {$yVss - 0.3}] 21 [expr {$yVss + 0.3}]
R via1 -20.9 [expr {$yVss - 0.1}] 20.9 [expr {$yVss + 0.1}]
R nwell -11.6 [expr {$Yb + 1.6}] 11.6 [expr {$Yb + 5.7}]
NTAP -11.2 [expr {$yVdd - 0.08}] 11.2 [expr {$yVdd + 0.08}]
R m1 -21 [expr {$yVdd - 0.3}] 11.3 [expr {$yVdd + 0.3}]
R m2 -21 [expr {$yVdd - 0.3}] 11.3 [expr {$yVdd + 0.3}]
R via1 -11.1 [expr {$yVdd - 0.1}] 11.1 [expr {$yVdd + 0.1}]
H m2 $ySm -20.85 10.5
H m2 $ySb -10.5 10.5

# inverter-like column at x0: nMOS (gate contact up) under pMOS (gate contact down), gates
# joined in Metal1; the input via sits on a jog to side js (-1 left, +1 right); the drain
# strips are on side ds. Sources go to the rails.
proc COL {x0 wn wp js ds {nd 1} {pd 1}} {
    global Yb Ypb yIn yVss yVdd
    M1F n $x0 $Yb $wn 0.13 top
    M1F p $x0 $Ypb $wp 0.13 bot
    R m1 [expr {$x0 - 0.13}] [expr {$Yb + $wn + 0.14}] [expr {$x0 + 0.13}] [expr {$Ypb - 0.14}]
    set xj [expr {$x0 + $js * 0.6}]
    R m1 [expr {$x0}] [expr {$yIn - 0.15}] [expr {$xj + $js * 0.15}] [expr {$yIn + 0.15}]
    VIA 1 $xj $yIn
    set xs [expr {$x0 - $ds * 0.255}]
    R m1 [expr {$xs - 0.13}] [expr {$yVss}] [expr {$xs + 0.13}] [expr {$Yb + 0.2}]
    R m1 [expr {$xs - 0.13}] [expr {$Ypb + $wp - 0.2}] [expr {$xs + 0.13}] [expr {$yVdd}]
    set xd [expr {$x0 + $ds * 0.255}]
    if {$nd} { if {$wn < 0.4} { VIA 1 $xd [expr {$Yb + 0.1}] 0.2 0.11 } else { VIA 1 $xd [expr {$Yb + $wn / 2.0}] } }
    if {$pd} { VIA 1 $xd [expr {$Ypb + $wp / 2.0}] }
    return $xd
}
# transmission gate at x0: nMOS (gate contact down, on sample) under pMOS (gate contact up, on
# sampb); each strip's nMOS and pMOS joined by a Metal2 line
proc TG {x0 wn wp} {
    global Yb Ypt ySm ySb
    M1F n $x0 $Yb $wn 0.13 bot
    M1F p $x0 [expr {$Ypt - $wp}] $wp 0.13 top
    R m1 [expr {$x0 - 0.15}] [expr {$ySm - 0.15}] [expr {$x0 + 0.15}] [expr {$Yb - 0.14}]
    VIA 1 $x0 $ySm
    R m1 [expr {$x0 - 0.15}] [expr {$Ypt + 0.14}] [expr {$x0 + 0.15}] [expr {$ySb + 0.15}]
    VIA 1 $x0 $ySb
    foreach xd [list [expr {$x0 - 0.255}] [expr {$x0 + 0.255}]] {
        set y1 [expr {$Yb + $wn / 2.0}] ; set y2 [expr {$Ypt - $wp / 2.0}]
        VIA 1 $xd $y1
        VIA 1 $xd $y2
        V m2 $xd $y1 $y2
    }
}
# XMSN3/XMSP3 (m | outp) and XMSN2/XMSP2 (outn | h): a mirror pair; XMSN/XMSP (h | bs)
set xTG 10.5 ; set xTGa 5.0
TG [expr {-$xTG}] 0.5 0.5
TG $xTG 0.5 0.5
TG $xTGa 1 1
# XMI2 (sample -> sampb): input jog right, drains left up to the sampb line
set x2 -6.5
set xd [COL $x2 0.5 1 1 -1]
V m2 $xd [expr {$Yb + 0.25}] $ySb 0.26
V m2 [expr {$x2 + 0.6}] $ySm $yIn
# XMI1 (det_en -> enb): input jog left, drains right
set x1 -4.0
set xd1 [COL $x1 0.3 0.6 -1 1]
V m2 $xd1 [expr {$Yb + 0.1}] [expr {$Ypb + 0.3}] 0.26
VIA 2 [expr {$x1 - 0.6}] $yIn
PAD m2 [expr {$x1 - 0.6}] $yIn
H m3 $yIn -20.85 [expr {$x1 - 0.6}]
# XMOFF/XMSW (gate enb, input jog left; drains left: nd, vtop)
set x3 -1.5
COL $x3 0.3 2 -1 -1 0 0
H m2 $yIn $xd1 [expr {$x3 - 0.6}]
set xnd [expr {$x3 - 0.255}]
VIA 1 $xnd [expr {$Yb + 0.1}] 0.2 0.11
STK $xnd [expr {$Yb + 0.1}] 2 4
PAD m2 $xnd [expr {$Yb + 0.1}]
STK $xnd [expr {$Ypb + 0.5}] 1 3
# XMRST (h to vss, gate rg)
set x4 1.5
M1F n $x4 $Yb 1 0.13 top
R m1 [expr {$x4 - 0.13}] [expr {$Yb + 1.14}] [expr {$x4 + 0.13}] [expr {$yIn + 0.15}]
R m1 $x4 [expr {$yIn - 0.15}] [expr {$x4 + 0.75}] [expr {$yIn + 0.15}]
STK [expr {$x4 + 0.6}] $yIn 1 3
R m1 [expr {$x4 + 0.125}] $yVss [expr {$x4 + 0.385}] [expr {$Yb + 0.2}]
STK [expr {$x4 - 0.255}] [expr {$Yb + 0.5}] 1 3
# h bus (Metal3) under the row, and its risers
H m3 $yHb -7.45 [expr {$xTG + 0.255}]
V m3 0 $yH $yHb
VIA 2 0 $yH
V m3 [expr {$x4 - 0.255}] $yHb [expr {$Yb + 0.5}]
VIA 2 [expr {$xTGa - 0.255}] [expr {$Yb + 0.5}]
V m3 [expr {$xTGa - 0.255}] $yHb [expr {$Yb + 0.5}]
VIA 2 [expr {$xTG + 0.255}] [expr {$Yb + 0.5}]
V m3 [expr {$xTG + 0.255}] $yHb [expr {$Yb + 0.5}]
VIA 3 -7.45 $yHb
# follower drains (vdd): Metal3 to a Metal4 riser onto the vdd rail
VIA 2 1.02 $yD
H m3 $yD 1.02 3.5
STK 3.5 $yD 3 4
V m4 3.5 $yD $yVdd
STK 3.5 $yVdd 1 4

# ================================================================ tier 4: XCH, XCS, bias
set yC4 39.0 ; set xCH 14.0
set hph [expr {$C_H / 2.0 + 0.6}] ; set hch [expr {$C_H / 2.0 - 0.2}]
set xTV 7.45
foreach s {-1 1} {
    set x [expr {$s * $xCH}]
    P [ccell $C_H] $x $yC4
    # top plate (h, bs): TopMetal1 towards the axis, TopVia1 beside the plate
    R m6 [expr {$s * ($xCH - $hch + 0.5)}] [expr {$yC4 - 0.82}] [expr {$s * ($xTV - 0.75)}] [expr {$yC4 + 0.82}]
    TV [expr {$s * $xTV}] $yC4
    # bottom plate (vss): via4 row in the outer margin, Metal4 to the edge spine
    set xo [expr {$s * ($xCH + $hph - 0.3)}]
    R via4 [expr {$xo - 0.1}] [expr {$yC4 - $C_H / 2.0}] [expr {$xo + 0.1}] [expr {$yC4 + $C_H / 2.0}]
    R m4 [expr {$xo - $s * 0.25}] [expr {$yC4 - $C_H / 2.0 - 0.2}] [expr {$s * 21}] [expr {$yC4 + $C_H / 2.0 + 0.2}]
}
STK [expr {-$xTV}] $yC4 4 5
STK $xTV $yC4 3 5
# h riser (Metal4) from the h bus past XCH to XRD's top
set yRD 49.5
set yRDt [rtop $L_RD $yRD] ; set yRDb [rbot $L_RD $yRD]
V m4 [expr {-$xTV}] $yHb $yRDt
# bs: from XMSN/XMSP up to XCS (Metal3), then its mirror riser (Metal4) to XRD2's top
set xbs [expr {$xTGa + 0.255}]
VIA 2 $xbs [expr {$Yb + 2.3}]
V m3 $xbs [expr {$Yb + 2.3}] $yC4
# balancing tab: bs crossing the sampb line on its way up, it also runs down across the
# sample line and T_BS um along it (Metal3 over Metal2), so that the charges the two edges
# kick onto the held baseline at the end of the sample phase cancel (0.019 fF to spare towards
# sample, as the opening comment explains)
set yStub [expr {$ySm - 0.3}]
V m3 $xbs $yStub [expr {$Yb + 2.3}]
H m3 $ySm $xbs [expr {$xbs + $T_BS}]
H m3 $yC4 $xbs $xTV
V m4 $xTV $yC4 $yRDt
# bias: XR1 (vtop | vb), XR2 (vb | nd), XMD (nd diode, 4 x 2u/1u), XMB (bleed, 2u/1u)
set xR1 -5.5 ; set yR1 36.5
set xR2 -4.0 ; set yR2 40.0
RES rhigh 0.5 $L_R1 $xR1 $yR1
RES rhigh 0.5 $L_R2 $xR2 $yR2
set yR1b [rbot $L_R1 $yR1] ; set yR1t [rtop $L_R1 $yR1]
set yR2b [rbot $L_R2 $yR2] ; set yR2t [rtop $L_R2 $yR2]
# vtop: XMSW's drain up (Metal3) to XR1's bottom
V m3 $xnd [expr {$Ypb + 0.5}] $yR1b
H m3 $yR1b $xnd $xR1
VIA 2 $xR1 $yR1b
PAD m2 $xR1 $yR1b
# vb: XR1's top and XR2's bottom (Metal2), down to the vb bus on a Metal4 riser at x = -3
set xvb -3.0
V m2 $xR1 $yR2b $yR1t
H m2 $yR2b $xR1 $xvb
STK $xvb $yR2b 2 4
V m4 $xvb $yRBb $yR2b
STK $xvb $yRBb 2 4
# XMD at (3, 38.5): strips at 3 + (-2.76, -1.38, 0, 1.38, 2.76): vss nd vss nd vss; gate bar on top
set xMD 3.0 ; set yMD 38.5
P [magic::gencell_makecell $n w 2 l 1 nf 4 topc 1 botc 0 conn_gates 1 {*}$off] $xMD [expr {$yMD + 0.095}]
foreach dx {-1.38 1.38} {
    R m1 [expr {$xMD + $dx - 0.13}] [expr {$yMD + 0.8}] [expr {$xMD + $dx + 0.13}] [expr {$yMD + 1.2}]
}
set yPT 36.6        ;# p-tap rail under XMD and XMB
PTAP -0.6 [expr {$yPT - 0.08}] 6.4 [expr {$yPT + 0.08}]
R m1 -0.7 [expr {$yPT - 0.15}] 6.5 [expr {$yPT + 0.15}]
foreach dx {-2.76 0 2.76} {
    R m1 [expr {$xMD + $dx - 0.13}] $yPT [expr {$xMD + $dx + 0.13}] [expr {$yMD - 0.8}]
}
VIA 1 6.5 $yPT
H m2 $yPT 6.5 20.5
STK 20.5 $yPT 2 4
# XMB at (-1, 41.5), gate contact on top; drain (left strip) m, source (right strip) vss
set xMB -1.0 ; set yMBb 40.5
M1F n $xMB $yMBb 2 1 top
R m1 [expr {$xMB + 0.69 - 0.13}] $yPT [expr {$xMB + 0.69 + 0.13}] [expr {$yMBb + 0.2}]
# nd: XMOFF's drain (Metal4 riser) to XMD, XR2's top and XMB's gate
set yndH 38.4
V m4 $xnd [expr {$Yb + 0.1}] $yR2t
H m4 $yndH $xnd [expr {$xMD + 1.38}]
STK [expr {$xMD + 1.38}] $yndH 1 4
R m1 [expr {$xMB - 0.48}] [expr {$yMBb + 2.14}] [expr {$xMB + 0.48}] [expr {$yMBb + 2.3}]
R m1 [expr {$xMB - 0.15}] [expr {$yMBb + 2.14}] [expr {$xMB + 0.15}] [expr {$yR2t + 0.15}]
STK $xMB $yR2t 1 4
H m4 $yR2t $xR2 $xMB
STK $xR2 $yR2t 2 4
PAD m2 $xR2 $yR2t
# m: XMB's drain (Metal3) to the m node of XRD/XRIP
set ymH 46.4
set xmd [expr {$xMB - 0.69}]
STK $xmd [expr {$yMBb + 1.0}] 1 3
V m3 $xmd [expr {$yMBb + 1.0}] $ymH

# ================================================================ tier 5: XRD/XRIP, XRD2/XRIN, reset
set xRI 11.5 ; set yRI 50.5
set yRIt [rtop $L_RI $yRI] ; set yRIb [rbot $L_RI $yRI]
foreach s {-1 1} {
    RES rppd 1 $L_RD [expr {$s * $xTV}] $yRD
    RES rhigh 0.5 $L_RI [expr {$s * $xRI}] $yRI
    # top of XRD (h) / XRD2 (bs): from the riser
    STK [expr {$s * $xTV}] $yRDt 2 4
    # bottom of XRD / XRD2 to the bottom of XRIP / XRIN (m, mn)
    R m2 [expr {$s * $xTV}] [expr {$yRIb - 0.15}] [expr {$s * $xRI}] [expr {$yRDb + 0.15}]
}
# m: from XMSN3/XMSP3's outer strip (Metal3) to XRIP's bottom, and XMB's line
set xm [expr {-$xTG - 0.255}]
VIA 2 $xm [expr {$Yb + 2.75}]
H m3 [expr {$Yb + 2.75}] $xm [expr {-$xRI}]
V m3 [expr {-$xRI}] [expr {$Yb + 2.75}] $yRIb
VIA 2 [expr {-$xRI}] $yRIb
H m3 $ymH $xmd [expr {-$xRI}]
# outp / outn: the switches' inner strips up on Metal4 risers to XCIP / XCIN and XRIP / XRIN
set yC6 59.0 ; set xCI 12.0
set hpi [expr {$C_IN / 2.0 + 0.6}] ; set hci [expr {$C_IN / 2.0 - 0.2}]
set yTVo [expr {$yC6 - $hpi - 0.7}]
set xo [expr {$xTG - 0.255}]
foreach s {-1 1} {
    set x [expr {$s * $xo}]
    STK $x [expr {$Yb + 2.2}] 2 4
    V m4 $x [expr {$Yb + 2.2}] $yTVo
    # balancing tab: the riser crosses the sampb line, so it also runs down across the sample
    # line and T_OUT um along it towards the axis (mirrored on outp)
    V m4 $x $yStub [expr {$Yb + 2.2}]
    H m4 $ySm $x [expr {$x - $s * $T_OUT}] 0.6
    TV $x $yTVo
    STK $x $yTVo 4 5
    STK [expr {$s * $xRI}] $yRIt 2 4
    PAD m2 [expr {$s * $xRI}] $yRIt
    H m4 $yRIt [expr {$s * $xRI}] $x
}
# reset: XCDF (sample | rg) and XRDF (rg | vss)
set xDF -3.0 ; set yDF 50.5
set xRF 2.1 ; set yRF 55.0
P [ccell $C_DF] $xDF $yDF
RES rhigh 0.5 $L_RDF $xRF $yRF
set yRFb [rbot $L_RDF $yRF] ; set yRFt [rtop $L_RDF $yRF]
set hpd [expr {$C_DF / 2.0 + 0.6}]
set xdm [expr {$xDF + $hpd - 0.3}] ; set ydm [expr {$yDF - $hpd + 0.6}]
STK $xdm $ydm 3 5
H m3 $ydm $xdm $xRF
V m3 [expr {$x4 + 0.6}] $yIn $ydm
VIA 2 $xRF $yRFb
PAD m2 $xRF $yRFb
# sample: XCDF's top plate up to TopVia1, down a Metal4 riser at x = -5 to the sample line
set xsm -5.0 ; set ysm [expr {$yDF + $hpd + 0.95}]
R m6 [expr {$xDF - 0.82}] [expr {$yDF + $C_DF / 2.0 - 0.6}] [expr {$xDF + 0.82}] [expr {$ysm + 0.75}]
TV $xDF $ysm
STK $xDF $ysm 4 5
H m4 $ysm $xDF $xsm
V m4 $xsm $ySm $ysm
STK $xsm $ySm 2 4

# ================================================================ tier 6: XCIP, XCIN, outputs
foreach s {-1 1} {
    set x [expr {$s * $xCI}]
    P [ccell $C_IN] $x $yC6
    # top plate: down to the TopVia1 of the riser, up to the top edge (port)
    R m6 [expr {$s * $xo - 0.82}] [expr {$yTVo - 0.75}] [expr {$s * $xo + 0.82}] [expr {$yC6 - $hci + 0.5}]
    R m6 [expr {$x - 0.82}] [expr {$yC6 + $hci - 0.5}] [expr {$x + 0.82}] 66.0
    # bottom plate (vss): via4 row in the outer margin, Metal4 to the edge spine
    set xo2 [expr {$s * ($xCI + $hpi - 0.3)}]
    R via4 [expr {$xo2 - 0.1}] [expr {$yC6 - $C_IN / 2.0}] [expr {$xo2 + 0.1}] [expr {$yC6 + $C_IN / 2.0}]
    R m4 [expr {$xo2 - $s * 0.25}] [expr {$yC6 - $C_IN / 2.0 - 0.2}] [expr {$s * 21}] [expr {$yC6 + $C_IN / 2.0 + 0.2}]
}
# top vss rail (XRDF's far end), and the Metal4 edge spines joining every vss rail
set yTop 64.1
H m2 $yTop -20.7 20.7 0.6
V m2 $xRF $yRFt $yTop
foreach s {-1 1} {
    R m4 [expr {$s * 20.0}] 0.3 [expr {$s * 21.0}] [expr {$yTop + 0.3}]
    foreach y [list $yVss $yTop] { STK [expr {$s * 20.5}] $y 2 4 }
}

# ---------------------------------------------------------------- ports (schematic order)
PORT a2     metal6 [expr {-$xCC - 0.82}] 0 [expr {-$xCC + 0.82}] 1.0
PORT b2     metal6 [expr {$xCC - 0.82}] 0 [expr {$xCC + 0.82}] 1.0
PORT det_en metal3 -21 [expr {$yIn - 0.15}] -20.4 [expr {$yIn + 0.15}]
PORT sample metal2 -21 [expr {$ySm - 0.15}] -20.4 [expr {$ySm + 0.15}]
PORT outp   metal6 [expr {-$xCI - 0.82}] 65.0 [expr {-$xCI + 0.82}] 66.0
PORT outn   metal6 [expr {$xCI - 0.82}] 65.0 [expr {$xCI + 0.82}] 66.0
PORT vdd    metal2 -21 [expr {$yVdd - 0.3}] -20.4 [expr {$yVdd + 0.3}]
PORT vss    metal2 -21 [expr {$yVss - 0.3}] -20.4 [expr {$yVss + 0.3}]

# ---------------------------------------------------------------- write
flatten peak_det
load peak_det
select top cell
puts "peak_det: bounding box [box values] (um)"
cd build/layout
save peak_det
gds write peak_det
# EXTBlock over every resistor, nSD over the rhigh ones (the body grown 0.18 um, as pSD)
set fh [open peak_det_res.txt w]
foreach r $resbodies { puts $fh $r }
close $fh
exec $::env(PYTHON_EXE) -c {
import klayout.db as db
lay = db.Layout(); lay.read("peak_det.gds")
top = lay.top_cell(); dbu = lay.dbu
ext, nsd = lay.layer(111, 0), lay.layer(7, 0)
for line in open("peak_det_res.txt"):
    t, x1, y1, x2, y2 = line.split()
    box = db.Box(*(round(float(v) / dbu) for v in (x1, y1, x2, y2))).enlarged(round(0.18 / dbu), round(0.18 / dbu))
    top.shapes(ext).insert(box)
    if t == "rhigh":
        top.shapes(nsd).insert(box)
lay.write("peak_det.gds")
}
file delete peak_det_res.txt
quit -noprompt
