v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in}
C {devices/opin.sym} -200 -170 0 0 {name=p2 lab=ramp}
C {devices/opin.sym} -200 -140 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -200 -110 0 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -80 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPD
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
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=drive_n}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MND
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
C {devices/lab_pin.sym} -20 50 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 20 20 0 1 {name=l6 lab=drive_n}
C {devices/lab_pin.sym} 20 80 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 50 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/res_high_po_0p35.sym} 260 -50 0 0 {name=R1
L=rl
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 260 -80 0 1 {name=l9 lab=drive_n}
C {devices/lab_pin.sym} 260 -20 0 1 {name=l10 lab=ramp}
C {devices/lab_pin.sym} 240 -50 0 0 {name=l11 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 -50 0 0 {name=CR model=cap_mim_m3_1 W=cw L=cw MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 -80 0 1 {name=l12 lab=ramp}
C {devices/lab_pin.sym} 380 -20 0 1 {name=l13 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 -150 0 0 {name=MPO
W=1.26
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
C {devices/lab_pin.sym} 200 -150 0 0 {name=l14 lab=ramp}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l16 lab=out}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l17 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 220 50 0 0 {name=MNO
W=0.64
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
C {devices/lab_pin.sym} 200 50 0 0 {name=l18 lab=ramp}
C {devices/lab_pin.sym} 240 20 0 1 {name=l19 lab=out}
C {devices/lab_pin.sym} 240 80 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 240 50 0 1 {name=l21 lab=vss}
T {RC timer stage} -300 150 0 0 0.3 0.3 {}
T {A res_high_po resistor and a MIM capacitor set the delay, so it follows the preamplifier load resistors over corners and temperature.} -300 180 0 0 0.3 0.3 {}
