* pair: cross-coupled nMOS negative conductance across one half-wavelength resonator.
* Ports: a b (resonator ends, DC = VDD - 16 ohm x I_tail, ~1.13-1.17 V at 1.2 V, RF swing about it)
*        tail (to the tail sink, 0.42 V in normal mode, 0.30 V at the test-mode onset, tt)  vss
* Re Y_pair (differential, a to b) = -(gm/2 - g_loss), g_loss ~ gds/2 ~ 0.2 mS.
* Needed (tt, bench/filter_ac.sp): -Re Y = 3.5 mS at 2.05 mA (normal, IL 2 dB, x = 1.04 of
* G_L = 3.38 mS) and 5.2 mS at 4.07 mA (terminated onset, x = 1.52); gm = 2(-Re Y + g_loss).
* W for gm/Id ~ 7 at the normal point (gm = 7.3 mS at 1.03 mA a side); gm/Id falls to 5.3 at onset.
.subckt pair a b tail vss
XM1 a b tail vss sg13_lv_nmos w=20u l=0.13u ng=10   ; L min: fT for 6 GHz; W 20u: gm/Id 7.1 at 1.03 mA; ng 10: 2 um fingers, gate R ~ 1 ohm << 1/gm = 140 ohm
XM2 b a tail vss sg13_lv_nmos w=20u l=0.13u ng=10   ; matched to XM1 (common centroid when drawn)
Cw_a a vss 4f     ; estimated wire load: drain strap and the cross-over to XM2's gate
Cw_b b vss 4f     ; estimated wire load, as Cw_a
Cw_t tail vss 3f  ; estimated wire load: common source strap to the tail array
.ends pair
