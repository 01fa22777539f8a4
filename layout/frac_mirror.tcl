# frac_mirror layout (IHP SG13G2, Magic Tcl on the kit's device generators).
# Draws design/frac_mirror.spice: the DAC current turned into the two pair tails through a 1:2
# pMOS mirror, 3/7 of the test-mode gain in normal mode.
#
# nMOS array, one row of 69 columns at 2.9 um: a column is one unit, MT (60u/0.5u, one finger)
# with its MC (2 x 60u/0.5u) above it; every column is the same way round, and a p-tap strip
# between columns ties the substrate (LU.b) and takes MT's source. Order by signed position s
# from the centre column (s = 0): D0 (test, 3 units) at s = -3, +1, +2 and D1 (normal, 4 units)
# at s = -2, -1, 0, +3, i.e. D0 D1 D1 D1 D0 D0 D1. Seven units on whole pitches about s = 0:
# D0's positions sum to zero, so D1's (the rest) do too, and D0, D1 and both tails share one
# centroid with no dummy (offsets 0 um, 0 um). Second moments 9 + 1 + 4 = 14 pitch^2 for D0 and
# 4 + 1 + 0 + 9 = 14 for D1 (4.7 and 3.5 a unit, against 4.0 for all seven; the other zero-sum
# choices for D0, this one's mirror image aside, give 2.7/5.0 or worse).
# Tails at |s| = 4..33 mirrored about the centre, k = |s| - 3 = 1, 2, 3, 4, ... as T1 T2 T2 T1
# (ABBA): 30 T1 and 30 T2, both centred on the diode units. A shorted dummy column closes each end.
# Tail drains leave upwards to 8 um M3 + M4 buses (1 to 5 mA each); MT sources go down to a
# 9.5 um M2 + M3 vss bus over a p-tap row. Each group's inner drains (xt1, xt2, x0, x1) are joined
# by an M2 line in the 3 um gap between MT and MC, as in the schematic.
#
# pMOS mirror, one row of 30 columns at 3.4 um in one n-well: a column is one unit, the lower
# device (50u/1u, one finger, source on vdd) with its upper device (50u/0.5u) above it; 8 input,
# 16 output and 4 cascode-bias units. Order (I input, O output, B the cascode-bias units)
#   O I O O I O O I O O I O B B | B B O I O O I O O I O O I O
# mirror-symmetric about the centre; in each half I sits at places 1, 4, 7, 10 of the twelve
# I/O columns (0..11), so I and O share their centroid (5.5) in each half and over the row,
# with B at the centre: I, O and B all centred, offsets 0 um. A shorted dummy at each end, an
# n-tap strip between columns. MB and MX sit between the two arrays next to the nMOS array's
# end tap; the inverter and pass gate sit under the pMOS row.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/frac_mirror.tcl
# Writes build/layout/frac_mirror.mag and build/layout/frac_mirror.gds (flat).

units microns
file mkdir build/layout

# ---------------------------------------------------------------- helpers (all in um)
source layout/lib/draw.tcl           ;# g R P PTAP NTAP PORT V1 V2
# place a generated cell with its origin at (x, y)
# p-tap strip (substrate tie) and n-tap strip (well tie): contact box x1..x2, y1..y2

