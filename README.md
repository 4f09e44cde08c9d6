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

The figures below come from the schematic netlists (xschem leaf cells with
their estimated wire loads, the kit's SPICE for the sequencer's cells),
simulated in ngspice 45 by `signoff sim` on commit 1ce7b81 on 2026-12-20,
one bench at a time at the four locked corners. The CI run of commit 5da8772
(the same circuits) gave the same rows, with the verdicts SIGNOFF OPEN for
both configurations. The drawn comparator is
checked on its own (DRC, LVS, extraction) by `signoff run
signoff/comparator.toml`, but the slice still simulates the comparator's
schematic, because the first drawing is too slow (see below). The model rows
have no model yet. `signoff/pending` lists every row that is not met.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Source | Status |
|---|---|---|---|---|---|---|---|
| rate (margin to the next clk rise) | at least 5 ns | 18.12 ns | 8.78 ns | 9.46 ns | 22.91 ns | schematic, convert | met on the schematic |
| function (code error) | at most 1 LSB | 1 | 1 | 1 | 1 | schematic, convert | met |
| power | at most 0.7 mW | 0.400 mW | | | | schematic, convert | met |
| trip (own row) | at most 2 mV | 0.246 mV | 0.254 mV | 0.754 mV | 0.246 mV | schematic, trip | met |
| overload (own row) | at most 3.1 mV | 0.186 mV | 0.906 mV | 0.186 mV | 0.542 mV | schematic, overload | met |
| residue_split (own row) | at most 0.3 mV | 0.819 mV | 0.546 mV | 0.887 mV | 0.205 mV | schematic, overload | missed |
| loop_steps (own row) | 12 of 12 | 12 | 12 | 12 | 12 | schematic, loop | met |
| loop_step (own row) | 0.3 to 0.7 mV | 0.905 mV | 0.856 mV | 0.875 mV | 1.071 mV | schematic, loop | missed |
| wake_offset, 20 samples | at most 3.1 mV | 1.54 mV | 2.86 mV | 2.86 mV | 3.32 mV, and no value in one sample | schematic, offset | missed at ff_hot |
| cold_offset, 20 samples | at most 3.1 mV | 1.54 mV | 2.42 mV | 1.98 mV | 4.19 mV, and no value in one sample | schematic, offset | missed at ff_hot |
| uncal_offset, 20 samples (reported) | none | 21.1 mV worst, 4.97 mV sigma | 18.9 mV, 3.91 mV sigma | 18.9 mV, 4.42 mV sigma | 25.6 mV worst, no value in one sample | schematic, offset | reported |
| wake_16 (stretch) | at most 3.1 mV | 1.54 mV | 2.42 mV | 2.42 mV | 2.87 mV, and no value in one sample | schematic, offset | printed |
| codes (missing codes on the slow ramp) | 0 | 0 | | | | schematic, wakeup | met |
| ready_reset | exactly 128 cycles | 128 | | | | schematic, wakeup (sequencer in d_cosim) | met |
| ready_wake | exactly 32 cycles | 32 | | | | schematic, wakeup (sequencer in d_cosim) | met |
| standby | at most 1 uA | 0.042 uA | | | | schematic, standby at 70 C | met |
| standby_nodes (own row) | 0 nodes | 0 | | | | schematic, standby at 70 C | met |
| rate_30 (stretch) | at least 5 ns | 5.63 ns | | | | schematic, convert at 30 MS/s | met at tt, the only corner it asks |
| dnl, sndr, agree | | not built | | | | model | pending |
| sequencer_bench, sequencer_reset, flow_setup, flow_hold, flow_violations | | not built | | | | | pending |

Every slow and fast figure of the first landing was simulated at 1.8 V,
because each deck set `vdd` again after the corner's header. The decks no
longer do, so the slow corners now run at 1.62 V and ff_hot at 1.98 V.

### Comparator

The comparator's block bench `benches/comparator_speed.sp` loads the
comparator with the real cdac and an idle sar_logic. Fire is the moment the
StrongARM tail starts to conduct, measured from the equalizer opening, and the
settled fraction is the preamplifier output at fire over its final value
(schematic with estimated wire loads, `make block BENCH=comparator_speed`):

