* comparator: decision time, preamplifier time constant and input capacitance
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/comparator.spice

.param vdd=1.8
.param cdac=0.7p cpar=30f rdac=300

vvdd vdd 0 {vdd}
vvss vss 0 0

* DAC-like inputs; vd is the bottom-plate difference
vbottom bottom 0 0.9
vvd vd 0 pwl(0 0 25n 0 25.1n 1.12m 50n 1.12m 50.1n -1.12m 70n -1.12m 70.1n 11.2m
+ 90n 11.2m 90.1n 2.24m 120n 2.24m 120.1n 1.12m)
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
vtsw tsw 0 pwl(0 1 20n 1 20.1n 0)

* decisions at 40, 60 and 80 ns, then latch held high from 100 ns for the step at 120 ns
vlatch latchs 0 pwl(0 0 40n 0 40.1n {vdd} 42n {vdd} 42.1n 0 60n 0 60.1n {vdd} 62n {vdd} 62.1n 0
+ 80n 0 80.1n {vdd} 82n {vdd} 82.1n 0 100n 0 100.1n {vdd})
rlatch latchs latch 50
vcal cals 0 0
rcal cals cal 50
vshare shares 0 0
rshare shares share 50
vclr clrs 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rclr clrs clr 50
vpd pds 0 0
rpd pds pd 50

xdut vdd vss inp inn vcmt latch cal share clr pd outp outn comparator

* differences to measure on
bvin vin 0 v = v(inp) - v(inn)
bamp amp 0 v = v(xdut.ampp) - v(xdut.ampn)
cop outp 0 10f
con outn 0 10f

.option trtol=1
.tran 10p 140n 0 50p

.meas tran input_1mv find v(vin) at=39n
.meas tran input_10mv find v(vin) at=79n
.meas tran t_1mv trig v(latch) val={vdd/2} rise=1 targ v(outp) val={vdd/2} rise=1
.meas tran t_neg_1mv trig v(latch) val={vdd/2} rise=2 targ v(outn) val={vdd/2} rise=1
.meas tran t_10mv trig v(latch) val={vdd/2} rise=3 targ v(outp) val={vdd/2} rise=2

* preamplifier step with the latch held, so the equalizer is open
.meas tran amp_before find v(amp) at=119n
.meas tran amp_after find v(amp) at=139n
.meas tran vin_before find v(vin) at=119n
.meas tran vin_after find v(vin) at=139n
.meas tran amp_early find v(amp) at=120.3n
.meas tran amp_late find v(amp) at=120.7n
.meas tran idd avg i(vvdd) from=30n to=90n
.meas tran vcmt_v find v(vcmt) at=39n
.meas tran vcalh_v find v(xdut.vcalh) at=39n

.meas tran input_1mv_mv param='input_1mv*1e3'
.meas tran decision_1mv_ns param='t_1mv*1e9'
.meas tran decision_neg_1mv_ns param='t_neg_1mv*1e9'
.meas tran decision_10mv_ns param='t_10mv*1e9'
* two points of the settling tail, clear of the 0.1 ns input edge
.meas tran preamp_tau_ns param='0.4/ln((amp_early - amp_after)/(amp_late - amp_after))'
.meas tran preamp_gain param='(amp_after - amp_before)/(vin_after - vin_before)'
.meas tran idd_ua param='-idd*1e6'

* input capacitance per side from the attenuation of a step, in reset and latched
.meas tran cin_reset_ff param='1e15*(cdac*1.12m/input_1mv - cdac - cpar)'
.meas tran cin_latched_ff param='1e15*(cdac*(-1.12m)/(vin_after - vin_before) - cdac - cpar)'

.end
