* comparator as drawn: fire delay, decision time, preamplifier settling and the input short
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
* the drawn netlist comes from make extracted
.include build/extracted/comparator.spice
.include build/xschem/cdac.spice
.include build/xschem/sar_logic.spice

.param vdd=1.8
.param att=0.747

vvdd vdd 0 {vdd}
vvss vss 0 0
* the DAC and the SAR logic on their own supply, so idd is the comparator's alone
vvddother vddother 0 {vdd}

* references as in the convert deck
vvrefp refp_source 0 1.1
rrefp refp_source vrefp 10
crefp vrefp 0 100p
vvrefn refn_source 0 0.7
rrefn refn_source vrefn 10
crefn vrefn 0 100p

* The bottom plates track the input while the top plates float, so an input
* step of x/att puts x across the comparator inputs.
* +1 mV, -1 mV, +10 mV, -10 mV, +2 mV, -2 mV, then 0.9 V sampled against code 63
* for the short, a residue of at least 310 mV at every corner (the attenuation is
* 0.65 at ff_hot)
vvin vin 0 pwl(0 0 25n 0 25.1n {1m/att} 45n {1m/att} 45.1n {-1m/att} 65n {-1m/att} 65.1n {10m/att}
+ 86n {10m/att} 86.1n {-10m/att} 102.3n {-10m/att} 102.4n {2m/att} 120n {2m/att} 120.1n {-2m/att}
+ 140.5n {-2m/att} 140.6n 0.9)
evinp vinp_source vcm vin 0 0.5
evinn vinn_source vcm vin 0 -0.5
vvcm vcm 0 0.9
rvinp vinp_source vinp 200
rvinn vinn_source vinn 200

* top plates reset to vcmt at the start and again ahead of the short
vtsw tsw_source 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 142n 0 142.1n {vdd} 144n {vdd} 144.1n 0)
rtsw tsw_source tsw 100
vtrk trk_source 0 pwl(0 {vdd} 144.3n {vdd} 144.4n 0)
rtrk trk_source trk 100
vbits bits 0 {vdd}
rb5 bits b5 100
rb4 bits b4 100
rb3 bits b3 100
rb2 bits b2 100
rb1 bits b1 100
rb0 bits b0 100

* latch: 1 mV decisions at 40 and 60 ns, 10 mV at 80 and 100 ns, then 0.5 ns of
* reset before a decision on the opposite sign that stays latched for the step at 120 ns;
* calibration latch 2.5 ns after cal rises
vlatch latchs 0 pwl(0 0 40n 0 40.1n {vdd} 44n {vdd} 44.1n 0 60n 0 60.1n {vdd} 64n {vdd} 64.1n 0
+ 80n 0 80.1n {vdd} 84n {vdd} 84.1n 0 100n 0 100.1n {vdd} 102.5n {vdd} 102.6n 0 103n 0 103.1n {vdd}
+ 140n {vdd} 140.1n 0 152.5n 0 152.6n {vdd} 154.5n {vdd} 154.6n 0)
rlatch latchs latch 50
vcal cals 0 pwl(0 0 150n 0 150.1n {vdd} 155n {vdd} 155.1n 0)
rcal cals cal 50
vshare shares 0 0
rshare shares share 50
vclr clrs 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rclr clrs clr 50
vpd pds 0 0
rpd pds pd 50

xdac vddother vss vinp vinn vrefp vrefn vcmt inp inn tsw trk b5 b4 b3 b2 b1 b0 cdac
xdut vdd vss inp inn vcmt latch cal share clr pd outp outn comparator

* differences to measure on, probes only
etop top 0 inp inn 1
eamp amp 0 xdut.ampp xdut.ampn 1

* next stage: sar_logic idle, clock low, so its inputs load outp and outn as in the slice
vclk clk 0 0
vrstn rst_n 0 {vdd}
vpdl pdl 0 0
xload vddother vss clk pdl rst_n outp outn tswl trkl b5l b4l b3l b2l b1l b0l latchl call sharel clrl
+ d5l d4l d3l d2l d1l d0l donel caldonel eocl clkgl sar_logic

.save v(top) v(amp) v(latch) v(cal) v(outp) v(outn) v(vcmt) i(vvdd)
+ v(xdut.latchb) v(xdut.lreset) v(xdut.vcalh)
+ v(xdut.decidep) v(xdut.deciden) v(xdut.xp) v(xdut.xn)

.option trtol=1

* Every measure is reset to a sentinel first, because a failed measure keeps its old value.
.control
tran 10p 158n 0 20p

let half = vecmax(v(latch))/2
let onset = 0.75*vecmax(v(latch))

* decision time from latch to the buffered output, fire delay included
meas tran input_1mv find v(top) at=39n
meas tran input_10mv find v(top) at=79n
meas tran t_1mv trig v(latch) val=$&half rise=1 targ v(outp) val=$&half rise=1
meas tran t_neg_1mv trig v(latch) val=$&half rise=2 targ v(outn) val=$&half rise=1
meas tran t_10mv trig v(latch) val=$&half rise=3 targ v(outp) val=$&half rise=2
meas tran t_neg_10mv trig v(latch) val=$&half rise=4 targ v(outn) val=$&half rise=2
meas tran t_after_reset trig v(latch) val=$&half rise=5 targ v(outp) val=$&half rise=3

