Birsta datasheet
================

Birsta is an 8-bit, 20 MS/s pipelined ADC for the I or Q baseband channel of a zero-IF receiver, on IHP SG13G2 with sg13_lv devices only. It runs from one supply of 1.14 to 1.26 V over -20 to 85 C and converts a 1 Vpp differential input at 0.6 V common mode. Six 1.5-bit stages feed a 2-bit flash, and the logic block birsta_logic aligns their decisions and applies the 0.5-bit overlap correction. There is no front sample-and-hold, because the redundancy of each stage absorbs comparator error and sampling skew within +/-Vref/4. Each stage is a flip-around MDAC with equal sampling and feedback capacitors around a folded-cascode OTA with switched-capacitor CMFB, and its sub-ADC is a pair of StrongARM comparators on a resistor ladder. The first stage carries a 4-bit trim of its reference step, set once in production through the test mode, so the finite gain of its amplifier is trimmed out instead of designed out.

::

    VINP/VINN --+--> stage1 --> stage2 --> stage3 --> stage4 --> stage5 --> stage6 --> flash
                |      | D1        | D2        | D3        | D4        | D5        | D6      | F
    TRIM[3:0] --+      +-----------+-----------+-----+-----+-----------+-----------+---------+
    TEST, F1, F0 --> stage-1 decision                 v
                                         birsta_logic --> DOUT[7:0], RAWOUT[13:0]
    CLK --> clockgen --> P1, P1E, P2, P2E, CK1, CK2 to every stage
    IBIAS, PD --> bias --> every OTA        VREFP/VREFN --> ladder --> every comparator

Each stage gives a residue of 2 Vin - D Vref with D in {-1, 0, +1} and thresholds at +/-Vref/4 (+/-125 mV), where Vref is 0.5 V differential. The corrected code is

    DOUT = 126 + sum over k = 1..6 of D_k 2^(7-k) + F

with F the flash output from 0 to 3. DOUT spans 0 to 255 without a clamp and reads 127 and 128 either side of zero input. One LSB is 3.906 mV (1 V / 256).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 20 52

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V
     - one supply for the analog blocks and the logic
   * - VINP, VINN
     - input
     - 0.6 V +/- 0.25 V
     - differential input, 1 Vpp full scale, driven through 100 ohm per side
   * - VREFP, VREFN
     - input
     - 0.85 V, 0.35 V
     - references, decoupled on chip
   * - VCM
     - input
     - 0.6 V
     - output common mode of every OTA
   * - VCMI
     - input
     - 0.30 to 0.35 V
     - input common mode of every OTA
   * - IBIAS
     - input
     - 20 uA into the pin
     - master bias current
   * - CLK
     - input
     - 20 MHz, CMOS
     - sampling clock, high is the stage-1 sampling phase
   * - PD
     - input
     - CMOS
     - power-down, active high
   * - TRIM[3:0]
     - input
     - CMOS
     - stage-1 reference step of (0.25 c - 0.5) % for code c
   * - TEST
     - input
     - CMOS
     - test mode: raw decisions on RAWOUT, forcing allowed
   * - FORCE[1:0] (F1, F0)
     - input
     - CMOS
     - with TEST high: 00 none, 01 forces D1 = -1, 10 forces 0, 11 forces +1
   * - DOUT[7:0]
     - output
     - CMOS
     - corrected code, registered on the rising edge of CLK
   * - RAWOUT[13:0]
     - output
     - CMOS
     - raw decisions of the same sample in test mode, zero otherwise

Timing
------

The clock generator derives two non-overlapping phases from CLK. P1 is the high phase of CLK and P2 the low phase, each shortened by a non-overlap gap of 0.7 to 1.5 ns. Each transmission gate conducts while either half of it does, so the gap is counted from the later of a phase and its complement turning off to the earlier of the other pair turning on, and each complement crosses within 10 ps of its phase. The early phases P1E and P2E fall 0.3 to 0.6 ns before P1 and P2 and open the top-plate switches, so every sample is taken at the early edge and the charge of the bottom-plate switches cannot reach it. The comparator clocks CK1 and CK2 rise as P1 and P2 fall, so the comparators latch after the sample is held.

