startup: cgm_ref start-up after a fast and a slow supply ramp, against its live value
* Three copies of the reference, each loaded by its DAC at code 14 (01110, bits from its own
* supply through 200 ohm) sinking from a 0.6 V bench node (the pMOS diode's level):
*  A: VDD ramps 0 -> VDD in 10 ns;  B: VDD ramps 0 -> VDD in 100 us;
*  C: VDD steady, its operating point solved from the live branch (.nodeset on the loop's nodes):
*     the forced-live value.
* Prints iref_ratio = min(I_A, I_B)/I_C, the DAC currents taken at 150 us, and settle_ns: the
* time after the fast ramp's start at which copy A's DAC current last rises through 99 % of its
* value at 2 us.
.include ../design/cgm_ref.spice
.include ../design/dac.spice

vdda vdda 0 PWL(0 0 10n {vdd})
vddb vddb 0 PWL(0 0 100u {vdd})
vddc vddc 0 {vdd}
Xra nba vdda 0 cgm_ref
Xrb nbb vddb 0 cgm_ref
Xrc nbc vddc 0 cgm_ref
Xda ia nba 0 b1a b2a b3a 0 0 0 dac
Xdb ib nbb 0 b1b b2b b3b 0 0 0 dac
Xdc ic nbc 0 b1c b2c b3c 0 0 0 dac
ra1 vdda b1a 200
ra2 vdda b2a 200
ra3 vdda b3a 200
rb1 vddb b1b 200
rb2 vddb b2b 200
rb3 vddb b3b 200
rc1 vddc b1c 200
rc2 vddc b2c 200
rc3 vddc b3c 200
vma ia 0 0.6                             ; the pMOS diode's level, ammeter
vmb ib 0 0.6
vmc ic 0 0.6
.nodeset v(xrc.n1)=0.33 v(xrc.c1)=0.66 v(xrc.pg)=0.62 v(nbc)=0.45
.save i(vma) i(vmb) i(vmc)

.control
option method=gear reltol=1e-4
tran 0.2u 150u 0 0.5u
let ia = -i(vma)
let ib = -i(vmb)
let ic = -i(vmc)
meas tran iafin find ia at=150u
meas tran ibfin find ib at=150u
meas tran icfin find ic at=150u
let rmin = iafin
if ibfin lt rmin
  let rmin = ibfin
end
let ratio = rmin/icfin
let a = iafin*1e6
echo "idac_fast_ua = $&a"
let a = ibfin*1e6
echo "idac_slow_ua = $&a"
let a = icfin*1e6
echo "idac_forced_ua = $&a"
echo "iref_ratio = $&ratio"
* settling of the fast ramp: time from the ramp's start until the DAC current stays within 1 %
tran 1n 2u 0 2n
let ia2 = -i(vma)
meas tran ifin2 find ia2 at=1.99u
let lv = 0.99*ifin2
meas tran tset when ia2=lv rise=last
let tsn = tset*1e9
echo "settle_ns = $&tsn"
.endc
.end
