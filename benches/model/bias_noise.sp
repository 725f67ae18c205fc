Bias cell noise at vcmo, whose divider is two rppd resistors
vdd VDD 0 dc {vdd} ac 1
xbias VDD 0 vbp vbpc vbnc vbn vcmo vcmi ready bias

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(vcmo) vdd dec 40 1 1e10
setplot noise1
wrdata spectrum.txt onoise_spectrum
.endc
.end
