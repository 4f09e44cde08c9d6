Design review
=============

The plan was reviewed before any design work by reading it against the
specification and working each case by hand. Every finding below is fixed in
the plan the slice is built to. A second reading of the plan added cases
11 to 14. The first landing was then read as netlists and waveforms, which
added cases 15 to 21, and one more reading of the revised plan added 22 to
25. The last column names the bench or test that shows each case, or
says plainly that none does yet; open cases are also rows of
``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A two-flop pd synchronizer releases the count only at the second gated
       edge, so the first wake conversion is lost and ready comes after 33 or
       34 cycles (129 or 130 after reset).
     - blocks ready_wake and ready_reset
     - No synchronizer in the counting path. caldone is low at the first gated
       edge after a wake, so that edge cannot change the count, and the clock
       gate in sar_logic is a latch that changes only while clk is low.
     - ``make check-rtl`` releases pd at six points of the clock period and
       expects exactly 32; the wakeup bench counts 128 and 32 on transistors
       at one release phase.
   * - 2
     - An aux tail of 10 uA gives about 21 mV of correction range at
       ss_cold, and the step falls towards the edge of the range, so a 20 mV
       offset needs 135 conversions and 22 mV never converges.
     - blocks cold_offset and wake_offset
     - Aux tail at least 0.4 of the main tail, range at least 33 mV at
       ss_cold, step 0.4 to 0.7 mV near zero and at least 0.3 mV at 25 mV.
     - Block bench ``benches/comparator_cal.sp`` (DC sweep of the
       differential V_cal): range 60.5 mV and step 0.63 mV near zero at tt,
       range 48.3 mV at ss_cold (schematic, hand runs with the corner's
       models). It is not a sign-off bench yet.
   * - 3
     - C_s charged to opposite rails makes the aux gates settle at vdd/2,
       which leaves the PMOS aux tail with 50 to 90 mV at ss_cold.
     - blocks the offset rows at ss_cold
     - C_s is charged to vss or to vcalh, which is twice vcmt, so the aux
       common mode settles at vcmt. Reset clears C_cal to vcmt.
     - The offset bench at every corner. The forced 15 mV case at the
       equilibrium common mode is not run yet.
   * - 4
     - A 14 kohm preamp load with 40 to 60 fF gives a time constant of 0.56
       to 0.85 ns. After saturation the threshold moves by 6 to 17 mV within
       a bit cycle, so codes 47 and 16 shrink, and the last residue leaks into
       the calibration decision.
     - blocks codes and function, biases the residual offset
     - Preamp time constant at most 0.35 ns, outputs equalized in every latch
       reset, the short held five time constants before the calibration latch
       fires.
     - The convert bench includes inputs at plus and minus (400 mV less 1/16
       LSB) and (400 mV less 1.5 LSB) and conversions right after them. The
       offset bench alternates a 1 LSB residue of either sign ahead of each
       short. A hand run with a constant +1 LSB and a constant -1 LSB residue
       gave trip points 0.82 mV apart at tt, against 0.3 mV, so this case is
       still open.
   * - 5
     - Twice full scale for 100 conversions leaves the preamp saturated at the
       short, so the loop walks to the end of its range while ready is high.
     - ready high with untrusted codes
     - First fixed by taking no step on codes 0 and 63, which case 20
       replaced: every conversion steps, and the short is sized for a
       twice-full-scale residue.
     - ``overload`` deck at every corner (100 conversions at twice full
       scale, then the trip point).
   * - 6
     - Five 100 us power-downs with 10 conversions each at ff_hot add more
       droop than the wakes repay, so a later full wake raises ready with 5.4
       mV left.
     - ready high with untrusted codes
     - The sequencer keeps an owed count. Reset sets 128, a power-down
       raises it to at least 32 (case 25), and ready rises when nothing is
       owed.
     - ``make check-rtl`` (short wakes in a row). ``make review`` runs the
       five-wake and 1 ms cases at ff_hot by hand, see below.
   * - 7
     - Gating the clock alone leaves dynamic and C2MOS nodes floating. At 70 C
       they drift past a threshold within 15 to 20 us and draw crossbar
       current.
     - blocks standby in silicon while a short bench passes
     - pd forces every dynamic and C2MOS node to a static level and drives
       the C_cal switches from static logic.
     - The standby bench runs 155 us in power-down at 70 C and reports the
       largest 1 us average, and row standby_nodes counts the sar_logic gate
       nodes between 0.3 and 1.5 V at its end (none).
   * - 8
     - Reading the offset with a slow ramp while the loop runs measures a
       later state, and freezing the loop for 25 us adds 1.25 mV of droop.
     - false pass of the offset rows
     - The offset bench freezes the loop at conversion 16, 32 or 128 and
       finds the trip point with a fast ramp of at most 2 us.
     - ``tests/trip.test`` with known-answer records and garbled ones.
   * - 9
     - About 1,100 MOSFETs at 5 to 9 s a conversion put the long reset and
       wake record at 15 to 28 minutes.
     - CI misses 30 minutes
     - Measure CPU per conversion first and set every whole-slice budget from
       it. Each deck sets its maximum step.
     - The CPU of each bench is recorded in the README.
   * - 10
     - A noiseless run without mismatch never resolves the shorted decision,
       so counting only resolved steps would keep ready low in every nominal
       bench.
     - blocks ready_reset and ready_wake in simulation
     - caldone marks every calibration slot of an in-range conversion,
       resolved or not. Only the step needs a resolved decision.
     - The wakeup bench at tt without mismatch counts exactly 128 and 32.
   * - 11
     - An input resting at code 0 or 63 takes no step and gives no caldone,
       so C_cal droops unopposed while ready is high, and a wake or reset
       with such an input never raises ready.
     - ready never rises, or stays high with untrusted codes
     - Fixed with case 20: every conversion calibrates and raises caldone.
     - ``overload`` deck and sar_logic block bench (codes 0 and 63 share and
       raise caldone).
   * - 12
     - The offset bench makes its own latch, cal and share pulses, so a share
       pulse from sar_logic that is missing or too short at ss_cold passes
       every row while the slice keeps its uncalibrated offset.
     - ready high with the uncalibrated offset
     - Fixed with case 19: the ``loop`` deck runs the whole core, and the
       offset deck takes its pulse widths from the core at each corner.
     - ``loop`` deck at every corner; ``benches/review_core_timing.sp``.
   * - 13
     - If caldone fell at the rising clk edge that starts tracking, the
       sequencer's flops, clocked later through their tree, could see it low
       and lose counts.
     - ready late or never
     - caldone stays high through the next rising edge of clk and falls at
       the next sampling edge (the falling edge of clk).
     - sar_logic block bench (caldone timing). The hold constraint of the
       sequencer's flow is not written yet.
   * - 14
     - A wake flag that adds 32 at the first edge after pd falls can stay set
       when pd is released just before that edge, and add 32 twice.
     - ready after 64 cycles
     - The wake flag is held until the first edge with caldone high, where
       the 32 are added, the cycle is repaid and the flag clears. Ready stays
       low while the flag is set.
     - ``make check-rtl`` releases pd just before and just after the rising
       edge and expects 32.
   * - 15
     - The StrongARM's two outputs carried different loads (the NOR's outer
       input, six result-latch gates and a catch on one side, the NOR's
       stacked input and one inverter on the other). 3 fF more on one output
       moved the comparator's nominal trip point from 0.5 mV to 33 mV at tt.
     - blocks function at ff_hot, spends the loop's range
     - Two identical buffers inside the comparator are the only load of the
       StrongARM. sar_logic and the loop's store switches hang on the
       buffered outputs.
     - ``trip`` deck at every corner, row trip (at most 2 mV).
   * - 16
     - The latch fired one gate after the equalizer opened, about 0.2 ns at
       ff_hot, when the preamplifier had reached half its final output, so
       latch offset and load imbalance passed almost unattenuated.
     - blocks function at ff_hot, raises offset everywhere
     - The fire delay is a replica of the preamplifier's load (res_high_po
       into a capacitor) and lasts at least 2.3 of its time constants at
       every corner. The StrongARM reset completes before each evaluation.
     - ``benches/comparator_speed.sp`` at every corner (settled fraction at
       fire and decision time), ``trip`` and convert.
   * - 17
     - At the slow corners the conversion ended 2.8 to 3.0 ns before the next
       rising clk edge, 4.6 ns a bit against 2.8 ns at tt, and sar_logic had
       no wire load on any net.
     - blocks rate at ss_cold and ss_hot
     - An estimated wire load on every sar_logic net, a settle delay that
       replicates a DAC reference switch and its capacitor, and at least 6 ns
       of margin on the schematic at the slow corners.
     - convert at every corner, rows rate and function.
   * - 18
     - The offset deck's DAC stand-in gave an attenuation near 0.96 against
       the cdac's 0.747 and used ngspice switches where the cdac has
       transistors, so its offsets read about 1.25 times low.
     - false margin on wake_offset and cold_offset
     - A stand-in of kit devices with the cdac's capacitance and top-plate
       parasitics, offsets referred to the ADC input, pulses with the widths
       that sar_logic makes at the corner.
     - offset at every corner, 20 samples.
   * - 19
     - The offset deck made its own latch, cal and share pulses, so a share
       lost inside sar_logic would pass every offset row.
     - ready high with the uncalibrated offset
     - A deck of the whole core that starts C_cal 10 mV off either way and
       checks that every conversion steps it toward balance.
     - ``loop`` deck at every corner, rows loop_steps and loop_step.
   * - 20
     - Codes 0 and 63 took no calibration step and raised no caldone, so an
       echo channel held in overload never raised ready and its C_cal
       drooped unopposed.
     - ready never rises, or stays high with untrusted codes
     - Every conversion calibrates and raises caldone. The short is sized for
       the largest residue the DAC can leave.
     - ``overload`` deck at every corner, rows overload and residue_split;
       wakeup (128 and 32 counted).
   * - 21
     - A fresh-clone CI run took 100 minutes and 243 CPU-minutes on 8 cores,
       with the two long records started last, so a 2-core machine would
       miss 120 minutes.
     - blocks every later landing
     - The locked rows list wakeup and standby first. The standby record
       holds the clock low through most of power-down. Each bench's CPU is in
       the README.
     - The CI run recorded in the README.
   * - 22
     - A reset during power-down cleared C_cal with vcmt cut, which leaves
       both plates near 0 V, and the share restores the common mode only
       about 0.6 % a conversion.
     - blocks cold_offset on the usual power-up order
     - sar_logic holds a reset seen while pd is high and applies it to C_cal
       at the first conversion after pd falls, once vcmt has settled.
     - offset cold start from both plates at 0 V with rst_n pulsed in
       power-down; sar_logic block bench; the V_cal sweep down to an aux
       common mode of 0 V.
   * - 23
     - The memory left by an unsettled short scales with the residue, so a
       33 LSB residue at twice full scale would leave about 5 mV.
     - overload fails late
     - The short brings a 310 mV top-plate residue under about 1.8 mV before
       the equalizer opens.
     - ``overload`` at every corner.
   * - 24
     - If caldone were high at the gated edge where rst_n rises, the count
       could take any value.
     - ready with an uncalibrated offset
     - sar_logic withholds caldone for every slot that overlaps reset or
       power-down.
     - sar_logic block bench. The sequencer's own bench with rst_n released
       in every phase is not built yet.
   * - 25
     - Adding 32 at each power-down made ready after a wake depend on what
       was owed before (60 cycles after a power-down 100 cycles into the
       reset count).
     - ready later than the specified count
     - A power-down makes the owed count the larger of itself and 32.
     - ``make check-rtl``: a power-down 100 and 40 cycles into the reset
       count (32 and 88 expected), two and three short wakes in a row (32).

