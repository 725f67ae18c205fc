First integrator settling from the largest step, chopper toggling
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/benches/lib/clocks.spice
.include $ROOT/benches/lib/refs.spice

.param tclk={1/fclk}
.param vin_hi=0.45 vin_lo=-0.45

* Ramp the supply and references from zero, so every node starts defined
xref VDD VREFP VREFN 0 refs_ramp tr=0.2u
xclk PHI1 PHI2 0 clocks

* Hold reset 40 cycles while the supply ramps and the bias and vcmo settle (vcmo has a
* 0.5 us time constant), then two cycles at +0.45 V with v = -1
* (x1 to about +0.26 V), then -0.45 V with v reversing to +1: the largest PHI2 step.
* Cycles 43 and 44 give the largest sampling step on Cs1 (from VREFP to the input).
vrsi rsi 0 pwl(0 {vdd} {40*tclk-0.7n} {vdd} {40*tclk-0.5n} 0)
vcali cali 0 0
vfrci frci 0 0
vv vdac 0 pwl(0 0 {42*tclk+10n} 0 {42*tclk+10.2n} {vdd} {44*tclk+10n} {vdd} {44*tclk+10.2n} 0)
rv vdac v 200

* Chopper bit as the controller gives it: 0 through reset, then bit 1 of the cycle
* count, which stands at 4 in cycle 40. It changes 0.5 ns after the falling edge of PHI2.
vchi chi 0 pwl(0 0 {41*tclk+62.2n} 0 {41*tclk+62.4n} {vdd} {43*tclk+62.2n} {vdd} {43*tclk+62.4n} 0)

* Input through 1 kOhm, changing in PHI2 before it is sampled
vinp inps 0 pwl(0 {vcm+vin_hi/2} {41*tclk+40n} {vcm+vin_hi/2} {41*tclk+41n} {vcm+vin_lo/2}
+ {43*tclk+40n} {vcm+vin_lo/2} {43*tclk+41n} {vcm+vin_hi/2})
vinn inns 0 pwl(0 {vcm-vin_hi/2} {41*tclk+40n} {vcm-vin_hi/2} {41*tclk+41n} {vcm-vin_lo/2}
+ {43*tclk+40n} {vcm-vin_lo/2} {43*tclk+41n} {vcm-vin_hi/2})
rinp inps INP 1k
rinn inns INN 1k

xbias VDD 0 vbp vbpc vbnc vbn vcmo vcmi ready bias
xph VDD 0 PHI1 PHI2 v rsi cali frci p1 p1b p1d p1db p1i p1ib p1c p1cb
+ p2 p2b p2d p2db dp dpb dn dnb rs rsb frc cclk chi ch chb phases
xi1 VDD 0 INP INN VREFP VREFN vcmi vcmo vcm vbp vbpc vbnc vbn x1p x1n
+ p1 p1b p1i p1ib p1c p1cb p2 p2b dp dpb dn dnb rs rsb ch chb integ1
xi2 VDD 0 x1p x1n VREFP VREFN vcmi vcmo vcm vbp vbpc vbnc vbn x2p x2n
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rs rsb integ2
xcmp VDD 0 x2p x2n p1 frc vq vqb cmp

.options method=gear reltol=1e-4
.save v(ch) v(x1p) v(x1n) v(PHI1) v(PHI2) v(VDD) v(xi1.cip) v(xi1.cin) v(vcmi) v(vcmo)
.tran 0.2n {46*tclk}

.control
run
let vddv = vecmax(v(VDD))
let half = vddv/2
let x1 = v(x1p) - v(x1n)
set wr_singlescale
set wr_vecnames
wrdata settling.txt x1 v(PHI1) v(PHI2)
let plate = v(xi1.cip) - v(xi1.cin)

* Band: 0.1% of the largest output change, 131 mV differential
let band = 0.131e-3
let plateband = 1.05e-3
let worst_int = 0
let worst_sam = 0
let worst_plate = 0
let x1peak = 0

* Scan the integration phases of cycles 40 to 44
let c = 40
while c <= 44
  let tc = c*62.5e-9
  meas tran t2r when v(PHI2)=$&half rise=1 from=$&tc
  meas tran t2f when v(PHI2)=$&half fall=1 from=$&t2r
  meas tran xend find x1 at=$&t2f
  let err = abs(x1 - xend)
  let tlast = t2r
  meas tran tlast when err=$&band cross=LAST from=$&t2r to=$&t2f
  let ts = tlast - t2r
  if ts > worst_int
    let worst_int = ts
  end
  if xend > x1peak
    let x1peak = xend
  end
  let c = c + 1
end

* Scan the sampling phases of cycles 41 to 45
let c = 41
while c <= 45
  let tc = c*62.5e-9
  meas tran t1r when v(PHI1)=$&half rise=1 from=$&tc
  meas tran t1f when v(PHI1)=$&half fall=1 from=$&t1r
  meas tran xend find x1 at=$&t1f
  let err = abs(x1 - xend)
  let tlast = t1r
  meas tran tlast when err=$&band cross=LAST from=$&t1r to=$&t1f
  let ts = tlast - t1r
  if ts > worst_sam
    let worst_sam = ts
  end
  meas tran pend find plate at=$&t1f
  let perr = abs(plate - pend)
  let plast = t1r
  meas tran plast when perr=$&plateband cross=LAST from=$&t1r to=$&t1f
  let ps = plast - t1r
  if ps > worst_plate
    let worst_plate = ps
  end
  let c = c + 1
end

let settle_integrate_ns = worst_int*1e9
let settle_plate_ns = worst_plate*1e9
let settle_sample_ns = worst_sam*1e9
if worst_plate > worst_sam
  let settle_sample_ns = worst_plate*1e9
end
let x1_settled_max_v = x1peak
meas tran vcmi_v find v(vcmi) at=2.5e-6
meas tran vcmo_v find v(vcmo) at=2.5e-6
echo "settle_integrate_ns = $&settle_integrate_ns"
echo "settle_sample_ns = $&settle_sample_ns"
echo "settle_plate_ns = $&settle_plate_ns"
echo "x1_settled_max_v = $&x1_settled_max_v"
.endc
.end
