* vicwakesar slice: cdac, comparator, sar_logic and sequencer

.include build/synth/sequencer.spice

* analog core and SAR logic, everything but the sequencer
.subckt vicwakesar_core vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done
+ caldone eoc clkg
xdac vdd vss vinp vinn vrefp vrefn vcmt topp topn tsw trk b5 b4 b3 b2 b1 b0 cdac
xcmp vdd vss topp topn vcmt latch cal share clr pd outp outn comparator
xlogic vdd vss clk pd rst_n outp outn tsw trk b5 b4 b3 b2 b1 b0 latch cal share clr
+ d5 d4 d3 d2 d1 d0 done caldone eoc clkg sar_logic
.ends vicwakesar_core

* the slice, sequencer as kit-cell transistors
.subckt vicwakesar vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done ready
xcore vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done caldone eoc clkg
+ vicwakesar_core
xseq vdd vss clkg pd rst_n caldone ready sequencer
.ends vicwakesar
