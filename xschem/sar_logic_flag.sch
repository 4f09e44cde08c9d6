v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=run}
C {devices/ipin.sym} -300 -170 0 0 {name=p2 lab=top}
C {devices/ipin.sym} -300 -140 0 0 {name=p3 lab=bottom}
C {devices/opin.sym} -200 -110 0 0 {name=p4 lab=q_n}
C {devices/opin.sym} -200 -80 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -200 -50 0 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -200 -20 0 0 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPR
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
C {devices/lab_pin.sym} -20 -150 0 0 {name=l1 lab=run}
C {devices/lab_pin.sym} 20 -180 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 -120 0 1 {name=l3 lab=q_n}
C {devices/lab_pin.sym} 20 -150 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MNT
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
C {devices/lab_pin.sym} -20 50 0 0 {name=l5 lab=top}
C {devices/lab_pin.sym} 20 20 0 1 {name=l6 lab=q_n}
C {devices/lab_pin.sym} 20 80 0 1 {name=l7 lab=mid}
C {devices/lab_pin.sym} 20 50 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 220 50 0 0 {name=MNB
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
C {devices/lab_pin.sym} 200 50 0 0 {name=l9 lab=bottom}
C {devices/lab_pin.sym} 240 20 0 1 {name=l10 lab=mid}
C {devices/lab_pin.sym} 240 80 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 240 50 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 220 -150 0 0 {name=MPQ
W=2.52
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
C {devices/lab_pin.sym} 200 -150 0 0 {name=l13 lab=q_n}
C {devices/lab_pin.sym} 240 -180 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 240 -120 0 1 {name=l15 lab=q}
C {devices/lab_pin.sym} 240 -150 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 440 50 0 0 {name=MNQ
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
C {devices/lab_pin.sym} 420 50 0 0 {name=l17 lab=q_n}
C {devices/lab_pin.sym} 460 20 0 1 {name=l18 lab=q}
C {devices/lab_pin.sym} 460 80 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 460 50 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 -150 0 0 {name=MPF
W=0.42
L=1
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
C {devices/lab_pin.sym} 420 -150 0 0 {name=l21 lab=q}
C {devices/lab_pin.sym} 460 -180 0 1 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 460 -120 0 1 {name=l23 lab=q_n}
C {devices/lab_pin.sym} 460 -150 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 660 50 0 0 {name=MNF
W=0.42
L=1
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
C {devices/lab_pin.sym} 640 50 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 680 20 0 1 {name=l26 lab=q_n}
C {devices/lab_pin.sym} 680 80 0 1 {name=l27 lab=hold}
C {devices/lab_pin.sym} 680 50 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 880 50 0 0 {name=MNG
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
C {devices/lab_pin.sym} 860 50 0 0 {name=l29 lab=run}
C {devices/lab_pin.sym} 900 20 0 1 {name=l30 lab=hold}
C {devices/lab_pin.sym} 900 80 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 900 50 0 1 {name=l32 lab=vss}
T {Precharged flag with weak feedback} -300 150 0 0 0.3 0.3 {}
T {A runt from a late decision must still settle at a rail, so q_n is held by a weak latch (L = 1) that the stack overpowers.} -300 180 0 0 0.3 0.3 {}
T {The feedback pull-down is cut while run is low, so the precharge never fights it.} -300 210 0 0 0.3 0.3 {}
T {Stack N 1.26 and output 2.52/1.26: q_n ends the slot latch through the strobe gate, and falls about 0.09 ns after valid at ss_hot in the whole core.} -300 240 0 0 0.3 0.3 {}
