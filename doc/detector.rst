Detector and comparator
=======================

The detector tells the gain search whether the output that is on has reached the target at 32 GHz
into 100 ohm differential. With the amplifier's own output driving it, the target lies at 0.86 to
1.31 dBm over the four corners (row threshold_trip, see Trip level on the circuit). It is a peak
detector built from four npn13G2 emitter followers, one on each output side (txp, txn, rxp, rxn),
whose emitters share the hold node ``det``. A replica made of the same four devices, bleed and hold
gives ``ref`` with no RF applied. A StrongARM comparator on vdig compares the two once per clock
and sets ``cmp`` when ``det`` is above ``ref``. The threshold comes only from a ratio of rppd
resistors in a divider from ``vlevel``, so neither supply nor any absolute current or resistance
sets it.

The detector is drawn (see Layout) and placed in the core, which the whole-circuit, RF and model
benches simulate as extracted, and the comparator is drawn as a cell of its own. The detector_mc
and detector_threshold benches simulate the drawn detector alone and the drawn comparator, both as
extracted, driven by a sine from 50 ohm a side, with estimated wire loads in the testbench. The
comparator bench simulates the drawn comparator alone. The divider's figures are worked from the
netlist, ``circuits/glenlo_detector.spice``, with the kit's rppd at typical.

Detector
--------

Each port drives its base through a 97 fF MIM capacitor, and each base is biased from ``tapdet``
(about 1.0 V) through 10 kOhm. Only the path that is on carries signal. Its two devices then
conduct near the peaks and pull ``det`` up by the rectified swing, while the two devices of the
off path sit one rectified swing below conduction and carry almost nothing. The bleed of 0.25 mA
discharges the 2 pF hold between peaks. The bleeds are mirrored from the 50 uA ``ibias`` by an
NMOS mirror with five 50 uA units a side.

The replica has one device with its base at ``tapref`` (about 1.19 V) and three with their bases
at ``tapdet``, where the detector's off path sits. With no RF the lone device carries the whole
bleed, so it runs at twice the current of an on detector device. This choice, rather than putting
all four replica bases at ``tapref``, cancels most of the detector's temperature drift, as the
arithmetic below shows.

=================== ========================== ==================================================
Device              Size                       Reason
=================== ========================== ==================================================
detector, replica   npn13G2 Nx = 1, 8 devices  least base capacitance, so the port load stays small
coupling            cap_cmim 8 um x 8 um       97 fF against about 6 fF at the base, 94 % of the
                    (97 fF), 4 devices         swing reaches the base
base bias           rppd 1 um x 38.2 um        loads a port with only 0.15 mS
                    (10 kOhm), 7 devices
replica base        rppd 1 um x 39 um          half a detector base resistor plus the
                    (10.2 kOhm)                difference of the tap resistances, so base
                                               currents move both sides alike. The 5.2 kOhm
                                               added is that difference for the first,
                                               52 kOhm divider; for the present one it is
                                               0.86 kOhm
divider             rppd 6 um wide, 16.5,      8.6 kOhm, so 151 uA from vlevel at 1.3 V.
                    26.75 and 155.2 um long    The taps' source resistance is 1.5 kOhm
                                               (tapdet) and 0.66 kOhm (tapref), so the
                                               detector's base current at large swings does
                                               not move them. One width keeps the ratio over
                                               the rppd corners
tap decoupling      cap_cmim 18 um x 18 um     10 ohm at 32 GHz
                    (0.49 pF), 2 devices
hold                cap_cmim 36.5 um x 36.5 um about 1 mV of ripple, slews a full gain step
                    (2 pF), 2 devices          in 1.6 ns
bleed units         sg13_lv_nmos 10 um x       Vdsat of 0.13 V at ss_cold, below ref (0.30 V)
                    0.5 um, 11 devices
=================== ========================== ==================================================

The bleed NMOS are sg13_lv because no pair of their terminals sees more than about 0.6 V.

Threshold
---------