* +10 mV decision: the equalizer opens when latchb falls. The StrongARM fires
* when lreset has fallen by a quarter, where its tail conducts and kicks the preamplifier.
* A tenth is too little, since the rising edge of latch alone dips lreset by about that much
* through the fire gate.
* Edges are found from the start of their own decision, because lreset can dip at power-up.
let t_open = 1
let t_fire = 1
meas tran t_open when v(xdut.latchb)=$&half fall=1 from=80n
meas tran t_fire when v(xdut.lreset)=$&onset fall=1 from=80n
meas tran amp_open find v(amp) at=$&t_open
meas tran amp_fire find v(amp) at=$&t_fire
meas tran amp_final find v(amp) at=83.9n
let level63 = amp_open + 0.632*(amp_final - amp_open)
let level90 = amp_open + 0.9*(amp_final - amp_open)
let t63 = 1
let t90 = 1
meas tran t63 when v(amp)=$&level63 rise=1 from=$&t_open
meas tran t90 when v(amp)=$&level90 rise=1 from=$&t_open

* StrongARM left over when the decision after a 0.5 ns reset fires
let t_fire5 = 1
meas tran t_fire5 when v(xdut.lreset)=$&onset fall=1 from=103n
meas tran reset_decidep find v(xdut.decidep) at=$&t_fire5
meas tran reset_deciden find v(xdut.deciden) at=$&t_fire5
meas tran reset_xp find v(xdut.xp) at=$&t_fire5
meas tran reset_xn find v(xdut.xn) at=$&t_fire5

* preamplifier step with the StrongARM latched, two points clear of the input edge
meas tran amp_before find v(amp) at=119n
meas tran amp_after find v(amp) at=139n
meas tran vin_before find v(top) at=119n
meas tran vin_after find v(top) at=139n
meas tran amp_early find v(amp) at=120.3n
meas tran amp_late find v(amp) at=120.7n

* short: 310 mV residue, cal rises at 150 ns
let t_cal = 1
let t_settled = 1
meas tran residue_start find v(top) at=149.9n
meas tran t_cal when v(cal)=$&half rise=1
let top_size = abs(v(top))
let t_short_100mv = 1
let t_short_10mv = 1
meas tran t_short_100mv when top_size=100m fall=1 from=150n
meas tran t_short_10mv when top_size=10m fall=1 from=150n
meas tran t_settled when top_size=1.8m fall=1 from=150n
meas tran t_open6 when v(xdut.latchb)=$&half fall=1 from=152n
meas tran residue_at_open find v(top) at=$&t_open6

meas tran idd avg i(vvdd) from=30n to=39n
meas tran outp_reset find v(outp) at=39n
meas tran outn_reset find v(outn) at=39n
meas tran vcmt_v find v(vcmt) at=39n
meas tran vcalh_v find v(xdut.vcalh) at=39n

let input_1mv_mv = input_1mv*1e3
let input_10mv_mv = input_10mv*1e3
let decision_1mv_ns = t_1mv*1e9
let decision_neg_1mv_ns = t_neg_1mv*1e9
let decision_10mv_ns = t_10mv*1e9
let decision_neg_10mv_ns = t_neg_10mv*1e9
let decision_after_reset_ns = t_after_reset*1e9
let reset_left_mv = 1e3*max(abs(reset_decidep), abs(reset_deciden))
let reset_left_x_mv = 1e3*max(abs(reset_xp), abs(reset_xn))
let reset_split_mv = 1e3*max(abs(reset_decidep - reset_deciden), abs(reset_xp - reset_xn))
let fire_delay_ns = (t_fire - t_open)*1e9
let settled_fraction = (amp_fire - amp_open)/(amp_final - amp_open)
let preamp_tau_ns = (t63 - t_open)*1e9
let settle90_ns = (t90 - t_open)*1e9
let fire_after_90_ns = (t_fire - t90)*1e9
let preamp_tau_latched_ns = 0.4/ln((amp_early - amp_after)/(amp_late - amp_after))
let preamp_gain = (amp_after - amp_before)/(vin_after - vin_before)
let fire_taus = fire_delay_ns/preamp_tau_ns
let fire_taus_latched = fire_delay_ns/preamp_tau_latched_ns
let short_tau_ns = (t_short_10mv - t_short_100mv)*1e9/ln(10)
let short_settle_ns = (t_settled - t_cal)*1e9
let short_310_ns = short_tau_ns*ln(310/1.8)
let residue_start_mv = residue_start*1e3
let residue_at_open_mv = residue_at_open*1e3
let idd_ua = -idd*1e6
print input_1mv_mv input_10mv_mv decision_1mv_ns decision_neg_1mv_ns decision_10mv_ns decision_neg_10mv_ns
print decision_after_reset_ns reset_left_mv reset_left_x_mv reset_split_mv
print fire_delay_ns settled_fraction preamp_tau_ns settle90_ns fire_after_90_ns fire_taus
print preamp_tau_latched_ns fire_taus_latched preamp_gain
print short_tau_ns short_310_ns short_settle_ns residue_start_mv residue_at_open_mv
let outputs_reset_mv = 1e3*max(abs(outp_reset), abs(outn_reset))
print idd_ua vcmt_v vcalh_v outputs_reset_mv
.endc

.end
