v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -240 120 -240 {}
L 4 -120 240 120 240 {}
L 4 -120 -240 -120 240 {}
L 4 120 -240 120 240 {}
B 5 -2.5 -262.5 2.5 -257.5 {name=vdd dir=inout}
L 4 0 -260 0 -240 {}
T {vdd} 5 -256 0 0 0.2 0.2 {}
B 5 -2.5 257.5 2.5 262.5 {name=vss dir=inout}
L 4 0 260 0 240 {}
T {vss} 5 244 0 0 0.2 0.2 {}
B 5 -142.5 -222.5 -137.5 -217.5 {name=clk dir=in}
L 4 -140 -220 -120 -220 {}
T {clk} -115 -226 0 0 0.2 0.2 {}
B 5 -142.5 -202.5 -137.5 -197.5 {name=pd dir=in}
L 4 -140 -200 -120 -200 {}
T {pd} -115 -206 0 0 0.2 0.2 {}
B 5 -142.5 -182.5 -137.5 -177.5 {name=rst_n dir=in}
L 4 -140 -180 -120 -180 {}
T {rst_n} -115 -186 0 0 0.2 0.2 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=outp dir=in}
L 4 -140 -160 -120 -160 {}
T {outp} -115 -166 0 0 0.2 0.2 {}
B 5 -142.5 -142.5 -137.5 -137.5 {name=outn dir=in}
L 4 -140 -140 -120 -140 {}
T {outn} -115 -146 0 0 0.2 0.2 {}
B 5 137.5 -222.5 142.5 -217.5 {name=tsw dir=out}
L 4 120 -220 140 -220 {}
T {tsw} 115 -226 0 1 0.2 0.2 {}
B 5 137.5 -202.5 142.5 -197.5 {name=trk dir=out}
L 4 120 -200 140 -200 {}
T {trk} 115 -206 0 1 0.2 0.2 {}
B 5 137.5 -182.5 142.5 -177.5 {name=b5 dir=out}
L 4 120 -180 140 -180 {}
T {b5} 115 -186 0 1 0.2 0.2 {}
B 5 137.5 -162.5 142.5 -157.5 {name=b4 dir=out}
L 4 120 -160 140 -160 {}
T {b4} 115 -166 0 1 0.2 0.2 {}
B 5 137.5 -142.5 142.5 -137.5 {name=b3 dir=out}
L 4 120 -140 140 -140 {}
T {b3} 115 -146 0 1 0.2 0.2 {}
B 5 137.5 -122.5 142.5 -117.5 {name=b2 dir=out}
L 4 120 -120 140 -120 {}
T {b2} 115 -126 0 1 0.2 0.2 {}
B 5 137.5 -102.5 142.5 -97.5 {name=b1 dir=out}
L 4 120 -100 140 -100 {}
T {b1} 115 -106 0 1 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=b0 dir=out}
L 4 120 -80 140 -80 {}
T {b0} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -62.5 142.5 -57.5 {name=latch dir=out}
L 4 120 -60 140 -60 {}
T {latch} 115 -66 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=cal dir=out}
L 4 120 -40 140 -40 {}
T {cal} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -22.5 142.5 -17.5 {name=share dir=out}
L 4 120 -20 140 -20 {}
T {share} 115 -26 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=clr dir=out}
L 4 120 0 140 0 {}
T {clr} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 17.5 142.5 22.5 {name=d5 dir=out}
L 4 120 20 140 20 {}
T {d5} 115 14 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=d4 dir=out}
L 4 120 40 140 40 {}
T {d4} 115 34 0 1 0.2 0.2 {}
B 5 137.5 57.5 142.5 62.5 {name=d3 dir=out}
L 4 120 60 140 60 {}
T {d3} 115 54 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=d2 dir=out}
L 4 120 80 140 80 {}
T {d2} 115 74 0 1 0.2 0.2 {}
B 5 137.5 97.5 142.5 102.5 {name=d1 dir=out}
L 4 120 100 140 100 {}
T {d1} 115 94 0 1 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=d0 dir=out}
L 4 120 120 140 120 {}
T {d0} 115 114 0 1 0.2 0.2 {}
B 5 137.5 137.5 142.5 142.5 {name=done dir=out}
L 4 120 140 140 140 {}
T {done} 115 134 0 1 0.2 0.2 {}
B 5 137.5 157.5 142.5 162.5 {name=caldone dir=out}
L 4 120 160 140 160 {}
T {caldone} 115 154 0 1 0.2 0.2 {}
B 5 137.5 177.5 142.5 182.5 {name=eoc dir=out}
L 4 120 180 140 180 {}
T {eoc} 115 174 0 1 0.2 0.2 {}
B 5 137.5 197.5 142.5 202.5 {name=clkg dir=out}
L 4 120 200 140 200 {}
T {clkg} 115 194 0 1 0.2 0.2 {}
T {@symname} -40 -10 0 0 0.3 0.3 {}
T {@name} 90 244 0 0 0.2 0.2 {}
