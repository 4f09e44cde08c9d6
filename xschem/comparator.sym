v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -260 120 -260 {}
L 4 -120 260 120 260 {}
L 4 -120 -260 -120 260 {}
L 4 120 -260 120 260 {}
L 4 0 -280 0 -260 {}
L 4 0 260 0 280 {}
L 4 -140 -200 -120 -200 {}
L 4 -140 -160 -120 -160 {}
L 4 120 -80 140 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 160 -120 160 {}
L 4 120 -200 140 -200 {}
L 4 120 -160 140 -160 {}
B 5 -2.5 -282.5 2.5 -277.5 {name=vdd dir=inout}
B 5 -2.5 277.5 2.5 282.5 {name=vss dir=inout}
B 5 -142.5 -202.5 -137.5 -197.5 {name=inp dir=in}
B 5 -142.5 -162.5 -137.5 -157.5 {name=inn dir=in}
B 5 137.5 -82.5 142.5 -77.5 {name=vcmt dir=out}
B 5 -142.5 -42.5 -137.5 -37.5 {name=latch dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=cal dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=share dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=clr dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=pd dir=in}
B 5 137.5 -202.5 142.5 -197.5 {name=outp dir=out}
B 5 137.5 -162.5 142.5 -157.5 {name=outn dir=out}
T {@symname} -60 240 0 0 0.3 0.3 {}
T {@name} 130 -290 0 0 0.3 0.3 {}
T {vdd} 5 -255 0 0 0.2 0.2 {}
T {vss} 5 235 0 0 0.2 0.2 {}
T {inp} -110 -210 0 0 0.2 0.2 {}
T {inn} -110 -170 0 0 0.2 0.2 {}
T {latch} -110 -50 0 0 0.2 0.2 {}
T {cal} -110 -10 0 0 0.2 0.2 {}
T {share} -110 30 0 0 0.2 0.2 {}
T {clr} -110 70 0 0 0.2 0.2 {}
T {pd} -110 150 0 0 0.2 0.2 {}
T {outp} 110 -210 0 1 0.2 0.2 {}
T {outn} 110 -170 0 1 0.2 0.2 {}
T {vcmt} 110 -90 0 1 0.2 0.2 {}