Found in the drawings
---------------------

The first two drawings showed that the schematic's estimated wire loads were
far too small for the comparator's fast nets: the cluster drawing carried
35 fF on each preamplifier output, 13.8 fF on each StrongARM output, 44 fF on
outp and outn, and 39, 31, 6.7 and 6.3 fF on lreset, latchb, latchd and
settled_n, which had no estimate at all. With either drawing extracted no
conversion ended at ss_cold or ss_hot. Severity high, because it kept the
extracted comparator out of the slice.

The comparator was then sized for those loads (commit 95de62c, see
``doc/failures.rst``): twice the preamplifier current into 8 kohm loads for a
time constant near 0.37 ns, resets of 2 um, a fire gate of 8 um, a latchb
inverter of 4 um, buffers of 1.5/2.5 and 8/2 um, and a replica retuned so
that the latch fires after 90 % at every corner. The schematic now carries
the third drawing's extracted loads on every net above 5 fF, and the slice
simulates the extracted comparator (``signoff/vicwakesar.toml``). Two faults
followed from the slower preamplifier and were fixed in sar_logic: the MSB
latched while the DAC was still moving onto the references (trip 2.75 mV at
ss_cold), and cal rose too slowly to start the short ahead of the slot
latch.

Still open: with the extracted comparator the slice leaves 2.65 ns of margin
at ss_cold and 3.75 ns at ss_hot (convert), against 5 ns. The replica fires
0.05 ns after the preamplifier reaches 90 % at tt but 0.54 ns after it at
ss_cold, and that spread costs about 3 ns a conversion at the slow corners.
The extracted trip point is 3.75 mV at ff_hot, where the preamplifier gain
is lowest (1.85 extracted), against 0.25 mV on the schematic, so a wiring
asymmetry of the drawing sets it. Both stay in ``signoff/pending``.

