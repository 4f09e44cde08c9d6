* review_core_timing: latch, cal and share pulses of sar_logic with the real comparator
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/cdac.spice
.include build/xschem/comparator.spice
.include build/xschem/sar_logic.spice
.include spice/vicwakesar.spice
.param vdd=1.8
.param period=50n edge=150p

* inputs of one third and one sixteenth of an LSB off a transition, so the
* last decisions see small residues
.param in1=0.1004 in2=0.0129 in3=-0.0371
.func at(k) {k*period+10n+period/4+3n}

vinp_src inp_src 0 pwl(0 {0.9+in1/2} {at(1)} {0.9+in1/2} {at(1)+1n} {0.9+in2/2}
+ {at(2)} {0.9+in2/2} {at(2)+1n} {0.9+in3/2})
vinn_src inn_src 0 pwl(0 {0.9-in1/2} {at(1)} {0.9-in1/2} {at(1)+1n} {0.9-in2/2}
+ {at(2)} {0.9-in2/2} {at(2)+1n} {0.9-in3/2})
rinp inp_src vinp 200
rinn inn_src vinn 200
vrefp_src refp_src 0 1.1
rrefp refp_src vrefp 10
crefp vrefp 0 100p
vrefn_src refn_src 0 0.7
rrefn refn_src vrefn 10
crefn vrefn 0 100p
vclk clk_src 0 pulse(0 {vdd} 10n {edge} {edge} {period/4-edge} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 5n 0 5.15n {vdd})
rrst rst_src rst_n 50
vpd pd_src 0 0
rpd pd_src pd 50
vvdd vdd 0 {vdd}
vvss vss 0 0
vhalf half 0 {vdd/2}

xcore vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done caldone eoc clkg
+ vicwakesar_core
cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cdone done 0 20f
ccaldone caldone 0 5f
cclkg clkg 0 20f

.control
save clk_src half xcore.latch xcore.cal xcore.share xcore.trk
tran 20p 162n 0 100p

* conversions 2 and 3 start at the clk falls near 72.5 ns and 122.5 ns
foreach start 65n 115n
  meas tran ttrk when v(xcore.trk)=v(half) fall=1 td=$start
  meas tran tl1r when v(xcore.latch)=v(half) rise=1 td=$start
  meas tran tl6r when v(xcore.latch)=v(half) rise=6 td=$start
  meas tran tl6f when v(xcore.latch)=v(half) fall=6 td=$start
  meas tran tl7r when v(xcore.latch)=v(half) rise=7 td=$start
  meas tran tl7f when v(xcore.latch)=v(half) fall=7 td=$start
  meas tran tcalr when v(xcore.cal)=v(half) rise=1 td=$start
  meas tran tcalf when v(xcore.cal)=v(half) fall=1 td=$start
  meas tran tshr when v(xcore.share)=v(half) rise=1 td=$start
  meas tran tshf when v(xcore.share)=v(half) fall=1 td=$start
  let msb_wait_ns = (tl1r - ttrk)*1e9
  let bit_latch_ns = (tl6f - tl6r)*1e9
  let bit_to_cal_ns = (tcalr - tl6f)*1e9
  let cal_hold_ns = (tl7r - tcalr)*1e9
  let decide_ns = (tl7f - tl7r)*1e9
  let cal_after_latch_ns = (tcalf - tl7f)*1e9
  let share_gap_ns = (tshr - tl7f)*1e9
  let share_ns = (tshf - tshr)*1e9
  print msb_wait_ns bit_latch_ns bit_to_cal_ns cal_hold_ns decide_ns cal_after_latch_ns share_gap_ns share_ns
end
rusage totaltime
.endc
.end
