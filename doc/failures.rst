Design failures
===============

Each failure met while building the slice, with its cause and the fix. The
figures come from the bench each entry names, simulated on the schematic
unless the entry says the drawing was extracted. Entries up to "Offset deck
too slow" are from the runs of the first landing (up to commit 565e38c,
slow corners then at 1.8 V); the later entries are from hand runs and
``signoff sim`` runs of 2026-12-20 on the second and third cuts.

Sequencer would not elaborate
-----------------------------

The first wake flag had an asynchronous reset from rst_n and an asynchronous
set from pd. The SystemVerilog front end of Yosys refused it ("multiple
asynchronous loads unsupported"). The flag is now set asynchronously by reset
or power-down alike and cleared at the first counted edge. Reset then adds 32
to the 128 it already owes, which the cap keeps at 128, so nothing changes in
behaviour.

Active-high clears left unmapped
--------------------------------

sky130_fd_sc_hd has no flop with an active-high asynchronous clear, so
dfflibmap left the ready and wake flops unmapped and ``check -assert``
stopped the build. The RTL now clears on the active-low ``awake``, which is
rst_n and not pd.

Sequencer under d_cosim started unknown and miscounted
------------------------------------------------------

To save CPU the wakeup record runs the sequencer RTL in ngspice's d_cosim.
With rst_n low from time zero, Icarus saw no edge and every flop stayed
unknown, so ready read as mid-rail. The wakeup bench now holds rst_n high for
2 ns first. After that it counted 117 cycles where the RTL check and the
kit-cell transistors count 128: the input bridges had a band between 0.6 and
1.2 V that passed an unknown, and 0 to x to 1 is two rising edges to the
counter. The bridges now have one threshold at half the supply, and the
count is 128.

Whole-slice CPU
---------------

The synthesized sequencer is 55 kit cells (596 MOSFETs). On its own it took
8 minutes of CPU for 136 clock periods at tt in ngspice, about 3.6 s a
period, because every device is evaluated at every time point whether or
not it switches. The long benches were sized from this figure.

cdac reference gates shared between bits
----------------------------------------

The first cut sent each reference through one gate per side, in series with
the bit switches, to save logic. That shared node carried every bit's
junctions, sagged on each step and took 0.8 to 0.95 ns to settle, and the
sampling time constant was 0.32 ns at tt. Each bit now has its own gating
(a NAND, a NOR and two inverters), so every bit switch connects straight to
its reference pin.

cdac sampling time constant too slow
------------------------------------

A 1.5 um unit with 2 um of lvt PMOS a unit put about 1 pF on the input node,
0.33 ns at ss_cold against the 0.25 ns budget. The unit is now 1 x 1 um of
cap_mim_m3_1 (2.65 fF, the minimum width), the switches are smaller, the
bottom-plate side takes the smaller drain, and the weak side of each
reference switch is small.

cdac time constant measured wrongly
-----------------------------------

The first measurement used the bottom-plate voltage alone and a wrong 63 %
level, which hid the top-switch resistance, and its second step came before
the switches were fully on at ss_cold. It now measures the voltage across
the capacitors, takes its levels from the step values, and steps at 21 ns.

cdac logic leakage at 70 C
--------------------------

Standard pfet_01v8 at L = 0.15 um leaks about 3 nA/um at 70 C, which gave 63
to 100 nA for the cdac's local logic. The PMOS of that logic is now hvt, and
the cdac leaks under 1 nA.

cdac input and DAC gain apart at ss_cold
----------------------------------------

With 32 um top-plate switches to vcmt, the channel charge split between the
two sides by the input-switch resistance at each side's voltage, so the input
and DAC gains differed by 1 % (0.14 LSB). Switches of 6 um to vcmt plus a
10 um switch across the plates bring it to 0.05 LSB with the same time
constant.

cdac break-before-make overlap
------------------------------

A weak pull-up in the per-bit NAND left the bit-5 vrefp switch on for 0.2 ns
after the input switches turned on at a rising trk. Resized gates (NAND
6/6, NOR 2/8, inverter 3/6) cut the overlap to about 20 ps on the weak NMOS
alone, and bit steps settle in 0.47 ns.

Decks ran twice
---------------

A deck with a ``.meas`` card in the netlist and a ``run`` in its control
section was simulated twice by ngspice in batch mode, and the power figure
computed in the control section found no vector. Power is now measured in
``scripts/convert.tcl`` from the written record, and no deck with a control
section has a ``.meas`` card.

Long time steps broke the conversion
------------------------------------

To save CPU we tried the convert bench with longer maximum steps. With the
trapezoidal rule, codes came out wrong by 31 LSB with a 1 ns step, 28 LSB
with 1 ns and KLU, 34 LSB with 1 ns, KLU and device bypass, and 9 LSB with
250 ps, against 1 LSB with 100 ps (tt, with an early comparator). Gear
integration with 250 ps gave 1 LSB but took 352 s against 330 s. The active
benches therefore keep the trapezoidal rule with a 100 ps maximum step. The
effect of bypass alone was not separated, and no bench uses it.

sar_logic conv glitch after a wake
----------------------------------

The ``tracked`` latch was set by clkg before trk had risen, so conv pulsed
for 0.5 ns after pd fell. ``tracked`` is now set from trk, so a conversion
starts only after a real track phase.

sar_logic slow return to track after a stall
--------------------------------------------

The settle node recovered only through a minimum precharge PMOS, so latch
stayed high 1.2 ns into the next track phase. That PMOS is now 1 um wide and
clkg_n pulls conv down directly.

caldone rose in track after a late reset release
------------------------------------------------

The open caldone latch took rst_n directly, so releasing rst_n after the slot
raised caldone in the middle of tracking, close to the sequencer's edge. A
catch node now remembers clr during the slot and withholds caldone.

Share after a slot that never resolved
--------------------------------------

At ss, cal opened before latch had fallen, so the latch resolved on the DAC
residue and a share followed. cal now opens only after latch has fallen, and
share follows cal.

resolved flag set too early or never reset at ss_cold
-----------------------------------------------------

The resolved window used cal, which rose one gate after valid fell, so the
flag was set at the start of the slot. The window now opens when the slot
latch fires. The precharge of the same flag also lost its ratioed fight with
the weak feedback NMOS and stopped at 0.48 V, so the feedback pull-down is
now cut by a series device gated by conv.

Calibration slot over budget
----------------------------

The slot first took 5.0 ns and then 4.3 ns at tt against 4 ns, because slow
timer ramps drove logic directly and the interlock gates were minimum size.
The ramps are restored through inverters, the interlock gates are sized, and
share ends from the restored timer output one gate after cal. eoc had also
risen before share ended, so eoc and caldone now wait for the timer to finish
and share to fall.

Calibration hold too short at ff_hot
------------------------------------

A MOS delay gave a cal hold of 1.62 ns at ff_hot, under five preamplifier
time constants. The hold timer is now res_high_po into a MIM capacitor, which
gives 1.91 ns there and follows the preamplifier's own load resistors.

Bit cycle too long
------------------

The settle delay's long device was gated by conv, which is heavily loaded and
rises slowly, so a bit took 2.9 ns. It is now gated by the static
``tracked``, with a shorter long device, and a bit takes 2.39 ns at tt.

Codes off by up to 5 LSB at ff_hot
----------------------------------

The convert bench at ff_hot gave codes up to 5 LSB high, while the
comparator alone in the offset bench showed under 1 mV of offset there. A
record of the preamplifier and latch inside the slice showed why: the latch
fires about 0.2 ns after the equalizer opens, when the preamplifier output
has reached only about half of its final value, and one decision with +31 mV
between the top plates came out the wrong way. Inside the slice the
comparator therefore behaves as if it had about 35 mV of offset at ff_hot,
far more than the 12 conversions after reset can calibrate away. Fixed in
the second cut: the StrongARM drives only two identical buffers and fires
from a replica of the preamplifier's load once the preamplifier has settled,
and convert now reads 1 LSB at ff_hot with the 50 ps step described below.
The offset bench needed ``trtol=1`` against numerical chatter in balanced
decisions (see below), and the convert bench has not yet been run that way,
so part of this error may be numerical. The row stays in
``signoff/pending``, and the planted fault of the convert bench is aimed at
the power row meanwhile, since a fault can only be caught by a row that
passes without it.

Conversion too slow at ss
-------------------------

At ss_cold and ss_hot the conversion ends 3.1 ns and 2.9 ns before the next
rising clock edge, against the 5 ns the specification asks for. The bit
cycle of sar_logic is about 3.3 ns there against the plan's 3.8 ns, but the
real comparator decides more slowly in the slice than the block bench's
stand-in. Those figures were also taken at 1.8 V (see the supply override
below). The second and third cuts of sar_logic (replica settle delay, no
ramp wait after the MSB, a short fire delay in the calibration slot, wider
gates on the critical path) give 8.78 ns at ss_cold and 9.46 ns at ss_hot at
1.62 V on the schematic.

Balanced decisions chattered numerically
----------------------------------------

With ngspice's default time-step control the balanced StrongARM of the
offset bench decided wrongly by up to about 10 mV. The offset deck sets
``trtol=1``, which removed it, and loosens reltol to 2e-3 to win back CPU;
no trip point moved in the checks made.

Uncalibrated offset near 10 mV sigma
------------------------------------

The StrongARM fired the moment the equalizer opened, so the preamplifier
gave almost no gain at the decision. A slow NOR and a NAND now delay only the
start of evaluation by about 0.3 ns, and the offset fell to about 6 mV rms
(20 samples at tt) for about 0.2 ns more per decision. It is still above the
plan's 5 mV, which is reported and not bound.

Weak standard-Vt bias
---------------------

A standard-Vt diode needed 1.25 V of Vsg at 5 uA. The bias is now an lvt
mirror under one standard-Vt header switched by pd, which also keeps every
lvt path to vdd behind a standard-Vt switch in power-down.

Preamplifier pair near triode at ff_hot
---------------------------------------

With 36 um loads the output common mode reached 0.65 V at ff_hot and the main
pair neared triode. The loads are now 30 um, which leaves the gain at 3.2
rather than the plan's 5.

Floating top plates at the operating point
------------------------------------------

In the offset bench the first reset dragged vcmt to 0.2 V and shifted the
uncalibrated trip by about 2 mV. The bench now holds the plates at vcmt
during the clear.

Ramp records written as garbage
-------------------------------

``wrdata`` of a vector slice wrote rows of the whole time scale. Each ramp is
now copied into its own plot before it is written.

Calibration bench servo ran away
--------------------------------

The DC servo of ``benches/comparator_cal.sp`` had positive feedback and found
saturated solutions at plus and minus 4 V. Its sign is fixed and it is
clamped with tanh.

Store short of vcalh at ss_cold
-------------------------------

The lvt lift devices of 0.42 um left C_s short of vcalh at ss_cold, and the
step away from zero fell to 0.28 mV. Devices of 0.84 um with 2.4 ns of latch
high restore it to 0.41 mV.

Offset deck too slow
--------------------

The offset deck first took 338 s of CPU, because of a 0.5 ns maximum step
across the 100 us power-down and free-running pulse trains. Pulse counts
for each block, fewer ramp decisions and a 50 ns maximum step bring it to 30
to 50 s.

Corner supply overridden by the decks
-------------------------------------

Every sign-off deck set ``.param vdd=1.8`` after the corner header that
signoff writes, and ngspice keeps the last definition of a parameter. The
slow corners therefore ran at 1.8 V instead of 1.62 V, and ff_hot at 1.8 V
instead of 1.98 V, in every figure of the first landing. The decks no longer
set vdd. Block benches keep a lone ``.param vdd=1.8`` line for hand runs at
tt, and ``make block`` replaces it with the corner's supply.

Stack nodes read as floating in power-down
------------------------------------------

The first node check of the standby record listed 26 sar_logic nodes between
0.3 and 1.5 V after 155 us of power-down. Every one of them sat inside a
series stack (the node between two devices of a NAND, NOR or C2MOS stack) and
drives no gate, so it draws no crossbar current. The check now covers every
inner net that reaches a MOSFET gate, here or inside a child cell.

Replica fire delay sized by guess
---------------------------------

The first replica capacitor (6 x 6 um) gave a fire delay of 1.56 ns at tt, so
a 1.1 ns latch pulse of the block bench ended before the StrongARM fired. It
was sized again from the measured delay to 3.7 x 3.7 um, and the bench's latch
pulses are now at least 2.4 ns long.

Settled fraction read at the wrong instant
------------------------------------------

At ff_hot the preamplifier read only 93 % settled at fire when fire was
taken at lreset's half-way point. The StrongARM tail already conducts and
kicks the preamplifier well before that point, so fire is now taken at lreset
10 % down, where the figure is 1.008.

Buffer pull-ups leaked in power-down
------------------------------------

Standard-Vt PMOS in the new output buffers raised the comparator's
power-down current from 24.9 to 37.7 nA at 70 C. The second buffer stage and
the fire-delay inverter now use hvt PMOS, and an hvt power-down header took
off 14 nA more, leaving 10.9 nA.

Short time constant read in the noise
-------------------------------------

The first two-point estimate of the input short's time constant was taken so
late that the residue was in the numerical noise, and read 0.14 to 0.24 ns. It
is now taken from the fall from 100 to 10 mV, which gives 0.036 to 0.114 ns
over the corners.

Replica delay over-tracks at the slow corners
---------------------------------------------

The MIM replica delay is 1.97 times longer at ss_cold than at ff_hot, against
1.6 to 1.8 for the preamplifier, because the MIM follows its own corner and
the detector's gate delays grow at 1.62 V. The slow corners therefore wait
0.7 to 0.8 ns past the 90 % point. Wider detector devices made the tracking
worse and were not kept.

Unequal wire loads on the comparator outputs
--------------------------------------------

The first wire-load estimates of sar_logic put 2 fF more on outp than on
outn, and with the unbuffered StrongARM of the first cut the codes came out
2 LSB high at ss_hot. outp and outn are now loaded as a matched pair, and the
comparator buffers its outputs.

Slow latch fall after a decision
--------------------------------

The first replica settle chain took four gates, 0.6 ns at ss_hot, to drop
latch after a decision, against 0.15 ns in the first cut. settle is now a
NAND3 of the ramp, valid_n and conv, so latch falls within two gates.

Replica switch leaked in power-down
-----------------------------------

The lvt copy of the DAC's reference switch in the settle replica raised
sar_logic's power-down current to 30 nA at 70 C. A standard-Vt header in
series brings it to 4.5 nA.

A clear inside one conversion left C_cal low
--------------------------------------------

vcmt reaches C_cal through a divider of about 33 kohm, so C_cal settles with
a time constant of 100 to 125 ns after a wake, and a clear of 18 ns left it
at 0.15 V. A reset seen in power-down is now held, and clr stays high from
the fall of pd until a replica of vcmt's charging (res_high_po into a MIM)
says vcmt is back, 371 to 630 ns over the corners.

sar_logic bench ran at 1.8 V at every corner
--------------------------------------------

benches/sar_logic_tb.sp wrote 1.8 V into its sources, so ``make block`` ran
it at 1.8 V at every corner. It now takes ``.param vdd``. Its power-down
mid-rail check also read a vector that ``op`` had discarded, so it never
ran. Once it ran it showed a metastable operating point of the held-reset
latch (39.6 uA), which a ``.nodeset`` now sets.

Dummy loads tried on outn
-------------------------

Three dummy gates on outn turned the ff_hot codes of the first-cut
comparator from 3 LSB high to 2 LSB low. Trimming loads per corner against an
unbuffered comparator is no fix, so they were taken out, and the buffered
comparator replaces it.

Real cdac too slow for the offset deck
--------------------------------------

With the cdac cell itself behind the comparator, an offset run took 127 s of
CPU, against a budget of 25 s, because most of its 167 MOSFETs are static
logic. A stand-in of the cdac's own kit devices while it tracks (unit
capacitors, wire loads, input and top-plate switches) gives the same trip
points at tt in about 25 to 30 s.

