Crossed corners
===============

The locked corners move MOS, HBT and passives in the same direction. We ran each block's
shortest testbench once at six conditions where they disagree, to see whether a block that
meets its rows at the locked corners breaks when its devices are skewed against each other.
Every figure below comes from the runs of ``signoff/crossed/glenlo_crossed.toml`` named in the
tables, made by one ``make -j3 crossed`` on commit ca10759: the core as drawn and extracted
(capacitance only), with the schematic input network, coils and comparator around it, as in the
locked configuration. None of these runs is part of CI.

Conditions
----------

Passives and HBT are typical wherever the table gives no corner. ``ss_cold`` is the locked corner
of that name and was run again only to complete the table, so its figures must equal those of
the locked configuration.

============ ===== ============ ===== ====== ======== =======
Condition    MOS   res and cap  HBT   vdd    vdig     temp
============ ===== ============ ===== ====== ======== =======
sf           sf    typical      typ   1.5 V  1.2 V    27 C
fs           fs    typical      typ   1.5 V  1.2 V    27 C
ss_bcs_rc    ss    bcs          typ   1.5 V  1.2 V    27 C
ff_wcs_rc    ff    wcs          typ   1.5 V  1.2 V    27 C
ff_hot_low   ff    bcs          bcs   1.4 V  1.08 V   105 C
ss_cold      ss    wcs          wcs   1.4 V  1.08 V   -40 C
============ ===== ============ ===== ====== ======== =======

``make -j3 crossed`` runs the whole set, three simulations at a time, and leaves each run's log in
``build/crossed/CONDITION/BENCH.log``. The configuration repeats the locked rows of these
benches under the same names. It adds the schematic targets as stretch rows (``s21_target`` at
least 11.5 dB, ``s11_target`` at most -8.5 dB, ``pout_target`` at least 2.3 dBm), and the two
current rows are stretch rows too, because the specification sets the supply current at the
typical corner only.

Results
-------