# ---------------------------------------------------------------- device cells
# Generator: gates vertical, S/D contact strips full height; nf = 1 puts the drain on the left.
# A one-sided gate contact moves the gate centre 0.095 um away from it.
set n  sg13g2::sg13_lv_nmos
set pm sg13g2::sg13_lv_pmos
set off {doports 0 viagate 0}
# nMOS unit: MT (gate contact below, source via'd to M2), MC (gate contact above, drains via'd)
set cMT  [magic::gencell_makecell $n w 60 l 0.5 nf 1 topc 0 botc 1 viasrc 100 viadrn 0 {*}$off]
set cMC  [magic::gencell_makecell $n w 60 l 0.5 nf 2 topc 1 botc 0 viasrc 0 viadrn 100 {*}$off]
# nMOS dummies: gate contacts in the gap, where one M1 plate shorts the column
set cMTd [magic::gencell_makecell $n w 60 l 0.5 nf 1 topc 1 botc 0 viasrc 100 viadrn 0 {*}$off]
set cMCd [magic::gencell_makecell $n w 60 l 0.5 nf 2 topc 0 botc 1 viasrc 0 viadrn 0 {*}$off]
# pMOS unit: lower (L 1 um, gate contact below, source via'd), upper (L 0.5 um, contact above)
set cPL  [magic::gencell_makecell $pm w 50 l 1 nf 1 topc 0 botc 1 viasrc 100 viadrn 0 {*}$off]
set cPU  [magic::gencell_makecell $pm w 50 l 0.5 nf 1 topc 1 botc 0 viasrc 0 viadrn 100 {*}$off]
set cPLd [magic::gencell_makecell $pm w 50 l 1 nf 1 topc 1 botc 0 viasrc 100 viadrn 0 {*}$off]
set cPUd [magic::gencell_makecell $pm w 50 l 0.5 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 {*}$off]
# cascode bias: MB as two 45u fingers (drains out, source in the middle), MX (20u/1u) below it
# as one finger: a triode bias device, nothing to match, one device less to simulate
set cMB  [magic::gencell_makecell $n w 45 l 0.5 nf 2 topc 1 botc 0 viasrc 0 viadrn 100 {*}$off]
set cMX  [magic::gencell_makecell $n w 20 l 1 nf 1 topc 0 botc 1 viasrc 0 viadrn 0 {*}$off]
# inverter and pass gate (gates joined by poly lines, contacted in the middle)
set cIP  [magic::gencell_makecell $pm w 1 l 0.13 nf 1 topc 0 botc 0 viasrc 0 viadrn 0 {*}$off]
set cIN  [magic::gencell_makecell $n w 0.5 l 0.13 nf 1 topc 0 botc 0 viasrc 0 viadrn 0 {*}$off]
set cTP  [magic::gencell_makecell $pm w 4 l 0.13 nf 1 topc 0 botc 0 viasrc 0 viadrn 0 {*}$off]
set cTO  [magic::gencell_makecell $n w 1 l 0.13 nf 1 topc 0 botc 0 viasrc 0 viadrn 0 {*}$off]
set cTN  [magic::gencell_makecell $n w 2 l 0.13 nf 1 topc 1 botc 0 viasrc 0 viadrn 0 {*}$off]

load frac_mirror_build
units microns

# ---------------------------------------------------------------- floor plan (um)
# nMOS: MT active 12..72, gap 72..75, MC active 75..135; gate row of MC and upper pMOS at 135.22.
# pMOS: lower active 32.6..82.6, gap 82.6..85, upper active 85..135.
set yA 12.0 ; set yB 75.0 ; set yG 135.22
set yL 32.6 ; set yU 85.0
# M3 lines above the gate row; the two tail buses 2 um apart (less tail1-tail2 coupling)
set Ltcas {136.0 136.6} ; set Ltcs {137.1 137.7} ; set Liin {137.1 137.7}
set Ltg {138.2 139.4}   ; set Lt1 {140.0 148.0} ; set Lt2 {150.0 158.0}
proc mid {l} { return [expr {([lindex $l 0] + [lindex $l 1]) / 2.0}] }
# everything right of the pMOS row (channel straps, MB and MX, nMOS array) sits DX to the right
set DX 53.6
set xLe 2.5                          ;# left edge (iin, vdd, normal ports)

# nMOS columns
set PN 2.9 ; set xc0 [expr {60.8 + $DX}] ; set NC 69
proc xc {c} { return [expr {$::xc0 + $::PN * $c}] }
set xR [expr {[xc [expr {$NC - 1}]] + 3.8}]   ;# right edge (tail and vss ports)
# role of column c: dummy, D0, D1, T1, T2
proc nrole {c} {
    if {$c == 0 || $c == $::NC - 1} { return dum }
    set s [expr {$c - ($::NC - 1) / 2}]
    if {$s == -3 || $s == 1 || $s == 2} { return D0 }
    if {$s == -2 || $s == -1 || $s == 0 || $s == 3} { return D1 }
    set k [expr {abs($s) - 3}]
    if {(($k - 1) % 4) == 0 || (($k - 1) % 4) == 3} { return T1 }
    return T2
}
# pMOS columns
# a column's lower gate spans x+0.19..x+1.19, its drain at x, its source at x+1.38 and the
# n-tap strip at x+1.95; the upper device's drain at x-0.88, its source at x
set PP 3.4 ; set xp0 6.0 ; set NP 30
proc xp {k} { return [expr {$::xp0 + $::PP * $k}] }
set prole {dum O I O O I O O I O O I O B B B B O I O O I O O I O O I O dum}
set kI 28 ; set kO 1 ; set kB 13     ;# last active, first output, first bias column
set nB 4                             ;# bias units

