v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -100 -20 100 340 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=VDD dir=inout}
L 4 -120 0 -100 0 {}
T {VDD} -95 -6 0 0 0.2 0.2 {}
B 5 -122.5 17.5 -117.5 22.5 {name=VSS dir=inout}
L 4 -120 20 -100 20 {}
T {VSS} -95 14 0 0 0.2 0.2 {}
B 5 -122.5 37.5 -117.5 42.5 {name=inp dir=in}
L 4 -120 40 -100 40 {}
T {inp} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=inn dir=in}
L 4 -120 60 -100 60 {}
T {inn} -95 54 0 0 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=outp dir=out}
L 4 100 80 120 80 {}
T {outp} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=outn dir=out}
L 4 100 100 120 100 {}
T {outn} 95 94 0 1 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vbp dir=in}
L 4 -120 120 -100 120 {}
T {vbp} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vbpc dir=in}
L 4 -120 140 -100 140 {}
T {vbpc} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=vbnc dir=in}
L 4 -120 160 -100 160 {}
T {vbnc} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=vbn dir=in}
L 4 -120 180 -100 180 {}
T {vbn} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=vcmo dir=in}
L 4 -120 200 -100 200 {}
T {vcmo} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=p1 dir=in}
L 4 -120 220 -100 220 {}
T {p1} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=p1b dir=in}
L 4 -120 240 -100 240 {}
T {p1b} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=p2 dir=in}
L 4 -120 260 -100 260 {}
T {p2} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=p2b dir=in}
L 4 -120 280 -100 280 {}
T {p2b} -95 274 0 0 0.2 0.2 {}
B 5 117.5 297.5 122.5 302.5 {name=cmc dir=inout}
L 4 100 300 120 300 {}
T {cmc} 95 294 0 1 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=ch dir=in}
L 4 -120 300 -100 300 {}
T {ch} -95 294 0 0 0.2 0.2 {}
B 5 -122.5 317.5 -117.5 322.5 {name=chb dir=in}
L 4 -120 320 -100 320 {}
T {chb} -95 314 0 0 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 345 0 0 0.2 0.2 {hcenter=true}
