sar_logic block testbench, tt
* Run from the repository root: ngspice -b benches/sar_logic_tb.sp
.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt
.include build/xschem/sar_logic.spice
.param vdd=1.8

* supply
vdd vdd 0 {vdd}

* clock, 20 MHz, high 12.5 ns, through 50 ohm
vclk clk_wave 0 pulse(0 {vdd} 5n 150p 150p 12.35n 50n)
vclk_force clk_src clk_wave dc 0
rclk clk_src clk 50

* power-down: released at 30 ns with clk low, raised at 460 ns and released
* at 510 ns, both with clk high
vpd pd_wave 0 pwl(0 {vdd} 30n {vdd} 30.15n 0 460n 0 460.15n {vdd} 510n {vdd} 510.15n 0)
vpd_force pd_force 0 dc 0
bpd pd_src 0 v = max(v(pd_wave), v(pd_force))
rpd pd_src pd 50

* reset while awake from 35 ns to 100 ns, released after conversion 1 and
* before the next clk rise; a second reset from 470 ns to 490 ns, inside the
* power-down, must wait for the vcmt replica after the wake
vrst rst_src 0 pwl(0 {vdd} 35n {vdd} 35.15n 0 100n 0 100.15n {vdd} 470n {vdd} 470.15n 0 490n 0 490.15n {vdd})
rrst rst_src rst_n 50

* a slice that has never seen a reset in power-down; the nodeset also sets
* the power-down operating points below, where held is bistable
.ic v(xdut.held)=0
.nodeset v(xdut.held)=0

xdut vdd 0 clk pd rst_n outp outn tsw trk b5 b4 b3 b2 b1 b0 latch cal share clr
+ d5 d4 d3 d2 d1 d0 done caldone eoc clkg sar_logic

* cdac and comparator loads
ctsw tsw 0 100f
ctrk trk 0 100f
cb5 b5 0 30f
cb4 b4 0 30f
cb3 b3 0 30f
cb2 b2 0 30f
cb1 b1 0 30f
cb0 b0 0 30f
* comparator clock, short, share and clear inputs (estimates)
clatch latch 0 20f
ccal cal 0 10f
cshare share 0 10f
cclr clr 0 10f

* output pins and sequencer inputs (estimates)
cd5 d5 0 10f
cd4 d4 0 10f
cd3 d3 0 10f
cd2 d2 0 10f
cd1 d1 0 10f
cd0 d0 0 10f
cdone done 0 5f
ccaldone caldone 0 5f
ceoc eoc 0 5f
cclkg clkg 0 20f

* Conversion k starts at the clk fall at 17.6 ns + k x 50 ns
*   1  code 37, reset still low: no share, no caldone
*   2  code 37, shorted decision keeps
*   3  code 0
*   4  code 63
*   5  code 22, shorted decision never resolves
*   6  code 42, shorted decision rejects
*   7  decisions stop after the MSB: the clk rise must end the conversion
*   8  code 21
*   9  code 21, first conversion after the wake at 510 ns, and on with code
*      21 while clr clears C_cal and for two conversions after
vcode code 0 pwl(0 37 157n 37 157.1n 0 207n 0 207.1n 63 257n 63 257.1n 22 307n 22 307.1n 42
+ 357n 42 357.1n 50 407n 50 407.1n 21)
vcalkeep calkeep 0 pwl(0 1 207n 1 207.1n 0 357n 0 357.1n 1)
vbal bal 0 pwl(0 0 257n 0 257.1n 1 307n 1 307.1n 0)
vstall stall 0 pwl(0 0 371n 0 371.1n 1 407n 1 407.1n 0)

* Stand-in comparator. It decides 0.5 ns after latch rises, keeps the bit
* (outn) when the code on the b lines is at most the chosen code, and resets
* while latch is low. It holds its decision once made, as a latch would.
.func th(x) {0.5*(1+tanh(20*(x-vdd/2)))}
bgo go 0 v = 0.5*(1+tanh(30*(v(latch)-vdd/2)))
btim 0 tim i = (v(go)-v(tim)) * (v(go) > v(tim) ? 1m : 20m)
ctim tim 0 0.72p
bfire fire 0 v = 0.5*(1+tanh(40*(v(tim)-0.5)))
btrial trial 0 v = 32*th(v(b5))+16*th(v(b4))+8*th(v(b3))+4*th(v(b2))+2*th(v(b1))+th(v(b0))
bshort short 0 v = th(v(cal))
bwant want 0 v = v(short)*v(calkeep) + (1-v(short))*0.5*(1+tanh(10*(v(code)+0.5-v(trial))))
bkept 0 kept i = (v(want)-v(kept))*(1-v(fire))*1m
ckept kept 0 10f
bresolve resolve 0 v = v(short)*(1-v(bal)) + (1-v(short))*(1-v(stall))
bop op_src 0 v = vdd*v(go)*v(fire)*v(resolve)*(1-0.5*(1+tanh(20*(v(kept)-0.5))))
bon on_src 0 v = vdd*v(go)*v(fire)*v(resolve)*0.5*(1+tanh(20*(v(kept)-0.5)))
rop op_src outp 100
ron on_src outn 100
cop outp 0 5f
con outn 0 5f

