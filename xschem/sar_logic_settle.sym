v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname cw=@cw cf=@cf"
template="name=x1 cw=1.2 cf=2.8"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=run dir=in}
L 4 -80 -30 -60 -30 {}
T {run} -55 -36 0 0 0.2 0.2 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=valid_n dir=in}
L 4 -80 -10 -60 -10 {}
T {valid_n} -55 -16 0 0 0.2 0.2 {}
B 5 -82.5 7.5 -77.5 12.5 {name=last_n dir=in}
L 4 -80 10 -60 10 {}
T {last_n} -55 4 0 0 0.2 0.2 {}
B 5 -82.5 27.5 -77.5 32.5 {name=first dir=in}
L 4 -80 30 -60 30 {}
T {first} -55 24 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=settle dir=out}
L 4 60 0 80 0 {}
T {settle} 55 -6 0 1 0.2 0.2 {}
B 5 -2.5 -72.5 2.5 -67.5 {name=vdd dir=inout}
L 4 0 -70 0 -50 {}
T {vdd} 5 -66 0 0 0.2 0.2 {}
B 5 -2.5 67.5 2.5 72.5 {name=vss dir=inout}
L 4 0 70 0 50 {}
T {vss} 5 54 0 0 0.2 0.2 {}
T {@symname} -55 -72 0 0 0.25 0.25 {}
T {@name} 30 54 0 0 0.2 0.2 {}
