* cdac leakage at 70 C with static controls
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/cdac.spice
.param vdd=1.8
.temp 70

* supply, references and top-plate common mode
vvdd vdd 0 {vdd}
vvrefp refp_source 0 1.1
rrefp refp_source vrefp 10
crefp vrefp 0 100p
vvrefn refn_source 0 0.7
rrefn refn_source vrefn 10
crefn vrefn 0 100p
vvcmt vcmt_source 0 0.45
rvcmt vcmt_source vcmt 100

* input held at +200 mV
vvinp vinp_source 0 1.0
vvinn vinn_source 0 0.8
rvinp vinp_source vinp 200
rvinn vinn_source vinn 200

* three static states: tracking, every control low (power-down), every bit set
vtsw tsw_source 0 pwl 0 {vdd} 2u {vdd} 2.0002u 0
vtrk trk_source 0 pwl 0 {vdd} 2u {vdd} 2.0002u 0
vb5 b5_source 0 pwl 0 {vdd} 2u {vdd} 2.0002u 0 4u 0 4.0002u {vdd}
vbits bits_source 0 pwl 0 0 4u 0 4.0002u {vdd}
rtsw tsw_source tsw 100
rtrk trk_source trk 100
rb5 b5_source b5 100
rb4 bits_source b4 100
rb3 bits_source b3 100
rb2 bits_source b2 100
rb1 bits_source b1 100
rb0 bits_source b0 100

* comparator input
ctopp topp 0 40f
ctopn topn 0 40f

xdut vdd 0 vinp vinn vrefp vrefn vcmt topp topn tsw trk b5 b4 b3 b2 b1 b0 cdac

.save i(vvdd) i(vvrefp) i(vvrefn)

.control
tran 1n 6u 0 5n

* average over the last 0.5 us of each state
* Stacked NAND nodes are left slightly below ground by each control edge and take about 2 us to recover.
* Every measure starts from a 1 A sentinel because a failed measure keeps its old value.
compose window_start values 1.5u 3.5u 5.5u
let leak_vdd = vector(3)
let leak_ref = vector(3)
let state = 0
while state < 3
  let from = window_start[state]
  let to = from + 0.5u
  let supply_a = 1
  let refp_a = 1
  let refn_a = 1
  meas tran supply_a avg i(vvdd) from=$&from to=$&to
  meas tran refp_a avg i(vvrefp) from=$&from to=$&to
  meas tran refn_a avg i(vvrefn) from=$&from to=$&to
  let leak_vdd[state] = abs(supply_a) * 1e6
  let leak_ref[state] = (abs(refp_a) + abs(refn_a)) * 1e6
  let supply_na = leak_vdd[state] * 1000
  let refp_na = -refp_a * 1e9
  let refn_na = -refn_a * 1e9
  echo "state $&state vdd_na $&supply_na vrefp_na $&refp_na vrefn_na $&refn_na"
  let state = state + 1
end
let leak_pd_ua = leak_vdd[1] + leak_ref[1]
let leak_max_ua = vecmax(leak_vdd + leak_ref)
print leak_pd_ua leak_max_ua
.endc
.end
