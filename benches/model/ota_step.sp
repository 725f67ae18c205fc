OTA settling in its integrator, integration phase
vdd VDD 0 {vdd}
xbias VDD 0 vbp vbpc vbnc vbn vcmo vcmi ready bias

* phases held in PHI2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* Sampling capacitors from plates driven through the DAC switch, integrating
* capacitors, summing-node and output parasitics, all as read from the netlist
xdut VDD 0 sump sumn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc @CHOP@ @CELL@
bcm cmc 0 v = (v(outp) + v(outn))/2 - v(vcmo) + v(@CMREF@)
csp platep sumn {cs}
csn platen sump {cs}
cip sumn outp {ci}
cin sump outn {ci}
cpp sumn 0 {cp}
cpn sump 0 {cp}
clp outp 0 {cl}
cln outn 0 {cl}
rsp sump vcmi 1e9
rsn sumn vcmi 1e9

* A small step, then the largest one
vpp drvp 0 pwl(0 {vcm} 10n {vcm} 10.1n {vcm+0.05} 250n {vcm+0.05} 250.1n {vcm-0.475})
vpn drvn 0 pwl(0 {vcm} 10n {vcm} 10.1n {vcm-0.05} 250n {vcm-0.05} 250.1n {vcm+0.475})
rdp drvp platep {rdrive}
rdn drvn platen {rdrive}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 500n 0 20p
let vout = v(outp) - v(outn)
wrdata step.txt vout
.endc
.end
