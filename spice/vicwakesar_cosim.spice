* vicwakesar slice with the sequencer run by Icarus from the same RTL (d_cosim)

.include spice/vicwakesar.spice

* One threshold at half the supply: a bridge with a band between two levels
* passes an unknown, and 0 to x to 1 is two rising edges to the counter.
.subckt vicwakesar_cosim vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done ready
xcore vdd vss vinp vinn vrefp vrefn clk pd rst_n d5 d4 d3 d2 d1 d0 done caldone eoc clkg
+ vicwakesar_core
asense [clkg pd rst_n caldone] [clkg_d pd_d rst_n_d caldone_d] sense
adrive [ready_d] [ready] drive
aseq [clkg_d pd_d rst_n_d caldone_d] [ready_d] sequencer_rtl
cclkg clkg vss 20f
ccaldone caldone vss 5f
.model sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)
.model drive dac_bridge(out_low=0 out_high={vdd} t_rise=150p t_fall=150p)
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/sim/sequencer.vvp"]
.ends vicwakesar_cosim
