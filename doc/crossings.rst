Crossings
=========

The specification's ranges were crossed once, outside CI, with
``make crossings`` (scripts/crossings.sh on crossings/tulvga_crossings.toml,
which includes the chain's configuration and adds the crossing corners). It
was run on 2026-12-25 on the design of the sign-off run in the README (the
CMFB amplifier with its compensation split, the four-period settle wait),
with the fixed-gain stage extracted and the other blocks on their
schematics. Each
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
     - 34.51
     - 34.51 / 35.95
     - 63.3
     - -43.5
     - 3.16
     - 16.4
     - 73.8, 67.3
     - 0.68
     - 22.3
   * - ff, wcs, 1.32 V, -20 C
     - 36.27
     - 35.45 / 36.27
     - 72.4
     - -50.1
     - 4.20
     - 14.8
     - 73.1, 69.2
     - 0.95
     - 22.6
   * - ff, 1.08 V, 85 C
     - 33.92 (missed)
     - 33.92 (missed) / 35.10
     - 60.9
     - -44.7
     - 3.41
     - 19.1
     - 78.5, 69.7
     - 0.75
     - 23.7
   * - sf, 1.2 V, 27 C
     - 36.19
     - 35.63 / 36.61
     - 75.2
     - -46.0
     - 3.63
     - 15.0
     - 73.4, 68.0
     - 0.79
     - 24.1
   * - fs, 1.2 V, 27 C
     - 36.30
     - 35.60 / 36.73
     - 68.3
     - -45.2
     - 3.66
     - 14.8
     - 72.8, 66.6
     - 0.83
     - 23.7

The gain column is at each crossing's own supply, and the next column is
gain_max_supply_ends, which the crossings configuration runs at both supply
ends of each crossing's process, resistors and temperature. The CMFB
margins (stage-1 loop, VGA loop) come from the CMFB amplifier with its
compensation split between the rails. The gain misses its 34.5 dB floor at
ff with 1.08 V and 85 C. Both the hot temperature (1/gm and the mirrors'
r_o) and the low supply (stage 1's pair V_DS) lower it there, and ss with
bcs resistors at 85 C only just meets the floor. The case stands in
signoff/pending; the attempts at it are in the design notes, section "Gain
over the supply range".

Supply at tt
------------

``signoff sim crossings/tulvga_crossings.toml ac stability thd --corner tt
--at vdd=1.08,1.32`` gives 35.66 and 36.67 dB, 73.0 and 71.2 MHz, THD of
-45.4 and -46.4 dBc, and CMFB margins of at least 71.0 and 65.9 degrees.
The first chain moved from 32.87 to 37.01 dB over the same range.

THD at codes 0 and 7
--------------------

``signoff sim crossings/tulvga_crossings.toml thd --corner ss_cold --at
gain_code=0,7`` gives -42.3 dBc at code 0 and -46.5 dBc at code 7, with the
output at 399 and 400 mVppd, so the full scale holds at code 0 too at ss_cold.

THD on mismatch samples
-----------------------

``signoff sim crossings/tulvga_crossings.toml thd --corner ss_cold --samples
20`` runs the thd bench on 20 mismatch samples at ss_cold and 1.08 V. The
bench holds the DAC at mid-scale, so each sample keeps its untrimmed output
offset (the output's extremes moved by up to 0.19 V, sigma 97 mV), and the
400 mVppd swing sits off centre. The THD spans -49.1 to -33.5 dBc, and 7 of
the 20 samples are above -40 dBc. This is the untrimmed case, kept as it
came out. The chip runs trimmed, and THD after the trim over the mismatch
samples is the locked row thd_mismatch, measured by the cal bench in the
sign-off run.

The script exits non-zero, because the ff, 1.08 V, 85 C corner misses the
gain rows.
