v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=run}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=valid_n}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=last_n}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=first}
C {devices/opin.sym} -300 -80 0 0 {name=p5 lab=settle}
C {devices/iopin.sym} -300 -50 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -300 -20 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPR
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1 lab=run}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=go_n}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -150 0 0 {name=MPV
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 -150 0 0 {name=l5 lab=valid_n}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l7 lab=go_n}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 -150 0 0 {name=MPL
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l9 lab=last_n}
C {devices/lab_pin.sym} 460 -180 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 460 -120 0 1 {name=l11 lab=go_n}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNR
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} -20 50 0 0 {name=l13 lab=run}
C {devices/lab_pin.sym} 20 20 0 1 {name=l14 lab=go_n}
C {devices/lab_pin.sym} 20 80 0 1 {name=l15 lab=n1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 50 0 0 {name=MNV
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 200 50 0 0 {name=l17 lab=valid_n}
C {devices/lab_pin.sym} 240 20 0 1 {name=l18 lab=n1}
C {devices/lab_pin.sym} 240 80 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 240 50 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 50 0 0 {name=MNL
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 420 50 0 0 {name=l21 lab=last_n}
C {devices/lab_pin.sym} 460 20 0 1 {name=l22 lab=n2}
C {devices/lab_pin.sym} 460 80 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 460 50 0 1 {name=l24 lab=vss}
T {0.84: go_n falls within 0.15 ns of valid_n at ss} -60 -230 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 700 -250 0 0 {name=MPH
W=2
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l25 lab=go_n}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l27 lab=head}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l28 lab=vdd}
T {standard-Vt header: the lvt replica leaks 20 nA at 70 C} 760 -300 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -150 0 0 {name=MPS
W=0.6
L=0.35
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l29 lab=go_n}
C {devices/lab_pin.sym} 720 -180 0 1 {name=l30 lab=head}
C {devices/lab_pin.sym} 720 -120 0 1 {name=l31 lab=ramp}
C {devices/lab_pin.sym} 720 -150 0 1 {name=l32 lab=vdd}
T {cdac vrefp unit switch, lvt P 0.6/0.35} 760 -160 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=MNS
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 680 50 0 0 {name=l33 lab=go_n}
C {devices/lab_pin.sym} 720 20 0 1 {name=l34 lab=ramp}
C {devices/lab_pin.sym} 720 80 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 720 50 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -50 0 0 {name=CR model=cap_mim_m3_1 W=cw L=cw MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -80 0 1 {name=l37 lab=ramp}
C {devices/lab_pin.sym} 900 -20 0 1 {name=l38 lab=vss}
T {cw x cw um, one DAC unit at cw = 1.2} 860 10 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/nfet_01v8.sym} 1100 50 0 0 {name=MNF
W=0.84
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1080 50 0 0 {name=l39 lab=first}
C {devices/lab_pin.sym} 1120 20 0 1 {name=l40 lab=ramp}
C {devices/lab_pin.sym} 1120 80 0 1 {name=l41 lab=extra}
C {devices/lab_pin.sym} 1120 50 0 1 {name=l42 lab=vss}
T {0.84: empties ramp within 0.2 ns at ss} 640 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -50 0 0 {name=CF model=cap_mim_m3_1 W=cf L=cf MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -80 0 1 {name=l43 lab=extra}
C {devices/lab_pin.sym} 1300 -20 0 1 {name=l44 lab=vss}
T {MSB wait only} 1260 10 0 0 0.2 0.2 {layer=8}
T {NMOS 1.26: three or four in series raise latch within 0.35 ns of valid_n at ss_cold, and wider ones slow the fall of latch as much} 1440 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -150 0 0 {name=MPO
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l45 lab=ramp}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l47 lab=pass}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -150 0 0 {name=MPW
W=1.68
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l49 lab=valid_n}
C {devices/lab_pin.sym} 1740 -180 0 1 {name=l50 lab=vdd}
C {devices/lab_pin.sym} 1740 -120 0 1 {name=l51 lab=settle}
C {devices/lab_pin.sym} 1740 -150 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1940 -150 0 0 {name=MPX
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 -150 0 0 {name=l53 lab=run}
C {devices/lab_pin.sym} 1960 -180 0 1 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1960 -120 0 1 {name=l55 lab=settle}
C {devices/lab_pin.sym} 1960 -150 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 50 0 0 {name=MNO
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1480 50 0 0 {name=l57 lab=ramp}
C {devices/lab_pin.sym} 1520 20 0 1 {name=l58 lab=settle}
C {devices/lab_pin.sym} 1520 80 0 1 {name=l59 lab=m1}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1720 50 0 0 {name=MNW
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1700 50 0 0 {name=l61 lab=valid_n}
C {devices/lab_pin.sym} 1740 20 0 1 {name=l62 lab=m1}
C {devices/lab_pin.sym} 1740 80 0 1 {name=l63 lab=m2}
C {devices/lab_pin.sym} 1740 50 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1940 50 0 0 {name=MNX
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 1920 50 0 0 {name=l65 lab=run}
C {devices/lab_pin.sym} 1960 20 0 1 {name=l66 lab=m2}
C {devices/lab_pin.sym} 1960 80 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1960 50 0 1 {name=l68 lab=vss}
T {Settle delay} -300 150 0 0 0.3 0.3 {}
T {ramp is charged through a copy of one reference switch of the cdac into about one unit capacitor, so the wait follows the DAC over corners.} -300 180 0 0 0.3 0.3 {}
T {A decision or the end of the conversion raises settle through MPW or MPX within one gate, and discharges ramp through MNS.} -300 210 0 0 0.3 0.3 {}
T {Before the MSB decision first is high and CF adds to the load, because the DAC then settles from the sampled state after break-before-make.} -300 240 0 0 0.3 0.3 {}
T {In power-down run is low, so go_n is high, ramp and extra sit at vss and settle at vdd.} -300 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2160 -150 0 0 {name=MPB
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 -150 0 0 {name=lMPBg lab=later}
C {devices/lab_pin.sym} 2180 -180 0 1 {name=lMPBt lab=pass}
C {devices/lab_pin.sym} 2180 -120 0 1 {name=lMPBb lab=settle}
C {devices/lab_pin.sym} 2180 -150 0 1 {name=lMPBw lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 50 0 0 {name=MNB
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 50 0 0 {name=lMNBg lab=later}
C {devices/lab_pin.sym} 2180 20 0 1 {name=lMNBt lab=settle}
C {devices/lab_pin.sym} 2180 80 0 1 {name=lMNBb lab=nb}
C {devices/lab_pin.sym} 2180 50 0 1 {name=lMNBw lab=vss}
T {bypass as wide as MNO} 2100 110 0 0 0.2 0.2 {layer=8}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -150 0 0 {name=MPI
W=0.42
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 -150 0 0 {name=lMPIg lab=first}
C {devices/lab_pin.sym} 2400 -180 0 1 {name=lMPIt lab=vdd}
C {devices/lab_pin.sym} 2400 -120 0 1 {name=lMPIb lab=later}
C {devices/lab_pin.sym} 2400 -150 0 1 {name=lMPIw lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2380 50 0 0 {name=MNI
W=0.42
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2360 50 0 0 {name=lMNIg lab=first}
C {devices/lab_pin.sym} 2400 20 0 1 {name=lMNIt lab=later}
C {devices/lab_pin.sym} 2400 80 0 1 {name=lMNIb lab=vss}
C {devices/lab_pin.sym} 2400 50 0 1 {name=lMNIw lab=vss}
T {later changes once a conversion} 2320 110 0 0 0.2 0.2 {layer=8}
T {After the MSB decision later is high and settle no longer waits for ramp. The bit lines then move within a few gates of each decision, and the DAC settles while the comparator resets (0.84 ns to 1/8 LSB at ss_cold, against about 1 ns from a decision to valid_n high).} -300 300 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -150 0 0 {name=MPC
W=0.84
L=0.18
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2580 -150 0 0 {name=lMPCg lab=last_n}
C {devices/lab_pin.sym} 2620 -180 0 1 {name=lMPCt lab=pass}
C {devices/lab_pin.sym} 2620 -120 0 1 {name=lMPCb lab=settle}
C {devices/lab_pin.sym} 2620 -150 0 1 {name=lMPCw lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2160 250 0 0 {name=MNC
W=1.26
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 2140 250 0 0 {name=lMNCg lab=last_n}
C {devices/lab_pin.sym} 2180 220 0 1 {name=lMNCt lab=nb}
C {devices/lab_pin.sym} 2180 280 0 1 {name=lMNCb lab=m1}
C {devices/lab_pin.sym} 2180 250 0 1 {name=lMNCw lab=vss}
T {The bypass also waits for last_n, so once the last bit is decided only the slot timer raises latch.} -300 330 0 0 0.3 0.3 {}
T {MPW 1.68: latch falls within 0.35 ns of a decision at ss_cold} 1660 -230 0 0 0.2 0.2 {layer=8}
