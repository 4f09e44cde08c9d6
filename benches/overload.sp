* overload: loop after 100 conversions at twice full scale, and residue memory
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/comparator.spice

.param lsb=12.5m
.param tcyc=20n tgrid=5n
.param span=8m fine=3m steps=40

* At twice full scale the conversion ends at code 63, 33 LSB below the input.
* Every decision of such a conversion goes to outn, and the residue left on the
* top plates ahead of the short has that same sign, which the bench gives as
* -33 LSB, since here the bottom plates follow the input.
.param over=-33

.include benches/slot_timing.spice

* slot times within a bench cycle, pulse widths less one 0.1 ns edge
.param tbit=4n tcal={tbit+wbit+gcal} tslot={tcal+hold} tshare={tslot+wdec+gshare}
.param tcalend={tslot+wdec+gcalf}

* sequence: clear, 64 cycles with alternating 1 LSB residues, 100 overload
* cycles, ramp; then clear, 64 alternating cycles, ramp, 160 alternating cycles
* with the share held off while a bench current walks C_cal down and then up
* through the balance point, ramp. A noiseless loop only dithers within a step
* of its balance, so the residue memory is read from the shorted decisions of
* the walk instead: the C_cal imbalance at which they turn over after +1 LSB
* residues against that after -1 LSB residues. The ramps before and after the
* walk give the trip-point shift per volt of C_cal imbalance.
.param tclr=300n
.param c0={tclr+100n} c1={c0+64*tcyc} r1={c1+100*tcyc+100n}
.param k2={r1+steps*tgrid+100n} c2={k2+tclr+100n} ra={c2+64*tcyc+100n}
.param s1={ra+steps*tgrid+100n} rb={s1+160*tcyc+100n}
.param tend={rb+steps*tgrid+100n}

* calibration cycles: sample, residue of size LSB, bit decision, short, slot
* decision, share. alternate=1 flips the sign of the residue every cycle.
* decide is the slot latch alone.
.subckt calcycles tsw residue latch cal decide share params: start=0 count=1 size=1 alternate=0
vtsw tsw 0 pulse(0 1 {start+0.5n} 0.1n 0.1n 2.4n {tcyc} {count})
vplus plus 0 pulse(0 {size} {start+3.5n} 0.1n 0.1n {tcyc-2.1n} {alternate ? 2*tcyc : tcyc} {alternate ? count/2 : count})
vminus minus 0 pulse(0 {alternate ? size : 0} {start+tcyc+3.5n} 0.1n 0.1n {tcyc-2.1n} {2*tcyc} {alternate ? count/2 : 1})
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
vvd vd 0 pwl(0 0 {start-20n} 0 {start-19.9n} {-span} {start+steps*tgrid} {span} {start+steps*tgrid+0.1n} 0)
vlatch latch 0 pulse(0 1 {start+tgrid-2.6n} 0.1n 0.1n 2.7n {tgrid} {steps})
vmark mark 0 pwl(0 0 {start} 0 {start+0.1n} 1 {start+steps*tgrid} 1 {start+steps*tgrid+0.1n} 2)
.ends

xconverge tsw1 res1 lat1 cal1 dec1 sh1 calcycles start={c0} count=64 size=1 alternate=1
xover tsw2 res2 lat2 cal2 dec2 sh2 calcycles start={c1} count=100 size={over}
xsettle tsw3 res3 lat3 cal3 dec3 sh3 calcycles start={c2} count=64 size=1 alternate=1
xwalk tsw4 res4 lat4 cal4 dec4 sh4 calcycles start={s1} count=160 size=1 alternate=1
xrampover tsw7 vd7 lat7 mk7 tripramp start={r1} span={span} steps={steps}
xrampbefore tsw8 vd8 lat8 mk8 tripramp start={ra} span={fine} steps={steps}
xrampafter tsw9 vd9 lat9 mk9 tripramp start={rb} span={fine} steps={steps}

* The walk: C_cal imbalance down by about 16 mV for 32 cycles, then up by
* about 32 mV over 128, whose decisions are recorded; 16.6 nA into 2.65 pF
.param idrift=16.6n
iwalk xdut.caln xdut.calp pwl(0 0 {s1} 0 {s1+0.1n} {-2*idrift} {s1+32*tcyc} {-2*idrift}
+ {s1+32*tcyc+0.1n} {idrift} {s1+160*tcyc} {idrift} {s1+160*tcyc+0.1n} 0)
vrecord record 0 pulse(0 1 {s1+32*tcyc+tslot+wdec+0.5n} 0.1n 0.1n {tcyc+0.7n-tslot-wdec} {tcyc} 128)
bwalk walk 0 v = v(record)*v(res4)
bcal_imbalance imbalance 0 v = v(xdut.calp) - v(xdut.caln)

