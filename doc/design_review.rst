Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and saw only the requirements and the plan. They worked concrete cases by hand
and reported the faults below. A second reading of the plan and specification
added cases S1 and S2. Each row names the project's test or run that covers
it, or says plainly that none is built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At the planned currents gm R_S was near 1, so 1/gm was half of each
       stage's denominator and the gain moved over 3 dB with temperature.
     - serious
     - Both stages biased for gm R_S of 3 or more at tt: stage 1 at 350 uA a
       branch (gm 6.8 mS, R_S 445 ohm), the VGA at 235 uA (gm 4.1 mS, R_S
       756 ohm at code 15).
     - gain_max row at every corner, with each stage's gain printed by the ac
       bench. The crossings run is not built yet.
   * - R2
     - The gain formula left out the common-mode sense resistors, which cost
       0.8 dB a stage.
     - serious
     - Loads sized with R_L, R_sense and the mirror r_o in parallel.
     - gain_max row at tt.
   * - R3
     - The controlled sinks carried under 13% of the branch and could turn
       off at ff_cold, opening the common-mode loop.
     - serious
     - A cascoded fixed sink takes most of the branch and the controlled sink
       keeps 20% or more at tt.
     - ac and stability benches print v(cmctrl) of both loops at every
       corner; the thd bench prints the output common mode at 1.08 V.
   * - R4
     - A DAC with a fixed unit current trims at one gain code only, leaving
       over 100 mV at the output at code 0.
     - serious
     - The DAC unit current comes from a scaled replica of the VGA
       transconductor under the same gain code, driven from a divider on vcm.
     - Project rows trim_offset_code0 and trim_offset_code7 from the cal
       bench, over the 20 mismatch samples at ss_cold and ss_hot.
   * - R5
     - At code 0 a full-scale output drives the VGA tails into triode, and
       stage 1's outputs leave M3 too little headroom.
     - serious
     - Full scale is promised at codes 1 to 15 and reported at code 0.
     - The thd bench at codes 0 and 7 at ss_cold belongs to the crossings
       run, which is not built yet.
   * - R6
     - One LSB plus the comparator's offset left a residual above 1 mV.
     - serious
     - Half-unit cell steered at done, unit cells of 10 um2 or more,
       comparator sigma of 3 mV or less.
     - offset_residual row (20 samples at ss_cold and ss_hot). The dac bench
       does not yet print the mid-scale step over the seeds.
   * - R7
     - The noise budget left out the split tails.
     - minor
     - Tail term added, long-L tails in stage 1.
     - noise row at 85 C at every corner.
   * - R8
     - The listed poles gave 95 MHz, not 100 MHz.
     - minor
     - Poles restated.
     - bandwidth and bandwidth_stretch rows.
   * - R9
     - The DAC range was taken as the output step over the gain, far outside
       the linear range.
     - minor
     - The dac bench finds the input that nulls the output at codes 0 and 63.
     - Unit tests of the null search with known answers, in both orders;
       dac_range row.
   * - R10
     - A 4 sigma sample leaves 21 mV of headroom on the VGA mirror.
     - minor
     - The headroom rule includes that sample.
     - The thd bench on the worst mismatch sample at ss_cold belongs to the
       crossings run, which is not built yet.
   * - R11
     - A planted fault on the 40-run residual row would cost 40 CPU-minutes.
     - minor
     - Circuit faults aim at the short benches.
     - The planted faults are not built yet; the CI wall time is in the
       README.
   * - S1
     - The user owns the gain code. A trim made at code 0 leaves about
       1.8 mV input-referred at code 15.
     - serious
     - The search logic drives the VGA and DAC at code 15 until done, then
       passes the user's code.
     - The cal bench holds the user's code at 0 through the search.
   * - S2
     - The DAC reference line settles in about 0.25 us, so a search started
       at once after power-up or a gain change trims against a low unit
       current.
     - serious
     - The logic waits 28 clock periods after reset before the first trial,
       and the search still ends within 2 us of reset release.
     - Project rows trim_5mv_powerup and trim_5mv_regain from the cal_5mv
       bench, which trims a 5 mV input offset from power-up and again right
       after a gain change from 0 to 15.