# ---------------------------------------------------------------- nMOS array
set span [dict create]          ;# x extent of each gap line
foreach r {T1 T2 D0 D1} { dict set span $r [list 1e9 -1e9] }
for {set c 0} {$c < $NC} {incr c} {
    set x [xc $c]
    set r [nrole $c]
    if {$r eq "dum"} {
        P $cMTd [expr {$x + 0.44}] [expr {$yA + 30 + 0.095}]
        P $cMCd $x [expr {$yB + 30 - 0.095}]
        R m1 [expr {$x - 1.01}] [expr {$yA + 59.85}] [expr {$x + 1.58}] [expr {$yB + 0.15}]
    } else {
        P $cMT [expr {$x + 0.44}] [expr {$yA + 30 - 0.095}]
        P $cMC $x [expr {$yB + 30 + 0.095}]
        # MT drain to MC source (the unit's inner node)
        R m1 [expr {$x - 0.13}] [expr {$yA + 59.8}] [expr {$x + 0.13}] [expr {$yB + 0.2}]
        set s [dict get $span $r]
        dict set span $r [list [expr {min([lindex $s 0], $x)}] [expr {max([lindex $s 1], $x)}]]
        # MC gate: both fingers' contacts joined in M1, via at the column centre up to tcas
        # (tcs for the switched units)
        R m1 [expr {$x - 0.67}] [expr {$yG - 0.08}] [expr {$x + 0.67}] [expr {$yG + 0.08}]
        R m1 [expr {$x - 0.15}] [expr {$yG - 0.08}] [expr {$x + 0.15}] [expr {$yG + 0.25}]
        R via1 [expr {$x - 0.1}] [expr {$yG - 0.03}] [expr {$x + 0.1}] [expr {$yG + 0.17}]
        set gl [expr {$r eq "D1" ? $Ltcs : $Ltcas}]
        R m2 [expr {$x - 0.15}] [expr {$yG - 0.08}] [expr {$x + 0.15}] [expr {[mid $gl] + 0.15}]
        V2 $x [mid $gl]
        # MC drains up to their line
        switch $r { T1 {set dl $Lt1} T2 {set dl $Lt2} default {set dl $Ltg} }
        foreach dx {-0.88 0.88} {
            R m2 [expr {$x + $dx - 0.15}] [expr {$yB + 59.9}] [expr {$x + $dx + 0.15}] [expr {[mid $dl] + 0.15}]
            V2 [expr {$x + $dx}] [mid $dl]
        }
    }
    # MT source down to the vss bus, merged in M1 with the tap strip on its right
    R m2 [expr {$x + 0.73}] 10.9 [expr {$x + 1.03}] [expr {$yA + 0.2}]
    R m1 [expr {$x + 0.75}] [expr {$yA + 0.07}] [expr {$x + 1.58}] [expr {$yA + 59.93}]
    PTAP [expr {$x + 1.37}] [expr {$yA + 0.2}] [expr {$x + 1.53}] [expr {$yB + 59.85}]
    R m1 [expr {$x + 1.32}] [expr {$yA + 0.15}] [expr {$x + 1.58}] [expr {$yB + 59.9}]
}
# tap strip left of the first column (MX's source), down to the vss bus in M2
set xt [expr {[xc 0] - 1.45}]
PTAP [expr {$xt - 0.08}] [expr {$yA + 0.2}] [expr {$xt + 0.08}] [expr {$yB + 59.85}]
R m1 [expr {$xt - 0.13}] [expr {$yA + 0.15}] [expr {$xt + 0.13}] [expr {$yB + 59.9}]
V1 $xt [expr {$yA + 0.5}]
R m2 [expr {$xt - 0.15}] 10.9 [expr {$xt + 0.15}] [expr {$yA + 0.65}]
# gap lines joining each group's inner drains (M2), one via per column
set gy [dict create T1 72.45 T2 73.05 D0 73.65 D1 74.25]
foreach r {T1 T2 D0 D1} {
    set y [dict get $gy $r]
    set s [dict get $span $r]
    R m2 [expr {[lindex $s 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $s 1] + 0.3}] [expr {$y + 0.15}]
}
for {set c 1} {$c < $NC - 1} {incr c} {
    if {[nrole $c] ne "dum"} { V1 [xc $c] [dict get $gy [nrole $c]] }
}
# MT gate row (tgate, M1), from the channel strap to the right strap
set xTgL [expr {55.6 + $DX}] ; set xTgR [expr {[xc [expr {$NC - 1}]] + 2.4}]
R m1 [expr {$xTgL - 0.15}] [expr {$yA - 0.415}] [expr {$xTgR + 0.15}] [expr {$yA - 0.115}]

