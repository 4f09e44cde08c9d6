* sar_logic vcmt replica against the comparator's vcmt and C_cal after a wake
* Run from the repository root: make block BENCH=sar_logic_vcmt CORNER=tt
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/comparator.spice
.include build/xschem/sar_logic.spice
.param vdd=1.8

vvdd vdd 0 {vdd}
vvss vss 0 0

* pd falls at 100 ns; clr is held from then on, as sar_logic does after a
* reset in power-down, with both C_cal plates starting at 0 V
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 100.15n 0)
rpd pd_src pd 50
vclr clr_src 0 pwl(0 0 100n 0 100.15n {vdd})
rclr clr_src clr 50
vinp inp 0 0.45
vinn inn 0 0.45
vlatch latch 0 0
vcal cal 0 0
vshare share 0 0
xcmp vdd vss inp inn vcmt latch cal share clr pd outp outn comparator
cop outp 0 10f
con outn 0 10f

* the replica as sar_logic places it, with its power-down discharge
xreplica pd ramp low vdd vss sar_logic_rcdelay rl=1150 cw=30
xempty ramp pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 ad=0.12 as=0.12 pd=1.42 ps=1.42
cramp ramp 0 0.9f
clow low 0 2.5f

.ic v(xcmp.calp)=0 v(xcmp.caln)=0 v(vcmt)=0
.tran 1n 2u 0 2n uic

.control
save vcmt xcmp.calp xcmp.caln low vdd
run
let half_v = v(vdd)[0]/2
set half = "$&half_v"
meas tran final find v(xcmp.calp) at=1.99u
let level95 = 0.95*final
let level98 = 0.98*final
meas tran t95 when v(xcmp.calp)=level95 rise=1
meas tran t98 when v(xcmp.calp)=level98 rise=1
meas tran tready when v(low)=$half fall=1
let settle95_ns = (t95 - 100n)*1e9
let settle98_ns = (t98 - 100n)*1e9
let replica_ns = (tready - 100n)*1e9
set ready_at = "$&tready"
meas tran cal_at_ready find v(xcmp.calp) at=$ready_at
let cal_at_ready_pct = 100*cal_at_ready/final
echo "vcmt_final_v = $&final"
echo "settle95_ns = $&settle95_ns"
echo "settle98_ns = $&settle98_ns"
echo "replica_ns = $&replica_ns"
echo "cal_at_ready_pct = $&cal_at_ready_pct"
.endc
.end
