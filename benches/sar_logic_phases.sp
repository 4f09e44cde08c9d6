* sar_logic phases: the first conversions of the convert deck with the inner nodes of the core

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/cdac.spice
.include build/xschem/comparator.spice
.include build/xschem/sar_logic.spice
.include spice/vicwakesar.spice
.param vdd=1.8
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

xcore vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done caldone eoc clkg
+ vicwakesar_core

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
ccaldone caldone 0 5f
cclkg clkg 0 20f

.param tstop={5*period+2n}
.tran 20p {tstop} 0 100p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(eoc) v(xcore.latch) v(xcore.outp) v(xcore.outn) v(xcore.cal) v(xcore.share) v(xcore.topp) v(xcore.topn) v(xcore.b5) v(xcore.b4) v(xcore.b3) v(xcore.b2) v(xcore.b1) v(xcore.b0) v(xcore.clr) v(xcore.xcmp.lreset) v(xcore.xlogic.conv) v(xcore.xlogic.valid_n) v(xcore.xlogic.settle) v(xcore.xlogic.slot) v(xcore.xlogic.fire) v(xcore.xlogic.expire) v(xcore.xlogic.cal_end) v(xcore.xlogic.finish) v(xcore.xlogic.ended) v(xcore.xlogic.xsettle.ramp) v(xcore.xlogic.trial4) v(xcore.xlogic.decided)
run
wrdata phases.txt v(clk) v(eoc) v(xcore.latch) v(xcore.outp) v(xcore.outn) v(xcore.cal) v(xcore.share) v(xcore.topp) v(xcore.topn) v(xcore.b5) v(xcore.b4) v(xcore.b3) v(xcore.b2) v(xcore.b1) v(xcore.b0) v(xcore.clr) v(xcore.xcmp.lreset) v(xcore.xlogic.conv) v(xcore.xlogic.valid_n) v(xcore.xlogic.settle) v(xcore.xlogic.slot) v(xcore.xlogic.fire) v(xcore.xlogic.expire) v(xcore.xlogic.cal_end) v(xcore.xlogic.finish) v(xcore.xlogic.ended) v(xcore.xlogic.xsettle.ramp) v(xcore.xlogic.trial4) v(xcore.xlogic.decided)
.endc

.end
