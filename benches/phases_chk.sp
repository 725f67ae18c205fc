Clock phase generator check

* Add rshunt because plate nodes float at DC with every switch open, and the operating point fails without it.
.options method=gear reltol=1e-4 rshunt=1e12

* Ramp every supply and level up from 0 V in 20 ns, so the operating point
* is the all-zero state and every latch starts from a defined power-up.
* VDDP feeds the phases cell alone, for its current.
vdd VDD 0 pwl(0 0 20n {vdd})
vddp VDDP 0 pwl(0 0 20n {vdd})
vrefp VREFP 0 pwl(0 0 20n {vcm+vref/2})
vrefn VREFN 0 pwl(0 0 20n {vcm-vref/2})
vcmi vcmi 0 pwl(0 0 20n 0.2)
vmid mid 0 pwl(0 0 20n {vcm})
vpar_vdd nvdd 0 {vdd}
vpar_f nf 0 {fclk}

* drive the two-phase clock, 2 ns apart at half supply, 150 ps edges
vphi1 phi1s 0 pulse(0 {vdd} 0 150p 150p {0.5/fclk - 2n - 150p} {1/fclk})
vphi2 phi2s 0 pulse(0 {vdd} {0.5/fclk} 150p 150p {0.5/fclk - 2n - 150p} {1/fclk})
rphi1 phi1s PHI1 100
rphi2 phi2s PHI2 100

* drive the decision 10110010 from cycle 1, 1 ns after PHI1 rises
vv vs 0 pwl(0 0
+ {1/fclk + 1n} 0 {1/fclk + 1n + 200p} {vdd}
+ {2/fclk + 1n} {vdd} {2/fclk + 1n + 200p} 0
+ {3/fclk + 1n} 0 {3/fclk + 1n + 200p} {vdd}
+ {5/fclk + 1n} {vdd} {5/fclk + 1n + 200p} 0
+ {7/fclk + 1n} 0 {7/fclk + 1n + 200p} {vdd}
+ {8/fclk + 1n} {vdd} {8/fclk + 1n + 200p} 0)
rv vs v 100

* drive cal 00110100, rsi 11000001 and frci 01000100, 0.5 ns after PHI2 falls
vcal cals 0 pwl(0 0
+ {3/fclk - 1.5n} 0 {3/fclk - 1.5n + 200p} {vdd}
+ {5/fclk - 1.5n} {vdd} {5/fclk - 1.5n + 200p} 0
+ {6/fclk - 1.5n} 0 {6/fclk - 1.5n + 200p} {vdd}
+ {7/fclk - 1.5n} {vdd} {7/fclk - 1.5n + 200p} 0)
vrs rss 0 pwl(0 0
+ {1/fclk - 1.5n} 0 {1/fclk - 1.5n + 200p} {vdd}
+ {3/fclk - 1.5n} {vdd} {3/fclk - 1.5n + 200p} 0
+ {8/fclk - 1.5n} 0 {8/fclk - 1.5n + 200p} {vdd})
vfr frs 0 pwl(0 0
+ {2/fclk - 1.5n} 0 {2/fclk - 1.5n + 200p} {vdd}
+ {3/fclk - 1.5n} {vdd} {3/fclk - 1.5n + 200p} 0
+ {6/fclk - 1.5n} 0 {6/fclk - 1.5n + 200p} {vdd}
+ {7/fclk - 1.5n} {vdd} {7/fclk - 1.5n + 200p} 0)
rcal cals cali 100
rrs rss rsi 100
rfr frs frci 100

* drive the chopper bit 01100110, 0.5 ns after PHI2 falls
vch chs 0 pwl(0 0
+ {2/fclk - 1.5n} 0 {2/fclk - 1.5n + 200p} {vdd}
+ {4/fclk - 1.5n} {vdd} {4/fclk - 1.5n + 200p} 0
+ {6/fclk - 1.5n} 0 {6/fclk - 1.5n + 200p} {vdd}
+ {8/fclk - 1.5n} {vdd} {8/fclk - 1.5n + 200p} 0)
rch chs chi 100

xph VDDP 0 PHI1 PHI2 v rsi cali frci p1 p1b p1d p1db p1i p1ib p1c p1cb p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb frc cclk chi ch chb phases

* load ch and chb with 150 fF of chopper gates each, NMOS at vcmi and PMOS at 0.9 V
vchp chp 0 pwl(0 0 20n 0.9)
xlnch vcmi ch vcmi 0 sg13_lv_nmos w=48u l=0.13u
xlpch chp ch chp VDDP sg13_lv_pmos w=60u l=0.13u
xlnchb vcmi chb vcmi 0 sg13_lv_nmos w=48u l=0.13u
xlpchb chp chb chp VDDP sg13_lv_pmos w=60u l=0.13u

