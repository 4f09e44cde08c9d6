* Slot pulses of sar_logic in the whole core at each corner, from
* benches/review_core_timing.sp on the schematic cells (threshold to threshold
* at vdd/2, mean of two conversions): bit latch, bit latch fall to cal, cal to
* slot latch, slot latch, slot latch fall to cal fall, to share, share. The
* MSB waits 0.92, 1.49, 1.45 and 0.63 ns from the fall of trk to its latch.
* tt             2.06  1.15  0.59  2.13  0.49  0.55  0.61 ns
* ss_cold        3.16  1.72  0.93  3.23  0.72  0.87  0.91 ns
* ss_hot         3.08  1.64  0.91  2.90  0.69  0.80  0.99 ns
* ff_hot         1.55  0.87  0.43  1.57  0.34  0.46  0.34 ns
* The deck's control section sets hot from the simulated temperature, which
* tells ss_cold from ss_hot, since both run at 1.62 V.
.param hot=0
.param ss={vdd < 1.7} ff={vdd > 1.9}
.param msbwait={ss ? (hot ? 1.45n : 1.49n) : ff ? 0.63n : 0.92n}
.param wbit={ss ? (hot ? 3.08n : 3.16n) : ff ? 1.55n : 2.06n}
.param gcal={ss ? (hot ? 1.64n : 1.72n) : ff ? 0.87n : 1.15n}
.param hold={ss ? (hot ? 0.91n : 0.93n) : ff ? 0.43n : 0.59n}
.param wdec={ss ? (hot ? 2.90n : 3.23n) : ff ? 1.57n : 2.13n}
.param gcalf={ss ? (hot ? 0.69n : 0.72n) : ff ? 0.34n : 0.49n}
.param gshare={ss ? (hot ? 0.80n : 0.87n) : ff ? 0.46n : 0.55n}
.param wshare={ss ? (hot ? 0.99n : 0.91n) : ff ? 0.34n : 0.61n}
