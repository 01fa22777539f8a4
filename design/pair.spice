* pair: cross-coupled nMOS negative conductance across one half-wavelength resonator.
* Ports: a b (resonator ends, DC ~VDD less the line's drop)  tail (to the tail sink)  vss
* -Re Y_pair = gm/2 - g_loss; sized so that the tail node keeps the cascoded tail saturated at
* the slow corners (design review G2) and gm/Id ~ 9 at the normal current (1.7 mA a pair at typical, pair_y).
.subckt pair a b tail vss
XM1 a b tail vss sg13_lv_nmos w=32u l=0.13u ng=16   ; L min: fT for 6 GHz; W 32u: low VGS for tail headroom; 2 um fingers: gate R << 1/gm
XM2 b a tail vss sg13_lv_nmos w=32u l=0.13u ng=16   ; matched to XM1, common centroid when drawn
.ends pair
