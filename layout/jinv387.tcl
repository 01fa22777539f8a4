# jinv387: the 387 fF J-inverter capacitor (design/jinv387.spice), a cap_cmim of 16 um x 16 um,
# drawn by layout/lib/jinv.tcl (floor plan and reasons there).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/jinv387.tcl
# Writes build/layout/jinv387.mag and build/layout/jinv387.gds.
set cell jinv387
set side 16.0       ;# MIM side (um): the schematic's w = l
source layout/lib/jinv.tcl
