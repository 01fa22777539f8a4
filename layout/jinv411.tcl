# jinv411: the 411 fF J-inverter capacitor (design/jinv411.spice), a cap_cmim of 16.5 um x 16.5 um,
# drawn by layout/lib/jinv.tcl (floor plan and reasons there).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/jinv411.tcl
# Writes build/layout/jinv411.mag and build/layout/jinv411.gds.
set cell jinv411
set side 16.0       ;# MIM side (um): the schematic's w = l
source layout/lib/jinv.tcl
