Crossed corners
===============

The locked corners move MOS, HBT and passives in the same direction. We ran each block's
shortest testbench once at six conditions where they disagree, to see whether a block that
meets its rows at the locked corners breaks when its devices are skewed against each other.
Every figure below comes from the runs of ``signoff/crossed/glenlo_crossed.toml`` named in the
table, made by one ``make -j3 crossed`` on commit ca52e84: the core (with its input network) and
the comparator as drawn and extracted (capacitance only), with the schematic coils around them,
as in the locked configuration. None of these runs is part of CI.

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

The table is written by ``python3 doc/crossed_corners.py --commit COMMIT`` from the logs in
``build/crossed`` into ``doc/crossed_results.rst``. Each run's command is ``signoff sim
signoff/crossed/glenlo_crossed.toml BENCH --corner CONDITION -j 1 --out
build/crossed/CONDITION/BENCH``.

.. include:: crossed_results.rst

What missed
-----------

No locked row was missed at any condition. The only misses are of the s11 target of -8.5 dB,
which the configuration keeps from the earlier schematic plan: -8.15 dB at ``ff_wcs_rc`` and
-7.59 dB at ``ss_cold`` (the locked corner itself). The current plan aims at -7 dB on the extracted
core, and every condition meets that; the locked row of -6 dB holds everywhere. The s21 target of
11.5 dB and the pout target of 2.3 dBm are met at every condition.

The current with one path on is 20.1 to 24.5 mA at these conditions (a stretch row here, because
the specification sets the current at the typical corner only), and the off path draws 0.122 to
0.156 mA, most of it the divider that holds its cascode bases up. The detector's trip level on the
circuit (the model bench's ``trip_dbm``) stays at 0.86 to 1.48 dBm, inside the 0.8 to 1.5 dBm of
row threshold_trip, highest at ``ff_hot_low``. The model's search, which the bench prints and no
row of this configuration judges, gives 0.42 to 3.57 dBm with the threshold 0.8 dB either side.

What was not run
----------------

Only the six benches above were run at these conditions. ``stability``, ``headroom``,
``vcas_step``, ``settle``, ``detector_mc`` (30 mismatch samples), ``top`` and ``top_switch`` were
not run, so stability, headroom, the Vcas loop, settling, threshold error and the whole circuit's
calibrated output are not known at the crossed conditions. ``sar_reset`` has no corners.
