Capacitance on the gate side of OTA1's input chopper, reset held in PHI1
vdd VDD 0 {vdd}
xbias VDD 0 vbp vbpc vbnc vbn vcmo vcmi ready bias
vinp inp 0 {vcm}
vinn inn 0 {vcm}
vrefp vrefp 0 {vcm+vref/2}
vrefn vrefn 0 {vcm-vref/2}

* The reset ties the summing nodes to vcmi and shorts the outputs. The CMFB node is
* held where its switched capacitors settle, as in the OTA benches
xdut @PORTS@ integ1
bcm xdut.cmc 0 v = (v(x1p) + v(x1n))/2 - v(vcmo) + v(@CMREF@)

.control
set num_threads=1
op
@PRINTS@
.endc
.end
