.. Written by scripts/datasheet.py. Do not edit.

Figures from the sign-off run of .ci/run in a clean clone, 2026-12-26 at 00:21 UTC on 8 cores (SIGNOFF PASS on fixed_gain_stage, vga_stage and cmfb_amp, SIGNOFF OPEN on tulvga with only the pending gain_max_supply_ends and trim_offset_code0 missed).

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
     - 36.21
     - 36.51
     - 34.78
     - 36.82
     - 35.16
     - 34.78
     - 36.21
     - 36.21
     - at least 34.5 and at most 37.5
     - extracted
   * - bandwidth
     - -3 dB bandwidth at maximum gain, fixed-gain stage extracted
     - MHz
     - 73.06
     - 86.91
     - 69.95
     - 74.28
     - 60.11
     - 60.11
     - 73.06
     - 86.91
     - at least 50
     - extracted
   * - bandwidth_stretch
     - -3 dB bandwidth at maximum gain, stretch
     - MHz
     - 73.06
     - 86.91
     - 69.95
     - 74.28
     - 60.11
     - 60.11
     - 73.06
     - 86.91
     - at least 100 (stretch)
     - extracted
   * - thd
     - THD at 400 mVppd output, 5 MHz, maximum gain, 1.08 V
     - dBc
     - -45.56
     - -48.96
     - -45.14
     - -45.51
     - -42.31
     - -42.31
     - -45.56
     - -48.96
     - at most -40
     - extracted
   * - noise
     - input-referred noise density at 10 MHz, maximum gain, 85 C
     - nV/rtHz
     - 15.15
     - 16.00
     - 16.00
     - 14.35
     - 14.35
     - 16.00
     - 15.15
     - 14.35
     - at most 18
     - extracted
   * - power
     - supply power at maximum gain
     - mW
     - 3.65
     - 3.02
     - 3.20
     - 4.16
     - 4.30
     - 4.30
     - 3.65
     - 3.02
     - at most 4.5
     - extracted
   * - dac_range
     - offset DAC range, input-referred at maximum gain, smaller of the two signs
     - mV
     - 14.98
     - 14.71
     - 15.91
     - 14.79
     - 16.92
     - 14.71
     - 14.98
     - 16.92
     - at least 10
     - extracted
   * - gain_max_supply_ends
     - gain at maximum code at both ends of the supply range, at each corner's process, passives and temperature
     - dB
     - 36.64
     - 37.37
     - 34.78
     - 36.82
     - 33.94
     - 33.94
     - 36.64
     - 36.64
     - at least 34.5 and at most 37.5
     - extracted
   * - thd_mismatch
     - THD at 400 mVppd output, 5 MHz, maximum gain, after the trim, over mismatch
     - dBc
     -  
     - -44.08
     - -42.76
     -  
     -  
     - -42.76
     -  
     - -44.08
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
     - 356.3
     - 359.1
     -  
     -  
     - 359.1
     -  
     - 356.3
     - at most 1000
     - extracted
   * - offset_residual_stretch
     - residual input-referred offset after trim, stretch
     - uV
     -  
     - 356.3
     - 359.1
     -  
     -  
     - 359.1
     -  
     - 356.3
     - at most 500 (stretch)
     - extracted
   * - cmfb_fixed_phase_margin
     - phase margin of the fixed-gain stage's common-mode loop
     - deg
     - 70.17
     - 75.37
     - 77.80
     - 61.26
     - 67.22
     - 61.26
     - 70.17
     - 77.80
     - at least 45
     - extracted
   * - cmfb_vga_phase_margin
     - phase margin of the VGA stage's common-mode loop
     - deg
     - 65.42
     - 70.40
     - 73.21
     - 56.12
     - 59.53
     - 56.12
     - 65.42
     - 73.21
     - at least 45
     - extracted
   * - model_gain
     - model against transistors, gain at maximum code
     - dB
     - 0.00081
     - 0.00059
     - 0.00089
     - 0.00075
     - 0.0012
     - 0.0012
     - 0.00081
     - 0.00059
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
     - 0.00049
     - 0.045
     - 0.00022
     - 0.00067
     - 0.0011
     - 0.045
     - 0.00049
     - 0.00022
     - at most 1
     - extracted
   * - trim_offset_code0 (project)
     - output offset at gain code 0 after one trim at code 15
     - mV
     -  
     - 46.65
     - 24.62
     -  
     -  
     - 46.65
     -  
     - 24.62
     - at most 40
     - extracted
   * - trim_offset_code7 (project)
     - output offset at gain code 7 after one trim at code 15
     - mV
     -  
     - 28.38
     - 15.84
     -  
     -  
     - 28.38
     -  
     - 15.84
     - at most 40
     - extracted
   * - trim_5mv_powerup (project)
     - residual offset of a 5 mV input offset trimmed straight after power-up
     - uV
     - 165.9
     - 108.8
     - 10.13
     - 91.50
     - 224.7
     - 224.7
     - 165.9
     - 10.13
     - at most 1000
     - extracted
   * - trim_5mv_regain (project)
     - residual offset of a 5 mV input offset trimmed straight after a gain change from 0 to 15
     - uV
     - 165.7
     - 108.7
     - 10.79
     - 91.41
     - 224.1
     - 224.1
     - 165.7
     - 10.79
     - at most 1000
     - extracted
   * - dac_equaliser_phase_margin (project)
     - phase margin of the DAC's drain equaliser, worse of gain codes 0 and 15
     - deg
     - 61.01
     - 55.70
     - 66.64
     - 56.98
     - 70.06
     - 55.70
     - 61.01
     - 70.06
     - at least 45
     - extracted
   * - gain_step_settling (project)
     - output within 10 mV of its final value after a gain step 15 to 0 or 0 to 15, trim code 47 nulled
     - ns
     - 33.87
     - 31.39
     - 31.93
     - 33.06
     - 35.04
     - 35.04
     - 33.87
     - 31.39
     - at most 50
     - extracted
   * - dac_mid_step (project)
     - output step from DAC code 31 to 32 at gain code 15, in the sense the search keeps
     - mV
     -  
     - 26.41
     - 24.07
     -  
     -  
     - 24.07
     -  
     - 26.41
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
     - 36.20
     - 36.51
     - 34.78
     - 36.82
     - 35.16
     - 34.78
     - 36.20
     - 36.20
     - at least 34.5 and at most 37.5
     - model
   * - model_gain_code7 (project)
     - model gain at code 7, 31.5 dB at tt
     - dB
     - 31.47
     - 31.97
     - 30.13
     - 32.00
     - 30.32
     - 30.13
     - 31.47
     - 31.47
     - at least 29 and at most 34
     - model
   * - model_gain_code0 (project)
     - model gain at code 0, 19.9 dB at tt
     - dB
     - 19.70
     - 21.66
     - 18.84
     - 19.77
     - 17.32
     - 17.32
     - 19.70
     - 19.77
     - at least 16.5 and at most 23
     - model
   * - model_bandwidth (project)
     - model bandwidth at code 15, one pole
     - MHz
     - 73.05
     - 86.91
     - 69.95
     - 74.26
     - 60.11
     - 60.11
     - 73.05
     - 86.91
     - at least 50
     - model
   * - model_dac_step (project)
     - model DAC step, input-referred at code 15, mean over the range
     - uV
     - 477.5
     - 470.7
     - 506.8
     - 471.2
     - 532.6
     - 532.6
     - 477.5
     - 477.5
     - at least 317 and at most 650
     - model
   * - model_dac_dnl (project)
     - model DAC, worst step against the mean step
     - LSB
     - 0.044
     - 0.076
     - 0.059
     - 0.032
     - 0.025
     - 0.076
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
     - 0.078
     - 0.091
     - 0.074
     - 0.064
     - at most 50
     - model
   * - stage1_bw (project)
     - stage 1 alone into the VGA input; its own poles must sit well above the chain's 55 MHz (every block drawn), so that the VGA's output pole and stage 1's degeneration zero set the chain's bandwidth
     - MHz
     - 315.6
     - 350.2
     - 282.1
     - 349.9
     - 289.3
     - 282.1
     - 315.6
     - 350.2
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
     - 31.47
     - 31.97
     - 30.13
     - 32.00
     - 30.32
   * - Gain at code 0 (dB)
     - 19.70
     - 21.66
     - 18.84
     - 19.77
     - 17.32
   * - Stage 1 gain (dB)
     - 18.13
     - 18.20
     - 17.35
     - 18.45
     - 17.45
   * - VGA gain at code 15 (dB)
     - 18.08
     - 18.30
     - 17.43
     - 18.37
     - 17.71
   * - Stage-1 output common mode (V)
     - 0.787
     - 0.609
     - 0.661
     - 0.925
     - 0.977
   * - Output common mode (V)
     - 0.676
     - 0.535
     - 0.534
     - 0.819
     - 0.825
   * - Decision noise, input-referred rms, 85 C, estimate from .noise (uV)
     - 110.1
     - 115.4
     - 115.4
     - 106.1
     - 106.1
   * - Comparator offset at its input, nominal (uV)
     - 4.76
     - 5.14
     - 4.91
     - 4.41
     - 4.45
   * - Comparator decision delay after the falling clock edge (ns)
     - 4.14
     - 5.96
     - 7.23
     - 2.75
     - 4.18
   * - Comparator kick, peak on one input (mV)
     - 134.9
     - 72.76
     - 73.93
     - 199.9
     - 202.1
   * - Gain-change time constant of the VGA alone (ns)
     - 3.71
     - 3.62
     - 4.18
     - 3.43
     - 4.27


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
     - 1517
     - 4191
     - 20
     - 1472
     - 4188
     - 20
   * - Residual after trim (uV)
     - 178.0
     - 356.3
     - 20
     - 175.7
     - 359.1
     - 20
