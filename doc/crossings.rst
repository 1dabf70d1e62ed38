Crossings
=========

The specification's ranges were crossed once, outside CI, with
``make crossings`` (scripts/crossings.sh on crossings/tulvga_crossings.toml,
which includes the chain's configuration and adds the crossing corners). It
was run on 2026-12-25 on the design of the sign-off run in the README, with
the fixed-gain stage extracted and the other blocks on their schematics. Each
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
     - Bandwidth (MHz)
     - THD at 1.08 V (dBc)
     - Power (mW)
     - DAC range (mV)
     - CMFB margins (deg)
     - Bias room (V)
     - Smallest mid-scale step (mV)
   * - ss, bcs, 1.08 V, 85 C
     - 34.51
     - 63.3
     - -43.7
     - 3.16
     - 16.4
     - 66.3, 60.5
     - 0.68
     - 21.2
   * - ff, wcs, 1.32 V, -20 C
     - 36.27
     - 72.4
     - -50.4
     - 4.20
     - 14.8
     - 61.3, 55.8
     - 0.95
     - 18.4
   * - ff, 1.08 V, 85 C
     - 33.92 (missed)
     - 60.9
     - -44.8
     - 3.41
     - 19.1
     - 70.2, 60.8
     - 0.75
     - 21.3
   * - sf, 1.2 V, 27 C
     - 36.19
     - 75.2
     - -46.1
     - 3.63
     - 15.0
     - 63.8, 57.9
     - 0.79
     - 21.4
   * - fs, 1.2 V, 27 C
     - 36.30
     - 68.3
     - -45.3
     - 3.66
     - 14.8
     - 62.7, 56.8
     - 0.83
     - 20.7

The gain misses its 34.5 dB floor at ff with 1.08 V and 85 C. Both the hot
temperature (1/gm and the mirrors' r_o) and the low supply (stage 1's pair
V_DS) lower it there, and ss with bcs resistors at 85 C only just meets the
floor. The case stands in signoff/pending and is not mended yet.

Supply at tt
------------

``signoff sim crossings/tulvga_crossings.toml ac stability thd --corner tt
--at vdd=1.08,1.32`` gives 35.66 and 36.67 dB (36.24 dB at 1.2 V in the
sign-off run), 73.0 and 71.2 MHz, and CMFB margins of at least 61.1 and 55.5
degrees. The first chain moved from 32.87 to 37.01 dB over the same range.

THD at codes 0 and 7
--------------------

``signoff sim crossings/tulvga_crossings.toml thd --corner ss_cold --at
gain_code=0,7`` gives -42.1 dBc at code 0 and -46.6 dBc at code 7, with the
output at 399 and 400 mVppd, so the full scale holds at code 0 too at ss_cold.

THD on mismatch samples
-----------------------

``signoff sim crossings/tulvga_crossings.toml thd --corner ss_cold --samples
20`` runs the thd bench on 20 mismatch samples at ss_cold and 1.08 V. The
bench holds the DAC at mid-scale, so each sample keeps its untrimmed output
offset (the output's extremes moved by up to 0.2 V), and the 400 mVppd swing
sits off centre. The THD spans -49.7 to -31.8 dBc, and 6 of the 20 samples
are above -40 dBc. A trimmed part, which is how the chip runs, was not
simulated on mismatch samples. That case, a thd bench that trims first, is
listed in signoff/pending.

The script exits non-zero, because the ff, 1.08 V, 85 C corner misses the
gain row.
