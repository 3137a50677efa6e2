Design review
=============

The plan was reviewed before design work by reviewers who had only the requirements and the plan. Each finding below was shown with a failing case, the plan was changed, and the last column names the test or run that now covers it. A second review of the plan (cases S1 and S2) was taken along with the first transistor landing.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Noise of 0.15 LSB rms and 0.5 LSB peak of tracking distortion, each at its first allocation, put the model at 44.5 to 45.0 dB against the 46 dB row.
     - misses a row
     - Errors are budgeted as powers: noise 0.08 LSB rms, tracking 0.14 LSB peak at 2 MHz, back-end gain and step 0.5 %, 47.3 dB in total.
     - sndr and sfdr rows on the model at every corner, and make model-budget, which prints the SNDR that each source alone takes
   * - R2
     - 60 dB over +/-0.25 V at ss_cold needs gm ro of 63 from four devices 25 mV past their knee.
     - misses a row
     - Back-end A0 of 55 dB (beta A of 250) over the used residue, output devices near 0.08 V overdrive with L of 0.5 um or more. Case S2 widens the range.
     - gain row at every corner with 10 samples, and the plot of open-loop gain against output level
   * - R3
     - A second wake for the trim code and a 176-period dnl run broke the CPU budget.
     - misses the CI aim
     - The picked trim code is applied in the same ngspice run through libngspice. dnl is one run for each transition. Whole-converter benches set minutes = 60.
     - staircase, function and dnl benches, and the seconds per period in the README
   * - R4
     - The PMOS input pair near minimum length leaves only 0.10 to 0.14 V for its tail at -20 C.
     - margin
     - Tail sized for VDSsat of 0.1 V or less, VCMI may go down to 0.30 V.
     - settling and loop1 at ss_cold, loop1 prints the tail VDS
   * - R5
     - The MDAC sample lags the pin by R times 0.41 pF, which the redundancy budget left out.
     - margin
     - Skew is 0.6 ns plus R C with R of 1 kohm or less at mid-rail at ss_cold, and the threshold is measured through the real input network.
     - threshold row, whose bench drives the stage-1 comparators through 100 ohm, the MDAC gates and capacitors and the ladder
   * - R6
     - Swapping the inputs of an SC CMFB maps the circuit onto itself, so the planted fault cmfb_polarity could not be caught.
     - blocks CI
     - Replaced by ota1_tail_ratio, one finger of four in the stage-1 tail mirror. Settling still holds at a quarter of the tail current, so the fault is caught by the residue error before trim.
     - faults check on spec:stage1_residue
   * - R7
     - With the switches frozen the CMFB control node has no DC path, so .op leaves the common-mode loop open.
     - blocks four rows
     - The loop benches take the control nodes from a clocked transient, hold them through a DC-only path for .op and .ac, and break the loop with a Tian probe.
     - loop1 and loop2, which fail when the output common mode is more than 20 mV from VCM
   * - R8
     - The pins have no reset, so DOUT is unknown for four periods in Icarus.
     - misses a row
     - PD clears every register of birsta_logic.
     - reset test in Icarus (make logic)
   * - R9
     - A clock running through power-down writes an unbiased level onto the CMFB capacitors, and a converter with its OTAs off reads 127 or 128 at mid-scale.
     - misses a row
     - PD holds the clock generator, the CMFB capacitors keep their charge, Cr is at least 0.3 Cc, and wake is measured near full scale.
     - wake row of the staircase bench
   * - R10
     - A 48-point sweep spans +/-11.7 mV and can miss the stage-1 transition.
     - row met for the wrong reason
     - A coarse search on the raw D1 centres the sweep, and the measure fails when D1 does not change inside it.
     - dnl bench, and the unit test in which the transition lies outside the record
   * - R11
     - Eight inputs resolve the step only to 1/8 code, so the picked code can be 1.28 steps off.
     - margin
     - Trim residue budgeted at 0.32 % and 0.20 LSB.
     - dnl row, and trim-procedure tests with step errors of both signs
   * - S1
     - At 3 kohm of input-gate resistance at ss_cold, tracking distortion costs the real converter 2.6 dB, while the model has no input for it and still reads 47.7 dB.
     - misses a row unseen
     - The stage-1 input gates are sized for 0.85 kohm at mid-rail at ss_cold. The model must take a measured tracking error from a stage1_mdac bench that samples a 2 MHz sine through 100 ohm at every corner.
     - tracking bench and its project row at every corner, whose time constant and third-order term the model takes through the characterisation; with the input gates made twice as wide it reads 0.128 LSB at ss_cold against 0.14
   * - S2
     - Normal residues reach +/-0.5 V differential, while gain was required only to +/-0.35 V, so an amplifier that falls to 40 dB at 0.22 V per side passes the planned gain bench with 2.2 % of real error.
     - misses a row unseen
     - The gain row is measured with residues out to +/-0.5 V differential, mismatch included, at every corner.
     - gain row

