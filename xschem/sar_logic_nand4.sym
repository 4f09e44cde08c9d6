v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.42 wp=0.84"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=a dir=in}
L 4 -80 -30 -60 -30 {}
T {a} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=b dir=in}
L 4 -80 -10 -60 -10 {}
T {b} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=c dir=in}
L 4 -80 10 -60 10 {}
T {c} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=d dir=in}
L 4 -80 30 -60 30 {}
T {d} -55 24 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
L 4 60 0 80 0 {}
T {y} 55 -6 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 5 -66 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 70 0 50 {}
T {vss} 5 54 0 0 0.2 0.2 {}
T {@symname} -55 -72 0 0 0.25 0.25 {}
T {@name} 30 54 0 0 0.2 0.2 {}
