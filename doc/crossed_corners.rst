Crossed corners
===============

The locked corners move MOS, HBT and passives in the same direction. We ran each block's
shortest testbench once at six conditions where they disagree, to see whether a block that
meets its rows at the locked corners breaks when its devices are skewed against each other.
Every figure below comes from the schematic (transistor schematics with junction areas and
estimated wire loads), from the runs of ``signoff/crossed/glenlo_crossed.toml`` named in the
tables, and none of these runs is part of CI. The results table is from one
``make -j3 crossed`` on the circuits as they were before the core was drawn. The configuration
now simulates the extracted core, with the retuned coils and the neutralisation MIMs, and the
table has not been made again on it.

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
     - s21 15.71 dB, s11 -9.01 dB, onoff 67.9 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner sf -j 1 --out build/crossed/sf/sparams``
   * - sf
     - gain_code
     - range 9.91 dB, smallest step 1.15 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner sf -j 1 --out build/crossed/sf/gain_code``
   * - sf
     - pout
     - pout 4.64 dBm, 15.2 mA on, off path 0.006 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner sf -j 1 --out build/crossed/sf/pout``
   * - sf
     - detector_threshold
     - trip 1.01 dBm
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
     - s21 15.76 dB, s11 -9.04 dB, onoff 68.0 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner fs -j 1 --out build/crossed/fs/sparams``
   * - fs
     - gain_code
     - range 9.91 dB, smallest step 1.14 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner fs -j 1 --out build/crossed/fs/gain_code``
   * - fs
     - pout
     - pout 4.70 dBm, 15.2 mA on, off path 0.024 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner fs -j 1 --out build/crossed/fs/pout``
   * - fs
     - detector_threshold
     - trip 1.03 dBm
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
     - s21 15.25 dB, s11 -9.10 dB, onoff 67.7 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/sparams``
   * - ss_bcs_rc
     - gain_code
     - range 9.87 dB, smallest step 1.14 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/gain_code``
   * - ss_bcs_rc
     - pout
     - pout 4.42 dBm, 14.8 mA on, off path 0.058 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/pout``
   * - ss_bcs_rc
     - detector_threshold
     - trip 1.07 dBm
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
     - s21 16.12 dB, s11 -8.94 dB, onoff 68.2 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/sparams``
   * - ff_wcs_rc
     - gain_code
     - range 9.95 dB, smallest step 1.15 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/gain_code``
   * - ff_wcs_rc
     - pout
     - pout 4.84 dBm, 15.5 mA on, off path 0.0065 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/pout``
   * - ff_wcs_rc
     - detector_threshold
     - trip 0.98 dBm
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
     - s21 14.43 dB, s11 -7.52 dB, onoff 69.3 dB
     - met (s21, s11, onoff)
     - s21 met, s11 missed
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/sparams``
   * - ff_hot_low
     - gain_code
     - range 10.65 dB, smallest step 1.26 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/gain_code``
   * - ff_hot_low
     - pout
     - pout 4.85 dBm, 15.6 mA on, off path 0.53 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/pout``
   * - ff_hot_low
     - detector_threshold
     - trip 1.13 dBm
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
     - s21 15.60 dB, s11 -8.34 dB, onoff 66.2 dB
     - met (s21, s11, onoff)
     - s21 met, s11 missed
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ss_cold -j 1 --out build/crossed/ss_cold/sparams``
   * - ss_cold
     - gain_code
     - range 8.94 dB, smallest step 0.99 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ss_cold -j 1 --out build/crossed/ss_cold/gain_code``
   * - ss_cold
     - pout
     - pout 3.66 dBm, 12.3 mA on, off path 0.012 uA
     - met (pout, current_on, current_off)
     - pout met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ss_cold -j 1 --out build/crossed/ss_cold/pout``
   * - ss_cold
     - detector_threshold
     - trip 0.93 dBm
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

No locked row was missed at any condition, and every pout run was judged
(the pout deck now gives its save list again after each ``reset``, which an
earlier round of these runs lacked). The only misses are of the s11 target of
-8.5 dB, at ``ff_hot_low`` (-7.52 dB) and ``ss_cold`` (-8.34 dB, the locked
corner itself). The locked row of -6 dB holds at both.

The match does not move with the MOS or passive crossings: with a typical HBT,
bcs or wcs passives and either MOS skew leave s11 within 0.1 dB of tt. It
degrades with a fast HBT and with cold, and most where both meet, which is
the locked ``ff_cold`` (-6.57 dB in the sign-off run), so the crossings find
no new worst case. An earlier round of the sparams runs at ``ff_hot_low``
moved to 27 C and to 1.5 V gave -6.92 and -7.22 dB, so heat partly restores
the match. We read this as the HBT corner and temperature moving the
amplifier's input impedance off the input network's match.

The detector's decision common mode at ``ff_hot_low`` is 0.434 V, just
above the 0.43 V upper end that the comparator bench covers. The detector
bench, which runs the comparator at its real common mode, tripped cleanly
there, so we see no risk, but the comparator bench's upper end could be raised
to cover it.

What was not run
----------------

Only the six benches above were run at these conditions. ``stability``, ``headroom``,
``settle``, ``detector_mc`` (30 mismatch samples), ``top`` and ``top_switch`` were not run, so
stability, headroom, settling, threshold error and the calibrated output power are not known
at the crossed conditions. ``sar_reset`` has no corners. Nothing was extracted in these runs,
because the core was not drawn yet when they were made.
