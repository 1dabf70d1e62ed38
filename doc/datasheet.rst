tulvga datasheet
================

tulvga is a fully differential, open-loop baseband variable-gain amplifier
for the IHP SG13G2 receiver chip. It takes the passive mixer's output at a
0.7 V common mode, amplifies it in sixteen steps from about 20 dB (code 0)
to 36 dB (code 15) and drives the baseband ADC, from the 1.2 V core supply.
At power-up it trims its own offset with a 6-bit DAC, a StrongARM comparator
and a successive-approximation search, so the ADC never sees a clipped DC
level.

Two transconductance-transimpedance (TC-TI) stages set the gain. In each, a
resistively degenerated NMOS pair turns the input into a current, a PMOS
mirror with copy factor K carries it to the output, and load resistors turn
it back into a voltage, so the gain is K times R_L over R_S and tracks over
process because every gain-setting resistor is rppd. The fixed stage gives
about 18 dB. The VGA stage's degeneration is a binary-weighted array set by
g[3:0]. Each stage holds its output common mode with its own five-transistor
CMFB amplifier.

::

   ib_fixed              ib_vga            ib_dac       vcm (0.7 V)
   inp/inn -> fixed_gain_stage -- mid --> vga_stage ------------> outp/outn -> ADC
    200 ohm   |cmsense  ^cmctrl  g[3:0] --|cmsense ^cmctrl   ^          |
              v cmref   |                 v cmref  |         |          v
             cmfb_amp --+                cmfb_amp -+    offset_dac   strongarm_comparator <- clk
                                         g[3:0], vcm -->   ^ code[5:0], half  | dec   ^ en (busy)
                                                           +-- offset_search <+ <-- clk, rst_n

Every analog block is hand-written SPICE on sg13_lv devices, rppd resistors
and cap_cmim capacitors. Both gain stages and the CMFB amplifier are drawn
from the kit's PCells. Every chain figure below is simulated with stage 1 and
both CMFB amplifiers extracted and the VGA on its schematic, without wire
loads. The offset DAC and the comparator are not drawn yet. offset_search is
synthesisable SystemVerilog. It runs in the chip's digital domain, and the
benches simulate it with the transistors through ngspice's d_cosim.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 36 42

   * - Pin
     - Direction
     - Level or range
     - Driven by
   * - inp, inn
     - in
     - 0.7 V common mode. About 6 mVppd differential gives the 400 mVppd
       full-scale output at code 15
     - the mixer, 200 ohm a side
   * - outp, outn
     - out
     - vdd - 0.52 V common mode (0.54 to 0.83 V over the corners),
       400 mVppd differential at codes 1 to 15
     - tulvga, into the ADC's 200 fF a side
   * - vcm
     - in
     - 0.7 V, feeds the DAC's reference divider only
     - the chip's reference
   * - ib_fixed, ib_vga, ib_dac
     - in
     - 10 uA each into an NMOS diode. The pins sit one diode above vss and
       leave a PMOS source at least 0.35 V to vdd (bias_pin_room,
       dac_bias_headroom)
     - PMOS current sources on vdd
   * - g0 to g3
     - in
     - gain code, CMOS levels, code 15 is maximum gain
     - offset_search's gain output (the user's code once done)
   * - d0 to d5, half
     - in
     - DAC code and half cell, CMOS levels
     - offset_search
   * - clk
     - in
     - 20 MHz, the comparator evaluates while it is low
     - the chip's clock
   * - en
     - in
     - comparator enable, high during the search
     - offset_search's busy
   * - dec
     - out
     - comparator decision, 1 when outp > outn, held until the next
       evaluation
     - tulvga, to offset_search
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
     -

offset_search has the ports clk, rst_n (asserted low), dec and gain_in[3:0]
in, and code[5:0], half, busy, done and gain[3:0] out.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply vdd
     - 1.08 to 1.32 V
   * - Temperature
     - -20 to 85 C
   * - Input common mode and vcm
     - 0.7 V
   * - Source impedance
     - 200 ohm a side
   * - Load
     - 200 fF a side
   * - Bias currents
     - 10 uA each, from PMOS sources with at least 0.35 V of room
   * - Clock
     - 20 MHz

