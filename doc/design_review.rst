Design review
=============

The plan was reviewed before any design work by reading it against the
specification and working each case by hand. Every finding below is fixed in
the plan the slice is built to. A second reading of the plan added cases
11 to 14. The last column names the bench or test that shows each case, or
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
     - No step on conversions that give code 0 or 63, and the equalization of
       finding 4.
     - sar_logic block bench (no share on codes 0 and 63). The offset bench
       case at twice full scale is not run yet.
   * - 6
     - Five 100 us power-downs with 10 conversions each at ff_hot add more
       droop than the wakes repay, so a later full wake raises ready with 5.4
       mV left.
     - ready high with untrusted codes
     - The sequencer keeps an owed count. Reset sets 128, each power-down
       adds 32 capped at 128, and ready rises when nothing is owed.
     - ``make check-rtl`` (two wakes with 10 cycles between). The five-wake
       and 1 ms cases on the offset bench are not run yet.
   * - 7
     - Gating the clock alone leaves dynamic and C2MOS nodes floating. At 70 C
       they drift past a threshold within 15 to 20 us and draw crossbar
       current.
     - blocks standby in silicon while a short bench passes
     - pd forces every dynamic and C2MOS node to a static level and drives
       the C_cal switches from static logic.
     - The standby bench runs 155 us in power-down at 70 C and reports the
       largest 1 us average. The node-voltage check at its end is not built
       yet.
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
     - Open. Stepping and counting every conversion needs a short long enough
       that a twice-full-scale residue moves the trip point by less than 0.3
       mV, which has not been shown yet.
     - None yet. Listed in ``signoff/pending``.
   * - 12
     - The offset bench makes its own latch, cal and share pulses, so a share
       pulse from sar_logic that is missing or too short at ss_cold passes
       every row while the slice keeps its uncalibrated offset.
     - ready high with the uncalibrated offset
     - Open. The offset bench should take its control pulses from the
       transistor sar_logic at the same corner.
     - None yet. Listed in ``signoff/pending``.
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
