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

Gain following the supply
-------------------------
The first chain gave 32.87 / 35.55 / 37.01 dB at 1.08 / 1.2 / 1.32 V at tt,
while process, resistor corner and temperature each moved it by tenths of a
dB. Moving one setting at a time on scratch copies of the ac bench showed two
causes. The PMOS mirror outputs sat at vcm, so their V_SD, and with it their
r_o (about 9.5k beside a 9.3k R_L in stage 1), followed vdd one to one. And
stage 1's pair drain sits at vdd - V_SG(M2), while its source is fixed by the
0.7 V input, so the pair's V_DS went from 0.18 to 0.41 V and its r_o (2.3k
at 1.08 V) took a varying share of the signal current from the mirror diode.

Lowering both output common modes to fixed levels was not enough. At 0.55 V,
stage 1 still gave 17.28 / 17.77 / 18.09 dB over the supply. Letting each
reference follow vdd (an ideal vdd - 0.5 V in the scratch deck) made the VGA
flat (17.70 / 17.77 / 17.77 dB), because its input and output both moved with
the supply, and left stage 1 with 17.33 / 17.78 / 18.05 dB from its pair.

Each stage now makes its own reference. Stage 1 uses a 1/35 replica of its
mirror diode whose drain sits 120 mV above its gate, so its outputs follow
vdd and the diode's Vsg (0.61 V at ss_cold to 0.97 V at ff_hot). The VGA
outputs sit at a fixed drop of 10 uA through 48k below vdd.

Controlled sinks at a common mode that follows vdd
--------------------------------------------------
With the new references, the CMFB loops held the outputs 90 mV below their
reference at ff_cold (0.829 V against 0.920 V). The five-transistor
amplifier's output cannot go below its input common mode minus Vgs, while the
NMOS controlled sinks needed their gate lower still at ff. A PMOS controlled
source at each output fixed the range (first at 6/1 um, whose 0.69 V of Vsg
still put the amplifier in triode, then at 24/1 um), but it added its
current to the branch. Power reached 4.56 and 4.64 mW at ff_cold and ff_hot,
and the source was off at ss_hot and at code 0, where the DAC's common-mode
share falls. The amplifier now drives a degenerated PMOS into an NMOS diode,
and the controlled sinks mirror it 8 to 1. This keeps cmctrl near vdd - Vsg
and adds no current at the outputs.

The translator raised the loop gain, and the VGA loop had 31 degrees at tt
and 35 degrees at ff_cold. Source resistors on the translators (5k in both
stages) and half the amplifier's tail current (4/2 um, about 5 uA) brought
the worst margins to 55 degrees (stage 1) and 49 degrees (VGA), both at
ff_cold.

Gain spread over the corners, second round
------------------------------------------
With most of the supply dependence gone, the chain spanned 32.50 dB (ff_hot)
to 36.06 dB (ss_cold). Moved one at a time, 85 C cost 1.30 dB and MOS ff
1.24 dB. Operating points of the VGA at mos ss and mos ff showed its mirror
r_o falling from 9.9k to 7.1k beside a 10.4k R_L, which alone moves R_eff by
1.4 dB.

Longer VGA mirrors only raised the gain. At L = 0.45 and 0.6 um the span
stayed at 2.77 and 2.71 dB, and the bandwidth fell to 40 and 32 MHz. A
cascode on a moderate-inversion mirror left M3 at 0.19 V against a Vdsat of
0.17 V, and the gain moved -0.60 / +0.39 dB with the supply through the
mirror ratio. The VGA mirror now runs in weak inversion (320/640 um at
L = 0.3 um, Vdsat 0.13 V) under a 120 um cascode whose gate comes from a
replica 0.26 V below vdd. This took the mirror's r_o off R_L and left gm R_S
(1.7) as the VGA's main spread. The degeneration array was scaled by 1.2, the
pair widened to 120 um (gm 4.8 mS, gm R_S 4.3), and R_L set for the gain.

The VGA tails (L = 1 um) then ran at 207 uA at ss_cold and 303 uA at ff_hot
against 24 times a 10 uA diode, because their V_DS now follows stage 1's
output common mode (0.19 to 0.65 V). Power reached 4.58 mW at ff_hot. The
tails, their diode and every device on that line are now L = 2 um.