The output common mode follows the supply on purpose. It keeps the VGA's
mirror and cascode at the same V_SD at every supply. The gain of both stages
still falls at low supply (gain_max_supply_ends row). The ADC that follows
must accept 0.44 to 0.93 V at full swing.

Start-up and calibration
------------------------

Supply, the three bias currents and vcm must be valid, and the inputs held at
their common mode, when rst_n is released. The chain needs 1.55 us from a
valid supply to settle for the trim, so rst_n must stay low for at least that
long after vdd reaches its range. The slowest part is the VGA's bias line (40
pF of gates charged from its 10 uA pin), whose output common-mode reference
and cascode gate hang on it. At ss_hot the output common mode comes within 10
mV of its final level 1.52 us after the supply, and the differential output
within 0.1 mV after 1.28 us. The sequence then runs on its own:

1. A two-flop synchroniser releases the search's reset on the second rising
   clock edge.
2. busy rises. The DAC sits at mid-scale and the gain pins are held at code 15
   for 4 clock periods, so that a reset during operation lets its gain and DAC
   steps settle.
3. Six decisions, one a period, set code[5:0] MSB first. The code changes on
   the rising edge, the output settles for half a period, the comparator
   decides in the low phase and the search reads dec on the next rising edge.
   A trial bit is kept while dec stays 1.
4. The half cell is steered, done rises and busy falls. That disables the
   comparator, which then adds no kick, and the gain pins follow gain_in.

The search ends at most 650 ns after the release when rst_n is released just
after a rising edge, which is the worst phase (cal_time row). The cal bench
releases rst_n exactly 1.55 us after its supply ramp at every corner. The
DAC's unit current follows the VGA's transconductance, so a trim at code 15
also removes most of the offset at lower codes, though not all of it (see
Gain change). Asserting rst_n again starts a new trim.

During the search each decision kicks one VGA output (comparator kick in
the second table below). Through the VGA's load and the ADC's 200 fF the
kick, 74 to 204 mV at its peak over the corners, has decayed to under 0.1 uV, input-referred, by the next
decision (comparator_kick_residue row), so it does not disturb the trim.
Note that the ADC sees the kicks while busy is high.

Gain change
-----------

The gain code can change at any time once done is high. The DAC's cells
follow the code through switched groups, so the output settles like the
signal path with no new search. With trim code 47, a step from code 15 to 0
or back settles within 10 mV in at most 50 ns (gain_step_settling row). After
one trim at code 15 the output offset at codes 0 and 7 can exceed 40 mV over
mismatch, because the VGA's own output-side offset does not scale with the
code (trim_offset rows).

Electrical characteristics
--------------------------

Each row is one figure of the specification or one of the project's own
rows, at each of the five corners of the sign-off run, with the worst (the
value nearest its limit), the typical (tt) and the best. The corners are tt
(1.2 V, 27 C), ss_cold and ss_hot (1.08 V, -20 and 85 C, resistors and
capacitors wcs), and ff_cold and ff_hot (1.32 V, -20 and 85 C, bcs). THD runs
at 1.08 V and noise at 85 C at each of them. Rows with mismatch give the
worst of 20 fixed-seed samples at ss_cold and ss_hot.

The source column says what was simulated:

- extracted: stage 1 and both CMFB amplifiers extracted from their drawn
  layouts (capacitance only), the VGA, the offset DAC and the comparator on
  their schematics, with the search logic co-simulated where it acts. With
  the VGA extracted as well, the chain gave 56.7 MHz of bandwidth at ff_hot
  and 49.5 mV of trim_offset_code0 at ss_cold sample 3, and it does not yet
  fit CI's time (the project's pending list);