# ---------------------------------------------------------------- pMOS array (one n-well)
set xpl [expr {[xp 0] - 1.45}]                 ;# left n-tap
set xpr [expr {[xp [expr {$NP - 1}]] + 1.95}]  ;# right n-tap
R nwell [expr {$xpl - 0.55}] 28.5 [expr {$xpr + 0.5}] [expr {$yU + 50.5}]
set pspan [dict create I [list 1e9 -1e9] O [list 1e9 -1e9]]
for {set k 0} {$k < $NP} {incr k} {
    set x [xp $k]
    set r [lindex $prole $k]
    if {$r eq "dum"} {
        P $cPLd [expr {$x + 0.69}] [expr {$yL + 25 + 0.095}]
        P $cPUd [expr {$x - 0.44}] [expr {$yU + 25 - 0.095}]
        R m1 [expr {$x - 1.01}] [expr {$yL + 49.85}] [expr {$x + 2.08}] [expr {$yU + 0.15}]
    } else {
        P $cPL [expr {$x + 0.69}] [expr {$yL + 25 - 0.095}]
        P $cPU [expr {$x - 0.44}] [expr {$yU + 25 + 0.095}]
        R m1 [expr {$x - 0.13}] [expr {$yL + 49.8}] [expr {$x + 0.13}] [expr {$yU + 0.2}]
        if {$r ne "B"} {
            set s [dict get $pspan $r]
            dict set pspan $r [list [expr {min([lindex $s 0], $x)}] [expr {max([lindex $s 1], $x)}]]
        }
        switch $r { I {set dl $Liin} O {set dl $Ltg} B {set dl $Ltcas} }
        set xd [expr {$x - 0.88}]
        R m2 [expr {$xd - 0.15}] [expr {$yU + 49.9}] [expr {$xd + 0.15}] [expr {[mid $dl] + 0.15}]
        V2 $xd [mid $dl]
    }
    # lower source down to the vdd bus, merged in M1 with the tap strip on its right
    R m2 [expr {$x + 1.23}] 31.4 [expr {$x + 1.53}] [expr {$yL + 0.2}]
    R m1 [expr {$x + 1.25}] [expr {$yL + 0.07}] [expr {$x + 2.08}] [expr {$yL + 49.93}]
    set xt [expr {$x + 1.95}]
    NTAP [expr {$xt - 0.08}] [expr {$yL + 0.25}] [expr {$xt + 0.08}] [expr {$yU + 49.85}]
    R m1 [expr {$xt - 0.13}] [expr {$yL + 0.2}] [expr {$xt + 0.13}] [expr {$yU + 49.9}]
}
NTAP [expr {$xpl - 0.08}] [expr {$yL + 0.25}] [expr {$xpl + 0.08}] [expr {$yU + 49.85}]
R m1 [expr {$xpl - 0.13}] [expr {$yL + 0.2}] [expr {$xpl + 0.13}] [expr {$yU + 49.9}]
V1 $xpl [expr {$yL + 0.4}]
R m2 [expr {$xpl - 0.15}] 31.4 [expr {$xpl + 0.15}] [expr {$yL + 0.55}]
# gap lines pi0 (input units) and po0 (output units)
set pgy [dict create I 83.05 O 83.65]
foreach r {I O} {
    set y [dict get $pgy $r]
    set s [dict get $pspan $r]
    R m2 [expr {[lindex $s 0] - 0.3}] [expr {$y - 0.15}] [expr {[lindex $s 1] + 0.3}] [expr {$y + 0.15}]
}
for {set k 0} {$k < $NP} {incr k} {
    set r [lindex $prole $k]
    if {$r eq "I" || $r eq "O"} { V1 [xp $k] [dict get $pgy $r] }
}
# pb: the four bias units' inner nodes joined (one device pair in the schematic)
R m2 [expr {[xp $kB] - 0.3}] 84.1 [expr {[xp [expr {$kB + $nB - 1}]] + 0.3}] 84.4
for {set k $kB} {$k < $kB + $nB} {incr k} { V1 [xp $k] 84.25 }
# gate rows (iin): lower gates below, upper gates above, joined by an M2 strap at the left edge
set xsI 3.0
R m1 [expr {$xsI - 0.15}] [expr {$yL - 0.415}] [expr {[xp $kI] + 1.2}] [expr {$yL - 0.115}]
R m1 [expr {$xsI - 0.15}] [expr {$yG - 0.08}] [expr {[xp $kI] - 0.1}] [expr {$yG + 0.22}]
V1 $xsI [expr {$yL - 0.265}]
V1 $xsI [expr {$yG + 0.07}]
R m2 [expr {$xsI - 0.15}] [expr {$yL - 0.415}] [expr {$xsI + 0.15}] [expr {[mid $Liin] + 0.15}]
V2 $xsI [mid $Liin]
# n-tap row under the vdd bus
NTAP [expr {$xpl}] 29.42 [expr {$xpr}] 29.58
R m1 [expr {$xpl - 0.05}] 29.3 [expr {$xpr + 0.05}] 29.7
R via1 [expr {$xpl + 0.1}] 29.4 [expr {$xpr - 0.1}] 29.6

