Design review
=============

The plan was read and calculated against the specification before any design
work, by worked cases at the worst corner with the plan's own figures (rows R1
to R11, then S1 and S2). After the first whole chain landed, its netlists,
benches and logic were read and calculated against the specification in the
same way, and its corners were rerun with one setting moved at a time
(supply, process, resistor corner, temperature), which gave rows T1 to T9.
The design with the fixed-gain stage drawn, the model and the logic was read
again with its DRC logs and two small test layouts run through the kit's
deck (rows U1 to U9), and the plan for the work after the first build was
recalculated (rows V1 to V8). Each row names the test or run that covers it,
or says plainly that none is built yet.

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
     - Stage 1 at 350 uA a branch (gm 6.8 mS, R_S 415 ohm, gm R_S 2.8), the
       VGA at 250 uA (gm 4.8 mS, R_S 900 ohm at code 15, gm R_S 4.3).
     - gain_max row at every corner, with each stage's gain printed by the ac
       bench; the crossings run (doc/crossings.rst).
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
       keeps 20% or more at tt. The controlled sinks are now driven from the
       CMFB amplifier through a PMOS into their diode (T1).
     - ac and stability benches print v(cmctrl) of both loops at every
       corner; the thd bench prints the output common mode at 1.08 V.
   * - R4
     - A DAC with a fixed unit current trims at one gain code only, leaving
       over 100 mV at the output at code 0.
     - serious
     - The DAC unit current comes from a replica of the VGA transconductor at
       code 15, driven from a divider on vcm, and each cell's code-switched
       groups scale it with the gain code (T6).
     - Project rows trim_offset_code0 and trim_offset_code7 from the cal
       bench, over the 20 mismatch samples at ss_cold and ss_hot.
   * - R5
     - At code 0 a full-scale output drives the VGA tails into triode, and
       stage 1's outputs leave M3 too little headroom.
     - serious
     - Full scale is promised at codes 1 to 15 and reported at code 0.
     - The thd_code bench at codes 0 and 7 at ss_cold and 1.08 V in the
       crossings run (doc/crossings.rst).
   * - R6
     - One LSB plus the comparator's offset left a residual above 1 mV.
     - serious
     - Half-unit cell steered at done, unit cells of 10 um2 or more,
       comparator sigma of 3 mV or less.
     - offset_residual row (20 samples at ss_cold and ss_hot), and the
       project row dac_mid_step over the same seeds.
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
     - The thd bench over 20 mismatch samples at ss_cold in the crossings
       run (doc/crossings.rst), untrimmed. A run that trims each sample first
       is not built yet.
   * - R11
     - A planted fault on the 40-run residual row would cost 40 CPU-minutes.
     - minor
     - Circuit faults aim at the short benches.
     - The circuit fault vga_mirror_k1 aims at the ac bench, and
       dac_bit4_as_bit3 at the model bench (about 2 minutes a corner). The
       CI wall time is in the README.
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
   * - T1
     - The chain gain followed the supply at about 17 dB/V (32.87 to 37.01 dB
       from 1.08 to 1.32 V at tt), because the PMOS mirror outputs sat at
       vdd - 0.7 V and their V_SD and r_o moved with vdd.
     - serious
     - Each stage's output common mode follows vdd (stage 1 from a replica of
       its mirror diode, the VGA 0.52 V below vdd), the VGA mirror is
       cascoded, and its array and R_L were rescaled. The supply now moves the
       chain by -0.58 and +0.43 dB at tt (crossings run, stage 1 extracted).
     - gain_max and function at every corner; tt at 1.08 and 1.32 V in the
       crossings run.
   * - T2
     - Once the gain was restored the bandwidth had no margin (51 MHz at
       ss_hot), and extraction slows stage 1's output.
     - serious
     - A 52 um cap_cmim across stage 1's R_S puts a zero on the VGA's output
       pole, and the DAC's dump switches were narrowed. Peaking stays under
       0.1 dB.
     - bandwidth row at every corner with stage 1 extracted; the project row
       peaking; stage1_bw in the fixed_gain_stage configuration.
   * - T3
     - After one trim at code 15, the output offset at code 0 reached 56 mV,
       because the VGA's output-side offset does not scale with the gain.
     - serious
     - The VGA tails, fixed sinks and bias line are four times larger at the
       same W/L. Larger mirror areas were tried and cost the bandwidth, and
       the mirror remains the main source (design notes).
     - trim_offset_code0 and trim_offset_code7 over 20 samples at ss_cold and
       ss_hot.
   * - T4
     - The DAC's drain equaliser is a feedback amplifier with no stability
       bench.
     - serious
     - Loop gain by double injection at codes 0 and 15.
     - Project row dac_equaliser_phase_margin (dac_loop bench) at every
       corner.
   * - T5
     - The bias pins needed almost the whole supply (65 mV of room at
       ss_cold), and the benches hid it with ideal sources.
     - serious
     - Each pin is one diode (with 62 mV of degeneration in stage 1); the
       cascode gates come from their own branches. Every bench feeds the
       pins from a PMOS mirror on vdd.
     - Project rows bias_pin_room (ac bench) and dac_bias_headroom (dac
       bench) at every corner.
   * - T6
     - A gain-code change moved the DAC's line and threw the output off for
       hundreds of ns (-318 mV at tt).
     - serious
     - The replica is held at code 15 and the line stays still. Each cell's
       groups follow the gain code, and an off group sinks half from each
       output, so the DAC's common-mode current does not move either.
     - gain_step bench on trim code 47, project row gain_step_settling at
       every corner.
   * - T7
     - The cal bench released reset on the same edge as the clock, so the
       search time rested on that race.
     - minor
     - Reset is released 0.4 ns after a rising edge.
     - cal_time row.
   * - T8
     - The CMFB tails carried 22.8 and 16.0 uA against the 10 uA of their
       comments.
     - minor
     - Each CMFB amplifier now has its own diode, fed from a PMOS copy in its
       stage, and the comments give the current over the corners.
     - cmfb_fixed_phase_margin and cmfb_vga_phase_margin; the currents were
       read from operating points at the five corners.
   * - T9
     - During the search the comparator kicks the VGA output by about 70 mV
       at each decision, which the model and datasheet do not state.
     - minor
     - Bounded and stated. Driven through the VGA's load resistance and the
       ADC's 200 fF, the kick peaks at 74 to 204 mV on one input over the
       corners and has decayed to under 0.1 uV, input-referred, by the next
       decision. The datasheet
       states it. The model leaves the kick out of its outputs.
     - Project row comparator_kick_residue (at most 50 uV) from the model
       bench's comparator deck at every corner.
   * - U1
     - The 'tool:' row kit_drc_rules said that the kit's deck has no LU.b
       rule. The drc check's front pass executes LU.b. Its back pass executes
       M1.e but gives no item for two 0.5 um Metal1 lines 0.20 um apart over
       a 5 um run.
     - serious
     - The row names the M1.e case only, as seen with the drc check's own
       command line on a test layout. The README says why the own rule check
       runs: the specification asks for it, and it catches that case.
     - The rule check's unit test of the same two lines (reported as M1.e);
       make rules in CI; the pending row kit_drc_rules.
   * - U2
     - At both supply ends of the five corners the gain spans 34.01 dB
       (ff_hot at 1.08 V) to 37.40 dB (ss_cold at 1.32 V), and 33.92 dB at
       the crossing ff, 1.08 V, 85 C. Both stages move with the supply
       (stage 1 17.79 to 18.37 dB, the VGA 17.87 to 18.30 dB at tt from
       1.08 to 1.32 V).
     - serious
     - Not mended. Four attempts and their figures are in the design
       notes, section "Gain over the supply range". The last, a
       gm-tracking diode load in stage 1, was drawn and met the ten points
       (35.32 to 36.76 dB extracted) but failed THD after the trim on
       mismatch samples (-27.19 dBc), because stage 1's offset current
       steers the diode pair, so it did not go in.
     - Locked row gain_max_supply_ends (ac bench at 1.08 and 1.32 V at
       every corner), pending; make crossings.
   * - U3
     - THD was measured on untrimmed samples only (-31.8 dBc at ss_cold).
     - serious
     - After done the cal bench plays a 5 MHz tone sized from an ac analysis
       of the same sample for 400 mVppd, and prints THD from two whole
       periods with the thd bench's measurement.
     - Locked row thd_mismatch over the 40 runs of the residual rows. The
       untrimmed case stays in the crossings record.
   * - U4
     - CI took 52 to 69 minutes on 8 cores, about 440 CPU-minutes.
     - serious
     - Each bench's CPU time per run was measured (design notes, "CI
       time"). Transients got a largest step from the chain's time
       constant, only the nodes read are saved, windows were cut to what
       each figure needs, and the logic's settle wait went from 28 periods
       to 4 with rst_n released after the chain has started.
     - .ci/run prints its wall and CPU time, and the README records both.
   * - U5
     - The model's agreement is close to an identity, because its stage
       gains and pole are measured on the loaded blocks and multiplied.
     - minor
     - Not built yet. Rows on figures that no parameter is fitted to come
       with the drawn DAC and comparator.
     - None yet; listed as pending (model_prediction_rows).
   * - U6
     - Rows near their limit: the DAC equaliser's margin (45.8 deg), the
       VGA loop's (48.4 deg), trim_offset_code0 (39.3 of 40 mV),
       gain_step_settling (43.5 of 50 ns).
     - minor
     - The CMFB amplifier's compensation capacitor was split between the
       rails with a 2.2k zero resistor, which raised both loops by about
       10 degrees (VGA loop 58.6 deg, stage-1 loop 64.7 deg at ff_cold).
       With the amplifier drawn and extracted the loops keep 61.3 and 56.1
       degrees at ff_cold (stability bench). The DAC equaliser's OTA mirror
       went to 1 x 1 um, which gives 55.7 degrees at ss_cold, and
       gain_step_settling came to 35.0 ns at ff_hot (clean-clone CI run). trim_offset_code0 got
       no room: the attempts at the VGA mirror cost the bandwidth, and with
       the VGA drawn it misses (46.65 mV on its schematic, 49.50 mV
       extracted), so it is pending. With the VGA extracted in the chain its
       loop gave 50.81 degrees at ff_cold (design notes, "The VGA extracted
       in the chain").
     - cmfb_fixed_phase_margin, cmfb_vga_phase_margin,
       dac_equaliser_phase_margin, trim_offset_code0 and gain_step_settling
       rows.
   * - U7
     - The DAC's unit cells give about 2.5% sigma against the 1% budget.
     - minor
     - Comes with the DAC drawn.
     - Pending row dac_unit_matching.
   * - U8
     - The datasheet did not say how long after the supply rst_n may be
       released, and the chain needs over a microsecond to start.
     - minor
     - The datasheet and README state 1.55 us from a valid supply. The VGA's
       bias line sets it, with the output common mode at ss_hot the last to
       settle (1.52 us). Every co-simulated bench releases rst_n at that
       time.
     - cal bench at every corner and over the mismatch samples (cal_time
       and residual rows); the start-up bench, run outside CI.
   * - U9
     - Stage 1's layout is sparse (50,342 um2).
     - minor
     - The VGA (20,163 um2) and the CMFB amplifier (4,294 um2) are drawn
       with abutted rows and straps over them. Stage 1 is not drawn again
       yet.
     - README and datasheet areas of each drawn block.
   * - V1
     - The supply moves the gain at every corner, not only at ff_hot.
     - serious
     - All ten points are run in one row, and the design notes record each
       stage's gain against the supply.
     - gain_max_supply_ends, pending.
   * - V2
     - A bias that holds gm R_S costs current that the power row does not
       leave.
     - serious
     - No servoed bias was chosen. The drawn diode-load attempt in the
       design notes tracked gm with a load instead and drew 4.11 mW at
       ff_hot; it did not go in (THD over mismatch).
     - power row; start-up and loop margin of any such bias, once built.
   * - V3
     - A local feedback loop would hold the 4.06 pF capacitor across R_S
       inside it.
     - serious
     - Not chosen.
     - bandwidth and peaking rows.
   * - V4
     - The co-simulated runs alone took about 170 CPU-minutes.
     - serious
     - As U4. The THD tone is sized from an ac analysis of the same sample
       before the transient.
     - .ci/run prints its CPU time; cal_time row (650 ns).
   * - V5
     - The new rows and the drawn-block corners were not in the lock.
     - minor
     - gain_max_supply_ends, thd_mismatch and the drawn-block corners are
       copied from the lock.
     - signoff's lock check.
   * - V6
     - 1% DAC unit matching by area alone needs about 100 um2 a unit.
     - minor
     - Comes with the DAC drawn, from overdrive as well as area.
     - Pending row dac_unit_matching.
   * - V7
     - Extracted netlists draw fresh mismatch samples, and
       trim_offset_code0 sat at 39.31 of 40 mV.
     - minor
     - With the CMFB change the samples are drawn afresh and the worst is
       33.7 mV. Two more attempts at the VGA mirror before it was drawn
       (design notes, "Output offset at code 0 after one trim") took the
       bandwidth below its 58 MHz floor and did not go in. Since the VGA's
       drawn finger counts went into its schematic the row is missed, and
       it stands in the pending list.
     - trim_offset_code0 over the 20 samples at ss_cold and ss_hot.
   * - V8
     - The plan asked for 62 MHz on the schematic while the chain gave
       59.9 MHz with stage 1 extracted.
     - minor
     - Floors as simulated: at least 58 MHz with stage 1 extracted, at least
       55 MHz with every block drawn. With the VGA drawn, its own row
       vga_bw holds the VGA driven by the drawn stage 1 to 55 MHz (56.4 MHz
       at ff_hot), and the chain with the VGA extracted gave 56.74 MHz.
     - bandwidth row (stage 1 and the CMFB amplifiers extracted); vga_bw in
       the VGA's configuration.
