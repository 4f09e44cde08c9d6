v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=run dir=in}
L 4 -80 -60 -60 -60 {}
T {run} -55 -66 0 0 0.2 0.2 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=outp dir=in}
L 4 -80 -40 -60 -40 {}
T {outp} -55 -46 0 0 0.2 0.2 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=outn_n dir=in}
L 4 -80 -20 -60 -20 {}
T {outn_n} -55 -26 0 0 0.2 0.2 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=open dir=in}
L 4 -80 0 -60 0 {}
T {open} -55 -6 0 0 0.2 0.2 {}
B 5 -82.5 17.5 -77.5 22.5 {name=open_n dir=in}
L 4 -80 20 -60 20 {}
T {open_n} -55 14 0 0 0.2 0.2 {}
B 5 -82.5 37.5 -77.5 42.5 {name=close dir=in}
L 4 -80 40 -60 40 {}
T {close} -55 34 0 0 0.2 0.2 {}
B 5 -82.5 57.5 -77.5 62.5 {name=close_n dir=in}
L 4 -80 60 -60 60 {}
T {close_n} -55 54 0 0 0.2 0.2 {}
B 5 77.5 -2.5 82.5 2.5 {name=x dir=out}
L 4 60 0 80 0 {}
T {x} 55 -6 0 1 0.2 0.2 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
L 4 0 -100 0 -80 {}
T {vdd} 5 -96 0 0 0.2 0.2 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
L 4 0 100 0 80 {}
T {vss} 5 84 0 0 0.2 0.2 {}
T {@symname} -55 -102 0 0 0.25 0.25 {}
T {@name} 30 84 0 0 0.2 0.2 {}
