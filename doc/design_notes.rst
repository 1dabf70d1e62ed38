Design notes
============

Failures met while the first cut was designed, each with its cause and the
fix that was made. The figures come from schematic simulations made while
designing, at tt unless a corner is named: the two stages with ideal DAC
sinks, node impedance runs, operating-point dumps, per-device .noise listings
and the block decks of the DAC and comparator. Those decks are not kept in the
repository. The figures that stand for the design now are those of the
sign-off run in the README.

Stage 1 gain of 13 dB
---------------------
The first stage gave 13 dB against 18 dB. The fixed sinks were single L = 1 um
devices whose output resistance sat in parallel with R_L, and the input pair
drain was at 0.2 V. We cascoded the fixed sinks (a stacked bias diode sets the
cascode gate) and gave the pair drain room.

Tail current 465 uA instead of 300 uA
-------------------------------------
The bias diode had L = 1 um and the tails L = 2 um, so the mirror ratio was
off by half. Every device on a vbn line now has the diode's L.

CMFB output stuck at a rail
---------------------------
When the fixed sink took more than the branch left over, the controlled sink
could only turn off and the CMFB amplifier saturated. The fixed sinks were
resized so the controlled sink keeps 20% or more of the branch at tt.

Mirror pole at 157 MHz in stage 1
---------------------------------
A PMOS mirror of W = 160 um, L = 0.5 um put 1 pF on the diode node. The
mirror is now W = 168 um at L = 0.3 um.

Gain below budget from body effect
----------------------------------
With the input pair's bulk at vss, the source follows the gate by about 0.6
rather than 0.75, so the stage transconductance is lower than the budget's
formula. The load resistors were raised to recover the gain.

Chain bandwidth 38 MHz
----------------------
The first cut reached 34.7 dB and 38 MHz. Node impedance runs showed 480 fF on
each stage-1 output, 310 fF of it the VGA input pair (W = 160 um, L = 0.5 um),
and 215 fF of the VGA's own on its outputs, most of it the degenerated K = 2
PMOS mirror. We shortened the VGA pair to L = 0.3 um and dropped the VGA
mirror's source resistors, which halves its width for the same Vsg. Its noise
is divided by stage 1's gain, so the resistors were not needed there. The
chain now reaches about 55 MHz with the DAC and comparator in place.

Input pairs in triode at 1.08 V
-------------------------------
At ss_hot the stage-1 gain fell to 8 dB. The pair drain sits at VDD minus the
mirror's Vsg and source drop, and at 1.08 V with 0.12 V across the mirror
resistors this left the pair with 60 mV. We cut the mirror resistors to 43 mV
and widened the mirror to lower Vsg. The VGA had the same fault with less
margin, which the removed resistors cured.

Noise above 18 nV/rtHz at 85 C
------------------------------
Once the stage-1 mirror resistors were cut for headroom, the input noise at
ss and 85 C was 18.8 nV/rtHz. The per-device .noise listing showed the stage-1
mirrors, tails and fixed sinks each near a third of the total, and confirmed
that the rppd resistors make thermal noise. Stage 1 now runs at 350 uA a
branch with R_S lowered to keep gm R_S at 3, which raises its
transconductance by a fifth against every output-side source. Its bias diode,
tails and fixed sinks carry source resistors of about 60 mV. The figure is
now 17.0 nV/rtHz at ss_hot.

Gain spread over the corners
----------------------------
The chain gain spans 31.6 dB at ss_hot to 37.5 dB at ff_cold, against 35.6 dB
at tt and a limit of 34.5 to 37.5 dB. Each stage loses 1.5 to 2.5 dB at ss_hot.
Node impedance runs show the output resistance moving only 4% while the rppd
degeneration moves 11%, because the mirror r_o beside R_L does not follow
rppd, and the pairs run close to their saturation edge at 1.08 V, so gm and
body effect widen the denominator. One attempt lengthened both mirrors to
L = 0.6 um. It narrowed the spread only from 6.0 dB to 5.1 dB and took the
bandwidth to 33 MHz, so it was dropped. The gain at tt was trimmed down by
0.3 dB so that ff_cold stays inside the limit, and the ss corners remain on
the pending list.

VGA loop phase margin at ff_cold
--------------------------------
The VGA common-mode loop had 43 degrees at ff_cold and code 0, where the
controlled sinks carry the DAC's lost share and their gm is highest. A 1.1k
rppd in series with the compensation capacitor adds a zero below the
crossover, and both loops now keep more than 76 degrees at every corner.

VGA gm R_S below 3
------------------
After the pair was shortened for bandwidth, gm R_S at code 15 was 2.2. The
VGA branch current was raised from 180 uA to 240 uA, which gives 3.1.

Common-mode loops holding 44 mV off vcm
---------------------------------------
The CMFB amplifier's sense-side input device was in triode at ss_hot, because
its PMOS diode needed 0.69 V. Wider loads and a wider input pair brought the
loop back. Wide L = 1 um loads then put the amplifier's mirror pole near
20 MHz and the phase margin to 9 degrees, so the loads are now short
(L = 0.3 um) and the compensation capacitor larger.

Search logic stuck in reset
---------------------------
The d_cosim input bridge had equal low and high thresholds, and every input
read unknown, which the Verilator shim ignores. The thresholds are now 45% and
55% of vdd.

Comparator offset above 3 mV
----------------------------
The first comparator, with a switch tail and 2 um latch devices, showed an
offset sigma of 3.6 mV over 20 seeds at tt. Shifting each gate by 10 mV in
turn showed the latch NMOS moving the threshold by 0.46 mV per mV, as much as
the input pair. A weak tail (0.3/1.5 um) keeps the pair near weak inversion
during the integration, which cuts that share to 0.16, and wider latch and
precharge devices shrink the rest. Sigma is now 2.3 mV, and 1 mV of either
sign resolves within 6.5 ns at tt, ss_cold and ff_hot, and within 8.3 ns at
ss_hot with 0.6 V inputs. While the latch holds a decision its input pair is fully on and the
gate load reaches about 88 fF a side. This is only seen during the search,
because en is low afterwards and the idle load is 14 fF.

DAC unit current spread at code 0
---------------------------------
A plain 1/16 copy of the VGA tails in the DAC replica gave 70% sigma on the
unit current at code 0, where the replica's differential current is only
0.45 uA. The replica tails are long (L = 4 um), and an rppd shunt across the
replica sources stands in for the VGA tails' output conductance, which
carries about half of the VGA's transconductance at code 0. An amplifier holds
the replica's output drain at its diode drain, because 1 mV between them moves
the unit current by 0.2%.

DAC output capacitance at ff
----------------------------
At 1.32 V the DAC's steering switches run in triode, so the drains of the two
largest cells appear at the output, and the capacitance with every cell on one
side reaches 65 fF against a 50 fF target (22 to 28 fF at tt and ss). It
stays under 50 fF up to about code 47. Cascodes from a stacked diode also went
into triode at ff and were removed.
