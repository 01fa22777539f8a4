* cgm_ref: beta-multiplier constant-gm reference on rppd, with start-up; sets the DAC unit current.
* Ports: nbias (gate line of the DAC units, ~0.45 V)  vdd (1.08..1.32 V)  vss
* gm(M1) = 2(1 - 1/sqrt(K))/R, K = 4; I_ref ~ 11 uA at typical (design notes B7), I_u = I_ref/2.
.subckt cgm_ref nbias vdd vss
* nMOS core, L = 2 um: low gds, weak/moderate inversion keeps VGS1 low for headroom at 1.08 V
XM1  n1 n1 vss vss sg13_lv_nmos w=8u  l=2u ng=2           ; 1x unit, diode; W/L 4: moderate inversion at 10 uA, VGS1 ~0.33 V
XM2  d2 n1 s2  vss sg13_lv_nmos w=32u l=2u ng=8           ; K = 4: four times M1's W at the same L
XMC1 c1 c1 n1  vss sg13_lv_nmos w=16u l=2u ng=2           ; diode cascode: sets the shared cascode gate c1
XMC2 pg c1 d2  vss sg13_lv_nmos w=16u l=2u ng=2           ; drain on MP4's diode node; holds M2's drain at M1's drain (VGS1): equalised drains
XRP  s2 rh  vss rppd  w=1u l=21.5u                       ; R: 5.6 kohm rppd (+-10 % over corners) and XRH in series set I_u and centre the onset code
XRH  rh  vss vss rhigh w=1u l=0.5u                        ; 0.6 kohm rhigh (-2300 ppm/K with its heads): I_u rises 0.045 %/K faster with temperature, so normal-mode x drifts less (design notes B14)
* pMOS mirror, self-cascode units (lower 8u/2u sets the current, upper 16u/0.5u on the same gate
* holds its drain): MP3's and MP5's drains move with VDD, MP4's does not; plain 8u/2u devices
* would put 4.5 %/V of mirror error into the loop.
XMP3A p3 pg vdd vdd sg13_lv_pmos w=8u  l=2u   ng=2        ; left branch source, lower, 1:1 with MP4
XMP3B c1 pg p3  vdd sg13_lv_pmos w=16u l=0.5u ng=2        ; left branch source, upper
XMP4A p4 pg vdd vdd sg13_lv_pmos w=8u  l=2u   ng=2        ; diode on M2's branch, lower
XMP4B pg pg p4  vdd sg13_lv_pmos w=16u l=0.5u ng=2        ; diode, upper; MC2's drain
XMP5A p5 pg vdd vdd sg13_lv_pmos w=64u l=2u   ng=16       ; output: 8 x I_ref, lower (8 x MP4A)
XMP5B nbias pg p5 vdd sg13_lv_pmos w=128u l=0.5u ng=16    ; output, upper (8 x MP4B)
* output: sixteen DAC units in parallel, diode-connected, fed 8 x I_ref by MP5: each DAC unit sinks
* I_u = I_ref/2, half the reference's branch current, so that the DAC and frac_mirror's input need
* less headroom (design notes B13); the eightfold current and gm charge and hold the DAC's gate
* line (~12 pF over 47 units and the replica) in tens of ns instead of ~0.5 us
XMUA mu    nbias vss vss sg13_lv_nmos w=64u l=4u ng=16    ; = 16 DAC units, lower: L 4 um for matching
XMUB nbias nbias mu  vss sg13_lv_nmos w=256u l=1u ng=16   ; = 16 DAC units, upper (self-cascode)
* start-up
XMS1 xs vss vdd vdd sg13_lv_pmos w=0.5u l=10u             ; always-on weak pull-up, < 1 uA
XMS2 xs n1 vss vss sg13_lv_nmos w=8u l=2u ng=2            ; sinks ~I_ref when live: pulls xs low
XMS3 pg xs n1 vss sg13_lv_nmos w=0.5u l=1u                ; start-up injector, off when xs is low
.ends cgm_ref