Offset pulses taken from the wrong bench
----------------------------------------

The first slot pulses of the offset deck came from sar_logic's block bench,
whose stand-in comparator decides in 0.25 to 0.5 ns and which then ran at
1.8 V at every corner. The bit latch read 0.46 ns against 0.96 ns in the
core, and at ff_hot no share followed at all. The pulses now come from the
whole core (``benches/review_core_timing.sp``) and sit in
``benches/slot_timing.spice``, shared by the offset and overload decks.

Bench share gate missed late decisions
--------------------------------------

The offset deck shares only a decision that resolved before the slot latch
falls. With a 0.1 ns hold and analog gating it missed decisions that
resolved in the last 0.1 ns, so the loop never stepped with mismatch. A
10 ps hold and a digital gate fixed it.

Ramp reset overlapped the last calibration cycle
------------------------------------------------

The inherited offset deck started each trip ramp's top-plate reset 20 ns
before the last calibration block ended. Once the residue ran into the next
reset, the overlap read a whole LSB as offset at ss_hot. Ramps now start
100 ns after each block.

Fast decisions lost to the time step at ff_hot
----------------------------------------------

With the buffered comparator and the second-cut sar_logic, convert gave 12
LSB of code error at ff_hot. A record of the StrongARM with a 10 ps step
showed the same decision coming out right: with the 100 ps maximum step the
regeneration, about 100 ps long at ff_hot, was resolved the wrong way. A 50 ps
maximum step (7.2 min of CPU at ff_hot) and trtol=1 with 100 ps (8.7 min) both
give 1 LSB there, and the whole-core decks now use 50 ps.

