OTA1 headroom of every stack over the output range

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

* straight chopper state; the crossed state is its mirror image
vch chs 0 0
vchb chbs 0 {vdd}
rch ch chs 200
rchb chb chbs 200

* OTA as a unity-gain inverting stage, 2 pF in and 2 pF back
vddo VDDO 0 {vdd}
xdut VDDO 0 sp sn outp outn vbp vbpc vbnc vbn vcmo p1 p1b p2 p2b cmc ch chb ota1
xcfp outn sp cap_cmim w=36.51u l=36.51u
xcfn outp sn cap_cmim w=36.51u l=36.51u
xcip sp ap cap_cmim w=36.51u l=36.51u
xcin sn an cap_cmim w=36.51u l=36.51u
xclp outp 0 cap_cmim w=12.91u l=12.91u
xcln outn 0 cap_cmim w=12.91u l=12.91u

* output at -0.3, 0 and +0.3 V differential, 500 ns each
vdp dp 0 pwl(0 0.6 501n 0.6 501.2n 0.45 1001n 0.45 1001.2n 0.6 1501n 0.6 1501.2n 0.75)
vdn dn 0 pwl(0 0.6 501n 0.6 501.2n 0.75 1001n 0.75 1001.2n 0.6 1501n 0.6 1501.2n 0.45)
rsp ap dp 1k
rsn an dn 1k

* reset of summing nodes and outputs
xr1 sp rs vcmi 0 sg13_lv_nmos w=2u l=0.13u
xr2 sn rs vcmi 0 sg13_lv_nmos w=2u l=0.13u
xr3 outp rs outn 0 sg13_lv_nmos w=2u l=0.13u
xr4 outp rsb outn VDDO sg13_lv_pmos w=2u l=0.13u

* Start cmc where the switched-capacitor CMFB settles, with the outputs at vcmo; 1 GOhm
* leaves it free within the run
ecm cmx 0 vol='(v(outp) + v(outn))/2 - v(vcmo) + v(xdut.vbu)'
rcmc cmc cmx 1e9

.options method=gear reltol=1e-4
.tran 1n 2u
.save v(outp) v(outn) i(vddo) @n.xbias.xmn1.nsg13_lv_nmos[ids]
.save @n.xdut.xmt.nsg13_lv_pmos[vds] @n.xdut.xmt.nsg13_lv_pmos[vdss] @n.xdut.xm1.nsg13_lv_pmos[vds] @n.xdut.xm1.nsg13_lv_pmos[vdss]
.save @n.xdut.xm2.nsg13_lv_pmos[vds] @n.xdut.xm2.nsg13_lv_pmos[vdss] @n.xdut.xmsp.nsg13_lv_nmos[vds] @n.xdut.xmsp.nsg13_lv_nmos[vdss]
.save @n.xdut.xmsn.nsg13_lv_nmos[vds] @n.xdut.xmsn.nsg13_lv_nmos[vdss] @n.xdut.xmcp.nsg13_lv_nmos[vds] @n.xdut.xmcp.nsg13_lv_nmos[vdss]
.save @n.xdut.xmcn.nsg13_lv_nmos[vds] @n.xdut.xmcn.nsg13_lv_nmos[vdss] @n.xdut.xmup.nsg13_lv_pmos[vds] @n.xdut.xmup.nsg13_lv_pmos[vdss]
.save @n.xdut.xmun.nsg13_lv_pmos[vds] @n.xdut.xmun.nsg13_lv_pmos[vdss] @n.xdut.xmkp.nsg13_lv_pmos[vds] @n.xdut.xmkp.nsg13_lv_pmos[vdss]
.save @n.xdut.xmkn.nsg13_lv_pmos[vds] @n.xdut.xmkn.nsg13_lv_pmos[vdss] @n.xdut.xmxn1.nsg13_lv_nmos[vds] @n.xdut.xmxn2.nsg13_lv_nmos[vds]
.save @n.xdut.xmxp1.nsg13_lv_pmos[vds] @n.xdut.xmxp2.nsg13_lv_pmos[vds] @n.xdut.xmxi1.nsg13_lv_nmos[vds] @n.xdut.xmxi2.nsg13_lv_nmos[vds]

