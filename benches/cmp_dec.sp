Comparator decisions at small inputs

* Add rshunt to keep the operating point solvable, as in the switch benches.
.options method=gear reltol=1e-4 rshunt=1e12

* drive supplies, the comparator on its own for its current
vdd VDD 0 {vdd}
vddc VDDC 0 {vdd}
vpar_vdd nvdd 0 {vdd}
vpar_f nf 0 {fclk}

* clock like p1, 150 ps edges through 100 Ohm
vclk clks 0 pulse(0 {vdd} {1/fclk} 150p 150p {0.5/fclk - 2n - 150p} {1/fclk})
rclk clks clk 100

* drive inputs around vcmo like OTA2's outputs (1 kOhm, 100 fF), changed mid-PHI2
* differential mV by cycle: +0.5 -0.5 +1 -1 +300 -0.5 -300 +0.5 -1 (forced) -1 +1 -0.5
vinp inps 0 pwl(0 {vdd/2 + 0.00025}
+ {2/fclk - 0.25/fclk} {vdd/2 + 0.00025} {2/fclk - 0.25/fclk + 1n} {vdd/2 - 0.00025}
+ {3/fclk - 0.25/fclk} {vdd/2 - 0.00025} {3/fclk - 0.25/fclk + 1n} {vdd/2 + 0.0005}
+ {4/fclk - 0.25/fclk} {vdd/2 + 0.0005} {4/fclk - 0.25/fclk + 1n} {vdd/2 - 0.0005}
+ {5/fclk - 0.25/fclk} {vdd/2 - 0.0005} {5/fclk - 0.25/fclk + 1n} {vdd/2 + 0.15}
+ {6/fclk - 0.25/fclk} {vdd/2 + 0.15} {6/fclk - 0.25/fclk + 1n} {vdd/2 - 0.00025}
+ {7/fclk - 0.25/fclk} {vdd/2 - 0.00025} {7/fclk - 0.25/fclk + 1n} {vdd/2 - 0.15}
+ {8/fclk - 0.25/fclk} {vdd/2 - 0.15} {8/fclk - 0.25/fclk + 1n} {vdd/2 + 0.00025}
+ {9/fclk - 0.25/fclk} {vdd/2 + 0.00025} {9/fclk - 0.25/fclk + 1n} {vdd/2 - 0.0005}
+ {10/fclk - 0.25/fclk} {vdd/2 - 0.0005} {10/fclk - 0.25/fclk + 1n} {vdd/2 - 0.0005}
+ {11/fclk - 0.25/fclk} {vdd/2 - 0.0005} {11/fclk - 0.25/fclk + 1n} {vdd/2 + 0.0005}
+ {12/fclk - 0.25/fclk} {vdd/2 + 0.0005} {12/fclk - 0.25/fclk + 1n} {vdd/2 - 0.00025})
vinn inns 0 pwl(0 {vdd/2 - 0.00025}
+ {2/fclk - 0.25/fclk} {vdd/2 - 0.00025} {2/fclk - 0.25/fclk + 1n} {vdd/2 + 0.00025}
+ {3/fclk - 0.25/fclk} {vdd/2 + 0.00025} {3/fclk - 0.25/fclk + 1n} {vdd/2 - 0.0005}
+ {4/fclk - 0.25/fclk} {vdd/2 - 0.0005} {4/fclk - 0.25/fclk + 1n} {vdd/2 + 0.0005}
+ {5/fclk - 0.25/fclk} {vdd/2 + 0.0005} {5/fclk - 0.25/fclk + 1n} {vdd/2 - 0.15}
+ {6/fclk - 0.25/fclk} {vdd/2 - 0.15} {6/fclk - 0.25/fclk + 1n} {vdd/2 + 0.00025}
+ {7/fclk - 0.25/fclk} {vdd/2 + 0.00025} {7/fclk - 0.25/fclk + 1n} {vdd/2 + 0.15}
+ {8/fclk - 0.25/fclk} {vdd/2 + 0.15} {8/fclk - 0.25/fclk + 1n} {vdd/2 - 0.00025}
+ {9/fclk - 0.25/fclk} {vdd/2 - 0.00025} {9/fclk - 0.25/fclk + 1n} {vdd/2 + 0.0005}
+ {10/fclk - 0.25/fclk} {vdd/2 + 0.0005} {10/fclk - 0.25/fclk + 1n} {vdd/2 + 0.0005}
+ {11/fclk - 0.25/fclk} {vdd/2 + 0.0005} {11/fclk - 0.25/fclk + 1n} {vdd/2 - 0.0005}
+ {12/fclk - 0.25/fclk} {vdd/2 - 0.0005} {12/fclk - 0.25/fclk + 1n} {vdd/2 + 0.00025})
rinp inps inp 1k
rinn inns inn 1k
cinp inp 0 100f
cinn inn 0 100f

