# vicwakesar

vicwakesar is a 6-bit asynchronous SAR ADC slice in SKY130 (sky130A) for the
receive channels of a wearable ultrasound patch. It converts at 20 MS/s from
one 1.8 V supply (1.62 to 1.98 V, -10 to 70 C), takes a 0.8 Vpp differential
input about 0.9 V through 200 ohm, and returns six offset-binary bits, a done
strobe and a ready flag. A background loop trims the comparator offset once
per conversion, and ready rises after 128 calibration cycles from reset or 32
from a power-down.

The slice follows the 6-bit asynchronous SAR of section 3.5 of "High-Speed
Analog-to-Digital Converters for Digital Communication Systems" (B. T. Reyes,
doctoral thesis, Universidad Nacional del Sur), with the offset calibration of
its section 3.5.1.

```
 vinp,vinn --200R-->+-------+ topp,topn +--------------------------+ outp,outn +-----------+
 vrefp,vrefn ------>| cdac  |---------->| comparator               |---------->| sar_logic |--> d[5:0], done
                    |       |<-- vcmt --| bias, preamp + aux pair, |           |           |
                    +-------+           | StrongARM, offset loop   |<-- latch -|           |<-- clk, pd, rst_n
                        ^               +--------------------------+ cal,share |           |
                        +------------ tsw, trk, b[5:0] ----------------------- +-----------+
                                                                                  | caldone, clkg
                                                                             +-----------+
                                                             pd, rst_n ----->| sequencer |--> ready
                                                                             +-----------+
```

## Results

The figures below come from ngspice 45, run by the CI run of commit 13c81b6
on 2026-12-22 (a fresh clone, `bash .ci/run` with an empty HOME) at the four
locked corners.
The slice simulates the drawn comparator, extracted with capacitance only
from `layout/comparator.tcl`, and the schematic netlists of the cdac, sar_logic and the sequencer's kit cells (the sequencer's RTL
through d_cosim in wakeup and in convert at ss_cold and ss_hot). The drawn comparator is
also checked on its own (DRC, LVS, extraction, its trip row) by `signoff run
signoff/comparator.toml`. The mismatch rows draw 20 samples a corner, and a
change to the netlists changes the draw, so samples of different commits are
not comparable one by one. The model rows have no model yet.
`signoff/pending` lists every row that is not met.