# ---------------------------------------------------------------- MB and MX (between the arrays)
set xm [expr {57.2 + $DX}]
P $cMB $xm [expr {90 + 22.5 + 0.095}]          ;# MB active 90..135
P $cMX [expr {$xm + 0.69}] [expr {69 + 10 - 0.095}]   ;# MX active 69..89
# MB gate via up to tcas, drains up to tcas
R m1 [expr {$xm - 0.67}] [expr {$yG - 0.08}] [expr {$xm + 0.67}] [expr {$yG + 0.08}]
R m1 [expr {$xm - 0.15}] [expr {$yG - 0.08}] [expr {$xm + 0.15}] [expr {$yG + 0.25}]
R via1 [expr {$xm - 0.1}] [expr {$yG - 0.03}] [expr {$xm + 0.1}] [expr {$yG + 0.17}]
R m2 [expr {$xm - 0.15}] [expr {$yG - 0.08}] [expr {$xm + 0.15}] [expr {[mid $Ltcas] + 0.15}]
V2 $xm [mid $Ltcas]
foreach dx {-0.88 0.88} {
    R m2 [expr {$xm + $dx - 0.15}] 134.9 [expr {$xm + $dx + 0.15}] [expr {[mid $Ltcas] + 0.15}]
    V2 [expr {$xm + $dx}] [mid $Ltcas]
}
# y: MB source down to MX drain
R m1 [expr {$xm - 0.13}] 88.8 [expr {$xm + 0.13}] 90.2
# MX gate (tcas) from MB's left drain strip, round below MX
R m1 [expr {$xm - 1.01}] 68.6 [expr {$xm - 0.75}] 90.2
R m1 [expr {$xm - 1.01}] 68.6 [expr {$xm + 1.17}] 68.86
# MX source to the nMOS array's left tap strip (vss)
R m1 [expr {$xm + 1.25}] 69.07 [expr {[xc 0] - 1.32}] 88.93

# ---------------------------------------------------------------- inverter and pass gate
# XMIP over XMIN at x 40 (gates: normal), XMTN at 44, XMTP over XMTO at 48 (gates: nb)
R nwell 39.0 22.4 49.0 28.6
P $cIP 40.0 23.5       ;# active 23..24
P $cIN 40.0 14.25      ;# active 14..14.5
P $cTN 44.0 [expr {15.0 + 0.095}]   ;# active 14..16, gate contact above
P $cTP 48.0 25.0       ;# active 23..27
P $cTO 48.0 14.5       ;# active 14..15
# poly lines joining the gates, contacted in the middle
R poly 39.935 14.68 40.065 22.82
R poly 47.935 15.18 48.065 22.82
foreach {x y} {40.0 18.0 48.0 20.0} {
    R poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    R pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}
