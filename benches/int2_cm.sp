Summing-node common mode over 64 cycles of the free-running loop
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/incadc.spice
.include $ROOT/benches/lib/clocks.spice
.include $ROOT/benches/lib/refs.spice

.param tclk={1/fclk}
.param vin=0.3

xref VDD VREFP VREFN 0 refs
xclk PHI1 PHI2 0 clocks

* Reset for 16 cycles, force the first decision, then run the loop at +0.3 V
vrsi rsi 0 pwl(0 {vdd} {16*tclk-0.7n} {vdd} {16*tclk-0.5n} 0)
vfrci frci 0 pwl(0 0 {16*tclk-0.7n} 0 {16*tclk-0.5n} {vdd} {17*tclk-0.7n} {vdd} {17*tclk-0.5n} 0)
vcali cali 0 0
vinp inps 0 {vcm+vin/2}
vinn inns 0 {vcm-vin/2}
rinp inps INP 1k
rinn inns INN 1k

xdut VDD 0 INP INN VREFP VREFN PHI1 PHI2 rsi cali frci v ready cclk incadc

.save v(PHI2) v(VDD) v(xdut.vcmi) v(xdut.xi2.sump) v(xdut.xi2.sumn) v(xdut.xi1.sump) v(xdut.xi1.sumn)
.tran 1n {81*tclk}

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
let c = 17
while c <= 80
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
  if c < 25
    let first2 = first2 + s2/8
  end
  if c > 72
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
