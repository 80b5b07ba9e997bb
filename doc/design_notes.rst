Design notes
============

Each failure met while designing Glenlo is kept here with its cause and its
fix. Figures are from ``signoff sim signoff/glenlo.toml BENCH --corner C`` runs
on the schematic unless a note says otherwise.

Output coil seen as the wrong inductance
----------------------------------------

The first centre-tapped coil model had both halves dotted from the outer pin
to the tap. A differential current then flows against the coupling, so each
side saw ``lhalf (1 - kc)`` instead of ``lhalf (1 + kc)``, and the output tank
tuned far above the band (S21 of about 9 dB at 32 GHz, peaking beyond 40 GHz).
The second half is now written from the tap to its pin, so a differential
current sees ``2 lhalf (1 + kc)`` and a common-mode one ``lhalf (1 - kc)`` a
side, as on a real centre-tapped spiral.

DC current growing under drive
------------------------------

With the bias mirror's reference devices coupled to the amplifier base through
10 fF, the reference saw only 0.82 of the base swing. Under a -2 dBm drive the
lower pair then drew 5.4 mA a side against 4.2 mA at rest (pout bench at tt).
The reference now takes the LO from the shared network node through a 1:20
copy of the DC block and base feed (30 fF and 18 kohm against 600 fF and
0.9 kohm), so both see the same swing. The ratio of pair to reference current
stayed at 19.2 under drive.

Collector swing far below the rail
----------------------------------

A grounded MIM on each collector tuned the output coil in differential mode,
but it also tuned the coil's common mode (``lhalf (1 - kc)``) near 64 GHz, the
second harmonic of a tailless pair. The second harmonic then pulled each
collector 0.58 V below the rail while it rose only 0.26 V above it. The tuning
MIM now sits across the two collectors, which leaves the common mode untuned,
and the downward swing at -40 C fell from 0.52 V to 0.47 V for a larger output.

Cascode base moving with the code
---------------------------------

The Vcas offset came from 78 uA in 9.4 kohm, and the upper bases drew up to
16 uA of it at full scale, so Vcas moved by about 0.1 V between codes 7 and 0.
Through the 600 fF decoupling MIM this gave a 5 ns tail in the settle bench.
The offset now comes from 200 uA in 1.9 kohm, and a PMOS leg of 2.7 % of the
base feed supplies the upper base current, so the offset stays put and its
time constant is about 1 ns.

Bias current spread over the corners
------------------------------------

The lower pair's current ran from 4.1 mA a side at ss_cold to 6.2 mA at
ff_cold for 5.45 mA at tt. The causes were drain-voltage pull in the
reference copy (xmn1 of the bias reference sits under an hv PMOS diode that
leaves it 0.4 V at ss_cold) and in the DAC legs (drains 0.2 V above their
diode), and a series enable switch that crowded the leg stack. The reference
copy and the legs are now 2 um long, the enable acts on the mirror gate
instead of in series, and the spread is 4.45 to 6.0 mA for 5.4 mA at tt.
Longer PMOS mirrors were tried as well (2 um), but their gate charge stretched
the start-up to about 80 ns and the code settling to several nanoseconds, so
the PMOS mirrors stay short.

Comparison operators in ngspice control code
--------------------------------------------

``let both = (max > 0.6)`` in a ``.control`` block is read as an output
redirection, and the whole-circuit run failed after its transient. The benches
use ``gt`` and ``lt``.

Detector taps sagging under large swings
----------------------------------------

The first threshold divider drew 25 uA from vlevel, which left about 9 kohm
at each tap. At code 7 the output is 3 to 4 dB above the target, the detector
devices run into high injection at the peaks, and their base current pulled
the detector tap down by 0.1 V. After a gain step down it recovered through
the 0.49 pF tap capacitor in about 10 ns, so the settle bench read 11.6 ns at
tt. The divider now draws 150 uA (rppd 6 um wide, same lengths, so the ratio
is kept) and each tap is about 1.5 kohm. The threshold moved by 0.08 dB
because of the larger drop across the vlevel source, and the middle resistor
was lengthened from 28.9 to 29.3 um to put it back.

Gain step settling at code 0
----------------------------

With the DAC's PMOS diode carrying a fifth of the output current, its gate
took about 1.5 ns per time constant to follow a step to code 0, and the
settle bench read 5.3 ns at ss_hot. The diode now carries half the base feed
current (67 uA reference instead of 29 uA, NMOS legs twice as wide), and the
settle bench reads 2.8 to 3.3 ns over the four corners. The hold capacitor
went from 3 pF to 2 pF at the same time, since the ripple stays near 1 mV.

Whole-circuit run time
----------------------

The whole-circuit benches took about 13 CPU minutes for 68 ns, against about
4 minutes for the same circuit with the codes held by sources. The XSPICE
bridges around the co-simulated logic hold ngspice's time step to about
0.5 ps whatever the maximum step is set to (1 ps and 2 ps gave the same
10,240 points in 5 ns). The logic include now keeps a kit buffer only on cmp,
where it is the comparator's real load, and the bench timeline was cut from
68 to 58 ns (TX) and from 143 to 126 ns (switch).

