* offset: comparator and loop behind a cdac stand-in, trip points at the ADC input
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/comparator.spice

.param lsb=12.5m
.param span=7.5m steps=30 spanu=48m stepsu=40
.param tcyc=20n tgrid=5n tpd=100u

.include benches/slot_timing.spice

* slot times within a bench cycle, pulse widths less one 0.1 ns edge
.param tbit=4n tcal={tbit+wbit+gcal} tslot={tcal+hold} tshare={tslot+wdec+gshare}
.param tcalend={tslot+wdec+gcalf}

* sequence: power-down with both C_cal plates at 0 V, wake, clear once vcmt
* has settled, ramp, 128 cycles, ramp, power-down, 16 cycles, ramp, 16, ramp
.param twake=100n tclr0={twake+50n} tclr1={twake+2u}
.param r1={tclr1+100n} c1={r1+stepsu*tgrid+100n} r2={c1+128*tcyc+100n} p1={r2+steps*tgrid+100n} p2={p1+tpd}
.param c2={p2+60n} r3={c2+16*tcyc+100n} c3={r3+steps*tgrid+100n} r4={c3+16*tcyc+100n} tend={r4+steps*tgrid+100n}

* calibration cycles: sample, residue of one LSB with alternating sign, bit
* decision, short, slot decision, share. decide is the slot latch alone. The
* residue ends while the next cycle holds the top plates at vcmt, which saves
* the time steps of a separate edge.
.subckt calcycles tsw residue latch cal decide share params: start=0 count=1
vtsw tsw 0 pulse(0 1 {start+0.5n} 0.1n 0.1n 2.4n {tcyc} {count})
vplus plus 0 pulse(0 1 {start+3.5n} 0.1n 0.1n {tcyc-2.1n} {2*tcyc} {count/2})
vminus minus 0 pulse(0 1 {start+tcyc+3.5n} 0.1n 0.1n {tcyc-2.1n} {2*tcyc} {count/2})
bresidue residue 0 v = v(plus) - v(minus)
vbit bit 0 pulse(0 1 {start+tbit} 0.1n 0.1n {wbit-0.1n} {tcyc} {count})
vcal cal 0 pulse(0 1 {start+tcal} 0.1n 0.1n {tcalend-tcal-0.1n} {tcyc} {count})
vdecide decide 0 pulse(0 1 {start+tslot} 0.1n 0.1n {wdec-0.1n} {tcyc} {count})
blatch latch 0 v = v(bit) + v(decide)
vshare share 0 pulse(0 1 {start+tshare} 0.1n 0.1n {wshare-0.1n} {tcyc} {count})
.ends

* trip-point ramp with the loop frozen, one decision on every grid point
.subckt tripramp tsw vd latch mark params: start=0 span=10m steps=64
vtsw tsw 0 pwl(0 0 {start-60n} 0 {start-59.9n} 1 {start-40n} 1 {start-39.9n} 0)
vvd vd 0 pwl(0 0 {start-20n} 0 {start-19.9n} {-span} {start} {-span} {start+steps*tgrid} {span} {start+steps*tgrid+0.1n} 0)
vlatch latch 0 pulse(0 1 {start+tgrid-2.6n} 0.1n 0.1n 2.7n {tgrid} {steps})
vmark mark 0 pwl(0 0 {start} 0 {start+0.1n} 1 {start+steps*tgrid} 1 {start+steps*tgrid+0.1n} 2)
.ends

xcold tsw1 res1 lat1 cal1 dec1 sh1 calcycles start={c1} count=128
xwake16 tsw2 res2 lat2 cal2 dec2 sh2 calcycles start={c2} count=16
xwake tsw3 res3 lat3 cal3 dec3 sh3 calcycles start={c3} count=16
xrampuncal tsw4 vd4 lat4 mk4 tripramp start={r1} span={spanu} steps={stepsu}
xrampcold tsw5 vd5 lat5 mk5 tripramp start={r2} span={span} steps={steps}
xrampwake16 tsw6 vd6 lat6 mk6 tripramp start={r3} span={span} steps={steps}
xrampwake tsw7 vd7 lat7 mk7 tripramp start={r4} span={span} steps={steps}

* Power-up order: rst_n is pulsed while pd is high, and sar_logic holds the
* clear until the first conversions after the wake. The top plates sit at
* vcmt through the clear.
vtswclear tsw0 0 pwl(0 0 {tclr0} 0 {tclr0+0.1n} 1 {tclr1} 1 {tclr1+0.1n} 0)
vclr clrs 0 pwl(0 0 {tclr0} 0 {tclr0+0.1n} {vdd} {tclr1} {vdd} {tclr1+0.1n} 0)
vpd pds 0 pwl(0 {vdd} {twake} {vdd} {twake+0.1n} 0 {p1} 0 {p1+0.1n} {vdd} {p2} {vdd} {p2+0.1n} 0)
.ic v(xdut.calp)=0 v(xdut.caln)=0

