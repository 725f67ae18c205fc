OTA noise at its summing nodes, integrator in its integration phase
vdd VDD 0 {vdd}
xbias VDD 0 vbp vbpc vbnc vbn vcmo vcmi ready bias

* phases held in PHI2
vp1 p1 0 0
vp1b p1b 0 {vdd}
vp2 p2 0 {vdd}
vp2b p2b 0 0

* Capacitors as in the settling bench. The DAC drive is noiseless here: the switches'
* noise is counted as kT/C apart from this run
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
* Hold the summing nodes at vcmi at DC alone: through 1e12 Ohm the junction and gate
* leakage lifted them to 0.69 V, and a smaller resistor would shunt them below 100 Hz
lsp sump vcmi 1e12
lsn sumn vcmi 1e12
vpp drvp 0 dc {vcm} ac 1
vpn drvn 0 dc {vcm}
rdp drvp platep {rdrive} noisy=0
rdn drvn platen {rdrive} noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(sumn, sump) vpp dec 40 1 1e10
setplot noise1
wrdata spectrum.txt onoise_spectrum
.endc
.end
