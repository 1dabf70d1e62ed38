# tulvga

tulvga is a fully differential, open-loop baseband variable-gain amplifier for
the IHP SG13G2 receiver chip. It sits between the passive mixer and the
baseband ADC, runs from the 1.2 V core supply (1.08 to 1.32 V, -20 to 85 C),
and trims its own output offset at power-up. Two transconductance-
transimpedance (TC-TI) stages set the gain: a fixed stage of about 18 dB and
a VGA stage whose binary-weighted degeneration array, set by g[3:0], gives
about 2 to 18 dB. Each stage holds its output common mode with its own
five-transistor CMFB amplifier, at a level that follows the supply so that the
PMOS mirrors keep their V_SD. A 6-bit current-steering DAC whose cells follow
the gain code, a StrongARM comparator and a SystemVerilog
successive-approximation search trim the offset after reset.

Every analog block is hand-written SPICE on sg13_lv devices, rppd resistors and
cap_cmim capacitors. Both gain stages and the CMFB amplifier are drawn by
klayout.db scripts from the kit's PCells. Stage 1 and both CMFB amplifiers are
simulated extracted in every chain bench, the VGA in its own configuration
(see signoff/pending). The offset DAC and the comparator are not drawn yet. The search logic
is simulated with the transistors through ngspice's d_cosim and Verilator.

```
 ib_fixed              ib_vga            ib_dac       vcm (0.7 V)
 inp/inn ─► fixed_gain_stage ── mid ──► vga_stage ────────────► outp/outn ─► ADC
  200 Ω     │cmsense  ▲cmctrl  g[3:0] ──┤cmsense ▲cmctrl   ▲          │
            ▼ cmref   │                 ▼ cmref  │         │          ▼
           cmfb_amp ──┘                cmfb_amp ─┘    offset_dac   strongarm_comparator ◄─ clk
                                       g[3:0], vcm ──►   ▲ code[5:0], half  │ dec   ▲ en (busy)
                                                         └── offset_search ◄┘ ◄── clk, rst_n
```

## Results

The datasheet, doc/datasheet.rst, gives every figure at each corner with its
worst, typical and best value and what was simulated, the pins and their
levels, the start-up sequence and the main curves. The table below comes from
the same sign-off run. Chain figures are simulated with stage 1 and both CMFB
amplifiers extracted from their drawn layouts (capacitance only). The VGA, the
offset DAC and the comparator are on their schematics, and the VGA's schematic
carries no wire loads. The VGA extracted is judged in its own configuration
(vga_bw), and what it gave in the chain is in signoff/pending.
signoff's own table labels these rows "on the schematic",
because a configuration of kind models makes no distinction. Model rows come
from the real-number model, and rows with mismatch give the worst of 20
fixed-seed samples at ss_cold and ss_hot.

<!-- results: written by scripts/datasheet.py -->

From the sign-off run of .ci/run in a clean clone, 2026-12-26 at 00:21 UTC on 8 cores (SIGNOFF PASS on fixed_gain_stage, vga_stage and cmfb_amp, SIGNOFF OPEN on tulvga with only the pending gain_max_supply_ends and trim_offset_code0 missed).

