# Birsta

Birsta is an 8-bit, 20 MS/s pipelined ADC for the I or Q baseband of a zero-IF radio receiver, on IHP SG13G2 with sg13_lv devices (1.14 to 1.26 V, -20 to 85 C). Six 1.5-bit stages and a 2-bit flash convert a 1 Vpp differential input at 0.6 V common mode. There is no front sample-and-hold: the 0.5-bit redundancy of each stage absorbs comparator error and sampling skew within +/-Vref/4. The first stage carries a 4-bit trim of its reference step, a binary cap_cmim array behind a series bridge capacitor on the summing node, set once in production through the test mode, so the finite gain of its amplifier is trimmed out instead of designed out.

```
 VINP/VINN --+--> stage1 --> stage2 --> stage3 --> stage4 --> stage5 --> stage6 --> flash
             |      | D1        | D2        | D3        | D4        | D5        | D6      | F
 TRIM[3:0] --+      +-----------+-----------+-----+-----+-----------+-----------+---------+
 TEST, F1, F0 --> stage-1 decision                 v
                                      birsta_logic --> DOUT[7:0], RAWOUT[13:0]
 CLK --> clockgen --> P1, P1E, P2, P2E, CK1, CK2 to every stage
 IBIAS, PD --> bias --> every OTA        VREFP/VREFN --> ladder --> every comparator
```

## Results

Every figure below is from the transistor schematic with estimated wire loads (no layout is drawn yet), simulated in ngspice by `signoff`. The run that made each figure is named beside it.

| Row | Limit | Worst figure | Where | Bench |
|---|---|---|---|---|
| settling | 2 mV | 0.28 mV | every corner | settling |
| stage1_residue (project row) | 3.25 % | 1.80 % | every corner | settling |
| ota1_pm_dm, ota1_pm_cm | 55 deg | 78.2, 88.7 deg | every corner | loop1 |
| trim_step | 0.125 % | 0.077 % | every corner, 2 samples (ss_cold 7) | trim |
| ota2_pm_dm, ota2_pm_cm | 55 deg | 64.4, 87.4 deg | every corner | loop2 |
| gain | 1 % | 1.49 % at ss, missed; 0.88 % elsewhere | every corner, 10 samples | gain |
| threshold | 70 mV | 22.5 mV | every corner, 20 samples | comparator |
| function | 1.5 LSB | 0.72 LSB (trim code 6, SNDR of the 64 samples 47.2 dB) | tt | function |
| power | 6.2 mW | 1.89 mW | tt | function |
| staircase | 1.5 LSB | 0.53 LSB (trim codes 4 to 7) | every corner | staircase |
| wake | 1000 ns | 710 ns | every corner | staircase |
| dnl | 0.6 LSB | 0.00 LSB at both transitions (1/8 LSB resolution) | ss | dnl |
| clock rows (project) | gap 0.7 to 1.5 ns, lead 0.3 to 0.6 ns | gap 0.738 to 1.460 ns, lead 0.328 to 0.584 ns | every corner | clockgen |
| logic_reset | 0 | 0 unknown outputs | Icarus | logic |
| model_agreement, sndr, trim_model, logic_bench, flow rows | | not built yet | | |

The figures come from the CI run described under Simulation time (`signoff run` on a clean clone), except trim_step, which comes from `signoff sim` runs after the operating-point fix (10 samples at tt before it gave 0.076 %), and stage1_residue, a row added after that run and measured by `signoff sim` of the settling bench at every corner. The back-end OTA open-loop gain against output level is plotted in `doc/img/backend_ota_gain.png`, and its stretch row (55 dB at +/-0.175 V per side) reads 48.7 dB at ss.

## Getting started

The project needs `signoff` (the sign-off command installed on the machine), ngspice 45 with libngspice, Icarus Verilog and Python 3 with numpy and pytest; the Makefile installs the Python packages when they are missing. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the whole converter at the typical corner (trim, confirmation and a 64-sample sine):

    make function

Run the tests (the Icarus reset test of the logic and the pytest suite of the product code):

    make test

