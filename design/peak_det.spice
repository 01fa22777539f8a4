* peak_det: AC-coupled nMOS source-follower peak detector on resonator 2, with a baseline sampled
* in each quench, for the test-mode oscillation decision.
* Ports: a2 b2 (resonator-2 ends)  det_en (1: biased, 0: no current)  sample (1: reset the hold
*        node, sample the baseline)  outp (held peak minus delta)  outn (baseline)  vdd vss
* outp - outn = a^2/(4 n Ut) - I_b*R_d near weak inversion (design notes D1 to D7).
.subckt peak_det a2 b2 det_en sample outp outn vdd vss
* --- control inverters (local, kit-sized) ---
XMI1P enb det_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1   ; det_en inverter, static only
XMI1N enb det_en vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1   ; det_en inverter
XMI2P sampb sample vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; sample inverter: drives the TG pMOS
XMI2N sampb sample vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sample inverter
* --- bias: one branch gives the gate level vb and the bleed reference ---
* I_ref = (VDD - Vgs_d)/(R1 + R2) ~ 32 uA; vb = Vgs_d + I_ref*R2 ~ 1.0 V; h = vb - Vgs_f ~ 0.53 V (0.45..0.61 V over corners).
* R1||R2 ~ 4.7 kohm keeps vb stiff: the tails' step on a2/b2 must settle within the quench.
XMSW vtop enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; bias switch: Ron << R1, off when det_en = 0
XR1 vtop vb vss rhigh w=0.5u l=2u b=0                        ; R1 ~ 6.3 kohm, sets I_ref ~ 32 uA with R2
XR2 vb nd vss rhigh w=0.5u l=6.1u b=0                        ; R2 ~ 19 kohm, lifts vb to ~1.0 V
XMD nd nd vss vss sg13_lv_nmos w=8u l=1u ng=4                ; bleed reference diode, 4:1 to XMB, L=1u matches it
XMOFF nd enb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1        ; holds the mirror off when det_en = 0
XCVB vb vss cap_cmim w=8u l=8u                              ; ~100 fF: filters vb above 300 MHz
* --- AC coupling and gate bias ---
* Top plate (first) on the gate, bottom plate (Metal5, with its capacitance to the substrate) on the
* line end: a2/b2 are low-impedance and absorb a few fF, while ga/gb keep only the top plate's and
* the wiring's strays. k = Cc/(Cc + Cg + C_stray) was set to ~0.8 with Cc = 60 fF (6.3 um) against
* an estimated 1 fF of stray; drawn, ga/gb carried 4.9 fF (k = 0.772, the held level (0.772/0.81)^2
* low). Extracted now (ga/gb on Metal5 straight to the gate buses), ga to all but a2 4.2 fF, gb to
* all but b2 3.8 fF: Cc = 72.5 fF gives k = 0.808/0.812 drawn with Cg ~ 13 fF (design notes D1).
XCCA ga a2 cap_cmim w=6.9u l=6.9u                           ; Cc ~ 72.5 fF: k ~ 0.81 against Cg ~ 13 fF and the drawn ~4 fF of stray
XCCB gb b2 cap_cmim w=6.9u l=6.9u                           ; matched to XCCA
XRBA ga vb vss rhigh w=0.5u l=10u b=0                        ; Rb ~ 30 kohm: tau_g = Rb*(Cc+Cg+C_stray) ~ 2.7 ns
XRBB gb vb vss rhigh w=0.5u l=10u b=0                        ; matched to XRBA
* --- followers and hold ---
XMF1 vdd ga h vss sg13_lv_nmos w=4u l=0.13u ng=2             ; gm/Id ~ 24 at I_b/2: near weak inversion, max rectification
XMF2 vdd gb h vss sg13_lv_nmos w=4u l=0.13u ng=2             ; matched to XMF1
XCH h vss cap_cmim w=10u l=10u                              ; Ch ~ 0.15 pF: tau = Ch*n*Ut/I_b ~ 0.8 ns, 12 GHz ripple < 0.1 mV
XRD h m vss rppd w=1u l=3.7u b=0                              ; R_d ~ 1.0 kohm: delta_h = I_b*R_d ~ 6 mV, between the quiet level and onset+1 (det_onset)
XMB m nd vss vss sg13_lv_nmos w=2u l=1u ng=1                 ; bleed sink I_b = I_ref/4 ~ 8 uA
* --- comparator input isolation: the StrongARM's kickback (~90 mV common mode) stays on
* equal local caps during its decision (tau_iso = R_iso*C_in ~ 3 ns >> 0.5 ns), so the
* bleed's discharge of a kicked h cannot unbalance the inputs ---
XRIP m outp vss rhigh w=0.5u l=6.5u b=0                       ; R_iso ~ 20 kohm, no DC current
XCIP outp vss cap_cmim w=5.8u l=5.8u                         ; C_in ~ 50 fF, matched to XCIN
* --- hold reset: a pulse of ~1.5 ns from the rising edge of sample ---
XCDF sample rg cap_cmim w=4.5u l=4.5u                       ; Cd ~ 30 fF differentiator
XRDF rg vss vss rhigh w=0.5u l=16u b=0                       ; Rg ~ 50 kohm: pulse tau ~ 1.5 ns, leaves 18 ns to settle
XMRST h rg vss vss sg13_lv_nmos w=1u l=0.13u ng=1            ; pulls h below its quiet level, forgets the last trial
* --- baseline sample: transmission gate h -> outn while sample = 1 ---
XMSN h sample bs vss sg13_lv_nmos w=1u l=0.13u ng=1        ; tracks h for the ~18 ns after the reset pulse
XMSP h sampb bs vdd sg13_lv_pmos w=1u l=0.13u ng=1         ; opposite-edge feedthrough cancels XMSN's
XMSN2 h sample outn vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; also drives outn directly: no lag through R_iso
XMSP2 h sampb outn vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; pairs with XMSN2
XMSN3 m sample outp vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; shorts R_iso on the outp side while sampling: the last strobe's
XMSP3 m sampb outp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; kick on outp is cleared before the baseline is taken (pairs with XMSN3)
XCS bs vss cap_cmim w=10u l=10u                             ; Cs = Ch: equal charge injection and droop on both sides
XRD2 bs mn vss rppd w=1u l=3.7u b=0                             ; matches XRD
XRIN mn outn vss rhigh w=0.5u l=6.5u b=0                      ; matches XRIP
XCIN outn vss cap_cmim w=5.8u l=5.8u                         ; matches XCIP
.ends peak_det
