Crossings of the ranges
=======================

The corners of the lock tie the process to one end of the supply and temperature ranges: slow silicon runs at 1.14 V and at 85 C or -20 C, fast silicon at 1.26 V and -20 C, and the resistors and capacitors follow the transistors. The specification asks that each block's shortest bench also runs once, outside CI, at the crossings that its ranges allow. This page records that run and what each crossing printed against each row's limit.

Configuration
-------------

``crossings/crossings.toml`` includes ``signoff/birsta.toml`` and adds the crossing corners. It lies outside ``signoff/``, so CI, which runs ``signoff run`` on every configuration in ``signoff/``, never picks it up, and it is used only with ``signoff sim``. ``make crossings`` runs ``make extracted`` and then every block bench at the five crossings below, writing to ``build/crossings/``. The drawn cells (stage1_ota, stage1_mdac, stage1_trim and comparator) are simulated from their extracted layouts with the fingers merged, every other cell from its schematic with estimated wire loads.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - res, cap
     - hbt
   * - ss_cold_hv
     - ss
     - 1.26 V
     - -20 C
     - wcs
     - wcs
   * - ff_hot_lv
     - ff
     - 1.14 V
     - 85 C
     - bcs
     - bcs
   * - ff_rc_wcs
     - ff
     - 1.26 V
     - -20 C
     - wcs
     - bcs
   * - ss_rc_bcs
     - ss
     - 1.14 V
     - 85 C
     - bcs
     - wcs
   * - sf_cold_hv
     - sf
     - 1.26 V
     - -20 C
     - bcs
     - bcs

The first four are the crossings that the specification names: slow and cold at the high supply, fast and hot at the low supply, and the passives against the transistors on either side. sf_cold_hv is added because, on the design before the comparator's source degeneration, it gave the flash comparators their largest threshold error, 107.5 mV without mismatch against 102.5 mV at the lock's ff corner and 87.5 mV at fs_cold_hv (comparator bench, ``--samples 0``). The comparator's input, reference and tail devices are NMOS and its reset devices PMOS, and slow NMOS with fast PMOS at cold and the high supply moved the flash most. The other skewed corners tried (fs_cold_hv, sf_hot_lv, fs_hot_lv, see Skewed process) were not worse than the five above for any block.

Benches run without mismatch (``--samples 0``), except where a mismatch row's nominal figure left less than half its margin: gain at every crossing (10 samples, about 7 CPU-seconds a run), trim at ss_cold_hv and ff_rc_wcs (10 samples), and comparator at ff_hot_lv and ss_rc_bcs (20 samples). Where the nominal figure already misses, samples were not run. The whole-converter benches (function, staircase, dnl) are not block benches and were not run. The bias cell is in every bench.

Results
-------

Run: ``make crossings CROSSINGS_JOBS=6`` at commit ebda517 on 2026-12-23, with the gain-boosted back-end OTA, the stage-1 OTA with its CMS port and cascodes at half the bias density, the clock generator whose gaps are read at the transmission gates, and the comparator with its larger latch NMOS, drawn cells extracted. The figures are the worst of the run at each crossing, from the samples where the row says so and otherwise without mismatch (``nominal``). A figure in bold misses its row.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12 12

   * - Row (bench)
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ff_rc_wcs
     - ss_rc_bcs
     - sf_cold_hv
   * - settling (settling), mV
     - at most 2
     - 0.223
     - 0.391
     - 0.177
     - 0.508
     - 0.155
   * - stage1_residue (settling), %
     - -0.5 to 3.25
     - 0.818
     - 1.16
     - 0.814
     - 1.44
     - 0.834
   * - ota1_pm_dm (loop1), deg
     - at least 55
     - 82.3
     - 78.5
     - 81.4
     - 77.9
     - 79.9
   * - ota1_pm_cm (loop1), deg
     - at least 55
     - 107.8
     - 112.5
     - 107.4
     - 115.8
     - 110.9
   * - trim_step (trim, 10 samples), %
     - at most 0.125
     - 0.116
     - 0.0343 nominal
     - 0.117
     - 0.0254 nominal
     - 0.0314 nominal
   * - ota2_pm_dm (loop2), deg
     - at least 55
     - 80.0
     - 65.5
     - 79.9
     - 61.6
     - 76.6
   * - ota2_pm_cm (loop2), deg
     - at least 55
     - 92.6
     - 92.7
     - 92.2
     - 94.1
     - 94.0
   * - booster_pm (booster, three output levels), deg
     - at least 60
     - 67.7
     - 60.0
     - 68.8
     - **56.8**
     - 65.4
   * - booster_ugf_ratio (booster, three output levels)
     - at least 1
     - 1.38
     - 1.06
     - 1.33
     - **0.991**
     - 1.22
   * - gain (gain, 10 samples), %
     - at most 1
     - 0.174
     - 0.246
     - 0.177
     - 0.346
     - 0.178
   * - gain_settling (gain, 10 samples), %
     - at most 0.15
     - 0.0022
     - 0.0759
     - 0.0011
     - 0.0502
     - 0.00222
   * - backend_a0 (ota_gain_curve, stretch), dB
     - at least 55
     - 72.9
     - 63.2
     - 73.6
     - 61.4
     - 72.6
   * - threshold (comparator, 20 samples), mV
     - at most 70
     - 21 nominal
     - 45
     - 13 nominal
     - 35
     - 19 nominal
   * - clock_gap_min (clockgen), ns
     - at least 0.7
     - 1.05
     - 0.943
     - 0.747
     - 1.37
     - 0.862
   * - clock_gap_max (clockgen), ns
     - at most 1.5
     - 1.07
     - 0.956
     - 0.759
     - 1.39
     - 0.874
   * - clock_early_min (clockgen), ns
     - at least 0.3
     - 0.399
     - 0.427
     - 0.315
     - 0.57
     - 0.348
   * - clock_early_max (clockgen), ns
     - at most 0.6
     - 0.401
     - 0.431
     - 0.317
     - 0.572
     - 0.351
   * - cmfb_startup (startup, both starts), periods
     - at most 15
     - 11
     - 13
     - 11
     - 12
     - 13

