v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 0 -300 0 -280 {}
L 4 0 280 0 300 {}
L 4 -140 -240 -120 -240 {}
L 4 -140 -200 -120 -200 {}
L 4 -140 -160 -120 -160 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 120 -160 140 -160 {}
L 4 120 -80 140 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 -140 160 -120 160 {}
L 4 -140 200 -120 200 {}
L 4 -140 240 -120 240 {}
B 5 -2.5 -302.5 2.5 -297.5 {name=vdd dir=inout}
B 5 -2.5 297.5 2.5 302.5 {name=vss dir=inout}
B 5 -142.5 -242.5 -137.5 -237.5 {name=vinp dir=in}
B 5 -142.5 -202.5 -137.5 -197.5 {name=vinn dir=in}
B 5 -142.5 -162.5 -137.5 -157.5 {name=vrefp dir=in}
B 5 -142.5 -122.5 -137.5 -117.5 {name=vrefn dir=in}
B 5 -142.5 -82.5 -137.5 -77.5 {name=vcmt dir=in}
B 5 137.5 -162.5 142.5 -157.5 {name=topp dir=out}
B 5 137.5 -82.5 142.5 -77.5 {name=topn dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=tsw dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=trk dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=b5 dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=b4 dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=b3 dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=b2 dir=in}
B 5 -142.5 197.5 -137.5 202.5 {name=b1 dir=in}
B 5 -142.5 237.5 -137.5 242.5 {name=b0 dir=in}
P 4 5 -120 -280 120 -280 120 280 -120 280 -120 -280 {}
T {vdd} 5 -276 0 0 0.2 0.2 {}
T {vss} 5 262 0 0 0.2 0.2 {}
T {vinp} -115 -246 0 0 0.2 0.2 {}
T {vinn} -115 -206 0 0 0.2 0.2 {}
T {vrefp} -115 -166 0 0 0.2 0.2 {}
T {vrefn} -115 -126 0 0 0.2 0.2 {}
T {vcmt} -115 -86 0 0 0.2 0.2 {}
T {topp} 115 -166 0 1 0.2 0.2 {}
T {topn} 115 -86 0 1 0.2 0.2 {}
T {tsw} -115 -46 0 0 0.2 0.2 {}
T {trk} -115 -6 0 0 0.2 0.2 {}
T {b5} -115 34 0 0 0.2 0.2 {}
T {b4} -115 74 0 0 0.2 0.2 {}
T {b3} -115 114 0 0 0.2 0.2 {}
T {b2} -115 154 0 0 0.2 0.2 {}
T {b1} -115 194 0 0 0.2 0.2 {}
T {b0} -115 234 0 0 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 125 -300 0 0 0.2 0.2 {}