| Row | Unit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit | Source |
|---|---|---|---|---|---|---|---|---|
| function_tt |  | 1 |  |  |  |  | at least 1 | extracted |
| function |  | 1 | 1 | 1 | 1 | 1 | at least 1 | extracted |
| gain_max | dB | 36.21 | 36.51 | 34.78 | 36.82 | 35.16 | at least 34.5 and at most 37.5 | extracted |
| bandwidth | MHz | 73.06 | 86.91 | 69.95 | 74.28 | 60.11 | at least 50 | extracted |
| bandwidth_stretch | MHz | 73.06 | 86.91 | 69.95 | 74.28 | 60.11 | at least 100 (stretch) | extracted |
| thd | dBc | -45.56 | -48.96 | -45.14 | -45.51 | -42.31 | at most -40 | extracted |
| noise | nV/rtHz | 15.15 | 16.00 | 16.00 | 14.35 | 14.35 | at most 18 | extracted |
| power | mW | 3.65 | 3.02 | 3.20 | 4.16 | 4.30 | at most 4.5 | extracted |
| dac_range | mV | 14.98 | 14.71 | 15.91 | 14.79 | 16.92 | at least 10 | extracted |
| gain_max_supply_ends | dB | 36.64 | 37.37 | 34.78 | 36.82 | 33.94 | at least 34.5 and at most 37.5 | extracted |
| thd_mismatch | dBc |  | -44.08 | -42.76 |  |  | at most -40 | extracted |
| cal_time | ns | 649.7 | 649.7 | 649.7 | 649.7 | 649.7 | at most 2000 | extracted |
| offset_residual | uV |  | 356.3 | 359.1 |  |  | at most 1000 | extracted |
| offset_residual_stretch | uV |  | 356.3 | 359.1 |  |  | at most 500 (stretch) | extracted |
| cmfb_fixed_phase_margin | deg | 70.17 | 75.37 | 77.80 | 61.26 | 67.22 | at least 45 | extracted |
| cmfb_vga_phase_margin | deg | 65.42 | 70.40 | 73.21 | 56.12 | 59.53 | at least 45 | extracted |
| model_gain | dB | 0.00081 | 0.00059 | 0.00089 | 0.00075 | 0.0012 | at most 0.5 | model |
| logic_bench |  | 0 |  |  |  |  | at most 0 | model |
| logic_reset |  | 0 |  |  |  |  | at most 0 | model |
| flow_violations |  | 0 |  |  |  |  | at most 0 | extracted (routed) |
| flow_setup_slack | ns | 19.17 |  |  |  |  | at least 0 | extracted (routed) |
| flow_hold_slack | ns | 0.112 |  |  |  |  | at least 0 | extracted (routed) |
| bias_pin_room (project) | V | 0.814 | 0.632 | 0.670 | 0.961 | 0.999 | at least 0.35 | extracted |
| peaking (project) | dB | 0.00049 | 0.045 | 0.00022 | 0.00067 | 0.0011 | at most 1 | extracted |
| trim_offset_code0 (project) | mV |  | 46.65 | 24.62 |  |  | at most 40 | extracted |
| trim_offset_code7 (project) | mV |  | 28.38 | 15.84 |  |  | at most 40 | extracted |
| trim_5mv_powerup (project) | uV | 165.9 | 108.8 | 10.13 | 91.50 | 224.7 | at most 1000 | extracted |
| trim_5mv_regain (project) | uV | 165.7 | 108.7 | 10.79 | 91.41 | 224.1 | at most 1000 | extracted |
| dac_equaliser_phase_margin (project) | deg | 61.01 | 55.70 | 66.64 | 56.98 | 70.06 | at least 45 | extracted |
| gain_step_settling (project) | ns | 33.87 | 31.39 | 31.93 | 33.06 | 35.04 | at most 50 | extracted |
| dac_mid_step (project) | mV |  | 26.41 | 24.07 |  |  | at least 0 | extracted |
| dac_bias_headroom (project) | V | 0.885 | 0.712 | 0.751 | 1.02 | 1.06 | at least 0.35 | extracted |
| model_gain_code15 (project) | dB | 36.20 | 36.51 | 34.78 | 36.82 | 35.16 | at least 34.5 and at most 37.5 | model |
| model_gain_code7 (project) | dB | 31.47 | 31.97 | 30.13 | 32.00 | 30.32 | at least 29 and at most 34 | model |
| model_gain_code0 (project) | dB | 19.70 | 21.66 | 18.84 | 19.77 | 17.32 | at least 16.5 and at most 23 | model |
| model_bandwidth (project) | MHz | 73.05 | 86.91 | 69.95 | 74.26 | 60.11 | at least 50 | model |
| model_dac_step (project) | uV | 477.5 | 470.7 | 506.8 | 471.2 | 532.6 | at least 317 and at most 650 | model |
| model_dac_dnl (project) | LSB | 0.044 | 0.076 | 0.059 | 0.032 | 0.025 | at most 0.5 | model |
| comparator_kick_residue (project) | uV | 0.074 | 0.077 | 0.091 | 0.064 | 0.078 | at most 50 | model |

<!-- end of results -->

The bandwidth stretch row (100 MHz) is printed as unmet. Everything not met or
not built yet is listed in `signoff/pending`, which CI prints.

## Blocks

| File | Block |
|---|---|
| ip/fixed_gain_stage.spice | stage 1, K = 1, 350 uA a branch, drawn in layout/fixed_gain_stage.py |
| ip/vga_stage.spice | VGA stage, K = 2 with a cascoded mirror, 250 uA a branch, gain code g[3:0] |
| ip/cmfb_amp.spice | common-mode feedback amplifier, one a stage |
| ip/offset_dac.spice | 6-bit offset DAC with half cell, a VGA replica at code 15 and code-switched cell groups |
| ip/strongarm_comparator.spice | StrongARM latch with SR output latch |
| ip/tulvga.spice | top level, instances only |
| rtl/offset_search.sv | offset search logic |
| rtl/offset_search_cosim.sv | the logic packed into one input and one output vector for d_cosim |
| model/tulvga_model.sv | real-number model of the chain for chip simulation, with the IP's pins |
| flow/ | offset_search through the kit's stock OpenROAD flow (`make flow`) |

The benches are plain ngspice decks in benches/. The model bench in
benches/model simulates the blocks at one corner, writes the model's
parameters, runs the model in Icarus and compares it with the transistor
chain.