.control
save vdd clk pd rst_n outp outn tsw trk b5 b4 b3 b2 b1 b0 latch cal share clr d5 d4 d3 d2 d1 d0 done caldone eoc clkg vdd#branch
set internal = ( enable enable_n clkg_n tracked tracked_n trk_n conv_n conv valid_n valid outn_n trial4_n trial4 arm3_n arm3 trial3_n trial3 arm2_n arm2 trial2_n trial2 arm1_n arm1 trial1_n trial1 arm0_n arm0 trial0_n trial0 arm_last_n arm_last decided_n decided slot_n slot keep5 keep4 keep3 keep2 keep1 keep0 bit5_n bit4_n bit3_n bit2_n bit1_n bit0_n settle strobe_n fire_n fire lapse_n lapse expire_n expire stop_n cal_end finish_ramp finish finish_n ended resolved_n resolved reset_free share_go_n eoc_n caldone_n reset hold_n held held_n vcmt_ramp vcmt_low vcmt_ok awake_reset ending_n ending release_n keep_n keep xsettle.go_n xsettle.ramp xsettle.extra xsettle.later xvcmt_up.drive_n )
foreach n $internal
  save xdut.$n
end
tran 50p 1250n 0 50p
let vdd_v = v(vdd)[0]
let half_v = vdd_v/2
let high_v = vdd_v - 0.3
set half = "$&half_v"
set supply = "$&vdd_v"
set high = "$&high_v"

* code on d5..d0
let result = 32*(v(d5) gt $half) + 16*(v(d4) gt $half) + 8*(v(d3) gt $half) + 4*(v(d2) gt $half) + 2*(v(d1) gt $half) + (v(d0) gt $half)

* conversion 2: sampling and bit timing
meas tran tf2 when v(clk)=$half fall=3
meas tran ttsw when v(tsw)=$half fall=1 td=110n
meas tran ttrk when v(trk)=$half fall=1 td=110n
meas tran tl1 when v(latch)=$half rise=1 td=117n
meas tran tl6 when v(latch)=$half rise=6 td=117n
meas tran tl7 when v(latch)=$half rise=7 td=117n
meas tran tlf7 when v(latch)=$half fall=7 td=117n
meas tran tdone2 when v(done)=$half rise=1 td=117n
let sample_skew_ps = (ttrk - ttsw)*1e12
let first_latch_ns = (tl1 - tf2)*1e9
let bit_cycle_ns = (tl6 - tl1)/5*1e9
let done_ns = (tdone2 - tf2)*1e9
echo "sample_skew_ps = $&sample_skew_ps"
echo "first_latch_ns = $&first_latch_ns"
echo "bit_cycle_ns = $&bit_cycle_ns"
echo "done_ns = $&done_ns"

* conversion 2: calibration slot
meas tran tcal2 when v(cal)=$half rise=1 td=117n
meas tran tsr2 when v(share)=$half rise=1 td=117n
meas tran tsf2 when v(share)=$half fall=1 td=117n
meas tran teoc2 when v(eoc)=$half rise=1 td=117n
meas tran tr3 when v(clk)=$half rise=4
meas tran tf3 when v(clk)=$half fall=4
meas tran tcdf when v(caldone)=$half fall=1 td=160n
meas tran teocf when v(eoc)=$half fall=1 td=160n
meas tran caldone_at_rise find v(caldone) at=155.5n
meas tran eoc_at_rise find v(eoc) at=155.5n
meas tran code_before_rise find result at=154.9n
let cal_hold_ns = (tl7 - tcal2)*1e9
let decide_window_ns = (tlf7 - tl7)*1e9
let share_ns = (tsf2 - tsr2)*1e9
let share_gap_ps = (tsr2 - tlf7)*1e12
let slot_ns = (teoc2 - tcal2)*1e9
let margin_ns = (tr3 - teoc2)*1e9
let caldone_fall_ns = (tcdf - tf3)*1e9
let eoc_fall_ns = (teocf - tf3)*1e9
echo "cal_hold_ns = $&cal_hold_ns"
echo "decide_window_ns = $&decide_window_ns"
echo "share_ns = $&share_ns"
echo "share_gap_ps = $&share_gap_ps"
echo "slot_ns = $&slot_ns"
echo "margin_ns = $&margin_ns"
echo "caldone_at_rise_v = $&caldone_at_rise"
echo "eoc_at_rise_v = $&eoc_at_rise"
echo "caldone_fall_ns = $&caldone_fall_ns"
echo "eoc_fall_ns = $&eoc_fall_ns"
echo "code_before_rise = $&code_before_rise"

