* bias start-up from a supply ramp

.param tstop = {tramp + 20u}

* supply ramp through the package resistance
vsup nsup 0 pwl(0 0 {tramp} {vdd})
rsup nsup VDD 2
xdut VDD 0 vbp vbpc vbnc vbn vcmo vcmi ready bias

* OTA gate loads, ota1 and ota2 together
xlbp VDD vbp VDD VDD sg13_lv_pmos w=78u l=0.5u ng=8 m=1
xlbp1 VDD vbp VDD VDD sg13_lv_pmos w=19.2u l=1u ng=2 m=1
xlbpc VDD vbpc VDD VDD sg13_lv_pmos w=192u l=0.3u ng=24 m=1
xlbn 0 vbn 0 0 sg13_lv_nmos w=438u l=1u ng=48 m=1
xcbnc vbnc 0 cap_cmim w=5.8e-6 l=5.8e-6 m=1
xccmo vcmo 0 cap_cmim w=11.5e-6 l=11.5e-6 m=1
xccmi vcmi 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

* controller input gate on ready
xrdyp rdyb ready VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
xrdyn rdyb ready 0 0 sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* reference current copy into a sink replica
vmeas VDD nmeas 0
xmeasp mirror vbp nmeas VDD sg13_lv_pmos w=6u l=0.5u ng=1 m=1
xmeasn mirror mirror 0 0 sg13_lv_nmos w=4u l=1u ng=1 m=1

* parameters seen from .control
vpar_ramp npar_ramp 0 {tramp}
vpar_vdd npar_vdd 0 {vdd}

.options method=gear reltol=1e-4
.save v(xdut.tail) v(xdut.cmref) i(vmeas) i(vsup) v(ready) v(vcmi) v(vcmo) v(vbp) v(vbpc) v(vbnc) v(vbn) v(npar_ramp) v(npar_vdd)
.tran 5n {tstop}

.control
set num_threads=1
run

let ramp = v(npar_ramp)[0]
let supply = v(npar_vdd)[0]
let iref = i(vmeas)
let isup = -i(vsup)
let last = length(time) - 1

* final values
let ifinal = iref[last]
let isupply = isup[last]
let vcmi_end = v(vcmi)[last]
let vcmo_end = v(vcmo)[last]
let vbp_end = v(vbp)[last]
let vbpc_end = v(vbpc)[last]
let vbnc_end = v(vbnc)[last]
let vbn_end = v(vbn)[last]

* last exit from the 10 % band
let outside = abs(iref - ifinal) gt 0.1 * ifinal
let tband = vecmax(time * outside)
let start = (tband - ramp) * 1e6
if start < 0
  let start = 0
end

* a core that never started counts as the whole run
if ifinal < 1e-6
  let start = (time[last] - ramp) * 1e6
end

* last time ready was low
let half = supply / 2
let low = v(ready) lt half
let trise = vecmax(time * low)
let ready_delay = (trise - ramp) * 1e6
if ready_delay < 0
  let ready_delay = 0
end
let ready_end = v(ready)[last] / supply
let iref_at_ready = vecmax(iref * (time eq trise))
let ready_ratio = iref_at_ready / ifinal
let tail_end = supply - v(xdut.tail)[last] - v(vcmi)[last] + v(xdut.cmref)[last]

let settled_at = tband * 1e6
let ready_at = trise * 1e6
let iref_ua = ifinal * 1e6
let idd_ua = (isupply - ifinal) * 1e6
echo "start_us = $&start"
echo "iref_ua = $&iref_ua"
echo "ready_us = $&ready_delay"
echo "ready_final = $&ready_end"
echo "ready_iref_ratio = $&ready_ratio"
echo "settled_at_us = $&settled_at"
echo "ready_at_us = $&ready_at"
echo "vcmi_v = $&vcmi_end"
echo "vcmo_v = $&vcmo_end"
echo "tail_vsd_v = $&tail_end"
echo "vbp_v = $&vbp_end"
echo "vbpc_v = $&vbpc_end"
echo "vbnc_v = $&vbnc_end"
echo "vbn_v = $&vbn_end"
echo "idd_ua = $&idd_ua"
.endc
.end
