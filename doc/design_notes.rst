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
is kept), and the taps' source resistance is about 1.5 kohm (tapdet) and
0.66 kohm (tapref). The threshold moved by 0.08 dB because of the larger drop
across the vlevel source, and the middle resistor was lengthened from 28.9 to
29.3 um to put it back. It was later shortened to 28.55 um to lower the trip
level by 0.18 dB (see the attempts on the Vbc row).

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
iterations, against 374,561 and 1,725,666 before. These runs were made on
the circuit before the second bias scheme. The machine was shared with other
runs, so CPU times below vary by about a quarter from run to run. Runs named pair were started together, and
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

Cascode headroom at -40 C and 1.4 V, first bias scheme
-------------------------------------------------------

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
rows were left open in ``signoff/pending`` with their best figures until the
later schemes below met them.

Cascode headroom on the second bias scheme
------------------------------------------

The second scheme keeps the window that the two headroom rows leave at -40 C
and 1.4 V with a -1 dBm input: Vcas at least 0.3 V above the upper devices'
peak Vbe (about 0.94 V with two Nx = 10 a side), and the collector's lowest
point at most 0.3 V below Vcas. With the collector's DC level at 1.39 V, that
caps the trough at about 1.69 V less Vcas, near 0.40 V. Vcas now comes from a
shunt Vbe multiplier fed through a switch and rppd with about 0.1 V across
them, and the bias current no longer moves with the rail (see the next
section). Three attempts were made on it and recorded; the Vce row is met and
the Vbc row is not.