The figures, from scratch runs of the chain on the schematic at each
setting moved alone from tt: supply -0.46 / +0.36 dB (stage 1's pair),
temperature -0.95 / +0.52 dB, resistor corner -0.16 / +0.01 dB, MOS corner
+0.37 / -0.48 dB. The final design, with stage 1 extracted, gives 34.83 to
36.85 dB over the five corners (sign-off run in the README), and 35.66 and
36.67 dB at tt with 1.08 and 1.32 V (crossings run). At the crossing ff,
1.08 V, 85 C it gives 33.92 dB, under the floor, which is listed as pending.

Bandwidth with the gain restored
--------------------------------
With the VGA's R_eff now equal to its R_L, the VGA's output pole set the
chain at 43 to 47 MHz. Capacitive degeneration in stage 1 was sized on the
chain rather than on the stage. At 34, 40, 46 and 52 um squares, the worst
corner gave 63, 59, 67 and 81 MHz, with at most 0.16 dB of peaking at 52 um.
Its zero sits near the VGA's output pole, which does not depend on the gain
code, so the cancellation holds at every code. Both go as rppd times a
capacitance, so they track over the corners.

The new offset DAC then cut the chain to 62 MHz at tt. Its dump switches put
about 133 um of minimum-length switch on each output. They carry only a few
uA in triode, so they were narrowed by 8 (0.15 um at least). With stage 1
extracted, the chain now gives 60.3 MHz (ff_hot) to 85.2 MHz.

Output offset at code 0 after one trim
--------------------------------------
The VGA's output-side offset (mirror, tails and sinks) does not scale with
the gain code, while the DAC's correction does. From the kit's mismatch
coefficients (PMOS 2.2 mV um, NMOS 3.9 mV um), the weak-inversion mirror
dominates, because its whole Vth mismatch shows in the current (gm/I about 25
per volt). Two attempts at a larger mirror failed on bandwidth. Four times
the area at the same W/L (640/1280 um at L = 0.6 um) took the chain to 38.5
to 53.8 MHz, and twice the width at L = 0.3 um to 45.4 MHz at ff_hot. The
mirror's gate capacitance sits on the pole that the stage-1 zero
compensates. Source degeneration would cost the same pole and the cascode's
headroom at 1.08 V. With the mirror as it is, the code-0 offset over 20
samples reached 45.6 mV at tt, 38.9 mV at ss_hot and 39.2 mV at ss_cold (cal
bench, stage 1 on the schematic, before the dump switches were narrowed and
R_L raised by 3%).

A third attempt ranked the contributors. A 1 mV gate shift on each VGA device
in turn, at codes 15 and 0 on a scratch copy of the chain at tt, gives the
offset that one trim at code 15 leaves at code 0. Weighted by each device's
sigma, the total was 16.9 mV: mirror diode 11.6, mirror output 8.3, tails
7.6, fixed sinks 3.5, controlled sinks 3.2 mV, and the input pair nothing,
because its offset scales with the gain. Lengthening the tails, the fixed
sinks and the controlled sinks to four times their area gave only 16.3 mV,
because the longer controlled sinks raised the output resistance and with it
the mirror's share. The tails, the fixed sinks and the rest of the bias line
alone at L = 4 um (same W/L, so the same Vdsat) gave 15.4 mV, with gain,
bandwidth, power and every loop unchanged within 0.1 dB, 0.5 MHz, 0.04 mW
and 1 degree. That change is in the design. The mirror stays the dominant
source, and this row keeps little margin.

Before the VGA was drawn, two more attempts at the mirror were run with the
split CMFB compensation and stage 1 extracted (ac bench, schematic VGA).
L = 0.5 um at about the same W/L (512 and 1024 um) gave 49.0 MHz at ff_hot,
and 40 mV of rppd source degeneration under both mirror devices (4 x 2 um
and 8 x 2 um) gave 56.5 MHz at ff_hot with 1.32 V and 37.82 dB at ss_cold
with 1.32 V. Degeneration cuts the mirror's gm as much as its mismatch
current, so the pole falls by the same factor. Neither went in, and the cal
bench was not run on them. At a fixed current the mismatch current over the
pole frequency goes as the Vth sigma times the gate capacitance, which grows
as the square root of the area, so a smaller mirror in strong inversion
would do better, but its V_SD does not fit under the cascode at 1.08 V. The
clean-clone CI run gives 33.71 mV (ss_cold sample 6) against the 40 mV row.

Bias pins
---------
The stage bias pins were two stacked diodes, 1.015 V at ss_cold against
1.08 V. Each pin is now one diode (stage 1's with its 62 mV resistor), and
the cascode gates of the fixed sinks come from their own 10 uA branches fed
by PMOS copies of the stage's replica. The pins leave a chip's PMOS source at
least 0.63 V (ss_cold), and every bench feeds them from a PMOS mirror on vdd.

CMFB tail current
-----------------
The CMFB tails carried 22.8 and 16.0 uA against 10 uA, because their L and
degeneration differed from the diodes they shared. Each amplifier now
mirrors its own diode, fed by a PMOS copy in its stage. The tails carry 4 to
7 uA over the corners, half the diode's current.

Offset DAC for gain steps
-------------------------
A gain step from 15 to 0 with the DAC at code 47 peaked at -320 mV and took
217 ns to settle within 10 mV, because the replica followed the gain code
and the line slewed the cell gates. The replica is now held at code 15 and
the line stays still. Each unit cell is a fixed group and four groups
weighted 6 : 2 : 4 : 8 : 16, switched in their drains by the gain code. A
first try turned off groups fully off. That moved the DAC's common-mode
current (the output common mode went to 0.95 and 0.23 V) and kicked the line
by 56 mV through the gate charge, and the steps took 111 and 133 ns. An off
group now sinks half its current from each output, so the common-mode
current and every drain voltage stay put. The steps now settle within 10 mV
in 9 to 12 ns (15 to 0) and 34 to 42 ns (0 to 15) over the corners. The
VGA's gain is nearly linear in the code since its redesign, and the groups
follow it within 4% (code 0: 0.162 against 0.167 of code 15).

The cells' fingers (0.15 by 3 um) run in weak inversion, and the spread of
the mid-scale step over 20 samples (sigma 5.7 mV of 28 mV at ss_cold) puts
the unit sigma near 2.5%, against the 1% of the residual budget. The
residual over the same samples stays under 320 uV.

The drain equaliser's loop gain is measured by double injection at a
zero-volt source in the line, which is a short in layout. Its worst margin
is 45.8 degrees at ss_cold, against the 45 degrees of its project row, so it
has little room left. Voltage injection
alone reads a flat 45 dB, because the amplifier drives a purely capacitive
line from a high output resistance.

Kit rule deck
-------------
The kit's KLayout deck runs LU.b in its front pass (the drc check's
front.log lists the rule as executed) and M1.e in its back pass. Run with
the same command line on a test layout of two 0.5 um Metal1 lines 0.20 um
apart over a 5 um run, the back pass gave no item, although a line wider
than 0.3 um needs 0.22 um beside it. An earlier version of this note said
that the deck had no LU.b rule, which was wrong. The project's own check
(make rules) reports the M1.e case, and CI runs it on the drawn stage.

Start-up time
-------------
Four times larger bias-line devices in the VGA put 40 pF of gate on its vbn
filter (53k), and the cal bench's offset before trim, read at 1000 ns, came
out at a seventh of its value. The output common mode at ss_cold was still
rising then (0.11 V at 1000 ns, 0.52 V at 1500 ns, from a scratch rerun of
one mismatch sample). The VGA's filter is now 5.3k, because the noise of its
bias diode is divided by stage 1's gain. Stage 1's own filter (53k with
12 pF) holds its outputs near 0.1 V until about 800 ns, so at ss_cold the
chain is settled about 1.5 us after the supply ramp starts. The search's
first trial comes 1.55 us after reset release, and the cal bench now reads
the offset before trim at 1750 ns.

Calibration logic flow
----------------------
The calibration logic (rtl/offset_search.sv) goes through the stock
OpenROAD flow scripts on ihp-sg13g2, from the SystemVerilog to a routed GDS.
``make flow`` runs flow/run.sh, which builds in build/flow (or in the folder
signoff gives the flow bench) and then times the routed block in an openroad
session of its own. That session loads the slow (1.08 V, 125 C) and fast
(1.32 V, -40 C) Liberty of the kit's standard cells together, the SPEF that
the flow extracts and the SDC with its 5% early and late derates, and takes
the worse of the two corners. The violation figure is the route DRC count
plus the nets that check_antennas finds on the final database.

The clock is clk at 20 MHz. Every port has a budget of 20% of the period
except dec, which arrives between 50% and 60% because the comparator decides
in the low phase. The budgets count from the mean clock arrival at the
registers, so the flow reads the SDC again once the tree is built and repairs
timing after that (POST_CTS_TCL). Note that gain_in reaches gain through a
multiplexer alone, so that path spends both port budgets.

The run on this machine gave:

==============================  ========================================
Figure                          Result
==============================  ========================================
cells after synthesis           86, of which 21 flip-flops
cells after routing             114 and 658 fill cells
cell area after routing         1916 um2, 19% of the core
core and die                    100.32 x 102.06 um in 140.64 x 147.42 um
setup slack, slow and fast      19.124 ns and 19.657 ns
hold slack, slow and fast       0.283 ns and 0.110 ns
route DRC and antenna faults    0 and 0
wall time of the flow           61 to 67 s on 3 threads
==============================  ========================================

The worst setup path runs from dec into the code register at the slow
corner. The worst hold check is the removal of rst_n at the synchroniser's
first stage at the fast corner, because rst_n's early budget is zero. Yosys
found no latch and no unread input. The kit's KLayout DRC and LVS were not
run on the flow's GDS.

We met three problems on the way. The first floorplan asked for a core from
(20, 20) to (120, 120) um. The flow snapped it to the site grid, to (20.16,
22.68) and (120.00, 117.18), which left 99.84 by 94.50 um, less than the
100 um the power ring needs. The core's corners now lie on the grid. In
OpenROAD 26Q2, report_worst_slack takes no corner, so the timing script reads
``report_checks -scenes`` in its slack-only form at each corner and keeps the
worst path group. The detailed router leaves its DRC report empty when the
route is clean, so the figure reader counts an empty report as zero and fails
on a missing one.

Chip-level model
----------------
model/tulvga_model.sv holds one gain and one pole per gain code, the DAC as
a differential current per bit through the VGA's load, and the comparator as
a sign test with an offset and a delay. The model bench (benches/model) takes
every number from block decks at the corner it runs: the fixed-gain stage
loaded by the VGA, the VGA at each of the 16 codes loaded by the DAC,
comparator and ADC, the VGA alone through a gain step, the DAC alone with its
outputs held at the VGA's output common mode, and the comparator alone
driven through the VGA's load resistance. The gain per code is the product of
the two stages' responses at 1 MHz, and the pole is the -3 dB point of that
product. The bench then runs the model in Icarus and the transistor chain at
code 15 at the same corner.

``signoff sim signoff/tulvga.toml model`` at each corner gave, model against
chain at code 15 (stage 1 extracted, the rest schematic):

=========  ===========  ===========  ==========  ========  ==========  ============
Corner     code 15 (dB) chain (dB)   code 0 (dB) BW (MHz)  step (uV)   DNL (LSB)
=========  ===========  ===========  ==========  ========  ==========  ============
tt         36.237       36.238       19.90       72.1      474.6       0.044
ss_cold    36.552       36.553       21.88       85.2      468.4       0.077
ss_hot     34.832       34.833       19.09       69.3      505.4       0.059
ff_cold    36.850       36.851       19.94       73.2      467.7       0.032
ff_hot     35.215       35.216       17.53       59.9      558.6       0.026
=========  ===========  ===========  ==========  ========  ==========  ============

The gain error stays near 0.001 dB, because the chain is the two stages'
responses multiplied and the blocks see the same loads in both. The model's
bandwidths agree with the ac bench's to 0.1 MHz. The limits of the project's
model rows come from the design: code 15 has the specification's window, code
7 and code 0 have 2.5 dB or more beyond the corner spread above, the DAC step
lies between the 317 uV that the 10 mV range needs and the 650 uV whose half
fits the residual budget, and the worst step must stay within half an LSB of
the mean so that the search stays monotonic.

The planted fault dac_bit4_as_bit3 copies the DAC's c3 cell into c4 with only
the names changed. At tt the model's DNL went from 0.044 to 9.28 LSB (the step
from code 31 to 32 is nine LSBs), and its mean step from 474.6 to 415.5 uV.

