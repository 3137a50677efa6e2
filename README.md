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

The figures below come from the clean-clone CI run of e60e8e8 (`.ci/run`, `signoff run` on every configuration in `signoff/`). stage1_ota, stage1_mdac, stage1_trim and comparator are drawn, and every bench that holds them simulates their extracted layouts (Magic's capacitance extraction with the parallel fingers merged, see Layout). Every other cell is schematic with estimated wire loads. "Extracted" below marks figures that rest on the drawn cells, and "model" those of the real-number model, whose parameters the same bench simulates at its corner. `doc/datasheet.rst` gives every figure at every corner.

| Row | Limit | Worst figure | Where | Netlist | Bench |
|---|---|---|---|---|---|
| settling | 2 mV | 0.575 mV | ss | extracted | settling |
| stage1_residue (project row) | -0.5 to 3.25 % | 0.81 to 1.30 % | every corner | extracted | settling |
| ota1_pm_dm, ota1_pm_cm | 55 deg | 79.7 and 110.5 deg | ff, tt | extracted | loop1 |
| trim_step | 0.125 % | 0.108 % at ss | 10 samples | extracted | trim |
| ota2_pm_dm, ota2_pm_cm | 55 deg | 75.4, 92.8 deg, worse of the heavy and light load | ss | schematic | loop2 |
| gain | 1 % | 0.38 % | ss, 10 samples | schematic | gain |
| gain_settling (project row) | 0.15 % | 0.066 % | ss, 10 samples | schematic | gain |
| booster_pm, booster_ugf_ratio (project rows) | 60 deg, 1 | 64.0 deg and 1.13 | ss, output at 0.35 to 0.85 V | schematic | booster |
| threshold | 70 mV | 43 mV at ss_cold (flash); stage 1 25 mV, back end 35 mV; mean + 4 sigma at most 38.3, 50.5 and 69.6 mV | every corner, 20 samples | extracted comparator | comparator |
| tracking (project row) | 0.14 LSB | 0.128 LSB at ss_cold; 0.050 at ss | every corner | extracted | tracking |
| function | 1.5 LSB | 0.536 LSB, trim code 7, SNDR of the 64 samples 49.6 dB | tt | extracted | function |
| power | 6.2 mW | 1.95 mW | tt | extracted | function |
| force_leak (project row) | 0 | 0 codes | tt | extracted | function |
| staircase | 1.5 LSB | 0.568 LSB at ss (trim codes 6 and 7) | every corner | extracted | staircase |
| model_agreement | 1 LSB | 1 LSB | every corner | model against extracted | staircase |
| wake | 1000 ns | 460 ns | every corner | extracted | staircase |
| dnl | 0.6 LSB | 0 LSB at both transitions (1/8 LSB resolution, trim code 7) | ss | extracted | dnl |
| sndr | 46 dB | 47.50 dB | ss_cold | model | spectrum |
| sndr_untrimmed, sfdr (stretch) | 43 dB, 58 dB | 46.52 dB at ss_cold; 55.0 dB at ss_cold, missed | every corner | model | spectrum |
| trim_model | 5 % | 12 % at tt, 9 % at ss, 8 % at ff, 5.5 % at ss_cold, missed | every corner | model | spectrum |
| clock rows (project) | gap 0.7 to 1.5 ns, lead 0.3 to 0.6 ns | gap 0.726 to 1.436 ns, lead 0.319 to 0.564 ns, read at the transmission gates | every corner | schematic | clockgen |
| cmfb_startup (project) | 15 periods | 13 at ff from 0 V; 8 to 10 otherwise | ss_cold, ff | schematic | startup |
| logic_reset, logic_bench | 0 | 0 unknown outputs, 0 failed checks | | RTL, and RTL around the model | logic |
| flow_setup, flow_hold, flow_route | 0 | 13.47 ns, 0.121 ns, 0 violations | slow, fast | routed logic | flow |

Every planted fault was caught in the CI run: ota1_tail_ratio by stage1_residue (5.02 % at ss), backend_cs_unit by sndr (32.8 to 33.0 dB), logic_overlap_carry by logic_bench (3,547 failed checks), and layout_tail_via by the LVS of `signoff/stage1_ota.toml`. The back-end OTA's open-loop gain against output level is plotted in `doc/img/backend_ota_gain.png`, and its stretch row (55 dB at +/-0.175 V per side) reads 61.4 dB at ss. `python3 scripts/threshold_spread.py SPEC_FOLDER` prints the mean, sigma, mean + 4 sigma and worst sample of every sub-ADC threshold from the comparator runs of a sign-off run. The function bench gave the same figures (0.544 LSB, SNDR 49.69 dB, trim code 6) with a maximum time step of 1 ns and of 0.5 ns (`BIRSTA_TMAX=0.5e-9`), and the settling bench moved by less than 1 uV (`signoff sim` runs at tt before an earlier CI run, on the design before the bias-line restart).

## Getting started

The project needs `signoff` (the sign-off command installed on the machine), ngspice 45 with libngspice, Icarus Verilog and Python 3 with numpy and pytest; the Makefile installs the Python packages when they are missing. `signoff run` ends with its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

Run the whole converter at the typical corner (trim and a 64-sample sine):

    make function

Run the tests (the Icarus reset test of the logic and the pytest suite of the product code):

    make test

`make extracted` draws the four stage-1 cells from their scripts and extracts them, which every sign-off run needs. `.ci/run` runs the tests, `make extracted` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

Other targets: `make spectrum` runs the model's spectrum bench at tt, `make model-budget BUDGET_CORNER=ss` prints the SNDR that each error source alone takes from the model, `make logic` runs the reset test and the self-checking logic bench, `make flow` takes birsta_logic through the OpenROAD flow, `make crossings` runs the block benches at the crossings of the ranges, and `make plots` redraws the datasheet's plots from a sign-off run.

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
| stage1_mdac | flip-around MDAC, Cs = Cf = 4 x 50 fF per side in one common-centroid array in a ring of dummies, bottom-plate sampling with early-opening top plates, three-level reference selection, transmission gates |
| stage1_trim | binary array of 15 cap_cmim units of 1.15 um plus two on the other side's bus per side (code 0 at -0.5 %), common centroid in a ring of dummies, behind a 15.9 fF (p) and 15.1 fF (n) bridge sized on the extracted cell, its reference bus and code switches |
| stage1_ota | folded-cascode OTA, PMOS input pair, sinks carrying the whole tail current, cascodes at half the current density of the bias cascodes, switched-capacitor CMFB with refresh capacitors twice the sense capacitors and the sense plates on a port of their own (CMS, joined to CMC in the stage), power-down |
| backend_mdac | the back-end MDAC, Cs = Cf = 100 fF per side |
| backend_ota | the stage-2 to stage-6 OTA, 80 uA tail and sinks, its NMOS cascodes gain-boosted by one single-ended booster a side that holds the folding node at VBF, the CMS port of stage1_ota, and a port pair (BOOSTP, CASP) that lets a bench break one booster loop |
| comparator | StrongARM with input and reference pairs, 1 kohm source degeneration, NAND SR latch |
| ladder | 8-segment rppd ladder with decoupled taps and power-down switches |
| stage1_force | the force multiplexer of stage 1, from sg13g2 standard cells |
| decision | thermometer decoding and reference-switch drivers from sg13g2 standard cells, in every stage |
| clockgen | non-overlapping phases and their complements, each complement within 10 ps of its phase, early phases for the NMOS top-plate switches, from sg13g2 standard cells |
| bias | mirrors of IBIAS and cascode biases, VBF (the sink node of its NMOS unit) for the back-end boosters, weak power-down clamps that leave VBN biased |

`rtl/birsta_logic.sv` captures the decisions, aligns them, applies the overlap correction and drives RAWOUT. The transistor benches do not model the logic: they write the decision waveforms, and `birsta/decode.py` runs `birsta_logic` on them in Icarus, so the RTL decodes every transistor run. The production trim procedure, the staircase, DNL and spectrum measures are in the Python package `birsta/`.

`model/birsta_model.sv` is a real-number model of the analog top around the same `birsta_logic`, run in Icarus by `birsta/model.py`. Each stage decides against its two thresholds and gives G Vin curve(Vout) - (G/2) D step Vref, with a settling error, seeded noise and, in stage 1, the tracking error of the input network. `birsta/characterise.py` simulates its parameters at the bench's corner, in about 50 CPU-seconds at tt: gains, gain curves and trim steps from AC analyses of each stage in its amplify phase, gain and settling from a six-period transient into the next stage, noise from .noise (an estimate, because ngspice's transient devices are silent), thresholds from the comparator bench with five bisection steps, and tracking from the tracking bench. The staircase bench runs the model at its corner and trim code beside the transistors for model_agreement, and the spectrum bench runs the trim, a 1024-point sine and the trim over 200 step errors on it.

