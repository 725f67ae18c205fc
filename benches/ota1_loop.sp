OTA1 loop gain in the first integrator

* bias from the bias cell, so each corner has its own currents
vdd VDD 0 {vdd}
xbias VDD 0 vbp vbpc vbnc vbn vcmo vcmi ready bias
vrp vrefp 0 {vcm+vref/2}
vrn vrefn 0 {vcm-vref/2}

* clocks at fclk, PHI1 first; the dc values hold PHI2 for the AC passes
.param per={1/fclk} tph={per/2-1n}
vp1 p1s 0 dc 0 pulse({vdd} 0 {tph} 150p 150p {per-tph-300p} {per})
vp1b p1bs 0 dc {vdd} pulse(0 {vdd} {tph} 150p 150p {per-tph-300p} {per})
vp2 p2s 0 dc {vdd} pulse(0 {vdd} {per/2} 150p 150p {tph} {per})
vp2b p2bs 0 dc 0 pulse({vdd} 0 {per/2} 150p 150p {tph} {per})
vrs rss 0 dc 0 pwl(0 {vdd} 480n {vdd} 480.2n 0)
vrsb rsbs 0 dc {vdd} pwl(0 0 480n 0 480.2n {vdd})
rp1 p1 p1s 200
rp1b p1b p1bs 200
rp2 p2 p2s 200
rp2b p2b p2bs 200
rrs rs rss 200
rrsb rsb rsbs 200

* integrator in its integration phase
vddo VDDO 0 {vdd}
xdut VDDO 0 gp gn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc ota1
xcfp outn sp cap_cmim w=36.51u l=36.51u
xcfn outp sn cap_cmim w=36.51u l=36.51u
xcs0p sp ap0 cap_cmim w=12.91u l=12.91u
xcs0n sn an0 cap_cmim w=12.91u l=12.91u
rs0p ap0 vrefp 3k
rs0n an0 vrefn 3k
* rest of the integration-phase load, wiring and the next stage
xclp outp 0 cap_cmim w=12.91u l=12.91u
xcln outn 0 cap_cmim w=12.91u l=12.91u

* loop break at the OTA inputs, voltage and current injection
* The two AC passes combine as T = (Tv Ti - 1)/(Tv + Ti + 2), so the gate load is kept.
vinjp gp sp dc 0 ac 0.5
vinjn gn sn dc 0 ac 0.5 180
iinjp 0 gp dc 0 ac 0
iinjn 0 gn dc 0 ac 0

* common-mode current injection at the outputs
* The sense caps and the controlled gates share cmc inside the cell, so the CM loop
* can't be broken. Its gain is taken as Zol/Zcl - 1, with Zol measured with cmc held.
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0

* reset of summing nodes and outputs
xr1 sp rs vcmi 0 sg13_lv_nmos w=2u l=0.13u
xr2 sn rs vcmi 0 sg13_lv_nmos w=2u l=0.13u
xr3 outp rs outn 0 sg13_lv_nmos w=2u l=0.13u
xr4 outp rsb outn VDDO sg13_lv_pmos w=2u l=0.13u

* DC paths, open within the run: summing nodes to vcmi, and cmc to the output
* common mode plus a shift, so the operating point of the AC passes has the
* settled output common mode
rsp sp vcmi 1e9
rsn sn vcmi 1e9
rmp outp cm 1e9
rmn outn cm 1e9
vshift cmc cm dc 0
rhold cmc ch 1e12
vhold ch 0 dc 0

.options method=gear reltol=1e-4
.tran 1n 1.25u
.save v(outp) v(outn) v(sp) v(sn) v(gp) v(gn) v(cmc) v(vbp) v(VDDO) v(xdut.tail) i(vinjp) i(vinjn)

.control
run
echo "settling the operating point in a transient"
let vocm = (v(outp) + v(outn))/2
meas tran cmcend avg v(cmc) from=1.1875u to=1.25u
meas tran vbpend find v(vbp) at=1.25u
meas tran vtail find v(xdut.tail) at=1.24u
meas tran vsup find v(VDDO) at=1.24u
meas tran ocm avg vocm from=1.1875u to=1.25u
let tail_vds_v = vsup - vtail
echo "tail_vds_v = $&tail_vds_v"
let shift = cmcend - ocm
alter vshift dc = $&shift
set ocms = "$&ocm"
op
let cmcop = v(cmc)
let ocmop = (v(outp) + v(outn))/2
echo "output common mode $&ocmop, settled $ocms"
alter vhold dc = $&cmcop

echo "differential loop, voltage injection"
ac dec 40 1e4 3e9
let tv = -(v(sp) - v(sn))/(v(gp) - v(gn))
let tvm = db(tv)
meas ac tv0 find tvm at=1e5
set plotv = $curplot

echo "differential loop, current injection"
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 0.5
alter @iinjn[acmag] = 0.5
alter @iinjn[acphase] = 180
ac dec 40 1e4 3e9
let iy = i(vinjp) - i(vinjn)
let ti = iy/(1 - iy)
let tl = ({$plotv}.tv*ti - 1)/({$plotv}.tv + ti + 2)
let mag = db(tl)
let ph = 180/pi*cph(tl)
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt mag ph
meas ac ugf when mag=0
meas ac phu find ph at=$&ugf
let ugf_mhz = ugf/1e6
let pm_diff_deg = 180 + phu
meas ac dcgain find mag at=1e4
echo "dc_loop_gain_db = $&dcgain"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_diff_deg = $&pm_diff_deg"

echo "common-mode loop, closed and with cmc held"
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @icmp[acmag] = 0.5
alter @icmn[acmag] = 0.5
ac dec 40 1e4 3e9
let zcl = (v(outp) + v(outn))/2
set plotc = $curplot
alter rhold = 1e-3
ac dec 40 1e4 3e9
let zol = (v(outp) + v(outn))/2
let tc = zol/{$plotc}.zcl - 1
let magc = db(tc)
meas ac tc0 find magc at=1e5
let phc = 180/pi*cph(tc)
meas ac ugfc when magc=0
meas ac phuc find phc at=$&ugfc
let pm_cm_deg = 180 + phuc
let ugfc_mhz = ugfc/1e6

echo "cm_ugf_mhz = $&ugfc_mhz"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