Let ``A`` be the amplitude at a detector base and ``Vt`` the thermal voltage times the emitter
ideality (1.018). At the trip ``det`` equals ``ref``, and both carry the same bleed:

* detector: ``Is exp((Vdet_base - Ve)/Vt) (2 I0(A/Vt) + 2) = Ibleed``
* replica: ``Is exp((Vref_base - Ve)/Vt) + 3 Is exp((Vdet_base - Ve)/Vt) = Ibleed``

so the base levels must differ by ``dV = Vt ln(2 I0(A/Vt) - 1)``. The sine trip at tt puts about
0.232 V at the base, which gives dV = 0.203, 0.198 and 0.193 V at -40, 27 and 105 C. That drift of 10 mV is about
0.4 dB from end to end. Had all four replica bases been at ``tapref``, the condition would have
been ``dV = Vt ln((I0(A/Vt) + 1)/2)``, which gives 0.184, 0.170 and 0.156 V, about 1.2 dB from end
to end.

The simulated detector rectifies less than this formula predicts, which we put down to base and
emitter resistance and high injection at the current peaks, so the ratio is set by simulation, on
the circuit itself (next section). All three resistors have one width, so the ratio follows from
the lengths in the netlist (198.45 um in all)::

    tapref - tapdet = 26.75 / 198.45 vlevel = 0.135 vlevel   (175 mV at 1.3 V)
    tapref          = 181.95 / 198.45 vlevel = 0.917 vlevel  (1.19 V)
    tapdet          = 155.2 / 198.45 vlevel = 0.782 vlevel   (1.02 V)

The middle and bottom resistors trade length, so ``tapref``, and with it ``ref`` and the
comparator's common mode, stay put when the threshold moves. The slope at ``det`` near the trip
is about 20 to 23 mV/dB, and the trip moves by about 0.29 dB per um of the middle resistor. The
threshold follows ``vlevel`` by about 0.08 dB per percent, and the 151 uA that the divider draws
drops 15 mV across a 100 ohm source (0.09 dB), which the middle resistor's length takes into
account.

Trip level on the circuit
-------------------------

Driven by the amplifier, the drawn detector trips 0.06 to 0.6 dB higher for the same fundamental
than driven by a pure sine, most at ff_cold and least at ss_hot. We put this down to the harmonics
of the compressed amplifier, which move the peaks that the detector follows for a given
fundamental. The largest at the pins is the second harmonic in common mode (about -19 dBc at
ff_cold in the headroom bench), which shifts the peaks of both sides alike. So the threshold is
placed on the circuit.

The model bench (``benches/model.py``) finds the trip at each corner on the extracted core and
comparator with the lumped coils. The TX amplifier is held at one code, the input steps through
-5, -3 and -1 dBm at rising clock edges, and ``det - ref`` is read at the next falling edge, where
the comparator decides, together with the output's fundamental over the 0.5 ns before it. The
trip is where ``det - ref`` crosses zero against the output power, and ``cmp`` must agree with the
sign of ``det - ref`` wherever that is larger than 2 mV. The code is the one whose model output
at -3 dBm lies nearest a first estimate from the bench's other transistor points, and the next
code is run as well when the crossing lies more than 0.25 dB beyond the first code's outputs. A
decision 2.5 ns after a step read within 0.01 dB of one 7.5 ns after it in a scratch run at tt.

The window for the trip is set at two corners. At ss_cold it must stay at 0.8 dBm or more (row
threshold_trip), so that the searched output stays above 0 dBm with the threshold 0.8 dB low. At
ff_cold code 6 gives more than 4 dBm from about -4.25 dBm in (3.82, 3.94 and 4.06 dBm at -5, -4.5
and -4 dBm in a scratch run of the trip deck), so code 5 must reach the trip plus 0.8 dB from
there on. Code 5 gives 2.25 dBm at -4.25 dBm, which holds the trip at ff_cold to about 1.45 dBm.
The trip spreads over about 0.45 dB of that 0.65 dB window, and the middle resistor of 26.75 um
puts it inside the window at every corner. The trip at each corner is row threshold_trip, which
the README and the datasheet give. The model bench runs it at one code a corner, and the same
circuits driven by a pure sine trip lower:

========= ======== ==================================
Corner    Code     Sine-driven detector (dBm)
========= ======== ==================================
tt        5        0.875
ss_cold   5        0.752
ss_hot    6        0.983
ff_cold   4        0.705
========= ======== ==================================

The codes are those of the model bench's trip runs in the clean-clone run of commit 68692cc, and
the sine-driven trips are detector_threshold's at the four corners in ``signoff sim`` on the
circuits of commit 553417f (the detector cell and that bench are unchanged since).

Comparator
----------

The comparator is a StrongARM latch with a PMOS input pair, all sg13_lv on vdig. It evaluates
while ``clk`` is low, so it decides at the falling edge, and it pulls both latch outputs and the
input pair's drains to ground while ``clk`` is high. A pair of inverters follows the latch outputs and drives a NAND set-reset
latch, so ``cmp`` holds through reset and is read by the logic at the next rising edge. ``cmp`` is
1 when ``inp`` (det) is above ``inn`` (ref).

At the trip the common mode is 0.29 V at ss_cold and 0.41 V at ss_hot (``decision_cm_v`` in
detector_threshold), so the comparator bench decides at 0.29 V and 0.43 V. The PMOS pair still has 0.65 V
of gate drive at the high end with vdig at 1.08 V.

=================== ========================== ==================================================
Device              Size (W x L)               Reason
=================== ========================== ==================================================
input pair          48 um x 0.5 um, ng = 24    0.45 mV threshold mismatch each, and 0.5 um halves
                                               the relative length spread of 0.25 um
tail switch         8 um x 0.13 um             small drop at 1.08 V
cross-coupled PMOS  8 um x 0.25 um             offset
cross-coupled NMOS  8 um x 0.5 um              offset, since 4 um x 0.25 um gave 3 mV sigma alone
reset switches      1 um x 0.13 um             four of them, about 0.9 kOhm at ss and 1.08 V,
                                               far quicker than the 2.5 ns reset phase
inverters, latch    1 um and 0.5 um x 0.13 um  small, equal loads on both latch outputs;
                                               ``cmp`` drives one logic input and is read
                                               2.5 ns after the decision starts
clock buffer        two inverters              one small gate on the pin
=================== ========================== ==================================================

The comparator's own offset is 1.8 mV sigma (30 mismatch samples at tt and 0.36 V common mode,
found by bisection with a scratch deck). Its decision time with 1 mV of overdrive, as drawn and
extracted, is held by rows comparator_decision_low_cm and comparator_decision_high_cm, and the
logic's flow budgets ``cmp`` at the worst of them (``doc/logic.rst``).

Results
-------

The benches run in the project's configuration, for example::

    signoff sim signoff/glenlo.toml comparator --corner ss_cold
    signoff sim signoff/glenlo.toml detector_threshold --corner tt
    signoff sim signoff/glenlo.toml detector_mc --corner tt -j 2
    signoff sim signoff/glenlo.toml model --corner ff_cold

The first two run without mismatch. The third runs the 30 fixed-seed samples of the
detector_error row, each sample's trip referred to ``aref`` in ``benches/detector_mc.sp``, the
second's trip at tt (row detector_reference holds the two within 0.05 dB). The fourth gives the
trip on the circuit. The datasheet gives their figures in the rows threshold_trip,
detector_reference, detector_error, detector_error_mean_budget, detector_error_3sigma_budget,
comparator_decision_low_cm and comparator_decision_high_cm. The mean and the 3 sigma of the 30
samples' errors are held within the 0.8 dB budget that the model's search applies either side of
the trip (rows detector_error_mean_budget and detector_error_3sigma_budget). The whole-circuit
settle bench (row detector_settle) covers the settling with the amplifier and DAC driving the
detector.

