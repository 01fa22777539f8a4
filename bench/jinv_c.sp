jinv_c: the J-inverter cells' capacitances at 6 GHz against the kit's device of the same size
* Each cell (jinv387, jinv204) and a bare cap_cmim of the schematic's w = l sit side by side at
* the same corner. Copy A: 1 V AC on t, b and vss at 0 V through current-sensing sources: the
* series capacitance C = Im(I_b)/w, and the top side's capacitance to the substrate from I_vss.
* Copy B: 1 V AC on b, t at 0 V: the bottom side's capacitance to the substrate.
* Prints, for N = 387 and 204: cN_ff (series, extracted wiring included), cN_dev_ff (the bare
* device at this corner: the design value), cN_err_pct = 100 (cN/cN_dev - 1), cN_top_ff and
* cN_bot_ff (capacitance to vss of the t and b sides).
.include ../design/jinv387.spice
.include ../design/jinv204.spice
* 387 fF
Vt1 t1 0 dc 0 ac 1
Vb1 b1 0 0
Vs1 s1 0 0
X1a t1 b1 s1 jinv387
Vt2 t2 0 0
Vb2 b2 0 dc 0 ac 1
Vs2 s2 0 0
X1b t2 b2 s2 jinv387
Vd1 d1 0 dc 0 ac 1
Vr1 r1 0 0
XD1 d1 r1 cap_cmim w=16u l=16u
* 204 fF
Vt3 t3 0 dc 0 ac 1
Vb3 b3 0 0
Vs3 s3 0 0
X2a t3 b3 s3 jinv204
Vt4 t4 0 0
Vb4 b4 0 dc 0 ac 1
Vs4 s4 0 0
X2b t4 b4 s4 jinv204
Vd2 d2 0 dc 0 ac 1
Vr2 r2 0 0
XD2 d2 r2 cap_cmim w=11.6u l=11.6u
.control
ac lin 1 6e9 6e9
let w = 2*pi*6e9
let c387 = imag(i(vb1))/w*1e15
let c387_dev = imag(i(vr1))/w*1e15
let c387_err = 100*(c387/c387_dev - 1)
let c387_top = imag(i(vs1))/w*1e15
let c387_bot = imag(i(vs2))/w*1e15
let c204 = imag(i(vb3))/w*1e15
let c204_dev = imag(i(vr2))/w*1e15
let c204_err = 100*(c204/c204_dev - 1)
let c204_top = imag(i(vs3))/w*1e15
let c204_bot = imag(i(vs4))/w*1e15
echo "c387_ff = $&c387"
echo "c387_dev_ff = $&c387_dev"
echo "c387_err_pct = $&c387_err"
echo "c387_top_ff = $&c387_top"
echo "c387_bot_ff = $&c387_bot"
echo "c204_ff = $&c204"
echo "c204_dev_ff = $&c204_dev"
echo "c204_err_pct = $&c204_err"
echo "c204_top_ff = $&c204_top"
echo "c204_bot_ff = $&c204_bot"
.endc
.end
