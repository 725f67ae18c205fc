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
B 5 -122.5 37.5 -117.5 42.5 {name=INP dir=in}
L 7 -120 40 -100 40 {}
T {INP} -95 34 0 0 0.2 0.2 {}
B 5 -122.5 57.5 -117.5 62.5 {name=INN dir=in}
L 7 -120 60 -100 60 {}
T {INN} -95 54 0 0 0.2 0.2 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VREFP dir=in}
L 7 -120 80 -100 80 {}
T {VREFP} -95 74 0 0 0.2 0.2 {}
B 5 -122.5 97.5 -117.5 102.5 {name=VREFN dir=in}
L 7 -120 100 -100 100 {}
T {VREFN} -95 94 0 0 0.2 0.2 {}
B 5 -122.5 117.5 -117.5 122.5 {name=vcmi dir=in}
L 7 -120 120 -100 120 {}
T {vcmi} -95 114 0 0 0.2 0.2 {}
B 5 -122.5 137.5 -117.5 142.5 {name=vcm dir=inout}
L 7 -120 140 -100 140 {}
T {vcm} -95 134 0 0 0.2 0.2 {}
B 5 -122.5 157.5 -117.5 162.5 {name=cip dir=inout}
L 7 -120 160 -100 160 {}
T {cip} -95 154 0 0 0.2 0.2 {}
B 5 -122.5 177.5 -117.5 182.5 {name=cin dir=inout}
L 7 -120 180 -100 180 {}
T {cin} -95 174 0 0 0.2 0.2 {}
B 5 -122.5 197.5 -117.5 202.5 {name=cop dir=inout}
L 7 -120 200 -100 200 {}
T {cop} -95 194 0 0 0.2 0.2 {}
B 5 -122.5 217.5 -117.5 222.5 {name=con dir=inout}
L 7 -120 220 -100 220 {}
T {con} -95 214 0 0 0.2 0.2 {}
B 5 -122.5 237.5 -117.5 242.5 {name=sump dir=inout}
L 7 -120 240 -100 240 {}
T {sump} -95 234 0 0 0.2 0.2 {}
B 5 -122.5 257.5 -117.5 262.5 {name=sumn dir=inout}
L 7 -120 260 -100 260 {}
T {sumn} -95 254 0 0 0.2 0.2 {}
B 5 -122.5 277.5 -117.5 282.5 {name=outp dir=inout}
L 7 -120 280 -100 280 {}
T {outp} -95 274 0 0 0.2 0.2 {}
B 5 -122.5 297.5 -117.5 302.5 {name=outn dir=inout}
L 7 -120 300 -100 300 {}
T {outn} -95 294 0 0 0.2 0.2 {}
B 5 117.5 -2.5 122.5 2.5 {name=p1 dir=in}
L 7 120 0 100 0 {}
T {p1} 95 -6 0 1 0.2 0.2 {}
B 5 117.5 17.5 122.5 22.5 {name=p1b dir=in}
L 7 120 20 100 20 {}
T {p1b} 95 14 0 1 0.2 0.2 {}
B 5 117.5 37.5 122.5 42.5 {name=p1i dir=in}
L 7 120 40 100 40 {}
T {p1i} 95 34 0 1 0.2 0.2 {}
B 5 117.5 57.5 122.5 62.5 {name=p1ib dir=in}
L 7 120 60 100 60 {}
T {p1ib} 95 54 0 1 0.2 0.2 {}
B 5 117.5 77.5 122.5 82.5 {name=p1c dir=in}
L 7 120 80 100 80 {}
T {p1c} 95 74 0 1 0.2 0.2 {}
B 5 117.5 97.5 122.5 102.5 {name=p1cb dir=in}
L 7 120 100 100 100 {}
T {p1cb} 95 94 0 1 0.2 0.2 {}
B 5 117.5 117.5 122.5 122.5 {name=p2 dir=in}
L 7 120 120 100 120 {}
T {p2} 95 114 0 1 0.2 0.2 {}
B 5 117.5 137.5 122.5 142.5 {name=p2b dir=in}
L 7 120 140 100 140 {}
T {p2b} 95 134 0 1 0.2 0.2 {}
B 5 117.5 157.5 122.5 162.5 {name=dp dir=in}
L 7 120 160 100 160 {}
T {dp} 95 154 0 1 0.2 0.2 {}
B 5 117.5 177.5 122.5 182.5 {name=dpb dir=in}
L 7 120 180 100 180 {}
T {dpb} 95 174 0 1 0.2 0.2 {}
B 5 117.5 197.5 122.5 202.5 {name=dn dir=in}
L 7 120 200 100 200 {}
T {dn} 95 194 0 1 0.2 0.2 {}
B 5 117.5 217.5 122.5 222.5 {name=dnb dir=in}
L 7 120 220 100 220 {}
T {dnb} 95 214 0 1 0.2 0.2 {}
B 5 117.5 237.5 122.5 242.5 {name=rs dir=in}
L 7 120 240 100 240 {}
T {rs} 95 234 0 1 0.2 0.2 {}
B 5 117.5 257.5 122.5 262.5 {name=rsb dir=in}
L 7 120 260 100 260 {}
T {rsb} 95 254 0 1 0.2 0.2 {}
T {@symname} -40 325 0 0 0.25 0.25 {}
T {@name} -40 -40 0 0 0.25 0.25 {}
