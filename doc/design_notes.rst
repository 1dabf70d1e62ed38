Design notes
============

Failures met while the first cut was designed, each with its cause and the
fix that was made. Figures are schematic simulations at tt unless a corner is
named.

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
mirror is now W = 140 um at L = 0.3 um.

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
resistors this left the pair with 60 mV. We cut the mirror resistors to 0.06 V
and widened the mirror to lower Vsg. The VGA had the same fault with less
margin, which the removed resistors cured.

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
