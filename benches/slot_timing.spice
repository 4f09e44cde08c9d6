* Slot pulses of sar_logic in the whole core at each corner, from
* benches/review_core_timing.sp on the schematic cells, make block on the
* netlists of commit 13c81b6 (threshold to threshold
* at vdd/2, mean of two conversions): bit latch, bit latch fall to cal, cal to
* slot latch, slot latch, slot latch fall to cal fall, to share, share. The
* MSB waits 0.96, 1.53, 1.50 and 0.66 ns from the fall of trk to its latch.
* tt             2.04  1.12  0.65  2.20  0.32  0.41  0.55 ns
* ss_cold        3.05  1.65  1.02  3.38  0.44  0.62  0.86 ns
* ss_hot         3.05  1.59  1.01  3.37  0.44  0.56  0.95 ns
* ff_hot         1.50  0.85  0.47  1.71  0.26  0.31  0.40 ns
* The slot latch falls once its decision has resolved, so its width is that
* of the schematic comparator's own small offset (about 0.25 mV), a decision
* near balance; one that never resolves ends at the timer, 2.79 ns at tt,
* 4.47 ns at ss_cold, 4.79 ns at ss_hot and 1.98 ns at ff_hot
* (benches/sar_logic_tb.sp, make block on the same netlists).
* The deck's control section sets hot from the simulated temperature, which
* tells ss_cold from ss_hot, since both run at 1.62 V.
.param hot=0
.param ss={vdd < 1.7} ff={vdd > 1.9}
.param msbwait={ss ? (hot ? 1.50n : 1.53n) : ff ? 0.66n : 0.96n}
.param wbit={ss ? (hot ? 3.05n : 3.05n) : ff ? 1.50n : 2.04n}
.param gcal={ss ? (hot ? 1.59n : 1.65n) : ff ? 0.85n : 1.12n}
.param hold={ss ? (hot ? 1.01n : 1.02n) : ff ? 0.47n : 0.65n}
.param wdec={ss ? (hot ? 3.37n : 3.38n) : ff ? 1.71n : 2.20n}
.param gcalf={ss ? (hot ? 0.44n : 0.44n) : ff ? 0.26n : 0.32n}
.param gshare={ss ? (hot ? 0.56n : 0.62n) : ff ? 0.31n : 0.41n}
.param wshare={ss ? (hot ? 0.95n : 0.86n) : ff ? 0.40n : 0.55n}