1. Gate-line DAC with a cascode, Vbe multiplier with a 0.41 V offset (Vcas
   1.33 V), upper devices two Nx = 10 a side, coil coupling 0.8, MIM across
   the collectors 5.3 um: lower Vce 0.363, 0.361 and 0.365 V and upper Vbc
   0.353, 0.279 and 0.430 V at tt, ss and ff (the headroom deck run on its
   own in ngspice with the kit's corner libraries, not through signoff); pout
   2.06 dBm at ss_hot.
2. As 1, with the base feeds taken from a tap 1.4 % below the mirror
   reference for a rising current over temperature, the PMOS ratio raised by
   1.37 to match, and the offset at 0.36 V: Vce 0.328, 0.327 and 0.328 V, Vbc 0.442,
   0.373 and 0.508 V, because the DC current rose by 38 % under drive (next
   sections). Taken out.
3. As 1, with the collector MIM at 4 um (tank centred at 32 GHz), coil
   coupling 0.85, the input match retuned, the current cut by 7 % and the
   offset at 0.35 V (Vcas 1.28 to 1.30 V): ``signoff sim signoff/glenlo.toml
   headroom`` gives Vce 0.332, 0.332 and 0.331 V and Vbc 0.326, 0.273 and
   0.376 V at tt, ss_cold and ff_cold (all at -40 C and 1.4 V). The trough is
   0.44, 0.38 and 0.50 V, 1.10 to 1.14 times the fundamental, with the feed
   at 0.10 to 0.12 V and 1.4 to 2.1 mA.

Attempt 3 then cost the loop its action at ss_hot. With -2 dBm in, code 7
gave 2.31 dBm there and code 6 only 0.77 dBm, below the detector's trip level
of 1.34 dBm, so the whole-circuit search saw cmp low throughout and ended at
code 7 (``signoff sim signoff/glenlo.toml top``, rows top_loop_toggles and
top_loop_code). The current was put back up by 7.6 % (PMOS mirror 1:2) and the
trip level lowered by 0.18 dB (divider middle resistor 28.55 um), which gives
2.94 dBm at ss_hot and a trip level of 0.82 to 1.16 dBm over the corners. In
the same headroom run the Vce row stays met (0.327 V) and the Vbc row reads
0.300, 0.356 and 0.409 V at ss_cold, tt and ff_cold. Attempt 3's 0.376 V at
ff_cold is the best figure reached with the loop still acting at every
corner but ss_hot.

What is left is the spread of the saturated output at one temperature: at
-40 C and 1.4 V the collector fundamental at ff is 2.3 dB above ss for 0.9 dB
more current, and most of the rest follows the HBT corner (single-corner
swaps of the headroom run at ff moved it by 0.6 dB for the HBT, 0.3 dB for
the MOS and -0.45 dB for the resistors). Lowering the output until the ff
trough fits costs ss_hot its 2 dBm at -2 dBm, so the Vbc row stays open in
``signoff/pending`` with its best figure (0.376 V at ff_cold).

Bias current spread, second scheme
----------------------------------

The first scheme copied the pin current four times (NMOS, PMOS, the DAC's own
NMOS diode, the legs), and every copy saw a drain voltage that moved with the
rail or the process. Over -40 C we measured 4.9 mA a side at ss and 1.4 V
against 6.5 mA at ff and 1.6 V (op runs at code 7, no drive). Removing the
PMOS stage and putting the legs straight on the reference diode's gate line
cut that to +/-5 %, but the lines of both DACs then load the diode with
several pF. Three ways of charging them were tried and dropped:

- A source follower on the gate line (beta helper) started in 5 ns, but it
  only pulls up, so the start-up overshoot bled away through its bias with a
  time constant of about 1 us, and the pair drew 30 % more current 25 ns
  after start-up. A stronger pull-down made the loop ring for 20 ns, and the
  follower's Vgs put the iref pin above the 1.4 V rail at ss_cold.
- A kick that drove the line until an inverter on it switched ended too early,
  because the inverter's threshold sits 100 mV below the operating point.
- Long legs (L = 4 and 8 um) spread less, but their gate area made the
  start-up 50 to 100 ns long.

The scheme kept stacks a short cascode diode on the reference diode and
gives every DAC one cascode on its leg sum, with its gate on the pin node. The
leg drains then sit near the reference diode's drain whatever the rail, the
legs are 1 um long, and the pin current alone charges both lines in about
15 ns. In op runs at code 7 with no drive the full-scale current is 4.30 to
4.89 mA a side at -40 C (ss at 1.4 V to ff at 1.6 V) and 4.46 to 5.00 mA at
27 C, so about +/-6 % against the +/-5 % budgeted, and 4.5 to 5.0 mA at
105 C. The rest of the spread is the cascode
running out of room at ss and 1.4 V, where the PMOS diode leaves the leg sum
only 0.4 V.

Temperature rise of the bias current
------------------------------------

We tried a rise of 25 % from -40 C to 105 C as a ratio of like rppd: the
amplifier's base feeds were taken from a tap 1.4 % below the mirror
reference's collector, so the pair ran at exp(-k Vbe / Vt) of the mirror
ratio, which rises with temperature. At zero drive the op runs showed +24 %
(4.6 to 5.7 mA at tt). Under a -1 dBm drive the rise was gone (5.40 mA at
-40 C against 5.49 mA at 105 C in the pout bench's conditions), because the
average current of a device driven 11 Vt deep is set by its peaks, where re
and high injection dominate, not by a few mV of DC offset. The tap also
moved the base-current balance between the pair and its reference, and the
current rose by 38 % under drive at -40 C. It was taken out, and the current
is flat over temperature within about +10 %.

Input match over the corners
----------------------------

The input match is a high-pass L network whose centre moves about 6 % between
ss_cold and ff_cold. We take the bases' diffusion capacitance to be the cause,
but no run separated it from the other terms. With the
coil at 68 pH a half and the shunt rppd at 2 by 3.4 um, S11 is -9.0 dB at tt
and -6.6 dB at ff_cold (29.15 GHz), against the -8.5 dB aimed at on the
schematic. A lower shunt resistance widens the match but costs S21 at
ss_hot, the lowest corner (11.85 dB in the sparams bench, against 11.5 dB
aimed at): at the previous current, 2.8 um with 70 pH moved ff_cold from -6.5
to -7.4 dB and S21 at ss_hot down by 0.2 dB (ac sweeps at the four corners).
The locked row (-6 dB) is met.

Extracted core against the estimated wire loads
-----------------------------------------------

The schematic carried estimated wire loads of 6 to 8 fF on the bases, collectors and outputs.
The first extraction of the drawn core (capacitance only, 850 elements, 2.7 pF in all) put about
30 fF on each collector, 28 to 37 fF on each output, 10 fF on xp and xn and 12 to 16 fF on each
base net. With the coils as they were (68 pH a half at the input, 97 pH a half at the output),
the sparams bench at tt fell from 15.7 to 13.7 dB of S21, S11 rose from -9.0 to -6.9 dB and the
flatness from 0.55 to 2.55 dB: both the input match and the output tank had moved down in
frequency. The coils stay outside the core, so they were retuned on the extracted core, by rerunning
scratch copies of the sparams run folder with other coil values at the four corners: 63 pH a half at
the input and 76 pH a half at the output.

Collector-to-midpoint coupling and Rollett K
--------------------------------------------

With the retuned coils, the stability bench on the first extracted core gave K = 0.49 and mu =
0.96 at ff_cold, with the RX path on at code 7, between 69 and 76 GHz. On the schematic with the same
coils K was 1.57. Deleting classes of extracted capacitors in scratch copies of the run (RX path,
code 7, ff_cold) found the cause: about 4 fF from each collector to its own side's midpoint, the
upper devices' collector-emitter coupling. Removing only those two elements gave K = 1.75;
removing the collector-to-collector or collector-to-vcasi elements changed nothing. Most of it
is inside the npn13G2 cell, whose emitter strap on Metal2 runs 0.25 um beside its collector bar on
Metal1. The upper collector straps now rise on Metal1 and meet Metal2 1 um above the emitter strap,
which took the coupling to 3.3 fF and K to 0.66. A MIM of 1.7 um by 1.7 um (4.6 fF) from each
collector to the other side's midpoint now cancels the rest, as a neutralisation; in the scratch
runs 2.5 fF gave K = 1.45 and 6 fF gave 4.0, so the cancellation is not critical. On the
extracted core with the MIMs, K is at least 2.56 at every corner.

Probes lost in the extracted core
---------------------------------

The extracted core is one flat netlist whose inner nets are named with underscores
(``xamptx_mp``), and each side's two alike upper or lower devices come out renumbered, so the
pout and headroom decks lost their device probes (``@q.xdut.xcore.xamptx.xq1pa...``) and one of
them failed with a floating node. The decks now probe the flat net names. The pout bench takes the
full-scale current from the average current of the on path's coil half, which over whole periods is
that side's DC collector current. The headroom bench takes the Vcas feed's current from the voltage
across the feed resistor over the value of a like rppd in the bench at the same corner. It no longer
prints the upper devices' peak current per emitter, because no probe reaches those devices by name;
the last schematic run gave 1.0 to 1.3 mA.

Code 6 at the detector's trip at ss_hot
---------------------------------------

With the coils at 63 and 76 pH a half and the neutralisation in place, ``top`` at ss_hot ended at
code 7 with cmp never high during the search (row top_loop_code): at code 6, det and ref were
within 2 mV of each other, so code 6's output sat on the trip level instead of the 0.3 dB above
it that finding B7 asks for. The extraction had taken about 0.3 dB from the output at 32 GHz, and
the schematic's margin had been only about 0.24 dB. Scratch copies of the pout deck at ss_hot,
code 6 and -2 dBm (with det and ref saved) gave, for output coils of 66, 70, 72, 76, 82 and 88 pH a
half, det less ref of -0.2, +0.6, +0.1, -2.2, -7.6 and -13.8 mV: a smaller coil moves the tank up
towards 32 GHz and raises the fundamental, but the detector follows the waveform's peak, so det
hardly moved. With 70 pH and the PMOS mirror to the base feed 5 % larger (1:2.1), det less ref at
code 6 became +9.9 mV (1.75 dBm out), and the headroom deck at ff_cold, -40 C and 1.4 V still gave
a lowest lower Vce of 0.320 V (0.323 V with the coil change alone). Both changes were kept.

Schematic targets on the extracted core
---------------------------------------

Two of the targets set for the schematic, with room for extraction, are missed on the extracted
core in the clean-clone run of commit ffe6267; the locked rows are met. S21 is 11.18 dB at ss_hot
(34.4 GHz) against the 11.5 dB aimed at (locked: 9 dB): the extraction added about 22 fF to each
collector and 20 to 30 fF to each output, and the smaller output coil that centres the tank again
trades the band's upper edge at ss_hot against the output at 32 GHz that the loop needs there
(Code 6 at the detector's trip at ss_hot). S11 is -7.29 dB at ff_cold against -8.5 dB (locked:
-6 dB), for the reason given under Input match over the corners; the input coil of 63 pH a half
puts the match between its ss_cold and ff_cold centres.

Whole-circuit run time on the extracted core
--------------------------------------------

Magic extracts every finger of a multi-finger MOS as a device of its own, so the extracted core
first held 261 MOS instances where the schematic has 90, most of them the DACs' hv PMOS mirror
fingers. Scratch runs of the pout deck at tt, started together, took 354 s with the fingers merged
(``layout/merge_parallel.py``), and the one without the merge had not finished by then and was
stopped. A maximum time step of 2 ps in place of 1 ps gave nothing: scratch copies of the
clean-clone run's top_switch deck at tt with each step, run side by side, had both used 22.8 CPU
minutes and were still running when they were stopped, and top at ss_hot with 2 ps ended at the
same code with 1.794 dBm against 1.792 dBm. top_switch therefore still sets CI's wall time.

Fault builds racing in the kit's PCell library
----------------------------------------------

The first CI run with two layout faults failed: the build of the second fault stopped in
``make layout`` while the first built cleanly. The kit's PCell library writes each module it
preprocesses to the shared temporary folder under a fixed name, loads it and deletes it, and
signoff builds the faults side by side, so one build deleted a file the other was loading.
``layout/glenlo_core.py`` now points Python's temporary folder at a folder of its own while it
loads the library; three layout runs started together all finished.

Planted detector fault outside the detector's search range
----------------------------------------------------------

The first cut of the model's planted fault shortened the threshold divider's middle resistor
from 28.55 um to 18.55 um. The trip level then fell below the detector deck's bisection range
(2.5 dB either side of the design value), the deck printed no trip level, and the model bench
stopped without figures, which is a crash and not a catch. At 24.55 um the trip fell by only
1.0 dB at tt, and the search still ended at codes whose output was above 0 dBm (0.18 dBm at
worst at tt). At 22.55 um the trip falls by about 1.5 dB at every corner (detector_threshold
runs of the patched copy, against the clean-clone run of 378d7fe), inside the range, and the
model bench at tt gives a calibrated output of -1.22 dBm, below the 0 dBm limit. The patch
changes the schematic and the layout alike, because signoff refuses to simulate an extracted
core whose resistor differs from its schematic.

CI time with the model and logic benches
----------------------------------------

signoff starts the benches in the order of the locked rows, so the switching run (22.3 minutes
in the clean-clone run of 378d7fe) began about 11 minutes in, after sparams, stability, pout,
gain_code, headroom, settle and the 30 detector_mc samples, and the model bench now comes before
it too. The run time was cut where the figures allow, each change checked against the run
before it:

- top and top_switch run at reltol 1e-3 in place of 1e-4. A scratch copy of top_switch at tt
  ended at codes 5 and 5 with 2.24 and 2.21 dBm, against 2.33 and 2.31 dBm at 1e-4, and took
  783 s on the loaded machine against 1387 s in CI.
- The detector deck (detector_mc, detector_threshold and the model bench's trip level) runs
  with a 2 ps step: the tt trip level moved from 1.033 to 1.046 dBm and the run took 38 s in
  place of 64 s.
- pout, headroom and settle start from the operating point with the rails up, where they
  ramped the rails from zero and waited about 15 ns for the bias. pout at tt gave 5.43 dBm
  against 5.48 dBm (25 ns from the ramp) in 66 s, headroom at ff_cold 0.319 and 0.500 V
  against 0.320 and 0.510 V in 108 s, and settle at ss_cold 4.28 ns against 4.31 ns in
  220 s against 305 s.

The clean-clone run of 9704aa0 then took 29.1 minutes, 7.4 of them for the planted faults,
because signoff gives each fault a share of the cores and the model fault's bench ran its two
ngspice runs at a time at each corner. With four at a time (f659325) the faults took 4.7
minutes, the benches 22.0 minutes instead of 20.3 (the switching run, started 6.5 minutes in,
shared the cores with more processes and took 15.5 minutes), and the whole run 28.3 minutes,
with the same figures. The margin under 30 minutes is small, and the switching run still sets
it.

Cascode headroom on the step-up output
--------------------------------------

The second scheme left the base-collector row open (0.500, 0.419 and 0.340 V at ff, tt and ss,
all at -40 C and 1.4 V with -1 dBm in) and put 1.649 V across the upper devices at ff_cold on
its own 1.6 V rail, above npn13G2's 1.6 V. The collector simply swung too far, because the port
carried only 0.85 of the collector's fundamental. The fix is the published design's output
transformation in lumped form: the series MIMs and a shunt coil across each output pair, outside
the core, so the collector sees about 25 to 30 ohm a side and the port swings 1.4 to 1.5 times the
collector. The full-scale current rises by the same ratio to keep S21 and the output (base-feed
mirror 1.84 times wider, the always-on leg cut to 0.8 so that the range holds), a third upper
Nx = 10 a side keeps their peak Vbe, and the MIM across the collectors grows from 4 to 9 um to keep
the tank centred. Every figure below is from ``signoff sim`` on the drawn and extracted core.

1. First drawn cut, coils as in the netlist probe (input 61 pH a half, output 70 pH, step-up coil
   137.5 pH a side): Vbc 0.270 V and lower Vce 0.327 V at ff_cold (both amplifiers), pout 3.48 dBm
   and code 6 at 2.01 dBm at ss_hot, but S21 9.57 dB and S11 -6.90 dB at ss_hot against the 10 and
   -7 dB aimed at. The extra wiring of the wider amplifier moved both: S21 sagged at 34.4 GHz and
   the input match sat low at ss_hot and high at ff_cold (-7.59 dB at 29.15 GHz). The upper Vce
   on the 1.6 V rail, the gain range and the current were not run on this cut; pout at ff_cold
   was 6.93 dBm with 27.8 mA on its own rail.
2. Coils retuned on the extracted core (input 60 pH, output 62 pH, step-up 120 pH), and the Vcas
   generator at Nx = 2 with its upper rppd at 9.9 um (next section). At -40 C and 1.4 V, Vbc is
   0.216, 0.198 and 0.175 V and the lowest lower Vce 0.327, 0.327 and 0.326 V at ff, tt and ss.
   The highest upper Vce on each corner's own rail is 1.354 V at ff_cold (1.6 V), 1.221 V at tt,
   1.174 V at ss_cold and 1.091 V at ss_hot. pout is 3.44 dBm at ss_hot and code 6 gives
   1.92 dBm there, 0.73 dB over the detector's trip (model bench). S21 is 10.32 dB at ss_hot,
   S11 -7.20 dB at ff_cold (-7.13 dB at ss_hot, the worst), the gain range 9.31 dB at ss_cold and
   the current with one path on 25.06 mA at tt, 0.06 mA over the 25 mA aimed at (the row is
   28 mA). The port carries 1.41 to 1.50 times the collector's fundamental. The clean-clone run
   of the sign-off gave the same figures, and the gain flatness (a stretch row, 2 dB) came out at
   2.54 dB at ff_cold, where the second scheme had 1.71 dB: with the step-up section S21 rises
   towards the band's upper edge at ff_cold. The coils were not tuned for it.

The core's own supply row moved with the current: the drawn core draws 20 to 26 mA at code 7 with
no RF, against the 12 to 16.6 mA of the second scheme, so its band in
``signoff/glenlo_core.toml`` is now 16 to 28 mA, capped at the specification's 28 mA.

Vcas generator at the top rail
------------------------------

The generator's feed is a switch and rppd with about 0.1 V across it at 1.4 V, so its current
follows the rail: 2.0 mA at ff_cold moved to 1.4 V, but 4.4 mA at ff_cold on its own 1.6 V. In one
Nx = 1 device that is far into high injection (a diode-connected Nx = 1 at -40 C reads 0.948 V at
2 mA and 1.008 V at 4.4 mA), where its Vbe no longer follows the upper devices' peak. The device
is now Nx = 2, 1.0 mA a emitter at 1.4 V and 2.4 mA at 1.6 V, and the upper rppd goes from 8.9 to
9.9 um so that Vcas at -40 C and 1.4 V stays at 1.29 V.

The larger device has more loop gain, so the loop was checked with a 0.2 mA load step on Vcas
(``vcas_step``, ff_cold at 1.4 V and 1.6 V, the netlist probe of the extracted core):

=====================  ============  ============  =====================
Generator              1.4 V         1.6 V         Note
=====================  ============  ============  =====================
Nx = 1, 8.9 um         2.8 %         4.4 %         feed 4.4 mA at 1.6 V
Nx = 2, 9.8 um         4.9 %         9.2 %         kept, at 9.9 um
Nx = 3, 10.4 um        5.1 %         12.7 %
Nx = 2, 8 um MIM       4.7 %         8.2 %         MIM across the upper rppd
=====================  ============  ============  =====================

Overshoot past the final value, with a 300 ps edge; the rebound after it stays at 0.4 to 1.3 %.
With a 50 ps edge the lowest point comes at the end of the edge itself (19.6 % for Nx = 2 at
1.6 V), which is the charge taken from the node's own capacitance before the loop can act, so the
bench uses the 300 ps edge, close to the fastest change of the base current after a code edge.
The feed-forward MIM gained only 1 % and was not drawn.

Headroom bench time on both amplifiers
--------------------------------------

The headroom bench now runs both amplifiers, and at seven conditions (tt, ss_cold and ff_cold at
-40 C and 1.4 V for the headroom rows, and the four corners on their own rails for the upper
devices' Vce), where it ran one amplifier at three. Its transient was cut from 8 to 6 ns, measured
over 4 to 6 ns from the operating point: at ff_cold, -40 C and 1.4 V the figures moved from 0.2163
to 0.2162 V (Vbc), 0.32735 to 0.32739 V (lower Vce) and 1.2043 to 1.2042 V (upper Vce), a netlist
probe of the extracted core.

CI time on the step-up circuit
------------------------------

The first clean-clone run of the step-up circuit (commit f7f1e32) took 57 minutes and failed
only on the logic bench. Its clone lay in a folder whose name had capitals, and ngspice lowers the
case of a model's string parameters, so the cosimulated logic was not found by its absolute path;
the run then hung until the bench's 900 s limit. The bench now names the logic relative to its run
folder, which it runs ngspice in. Until then every clean-clone folder had been lower case.

The second run (commit bba23b1, unit tests beside the sign-off, the model bench's ngspice at lower
priority) passed in 49.6 minutes, against the 30 minutes that CI aims at. The sign-off started
0.8 minutes in, the switching run 11.6 minutes later, after the benches of the rows before it
(the detector's 30 mismatch samples and the four settle runs are the largest), and it took 24.6
minutes; the planted faults took 11.7 minutes after the benches. The switching run is now about
23 CPU minutes. A pout run of one path (8 ns) took 92 s of CPU on the step-up circuit and 83 s on
the second scheme's circuit on the same loaded machine, so the circuit costs about 10 % more time
a nanosecond. The run also does more work than the second scheme's, whose clean-clone run took
28.3 minutes (the headroom bench on both amplifiers at seven conditions, the Vcas step, the
longer RX window of the switching run), and no run here separated that from the machine's own
speed. No bench was cut to meet the aim, which stays unmet.

The off amplifier's upper devices
---------------------------------

The row upper_vce_max read only the amplifier that is on, so the headroom bench now measures the
other amplifier in the same run (row upper_vce_off_max, at most 1.6 V on each corner's own rail).
The amplifier that is off keeps its collectors at the rail through its coil and its upper bases
low, and the LO still reaches its upper emitters through its lower pair, whose bases sit on the
shared input network. At ff_cold on 1.6 V the emitters swing about -48 to +43 mV, so the upper
Vce reaches 1.649 V on both paths, and 1.552 V at tt (``signoff sim`` of the headroom bench on the
extracted core, commit 46e2c0b).

The DAC that is off used to clamp Vcas to ground with a thick-oxide NMOS. That clamp is gone, and
a small PMOS switch (driven by the DAC's own power-down buffer) with a 25 um rppd now holds Vcas
against the multiplier's own rppd divider, at about 0.4 of the rail, 0.47 to 0.59 V over the
corners. The off upper devices carry no current, so their emitters follow Vcas down to within
a few tenths of a volt, and the LO coupled through the off lower pair rides on that level. The
lower devices' Vce is then that emitter level, 0.24 to 0.33 V, with their bases still clamped to
ground. The divider costs the off path about 0.1 mA where it drew only leakage before, against the
specification's 0.5 mA. The multiplier's device sees under 0.42 V of Vbe, so it stays off.

==========================  ===========  ===========  ===========  ===========
Extracted, own rail         tt           ss_cold      ss_hot       ff_cold
==========================  ===========  ===========  ===========  ===========
upper_vce_off_max, before   1.552 V                                1.649 V
upper_vce_off_max, after    1.204 V      1.200 V      1.112 V      1.342 V
current_off, after          0.116 mA     0.097 mA     0.092 mA     0.143 mA
==========================  ===========  ===========  ===========  ===========

The after figures are from ``signoff sim`` of the headroom and pout benches on the extracted core
(commit 40f6735); current_off is judged at tt only. The ON/OFF ratio stayed where it was (66.4 dB
worst, at ss_hot, sparams bench on the extracted core of commit f726de7). The powered-down DAC's enable
NMOS had its drain at 1.290 V with its gate at 0 at ff_cold, because the mirror's diode floats to a
threshold under the rail with no current. It is now thick oxide, 96 um by 0.45 um so that it drops
about 50 mV at full scale, and it takes its gate from pu, the 1.5 V copy of en.

Vcas regulator's loop measured as a loop
----------------------------------------

The rows vcas_overshoot and vcas_ringing took the Vcas step's "final value" as its 4 to 5 ns
average, but after the 300 ps edge Vcas keeps creeping up for several nanoseconds as the shunt
device cools (a time constant near the Nx = 2 device's thermal resistance times its thermal
capacitance). The old figures were mostly that creep. The step is now measured against the level
0.5 ns after the edge (1.75 to 1.85 ns), and the creep from there to 5 ns is printed beside it:
0.24 mV (4.6 % of the 5.1 mV step) at tt and 0.30 mV (8.3 % of 3.6 mV) at ff_cold. The undershoot
is then 0 and 1.3 % and the rebound 1.0 and 0.4 % (``signoff sim`` of vcas_step, commit f208eaf).

The loop itself is now a row. The extracted core has no branch to cut, so the bench
``vcas_loop`` takes Vcas's output impedance twice in AC analysis: with the loop closed, and with
the generator's base held at AC ground by a 1 F capacitor, which leaves the operating point alone.
Their ratio is one plus the loop gain. The divider's top resistor (about 1.3 kOhm) then loads Vcas
to ground instead of the base, which is small beside the node's own conductance (tens of mS). A
linear test loop of two poles, run on its own in ngspice the same way, gave the crossover (1.030
GHz) and phase margin (90.1 deg) of its analytic loop gain to the printed digit. ``signoff sim``
of vcas_loop on the extracted core (commit f208eaf), both amplifiers, maximum code, no LO:

=========  ===================  ==============  ============  ================
Corner     Loop gain at 1 MHz   Crossover       Phase margin  Vcas impedance
=========  ===================  ==============  ============  ================
tt         2.4 dB               2.57 GHz        151 deg       28.9 ohm
ss_cold    -0.3 dB              0.51 GHz        167 deg       36.0 ohm
ss_hot     1.5 dB               0.94 GHz        159 deg       38.9 ohm
ff_cold    3.4 dB               5.40 GHz        143 deg       22.1 ohm
=========  ===================  ==============  ============  ================

The loop gain is small, because the feed resistor is only tens of ohms, so Vcas is held mostly by
that resistor and the node's decoupling, and the loop rises a little above unity between the
thermal corner and its crossover. The phase lag stays below 150 deg out to 300 GHz, so there is no
-180 deg point to take a gain margin from in the sweep. The new row vcas_phase_margin asks for at
least 60 deg at every corner; the step rows stay, measured as above.

Vcas raised, and the generator's loop gain at 1.4 V
---------------------------------------------------

The lower devices' Vce had 26 mV of margin (0.326 V at ss_cold) and the upper base-collector
voltage 84 mV (0.216 V at ff_cold), both at -40 C and 1.4 V. The multiplier was starved there: its
feed carried 1.42 mA, its Nx = 2 device about 0.56 mA a emitter, and its Vbe sat at 0.911 V
against the upper devices' 0.954 V peak. A longer upper rppd (9.9 to 11 um) raised Vcas by 23 mV,
but the smaller drop across the feed cut its current to 1.10 mA, and the vcas_loop bench then
found no unity crossing at ss_cold on the extracted core (loop gain -1.9 and -3.2 dB at 1 MHz on
the two paths, falling from there). The loop gain of this shunt regulator is about the feed's
voltage over Vt + Ic re, times the divider ratio, so with 75 mV across the feed it is close to 1
at 1.4 V whatever its current. It rises with a smaller Ic re, that is a larger device or less
current.

==================================  =========  ============  ===========  ==============
Generator (schematic, ss_cold)      Vcas       Lower Vce     Loop gain    Unity crossing
==================================  =========  ============  ===========  ==============
Nx = 2, 9.9 um, feed 10 um wide     1.2985 V   0.328 V       -0.26 dB     523 MHz
Nx = 2, 11 um, feed 10 um           1.3217 V   0.349 V       -1.88 dB     none
Nx = 4, 12.2 um, feed 10 um         1.3289 V   0.356 V       -0.14 dB     413 MHz
Nx = 4, 12 um, feed 5 um            1.3112 V   0.339 V       +1.65 dB     925 MHz
Nx = 4, 11.6 um, feed 5 um          1.3022 V   0.331 V       +2.59 dB     1.43 GHz
==================================  =========  ============  ===========  ==============

Loop gain at 1 MHz, ``vcas_loop`` and ``headroom`` on the schematic with the probes renamed
(scratch copies of both decks). Nx = 4 with a 5 um feed rppd (twice the old resistance) and a
12.4 um upper rppd was drawn. It halves the feed's current (about 0.8 mA at ss_cold and 2.2 mA at
tt) and leaves the loop a unity crossing at every corner. On the extracted core (commit 9926bbe):

=======================  ==========  ==========  ==========  ==========
Extracted                tt          ss_cold     ss_hot      ff_cold
=======================  ==========  ==========  ==========  ==========
Loop gain at 1 MHz       6.6 dB      0.5 dB      4.8 dB      8.4 dB
Phase margin             142 deg     162 deg     147 deg     141 deg
vcas_overshoot           under 4 %   under 4 %   under 4 %   3.98 %
=======================  ==========  ==========  ==========  ==========

The headroom rows at -40 C and 1.4 V then read 0.345 V of lower Vce (ss_cold, 45 mV of margin)
and 0.247 V of upper base-collector voltage (ff_cold, 53 mV), and Vcas is 1.320 V at ss_cold and
1.313 V at ff_cold moved to 1.4 V (headroom bench, extracted core, commit 40f6735). The core's
current at tt fell by about 0.8 mA with the smaller feed current (current_on 24.05 mA against
25.05 mA, pout bench).

Sign-off cost
-------------

A clean-clone ``.ci/run`` of 1ebe472 (the locked limits with the whole-circuit and model rows
first), timed with ``/usr/bin/time -v`` and an empty HOME, used 15,530 s of user and 225 s of
system time (262.6 CPU minutes) in 48.4 minutes, and failed. The model bench at ss_cold passed
its 30-minute limit, so code6_margin and model_loop_code had no figure there, and the planted
detector fault, whose catch rests on the model's calibration row, was judged unable to catch
anything. The model bench ran its four ngspice runs at nice 10, which was meant to leave the cores
to the switching run when the model started beside it. With the new order every whole-circuit
run and all four model corners start together, and the niced runs got only what five
whole-circuit runs left. The bench now runs at normal priority and does less than half the work.

Each bench was then run with ``/usr/bin/time -v signoff sim signoff/glenlo.toml BENCH --corner C``
on the extracted core, the decks of 1ebe472 and those of c32f5b9 side by side, five runs at a
time on the 8 cores and nothing else running. CPU time is user plus system time of the run's
whole process tree:

==================  =======================  ==========  ==========  ===================================
Bench               Runs in the sign-off     Before (s)  After (s)   Change
==================  =======================  ==========  ==========  ===================================
top_switch          1 (tt)                   1093        908         KLU
top                 4, at tt                 527         426         KLU
top                 at ff_cold               638         520
model               4, at tt                 653         265         points the rows need, KLU
model               at ff_cold               710         390
detector_mc         30 samples (tt)          1685        1382        seven bisection runs, not eight
detector_threshold  4, at tt                 59          49          seven bisection runs
settle              4, at tt                 247         156         14 ns, not 18, KLU
settle              at ff_cold               295         192
headroom            7, two at tt             229         147         5 ns, not 6, KLU
pout                4, at tt                 130         77          5 ns, not 8, KLU
vcas_step           4, at tt                 35          38          measurement only
vcas_loop           4, at tt                 (new)       10          AC, new row
sparams             4, at tt                 10          10
stability           4, at tt                 33          33
gain_code           4, at tt                 24          24
comparator          4, at tt                 9           9
logic_cosim         4, at tt                 6           6
sar_bench           1                        78          78
sar_reset           1                        2           2
flow                1                        210         210
==================  =======================  ==========  ==========  ===================================

Benches that did not change were run once, with the decks of 1ebe472. The planted detector fault
reruns the model bench at all four corners, so the model costs twice its four corners, about 91
CPU minutes before and 44 after. The unit tests run seven copies of the logic bench (about 9 CPU
minutes) beside the sign-off.

Each change was held to the figures of the 1ebe472 run at tt and ff_cold (the model's, whose
ss_cold corner timed out there, to the runs of the table):

- KLU in place of ngspice's default sparse solver (``.option klu`` in the large-signal, whole-
  circuit and model fixtures) gave the same figures to the printed digit on top, top_switch, pout
  and headroom, in 17 % (top_switch) to about 25 % less CPU. It gave nothing on the detector deck,
  which is small, and is not used there. vcas_step, which has no LO, gets it through its fixture
  and runs in the same time.
- reltol 1e-3 in place of 1e-4 gave the same figures to the printed digit on pout, headroom and
  vcas_step, and the same CPU time within the noise, because the 1 ps maximum step binds. It was
  not kept. A 3 ps step on the detector deck moved the trip level by 0.03 dB at tt and ff_cold for
  no clear saving, and was not kept either.
- pout over 5 ns (measured over 4 to 5 ns): 5.2245 to 5.2212 dBm at tt and 6.2515 to 6.2439 dBm
  at ff_cold.
- headroom over 5 ns (measured over 4 to 5 ns): Vbc and the lower and upper Vce moved by 0.1 mV
  at most at every condition.
- settle over 14 ns, its final level taken over 12 to 14 ns: 3.9944 to 4.0255 ns at tt, 3.8923 to
  3.9251 ns at ff_cold and 4.3866 to 4.4167 ns at ss_cold. A 12 ns run with the level over 10 to
  12 ns read 4.14 ns at ss_cold, 0.25 ns early, because the detector is still falling there and
  undershoots its final level slightly before it settles (the waveform of the 18 ns run, taken
  over each window).
- model: codes 0 and 7 at -5, -2 and -1 dBm and code 6 at -2 dBm, 21.5 simulated ns against 32.
  pout_error_db moved by 0.001 dB, the searched outputs by 0.0008 dB with the same codes, and
  code6_margin from 2.7487 to 2.7311 dB at tt and from 4.0441 to 4.0161 dB at ff_cold. A first
  cut ran code 6 for 3 ns from the operating point and read 0.084 dB low at tt, so code 6 now
  follows 3 ns at code 5, as it did.
- detector_mc brackets the trip within 1.25 dB either side in seven runs, with a second pass out
  to 3.75 dB when one end never moves. The 30 samples and the four trip levels came out identical,
  because both brackets put their midpoints on the same 0.02 dB grid. The second pass was run on a
  copy with vlevel at 1.0 and 1.6 V, whose trips lie outside the first bracket (-1.03 and 2.69
  dBm). The planted detector fault lowers the trip by about 1.5 dB, so it takes the second pass.

The clean-clone run of 705af2a with these changes used 11,058 s of user and 237 s of system time
(188.3 CPU minutes) in 30.5 minutes, SIGNOFF OPEN for glenlo.toml with only upper_vce_off_max
open, all four faults caught, SIGNOFF PASS for the core and 110 unit tests passed. Its benches took
19.9 minutes and its faults 9.3 minutes, almost all of it the detector fault's model runs, which
signoff gave two cores. Four more clean-clone runs followed, the first two to take wall time from
that fault, each with the same figures to the printed digit:

============================================  ============  ============  =======  =======
Run                                           CPU minutes   Wall (min)    Benches  Faults
============================================  ============  ============  =======  =======
705af2a, model bench with two workers         188.3         30.5          19.9     9.3
60658e8, four workers, longest run first      209.8         30.0          21.6     7.1
3f2609b, two workers at nice 5                213.7         35.5          24.2     9.9
cd24453, unit tests at nice 10                210.3         33.4          22.7     9.7
f728d48, all at normal priority               141.4         23.7          14.4     8.3
============================================  ============  ============  =======  =======

Four workers shortened the faults but crowded the benches, and cost 21 CPU minutes more. At nice 5
the model benches held their sign-off slots longer, so the benches behind them started later.
The same work cost 188 to 214 CPU minutes, more in the runs that kept more processes than cores
for longer, so CPU time on this machine appears to rise with its load. The model bench is back to two
workers at normal priority, and the unit tests too, whose niced run stretched from 3 to 15
minutes. f728d48 does the same work as 705af2a and cd24453 (their figures agree to the printed
digit), and its run took 141.4 CPU minutes in 23.7 minutes, which suggests a machine less loaded
from outside. Nothing here measured that load.

So the budget of 200 CPU minutes and 30 minutes was met by one run of five, and the aim of 160 by
that same run. The other four took 188 to 214 CPU minutes, and three of them passed 30 minutes,
so the margin depends on the machine's own load. The whole-circuit runs (top at four corners and
top_switch, about 47 CPU minutes at the single-run rates above), the model bench with its fault
(about 44) and the detector's 30 samples (about 23) dominate. The next lever is the logic's hold-off after reset
and after a path change, four clock periods against about 5 ns of bias and detector settling. Two
periods would take about 10 ns from each top run and 20 ns from top_switch, about 8 CPU minutes
and 3 minutes of the switching run, which sets the sign-off's wall time. It is a change of the
logic, its testbenches and its flow, and was not made here.

Device ratings in the large-signal benches
------------------------------------------

The headroom and pout benches run ngspice's safe-operating-area check (``option warn=1``), and
``benches/rating_post.py`` counts its warnings in each run's log as ``soa_warnings`` (rows
device_rating_warnings and device_rating_warnings_pout, at most 0). ngspice makes this check after
each converged point, against the limits on the kit's model cards. In Glenlo only the npn13G2
cards carry such limits (vbe_max and vce_max of 1.6 V, vbc_max of 5.1 V). The MOS cards carry
VDS_MAX and the like as well, but PSP tests them only when the kit's parameter ``SWSOA`` is 1, and
the kit sets it to 0. A scratch deck with ``.param SWSOA=1`` after the kit's library printed the
MOS warning four times over one operating point of one device at 1.7 V, once for each evaluation
of the model, so that check stays off and the thin-oxide devices get their own figure (below).
Nothing checks the thick-oxide devices' limits then. In a scratch copy of the ff_cold headroom
deck that saved every node, seven of them on each path passed their VDB_MAX or VSB_MAX of 1.6 V
by 0.1 to 4.1 mV, each with a junction across the whole rail (both DACs' power-down buffers, and
the feed switch and the mirror output of the DAC that is off).

The count takes every line of ngspice's check in the log (``Instance: ... has exceeded ...``), over
both paths and the whole run from the operating point on. ngspice prints at most ``maxwarns``
lines of each kind in one analysis, so the decks set it to 1,000,000 and the script fails if a
count reaches it. It also fails on a missing or unreadable log, on a deck without ``warn=1``, on a
run that did not reach its second path, and on any other warning line that names a limit, with
one exception.

That exception is "V(i1,c) voltage is greater than specified by vmax" (and the same for i2) from
the kit's rppd. We read the rppd subcircuit and its card ``res_rppd`` in the kit's
``resistors_mod.lib``, the r3_cmc source in ``libs.tech/verilog-a/r3_cmc``, and ngspice's
resistor check (``bv_max``, which belongs to ngspice's own R device and never sees an OSDI
resistor). The message comes from r3_cmc itself, which compares the voltage of each end against
the body terminal with its parameter vmax on every evaluation, converged or not. The kit sets no
vmax, so the model's default of 9.9e9 V applies (``showmod`` on an rppd prints it), and a scratch
deck confirmed it, with nothing printed at 100 V and the warning at 1e11 V. In the benches the
lines come only between "Starting dynamic gmin stepping" and its end, where an iterate passes
9.9 GV. At ff_cold on 1.4 V they named four rppd on the RX Vcas net (the generator's two, its
feed and the cascode base resistor, x143, x349, x15 and x72 of the extracted core), and at ss_hot
the tank load resistors, the TX cascode base resistor and the input network's base feeds. So
these lines are not a rating, and the script leaves them out and prints how many it left out. It
reads the kit's r3_cmc cards in every run and counts the lines again once one of them sets vmax.

The thin-oxide devices (sg13_lv_nmos) on the 1.5 V rails are the 26 of each DAC (legs, decode
and cascode), three in the bias reference and eleven in the detector's bleed mirrors, which are 58
instances in the extracted core after its fingers are merged. Our rule allows 1.32 V across
any two terminals of such a device. The headroom bench writes the voltage of each of their nets
for both paths (``thin_oxide_0.raw`` and ``thin_oxide_1.raw``). The script takes each device's
nets from the core that the run simulated (``cells.spice``) and prints the largest voltage
between any two terminals of any device at any time point as ``thin_oxide_v_max`` (row
thin_oxide_v_max). A device whose net the deck does not write fails the run. The ff_cold headroom
deck, run side by side with a copy without the check and the thin-oxide output, took 144.0
against 142.7 s of CPU time, and every figure it prints was the same.

The code and enable pins come from the 1.2 V logic, and a gate that they drive sits at the logic
rail against its bulk, and against a drain or source at ground, which is 1.32 V at ff_cold, the
thin oxide's own rating. The first runs of the figure counted those pairs and read 1.3239 V at
ff_cold (the enable of the DAC that was on, 4 mV of ripple through the fixture's 1 kOhm drive
over the rail), and after the enable moved to thick oxide, 1.3201 V on a decode switch of the DAC
that is off, gate to drain. So the figure now leaves out a pair in which the logic pin is the
higher terminal, because the logic's own rail bounds it, and prints its highest value apart. A
terminal above a logic pin is the 1.5 V domain's doing and still counts, which is where the old
enable's 1.290 V drain sat.

The first runs also flagged the amplifier that is on, at 1 to 4 time points between 0.084 and
0.102 ns at ff_cold (up to 1.642 V in headroom and 1.612 V in pout), while its output tank rang up
from an LO switched on at full amplitude. The large-signal fixture now ramps the LO's envelope
over its first ten periods (312.5 ps), as a driver does. The pout figures moved by at most
0.0005 dB.

``signoff sim`` of both benches at each corner on its own rail, with the off state repaired (see
"The off amplifier's upper devices") and the LO ramped (extracted core, commit 40f6735):

=======  ============  ============  ================  ==================
Corner   headroom      pout          thin_oxide_v_max  Logic pins, apart
         soa_warnings  soa_warnings
=======  ============  ============  ================  ==================
tt       0             0             1.0107 V          1.2005 V
ss_cold  0             0             1.1232 V          1.0808 V
ss_hot   0             0             1.1016 V          1.0805 V
ff_cold  0             0             0.9270 V          1.3202 V
=======  ============  ============  ================  ==================

The worst thin-oxide device is now the DAC cascode's gate on the reference's cascode line (iref)
against its bulk at every corner.
=======
Input network in the core
-------------------------

The input network is now drawn in the core (``doc/layout.rst``, Core), so the benches simulate its
wiring with the rest of the extracted core. Its extraction put 31.6 fF on xp (31.0 fF on xn), where
the core of 0bad0ee had 14.7 fF on xp (the coil's joins and the amplifiers' own xp wires), and
26.7 fF on each p base and 22.3 fF on each n base, against 15.7 and 11.6 fF for the base pads
alone. By the extraction deck's Metal5 coefficients, about 5.5 fF of each base's share is the DC
block's bottom plate over the substrate. The match moved down in frequency, and the input coil was
retuned from 60 to 54.6 pH a half on the new core with the sparams bench at the four corners, where
54.6 pH balances ss_hot at the upper band edge against ff_cold at the lower one.

The first drawing ran xp and xn along the channel on TopMetal1 from the network out to the old joins
at the amplifiers' ends. It put 41 fF on xp, and the best of the coils tried (50 to 56 pH) gave
-6.76 dB of S11 at ff_cold. Taking xp and xn straight from the DC blocks to each amplifier's
reference MIM, and the shunt rppd under the series MIM, brought xp down to 31.6 fF.

The drawn wiring costs about 0.27 dB of S11 at the worst corner, which the schematic network did
not carry, and the -7 dB we aim at is missed by 0.14 dB. We ran scratch copies of the extracted
netlist at 55 pH and estimated the best balance from the slopes of the coil sweep (about 0.47 dB
per pH at either corner). Taking 8 fF off xp and xn gained about 0.06 dB, and taking 7 fF off each
base about 0.12 dB, so the bases count about twice as much as xp. A DC block turned the other way
(base on the top plate) moves its bottom plate onto xp, and a scratch run with that shift gave the
same S11 to about 0.01 dB. A shunt rppd of 2.2 um in place of 2 um, in the schematic and the
netlist alike, gained about 0.1 dB and took S21 at ss_hot from 10.13 to 10.09 dB.

========== ============================== ==============================
Corner     0bad0ee, 60 pH                 Drawn network, 54.6 pH
========== ============================== ==============================
tt         S11 -8.56 dB, S21 13.27 dB     S11 -8.35 dB, S21 13.01 dB
ss_cold    S11 -7.63 dB, S21 13.61 dB     S11 -7.38 dB, S21 13.38 dB
ss_hot     S11 -7.13 dB, S21 10.32 dB     S11 -6.86 dB, S21 10.13 dB
ff_cold    S11 -7.20 dB, S21 15.21 dB     S11 -6.89 dB, S21 14.89 dB
========== ============================== ==============================

S11 is the highest and S21 the lowest over the band and both paths, from ``signoff sim`` of the
sparams bench at each corner. The TX and RX paths agree within 0.002 dB of S11 and 0.015 dB of S21,
as the mirrored drawing should give. The ON/OFF ratio moved by less than 0.03 dB (66.33 dB at
ss_hot). The output at 32 GHz with -2 dBm in fell by 0.11 to 0.29 dB (3.33 dBm at ss_hot, pout
bench), and the headroom bench's figures moved by at most 0.011 V.

Two of those changes were then made. The shunt rppd is 2.2 um wide, and each amplifier's own xp or
xn wire, which ran 40 um on from its reference MIM to the cell's edge with nothing at its end,
was cut back to a 2.7 um landing, which took xp from 31.6 to 24.4 fF. A series MIM of 13 or 15 um
in place of 14 um was also tried with the coil swept over 52.6 to 56.6 pH, and it balanced the
two corners no better (about -6.82 and -6.89 dB at best). The coil was then swept again on the
new extraction.

========== ============================== ==============================
Corner     2.2 um rppd, stubs cut, 54.6   2.2 um rppd, stubs cut, 55.9 pH
========== ============================== ==============================
tt         S11 -9.07 dB, S21 12.85 dB     S11 -8.59 dB, S21 13.00 dB
ss_cold    S11 -8.28 dB, S21 13.26 dB     S11 -7.59 dB, S21 13.39 dB
ss_hot     S11 -7.61 dB, S21 10.22 dB     S11 -7.01 dB, S21 10.11 dB
ff_cold    S11 -6.42 dB, S21 14.70 dB     S11 -7.03 dB, S21 14.91 dB
========== ============================== ==============================

The coil is 55.9 pH a half, which meets the -7 dB and 10 dB we aim at by 0.01 and 0.11 dB at
ss_hot (sparams bench on the extracted core of commit 2d4230a, the 55.9 pH column from scratch
copies of the deck with the coil set at the instance).

Gain flatness at ff_cold
------------------------

The stretch row flatness_stretch (at most 2 dB) reads 2.66 dB at ff_cold with the 55.9 pH input
coil, where the step-up output tilts S21 up towards the top of the band. The step-up section's
shunt coil and the output coil were swept on the core of commit 83c8230 (input coil 54.6 pH,
sparams bench, scratch copies with the coil set at the instance):

==================  =================  =================  ==============
Output coils        Flatness, ff_cold  Flatness, ss_hot   S21, ss_hot
==================  =================  =================  ==============
120 pH, 62 pH       2.70 dB            1.01 dB            10.12 dB
135 pH, 62 pH       2.19 dB            1.74 dB            9.85 dB
105 pH, 62 pH       3.16 dB            1.13 dB            9.30 dB
120 pH, 66 pH       2.58 dB            1.16 dB            9.94 dB
120 pH, 58 pH       2.83 dB            0.85 dB            10.30 dB
==================  =================  =================  ==============

A larger shunt coil flattens ff_cold but costs S21 at ss_hot, below the 10 dB we aim at, and no
value brings ff_cold under 2 dB. The coils stay at 120 and 62 pH, and the stretch row stays
missed.
=======
Comparator offset from its layout
---------------------------------

The comparator is drawn by ``layout/glenlo_comparator.py`` (``doc/layout.rst``, Comparator). Its
systematic offset is the differential input that trips it with no mismatch.
``benches/comparator_offset.sp`` finds it by bisection over -5 to +5 mV in ten runs (10 uV) at the
lowest (0.29 V) and highest (0.43 V) decision common mode, in the fixture of the decision-time
bench, once with the set-reset latch holding each answer. It prints the mean of the two
(offset_mv_cm_low, offset_mv_cm_high) and half their difference (latch_mv_cm_low,
latch_mv_cm_high). A positive offset means inp must sit above inn to be taken as the higher input.
The bench belongs to ``signoff/glenlo_comparator.toml`` and no row uses it, so ``make
comparator-offset CORNER=...`` runs it, on Magic's extraction and on the schematic. The figures
below are from that target at each of the four corners, on the layout committed with this section:

=======  ==================  ===================  ==================  ===================
Corner   Extracted, 0.29 V   Extracted, 0.43 V    Schematic, 0.29 V   Schematic, 0.43 V
=======  ==================  ===================  ==================  ===================
tt       +0.029 mV           +0.020 mV            0.000 mV            0.000 mV
ss_cold  +0.024 mV           +0.015 mV            0.000 mV            0.000 mV
ss_hot   +0.029 mV           +0.020 mV            0.000 mV            0.000 mV
ff_cold  +0.039 mV           +0.029 mV            0.000 mV            0.000 mV
=======  ==================  ===================  ==================  ===================

The latch term was at most 0.005 mV, one bisection step, in every run. So the layout adds about
0.03 mV, against the 0.45 mV of threshold mismatch that the input pair was sized for.

The wiring, more than the devices, sets the offset. The first drawing ran the tail bus
beside the xa buses only, which gave xa 40 fF of wiring and xb 34 fF, and at tt the decision-time
bench took a -1 mV input at 0.43 V as positive. The rows above the pair are now mirror images
about the centre line down to the tracks, the well and substrate taps included, and a net that
one side alone uses runs on that side's half of a split track. What is left unlike is the
crossover of outa and outb (Metal4 against Metal5, which gives outb 0.045 fF more to vss in the
extraction) and the latch and clock buffer's first stage, whose tracks differ from side to side.
With the output inverters' gate columns 0.6 um from the latch's columns, outa saw 0.46 fF of
cmp and cmpb and outb 0.38 fF, and the offset was -0.25 mV at 0.29 V and -0.15 mV at 0.43 V
(tt). A scratch copy of that run folder with every outa and outb capacitance replaced by the mean
of it and its mirror image read -0.015 mV (0.29 V, latch holding cmp low), so the whole offset lay
in those capacitances. 1.2 um more room before the inverters gave the figures of the table.

Note that the bench must preset the latch. Left to the operating point, cmp and cmpb sat at the
latch's metastable point (0.585 V at tt) through the reset phase and resolved during the decision,
and the coupling of that swing into outa and outb read as offsets of several mV that moved with
every change of the latch's wiring.

On the extraction the decision time at 1 mV grows by 0.13 to 0.47 ns, and the row of
``signoff/glenlo_comparator.toml`` (at most 2.5 ns at 0.29 V) has 0.49 ns of margin at ss_hot. The
extracted figures are from the ``signoff run`` of that configuration (SIGNOFF PASS), the
schematic ones from ``signoff sim --schematic`` of the same bench:

=======  ==================  ===================  ==================  ===================
Corner   Extracted, 0.29 V   Extracted, 0.43 V    Schematic, 0.29 V   Schematic, 0.43 V
=======  ==================  ===================  ==================  ===================
tt       1.276 ns            1.297 ns             1.046 ns            1.049 ns
ss_cold  1.926 ns            2.116 ns             1.519 ns            1.644 ns
ss_hot   2.008 ns            2.109 ns             1.598 ns            1.654 ns
ff_cold  0.831 ns            0.830 ns             0.699 ns            0.690 ns
=======  ==================  ===================  ==================  ===================

Most of the added time is wiring on the latch and clock nets and on outa and outb. Scratch runs
of an earlier extraction at ss_hot, each with one group of extracted capacitors removed, gained
0.56 ns from the latch's nets with seta, setb, clk and clkb, 0.40 ns from outa and outb, 0.17 ns
from clki and 0.17 ns from xa and xb (0.29 V, against 2.33 ns). The tracks are therefore ordered
so that no two nets that switch the opposite way at once lie side by side, and each gate column
stands beside a rail strip rather than beside its drain, where the coupling is multiplied by the
stage's gain.

``signoff/glenlo.toml`` simulates the comparator's extraction with its parallel fingers merged, as
for the core (94 MOS instances into 28). ``/usr/bin/time -v signoff sim signoff/glenlo.toml
detector_mc --corner tt -j 2`` (30 samples, nice 10, beside other work on the machine) used
1629 s of user and system time with the comparator as a schematic, 3147 s on the extraction
finger by finger and 1620 s merged. The comparator bench at tt gave the same decision times from
both extractions to 0.5 ps, and detector_threshold at tt the same trip (1.0461 dBm) as with the
schematic. The 30 mismatch samples on the merged extraction gave a mean threshold error of
-0.156 dB and -0.731 dB at 3 sigma about the mean, against -0.114 and -0.664 dB with the
schematic, which leaves the row detector_error_3sigma_budget (0.8 dB) 0.07 dB of margin. The
comparator's instances come in another order in each netlist, so the same seeds give its devices
other draws (the detector's own figures, such as vref, came out identical), and nothing here
separates the layout's share of that change from the draw.

Model bench's operating point at ss_hot
---------------------------------------

After the off state's repair and the drawn input network, the first full ``signoff run`` failed
the model bench at ss_hot: the operating point of its large-signal deck at code 0 did not converge
(dynamic and true gmin stepping and source stepping all failed, and the transient stopped on an
upper npn13G2 of the amplifier that is off). The same deck converged without KLU, and with KLU
and either a gmin of 0.1 nS or 1 TOhm from every node to ground; with the latter alone, code 7
then failed the same way. The deck now sets ``gmin=1e-10`` beside KLU. The model bench at tt gave
code6_margin 2.4588 dB and model_match 0.0868 dB with it, against 2.4588 and 0.0878 dB with the
1 TOhm shunts, and all four corners ran (``signoff sim`` of the model bench, commit 9128b8c's
deck).

The substrate tap beside the DAC's xmen (section Substrate taps out of reach of the DAC's enable)
changed the extracted core only in a few wiring capacitances, and the first clean-clone run with it
failed the model bench at ss_hot again: code 7's deck did not converge, with KLU and the gmin of
0.1 nS (dynamic and true gmin stepping and source stepping all failed). The same deck with the
previous extraction converged, and so did the new one with a gmin of 1 nS, 0.3 nS or 10 pS, or with
1 TOhm from every node to ground: with KLU, whether this operating point converges hangs on changes
that do not touch the circuit. ngspice's default solver converged with no gmin set, in 63 s of CPU
time against about 45 s with KLU, and its three amplitudes differed by less than 0.003% from those
of the previous extraction with KLU. The model bench's stepped decks now use the default solver and
the default gmin, and the model bench ran at all four corners (``signoff sim`` of the model bench,
each corner on its own).

The first clean-clone run after that then failed the large-signal fixture's benches (headroom,
pout and vcas_step) at ss_cold in the same way, on path 1: ngspice named the cascode node and the
cascode base of the amplifier that is off as singular, because that node is held only by junction
leakage once Vcas is up. A gmin of 0.1 nS with KLU did not help there. Without KLU the default
solver converged (scratch copies of the pout and headroom decks at ss_cold, with and without the
larger gmin, gave the same figures to 0.6 mV), so ``benches/fixture_rf.inc`` no longer sets KLU,
which costs those four benches the CPU time that KLU saved. A bleed resistor across each upper
device's base and emitter would give that node a path of its own and is the circuit's repair; it
was not drawn here.

Sign-off cost with the repairs and the drawn comparator
-------------------------------------------------------

The clean-clone run of commit 799fe19 (``/usr/bin/time -v bash .ci/run``, empty HOME, 8 cores
with nothing else running) used 202.2 CPU minutes (11,908 s user and 221 s system) in 32.1
minutes, and was green: SIGNOFF PASS for all three configurations, 129 unit tests passed. That
is 2.2 CPU minutes and 2.1 minutes over the budget of 200 CPU minutes and 30 minutes. Against the
141 to 214 CPU minutes of the same work before (section Sign-off cost), it added the comparator's
configuration (about 1 CPU minute), the extracted comparator in every bench that holds it, and
the large-signal fixture's four benches without KLU. The levers are those two: a bleed resistor
across each upper device's base and emitter, so that the off amplifier's cascode node no longer
rests on leakage and KLU can come back to the large-signal fixture (17 to 25 % of those benches),
and the logic's hold-off of two clock periods in place of four (about 8 CPU minutes). Neither
was made here, and no second clean-clone run was made after this one.


Trip level of the model against the circuit's
---------------------------------------------

The model's search took its trip level from the detector_mc deck, the detector's schematic driven
by a pure sine (1.046, 0.963, 1.194 and 0.856 dBm at tt, ss_cold, ss_hot and ff_cold). The circuit
tripped higher for two reasons. The drawn detector, extracted alone and driven by the same sine,
trips 0.29 to 0.35 dB above its schematic. In the circuit the amplifier drives it, and near the
trip the amplifier is compressed, so the detector sees a smaller peak for the same fundamental.
With the threshold 0.8 dB high, the model's search at ff_cold then chose code 6 where the
transistors give more than 4 dBm.

The model bench now finds the trip on the circuit (``doc/detector.rst``, Trip level on the
circuit). With the divider as it was, ``signoff sim`` of the model bench at the four corners gave
1.713, 1.335, 1.565 and 1.839 dBm, and the calibration row read 4.05 to 4.29 dBm at ff_cold
(inputs -4 to -1 dBm, code 6, threshold 0.8 dB high), row threshold_trip missed at tt, ss_hot and
ff_cold, and code6_margin read 0.087 dB at ss_hot.

The window for the trip runs from 0.8 dBm at ss_cold (row threshold_trip) to about 1.45 dBm at
ff_cold, where code 5 must reach the trip plus 0.8 dB from about -4.25 dBm in, beyond which code 6
gives more than 4 dBm. The middle resistor of the divider gave way to the bottom one, so that
tapref and the comparator's common mode stay put:

- 26.45 um (bottom 155.5 um): 1.088, 0.779, 0.960 and 1.226 dBm, ss_cold below 0.8 dBm.
- 26.75 um (bottom 155.2 um): 1.180, 0.864, 1.046 and 1.311 dBm, kept. The calibration row reads
  0.42 to 3.48 dBm and code6_margin at least 0.61 dB (ss_hot).

detector_mc and detector_threshold now simulate the drawn detector alone, extracted, and
detector_mc refers each sample to that deck's own trip at tt with no mismatch, held by the new row
detector_reference. On the drawn detector of 26.75 um the 30 samples gave a mean of +0.052 dB and
-0.539 to +0.643 dB at 3 sigma about the mean, in 754 s of CPU at ``-j 8`` against 1382 to 1620 s
on the schematic in earlier runs, most likely because the eleven bleed units merge into three
instances in the extraction. The model bench's trip run costs about 90 s of CPU a corner, a
second code's run as much again, and the planted divider fault runs the bench once more at each
corner.

The first clean-clone run with the trip on the circuit (8f49bb9) failed the planted divider fault:
at tt its first trip code (3) put the crossing 1.02 dB above that code's outputs, and the bench
held the crossing to its 1 dB reach before it ran the next code, so it stopped with no figure,
which signoff counts as no catch. The next code is now chosen from a crossing allowed 3 dB, and
only the final crossing over both codes is held to 1 dB; the patched copy then gave a trip of
-0.565 dBm and a calibrated output of -0.76 dBm at tt.

Sign-off cost with the trip on the circuit
------------------------------------------

The clean-clone run of commit 553417f (``/usr/bin/time -v bash .ci/run``, empty HOME, 8 cores
with nothing else running) used 93.5 CPU minutes (5,484 s user and 129 s system) in 17.4
minutes, and was green: SIGNOFF PASS for all three configurations, the four planted faults
caught and 136 unit tests passed. The machine's own counters (``/proc/stat``, read before and
after the run) gave 5,490 s of user and 126 s of system time over the same span. A clean-clone
run of 8f49bb9 the same way, whose planted divider fault crashed at tt, used 91.7 CPU minutes
in 16.4 minutes. A clean-clone run of c1933de, whose decks are those of 553417f, with a copy of
``../shared`` beside the clone, was green with the same figures in 103.7 CPU minutes (6,068 s
user and 157 s system) and 18.9 minutes, so the same work varies by about a tenth from run to
run here.

Against the 202.2 CPU minutes of 799fe19's run, the changes here account for only part of the
difference. detector_mc on the extracted detector took 754 s for its 30 samples in a run of its
own (``-j 8``), against 1382 to 1620 s on the schematic, detector_threshold runs at one corner
instead of four, and the model bench took 902 to 1107 s at the four corners against 645 s, with
its planted fault as much again. The rest of the difference was not traced. The same work has
cost 141 to 214 CPU minutes in earlier clean-clone runs, so the figure varies with the machine.

Upper devices after a switch-off
--------------------------------

Every row that read the off amplifier started it at the DC operating point, where ngspice found
its cascode node (lower collectors, upper emitters) near 0.26 V, held by junction leakage. A
switch-off never reaches that state in the first microseconds. While the lower pair's bases
discharge it keeps conducting, and after that the LO at its bases drives it; with the cascode
bases held at about 0.4 of the rail (0.61 V at -40 C) the upper devices could not carry that
current, so the node sank to about 0 V and the upper devices held the whole rail plus the leaked
LO. The power-down also starts 6 to 12 ns after en falls, through the DAC's buffer.

The switching bench (``benches/switch_off.sp``, rows upper_vce_switch_off, switch_off_read and
device_rating_warnings_switch) switches each amplifier off and on again through its enable, the
enables through kit sg13g2_buf_2 cells on vdig, with the LO at -1 dBm and code 7 on both paths,
and reads every upper device over the run. On the old off state (``signoff sim`` of switch_off on
the extracted core of commit edb82a2, 80 ns runs) the upper Vce reached 1.542 V at tt, 1.617 V at
ss_cold, 1.387 V at ss_hot and 1.674 V at ff_cold, with the node at 0.023 V (ff_cold) and -0.107 V
(ss_cold) 2 ns before the switch-on, and ngspice's SOA check gave 211,719 warnings at ff_cold and
1,341 at ss_cold.

The repair raises the off cascode bases to about half the rail, by shortening xroff from 25 to
12 um (0.63 V at ss_cold, 0.82 V at ff_cold, from the same bench):

- xroff 12 um, 66 ns to the switch-on: upper Vce at most 1.393, 1.519, 1.282 and 1.556 V at tt,
  ss_cold, ss_hot and ff_cold, no SOA warnings; kept.
- xroff 8 um, a scratch copy of the deck at ff_cold on path 0 only: 1.458 V while off against
  1.470 V with 12 um, for more of the divider's current; not taken.
- KLU in the switching deck: the operating point at ss_cold failed ("timestep too small"), so the
  deck keeps the default solver, at about a third more CPU time.

The final run (``signoff sim signoff/glenlo.toml switch_off -j 4`` on the extracted core of
commit ca52e84, 84 ns runs, switched on again at 70 ns) gives 1.391, 1.518, 1.280 and 1.553 V at
tt, ss_cold, ss_hot and ff_cold, the highest while the amplifier turns on again, no SOA warnings,
and at least 54.0 ns read after the power-down (ss_cold). The node now rests at 0.21 to 0.24 V 2 ns
before the switch-on at tt, ss_hot and ff_cold, but still at 6 mV at ss_cold, where the cascode
bases reach only 0.63 V; there the 1.4 V rail keeps the upper Vce at 1.518 V. The off path's
current at tt rose from 116 uA to 153 uA (pout bench, clean-clone run of 38c515a), and
``make -j3 crossed`` on commit ca52e84 gives 0.122 to 0.156 mA at the crossed conditions.

The peak at the turn-on moves with the solver's steps. At ff_cold the clean-clone run of 38c515a,
with one run for each path, gives 1.568 V on path 0 (and a rerun of its deck the same), against
1.553 V from the deck that ran both paths one after the other (commit ca52e84) and 1.559 V from
the run of 38c515a's deck with reltol 1e-4 in place of 1e-3 (918 s against 500 s). The
row is judged on the first, the highest, which leaves 32 mV to vce_max.

The first full run with the repair missed gain_monotonic at ss_cold (-0.84 dB, RX code 5). At
ss_cold every operating point of the small-signal fixture failed Newton's method, both gmin
steppings and source stepping, on the old circuit as well, and ngspice's transient fallback
left states that moved the gain by 0.03 dB, and once by 2 dB, from run to run. Scratch copies of
the gain deck with itl1=2000, or with 200 gmin and source steps, did not converge either. With
100 TOhm from every node to ground (``.option rshunt=1e14`` in ``benches/fixture_dc.inc``, 10 fA a
volt) every point converges by gmin stepping, and the gain at ss_cold is monotonic again (steps of
at least 0.84 dB; ``signoff sim`` of gain_code at ss_cold and ff_cold).

Logic setup with the drawn comparator
-------------------------------------

``flow/constraint.sdc`` budgeted ``cmp`` at 1.65 ns after the falling clock edge, the schematic
comparator's worst decision time at 1 mV, and was not updated when the comparator was drawn. The
extracted comparator takes up to 2.116 ns (ss_cold, 0.43 V common mode, row
comparator_decision_high_cm), which leaves about 0.4 ns of the half period to the code registers.
With ``cmp`` at 2.12 ns the flow (``signoff sim signoff/glenlo.toml flow`` on commit d4fb5aa)
gave a setup slack of -0.193 ns at the slow corner, against +0.078 ns at 1.65 ns. The worst path
ran from ``cmp`` through four gates and a mux into ``code_tx[0]`` (0.72 ns, then 0.18 ns of setup),
because ``cmp`` chose the decided bit and that bit then went through the next-code logic and the
register's enable mux.

The repair gives ``cmp`` a path of one gate into the code registers. Each code's next value for
``cmp`` high, and the bit to set for ``cmp`` low, are computed ahead, and the flip-flops sit in the
module ``glenlo_sar_code`` (``next | (raise & ~cmp)``), kept apart in synthesis. Attempts, each
a ``signoff sim`` of the flow bench with ``cmp`` at 2.12 ns:

- Both next values in the RTL with ``cmp`` selecting one, flattened: -0.244 ns. Yosys turned the
  select back into enables and ABC, which does not know that ``cmp`` comes late, put it five gates
  deep again.
- The same select as a mux in a module with ``keep_hierarchy``, for the result and both codes
  (nine flip-flops): +0.019 ns, with ``cmp`` through two buffers and the mux's select (0.29 ns).
- The result register dropped, since the decided bits can be read from the searched code: six
  flip-flops and +0.059 ns.
- ``next | (raise & ~cmp)`` in place of the mux, which ABC maps to one inverter and
  ``sg13g2_a21o_1`` entries: +0.157 ns at the slow corner, +0.293 ns at the fast corner, hold
  +0.295 and +0.124 ns; kept.

The logic behaves as before edge for edge: a scratch Icarus testbench ran the old and new RTL side
by side for 400,000 periods with random ``sel``, ``cal``, ``cmp`` and resets (13,217 searches) and
found no output that differed. The planted fault and the early-sample slip of the unit tests now
change the one line that sets ``decide``. The clean-clone ``.ci/run`` of commit 68692cc gave
+0.150 ns of setup slack at the slow corner and +0.124 ns of hold slack at the fast corner, and the
same figure as before for every other row.

Substrate taps out of reach of the DAC's enable
-----------------------------------------------

LU.b asks that every part of the N+ Activ outside the NWell lie within 20 um of a substrate tie.
The DAC's enable NMOS xmen has four 24 um fingers, and the only substrate taps near it were those
of the vss rail below the NMOS row, so its top 5.2 um (in the core, the two parts at x = 73.93
to 77.53 um, y = 33.8 to 39.0 um and its mirror image) were more than 20 um from any tie. The
kit's deck keeps the device's N+ Activ as one shape and flags it only when no part of it is in
reach, so the drc check of the sign-off passed. ``layout/glenlo_core.py`` now puts one more
substrate tap beside xmen at y = 11.5 um, between the ThickGateOx and xrpu, with a Metal1 strip
down to the rail. The cell keeps its size, and the core passes the sign-off's drc, lvs and pex
(``signoff run signoff/glenlo_core.toml --only drc,lvs,pex``) and the kit's deck run on its own
(``run_drc.py --no_density``). A script run by hand that takes every part of the N+ Activ outside
the NWell, less the ties grown by 20 um, found nothing left in any of the six drawn cells.

Sign-off cost with the switching bench
--------------------------------------

The clean-clone run of commit 38c515a (``/usr/bin/time -v bash .ci/run``, empty HOME, a copy of
``../shared`` beside the clone, 8 cores with nothing else running) used 161.8 CPU minutes (9,553 s
user and 155 s system) in 28.2 minutes, and was green: SIGNOFF PASS for all three configurations,
the four planted faults caught and 138 unit tests passed. On 2 cores the same work needs at least
81 minutes. A clean-clone run of 58db8e6 the same way, with the same decks and circuits, gave the
same values of every row in 149.9 CPU minutes (8,850 s user and 147 s system) and 26.1 minutes.
The run of 68692cc, with the logic's setup repair, used 144.3 CPU minutes (8,518 s user and 139 s
system) in 25.2 minutes, and the run of fcf7b31, whose decks differ only in one comment, gave
the same value for every row in 136.6 CPU minutes (8,063 s user and 134 s system) and 23.9 minutes.