| Corner | Decision, 1 mV | Decision, 10 mV | Fire delay | Preamplifier tau | Settled at fire | Supply current |
|---|---|---|---|---|---|---|
| tt | 1.25 ns | 1.20 ns | 0.84 ns | 0.19 ns | 0.997 | 78.6 uA |
| ss_cold | 1.85 ns | 1.77 ns | 1.23 ns | 0.22 ns | 1.01 | 53.9 uA |
| ss_hot | 1.83 ns | 1.75 ns | 1.21 ns | 0.23 ns | 1.01 | 59.2 uA |
| ff_hot | 0.97 ns | 0.92 ns | 0.61 ns | 0.12 ns | 1.02 | 109 uA |

The drawn comparator (`layout/comparator.tcl`, 326.7 x 91.5 um, picture in
`doc/comparator_layout.png`) passes DRC in Magic and KLayout and matches the
schematic in LVS, less the estimated wire loads that the drawing replaces.
Its extraction carries 1290 fF of wiring, with 17.6 fF on each StrongARM
output and 28 fF on each preamplifier output against 1 and 2 fF estimated,
so the extracted comparator decides 1 mV in 2.04 ns at tt and 3.02 ns at
ss_cold (`benches/comparator_speed_drawn.sp`, extracted layout of commit
e18a7eb). Its trip point is 0.754 mV at tt and 1.254 mV at ff_hot, and at
ss_cold and ss_hot the trip deck reads an unresolved decision (`signoff sim
signoff/comparator.toml trip`, same commit). In the slice, with the second
cut of sar_logic, it left a margin of 4.66 ns at tt (convert, extracted
comparator, commit 221fe3d). A
compact drawing with local wiring of the StrongARM is the next step, and
until then the slice keeps the schematic.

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
| comparator | `xschem/comparator.sch`, drawn in `layout/comparator.tcl` | bias and vcmt generator, PMOS preamplifier with res_high_po loads and an auxiliary pair, PMOS StrongARM with two identical output buffers, fire delay from a replica of the preamplifier load, input short, offset loop with C_s and C_cal |
| sar_logic | `xschem/sar_logic.sch` | latch clock gate, NOR valid detector, precharged shift register, C2MOS result latches, settle delay from a replica of a DAC reference switch, calibration slot timer, held reset for power-down with a replica of vcmt's charging, done and caldone; an estimated wire load on every net |
| sequencer | `rtl/sequencer.sv` | owed-cycle counter, synthesized to sky130_fd_sc_hd by `flow/synth.ys` |
| slice | `spice/vicwakesar.spice` | the four blocks wired together |

## Building and testing