Cases run outside CI
--------------------

These cases are make targets, run by hand once and not part of CI. The
review decks were run again on 2026-12-21 with ``make review`` on commit
de5fc8d, where they simulate the extracted comparator (capacitance only) with
the slot pulses that the offset deck takes from the whole core at the
corner. The pd phases were run again the same day with ``make
review-pd-phases`` on commit 01bf06b, on the whole slice with the extracted
comparator. The V_cal sweep is schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Case
     - Target
     - Result
   * - Five 100 us power-downs of 10 conversions each, then a wake of 32,
       at ff_hot
     - ``make review``
     - Nominal (no mismatch), extracted comparator: 0.75 mV after the first
       128 conversions, 0.75 mV after the five short wakes and -0.25 mV
       after the full wake. No mismatch sample was run. The first-cut cells
       gave 1.10, 0.66 and 0.66 mV, and 4.19, 5.07 and 5.07 mV for mismatch
       sample 18.
   * - A 1 ms power-down, then 32 conversions, at ff_hot
     - ``make review``
     - Nominal, extracted comparator: 0.75 mV after 128, 0.25 mV 2 us after
       the wake and -0.25 mV after 32. Both decks together took 4.1
       CPU-minutes.
   * - V_cal sweep, correction range and local step at every corner, down to
       an aux common mode of 0 V
     - ``make cal-sweep``
     - Rerun on commit 4234b99 (comparator sized for its drawn loads, C_cal
       of three 27 um MIMs a side), with the slot and share of the bench
       lengthened to sar_logic's at ss_cold, where the 1.1 ns of the old
       bench left the store lifted only to caln. Range 52.5 mV at ss_cold and
       66.3 to 96.4 mV elsewhere, reach at the end of the sweep 38.8 to
       42.3 mV (28.1 mV at ff_hot with the aux common mode at 0 V). Step near
       zero 0.26 to 0.33 mV at the comparator input. At 25 mV the step away
       from zero is 0.13 to 0.20 mV, below the plan's 0.3 mV, while the step
       toward zero is 0.35 to 0.45 mV. At ss_cold and ss_hot the lift reaches
       0.68 V of vcalh's 0.79 V within the slot.
   * - pd released in each phase of the clock on transistors
     - ``make review-pd-phases``
     - The whole slice (extracted comparator, sequencer in d_cosim) releases
       pd 0.1 ns before and after the rising edge, mid-high, 0.1 ns before
       and after the falling edge, and mid-low. Two decks of
       ``benches/review_pd_phases.sp`` each count 100 cycles from reset and
       then wake three times from a 1 us power-down with the input held at
       the middle of a code. At tt every phase gave caldone at 0.000 V at the
       first gated edge, no gated clock pulse shorter than 12.49 ns of the
       normal 12.51 ns, ready after exactly 32 caldone pulses, and the right
       code in all 34 conversions after the wake. The run took 150
       CPU-minutes. It was not run at ss_hot or ff_hot.