The first bench failed three times on ngspice's plots. Each op or ac starts a
new plot, and a vector made in an earlier one is not found (an RHS invalid
error), so the load-resistance and DAC decks now echo each figure as soon as
it is found and carry values across analyses in control variables. The
noise deck names the second noise analysis's spectrum plot, noise2, because
its integrated plot comes last.

The half cell moves the DAC by 0.62 of an LSB rather than 0.5 (3.42 against
5.50 uA at tt). Its groups are twice as long as the unit's, and the longer
device carries a little more than half the current at the same gate voltage.
The residual row holds with it, and the model carries the measured weight.

The comparator's kick, the T9 finding, is measured on the comparator deck:
76 mV peak on one input at ss_hot and up to 204 mV at ff_hot, decayed to
at most 0.09 uV input-referred by the next decision. The comparator_kick_residue row holds it at 50 uV or less.

Calibration logic testbench
---------------------------
offset_search is checked in Icarus on the real-number model of the chain,
wired as on the chip: code drives d0..d5, half drives half, gain drives
g0..g3, busy is the comparator's en, and the model's dec goes back to the
logic. The inputs sit at vcm (0.7 V), each bias pin takes 10 uA and vdd is
1.2 V. The 20 MHz clock has its rising edges at 25 ns + k x 50 ns. `make
logic` runs the testbench (tests/logic/offset_search_tb.sv) and the reset test
(tests/logic/offset_search_reset_tb.sv), and the logic bench of the sign-off
configuration runs the same script. Both take about 25 s together.

Each case holds rst_n low for three periods, sets the model's input offset
(input_offset_v) and comparator, then releases rst_n 10 ps after a rising
edge. That phase gives the longest search, 1849.99 ns. Offsets are drawn from
a fixed seed. The LSB, the nulled range and the residual are worked out from
the model's own variables at gain code 15, where the search runs, so a
parameter file given with +tulvga_params is judged on its own figures. With
the model's default figures (the tt figures of the model bench) the LSB is
0.4765 mV and the nulled range runs from -14.798 to 15.094 mV,
input-referred. The testbench was first written against placeholder
defaults (LSB 0.2565 mV), and a scratch file with another load, gain, half
cell and bit weights (LSB 0.40 mV, not kept) also gave no failure.

==================  =====  =====================================================
Cases               Count  Setting
==================  =====  =====================================================
Gain sweep          48     three offsets across the range at each gain_in code
Release phase       2      rst_n released 20 ns and 49.5 ns after a rising edge
Range ends          4      the nulls of codes 0 and 63, and 0.45 LSB beyond them
Past the range      8      1 LSB, 2 mV, twice the range and 50 mV past each end
Reset in a search   4      rst_n asserted in the settle wait, after three
                           decisions and before the last one, and a 10 ns pulse
                           inside a low phase, then a new search on another
                           offset
Gain changes        1      gain_in moved during the search and five times after
                           done
Comparator offset   3      +0.4, -1.7 and +3.2 LSB at the comparator's input
Late comparator     5      decision 20, 24, 24.9, 26 and 40 ns after the
                           falling edge
Noisy comparator    8      offsets inside one LSB with 0.25 LSB rms decision
                           noise, four with the comparator's input at zero for
                           trial code 32 or 31
==================  =====  =====================================================

==============  ================================================================
Check           Rule
==============  ================================================================
Residual        within half an LSB plus the comparator's offset, input-referred,
                and four noise sigmas where noise is set (for an offset inside
                the range or within that margin of it)
Saturation      code 63 above the top null and code 0 below the bottom null
Search time     done at most 2000 ns after release
Settle wait     first trial at least SETTLE_PERIODS periods after release
busy and done   busy high from before the first trial until done, done at
                least five periods after the first trial, never both high, and
                half steered only with done
Reset values    code 32, half 0, busy 0, done 0 and gain 15 within 0.1 ns of
                rst_n falling and at the end of each reset
Hold            code, half, busy and done unchanged after done
Gain            15 while done is low, gain_in after done (within 1 ns of a
                change)
