v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname lw=@lw cw=@cw"
template="name=x1 lw=2 cw=3"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in dir=in}
L 4 -80 0 -60 0 {}
T {in} -55 -6 0 0 0.2 0.2 {}
B 5 77.5 -12.5 82.5 -7.5 {name=ramp dir=out}
L 4 60 -10 80 -10 {}
T {ramp} 55 -16 0 1 0.2 0.2 {}
B 5 77.5 7.5 82.5 12.5 {name=out dir=out}
L 4 60 10 80 10 {}
T {out} 55 4 0 1 0.2 0.2 {}
B 5 -2.5 -52.5 2.5 -47.5 {name=vdd dir=inout}
L 4 0 -50 0 -30 {}
T {vdd} 5 -46 0 0 0.2 0.2 {}
B 5 -2.5 47.5 2.5 52.5 {name=vss dir=inout}
L 4 0 50 0 30 {}
T {vss} 5 34 0 0 0.2 0.2 {}
T {@symname} -55 -52 0 0 0.25 0.25 {}
T {@name} 30 34 0 0 0.2 0.2 {}