.. list-table::
   :header-rows: 1

   * - Block
     - Samples
     - Amplifies
     - Comparators latch
     - birsta_logic captures the decision
   * - stages 1, 3, 5
     - P1 (CLK high)
     - P2
     - falling edge of P1
     - next rising edge of CLK
   * - stages 2, 4, 6
     - P2 (CLK low)
     - P1
     - falling edge of P2
     - next falling edge of CLK
   * - flash
     -
     -
     - falling edge of P1, end of the stage-6 amplify phase
     - next rising edge of CLK

Each comparator latch holds its decision for a whole period, and the logic captures it half a period after the edge that made it. The DOUT of a sample appears at the fifth rising CLK edge after the edge that starts its sampling phase. DOUT and RAWOUT are registered on the rising edge of CLK and hold for a whole period, so they can be taken on the falling edge of CLK.

The stage-1 comparators latch 0.3 to 0.6 ns after the MDAC has taken its sample, and the sample lags the pin by the input gate resistance times 0.41 pF. This skew is part of the +/-125 mV redundancy, together with the comparator threshold error.

Operation
---------

References and common modes
   VREFP (0.85 V) and VREFN (0.35 V) set Vref and feed both the MDAC reference switches and the comparator ladder. Each carries 21 pF of cap_cmim decoupling on chip, and VCM and VCMI carry half as much each. The testbenches drive every reference and common-mode pin from a voltage source through 10 ohm. VCM sets the output common mode of every OTA through its switched-capacitor CMFB. VCMI is the OTA input common mode, applied by the top-plate switches, and may be lowered to 0.30 V where the input pair's tail needs more headroom.

Bias
   IBIAS takes 20 uA into the pin from a current source (tied to VDD in the testbenches). The bias block mirrors it to every OTA.

Input
   The converter is specified for an input driven through 100 ohm per side, as the testbenches drive it. The stage-1 MDAC loads each side with about 0.41 pF of switched capacitance during the sampling phase. A higher source resistance adds to the tracking error and to the sampling skew against the stage-1 comparators.

Power-down and wake
   PD high turns off the bias, the ladder and every OTA, holds the clock generator, resets the comparators and clears every register of birsta_logic, so DOUT and RAWOUT read zero. The CMFB capacitors keep their charge, and the bias node of the NMOS sinks stays biased, which shortens the wake. After PD falls, the codes are valid once the wake time of the table below has passed. The wake row counts from the release of PD, with an input near full scale, until every code lies within 1.5 LSB of its settled value.

Electrical characteristics
--------------------------

The corners of the sign-off lock tie the process to one end of the supply and temperature ranges, with the resistors and capacitors on the same side as the transistors.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD
     - Temperature
     - Resistors, capacitors, HBT
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss
     - ss
     - 1.14 V
     - 85 C
     - wcs
   * - ss_cold
     - ss
     - 1.14 V
     - -20 C
     - wcs
   * - ff
     - ff
     - 1.26 V
     - -20 C
     - bcs