Output          at gain_in 15 the settled output agrees with the worked
                residual within 1% of an LSB
==============  ================================================================

The half cell's bound is the larger of its two sides, which is half an LSB
for the nominal DAC. The residual is judged at gain code 15 only, because
after done the user's code changes the gain and the DAC's scale together,
which the logic has no part in.

The comparator has half a period (25 ns) to decide. At 26 and 40 ns the
rising edge reads the previous period's decision, and the trim misses by
-3.10 and -1.03 mV. For those two cases the testbench checks that the logic
lands on the code that a reference search with stale decisions gives,
because the miss comes from a comparator outside its timing budget and not
from the logic.
The comparator resolves 1 mV within 8.3 ns (see Comparator offset above
3 mV). The decision noise moved 3 of the 8 noisy trims off the code of a
noiseless search (2 of 8 with the placeholder defaults), all within the
bound.

The figures on the clean tree are failures = 0 over 83 cases and
unknown_outputs = 0, from `signoff sim signoff/tulvga.toml logic`.

The reset test starts with every flop unknown, because Icarus starts
registers at x and nothing initialises them. It leaves rst_n unknown for
60 ns while the clock runs, asserts it for four periods, releases it 10 ps
after a rising edge and runs 2.4 us, with gain_in changed after done. Every
port is sampled each nanosecond from the assertion on, and the figure is the
number of ports seen unknown. Two edits on scratch copies showed that it
catches an unknown output. With half left out of the reset branch it gave
unknown_outputs = 1 (half unknown 0.01 ns after rst_n fell), and with trial
left out of it, 1 (code unknown at 1876 ns, during the search).

The planted fault (tests/faults/keep_rule_inverted.patch) keeps a trial bit
when dec is low. Applied to a copy, it gave failures = 87, with the reset
test still run (unknown_outputs = 0). `signoff run --only faults` on a copy
whose configuration held only this fault reported it caught by logic_bench.
Other edits on scratch copies, none kept, gave these counts.

==========================================  ========
Edit                                        failures
==========================================  ========
half cell never steered                     30
gain_in passed on during the search         268
SETTLE_PERIODS = 33 (search 2100 ns)        83
busy left high after done                   171
done raised one decision early              131
settle wait four periods short              86
rejected trial bit not cleared              79
==========================================  ========

The first run of the testbench gave 81 failures, one per case, all "an
output is unknown at done" with every output known. Icarus 13's $isunknown
returns 1 for a concatenation of nets even when every bit is known. Each port
is now tested alone.

Common-mode loops at power-up
-----------------------------
The chain took about 1 us after the supply ramp to settle. We ran a scratch
testbench (not kept) on the trim fixture with the logic held in reset, a
200 ns ramp and a 4 us transient, on the schematic, and took the settling
time from the end of the ramp until the differential output stays within
0.1 mV of its value at 4 us and the output common mode within 10 mV.

Each CMFB amplifier's compensation capacitor (4.56 pF of cap_cmim at the
kit's 1.5 fF/um2) returned to vss, so it started discharged. cmctrl sat near
0 V, the translators held the controlled sinks fully on and the outputs at
0 V, and each amplifier then slewed cmctrl up with its 4 to 6 uA tail
(cmc1 from 0.05 V at 300 ns to 0.48 V at 900 ns at ss_cold). Moving one
thing at a time showed two causes. With the VGA's bias line held at its
final value by a source in the scratch testbench, the chain still took 677
to 818 ns, all of it the two loops slewing. With the capacitor alone
changed, stage 1 came up in 300 ns but the chain output did not, because
the VGA's bias line (vbn, about 40 pF of gates) settles with a time constant
of 250 to 400 ns, and its output common-mode reference, its cascode gate
and its CMFB bias all come from that line. A 2% error in the reference's
10 uA is 10 mV at the output, so vbn must be within about 0.8 mV. The DAC's
equaliser line also comes up late (0.38 V only at 450 ns at ss_cold), and
the VGA loop carries its common-mode share as it does.

Returning the whole capacitor to vdd started cmctrl at vdd instead, 0.39 to
0.60 V above its final level, and stage 1 at ss_cold got slower (795 ns).
The final level runs from 0.41 to 0.70 of vdd over the corners, so the
capacitor is now split in two equal halves, one to each rail, and the ramp
leaves cmctrl at about half of vdd. Quarter and half-and-more splits (0.40
and 0.55 of the capacitor on vdd) gave no better worst case. A cmctrl off by
70 mV still drives the outputs to a rail through the translator's gain, so
the remaining error takes 100 to 250 ns to slew out. Both rails are AC
ground, so the loop gain is the same. The zero resistor was also doubled to
2.2k, which moves the zero from 32 to 16 MHz, above the 5 to 10 MHz
crossover. At 3.3k the margin rose further but the gain margin fell, so
2.2k was kept. The voltage-injection loop gain rises towards 0 dB near 1 GHz
with either resistor (-8 and -6 dB there with 1.1k). At that frequency the
translator's gate impedance falls below the resistor's, and the injection no
longer reads the loop.

