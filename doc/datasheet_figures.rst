.. Written by scripts/datasheet.py. Do not edit.

Figures from the sign-off run of .ci/run in a clean clone, 2026-12-25 at 22:25 UTC on 8 cores (SIGNOFF PASS on fixed_gain_stage, SIGNOFF OPEN on tulvga with only the pending gain_max_supply_ends missed).

.. list-table::
   :header-rows: 1
   :widths: 10 22 5 5 5 5 5 5 5 5 5 9 9

   * - Row
     - Figure
     - Unit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
     - Worst
     - Typical
     - Best
     - Limit
     - Source
   * - function_tt
     - whole chain powers up, calibrates and amplifies (typical)
     -  
     - 1
     -  
     -  
     -  
     -  
     - 1
     - 1
     - 1
     - at least 1
     - extracted
   * - function
     - whole chain powers up, calibrates and amplifies
     -  
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - at least 1
     - extracted
   * - gain_max
     - gain at maximum code
     - dB
     - 36.24
     - 36.55
     - 34.83
     - 36.85
     - 35.22
     - 34.83
     - 36.24
     - 36.24
     - at least 34.5 and at most 37.5
     - extracted
   * - bandwidth
     - -3 dB bandwidth at maximum gain, fixed-gain stage extracted
     - MHz
     - 72.09
     - 85.23
     - 69.33
     - 73.18
     - 59.87
     - 59.87
     - 72.09
     - 85.23
     - at least 50
     - extracted
   * - bandwidth_stretch
     - -3 dB bandwidth at maximum gain, stretch
     - MHz
     - 72.09
     - 85.23
     - 69.33
     - 73.18
     - 59.87
     - 59.87
     - 72.09
     - 85.23
     - at least 100 (stretch)
     - extracted
   * - thd
     - THD at 400 mVppd output, 5 MHz, maximum gain, 1.08 V
     - dBc
     - -45.40
     - -49.25
     - -44.89
     - -45.31
     - -41.95
     - -41.95
     - -45.40
     - -49.25
     - at most -40
     - extracted
   * - noise
     - input-referred noise density at 10 MHz, maximum gain, 85 C
     - nV/rtHz
     - 15.16
     - 16.01
     - 16.01
     - 14.35
     - 14.35
     - 16.01
     - 15.16
     - 14.35
     - at most 18
     - extracted
   * - power
     - supply power at maximum gain
     - mW
     - 3.65
     - 3.01
     - 3.19
     - 4.15
     - 4.30
     - 4.30
     - 3.65
     - 3.01
     - at most 4.5
     - extracted
   * - dac_range
     - offset DAC range, input-referred at maximum gain, smaller of the two signs
     - mV
     - 14.89
     - 14.61
     - 15.86
     - 14.68
     - 17.77
     - 14.61
     - 14.89
     - 17.77
     - at least 10
     - extracted
   * - gain_max_supply_ends
     - gain at maximum code at both ends of the supply range, at each corner's process, passives and temperature
     - dB
     - 36.67
     - 37.40
     - 34.83
     - 36.85
     - 34.01
     - 34.01
     - 36.67
     - 36.67
     - at least 34.5 and at most 37.5
     - extracted
   * - thd_mismatch
     - THD at 400 mVppd output, 5 MHz, maximum gain, after the trim, over mismatch
     - dBc
     -  
     - -45.83
     - -43.99
     -  
     -  
     - -43.99
     -  
     - -45.83
     - at most -40
     - extracted
   * - cal_time
     - calibration search time after reset release
     - ns
     - 649.7
     - 649.7
     - 649.7
     - 649.7
     - 649.7
     - 649.7
     - 649.7
     - 649.7
     - at most 2000
     - extracted
   * - offset_residual
     - residual input-referred offset after trim, with the comparator's offset
     - uV
     -  
     - 331.1
     - 327.3
     -  
     -  
     - 331.1
     -  
     - 327.3
     - at most 1000
     - extracted
   * - offset_residual_stretch
     - residual input-referred offset after trim, stretch
     - uV
     -  
     - 331.1
     - 327.3
     -  
     -  
     - 331.1
     -  
     - 327.3
     - at most 500 (stretch)
     - extracted
   * - cmfb_fixed_phase_margin
     - phase margin of the fixed-gain stage's common-mode loop
     - deg
     - 73.12
     - 79.29
     - 80.11
     - 64.70
     - 69.30
     - 64.70
     - 73.12
     - 80.11
     - at least 45
     - extracted
   * - cmfb_vga_phase_margin
     - phase margin of the VGA stage's common-mode loop
     - deg
     - 67.33
     - 72.50
     - 74.60
     - 58.65
     - 61.51
     - 58.65
     - 67.33
     - 74.60
     - at least 45
     - extracted
   * - model_gain
     - model against transistors, gain at maximum code
     - dB
     - 0.00087
     - 0.00057
     - 0.00088
     - 0.00078
     - 0.0012
     - 0.0012
     - 0.00087
     - 0.00057
     - at most 0.5
     - model
   * - logic_bench
     - self-checking bench around the model, failed checks
     -  
     - 0
     -  
     -  
     -  
     -  
     - 0
     - 0
     - 0
     - at most 0
     - model
   * - logic_reset
     - outputs unknown after reset in Icarus
     -  
     - 0
     -  
     -  
     -  
     -  
     - 0
     - 0
     - 0
     - at most 0
     - model
   * - flow_violations
     - routing and antenna violations after the OpenROAD flow
     -  
     - 0
     -  
     -  
     -  
     -  
     - 0
     - 0
     - 0
     - at most 0
     - extracted (routed)
   * - flow_setup_slack
     - worst setup slack, slow and fast corners, 5% derate
     - ns
     - 19.17
     -  
     -  
     -  
     -  
     - 19.17
     - 19.17
     - 19.17
     - at least 0
     - extracted (routed)
   * - flow_hold_slack
     - worst hold slack, slow and fast corners, 5% derate
     - ns
     - 0.112
     -  
     -  
     -  
     -  
     - 0.112
     - 0.112
     - 0.112
     - at least 0
     - extracted (routed)
   * - bias_pin_room (project)
     - room the three bias pins leave a PMOS current source on the chip
     - V
     - 0.814
     - 0.632
     - 0.670
     - 0.961
     - 0.999
     - 0.632
     - 0.814
     - 0.999
     - at least 0.35
     - extracted
   * - peaking (project)
     - peaking of the chain response at maximum gain
     - dB
     - 0.00054
     - 0.027
     - 0.00026
     - 0.00071
     - 0.0012
     - 0.027
     - 0.00054
     - 0.00026
     - at most 1
     - extracted
   * - trim_offset_code0 (project)
     - output offset at gain code 0 after one trim at code 15
     - mV
     -  
     - 33.71
     - 30.89
     -  
     -  
     - 33.71
     -  
     - 30.89
     - at most 40
     - extracted
   * - trim_offset_code7 (project)
     - output offset at gain code 7 after one trim at code 15
     - mV
     -  
     - 20.21
     - 16.33
     -  
     -  
     - 20.21
     -  
     - 16.33
     - at most 40
     - extracted
   * - trim_5mv_powerup (project)
     - residual offset of a 5 mV input offset trimmed straight after power-up
     - uV
     - 135.0
     - 82.68
     - 24.79
     - 53.13
     - 83.78
     - 135.0
     - 135.0
     - 24.79
     - at most 1000
     - extracted
   * - trim_5mv_regain (project)
     - residual offset of a 5 mV input offset trimmed straight after a gain change from 0 to 15
     - uV
     - 134.5
     - 82.24
     - 25.28
     - 53.04
     - 84.35
     - 134.5
     - 134.5
     - 25.28
     - at most 1000
     - extracted
   * - dac_equaliser_phase_margin (project)
     - phase margin of the DAC's drain equaliser, worse of gain codes 0 and 15
     - deg
     - 51.46
     - 45.97
     - 58.40
     - 46.82
     - 69.05
     - 45.97
     - 51.46
     - 69.05
     - at least 45
     - extracted
   * - gain_step_settling (project)
     - output within 10 mV of its final value after a gain step 15 to 0 or 0 to 15, trim code 47 nulled
     - ns
     - 37.85
     - 34.39
     - 35.63
     - 36.28
     - 40.90
     - 40.90
     - 37.85
     - 34.39
     - at most 50
     - extracted
   * - dac_mid_step (project)
     - output step from DAC code 31 to 32 at gain code 15, in the sense the search keeps
     - mV
     -  
     - 24.24
     - 22.22
     -  
     -  
     - 22.22
     -  
     - 24.24
     - at least 0
     - extracted
   * - dac_bias_headroom (project)
     - room between vdd and the ib_dac pin for the bias mirror
     - V
     - 0.885
     - 0.712
     - 0.751
     - 1.02
     - 1.06
     - 0.712
     - 0.885
     - 1.06
     - at least 0.35
     - extracted
   * - model_gain_code15 (project)
     - model gain at code 15, at the 1 MHz tone
     - dB
     - 36.24
     - 36.55
     - 34.83
     - 36.85
     - 35.22
     - 34.83
     - 36.24
     - 36.24
     - at least 34.5 and at most 37.5
     - model
   * - model_gain_code7 (project)
     - model gain at code 7, 31.5 dB at tt
     - dB
     - 31.55
     - 32.07
     - 30.24
     - 32.08
     - 30.42
     - 30.24
     - 31.55
     - 31.55
     - at least 29 and at most 34
     - model
   * - model_gain_code0 (project)
     - model gain at code 0, 19.9 dB at tt
     - dB
     - 19.90
     - 21.88
     - 19.09
     - 19.94
     - 17.53
     - 17.53
     - 19.90
     - 19.90
     - at least 16.5 and at most 23
     - model
   * - model_bandwidth (project)
     - model bandwidth at code 15, one pole
     - MHz
     - 72.08
     - 85.24
     - 69.33
     - 73.16
     - 59.87
     - 59.87
     - 72.08
     - 85.24
     - at least 50
     - model
   * - model_dac_step (project)
     - model DAC step, input-referred at code 15, mean over the range
     - uV
     - 474.6
     - 468.3
     - 505.4
     - 467.7
     - 558.6
     - 558.6
     - 474.6
     - 474.6
     - at least 317 and at most 650
     - model
   * - model_dac_dnl (project)
     - model DAC, worst step against the mean step
     - LSB
     - 0.044
     - 0.077
     - 0.059
     - 0.032
     - 0.025
     - 0.077
     - 0.044
     - 0.025
     - at most 0.5
     - model
   * - comparator_kick_residue (project)
     - comparator kick left at the next decision, input-referred at code 15
     - uV
     - 0.074
     - 0.077
     - 0.091
     - 0.064
     - 0.077
     - 0.091
     - 0.074
     - 0.064
     - at most 50
     - model
   * - stage1_bw (project)
     - stage 1 alone into the VGA input; the chain needs 60 MHz, and a stage-1 pole at 2.5 times that costs the chain under 8% of its bandwidth
     - MHz
     - 317.0
     - 351.3
     - 283.4
     - 351.5
     - 291.2
     - 283.4
     - 317.0
     - 351.5
     - at least 150
     - extracted