.control
run

* sample each level at the end of its last PHI2
let levels = vector(3)
let levels[0] = 998e-9
let levels[1] = 1498e-9
let levels[2] = 1998e-9
meas tran iref find @n.xbias.xmn1.nsg13_lv_nmos[ids] at=1498n
meas tran iavg avg i(vddo) from=1435.5n to=1498n
let iref_ua = iref*1e6
let idd_ota1_ua = -iavg*1e6
echo "iref_ua = $&iref_ua"
echo "idd_ota1_ua = $&idd_ota1_ua"

* margin of each device, lowest over the three levels
let headroom_min_mv = 1000
let m = 1000
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmt.nsg13_lv_pmos[vds] at=$&tk
  meas tran vs find @n.xdut.xmt.nsg13_lv_pmos[vdss] at=$&tk
  let mk = (abs(vd) - abs(vs))*1000
  if mk < m
    let m = mk
  end
  let k = k + 1
end
let mt_vsat_mv = m
echo "mt_vsat_mv = $&m"
if m < headroom_min_mv
  let headroom_min_mv = m
end
let m = 1000
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xm1.nsg13_lv_pmos[vds] at=$&tk
  meas tran vs find @n.xdut.xm1.nsg13_lv_pmos[vdss] at=$&tk
  let mk = (abs(vd) - abs(vs))*1000
  if mk < m
    let m = mk
  end
  let k = k + 1
end
let m1_vsat_mv = m
echo "m1_vsat_mv = $&m"
if m < headroom_min_mv
  let headroom_min_mv = m
end
let m = 1000
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xm2.nsg13_lv_pmos[vds] at=$&tk
  meas tran vs find @n.xdut.xm2.nsg13_lv_pmos[vdss] at=$&tk
  let mk = (abs(vd) - abs(vs))*1000
  if mk < m
    let m = mk
  end
  let k = k + 1
end
let m2_vsat_mv = m
echo "m2_vsat_mv = $&m"
if m < headroom_min_mv
  let headroom_min_mv = m
end
let m = 1000
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmsp.nsg13_lv_nmos[vds] at=$&tk
  meas tran vs find @n.xdut.xmsp.nsg13_lv_nmos[vdss] at=$&tk
  let mk = (abs(vd) - abs(vs))*1000
  if mk < m
    let m = mk
  end
  let k = k + 1
end
let msp_vsat_mv = m
echo "msp_vsat_mv = $&m"
if m < headroom_min_mv
  let headroom_min_mv = m
end
let m = 1000
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmsn.nsg13_lv_nmos[vds] at=$&tk
  meas tran vs find @n.xdut.xmsn.nsg13_lv_nmos[vdss] at=$&tk
  let mk = (abs(vd) - abs(vs))*1000
  if mk < m
    let m = mk
  end
  let k = k + 1
end
let msn_vsat_mv = m
echo "msn_vsat_mv = $&m"
if m < headroom_min_mv
  let headroom_min_mv = m
end
let m = 1000
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmcp.nsg13_lv_nmos[vds] at=$&tk
  meas tran vs find @n.xdut.xmcp.nsg13_lv_nmos[vdss] at=$&tk
  let mk = (abs(vd) - abs(vs))*1000
  if mk < m
    let m = mk
  end
  let k = k + 1
end
let mcp_vsat_mv = m
echo "mcp_vsat_mv = $&m"
if m < headroom_min_mv
  let headroom_min_mv = m