Review of the first landing
---------------------------

The first transistor landing and the plan change that followed it (equal stage-1 capacitors, no force logic in the back end, a CPU budget per bench) were reviewed once more. Cases L1 to L10 come from the landed design and P1 to P5 from the changed plan.

.. list-table::
   :header-rows: 1
   :widths: 5 35 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1, P5
     - Stage-1 Cs was 0.5 % smaller than Cf, which the specification does not allow. Two further trim units on the bridge node would cut each unit to 0.230 % with the 10.4 fF bridge and fail trim_step from code 9 up.
     - departs from the specification
     - Cs equals Cf. Two fixed trim units take the opposite reference and set code 0 at -0.5 %, and the bridge grows to keep 0.25 % a unit.
     - trim_step and stage1_residue rows
   * - L2
     - The function bench held each input flat for a period, so no transistor run saw the comparator skew or the input tracking.
     - row met for the wrong reason
     - The function bench drives a continuous sine through 100 ohm, 7 cycles in 64 samples at -1 dBFS, and prints the SNDR of its samples beside the function figure.
     - function row (sndr_db printed)
   * - L3
     - The threshold row measured the stage-1 comparators only, while the back-end and flash comparators latch on a node held by an OTA with a quarter of stage 1's capacitance, and the comparator outputs were loaded by an 8 fF estimate.
     - row met for the wrong reason
     - The comparator bench also drives a back-end pair and the flash from their previous stage in its amplify phase, each comparator loaded by its decision cell, and the row takes the worst of every sub-ADC.
     - threshold row
   * - L4
     - Every bench started the CMFB control nodes from an initial condition near their steady state, so start-up from an unbiased loop was never shown.
     - misses a requirement unseen
     - A start-up bench starts both OTAs' control nodes at 0 V and at VDD, and the project row cmfb_startup asks for the output common mode within 20 mV of VCM within 15 periods at ss_cold and ff.
     - cmfb_startup row
   * - L5, P2
     - Each NMOS sink carried less than the tail current, so a full-scale step cut a cascode off and the rising output slewed on the output-branch current alone. At 1.49 % the back-end gain error would take the model's SNDR at ss to about 45 dB.
     - misses a row
     - Each sink carries at least the tail current in both OTAs. The gain bench prints the part of the gain error due to incomplete settling, and the gain row was measured again at every corner with its samples.
     - gain row and doc/attempts/gain_4.txt
   * - L6
     - stage1_residue took an absolute value and so accepted an error that the trim cannot correct.
     - row met for the wrong reason
     - The figure is signed (the step that the trim must add) and the row holds it to -0.5 to +3.25 %.
     - stage1_residue row
   * - L7
     - The README quoted trim_step from runs of 2 and 7 samples instead of the CI run's 10.
     - wrong figure in a document
     - The README quotes each figure from the run that it names.
     - README results
   * - L8
     - loop1 and loop2 printed the loop gain at 1 kHz, where the node shunts and the 1 MH holds of the operating point still load the loop.
     - wrong figure
     - The loop gain is printed at 100 kHz, above those corners and below the dominant pole.
     - loop1 and loop2 (loop_gain_dm_db)
   * - L9
     - Stage 6 drove only the three flash comparators and rang with 35 % overshoot, and no bench showed the back-end margins at that load.
     - misses a row unseen
     - Stage 6 drives an MDAC-sized load, and loop2 shows the margins at the lightest and the heaviest back-end load.
     - ota2_pm_dm and ota2_pm_cm rows
   * - L10
     - Without a maximum step, ngspice's steps reached 3 ns in the amplify phase, half the period of the stage-6 ringing.
     - figure not resolved
     - The whole-converter and settling benches give a maximum step of 1 ns, and their figures were compared once with 0.5 ns.
     - BIRSTA_TMAX run of the function bench and a 0.5 ns copy of the settling bench
   * - P1
     - The fault ota1_tail_ratio patches the SPICE file, while a drawn cell is simulated from the layout built before the patch.
     - blocks CI
     - The fault's build step reruns the layout scripts and the extraction, and the layout script reads its sizes from the SPICE file.
     - faults check of spec:stage1_residue
   * - P3, P4
     - The CPU budget left out the model's characterisation, the analog configurations, start-up, tracking and the back-end comparators, and one work order could spend the whole budget.
     - misses the CI aim
     - Every bench has a line in the budget, and the CPU seconds of each bench are recorded in the README from the CI run.
     - README, simulation time
   * - V1
     - At ss the back-end OTA's NMOS cascode was in triode at an output of 0.354 V and its PMOS cascode at 0.852 V, the CMFB sources were in triode at every level, and A0 was 49.4 dB at mid-scale, so the gain error read 1.58 % against 1 %, which neither a larger feedback factor nor bias could close.
     - misses a row
     - One single-ended booster a side (PMOS-input folded cascode, 4 uA tail) holds each folding node at VBF, the sink node of the bias cell's NMOS unit brought out as a bias line, so it needs no common-mode loop of its own. The main NMOS cascodes shrank to 12/0.5 um, the PMOS cascodes to 80/1 um, the CMFB sources to 1.75 bias units, and 45 fF on each output keeps the main crossover below the boosters. The OTA has CMS like stage1_ota and a port pair that breaks one booster loop.
     - gain row with 10 samples at every corner and at ff_hot_lv and ss_rc_bcs (doc/attempts/gain_5.txt), gain_settling, booster_pm and booster_ugf_ratio at three output levels, loop2 at both loads
   * - V2
     - loop1 probed a node inside a cap_cmim and altered its inner resistor. On the extraction the alter cut the sense capacitors off the control node and the probe hung on a new floating node, so the common-mode loop was measured open.
     - wrong figure
     - stage1_ota brings its sense-capacitor plates and refresh switches out on CMS, joined to CMC in levels/stage1.sp. loop1 breaks the common-mode loop between CMS and CMC, and no bench reaches inside a kit device.
     - ota1_pm_dm and ota1_pm_cm on the extraction at every corner
   * - V3
     - The clockgen bench timed P1 against P2 only, while P1B and P2B came from inverters one stage ahead of the P1 and P2 buffers. At ff the gap that the transmission gates see was 0.703 ns against the 0.733 ns printed.
     - margin
     - Each gap is read as the earlier of a phase and its complement turning on minus the later of the other pair turning off. The complements come through three tapered inverters and cross within 10 ps of their phases, small capacitors on the delay lines centre the gap and the lead, and the unused early complements P1EB and P2EB are gone.
     - clock_gap_min, clock_gap_max, clock_early_min and clock_early_max at every corner and crossing
   * - V4
     - On a fresh clone make function stopped at once, because the extracted netlists of the drawn cells did not exist yet.
     - blocks a user
     - Every make target that simulates the drawn cells depends on make extracted, which takes seconds.
     - make function in a fresh clone with an empty HOME
   * - V5
     - The last crossings run missed gain at ff_hot_lv and ss_rc_bcs, stage1_residue at ss_rc_bcs (3.28 % against 3.25 %), cmfb_startup at two crossings (16 periods against 15) and voided one comparator sample.
     - margin
     - The boosted back end holds gain at every crossing. The stage-1 cascodes run at half the bias density, which took the sinks and CMFB sources out of triode at ss_rc_bcs (residue shortfall 1.44 %, a step to spare many times over), and refresh capacitors twice the sense capacitors start the CMFB within 13 periods. Every comparator sample ran. The booster rows miss at ss_rc_bcs (56.8 deg, ratio 0.99) and stay listed in signoff/pending.
     - make crossings, recorded in doc/crossings.rst
   * - V13
     - The comparator bench loaded the taps with passive gate load for the comparators outside its case, although the stage-3 and stage-5 pairs latch on the same edge as stage 1 on the same taps (stage-1 thresholds at tt +130 and -112 mV alone, +122 and -104 mV with them), and the threshold sigma was 10 to 12 mV against the planned 7 mV, so the flash read mean + 4 sigma of 67 mV at ss_cold.
     - margin
     - Each stage case simulates the two other pairs on its edge at zero residue. The latch NMOS are 4/0.26 um and the degeneration resistors 2 um wide (sigma 5 to 10 mV), the latch tracks of the drawn cell are balanced (its 10 mV offset is gone), and the back-end and flash searches start after three warm-up periods.
     - threshold row, and scripts/threshold_spread.py on its run folders (mean + 4 sigma per case)
   * - V14
     - No transistor bench drove FORCE with TEST low, so a force multiplexer whose TEST input was lost would pass every row.
     - misses a fault unseen
     - The function bench converts two inputs inside D1 = 0 unforced and then forced the far way with TEST low (FORCE 01 at +99.6 mV, 11 at -99.6 mV), where a leak takes the residue 0.2 V past the back end's range, and counts the codes that differ.
     - force_leak row at tt; a copy with the AND gate's TEST input tied to its other input read 2 (codes 153 to 127 and 102 to 128)

Each fix of the L and P cases has run in the clean-clone CI run of b672589. threshold (L3), cmfb_startup (L4) and wake were met there since the comparator's source degeneration, the half-size dummies on the back-end CMFB node and the restart of the bias lines.

The V cases come from a review of the landing of 83a4f1a, which read its netlists, decks, layout scripts and run folders. Their fixes ran in the clean-clone CI run named in the README, where gain (V1), ota1_pm_dm and ota1_pm_cm on the extraction (V2), the clock rows read at the gates (V3), threshold with the edge-mate pairs (V13) and force_leak (V14) are met at every corner that they run at, and in ``make crossings`` (V5). The booster rows miss at the crossing ss_rc_bcs and stand in ``signoff/pending``.