* top plates at vcmt through each clear
vtswclear tsw0 0 pwl(0 1 {tclr} 1 {tclr+0.1n} 0 {k2} 0 {k2+0.1n} 1 {k2+tclr} 1 {k2+tclr+0.1n} 0)
vclr clrs 0 pwl(0 {vdd} {tclr} {vdd} {tclr+0.1n} 0 {k2} 0 {k2+0.1n} {vdd} {k2+tclr} {vdd} {k2+tclr+0.1n} 0)
vpd pds 0 0

* bench controls, summed over the blocks
btsw tsws 0 v = {vdd}*(v(tsw0)+v(tsw1)+v(tsw2)+v(tsw3)+v(tsw4)+v(tsw7)+v(tsw8)+v(tsw9))
bvd vd 0 v = {lsb}*(v(res1)+v(res2)+v(res3)+v(res4)) + v(vd7)+v(vd8)+v(vd9)
blatch latchs 0 v = {vdd}*(v(lat1)+v(lat2)+v(lat3)+v(lat4)+v(lat7)+v(lat8)+v(lat9))
bcal cals 0 v = {vdd}*(v(cal1)+v(cal2)+v(cal3)+v(cal4))
bshare shares 0 v = {vdd}*(v(sh1)+v(sh2)+v(sh3))*u(v(resolved)-0.5)

* simulated temperature, read once by the control section
btemperature temperature 0 v = temper

* mark is odd during ramp k (2k-1) and even between ramps
bmark mark 0 v = v(mk7)+v(mk8)+v(mk9)

* Bench logic, outside the slice: sar_logic shares only a decision that has
* resolved by the end of the slot latch, so the hold follows the outputs while
* the slot latch is high and keeps what it saw last until the share pulse.
* These behavioural sources and the switch only read outp and outn and gate the
* bench's share pulse, so nothing ideal sits in the slice's analog path.
bdecided decided 0 v = 0.5 + 0.5*tanh(20*(abs(v(outp) - v(outn)) - {vdd/2}))
bstrobe strobe 0 v = v(dec1)+v(dec2)+v(dec3)+v(dec4)
sstrobe decided resolved strobe 0 strobesw
chold resolved 0 0.1p
bsign sign 0 v = tanh(20*(v(outp) - v(outn))/{vdd})
ssign sign held strobe 0 strobesw
cheld held 0 0.1p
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
save v(mark) v(vd) v(outp) v(outn) v(walk) v(held) v(imbalance)
run
rusage time
linearize v(mark) v(vd) v(outp) v(outn) v(walk) v(held) v(imbalance)
set src = $curplot
set wr_singlescale
set wr_vecnames
unset appendwrite

* one block per ramp, each in its own plot so wrdata sees the slice length
foreach ramp 1 2 3
  let first = mean(v(mark) lt 2*$ramp - 1.5)*length(v(mark))
  let last = mean(v(mark) lt 2*$ramp - 0.5)*length(v(mark)) - 1
  setplot new
  let time = {$src}.time[{$src}.first, {$src}.last]
  let ramp = ({$src}.v(mark)[{$src}.first, {$src}.last] + 1)/2
  let vd = {$src}.v(vd)[{$src}.first, {$src}.last]
  let outp = {$src}.v(outp)[{$src}.first, {$src}.last]
  let outn = {$src}.v(outn)[{$src}.first, {$src}.last]
  let imbalance = {$src}.v(imbalance)[{$src}.first, {$src}.last]
  wrdata overload_trip.txt ramp vd outp outn imbalance
  set appendwrite
  unset wr_vecnames
  setplot $src
end

* the walk: residue sign while a decision is recorded, held decision, imbalance
setplot new
let time = {$src}.time
let walk = {$src}.v(walk)
let decision = {$src}.v(held)
let imbalance = {$src}.v(imbalance)
set wr_vecnames
unset appendwrite
wrdata overload_walk.txt walk decision imbalance
.endc
.end
