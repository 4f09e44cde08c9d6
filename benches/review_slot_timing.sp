* review_slot_timing: latch, cal and share pulses of sar_logic at the corner's supply
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/sar_logic.spice
.param vdd=1.8

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* clock, 20 MHz, high 12.5 ns, through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 5n 150p 150p 12.35n 50n)
rclk clk_src clk 50
vpd pd_src 0 pwl(0 {vdd} 30n {vdd} 30.15n 0)
rpd pd_src pd 50
vrst rst_src 0 pwl(0 0 40n 0 40.15n {vdd})
rrst rst_src rst_n 50

xdut vdd 0 clk pd rst_n outp outn tsw trk b5 b4 b3 b2 b1 b0 latch cal share clr
+ d5 d4 d3 d2 d1 d0 done caldone eoc clkg sar_logic

* cdac and comparator loads, as in sar_logic_tb
ctsw tsw 0 100f
ctrk trk 0 100f
cb5 b5 0 30f
cb4 b4 0 30f
cb3 b3 0 30f
cb2 b2 0 30f
cb1 b1 0 30f
cb0 b0 0 30f
clatch latch 0 20f
ccal cal 0 10f
cshare share 0 10f
cclr clr 0 10f
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cdone done 0 5f
ccaldone caldone 0 5f
ceoc eoc 0 5f
cclkg clkg 0 20f

* Stand-in comparator of sar_logic_tb, with its thresholds at half the supply.
* It decides about 0.25 ns after latch rises, so a share follows even at ff_hot,
* and aims at code 37, then keeps at the short.
.param code=37
.func th(x) {0.5*(1+tanh(20*(x-vdd/2)))}
bgo go 0 v = 0.5*(1+tanh(30*(v(latch)-vdd/2)))
btim 0 tim i = (v(go)-v(tim)) * (v(go) > v(tim) ? 1m : 20m)
ctim tim 0 0.36p
bfire fire 0 v = 0.5*(1+tanh(40*(v(tim)-0.5)))
btrial trial 0 v = 32*th(v(b5))+16*th(v(b4))+8*th(v(b3))+4*th(v(b2))+2*th(v(b1))+th(v(b0))
bshort short 0 v = th(v(cal))
bwant want 0 v = v(short) + (1-v(short))*0.5*(1+tanh(10*(code+0.5-v(trial))))
bkept 0 kept i = (v(want)-v(kept))*(1-v(fire))*1m
ckept kept 0 10f
bop op_src 0 v = vdd*v(go)*v(fire)*(1-0.5*(1+tanh(20*(v(kept)-0.5))))
bon on_src 0 v = vdd*v(go)*v(fire)*0.5*(1+tanh(20*(v(kept)-0.5)))
rop op_src outp 100
ron on_src outn 100
cop outp 0 5f
con outn 0 5f

.control
save clk tsw latch cal share half
tran 20p 110n 0 20p

* conversion starting at the clk fall near 67.6 ns
meas tran tfall when v(clk)=v(half) fall=2
meas tran tl6r when v(latch)=v(half) rise=6 td=60n
meas tran tl6f when v(latch)=v(half) fall=6 td=60n
meas tran tl7r when v(latch)=v(half) rise=7 td=60n
meas tran tl7f when v(latch)=v(half) fall=7 td=60n
meas tran tcalr when v(cal)=v(half) rise=1 td=60n
meas tran tcalf when v(cal)=v(half) fall=1 td=60n
meas tran tshr when v(share)=v(half) rise=1 td=60n
meas tran tshf when v(share)=v(half) fall=1 td=60n
let bit_latch_ns = (tl6f - tl6r)*1e9
let bit_to_cal_ns = (tcalr - tl6f)*1e9
let cal_hold_ns = (tl7r - tcalr)*1e9
let decide_ns = (tl7f - tl7r)*1e9
let cal_after_latch_ns = (tcalf - tl7f)*1e9
let share_gap_ns = (tshr - tl7f)*1e9
let share_ns = (tshf - tshr)*1e9
let slot_start_ns = (tcalr - tfall)*1e9
print bit_latch_ns bit_to_cal_ns cal_hold_ns decide_ns cal_after_latch_ns share_gap_ns share_ns slot_start_ns
rusage totaltime
.endc
.end
