* Bench references and supply

* Feed the references through 20 Ohm into 100 pF of decoupling, so each DAC kick settles in 2 ns
.subckt refs VDD VREFP VREFN VSS
vsup vdds VSS {vdd}
rsup vdds VDD 0.5
csup VDD VSS 1n
vrp vrps VSS {vcm+vref/2}
vrn vrns VSS {vcm-vref/2}
rrp vrps VREFP 20
rrn vrns VREFN 20
crp VREFP VSS 100p
crn VREFN VSS 100p
.ends refs

* Ramp the supply and both references together from zero over tr
.subckt refs_ramp VDD VREFP VREFN VSS tr=0.2u
vsup vdds VSS pwl(0 0 {tr} {vdd})
rsup vdds VDD 0.5
csup VDD VSS 1n
vrp vrps VSS pwl(0 0 {tr} {vcm+vref/2})
vrn vrns VSS pwl(0 0 {tr} {vcm-vref/2})
rrp vrps VREFP 20
rrn vrns VREFN 20
crp VREFP VSS 100p
crn VREFN VSS 100p
.ends refs_ramp