## Layout

stage1_ota, comparator, stage1_mdac and stage1_trim are each drawn by a short KLayout Python script in `layout/` with the kit's PCells, created one at a time, and the kit's standard cells read at build time. Every script reads its device sizes from the cell's SPICE file, so a size change needs no edit to a script. `make layout` writes `build/gds/CELL.gds`, and `make layout-images` redraws the OTA and comparator plots in `doc/img/`. Matched devices are common-centroid with dummies: the OTA's input pair, tail and sink mirrors, the comparator's input and reference pairs (cross-coupled), Cs and Cf of both sides in one array, and the trim units of both sides in another, each array in a ring of dummy units.

Each drawn cell has a configuration of kind analog (`signoff/CELL.toml`, with the corners of the lock) that holds DRC in the kit's KLayout deck, LVS, a capacitance-only extraction and one row of its own. All four ended in SIGNOFF PASS in the CI run. `make extracted` runs `signoff extract` on each of them and merges the parallel fingers of Magic's netlist back into one device each (`scripts/merge_fingers.py`), keeping every wiring capacitance, and `signoff/birsta.toml` simulates those netlists. Magic lists every finger as a device of its own, 350 MOS in place of 29 in the stage-1 OTA. Where a merged device matches exactly one schematic device by model and nets, it takes that device's name, so that an operating-point printout of an extracted run can be read against the schematic. No bench refers to a device inside a drawn cell, because the extraction may name it differently: a loop that must be broken inside a cell is broken at a port of its own (CMS of the OTAs).