Settling time after the ramp, in ns (differential within 0.1 mV and output
common mode within 10 mV, stage 1's output common mode within 10 mV):

=========  ===========  ===========  ========  ========  ================  ================
Corner     before       after        stage 1   stage 1   VGA bias held,    VGA bias held,
           diff / cm    diff / cm    before    after     before            after
=========  ===========  ===========  ========  ========  ================  ================
tt         1018 / 1131  1034 / 1248  672       297       725 / 755         297 / 204
ss_cold    1153 / 1293  1020 / 1173  703       324       818 / 812         357 / 320
ss_hot     961 / 1026   1280 / 1522  663       416       708 / 737         358 / 318
ff_cold    974 / 1144   881 / 1045   636       208       677 / 706         261 / 285
ff_hot     914 / 957    988 / 1371   632       298       678 / 710         292 / 303
=========  ===========  ===========  ========  ========  ================  ================

The chain output does not gain from this change alone. At ss_hot, ff_hot
and tt it settles later, because the VGA loop now follows its reference
while that is still coming down from near vdd (0.90 V at 800 ns against
0.82 V at ff_hot), where before it reached the reference from below once
the reference was nearly settled. With the VGA's bias line ready at the end
of the ramp the chain settles within 360 ns at every corner, so the
power-up wait can shrink only once the VGA's bias line, and with it the
reference, comes up within a few hundred ns. Stage 1 is then limited by its
own bias line at ss_hot (416 ns).

The small-signal rows, from `signoff sim` on the schematic at the five
corners, before and after:

=========  ==============  ==============  =====================
Corner     stage 1 loop    VGA loop        DAC equaliser
           margin (deg)    margin (deg)    margin (deg)
=========  ==============  ==============  =====================
tt         72.4 / 82.9     57.4 / 67.3     51.2 / 51.5
ss_cold    77.4 / 89.5     62.2 / 72.5     45.8 / 46.0
ss_hot     78.2 / 88.0     65.5 / 74.6     58.2 / 58.4
ff_cold    65.2 / 75.6     48.4 / 58.6     46.5 / 46.8
ff_hot     69.6 / 77.5     52.9 / 61.5     68.9 / 69.1
=========  ==============  ==============  =====================

With stage 1 extracted, ff_cold gives 55.0 / 64.7 degrees for stage 1 and
48.4 / 58.7 degrees for the VGA. Gain, bandwidth and peaking at every corner
and at both supply ends, power and noise came out the same to the printed
digits (peaking at ss_cold moved by 1e-6 dB). The cal, cal_5mv and function
benches were not rerun.

Start-up time and the settle wait
---------------------------------
The search used to wait 28 periods after rst_n release, because the chain
was still starting when the cal bench released rst_n 100 ns after the supply
ramp. The start is now the user's wait before release, and the logic waits
only for what a reset itself moves. Asserting rst_n sets the gain pins to code
15 and the DAC to mid-scale at once, so a reset in the middle of operation
(the regain case of cal_5mv) brings a gain step and a DAC step that must
settle before the first decision.

benches/startup.spice holds rst_n low through a 200 ns supply ramp with the
inputs at their common mode and reads when the output comes within 0.1 mV
(differential) and 10 mV (common mode) of its value at 4 us and stays there.
It is run outside CI with ``signoff sim benches/startup.toml startup --corner C
--samples 0``. The common mode is the slower of the two at every corner,
because the common-mode loops slew their 4.5 pF compensation capacitors with
about 5 uA.

=========  ===================  ===================
Corner     differential (ns)    common mode (ns)
=========  ===================  ===================
tt         1023                 1164
ss_cold    1181                 1316
ss_hot     957                  1014
ff_cold    978                  1156
ff_hot     915                  956
=========  ===================  ===================

Times count from the end of the ramp, when the supply is valid. These
figures are from the CMFB amplifier with its whole capacitor on vss, and
gave a release at 1.32 us. With the capacitor split between the rails the
same bench gives 1522 ns for the common mode at ss_hot (1281 ns
differential) and at most 1372 ns at the other corners, because the VGA's
bias line now sets the time. The trim therefore needs rst_n released at
least 1.55 us after the supply is valid. The co-simulated benches take that
time from the parameter release in the trim fixture, so the cal bench
releases rst_n exactly 1.55 us after its ramp at every corner.

A gain change with the DAC carrying a large current rings for about 200 ns
before it is within 0.1 mV (cal_5mv at ss_cold, 0 to 15 with a 5 mV input
offset), although it is within 10 mV in under 50 ns. The wait after release is
now four periods (SETTLE_PERIODS = 4). With the two synchroniser periods and
the period that raises busy, the first decision comes 400 ns after release,
and the search ends 650 ns after it (cal_time, at most 2000 ns). The output
LSB at code 15 is about 30 mV, so a step that has settled to 1 mV does not
move a decision. `make logic` passes with the new wait (83 cases, no failure,
and no unknown output in the reset test). The testbench's mid-search resets
now count from the wait instead of fixed times.

THD after the trim
------------------
The cal bench now plays a 5 MHz tone after the trim, so thd_mismatch holds
the THD of each trimmed mismatch sample. Before the transient, an op and an
ac analysis of the same sample at 5 MHz, with the logic still in reset (gain
code 15, DAC at mid-scale), size the tone for 400 mVppd at the output. The
supplies carry a dc value for that op and a ramp for the transient. After the
offset windows the tone plays through the 200 ohm sources at code 15. It
settles for 100 ns, and the post script takes THD from the last two whole
periods with the thd bench's own measurement (figures.thd_dbc). The bench also
prints the swing it reached (out_vppd_mv). There is no second pass for the
chain's compression, so the swing lands a little under 400 mVppd.

==========  ==========  ============  ===============
Corner      vdd (V)     thd (dBc)     swing (mVppd)
==========  ==========  ============  ===============
tt          1.2         -46.24        394.5
ss_cold     1.08        -49.44        396.3
ff_hot      1.32        -44.03        391.5
==========  ==========  ============  ===============

These runs have no mismatch. ``signoff sim signoff/tulvga.toml cal --corner
ss_cold --samples 2`` ran the first two mismatch samples as well. They gave
-46.76 and -48.54 dBc at 400.8 and 396.2 mVppd, with residuals of 284 and
215 uV. Both swings lie within 1% of 400 mVppd, so the tone sized from each
sample's own ac gain fits its transient. The thd bench now uses the same
settings as the cal bench (2 ns largest step, 100 ns of settling, two
periods). Against its
old settings (0.2 ns, 400 ns, four periods), the figure moved from -45.43 to
-45.42 dBc at tt and from -42.07 to -42.08 dBc at ff_hot, both at 1.08 V. On
the cal bench's record at ss_cold, one and two periods gave the same figure
within 0.001 dB.

CI time
-------
CI took 52 to 69 minutes on 8 cores. Most of it went to transients that ran
with a 0.2 ns largest step (ngspice's default when tran gives no tmax is the
output step), over waits that the circuit did not need. Each transient now
has a largest step from the chain's time constant (2 ns against about 2.3 ns
at 70 MHz, 0.25 ns where a settling time is read to a fraction of a
nanosecond), saves only the nodes it reads, and lasts only as long as its
figure needs. No limit, corner, row or sample count changed.

The table gives the CPU time of one run at tt (cal at ss_cold, where 40 of its
45 runs are), from /usr/bin/time on ``signoff sim ... --samples 0``. The
earlier figures of cal, dac, ac, thd, gain_step, power, stability, noise and
dac_loop come from a quiet machine. Every other figure was measured here
while two other jobs loaded the machine, which reads up to about 1.45 times
high (cal at tt took 338 s here against 233 s quiet). The same cal run at
ss_cold took 73 to 128 s as the load changed, so the after column is the
lower end of what a loaded machine gives. Runs count the planted
faults (vga_mirror_k1 reruns ac, dac_bit4_as_bit3 the model and
keep_rule_inverted the logic bench, each at every corner it has) and the ac
runs at both supply ends.

=====================  ====  ==========  =========  ============  ===========
Bench                  Runs  Before (s)  After (s)  Before (min)  After (min)
=====================  ====  ==========  =========  ============  ===========
cal                    45    233         73         175           55
dac                    45    21          18         16            13.5
ac                     20    17          17         5.7           5.7
cal_5mv                5     547         98         46            8.2
function               6     360         71         36            7.1
thd                    5     91          20         7.6           1.7
gain_step              5     85          22         7.1           1.8
power                  5     48          7          4.0           0.6
stability              5     26          26         2.2           2.2
noise                  5     15          15         1.3           1.3
dac_loop               5     25          25         2.1           2.1
model                  10    60          56         10            9.3
logic                  2     20          6          0.7           0.2
flow                   1     71          71         1.2           1.2
stage1_ac              5     5           5          0.4           0.4
fixed_gain_stage       1     24          24         0.4           0.4
test, rtl, rules       1     41          41         0.7           0.7
total                                                    317           111
=====================  ====  ==========  =========  ============  ===========

