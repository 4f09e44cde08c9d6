* cdac_settle_drawn: attenuation and settling with the extracted comparator as the load
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/cdac.spice
* the drawn netlist comes from make extracted
.include build/extracted/comparator.spice
.param vdd=1.8
.temp 27
.option method=gear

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

* differential input: -200 mV, then +123.4 mV at 1 ns and -181.2 mV at 21 ns
vvinp vinp_source 0 pwl 0 0.8 1n 0.8 1.01n 0.9617 21n 0.9617 21.01n 0.8094
vvinn vinn_source 0 pwl 0 1.0 1n 1.0 1.01n 0.8383 21n 0.8383 21.01n 0.9906
rvinp vinp_source vinp 200
rvinn vinn_source vinn 200

* sampling edges
vtsw tsw_source 0 pwl 0 {vdd} 5n {vdd} 5.15n 0 19.5n 0 19.65n {vdd} 25n {vdd} 25.15n 0
vtrk trk_source 0 pwl 0 {vdd} 5.4n {vdd} 5.55n 0 19.5n 0 19.65n {vdd} 25.4n {vdd} 25.55n 0
rtsw tsw_source tsw 100
rtrk trk_source trk 100

* bit settings, 2.5 ns apart: codes 32 48 40 44 42 41, then 32 16 24 20 18 17
vb5 b5_source 0 pwl 0 {vdd} 27n {vdd} 27.15n 0 39.5n 0 39.65n {vdd}
vb4 b4_source 0 pwl 0 0 7n 0 7.15n {vdd} 9.5n {vdd} 9.65n 0 27n 0 27.15n {vdd}
vb3 b3_source 0 pwl 0 0 9.5n 0 9.65n {vdd} 19.5n {vdd} 19.65n 0 29.5n 0 29.65n {vdd} 32n {vdd} 32.15n 0
vb2 b2_source 0 pwl 0 0 12n 0 12.15n {vdd} 14.5n {vdd} 14.65n 0 32n 0 32.15n {vdd} 34.5n {vdd} 34.65n 0
vb1 b1_source 0 pwl 0 0 14.5n 0 14.65n {vdd} 17n {vdd} 17.15n 0 34.5n 0 34.65n {vdd} 37n {vdd} 37.15n 0
vb0 b0_source 0 pwl 0 0 17n 0 17.15n {vdd} 19.5n {vdd} 19.65n 0 37n 0 37.15n {vdd}
rb5 b5_source b5 100
rb4 b4_source b4 100
rb3 b3_source b3 100
rb2 b2_source b2 100
rb1 b1_source b1 100
rb0 b0_source b0 100

* comparator input
xcmp vdd 0 topp topn vcmt_cmp 0 0 0 0 0 outp outn comparator

xdut vdd 0 vinp vinn vrefp vrefn vcmt topp topn tsw trk b5 b4 b3 b2 b1 b0 cdac

.save v(topp) v(topn)
+ v(xdut.botp5) v(xdut.botp4) v(xdut.botp3) v(xdut.botp2) v(xdut.botp1) v(xdut.botp0) v(xdut.botp_term)
+ v(xdut.botn5) v(xdut.botn4) v(xdut.botn3) v(xdut.botn2) v(xdut.botn1) v(xdut.botn0) v(xdut.botn_term)

.control
tran 5p 40n 0 10p

* voltage across the caps, weighted by bit
let vtop = v(topp) - v(topn)
let vbottom = (32*(v(xdut.botp5)-v(xdut.botn5)) + 16*(v(xdut.botp4)-v(xdut.botn4))
+ + 8*(v(xdut.botp3)-v(xdut.botn3)) + 4*(v(xdut.botp2)-v(xdut.botn2))
+ + 2*(v(xdut.botp1)-v(xdut.botn1)) + (v(xdut.botp0)-v(xdut.botn0))
+ + (v(xdut.botp_term)-v(xdut.botn_term))) / 64
let vcaps = vbottom - vtop

* sampling time constant: 63 % of each input step
* Every measure starts from a sentinel (1 s or 1 MV) because a failed measure keeps its old value.
let rise_level = -0.2 + 0.6321 * (0.1234 + 0.2)
let fall_level = 0.1234 - 0.6321 * (0.1234 + 0.1812)
let cross_rise_s = 1
let cross_fall_s = 1
meas tran cross_rise_s when vcaps=$&rise_level cross=1 from=1n to=5n
meas tran cross_fall_s when vcaps=$&fall_level cross=1 from=21n to=25n
let tau_ns = max(cross_rise_s - 1.005n, cross_fall_s - 21.005n) * 1e9

* end-of-slot values
compose codes values 32 48 40 44 42 41 32 16 24 20 18 17
let vin_d = vector(12)
let slot_end = vector(12)
let ideal = vector(12)
let measured = vector(12)
let slot = 0
while slot < 12
  if slot < 6
    let vin_d[slot] = 0.1234
    let slot_end[slot] = 7n + 2.5n * slot
  else
    let vin_d[slot] = -0.1812
    let slot_end[slot] = 27n + 2.5n * (slot - 6)
  end
  let ideal[slot] = -vin_d[slot] + (codes[slot] - 32) * 12.5m
  let probe = slot_end[slot] - 20p
  let slot_v = 1e6
  meas tran slot_v find vtop at=$&probe
  let measured[slot] = slot_v
  let slot = slot + 1
end

* attenuation and transfer error
let attenuation = mean(measured * ideal) / mean(ideal * ideal)
let error_lsb = abs(measured - attenuation * ideal) / (attenuation * 12.5m)
let dac_error_lsb = vecmax(error_lsb)

* settling to 1/8 LSB of the end-of-slot value
* Slots 0 and 6 are timed from the trk edge and all others from the bit edge, both at 50 % of the source ramp.
let band = attenuation * 12.5m / 8
let settle = vector(12)
let slot = 0
while slot < 12
  let start = slot_end[slot] - 2.425n
  if (slot eq 0) or (slot eq 6)
    let start = slot_end[slot] - 1.525n
  end
  let outside = (abs(vtop - measured[slot]) gt band) and (time gt start) and (time lt slot_end[slot] - 20p)
  let settle[slot] = vecmax(outside * time) - start
  * A step that never leaves the band means the DAC did not move, which is reported as 1 s.
  if settle[slot] < 0
    let settle[slot] = 1
  end
  let code = codes[slot]
  let s_value = 2 * code - 64
  let vin_mv = vin_d[slot] * 1000
  let top_mv = measured[slot] * 1000
  let expected_mv = attenuation * ideal[slot] * 1000
  let err = error_lsb[slot]
  let time_ns = settle[slot] * 1e9
  echo "code $&code S $&s_value vin_d_mv $&vin_mv top_diff_mv $&top_mv expected_mv $&expected_mv error_lsb $&err settle_ns $&time_ns"
  let slot = slot + 1
end
let msb_settle_ns = max(settle[0], settle[6]) * 1e9
let settle[0] = 0
let settle[6] = 0
let settle_ns = vecmax(settle) * 1e9

print tau_ns attenuation dac_error_lsb settle_ns msb_settle_ns
.endc
.end