Snake resistors extracted short
-------------------------------

LVS measured 44.23 um of res_high_po where four legs of 12 um were drawn,
because the bends and heads count differently from the drawn legs. Each
snake's leg length is now set from its extracted value.

Adjacent MIMs and narrow tracks failed DRC
------------------------------------------

MIMs 1 um apart put one top plate within 1.34 um of the neighbour's bottom
plate (capm.11, 13 errors), and via2 pads of 0.34 um on 0.3 um tracks left
0.23 um notches (met3.2, 48 in Magic and 24 in KLayout). MIMs are now 2 um
apart and tracks are as wide as their via pads.

First extraction never fired
----------------------------

The replica node of the fire delay carried 41 fF of drawn wiring (the
replica capacitor sat in the capacitor row at the end of a long met4 strap),
so the fire delay grew to about 2.7 ns and no decision was made inside the
latch window. The replica capacitor now sits in the device row and the timing
nets take the lowest tracks.

Drawn outputs unbalanced
------------------------

decidep carried 19.8 fF and deciden 20.5 fF in the first drawing, because the
upper track of a pair has longer met2 verticals, and outp won every decision
of the trip ramp. The lower net's verticals now run up to its partner's
height, and shields stand on both sides of each pair. Shields that stopped
short of nets sharing a track level left 0.7 fF of imbalance on decide, and
buffers placed off the StrongARM's axis gave a 3.7 mV trip point. Both are
fixed, and the trip point is 0.75 mV at tt and 1.25 mV at ff_hot on the
extracted netlist, against 0.25 mV on the schematic, from coupling
differences of under 0.1 fF between lreset and latch and the decide, x and
ampn nets.

