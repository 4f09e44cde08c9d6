v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -1200 -1400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1200 -1360 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1200 -1320 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -1200 -1280 0 0 {name=p4 lab=inn}
C {devices/opin.sym} -1000 -1240 0 0 {name=p5 lab=vcmt}
C {devices/ipin.sym} -1200 -1200 0 0 {name=p6 lab=latch}
C {devices/ipin.sym} -1200 -1160 0 0 {name=p7 lab=cal}
C {devices/ipin.sym} -1200 -1120 0 0 {name=p8 lab=share}
C {devices/ipin.sym} -1200 -1080 0 0 {name=p9 lab=clr}
C {devices/ipin.sym} -1200 -1040 0 0 {name=p10 lab=pd}
C {devices/opin.sym} -1000 -1000 0 0 {name=p11 lab=outp}
C {devices/opin.sym} -1000 -960 0 0 {name=p12 lab=outn}
T {Bias and power-down} -1200 -850 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -1200 -700 0 0 {name=Mhead L=0.15 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {hvt header cuts every lvt path to vdd in power-down, about 13 nA less than a standard one at 70 C} -1110 -710 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -540 0 0 {name=Mbias L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -1180 -400 0 0 {name=Rbias W=0.35 L=105 model=res_high_po spiceprefix=X mult=1}
T {about 10 uA from res_high_po into the diode} -1110 -550 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -240 0 0 {name=Mtail L=1 W=32 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {4x mirror, 40 uA preamplifier tail} -1110 -250 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -100 0 0 {name=Mauxtailp L=1 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 40 0 0 {name=Mauxtailn L=1 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {8 uA each, 16 uA auxiliary tail in total} -1110 -30 0 0 0.35 0.35 {}
T {vcmt and vcalh} -1200 200 0 0 0.6 0.6 {}
C {sky130_fd_pr/res_high_po.sym} -1180 300 0 0 {name=Rdiv1 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1180 420 0 0 {name=Rdiv2 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1180 540 0 0 {name=Rdiv3 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} -1180 660 0 0 {name=Rdiv4 W=0.35 L=48 model=res_high_po spiceprefix=X mult=1}
T {four equal units, so vcalh = 2 vcmt exactly} -1110 470 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 660 0 0 {name=Cvcmt model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} -800 420 0 0 {name=Cvcalh model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
T {reservoir for the top-plate resets} -740 630 0 0 0.35 0.35 {}
T {Preamplifier} -300 -1550 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -1400 0 0 {name=Minp L=0.5 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1400 0 0 {name=Minn L=0.5 W=28 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {pair WL = 14 um2 for about 4 mV sigma, gm about 0.26 mS} -320 -1490 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -1240 0 0 {name=Mauxp L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -1240 0 0 {name=Mauxn L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} -140 -1100 0 0 {name=Rdeg W=0.35 L=40 model=res_high_po spiceprefix=X mult=1}
T {degeneration sets V_cal gain near 0.09} -80 -1110 0 0 0.35 0.35 {}
C {sky130_fd_pr/res_high_po.sym} -280 -940 0 0 {name=Rloadp W=0.69 L=30 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 20 -940 0 0 {name=Rloadn W=0.69 L=30 model=res_high_po spiceprefix=X mult=1}
T {about 15 kohm, output common mode near 0.45 V} 100 -950 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} -300 -780 0 0 {name=Meq L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 0 -780 0 0 {name=Mshort L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Meq drawn as two 0.42 um halves turned opposite ways, so latchb kicks ampp and ampn alike} -300 -830 0 0 0.35 0.35 {}
T {input short, 0.13 to 0.19 ns with the DAC top plates, so 310 mV falls under 1.8 mV within 1 ns} 80 -790 0 0 0.35 0.35 {}
T {StrongARM latch} 700 -1550 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 850 -1400 0 0 {name=Mltail L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -1240 0 0 {name=Mlatp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1240 0 0 {name=Mlatn L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {WL = 1.4 um2, about 13 mV sigma} 1080 -1250 0 0 0.35 0.35 {}
T {resets 0.84: the StrongARM empties its drawn nodes within a 0.5 ns reset} 1080 -610 0 0 0.35 0.35 {}
T {W = 12 at most: in power-down it leaks through the input pair and the resets, about 0.8 nA/um at 70 C} 930 -1410 0 0 0.35 0.35 {}
T {cross pair lvt, P 4 / 0.35 and N 3: a standard pfet is barely on at 1.62 V and -10 C, and each node carries about 19 fF of drawn wiring} 1080 -930 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -1080 0 0 {name=Mcrossp L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -1080 0 0 {name=Mcrossn L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -920 0 0 {name=Mkeepp L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -920 0 0 {name=Mkeepn L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -760 0 0 {name=Mresetop L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -760 0 0 {name=Mreseton L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -600 0 0 {name=Mresetxp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -600 0 0 {name=Mresetxn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {Latch timing} 700 -450 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -300 0 0 {name=Minvp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 -160 0 0 {name=Minvn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latchb holds the equalizer on while latch is low} 790 -310 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mdelaypd L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 700 460 0 0 {name=Mfirepa L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1000 460 0 0 {name=Mfirepb L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 620 0 0 {name=Mfirena L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 700 760 0 0 {name=Mfirenb L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {reset follows latch at once, only the start of evaluation waits; N 4 pulls about 30 fF of drawn lreset down in 0.1 ns} 790 610 0 0 0.35 0.35 {}
T {Offset loop} 1900 -1550 0 0 0.6 0.6 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -1400 0 0 {name=Mdownp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -1400 0 0 {name=Mdownn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2050 -1260 0 0 {name=Mdump L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {outp high pulls storep to vss and lifts storen to vcalh} 2300 -1410 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 -1100 0 0 {name=Mupp L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2200 -1100 0 0 {name=Mupn L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2050 -960 0 0 {name=Mlift L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
T {lvt, so vcalh still passes at 1.62 V} 2300 -1110 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -800 0 0 {name=Cstorep model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -800 0 0 {name=Cstoren model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
T {C_s, 9.2 fF, the smallest MIM the kit draws} 2300 -810 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -640 0 0 {name=Mpdp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -640 0 0 {name=Mpdn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {in power-down every far side rests on vss (vcmt collapses too)} 2300 -650 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -480 0 0 {name=Msharep L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -480 0 0 {name=Msharen L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -320 0 0 {name=Mclearp L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 2200 -320 0 0 {name=Mclearn L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 -160 0 0 {name=Ccalp model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1920 40 0 0 {name=Ccalp2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 -160 0 0 {name=Ccaln model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2220 40 0 0 {name=Ccaln2 model=cap_mim_m3_1 W=26 L=26 MF=1 spiceprefix=X}
T {C_cal of two 26 um MIMs a side (2.7 pF), drawn as two because the kit's generator stops at 30 um: a loop step near 0.5 mV at the ADC input} 2300 -170 0 0 0.35 0.35 {}
C {devices/lab_pin.sym} -1180 -670 0 1 {name=l1 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1220 -700 0 0 {name=l2 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} -1180 -730 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1180 -700 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1180 -510 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -1220 -540 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -1180 -570 0 1 {name=l7 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1180 -540 0 1 {name=l8 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1180 -430 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -1180 -370 0 1 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1200 -400 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1180 -210 0 1 {name=l12 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -1220 -240 0 0 {name=l13 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -1180 -270 0 1 {name=l14 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1180 -240 0 1 {name=l15 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1180 -70 0 1 {name=l16 sig_type=std_logic lab=auxsp}
C {devices/lab_pin.sym} -1220 -100 0 0 {name=l17 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -1180 -130 0 1 {name=l18 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1180 -100 0 1 {name=l19 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1180 70 0 1 {name=l20 sig_type=std_logic lab=auxsn}
C {devices/lab_pin.sym} -1220 40 0 0 {name=l21 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} -1180 10 0 1 {name=l22 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1180 40 0 1 {name=l23 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1180 270 0 1 {name=l24 sig_type=std_logic lab=vdda}
C {devices/lab_pin.sym} -1180 330 0 1 {name=l25 sig_type=std_logic lab=divmid}
C {devices/lab_pin.sym} -1200 300 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1180 390 0 1 {name=l27 sig_type=std_logic lab=divmid}
C {devices/lab_pin.sym} -1180 450 0 1 {name=l28 sig_type=std_logic lab=vcalh}
C {devices/lab_pin.sym} -1200 420 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1180 510 0 1 {name=l30 sig_type=std_logic lab=vcalh}
C {devices/lab_pin.sym} -1180 570 0 1 {name=l31 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} -1200 540 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1180 630 0 1 {name=l33 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} -1180 690 0 1 {name=l34 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1200 660 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -800 630 0 1 {name=l36 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} -800 690 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -800 390 0 1 {name=l38 sig_type=std_logic lab=vcalh}
C {devices/lab_pin.sym} -800 450 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -1370 0 1 {name=l40 sig_type=std_logic lab=ampn}
C {devices/lab_pin.sym} -320 -1400 0 0 {name=l41 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -280 -1430 0 1 {name=l42 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -280 -1400 0 1 {name=l43 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -1370 0 1 {name=l44 sig_type=std_logic lab=ampp}
C {devices/lab_pin.sym} -20 -1400 0 0 {name=l45 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 -1430 0 1 {name=l46 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 -1400 0 1 {name=l47 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} -280 -1210 0 1 {name=l48 sig_type=std_logic lab=ampn}
C {devices/lab_pin.sym} -320 -1240 0 0 {name=l49 sig_type=std_logic lab=calp}
C {devices/lab_pin.sym} -280 -1270 0 1 {name=l50 sig_type=std_logic lab=auxsp}
C {devices/lab_pin.sym} -280 -1240 0 1 {name=l51 sig_type=std_logic lab=auxsp}
C {devices/lab_pin.sym} 20 -1210 0 1 {name=l52 sig_type=std_logic lab=ampp}
C {devices/lab_pin.sym} -20 -1240 0 0 {name=l53 sig_type=std_logic lab=caln}
C {devices/lab_pin.sym} 20 -1270 0 1 {name=l54 sig_type=std_logic lab=auxsn}
C {devices/lab_pin.sym} 20 -1240 0 1 {name=l55 sig_type=std_logic lab=auxsn}
C {devices/lab_pin.sym} -140 -1130 0 1 {name=l56 sig_type=std_logic lab=auxsp}
C {devices/lab_pin.sym} -140 -1070 0 1 {name=l57 sig_type=std_logic lab=auxsn}
C {devices/lab_pin.sym} -160 -1100 0 0 {name=l58 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -970 0 1 {name=l59 sig_type=std_logic lab=ampn}
C {devices/lab_pin.sym} -280 -910 0 1 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -300 -940 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -970 0 1 {name=l62 sig_type=std_logic lab=ampp}
C {devices/lab_pin.sym} 20 -910 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 -940 0 0 {name=l64 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 -810 0 1 {name=l65 sig_type=std_logic lab=ampp}
C {devices/lab_pin.sym} -320 -780 0 0 {name=l66 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} -280 -750 0 1 {name=l67 sig_type=std_logic lab=ampn}
C {devices/lab_pin.sym} -280 -780 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -810 0 1 {name=l69 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -20 -780 0 0 {name=l70 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 20 -750 0 1 {name=l71 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 20 -780 0 1 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 870 -1370 0 1 {name=l77 sig_type=std_logic lab=ltail}
C {devices/lab_pin.sym} 830 -1400 0 0 {name=l78 sig_type=std_logic lab=lreset}
C {devices/lab_pin.sym} 870 -1430 0 1 {name=l79 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 870 -1400 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -1210 0 1 {name=l81 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 680 -1240 0 0 {name=l82 sig_type=std_logic lab=ampn}
C {devices/lab_pin.sym} 720 -1270 0 1 {name=l83 sig_type=std_logic lab=ltail}
C {devices/lab_pin.sym} 720 -1240 0 1 {name=l84 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -1210 0 1 {name=l85 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 980 -1240 0 0 {name=l86 sig_type=std_logic lab=ampp}
C {devices/lab_pin.sym} 1020 -1270 0 1 {name=l87 sig_type=std_logic lab=ltail}
C {devices/lab_pin.sym} 1020 -1240 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -1050 0 1 {name=l89 sig_type=std_logic lab=decidep}
C {devices/lab_pin.sym} 680 -1080 0 0 {name=l90 sig_type=std_logic lab=deciden}
C {devices/lab_pin.sym} 720 -1110 0 1 {name=l91 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 720 -1080 0 1 {name=l92 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -1050 0 1 {name=l93 sig_type=std_logic lab=deciden}
C {devices/lab_pin.sym} 980 -1080 0 0 {name=l94 sig_type=std_logic lab=decidep}
C {devices/lab_pin.sym} 1020 -1110 0 1 {name=l95 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 1020 -1080 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -950 0 1 {name=l97 sig_type=std_logic lab=decidep}
C {devices/lab_pin.sym} 680 -920 0 0 {name=l98 sig_type=std_logic lab=deciden}
C {devices/lab_pin.sym} 720 -890 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -920 0 1 {name=l100 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -950 0 1 {name=l101 sig_type=std_logic lab=deciden}
C {devices/lab_pin.sym} 980 -920 0 0 {name=l102 sig_type=std_logic lab=decidep}
C {devices/lab_pin.sym} 1020 -890 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -920 0 1 {name=l104 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -790 0 1 {name=l105 sig_type=std_logic lab=decidep}
C {devices/lab_pin.sym} 680 -760 0 0 {name=l106 sig_type=std_logic lab=lreset}
C {devices/lab_pin.sym} 720 -730 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -760 0 1 {name=l108 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -790 0 1 {name=l109 sig_type=std_logic lab=deciden}
C {devices/lab_pin.sym} 980 -760 0 0 {name=l110 sig_type=std_logic lab=lreset}
C {devices/lab_pin.sym} 1020 -730 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -760 0 1 {name=l112 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l113 sig_type=std_logic lab=xp}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l114 sig_type=std_logic lab=lreset}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l116 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l117 sig_type=std_logic lab=xn}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l118 sig_type=std_logic lab=lreset}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l120 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -270 0 1 {name=l125 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l126 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -300 0 1 {name=l128 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -190 0 1 {name=l129 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 680 -160 0 0 {name=l130 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l131 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 -160 0 1 {name=l132 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 30 0 1 {name=l133 sig_type=std_logic lab=delaymid}
C {devices/lab_pin.sym} 680 0 0 0 {name=l134 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l135 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 0 0 1 {name=l136 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 490 0 1 {name=l149 sig_type=std_logic lab=lreset}
C {devices/lab_pin.sym} 680 460 0 0 {name=l150 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 720 430 0 1 {name=l151 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 460 0 1 {name=l152 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 490 0 1 {name=l153 sig_type=std_logic lab=lreset}
C {devices/lab_pin.sym} 980 460 0 0 {name=l154 sig_type=std_logic lab=latchd}
C {devices/lab_pin.sym} 1020 430 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 460 0 1 {name=l156 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 590 0 1 {name=l157 sig_type=std_logic lab=lreset}
C {devices/lab_pin.sym} 680 620 0 0 {name=l158 sig_type=std_logic lab=latch}
C {devices/lab_pin.sym} 720 650 0 1 {name=l159 sig_type=std_logic lab=firemid}
C {devices/lab_pin.sym} 720 620 0 1 {name=l160 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 730 0 1 {name=l161 sig_type=std_logic lab=firemid}
C {devices/lab_pin.sym} 680 760 0 0 {name=l162 sig_type=std_logic lab=latchd}
C {devices/lab_pin.sym} 720 790 0 1 {name=l163 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 760 0 1 {name=l164 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -1430 0 1 {name=l165 sig_type=std_logic lab=storep}
C {devices/lab_pin.sym} 1880 -1400 0 0 {name=l166 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1920 -1370 0 1 {name=l167 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 1920 -1400 0 1 {name=l168 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -1430 0 1 {name=l169 sig_type=std_logic lab=storen}
C {devices/lab_pin.sym} 2180 -1400 0 0 {name=l170 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2220 -1370 0 1 {name=l171 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2220 -1400 0 1 {name=l172 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2070 -1290 0 1 {name=l173 sig_type=std_logic lab=dump}
C {devices/lab_pin.sym} 2030 -1260 0 0 {name=l174 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 2070 -1230 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2070 -1260 0 1 {name=l176 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -1130 0 1 {name=l177 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 1880 -1100 0 0 {name=l178 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1920 -1070 0 1 {name=l179 sig_type=std_logic lab=storep}
C {devices/lab_pin.sym} 1920 -1100 0 1 {name=l180 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -1130 0 1 {name=l181 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 2180 -1100 0 0 {name=l182 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 2220 -1070 0 1 {name=l183 sig_type=std_logic lab=storen}
C {devices/lab_pin.sym} 2220 -1100 0 1 {name=l184 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2070 -990 0 1 {name=l185 sig_type=std_logic lab=vcalh}
C {devices/lab_pin.sym} 2030 -960 0 0 {name=l186 sig_type=std_logic lab=cal}
C {devices/lab_pin.sym} 2070 -930 0 1 {name=l187 sig_type=std_logic lab=lift}
C {devices/lab_pin.sym} 2070 -960 0 1 {name=l188 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -830 0 1 {name=l189 sig_type=std_logic lab=storep}
C {devices/lab_pin.sym} 1920 -770 0 1 {name=l190 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -830 0 1 {name=l191 sig_type=std_logic lab=storen}
C {devices/lab_pin.sym} 2220 -770 0 1 {name=l192 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -670 0 1 {name=l197 sig_type=std_logic lab=storep}
C {devices/lab_pin.sym} 1880 -640 0 0 {name=l198 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1920 -610 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -640 0 1 {name=l200 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -670 0 1 {name=l201 sig_type=std_logic lab=storen}
C {devices/lab_pin.sym} 2180 -640 0 0 {name=l202 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 2220 -610 0 1 {name=l203 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -640 0 1 {name=l204 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -510 0 1 {name=l205 sig_type=std_logic lab=storep}
C {devices/lab_pin.sym} 1880 -480 0 0 {name=l206 sig_type=std_logic lab=share}
C {devices/lab_pin.sym} 1920 -450 0 1 {name=l207 sig_type=std_logic lab=calp}
C {devices/lab_pin.sym} 1920 -480 0 1 {name=l208 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -510 0 1 {name=l209 sig_type=std_logic lab=storen}
C {devices/lab_pin.sym} 2180 -480 0 0 {name=l210 sig_type=std_logic lab=share}
C {devices/lab_pin.sym} 2220 -450 0 1 {name=l211 sig_type=std_logic lab=caln}
C {devices/lab_pin.sym} 2220 -480 0 1 {name=l212 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -350 0 1 {name=l213 sig_type=std_logic lab=calp}
C {devices/lab_pin.sym} 1880 -320 0 0 {name=l214 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 1920 -290 0 1 {name=l215 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 1920 -320 0 1 {name=l216 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -350 0 1 {name=l217 sig_type=std_logic lab=caln}
C {devices/lab_pin.sym} 2180 -320 0 0 {name=l218 sig_type=std_logic lab=clr}
C {devices/lab_pin.sym} 2220 -290 0 1 {name=l219 sig_type=std_logic lab=vcmt}
C {devices/lab_pin.sym} 2220 -320 0 1 {name=l220 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 -190 0 1 {name=l221 sig_type=std_logic lab=calp}
C {devices/lab_pin.sym} 1920 -130 0 1 {name=l222 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 -190 0 1 {name=l223 sig_type=std_logic lab=caln}
C {devices/lab_pin.sym} 2220 -130 0 1 {name=l224 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1920 10 0 1 {name=l300 sig_type=std_logic lab=calp}
C {devices/lab_pin.sym} 1920 70 0 1 {name=l301 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2220 10 0 1 {name=l302 sig_type=std_logic lab=caln}
C {devices/lab_pin.sym} 2220 70 0 1 {name=l303 sig_type=std_logic lab=vss}

T {standard-Vt header, so the replica cannot charge in power-down; header and Mrepp wide, so their resistance adds little to Rrep at ss_cold} 790 10 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 140 0 0 {name=Mrepp L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 110 0 1 {name=l225 sig_type=std_logic lab=delaymid}
C {devices/lab_pin.sym} 680 140 0 0 {name=l226 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 720 170 0 1 {name=l227 sig_type=std_logic lab=reptop}
C {devices/lab_pin.sym} 720 140 0 1 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1180 140 0 0 {name=Rrep W=0.69 L=30 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 110 0 1 {name=l229 sig_type=std_logic lab=reptop}
C {devices/lab_pin.sym} 1180 170 0 1 {name=l230 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1160 140 0 0 {name=l231 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1320 140 0 0 {name=Crep model=cap_mim_m3_1 W=4.6 L=4.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1320 110 0 1 {name=l232 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l233 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=Mrepn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 250 0 1 {name=l234 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 680 280 0 0 {name=l235 sig_type=std_logic lab=latchb}
C {devices/lab_pin.sym} 720 310 0 1 {name=l236 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 280 0 1 {name=l237 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 280 0 0 {name=Mrepnpd L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 250 0 1 {name=l238 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 980 280 0 0 {name=l239 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1020 310 0 1 {name=l240 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 280 0 1 {name=l241 sig_type=std_logic lab=vss}
T {replica of the preamplifier load: the same res_high_po as Rloadp into C_rep} 1400 130 0 0 0.35 0.35 {}
T {C_rep 4.6 with about 11 fF of drawn replica wiring: fire at least 2.3 preamplifier time constants after the equalizer opens, tightest at tt} 1400 160 0 0 0.35 0.35 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 280 0 0 {name=Mdetp L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 250 0 1 {name=l242 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l243 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1620 310 0 1 {name=l244 sig_type=std_logic lab=settled_n}
C {devices/lab_pin.sym} 1620 280 0 1 {name=l245 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 420 0 0 {name=Mdetn L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 390 0 1 {name=l246 sig_type=std_logic lab=settled_n}
C {devices/lab_pin.sym} 1580 420 0 0 {name=l247 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l248 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l249 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1800 280 0 0 {name=Msetp L=0.15 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 250 0 1 {name=l250 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 280 0 0 {name=l251 sig_type=std_logic lab=settled_n}
C {devices/lab_pin.sym} 1820 310 0 1 {name=l252 sig_type=std_logic lab=latchd}
C {devices/lab_pin.sym} 1820 280 0 1 {name=l253 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1800 420 0 0 {name=Msetn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 390 0 1 {name=l254 sig_type=std_logic lab=latchd}
C {devices/lab_pin.sym} 1780 420 0 0 {name=l255 sig_type=std_logic lab=settled_n}
C {devices/lab_pin.sym} 1820 450 0 1 {name=l256 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 420 0 1 {name=l257 sig_type=std_logic lab=vss}
T {P 2 / N 2: threshold near vdd/2, so the delay is about 0.7 R C at every supply; the gates add little to R C at ss_cold} 1600 200 0 0 0.35 0.35 {}
T {Output buffers} 1200 -760 0 0 0.6 0.6 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -600 0 0 {name=Mbuf1p L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -630 0 1 {name=l258 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1180 -600 0 0 {name=l259 sig_type=std_logic lab=decidep}
C {devices/lab_pin.sym} 1220 -570 0 1 {name=l260 sig_type=std_logic lab=bufferp}
C {devices/lab_pin.sym} 1220 -600 0 1 {name=l261 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -460 0 0 {name=Mbuf1pn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -490 0 1 {name=l262 sig_type=std_logic lab=bufferp}
C {devices/lab_pin.sym} 1180 -460 0 0 {name=l263 sig_type=std_logic lab=decidep}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l264 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -460 0 1 {name=l265 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1320 -600 0 0 {name=Mbuf2p L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1340 -630 0 1 {name=l266 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1300 -600 0 0 {name=l267 sig_type=std_logic lab=bufferp}
C {devices/lab_pin.sym} 1340 -570 0 1 {name=l268 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1340 -600 0 1 {name=l269 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1320 -460 0 0 {name=Mbuf2pn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -490 0 1 {name=l270 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1300 -460 0 0 {name=l271 sig_type=std_logic lab=bufferp}
C {devices/lab_pin.sym} 1340 -430 0 1 {name=l272 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1340 -460 0 1 {name=l273 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -600 0 0 {name=Mbuf1n L=0.15 W=0.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -630 0 1 {name=l274 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1480 -600 0 0 {name=l275 sig_type=std_logic lab=deciden}
C {devices/lab_pin.sym} 1520 -570 0 1 {name=l276 sig_type=std_logic lab=buffern}
C {devices/lab_pin.sym} 1520 -600 0 1 {name=l277 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -460 0 0 {name=Mbuf1nn L=0.15 W=1.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -490 0 1 {name=l278 sig_type=std_logic lab=buffern}
C {devices/lab_pin.sym} 1480 -460 0 0 {name=l279 sig_type=std_logic lab=deciden}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l280 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1520 -460 0 1 {name=l281 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1620 -600 0 0 {name=Mbuf2n L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1640 -630 0 1 {name=l282 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1600 -600 0 0 {name=l283 sig_type=std_logic lab=buffern}
C {devices/lab_pin.sym} 1640 -570 0 1 {name=l284 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1640 -600 0 1 {name=l285 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1620 -460 0 0 {name=Mbuf2nn L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1640 -490 0 1 {name=l286 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1600 -460 0 0 {name=l287 sig_type=std_logic lab=buffern}
C {devices/lab_pin.sym} 1640 -430 0 1 {name=l288 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1640 -460 0 1 {name=l289 sig_type=std_logic lab=vss}
T {two equal inverters a side keep the StrongARM load symmetric and its polarity} 1200 -700 0 0 0.35 0.35 {}
T {inside the cell only, the route to sar_logic is in its own schematic} 1780 -400 0 0 0.35 0.35 {}
T {first stage P 0.6 / N 1.5: a light load on each StrongARM node, and a low threshold, so the rising node switches it early} 1200 -670 0 0 0.35 0.35 {}
T {second stage P 4 / N 1 drives sar_logic inputs, the store switches and about 27 fF of drawn wiring} 1200 -640 0 0 0.35 0.35 {}
T {hvt pull-ups: they hold off with vdd across them in power-down, where a standard pfet leaks about 3 nA/um at 70 C} 1200 -610 0 0 0.35 0.35 {}
C {devices/capa.sym} 6300 -1240 0 0 {name=Cwireap m=1 value=2f}
C {devices/capa.sym} 6400 -1240 0 0 {name=Cwirean m=1 value=2f}
C {devices/capa.sym} 7300 -1080 0 0 {name=Cwireop m=1 value=1f}
C {devices/capa.sym} 7400 -1080 0 0 {name=Cwireon m=1 value=1f}
C {devices/capa.sym} 8420 -800 0 0 {name=Cwiresp m=1 value=0.5f}
C {devices/capa.sym} 8520 -800 0 0 {name=Cwiresn m=1 value=0.5f}
C {devices/lab_pin.sym} 6300 -1270 0 1 {name=l73 sig_type=std_logic lab=ampp}
C {devices/lab_pin.sym} 6300 -1210 0 1 {name=l74 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 6400 -1270 0 1 {name=l75 sig_type=std_logic lab=ampn}
C {devices/lab_pin.sym} 6400 -1210 0 1 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7300 -1110 0 1 {name=l121 sig_type=std_logic lab=decidep}
C {devices/lab_pin.sym} 7300 -1050 0 1 {name=l122 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 7400 -1110 0 1 {name=l123 sig_type=std_logic lab=deciden}
C {devices/lab_pin.sym} 7400 -1050 0 1 {name=l124 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8420 -830 0 1 {name=l193 sig_type=std_logic lab=storep}
C {devices/lab_pin.sym} 8420 -770 0 1 {name=l194 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 8520 -830 0 1 {name=l195 sig_type=std_logic lab=storen}
C {devices/lab_pin.sym} 8520 -770 0 1 {name=l196 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7800 -600 0 0 {name=Cwirebp m=1 value=0.5f}
C {devices/lab_pin.sym} 7800 -630 0 1 {name=l290 sig_type=std_logic lab=bufferp}
C {devices/lab_pin.sym} 7800 -570 0 1 {name=l291 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7900 -600 0 0 {name=Cwirebn m=1 value=0.5f}
C {devices/lab_pin.sym} 7900 -630 0 1 {name=l292 sig_type=std_logic lab=buffern}
C {devices/lab_pin.sym} 7900 -570 0 1 {name=l293 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7800 -460 0 0 {name=Cwireoutp m=1 value=1f}
C {devices/lab_pin.sym} 7800 -490 0 1 {name=l294 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 7800 -430 0 1 {name=l295 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7900 -460 0 0 {name=Cwireoutn m=1 value=1f}
C {devices/lab_pin.sym} 7900 -490 0 1 {name=l296 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 7900 -430 0 1 {name=l297 sig_type=std_logic lab=vss}
C {devices/capa.sym} 7400 280 0 0 {name=Cwirerep m=1 value=1f}
C {devices/lab_pin.sym} 7400 250 0 1 {name=l298 sig_type=std_logic lab=replica}
C {devices/lab_pin.sym} 7400 310 0 1 {name=l299 sig_type=std_logic lab=vss}
T {estimated wire loads of a compact drawing; the extracted layout replaces them, and LVS compares the layout with this netlist less the Cwire capacitors} 6260 -1400 0 0 0.35 0.35 {}
