* kick: nMOS switch that sinks a ~0.3 mA current step from a1 to start a trial.
* Ports: a1 (resonator-1 end, ~VDD)  en (0 / VDD from a kit buffer)  vss
* I_kick = (VDD - Vgs)/R_k: the kit resistor, not mobility, sets it.
.subckt kick a1 en vss
XMK a1 en sk vss sg13_lv_nmos w=3u l=0.13u ng=2            ; switch; Vdsat small against R_k's drop
XRK sk vss vss rppd w=1u l=3.6u b=0                        ; R_k ~ 0.95 kohm sets I_kick
.ends kick