.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 12 12

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - Gain at code 7 (dB)
     - 31.55
     - 32.07
     - 30.24
     - 32.08
     - 30.43
   * - Gain at code 0 (dB)
     - 19.90
     - 21.88
     - 19.09
     - 19.94
     - 17.53
   * - Stage 1 gain (dB)
     - 18.12
     - 18.20
     - 17.35
     - 18.45
     - 17.44
   * - VGA gain at code 15 (dB)
     - 18.11
     - 18.35
     - 17.49
     - 18.40
     - 17.77
   * - Stage-1 output common mode (V)
     - 0.787
     - 0.610
     - 0.662
     - 0.925
     - 0.977
   * - Output common mode (V)
     - 0.682
     - 0.541
     - 0.541
     - 0.824
     - 0.831
   * - Decision noise, input-referred rms, 85 C, estimate from .noise (uV)
     - 109.9
     - 115.1
     - 115.1
     - 106.0
     - 106.0
   * - Comparator offset at its input, nominal (uV)
     - 4.79
     - 5.13
     - 4.92
     - 4.41
     - 4.43
   * - Comparator decision delay after the falling clock edge (ns)
     - 4.13
     - 5.88
     - 7.14
     - 2.75
     - 4.17
   * - Comparator kick, peak on one input (mV)
     - 136.7
     - 74.46
     - 76.08
     - 201.6
     - 203.7
   * - Gain-change time constant of the VGA alone (ns)
     - 3.81
     - 3.73
     - 4.26
     - 3.55
     - 4.37


.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold rms
     - ss_cold largest
     - samples
     - ss_hot rms
     - ss_hot largest
     - samples
   * - Offset before trim (uV)
     - 1483
     - 2849
     - 20
     - 1406
     - 2927
     - 20
   * - Residual after trim (uV)
     - 170.8
     - 331.1
     - 20
     - 148.6
     - 327.3
     - 20
