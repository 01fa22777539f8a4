# J-inverter cell: one cap_cmim with its two stubs and a substrate tie, sourced by
# layout/jinv387.tcl and layout/jinv204.tcl, which set `cell` and `side` (the MIM's side, um).
#
# Floor plan, left to right: the top plate's stub (TopMetal1, 4 um wide, 10 um long) from the
# port t at the left edge, where the resonator line's end lands; the MIM square; the bottom
# plate's stub (Metal5, 4 um wide, 5 um long) to the port b at the right edge. The top plate
# faces the line end and the bottom plate (Metal5, with its substrate capacitance) the side the
# schematic gives it: the 50-ohm port for C01 and C23, the second resonator's end a2 for C12.
# A 1 um p-tap strip (Metal1, port vss) runs under the bottom plate's stub 3 um clear of the
# plate, so that the plate's and the stubs' capacitance to the substrate is extracted to vss.
# Nothing else is drawn near the plates.
units microns
file mkdir build/layout

source layout/lib/draw.tcl           ;# g R P PTAP NTAP PORT V1 V2

set stubT 10.0      ;# top-plate stub to the line's end (TopMetal1)
set stubB 5.0       ;# bottom-plate stub to the port (Metal5)
set wS 4.0          ;# stub width

set cC [magic::gencell_makecell sg13g2::cap_cmim w $side l $side doports 0]
load ${cell}_build
box values 0 0 0 0
getcell $cC child 0 0
flatten $cell
load $cell
units microns
# generator (centred at 0, 0): MIM +-side/2, TopMetal1 +-(side/2 - 0.2), Metal5 +-(side/2 + 0.6)
set hT [expr {$side / 2.0 - 0.2}]
set hB [expr {$side / 2.0 + 0.6}]
set xL [expr {-$hT - $stubT}]
set xR [expr {$hB + $stubB}]
R metal6 $xL [expr {-$wS / 2}] [expr {-$hT + 0.5}] [expr {$wS / 2}]
R metal5 [expr {$hB - 0.5}] [expr {-$wS / 2}] $xR [expr {$wS / 2}]
# substrate tie: p-tap strip below the bottom plate's stub, its Metal1 the port vss
set yt [expr {-$hB - 3.0}]
R psd [expr {$hB - 0.07}] [expr {$yt - 0.57}] [expr {$xR + 0.07}] [expr {$yt + 0.57}]
R psc $hB [expr {$yt - 0.5}] $xR [expr {$yt + 0.5}]
R m1 [expr {$hB - 0.05}] [expr {$yt - 0.55}] [expr {$xR + 0.05}] [expr {$yt + 0.55}]

PORT t   metal6 $xL [expr {-$wS / 2}] [expr {$xL + 1.0}] [expr {$wS / 2}]
PORT b   metal5 [expr {$xR - 1.0}] [expr {-$wS / 2}] $xR [expr {$wS / 2}]
PORT vss m1 [expr {$xR - 1.0}] [expr {$yt - 0.5}] $xR [expr {$yt + 0.5}]

select top cell
puts "$cell: bounding box [box values] (um)"
drc check
drc catchup
puts "$cell: Magic DRC errors [drc list count total]"
gds write build/layout/$cell.gds
save build/layout/$cell.mag
quit -noprompt
