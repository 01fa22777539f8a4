* jinv204: J-inverter capacitor of 204 fF (cap_cmim), drawn as a cell with its stubs.
* Ports: t (top plate: the resonator line's end)  b (bottom plate, Metal5: the side that carries
*        the plate's substrate capacitance)  vss (substrate tie of the cell)
* C12 = 204 fF couples the two resonators for the 1.2 GHz band (design notes P6).
.subckt jinv204 t b vss
XC t b cap_cmim w=11.6u l=11.6u          ; 204 fF; bottom plate on resonator 2's end a2
.ends jinv204
