det_quiet: peak detector alone, quiet level at the comparator inputs with no tone
* One trial with the drive and timing of det_transfer at amplitude 0: det_en on, quench/sample
* cycle (20-40 ns: a2/b2 DC +40 mV through the resonator ends' 150 ohm with 30 fF, sample high),
* release at 40 ns, read at 159.9 ns, just before the 160 ns strobe. No comparator: outp and
* outn each carry 30 fF, standing in for the StrongARM's input-pair gate.
* Prints quiet_mv (outp - outn, mV), hold_mv (hold node h minus outn, mV), and h, outn in V.
* Steps: trapezoidal, trtol = 1, at most 100 ps, as det_transfer (about 1,700 points); with no
* tone no step pilot is needed: fixed 4 ps gear runs at tt (40,032 points) read quiet_mv within
* 1.3 uV of these on the extracted block and 0.3 uV on the schematic, hold_mv within 1.3 uV.
.include ../design/peak_det.spice
.param dstep = 0.04
Vdd vdd 0 {vdd}
* resonator-2 ends: DC at VDD - 60 mV with tails on, VDD - 20 mV in quench (1 ns edges)
Vqu qu 0 pwl(0 0 20n 0 21n 1 40n 1 41n 0)                ; quench step; a source's corners are breakpoints
Bsa sa 0 V = {vdd} - 0.06 + {dstep}*v(qu)
Bsb sb 0 V = {vdd} - 0.06 + {dstep}*v(qu)
Rsa sa a2 150                  ; resonator end impedance
Rsb sb b2 150
Cla a2 0 30f                   ; rest of resonator node
Clb b2 0 30f
* digital inputs: 0/VDD, 80 ps edges, 100-ohm drivers (kit buffer stand-in)
Ven en0 0 pulse(0 {vdd} 1n 80p 80p 1u 2u)
Vsm sm0 0 pulse(0 {vdd} 20n 80p 80p 19.92n 1u)
Ren en0 en 100
Rsm sm0 sm 100
Xdet a2 b2 en sm outp outn vdd 0 peak_det
Cop outp 0 30f                 ; StrongARM input-pair gate (outp side)
Con outn 0 30f                 ; StrongARM input-pair gate (outn side)
.save v(outp) v(outn) v(xdet.h)
.options method=trap reltol=1e-4 trtol=1
.control
tran 4p 160n 0 100p
meas tran hs find v(xdet.h) at=159.9n
meas tran bs find v(outn) at=159.9n
meas tran ps find v(outp) at=159.9n
let q = (ps - bs)*1000
let hd = (hs - bs)*1000
echo "quiet_mv = $&q"
echo "hold_mv = $&hd"
echo "h_v = $&hs"
echo "outn_v = $&bs"
.endc
.end
