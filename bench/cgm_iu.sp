cgm_iu: cgm_ref alone, the DAC unit current I_u that its nbias line sets
* cgm_ref from {vdd}; on nbias, besides the block's own 16-unit replica, one DAC unit as drawn
* in design/dac.spice (XMA 4u/4u, XMB 16u/1u self-cascode on the same gate) with its drain held
* at 0.6 V (the DAC output's level) by vd: the current vd delivers is I_u.
* The operating point is solved from the live branch (.nodeset on the loop's nodes); the
* start-up itself is bench/startup.sp's.
* Prints iu_ua (I_u, uA), vnbias_v (the gate line) and idd_ua (the supply current, block + unit).
* Row ref_current (signoff/cgm_ref.toml) at the trim point, 27 C and 1.2 V: on the schematic I_u is
* 5.75 / 4.95 / 6.79 uA at tt / ss / ff; with the onset codes 15 / 21 / 9 the onset currents
* I_u (11 + n) are 149.4 / 158.4 / 135.7 uA, and the code stays in 4..27 while
* max(I_on)/38 = 4.17 <= I_u <= min(I_on)/15 = 9.04 uA.
.include ../design/cgm_ref.spice

vdd  vdd 0 {vdd}
Xdut nbias vdd 0 cgm_ref
XMA  mx nbias 0  0 sg13_lv_nmos w=4u l=4u              ; one DAC unit, lower (as in design/dac.spice)
XMB  du nbias mx 0 sg13_lv_nmos w=16u l=1u ng=1        ; its self-cascode upper
vd   du 0 0.6                                          ; the unit's drain held at 0.6 V: ammeter
.nodeset v(xdut.n1)=0.33 v(xdut.c1)=0.66 v(xdut.pg)=0.62 v(nbias)=0.45
.save i(vd) i(vdd) v(nbias)

.control
op
let iu = -1e6*i(vd)
let idd = -1e6*i(vdd)
let vnb = v(nbias)
echo "iu_ua = $&iu"
echo "vnbias_v = $&vnb"
echo "idd_ua = $&idd"
.endc
.end