`.ci/run` runs the tests and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V | one supply for analog and logic |
| VINP, VINN | input | 0.6 V +/- 0.25 V | differential input, driven through 100 ohm |
| VREFP, VREFN | input | 0.85 V, 0.35 V | references, 21 pF each on chip |
| VCM, VCMI | input | 0.6 V, 0.35 V | output and amplifier-input common mode |
| IBIAS | input | 20 uA into the pin | master bias current |
| CLK | input | 20 MHz | high is the stage-1 sampling phase |
| PD | input | CMOS | power-down: bias, ladder and OTAs off, clock held, CMFB charge kept, logic cleared |
| TRIM[3:0] | input | CMOS | stage-1 reference step of (0.25 c - 0.5) % for code c |
| TEST | input | CMOS | test mode: raw decisions on RAWOUT, forcing allowed |
| FORCE[1:0] | input | CMOS | with TEST high: 01 forces D1 = -1, 10 forces 0, 11 forces +1 |
| DOUT[7:0] | output | CMOS | corrected code, 126 + sum D_k 2^(7-k) + F |
| RAWOUT[13:0] | output | CMOS | {D1H, D1L, ..., D6H, D6L, F[1:0]} of the same sample in test mode, zero otherwise |

DOUT of a sample appears at the fifth rising CLK edge after the edge that starts its sampling phase.

## Blocks

Each leaf block is one hand-written SPICE subcircuit in `cells/`. The levels in `levels/` hold only instances and estimated wire loads (the kit's cparasitic).

| Cell | Contents |
|---|---|
| stage1_mdac | flip-around MDAC, Cf = 4 x 50 fF and Cs 0.5 % smaller per side, bottom-plate sampling with early-opening top plates, three-level reference selection, transmission gates |
| stage1_trim | binary array of 15 smallest cap_cmim units behind a 10.4 fF bridge per side, its reference bus and code switches |
| stage1_ota | folded-cascode OTA, PMOS input pair, switched-capacitor CMFB, power-down |
| backend_mdac | the back-end MDAC, Cs = Cf = 100 fF per side |
| backend_ota | the stage-2 to stage-6 OTA |
| comparator | StrongARM with input and reference pairs, NAND SR latch |
| ladder | 8-segment rppd ladder with decoupled taps and power-down switches |
| decision | thermometer decoding, force multiplexer and reference-switch drivers from sg13g2 standard cells |
| clockgen | non-overlapping phases with early phases, from sg13g2 standard cells |
| bias | mirrors of IBIAS and cascode biases, power-down clamps |

`rtl/birsta_logic.sv` captures the decisions, aligns them, applies the overlap correction and drives RAWOUT. The transistor benches do not model the logic: they write the decision waveforms, and `birsta/decode.py` runs `birsta_logic` on them in Icarus, so the RTL decodes every transistor run. The production trim procedure, the staircase, DNL and spectrum measures are in the Python package `birsta/`.

## Simulation time

The analog top (about 1,400 MOS devices, PSP through OSDI) takes 13.6 s of CPU per 50 ns clock period on one thread at tt, printed as `sec_per_period` by `signoff sim signoff/birsta.toml function --corner tt` while seven other simulations shared the eight cores. Runs with more simulations than cores gave 18.6 to 19.4 s. Either figure is above the 6 s that the plan allowed, so the whole-converter benches were cut to what the rows need: one power-up of 16 periods, the wake cycle only in the staircase bench, no flush after the trim confirmation, and one sample per staircase level and per DNL point. A staircase run is about 120 periods, a DNL run about 140 and the function run about 130.

Most of the time is device evaluation (85 % of a transient). ngspice caps its step at the print step of `.tran`, so the benches print at 1 ns and keep the default relative tolerance, which halved the run time against 0.1 ns and 1e-4 and moved residues by less than 10 uV.

A whole CI run (`.ci/run` in a clean clone, eight cores) took 3,321 s of wall time. It failed on two items that were mended afterwards: two trim runs at ss_cold that lost their operating point, and the planted fault, which the settling row could not catch (doc/failures.rst). The block benches with mismatch samples take the first half of the run and the whole-converter benches the second, and on a machine with two cores the run would take well over the 120 minutes that CI allows.

## Open items

`signoff/pending` lists every row that is not met yet, with its best figure, and every part of the specification that is not built yet (the real-number model, the layouts and their extraction, the OpenROAD flow, the logic bench and two planted faults). The design review of the plan and its status is in `doc/design_review.rst`, and the design failures met so far are in `doc/failures.rst`.
