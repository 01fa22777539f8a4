cmp_offset: StrongARM input-referred offset and idle current
* inn held at vcm; inp ramps from vcm - 6 mV to vcm + 6 mV over 48 strobes (0.25 mV a strobe),
* both through 700-ohm sources onto 300 fF (the detector's hold and sample capacitors).
* Prints os_mv (input step at the first strobe that reads 1, minus 0.125 mV; 99 if none does),
* and the supply current with clk idle low (idle_na) and while strobing (avg_ua).
* The SR latch starts in its q = 0 state: from the operating point it sat metastable (qi = qb),
* and with fixed 5 ps steps it fell to q = 1 at tt, q = 0 at slow_hot and fast_cold, and not at
* all by the idle reading at slow_cold (1.66 uA); with longer steps it stays there until the
* first strobe. Steps: trapezoidal, trtol = 0.3, at most 1 ns. Against fixed 5 ps and 4 ps gear
* runs at the four corners: os_mv within 0.3 uV; avg_ua within 0.003 uA where the latch started
* at q = 0 in those runs, 0.011 uA lower at tt, where it had started at q = 1 (design notes D8).
.include ../design/strongarm.spice
.param vcm = 0.55
Vdd vdd 0 {vdd}
Vn sn 0 {vcm}
Vp sp 0 pwl(0 {vcm-0.006-0.000125} 20n {vcm-0.006-0.000125} 980n {vcm+0.006-0.000125})
Rn sn inn 700
Rp sp inp 700
Cn inn 0 300f
Cp inp 0 300f
Vst st0 0 pulse(0 {vdd} 20n 80p 80p 9.92n 20n)
Rst st0 st 100
Xcmp inp inn st q vdd 0 strongarm
Cq q 0 5f                      ; sequencer flip-flop input
.ic v(xcmp.qi)=0 v(xcmp.qb)={vdd}
.save v(q) v(inp) v(inn) i(vdd)
.options method=trap reltol=1e-4 trtol=0.3
.control
tran 5p 1000n 0 1n
let k = 0
let os = 99
while k < 48
  let tq = 20n*k + 29n
  meas tran qs find v(q) at=$&tq
  meas tran vp find v(inp) at=$&tq
  meas tran vn find v(inn) at=$&tq
  let dv = vp - vn
  if (qs gt 0.5) & (os eq 99)
    let os = dv*1000
    let kk = k
  end
  let k = k + 1
end
echo "os_mv = $&os"
meas tran avg_i avg i(vdd) from=20n to=980n
let avg_ua = -avg_i*1e6
echo "avg_ua = $&avg_ua"
meas tran idle_i find i(vdd) at=19n
let idle_na = -idle_i*1e9
echo "idle_na = $&idle_na"
.endc
.end
