Sampling switch resistance against level

* Add rshunt because plate nodes float at DC with every switch open, and the operating point fails without it.
.options method=gear reltol=1e-4 rshunt=1e12

* drive supplies and references
vdd VDD 0 {vdd}
vss VSS 0 0
vrefp VREFP 0 {vcm+vref/2}
vrefn VREFN 0 {vcm-vref/2}
vcmi vcmi 0 0.2
von on 0 {vdd}
voff off 0 0

* probe with the level on one side and 1 uA into the other
vlev lev 0 0.6
ipin VSS cip 1u
iout VSS outn1 1u
ia VSS aip 1u

* turn on the sw1 input and reset switches
xs1 VDD VSS lev lev VREFP VREFN vcmi vcm1 cip cin cop con sump sumn lev outn1
+ on off on off off on off on off on off on on off sw1

* turn on the sw2 Cs2a sampling and reset switches
xs2 VDD VSS lev lev VREFP VREFN vcmi lev lev aip ain aop aon bip bin bop bon sump2 sumn2 lev outn2
+ on off on off off on off on off on off on on off sw2

* turn on the sw1 DAC switches for v = 1
idp VSS cip4 1u
idn VSS cin4 1u
xs4 VDD VSS lev lev VREFP VREFN vcmi vcm4 cip4 cin4 cop4 con4 vcmi vcmi lev lev
+ off on off on off on off on on off off on off on sw1

* step a 1 kOhm source into Cs1 (two 125 fF units a side) with the plate side on vcmi
vstep src 0 pwl(0 0.29
+ 10n 0.29 10.01n 0.31 20n 0.31 20.01n 0.39 30n 0.39 30.01n 0.41
+ 40n 0.41 40.01n 0.49 50n 0.49 50.01n 0.51 60n 0.51 60.01n 0.59 70n 0.59 70.01n 0.61
+ 80n 0.61 80.01n 0.69 90n 0.69 90.01n 0.71 100n 0.71 100.01n 0.79 110n 0.79 110.01n 0.81
+ 120n 0.81 120.01n 0.89 130n 0.89 130.01n 0.91)
rsrcp src inp3 1k
rsrcn src inn3 1k
xs3 VDD VSS inp3 inn3 VREFP VREFN vcmi vcm3 cip3 cin3 cop3 con3 sum3p sum3n out3p out3n
+ on off on off off on off on off on off on off on sw1
xcs1a cip3 cop3 cap_cmim w=9.08u l=9.08u
xcs1b cip3 cop3 cap_cmim w=9.08u l=9.08u
xcs1c cin3 con3 cap_cmim w=9.08u l=9.08u
xcs1d cin3 con3 cap_cmim w=9.08u l=9.08u

* ota1 chopper switches at the levels where they sit: MXI1 at vcmi, MXN1 at the
* folding node, MXP1 at the drain of the CMFB source; 1 uA into the other side
vlci lci 0 0.2
vlcn lcn 0 0.2
vlcp lcp 0 {vdd-0.2}
ici VSS ci 1u
icn VSS cn 1u
icp VSS cp 1u
xmxi1 ci on lci VSS sg13_lv_nmos w=4u l=0.13u ng=1
xmxn1 cn on lcn VSS sg13_lv_nmos w=16u l=0.13u ng=4
xmxp1 cp off lcp VDD sg13_lv_pmos w=16u l=0.13u ng=4

.save v(ci) v(cn) v(cp) v(lci) v(lcn) v(lcp) v(cip4) v(cin4) v(VREFP) v(VREFN) v(lev) v(cip) v(outn1) v(aip) v(cip3) v(inp3) v(src)

.control
set num_threads=1

* sweep the level
dc vlev 0.3 0.9 0.005
let rin = (v(cip) - v(lev)) / 1e-6
let rrst = (v(outn1) - v(lev)) / 1e-6
let rs2a = (v(aip) - v(lev)) / 1e-6
let r_in_max_kohm = vecmax(rin) / 1e3
let r_rst_max_kohm = vecmax(rrst) / 1e3
let r_s2a_max_kohm = vecmax(rs2a) / 1e3
meas dc rmid find rin at=0.6
let r_in_mid_kohm = rmid / 1e3
let r_dacp_kohm = (v(cip4)[0] - v(VREFP)[0]) / 1e-6 / 1e3
let r_dacn_kohm = (v(cin4)[0] - v(VREFN)[0]) / 1e-6 / 1e3
echo "r_in_max_kohm = $&r_in_max_kohm"
echo "r_in_mid_kohm = $&r_in_mid_kohm"
echo "r_rst_max_kohm = $&r_rst_max_kohm"
echo "r_s2a_max_kohm = $&r_s2a_max_kohm"
echo "r_dacp_kohm = $&r_dacp_kohm"
echo "r_dacn_kohm = $&r_dacn_kohm"
let r_chop_in_kohm = (v(ci)[0] - v(lci)[0]) / 1e-6 / 1e3
let r_chop_n_kohm = (v(cn)[0] - v(lcn)[0]) / 1e-6 / 1e3
let r_chop_p_kohm = (v(cp)[0] - v(lcp)[0]) / 1e-6 / 1e3
echo "r_chop_in_kohm = $&r_chop_in_kohm"
echo "r_chop_n_kohm = $&r_chop_n_kohm"
echo "r_chop_p_kohm = $&r_chop_p_kohm"

* time 63 percent of a 20 mV step at seven levels
echo "sw_res: level sweep done"
tran 5p 140n
let tau_worst = 0
let level = 0.3
let k = 0
while k < 7
  let tstep = 10e-9 + k * 20e-9
  let target = level - 0.01 + 0.632 * 0.02
  let t63 = -1
  meas tran t63 when v(cip3)=$&target rise=1 td=$&tstep
  if t63 < 0
    echo "sw_res: no crossing at level $&level"
    let tau_worst = 1e-6
  end
  let tau = t63 - tstep
  echo "level $&level V: tau $&tau s"
  if tau > tau_worst
    let tau_worst = tau
  end
  let level = level + 0.1
  let k = k + 1
end
let tau_in_ns = tau_worst * 1e9
echo "tau_in_ns = $&tau_in_ns"
.endc

.end
