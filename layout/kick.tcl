# kick layout (IHP SG13G2, Magic Tcl on the kit's device generators).
# Draws design/kick.spice: XMK, the nMOS switch (3 um / 0.13 um as 2 fingers of 1.5 um, the
# drain between the two gates), and XRK, the rppd (1 um x 3.6 um, no bend) that sets the kick
# current I_kick = (VDD - Vgs)/R_k.
#
# Matching: none; the block is one current step. What matters is the drain route to a1: a1 is
# the end of resonator 1, where every fF detunes the line and every ohm sits in series with
# the kick. So the drain leaves upwards on a short, wide Metal2 strap (0.6 um, three via1 cuts
# on the drain column) into a 3 um x 1 um Metal3 pad that is the port, 2 um above the device;
# nothing else is drawn under or beside that route. The source fingers join below the device
# and go straight down into the resistor's upper head; the resistor's lower head lands on the
# p-tap strip (vss), which also runs up the right side as the device's substrate tie. The gate
# (en, from a kit buffer) leaves to the left on Metal2.
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/kick.tcl
# Writes build/layout/kick.mag and build/layout/kick.gds (flat). Magic's GDS leaves out rppd's
# EXTBlock (111/0), without which the resistor is not recognised: it is given as the
# MASKHINTS_EXTBLOCK property (the resistor's poly, heads included, grown by 0.18 um: Rppd.d).

units microns
file mkdir build/layout

source layout/lib/draw.tcl           ;# g R P PTAP NTAP PORT V1 V2
proc VIA {cut x y} {
    R $cut [expr {$x-0.1}] [expr {$y-0.1}] [expr {$x+0.1}] [expr {$y+0.1}]
}

# ---------------------------------------------------------------- sizes (schematic's)
set wK 1.5      ;# switch finger width (2 fingers: 3 um)
set lRk 3.6     ;# R_k length (rppd, 1 um wide): ~0.95 kohm at typical
set yR -5.0     ;# resistor centre, below the switch

set cK [magic::gencell_makecell sg13g2::sg13_lv_nmos w $wK l 0.13 nf 2 topc 1 botc 0 \
        viasrc 0 viadrn 0 viagate 0 doports 0 guard 0 conn_gates 1]
set cR [magic::gencell_makecell sg13g2::rppd w 1 l $lRk bar 0 guard 0 doports 0]

load kick_build
P $cK 0 0
P $cR 0 $yR
flatten kick
load kick
units microns
# resistor heads' Metal1 (from the generator): upper at yR + 1.895 .. + 2.185
set yHt [expr {$yR + 1.895}] ; set yHb [expr {$yR - 1.895}]

# ---------------------------------------------------------------- switch to resistor
# source columns (x +-0.51, Metal1 down to -0.775) extended and joined under the device
R m1 -0.64 -1.30 -0.38 -0.70
R m1  0.38 -1.30  0.64 -0.70
R m1 -0.64 -1.30  0.64 -1.00
R m1 -0.25 $yHt 0.25 -1.00

# ---------------------------------------------------------------- drain to a1
R m2 -0.30 -0.75 0.30 2.95
foreach y {-0.60 -0.15 0.30} { VIA via1 0 $y }
R m1 -0.13 -0.775 0.13 0.585
R m3 -1.50 2.00 1.50 3.00
VIA via2 0 2.25
VIA via2 0 2.75

# ---------------------------------------------------------------- gate to en (Metal2, left)
R m1 -1.45 0.795 0.51 0.955
R m1 -1.45 0.725 -0.95 1.025
R m2 -2.60 0.725 -0.95 1.025
VIA via1 -1.20 0.875

# ---------------------------------------------------------------- vss: p-tap strip, right and below
set yT [expr {$yR - 3.0}]
PTAP -1.80 [expr {$yT - 0.08}] 2.00 [expr {$yT + 0.08}]
PTAP 1.92 [expr {$yT - 0.08}] 2.08 1.20
R m1 -0.25 [expr {$yT + 0.1}] 0.25 $yHb

# ---------------------------------------------------------------- ports
PORT a1  m3 -1.50 2.00 1.50 3.00
PORT en  m2 -2.60 0.725 -2.30 1.025
PORT vss m1 -1.85 [expr {$yT - 0.13}] -1.55 [expr {$yT + 0.13}]

# EXTBlock over the resistor: poly x +-0.5, y yR +-2.23 (heads included), grown by 0.18 um
units internal
set hint {}
foreach v [list -0.68 [expr {$yR - 2.41}] 0.68 [expr {$yR + 2.41}]] { lappend hint [expr {round($v * 200.0)}] }
property MASKHINTS_EXTBLOCK [join $hint " "]
units microns

select top cell
puts "kick: bounding box [box values] (um)"
drc check
drc catchup
puts "kick: Magic DRC errors [drc list count total]"
gds write build/layout/kick.gds
save build/layout/kick.mag
quit -noprompt
