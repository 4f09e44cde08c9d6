* convert: a dozen conversions of the whole slice, at {fs}

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include spice/vicwakesar_cosim.spice
.param fs=20e6
.param period={1/fs}
.param edge=150p

* differential inputs in volts, one per conversion: just inside full scale,
* 1.5 LSB inside it, and 0.4 mV (1/32 LSB) above a transition at several bits
.param in1=0.39922  in2=0.0004   in3=-0.39922 in4=-0.0004
.param in5=0.38125  in6=0.2004   in7=-0.38125 in8=-0.0996
.param in9=0.0504   in10=0.0129  in11=0.1379  in12=-0.1871

* each input changes 3 ns after the sampling edge before its own
.param settle=3n
.param t1={period/4+settle}
.func at(k) {k*period+period/4+settle}

* A deck with .if keeps every model of the kit, and its wiring-capacitor and
* RDL models refer to parameters that no corner file defines, which ngspice
* refuses. No device of the slice uses those models, so they are set to 0.
.param cp1f=0 cp1fsw=0
+ cl1d=0 cl1dsw=0 cl1f=0 cl1fsw=0 cl1p1=0 cl1p1sw=0
+ cm1d=0 cm1dsw=0 cm1f=0 cm1fsw=0 cm1l1=0 cm1l1sw=0 cm1p1=0 cm1p1sw=0
+ cm2d=0 cm2dsw=0 cm2f=0 cm2fsw=0 cm2l1=0 cm2l1sw=0 cm2m1=0 cm2m1sw=0
+ cm2p1=0 cm2p1sw=0
+ cm3d=0 cm3dsw=0 cm3f=0 cm3fsw=0 cm3l1=0 cm3l1sw=0 cm3m1=0 cm3m1sw=0
+ cm3m2=0 cm3m2sw=0 cm3p1=0 cm3p1sw=0
+ cm4d=0 cm4dsw=0 cm4f=0 cm4fsw=0 cm4l1=0 cm4l1sw=0 cm4m1=0 cm4m1sw=0
+ cm4m2=0 cm4m2sw=0 cm4m3=0 cm4m3sw=0 cm4p1=0 cm4p1sw=0
+ cm5d=0 cm5dsw=0 cm5f=0 cm5fsw=0 cm5l1=0 cm5l1sw=0 cm5m1=0 cm5m1sw=0
+ cm5m2=0 cm5m2sw=0 cm5m3=0 cm5m3sw=0 cm5m4=0 cm5m4sw=0 cm5p1=0 cm5p1sw=0
+ crdld=0 crdldsw=0 crdlf=0 crdlfsw=0 crdll1=0 crdll1sw=0 crdlm1=0 crdlm1sw=0
+ crdlm2=0 crdlm2sw=0 crdlm3=0 crdlm3sw=0 crdlm4=0 crdlm4sw=0 crdlm5=0 crdlm5sw=0
+ crdlp1=0 crdlp1sw=0 rcrdlcon=0 rrdl=0 tol_rdl=0

* The sequencer's transistors bear only on the power row (tt, 20 MS/s). At
* the slow corners the sequencer runs from its RTL through d_cosim, with the
* same loads on clkg and caldone, for less than half the CPU and the same
* codes. At ff_hot and at 30 MS/s d_cosim moved one or two codes 1/32 LSB
* above a transition by 1 LSB, so those runs keep the kit cells as well.
* ready is not recorded, and stays unknown under d_cosim, since rst_n is
* low from time zero and Icarus resets only on an edge.
.param kit_sequencer={vdd > 1.7}
.if (kit_sequencer)
xdut vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done ready vicwakesar
.else
xdut vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done ready vicwakesar_cosim
.endif

* supply
vvdd vdd 0 {vdd}
vvss vss 0 0

* references through 10 ohm, 100 pF at the pins
vrefp_src refp_src 0 1.1
rrefp refp_src vrefp 10
crefp vrefp 0 100p
vrefn_src refn_src 0 0.7
rrefn refn_src vrefn 10
crefn vrefn 0 100p

* inputs through 200 ohm
vinp_src inp_src 0 pwl(0 {0.9+in1/2}
+ {at(1)} {0.9+in1/2} {at(1)+1n} {0.9+in2/2} {at(2)} {0.9+in2/2} {at(2)+1n} {0.9+in3/2}
+ {at(3)} {0.9+in3/2} {at(3)+1n} {0.9+in4/2} {at(4)} {0.9+in4/2} {at(4)+1n} {0.9+in5/2}
+ {at(5)} {0.9+in5/2} {at(5)+1n} {0.9+in6/2} {at(6)} {0.9+in6/2} {at(6)+1n} {0.9+in7/2}
+ {at(7)} {0.9+in7/2} {at(7)+1n} {0.9+in8/2} {at(8)} {0.9+in8/2} {at(8)+1n} {0.9+in9/2}
+ {at(9)} {0.9+in9/2} {at(9)+1n} {0.9+in10/2} {at(10)} {0.9+in10/2} {at(10)+1n} {0.9+in11/2}
+ {at(11)} {0.9+in11/2} {at(11)+1n} {0.9+in12/2})
vinn_src inn_src 0 pwl(0 {0.9-in1/2}
+ {at(1)} {0.9-in1/2} {at(1)+1n} {0.9-in2/2} {at(2)} {0.9-in2/2} {at(2)+1n} {0.9-in3/2}
+ {at(3)} {0.9-in3/2} {at(3)+1n} {0.9-in4/2} {at(4)} {0.9-in4/2} {at(4)+1n} {0.9-in5/2}
+ {at(5)} {0.9-in5/2} {at(5)+1n} {0.9-in6/2} {at(6)} {0.9-in6/2} {at(6)+1n} {0.9-in7/2}
+ {at(7)} {0.9-in7/2} {at(7)+1n} {0.9-in8/2} {at(8)} {0.9-in8/2} {at(8)+1n} {0.9-in9/2}
+ {at(9)} {0.9-in9/2} {at(9)+1n} {0.9-in10/2} {at(10)} {0.9-in10/2} {at(10)+1n} {0.9-in11/2}
+ {at(11)} {0.9-in11/2} {at(11)+1n} {0.9-in12/2})
rinp inp_src vinp 200
rinn inn_src vinn 200

* clock, high for a quarter period, first rising edge at one period
vclk clk_src 0 pulse(0 {vdd} {period} {edge} {edge} {period/4-edge} {period})
rclk clk_src clk 50

* reset for half a period, then awake
vrst rst_src 0 pwl(0 0 {period/2} 0 {period/2+edge} {vdd})
rrst rst_src rst_n 50
vpd pd_src 0 0
rpd pd_src pd 50

* next stage on every output
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cdone done 0 20f
cready ready 0 20f

.param tstop={13*period+2n}
* The StrongARM regenerates in about 100 ps at ff_hot, and a 100 ps maximum
* step let it resolve the wrong way (12 LSB of code error); 50 ps does not.
.tran 20p {tstop} 0 50p

.control
* d_cosim's A devices make ngspice lower trtol from 7 to 1, which moved the
* margins by up to 0.1 ns against the kit-cell sequencer; keep 7 in every run.
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(inp_src) v(inn_src) v(done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.eoc)
+ i(vvdd) v(refp_src) i(vrefp_src) v(refn_src) i(vrefn_src)
run
rusage time
let supply = -i(vvdd)
let refp_power = v(refp_src)*i(vrefp_src)
let refn_power = v(refn_src)*i(vrefn_src)
wrdata convert.txt v(clk) v(inp_src) v(inn_src) v(done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.eoc)
+ supply refp_power refn_power
.endc

.end
