v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -700 -200 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -700 -170 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -700 -140 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -700 -110 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} -700 -80 0 0 {name=p5 lab=rst_n}
C {devices/ipin.sym} -700 -50 0 0 {name=p6 lab=outp}
C {devices/ipin.sym} -700 -20 0 0 {name=p7 lab=outn}
C {devices/opin.sym} -700 10 0 0 {name=p8 lab=tsw}
C {devices/opin.sym} -700 40 0 0 {name=p9 lab=trk}
C {devices/opin.sym} -700 70 0 0 {name=p10 lab=b5}
C {devices/opin.sym} -700 100 0 0 {name=p11 lab=b4}
C {devices/opin.sym} -700 130 0 0 {name=p12 lab=b3}
C {devices/opin.sym} -700 160 0 0 {name=p13 lab=b2}
C {devices/opin.sym} -700 190 0 0 {name=p14 lab=b1}
C {devices/opin.sym} -700 220 0 0 {name=p15 lab=b0}
C {devices/opin.sym} -700 250 0 0 {name=p16 lab=latch}
C {devices/opin.sym} -700 280 0 0 {name=p17 lab=cal}
C {devices/opin.sym} -700 310 0 0 {name=p18 lab=share}
C {devices/opin.sym} -700 340 0 0 {name=p19 lab=clr}
C {devices/opin.sym} -700 370 0 0 {name=p20 lab=d5}
C {devices/opin.sym} -700 400 0 0 {name=p21 lab=d4}
C {devices/opin.sym} -700 430 0 0 {name=p22 lab=d3}
C {devices/opin.sym} -700 460 0 0 {name=p23 lab=d2}
C {devices/opin.sym} -700 490 0 0 {name=p24 lab=d1}
C {devices/opin.sym} -700 520 0 0 {name=p25 lab=d0}
C {devices/opin.sym} -700 550 0 0 {name=p26 lab=done}
C {devices/opin.sym} -700 580 0 0 {name=p27 lab=caldone}
C {devices/opin.sym} -700 610 0 0 {name=p28 lab=eoc}
C {devices/opin.sym} -700 640 0 0 {name=p29 lab=clkg}
T {Asynchronous SAR control after section 3.5 of High-Speed Analog-to-Digital Converters for Digital Communication Systems (B. T. Reyes).} 0 -200 0 0 0.3 0.3 {}
T {Every PMOS is drawn at L = 0.18 um, where its off current at 70 C is about fifty times lower than at 0.15 um.} 0 -160 0 0 0.3 0.3 {}
T {Dynamic nodes are precharged while conv is low and the C2MOS latches are open while clkg is low, so in power-down every node is driven to a rail.} 0 -120 0 0 0.3 0.3 {}
T {Clock gate} -100 110 0 0 0.5 0.5 {}
T {The enable latch is clocked by clkg_n instead of an inverted clk, so with the gate closed nothing toggles in power-down.} -100 145 0 0 0.25 0.25 {}
C {sar_logic_ckinv.sym} 0 270 0 0 {name=xenable}
C {devices/lab_pin.sym} -80 250 0 0 {name=l1 lab=pd}
C {devices/lab_pin.sym} -80 270 0 0 {name=l2 lab=clkg_n}
C {devices/lab_pin.sym} -80 290 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 80 270 0 1 {name=l4 lab=enable}
C {devices/lab_pin.sym} 0 210 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 0 330 0 0 {name=l6 lab=vss}
C {sar_logic_inv.sym} 520 270 0 0 {name=xenable_n}
C {devices/lab_pin.sym} 440 270 0 0 {name=l7 lab=enable}
C {devices/lab_pin.sym} 600 270 0 1 {name=l8 lab=enable_n}
C {devices/lab_pin.sym} 520 230 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 520 310 0 0 {name=l10 lab=vss}
C {sar_logic_ckinv.sym} 1040 270 0 0 {name=xkeep_enable}
C {devices/lab_pin.sym} 960 250 0 0 {name=l11 lab=enable_n}
C {devices/lab_pin.sym} 960 270 0 0 {name=l12 lab=clk}
C {devices/lab_pin.sym} 960 290 0 0 {name=l13 lab=clkg_n}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l14 lab=enable}
C {devices/lab_pin.sym} 1040 210 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1040 330 0 0 {name=l16 lab=vss}
C {sar_logic_nand2.sym} 1560 270 0 0 {name=xgate wn=1.26 wp=1.68}
C {devices/lab_pin.sym} 1480 260 0 0 {name=l17 lab=enable}
C {devices/lab_pin.sym} 1480 280 0 0 {name=l18 lab=clk}
C {devices/lab_pin.sym} 1640 270 0 1 {name=l19 lab=clkg_n}
C {devices/lab_pin.sym} 1560 220 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1560 320 0 0 {name=l21 lab=vss}
T {drives the tsw driver and clkg} 1460 340 0 0 0.2 0.2 {layer=8}
C {sar_logic_inv.sym} 2080 270 0 0 {name=xclkg wn=0.64 wp=1.26}
C {devices/lab_pin.sym} 2000 270 0 0 {name=l22 lab=clkg_n}
C {devices/lab_pin.sym} 2160 270 0 1 {name=l23 lab=clkg}
C {devices/lab_pin.sym} 2080 230 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 2080 310 0 0 {name=l25 lab=vss}
T {sequencer clock, about 20 fF} 1980 340 0 0 0.2 0.2 {layer=8}
T {Track phase} -100 540 0 0 0.5 0.5 {}
T {tracked is set by a track phase and cleared by pd, so a power-down released while clk is high never starts a conversion on an unsampled DAC.} -100 575 0 0 0.25 0.25 {}
C {sar_logic_nor2.sym} 0 700 0 0 {name=xtracked}
C {devices/lab_pin.sym} -80 690 0 0 {name=l26 lab=pd}
C {devices/lab_pin.sym} -80 710 0 0 {name=l27 lab=tracked_n}
C {devices/lab_pin.sym} 80 700 0 1 {name=l28 lab=tracked}
C {devices/lab_pin.sym} 0 650 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 0 750 0 0 {name=l30 lab=vss}
C {sar_logic_nor2.sym} 520 700 0 0 {name=xtracked_n}
C {devices/lab_pin.sym} 440 690 0 0 {name=l31 lab=trk}
C {devices/lab_pin.sym} 440 710 0 0 {name=l32 lab=tracked}
C {devices/lab_pin.sym} 600 700 0 1 {name=l33 lab=tracked_n}
C {devices/lab_pin.sym} 520 650 0 0 {name=l34 lab=vdd}
C {devices/lab_pin.sym} 520 750 0 0 {name=l35 lab=vss}
C {sar_logic_inv.sym} 1040 700 0 0 {name=xtsw wn=1.5 wp=3}
C {devices/lab_pin.sym} 960 700 0 0 {name=l36 lab=clkg_n}
C {devices/lab_pin.sym} 1120 700 0 1 {name=l37 lab=tsw}
C {devices/lab_pin.sym} 1040 660 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1040 740 0 0 {name=l39 lab=vss}
T {100 fF of top-plate switches} 940 770 0 0 0.2 0.2 {layer=8}
C {sar_logic_inv.sym} 1560 700 0 0 {name=xtrk_n wn=0.64 wp=1.26}
C {devices/lab_pin.sym} 1480 700 0 0 {name=l40 lab=tsw}
C {devices/lab_pin.sym} 1640 700 0 1 {name=l41 lab=trk_n}
C {devices/lab_pin.sym} 1560 660 0 0 {name=l42 lab=vdd}
C {devices/lab_pin.sym} 1560 740 0 0 {name=l43 lab=vss}
C {sar_logic_inv.sym} 0 930 0 0 {name=xtrk wn=1.5 wp=3}
C {devices/lab_pin.sym} -80 930 0 0 {name=l44 lab=trk_n}
C {devices/lab_pin.sym} 80 930 0 1 {name=l45 lab=trk}
C {devices/lab_pin.sym} 0 890 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 0 970 0 0 {name=l47 lab=vss}
T {100 fF of bottom-plate switches} -100 1000 0 0 0.2 0.2 {layer=8}
C {sar_logic_nand3.sym} 520 930 0 0 {name=xconv_n}
C {devices/lab_pin.sym} 440 910 0 0 {name=l48 lab=trk_n}
C {devices/lab_pin.sym} 440 930 0 0 {name=l49 lab=tracked}
C {devices/lab_pin.sym} 440 950 0 0 {name=l50 lab=clkg_n}
C {devices/lab_pin.sym} 600 930 0 1 {name=l51 lab=conv_n}
C {devices/lab_pin.sym} 520 870 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 520 990 0 0 {name=l53 lab=vss}
C {sar_logic_inv.sym} 1040 930 0 0 {name=xconv wn=0.64 wp=1.26}
C {devices/lab_pin.sym} 960 930 0 0 {name=l54 lab=conv_n}
C {devices/lab_pin.sym} 1120 930 0 1 {name=l55 lab=conv}
C {devices/lab_pin.sym} 1040 890 0 0 {name=l56 lab=vdd}
C {devices/lab_pin.sym} 1040 970 0 0 {name=l57 lab=vss}
T {about 15 fF of precharge gates} 940 1000 0 0 0.2 0.2 {layer=8}
T {Valid detector} -100 1200 0 0 0.5 0.5 {}
C {sar_logic_nor2.sym} 0 1335 0 0 {name=xvalid_n wn=0.64 wp=1.26}
C {devices/lab_pin.sym} -80 1325 0 0 {name=l58 lab=outp}
C {devices/lab_pin.sym} -80 1345 0 0 {name=l59 lab=outn}
C {devices/lab_pin.sym} 80 1335 0 1 {name=l60 lab=valid_n}
C {devices/lab_pin.sym} 0 1285 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 0 1385 0 0 {name=l62 lab=vss}
T {drives the settle reset and six stages} -100 1395 0 0 0.2 0.2 {layer=8}
C {sar_logic_inv.sym} 520 1335 0 0 {name=xvalid wn=0.64 wp=1.26}
C {devices/lab_pin.sym} 440 1335 0 0 {name=l63 lab=valid_n}
C {devices/lab_pin.sym} 600 1335 0 1 {name=l64 lab=valid}
C {devices/lab_pin.sym} 520 1295 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 520 1375 0 0 {name=l66 lab=vss}
C {sar_logic_inv.sym} 1040 1335 0 0 {name=xoutn_n}
C {devices/lab_pin.sym} 960 1335 0 0 {name=l67 lab=outn}
C {devices/lab_pin.sym} 1120 1335 0 1 {name=l68 lab=outn_n}
C {devices/lab_pin.sym} 1040 1295 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1040 1375 0 0 {name=l70 lab=vss}
T {Dynamic shift register} -100 1585 0 0 0.5 0.5 {}
T {A trial stage fires on a decision (valid high), the next arm stage once the comparator is back in reset (valid_n high).} -100 1620 0 0 0.25 0.25 {}
C {sar_logic_stage.sym} 0 1745 0 0 {name=xtrial4}
C {devices/lab_pin.sym} -80 1725 0 0 {name=l71 lab=conv}
C {devices/lab_pin.sym} -80 1745 0 0 {name=l72 lab=valid}
C {devices/lab_pin.sym} -80 1765 0 0 {name=l73 lab=conv}
C {devices/lab_pin.sym} 80 1735 0 1 {name=l74 lab=trial4_n}
C {devices/lab_pin.sym} 80 1755 0 1 {name=l75 lab=trial4}
C {devices/lab_pin.sym} 0 1685 0 0 {name=l76 lab=vdd}
C {devices/lab_pin.sym} 0 1805 0 0 {name=l77 lab=vss}
C {sar_logic_stage.sym} 520 1745 0 0 {name=xarm3}
C {devices/lab_pin.sym} 440 1725 0 0 {name=l78 lab=conv}
C {devices/lab_pin.sym} 440 1745 0 0 {name=l79 lab=valid_n}
C {devices/lab_pin.sym} 440 1765 0 0 {name=l80 lab=trial4}
C {devices/lab_pin.sym} 600 1735 0 1 {name=l81 lab=arm3_n}
C {devices/lab_pin.sym} 600 1755 0 1 {name=l82 lab=arm3}
C {devices/lab_pin.sym} 520 1685 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 520 1805 0 0 {name=l84 lab=vss}
C {sar_logic_stage.sym} 1040 1745 0 0 {name=xtrial3}
C {devices/lab_pin.sym} 960 1725 0 0 {name=l85 lab=conv}
C {devices/lab_pin.sym} 960 1745 0 0 {name=l86 lab=valid}
C {devices/lab_pin.sym} 960 1765 0 0 {name=l87 lab=arm3}
C {devices/lab_pin.sym} 1120 1735 0 1 {name=l88 lab=trial3_n}
C {devices/lab_pin.sym} 1120 1755 0 1 {name=l89 lab=trial3}
C {devices/lab_pin.sym} 1040 1685 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} 1040 1805 0 0 {name=l91 lab=vss}
C {sar_logic_stage.sym} 1560 1745 0 0 {name=xarm2}
C {devices/lab_pin.sym} 1480 1725 0 0 {name=l92 lab=conv}
C {devices/lab_pin.sym} 1480 1745 0 0 {name=l93 lab=valid_n}
C {devices/lab_pin.sym} 1480 1765 0 0 {name=l94 lab=trial3}
C {devices/lab_pin.sym} 1640 1735 0 1 {name=l95 lab=arm2_n}
C {devices/lab_pin.sym} 1640 1755 0 1 {name=l96 lab=arm2}
C {devices/lab_pin.sym} 1560 1685 0 0 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 1560 1805 0 0 {name=l98 lab=vss}
C {sar_logic_stage.sym} 2080 1745 0 0 {name=xtrial2}
C {devices/lab_pin.sym} 2000 1725 0 0 {name=l99 lab=conv}
C {devices/lab_pin.sym} 2000 1745 0 0 {name=l100 lab=valid}
C {devices/lab_pin.sym} 2000 1765 0 0 {name=l101 lab=arm2}
C {devices/lab_pin.sym} 2160 1735 0 1 {name=l102 lab=trial2_n}
C {devices/lab_pin.sym} 2160 1755 0 1 {name=l103 lab=trial2}
C {devices/lab_pin.sym} 2080 1685 0 0 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 2080 1805 0 0 {name=l105 lab=vss}
C {sar_logic_stage.sym} 2600 1745 0 0 {name=xarm1}
C {devices/lab_pin.sym} 2520 1725 0 0 {name=l106 lab=conv}
C {devices/lab_pin.sym} 2520 1745 0 0 {name=l107 lab=valid_n}
C {devices/lab_pin.sym} 2520 1765 0 0 {name=l108 lab=trial2}
C {devices/lab_pin.sym} 2680 1735 0 1 {name=l109 lab=arm1_n}
C {devices/lab_pin.sym} 2680 1755 0 1 {name=l110 lab=arm1}
C {devices/lab_pin.sym} 2600 1685 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 2600 1805 0 0 {name=l112 lab=vss}
C {sar_logic_stage.sym} 0 1975 0 0 {name=xtrial1}
C {devices/lab_pin.sym} -80 1955 0 0 {name=l113 lab=conv}
C {devices/lab_pin.sym} -80 1975 0 0 {name=l114 lab=valid}
C {devices/lab_pin.sym} -80 1995 0 0 {name=l115 lab=arm1}
C {devices/lab_pin.sym} 80 1965 0 1 {name=l116 lab=trial1_n}
C {devices/lab_pin.sym} 80 1985 0 1 {name=l117 lab=trial1}
C {devices/lab_pin.sym} 0 1915 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 0 2035 0 0 {name=l119 lab=vss}
C {sar_logic_stage.sym} 520 1975 0 0 {name=xarm0}
C {devices/lab_pin.sym} 440 1955 0 0 {name=l120 lab=conv}
C {devices/lab_pin.sym} 440 1975 0 0 {name=l121 lab=valid_n}
C {devices/lab_pin.sym} 440 1995 0 0 {name=l122 lab=trial1}
C {devices/lab_pin.sym} 600 1965 0 1 {name=l123 lab=arm0_n}
C {devices/lab_pin.sym} 600 1985 0 1 {name=l124 lab=arm0}
C {devices/lab_pin.sym} 520 1915 0 0 {name=l125 lab=vdd}
C {devices/lab_pin.sym} 520 2035 0 0 {name=l126 lab=vss}
C {sar_logic_stage.sym} 1040 1975 0 0 {name=xtrial0}
C {devices/lab_pin.sym} 960 1955 0 0 {name=l127 lab=conv}
C {devices/lab_pin.sym} 960 1975 0 0 {name=l128 lab=valid}
C {devices/lab_pin.sym} 960 1995 0 0 {name=l129 lab=arm0}
C {devices/lab_pin.sym} 1120 1965 0 1 {name=l130 lab=trial0_n}
C {devices/lab_pin.sym} 1120 1985 0 1 {name=l131 lab=trial0}
C {devices/lab_pin.sym} 1040 1915 0 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} 1040 2035 0 0 {name=l133 lab=vss}
C {sar_logic_stage.sym} 1560 1975 0 0 {name=xarm_last}
C {devices/lab_pin.sym} 1480 1955 0 0 {name=l134 lab=conv}
C {devices/lab_pin.sym} 1480 1975 0 0 {name=l135 lab=valid_n}
C {devices/lab_pin.sym} 1480 1995 0 0 {name=l136 lab=trial0}
C {devices/lab_pin.sym} 1640 1965 0 1 {name=l137 lab=arm_last_n}
C {devices/lab_pin.sym} 1640 1985 0 1 {name=l138 lab=arm_last}
C {devices/lab_pin.sym} 1560 1915 0 0 {name=l139 lab=vdd}
C {devices/lab_pin.sym} 1560 2035 0 0 {name=l140 lab=vss}
C {sar_logic_stage.sym} 2080 1975 0 0 {name=xdecided}
C {devices/lab_pin.sym} 2000 1955 0 0 {name=l141 lab=conv}
C {devices/lab_pin.sym} 2000 1975 0 0 {name=l142 lab=valid}
C {devices/lab_pin.sym} 2000 1995 0 0 {name=l143 lab=arm_last}
C {devices/lab_pin.sym} 2160 1965 0 1 {name=l144 lab=decided_n}
C {devices/lab_pin.sym} 2160 1985 0 1 {name=l145 lab=decided}
C {devices/lab_pin.sym} 2080 1915 0 0 {name=l146 lab=vdd}
C {devices/lab_pin.sym} 2080 2035 0 0 {name=l147 lab=vss}
C {sar_logic_stage.sym} 2600 1975 0 0 {name=xslot}
C {devices/lab_pin.sym} 2520 1955 0 0 {name=l148 lab=conv}
C {devices/lab_pin.sym} 2520 1975 0 0 {name=l149 lab=valid_n}
C {devices/lab_pin.sym} 2520 1995 0 0 {name=l150 lab=decided}
C {devices/lab_pin.sym} 2680 1965 0 1 {name=l151 lab=slot_n}
C {devices/lab_pin.sym} 2680 1985 0 1 {name=l152 lab=slot}
C {devices/lab_pin.sym} 2600 1915 0 0 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 2600 2035 0 0 {name=l154 lab=vss}
T {C2MOS result latches} -100 2245 0 0 0.5 0.5 {}
T {The window of bit i opens and closes while the comparator is in reset, so it brackets exactly one decision.} -100 2280 0 0 0.25 0.25 {}
C {sar_logic_result.sym} 0 2405 0 0 {name=xkeep5}
C {devices/lab_pin.sym} -80 2345 0 0 {name=l155 lab=conv}
C {devices/lab_pin.sym} -80 2365 0 0 {name=l156 lab=outp}
C {devices/lab_pin.sym} -80 2385 0 0 {name=l157 lab=outn_n}
C {devices/lab_pin.sym} -80 2405 0 0 {name=l158 lab=tracked}
C {devices/lab_pin.sym} -80 2425 0 0 {name=l159 lab=tracked_n}
C {devices/lab_pin.sym} -80 2445 0 0 {name=l160 lab=arm3}
C {devices/lab_pin.sym} -80 2465 0 0 {name=l161 lab=arm3_n}
C {devices/lab_pin.sym} 80 2405 0 1 {name=l162 lab=keep5}
C {devices/lab_pin.sym} 0 2305 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 0 2505 0 0 {name=l164 lab=vss}
C {sar_logic_result.sym} 520 2405 0 0 {name=xkeep4}
C {devices/lab_pin.sym} 440 2345 0 0 {name=l165 lab=conv}
C {devices/lab_pin.sym} 440 2365 0 0 {name=l166 lab=outp}
C {devices/lab_pin.sym} 440 2385 0 0 {name=l167 lab=outn_n}
C {devices/lab_pin.sym} 440 2405 0 0 {name=l168 lab=arm3}
C {devices/lab_pin.sym} 440 2425 0 0 {name=l169 lab=arm3_n}
C {devices/lab_pin.sym} 440 2445 0 0 {name=l170 lab=arm2}
C {devices/lab_pin.sym} 440 2465 0 0 {name=l171 lab=arm2_n}
C {devices/lab_pin.sym} 600 2405 0 1 {name=l172 lab=keep4}
C {devices/lab_pin.sym} 520 2305 0 0 {name=l173 lab=vdd}
C {devices/lab_pin.sym} 520 2505 0 0 {name=l174 lab=vss}
C {sar_logic_result.sym} 1040 2405 0 0 {name=xkeep3}
C {devices/lab_pin.sym} 960 2345 0 0 {name=l175 lab=conv}
C {devices/lab_pin.sym} 960 2365 0 0 {name=l176 lab=outp}
C {devices/lab_pin.sym} 960 2385 0 0 {name=l177 lab=outn_n}
C {devices/lab_pin.sym} 960 2405 0 0 {name=l178 lab=arm2}
C {devices/lab_pin.sym} 960 2425 0 0 {name=l179 lab=arm2_n}
C {devices/lab_pin.sym} 960 2445 0 0 {name=l180 lab=arm1}
C {devices/lab_pin.sym} 960 2465 0 0 {name=l181 lab=arm1_n}
C {devices/lab_pin.sym} 1120 2405 0 1 {name=l182 lab=keep3}
C {devices/lab_pin.sym} 1040 2305 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 1040 2505 0 0 {name=l184 lab=vss}
C {sar_logic_result.sym} 1560 2405 0 0 {name=xkeep2}
C {devices/lab_pin.sym} 1480 2345 0 0 {name=l185 lab=conv}
C {devices/lab_pin.sym} 1480 2365 0 0 {name=l186 lab=outp}
C {devices/lab_pin.sym} 1480 2385 0 0 {name=l187 lab=outn_n}
C {devices/lab_pin.sym} 1480 2405 0 0 {name=l188 lab=arm1}
C {devices/lab_pin.sym} 1480 2425 0 0 {name=l189 lab=arm1_n}
C {devices/lab_pin.sym} 1480 2445 0 0 {name=l190 lab=arm0}
C {devices/lab_pin.sym} 1480 2465 0 0 {name=l191 lab=arm0_n}
C {devices/lab_pin.sym} 1640 2405 0 1 {name=l192 lab=keep2}
C {devices/lab_pin.sym} 1560 2305 0 0 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 1560 2505 0 0 {name=l194 lab=vss}
C {sar_logic_result.sym} 2080 2405 0 0 {name=xkeep1}
C {devices/lab_pin.sym} 2000 2345 0 0 {name=l195 lab=conv}
C {devices/lab_pin.sym} 2000 2365 0 0 {name=l196 lab=outp}
C {devices/lab_pin.sym} 2000 2385 0 0 {name=l197 lab=outn_n}
C {devices/lab_pin.sym} 2000 2405 0 0 {name=l198 lab=arm0}
C {devices/lab_pin.sym} 2000 2425 0 0 {name=l199 lab=arm0_n}
C {devices/lab_pin.sym} 2000 2445 0 0 {name=l200 lab=arm_last}
C {devices/lab_pin.sym} 2000 2465 0 0 {name=l201 lab=arm_last_n}
C {devices/lab_pin.sym} 2160 2405 0 1 {name=l202 lab=keep1}
C {devices/lab_pin.sym} 2080 2305 0 0 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 2080 2505 0 0 {name=l204 lab=vss}
C {sar_logic_result.sym} 2600 2405 0 0 {name=xkeep0}
C {devices/lab_pin.sym} 2520 2345 0 0 {name=l205 lab=conv}
C {devices/lab_pin.sym} 2520 2365 0 0 {name=l206 lab=outp}
C {devices/lab_pin.sym} 2520 2385 0 0 {name=l207 lab=outn_n}
C {devices/lab_pin.sym} 2520 2405 0 0 {name=l208 lab=arm_last}
C {devices/lab_pin.sym} 2520 2425 0 0 {name=l209 lab=arm_last_n}
C {devices/lab_pin.sym} 2520 2445 0 0 {name=l210 lab=slot}
C {devices/lab_pin.sym} 2520 2465 0 0 {name=l211 lab=slot_n}
C {devices/lab_pin.sym} 2680 2405 0 1 {name=l212 lab=keep0}
C {devices/lab_pin.sym} 2600 2305 0 0 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 2600 2505 0 0 {name=l214 lab=vss}
T {Bit drivers} -100 2755 0 0 0.5 0.5 {}
C {sar_logic_nand2.sym} 0 2890 0 0 {name=xbit5_n wn=0.84 wp=0.84}
C {devices/lab_pin.sym} -80 2880 0 0 {name=l215 lab=tracked}
C {devices/lab_pin.sym} -80 2900 0 0 {name=l216 lab=keep5}
C {devices/lab_pin.sym} 80 2890 0 1 {name=l217 lab=bit5_n}
C {devices/lab_pin.sym} 0 2840 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} 0 2940 0 0 {name=l219 lab=vss}
C {sar_logic_inv.sym} 520 2890 0 0 {name=xb5 wn=0.84 wp=2}
C {devices/lab_pin.sym} 440 2890 0 0 {name=l220 lab=bit5_n}
C {devices/lab_pin.sym} 600 2890 0 1 {name=l221 lab=b5}
C {devices/lab_pin.sym} 520 2850 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 520 2930 0 0 {name=l223 lab=vss}
T {30 fF DAC control line} 420 2950 0 0 0.2 0.2 {layer=8}
C {sar_logic_inv.sym} 1040 2890 0 0 {name=xd5}
C {devices/lab_pin.sym} 960 2890 0 0 {name=l224 lab=bit5_n}
C {devices/lab_pin.sym} 1120 2890 0 1 {name=l225 lab=d5}
C {devices/lab_pin.sym} 1040 2850 0 0 {name=l226 lab=vdd}
C {devices/lab_pin.sym} 1040 2930 0 0 {name=l227 lab=vss}
C {sar_logic_nand2.sym} 1560 2890 0 0 {name=xbit4_n wn=0.84 wp=0.84}
C {devices/lab_pin.sym} 1480 2880 0 0 {name=l228 lab=trial4}
C {devices/lab_pin.sym} 1480 2900 0 0 {name=l229 lab=keep4}
C {devices/lab_pin.sym} 1640 2890 0 1 {name=l230 lab=bit4_n}
C {devices/lab_pin.sym} 1560 2840 0 0 {name=l231 lab=vdd}
C {devices/lab_pin.sym} 1560 2940 0 0 {name=l232 lab=vss}
C {sar_logic_inv.sym} 2080 2890 0 0 {name=xb4 wn=0.84 wp=2}
C {devices/lab_pin.sym} 2000 2890 0 0 {name=l233 lab=bit4_n}
C {devices/lab_pin.sym} 2160 2890 0 1 {name=l234 lab=b4}
C {devices/lab_pin.sym} 2080 2850 0 0 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 2080 2930 0 0 {name=l236 lab=vss}
T {30 fF DAC control line} 1980 2950 0 0 0.2 0.2 {layer=8}
C {sar_logic_inv.sym} 2600 2890 0 0 {name=xd4}
C {devices/lab_pin.sym} 2520 2890 0 0 {name=l237 lab=bit4_n}
C {devices/lab_pin.sym} 2680 2890 0 1 {name=l238 lab=d4}
C {devices/lab_pin.sym} 2600 2850 0 0 {name=l239 lab=vdd}
C {devices/lab_pin.sym} 2600 2930 0 0 {name=l240 lab=vss}
C {sar_logic_nand2.sym} 0 3100 0 0 {name=xbit3_n wn=0.84 wp=0.84}
C {devices/lab_pin.sym} -80 3090 0 0 {name=l241 lab=trial3}
C {devices/lab_pin.sym} -80 3110 0 0 {name=l242 lab=keep3}
C {devices/lab_pin.sym} 80 3100 0 1 {name=l243 lab=bit3_n}
C {devices/lab_pin.sym} 0 3050 0 0 {name=l244 lab=vdd}
C {devices/lab_pin.sym} 0 3150 0 0 {name=l245 lab=vss}
C {sar_logic_inv.sym} 520 3100 0 0 {name=xb3 wn=0.84 wp=2}
C {devices/lab_pin.sym} 440 3100 0 0 {name=l246 lab=bit3_n}
C {devices/lab_pin.sym} 600 3100 0 1 {name=l247 lab=b3}
C {devices/lab_pin.sym} 520 3060 0 0 {name=l248 lab=vdd}
C {devices/lab_pin.sym} 520 3140 0 0 {name=l249 lab=vss}
T {30 fF DAC control line} 420 3160 0 0 0.2 0.2 {layer=8}
C {sar_logic_inv.sym} 1040 3100 0 0 {name=xd3}
C {devices/lab_pin.sym} 960 3100 0 0 {name=l250 lab=bit3_n}
C {devices/lab_pin.sym} 1120 3100 0 1 {name=l251 lab=d3}
C {devices/lab_pin.sym} 1040 3060 0 0 {name=l252 lab=vdd}
C {devices/lab_pin.sym} 1040 3140 0 0 {name=l253 lab=vss}
C {sar_logic_nand2.sym} 1560 3100 0 0 {name=xbit2_n wn=0.84 wp=0.84}
C {devices/lab_pin.sym} 1480 3090 0 0 {name=l254 lab=trial2}
C {devices/lab_pin.sym} 1480 3110 0 0 {name=l255 lab=keep2}
C {devices/lab_pin.sym} 1640 3100 0 1 {name=l256 lab=bit2_n}
C {devices/lab_pin.sym} 1560 3050 0 0 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 1560 3150 0 0 {name=l258 lab=vss}
C {sar_logic_inv.sym} 2080 3100 0 0 {name=xb2 wn=0.84 wp=2}
C {devices/lab_pin.sym} 2000 3100 0 0 {name=l259 lab=bit2_n}
C {devices/lab_pin.sym} 2160 3100 0 1 {name=l260 lab=b2}
C {devices/lab_pin.sym} 2080 3060 0 0 {name=l261 lab=vdd}
C {devices/lab_pin.sym} 2080 3140 0 0 {name=l262 lab=vss}
T {30 fF DAC control line} 1980 3160 0 0 0.2 0.2 {layer=8}
C {sar_logic_inv.sym} 2600 3100 0 0 {name=xd2}
C {devices/lab_pin.sym} 2520 3100 0 0 {name=l263 lab=bit2_n}
C {devices/lab_pin.sym} 2680 3100 0 1 {name=l264 lab=d2}
C {devices/lab_pin.sym} 2600 3060 0 0 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 2600 3140 0 0 {name=l266 lab=vss}
C {sar_logic_nand2.sym} 0 3310 0 0 {name=xbit1_n wn=0.84 wp=0.84}
C {devices/lab_pin.sym} -80 3300 0 0 {name=l267 lab=trial1}
C {devices/lab_pin.sym} -80 3320 0 0 {name=l268 lab=keep1}
C {devices/lab_pin.sym} 80 3310 0 1 {name=l269 lab=bit1_n}
C {devices/lab_pin.sym} 0 3260 0 0 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 0 3360 0 0 {name=l271 lab=vss}
C {sar_logic_inv.sym} 520 3310 0 0 {name=xb1 wn=0.84 wp=2}
C {devices/lab_pin.sym} 440 3310 0 0 {name=l272 lab=bit1_n}
C {devices/lab_pin.sym} 600 3310 0 1 {name=l273 lab=b1}
C {devices/lab_pin.sym} 520 3270 0 0 {name=l274 lab=vdd}
C {devices/lab_pin.sym} 520 3350 0 0 {name=l275 lab=vss}
T {30 fF DAC control line} 420 3370 0 0 0.2 0.2 {layer=8}
C {sar_logic_inv.sym} 1040 3310 0 0 {name=xd1}
C {devices/lab_pin.sym} 960 3310 0 0 {name=l276 lab=bit1_n}
C {devices/lab_pin.sym} 1120 3310 0 1 {name=l277 lab=d1}
C {devices/lab_pin.sym} 1040 3270 0 0 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 1040 3350 0 0 {name=l279 lab=vss}
C {sar_logic_nand2.sym} 1560 3310 0 0 {name=xbit0_n wn=0.84 wp=0.84}
C {devices/lab_pin.sym} 1480 3300 0 0 {name=l280 lab=trial0}
C {devices/lab_pin.sym} 1480 3320 0 0 {name=l281 lab=keep0}
C {devices/lab_pin.sym} 1640 3310 0 1 {name=l282 lab=bit0_n}
C {devices/lab_pin.sym} 1560 3260 0 0 {name=l283 lab=vdd}
C {devices/lab_pin.sym} 1560 3360 0 0 {name=l284 lab=vss}
C {sar_logic_inv.sym} 2080 3310 0 0 {name=xb0 wn=0.84 wp=2}
C {devices/lab_pin.sym} 2000 3310 0 0 {name=l285 lab=bit0_n}
C {devices/lab_pin.sym} 2160 3310 0 1 {name=l286 lab=b0}
C {devices/lab_pin.sym} 2080 3270 0 0 {name=l287 lab=vdd}
C {devices/lab_pin.sym} 2080 3350 0 0 {name=l288 lab=vss}
T {30 fF DAC control line} 1980 3370 0 0 0.2 0.2 {layer=8}
C {sar_logic_inv.sym} 2600 3310 0 0 {name=xd0}
C {devices/lab_pin.sym} 2520 3310 0 0 {name=l289 lab=bit0_n}
C {devices/lab_pin.sym} 2680 3310 0 1 {name=l290 lab=d0}
C {devices/lab_pin.sym} 2600 3270 0 0 {name=l291 lab=vdd}
C {devices/lab_pin.sym} 2600 3350 0 0 {name=l292 lab=vss}
T {Settle delay and latch} -100 3560 0 0 0.5 0.5 {}
C {sar_logic_settle.sym} 0 3695 0 0 {name=xsettle lw=2.2 cw=2}
C {devices/lab_pin.sym} -80 3665 0 0 {name=l293 lab=tracked}
C {devices/lab_pin.sym} -80 3685 0 0 {name=l294 lab=conv}
C {devices/lab_pin.sym} -80 3705 0 0 {name=l295 lab=valid_n}
C {devices/lab_pin.sym} -80 3725 0 0 {name=l296 lab=decided_n}
C {devices/lab_pin.sym} 80 3695 0 1 {name=l297 lab=settle}
C {devices/lab_pin.sym} 0 3625 0 0 {name=l298 lab=vdd}
C {devices/lab_pin.sym} 0 3765 0 0 {name=l299 lab=vss}
T {first cut, starved gate: about 1.5 ns at tt} -100 3775 0 0 0.2 0.2 {layer=8}
C {sar_logic_nand2.sym} 520 3695 0 0 {name=xlatch wn=1.68 wp=1.26}
C {devices/lab_pin.sym} 440 3685 0 0 {name=l300 lab=settle}
C {devices/lab_pin.sym} 440 3705 0 0 {name=l301 lab=strobe_n}
C {devices/lab_pin.sym} 600 3695 0 1 {name=l302 lab=latch}
C {devices/lab_pin.sym} 520 3645 0 0 {name=l303 lab=vdd}
C {devices/lab_pin.sym} 520 3745 0 0 {name=l304 lab=vss}
T {comparator clock, about 20 fF} 420 3775 0 0 0.2 0.2 {layer=8}
C {sar_logic_nand3.sym} 1040 3695 0 0 {name=xstrobe_n}
C {devices/lab_pin.sym} 960 3675 0 0 {name=l305 lab=slot}
C {devices/lab_pin.sym} 960 3695 0 0 {name=l306 lab=fire}
C {devices/lab_pin.sym} 960 3715 0 0 {name=l307 lab=expire_n}
C {devices/lab_pin.sym} 1120 3695 0 1 {name=l308 lab=strobe_n}
C {devices/lab_pin.sym} 1040 3635 0 0 {name=l309 lab=vdd}
C {devices/lab_pin.sym} 1040 3755 0 0 {name=l310 lab=vss}
T {Calibration slot timer} -100 3985 0 0 0.5 0.5 {}
C {sar_logic_rcdelay.sym} 0 4120 0 0 {name=xfire rl=29 cw=5}
C {devices/lab_pin.sym} -80 4120 0 0 {name=l311 lab=slot}
C {devices/lab_pin.sym} 80 4110 0 1 {name=l312 lab=fire_n}
C {devices/lab_pin.sym} 80 4130 0 1 {name=l313 lab=fire}
C {devices/lab_pin.sym} 0 4070 0 0 {name=l314 lab=vdd}
C {devices/lab_pin.sym} 0 4170 0 0 {name=l315 lab=vss}
T {2 ns short before latch, five preamp taus} -100 4180 0 0 0.2 0.2 {layer=8}
C {sar_logic_delay.sym} 520 4120 0 0 {name=xexpire lw=1.2 cw=3}
C {devices/lab_pin.sym} 440 4120 0 0 {name=l316 lab=fire}
C {devices/lab_pin.sym} 600 4110 0 1 {name=l317 lab=expire_n}
C {devices/lab_pin.sym} 600 4130 0 1 {name=l318 lab=expire}
C {devices/lab_pin.sym} 520 4070 0 0 {name=l319 lab=vdd}
C {devices/lab_pin.sym} 520 4170 0 0 {name=l320 lab=vss}
T {0.75 ns to decide} 420 4180 0 0 0.2 0.2 {layer=8}
C {sar_logic_nor2.sym} 1040 4120 0 0 {name=xcal_end wn=0.64 wp=1.68}
C {devices/lab_pin.sym} 960 4110 0 0 {name=l321 lab=expire_n}
C {devices/lab_pin.sym} 960 4130 0 0 {name=l322 lab=latch}
C {devices/lab_pin.sym} 1120 4120 0 1 {name=l323 lab=cal_end}
C {devices/lab_pin.sym} 1040 4070 0 0 {name=l324 lab=vdd}
C {devices/lab_pin.sym} 1040 4170 0 0 {name=l325 lab=vss}
C {sar_logic_delay.sym} 1560 4120 0 0 {name=xfinish lw=0.46 cw=3}
C {devices/lab_pin.sym} 1480 4120 0 0 {name=l326 lab=cal_end}
C {devices/lab_pin.sym} 1640 4110 0 1 {name=l327 lab=finish_ramp}
C {devices/lab_pin.sym} 1640 4130 0 1 {name=l328 lab=finish}
C {devices/lab_pin.sym} 1560 4070 0 0 {name=l329 lab=vdd}
C {devices/lab_pin.sym} 1560 4170 0 0 {name=l330 lab=vss}
T {0.5 ns share pulse} 1460 4180 0 0 0.2 0.2 {layer=8}
C {sar_logic_inv.sym} 0 4330 0 0 {name=xfinish_n}
C {devices/lab_pin.sym} -80 4330 0 0 {name=l331 lab=finish}
C {devices/lab_pin.sym} 80 4330 0 1 {name=l332 lab=finish_n}
C {devices/lab_pin.sym} 0 4290 0 0 {name=l333 lab=vdd}
C {devices/lab_pin.sym} 0 4370 0 0 {name=l334 lab=vss}
C {sar_logic_nor2.sym} 520 4330 0 0 {name=xcal wn=1.26 wp=1.26}
C {devices/lab_pin.sym} 440 4320 0 0 {name=l335 lab=slot_n}
C {devices/lab_pin.sym} 440 4340 0 0 {name=l336 lab=cal_end}
C {devices/lab_pin.sym} 600 4330 0 1 {name=l337 lab=cal}
C {devices/lab_pin.sym} 520 4280 0 0 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 520 4380 0 0 {name=l339 lab=vss}
T {Calibration flags and share} -100 4580 0 0 0.5 0.5 {}
T {A decision that is still resolving when latch falls can leave a runt on valid, so resolved regenerates through a weak feedback latch.} -100 4615 0 0 0.25 0.25 {}
T {caldone is withheld when clr was high during the slot, so the first gated edge after rst_n rises never counts a slot.} -100 4640 0 0 0.25 0.25 {}
T {cal opens only after latch has fallen, so a late decision cannot see the residue. share starts one gate after cal opens.} -100 4665 0 0 0.25 0.25 {}
C {sar_logic_flag.sym} 0 4790 0 0 {name=xresolved}
C {devices/lab_pin.sym} -80 4770 0 0 {name=l340 lab=conv}
C {devices/lab_pin.sym} -80 4790 0 0 {name=l341 lab=valid}
C {devices/lab_pin.sym} -80 4810 0 0 {name=l342 lab=fire}
C {devices/lab_pin.sym} 80 4780 0 1 {name=l343 lab=resolved_n}
C {devices/lab_pin.sym} 80 4800 0 1 {name=l344 lab=resolved}
C {devices/lab_pin.sym} 0 4730 0 0 {name=l345 lab=vdd}
C {devices/lab_pin.sym} 0 4850 0 0 {name=l346 lab=vss}
T {opens when the slot latch fires} -100 4860 0 0 0.2 0.2 {layer=8}
C {sar_logic_catch.sym} 520 4790 0 0 {name=xseen_keep}
C {devices/lab_pin.sym} 440 4770 0 0 {name=l347 lab=conv}
C {devices/lab_pin.sym} 440 4790 0 0 {name=l348 lab=outn}
C {devices/lab_pin.sym} 440 4810 0 0 {name=l349 lab=slot_n}
C {devices/lab_pin.sym} 600 4790 0 1 {name=l350 lab=seen_keep_n}
C {devices/lab_pin.sym} 520 4730 0 0 {name=l351 lab=vdd}
C {devices/lab_pin.sym} 520 4850 0 0 {name=l352 lab=vss}
C {sar_logic_catch.sym} 1040 4790 0 0 {name=xseen_reject}
C {devices/lab_pin.sym} 960 4770 0 0 {name=l353 lab=conv}
C {devices/lab_pin.sym} 960 4790 0 0 {name=l354 lab=outp}
C {devices/lab_pin.sym} 960 4810 0 0 {name=l355 lab=slot_n}
C {devices/lab_pin.sym} 1120 4790 0 1 {name=l356 lab=seen_reject_n}
C {devices/lab_pin.sym} 1040 4730 0 0 {name=l357 lab=vdd}
C {devices/lab_pin.sym} 1040 4850 0 0 {name=l358 lab=vss}
C {sar_logic_nor2.sym} 1560 4790 0 0 {name=xinrange}
C {devices/lab_pin.sym} 1480 4780 0 0 {name=l359 lab=seen_keep_n}
C {devices/lab_pin.sym} 1480 4800 0 0 {name=l360 lab=seen_reject_n}
C {devices/lab_pin.sym} 1640 4790 0 1 {name=l361 lab=inrange}
C {devices/lab_pin.sym} 1560 4740 0 0 {name=l362 lab=vdd}
C {devices/lab_pin.sym} 1560 4840 0 0 {name=l363 lab=vss}
T {code is neither 0 nor 63} 1460 4860 0 0 0.2 0.2 {layer=8}
C {sar_logic_catch.sym} 0 5020 0 0 {name=xreset_free}
C {devices/lab_pin.sym} -80 5000 0 0 {name=l364 lab=conv}
C {devices/lab_pin.sym} -80 5020 0 0 {name=l365 lab=clr}
C {devices/lab_pin.sym} -80 5040 0 0 {name=l366 lab=slot}
C {devices/lab_pin.sym} 80 5020 0 1 {name=l367 lab=reset_free}
C {devices/lab_pin.sym} 0 4960 0 0 {name=l368 lab=vdd}
C {devices/lab_pin.sym} 0 5080 0 0 {name=l369 lab=vss}
C {sar_logic_nand3.sym} 520 5020 0 0 {name=xshare_go_n wn=0.84 wp=0.84}
C {devices/lab_pin.sym} 440 5000 0 0 {name=l370 lab=cal_end}
C {devices/lab_pin.sym} 440 5020 0 0 {name=l371 lab=finish_n}
C {devices/lab_pin.sym} 440 5040 0 0 {name=l372 lab=resolved}
C {devices/lab_pin.sym} 600 5020 0 1 {name=l373 lab=share_go_n}
C {devices/lab_pin.sym} 520 4960 0 0 {name=l374 lab=vdd}
C {devices/lab_pin.sym} 520 5080 0 0 {name=l375 lab=vss}
C {sar_logic_nand2.sym} 1040 5020 0 0 {name=xshare_ok_n}
C {devices/lab_pin.sym} 960 5010 0 0 {name=l376 lab=inrange}
C {devices/lab_pin.sym} 960 5030 0 0 {name=l377 lab=rst_n}
C {devices/lab_pin.sym} 1120 5020 0 1 {name=l378 lab=share_ok_n}
C {devices/lab_pin.sym} 1040 4970 0 0 {name=l379 lab=vdd}
C {devices/lab_pin.sym} 1040 5070 0 0 {name=l380 lab=vss}
C {sar_logic_nor2.sym} 1560 5020 0 0 {name=xshare wn=0.64 wp=2}
C {devices/lab_pin.sym} 1480 5010 0 0 {name=l381 lab=share_ok_n}
C {devices/lab_pin.sym} 1480 5030 0 0 {name=l382 lab=share_go_n}
C {devices/lab_pin.sym} 1640 5020 0 1 {name=l383 lab=share}
C {devices/lab_pin.sym} 1560 4970 0 0 {name=l384 lab=vdd}
C {devices/lab_pin.sym} 1560 5070 0 0 {name=l385 lab=vss}
C {sar_logic_nor2.sym} 0 5250 0 0 {name=xended wn=0.64 wp=1.68}
C {devices/lab_pin.sym} -80 5240 0 0 {name=l386 lab=finish_n}
C {devices/lab_pin.sym} -80 5260 0 0 {name=l387 lab=share}
C {devices/lab_pin.sym} 80 5250 0 1 {name=l388 lab=ended}
C {devices/lab_pin.sym} 0 5200 0 0 {name=l389 lab=vdd}
C {devices/lab_pin.sym} 0 5300 0 0 {name=l390 lab=vss}
T {End of conversion} -100 5520 0 0 0.5 0.5 {}
T {eoc and caldone are C2MOS latches open while clkg is low, so they hold through the next rising edge and clear at the next falling edge.} -100 5555 0 0 0.25 0.25 {}
C {sar_logic_inv.sym} 0 5680 0 0 {name=xdone}
C {devices/lab_pin.sym} -80 5680 0 0 {name=l391 lab=slot_n}
C {devices/lab_pin.sym} 80 5680 0 1 {name=l392 lab=done}
C {devices/lab_pin.sym} 0 5640 0 0 {name=l393 lab=vdd}
C {devices/lab_pin.sym} 0 5720 0 0 {name=l394 lab=vss}
C {sar_logic_ckinv.sym} 520 5680 0 0 {name=xeoc_n wn=0.84 wp=1.26}
C {devices/lab_pin.sym} 440 5660 0 0 {name=l395 lab=ended}
C {devices/lab_pin.sym} 440 5680 0 0 {name=l396 lab=clkg_n}
C {devices/lab_pin.sym} 440 5700 0 0 {name=l397 lab=clkg}
C {devices/lab_pin.sym} 600 5680 0 1 {name=l398 lab=eoc_n}
C {devices/lab_pin.sym} 520 5620 0 0 {name=l399 lab=vdd}
C {devices/lab_pin.sym} 520 5740 0 0 {name=l400 lab=vss}
C {sar_logic_inv.sym} 1040 5680 0 0 {name=xeoc}
C {devices/lab_pin.sym} 960 5680 0 0 {name=l401 lab=eoc_n}
C {devices/lab_pin.sym} 1120 5680 0 1 {name=l402 lab=eoc}
C {devices/lab_pin.sym} 1040 5640 0 0 {name=l403 lab=vdd}
C {devices/lab_pin.sym} 1040 5720 0 0 {name=l404 lab=vss}
C {sar_logic_cknand3.sym} 1560 5680 0 0 {name=xcaldone_n wn=0.84 wp=0.84}
C {devices/lab_pin.sym} 1480 5640 0 0 {name=l405 lab=ended}
C {devices/lab_pin.sym} 1480 5660 0 0 {name=l406 lab=inrange}
C {devices/lab_pin.sym} 1480 5680 0 0 {name=l407 lab=reset_free}
C {devices/lab_pin.sym} 1480 5700 0 0 {name=l408 lab=clkg_n}
C {devices/lab_pin.sym} 1480 5720 0 0 {name=l409 lab=clkg}
C {devices/lab_pin.sym} 1640 5680 0 1 {name=l410 lab=caldone_n}
C {devices/lab_pin.sym} 1560 5600 0 0 {name=l411 lab=vdd}
C {devices/lab_pin.sym} 1560 5760 0 0 {name=l412 lab=vss}
C {sar_logic_inv.sym} 2080 5680 0 0 {name=xcaldone}
C {devices/lab_pin.sym} 2000 5680 0 0 {name=l413 lab=caldone_n}
C {devices/lab_pin.sym} 2160 5680 0 1 {name=l414 lab=caldone}
C {devices/lab_pin.sym} 2080 5640 0 0 {name=l415 lab=vdd}
C {devices/lab_pin.sym} 2080 5720 0 0 {name=l416 lab=vss}
C {sar_logic_inv.sym} 2600 5680 0 0 {name=xclr}
C {devices/lab_pin.sym} 2520 5680 0 0 {name=l417 lab=rst_n}
C {devices/lab_pin.sym} 2680 5680 0 1 {name=l418 lab=clr}
C {devices/lab_pin.sym} 2600 5640 0 0 {name=l419 lab=vdd}
C {devices/lab_pin.sym} 2600 5720 0 0 {name=l420 lab=vss}