| Cell | Area | Own row, worst corner |
|---|---|---|
| stage1_ota | 121.4 x 248.1 um | open-loop gain 46.3 dB at ss (at least 40 dB) |
| comparator | 32.2 x 83.2 um | decision time 0.89 ns at ss_cold (at most 1.5 ns) |
| stage1_mdac | 7,786 um2 | Cs/Cf ratio error 0.005 % (at most 0.25 %) |
| stage1_trim | 9,206 um2 | trim unit error 2.3 % (at most 3 %) |

The planted fault layout_tail_via leaves out one via of the OTA's tail and is caught by LVS of `signoff/stage1_ota.toml`. ota1_tail_ratio changes the OTA's SPICE file, so its build step remakes the layout and the extraction, and it is still caught by stage1_residue on the extraction, now at ss only (5.2 %, settling bench at the four corners of the lock on the patched copy), because the wider stage-1 cascodes leave a quarter of the tail current enough headroom elsewhere.

## Logic

The reset test (`sim/reset_tb.sv`) and the self-checking logic bench (`sim/logic_tb.sv`) run in Icarus as one command, the bench logic. The logic bench drives two copies of the model, one in normal mode and one in test mode, with a sine, a ramp beyond both ends, random inputs, every force code and PD raised in mid-run, and checks DOUT against an independent sum of the decisions, RAWOUT against the decisions, and that both modes give the same code when nothing is forced. The planted fault logic_overlap_carry (an overlap adder that drops its carry) gave 3,547 failed checks in the faults check of the CI run.

`scripts/flow.py` (`make flow`, and the bench flow) takes birsta_logic through the kit's stock OpenROAD flow on ihp-sg13g2 and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate on a 50 ns clock. In the CI run, the routed logic had a worst setup slack of 13.47 ns (PD recovery at the falling-edge captures, slow corner), a worst hold slack of 0.121 ns (fast corner) and no routing or antenna violations, on a die of 116.5 x 116.5 um with 61 flip-flops. The flow's power report at 20 MHz gives 0.121 mW at the fast corner with its default switching activity; this is the logic alone, not part of the transistor power row. The routed logic is drawn in `doc/img/logic_layout.png`.

## Simulation time

