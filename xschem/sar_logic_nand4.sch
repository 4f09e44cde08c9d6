v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=c}
C {devices/ipin.sym} -300 -110 0 0 {name=p7 lab=d}
C {devices/opin.sym} -200 -80 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -200 -50 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -200 -20 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPA
W=wp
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
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=y}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 220 -150 0 0 {name=MPB
W=wp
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
C {devices/lab_pin.sym} 200 -150 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l7 lab=y}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 440 -150 0 0 {name=MPC
W=wp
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
C {devices/lab_pin.sym} 420 -150 0 0 {name=l9 lab=c}
C {devices/lab_pin.sym} 460 -180 0 1 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 460 -120 0 1 {name=l11 lab=y}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 660 -150 0 0 {name=MPD
W=wp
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
C {devices/lab_pin.sym} 640 -150 0 0 {name=l25 lab=d}
C {devices/lab_pin.sym} 680 -180 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 680 -120 0 1 {name=l27 lab=y}
C {devices/lab_pin.sym} 680 -150 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNA
W=wn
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
C {devices/lab_pin.sym} -20 50 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 20 20 0 1 {name=l14 lab=y}
C {devices/lab_pin.sym} 20 80 0 1 {name=l15 lab=n1}
C {devices/lab_pin.sym} 20 50 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 50 0 0 {name=MNB
W=wn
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
C {devices/lab_pin.sym} 200 50 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 240 20 0 1 {name=l18 lab=n1}
C {devices/lab_pin.sym} 240 80 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 240 50 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 50 0 0 {name=MNC
W=wn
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
C {devices/lab_pin.sym} 420 50 0 0 {name=l21 lab=c}
C {devices/lab_pin.sym} 460 20 0 1 {name=l22 lab=n2}
C {devices/lab_pin.sym} 460 80 0 1 {name=l23 lab=n3}
C {devices/lab_pin.sym} 460 50 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 660 50 0 0 {name=MND
W=wn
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
C {devices/lab_pin.sym} 640 50 0 0 {name=l29 lab=d}
C {devices/lab_pin.sym} 680 20 0 1 {name=l30 lab=n3}
C {devices/lab_pin.sym} 680 80 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 680 50 0 1 {name=l32 lab=vss}
T {Four-input NAND} -300 150 0 0 0.3 0.3 {}
T {Input a is next to the output, d next to vss.} -300 180 0 0 0.3 0.3 {}
