v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname wn=@wn wp=@wp"
template="name=x1 wn=0.42 wp=0.84"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 -60 20 60 20 {}
L 4 -60 -20 -60 20 {}
L 4 60 -20 60 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=a dir=in}
L 4 -80 0 -60 0 {}
T {a} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=y dir=out}
L 4 60 0 80 0 {}
T {y} 55 -6 0 1 0.2 0.2 {}
B 5 -2.5 -42.5 2.5 -37.5 {name=vdd dir=inout}
L 4 0 -40 0 -20 {}
T {vdd} 5 -36 0 0 0.2 0.2 {}
B 5 -2.5 37.5 2.5 42.5 {name=vss dir=inout}
L 4 0 40 0 20 {}
T {vss} 5 24 0 0 0.2 0.2 {}
T {@symname} -55 -42 0 0 0.25 0.25 {}
T {@name} 30 24 0 0 0.2 0.2 {}