Sign-off also holds the whole core's offset loop at one crossing of the
locked ranges, ss_rc_low (slow transistors with low resistors and
capacitors, 1.62 V, 70 C), in `signoff/crossed.toml`. There the comparator
fires early, after its res_high_po and MIM replica, but regenerates slowly,
so the slot latch ends on the resolved decision, and a timer that follows
both the passives and the transistors bounds only a decision that never
resolves (`doc/failures.rst`, `doc/design_review.rst`). In the CI run of commit
13c81b6 all 12 conversions of the loop deck stepped C_cal toward balance
there.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| rate (margin to the next clk rise) | at least 5 ns | 14.56 ns | 3.18 ns | 3.89 ns | 20.36 ns | extracted comparator, convert | missed at ss_cold and ss_hot |
| function (code error) | at most 1 LSB | 1 | 1 | 1 | 1 | extracted comparator, convert | met |
| power | at most 0.7 mW | 0.664 mW | | | | extracted comparator, convert | met |
| trip (own row) | at most 2 mV | 1.754 mV | 1.254 mV | 1.754 mV | 3.754 mV | extracted comparator, trip | missed at ff_hot |
| overload (own row) | at most 3.1 mV | 0.906 mV | 0.178 mV | 0.178 mV | 0.906 mV | extracted comparator, overload | met |
| residue_split (own row) | at most 0.3 mV | 0.014 mV | 0.120 mV | 0.063 mV | 0.022 mV | extracted comparator, overload | met |
| loop_steps (own row) | 12 of 12 | 12 | 12 | 12 | 12 | extracted comparator, loop | met |
| loop_step (own row) | 0.3 to 0.7 mV | 0.483 mV | 0.379 mV | 0.419 mV | 0.664 mV | extracted comparator, loop | met |
| wake_offset, 20 samples | at most 3.1 mV | 1.25 mV | 1.25 mV | 1.25 mV | 2.75 mV | extracted comparator, offset | met |
| cold_offset, 20 samples | at most 3.1 mV | 1.25 mV | 0.75 mV | 1.25 mV | 2.25 mV | extracted comparator, offset | met |
| uncal_offset, 20 samples (reported) | none | 13.2 mV worst | 15.6 mV | 13.2 mV | 18.0 mV | extracted comparator, offset | reported |
| wake_16 (stretch) | at most 3.1 mV | 1.75 mV | 1.25 mV | 0.75 mV | 2.75 mV | extracted comparator, offset | met |
| codes (missing codes on the slow ramp) | 0 | 0 | | | | extracted comparator, wakeup | met |
| ready_reset | exactly 128 cycles | 128 | | | | extracted comparator, wakeup (sequencer in d_cosim) | met |
| ready_wake | exactly 32 cycles | 32 | | | | extracted comparator, wakeup (sequencer in d_cosim) | met |
| standby | at most 1 uA | 0.042 uA | | | | extracted comparator, standby at 70 C | met |
| standby_nodes (own row) | 0 nodes | 0 | | | | standby at 70 C | met |
| rate_30 (stretch) | at least 5 ns | 2.07 ns | | | | extracted comparator, convert at 30 MS/s | missed |
| dnl, sndr, agree | | not built | | | | model | pending |
| sequencer_bench, sequencer_reset, flow_setup, flow_hold, flow_violations | | not built | | | | | pending |

The loop step at ff_hot read 0.712 mV in the signoff run of commit 03bc076,
with C_cal of three 26 um MIMs a side and the loop deck's old referral to the
ADC input. C_cal is now three 27 um MIMs (commit 327109f), and the deck
refers its steps with the resized comparator's V_cal gain and the
attenuation with the extracted comparator as the cdac's load (commit
02efef6).

The offset figures are trip points on a 0.5 mV grid. The comparator sized
for its drawn loads doubled the preamplifier current, so the uncalibrated
offset fell from up to 42 mV to up to 18 mV, and the calibrated rows that
missed at single samples before now hold with 0.35 mV to spare. Power rose
from 0.400 to 0.657 mW with the larger currents and drivers.

Those 0.35 mV lie inside the numerical spread of the offset deck. The loop
dithers within a step of balance once it has converged, and the rounding of
one time step decides its next move. A change that does nothing to the
circuit (1e15 ohm from outp to ground) moved the calibrated figures of up to
13 of 20 samples a corner by up to 1.5 mV, and the worst ff_hot figures from
2.75 to 1.75 mV (cold) and from 2.25 to 2.75 mV (wake), on all 80 samples
against the CI run of commit 8486a52 (``doc/failures.rst``).

### Comparator

The comparator's block bench `benches/comparator_speed.sp` loads the
comparator with the real cdac and an idle sar_logic. Fire is the moment the
StrongARM tail starts to conduct, measured from the equalizer opening, and
"after 90 %" is how long after the preamplifier output has reached 90 % of
its final value the latch fires. The schematic carries the wire loads of the
third drawing's extraction (`make block BENCH=comparator_speed`, commit
03bc076):

| Corner | Decision, 1 mV | Decision, 10 mV | Fire delay | Preamplifier tau | Fire after 90 % | Preamplifier gain | Supply current |
|---|---|---|---|---|---|---|---|
| tt | 1.69 ns | 1.60 ns | 0.89 ns | 0.38 ns | 0.05 ns | 3.00 | 133 uA |
| ss_cold | 2.53 ns | 2.38 ns | 1.37 ns | 0.40 ns | 0.54 ns | 2.90 | 89 uA |
| ss_hot | 2.47 ns | 2.32 ns | 1.30 ns | 0.40 ns | 0.50 ns | 2.73 | 99 uA |
| ff_hot | 1.30 ns | 1.21 ns | 0.64 ns | 0.24 ns | 0.11 ns | 1.96 | 186 uA |

