** two levels of subcircuits for the node list
.subckt top vdd vss a y
x1 a mid vdd vss inv wn=0.42
x2 a q vdd vss inv
XMn y mid vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
+ nf=1
Cwire mid vss 1f m=1
XC1 y vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
.ends
.subckt inv a y vdd vss wn=0.42
XMk kick y vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMg vss kick vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1
XMp y a inner vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMp2 inner a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1
XMn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=wn
.ends
