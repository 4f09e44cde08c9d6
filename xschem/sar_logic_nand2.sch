v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=b}
C {devices/opin.sym} -200 -140 0 0 {name=p3 lab=y}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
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
C {devices/lab_pin.sym} -20 50 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 20 20 0 1 {name=l10 lab=y}
C {devices/lab_pin.sym} 20 80 0 1 {name=l11 lab=mid}
C {devices/lab_pin.sym} 20 50 0 1 {name=l12 lab=vss}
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
C {devices/lab_pin.sym} 200 50 0 0 {name=l13 lab=b}
C {devices/lab_pin.sym} 240 20 0 1 {name=l14 lab=mid}
C {devices/lab_pin.sym} 240 80 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 240 50 0 1 {name=l16 lab=vss}
T {Two-input NAND} -300 150 0 0 0.3 0.3 {}
T {Input a is next to the output.} -300 180 0 0 0.3 0.3 {}
