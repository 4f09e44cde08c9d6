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

Every figure below comes from the schematic netlists (xschem leaf cells, the
kit's SPICE for the sequencer's cells) simulated in ngspice 45 by
`signoff run signoff/vicwakesar.toml` inside `.ci/run`, in a fresh clone of
commit 6b4e967 on 2026-12-20. Nothing is extracted from a layout yet, and the
model rows have no model yet. `signoff/pending` lists every row that is not
met.

| Row | Limit | Value | Corner | Source | Status |
|---|---|---|---|---|---|
| rate (margin to the next clk rise) | at least 5 ns | 15.5 ns | tt | schematic, convert | met |
| | | 2.99 ns | ss_cold | schematic, convert | missed |
| | | 2.75 ns | ss_hot | schematic, convert | missed |
| | | 21.3 ns | ff_hot | schematic, convert | met |
| function (code error) | at most 1 LSB | 1 LSB | tt, ss_cold, ss_hot | schematic, convert | met |
| | | 5 LSB | ff_hot | schematic, convert | missed |
| power | at most 0.7 mW | 0.315 mW | tt | schematic, convert | met |
| wake_offset, 20 samples | at most 3.1 mV | 1.23 / 1.23 / 1.23 / 2.05 mV | tt / ss_cold / ss_hot / ff_hot | schematic, offset | met |
| cold_offset, 20 samples | at most 3.1 mV | 1.23 / 1.23 / 1.23 / 2.05 mV | tt / ss_cold / ss_hot / ff_hot | schematic, offset | met |
| uncal_offset, 20 samples (reported) | none | 10.37 / 14.14 / 12.26 / 16.02 mV worst; about 5.9 mV rms at tt | tt / ss_cold / ss_hot / ff_hot | schematic, offset | reported |
| wake_16 (stretch) | at most 3.1 mV | 1.5 / 1.23 / 1.23 / 2.05 mV | tt / ss_cold / ss_hot / ff_hot | schematic, offset | met |
| rate_30 (stretch) | at least 5 ns | 2.95 ns | tt, 30 MS/s | schematic, convert | missed |
| codes (missing codes on the slow ramp) | 0 | 0 | tt | schematic, wakeup | met |
| ready_reset | exactly 128 cycles | 128 | tt | schematic, wakeup (sequencer in d_cosim) | met |
| ready_wake | exactly 32 cycles | 32 | tt | schematic, wakeup (sequencer in d_cosim) | met |
| standby | at most 1 uA | 0.051 uA | tt, 70 C | schematic, standby | met |
| dnl, sndr, agree | | not built | | model | pending |
| sequencer_bench, sequencer_reset, flow_setup, flow_hold, flow_violations | | not built | | | pending |

The convert bench starts right after a reset, so its twelve conversions run
with the offset loop still near its starting point. At ff_hot the comparator
inside the slice behaves as if it had about 35 mV of offset, because the
latch fires before the preamplifier has settled after each DAC step, and the
codes come out up to 5 LSB high. `doc/failures.rst` records this and the slow
corner's short margin.

The block benches put the
power-down leakage at 70 C at 0.9 nA for the cdac, 6.8 nA for sar_logic with
the clock running, 24.9 nA for the comparator, and 0.7 nA for the sequencer's
kit cells (operating point), about 33 nA in all, beside the 51 nA that the standby bench measures for the whole slice with the clock running.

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
| comparator | `xschem/comparator.sch` | bias and vcmt generator, PMOS preamplifier with res_high_po loads and an auxiliary pair, PMOS StrongARM, offset loop with C_s and C_cal |
| sar_logic | `xschem/sar_logic.sch` | latch clock gate, NOR valid detector, precharged shift register, C2MOS result latches, settle delay, calibration slot timer, done and caldone |
| sequencer | `rtl/sequencer.sv` | owed-cycle counter, synthesized to sky130_fd_sc_hd by `flow/synth.ys` |
| slice | `spice/vicwakesar.spice` | the four blocks wired together |

## Building and testing