## Pins and levels

The pins, their levels and the start-up sequence are in the datasheet. In
short: the chip supplies three 10 uA bias currents from PMOS sources on vdd,
vcm at 0.7 V and the 20 MHz clock, and the output common mode sits 0.52 V
below vdd so that the VGA's mirrors keep their V_SD. During the search
the logic drives the gain pins to code 15, and it passes the user's code on
once done is high. Supply, bias and vcm must be valid when rst_n is released,
and rst_n must stay low for at least 1.55 us after the supply is valid,
because the chain's common mode takes that long to settle at ss_hot.

A change of the gain code settles like the signal path. The DAC's line does
not move with the code: its cells' groups are switched in their drains, and
an off group sinks from both outputs alike. With trim code 47, a step from
code 15 to 0 settles within 10 mV in 9 to 12 ns and a step from 0 to 15 in 35
to 44 ns over the corners (gain_step bench, project row at most 50 ns). An
AGC loop that steps the gain sees the output settled again within 50 ns. The
offset that the trim leaves at lower codes is larger than at code 15
(datasheet, Gain change).

## Layout

Three analog blocks are drawn, each by its own short script in layout/ from
the kit's PCells (`make layout` writes build/layout/BLOCK.gds), with the
kit's layers, PCell placement, via cuts and pin labels shared in
layout/kit.py. Every port is labelled on Metal4.

| Block | Script | Size (um) | Area (um2) | Matching |
|---|---|---|---|---|
| fixed_gain_stage | layout/fixed_gain_stage.py | 211.0 x 238.6 | 50,342 | cross-coupled quad input pair, interdigitated PMOS mirrors and matched rppd resistors with dummies |
| vga_stage | layout/vga_stage.py | 119.3 x 169.0 | 20,163 | common-centroid quad input pair, 1:2 interdigitated mirrors and cascodes, degeneration array from one unit rppd with dummies, tails and sinks in a common-centroid array |
| cmfb_amp | layout/cmfb_amp.py | 82.0 x 52.3 | 4,294 | ABBA input pair and mirror load with dummies, one cell for both stages |
| Signal path, with two CMFB amplifiers | | | 79,093 | the offset DAC and the comparator are not drawn yet |

Each block has its own configuration in signoff/ (kind analog), which checks
its DRC with the kit's deck, its LVS and its extraction (capacitance only),
holds one row on the block alone and plants one layout fault that LVS must
catch: stage1_bw (stage 1 into the VGA input), vga_bw (the VGA driven by
the drawn stage 1 and loaded as in the chain) and cmfb_ugf (the amplifier's
unity-gain frequency into the VGA's translator). In the run of the results
table they give 282.1 MHz (at least 150, ss_hot), 56.4 MHz (at least 55,
ff_hot) and 1.65 MHz (at least 0.8, ss_hot) at their worst corners, all
extracted. `make rules` measures rule
LU.b and the wide-metal spacing rules on every drawn block with the
project's own script, as the specification asks. It also catches a case
that the kit's deck passes: two 0.5 um Metal1 lines 0.20 um apart over a
5 um run, which the kit's M1.e rule gives no item for.

![fixed-gain stage layout](doc/fixed_gain_stage_layout.png)

![VGA stage layout](doc/vga_stage_layout.png)

![CMFB amplifier layout](doc/cmfb_amp_layout.png)

## Sign-off

The project needs `signoff`, the sign-off command installed on the machine
(`signoff help`). It runs the benches in benches/ at the five corners of the
specification, the trim rows over 20 fixed-seed mismatch samples, and holds
each figure to its limit. Only a run whose last line reads SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending
list.

`make crossings` (outside CI) runs the shortest benches at the crossings of
the specification's ranges. Its results are in doc/crossings.rst.

## Getting started

On a fresh machine of the project's kind (ngspice 45, Verilator, KLayout with
its Python module, signoff and the IHP SG13G2 kit under $PDK_ROOT), these two
commands install the Debian packages that are missing, build the logic and the
layout, and run:

    make function     # the main job: power-up, trim and a 5 MHz tone at tt, with its figures
    make test         # the unit tests of the bench measurements, the model bench and the rule check

Other targets: `make flow` (the logic through OpenROAD), `make logic` (its
testbench and reset test), `make crossings`, and `make datasheet RUN='...'`,
which writes the datasheet's tables, this README's results and the curves in
doc/plots from the last `make signoff`.

`.ci/run` runs the tests, `signoff run` on every configuration in signoff/,
the own rule check, and prints signoff/pending, its own wall time and the CPU
time (user and system) of everything it ran. The run of the results table
took 1252 s of wall time and 8396 s (140 minutes) of CPU time on 8 cores,
against the aim of 150 CPU-minutes. On 2 cores that is about 70 minutes.