Each row below is one figure of the specification or of the project, with its limit and its figure at each corner where the row is run. "Extracted" means that stage1_ota, stage1_mdac, stage1_trim and the comparator are simulated from their extracted layouts and every other cell from its schematic with estimated wire loads. "Model" is the real-number model on parameters that its block simulations take at the same corner. Rows marked stretch are printed and gate nothing, and a figure marked missed stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 28 14 9 9 9 9 22

   * - Row
     - Limit
     - tt
     - ss
     - ss_cold
     - ff
     - Source, bench
   * - settling

       Stage-1 residue error 22 ns into the amplify phase, full-scale step
     - at most 2 mV
     - 0.253
     - 0.575
     - 0.343
     - 0.125
     - extracted, settling
   * - stage1_residue

       Stage-1 residue shortfall before trim, signed
     - -0.5 to 3.25 %
     - 0.91
     - 1.30
     - 0.90
     - 0.81
     - extracted, settling
   * - ota1_pm_dm

       Stage-1 OTA differential-loop phase margin
     - at least 55 deg
     - 80.8
     - 81.7
     - 82.1
     - 79.7
     - extracted, loop1
   * - ota1_pm_cm

       Stage-1 OTA common-mode-loop phase margin
     - at least 55 deg
     - 110.5
     - 112.3
     - 112.7
     - 110.6
     - extracted, loop1
   * - trim_step

       Worst departure of a trim code from its ideal step, 10 samples
     - at most 0.125 %
     - 0.081
     - 0.108
     - 0.097
     - 0.042
     - extracted, trim
   * - ota2_pm_dm

       Back-end OTA differential-loop phase margin, heavy and light load
     - at least 55 deg
     - 77.6
     - 75.4
     - 80.1
     - 77.4
     - schematic, loop2
   * - ota2_pm_cm

       Back-end OTA common-mode-loop phase margin, heavy and light load
     - at least 55 deg
     - 93.2
     - 92.8
     - 94.8
     - 93.9
     - schematic, loop2
   * - booster_pm

       Back-end booster loop phase margin, output at 0.35, 0.6 and 0.85 V
     - at least 60 deg
     - 66.8
     - 63.9
     - 68.4
     - 67.7
     - schematic, booster
   * - booster_ugf_ratio

       Booster unity gain over the main loop's crossover, output at 0.35, 0.6 and 0.85 V
     - at least 1
     - 1.222
     - 1.130
     - 1.367
     - 1.227
     - schematic, booster
   * - gain

       Interstage gain error of stages 2 to 6, 10 samples
     - at most 1 %
     - 0.20
     - 0.38
     - 0.28
     - 0.18
     - schematic, gain
   * - gain_settling

       Settling part of the interstage gain error, 10 samples
     - at most 0.15 %
     - 0.006
     - 0.066
     - 0.035
     - 0.001
     - schematic, gain
   * - threshold

       Sub-ADC threshold error, every sub-ADC, 20 samples
     - at most 70 mV
     - 39 (stage 1 23, back end 33, flash 39)
     - 39 (stage 1 23, back end 31, flash 39)
     - 43 (stage 1 25, back end 21, flash 43)
     - 39 (stage 1 23, back end 35, flash 39)
     - extracted comparator, comparator
   * - tracking

       Stage-1 sampling of a 2 MHz full-scale sine through 100 ohm, peak error
     - at most 0.14 LSB
     - 0.016
     - 0.050
     - 0.128
     - 0.005
     - extracted, tracking
   * - clock_gap_min

       Non-overlap gap, shortest
     - at least 0.7 ns
     - 1.000
     - 1.413
     - 1.313
     - 0.726
     - schematic, clockgen
   * - clock_gap_max

       Non-overlap gap, longest
     - at most 1.5 ns
     - 1.019
     - 1.436
     - 1.339
     - 0.738
     - schematic, clockgen
   * - clock_early_min

       Early-phase lead, shortest
     - at least 0.3 ns
     - 0.419
     - 0.559
     - 0.486
     - 0.319
     - schematic, clockgen
   * - clock_early_max

       Early-phase lead, longest
     - at most 0.6 ns
     - 0.421
     - 0.564
     - 0.489
     - 0.320
     - schematic, clockgen
   * - cmfb_startup

       Periods until both OTAs' output common mode stays within 20 mV of VCM, control node from 0 V and from VDD
     - at most 15 periods
     - not run
     - not run
     - 10 (10 from 0 V, 8 from VDD)
     - 13 (13 from 0 V, 8 from VDD)
     - schematic, startup
   * - function

       Worst code error from a fitted -1 dBFS sine, trimmed
     - at most 1.5 LSB
     - 0.536 (trim code 7, SNDR of the 64 samples 49.6 dB)
     - not run
     - not run
     - not run
     - extracted, function
   * - power

       From every supply, reference and bias pin at 20 MS/s
     - at most 6.2 mW
     - 1.949
     - not run
     - not run
     - not run
     - extracted, function
   * - force_leak

       Codes that move with TEST low and FORCE at 11 and 01, inputs inside D1 = 0
     - at most 0
     - 0
     - not run
     - not run
     - not run
     - extracted, function
   * - staircase

       Worst code error of 32 levels from the best-fit line, trimmed
     - at most 1.5 LSB
     - 0.534 (code 7)
     - 0.568 (code 7)
     - 0.493 (code 6)
     - 0.517 (code 6)
     - extracted, staircase
   * - wake

       From the release of PD until every code is settled
     - at most 1000 ns
     - 460.0
     - 460.0
     - 460.0
     - 460.0
     - extracted, staircase
   * - dnl

       Worst DNL at both stage-1 transitions, 1/8-LSB DC sweep, trimmed
     - at most 0.6 LSB
     - not run
     - 0.000 (0.000 at -Vref/4, 0.000 at +Vref/4, code 7)
     - not run
     - not run
     - extracted, dnl
   * - model_agreement

       Worst code difference of the model from the transistors on the staircase
     - at most 1 LSB
     - 1
     - 1
     - 1
     - 1
     - model against extracted, staircase
   * - sndr

       SNDR near fs/10 at -1 dBFS, 1024-point coherent FFT, trimmed
     - at least 46 dB
     - 48.41
     - 48.30
     - 47.50
     - 48.28
     - model, spectrum
   * - trim_model

       Share of 200 stage-1 step errors that the trim leaves more than one step from ideal
     - at most 5 %
     - **12.0** (missed)
     - **9.0** (missed)
     - **5.5** (missed)
     - **8.0** (missed)
     - model, spectrum
   * - sndr_untrimmed

       SNDR before trim (stretch)
     - at least 43 dB
     - 47.03
     - 46.92
     - 46.52
     - 47.37
     - model, spectrum
   * - sfdr

       SFDR after trim (stretch)
     - at least 58 dB
     - 65.11
     - 65.36
     - **55.00** (missed)
     - 65.32
     - model, spectrum
   * - backend_a0

       Back-end OTA open-loop gain at +/-0.175 V per side (stretch)
     - at least 55 dB
     - 70.2
     - 61.4
     - 66.7
     - 73.0
     - schematic, ota_gain_curve

