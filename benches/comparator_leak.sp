* comparator: power-down supply current and C_cal droop at 70 C
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/comparator.spice
.temp 70

.param vdd=1.8

vvdd vdd 0 {vdd}
vvss vss 0 0

* top plates float in power-down, as the DAC leaves them
cdp inp 0 0.73p
cdn inn 0 0.73p

* every control static low except pd, each through 50 ohm
vlatch latchs 0 0
vcal cals 0 0
vshare shares 0 0
vclr clrs 0 0
vpd pds 0 {vdd}
rlatch latchs latch 50
rcal cals cal 50
rshare shares share 50
rclr clrs clr 50
rpd pds pd 50

xdut vdd vss inp inn vcmt latch cal share clr pd outp outn comparator
cop outp 0 10f
con outn 0 10f
bdiff caldiff 0 v = v(xdut.calp) - v(xdut.caln)

* C_cal starts 0.2 V apart about vcmt, well inside the correction range
.ic v(xdut.calp)=0.55 v(xdut.caln)=0.35 v(inp)=0.45 v(inn)=0.45

.tran 100n 101u 0 1u

.meas tran idd avg i(vvdd) from=80u to=100u
.meas tran diff_start find v(caldiff) at=1u
.meas tran diff_end find v(caldiff) at=101u
.meas tran cm_start find v(xdut.calp) at=1u
.meas tran cm_end find v(xdut.calp) at=101u
.meas tran outp_pd find v(outp) at=100u
.meas tran outn_pd find v(outn) at=100u
.meas tran idd_pd_na param='-idd*1e9'
.meas tran droop_diff_mv param='(diff_end - diff_start)*1e3'
.meas tran droop_calp_mv param='(cm_end - cm_start)*1e3'
.end
