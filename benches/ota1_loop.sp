OTA1 loop gain in the first integrator, in both chopper states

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

* chopper levels through 200 Ohm, straight first
vch chs 0 dc 0
vchb chbs 0 dc {vdd}
rch ch chs 200
rchb chb chbs 200

* integrator in its integration phase
vddo VDDO 0 {vdd}
xdut VDDO 0 gp gn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc ch chb ota1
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
rhold cmc cmh 1e12
vhold cmh 0 dc 0

.options method=gear reltol=1e-4
.save v(outp) v(outn) v(sp) v(sn) v(gp) v(gn) v(cmc) v(vbp) v(VDDO) v(xdut.tail) i(vinjp) i(vinjn) v(ch) v(chb)

.control

* run both chopper states and keep the worse figures
let pm_diff_deg = 1000
let pm_cm_deg = 1000
let ugf_mhz = 1e6
let cm_ugf_mhz = 1e6
let dc_loop_gain_db = 1000
let tail_vds_v = 10
let vddv = 0
let st = 0
while st < 2
  if st = 1
    alter vch dc = $&vddv
    alter vchb dc = 0
    alter vshift dc = 0
    alter vhold dc = 0
    alter rhold = 1e12
    alter @icmp[acmag] = 0
    alter @icmn[acmag] = 0
    alter @vinjp[acmag] = 0.5
    alter @vinjn[acmag] = 0.5
  end
  tran 1n 1.25u
  echo "chopper state $&st: settling the operating point in a transient"
  let vocm = (v(outp) + v(outn))/2
  meas tran cmcend avg v(cmc) from=1.1875u to=1.25u
  meas tran vtail find v(xdut.tail) at=1.24u
  meas tran vsup find v(VDDO) at=1.24u
  meas tran ocm avg vocm from=1.1875u to=1.25u
  let tvds = vsup - vtail
  let vddv = vsup
  if tvds < tail_vds_v
    let tail_vds_v = tvds
  end
  echo "chopper state $&st: tail $&tvds V"
  let shift = cmcend - ocm
  alter vshift dc = $&shift
  op
  let cmcop = v(cmc)
  echo "chopper state $&st: ch $&v(ch) V, chb $&v(chb) V"
  alter vhold dc = $&cmcop

  echo "differential loop, voltage and current injection"
  ac dec 40 1e4 3e9
  let tv = -(v(sp) - v(sn))/(v(gp) - v(gn))
  set plotv = $curplot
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
  if st = 0
    set wr_singlescale
    set wr_vecnames
    wrdata loop_gain.txt mag ph
  end
  meas ac ugf when mag=0
  meas ac phu find ph at=$&ugf
  meas ac dcgain find mag at=1e4
  let pmd = 180 + phu
  echo "chopper state $&st: pm $&pmd deg, ugf $&ugf Hz, dc loop gain $&dcgain dB"
  if pmd < pm_diff_deg
    let pm_diff_deg = pmd
  end
  if ugf/1e6 < ugf_mhz
    let ugf_mhz = ugf/1e6
  end
  if dcgain < dc_loop_gain_db
    let dc_loop_gain_db = dcgain
  end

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
  let phc = 180/pi*cph(tc)
  meas ac ugfc when magc=0
  meas ac phuc find phc at=$&ugfc
  let pmc = 180 + phuc
  echo "chopper state $&st: cm pm $&pmc deg, cm ugf $&ugfc Hz"
  if pmc < pm_cm_deg
    let pm_cm_deg = pmc
  end
  if ugfc/1e6 < cm_ugf_mhz
    let cm_ugf_mhz = ugfc/1e6
  end
  let st = st + 1
end
echo "tail_vds_v = $&tail_vds_v"
echo "dc_loop_gain_db = $&dc_loop_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_diff_deg = $&pm_diff_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "pm_cm_deg = $&pm_cm_deg"
.endc
.end
