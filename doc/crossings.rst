Crossings of the ranges
=======================

The corners of the lock tie the process to one end of the supply and temperature ranges: slow silicon runs at 1.14 V and at 85 C or -20 C, fast silicon at 1.26 V and -20 C, and the resistors and capacitors follow the transistors. The specification asks that each block's shortest bench also runs once, outside CI, at the crossings that its ranges allow. This page records that run and what each crossing printed against each row's limit.

Configuration
-------------

``crossings/crossings.toml`` includes ``signoff/birsta.toml`` and adds the crossing corners. It lies outside ``signoff/``, so CI, which runs ``signoff run`` on every configuration in ``signoff/``, never picks it up, and it is used only with ``signoff sim``. ``make crossings`` runs ``make extracted`` and then every block bench at the five crossings below, writing to ``build/crossings/``. The drawn cells (stage1_ota, stage1_mdac, stage1_trim and comparator) are simulated from their extracted layouts with the fingers merged, every other cell from its schematic with estimated wire loads. loop1 gives no figure on the extracted stage-1 OTA (see Voided runs), so it also runs with ``--schematic``.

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

The first four are the crossings that the specification names: slow and cold at the high supply, fast and hot at the low supply, and the passives against the transistors on either side. sf_cold_hv is added because it gave the flash comparators their largest threshold error, 107.5 mV without mismatch against 102.5 mV at the lock's ff corner and 87.5 mV at fs_cold_hv (comparator bench, ``--samples 0``). The comparator's input, reference and tail devices are NMOS and its reset devices PMOS, and slow NMOS with fast PMOS at cold and the high supply moved the flash most. The other skewed corners tried (fs_cold_hv, sf_hot_lv, fs_hot_lv, see Skewed process) were not worse than the five above for any block.

Benches run without mismatch (``--samples 0``), except where a mismatch row's nominal figure left less than half its margin: gain at every crossing (10 samples, about 7 CPU-seconds a run), trim at ss_cold_hv and ff_rc_wcs (10 samples), and comparator at ff_hot_lv and ss_rc_bcs (20 samples). Where the nominal figure already misses, samples were not run. The whole-converter benches (function, staircase, dnl) are not block benches and were not run. The bias cell is in every bench.

Results
-------

Run: ``make crossings`` at commit c4bf4fa on 2026-12-22. The figures are the worst of the run at each crossing, nominal unless the row says samples. A figure in bold misses its row.

.. list-table::
   :header-rows: 1
   :widths: 22 12 13 13 13 13 14

   * - Row (bench)
     - Limit
     - ss_cold_hv
     - ff_hot_lv
     - ff_rc_wcs
     - ss_rc_bcs
     - sf_cold_hv
   * - settling (settling), mV
     - at most 2
     - 0.145
     - 0.301
     - 0.159
     - 0.306
     - 0.128
   * - stage1_residue (settling), %
     - -0.5 to 3.25
     - 0.87
     - 2.05
     - 0.85
     - 3.09
     - 1.00
   * - ota1_pm_dm (loop1, schematic), deg
     - at least 55
     - 86.9
     - 74.5
     - 83.7
     - 74.9
     - 81.1
   * - ota1_pm_cm (loop1, schematic), deg
     - at least 55
     - 102.7
     - 105.2
     - 100.5
     - 114.2
     - 100.3
   * - trim_step (trim), nominal, %
     - at most 0.125
     - 0.105
     - 0.027
     - 0.106
     - 0.021
     - 0.029
   * - trim_step (trim), 10 samples, %
     - at most 0.125
     - 0.111
     -
     - 0.111
     -
     -
   * - ota2_pm_dm (loop2), deg
     - at least 55
     - 71.4
     - 65.1
     - 70.9
     - 65.1
     - 68.2
   * - ota2_pm_cm (loop2), deg
     - at least 55
     - 95.1
     - 95.9
     - 94.0
     - 100.3
     - 93.5
   * - gain (gain), nominal, %
     - at most 1
     - 0.73
     - **1.30**
     - 0.75
     - **1.56**
     - 0.76
   * - gain (gain), 10 samples, %
     - at most 1
     - 0.87
     - **1.54**
     - 0.91
     - **1.79**
     - 0.90
   * - backend_a0 (ota_gain_curve, stretch), dB
     - at least 55
     - **51.9**
     - **46.6**
     - **52.1**
     - **44.4**
     - **51.9**
   * - threshold (comparator), nominal, mV
     - at most 70
     - **78.5**
     - 45.5
     - **87.5**
     - 40.5
     - **107.5**
   * - threshold (comparator), 20 samples, mV
     - at most 70
     -
     - 64.5
     -
     - 55.5 of 19, one run void
     -
   * - clock_gap_min (clockgen), ns
     - at least 0.7
     - 1.088
     - 0.963
     - 0.769
     - 1.410
     - 0.869
   * - clock_gap_max (clockgen), ns
     - at most 1.5
     - 1.092
     - 0.969
     - 0.771
     - 1.413
     - 0.876
   * - clock_early_min (clockgen), ns
     - at least 0.3
     - 0.418
     - 0.445
     - 0.327
     - 0.591
     - 0.376
   * - clock_early_max (clockgen), ns
     - at most 0.6
     - 0.420
     - 0.446
     - 0.328
     - 0.592
     - 0.376
   * - cmfb_startup (startup), periods from 0 V and from VDD
     - at most 15
     - 13, 7
     - **18**, 7
     - **16**, 7
     - 15, 7
     - **16**, 8

