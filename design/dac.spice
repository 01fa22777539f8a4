* dac: 5-bit binary-weighted nMOS current sink with an always-on pedestal of 11 units, and 4
* more pedestal units in normal mode.
* Ports: iout (sunk current, 0.3..0.7 V)  nbias (unit gate line from cgm_ref)  b0..b4 (0 / VDD, b0 LSB)
*        normal (0 test, VDD normal)  vss
* I_dac = I_u*(11 + code) in test mode, I_u*(15 + code) in normal mode: with frac_mirror's 3 and 7
* diode units the normal-mode fraction is k = (3/7)(15 + code)/(11 + code), 0.51 / 0.49 / 0.48 at
* codes 10 / 15 / 21, so that the trim code, which carries the process, sets k (design notes B12).
* Each unit MA its own instance (own mismatch draw); one self-cascode MB and one switch MS a group
* (design notes B3).
.subckt dac iout nbias b0 b1 b2 b3 b4 normal vss
* pedestal: 11 unit(s)
XMA_pedestal_0 px nbias vss vss sg13_lv_nmos w=4u l=4u  ; pedestal unit 0: L 4 um for matching, own draw
XMA_pedestal_1 px nbias vss vss sg13_lv_nmos w=4u l=4u  ; pedestal unit 1: L 4 um for matching, own draw
XMA_pedestal_2 px nbias vss vss sg13_lv_nmos w=4u l=4u  ; pedestal unit 2: L 4 um for matching, own draw
XMA_pedestal_3 px nbias vss vss sg13_lv_nmos w=4u l=4u  ; pedestal unit 3: L 4 um for matching, own draw
XMA_pedestal_4 px nbias vss vss sg13_lv_nmos w=4u l=4u  ; pedestal unit 4: L 4 um for matching, own draw
XMA_pedestal_5 px nbias vss vss sg13_lv_nmos w=4u l=4u  ; pedestal unit 5: L 4 um for matching, own draw
XMA_pedestal_6 px nbias vss vss sg13_lv_nmos w=4u l=4u  ; pedestal unit 6: L 4 um for matching, own draw
XMA_pedestal_7 px nbias vss vss sg13_lv_nmos w=4u l=4u  ; pedestal unit 7: L 4 um for matching, own draw
XMA_pedestal_8 px nbias vss vss sg13_lv_nmos w=4u l=4u  ; pedestal unit 8: L 4 um for matching, own draw
XMA_pedestal_9 px nbias vss vss sg13_lv_nmos w=4u l=4u  ; pedestal unit 9: L 4 um for matching, own draw
XMA_pedestal_10 px nbias vss vss sg13_lv_nmos w=4u l=4u  ; pedestal unit 10: L 4 um for matching, own draw
XMB_pedestal iout nbias px vss sg13_lv_nmos w=176u l=1u ng=11  ; pedestal self-cascode upper, 11 x 16u: holds the units' drains
* b0: 1 unit(s)
XMA_b0_0 g0x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b0 unit 0: L 4 um for matching, own draw
XMB_b0 u0 nbias g0x vss sg13_lv_nmos w=16u l=1u ng=1  ; b0 self-cascode upper, 1 x 16u: holds the units' drains
XMS_b0 iout b0 u0 vss sg13_lv_nmos w=2u l=0.13u ng=1  ; b0 switch: Ron < 1 kohm/unit at VGS 0.5 V
* b1: 2 unit(s)
XMA_b1_0 g1x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b1 unit 0: L 4 um for matching, own draw
XMA_b1_1 g1x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b1 unit 1: L 4 um for matching, own draw
XMB_b1 u1 nbias g1x vss sg13_lv_nmos w=32u l=1u ng=2  ; b1 self-cascode upper, 2 x 16u: holds the units' drains
XMS_b1 iout b1 u1 vss sg13_lv_nmos w=4u l=0.13u ng=1  ; b1 switch: Ron < 1 kohm/unit at VGS 0.5 V
* b2: 4 unit(s)
XMA_b2_0 g2x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b2 unit 0: L 4 um for matching, own draw
XMA_b2_1 g2x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b2 unit 1: L 4 um for matching, own draw
XMA_b2_2 g2x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b2 unit 2: L 4 um for matching, own draw
XMA_b2_3 g2x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b2 unit 3: L 4 um for matching, own draw
XMB_b2 u2 nbias g2x vss sg13_lv_nmos w=64u l=1u ng=4  ; b2 self-cascode upper, 4 x 16u: holds the units' drains
XMS_b2 iout b2 u2 vss sg13_lv_nmos w=8u l=0.13u ng=2  ; b2 switch: Ron < 1 kohm/unit at VGS 0.5 V
* b3: 8 unit(s)
XMA_b3_0 g3x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b3 unit 0: L 4 um for matching, own draw
XMA_b3_1 g3x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b3 unit 1: L 4 um for matching, own draw
XMA_b3_2 g3x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b3 unit 2: L 4 um for matching, own draw
XMA_b3_3 g3x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b3 unit 3: L 4 um for matching, own draw
XMA_b3_4 g3x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b3 unit 4: L 4 um for matching, own draw
XMA_b3_5 g3x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b3 unit 5: L 4 um for matching, own draw
XMA_b3_6 g3x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b3 unit 6: L 4 um for matching, own draw
XMA_b3_7 g3x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b3 unit 7: L 4 um for matching, own draw
XMB_b3 u3 nbias g3x vss sg13_lv_nmos w=128u l=1u ng=8  ; b3 self-cascode upper, 8 x 16u: holds the units' drains
XMS_b3 iout b3 u3 vss sg13_lv_nmos w=16u l=0.13u ng=4  ; b3 switch: Ron < 1 kohm/unit at VGS 0.5 V
* b4: 16 unit(s)
XMA_b4_0 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 0: L 4 um for matching, own draw
XMA_b4_1 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 1: L 4 um for matching, own draw
XMA_b4_2 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 2: L 4 um for matching, own draw
XMA_b4_3 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 3: L 4 um for matching, own draw
XMA_b4_4 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 4: L 4 um for matching, own draw
XMA_b4_5 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 5: L 4 um for matching, own draw
XMA_b4_6 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 6: L 4 um for matching, own draw
XMA_b4_7 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 7: L 4 um for matching, own draw
XMA_b4_8 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 8: L 4 um for matching, own draw
XMA_b4_9 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 9: L 4 um for matching, own draw
XMA_b4_10 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 10: L 4 um for matching, own draw
XMA_b4_11 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 11: L 4 um for matching, own draw
XMA_b4_12 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 12: L 4 um for matching, own draw
XMA_b4_13 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 13: L 4 um for matching, own draw
XMA_b4_14 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 14: L 4 um for matching, own draw
XMA_b4_15 g4x nbias vss vss sg13_lv_nmos w=4u l=4u  ; b4 unit 15: L 4 um for matching, own draw
XMB_b4 u4 nbias g4x vss sg13_lv_nmos w=256u l=1u ng=16  ; b4 self-cascode upper, 16 x 16u: holds the units' drains
XMS_b4 iout b4 u4 vss sg13_lv_nmos w=32u l=0.13u ng=8  ; b4 switch: Ron < 1 kohm/unit at VGS 0.5 V
* normal-mode pedestal: 4 unit(s), on when normal is high
XMA_pn_0 gnx nbias vss vss sg13_lv_nmos w=4u l=4u  ; normal pedestal unit 0: L 4 um for matching, own draw
XMA_pn_1 gnx nbias vss vss sg13_lv_nmos w=4u l=4u  ; normal pedestal unit 1: L 4 um for matching, own draw
XMA_pn_2 gnx nbias vss vss sg13_lv_nmos w=4u l=4u  ; normal pedestal unit 2: L 4 um for matching, own draw
XMA_pn_3 gnx nbias vss vss sg13_lv_nmos w=4u l=4u  ; normal pedestal unit 3: L 4 um for matching, own draw
XMB_pn un nbias gnx vss sg13_lv_nmos w=64u l=1u ng=4  ; normal pedestal self-cascode upper, 4 x 16u: holds the units' drains
XMS_pn iout normal un vss sg13_lv_nmos w=8u l=0.13u ng=2  ; normal pedestal switch: Ron < 1 kohm/unit at VGS 0.5 V
.ends dac
