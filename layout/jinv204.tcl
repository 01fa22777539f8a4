# jinv204: the 204 fF J-inverter capacitor (design/jinv204.spice), a cap_cmim of 11.6 um x 11.6 um,
# drawn by layout/lib/jinv.tcl (floor plan and reasons there).
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/jinv204.tcl
# Writes build/layout/jinv204.mag and build/layout/jinv204.gds.
set cell jinv204
set side 11.6       ;# MIM side (um): the schematic's w = l
source layout/lib/jinv.tcl
