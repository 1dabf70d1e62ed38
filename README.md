# tulvga

tulvga is a fully differential, open-loop baseband variable-gain amplifier for
the IHP SG13G2 receiver chip. It sits between the passive mixer and the
baseband ADC, runs from the 1.2 V core supply (1.08 to 1.32 V, -20 to 85 C),
and trims its own output offset at power-up. Two transconductance-
transimpedance (TC-TI) stages set the gain: a fixed stage of about 18 dB and
a VGA stage whose binary-weighted degeneration array, set by g[3:0], gives
about 2 to 18 dB. Each stage holds its output common mode with its own
five-transistor CMFB amplifier, at a level that follows the supply so that the
PMOS mirrors keep their V_SD and the gain does not move with vdd. A 6-bit
current-steering DAC whose cells follow the gain code, a StrongARM comparator
and a SystemVerilog successive-approximation search trim the offset after
reset.

Every analog block is hand-written SPICE on sg13_lv devices, rppd resistors and
cap_cmim capacitors. The fixed-gain stage is drawn by a klayout.db script from
the kit's PCells and simulated extracted in every chain bench. The search logic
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

Figures from `.ci/run` on 2026-12-25 (`signoff run signoff/tulvga.toml` in a
fresh clone with an empty HOME, SIGNOFF OPEN, 2532 s on 8 cores). Every chain
bench simulates the fixed-gain stage extracted from its drawn layout
(capacitance only), and the other blocks on their schematics, with the search
logic co-simulated where it acts. signoff's own table labels these rows "on
the schematic", because a configuration of kind models makes no distinction.
No figure comes from a model. The specification's limits are in the last
column, and project rows are marked.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Limit |
|---|---|---|---|---|---|---|
| Gain at code 15 (dB) | 36.24 | 36.55 | 34.83 | 36.85 | 35.22 | 34.5 to 37.5 |
| -3 dB bandwidth at code 15 (MHz) | 72.1 | 85.2 | 69.3 | 73.2 | 59.9 | at least 50 |
| Peaking at code 15 (dB) | 0.001 | 0.027 | 0.000 | 0.001 | 0.001 | at most 1 (project) |
| THD, 400 mVppd, 5 MHz, 1.08 V (dBc) | -45.4 | -49.3 | -44.9 | -45.4 | -42.1 | at most -40 |
| Input noise at 10 MHz, 85 C (nV/rtHz) | 15.2 | 16.0 | 16.0 | 14.3 | 14.3 | at most 18 |
| Supply power at code 15 (mW) | 3.65 | 3.01 | 3.19 | 4.15 | 4.30 | at most 4.5 |
| DAC range, input-referred (mV) | 14.9 | 14.6 | 15.9 | 14.7 | 17.8 | at least 10 |
| Search time after reset release (ns) | 1850 | 1850 | 1850 | 1850 | 1850 | at most 2000 |
| Power-up, trim and 5 MHz tone (works) | 1 | 1 | 1 | 1 | 1 | 1 |
| CMFB phase margin, stage 1 (deg) | 63.3 | 68.1 | 70.8 | 55.0 | 61.8 | at least 45 |
| CMFB phase margin, VGA (deg) | 57.4 | 62.3 | 65.5 | 48.4 | 52.9 | at least 45 |
| DAC equaliser phase margin (deg) | 51.2 | 45.8 | 58.2 | 46.5 | 68.9 | at least 45 (project) |
| Settling to 10 mV after a gain step 15 to 0 or 0 to 15 (ns) | 39.2 | 35.0 | 36.9 | 38.0 | 43.5 | at most 50 (project) |
| Bias pins' room to vdd, worst pin (V) | 0.81 | 0.63 | 0.67 | 0.96 | 1.00 | at least 0.35 (project) |
| Residual of a 5 mV offset after power-up (uV) | 134 | 82 | 26 | 53 | 84 | at most 1000 (project) |
| Residual of a 5 mV offset after a gain change from 0 to 15 (uV) | 135 | 82 | 25 | 53 | 84 | at most 1000 (project) |

The offset rows run over 20 fixed-seed mismatch samples at ss_cold and ss_hot,
as the specification asks. At the other corners only the nominal circuit is
simulated, whose offset is the systematic one.