# normal: M1 from the left edge to the inverter's gate line and XMTN's gate
R m1 $xLe 17.85 44.13 18.15
R m1 43.87 16.2 44.13 18.15
# nb: drains of XMIP and XMIN (M2), to the pass gate's gate line (M1)
V1 39.745 14.25
V1 39.745 23.5
R m2 39.595 14.1 39.895 23.65
V1 39.745 20.0
R m1 39.6 19.85 48.13 20.15
# vss and vdd
R m1 40.125 10.6 40.385 14.2
R m1 48.125 10.6 48.385 14.2
V1 40.255 10.75
V1 48.255 10.75
R m1 40.125 23.8 40.385 27.95
V1 40.255 27.75
# tcs: XMTN source and XMTO drain joined below in M1; XMTO drain and XMTP source on M2
R m1 44.125 13.05 44.385 14.2
R m1 44.125 13.05 47.875 13.35
R m1 47.615 13.05 47.875 14.2
V1 47.745 14.5
R m2 47.595 14.35 47.895 22.15
R m2 47.595 21.85 [expr {55.05 + $DX}] 22.15
R m2 48.105 21.85 48.405 23.6
V1 48.255 23.45
# tcas: XMTN drain and XMTP drain on M2
V1 43.745 15.0
R m2 43.595 14.85 43.895 25.15
R m2 43.595 24.85 [expr {54.35 + $DX}] 25.15
V1 47.745 25.0
# straps in the channel: tcas, tcs and tgate up to their M3 lines
set xs [expr {54.2 + $DX}]
R m2 [expr {$xs - 0.15}] 24.85 [expr {$xs + 0.15}] [expr {[mid $Ltcas] + 0.15}]
V2 $xs [mid $Ltcas]
set xs [expr {54.9 + $DX}]
R m2 [expr {$xs - 0.15}] 21.85 [expr {$xs + 0.15}] [expr {[mid $Ltcs] + 0.15}]
V2 $xs [mid $Ltcs]
R m2 [expr {$xTgL - 0.15}] [expr {$yA - 0.415}] [expr {$xTgL + 0.15}] [expr {[mid $Ltg] + 0.15}]
V1 $xTgL [expr {$yA - 0.265}]
V2 $xTgL [mid $Ltg]
R m2 [expr {$xTgR - 0.15}] [expr {$yA - 0.415}] [expr {$xTgR + 0.15}] [expr {[mid $Ltg] + 0.15}]
V1 $xTgR [expr {$yA - 0.265}]
V2 $xTgR [mid $Ltg]

# ---------------------------------------------------------------- M3 lines and buses
set xe [xc [expr {$NC - 1}]]
R m3 [expr {[xp $kB] - 1.2}] [lindex $Ltcas 0] [expr {$xe}] [lindex $Ltcas 1]
R m3 [expr {54.75 + $DX}] [lindex $Ltcs 0] [expr {[lindex [dict get $span D1] 1] + 0.3}] [lindex $Ltcs 1]
R m3 $xLe [lindex $Liin 0] [expr {[xp $kI] - 0.5}] [lindex $Liin 1]
R m3 [expr {[xp $kO] - 1.2}] [lindex $Ltg 0] [expr {$xTgR + 0.3}] [lindex $Ltg 1]
foreach L [list $Lt1 $Lt2] {
    set y1 [lindex $L 0] ; set y2 [lindex $L 1]
    R m3 [expr {[xc 0] - 1.0}] $y1 $xR $y2
    R m4 [expr {[xc 0] - 1.0}] $y1 $xR $y2
    R via3 [expr {[xc 0] - 0.7}] [expr {$y1 + 0.3}] [expr {$xR - 0.3}] [expr {$y2 - 0.3}]
}
# vss bus (M2 + M3) over a p-tap row; vdd bus (M2 + M3) over the n-tap row
R m2 $xLe 1.5 $xR 11.0
R m3 $xLe 1.5 $xR 11.0
R via2 [expr {$xLe + 0.3}] 1.8 [expr {$xR - 0.3}] 10.7
PTAP 3.0 2.0 [expr {$xR - 0.5}] 2.16
R m1 2.95 1.85 [expr {$xR - 0.45}] 2.35
R via1 3.1 2.0 [expr {$xR - 0.6}] 2.2
R m2 $xLe 27.5 [expr {$xpr + 0.4}] 31.5
R m3 $xLe 27.5 [expr {$xpr + 0.4}] 31.5
R via2 [expr {$xLe + 0.3}] 27.8 [expr {$xpr + 0.1}] 31.2

# ---------------------------------------------------------------- ports (schematic order)
PORT iin    metal3 $xLe [lindex $Liin 0] [expr {$xLe + 0.6}] [lindex $Liin 1]
PORT tail1  metal4 [expr {$xR - 2.0}] [lindex $Lt1 0] $xR [lindex $Lt1 1]
PORT tail2  metal4 [expr {$xR - 2.0}] [lindex $Lt2 0] $xR [lindex $Lt2 1]
PORT normal metal1 $xLe 17.85 [expr {$xLe + 0.6}] 18.15
PORT vdd    metal3 $xLe 27.5 [expr {$xLe + 2.0}] 31.5
PORT vss    metal3 [expr {$xR - 2.0}] 1.5 $xR 11.0

# ---------------------------------------------------------------- write
flatten frac_mirror
load frac_mirror
cd build/layout
save frac_mirror
gds write frac_mirror
quit -noprompt