* force cycle 9 against a -1 mV input, 0.5 ns after PHI2 falls
vfrc frcs 0 pwl(0 0 {9/fclk - 1.5n} 0 {9/fclk - 1.3n} {vdd} {10/fclk - 1.5n} {vdd} {10/fclk - 1.3n} 0)
rfrc frcs frc 100

xcmp VDDC 0 inp inn clk frc v vb cmp

* load v with the phases cell and 3 fF of wire
vphi1 phi1 0 0
vphi2 phi2 0 0
xph VDD 0 phi1 phi2 v 0 0 0 p1 p1b p1d p1db p1i p1ib p1c p1cb p2 p2b p2d p2db
+ dp dpb dn dnb rs rsb frco cclk 0 ch chb phases
cv v 0 3f

.save v(clk) v(v) v(vb) v(inp) v(inn) i(vddc) v(nvdd) v(nf)

.control
set num_threads=1
tran 100p 820n
echo "cmp_dec: transient done"
let vsup = v(nvdd)[0]
let period = 1 / v(nf)[0]
compose expect values 1 0 1 0 1 0 0 1 1 0 1 0

* check each decision at the end of PHI1 and of PHI2
let errors = 0
let delay_worst = 0
let k = 1
while k < 13
  let tclk = k * period
  let tend1 = tclk + period / 2 - 2.5n
  let tend2 = tclk + period - 2.5n
  meas tran s1 find v(v) at=$&tend1
  meas tran s2 find v(v) at=$&tend2
  meas tran s3 find v(vb) at=$&tend2
  let want = expect[k - 1]
  if abs(s1 / vsup - want) > 0.1 | abs(s2 / vsup - want) > 0.1 | abs(s3 / vsup - (1 - want)) > 0.1
    let errors = errors + 1
    echo "cycle $&k: wrong decision, v $&s1 V, expected $&want"
  end

  * time from the clock edge to v settled, cycles where v changes
  if k > 1
    if expect[k - 1] <> expect[k - 2]
      let tsettle = -1
      let tfrom = tclk - 1e-9
      let halfv = vsup / 2
      meas tran tc when v(clk)=$&halfv rise=1 td=$&tfrom
      if want = 1
        let level = 0.9 * vsup
        meas tran tsettle when v(v)=$&level rise=1 td=$&tfrom
      else
        let level = 0.1 * vsup
        meas tran tsettle when v(v)=$&level fall=1 td=$&tfrom
      end
      if tsettle < 0
        let errors = errors + 1
        echo "cycle $&k: v never settled"
      else
        let delay = tsettle - tc
        echo "cycle $&k: delay $&delay s"
        if delay > delay_worst
          let delay_worst = delay
        end
      end
    end
  end
  let k = k + 1
end

* average the comparator supply current, cycles 1 to 12
let tstart = period
let tstop = 13 * period
meas tran icmp avg i(vddc) from=$&tstart to=$&tstop
let iavg_ua = -icmp * 1e6
let delay_ns = delay_worst * 1e9
echo "errors = $&errors"
echo "delay_ns = $&delay_ns"
echo "iavg_ua = $&iavg_ua"
.endc

.end
