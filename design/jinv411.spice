* jinv411: J-inverter capacitor of 411 fF (cap_cmim), drawn as a cell with its stubs.
* Ports: t (top plate: the resonator line's end)  b (bottom plate, Metal5: the side that carries
*        the plate's substrate capacitance)  vss (substrate tie of the cell)
* C01 = C23 = 411 fF sets the external Q (~7 with 50 ohm) for FBW 0.17 loaded (design notes P6).
.subckt jinv411 t b vss
XC t b cap_cmim w=16u l=16u          ; 411 fF; bottom plate on the 50-ohm port
.ends jinv411
