* trip: nominal trip point of the comparator with its real DAC and SAR logic
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/cdac.spice
.include build/xschem/comparator.spice
.include build/xschem/sar_logic.spice

* one MSB decision every 6 ns on a slow input ramp: sample, midscale, latch
.param period=6n first=-4m step=0.5m decisions=17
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

* latch high for 3 ns from 1 ns after trk falls; clear C_cal to vcmt first
vlatch latchs 0 pulse(0 {vdd} {tsample+1n} 0.1n 0.1n {3n-0.1n} {period})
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

.save v(outp) v(outn) v(latch)
.option trtol=1
.tran 20p {tend} 0 100p

* The trip point lies between the last decision of the first kind and the
* first of the other, so the count of first-kind decisions places it even where
* a few decisions near it disagree.
.control
run
let half = vecmax(v(latch))/2
let period = 6n
let first = -4m
let step = 0.5m
let count = 17
let read = 12n + 1.5n + 4n - 0.1n

let k = 0
let winners_p = 0
let unresolved = 0
repeat $&count
  let at = read + k*period
  meas tran op find v(outp) at=$&at
  meas tran on find v(outn) at=$&at
  let difference = op - on
  if difference > half
    let winners_p = winners_p + 1
  else
    if difference > -half
      let unresolved = unresolved + 1
    end
  end
  let k = k + 1
end

let at_first = read
let at_last = read + (count - 1)*period
meas tran first_p find v(outp) at=$&at_first
meas tran first_n find v(outn) at=$&at_first
meas tran last_p find v(outp) at=$&at_last
meas tran last_n find v(outn) at=$&at_last
let first_wins_p = first_p - first_n
let last_wins_p = last_p - last_n

if unresolved > 0
  echo "trip: $&unresolved decisions unresolved"
else
  if first_wins_p * last_wins_p > 0
    echo "trip: every decision went one way, the trip point lies outside the ramp"
  else
    let first_kind = count - winners_p
    if first_wins_p > 0
      let first_kind = winners_p
    end
    let trip = first + (first_kind - 0.5)*step
    let trip_mv = abs(trip)*1e3
    let trip_signed_mv = trip*1e3
    echo "winners of outp: $&winners_p of $&count, first decision to outp: $&first_wins_p"
    print trip_signed_mv
    print trip_mv
  end
end
.endc

.end
