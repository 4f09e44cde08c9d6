* loop: six conversions of the whole core from +10 mV and from -10 mV of C_cal imbalance
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include spice/vicwakesar.spice
.param period=50n edge=150p

* Correction per volt of differential V_cal at the comparator input, from
* make cal-sweep (schematic with the drawing's wire loads, commit 4234b99), and
* the top-plate attenuation with the extracted comparator as the cdac's load,
* from benches/cdac_settle_drawn.sp; their ratio is the input-referred gain.
*                k_cal    attenuation
* tt             0.0660   0.628
* ss_cold        0.0728   0.713
* ss_hot         0.0739   0.693
* ff_hot         0.0671   0.532
* The control section sets hot from the corner's .temp card, which tells
* ss_cold from ss_hot, since both run at 1.62 V.
.param hot=0
.param ss={vdd < 1.7} ff={vdd > 1.9}
.param kcal={ss ? (hot ? 0.0739 : 0.0728) : ff ? 0.0671 : 0.0660}
.param attenuation={ss ? (hot ? 0.693 : 0.713) : ff ? 0.532 : 0.628}
.param gain={kcal/attenuation}

* C_cal imbalance worth +10 mV and -10 mV at the ADC input. A positive
* calp - caln moves the trip point negative. The common mode is vcmt.
.param offset=10m
.param imbalance={offset/gain} common={0.246*vdd}
.ic v(xplus.xcore.xcmp.calp)={common - imbalance/2} v(xplus.xcore.xcmp.caln)={common + imbalance/2}
.ic v(xminus.xcore.xcmp.calp)={common + imbalance/2} v(xminus.xcore.xcmp.caln)={common - imbalance/2}
* held is bistable without a reset: a slice that has never seen a reset in
* power-down starts with it low, or clr would clear C_cal in conversion 1
.ic v(xplus.xcore.xlogic.held)=0 v(xminus.xcore.xlogic.held)=0

* differential inputs in volts, one per conversion, clear of codes 0 and 63
.param in1=0.0004 in2=0.2004 in3=-0.0996 in4=0.0504 in5=0.1379 in6=-0.1871
.func at(k) {k*period+10n+period/4+3n}

* both cores see the same sources, each through its own impedances
vinp_src inp_src 0 pwl(0 {0.9+in1/2}
+ {at(1)} {0.9+in1/2} {at(1)+1n} {0.9+in2/2} {at(2)} {0.9+in2/2} {at(2)+1n} {0.9+in3/2}
+ {at(3)} {0.9+in3/2} {at(3)+1n} {0.9+in4/2} {at(4)} {0.9+in4/2} {at(4)+1n} {0.9+in5/2}
+ {at(5)} {0.9+in5/2} {at(5)+1n} {0.9+in6/2})
vinn_src inn_src 0 pwl(0 {0.9-in1/2}
+ {at(1)} {0.9-in1/2} {at(1)+1n} {0.9-in2/2} {at(2)} {0.9-in2/2} {at(2)+1n} {0.9-in3/2}
+ {at(3)} {0.9-in3/2} {at(3)+1n} {0.9-in4/2} {at(4)} {0.9-in4/2} {at(4)+1n} {0.9-in5/2}
+ {at(5)} {0.9-in5/2} {at(5)+1n} {0.9-in6/2})
vrefp_src refp_src 0 1.1
vrefn_src refn_src 0 0.7

* clock, high for a quarter period, first rising edge at 10 ns; no reset,
* since a reset would clear C_cal
vclk clk_src 0 pulse(0 {vdd} 10n {edge} {edge} {period/4-edge} {period})
vrst rst_src 0 {vdd}
vpd pd_src 0 0

.subckt feed vdd vss inp_src inn_src refp_src refn_src clk_src rst_src pd_src
rinp inp_src vinp 200
rinn inn_src vinn 200
rrefp refp_src vrefp 10
crefp vrefp 0 100p
rrefn refn_src vrefn 10
crefn vrefn 0 100p
rclk clk_src clk 50
rrst rst_src rst_n 50
rpd pd_src pd 50
xcore vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done caldone eoc clkg
+ vicwakesar_core
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cdone done 0 20f
* sequencer clock and calibration inputs
ccaldone caldone 0 5f
cclkg clkg 0 20f
.ends

vvdd vdd 0 {vdd}
vvss vss 0 0
xplus vdd vss inp_src inn_src refp_src refn_src clk_src rst_src pd_src feed
xminus vdd vss inp_src inn_src refp_src refn_src clk_src rst_src pd_src feed

* input-referred gain, volts at the ADC input per volt of calp - caln
vgain gain 0 {gain}

* The seventh rising edge, at 310 ns, reads the step of the sixth conversion,
* and the run ends 2 ns after it.
.param tstop={6*period+12n}
* The StrongARM regenerates in about 100 ps at ff_hot, and a 100 ps maximum
* step let it resolve the wrong way (12 LSB of code error); 50 ps does not.
.tran 20p {tstop} 0 50p

.control
* $temp replaces an operating point that only read the temperature and cost
* 3300 Newton iterations at ss_cold; the record is the same to the last digit.
if $temp > 30
  alterparam hot=1
  reset
end
save v(clk_src) v(gain) v(xplus.xcore.xcmp.calp) v(xplus.xcore.xcmp.caln)
+ v(xminus.xcore.xcmp.calp) v(xminus.xcore.xcmp.caln)
run
rusage time
let plus = v(xplus.xcore.xcmp.calp) - v(xplus.xcore.xcmp.caln)
let minus = v(xminus.xcore.xcmp.calp) - v(xminus.xcore.xcmp.caln)
let clk = v(clk_src)
let gain = v(gain)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata loop_cal.txt clk plus minus gain
.endc
.end
