* comparator: correction range and loop step of the auxiliary pair
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/comparator.spice

.param vdd=1.8

vvdd vdd 0 {vdd}
vvss vss 0 0

* In DC the inputs are servoed until the preamplifier balances, so inp - inn
* is the correction. The clamp keeps the servo off the saturated solutions, and
* the servo turns off at the start of the transient.
vservo servo 0 pwl(0 1 0.1n 0)
binp servop vcmt v = -0.15*tanh(300*v(servo)*(v(xdut.ampp) - v(xdut.ampn)))
binn servon vcmt v = 0.15*tanh(300*v(servo)*(v(xdut.ampp) - v(xdut.ampn)))
rinp servop inp 200
rinn servon inn 200

* differential V_cal about a common mode of vcmt plus shift; 1 Mohm leaves a
* share event untouched
vdiff d 0 dc 0.1
vshift cm vcmt dc 0
bcalp calpforce cm v = v(d)/2
bcaln calnforce cm v = -v(d)/2
rcalp calpforce xdut.calp 1meg
rcaln calnforce xdut.caln 1meg

* one calibration slot and one share, to measure the share ratio; the slot is
* as long as sar_logic's at ss_cold, where the lift to vcalh is slowest
vcal cals 0 pwl(0 0 5n 0 5.1n {vdd} 10.5n {vdd} 10.6n 0)
vlatch latchs 0 pwl(0 0 7n 0 7.1n {vdd} 10.5n {vdd} 10.6n 0)
vshare shares 0 pwl(0 0 11n 0 11.1n {vdd} 11.5n {vdd} 11.6n 0)
rcal cals cal 50
rlatch latchs latch 50
rshare shares share 50
vclr clrs 0 0
vpd pds 0 0
rclr clrs clr 50
rpd pds pd 50

xdut vdd vss inp inn vcmt latch cal share clr pd outp outn comparator
cop outp 0 10f
con outn 0 10f

.option trtol=1
.tran 10p 14n 0 50p

.control
op
let vcalh = v(xdut.vcalh)
let vcmt = v(vcmt)
set vcmt = $&vcmt
let range_mv = 1e3*(@m.xdut.xmauxtailp.msky130_fd_pr__pfet_01v8_lvt[id] + @m.xdut.xmauxtailn.msky130_fd_pr__pfet_01v8_lvt[id])/@m.xdut.xminp.msky130_fd_pr__pfet_01v8_lvt[gm]
set vcalh = $&vcalh
set range_mv = $&range_mv

* share ratio C_s/(C_s + C_cal), from the change of each C_cal node
run
meas tran calp_before find v(xdut.calp) at=10.9n
meas tran caln_before find v(xdut.caln) at=10.9n
meas tran storep_before find v(xdut.storep) at=10.9n
meas tran storen_before find v(xdut.storen) at=10.9n
meas tran calp_after find v(xdut.calp) at=13n
meas tran caln_after find v(xdut.caln) at=13n
let alpha_p = (calp_after - calp_before)/(storep_before - calp_before)
let alpha_n = (caln_after - caln_before)/(storen_before - caln_before)
let alpha = (alpha_p + alpha_n)/2
set alpha = $&alpha

* correction against differential V_cal, one side only: the cell is symmetric,
* and a sweep that starts deep in the negative side can lose the servo
dc vdiff 0 0.6 2m
let x = v(inp) - v(inn)
let slope = abs(deriv(x))
meas dc k_cal find slope at=10m
meas dc x_end find x at=0.6
meas dc d_25 when x=-25m
meas dc slope_25 find slope when x=-25m

* local steps: toward zero the share moves D by alpha*(vcalh + D), away by alpha*(vcalh - D)
let alpha = $alpha
let vcalh = $vcalh
let range_mv = $range_mv
let step_zero_mv = 1e3*k_cal*alpha*vcalh
let step_25_away_mv = 1e3*slope_25*alpha*(vcalh - d_25)
let step_25_toward_mv = 1e3*slope_25*alpha*(vcalh + d_25)
let away = slope*alpha*(vcalh - v(d))
meas dc d_usable when away=0.3m cross=last
meas dc x_usable find x at=d_usable
let reach_mv = -1e3*x_end
let usable_mv = -1e3*x_usable
print range_mv reach_mv k_cal alpha step_zero_mv step_25_away_mv step_25_toward_mv
print usable_mv
set k_nominal = $&k_cal

* aux common mode from vcmt down to 0 V, the state after a clear in power-down:
* gain from 40 mV of differential V_cal at each common mode
alter vdiff dc=20m
dc vshift -0.6 0 10m
set upper = $curplot
alter vdiff dc=-20m
dc vshift -0.6 0 10m
let k_cm = ({$upper}.v(inp) - {$upper}.v(inn) - v(inp) + v(inn))/40m
let aux_cm = v(cm)
meas dc k_cm0 find k_cm when aux_cm=0
meas dc k_cmt find k_cm at=0
let alpha = $alpha
let vcalh = $vcalh
let k_cm0_ratio = k_cm0/k_cmt
let step_cm0_mv = 1e3*abs(k_cm0)*alpha*vcalh
print k_cm0_ratio step_cm0_mv

* full differential sweep with the aux common mode at 0 V
let shift = -$vcmt
alter vshift dc=$&shift
dc vdiff 0 0.6 2m
let x = v(inp) - v(inn)
meas dc x_end_cm0 find x at=0.6
let reach_cm0_mv = -1e3*x_end_cm0
print reach_cm0_mv
.endc
.end
