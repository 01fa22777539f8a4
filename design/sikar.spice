* sikar: top level of the Q-enhanced 6.0 GHz bandpass filter (benches include it; the sign-off
* tool supplies the leaf cells, schematic or extracted).
*  port1 -C01- a1 == line1 == b1 -C12- a2 == line2 == b2 -C23- port2   (J-inverter cells)
*              [pair1]                 [pair2] -- peak_det -- strongarm -> cmp;  kick on a1
* sikar_core: the die (inverters, pairs, bias chain and tails, kick, detector, comparator, the
* kit's buffers from the logic). sikar: the die with its two resonators (the fixture).
* Inverters for FBW 0.2: C01 = C23 = 387 fF, C12 = 204 fF (design notes P6, L8), drawn cells
* (jinv387, jinv204) whose extraction carries the plates' and stubs' capacitance to vss.
.include pair.spice
.include jinv387.spice
.include jinv204.spice
.include sikar_bias.spice
.include kick.spice
.include peak_det.spice
.include strongarm.spice
.include ../fixture/resonator.spice

.subckt sikar_core p1 p2 a1 b1 a2 b2 code0 code1 code2 code3 code4 normal quench kick det_en sample
+ strobe cmp vdd vss
* --- the logic's outputs reach the analog blocks through kit buffers (transistor level)
XBc0 c0 code0 vdd vss sg13g2_buf_1      ; DAC bit: a few unit switch gates
XBc1 c1 code1 vdd vss sg13g2_buf_1      ; DAC bit
XBc2 c2 code2 vdd vss sg13g2_buf_1      ; DAC bit
XBc3 c3 code3 vdd vss sg13g2_buf_1      ; DAC bit
XBc4 c4 code4 vdd vss sg13g2_buf_1      ; DAC bit: 16 unit switch gates
XBnm nm normal vdd vss sg13g2_buf_1     ; diode-array switches of the fraction mirror
XBqu qu quench vdd vss sg13g2_buf_1     ; quench: the tail-steering switches (via their inverter)
XBki ki kick vdd vss sg13g2_buf_2       ; kick switch gate, sharp edge for a clean current step
XBde de det_en vdd vss sg13g2_buf_1     ; detector bias enable
XBsa sa sample vdd vss sg13g2_buf_1     ; baseline sample and hold-node reset
XBst st strobe vdd vss sg13g2_buf_4     ; StrongARM clock: fast edge for a clean decision
XBcm cmp q vdd vss sg13g2_buf_1         ; comparator to the logic
* --- signal path
XC01 a1 p1 vss jinv387                  ; port-1 inverter, 387 fF: external Q ~7 with 50 ohm; bottom plate on p1
XC12 b1 a2 vss jinv204                  ; resonator coupling, 204 fF: 1.2 GHz band; bottom plate on a2
XC23 b2 p2 vss jinv387                  ; port-2 inverter, as C01
Xpair1 a1 b1 tail1 vss pair             ; loss cancellation of resonator 1
Xpair2 a2 b2 tail2 vss pair             ; loss cancellation of resonator 2
* --- bias chain with the tails, trim loop
Xbias tail1 tail2 c0 c1 c2 c3 c4 nm qu vdd vss sikar_bias
Xkick a1 ki vss kick                    ; test-mode kick into resonator 1
Xdet a2 b2 de sa outp outn vdd vss peak_det
Xcmp outp outn st q vdd vss strongarm
.ends sikar_core

.subckt sikar p1 p2 a1 b1 a2 b2 code0 code1 code2 code3 code4 normal quench kick det_en sample
+ strobe cmp vdd vss
Xcore p1 p2 a1 b1 a2 b2 code0 code1 code2 code3 code4 normal quench kick det_en sample strobe cmp
+ vdd vss sikar_core
Xres1 a1 b1 vdd vss resonator            ; lossy lambda/2 line 1 (fixture)
Xres2 a2 b2 vdd vss resonator            ; lossy lambda/2 line 2 (fixture)
.ends sikar
