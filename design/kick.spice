* kick: nMOS switch that sinks a current step from resonator 1's end a1 to start the trial.
* Ports: a1 (resonator-1 end, DC ~VDD)  en (0/VDD from a kit buffer, ~100 ps edge)  vss
* I_kick = (VDD - Vgs)/R_k with XMK in saturation: ~0.3 mA, so a2 starts at <= 100 mV.
* Degeneration by R_k makes the current follow a kit resistor rather than mobility;
* off (en = 0) it loads a1 with only XMK's drain junction (~2 fF).
.subckt kick a1 en vss
XMK a1 en sk vss sg13_lv_nmos w=3u l=0.13u ng=2            ; switch; Vdsat small against R_k's drop
XRK sk vss vss rppd w=1u l=3.6u b=0                        ; R_k ~ 0.95 kohm sets I_kick
Cw_sk sk vss 1f            ; estimated wire load
.ends kick