The test command is `make ci`, which `.ci/run` calls after installing what it
needs. It builds every netlist from source (xschem for the leaf cells, Yosys
and `scripts/netlist_spice.tcl` for the sequencer, Icarus for the sequencer's
d_cosim model), runs the sequencer's Icarus check, runs the Tcl unit tests,
prints `signoff/pending` and then runs the whole sign-off.

| Target | What it does |
|---|---|
| `make all` | netlists in `build/` |
| `make check-rtl` | short Icarus check of the sequencer |
| `make test` | tcltest files under `tests/` |
| `make signoff` | `signoff run signoff/vicwakesar.toml` |
| `make ci` | all of the above, in that order |

One bench at one corner runs with
`signoff sim signoff/vicwakesar.toml BENCH --corner tt`.

The project needs these tools on the machine: ngspice 45, xschem, Yosys (with
read_slang), Icarus Verilog, tclsh 8.6 with tcllib, GNU make, the sky130A kit
under `PDK_ROOT`, and `signoff`, the sign-off command of this machine. Sign-off
is judged only by signoff's last line, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending` with its reason.

## Benches

Sign-off benches, run by `signoff` at every corner that a row asks for:

| Bench | Deck and measurement | What it does | CPU a run (measured here) |
|---|---|---|---|
| convert | `benches/convert.sp`, `scripts/convert.tcl` | twelve conversions of the whole slice at {fs}: inputs 1/16 LSB and 1.5 LSB inside full scale and 0.4 mV above transitions at several bits; code error, margin and power | about 5.5 min at tt (330 s alone, 6 min with other runs beside it) |
| wakeup | `benches/wakeup.sp`, `scripts/wakeup.tcl` | reset, a slow ramp through the 128 calibration cycles, 1 us power-down, wake; missing codes and both ready counts | about 45 min at tt |
| standby | `benches/standby.sp`, `scripts/standby.tcl` | three conversions, then 155 us of power-down at 70 C with the clock running; largest 1 us average of the supply current | about 60 min at tt |
| offset | `benches/offset.sp`, `scripts/trip.tcl` | comparator and loop with a DAC-like source; trip points with the loop frozen before calibration, after 128 cycles, and 16 and 32 cycles after a 100 us power-down | 30 to 52 s a sample |

The whole slice costs about 25 s of CPU a conversion at tt with the sequencer
as kit-cell transistors (596 MOSFETs of its own), and about 14 s with the
sequencer in d_cosim, where ngspice also tightens trtol to 1. The wakeup
record therefore runs the sequencer from its RTL through d_cosim
(`spice/vicwakesar_cosim.spice`), while convert and standby keep its kit-cell
transistors for timing and leakage. The time step is held at 100 ps in the
active benches, because 250 ps with the trapezoidal rule gave codes wrong by
9 LSB and 1 ns by 31 LSB.

Block benches, run by hand while designing (schematic, tt):

| Bench | Shows | CPU |
|---|---|---|
| `benches/cdac_settle.sp` | sampling time constant 0.164 ns, attenuation 0.747, transfer error 0.024 LSB, bit step settled to 1/8 LSB in 0.47 ns | 10.5 s |
| `benches/cdac_leak.sp` | cdac leakage at 70 C, 0.9 nA in power-down | 7.7 s |
| `benches/sar_logic_tb.sp` | one conversion per told code with a stand-in comparator: bit cycle 2.39 ns, slot 3.98 ns, margin 17.9 ns, share and caldone rules, power-down leakage 7 nA at 70 C | 49 to 67 s |
| `benches/comparator_speed.sp` | decision 0.78 ns for 1 mV, preamplifier time constant 0.29 ns and gain 3.2 | 8 to 9 s |
| `benches/comparator_cal.sp` | correction range 60.5 mV, step 0.63 mV near zero and at least 0.40 mV at 25 mV | 7 to 8 s |
| `benches/comparator_leak.sp` | 24.9 nA in power-down at 70 C, C_cal droop of 36 uV differential in 100 us | 7 to 9 s |
