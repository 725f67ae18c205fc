Summing-node common mode over 64 cycles of the free-running loop
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/incadc.spice
.include $ROOT/benches/lib/clocks.spice
.include $ROOT/benches/lib/refs.spice

.param tclk={1/fclk}
.param vin=0.3

* Power up from zero: a DC operating point of the whole core needs ngspice's transient fallback
xref VDD VREFP VREFN 0 refs_ramp tr=0.2u
xclk PHI1 PHI2 0 clocks

* Reset for 40 cycles, as long as the controller's start-up wait, force the first
* decision, then run the loop at +0.3 V
vrsi rsi 0 pwl(0 {vdd} {40*tclk-0.7n} {vdd} {40*tclk-0.5n} 0)
vfrci frci 0 pwl(0 0 {40*tclk-0.7n} 0 {40*tclk-0.5n} {vdd} {41*tclk-0.7n} {vdd} {41*tclk-0.5n} 0)
vcali cali 0 0

* Chopper bit 1 of the count, with the first running cycle at count 4
vchi chi 0 pulse(0 {vdd} {2*tclk-0.5n} 0.2n 0.2n {2*tclk-0.2n} {4*tclk})
vinp inps 0 {vcm+vin/2}
vinn inns 0 {vcm-vin/2}
rinp inps INP 1k
rinn inns INN 1k

xdut VDD 0 INP INN VREFP VREFN PHI1 PHI2 rsi cali frci v ready cclk chi incadc

.save v(PHI2) v(VDD) v(xdut.vcmi) v(xdut.xi2.sump) v(xdut.xi2.sumn) v(xdut.xi1.sump) v(xdut.xi1.sumn)
* Run at reltol 3e-4: 1e-4 gave the same common mode at ff_hot (64.5 against 64.0 mV)
.options method=gear reltol=3e-4
.tran 1n {105*tclk}

.control
run
let half = v(VDD)[0]/2
let cm2 = (v(xdut.xi2.sump) + v(xdut.xi2.sumn))/2 - v(xdut.vcmi)
let cm1 = (v(xdut.xi1.sump) + v(xdut.xi1.sumn))/2 - v(xdut.vcmi)

* Sample both summing-node common modes, less vcmi, at the end of each PHI2
let worst2 = 0
let worst1 = 0
let first2 = 0
let last2 = 0
let c = 41
while c <= 104
  let tc = c*62.5e-9
  meas tran t2f when v(PHI2)=$&half fall=1 from=$&tc
  meas tran s2 find cm2 at=$&t2f
  meas tran s1 find cm1 at=$&t2f
  if abs(s2) > worst2
    let worst2 = abs(s2)
  end
  if abs(s1) > worst1
    let worst1 = abs(s1)
  end
  if c < 49
    let first2 = first2 + s2/8
  end
  if c > 96
    let last2 = last2 + s2/8
  end
  let c = c + 1
end
let sum2_cm_dev_mv = worst2*1e3
let sum1_cm_dev_mv = worst1*1e3
let sum2_cm_drift_mv = (last2 - first2)*1e3
echo "sum2_cm_dev_mv = $&sum2_cm_dev_mv"
echo "sum1_cm_dev_mv = $&sum1_cm_dev_mv"
echo "sum2_cm_drift_mv = $&sum2_cm_drift_mv"
.endc
.end