* codes, shares and caldone of every conversion
meas tran code1 find result at=95n
meas tran code2 find result at=145n
meas tran code3 find result at=195n
meas tran code4 find result at=245n
meas tran code5 find result at=295n
meas tran code6 find result at=345n
meas tran code8 find result at=445n
echo "code1 = $&code1"
echo "code2 = $&code2"
echo "code3 = $&code3"
echo "code4 = $&code4"
echo "code5 = $&code5"
echo "code6 = $&code6"
echo "code8 = $&code8"
meas tran share1_v max v(share) from=67n to=105n
meas tran share2_v max v(share) from=117n to=155n
meas tran share3_v max v(share) from=167n to=205n
meas tran share4_v max v(share) from=217n to=255n
meas tran share5_v max v(share) from=267n to=305n
meas tran share6_v max v(share) from=317n to=355n
meas tran caldone1_v find v(caldone) at=105.5n
meas tran caldone2_v find v(caldone) at=155.5n
meas tran caldone3_v find v(caldone) at=205.5n
meas tran caldone4_v find v(caldone) at=255.5n
meas tran caldone5_v find v(caldone) at=305.5n
meas tran caldone6_v find v(caldone) at=355.5n
meas tran eoc3_v find v(eoc) at=205.5n
meas tran eoc4_v find v(eoc) at=255.5n
echo "share1_v = $&share1_v"
echo "share2_v = $&share2_v"
echo "share3_v = $&share3_v"
echo "share4_v = $&share4_v"
echo "share5_v = $&share5_v"
echo "share6_v = $&share6_v"
echo "caldone1_v = $&caldone1_v"
echo "caldone2_v = $&caldone2_v"
echo "caldone3_v = $&caldone3_v"
echo "caldone4_v = $&caldone4_v"
echo "caldone5_v = $&caldone5_v"
echo "caldone6_v = $&caldone6_v"
echo "eoc3_v = $&eoc3_v"
echo "eoc4_v = $&eoc4_v"

* unresolved calibration decision (conversion 5)
meas tran tcal5 when v(cal)=$half rise=1 td=267n
meas tran teoc5 when v(eoc)=$half rise=1 td=267n
meas tran tr6 when v(clk)=$half rise=7
meas tran resolved5_v max v(xdut.resolved) from=267n to=305n
meas tran tl5 when v(latch)=$half rise=7 td=267n
meas tran tlf5 when v(latch)=$half fall=7 td=267n
let timeout_window_ns = (tlf5 - tl5)*1e9
echo "timeout_window_ns = $&timeout_window_ns"
let slot_unresolved_ns = (teoc5 - tcal5)*1e9
let margin_unresolved_ns = (tr6 - teoc5)*1e9
echo "slot_unresolved_ns = $&slot_unresolved_ns"
echo "margin_unresolved_ns = $&margin_unresolved_ns"
echo "resolved5_v = $&resolved5_v"

* stalled conversion 7, one ns after the clk rise that ends it
meas tran done7_v max v(done) from=367n to=405n
meas tran latch7_v find v(latch) at=406.1n
meas tran trk7_v find v(trk) at=406.1n
meas tran conv7_v find v(xdut.conv) at=406.1n
meas tran b4_7_v find v(b4) at=406.1n
echo "done7_v = $&done7_v"
echo "latch_after_rise_v = $&latch7_v"
echo "trk_after_rise_v = $&trk7_v"
echo "conv_after_rise_v = $&conv7_v"
echo "b4_after_rise_v = $&b4_7_v"