* load with both switch cells and their capacitors
xs1 VDD 0 mid mid VREFP VREFN vcmi vcm cip cin cop con vcmi vcmi mid mid
+ p1 p1b p1i p1ib p1c p1cb p2 p2b dp dpb dn dnb rs rsb sw1
xcs1a cip cop cap_cmim w=12.9u l=12.9u
xcs1b cin con cap_cmim w=12.9u l=12.9u
xs2 VDD 0 mid mid VREFP VREFN vcmi mid vcm aip ain aop aon bip bin bop bon vcmi vcmi mid mid
+ p1 p1b p1d p1db p2 p2b p2d p2db dp dpb dn dnb rs rsb sw2
xcs2a aip aop cap_cmim w=11.5u l=11.5u
xcs2b ain aon cap_cmim w=11.5u l=11.5u
xcs2c bip bop cap_cmim w=6.2u l=6.2u
xcs2d bin bon cap_cmim w=6.2u l=6.2u

* load with the comparator, and 10 fF for each OTA's CMFB clock
xcmp VDD 0 mid mid p1 frc vout voutb cmp
cl1 p1 0 10f
cl2 p1b 0 10f
cl3 p2 0 10f
cl4 p2b 0 10f
ccclk cclk 0 5f

.save v(vcm) v(mid) v(p1) v(p1d) v(p1i) v(p1ib) v(p1c) v(p2) v(p2d) v(dp) v(dpb) v(dn) v(rs) v(rsb) v(frc)
+ v(chi) v(ch) v(chb) i(vddp) v(nvdd) v(nf)

.control
set num_threads=1
tran 100p 570n
echo "phases_chk: transient done"
let vsup = v(nvdd)[0]
let half = vsup / 2
let period = 1 / v(nf)[0]
compose vpat values 1 0 1 1 0 0 1 0
compose calpat values 0 0 1 1 0 1 0 0
compose rspat values 1 1 0 0 0 0 0 1
compose frpat values 0 1 0 0 0 1 0 0

* measure phase gaps and the delayed-phase lag, cycles 1 to 8
let gap_min = 1
let lag_min = 1
let lag_max = 0
let failed = 0
let k = 1
while k < 9
  let t0 = k * period
  let th = t0 + period / 2
  let tf1 = -1
  let tr2 = -1
  let tr2d = -1
  let tf1d = -1
  let tf2d = -1
  let tr1 = -1
  let tr1d = -1
  meas tran tf1 when v(p1)=$&half fall=1 td=$&t0
  meas tran tf1d when v(p1d)=$&half fall=1 td=$&t0
  meas tran tr2 when v(p2)=$&half rise=1 td=$&t0
  meas tran tr2d when v(p2d)=$&half rise=1 td=$&t0
  meas tran tf2d when v(p2d)=$&half fall=1 td=$&th
  meas tran tr1 when v(p1)=$&half rise=1 td=$&th
  meas tran tr1d when v(p1d)=$&half rise=1 td=$&th
  if tf1 < 0 | tf1d < 0 | tr2 < 0 | tr2d < 0 | tf2d < 0 | tr1 < 0 | tr1d < 0
    let failed = failed + 1
  end
  let gaps = vector(4)
  let gaps[0] = tr2 - tf1d
  let gaps[1] = tr2d - tf1d
  let gaps[2] = tr1 - tf2d
  let gaps[3] = tr1d - tf2d
  if vecmin(gaps) < gap_min
    let gap_min = vecmin(gaps)
  end

  * the gated plate switches, each in the cycles where it toggles
  let calnow = calpat[k - 1]
  if calnow = 0
    let tf1i = -1
    meas tran tf1i when v(p1i)=$&half fall=1 td=$&t0
    let gap = tr2 - tf1i
    if tf1i < 0
      let failed = failed + 1
    end
  else
    let tf1c = -1
    meas tran tf1c when v(p1c)=$&half fall=1 td=$&t0
    let gap = tr2 - tf1c
    if tf1c < 0
      let failed = failed + 1
    end
  end
  if gap < gap_min
    let gap_min = gap
  end
  * the DAC plate switch, except in reset where both stay off
  let vnow = vpat[k - 1]
  let rsnow = rspat[k - 1]
  if rsnow = 0
    let tfd = -1
    if vnow = 1
      meas tran tfd when v(dp)=$&half fall=1 td=$&th
    else
      meas tran tfd when v(dn)=$&half fall=1 td=$&th
    end
    if tfd < 0
      let failed = failed + 1
    end
    let gap = tr1 - tfd
    if gap < gap_min
      let gap_min = gap
    end
  end

  let lag = tf1d - tf1
  if lag < lag_min
    let lag_min = lag
  end
  if lag > lag_max
    let lag_max = lag
  end
  let k = k + 1
