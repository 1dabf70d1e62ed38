Crossings
=========

The specification's ranges were crossed once, outside CI, with
``make crossings`` (scripts/crossings.sh on crossings/tulvga_crossings.toml,
which includes the chain's configuration and adds the crossing corners). It
was run on 2026-12-26 on the design of the sign-off run in the README, with
the fixed-gain stage and the CMFB amplifiers extracted and the VGA, the DAC
and the comparator on their schematics. Each
line below names the ``signoff sim`` call that made it, and its logs are in
build/crossings/. Misses are kept as they came out.

Corners
-------

The five crossing corners ran the ac, stability, dac, power and thd benches
(``signoff sim crossings/tulvga_crossings.toml ac stability dac power thd
--corner C``). The thd bench runs at 1.08 V at each corner, and the dac bench
ran its 20 mismatch samples for the mid-scale step.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Gain at 1.08 / 1.32 V (dB)
     - Bandwidth (MHz)
     - THD at 1.08 V (dBc)
     - Power (mW)
     - DAC range (mV)
     - CMFB margins (deg)
     - Bias room (V)
     - Smallest mid-scale step (mV)
   * - ss, bcs, 1.08 V, 85 C
     - 34.49 (missed)
     - 34.49 (missed) / 35.94
     - 64.6
     - -43.8
     - 3.17
     - 16.5
     - 71.2, 64.9
     - 0.68
     - 24.3
   * - ff, wcs, 1.32 V, -20 C
     - 36.22
     - 35.39 / 36.22
     - 72.4
     - -50.5
     - 4.21
     - 14.9
     - 69.4, 68.7
     - 0.95
     - 24.2
   * - ff, 1.08 V, 85 C
     - 33.85 (missed)
     - 33.85 (missed) / 35.03
     - 60.5
     - -45.6
     - 3.42
     - 18.0
     - 75.7, 67.8
     - 0.75
     - 23.3
   * - sf, 1.2 V, 27 C
     - 36.15
     - 35.59 / 36.58
     - 76.5
     - -46.2
     - 3.64
     - 15.1
     - 70.4, 65.9
     - 0.79
     - 26.1
   * - fs, 1.2 V, 27 C
     - 36.27
     - 35.56 / 36.70
     - 68.8
     - -45.5
     - 3.67
     - 14.9
     - 69.8, 64.8
     - 0.83
     - 25.4

The gain column is at each crossing's own supply, and the next column is
gain_max_supply_ends, which the crossings configuration runs at both supply
ends of each crossing's process, resistors and temperature. The CMFB
margins are the stage-1 loop's and the VGA loop's. The gain misses its 34.5
dB floor at ff with 1.08 V and 85 C, and now also, by 0.01 dB, at ss with
bcs resistors, 1.08 V and 85 C. It also misses at tt with 1.08 V and 85 C,
a case that this run does not include. Both the hot temperature (1/gm and
the mirrors' r_o) and the low supply (stage 1's pair V_DS) lower it there.
The cases stand in signoff/pending, and the attempts at them are in the
design notes, section "Gain over the supply range".

The CMFB amplifier's own bench ran at the same crossings. cmfb_amp_ac gives
1.92 to 2.55 MHz against its 0.8 MHz row, with the amplifier extracted. The
VGA's own row, vga_bw, is the chain's bandwidth at code 15, which is the
bandwidth column above (with the VGA on its schematic here, because this
configuration includes the chain's).

Supply at tt
------------

``signoff sim crossings/tulvga_crossings.toml ac stability thd --corner tt
--at vdd=1.08,1.32`` gives 35.63 and 36.64 dB, 74.1 and 72.1 MHz, THD of
-45.6 and -46.5 dBc, and CMFB margins of at least 68.0 and 63.9 degrees.
The first chain moved from 32.87 to 37.01 dB over the same range.

THD at codes 0 and 7
--------------------

``signoff sim crossings/tulvga_crossings.toml thd --corner ss_cold --at
gain_code=0,7`` gives -50.1 dBc at code 0 and -46.1 dBc at code 7, with the
output at 399.9 mVppd at both, so the full scale holds at code 0 too at
ss_cold.

THD on mismatch samples
-----------------------

``signoff sim crossings/tulvga_crossings.toml thd --corner ss_cold --samples
20`` runs the thd bench on 20 mismatch samples at ss_cold and 1.08 V. The
bench holds the DAC at mid-scale, so each sample keeps its untrimmed output
offset (the output's extremes moved by up to 0.27 V, sigma 99 mV), and the
400 mVppd swing sits off centre. The THD spans -49.3 to -29.1 dBc, and 6 of
the 20 samples are above -40 dBc. This is the untrimmed case, kept as it
came out. The chip runs trimmed, and THD after the trim over the mismatch
samples is the locked row thd_mismatch, measured by the cal bench in the
sign-off run.

The script exits non-zero, because the ff, 1.08 V, 85 C and the ss, bcs,
1.08 V, 85 C corners miss the gain rows.
