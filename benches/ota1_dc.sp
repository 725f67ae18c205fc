OTA1 DC gain over the output range, in both chopper states

* bias from the bias cell, so each corner has its own currents
vdd VDD 0 {vdd}
xbias VDD 0 vbp vbpc vbnc vbn vcmo vcmi ready bias

* clocks at fclk, PHI1 first
.param per={1/fclk} tph={per/2-1n}
vp1 p1s 0 pulse({vdd} 0 {tph} 150p 150p {per-tph-300p} {per})
vp1b p1bs 0 pulse(0 {vdd} {tph} 150p 150p {per-tph-300p} {per})
vp2 p2s 0 pulse(0 {vdd} {per/2} 150p 150p {tph} {per})
vp2b p2bs 0 pulse({vdd} 0 {per/2} 150p 150p {tph} {per})
vrs rss 0 pwl(0 {vdd} 480n {vdd} 480.2n 0)
vrsb rsbs 0 pwl(0 0 480n 0 480.2n {vdd})
rp1 p1 p1s 200
rp1b p1b p1bs 200
rp2 p2 p2s 200
rp2b p2b p2bs 200
rrs rs rss 200
rrsb rsb rsbs 200

* chopper levels through 200 Ohm, straight for xa and crossed for xb
vchlo chlo 0 0
vchhi chhi 0 {vdd}
rcha cha chlo 200
rchba chba chhi 200
rchb chb chhi 200
rchbb chbb chlo 200

* output staircase from -0.3 V to +0.3 V differential
vdp dp 0 pwl(0 0.6 501n 0.6 501.2n 0.45 751n 0.45 751.2n 0.5 1001n 0.5 1001.2n 0.55 1251n 0.55 1251.2n 0.6 1501n 0.6 1501.2n 0.65 1751n 0.65 1751.2n 0.7 2001n 0.7 2001.2n 0.75)
vdn dn 0 pwl(0 0.6 501n 0.6 501.2n 0.75 751n 0.75 751.2n 0.7 1001n 0.7 1001.2n 0.65 1251n 0.65 1251.2n 0.6 1501n 0.6 1501.2n 0.55 1751n 0.55 1751.2n 0.5 2001n 0.5 2001.2n 0.45)

* OTA as a unity-gain inverting stage, 2 pF in and 2 pF back, once per chopper state
.subckt stage VDDO sp sn outp outn dp dn vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b rs rsb ch chb
xdut VDDO 0 sp sn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc ch chb ota1
xcfp outn sp cap_cmim w=36.51u l=36.51u
xcfn outp sn cap_cmim w=36.51u l=36.51u
xcip sp ap cap_cmim w=36.51u l=36.51u
xcin sn an cap_cmim w=36.51u l=36.51u
xclp outp 0 cap_cmim w=12.91u l=12.91u
xcln outn 0 cap_cmim w=12.91u l=12.91u
rsp ap dp 1k
rsn an dn 1k
* reset of summing nodes and outputs
xr1 sp rs vcmi 0 sg13_lv_nmos w=2u l=0.13u
xr2 sn rs vcmi 0 sg13_lv_nmos w=2u l=0.13u
xr3 outp rs outn 0 sg13_lv_nmos w=2u l=0.13u
xr4 outp rsb outn VDDO sg13_lv_pmos w=2u l=0.13u
.ends stage

vddo VDDO 0 {vdd}
xa VDDO spa sna outpa outna dp dn vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b rs rsb cha chba stage
xb VDDO spb snb outpb outnb dp dn vbp vbpc vbnc vbn vcmo vcmi p1 p1b p2 p2b rs rsb chb chbb stage

* Start cmc where the switched-capacitor CMFB settles, with the outputs at vcmo. 1 GOhm leaves
* it free within the run (an inductor here stalls the first time step), and without this DC
* path the operating point at ss_cold falls back to a transient.
ecma cmxa 0 vol='(v(outpa) + v(outna))/2 - v(vcmo) + v(xa.xdut.vbu)'
ecmb cmxb 0 vol='(v(outpb) + v(outnb))/2 - v(vcmo) + v(xb.xdut.vbu)'
rcmca xa.cmc cmxa 1e9
rcmcb xb.cmc cmxb 1e9

.options method=gear reltol=1e-4
.tran 1n 2.25u
.save v(outpa) v(outna) v(spa) v(sna) v(outpb) v(outnb) v(spb) v(snb) v(VDDO) v(xa.xdut.tail) v(xb.xdut.tail) i(vddo)

.control
run

* take the worse of the two chopper states
let vsup = v(VDDO)
let gain_min_db = 1000
let tail_vds_v = 10
let st = 0
while st < 2
  if st = 0
    let vod = v(outpa) - v(outna)
    let vsd = v(spa) - v(sna)
    let vtail = v(xa.xdut.tail)
  else
    let vod = v(outpb) - v(outnb)
    let vsd = v(spb) - v(snb)
    let vtail = v(xb.xdut.tail)
  end
  echo "chopper state $&st: sampling each level at the end of PHI2"
  meas tran vo0 find vod at=748n
  meas tran vs0 find vsd at=748n
  meas tran vo1 find vod at=998n
  meas tran vs1 find vsd at=998n
  meas tran vo2 find vod at=1248n
  meas tran vs2 find vsd at=1248n
  meas tran vo3 find vod at=1498n
  meas tran vs3 find vsd at=1498n
  meas tran vo4 find vod at=1748n
  meas tran vs4 find vsd at=1748n
  meas tran vo5 find vod at=1998n
  meas tran vs5 find vsd at=1998n
  meas tran vo6 find vod at=2248n
  meas tran vs6 find vsd at=2248n
  let g0 = abs((vo1 - vo0)/(vs1 - vs0))
  let g1 = abs((vo2 - vo1)/(vs2 - vs1))
  let g2 = abs((vo3 - vo2)/(vs3 - vs2))
  let g3 = abs((vo4 - vo3)/(vs4 - vs3))
  let g4 = abs((vo5 - vo4)/(vs5 - vs4))
  let g5 = abs((vo6 - vo5)/(vs6 - vs5))
  let gmin = g0
  if g1 < gmin
    let gmin = g1
  end
  if g2 < gmin
    let gmin = g2
  end
  if g3 < gmin
    let gmin = g3
  end
  if g4 < gmin
    let gmin = g4
  end
  if g5 < gmin
    let gmin = g5
  end
  let gdb = 20*log10(gmin)
  meas tran vt find vtail at=1498.0n
  meas tran vs find vsup at=1498.0n
  let tvds = vs - vt
  echo "chopper state $&st: gain $&gdb dB, tail $&tvds V"
  if gdb < gain_min_db
    let gain_min_db = gdb
  end
  if tvds < tail_vds_v
    let tail_vds_v = tvds
  end
  let st = st + 1
end

* supply current of one OTA, both stages on one source
meas tran iavg avg i(vddo) from=1435.5n to=1498.0n
let idd_ua = -iavg*1e6/2
echo "gain_min_db = $&gain_min_db"
echo "tail_vds_v = $&tail_vds_v"
echo "idd_ua = $&idd_ua"
.endc
.end