The comparator figure is the worst of its three cases, and the stage pairs that latch on the same edge are simulated beside stage 1 and the back end. With 20 samples the back end sets it at ff_hot_lv and the flash at ss_rc_bcs.

Misses
------

No block stopped working at a crossing, and no run was void. Every row of the lock holds at all five crossings. Two project rows miss at ss_rc_bcs, where the back-end booster is slowest against the main loop:

booster_pm and booster_ugf_ratio
   56.8 deg (output at 0.85 V) and a ratio of 0.99 (output at 0.35 V) against 60 deg and 1. The bcs capacitors speed up the main loop (crossover 62 to 77 MHz) while the booster, loaded by MOS gates only, slows with the temperature and the low supply (68 to 80 MHz). ff_hot_lv, the other hot crossing at 1.14 V, holds both rows with 0.04 deg and 6 % to spare. Closing ss_rc_bcs needs a faster booster folding node and so more booster current, and two tries with more current lost margin or unity gain (``doc/attempts/gain_5.txt``). The gain row, which the boosters serve, reads at most 0.35 % there, and loop2 61.6 deg. Both cases stay listed in ``signoff/pending``.

The misses of the previous run are closed: gain (1.44 % at ff_hot_lv and 1.81 % at ss_rc_bcs) by the boosted back end, stage1_residue (3.28 % at ss_rc_bcs) by the stage-1 cascodes, which took its sinks and CMFB sources out of triode there (1.44 %, well inside the trim range with a step to spare), and cmfb_startup (16 periods) by the stage-1 refresh capacitors of twice the sense capacitors (13 periods at most). backend_a0, a stretch row, now reads 61.4 dB at worst. The clock generator's smallest gap is 0.747 ns at ff_rc_wcs and its largest lead 0.572 ns at ss_rc_bcs.

Skewed process
--------------

Before the fifth crossing was chosen, the clock generator, settling, loop2, ota_gain_curve and startup benches ran at four skewed corners, and trim and comparator at two of them, all without mismatch. Cold corners take bcs passives and hot corners wcs, the sides that are fast or slow with the supply and temperature.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 14 14

   * - Figure (bench)
     - Limit
     - sf_cold_hv
     - fs_cold_hv
     - sf_hot_lv
     - fs_hot_lv
   * - clock_gap_min (clockgen), ns
     - at least 0.7
     - 0.869
     - 0.906
     - 1.171
     - 1.236
   * - clock_early_max (clockgen), ns
     - at most 0.6
     - 0.376
     - 0.373
     - 0.505
     - 0.510
   * - settling (settling), mV
     - at most 2
     - 0.128
     - 0.127
     - 0.390
     - 0.324
   * - stage1_residue (settling), %
     - -0.5 to 3.25
     - 1.00
     - 0.94
     - 1.64
     - 1.60
   * - ota2_pm_dm (loop2), deg
     - at least 55
     - 68.2
     - 68.2
     - 69.6
     - 69.7
   * - backend_a0 (ota_gain_curve), dB
     - at least 55
     - 51.9
     - 52.0
     - 46.9
     - 46.8
   * - cmfb_startup (startup), periods from 0 V
     - at most 15
     - 16
     - 14
     - 16
     - 15
   * - trim_step (trim), %
     - at most 0.125
     - 0.029
     - 0.031
     -
     -
   * - threshold (comparator), mV
     - at most 70
     - 107.5
     - 87.5
     -
     -

These runs used the same cells and configuration with ``signoff sim crossings/crossings.toml -j 2 BENCH --corner CORNERS --samples 0``, on 2026-12-22 at commit 74f35b7 with the configuration of c4bf4fa, drawn cells extracted. The comparator at the lock's ff corner ran in the same way for the comparison above.

Run time
--------

Seconds of each run folder of the ``make crossings`` run at ebda517 (``scripts/cpu_table.py``), which are CPU-seconds while the cores are not oversubscribed. Three other simulation jobs shared the machine during the run, so the figures move with its load. The whole target took about 16 minutes of wall time on six jobs, ``make extracted`` included.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Seconds
   * - nominal, ten benches at five crossings
     - 65
     - 1,558
   * - gain_samples
     - 50
     - 350
   * - trim_samples
     - 20
     - 729
   * - comparator_samples
     - 40
     - 1,741
   * - total
     - 175
     - 4,378
