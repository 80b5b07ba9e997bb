Crossed corners
===============

The locked corners move MOS, HBT and passives in the same direction. We ran each block's
shortest testbench once at six conditions where they disagree, to see whether a block that
meets its rows at the locked corners breaks when its devices are skewed against each other.
Every figure below comes from the schematic (transistor schematics with junction areas and
estimated wire loads), from the runs of ``signoff/crossed/glenlo_crossed.toml`` named in the
tables, and none of these runs is part of CI.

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
     - s21 15.23 dB, s11 -8.89 dB, onoff 67.5 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner sf -j 1 --out build/crossed/sf/sparams``
   * - sf
     - gain_code
     - range 10.13 dB, smallest step 1.18 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner sf -j 1 --out build/crossed/sf/gain_code``
   * - sf
     - pout
     - pout 4.01 dBm, 14.4 mA on, off path under 0.1 uA
     - not judged (run voided), printed figure above 2 dBm
     - not judged, printed figure above 2.3 dBm
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner sf -j 1 --out build/crossed/sf/pout``
   * - sf
     - detector_threshold
     - trip 1.19 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner sf -j 1 --out build/crossed/sf/detector_threshold``
   * - sf
     - comparator
     - 1.02 ns at 0.29 V, 1.01 ns at 0.43 V
     - met (both decision rows)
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
     - s21 15.28 dB, s11 -8.93 dB, onoff 67.5 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner fs -j 1 --out build/crossed/fs/sparams``
   * - fs
     - gain_code
     - range 10.12 dB, smallest step 1.17 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner fs -j 1 --out build/crossed/fs/gain_code``
   * - fs
     - pout
     - pout 4.08 dBm, 14.4 mA on, off path under 0.1 uA
     - not judged (run voided), printed figure above 2 dBm
     - not judged, printed figure above 2.3 dBm
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner fs -j 1 --out build/crossed/fs/pout``
   * - fs
     - detector_threshold
     - trip 1.19 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner fs -j 1 --out build/crossed/fs/detector_threshold``
   * - fs
     - comparator
     - 1.07 ns at 0.29 V, 1.08 ns at 0.43 V
     - met (both decision rows)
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
     - s21 14.78 dB, s11 -8.98 dB, onoff 67.2 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/sparams``
   * - ss_bcs_rc
     - gain_code
     - range 10.08 dB, smallest step 1.17 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/gain_code``
   * - ss_bcs_rc
     - pout
     - pout 3.80 dBm, 14.0 mA on, off path under 0.1 uA
     - not judged (run voided), printed figure above 2 dBm
     - not judged, printed figure above 2.3 dBm
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/pout``
   * - ss_bcs_rc
     - detector_threshold
     - trip 1.25 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner ss_bcs_rc -j 1 --out build/crossed/ss_bcs_rc/detector_threshold``
   * - ss_bcs_rc
     - comparator
     - 1.23 ns at 0.29 V, 1.25 ns at 0.43 V
     - met (both decision rows)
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
     - s21 15.65 dB, s11 -8.82 dB, onoff 67.7 dB
     - met (s21, s11, onoff)
     - s21 met, s11 met
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/sparams``
   * - ff_wcs_rc
     - gain_code
     - range 10.17 dB, smallest step 1.18 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/gain_code``
   * - ff_wcs_rc
     - pout
     - pout 4.22 dBm, 14.7 mA on, off path under 0.1 uA
     - not judged (run voided), printed figure above 2 dBm
     - not judged, printed figure above 2.3 dBm
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/pout``
   * - ff_wcs_rc
     - detector_threshold
     - trip 1.15 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner ff_wcs_rc -j 1 --out build/crossed/ff_wcs_rc/detector_threshold``
   * - ff_wcs_rc
     - comparator
     - 0.88 ns at 0.29 V, 0.88 ns at 0.43 V
     - met (both decision rows)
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
     - s21 13.91 dB, s11 -7.39 dB, onoff 68.8 dB
     - met (s21, s11, onoff)
     - s21 met, s11 missed
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/sparams``
   * - ff_hot_low
     - gain_code
     - range 10.85 dB, smallest step 1.29 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/gain_code``
   * - ff_hot_low
     - pout
     - pout 4.22 dBm, 14.8 mA on, off path 0.52 uA
     - not judged (run voided), printed figure above 2 dBm
     - not judged, printed figure above 2.3 dBm
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/pout``
   * - ff_hot_low
     - detector_threshold
     - trip 1.31 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner ff_hot_low -j 1 --out build/crossed/ff_hot_low/detector_threshold``
   * - ff_hot_low
     - comparator
     - 1.12 ns at 0.29 V, 1.13 ns at 0.43 V
     - met (both decision rows)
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
     - s21 15.21 dB, s11 -8.497 dB, onoff 65.8 dB
     - met (s21, s11, onoff)
     - s21 met, s11 missed
     - ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ss_cold -j 1 --out build/crossed/ss_cold/sparams``
   * - ss_cold
     - gain_code
     - range 9.17 dB, smallest step 1.02 dB
     - met (gain_range, gain_monotonic)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml gain_code --corner ss_cold -j 1 --out build/crossed/ss_cold/gain_code``
   * - ss_cold
     - pout
     - pout 3.04 dBm, 11.7 mA on, off path under 0.1 uA
     - not judged (run voided), printed figure above 2 dBm
     - not judged, printed figure above 2.3 dBm
     - ``signoff sim signoff/crossed/glenlo_crossed.toml pout --corner ss_cold -j 1 --out build/crossed/ss_cold/pout``
   * - ss_cold
     - detector_threshold
     - trip 1.09 dBm
     - met (threshold_trip)
     - no target
     - ``signoff sim signoff/crossed/glenlo_crossed.toml detector_threshold --corner ss_cold -j 1 --out build/crossed/ss_cold/detector_threshold``
   * - ss_cold
     - comparator
     - 1.52 ns at 0.29 V, 1.64 ns at 0.43 V
     - met (both decision rows)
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

