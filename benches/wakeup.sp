* wakeup: reset, a slow ramp through the 128 calibration cycles, 1 us power-down, wake

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include spice/vicwakesar_cosim.spice
.param period=50n
.param edge=150p

* the ramp spans a little more than full scale in 130 conversions, so every
* code gets about two; then the input rests 3 mV above the middle transition
.param ramp_start={period+period/4-10n}
.param ramp_end={ramp_start+130*period}
.param pd_start={142*period+period/2}
.param pd_end={pd_start+1u}
.param tstop={pd_end+37*period}
.csparam period={period}
.csparam tstop={tstop}

* The sequencer runs from its RTL here, to keep this long record within budget.
* rst_n starts high for 2 ns, because Icarus resets only on an edge.
xdut vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done ready vicwakesar_cosim

vvdd vdd 0 {vdd}
vvss vss 0 0

vrefp_src refp_src 0 1.1
rrefp refp_src vrefp 10
crefp vrefp 0 100p
vrefn_src refn_src 0 0.7
rrefn refn_src vrefn 10
crefn vrefn 0 100p

vinp_src inp_src 0 pwl(0 {0.9-0.2025} {ramp_start} {0.9-0.2025} {ramp_end} {0.9+0.2025}
+ {ramp_end+1n} 0.9015)
vinn_src inn_src 0 pwl(0 {0.9+0.2025} {ramp_start} {0.9+0.2025} {ramp_end} {0.9-0.2025}
+ {ramp_end+1n} 0.8985)
rinp inp_src vinp 200
rinn inn_src vinn 200

vclk clk_src 0 pulse(0 {vdd} {period} {edge} {edge} {period/4-edge} {period})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} 2n {vdd} {2n+edge} 0 {period/2} 0 {period/2+edge} {vdd})
rrst rst_src rst_n 50
vpd pd_src 0 pwl(0 0 {pd_start} 0 {pd_start+edge} {vdd} {pd_end} {vdd} {pd_end+edge} 0)
rpd pd_src pd 50

cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cdone done 0 20f
cready ready 0 20f

* KLU factors the slice's matrix about four times faster than Sparse 1.3, the
* default here, and gives the same codes and counts.
.option klu
.tran 20p {tstop} 0 200p

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(inp_src) v(inn_src) v(done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0) v(xdut.eoc)
+ v(xdut.caldone) v(ready) v(rst_n) v(pd)

* The d_cosim devices make ngspice run the whole record at trtol 1. The quiet
* stretches run at 7, the ngspice default, which saves about 4 % of the time
* points and gives exactly the same codes and counts. A stretch starts 37 ns
* into a period, after eoc (about 35.7 ns at tt, the one corner of this
* record), and ends 11 ns into the next, 1.35 ns ahead of the sampling edge.
* The first one covers the reset.
let settled = 37n
let sampling = period + 11n

* stops at both ends of every stretch
stop when time = $&sampling
let switches = 1
let start = period + settled
while start < tstop
  stop when time = $&start
  let switches = switches + 1
  let finish = start - settled + sampling
  if finish < tstop
    stop when time = $&finish
    let switches = switches + 1
  end
  let start = start + period
end

* trtol 7 inside the stretches, 1 outside
set xtrtol=7
run
let quiet = 0
let switch = 0
while switch < switches
  if quiet
    set xtrtol=7
  else
    unset xtrtol
  end
  let quiet = 1 - quiet
  resume
  let switch = switch + 1
end
rusage time

wrdata wakeup.txt v(clk) v(inp_src) v(inn_src) v(done) v(d5) v(d4) v(d3) v(d2) v(d1) v(d0)
+ v(xdut.eoc) v(xdut.caldone) v(ready) v(rst_n) v(pd)
.endc

.end
