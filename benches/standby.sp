* standby: supply current of the whole slice in power-down at 70 C

.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include spice/vicwakesar.spice
.param period=50n
.param edge=150p
.param pd_start={4*period+period/2}
.param pd_time=155u
.param pd_end={pd_start+pd_time}

* The clock runs through the first 5 us and the last 10 us of power-down and
* is held low between, which saves most of the CPU of this record.
.param burst1={floor((pd_start+5u)/period)}
.param burst2_start={ceil((pd_end-10u)/period)*period}
.param burst2={floor((pd_end-burst2_start)/period)}

xdut vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done ready vicwakesar

vvdd vdd 0 {vdd}
vvss vss 0 0

vrefp_src refp_src 0 1.1
rrefp refp_src vrefp 10
crefp vrefp 0 100p
vrefn_src refn_src 0 0.7
rrefn refn_src vrefn 10
crefn vrefn 0 100p

* a mid-scale input, 3 mV off the middle transition
vinp_src inp_src 0 0.9015
vinn_src inn_src 0 0.8985
rinp inp_src vinp 200
rinn inn_src vinn 200

vclk_first clk_first 0 pulse(0 {vdd} {period} {edge} {edge} {period/4-edge} {period} {burst1})
vclk_last clk_src clk_first pulse(0 {vdd} {burst2_start} {edge} {edge} {period/4-edge} {period} {burst2})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 {period/2} 0 {period/2+edge} {vdd})
rrst rst_src rst_n 50

* three conversions, then power-down
vpd pd_src 0 pwl(0 0 {pd_start} 0 {pd_start+edge} {vdd})
rpd pd_src pd 50

cd5 d5 0 20f
cd4 d4 0 20f
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f
cdone done 0 20f
cready ready 0 20f

* steps of up to 10 ns: only the mean current after settling is measured here
.option klu
.tran 1n {pd_end} 0 10n

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(pd) i(vvdd)
run
rusage time
let supply = -i(vvdd)
wrdata standby.txt v(pd) supply
.endc

* every inner sar_logic gate node at the end of the record, for the mid-rail check
.include build/standby/sar_logic_nodes.spice

.end