The figures come from the clean-clone CI run of e60e8e8 on 2026-12-23 (``.ci/run``), in which ``signoff run`` judged every row of signoff/birsta.toml at every corner.

Logic
-----

birsta_logic is synthesisable SystemVerilog. The transistor testbenches leave it out. They record the comparator decisions and decode them with birsta_logic in Icarus, so the RTL that is synthesised is the one that makes every code of the tables above. Its power is therefore not part of the power row and is given here. The figures below come from a ``signoff sim`` run of the flow bench, which places and routes the logic with the stock OpenROAD flow of ihp-sg13g2 for a 50 ns clock, and times it at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Source, bench
   * - flow_setup

       Worst setup slack, slow and fast corners
     - at least 0 ns
     - 13.47 ns
     - routed logic, flow
   * - flow_hold

       Worst hold slack, slow and fast corners
     - at least 0 ns
     - 0.121 ns
     - routed logic, flow
   * - flow_route

       Routing and antenna violations
     - 0
     - 0
     - routed logic, flow
   * - Power at 20 MHz, the larger of the two corners
     -
     - 0.121 mW
     - routed logic, flow
   * - Die
     -
     - 116.5 x 116.5 um
     - routed logic, flow
   * - logic_reset

       Outputs unknown after reset in Icarus
     - 0
     - 0
     - RTL, logic
   * - logic_bench

       Failed checks of the self-checking bench around the model
     - 0
     - 0
     - RTL and model, logic

Test mode and RAWOUT
--------------------

TEST high puts the raw decisions of each sample on RAWOUT and lets FORCE[1:0] set the stage-1 decision. With nothing forced, DOUT is the same in both modes for the same samples. FORCE acts on the decision of the sample that is in its stage-1 sampling phase, so the testbenches change TEST and FORCE just after the rising CLK edge that starts that phase and hold them for the period. RAWOUT is registered with DOUT at the fifth rising edge, and TEST must still be high at that edge, because the register loads zero while TEST is low.

.. list-table::
   :header-rows: 1

   * - Bits
     - Contents
   * - RAWOUT[13:12]
     - D1H, D1L, stage 1
   * - RAWOUT[11:10]
     - D2H, D2L, stage 2
   * - RAWOUT[9:8]
     - D3H, D3L, stage 3
   * - RAWOUT[7:6]
     - D4H, D4L, stage 4
   * - RAWOUT[5:4]
     - D5H, D5L, stage 5
   * - RAWOUT[3:2]
     - D6H, D6L, stage 6
   * - RAWOUT[1:0]
     - F, the count of flash comparators that decided high, 0 to 3