The test command is `make ci`, which `.ci/run` calls after installing what it
needs. It builds every netlist from source (xschem for the leaf cells, Yosys
and `scripts/netlist_spice.tcl` for the sequencer, Icarus for the sequencer's
d_cosim model, Magic for the comparator's GDS), runs the sequencer's Icarus
check, runs the Tcl unit tests, prints `signoff/pending` and then runs the
whole sign-off of both configurations, `signoff/vicwakesar.toml` (the slice)
and `signoff/comparator.toml` (the drawn comparator).

| Target | What it does |
|---|---|
| `make all` | netlists and the comparator's GDS in `build/` |
| `make check-rtl` | short Icarus check of the sequencer |
| `make test` | tcltest files under `tests/` |
| `make signoff` | `signoff run` on both configurations |
| `make ci` | all of the above, in that order |
| `make block BENCH=name CORNER=ss_cold` | one hand-run block bench at a locked or crossed corner (`scripts/block.tcl`) |
| `make review`, `make cal-sweep` | design-review cases run by hand, see `doc/design_review.rst` |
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
CPU column is the time of each run in the CI run of commit 5da8772 (a fresh
clone, `bash .ci/run` with an empty HOME, 8 runs side by side on 8 cores), in
which every run held one core.

| Bench | Deck and measurement | What it does | CPU a run |
|---|---|---|---|
| convert | `benches/convert.sp`, `scripts/convert.tcl` | twelve conversions of the whole slice at {fs}: inputs 1/16 LSB and 1.5 LSB inside full scale and 0.4 mV above transitions at several bits; code error, margin and power | 8.7 to 10 min, 6.1 min at 30 MS/s |
| wakeup | `benches/wakeup.sp`, `scripts/wakeup.tcl` | reset, a slow ramp through the 128 calibration cycles, 1 us power-down, wake; missing codes and both ready counts | 50 min (over the 45-minute cap) |
| standby | `benches/standby.sp`, `scripts/standby.tcl`, `scripts/standby_nodes.tcl` | three conversions, then 155 us of power-down at 70 C, the clock running through its first 5 us and last 10 us; largest 1 us average of the supply current, and the sar_logic gate nodes between 0.3 and 1.5 V at its end | 11.4 min |
| offset | `benches/offset.sp`, `benches/slot_timing.spice`, `scripts/trip.tcl` | comparator and loop behind a stand-in of the cdac's own devices, with the slot pulses of the core at the corner; cold start from both C_cal plates at 0 V with the reset held through power-down; trip points at the ADC input with the loop frozen before calibration, after 128 cycles, and 16 and 32 cycles after a 100 us power-down | about 59 s a sample (78 min for all 80) |
| trip | `benches/trip.sp`, `scripts/nominal_trip.tcl` | comparator behind the real cdac, loaded by the real sar_logic; MSB decisions on a slow ramp, the nominal trip point | 1.0 to 1.2 min |
| overload | `benches/overload.sp`, `scripts/overload.tcl` | as offset, without mismatch: 100 conversions at twice full scale, then the trip point; trip points after +1 and -1 LSB residues | 1.5 to 1.6 min |
| loop | `benches/loop.sp`, `scripts/loop.tcl` | two whole cores (cdac, comparator, sar_logic) with C_cal set 10 mV off either way, six conversions each; conversions that stepped toward balance and the mean step | 3.9 to 6.2 min |

The whole slice costs about 25 s of CPU a conversion at tt with the sequencer
as kit-cell transistors, and about 14 s with the sequencer in d_cosim, where
ngspice also tightens trtol to 1. The wakeup record therefore runs the
sequencer from its RTL through d_cosim (`spice/vicwakesar_cosim.spice`),
while convert and standby keep its kit-cell transistors for timing and
leakage. The whole-core decks step at 50 ps at most, because the StrongARM
regenerates in about 100 ps at ff_hot and a 100 ps step resolved such
decisions the wrong way (12 LSB of code error); the wakeup record keeps
200 ps with trtol at 1 at tt. Loosening reltol to 2e-3 in convert changed
three codes at tt, so it stays at its default. The standby record holds the
clock low through 140 us of its power-down, which took its CPU from about
60 minutes to about 9.

That CI run took 58 minutes and 205 CPU-minutes in all, faults and the
comparator's own configuration included. This is over the plan's budget of
180 CPU-minutes, and the wakeup record alone is over the 45-minute cap for
one run, so a 2-core machine would need about 105 minutes. The offset deck
(59 s a sample against 25) and the wakeup record are the two to cut first,
see `signoff/pending`.

Block benches, run by hand while designing (schematic, tt unless named; `make block` runs them at any corner):

| Bench | Shows | CPU |
|---|---|---|
| `benches/cdac_settle.sp` | sampling time constant 0.164 ns (0.238 ns at ss_cold), attenuation 0.747, transfer error 0.024 LSB, bit step settled to 1/8 LSB in 0.47 ns | 10.5 s |
| `benches/cdac_leak.sp` | cdac leakage at 70 C, 0.9 nA in power-down | 7.7 s |
| `benches/sar_logic_tb.sp` | one conversion per told code with a stand-in comparator, codes 0 and 63 calibrating, an unresolved slot, a held reset through power-down: bit cycle 1.25 ns, slot 4.01 ns, margin 24.6 ns with the stand-in, power-down leakage 4.5 nA at 70 C | 105 to 148 s |
| `benches/sar_logic_vcmt.sp` | C_cal reaches 95 % of vcmt 418 ns after a wake at tt, and the held reset's replica fires at 456 ns | 1 s |
| `benches/review_core_timing.sp` | slot pulses of sar_logic in the whole core, copied into `benches/slot_timing.spice` | 35 to 45 s |
| `benches/comparator_speed.sp` | decision time, fire delay and settled fraction with the real cdac and sar_logic as loads, see Results | 43 to 75 s |
| `benches/comparator_speed_drawn.sp` | the same on the extracted comparator | 43 to 69 s |
| `benches/comparator_cal.sp` | correction range 60.4 mV, step 0.62 mV near zero and at least 0.40 mV at 25 mV (comparator input), also at an aux common mode down to 0 V | 3.5 to 27 s |
| `benches/comparator_leak.sp` | 11 nA in power-down at 70 C, C_cal droop of 36 uV differential in 100 us | 0.5 s |
