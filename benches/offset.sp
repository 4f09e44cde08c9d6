* offset: comparator and loop, trip points before and after calibration
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/comparator.spice

.param cdac=0.7p cpar=30f rdac=300 residue=12.5m
.param span=6m steps=40 spanu=64m stepsu=64
.param tcyc=20n tgrid=5n tpd=100u tclr=300n

* sequence: clear, ramp, 128 cycles, ramp, power-down, 16 cycles, ramp, 16 cycles, ramp
.param r1=400n c1={r1+stepsu*tgrid+100n} r2={c1+128*tcyc+40n} p1={r2+steps*tgrid+100n} p2={p1+tpd}
.param c2={p2+60n} r3={c2+16*tcyc+40n} c3={r3+steps*tgrid+100n} r4={c3+16*tcyc+40n} tend={r4+steps*tgrid+100n}

* calibration cycles: sample, residue, bit decision, short, decision, share
.subckt calcycles tsw residue latch cal strobe share params: start=0 count=1
vtsw tsw 0 pulse(0 1 {start+0.5n} 0.1n 0.1n 2.4n {tcyc} {count})
vgate gate 0 pulse(0 1 {start+3.5n} 0.1n 0.1n 15.4n {tcyc} {count})
vsign sign 0 pulse(-1 1 {start} 0.1n 0.1n {tcyc-0.1n} {2*tcyc} {count/2})
bresidue residue 0 v = v(gate)*v(sign)
vbit bit 0 pulse(0 1 {start+4n} 0.1n 0.1n 2.4n {tcyc} {count})
vcal cal 0 pulse(0 1 {start+7n} 0.1n 0.1n 4.4n {tcyc} {count})
vdecide decide 0 pulse(0 1 {start+9n} 0.1n 0.1n 2.4n {tcyc} {count})
blatch latch 0 v = v(bit) + v(decide)
vstrobe strobe 0 pulse(0 1 {start+11.1n} 0.05n 0.05n 0.2n {tcyc} {count})
vshare share 0 pulse(0 1 {start+12n} 0.1n 0.1n 0.4n {tcyc} {count})
.ends

* trip-point ramp with the loop frozen, one decision on every grid point
.subckt tripramp tsw vd latch mark params: start=0 span=10m steps=64
vtsw tsw 0 pwl(0 0 {start-60n} 0 {start-59.9n} 1 {start-40n} 1 {start-39.9n} 0)
vvd vd 0 pwl(0 0 {start-20n} 0 {start-19.9n} {-span} {start+steps*tgrid} {span} {start+steps*tgrid+0.1n} 0)
vlatch latch 0 pulse(0 1 {start+tgrid-2.6n} 0.1n 0.1n 2.7n {tgrid} {steps})
vmark mark 0 pwl(0 0 {start} 0 {start+0.1n} 1 {start+steps*tgrid} 1 {start+steps*tgrid+0.1n} 2)
.ends

xcold tsw1 res1 lat1 cal1 stb1 sh1 calcycles start={c1} count=128
xwake16 tsw2 res2 lat2 cal2 stb2 sh2 calcycles start={c2} count=16
xwake tsw3 res3 lat3 cal3 stb3 sh3 calcycles start={c3} count=16
xrampuncal tsw4 vd4 lat4 mk4 tripramp start={r1} span={spanu} steps={stepsu}
xrampcold tsw5 vd5 lat5 mk5 tripramp start={r2} span={span} steps={steps}
xrampwake16 tsw6 vd6 lat6 mk6 tripramp start={r3} span={span} steps={steps}
xrampwake tsw7 vd7 lat7 mk7 tripramp start={r4} span={span} steps={steps}

* top plates sit at vcmt through the clear, so the operating point starts there
vtswclear tsw0 0 pwl(0 1 {tclr} 1 {tclr+0.1n} 0)

* bench controls, summed over the blocks
btsw tsw 0 v = v(tsw0)+v(tsw1)+v(tsw2)+v(tsw3)+v(tsw4)+v(tsw5)+v(tsw6)+v(tsw7)
bvd vd 0 v = {residue}*(v(res1)+v(res2)+v(res3)) + v(vd4)+v(vd5)+v(vd6)+v(vd7)
blatch latchs 0 v = {vdd}*(v(lat1)+v(lat2)+v(lat3)+v(lat4)+v(lat5)+v(lat6)+v(lat7))
bcal cals 0 v = {vdd}*(v(cal1)+v(cal2)+v(cal3))
bshare shares 0 v = {vdd}*(v(sh1)+v(sh2)+v(sh3))*v(resolved)
vclr clrs 0 pwl(0 {vdd} {tclr} {vdd} {tclr+0.1n} 0)
vpd pds 0 pwl(0 0 {p1} 0 {p1+0.1n} {vdd} {p2} {vdd} {p2+0.1n} 0)

* mark is odd during ramp k (2k-1) and even between ramps
bmark mark 0 v = v(mk4)+v(mk5)+v(mk6)+v(mk7)

* share follows only a resolved decision, as the SAR logic does. The outputs are
* sampled just before the slot ends and held until the share pulse
bdecided decided 0 v = 0.5 + 0.5*tanh(20*(abs(v(outp) - v(outn)) - {vdd/2}))
bstrobe strobe 0 v = v(stb1) + v(stb2) + v(stb3)
sstrobe decided resolved strobe 0 strobesw
chold resolved 0 1p
.model strobesw sw vt=0.5 vh=0.05 ron=100 roff=1e13

* controls into the cell through 50 ohm
rlatch latchs latch 50
rcal cals cal 50
rshare shares share 50
rclr clrs clr 50
rpd pds pd 50

* DAC-like inputs: vd at the bottom plates, attenuation about 0.9 at the top
vvdd vdd 0 {vdd}
vvss vss 0 0
vbottom bottom 0 0.9
bsp sp 0 v = v(bottom) + v(vd)/2
bsn sn 0 v = v(bottom) - v(vd)/2
rsp sp bp {rdac}
rsn sn bn {rdac}
cdp bp inp {cdac}
cdn bn inn {cdac}
cpp inp 0 {cpar}
cpn inn 0 {cpar}
stp inp vcmt tsw 0 topswitch
stn inn vcmt tsw 0 topswitch
.model topswitch sw vt=0.5 vh=0.05 ron=200 roff=1e13

xdut vdd vss inp inn vcmt latch cal share clr pd outp outn comparator
cop outp 0 10f
con outn 0 10f

* The StrongARM is balanced for most of a small-input decision, so a loose
* time step decides it. trtol=1 keeps ramp decisions monotonic, and with it
* reltol can be loosened to save Newton iterations.
.option trtol=1 reltol=2e-3
.tran 5n {tend} 0 50n

.control
run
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