Drawn wiring slowed the comparator
----------------------------------

The extracted comparator decided a 1 mV input in 5.0 ns at ss_cold in the
first drawing, against 2.25 ns on the schematic, with 21 fF on each decide
node and 42 fF on each preamplifier output. The second drawing and larger
cross-coupled, keeper, reset, buffer and fire-chain devices bring it to
3.02 ns, and the replica capacitor grew to 4.6 x 4.6 um to keep the
preamplifier settled at fire. Resets of 0.42 um could not empty about 30 fF
of drawn node in 0.5 ns and are now 0.84 um. The slow corners remain too
slow, see ``signoff/pending``.

Fire measured at a dip of lreset
--------------------------------

The rising edge of latch dips lreset by about 0.22 V through the larger fire
gate, which passed the 90 % threshold of the speed bench and read a fire
delay of 5 ps. Fire is now taken where lreset has fallen by a quarter, and
every edge is found from the start of its own decision.

C_s cannot shrink below the kit's smallest MIM
----------------------------------------------

A store capacitor of 1.5 x 1.5 um brought the loop step to about 0.58 mV at
the ADC input in a schematic run and the cold-start offset of one ss_hot
sample from 3.76 to 1.99 mV, but Magic's MIM generator draws nothing smaller
than 2 x 2 um, so LVS refused it. C_s stays 2 x 2 um and the step stays too
large (row loop_step).

Settle bypass fired a second calibration decision
-------------------------------------------------

Once the MSB is decided, settle now follows valid_n without waiting for the
replica ramp, because the bit lines move within a few gates of each decision
and the DAC has settled by the time the comparator has reset. The first
bypass ignored last_n, so after the calibration decision reset, latch rose
again and gave a second decision, a second share and a second eoc in one
conversion at ss_cold. The bypass now waits for last_n as well.

Wider strobe gate lengthened the decide window
----------------------------------------------

A NAND3 widened to NMOS 1.26 and PMOS 0.84 lowered its threshold on the
slowly falling expire_n, so latch fell 1.37 ns after expire instead of
0.93 ns. The PMOS is now 2.52 to restore the ratio, and the expire resistor
is 30 um instead of 32 um for the added gate load.

Shorter fire resistor alone gave little
---------------------------------------

Cutting the fire-delay resistor from 18 to 6 um saved only 0.76 ns at
ss_cold, because the 0.42 um NMOS of the input inverter in series with it is
a large part of the resistance there. Its MIM went from 5 to 3 um a side as
well, and cal to latch is now 0.85 ns at ss_cold against 2.52 ns.

Extracted comparator too slow for the slice
-------------------------------------------

With the drawn comparator extracted into the slice (before the third cut of
sar_logic), convert gave a margin of 4.66 ns at tt against 14.4 ns with the
schematic, and the conversions at ss_cold and ss_hot did not end before the
next clock edge. The slice therefore keeps the comparator's schematic with
its estimated wire loads until a compact drawing exists, and the drawing is
judged on its own in ``signoff/comparator.toml``.

Looser reltol changed codes
---------------------------

To save CPU the convert deck was run at tt with ``reltol=2e-3``. Three of its
twelve codes changed against the default (code error 2 LSB against 1), so
the whole-core decks keep the default reltol.

Loop step too large with a 1.37 pF C_cal
----------------------------------------

With C_s at the kit's smallest MIM, a C_cal of 26 x 26 um gave a loop step
of 0.86 to 1.07 mV at the ADC input (loop deck, schematic), against 0.3 to
0.7 mV. C_cal is now two 26 x 26 um MIMs a side (2.7 pF), because the kit's
generator draws nothing larger than 30 um, which lowers the step by the ratio
of the capacitances without narrowing the correction range: 0.48 mV at tt and
0.57 mV at ff_hot with one 36 um MIM of nearly the same value (loop deck,
schematic, commit ea7a76b). The larger C_cal loads vcmt during the clear after a reset in
power-down, so vcmt reaches 95 % after about 730 ns at tt instead of 420 ns,
and the vcmt replica in sar_logic went from 400 to 720 um of res_high_po
(817 ns at tt, 970 ns at ss_cold, 654 ns at ff_hot, each later than the 95 %
point at 730, 890 and 581 ns).

Uncalibrated ramp too short on one side
---------------------------------------

The trip ramps of the offset deck started their slope 20 ns before the first
decision, so a ramp of +-40 mV was judged only from -29 to +40 mV. At ff_hot
sample 4 the uncalibrated trip point lay below that, and the sample gave no
value for any figure. The ramp now holds -span until its first decision, and
the uncalibrated ramp spans +-48 mV in 40 steps.