The clean-clone run of 0f8fc4e the same way, with the substrate tap beside the DAC's xmen and the
model bench's stepped decks without KLU, was green in 181.1 CPU minutes (10,707 s user and 159 s
system) and 32.0 minutes, 2.0 minutes over the aim of 30. The run of e40065e just before it, with
the tap and still with KLU, failed at the model bench's ss_hot deck and used 148.4 CPU minutes in
27.2 minutes. Both ran the same decks on the same extraction except the model bench, and in the run
of 0f8fc4e those benches took longer from their first file to their last: the four logic_cosim runs
1,083 to 1,088 s against 880 to 885 s, top 299 to 370 s against 259 to 292 s, and the switching
runs up to a tenth longer. ``signoff sim`` of the model bench at tt alone, on the idle machine and
the same extraction, used 261 s of user time without KLU before these runs, 273 s with KLU after
the run of 0f8fc4e, and 300 s without KLU after the run of 8320cb7 below, the two runs without KLU
with the same figures: the machine slowed over these runs, and KLU's absence costs the model bench
little or nothing. Against fcf7b31's run the model rows and the calibration's searched outputs
moved by at most 0.0021 dB (model_match 0.1571 dB at ff_cold against 0.155 dB, threshold_trip 1.311
against 1.312 dBm at ff_cold, code6_margin 0.6059 against 0.6061 dB at ss_hot). Of
upper_vce_off_max's two values at ss_cold, which both read 1.132 V there, one now reads 1.089 V;
headroom_vbc's lower value at ss_cold reads 0.1918 V against 0.1917 V, and the switch-off's cascode
node at ss_cold 0.005499 V against 0.0055 V. The other rows of the datasheet read as before.

The clean-clone run of 8320cb7 the same way, with the same circuits, decks and logic as 0f8fc4e,
was green with the same values.csv in 194.5 CPU minutes (11,493 s user and 174 s system) and 35.7
minutes, with the same benches longer again (logic_cosim 1,123 to 1,127 s). At the machine's speed
then, the same work is within 3% of the budget of 200 CPU minutes.

The clean-clone run of 2cea7fe the same way, whose switching deck ran both paths in one ngspice
run a corner, was green too, in 169.0 CPU minutes (9,982 s user and 156 s system) and 40.2
minutes, over the 30 minutes on 8 cores. Its run at ss_cold took 1,298 s and started 531 s into
the benches, behind the runs of the locked rows, so it ended last, 1,839 s in. With one run for
each path (the rows' ``at = {first = [0, 1]}``) the benches took 1,129 s. The switching bench is
most of the rise from the 93.5 to 103.7 CPU minutes of the runs of 553417f and c1933de: in the
run of 2cea7fe its four runs took 766 to 1,298 s each, and ``signoff sim`` of the bench at tt and
ss_cold alone (``-j 4``, four runs) used 1,686 s of user time.