Each stage pair is the thermometer output of its two comparators: 00 is D = -1, 01 is 0 and 11 is +1. The pair 10 can only come from a comparator error and counts as 0, so in every case D = H + L - 1. DOUT follows from RAWOUT by the formula above.

Production trim
---------------

The trim sets the stage-1 reference step so that a change of D1 moves the back end by exactly 64 codes. The tester measures the back-end change at the nominal code, picks the code from the measured error, and confirms it with a second measurement. ``birsta/trim.py`` is the reference implementation.

1. Set TRIM[3:0] to 2, the nominal step, and TEST high.
2. Apply eight DC inputs spread over one back-end LSB just below +Vref/4: 125 mV - (i + 0.5) x 3.906 mV / 8 for i = 0 to 7, that is 124.756, 124.268, 123.779, 123.291, 122.803, 122.314, 121.826 and 121.338 mV differential at 0.6 V common mode.
3. At each input, convert one sample with FORCE = 10 (D1 forced to 0) and one with FORCE = 11 (D1 forced to +1), and read RAWOUT of both. Check that RAWOUT[13:12] shows the forced D1. Several words may be averaged at each setting.
4. From each word take the back-end part B = sum over k = 2..6 of D_k 2^(7-k) + F. The change at an input is B with D1 at 0 minus B with D1 at +1.
5. Average the eight changes and take the step error e = average / 64 - 1.
6. The new code is the present code minus e / 0.25 %, rounded to the nearest integer and held to 0 to 15. A change of 63 codes (e = -1.56 %), for example, moves code 2 to code 8.
7. Set TRIM[3:0] to the new code and repeat steps 2 to 5. The step error of this second measurement is the trim residual.

Eight inputs over one back-end code resolve the change only to 1/8 code, 0.195 %, so the picked code can lie 1.28 steps from the best one. The converter's error budget carries this as 0.32 % of trim residue, 0.20 LSB of the DNL at the stage-1 transitions. The trim range covers a stage-1 step shortfall of -0.5 to 3.25 %, which the stage1_residue row holds before trim.

Plots
-----

``make plots`` draws the first four plots from the run folders of a sign-off run (``build/signoff/birsta/spec`` by default, ``SPEC_RUN`` to change it), with ``scripts/plot_datasheet.py`` and ``scripts/plot_ota_gain.py``.

.. figure:: img/datasheet_staircase.png

   The 32-level staircase at ss with its best-fit line, and the error of each level in LSB, for the transistors (extracted) and for the model at the same trim code (staircase bench, the CI run of e60e8e8).

.. figure:: img/datasheet_dnl.png

   DOUT against input and the DNL of each whole code at both stage-1 transitions at ss, from the 1/8-LSB DC sweep (dnl bench, extracted, the CI run of e60e8e8). The dotted line marks the D1 change, and the codes next to it, which the dnl row judges, are drawn in orange.

.. figure:: img/datasheet_spectrum.png

   Spectrum of the model at its worst corner, the one with the lowest SNDR, for a -1 dBFS sine of 103 cycles in 1024 samples at 20 MS/s, after trim (spectrum bench, model, the CI run of e60e8e8).

.. figure:: img/backend_ota_gain.png

   Open-loop gain of the back-end OTA against output level per side, one curve a corner (ota_gain_curve bench, schematic, the CI run of e60e8e8). The dotted lines mark +/-0.175 V and the dashed line the 55 dB of the backend_a0 stretch row.

.. figure:: img/stage1_ota_layout.png

   Layout of the stage-1 OTA, 121.4 x 245.5 um.

.. figure:: img/comparator_layout.png

   Layout of the comparator, 28.0 x 62.6 um.

.. figure:: img/stage1_mdac_layout.png

   Layout of the stage-1 MDAC, 7,786 um2, with Cs and Cf of both sides in one common-centroid array in a ring of dummies.

.. figure:: img/stage1_trim_layout.png

   Layout of the stage-1 trim array, 9,206 um2, with the units of both sides in one common-centroid array in a ring of dummies.

.. figure:: img/logic_layout.png

   birsta_logic routed by the OpenROAD flow, die 116.5 x 116.5 um.
