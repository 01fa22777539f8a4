* jinv387: J-inverter capacitor of 387 fF (cap_cmim), drawn as a cell with its stubs.
* Ports: t (top plate: the resonator line's end)  b (bottom plate, Metal5: the side that carries
*        the plate's substrate capacitance)  vss (substrate tie of the cell)
* C01 = C23 set the external Q (~7 with 50 ohm) for FBW 0.17 loaded (design notes P6). 411 fF with
* the schematic's estimated 41 fF bottom-plate load on the port; drawn, the plate carries 4.6 fF,
* which loaded the lines 8 % more through the port (bandwidth up 4 %, onset one code up at tt):
* 387 fF gives the same port conductance at the line end, G ~ w^2 C^2 R/(1 + (w R (C + Cb))^2)
* (design notes L8).
.subckt jinv387 t b vss
XC t b cap_cmim w=16u l=16u              ; 387 fF; bottom plate on the 50-ohm port
.ends jinv387
