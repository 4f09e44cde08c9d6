* Slot pulses of sar_logic in the whole core at each corner, from
* benches/review_core_timing.sp on the schematic cells (threshold to threshold
* at vdd/2, mean of two conversions): bit latch, bit latch fall to cal, cal to
* slot latch, slot latch, slot latch fall to cal fall, to share, share.
* tt             1.63  1.04  0.53  2.14  0.28  0.36  0.67 ns
* ss_cold        2.71  1.56  0.85  3.26  0.44  0.58  1.01 ns
* ss_hot         2.44  1.50  0.84  2.90  0.40  0.52  1.09 ns
* ff_hot         1.29  0.77  0.39  1.56  0.18  0.36  0.35 ns
* The deck's control section sets hot from the simulated temperature, which
* tells ss_cold from ss_hot, since both run at 1.62 V.
.param hot=0
.param ss={vdd < 1.7} ff={vdd > 1.9}
.param wbit={ss ? (hot ? 2.44n : 2.71n) : ff ? 1.29n : 1.63n}
.param gcal={ss ? (hot ? 1.50n : 1.56n) : ff ? 0.77n : 1.04n}
.param hold={ss ? (hot ? 0.84n : 0.85n) : ff ? 0.39n : 0.53n}
.param wdec={ss ? (hot ? 2.90n : 3.26n) : ff ? 1.56n : 2.14n}
.param gcalf={ss ? (hot ? 0.40n : 0.44n) : ff ? 0.18n : 0.28n}
.param gshare={ss ? (hot ? 0.52n : 0.58n) : ff ? 0.36n : 0.36n}
.param wshare={ss ? (hot ? 1.09n : 1.01n) : ff ? 0.35n : 0.67n}