| Offset figure | tt (nominal) | ss_cold, 20 samples | ss_hot, 20 samples | Limit |
|---|---|---|---|---|
| Offset before trim, input-referred | 0.10 mV | 1.44 mV rms, 3.29 mV largest | 1.47 mV rms, 3.55 mV largest | reported |
| Residual offset after trim, input-referred | 100 uV | 206 uV rms, 358 uV largest | 156 uV rms, 320 uV largest | at most 1000 uV (stretch 500) |
| Output offset at code 0 after one trim at code 15 | | 39.3 mV largest | 33.5 mV largest | at most 40 mV (project) |
| Output offset at code 7 after one trim at code 15 | | 19.5 mV largest | 16.1 mV largest | at most 40 mV (project) |
| DAC step from code 31 to 32 at the output | | 21.5 mV smallest | 20.3 mV smallest | above 0 (project) |

The code-0 row keeps little margin, because the VGA mirror's output-side
offset is not scaled by the gain code (design notes). The bandwidth stretch row
(100 MHz) is printed as unmet. The drawn stage alone (`signoff run
signoff/fixed_gain_stage.toml`, SIGNOFF PASS) holds at least 283 MHz into the
VGA's input at every corner, extracted. Everything not met or not built yet is
listed in `signoff/pending`, which CI prints.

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

## Pins and levels

Top-level pins: inp inn outp outn vcm ib_fixed ib_vga ib_dac g0 g1 g2 g3 clk
en dec d0 d1 d2 d3 d4 d5 half vdd vss. The chip supplies three 10 uA bias
currents from PMOS sources on vdd, vcm at 0.7 V and the 20 MHz clock.

| Node | Level | Range over the five corners |
|---|---|---|
| inp, inn (input common mode) | 0.7 V | set by the mixer |
| vcm | 0.7 V | feeds only the DAC's reference divider |
| stage-1 outputs (VGA input common mode) | about vdd - 0.42 V, from a replica of stage 1's mirror diode | 0.61 V (ss_cold) to 0.98 V (ff_hot) |
| outp, outn (output common mode) | vdd - 0.52 V, within 35 mV | 0.54 V (ss) to 0.83 V (ff) |
| ib_fixed, ib_vga, ib_dac | one diode above vss | each leaves at least 0.63 V to vdd (ss_cold), against the 0.35 V a PMOS source needs |

The output common mode follows the supply on purpose: it leaves the VGA's
mirror and cascode the same V_SD at every supply, which keeps the gain
independent of vdd. The DAC cells and the comparator's NMOS inputs work from
the 0.54 V of ss down to the lowest swing (0.44 V). The ADC that follows must
accept this range.

During the search the logic drives the gain pins to code 15, and it passes
the user's code on once done is high. Supply, bias and vcm must be valid when
rst_n is released, because the logic waits 28 clock periods for the DAC
reference before its first trial. The search ends within 1.85 us of the
release, so the output is not valid for that long after power-up.

A change of the gain code settles like the signal path. The DAC's line does
not move with the code: its cells' groups are switched in their drains, and
an off group sinks from both outputs alike. With trim code 47, a step from
code 15 to 0 settles within 10 mV in 9 to 12 ns and a step from 0 to 15 in 35
to 44 ns over the corners (gain_step bench, project row at most 50 ns). An
AGC loop that steps the gain sees the output valid again within 50 ns, with
no new trim.

## Layout

The fixed-gain stage is drawn by layout/fixed_gain_stage.py (`make layout`,
which writes build/layout/fixed_gain_stage.gds) from the kit's PCells: a
cross-coupled quad input pair, interdigitated PMOS mirrors with dummies,
matched rppd resistors with dummies, substrate ties within 15 um of every N+
area, and every port labelled on Metal4. It measures 211.0 x 238.6 um
(50,342 um2). `signoff run signoff/fixed_gain_stage.toml` checks its DRC with
the kit's deck, its LVS and its extraction, and holds the stage alone to
stage1_bw. `make rules` measures rule LU.b and the wide-metal spacing rules
with the project's own script, because the kit's deck has no LU.b rule.

![fixed-gain stage layout](doc/fixed_gain_stage_layout.png)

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
    make test         # the unit tests of the bench measurements and the rule check

`.ci/run` runs the tests, `signoff run` on every configuration in signoff/,
the own rule check, and prints signoff/pending. A whole CI run took 2532 s
(about 42 minutes, over the 30 minutes aimed at) on 8 cores in a fresh clone
with an empty HOME. A second run, after the thd bench took its gain code from
the chain drive, gave the same figures in 3111 s. Most of it is the 45 calibration runs with the logic
co-simulated, at about 3 minutes each.