The detector's load on a port comes from a small-signal AC run of a scratch deck that is not kept
in ``benches/``. At tt with no drive it gave 7.2 fF and 0.14 to 0.16 mS at txp from 29.15 to
34.4 GHz. It was run before the divider's last change, which does not touch the base network.
The four ports are built alike.

One run of comparator takes about 4 s. One sample of detector_mc, seven transients of 6 ns, runs
at a 2 ps step, which moved the tt trip level by 0.013 dB against 1 ps and takes about 40 % less
time.

Layout
------

The detector is drawn as the cell ``glenlo_detector`` by ``layout/glenlo_core.py`` (``make
layout`` writes ``build/layout/glenlo_detector.gds``). The script places the kit's KLayout PCells,
npn13G2 included, and places every wire at the script's own coordinates, so that the core can
later place the cell between the two amplifier outputs. The cell is 112.4 um wide and 146.2 um
tall.

.. image:: layout_detector.png

The ten npn13G2 devices stand in one row at an 8 um pitch, each with its base resistor straight
below it. From left to right the row holds qtp, qtn, a dummy, qon, qoff1 to qoff3, a second dummy,
qrn and qrp, so the nearest TX and RX devices are 56 um apart. The TX coupling capacitors are
stacked at the left end and txp and txn come in on TopMetal1 from the left edge. The RX side
mirrors this at the right end. Each coupling capacitor's bottom plate reaches its base on Metal5
and a via stack. The dummies have collector, base and emitter on vss. A Metal4 plate on vss covers
the replica, the dummies and their resistors, and the substrate rings of these six devices are
contacted and tied to it. The replica's devices and resistors have the same orientation as the
detector's, and so do the two hold capacitors, which sit side by side above the row.

Between the row and the hold capacitors are the vcc bus, the ref and det buses on Metal3 and the
eleven bleed units. Below the base resistors are the tapdet and tapref buses, the tap decoupling
capacitors and the divider. The 155.2 um bottom resistor of the divider is drawn as five 31.04 um
segments in series, which LVS merges back into one device.

=========== =========== ==========================================
Port        Layer       Place
=========== =========== ==========================================
txp, txn    TopMetal1   left edge, txp above txn
rxp, rxn    TopMetal1   right edge, rxp above rxn
vcc         Metal1      bus above the row, left end
det         Metal3      bus above the row, left end
ref         Metal3      bus above the row, over the left dummy
ibias       Metal1      bus above the bleed units, left end
vlevel      Metal2      bottom edge, below the divider
vss         Metal1      bottom rail, left end
=========== =========== ==========================================

The cell has no DRC errors in the kit's KLayout deck and matches the schematic in LVS (Magic and
netgen). Both were run by ``signoff run`` on an analog configuration for the detector alone, which
is not in ``signoff/``, before the divider's last change; the core's configuration runs both on the
core with the cell in place. ``make extracted`` has ``signoff extract`` match the cell alone and
write the netlist that the detector benches simulate (``signoff/extract/glenlo_detector.toml``),
with the bleed fingers merged. The extraction
holds 331 fF of wiring capacitance, of which 141 fF is on the circuit's nets and the rest on the
resistor bodies. Each detector base has 2.2 fF (p) or 2.7 fF (n) to vss, 0.68 fF to its own port
beside the 97 fF coupling capacitor, 0.86 fF to the other base of its pair and about 0.2 fF to det.
The n side carries more because its Metal5 tab runs past the p device. No capacitance between a TX
base and an RX base appears in the extraction, whose smallest element is 0.002 fF. A short deck on
the extracted cell with 50 uA into ibias draws 472 uA from vcc at tt (424 uA at ss_cold and
457 uA at ff_cold).

Not run
-------

* The RX path as the on path (the detector is symmetric, but only TX was driven).
* Mismatch at corners other than tt, noise of any kind, and sweeps of vlevel, ibias or the clock
  phase against the RF.
* Supply ramps and power-up of the detector alone (the whole-circuit benches start from a supply
  ramp with the detector in place).
