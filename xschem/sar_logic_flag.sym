v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -40 60 -40 {}
L 4 -60 40 60 40 {}
L 4 -60 -40 -60 40 {}
L 4 60 -40 60 40 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=run dir=in}
L 4 -80 -20 -60 -20 {}
T {run} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=top dir=in}
L 4 -80 0 -60 0 {}
T {top} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=bottom dir=in}
L 4 -80 20 -60 20 {}
T {bottom} -55 14 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=q_n dir=out}
L 4 60 -10 80 -10 {}
T {q_n} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=q dir=out}
L 4 60 10 80 10 {}
T {q} 55 4 0 1 0.2 0.2 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
L 4 0 -60 0 -40 {}
T {vdd} 5 -56 0 0 0.2 0.2 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
L 4 0 60 0 40 {}
T {vss} 5 44 0 0 0.2 0.2 {}
T {@symname} -55 -62 0 0 0.25 0.25 {}
T {@name} 30 44 0 0 0.2 0.2 {}