- model: the real-number model, with its parameters from block simulations
  of the same corner (the model rows), or the logic's testbench around it;
- extracted (routed): offset_search after the OpenROAD flow, with the
  flow's own extraction.

A stretch row gates nothing. Rows still open stand in the project's pending
list, which CI prints.

.. include:: datasheet_figures.rst

The second table holds figures that no row judges, from the same run. The
decision noise is an estimate from .noise of the chain's output noise over
10 kHz to 2 GHz, referred to the input by the gain at 1 MHz. ngspice cannot
simulate the noise of a clocked circuit, so the comparator's own noise is
not included. The comparator figures come from the comparator alone, driven
as the VGA drives it. The third table gives the offset over the mismatch
samples, input-referred at code 15.

Area
----

The drawn blocks, from the same sign-off run (each one DRC clean with the
kit's deck and LVS matched in its own configuration):

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
   * - fixed_gain_stage
     - 211.0 x 238.6
     - 50,342
   * - vga_stage
     - 119.3 x 169.0
     - 20,163
   * - cmfb_amp (one of two)
     - 82.0 x 52.3
     - 4,294

The signal path takes 79,093 um2 with both CMFB amplifiers. The offset DAC
and the comparator are not drawn yet. offset_search after the flow in that
run takes 1916 um2 of standard cells, 19% of its core, in a 140.64 x 147.42
um die.

Curves
------

All curves come from the sign-off run of the tables, with stage 1 and both
CMFB amplifiers extracted.

.. figure:: plots/gain_response.png

   Gain against frequency at codes 0, 7 and 15, tt.

.. figure:: plots/gain_corners.png

   Gain at 1 MHz at codes 0, 7 and 15 over the corners.

.. figure:: plots/noise_density.png

   Input-referred noise density at 85 C, code 15, with the 200 ohm sources.

.. figure:: plots/offset_trim.png

   Input-referred offset before and after trim over the 20 mismatch samples
   at ss_cold and ss_hot.

.. figure:: plots/gain_step.png

   Output after a gain step from code 15 to 0 and back, trim code 47 nulled
   against an input offset. The vertical line is the 50 ns of the
   gain_step_settling row.

.. figure:: fixed_gain_stage_layout.png

   Layout of the fixed-gain stage.

.. figure:: vga_stage_layout.png

   Layout of the VGA stage.

.. figure:: cmfb_amp_layout.png

   Layout of the CMFB amplifier.

Model for chip simulation
-------------------------

model/tulvga_model.sv is a real-number SystemVerilog model with the IP's
pins. Analog pins are real (volts, and amperes for the bias pins) and the
code, clock and decision pins are logic. It contains:

- a gain and a single pole for each gain code, from the fixed-gain stage
  loaded by the VGA and the VGA loaded by the DAC, comparator and ADC, at the
  1 MHz tone;
- the gain's settling after a code change, a time constant from the VGA
  alone;
- the input-referred offset before trim (input_offset_v) and the VGA's
  output-side offset (output_offset_v), both zero by default;
- the DAC's differential current per bit and for the half cell, its scale at
  each gain code and the VGA load it works into;
- the comparator's offset and decision delay, with an optional decision
  noise;
- the output common mode below vdd.

Without a parameter file the model holds the tt figures. The model bench
(``signoff sim signoff/tulvga.toml model --corner C``) writes
tulvga_params.txt for corner C in its run folder, and ``+tulvga_params=FILE``
loads it. The model leaves out noise, distortion, the supply's effect beyond
a power-good test, the common-mode loops, mismatch other than the two offsets,
and the comparator's kick. The model_gain row compares it with the
transistor chain at code 15.

Calibration logic
-----------------

offset_search's self-checking testbench runs it around the model, and its
Icarus reset test fails on any unknown output after reset (logic_bench and
logic_reset rows). The logic closes through the kit's stock OpenROAD flow at
the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners with a 5% derate
and the 20 MHz clock (flow rows). ``make flow`` runs the flow alone.