end
let m = 1000
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmcn.nsg13_lv_nmos[vds] at=$&tk
  meas tran vs find @n.xdut.xmcn.nsg13_lv_nmos[vdss] at=$&tk
  let mk = (abs(vd) - abs(vs))*1000
  if mk < m
    let m = mk
  end
  let k = k + 1
end
let mcn_vsat_mv = m
echo "mcn_vsat_mv = $&m"
if m < headroom_min_mv
  let headroom_min_mv = m
end
let m = 1000
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmup.nsg13_lv_pmos[vds] at=$&tk
  meas tran vs find @n.xdut.xmup.nsg13_lv_pmos[vdss] at=$&tk
  let mk = (abs(vd) - abs(vs))*1000
  if mk < m
    let m = mk
  end
  let k = k + 1
end
let mup_vsat_mv = m
echo "mup_vsat_mv = $&m"
if m < headroom_min_mv
  let headroom_min_mv = m
end
let m = 1000
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmun.nsg13_lv_pmos[vds] at=$&tk
  meas tran vs find @n.xdut.xmun.nsg13_lv_pmos[vdss] at=$&tk
  let mk = (abs(vd) - abs(vs))*1000
  if mk < m
    let m = mk
  end
  let k = k + 1
end
let mun_vsat_mv = m
echo "mun_vsat_mv = $&m"
if m < headroom_min_mv
  let headroom_min_mv = m
end
let m = 1000
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmkp.nsg13_lv_pmos[vds] at=$&tk
  meas tran vs find @n.xdut.xmkp.nsg13_lv_pmos[vdss] at=$&tk
  let mk = (abs(vd) - abs(vs))*1000
  if mk < m
    let m = mk
  end
  let k = k + 1
end
let mkp_vsat_mv = m
echo "mkp_vsat_mv = $&m"
if m < headroom_min_mv
  let headroom_min_mv = m
end
let m = 1000
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmkn.nsg13_lv_pmos[vds] at=$&tk
  meas tran vs find @n.xdut.xmkn.nsg13_lv_pmos[vdss] at=$&tk
  let mk = (abs(vd) - abs(vs))*1000
  if mk < m
    let m = mk
  end
  let k = k + 1
end
let mkn_vsat_mv = m
echo "mkn_vsat_mv = $&m"
if m < headroom_min_mv
  let headroom_min_mv = m
end

* drop across each conducting chopper switch, largest over the three levels
let m = 0
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmxn1.nsg13_lv_nmos[vds] at=$&tk
  if abs(vd)*1000 > m
    let m = abs(vd)*1000
  end
  let k = k + 1
end
echo "mxn1_vds_mv = $&m"
let m = 0
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmxn2.nsg13_lv_nmos[vds] at=$&tk
  if abs(vd)*1000 > m
    let m = abs(vd)*1000
  end
  let k = k + 1
end
echo "mxn2_vds_mv = $&m"
let m = 0
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmxp1.nsg13_lv_pmos[vds] at=$&tk
  if abs(vd)*1000 > m
    let m = abs(vd)*1000
  end
  let k = k + 1
end
echo "mxp1_vds_mv = $&m"
let m = 0
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmxp2.nsg13_lv_pmos[vds] at=$&tk
  if abs(vd)*1000 > m
    let m = abs(vd)*1000
  end
  let k = k + 1
end
echo "mxp2_vds_mv = $&m"
let m = 0
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmxi1.nsg13_lv_nmos[vds] at=$&tk
  if abs(vd)*1000 > m
    let m = abs(vd)*1000
  end
  let k = k + 1
end
echo "mxi1_vds_mv = $&m"
let m = 0
let k = 0
while k < 3
  let tk = levels[k]
  meas tran vd find @n.xdut.xmxi2.nsg13_lv_nmos[vds] at=$&tk
  if abs(vd)*1000 > m
    let m = abs(vd)*1000
  end
  let k = k + 1
end
echo "mxi2_vds_mv = $&m"
echo "headroom_min_mv = $&headroom_min_mv"
.endc
.end