end

* count gating errors mid-phase
let errors = failed
let k = 1
while k < 9
  let t1 = k * period + period / 4
  let t2 = k * period + 3 * period / 4
  meas tran sdp find v(dp) at=$&t2
  meas tran sdn find v(dn) at=$&t2
  meas tran sp1i find v(p1i) at=$&t1
  meas tran sp1c find v(p1c) at=$&t1
  meas tran srs find v(rs) at=$&t1
  meas tran sfrc find v(frc) at=$&t1
  let want = vector(6)
  let want[0] = vpat[k - 1] * (1 - rspat[k - 1])
  let want[1] = (1 - vpat[k - 1]) * (1 - rspat[k - 1])
  let want[2] = 1 - calpat[k - 1]
  let want[3] = calpat[k - 1]
  let want[4] = rspat[k - 1]
  let want[5] = frpat[k - 1] + rspat[k - 1] - frpat[k - 1] * rspat[k - 1]
  let got = vector(6)
  let got[0] = sdp
  let got[1] = sdn
  let got[2] = sp1i
  let got[3] = sp1c
  let got[4] = srs
  let got[5] = sfrc
  let j = 0
  while j < 6
    if abs(got[j] / vsup - want[j]) > 0.1
      let errors = errors + 1
      let gotj = got[j]
      let wantj = want[j]
      echo "cycle $&k: output $&j is $&gotj V, expected level $&wantj"
    end
    let j = j + 1
  end
  let k = k + 1
end

* find the slowest and fastest 10 to 90 percent edges of the switch drivers
let lo = 0.1 * vsup
let hi = 0.9 * vsup
let edge_worst = 0
let edge_best = 1
let tfrom = period - 3e-9
foreach sig p1 p1d p1i p1ib p2 p2d dp dpb rs rsb
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when v($sig)=$&lo rise=1 td=$&tfrom
  meas tran tb when v($sig)=$&hi rise=1 td=$&tfrom
  meas tran tc when v($sig)=$&hi fall=1 td=$&tfrom
  meas tran td when v($sig)=$&lo fall=1 td=$&tfrom
  if ta < 0 | tb < 0 | tc < 0 | td < 0
    let errors = errors + 1
    echo "no full edge on $sig"
  end
  let trise = tb - ta
  let tfall = td - tc
  echo "$sig: rise $&trise s, fall $&tfall s"
  if trise > edge_worst
    let edge_worst = trise
  end
  if tfall > edge_worst
    let edge_worst = tfall
  end
  if trise < edge_best
    let edge_best = trise
  end
  if tfall < edge_best
    let edge_best = tfall
  end
end

* check ch and chb against the chopper bit, cycles 1 to 8
compose chpat values 0 1 1 0 0 1 1 0
let chop_errors = 0
let k = 1
while k < 9
  let t1 = k * period + period / 4
  let t2 = k * period + 3 * period / 4
  meas tran sch1 find v(ch) at=$&t1
  meas tran sch2 find v(ch) at=$&t2
  meas tran schb1 find v(chb) at=$&t1
  meas tran schb2 find v(chb) at=$&t2
  let want = chpat[k - 1]
  if abs(sch1 / vsup - want) > 0.1 | abs(sch2 / vsup - want) > 0.1
    let chop_errors = chop_errors + 1
    echo "cycle $&k: ch is $&sch1 V and $&sch2 V, expected level $&want"
  end
  if abs(schb1 / vsup - 1 + want) > 0.1 | abs(schb2 / vsup - 1 + want) > 0.1
    let chop_errors = chop_errors + 1
    echo "cycle $&k: chb is $&schb1 V and $&schb2 V, expected level of ch inverted"
  end
  let k = k + 1
end