The fixed_gain_stage line holds its DRC, LVS, extraction and layout fault.
The flow was timed once, after the change, at 71 s (three threads, 64 s wall).
The flow still closes with the shorter wait counter: no violation, setup
slack 19.17 ns and hold slack 0.112 ns.

What changed, bench by bench:

- The co-simulated benches (cal, cal_5mv, function) release rst_n at the
  parameter release after the supply ramp, and the logic waits 4 periods
  instead of 28 (see Start-up time and the settle wait). The offset windows of
  cal and cal_5mv start 250 ns after each gain change and last 100 ns, and the
  function bench reads the tone's last two periods. In cal and cal_5mv the
  clock starts four periods before release, because in reset the comparator
  is off and the clock's edges only slow the run. The function bench keeps
  the clock from power-up.
- The thd bench runs each of its two passes for 500 ns (100 ns settling and
  two periods) instead of 1.2 us at 0.2 ns.
- The gain_step bench steps at 50 ns and 350 ns instead of 300 and 700 ns,
  with a 0.25 ns largest step and a 1 mV grid for the null.
- The power bench averages two clock periods after two from the op.
- The DAC's null sweeps use a 1 mV grid, which moves dac_range by 0.001 mV,
  and the bench reads the headroom and the code-32 output from one op. Each
  op of the chain takes about 5 s, because ngspice falls back on gmin
  stepping, so two ops instead of three save about 7% of the run.
- The model bench's comparator and VGA step decks get a 0.25 ns largest step.

Figures before and after, at the corners run (before from the committed
benches, the README's sign-off table or a run of the earlier benches):

====================================  =========  ==========  ==========
Figure                                Corner     Before      After
====================================  =========  ==========  ==========
cal.search_ns                         tt         1849.7      649.7
cal.residual_uv                       tt         99.69       99.70
cal.offset_code0_mv                   tt         1.051       1.049
cal.offset_code7_mv                   tt         3.566       3.566
cal.gain15_db                         tt         36.224      36.224
cal.residual_uv                       ss_cold    90.385      90.388
cal.offset_code0_mv                   ss_cold    0.9925      0.9923
cal.offset_code7_mv                   ss_cold    3.3651      3.3651
cal.gain15_db                         ss_cold    36.543      36.543
cal_5mv.powerup_residual_uv           tt         133.92      134.49
cal_5mv.regain_residual_uv            tt         134.54      134.54
cal_5mv.powerup_residual_uv           ss_cold    82.06       82.33
cal_5mv.regain_residual_uv            ss_cold    82.26       82.26
function.tone_gain_db                 tt         36.213      36.213
function.outp_error_mv                tt         5.50        5.42
function.outn_error_mv                tt         -0.94       -1.02
function.tone_gain_db                 ss_cold    36.550      36.548
function.outp_error_mv                ss_cold    -15.84      -15.91
function.outn_error_mv                ss_cold    -21.90      -21.97
thd.thd_dbc                           tt         -45.43      -45.42
thd.thd_dbc                           ff_hot     -42.07      -42.08
gain_step.settle_ns                   tt         39.16       39.35
gain_step.settle_ns                   ff_hot     43.47       43.40
power.power_mw                        tt         3.646       3.646
power.power_mw                        ff_hot     4.30        4.295
dac.range_mv                          tt         14.887      14.886
dac.range_mv                          ss_cold    14.61       14.61
dac.mid_step_mv                       tt         32.136      32.136
model.comparator_offset_uv            tt         4.738       4.778
model.comparator_delay_ns             tt         4.173       4.135
model.gain_settle_ns                  tt         3.893       3.921
model.kick_residue_uv                 tt         0.0741      0.0741
====================================  =========  ==========  ==========

function.works stayed 1 at both corners, and the model's gain, bandwidth, DAC
and DNL figures did not move at tt or ff_hot (35.215 dB, 59.87 MHz, 558.6 uV
and 0.026 LSB at ff_hot). Every change is within 3% of its row's margin. The
cal bench's offset before the trim is now read just before a rising clock
edge in the settle wait, as it was at 1750 ns, and moved from -98.60
to -98.75 uV at tt and from -87.53 to -87.72 uV at ss_cold. Read 0.4 ns after that edge, it caught the comparator's
kick and gave -112.3 uV at tt.
A first version of the cal bench set code 6 where it meant code 7, which
showed as a 0.34 mV change of the code-7 offset. It was found by holding each
code for a microsecond on a scratch copy, and fixed.

The clean-clone CI runs then measured 1122 s of wall time and 7686 s (128
minutes) of CPU time on 8 cores with stage 1 extracted, and 1252 s and
8396 s (140 minutes) with the CMFB amplifiers extracted as well and the VGA
and CMFB configurations added. The VGA extracted in the chain does not fit
yet (The VGA extracted in the chain).

Gain over the supply range
--------------------------
The gain at code 15 must stay within 34.5 to 37.5 dB at both supply ends of
every corner (gain_max_supply_ends). With stage 1 extracted, the sign-off run
gives these figures, in dB, the same as before the CMFB change:

=========  ======  ======
Corner     1.08 V  1.32 V
=========  ======  ======
tt         35.66   36.67
ss_cold    36.55   37.40
ss_hot     34.83   36.21
ff_cold    36.03   36.85
ff_hot     34.01   35.22
=========  ======  ======

The supply moves both stages, not stage 1 alone. At tt the ac bench gives
17.79 / 18.12 / 18.37 dB for stage 1 and 17.87 / 18.11 / 18.30 dB for the
VGA at 1.08 / 1.2 / 1.32 V. Temperature and the MOS corner then add the
1/gm share of each stage's denominator, which is largest at ff and 85 C.

The work went in four steps. The first three were run on scratch copies of
both stages with the ac bench at the ten points and at the five crossings
of the crossings configuration, on the schematic and with the CMFB
amplifier as it was before its compensation was split:

1. Single parts of the stages changed one at a time, run at tt, ss_hot
   and ff_hot at both supply ends, left the ff_hot point at 1.08 V between
   34.15 and 34.67 dB.
2. Sizings of the topology below spanned 34.14 to 35.90 dB, then 34.74 to
   36.22 dB and 35.53 to 36.94 dB at the ten points as R_L and the
   capacitor across R_S were resized. The crossings gave 33.99 to 35.55,
   34.45 to 36.05 and 35.19 to 36.82 dB.
3. The latest sizing spans 35.48 dB (ff_hot, 1.08 V) to 36.84 dB
   (ss_hot, 1.32 V) at the ten points and 35.24 dB (ff, 1.08 V, 85 C) to
   36.67 dB at the crossings, with at least 65.1 MHz of bandwidth, at most
   0.51 dB of peaking and 4.18 mW at ff_hot, all on the schematic.

The topology of the last two steps:

- The controlled sinks of both stages feed the source of their fixed
  sink's cascode instead of the output, so their drain no longer loads the
  output and the cascode holds their V_DS.
- Stage 1's load has two NMOS diodes from the outputs to a common node that
  a small sink on the bias line pulls down. Their 1/gm is in parallel with a
  much larger R_L, so the load follows the pair's 1/gm over temperature and
  corner, and the gain follows a ratio of two gm's.
- The VGA's fixed-sink cascode gate comes from a weak-inversion PMOS mirror
  instead of a replica of the output cascode.

4. The latest sizing was drawn (layout/fixed_gain_stage.py with the diode
   pair, its sink and the nine-segment R_L; DRC clean, LVS matched, 47,748
   um2) and run through ``make signoff`` with stage 1 extracted and the
   split CMFB compensation. The stage-1 loop's margin first fell to 46.9
   deg at ff_cold (its unity-gain frequency rose from 9.3 to 12.4 MHz,
   because the diode pair on its fixed tail adds no common-mode
   conductance and R_L is nine times larger, so the output pole fell near
   the crossover). The translator's diode, 4 um instead of 3 um (mirror
   ratio 4), gave 58.6 deg. A 8.4k translator resistor gave 65.5 deg but
   moved the gain at ff_hot and 1.08 V from 35.32 to 34.90 dB. There
   (op of the ac bench) cmctrl sat at 0.568 V against 0.651 V with the 5k
   resistor and the 3 um diode, the loop held the mid common mode 36 mV
   above cmref instead of 11 mV, and stage 1's gain was 0.47 dB lower; the
   CMFB amplifier's output is near the low end of its range there. With
   the 4 um diode and the 5k resistor the ten points span 35.32 dB
   (ff_hot, 1.08 V) to 36.76 dB (ss_hot, 1.32 V), the bandwidth is at
   least 61.3 MHz at the ten points, the power at most 4.11 mW, and
   every row of the five corners is met except thd_mismatch: 9 of the 40
   trimmed samples are above -40 dBc, the worst -27.19 dBc at ss_cold
   sample 1. The residual offset stays at most 297 uV, so the trim works.

   Cause: the diode pair is a differential pair on a 6.4 uA tail, and the
   mismatch of stage 1's 320 uA branches (mirrors, sinks, tails) gives an
   offset current that the DAC, which trims the output, does not take out
   of stage 1. In ss_cold sample 1 the stage-1
   output sits 42.7 mV off balance (op of that run), the pair is steered
   far to one side, its gm falls and R_L takes over: the code-15 gain of
   the 40 samples spreads from 36.18 to 38.04 dB, and the samples with the
   highest gain have the worst THD. By hand, a tail large enough for three
   sigma of offset current (about 2 uA sigma from the mirrors' area) needs
   the diodes in strong inversion for the same gm,
   which their gate-source voltage leaves no room for at 1.08 V (the
   output common mode is 0.61 V at ss_cold).

Stage 1 stays as drawn before, with its resistive load, and
gain_max_supply_ends stays on the pending list with the drawn design's
34.01 dB. The VGA's part of the candidate alone (sinks into the cascode
sources, the mirror-fed cascode gate, R_L 6.4k) with the drawn stage 1
spans 33.49 to 36.85 dB on the ten points (schematic VGA), so it does not
go in either. A load that tracks 1/gm must do so without a tail that
mismatch can steer, or stage 1's branch offset must come down several
times (longer, larger mirrors, which lower the mirror pole); neither is
built yet.

