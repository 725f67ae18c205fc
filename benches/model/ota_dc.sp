OTA DC transfer, output common mode held at its switched-capacitor steady state
vdd VDD 0 {vdd}
xbias VDD 0 vbp vbpc vbnc vbn vcmo vcmi ready bias

* phases held in PHI2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* differential input about vcmi
vid dif 0 0
eip inp vcmi dif 0 0.5
ein inn vcmi dif 0 -0.5
xdut VDD 0 inp inn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc @CHOP@ @CELL@

* Drive cmc where the CMFB capacitors settle: charged to vcmo - vbp in PHI2, they sit
* between the output common mode and cmc in PHI1
bcm cmc 0 v = (v(outp) + v(outn))/2 - v(vcmo) + v(@CMREF@)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
dc vid -4m 4m 4u
let vout = v(outp) - v(outn)
wrdata transfer.txt vout
.endc
.end