The same bench on the extracted comparator (`benches/comparator_speed_drawn.sp`,
`make extracted`, commit 03bc076) gives a fire delay of 0.87, 1.33, 1.27 and
0.61 ns, firing 0.16, 0.58, 0.55 and 0.21 ns after 90 %, a preamplifier gain
of 2.75, 2.58, 2.46 and 1.85, and a decision of 1 mV in 1.59, 2.40, 2.34 and
1.19 ns (tt, ss_cold, ss_hot, ff_hot). Except at ss_cold the extracted
comparator decides -1 mV the wrong way, because its own offset exceeds the
0.65 mV that reaches its inputs.

The drawn comparator (`layout/comparator.tcl`, 342.0 x 142.9 um, picture in
`doc/comparator_layout.png`) places the preamplifier in two rows facing their
own channel, with the input and auxiliary pairs as cross-quads, the StrongARM
and its buffers on a second channel above, and the slow parts in a row to the
right with C_cal and C_s centred over the loop's switches. It passes DRC in
Magic and KLayout and matches the schematic in LVS, less the estimated wire
loads that the drawing replaces. The p and n halves of every fast pair match
within about 1 %. Its extracted loads (35 fF on each preamplifier output,
15 fF on each StrongARM node, 48 fF on outp and outn, 44 fF on lreset) are
the schematic's wire estimates. The slice simulates this extraction. It is
still too slow for the slow corners (2.65 ns of margin at ss_cold, see
Results), because the replica that times the fire tracks the preamplifier
well at tt and ff_hot but fires about 0.5 ns late at ss.

![drawn comparator](doc/comparator_layout.png)

## Interface

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | one supply for analog and logic, 1.62 to 1.98 V |
| vinp, vinn | in | 0.9 V common mode, 0.8 Vpp differential full scale (12.5 mV LSB), tracked while clk is high |
| vrefp, vrefn | in | 1.1 V and 0.7 V DAC references, decoupled at the pins |
| clk | in | 20 MHz, high for a quarter of the period; the falling edge samples |
| pd | in | high powers the slice down, asynchronous |
| rst_n | in | low clears the offset trim and restarts the 128-cycle count, asynchronous |
| d5..d0 | out | offset binary code, valid from the rising edge of done to the next rising edge of clk |
| done | out | rises when d5..d0 is final |
| ready | out | high once the owed calibration cycles are repaid; low while pd is high |

Code k covers differential inputs from (k - 32) x 12.5 mV to (k - 31) x 12.5 mV,
clipped to 0 and 63.

## Blocks

| Cell | Source | Contents |
|---|---|---|
| cdac | `xschem/cdac.sch` | 32-16-8-4-2-1 units and a termination unit of cap_mim_m3_1 a side, layout dummies, lvt bottom-plate sampling and reference switches, top-plate switches to vcmt |
| comparator | `xschem/comparator.sch`, drawn in `layout/comparator.tcl` and simulated in the slice from its extraction | bias and vcmt generator, PMOS preamplifier with res_high_po loads and an auxiliary pair, PMOS StrongARM with two identical output buffers, fire delay from a replica of the preamplifier load, input short, offset loop with C_s and C_cal |
| sar_logic | `xschem/sar_logic.sch` | latch clock gate, NOR valid detector, precharged shift register, C2MOS result latches, settle delay from a replica of a DAC reference switch, calibration slot that ends on the resolved decision, with a timer of an RC stage and a long-channel NMOS stage for one that never resolves, held reset for power-down with a replica of vcmt's charging, done and caldone; an estimated wire load on every net |
| sequencer | `rtl/sequencer.sv` | owed-cycle counter, synthesized to sky130_fd_sc_hd by `flow/synth.ys` |
| slice | `spice/vicwakesar.spice` | the four blocks wired together |

