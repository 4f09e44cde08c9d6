* review_pd_phases: pd released at three phases of clk, 32 cycles after each wake

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/cdac.spice
.include build/extracted/comparator.spice
.include build/xschem/sar_logic.spice
.include spice/vicwakesar_cosim.spice
.param period=50n
.param edge=150p

* Part 1 releases pd 0.1 ns before and after the rising edge of clk and in the
* middle of the high phase, part 2 0.1 ns before and after the falling edge
* and in the middle of the low phase. Offsets are from the rising edge, 50 %
* to 50 %, since pd and clk have the same edge.
.param part=1
.param release1={part == 1 ? -100p : period/4-100p}
.param release2={part == 1 ? 100p : period/4+100p}
.param release3={part == 1 ? period/8 : 5*period/8}

* About 100 counted cycles leave fewer than 32 owed at the first power-down,
* so every wake must count exactly 32. pd rises after the conversion of an
* edge has ended and stays high for about 1 us.
.param count=100 sleep=21 awake=35
.param cycle={sleep+awake}
.param down1={count*period+45n} up1={(count+sleep)*period+release1}
.param down2={(count+cycle)*period+45n} up2={(count+cycle+sleep)*period+release2}
.param down3={(count+2*cycle)*period+45n} up3={(count+2*cycle+sleep)*period+release3}
.param tstop={(count+3*cycle)*period+45n}

* differential inputs at the middle of codes 36, 12, 45 and 20, one for the
* reset count and one for each wake, changed while pd is high
.param in0=56.25m in1=-243.75m in2=168.75m in3=-143.75m

xdut vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done ready vicwakesar_cosim

vvdd vdd 0 {vdd}
vvss vss 0 0

vrefp_src refp_src 0 1.1
rrefp refp_src vrefp 10
crefp vrefp 0 100p
vrefn_src refn_src 0 0.7
rrefn refn_src vrefn 10
crefn vrefn 0 100p

vinp_src inp_src 0 pwl(0 {0.9+in0/2}
+ {down1+100n} {0.9+in0/2} {down1+101n} {0.9+in1/2}
+ {down2+100n} {0.9+in1/2} {down2+101n} {0.9+in2/2}
+ {down3+100n} {0.9+in2/2} {down3+101n} {0.9+in3/2})
vinn_src inn_src 0 pwl(0 {0.9-in0/2}
+ {down1+100n} {0.9-in0/2} {down1+101n} {0.9-in1/2}
+ {down2+100n} {0.9-in1/2} {down2+101n} {0.9-in2/2}
+ {down3+100n} {0.9-in2/2} {down3+101n} {0.9-in3/2})
rinp inp_src vinp 200
rinn inn_src vinn 200

* rst_n starts high for 2 ns, because Icarus resets only on an edge
vclk clk_src 0 pulse(0 {vdd} {period} {edge} {edge} {period/4-edge} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0 {period/2} 0 {period/2+edge} {vdd})
rrst rst_src rst_n 50
vpd pd_src 0 pwl(0 0
+ {down1} 0 {down1+edge} {vdd} {up1} {vdd} {up1+edge} 0
+ {down2} 0 {down2+edge} {vdd} {up2} {vdd} {up2+edge} 0
+ {down3} 0 {down3+edge} {vdd} {up3} {vdd} {up3+edge} 0)
rpd pd_src pd 50

cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cdone done 0 20f
cready ready 0 20f

* 200 ps as in the wakeup record at tt. The StrongARM regenerates in about
* 100 ps at ff_hot, so every other supply steps at 50 ps.
.param tmax={abs(vdd-1.8) < 1m ? 200p : 50p}
.tran 20p {tstop} 0 {tmax}

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(xdut.clkg) v(pd) v(xdut.caldone) v(ready) v(inp_src) v(inn_src) v(done)
+ v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
run
wrdata review_pd_phases.txt v(clk) v(xdut.clkg) v(pd) v(xdut.caldone) v(ready) v(inp_src)
+ v(inn_src) v(done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
.endc

.end