Loose reltol moved the offset deck's trip points
------------------------------------------------

The offset, overload and review decks ran with ``reltol=2e-3`` to save Newton
iterations. At ff_hot, sample 8 (schematic with one 36 um C_cal, the cells of
commit ea7a76b) read an uncalibrated offset of -8.4 mV and a
cold-start offset of -2.75 mV with it, against -3.6 mV and 0.25 mV at the
default reltol, at 3e-4 and at 1e-4 (the same deck cut after the cold-start
ramp, about 38 s of CPU at 2e-3 and 50 s at the default). The decks now keep
the default reltol.

Residue split resolved only to the loop's dither
------------------------------------------------

The overload deck first placed the trip points after +1 and -1 LSB residues
by letting the noiseless loop settle and ramping twice. The loop stops
anywhere within a step of its balance, so the split read 0 or about half a
step (0 to 0.55 mV after the step was lowered) whatever the memory was. The
deck now holds the share off and walks C_cal through the shorted decision's
turnover with a bench current, with the residue sign alternating each cycle,
and refers the difference of the two turnovers to the ADC input by the shift
of two trip-point ramps taken 16 mV of imbalance apart. At tt this reads
0.03 mV (schematic, signoff run of commit 40ae5fe).

Second drawing of the comparator still too slow
-----------------------------------------------

The comparator was redrawn as a cluster: the preamplifier in two rows facing
their own channel with the input and auxiliary pairs as cross-quads, the
StrongARM on a second channel above, the slow parts in one row to the right.
Its extraction still carries 35 fF on each preamplifier output, 13.8 fF on
each StrongARM output and 44 fF on outp and outn (1 to 2 fF estimated in the
schematic), so it decides 1 mV in 2.75 ns at ss_cold against 1.85 ns on the
schematic. In the slice it gave a margin of 10.77 ns at tt and 17.20 ns at
ff_hot, and at ss_cold and ss_hot no conversion ended after the first
sampling edge (convert, extracted layout of commit 1a37f2c). The slice keeps
the schematic. Removing the replica chain's wiring (35 fF) takes 0.45 ns off
the fire delay at ss_cold, and removing the StrongARM's about 0.5 ns, so the
fire gate, the replica detector and the output buffers must be sized for
drawn loads before a third drawing.

Wiring asymmetry became offset
------------------------------

In the cluster drawing, tracks beside only one half of a pair gave xp 1.1 fF
more to ltail than xn and moved the trip point by several mV. An ABBA input
pair in one row left xn with 0.25 fF more to latchb, lreset and vdd, and the
-1 mV decision went the wrong way. An equalizer in the lower row put 0.77 fF
from latchb onto inp against 0.12 fF onto inn. Shields beside every half of a
fast pair, mirrored spans, equal reach on both nets of a pair, the outer
input devices turned gates inward and the equalizer back in its own row
brought the halves within about 1 %. The extracted trip point is still
1.754 mV at tt and 3.754 mV at ff_hot, and the slow corners read none, because
the slow decision magnifies what asymmetry is left.

Loop deck with KLU or a 100 ps step
-----------------------------------

With KLU and a 100 ps maximum step the loop deck stepped C_cal the right way
in only 6 of 12 conversions at tt, because the slot decision resolved the
wrong way. With KLU at the 50 ps step, the operating point at ss_hot fell
back to a transient one and both cores lost their C_cal imbalance before the
first edge (6 of 12 again). The loop deck keeps Sparse 1.3 and 50 ps. KLU is
used in wakeup, standby and trip, where every code, count and trip decision
was the same as with Sparse 1.3. Convert with KLU changed one code at tt and
one at ff_hot, and its operating point at ss_cold did not converge, so it
keeps Sparse 1.3 too.

Calibrated offset above 3.1 mV in single samples
------------------------------------------------

After the step was lowered, the offset deck still read 3.25 mV cold at
ss_cold sample 14 and ff_hot sample 4, and 3.75 mV after the wake at ff_hot
sample 4 (schematic, signoff run of commit 40ae5fe). In the worst samples the
residual has the sign of the uncalibrated offset, so the loop balances the
shorted decision on part of an offset that the conversion's decisions see
whole. A longer short ahead of the slot decision at ff_hot (1.2 ns against
0.39 ns, tried in the offset deck on two samples of the one-36-um C_cal
draw) left them at 3.75 and 2.75 mV, so the short's settling is not the
cause. The cause is not isolated, and both rows stay open.

Comparator too slow for its drawn loads
---------------------------------------

With the schematic's wire loads replaced by the cluster drawing's extracted
ones (35 fF on each preamplifier output, 15 fF on each StrongARM node, 44 fF
on lreset, 48 fF on outp and outn), the schematic reproduced the extracted
comparator to within 0.1 ns (1 mV decided in 2.85 ns at ss_cold against 2.75
ns extracted, ``make block BENCH=comparator_speed``). Three things went wrong
at once. The preamplifier time constant rose from 0.19 to 0.61 ns, so the
replica fired before 90 % at tt. The 0.84 um resets left about 1 V on the
StrongARM nodes after a 0.5 ns reset at ss_cold, so the next decision kept
the last one and no conversion ended. The 0.6 um first buffer stage lifted
the 8 um second stage so slowly that the outputs needed 1.03 ns to reset.
We doubled the preamplifier current and cut its loads to 8 kohm (0.37 ns),
widened the resets, fire gate, latchb inverter and buffers, and retuned the
replica. The schematic now carries the third drawing's extracted loads, net
by net.

MSB decided during the DAC's move onto the references
------------------------------------------------------

With the slower preamplifier the trip deck read 2.75 mV at ss_cold on the
schematic, against 0.25 mV with the wire loads of the preamplifier outputs
taken out. The top plates reached their final value 1.1 ns after trk fell,
because of the cdac's break-before-make, while the MSB latch rose 0.95 ns
after it. The preamplifier saw a 130 mV swing after the equalizer had opened
and had not recovered when the latch fired. The MSB wait in sar_logic now
charges 9 um2 instead of 1.4 um2 (0.5 ns longer at ss_cold), and the trip
deck takes the measured wait of each corner. The trip point is 0.25 mV at all
four corners on the schematic.