The bridges themselves were not what held the step. With any XSPICE device
in a deck, ngspice 45 lowers the truncation-error tolerance ``trtol`` from its
default of 7 to 1 for the whole circuit, and the log says so ("Reducing trtol
to 1 for xspice 'A' devices"). We counted accepted time points over the first
10 ns of the switching deck at tt (``tran 1p 10n 0 1p``, scratch copies of the
deck that ``signoff sim`` writes):

==============================================  =====  ========  ========
Deck                                            trtol  Accepted  Rejected
==============================================  =====  ========  ========
Logic through the bridges, as before            1      20,506    6,222
Same, bridges and d_cosim at 100 ps             1      20,513    6,240
Same, maximum step 2 ps                         1      20,506    6,222
Codes from sources through the kit buffers      7      10,762    1,259
Same, with ``option trtol=1``                   1      20,502    6,209
Logic through the bridges, ``set xtrtol=7``     7      10,764    1,251
==============================================  =====  ========  ========

The logic include now ends with a ``.control`` block that sets the control
variable ``xtrtol`` to 7, so the whole circuit is integrated with the same
tolerance as every bench without the logic. Over the whole top bench (its
deck with ``rusage`` added) this took the accepted points from 165,884 to
80,452 and the Newton iterations from 751,600 to 379,198, and pout_cal_dbm
moved from 2.4702 to 2.4408 dBm.
During the searches the truncation error still holds the step near 0.7 ps,
below the 1 ps maximum. A 2 ps maximum gave 80,179 points with more rejected
ones and 6 % more CPU time, so the maximum stays at 1 ps.

The switching bench now raises ``sel`` at 48 ns. The logic changes path on
the third clock edge after it (62.5 ns), which is after the TX window, and
every later event comes 10 ns earlier, so the run ends at 116 ns instead of
126 ns. With both changes its deck took 165,132 accepted points and 799,614
iterations, against 374,561 and 1,725,666 before. The machine was shared with other runs, so CPU times below vary by
about a quarter from run to run. Runs named pair were started together, and
after_top_switch ran the 126 ns timeline with ``xtrtol`` alone. Every run
printed cmp_both = 1.

==========================  ===========  =========  ==========  ================
``signoff sim`` run at tt   CPU minutes  Wall time  final_code  pout_cal_dbm
==========================  ===========  =========  ==========  ================
before_top                  15.0         15:39      5           2.4702
after_top                   8.7          8:50       5           2.4408
pair_before_top             20.2         21:16      5           2.4702
pair_after_top              10.8         11:40      5           2.4408
before_top_switch           35.4         36:15      5, 5        2.4702, 2.5706
after_top_switch            20.9         21:10      5, 5        2.4408, 2.5403
pair_before_top_switch      42.8         45:26      5, 5        2.4702, 2.5706
pair_after_top_switch       19.3         21:28      5, 5        2.4410, 2.5394
==========================  ===========  =========  ==========  ================

Cascode headroom at -40 C and 1.4 V
-----------------------------------

The headroom rows ask at once for every lower Vce above 0.3 V and every upper
base-collector junction below 0.3 V forward, at maximum code with a -1 dBm
input. Both hold only if the collector's lowest point stays above the upper
device's peak Vbe, which is about 1.0 V at -40 C. That allows a downward
swing of about 0.4 V from a 1.4 V rail, while the pout row at ss_hot needs
about 0.3 V of port swing at -2 dBm, with little left for the corner spread
of the output. Three attempts were made and recorded; none met both rows.

1. Output tank with grounded MIMs, Vcas offset 78 uA in 9.4 kohm: lower Vce
   0.17 V, upper Vbc 0.29 V at tt (-40 C, 1.4 V), collector 0.52 V below the
   rail with a strong common-mode second harmonic.
2. Tuning MIM across the collectors, which took out the common-mode second
   harmonic: lower Vce 0.17 V, upper Vbc 0.26 V at tt, but the output (and
   the swing) rose by about 1 dB.
3. Vcas offset from 200 uA in 1.9 kohm with base-current compensation, and
   the bias current spread cut from +/-20 % to +/-12 %: in the last full run
   the lower Vce is 0.174, 0.181 and 0.184 V and the upper Vbc 0.219, 0.318
   and 0.418 V at ss_cold, tt and ff_cold (all at -40 C and 1.4 V). At
   ff_cold the collector swings 0.60 V and the port 0.53 V (7.5 dBm) with
   -1 dBm in.

What is left is the output spread over the corners (2.1 dBm at ss_hot with
-2 dBm in, against 7.5 dBm at ff_cold with -1 dBm in), which comes from the
bias current spread and from the gain still rising at the cold corners. Both
rows stay open in ``signoff/pending`` with their best figures.