* bench controls, summed over the blocks
btsw tsws 0 v = {vdd}*(v(tsw0)+v(tsw1)+v(tsw2)+v(tsw3)+v(tsw4)+v(tsw5)+v(tsw6)+v(tsw7))
bvd vd 0 v = {lsb}*(v(res1)+v(res2)+v(res3)) + v(vd4)+v(vd5)+v(vd6)+v(vd7)
blatch latchs 0 v = {vdd}*(v(lat1)+v(lat2)+v(lat3)+v(lat4)+v(lat5)+v(lat6)+v(lat7))
bcal cals 0 v = {vdd}*(v(cal1)+v(cal2)+v(cal3))
bshare shares 0 v = {vdd}*(v(sh1)+v(sh2)+v(sh3))*u(v(resolved)-0.5)

* simulated temperature, read once by the control section
btemperature temperature 0 v = temper

* mark is odd during ramp k (2k-1) and even between ramps
bmark mark 0 v = v(mk4)+v(mk5)+v(mk6)+v(mk7)

* Bench logic, outside the slice: sar_logic shares only a decision that has
* resolved by the end of the slot latch, so the hold follows the outputs while
* the slot latch is high and keeps what it saw last until the share pulse.
* These behavioural sources and the switch only read outp and outn and gate the
* bench's share pulse, so nothing ideal sits in the slice's analog path.
bdecided decided 0 v = 0.5 + 0.5*tanh(20*(abs(v(outp) - v(outn)) - {vdd/2}))
bstrobe strobe 0 v = v(dec1) + v(dec2) + v(dec3)
sstrobe decided resolved strobe 0 strobesw
chold resolved 0 0.1p
.model strobesw sw vt=0.5 vh=0.05 ron=100 roff=1e13

* controls through 50 ohm
rtsw tsws tsw 50
rlatch latchs latch 50
rcal cals cal 50
rshare shares share 50
rclr clrs clr 50
rpd pds pd 50
vtrk trks 0 {vdd}
rtrk trks on 50
vtrkb trkbs 0 0
rtrkb trkbs off 50

* One side of the cdac while it tracks, from the kit's devices: its 64 unit
* capacitors, bottom-plate and top-plate wire loads, the input switches of
* every bit side by side, and the top-plate switch. With trk high every bottom
* plate follows the input, so the bits share one bottom node, and the open
* reference switches are left out, since their junctions load only the driven
* bottom plates. The units are one instance with m=64, so they share one
* mismatch draw, which moves the gain of a side but not the offset.
.subckt dacside vdd vss vin top vcmt tsw on off
xunits top bottom sky130_fd_pr__cap_mim_m3_1 W=1 L=1 MF=1 m=64
cbottom bottom vss 25.4f
ctop top vss 8f
xinn bottom on vin vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=26.88 nf=14 ad=3.898 as=4.454 pd=30.94 ps=35.36
xinp bottom off vin vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=96 nf=30 ad=13.92 as=14.85 pd=104.7 ps=111.7
xtop top tsw vcmt vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16
.ends

* supply
vvdd vdd 0 {vdd}
vvss vss 0 0

* differential input vd about 0.9 V through 200 ohm
bsp sp 0 v = 0.9 + v(vd)/2
bsn sn 0 v = 0.9 - v(vd)/2
rsp sp vinp 200
rsn sn vinn 200

xdacp vdd vss vinp topp vcmt tsw on off dacside
xdacn vdd vss vinn topn vcmt tsw on off dacside
xacross topp tsw topn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=4 ad=1.45 as=2.175 pd=11.16 ps=16.74
xdut vdd vss topp topn vcmt latch cal share clr pd outp outn comparator

* sar_logic inputs on each output: NOR, result latches or inverter, catch
cop outp 0 10f
con outn 0 10f

* Balanced StrongARM decisions need trtol=1 to stay monotonic along a ramp.
* reltol stays at its default: 2e-3 moved trip points at ff_hot by up to 5 mV.
.option trtol=1
.tran 5n {tend} 0 100n

.control
op
if v(temperature) > 30
  alterparam hot=1
  reset
end
save v(mark) v(vd) v(outp) v(outn)
run
rusage time
linearize v(mark) v(vd) v(outp) v(outn)
set src = $curplot
set wr_singlescale
set wr_vecnames
unset appendwrite

* one block per ramp, each in its own plot so wrdata sees the slice length
foreach ramp 1 2 3 4
  let first = mean(v(mark) lt 2*$ramp - 1.5)*length(v(mark))
  let last = mean(v(mark) lt 2*$ramp - 0.5)*length(v(mark)) - 1
  setplot new
  let time = {$src}.time[{$src}.first, {$src}.last]
  let ramp = ({$src}.v(mark)[{$src}.first, {$src}.last] + 1)/2
  let vd = {$src}.v(vd)[{$src}.first, {$src}.last]
  let outp = {$src}.v(outp)[{$src}.first, {$src}.last]
  let outn = {$src}.v(outn)[{$src}.first, {$src}.last]
  wrdata offset_trip.txt ramp vd outp outn
  set appendwrite
  unset wr_vecnames
  setplot $src
end
.endc
.end
