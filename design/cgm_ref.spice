* cgm_ref: beta-multiplier constant-gm reference with start-up; sets the DAC unit current I_u.
* Ports: nbias (gate line of the DAC unit sinks, ~0.45 V)  vdd (1.08..1.32 V)  vss
* Loop: M1 (1x) and M2 (K = 4x) at equal current, R in M2's source:
*   gm1 = 2(1 - 1/sqrt(K))/R = 1/R (strong inversion);  I_ref ~ n*UT*ln(K)/R (weak inversion).
* M1/M2 sit in moderate inversion (W/L 4 at 10 uA): a strong-inversion core (W/L 1) left no
* headroom for MC2 at 1.08 V and 105 C (VSG(MP4) + VGS1 + I*R > VDD) and doubled the supply error.
* R = rppd + rhigh in series; rhigh (-2300 ppm/K) dominates so that 1/R rises with temperature
* like the line's loss (target +0.18 %/K: R_rhigh/R_rppd ~ 4). I_ref ~ 10 uA at typical.
* Equalised drains: cascodes MC1/MC2 share one gate, so M2's drain sits at M1's (VGS1) and
* the current does not follow VDD. Output: MP5 copies 8 x I_ref into MU, a replica of eight DAC
* units, so each DAC unit sinks I_u = I_ref.
* Start-up: with the loop dead, n1 = 0, MS2 is off, MS1 pulls xs high and MS3 injects current
* from the pMOS gate line into n1; once I_ref flows MS2 pulls xs low and MS3 is off.
.subckt cgm_ref nbias vdd vss
* nMOS core, L = 2 um: low gds, weak/moderate inversion keeps VGS1 low for headroom at 1.08 V
XM1  n1 n1 vss vss sg13_lv_nmos w=8u  l=2u ng=2           ; 1x unit, diode; W/L 4: moderate inversion at 10 uA, VGS1 ~0.33 V
XM2  d2 n1 s2  vss sg13_lv_nmos w=32u l=2u ng=8           ; K = 4: four times M1's W at the same L
XMC1 c1 c1 n1  vss sg13_lv_nmos w=16u l=2u ng=2           ; diode cascode: sets the shared cascode gate c1
XMC2 pg c1 d2  vss sg13_lv_nmos w=16u l=2u ng=2           ; drain on MP4's diode node; holds M2's drain at M1's drain (VGS1): equalised drains
* reference resistor R = R_rppd + R_rhigh
XRP  s2 vss vss rppd  w=1u l=25u                         ; R = 6.5 kohm rppd (+-10 % over corners): sets I_u, centres the onset code
* pMOS mirror, self-cascode units (lower 8u/2u sets the current, upper 16u/0.5u on the same gate
* holds its drain): MP3's and MP5's drains move with VDD, MP4's does not; plain 8u/2u devices
* would put 4.5 %/V of mirror error into the loop.
XMP3A p3 pg vdd vdd sg13_lv_pmos w=8u  l=2u   ng=2        ; left branch source, lower, 1:1 with MP4
XMP3B c1 pg p3  vdd sg13_lv_pmos w=16u l=0.5u ng=2        ; left branch source, upper
XMP4A p4 pg vdd vdd sg13_lv_pmos w=8u  l=2u   ng=2        ; diode on M2's branch, lower
XMP4B pg pg p4  vdd sg13_lv_pmos w=16u l=0.5u ng=2        ; diode, upper; MC2's drain
XMP5A p5 pg vdd vdd sg13_lv_pmos w=64u l=2u   ng=16       ; output: 8 x I_ref, lower (8 x MP4A)
XMP5B nbias pg p5 vdd sg13_lv_pmos w=128u l=0.5u ng=16    ; output, upper (8 x MP4B)
* output: eight DAC units in parallel, diode-connected, fed 8 x I_ref by MP5: the same density as
* one unit at I_ref, so each DAC unit sinks I_u = I_ref; the eightfold current and gm charge and
* hold the DAC's gate line (~10 pF over 42 units) in tens of ns instead of ~0.5 us
XMUA mu    nbias vss vss sg13_lv_nmos w=32u l=4u ng=8     ; = 8 DAC units, lower: L 4 um for matching
XMUB nbias nbias mu  vss sg13_lv_nmos w=128u l=1u ng=8    ; = 8 DAC units, upper (self-cascode)
* start-up
XMS1 xs vss vdd vdd sg13_lv_pmos w=0.5u l=10u             ; always-on weak pull-up, < 1 uA
XMS2 xs n1 vss vss sg13_lv_nmos w=8u l=2u ng=2            ; sinks ~I_ref when live: pulls xs low
XMS3 pg xs n1 vss sg13_lv_nmos w=0.5u l=1u                ; start-up injector, off when xs is low
Cw_pg pg vss 10f                                          ; estimated wire load
Cw_n1 n1 vss 10f                                          ; estimated wire load
Cw_nb nbias vss 30f                                       ; estimated wire load: gate line to the DAC array
.ends cgm_ref
