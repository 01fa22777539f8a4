Sikar whole circuit trimmed at the corner's own supply and temperature (a record, not the product's sequence)
* The product trims at 27 C and 1.2 V (bench/whole.py); this deck shows where a trim at a corner's
* own conditions still works, for the datasheet. The die with its resonators; the sequencer's RTL
* acts through d_cosim (bench/tester.spice). The trim runs at the corner's own supply and
* temperature, from 0.6 us after the supply ramp (the bias has settled: the reference and the tail
* gate lines take ~0.5 us to start), and ends by 1.76 us, as in the trim runs of the command
* benches (bench/trimlib.py); code and flag are read at 1.755 us. Then, in normal mode, port 2 is
* read quiet for 50 ns and a -30 dBm tone at 6.0 GHz enters port 1 at 1.81 us.
* Printed: code and flag after the search; quiet_uv, the port-2 amplitude in normal mode before
* the tone; tone_mv, the port-2 amplitude with the tone; gain_db = 20 log(tone_mv / 10 mV)
* (10 mV: the source's matched level at -30 dBm). gain_db counts only for a working trim: with
* flag = 0, or with port 2 not quiet (amplitude >= 1 % of the tone's matched level, an
* oscillating filter), the bench prints gain_db = -99.
.include ../design/sikar.spice
.include ../fixture/port50.spice
xdut p1 p2 a1 b1 a2 b2 code0 code1 code2 code3 code4 normal quench kick det_en sample strobe cmp vdd 0 sikar
* -30 dBm available from 50 ohm: EMF 20 mV peak, 10 mV across a matched load
.param vt={vdd} tone_amp=20m t_tone=1.81u t_test=600n ld=0 clk_on=1 ci0=0 ci1=0 ci2=0 ci3=0 ci4=0
.include tester.spice
.save v(vsupi) v(p2) v(flag) v(code0_l) v(code1_l) v(code2_l) v(code3_l) v(code4_l)
.control
tran 20p 1.86u
meas tran vt find v(vsupi) at=1.755u
let codev = (v(code0_l) + 2*v(code1_l) + 4*v(code2_l) + 8*v(code3_l) + 16*v(code4_l)) / vt
meas tran code find codev at=1.755u
meas tran flagv find v(flag) at=1.755u
let flag = flagv / vt
meas tran quiet_pp pp v(p2) from=1.76u to=1.81u
meas tran tone_pp pp v(p2) from=1.83u to=1.86u
let quiet_uv = quiet_pp / 2 * 1e6
let tone_mv = tone_pp / 2 * 1e3
let gain = 20 * log10(tone_mv / 10)
if (flag gt 0.5) & (quiet_uv lt 100)
  let gain_db = gain
else
  let gain_db = -99
  echo "trim not valid: flag or quiet port 2 failed, gain not counted"
end
echo "code = $&code"
echo "flag = $&flag"
echo "quiet_uv = $&quiet_uv"
echo "tone_mv = $&tone_mv"
echo "gain_db = $&gain_db"
.endc
.end
