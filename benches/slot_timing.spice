* Slot pulses of sar_logic in the whole core at each corner, from
* benches/review_core_timing.sp on the schematic cells (threshold to threshold
* at vdd/2, mean of two conversions): bit latch, bit latch fall to cal, cal to
* slot latch, slot latch, slot latch fall to cal fall, to share, share.
* tt             1.56  1.14  1.59  1.98  0.38  0.53  0.59 ns
* ss_cold        2.62  1.73  2.52  3.10  0.59  0.82  0.90 ns
* ss_hot         2.41  1.67  2.30  2.67  0.55  0.75  0.97 ns
* ff_hot         1.13  0.85  1.14  1.44  0.25  0.36  0.42 ns
* The deck's control section sets hot from the simulated temperature, which
* tells ss_cold from ss_hot, since both run at 1.62 V.
.param hot=0
.param ss={vdd < 1.7} ff={vdd > 1.9}
.param wbit={ss ? (hot ? 2.41n : 2.62n) : ff ? 1.13n : 1.56n}
.param gcal={ss ? (hot ? 1.67n : 1.73n) : ff ? 0.85n : 1.14n}
.param hold={ss ? (hot ? 2.30n : 2.52n) : ff ? 1.14n : 1.59n}
.param wdec={ss ? (hot ? 2.67n : 3.10n) : ff ? 1.44n : 1.98n}
.param gcalf={ss ? (hot ? 0.55n : 0.59n) : ff ? 0.25n : 0.38n}
.param gshare={ss ? (hot ? 0.75n : 0.82n) : ff ? 0.36n : 0.53n}
.param wshare={ss ? (hot ? 0.97n : 0.90n) : ff ? 0.42n : 0.59n}
