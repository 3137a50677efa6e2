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

The first four are the crossings that the specification names: slow and cold at the high supply, fast and hot at the low supply, and the passives against the transistors on either side. sf_cold_hv is added because, on the design before the comparator's source degeneration, it gave the flash comparators their largest threshold error, 107.5 mV without mismatch against 102.5 mV at the lock's ff corner and 87.5 mV at fs_cold_hv (comparator bench, ``--samples 0``). The comparator's input, reference and tail devices are NMOS and its reset devices PMOS, and slow NMOS with fast PMOS at cold and the high supply moved the flash most. The other skewed corners tried (fs_cold_hv, sf_hot_lv, fs_hot_lv, see Skewed process) were not worse than the five above for any block.

Benches run without mismatch (``--samples 0``), except where a mismatch row's nominal figure left less than half its margin: gain at every crossing (10 samples, about 7 CPU-seconds a run), trim at ss_cold_hv and ff_rc_wcs (10 samples), and comparator at ff_hot_lv and ss_rc_bcs (20 samples). Where the nominal figure already misses, samples were not run. The whole-converter benches (function, staircase, dnl) are not block benches and were not run. The bias cell is in every bench.

Results
-------

Run: ``make crossings`` at commit 8c2d483 on 2026-12-22, with the trim bench then on trap and the comparator's layout dummy still in its merged extraction (the draws of the mismatch samples follow the device list, so they differ from later runs). The figures are the worst of the run at each crossing, nominal unless the row says samples. A figure in bold misses its row.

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
     - 0.127
     - 0.308
     - 0.100
     - 0.266
     - 0.089
   * - stage1_residue (settling), %
     - -0.5 to 3.25
     - 0.87
     - 2.00
     - 0.85
     - **3.28**
     - 1.00
   * - ota1_pm_dm (loop1, schematic), deg
     - at least 55
     - 86.9
     - 75.0
     - 83.7
     - 74.3
     - 80.9
   * - ota1_pm_cm (loop1, schematic), deg
     - at least 55
     - 108.1
     - 112.9
     - 106.8
     - 109.5
     - 109.8
   * - trim_step (trim), nominal, %
     - at most 0.125
     - 0.105
     - 0.034
     - 0.096
     - 0.017
     - 0.021
   * - trim_step (trim), 10 samples, %
     - at most 0.125
     - 0.117
     -
     - 0.108 of 8 on trap, two runs void; 0.108 on gear, all 10
     -
     -
   * - ota2_pm_dm (loop2), deg
     - at least 55
     - 71.3
     - 65.3
     - 70.9
     - 64.9
     - 68.2
   * - ota2_pm_cm (loop2), deg
     - at least 55
     - 87.6
     - 92.8
     - 87.2
     - 93.8
     - 90.7
   * - gain (gain), nominal, %
     - at most 1
     - 0.71
     - **1.31**
     - 0.72
     - **1.66**
     - 0.75
   * - gain (gain), 10 samples, %
     - at most 1
     - 0.82
     - **1.44**
     - 0.83
     - **1.81**
     - 0.85
   * - backend_a0 (ota_gain_curve, stretch), dB
     - at least 55
     - **51.9**
     - **46.7**
     - **52.1**
     - **44.0**
     - **51.9**
   * - threshold (comparator), nominal, mV
     - at most 70
     - 27
     - 27
     - 19
     - 21
     - 27
   * - threshold (comparator), 20 samples, mV
     - at most 70
     -
     - 47
     -
     - 49 of 19, one run void
     -
   * - clock_gap_min (clockgen), ns
     - at least 0.7
     - 1.088
     - 0.963
     - 0.769
     - 1.411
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
     - 12, 8
     - **16**, 12
     - 12, 7
     - **16**, 13
     - 14, 7

The comparator figure is the worst of its three cases. Without mismatch the flash sets it at four crossings and the back end at ff_hot_lv (27 mV); with 20 samples stage 1 reads at most 47 mV, the back end 43 mV and the flash 45 mV at ff_hot_lv. The source degeneration of the comparator took the flash from 78.5 to 107.5 mV down to 19 to 27 mV at the crossings where it missed before.