CMFB amplifier layout
---------------------
The amplifier is drawn by layout/cmfb_amp.py as one row of single-finger
devices under its two capacitors (82.0 x 52.3 um, 4,294 um2). The input pair
is split into 4 um fingers in ABBA order, the PMOS load is interdigitated the
same way, and the tail's two diode fingers sit on either side of its output
finger. Every group has dummies at both ends.

The first DRC run gave 9 V2.a and 42 V2.b markers. The straps to vss and vdd
placed their own Via2 on the tie strips, which already carry a Via2 row from
their Metal1-to-Metal3 stack, so the cuts overlapped. Rail straps now land on
the tie's Metal2 without a via of their own.

LVS matched with the schematic still at ng=1, because it merges parallel
fingers and compares total width, but the simulation did not agree. At tt
the schematic gave 1.93 MHz of unity-gain frequency and the extracted layout
2.25 MHz, since a single finger gives the models other drain and source
areas than the two drawn fingers. With ng=2 for xmd, xmir, xmis, xmld
and xmlo the schematic gives 2.26 MHz, within 1% of the extracted netlist at
every corner. This moved the VGA loop's crossover at ff_cold from 9.25 to
10.43 MHz and its margin from 58.6 to 56.6 degrees (stability bench,
schematic). With the amplifier extracted in the chain the margins are at
least 61.3 degrees (stage-1 loop) and 56.1 degrees (VGA loop), both at
ff_cold.

The row cmfb_ugf holds the amplifier alone (benches/cmfb_amp_ac.spice, open
loop into a copy of the VGA's translator, ref and sense 0.52 V below vdd,
the bias from the transistor source) at 0.8 MHz or more. The VGA loop
crosses over at 3.4 to 3.6 times that figure, and its output common mode
trails the VGA's bias line by about 1/(2 pi f_c), 31 ns at ss_hot. The start-up
sequence leaves 30 ns between settling (1.52 us) and the release (1.55 us),
so the lag may grow to 61 ns, f_c must stay at 2.6 MHz or more, and the
amplifier at 0.77 MHz or more. Extracted, it gives 1.65 MHz at ss_hot (the
worst corner) to 3.08 MHz at ff_cold, with 23.3 to 25.9 dB of open-loop gain.
One run of the bench takes 0.3 s of CPU time.

DAC equaliser margin
--------------------
The drain equaliser's loop had 45.97 degrees at ss_cold and 46.82 at ff_cold
(dac_loop bench in the clean-clone CI run), with its crossover near 6 MHz and
the phase already at -153 degrees at 10 MHz. Three changes were run at the
five corners with the CMFB amplifier extracted:

- The OTA's tail at a quarter of the replica diode instead of a half gave
  56.98 degrees at ss_cold, but gain_step_settling rose to 43.25 ns at
  ff_hot, so the loop's speed shows in the gain step.
- The OTA's NMOS mirror at 2 x 2 um instead of 2 x 8 um gave 54.6 degrees at
  ss_cold.
- The mirror at 1 x 1 um gives 55.75 degrees at ss_cold and at least 57.06
  at the other corners. Its gate capacitance, not the tail, set the second
  pole.

The 1 x 1 um mirror is in the design. With it (and the CMFB amplifier's
two-finger devices) gain_step_settling is 31.6 to 35.5 ns over the corners
against 34.4 to 40.9 ns before, dac_range at least 14.62 mV and dac_mid_step
at least 21.48 mV over the 40 samples (dac bench). The smaller mirror's
mismatch shifts the equaliser's offset, which moves every cell's current
alike, so it shows as a DAC gain error within the range row, not as a step
error.