* power-down raised while clk is high: the gated pulse must keep its width
meas tran tgr when v(clkg)=$half rise=1 td=450n
meas tran tgf when v(clkg)=$half fall=1 td=450n
let clkg_last_pulse_ns = (tgf - tgr)*1e9
echo "clkg_last_pulse_ns = $&clkg_last_pulse_ns"
let outs = abs(v(clkg)) + abs(v(tsw)) + abs(v(trk)) + abs(v(latch)) + abs(v(cal)) + abs(v(share)) + abs(v(b5)) + abs(v(b4)) + abs(v(b3)) + abs(v(b2)) + abs(v(b1)) + abs(v(b0)) + abs(v(d5)) + abs(v(d4)) + abs(v(d3)) + abs(v(d2)) + abs(v(d1)) + abs(v(d0)) + abs(v(done)) + abs(v(caldone)) + abs(v(eoc))
meas tran pd_outputs_v max outs from=470n to=508n
echo "pd_outputs_v = $&pd_outputs_v"

* wake with clk high: no conversion before a full track phase, caldone low
* at the first gated edge, then a normal conversion
meas tran conv_wake_v max v(xdut.conv) from=510n to=555n
meas tran twake when v(clkg)=$half rise=1 td=510n
meas tran caldone_wake_v find v(caldone) at=556n
meas tran code9 find result at=595n
let first_clkg_after_wake_ns = (twake - 510n)*1e9
echo "conv_wake_v = $&conv_wake_v"
echo "first_clkg_after_wake_ns = $&first_clkg_after_wake_ns"
echo "caldone_wake_v = $&caldone_wake_v"
echo "code9 = $&code9"

* reset in power-down: clr stays low in power-down, rises when pd falls and
* holds until the first eoc after the vcmt replica has charged; no conversion
* in that time shares or counts
meas tran clr_awake_v max v(clr) from=40n to=99n
meas tran clr_pd_v max v(clr) from=462n to=509n
meas tran tclr when v(clr)=$half rise=1 td=505n
meas tran tclrf when v(clr)=$half fall=1 td=515n
let clr_delay_ns = (tclr - 510n)*1e9
let clr_ns = (tclrf - 510n)*1e9
let held_end = tclrf + 5n
let after_clr = tclrf + 105n
set held_end = "$&held_end"
set after_clr = "$&after_clr"
meas tran share_clr_v max v(share) from=515n to=$held_end
meas tran caldone_held_v max v(caldone) from=556n to=$held_end
meas tran caldone_after_v max v(caldone) from=$held_end to=$after_clr
echo "clr_awake_v = $&clr_awake_v"
echo "clr_pd_v = $&clr_pd_v"
echo "clr_delay_ns = $&clr_delay_ns"
echo "clr_ns = $&clr_ns"
echo "share_clr_v = $&share_clr_v"
echo "caldone_held_v = $&caldone_held_v"
echo "caldone_after_v = $&caldone_after_v"

* latch widths of the bit decisions in conversion 2, MSB and bit 0
meas tran tlf1 when v(latch)=$half fall=1 td=117n
meas tran tlf6 when v(latch)=$half fall=6 td=117n
let msb_latch_ns = (tlf1 - tl1)*1e9
let lsb_latch_ns = (tlf6 - tl6)*1e9
echo "msb_latch_ns = $&msb_latch_ns"
echo "lsb_latch_ns = $&lsb_latch_ns"

* logic supply power over conversion 2
meas tran idd2 avg vdd#branch from=105.075n to=155.075n
let power_uw = -idd2*vdd_v*1e6
echo "power_uw = $&power_uw"

* power-down at 70 C: every node must sit at a rail in the operating point
option temp=70
alter vpd_force dc = $supply
op
let mid = 0
foreach n $internal
  let level = v(xdut.$n)
  if level gt 0.3
    if level lt $high
      let mid = mid + 1
      echo "mid-level node, clk low: $n"
    end
  end
end
let pd_leak_ua = -i(vdd)*1e6
echo "pd_mid_nodes_clk_low = $&mid"
echo "pd_leak_clk_low_ua = $&pd_leak_ua"

alter vclk_force dc = $supply
op
let mid = 0
foreach n $internal
  let level = v(xdut.$n)
  if level gt 0.3
    if level lt $high
      let mid = mid + 1
      echo "mid-level node, clk high: $n"
    end
  end
end
let pd_leak_ua = -i(vdd)*1e6
echo "pd_mid_nodes_clk_high = $&mid"
echo "pd_leak_clk_high_ua = $&pd_leak_ua"

* power-down at 70 C with clk running: mean supply current over 1 us
alter vclk_force dc = 0
tran 0.5n 1.2u 0 0.5n
meas tran ipd_mean avg vdd#branch from=0.2u to=1.2u
let pd_idd_ua = -ipd_mean*1e6
echo "pd_idd_ua = $&pd_idd_ua"
rusage totaltime
.endc
.end