No locked row was missed at any condition where signoff judged it. Two things did fail.

The ``pout`` runs were voided at all six conditions, so signoff judged none of the pout and
current rows. The bench saves the collector currents of the lower devices
(``@q.xdut.xcore.xamptx.xq1pa.qnpn13g2[ic]`` and its three siblings, for ``full_scale_ma``)
before the ``reset`` of each path, and ngspice drops a saved device parameter at ``reset``. The
four measures then read exactly 0 and signoff voids the run. A small deck with one npn13G2
shows the same (the measure reads 0 with ``save`` ahead of ``reset`` and the true current
without the ``reset``). The pout, supply and off-path figures in the table are the ones the deck
printed in ``build/crossed/CONDITION/pout/spec/pout/CONDITION/run.log``. They come from the
output voltage and the rail currents, which are still saved after the ``reset``, and all
of them clear 2 dBm and 2.3 dBm. Nothing here depends on the crossing, so the locked
configuration's pout runs should be voided the same way at every corner until the save is moved after the
``reset`` in ``benches/pout.sp``.

The s11 target of -8.5 dB was missed at ``ff_hot_low`` (-7.39 dB) and, by 0.003 dB, at
``ss_cold`` (-8.497 dB). The locked row of -6 dB holds at both. Four more sparams runs, each a
few seconds, place the ``ff_hot_low`` figure:

======================================= ========= ===================================================================================================
Run                                     s11       Command
======================================= ========= ===================================================================================================
tt, locked                              -8.91 dB  ``signoff sim signoff/glenlo.toml sparams --corner tt,ss_hot -j 2 --out build/crossed/diag/locked_sparams``
ss_hot, locked                          -8.85 dB  same run
ff_cold, locked                         -6.50 dB  ``signoff sim signoff/glenlo.toml sparams --corner ff_cold,ss_cold -j 2 --out build/crossed/diag/locked_sparams_cold``
ff_hot_low moved to 27 C                -6.92 dB  ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ff_hot_low --at temp=27 -j 1 --out build/crossed/diag/ff_low_27c``
ff_hot_low moved to 1.5 V               -7.22 dB  ``signoff sim signoff/crossed/glenlo_crossed.toml sparams --corner ff_hot_low --at vdd=1.5 -j 1 --out build/crossed/diag/ff_hot_15v``
======================================= ========= ===================================================================================================

With typical HBT, bcs or wcs passives and either MOS skew leave s11 within 0.1 dB of tt, so
the MOS and passive crossings do not move the match. It degrades with a fast HBT and with cold,
and most where both meet (``ff_cold``). We read it as the HBT corner and temperature moving the
amplifier's input impedance off the input network's match, which heat partly restores at
``ff_hot_low``. The locked ``ff_cold`` is worse (-6.50 dB), so the crossing finds no new worst
case, and the margin to win back is the input match at ``ff_cold``. At ``ss_cold`` the figure
equals that of the locked corner.

Note that the detector's decision common mode at ``ff_hot_low`` is 0.435 V, just
above the 0.43 V upper end that the comparator bench covers. The comparator decided in 1.13 ns
at 0.43 V there, and the detector bench itself, which runs the comparator at its real common
mode, tripped cleanly at 1.31 dBm, so we see no risk, but the comparator bench's upper end
could be raised to cover it.

What was not run
----------------

Only the six benches above were run at these conditions. ``stability``, ``headroom``,
``settle``, ``detector_mc`` (30 mismatch samples), ``top`` and ``top_switch`` were not run, so
stability, headroom, settling, threshold error and the calibrated output power are not known
at the crossed conditions. ``sar_reset`` has no corners. Nothing is extracted, because the core
is not drawn yet.