## Building and testing

The test command is `make ci`, which `.ci/run` calls after installing what it
needs. It builds every netlist from source (xschem for the leaf cells, Yosys
and `scripts/netlist_spice.tcl` for the sequencer, Icarus for the sequencer's
d_cosim model, Magic for the comparator's GDS), runs the sequencer's Icarus
check, runs the Tcl unit tests, prints `signoff/pending`, runs the
whole sign-off of the three configurations, `signoff/vicwakesar.toml` (the
slice), `signoff/comparator.toml` (the drawn comparator) and
`signoff/crossed.toml` (the slice's offset loop at ss_rc_low), and closes
with the analysis CPU of every simulation that the sign-off ran. The first
and the last include `signoff/slice.toml`, which holds the slice's cells and
its loop deck, so both simulate the same netlists.

| Target | What it does |
|---|---|
| `make all` | netlists and the comparator's GDS in `build/` |
| `make check-rtl` | short Icarus check of the sequencer |
| `make test` | tcltest files under `tests/` |
| `make signoff` | `signoff run` on the three configurations |
| `make cpu` | analysis CPU of every sign-off run by bench, from the `rusage time` line that each deck prints (`scripts/cpu_report.tcl`) |
| `make ci` | all of the above, in that order |
| `make block BENCH=name CORNER=ss_cold` | one hand-run block bench at a locked or crossed corner (`scripts/block.tcl`) |
| `make review`, `make cal-sweep`, `make review-pd-phases` | design-review cases run by hand, see `doc/design_review.rst` |
| `make extracted`, `make layout-png` | the comparator's extracted netlist for `benches/comparator_speed_drawn.sp`, and its picture |

One bench at one corner runs with
`signoff sim signoff/vicwakesar.toml BENCH --corner tt`.

The project needs these tools on the machine: ngspice 45, xschem, Yosys (with
read_slang), Icarus Verilog, Magic, netgen, KLayout, tclsh 8.6 with tcllib,
GNU make, the sky130A kit
under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. Sign-off
is judged only by signoff's last line, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason.

## Benches

Sign-off benches, run by `signoff` at every corner that a row asks for. The
CPU column is ngspice's own analysis CPU of each run in the CI run of commit
13c81b6 (a fresh clone, `bash .ci/run` with an empty HOME, 8 runs side by
side on 8 cores), as `make cpu` prints it at the end of CI. Every run
simulates the extracted comparator.

| Bench | Deck and measurement | What it does | CPU a run |
|---|---|---|---|
| convert | `benches/convert.sp`, `scripts/convert.tcl` | twelve conversions of the whole slice at {fs}: inputs 1/16 LSB and 1.5 LSB inside full scale and 0.4 mV above transitions at several bits; code error, margin and power | 5.8 min at tt, 2.1 and 2.2 min at ss_cold and ss_hot (d_cosim), 6.1 min at ff_hot, 4.3 min at 30 MS/s |
| wakeup | `benches/wakeup.sp`, `scripts/wakeup.tcl` | reset, a slow ramp through the 128 calibration cycles, 1 us power-down, wake; missing codes and both ready counts | 29.6 min |
| standby | `benches/standby.sp`, `scripts/standby.tcl`, `scripts/standby_nodes.tcl` | three conversions, then 155 us of power-down at 70 C, the clock running through its first 5 us and last 10 us; largest 1 us average of the supply current, and the sar_logic gate nodes between 0.3 and 1.5 V at its end | 4.7 min |
| offset | `benches/offset.sp`, `benches/slot_timing.spice`, `scripts/trip.tcl` | comparator and loop behind a stand-in of the cdac's own devices, with the slot pulses of the core at the corner; cold start from both C_cal plates at 0 V with the reset held through power-down; trip points at the ADC input with the loop frozen before calibration, after 128 cycles, and 16 and 32 cycles after a 100 us power-down | 1.3 to 2.1 min a sample (129.5 min for all 80) |
| trip | `benches/trip.sp`, `scripts/nominal_trip.tcl` | comparator behind the real cdac, loaded by the real sar_logic; MSB decisions on a slow ramp, each after the MSB wait that sar_logic makes at the corner; the nominal trip point | 0.5 to 0.8 min, and 0.5 to 0.7 min in `signoff/comparator.toml` |
| overload | `benches/overload.sp`, `scripts/overload.tcl` | as offset, without mismatch: 100 conversions at twice full scale, then the trip point; a walk of C_cal through the shorted decision's turnover with +1 and -1 LSB residues ahead of the short, referred to the ADC input by two ramps | 2.8 to 3.6 min |
| loop | `benches/loop.sp`, `scripts/loop.tcl` | two whole cores (cdac, comparator, sar_logic) with C_cal set 10 mV off either way, six conversions each; conversions that stepped toward balance and the mean step | 1.8 to 3.5 min, and 2.1 min at ss_rc_low in `signoff/crossed.toml` |

The whole slice costs about 25 s of CPU a conversion at tt with the sequencer
as kit-cell transistors, and about 14 s with the sequencer in d_cosim. The
wakeup record therefore runs the sequencer from its RTL through d_cosim
(`spice/vicwakesar_cosim.spice`), and so does convert at ss_cold and ss_hot,
where every code and edge count matched the kit cells and the margins moved
by at most 18 ps. convert keeps the kit cells at tt (the power row), at
ff_hot and at 30 MS/s, where d_cosim moved one or two codes 1/32 LSB above a
transition, and standby keeps them for leakage. d_cosim makes ngspice lower
trtol to 1, which convert undoes with `xtrtol=7`, while the wakeup record
keeps 1 through every conversion and 7 in the quiet stretch of each period.
The whole-core decks step at 50 ps at most, because the StrongARM
regenerates in about 100 ps at ff_hot and a 100 ps step resolved such
decisions the wrong way (12 LSB of code error); the wakeup record keeps
200 ps at tt. Wakeup, standby and trip use the KLU solver, which gave exactly
the same codes, counts, standby current and trip decisions as Sparse 1.3 for
about two thirds of the CPU. Convert and loop keep Sparse 1.3, because KLU
changed one convert code at tt and at ff_hot and lost the operating point at
ss_cold (convert) and ss_hot (loop). Every deck keeps the default reltol.
The standby record holds the clock low through 140 us of its power-down.

The CI run of commit 13c81b6 took 39 minutes of wall time and 220.9
CPU-minutes of analysis, 5.5 of them in its fault run and 2.1 in
`signoff/crossed.toml`. That is over the plan's budget of 180 CPU-minutes.
Its longest run, the wakeup record, took 29.6 minutes. The CI run of commit
df8c061, before the slot change, took 29 minutes and 185.4 CPU-minutes.
Most runs took more CPU in the later run (wakeup 29.6 against 23.6 minutes,
offset 129.5 against 109.1 for all 80, convert at tt 5.8 against 4.6), while
loop took less (1.8 to 3.5 against 1.9 to 3.8 minutes). The slot change adds
gates and nodes to every conversion; how much of the rise it causes, apart
from the machine's load, was not measured.

The CI run of commit 418f9de took 48 minutes of wall time and about 259
CPU-minutes of analysis, 6.3 of them in its fault run. That is over the
plan's budget of 180 CPU-minutes, and a machine of 2 cores would need about
130 minutes. The offset deck alone takes 153 CPU-minutes. Its calibrated
figures move by up to 1.5 mV under a change that does nothing to the circuit
(see Results), so cheaper numerics for it can only be judged by the worst and
the spread of each corner's samples, not sample by sample, and the deck is
unchanged. Earlier README tables gave the wall time of each run, read from
its files. In this run that measure sums to 262.5 minutes, within 2 % of the
analysis CPU, against about 320 in the CI run of commit f043762. About 18
minutes of that fall are the savings in convert, loop and wakeup, judged by
their Newton iterations and time points, and the rest is the load of the
machine. See `signoff/pending`.

On a slower machine of 8 cores the same decks take about twice the CPU,
with the same figures as above. The CI run of commit f95710a there took 81
minutes of wall time and 514 CPU-minutes: convert 8.2 to 18.9 min a run,
wakeup 72.1, standby 14.1, offset 2.1 to 5.8, trip 1.2 to 1.8 (1.1 to 1.5
in `signoff/comparator.toml`), overload 5.6 to 6.8 and loop 3.1 to 6.6. The
CI run of ffc02b8 on that machine took 98 minutes and 608 CPU-minutes. The
time-outs are at least three times the largest CPU a run of the CI runs of
0ebf833, ffc02b8 and f95710a (`doc/failures.rst`); convert's is 60 minutes
for its 18.9-minute run in the run of f95710a.

Block benches, run by hand while designing (schematic, tt unless named; `make block` runs them at any corner):

| Bench | Shows | CPU |
|---|---|---|
| `benches/cdac_settle.sp` | sampling time constant 0.164 ns (0.238 ns at ss_cold), attenuation 0.747, transfer error 0.024 LSB, bit step settled to 1/8 LSB in 0.47 ns | 10.5 s |
| `benches/cdac_settle_drawn.sp` | attenuation with the extracted comparator as the load: 0.628 at tt, 0.713 at ss_cold, 0.693 at ss_hot, 0.532 at ff_hot (make block on commit 327109f), the loop deck's referral | 10 s |
| `benches/cdac_leak.sp` | cdac leakage at 70 C, 0.9 nA in power-down | 7.7 s |
| `benches/sar_logic_tb.sp` | one conversion per told code with a stand-in comparator, codes 0 and 63 calibrating, an unresolved slot, a held reset through power-down: bit cycle 1.21 ns, slot 2.95 ns, margin 25.6 ns with the stand-in, the slot timer 2.79 ns (4.47 ns at ss_cold, 4.79 ns at ss_hot), power-down leakage 4.5 nA at 70 C, make block on commit 13c81b6 | 105 to 148 s |
| `benches/sar_logic_vcmt.sp` | C_cal reaches 95 % of vcmt 1131 ns after a wake at tt, and the held reset's replica fires at 1306 ns (1296 and 1549 ns at ss_cold, 939 and 1045 ns at ff_hot), make block on commit 327109f | 1 s |
| `benches/review_core_timing.sp` | slot pulses of sar_logic in the whole core, copied into `benches/slot_timing.spice` | 35 to 45 s |
| `benches/review_pd_phases.sp` | `make review-pd-phases`: pd released at six phases of clk on the whole slice with the extracted comparator, see `doc/design_review.rst` | 150 CPU-min for both decks |
| `benches/review_wake.sp`, `benches/review_long_pd.sp` | `make review`: five short wakes and a 1 ms power-down at ff_hot on the extracted comparator, see `doc/design_review.rst` | 4.1 min for both |
| `benches/comparator_speed.sp` | decision time, fire delay and settled fraction with the real cdac and sar_logic as loads, see Results | 43 to 75 s |
| `benches/comparator_speed_drawn.sp` | the same on the extracted comparator | 43 to 69 s |
| `benches/comparator_cal.sp` | correction range 52.5 mV at ss_cold and up to 96.4 mV, step 0.26 to 0.33 mV near zero and 0.13 to 0.20 mV away from zero at 25 mV (comparator input), also at an aux common mode down to 0 V, make cal-sweep on commit 4234b99 | 3.5 to 27 s |
| `benches/comparator_leak.sp` | 11 nA in power-down at 70 C, C_cal droop of 10 uV differential in 100 us, make block at tt_hot on commit 8c4aa24 | 0.5 s |
