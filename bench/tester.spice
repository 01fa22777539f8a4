* tester: the die's test set-up, shared by the whole-circuit bench and the trim runs of the
* command benches. Included after the die instance `xdut` (the die expands first, so a trim run
* and a measurement run draw the same mismatch). Parameters, set by the including deck:
*   vt        supply during the run (V)           t_test  test_en rise (s), >= 0.6 us after the ramp
*   tone_amp  port-1 source EMF, peak (V)         t_tone  tone start (s)
*   ld        load level (0 or 1)                 ci0..ci4  code_in bits (0 or 1)
*   clk_on    1: tester clock runs; 0: stopped (a fused code loaded at power-up)
* The sequencer's idle input (1: pairs quenched in normal mode) is held at 0 throughout.
* Supply: ramp from 0 in 20 ns through 0.1 ohm. Port 1: a 50 ohm source (EMF 2x the matched
* level), port 2: the 50 ohm LNA input. Tester clock 50 MHz with 0.2 ns edges; rst_n released at
* 60 ns. The sequencer is the RTL under d_cosim (Icarus), bench side; the logic's outputs reach
* the die's input buffers through 300 ohm (its output resistance), with 50 ps edges.
vsup vsupi 0 pwl(0 0 20n {vt})
rsup vsupi vdd 0.1
vp1 p1s 0 dc 0 sin(0 {tone_amp} 6e9 {t_tone})
rp1 p1s p1 50
xport2 p2 0 port50
vclk clk_a 0 pulse(0 {clk_on*vt} 10n 0.2n 0.2n 9.8n 20n)
vrst rst_a 0 pwl(0 0 60n 0 60.2n {vt})
vtest test_a 0 pwl(0 0 {t_test} 0 {t_test+0.2n} {vt})
vload load_a 0 {ld*vt}
vci0 ci0_a 0 {ci0*vt}
vci1 ci1_a 0 {ci1*vt}
vci2 ci2_a 0 {ci2*vt}
vci3 ci3_a 0 {ci3*vt}
vci4 ci4_a 0 {ci4*vt}
vidle idle_a 0 0
.model sk_adc adc_bridge(in_low={0.3*vt} in_high={0.7*vt} rise_delay=20p fall_delay=20p)
.model sk_dac dac_bridge(out_low=0 out_high={vt} t_rise=50p t_fall=50p)
.model sk_seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sikar_seq_cosim.vvp"]
ain [clk_a rst_a test_a cmp load_a ci0_a ci1_a ci2_a ci3_a ci4_a idle_a]
+ [dclk drst dtest dcmp dload dci0 dci1 dci2 dci3 dci4 didle] sk_adc
* d_cosim maps the first node of a vector to its most significant bit (bench/sikar_seq_cosim.sv)
aseq [didle dci4 dci3 dci2 dci1 dci0 dload dcmp dtest drst dclk]
+ [dflag dstrobe dsample ddet dkick dquench dnormal dc4 dc3 dc2 dc1 dc0] sk_seq
aout [dc0 dc1 dc2 dc3 dc4 dnormal dquench dkick ddet dsample dstrobe dflag]
+ [code0_l code1_l code2_l code3_l code4_l normal_l quench_l kick_l det_en_l sample_l strobe_l
+ flag] sk_dac
rcode0 code0_l code0 300
rcode1 code1_l code1 300
rcode2 code2_l code2 300
rcode3 code3_l code3 300
rcode4 code4_l code4 300
rnormal normal_l normal 300
rquench quench_l quench 300
rkick kick_l kick 300
rdet det_en_l det_en 300
rsample sample_l sample 300
rstrobe strobe_l strobe 300
