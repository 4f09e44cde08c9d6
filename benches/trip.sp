* trip: nominal trip point of the comparator with its real DAC and SAR logic
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/cdac.spice
.include build/xschem/comparator.spice
.include build/xschem/sar_logic.spice

* one MSB decision every 7 ns on a slow input ramp: sample, midscale, latch
.param period=7n first=-4m step=0.5m decisions=17
.param tstart=12n tsample={tstart+1.5n} tend={tstart+decisions*period}

vvdd vdd 0 {vdd}
vvss vss 0 0

* references as in the convert deck
vvrefp refp_source 0 1.1
rrefp refp_source vrefp 10
crefp vrefp 0 100p
vvrefn refn_source 0 0.7
rrefn refn_source vrefn 10
crefn vrefn 0 100p

* input through 200 ohm, sampled at each fall of tsw: decision k sees first + k*step
vvin vin 0 pwl(0 {first} {tsample} {first} {tsample+decisions*period} {first+decisions*step})
evinp vinp_source vcm vin 0 0.5
evinn vinn_source vcm vin 0 -0.5
vvcm vcm 0 0.9
rvinp vinp_source vinp 200
rvinn vinn_source vinn 200

* tsw opens first, trk 0.2 ns later puts the bottom plates on code 32
vtsw tsw_source 0 pulse({vdd} 0 {tsample} 0.1n 0.1n {period-1.5n-0.1n} {period})
vtrk trk_source 0 pulse({vdd} 0 {tsample+0.2n} 0.1n 0.1n {period-1.7n-0.1n} {period})
rtsw tsw_source tsw 100
rtrk trk_source trk 100
vmsb msb 0 {vdd}
vlsb lsb 0 0
rb5 msb b5 100
rb4 lsb b4 100
rb3 lsb b3 100
rb2 lsb b2 100
rb1 lsb b1 100
rb0 lsb b0 100

* latch high for 3 ns after the MSB wait of sar_logic at this corner, which
* lets the DAC finish its move onto the references; clear C_cal to vcmt first
.include benches/slot_timing.spice
vlatch latchs 0 pulse(0 {vdd} {tsample+0.2n+msbwait} 0.1n 0.1n {3n-0.1n} {period})
vwait wait 0 {msbwait}
btemperature temperature 0 v = temper
rlatch latchs latch 50
vcal cals 0 0
rcal cals cal 50
vshare shares 0 0
rshare shares share 50
vclr clrs 0 pwl(0 {vdd} 8n {vdd} 8.1n 0)
rclr clrs clr 50
vpd pds 0 0
rpd pds pd 50

xdac vdd vss vinp vinn vrefp vrefn vcmt topp topn tsw trk b5 b4 b3 b2 b1 b0 cdac
xdut vdd vss topp topn vcmt latch cal share clr pd outp outn comparator

* next stage: sar_logic idle with its clock low, loading outp and outn as in the slice
vclk clk 0 0
vrstn rst_n 0 {vdd}
vpdl pdl 0 0
xload vdd vss clk pdl rst_n outp outn tswl trkl b5l b4l b3l b2l b1l b0l latchl call sharel clrl
+ d5l d4l d3l d2l d1l d0l donel caldonel eocl clkgl sar_logic

.save v(vin) v(outp) v(outn) v(temperature) v(wait)
.option trtol=1 klu
.tran 20p {tend} 0 100p

* ADC input at each sampling edge and both outputs at the end of each latch
* pulse, for scripts/nominal_trip.tcl
.control
op
if v(temperature) > 30
  alterparam hot=1
  reset
end
let wait = v(wait)
set wait = $&wait
run
rusage time
set src = $curplot
let period = 7n
let count = 17
let sample = 12n + 1.5n + 0.05n
let read = 12n + 1.5n + 0.2n + $wait + 3n - 0.1n
let times = vector(count)*0
let vins = vector(count)*0
let outps = vector(count)*0
let outns = vector(count)*0

let k = 0
repeat $&count
  let at_sample = sample + k*period
  let at_read = read + k*period
  meas tran vin_k find v(vin) at=$&at_sample
  meas tran outp_k find v(outp) at=$&at_read
  meas tran outn_k find v(outn) at=$&at_read
  let times[k] = at_read
  let vins[k] = vin_k
  let outps[k] = outp_k
  let outns[k] = outn_k
  let k = k + 1
end

setplot new
let time = {$src}.times
let vin = {$src}.vins
let outp = {$src}.outps
let outn = {$src}.outns
set wr_singlescale
set wr_vecnames
wrdata nominal_trip.txt vin outp outn
.endc

.end