Crossed corners
---------------

Each block's shortest bench was run once at crossings of the locked ranges:
ss_cold_hv (ss, 1.98 V, -10 C, high passives), ff_hot_lv (ff, 1.62 V, 70 C,
low passives), ss_rc_low (ss, 1.62 V, 70 C, low passives), ff_rc_high (ff,
1.98 V, 70 C, high passives) and, for the cdac, ff_cold (ff, 1.98 V, -10 C).
They are defined in ``scripts/block.tcl`` and run with ``make block``. The
figures of the block benches are schematic, from hand runs on 2026-12-20:
the cdac's on commit 361404e, the comparator's on 8493d03 (before the
drawing resized it), and sar_logic's on 7f34718 and, for its calibration
window, e7219f6, unless a row names another run. The whole core's loop deck
was run by hand with each crossing's models in place of the locked corner's
in the deck that ``signoff sim`` writes.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Block and bench
     - Result
   * - cdac, ``cdac_settle``, ``cdac_leak``
     - Sampling time constant 0.13 to 0.19 ns (0.238 ns at ss_cold, budget
       0.25 ns), attenuation 0.687 to 0.798, DAC error at most 0.092 LSB
       (ss_cold_hv), bit settle 0.38 to 0.74 ns and MSB settle up to 1.19 ns
       (ss_rc_low). Power-down leakage at most 1.73 nA at 70 C. Nothing
       failed.
   * - comparator, ``comparator_speed``, ``comparator_cal``
     - Schematic of the buffered comparator before the drawing resized its
       latch and fire chain: preamplifier at least 99.6 %
       settled at fire, decision for 1 mV 1.18 to 1.67 ns, range at least
       53.1 mV, step near zero 0.57 to 0.67 mV. At an aux common mode of 0 V
       the fast corners keep only 0.62 (ff_rc_high) to 0.81 (ff_hot_lv) of
       the aux gain, which the held reset of case 22 avoids. Nothing failed.
   * - sar_logic, ``sar_logic_tb``
     - Every check passed. The calibration latch window, then set by a
       res_high_po and MIM timer alone, shrank to 1.51 ns at ff_hot_lv and
       1.59 ns at ss_rc_low, because the resistor corner is fast while the
       logic is slow. The row of the whole core below shows what followed.
   * - whole core, ``loop`` deck by hand (extracted comparator, schematic
       cdac and sar_logic), commit c01aaf3 on 2026-12-22
     - Failed at ss_rc_low: the decision came 2.31 ns after the slot latch
       rose, 0.44 ns after the 1.89 ns window had closed, and 2 of 12
       conversions stepped C_cal, by 0.08 mV. 12 of 12 at ff_hot_lv and at
       the locked corners.
   * - sar_logic with the slot latch ended on the resolved decision,
       ``sar_logic_tb``, netlists of commit 13c81b6 on 2026-12-22
     - Every check passes at the locked corners and at ss_rc_low, ff_hot_lv,
       ss_cold_hv and ff_rc_high. A decision that never resolves ends at the
       timer 2.79 ns after the slot latch rises at tt, 4.47 ns at ss_cold,
       4.79 ns at ss_hot, 1.98 ns at ff_hot, 3.70 ns at ss_rc_low, 2.56 ns at
       ff_hot_lv, 3.08 ns at ss_cold_hv and 2.68 ns at ff_rc_high, and the
       conversion then ends 18.5 to 26.8 ns before the next clock rise with
       the stand-in comparator.
   * - whole core, ``loop`` deck by hand, netlists of commit 13c81b6 on
       2026-12-22
     - 12 of 12 conversions step C_cal toward balance at the four locked
       corners and at ss_rc_low, ff_hot_lv, ss_cold_hv and ff_rc_high; the
       slot latch falls 1.0 ns before the timer at ss_rc_low, 0.52 ns at
       ff_hot_lv, 0.46 ns at ff_hot and up to 1.77 ns at ss_hot. The deck
       refers steps to the ADC input with the figures of the locked corner
       of the same supply, so only the count is a result at the crossings.
       ss_rc_low is kept as a row in ``signoff/crossed.toml``.
   * - sequencer
     - Not run at crossed corners: its only bench is the RTL check.
   * - C_cal of two 26 um MIMs a side, ``sar_logic_vcmt`` and
       ``comparator_cal``, rerun on commit eae1e4d
     - The vcmt replica fires after C_cal has reached 95 % of vcmt at every
       crossing: 960 against 879 ns (ss_cold_hv), 687 against 586 ns
       (ff_hot_lv), 648 against 565 ns (ss_rc_low) and 1107 against 961 ns
       (ff_rc_high). Step near zero 0.31 to 0.33 mV and 0.20 to 0.21 mV away
       from zero at 25 mV (comparator input). At an aux common mode of 0 V the
       gain keeps 0.62 of its value at ff_rc_high, with a reach of 29.2 mV.
       At ff_hot_lv the sweep's usable-range measurement found no point with
       a step of 0.3 mV away from zero and stopped, so its range and step were
       not printed (gain 0.0906 near zero, 0.81 of it at 0 V). Nothing else
       failed.
   * - Comparator sized for its drawn loads, with C_cal of three 26 um MIMs a
       side and the vcmt replica of 1080 um, ``comparator_speed``,
       ``comparator_cal`` and ``sar_logic_vcmt``, rerun on commit 03bc076
     - The latch fires 0.05 (ss_cold_hv) to 0.30 ns (ss_rc_low) after the
       preamplifier reaches 90 %, 1 mV is decided in 1.52 to 2.18 ns, the
       StrongARM keeps 11.6 to 13.8 mV after a 0.5 ns reset, and a 310 mV
       residue falls under 1.8 mV in 0.27 to 0.37 ns. The vcmt replica fires
       after C_cal has reached 95 %: 1441 against 1235 ns (ss_cold_hv), 1030
       against 892 ns (ff_hot_lv), 970 against 865 ns (ss_rc_low) and 1662
       against 1312 ns (ff_rc_high). Reach at the end of the sweep 34.4 to
       44.6 mV, step near zero 0.31 to 0.33 mV and 0.18 mV away from zero at
       25 mV (comparator input). At an aux common mode of 0 V the reach is
       24.2 mV at ff_rc_high. At ss_cold_hv the sweep again found no point
       with a step of 0.3 mV away from zero, so its range line was not
       printed. Nothing else failed. With C_cal of 27 um MIMs and the
       replica at 1150 um (commit 327109f) the replica fires at 1033 against
       918 ns (ss_rc_low) and 1770 against 1359 ns (ff_rc_high), and at
       1045 against 939 ns at ff_hot.