* time each chopper edge from chi, which changes before cycles 2, 4, 6 and 8
let chop_delay = 0
let chop_skew = 0
let chop_edge = 0
let chop_cross = 0
let missing = 0
let k = 2
while k < 9
  let tfrom = k * period - 3e-9
  let cchi = -1
  let cch = -1
  let cchb = -1
  let cx = -1
  let ca = -1
  let cb = -1
  let cc = -1
  let cd = -1
  if chpat[k - 1] = 1
    meas tran cchi when v(chi)=$&half rise=1 td=$&tfrom
    meas tran cch when v(ch)=$&half rise=1 td=$&tfrom
    meas tran cchb when v(chb)=$&half fall=1 td=$&tfrom
    meas tran ca when v(ch)=$&lo rise=1 td=$&tfrom
    meas tran cb when v(ch)=$&hi rise=1 td=$&tfrom
    meas tran cc when v(chb)=$&hi fall=1 td=$&tfrom
    meas tran cd when v(chb)=$&lo fall=1 td=$&tfrom
  else
    meas tran cchi when v(chi)=$&half fall=1 td=$&tfrom
    meas tran cch when v(ch)=$&half fall=1 td=$&tfrom
    meas tran cchb when v(chb)=$&half rise=1 td=$&tfrom
    meas tran ca when v(chb)=$&lo rise=1 td=$&tfrom
    meas tran cb when v(chb)=$&hi rise=1 td=$&tfrom
    meas tran cc when v(ch)=$&hi fall=1 td=$&tfrom
    meas tran cd when v(ch)=$&lo fall=1 td=$&tfrom
  end
  meas tran cx when v(ch)=v(chb) cross=1 td=$&tfrom
  if cchi < 0 | cch < 0 | cchb < 0 | cx < 0 | ca < 0 | cb < 0 | cc < 0 | cd < 0
    let chop_errors = chop_errors + 1
    let missing = missing + 1
    echo "no full chopper edge before cycle $&k"
  else
    meas tran vx find v(ch) at=$&cx
    let delays = vector(2)
    let delays[0] = cch - cchi
    let delays[1] = cchb - cchi
    let skew = abs(cch - cchb)
    let cross = abs(vx - half)
    let edges = vector(2)
    let edges[0] = cb - ca
    let edges[1] = cd - cc
    let dch = delays[0]
    let dchb = delays[1]
    let ech = edges[0]
    let echb = edges[1]
    echo "chopper edge before cycle $&k: ch $&dch s, chb $&dchb s after chi, edges $&ech s and $&echb s, crossing at $&vx V"
    if vecmax(delays) > 1e-9 | vecmin(delays) < 0 | skew > 0.1e-9 | vecmax(edges) > 0.5e-9 | cross > 0.1 * vsup
      let chop_errors = chop_errors + 1
      echo "chopper edge before cycle $&k is out of bounds"
    end
    if vecmax(delays) > chop_delay
      let chop_delay = vecmax(delays)
    end
    if skew > chop_skew
      let chop_skew = skew
    end
    if vecmax(edges) > chop_edge
      let chop_edge = vecmax(edges)
    end
    if cross > chop_cross
      let chop_cross = cross
    end
  end
  let k = k + 2
end

* Print the edge figures only when every edge was found, because a missing
* edge would leave them at a harmless-looking zero.
if missing = 0
  let chop_delay_ns = chop_delay * 1e9
  let chop_skew_ns = chop_skew * 1e9
  let chop_edge_ps = chop_edge * 1e12
  let chop_cross_mv = chop_cross * 1e3
  echo "chop_delay_ns = $&chop_delay_ns"
  echo "chop_skew_ns = $&chop_skew_ns"
  echo "chop_edge_ps = $&chop_edge_ps"
  echo "chop_cross_mv = $&chop_cross_mv"
else
  echo "chopper edge figures left out, $&missing edges not found"
end
echo "chop_errors = $&chop_errors"

* average the phases cell supply current, cycles 1 to 8
let tstart = period
let tstop = 9 * period
meas tran iphase avg i(vddp) from=$&tstart to=$&tstop
let iavg_ua = -iphase * 1e6
* check the calibration level at the end of PHI1 in calibration cycles
let vcm_err = 0
let k = 1
while k < 9
  if calpat[k - 1] = 1
    let tsample = k * period + period / 2 - 2.5e-9
    meas tran svcm find v(vcm) at=$&tsample
    meas tran smid find v(mid) at=$&tsample
    let err = abs(svcm - smid)
    if err > vcm_err
      let vcm_err = err
    end
  end
  let k = k + 1
end
let vcm_err_mv = vcm_err * 1e3
echo "vcm_err_mv = $&vcm_err_mv"
let nonoverlap_ns = gap_min * 1e9
let delay_p1d_ns = lag_max * 1e9
let delay_p1d_min_ns = lag_min * 1e9
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "delay_p1d_ns = $&delay_p1d_ns"
echo "delay_p1d_min_ns = $&delay_p1d_min_ns"
let edge_max_ps = edge_worst * 1e12
let edge_min_ps = edge_best * 1e12
echo "edge_max_ps = $&edge_max_ps"
echo "edge_min_ps = $&edge_min_ps"
echo "errors = $&errors"
echo "iavg_ua = $&iavg_ua"
.endc

.end