VGA stage layout
----------------
The VGA is drawn by layout/vga_stage.py in 119.3 x 169.0 um (20,163 um2).
The tails, the fixed sinks and the bias diode's copies sit in four rows of
abutted two-finger units of 16 um fingers in a common-centroid pattern, with
the diode and its copies at the ends of the middle rows, the mirrors and
cascodes in one PMOS row with each side interdigitated 1:2 (m3 m2 m3) and
dummies, and the
degeneration array in one row of 22 units with dummies, mirror-symmetric,
with the five switches between its halves. Tracks run over the rows and
columns over the devices, so there are no routing channels. The first
drawing's wiring added 2,501 fF in all, about 42 fF on each output.

The degeneration array is built from one unit rppd, w=1u l=27.6u (7.2k).
The always-on and bit 0 halves are two units in series, bit 1 is one unit,
and bits 2 and 3 are two and four units in parallel, so the code steps
track. By the rppd model the series halves rise about 0.5% and the parallel
halves fall 0.6 and 0.9%, because each unit carries its own end
resistance (a hand estimate). The gain at code 15 moved by less than
0.05 dB on the schematic.

A first drawing put the tails and sinks at 32 um fingers and the mirrors at
20 um fingers. At ff_hot the chain gain fell from 35.2 to 32.9 dB and the
VGA's own gain from 17.8 to 15.5 dB, because the tails and sinks mirror a
diode drawn with 8 um fingers and the cascode-gate replica copies 10 um
fingers, and a ratio holds only at equal finger width. The finger counts of
the schematic were restored (ng=48, 40, 32/64/12 and 8) and the gain came
back to 35.26 dB. The end dummies first shared their group's gate bar, so
LVS counted them as devices, and single-finger 0.13 um switches failed
Cnt.g where the poly bar was narrower than its contact; both were redrawn.

The first routing gave the VGA 45.7 MHz alone (its output over stage 1's)
extracted at ff_hot, against 50.5 MHz on the schematic, with 64 fF on each
output. With the cascodes, the output sinks and the load resistors moved to
the output column's side, the outputs carry 42 fF and the VGA alone gives
48.3 MHz. Its own row first asked 59 MHz of the VGA alone, taken from two
real poles with stage 1 at its 150 MHz floor. That misses at every corner,
on the schematic too (45.2 to 56.3 MHz extracted), because stage 1 is not a
simple pole: its degeneration zero sits near the VGA's output pole by
design and lifts the chain above the VGA alone (56.7 MHz against 48.3 at
ff_hot). The row vga_bw therefore holds the VGA driven by the drawn stage 1
and loaded as in the chain to the chain's 55 MHz (56.7 to 82.5 MHz over the
corners, both stages extracted, the CMFB amplifiers, DAC and comparator on
their schematics). A bench of its own first repeated the chain's drive and
load; the VGA's configuration now runs the chain's ac bench itself, whose
bandwidth is the same figure (56.37 MHz at ff_hot either way).

The VGA extracted in the chain
------------------------------
With the VGA's layout key in the chain configuration, ``make signoff`` took
330 CPU-minutes (50 minutes on 8 cores) against 128 for the CI run before,
and one cal run 254 s against 93 s. Magic extracts every drawn finger as its
own transistor, so the VGA went from about 60 model instances on the
schematic (one instance with ng=48 is one evaluation) to 546, and the chain
from about 700 to 1,190. That run met every row but two. trim_offset_code0
gave 49.50 mV at ss_cold sample 3, with 2 of the 40 samples above 40 mV,
because the extracted netlist draws fresh mismatch samples and the VGA's
mirror keeps the row near its limit (Output offset at code 0 after one
trim). The VGA loop's margin fell to 50.81 degrees at ff_cold. The bandwidth
was 56.74 MHz at ff_hot, gain_step_settling at most 33.97 ns and the DAC
equaliser at least 55.57 degrees. gain_max_supply_ends stayed pending
(34.08 dB).

Three ways to cut the time were tried on one cal run at tt:

- Wider fingers: the diode xmb and every device mirrored from vbn at 16 um
  (xmb, xmsr and xmsx one finger each, the tails 24, the fixed sinks 20) and
  the PMOS mirrors at 20 um (xm2 16, xm3 32). The cascodes keep 10 um, since
  their gate comes from the 3.4 um replica. The extracted VGA has 348
  devices and the run takes 219 s. At 40 um the lv PMOS model needs 190 mV
  more V_SG at the same current density (42 mV at 20 um, ff_hot), so the
  VGA's own gain fell from 17.8 to 10.3 dB, and a 40 um finger's middle was
  21 um from its n-well ties (LU.a). With 20 um fingers the chain gives
  35.20 dB and 56.4 MHz at ff_hot against 35.29 dB and 56.7 MHz.
- Starting the cal bench from the settled op instead of the supply ramp
  saved little (239 s under load), so the time is spent after release, in
  the search and the tone.
- reltol=1e-3 instead of 1e-4 gave 154 s with the same printed figures at
  tt (residual 98.647 against 98.646 uV, THD -46.72 against -46.71 dBc). It
  is not in the design, because reltol=1e-4 is what keeps SG13G2's MOS clear
  of 'timestep too small' (known traps), and a whole run over the corners
  and samples with it was not made.

Together these would still leave the chain near 170 CPU-minutes. Until the
extracted netlist is smaller (a netlist of our own with parallel fingers
merged, which signoff accepts when it matches the schematic and holds at
least half of Magic's capacitance) and the VGA's mirror offset comes down,
the chain configuration keeps the VGA on its schematic, without wire loads,
and the case is listed in signoff/pending (vga_extracted_in_chain). The VGA
is signed off extracted in its own configuration, where vga_bw gives 56.4 to
81.7 MHz over the corners.

Code-0 offset that did not repeat
---------------------------------
The clean-clone CI run started on 2026-12-26 at 09:59 UTC gave 41.80 mV of
trim_offset_code0 at ss_cold sample 5, where the sign-off run in the README
had given 46.65 mV for the same sample. That run's run.sp, with its
cells.spice and the same logic library, was then run 17 times: with the
kit's .spiceinit at the default, one and eight threads, eight runs at once
on eight cores, with signoff's .spiceinit in the CI run's own folder, with a
longer environment, with address randomisation off, and once through
``signoff sim signoff/tulvga.toml cal --corner ss_cold --samples 20``. Every
rerun gave 46.65 mV with 7121 transient points, where the CI run had 7131.
The trim code (33), the search time and the offset before the trim agree
exactly, and the offsets at codes 7 and 15 agree within 0.03 uV, so the runs
part only after the search, and only the code-0 window moved. A second
clean-clone CI run, started at 10:55 UTC, gave 46.65 mV again. The cause is
not found, and the case is listed in signoff/pending (cal_code0_repeat).
Comparing the two runs' waveforms after done, and the comparator's state
there, is the next step.
