v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=bias}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=run}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=valid_n}
C {devices/ipin.sym} -300 -110 0 0 {name=p4 lab=last_n}
C {devices/opin.sym} -200 -80 0 0 {name=p5 lab=ramp}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPV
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
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1 lab=valid_n}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=ramp}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -150 0 0 {name=MPR
W=1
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
C {devices/lab_pin.sym} 200 -150 0 0 {name=l5 lab=run}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l7 lab=ramp}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 -150 0 0 {name=MPL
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
C {devices/lab_pin.sym} 420 -150 0 0 {name=l9 lab=last_n}
C {devices/lab_pin.sym} 460 -180 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 460 -120 0 1 {name=l11 lab=ramp}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNS
W=0.42
L=lw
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
C {devices/lab_pin.sym} -20 50 0 0 {name=l13 lab=bias}
C {devices/lab_pin.sym} 20 20 0 1 {name=l14 lab=ramp}
C {devices/lab_pin.sym} 20 80 0 1 {name=l15 lab=n1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 50 0 0 {name=MNR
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
C {devices/lab_pin.sym} 200 50 0 0 {name=l17 lab=run}
C {devices/lab_pin.sym} 240 20 0 1 {name=l18 lab=n1}
C {devices/lab_pin.sym} 240 80 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 240 50 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 50 0 0 {name=MNV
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
C {devices/lab_pin.sym} 420 50 0 0 {name=l21 lab=valid_n}
C {devices/lab_pin.sym} 460 20 0 1 {name=l22 lab=n2}
C {devices/lab_pin.sym} 460 80 0 1 {name=l23 lab=n3}
C {devices/lab_pin.sym} 460 50 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 50 0 0 {name=MNL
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
C {devices/lab_pin.sym} 640 50 0 0 {name=l25 lab=last_n}
C {devices/lab_pin.sym} 680 20 0 1 {name=l26 lab=n3}
C {devices/lab_pin.sym} 680 80 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 680 50 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 920 -50 0 0 {name=CR model=cap_mim_m3_1 W=cw L=cw MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 920 -80 0 1 {name=l29 lab=ramp}
C {devices/lab_pin.sym} 920 -20 0 1 {name=l30 lab=vss}
T {Settle delay} -300 150 0 0 0.3 0.3 {}
T {First cut. A starved gate with a MIM load sets the delay, not yet a replica of the reference switch.} -300 180 0 0 0.3 0.3 {}
T {A decision pulls ramp up at once, and ramp falls slowly once the comparator is back in reset.} -300 210 0 0 0.3 0.3 {}
T {The long device sits next to ramp, so the short ones never share charge into it.} -300 240 0 0 0.3 0.3 {}