Short started too late for the slot decision
--------------------------------------------

With 48 fF of drawn wiring on cal, the NOR that drives it (two 1.26 um PMOS in
series) raised cal over 1 ns, so the slot latch rose only 0.04 ns after cal
crossed half supply (``make block BENCH=review_core_timing``). Its PMOS is now
5.04 um, and the slot latch follows cal by 0.59 ns at tt and 0.93 ns at
ss_cold.

Loop step too large with the drawn store nodes
----------------------------------------------

The drawn store nodes carry 12.5 to 13.2 fF of wiring beside the 9.2 fF C_s,
and the extracted slice stepped 0.84 mV at tt (loop). Without the C_s MIMs
the step fell to about 0.15 mV, too small even with an auxiliary pair three
times as wide, because its degeneration sets the V_cal gain. With C_cal of
three 26 um MIMs a side the extracted step read 0.56 mV at tt but 0.712 mV
at ff_hot (signoff run of commit 03bc076), so C_cal is now three 27 um MIMs
a side, and the vcmt replica in sar_logic grew with it to 1150 um. The loop
deck still referred its steps to the ADC input with the V_cal gain and
attenuation of the old comparator, which read 4 to 14 % high. With both
measured again (``make cal-sweep`` and ``benches/cdac_settle_drawn.sp``, the
extracted comparator as the cdac's load) the step is 0.639 mV at ff_hot
(``signoff sim``, loop, commit 02efef6).

Snake resistor length off after resizing
----------------------------------------

The kit's snake resistor extracted 16.77 um for the 17 um loads, because the
bend correction had been fitted at 30 um. It was fitted again at 17 um.

Rate at the slow corners with the extracted comparator
------------------------------------------------------

With the comparator sized for its drawn loads, the extracted slice still
misses the rate row at ss_cold (2.65 ns of margin against 5 ns, ``signoff sim
signoff/vicwakesar.toml convert --corner ss_cold`` on commit 03bc076). A bit
cycle takes about 4.1 ns there against 3.45 ns on the old schematic. Most of
the difference is the fire delay, since the replica reaches its threshold
0.55 ns after the preamplifier has reached 90 % at ss_cold but only 0.05 ns
after it at tt. Replacing the MIM of the replica with a fixed capacitance or
widening its detector changed that spread by less than 0.05 ns, so the
tracking error is not in the capacitor. The rest is the heavier StrongARM and
output nodes (about 0.3 ns a bit) and the longer MSB wait (0.5 ns a
conversion).

Cheaper solver settings moved figures
-------------------------------------

To bring a CI run within 180 CPU-minutes we tried cheaper settings on hand
runs of the signoff decks of commit bef78ae, and kept only those that gave
the same figures. The costs below are Newton iterations, because CPU time on
the shared machine moved by up to a third with its load.

The offset deck at ff_hot sample 4 (42.00, 3.25, 3.25 and 3.75 mV, 338954
iterations, 70 s) spends 77 % of its 70143 time points in the calibration
cycles, 337 a cycle, and 21 % on the ramps, 115 a decision. KLU took 409745
iterations and read 3.25 mV after the wake. trtol 2 in the calibration
cycles, with 1 kept on the ramps, took 288786 and also read 3.25 mV after
the wake, and trtol 7 there took 212919 but the loop no longer calibrated
(every decision of the cold ramp went to outn). Gear took 411464 and moved
three of the four figures, and interp saved nothing and left half-integer
ramp marks at the ramp ends, which the trip script refuses. chgtol 1e-13
made the ramp decisions chatter. Even a 1 us maximum step, which changes
only the clear and power-down phases where nothing switches, read 2.25,
2.75 and 2.75 mV for the cold, 16-cycle and wake figures of that sample.
The calibration decisions dither at balance, so any change to the numerics
ahead of a ramp can move a worst sample by a grid step or two, and the
offset deck keeps Sparse 1.3, trtol 1 and its 100 ns step throughout.

The whole-core decks sit at their 50 ps step: 91 % of convert's 13569 time
points at tt, in tracking and idle as much as in the conversions. ngspice
takes the maximum step from the ``.tran`` line for the whole run (a resume
reads it again from the same line), so it cannot grow in the idle stretches
alone. A 200 ps step with trtol 1 gave the conversions 60 % more points and
took 72823 iterations against 54325 (margins 0.1 ns longer), and trtol 1 in
the conversions alone still took 67590. Device bypass took 55137 and moved
margins by 20 to 40 ps. In the loop deck at ss_cold, going straight to the
transient operating point, past the gmin and source stepping that fail
there, read a step of 0.445 mV against 0.418 mV, so the transient operating
point depends on the attempts ahead of it. In standby a 100 ns maximum step
read 0.0431 uA against 0.0416 uA, since the largest 1 us window lies in the
last clock burst. In wakeup, trtol 2 in the conversions saved a third of
their time points but changed three codes on the ramp.

Offset figures move with a null change
--------------------------------------

To halve the offset deck's CPU we replaced three of its four 30-point trip
ramps by a four-step search and an eight-point ramp, which cut its Newton
iterations by 13.5 % at every corner. The figures of 30 samples (1 to 10 at
ss_cold and ff_hot, 1 to 5 at tt and ss_hot, extracted comparator, commit
3f6dd2c) were compared with the unchanged deck. tt kept every figure, but at
ss_cold and ff_hot the calibrated figures moved by up to two 0.5 mV steps in
most samples, and ss_cold samples 2 and 5 gave no value, because one of the
eight decisions near the trip point was still unresolved when it was read
(1.35 to 1.58 V apart at ss_cold) or the crossing fell outside the short
ramp.

A change that does nothing to the circuit showed why. With 1e15 ohm added
from outp to ground (1.8 fA) and nothing else changed, ff_hot samples 1 to
10 gave these calibrated figures (cold, 16 cycles after the wake, 32 after
it, mV):

.. list-table::
   :header-rows: 1

   * - Sample
     - Deck as built
     - With 1e15 ohm on outp
     - Largest move (steps)
   * - 2
     - -0.25, 0.75, -0.25
     - 0.75, 0.25, 0.75
     - 2
   * - 4
     - -0.75, -1.25, -1.25
     - -1.75, -1.75, -0.25
     - 2
   * - 6
     - 0.75, 0.25, 1.25
     - 0.25, 1.25, 0.75
     - 2
   * - 8
     - 2.75, 1.75, 1.75
     - 1.75, 2.25, 2.75
     - 2

Samples 1, 5 and 7 moved by one step and 3, 9 and 10 not at all, and
sample 6's uncalibrated figure moved by one 2.4 mV step. The runs repeat to
the iteration with the same deck and seed, so this is not noise of the
machine but the loop's dither: once it has converged, every slot decision is
made within a fraction of a step of balance, and the rounding of one time
step decides which way C_cal goes next. The calibrated figures therefore
carry about +-1 mV of numerical spread at ff_hot and ss_cold, whatever the
deck does, and no change can meet a rule of one step per sample. The worst
cold figure of the ten samples went from 2.75 to 1.75 mV and the worst
wake figure from 1.75 to 2.75 mV with the null change.

The same null change on all 80 samples, against the CI run of commit
8486a52 (the deck and netlist as built), moved the calibrated figures of
these many samples at each corner, by at most the largest move shown.
Worst and rms are over the 20 samples, deck as built / with the null change:

.. list-table::
   :header-rows: 1

   * - Corner
     - Cold, worst (mV)
     - Wake, worst (mV)
     - Samples moved (cold, 16, wake)
     - Largest move (mV)
     - rms of the three figures (mV)
   * - tt
     - 1.25 / 1.25
     - 1.25 / 1.25
     - 1, 1, 2
     - 1.0
     - 0.58 / 0.56, 0.73 / 0.68, 0.64 / 0.64
   * - ss_cold
     - 1.25 / 1.00
     - 1.75 / 1.75
     - 9, 13, 13
     - 1.5
     - 0.66 / 0.51, 0.80 / 0.60, 0.77 / 0.78
   * - ss_hot
     - 1.25 / 1.25
     - 1.25 / 1.25
     - 3, 5, 2
     - 0.5
     - 0.49 / 0.51, 0.56 / 0.49, 0.43 / 0.49
   * - ff_hot
     - 2.75 / 1.75
     - 2.25 / 2.75
     - 10, 8, 12
     - 1.0
     - 1.17 / 1.09, 1.11 / 1.11, 1.15 / 1.25

Other candidates measured on the same samples, none kept: trtol 2 outside
the ramps (by stop and resume) with the search took 29 % fewer iterations
but moved tt sample 1 by two steps, where every neutral change kept tt
whole; linear sums in place of the behavioural bench sums saved no CPU and
moved figures within the same spread. The deck is unchanged, at 102k to 114k
time points, 345k to 400k iterations and 106 to 130 s of CPU a sample on
the loaded machine. 78 % of its points lie in the 160 calibration cycles
(about 410 a cycle), so cheaper ramps alone could save at most about 21 %.
Any real saving must change the numerics of the calibration cycles, and
judging it needs a statistical comparison (the worst and the spread of
each corner's 20 samples against several null changes of the deck as
built), not a sample-by-sample one.

d_cosim in convert at ff_hot and 30 MS/s
----------------------------------------

The sequencer's transistors bear only on the power row, so convert was run
with the sequencer in d_cosim (20 fF on clkg and 5 fF on caldone, as in the
wakeup record) wherever power is not judged. At ss_cold and ss_hot every
code and every edge count matched the kit cells, margins moved by at most
18 ps (2.699 and 3.769 ns), and the runs took 176 and 170 s of CPU against
453 and 460 s. At ff_hot two codes 1/32 LSB above a transition moved by
1 LSB (-99.6 mV from 24 to 23, 50.4 mV from 36 to 35), and at tt and 30 MS/s
one (-187.1 mV from 16 to 17). Loads of 18 fF on clkg and 15 fF on caldone,
closer to the kit cells' pins, still moved the 30 MS/s code, so the cause
is not the wrapper's load and was not isolated. convert therefore runs the
sequencer in d_cosim at ss_cold and ss_hot only.

Two traps came with it. A deck that holds ``.if`` keeps every model of the
kit, and the kit's wiring-capacitor and RDL models refer to 89 parameters
that none of our corner files define, so ngspice stopped with "Undefined
parameter" at every corner. The deck sets those names to 0, since no device
of the slice uses them. And d_cosim's A devices make ngspice lower trtol
from 7 to 1, which gave 21717 time points against 13851 and moved every
margin by 70 to 101 ps. ``set xtrtol=7`` keeps the kit run's numerics.

Device bypass and KLU in convert and loop
-----------------------------------------

``.option bypass=1`` in convert at tt moved one code (12.9 mV from 32 to
33), added two eoc glitches, moved margins by -83 to +49 ps and power from
0.6570 to 0.6634 mW, for no CPU saved (load time fell 14 % and factor time
rose 14 %). In the loop deck it lowered the mean step by 3.4 %. KLU with
d_cosim at ss kept every code within 1 ps of margin, but saved only about
one CPU-minute a CI run, so it was not taken. The loop deck now ends 2 ns
after the seventh rising edge, which reads the sixth step, instead of
simulating an eighth period that nothing read: the same record to 312 ns at
every corner and 14 % fewer iterations.

Wakeup deck at trtol 2
----------------------

The d_cosim devices make ngspice run the whole wakeup record at trtol 1,
and 80 % of its CPU lies in the conversions (about 1290 time points and
5000 Newton iterations a period at tt, against 190 and 720 in tracking and
74 and 222 in the idle rest). trtol 2 through whole conversions (set with
``xtrtol`` by stop and resume at fixed times of each period) took 26 % fewer
iterations but changed 11 codes of the ramp, since the loop dithers at
balance and the ramp's 6.2 mV spacing holds long runs of conversions within
0.2 to 0.5 mV of a transition, where one trim step moves the code. The deck
now keeps trtol 1 through each conversion and uses 7 only from 37 ns into a
period to 11 ns into the next, after eoc (about 35.7 ns at tt) and ahead of
the sampling edge: every code of the 198 conversions, all 177 caldone
pulses and both ready counts are the same, for 4.3 % fewer time points.
trtol 2 in the bit cycles alone, with 1 kept at the sampling edge and the
slot, kept every code and C_cal within 2.3 uV over the first 1000 ns for
18 % fewer iterations, but no full record of it was finished. Each stop
costs a breakpoint, so such a table of phases moves the done edge by up to
8.6 ps.

Time-outs on a slower machine
-----------------------------

The CI run of commit 0ebf833 (a fresh clone with an empty HOME, 8 runs side
by side on 8 cores) took 94 minutes of wall time and more than 525
CPU-minutes, about twice the CPU of the CI run of 418f9de on the same
decks. Its overload run at ss_cold was still running at its 14-minute
time-out, which failed the sign-off. Alone on the same machine (``signoff
sim`` on commit 0ebf833, extracted comparator) that run took 6.6
CPU-minutes and gave the same figures as the CI run of 418f9de (0.178 mV
overload, 0.018 mV split), so the load of the other runs more than doubles
its CPU. The time-outs are now at least three times the largest CPU a run
in the loaded run of 0ebf833 (convert 14.5, wakeup 78.8, offset 4.8, trip
3.1, overload 13.3 outside ss_cold, loop 11.8 minutes) and in the CI run
of ffc02b8 on the same machine (convert 15.1, wakeup 83.5, offset 5.8,
overload 10.9 at ss_cold). Overload's is 45 minutes, because its CPU at
ss_cold in the first of those runs is known only to exceed 14 minutes.
In the CI run of f95710a on that machine one convert run took 18.9
CPU-minutes, more than a third of its 48-minute time-out, so convert's
time-out is now 60 minutes.

Slot latch fell before the decision at ss_rc_low
------------------------------------------------

A timer alone ended the slot latch: a res_high_po and MIM delay from fire
(30 um into 5 um a side), 1.89 ns of latch at ss_rc_low (ss, 1.62 V, 70 C,
low resistors and capacitors) against 3.26 ns at ss_cold. The comparator
fires after its own res_high_po and MIM replica, which the fast passives
shorten, but then regenerates at the speed of its slow transistors. In the
loop deck at ss_rc_low (extracted comparator, by hand on commit c01aaf3) it
decided 2.31 ns after the slot latch rose, 0.44 ns after the latch had
fallen, so C_s was charged only part way and share never followed a
resolved decision: 2 of 12 conversions stepped, by 0.08 mV. The slot latch
now falls once the decision has resolved (resolved_n on a fourth input of
the strobe gate, and cal_end on resolved or the timer), and the timer only
bounds a decision that never resolves. A longer RC alone (50 um) gave a
2.68 ns timer at ss_rc_low and 4.78 ns at ss_cold (sar_logic_tb by hand on
an uncommitted variant, schematic, stand-in comparator), and the 3.3 ns that
ss_rc_low needs would have left an unresolved slot at ss_cold ending about
0.5 ns before the next clock edge. The timer is now a 10 um RC stage, for
the part of the decision that follows the passives, and a 1.3 um
long-channel NMOS into a 5 um MIM, for the part that follows the
transistors: 3.70 ns at ss_rc_low, 4.47 ns at ss_cold, 4.79 ns at ss_hot,
2.56 ns at ff_hot_lv and 1.98 ns at ff_hot (``benches/sar_logic_tb.sp`` by
hand on the netlists of commit 13c81b6, schematic, stand-in comparator).
An NMOS stage of 1 um left only 0.09 ns between a resolved end and the
timer at ff_hot_lv, where the supply slows the StrongARM more than the
timer (loop deck and sar_logic_tb by hand on an uncommitted variant,
extracted comparator in the loop deck).

The resolved path first cost margin. With the flag at minimum size and the
latch gate's NMOS at 1.68, latch fell 0.64 ns after valid at ss_hot, and
convert's margin fell from 3.77 to 3.24 ns at ss_hot and from 2.70 to
2.59 ns at ss_cold. An OAI latch gate driven by resolved itself slowed
every bit cycle with its added drain capacitance (2.19 and 2.84 ns). These
figures come from ``signoff sim`` convert on uncommitted variants,
extracted comparator, against the CI run of commit 418f9de. The
flag's stack and output are now three times wider, so resolved_n falls
0.09 ns after valid at ss_hot, and the latch gate's NMOS is 3.36, so every
latch falls sooner after settle or strobe_n: convert's margin is 3.18 ns at
ss_cold and 3.89 ns at ss_hot (``signoff sim`` on the netlists of commit
13c81b6; 2.78 and 3.38 ns with the NMOS at 1.68, 3.06 and 3.77 ns at
2.52, both uncommitted variants). With the loop deck by hand on the
netlists of commit 13c81b6 and the extracted comparator, every
conversion steps C_cal toward balance at the four locked corners and at
ss_rc_low, ff_hot_lv, ss_cold_hv and ff_rc_high, and at each of these but
tt, whose run saved no slot timing, a resolved decision ends the slot latch
0.46 ns (ff_hot) to 1.77 ns (ss_hot) before the timer would.

Loop deck started with held high
--------------------------------

The loop deck runs without a reset, since one would clear C_cal, and held
is bistable without one. With a first cut of the slot logic above (loop
deck by hand on an uncommitted variant), the operating point at
ff_hot_lv came out with held high, so clr stayed high until the first eoc
and cleared nine tenths of the C_cal imbalance in conversion 1: 7 of 12
conversions stepped the right way. The deck now starts held low by .ic, as
``benches/sar_logic_tb.sp`` does, the state of a slice that has never seen
a reset in power-down.