The comparator figure is the worst of its three cases. At the crossings where it misses, the flash sets it, while stage 1 reads at most 11.5 mV and the back end at most 40.5 mV without mismatch, and 28.5 and 36.5 mV with 20 samples.

Misses
------

No block stopped working at a crossing. The rows below miss, each for a cause that also misses at a corner of the lock, so they are listed rather than kept as new rows, and none of the cells concerned was changed here.

gain
   1.54 % at ff_hot_lv and 1.79 % at ss_rc_bcs (worst of 10 samples), 1.30 % and 1.56 % without mismatch. The back-end OTA's gain at +/-0.175 V per side is 46.6 and 44.4 dB there (ota_gain_curve), against 51.9 to 52.1 dB at the cold crossings, so the miss follows the temperature and the low supply and not the process. It is the miss already listed at ss (1.74 %), and its fix lies in the back-end OTA.

threshold
   78.5 mV at ss_cold_hv, 87.5 mV at ff_rc_wcs and 107.5 mV at sf_cold_hv without mismatch, all from the flash, whose comparators are moved by their own kickback on the stage-6 output. It is the miss already listed at ff, tt and ss_cold, and its fix lies in the comparator. At ff_hot_lv the row holds with 20 samples (64.5 mV). At ss_rc_bcs one of the 20 samples stopped with a time step too small at vrefp, the fault already seen at ss_cold, so the row has no figure there. The other 19 read at most 55.5 mV.

cmfb_startup
   From a control node at 0 V the back-end output common mode needs 18 periods at ff_hot_lv and 16 at ff_rc_wcs and sf_cold_hv, against 15. It settles 8 mV (ff_hot_lv) and 15 mV (ff_rc_wcs and sf_cold_hv) below VCM, so it enters the 20 mV window late. It is the miss already listed at ff (17 periods, 16 mV below VCM), and its fix lies in the back-end OTA or the bias.

backend_a0
   The stretch row reads 44.4 to 52.1 dB at every crossing against 55 dB, as it does at the corners of the lock (46.4 dB at ss). It gates nothing.

The clock generator holds every clock row at every crossing, so it was not changed. Its smallest gap, 0.744 ns at the lock's ff corner, stays the smallest, because every crossing is slower than fast silicon at -20 C and 1.26 V with bcs capacitors. The early lead comes closest to its window at ss_rc_bcs, 0.592 ns against 0.6 ns. stage1_residue reads 3.09 % at ss_rc_bcs, 0.16 % inside the trim's range. The two largest residue errors are at the crossings with bcs capacitors at 85 C and 1.14 V.

Voided runs
-----------

loop1 on the extracted stage-1 OTA gave no figure at any crossing: the measures ugf_cm and phu_cm found nothing, because signoff rewrites the deck's probe of a sense-capacitor plate inside the extracted cell into a node that does not exist. This is the tool row already in ``signoff/pending``, and the margins above come from the same bench with ``--schematic``.

Comparator sample 17 at ss_rc_bcs stopped at 384 ns with a time step too small at vrefp, which voids the run and leaves the threshold row without a figure at that crossing.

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

Seconds of each run folder of the ``make crossings`` run (``scripts/cpu_table.py``), which are CPU-seconds while the cores are not oversubscribed. An earlier run of the same trim samples read 1,509 s against 2,059 s here, so these figures move with the machine's load. The whole target took 3,209 s of wall time on two cores, ``make extracted`` included.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Seconds
   * - nominal, nine benches at five crossings
     - 50
     - 1,478
   * - loop1_schematic
     - 5
     - 115
   * - gain_samples
     - 50
     - 444
   * - trim_samples
     - 20
     - 2,059
   * - comparator_samples
     - 40
     - 2,217
   * - total
     - 165
     - 6,313