.. list-table::
   :header-rows: 1
   :widths: 10 12 26 18 14 20

   * - Condition
     - Bench
     - Figures
     - Locked rows
     - Schematic target
     - Command
   * - sf
     - sparams
     - s21 13.24 dB, s11 -8.58 dB, onoff 73.9 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner sf -j 1 --out build/crossed/sf/sparams``
   * - sf
     - gain_code
     - range 10.46 dB, smallest step 0.99 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner sf -j 1 --out build/crossed/sf/gain_code``
   * - sf
     - pout
     - pout 5.18 dBm, 25.0 mA on, off path -0.0195 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner sf -j 1 --out build/crossed/sf/pout``
   * - sf
     - detector_threshold
     - trip 1.05 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner sf -j 1 --out build/crossed/sf/detector_threshold``
   * - sf
     - comparator
     - 1.02 ns at 0.29 V, 1.01 ns at 0.43 V
     - met (comparator_decision_low_cm, comparator_decision_high_cm)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml comparator --corner sf -j 1 --out build/crossed/sf/comparator``
   * - sf
     - logic_cosim
     - 0 failures
     - met (logic_cosim)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml logic_cosim --corner sf -j 1 --out build/crossed/sf/logic_cosim``
   * - fs
     - sparams
     - s21 13.29 dB, s11 -8.54 dB, onoff 73.9 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner fs -j 1 --out build/crossed/fs/sparams``
   * - fs
     - gain_code
     - range 10.41 dB, smallest step 0.98 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner fs -j 1 --out build/crossed/fs/gain_code``
   * - fs
     - pout
     - pout 5.25 dBm, 25.1 mA on, off path 0.000373 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner fs -j 1 --out build/crossed/fs/pout``
   * - fs
     - detector_threshold
     - trip 1.07 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner fs -j 1 --out build/crossed/fs/detector_threshold``
   * - fs
     - comparator
     - 1.07 ns at 0.29 V, 1.08 ns at 0.43 V
     - met (comparator_decision_low_cm, comparator_decision_high_cm)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml comparator --corner fs -j 1 --out build/crossed/fs/comparator``
   * - fs
     - logic_cosim
     - 0 failures
     - met (logic_cosim)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml logic_cosim --corner fs -j 1 --out build/crossed/fs/logic_cosim``
   * - ss_bcs_rc
     - sparams
     - s21 12.53 dB, s11 -9.09 dB, onoff 72.5 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/sparams``
   * - ss_bcs_rc
     - gain_code
     - range 10.46 dB, smallest step 0.99 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/gain_code``
   * - ss_bcs_rc
     - pout
     - pout 4.73 dBm, 24.4 mA on, off path -0.0687 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/pout``
   * - ss_bcs_rc
     - detector_threshold
     - trip 1.10 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/detector_threshold``
   * - ss_bcs_rc
     - comparator
     - 1.23 ns at 0.29 V, 1.25 ns at 0.43 V
     - met (comparator_decision_low_cm, comparator_decision_high_cm)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml comparator --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/comparator``
   * - ss_bcs_rc
     - logic_cosim
     - 0 failures
     - met (logic_cosim)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml logic_cosim --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/logic_cosim``
   * - ff_wcs_rc
     - sparams
     - s21 13.93 dB, s11 -8.17 dB, onoff 73.1 dB
     - met (s21, s11, onoff)
     - s21 met, s11 missed
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/sparams``
   * - ff_wcs_rc
     - gain_code
     - range 10.41 dB, smallest step 0.98 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/gain_code``
   * - ff_wcs_rc
     - pout
     - pout 5.59 dBm, 25.6 mA on, off path -0.0532 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/pout``
   * - ff_wcs_rc
     - detector_threshold
     - trip 1.01 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/detector_threshold``
   * - ff_wcs_rc
     - comparator
     - 0.88 ns at 0.29 V, 0.88 ns at 0.43 V
     - met (comparator_decision_low_cm, comparator_decision_high_cm)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml comparator --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/comparator``
   * - ff_wcs_rc
     - logic_cosim
     - 0 failures
     - met (logic_cosim)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml logic_cosim --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/logic_cosim``
   * - ff_hot_low
     - sparams
     - s21 12.14 dB, s11 -8.92 dB, onoff 74.2 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/sparams``
   * - ff_hot_low
     - gain_code
     - range 11.44 dB, smallest step 1.13 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/gain_code``
   * - ff_hot_low
     - pout
     - pout 5.07 dBm, 25.8 mA on, off path 1.04 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/pout``
   * - ff_hot_low
     - detector_threshold
     - trip 1.17 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/detector_threshold``
   * - ff_hot_low
     - comparator
     - 1.12 ns at 0.29 V, 1.13 ns at 0.43 V
     - met (comparator_decision_low_cm, comparator_decision_high_cm)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml comparator --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/comparator``
   * - ff_hot_low
     - logic_cosim
     - 0 failures
     - met (logic_cosim)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml logic_cosim --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/logic_cosim``
   * - ss_cold
     - sparams
     - s21 13.61 dB, s11 -7.63 dB, onoff 71.1 dB
     - met (s21, s11, onoff)
     - s21 met, s11 missed
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ss_cold -j 1 --out build/crossed/ss_cold/sparams``
   * - ss_cold
     - gain_code
     - range 9.31 dB, smallest step 0.84 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ss_cold -j 1 --out build/crossed/ss_cold/gain_code``
   * - ss_cold
     - pout
     - pout 4.47 dBm, 20.9 mA on, off path -0.0163 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ss_cold -j 1 --out build/crossed/ss_cold/pout``
   * - ss_cold
     - detector_threshold
     - trip 0.94 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner ss_cold -j 1 --out build/crossed/ss_cold/detector_threshold``
   * - ss_cold
     - comparator
     - 1.52 ns at 0.29 V, 1.64 ns at 0.43 V
     - met (comparator_decision_low_cm, comparator_decision_high_cm)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml comparator --corner ss_cold -j 1 --out build/crossed/ss_cold/comparator``
   * - ss_cold
     - logic_cosim
     - 0 failures
     - met (logic_cosim)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml logic_cosim --corner ss_cold -j 1 --out build/crossed/ss_cold/logic_cosim``

What missed
-----------

No locked row was missed at any condition. The only misses are of the s11 target of -8.5 dB,
which the configuration keeps from the earlier schematic plan: -8.17 dB at ``ff_wcs_rc`` and
-7.63 dB at ``ss_cold`` (the locked corner itself). The current plan aims at -7 dB on the extracted
core, and every condition meets that; the locked row of -6 dB holds everywhere. The s21 target of
11.5 dB (also from the schematic plan, against the 10 dB now aimed at) and the pout target of
2.3 dBm are met at every condition.

The step-up output raised the current with one path on to 20.9 to 25.8 mA at these conditions
(a stretch row here, because the specification sets the current at the typical corner only), and
the off path draws at most 1.04 uA (``ff_hot_low``, where leakage is highest). The detector's trip
level stays at 0.94 to 1.17 dBm, inside the 0.8 to 1.5 dBm of row threshold_trip.

What was not run
----------------

Only the six benches above were run at these conditions. ``stability``, ``headroom``,
``vcas_step``, ``settle``, ``detector_mc`` (30 mismatch samples), ``model``, ``top`` and
``top_switch`` were not run, so stability, headroom, the Vcas loop, settling, threshold error and
the calibrated output power are not known at the crossed conditions. ``sar_reset`` has no corners.
