v {xschem version=3.4.8RC file_version=1.3
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -20 100 -20 {}
L 4 -100 320 100 320 {}
L 4 -100 -20 -100 320 {}
L 4 100 -20 100 320 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 7 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 7 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=PHI1 dir=in}
L 7 -120 40 -100 40 {}
T {PHI1} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=PHI2 dir=in}
L 7 -120 60 -100 60 {}
T {PHI2} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=v dir=in}
L 7 -120 80 -100 80 {}
T {v} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=rsi dir=in}
L 7 -120 100 -100 100 {}
T {rsi} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=cali dir=in}
L 7 -120 120 -100 120 {}
T {cali} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=frci dir=in}
L 7 -120 140 -100 140 {}
T {frci} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=p1 dir=out}
L 7 -120 160 -100 160 {}
T {p1} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=p1b dir=out}
L 7 -120 180 -100 180 {}
T {p1b} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=p1d dir=out}
L 7 -120 200 -100 200 {}
T {p1d} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=p1db dir=out}
L 7 -120 220 -100 220 {}
T {p1db} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=p1i dir=out}
L 7 -120 240 -100 240 {}
T {p1i} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=p1ib dir=out}
L 7 -120 260 -100 260 {}
T {p1ib} -95 254 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=p1c dir=out}
L 7 120 0 100 0 {}
T {p1c} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=p1cb dir=out}
L 7 120 20 100 20 {}
T {p1cb} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=p2 dir=out}
L 7 120 40 100 40 {}
T {p2} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=p2b dir=out}
L 7 120 60 100 60 {}
T {p2b} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=p2d dir=out}
L 7 120 80 100 80 {}
T {p2d} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=p2db dir=out}
L 7 120 100 100 100 {}
T {p2db} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=dp dir=out}
L 7 120 120 100 120 {}
T {dp} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=dpb dir=out}
L 7 120 140 100 140 {}
T {dpb} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=dn dir=out}
L 7 120 160 100 160 {}
T {dn} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=dnb dir=out}
L 7 120 180 100 180 {}
T {dnb} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=rs dir=out}
L 7 120 200 100 200 {}
T {rs} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=rsb dir=out}
L 7 120 220 100 220 {}
T {rsb} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=frc dir=out}
L 7 120 240 100 240 {}
T {frc} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=cclk dir=out}
L 7 120 260 100 260 {}
T {cclk} 95 254 0 1 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=chi dir=in}
L 7 -120 280 -100 280 {}
T {chi} -95 274 0 0 0.2 0.2 {}
B 5 117.5 277.5 122.5 282.5 {name=ch dir=out}
L 7 120 280 100 280 {}
T {ch} 95 274 0 1 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=chb dir=out}
L 7 120 300 100 300 {}
T {chb} 95 294 0 1 0.2 0.2 {}
T {@symname} -40 325 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