The comparator bench was run again at 949561c, with the stage pairs that latch on the same edge simulated beside stage 1 and the back end, three periods of warm-up before the back-end and flash searches, and the larger latch NMOS (``signoff sim crossings/crossings.toml comparator``, ``-j 2``). Without mismatch it read 21, 27, 19, 19 and 23 mV at ss_cold_hv, ff_hot_lv, ff_rc_wcs, ss_rc_bcs and sf_cold_hv, the back end setting the figure at ff_hot_lv. With 20 samples all 40 runs gave a figure: 41 mV at ff_hot_lv (back end; stage 1 27 mV, flash 35 mV) and 37 mV at ss_rc_bcs (flash; stage 1 25 mV, back end 35 mV). The largest mean + 4 sigma there (``scripts/threshold_spread.py``) is 62.6 mV, on the upper back-end threshold at ff_hot_lv.

Misses
------

No block stopped working at a crossing. The rows below miss. None of them is a new row, and none of the cells concerned was changed here.

gain
   1.44 % at ff_hot_lv and 1.81 % at ss_rc_bcs (worst of 10 samples), 1.31 % and 1.66 % without mismatch. The back-end OTA's gain at +/-0.175 V per side is 46.7 and 44.0 dB there (ota_gain_curve), against 51.9 to 52.1 dB at the cold crossings, so the miss follows the temperature and the low supply and not the process. It is the miss already listed at ss, and its fix lies in the back-end OTA.

stage1_residue
   3.28 % at ss_rc_bcs (ss transistors with bcs capacitors, 1.14 V, 85 C) against the trim range's 3.25 %, where the design before the bias-line restart read 3.09 %. The residue error is largest at the crossings with bcs capacitors at 85 C and 1.14 V. A residue error 0.03 % beyond the range leaves the trim at code 15 one step short, which the DNL budget of the stage-1 transitions does not carry.

cmfb_startup
   From a control node at 0 V the output common mode needs 16 periods at ff_hot_lv and at ss_rc_bcs, against 15 (the stage-1 OTA sets both, and its output settles 9 and 10 mV above VCM). Before the back-end CMFB dummies the worst crossing read 18 periods.

backend_a0
   The stretch row reads 44.0 to 52.1 dB at every crossing against 55 dB, as it does at the corners of the lock. It gates nothing.

The clock generator holds every clock row at every crossing. Its smallest gap, 0.744 ns at the lock's ff corner, stays the smallest, and the early lead comes closest to its window at ss_rc_bcs, 0.592 ns against 0.6 ns.

Voided runs
-----------

loop1 on the extracted stage-1 OTA gave no figure at any crossing: the measures ugf_cm and phu_cm found nothing, because signoff rewrites the deck's probe of a sense-capacitor plate inside the extracted cell into a node that does not exist. This is the tool row already in ``signoff/pending``, and the margins above come from the same bench with ``--schematic``.

Trim samples 5 and 9 at ff_rc_wcs stopped on trap with a time step too small at 579.8 ns, as the stage-1 comparators latched. The trim bench now runs gear, which ran all ten samples there (``signoff sim crossings/crossings.toml trim --corner ff_rc_wcs`` on the bench as committed after 8c2d483, 0.108 % worst, and equal to trap's figures within 0.0001 % for the samples that ran on both).

Comparator sample 5 at ss_rc_bcs stopped at 484 ns with a time step too small at pd, which voids the run and leaves the threshold row without a figure at that crossing. The other 19 read at most 49 mV. A run of the same deck with PD tied to its source without the 100 ohm ran samples 1 to 5 there, but with the dummy left out of the merged comparator, so on different mismatch draws, and the bench was not changed. The rerun at 949561c ran all 20 samples there, also on different draws, because the comparator's devices changed, so the cause of that stop was not found.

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

Seconds of each run folder of the ``make crossings`` run at 8c2d483 (``scripts/cpu_table.py``), which are CPU-seconds while the cores are not oversubscribed. Other simulations shared the machine during the run, so the figures move with its load. The whole target took 1,905 s of wall time on two jobs, ``make extracted`` included.

.. list-table::
   :header-rows: 1

   * - Run
     - Runs
     - Seconds
   * - nominal, nine benches at five crossings
     - 50
     - 1,072
   * - loop1_schematic
     - 5
     - 66
   * - gain_samples
     - 50
     - 290
   * - trim_samples
     - 20
     - 780
   * - comparator_samples
     - 40
     - 1,491
   * - total
     - 165
     - 3,699