The whole-converter benches take the bias levels from a first operating point with PD low, start the transient with every CMFB control node at VBP and every OTA output at VCM, hold PD high for the first 0.1 ns to clear the logic, and run six periods before the trim. The solver is method=trap with KLU, reltol 1e-3, trtol 10, a maximum step of 1 ns and a node shunt of 1e11 ohm. Each whole-converter run prints its CPU seconds and ngspice's counters (`rusage all`) per period. The staircase at tt (87 periods) took 7.5 s a period with two other simulations on the eight cores, and 948 Newton iterations, 160 accepted and 32 rejected time points a period with trtol 7, or 896, 142 and 25 with trtol 10, with the same codes. The 3 ns after each of the two clock edges take about 80 % of the iterations, the quiet parts of the phases about 3 a point at the 1 ns maximum step.

Run lengths: the staircase and function benches pick the trim code as a tester does and leave its confirmation to the dnl bench (87 and 96 periods in place of 103 and 112); the dnl bench runs its coarse search while the trim words come out of the pipeline and its confirmation while the coarse words do (107 periods in place of 117); the trim bench warms up for six periods in place of eight (26 periods, step_error_pct within 0.003 % of eight at tt and ss_cold). The trim bench loads stage 1 with the sampling side of stage 2 (its MDAC and its comparators' gates), which leaves out the stage-2 OTA, decision cell and latches that act only after the residue is read: 38 % less CPU time at tt, residues within 0.05 mV. It runs gear, after two void runs on trap at a crossing. The comparator bench integrates with gear, which runs the comparator decisions that stopped trap with a time step too small, starts the back-end and flash operating points with source stepping at once, and finds each threshold in seven bisection steps to 1 mV. signoff starts the benches in the order of the rows of the limits file, so the whole-converter runs start after the comparator bench, about 11 minutes into the run on eight cores. Tried and dropped, with their records in doc/failures.rst: reltol 2e-3 (14 % fewer iterations, equal codes, residues within 0.06 mV), trtol 14 (12 % fewer) and chgtol 1e-13, which each stopped a converter bench with a time step too small in the clock generator, itl4 20, abstol 1e-10 and vntol 1e-5 (within 1.3 % of the iterations of the default), and one trim zero for all sixteen codes.

The clean-clone CI run of e60e8e8 took 1,853 s of wall time on eight cores and about 12,780 CPU-seconds: 12,094 in the run folders of `signoff/birsta.toml` (`scripts/cpu_table.py`, a run is one ngspice thread and the cores were not oversubscribed), 521 in the fault runs and about 160 for the tests, the layouts and the four analog configurations. That is over the 12,600 of the plan and the 30 minutes asked, by about 1 % and 3 %, and a machine of two cores would need about 107 minutes, inside CI's 120. The comparator bench grew by 1,470 CPU-seconds with the stage pairs that latch on the same edge and its warm-up, and the booster bench added 291. The whole-converter runs printed 7.4 to 8.2 s of CPU per 50 ns period at 927 to 1,009 Newton iterations with eight simulations on eight cores, against the plan's 6 s on an idle core (cpu-budget in `signoff/pending`). CPU seconds move with the load on the host, while ngspice's counters don't.

| Bench | Runs | CPU-seconds | Plan |
|---|---|---|---|
| comparator (stage 1, back end and flash in turn, each stage case with the two other pairs that latch on its edge) | 80 | 3,679 | 2,400 |
| staircase, with the model's characterisation at its corner | 4 | 3,023 | 2,700 |
| dnl | 2 | 1,679 | 1,450 |
| trim (26 periods, stage 1 and the sampling side of stage 2) | 40 | 1,391 | 2,000 |
| function | 1 | 778 | 650 |
| booster, gain, settling, loop2, clockgen, startup, loop1, ota_gain_curve, tracking | 80 | 1,121 | 1,300 |
| spectrum on the model, with its characterisation | 4 | 362 | 400 |
| faults ota1_tail_ratio, backend_cs_unit, logic_overlap_carry | 9 | 521 | 800 |
| flow and logic | 2 | 60 | 500 |
| analog configurations, tests and layouts | | about 160 | 400 |

## Open items

Every part of the specification is built. `signoff/pending` lists the rows that are not met, each with its best figure: trim_model at every corner (three recorded attempts, doc/attempts/trim_model_*.txt; four conversions an input on the model are not built yet), the booster rows at the crossing ss_rc_bcs, and the CPU budget. The block benches were run once outside CI at the crossings of the specification's ranges (`make crossings`, record in `doc/crossings.rst`). The design review of the plan and its status is in `doc/design_review.rst`, the design failures met so far are in `doc/failures.rst`, and `doc/datasheet.rst` is the converter's reference manual.
