Detector and comparator
=======================

The detector tells the gain search whether the output that is on has reached the target of 1.2 dBm
at 32 GHz into 100 ohm differential, which is 0.257 V peak per side at the port. It is a peak
detector built from four npn13G2 emitter followers, one on each output side (txp, txn, rxp, rxn),
whose emitters share the hold node ``det``. A replica made of the same four devices, bleed and hold
gives ``ref`` with no RF applied. A StrongARM comparator on vdig compares the two once per clock
and sets ``cmp`` when ``det`` is above ``ref``. The threshold comes only from a ratio of rppd
resistors in a divider from ``vlevel``, so neither supply nor any absolute current or resistance
sets it.

The detector is drawn (see Layout) and placed in the core, which the whole-circuit and RF benches
simulate as extracted; the comparator is still a schematic. The simulated figures outside the Layout
section come from the detector_mc and comparator benches, which simulate the detector's and the
comparator's schematics alone, in ngspice with the kit models, junction areas on every MOS and
estimated wire loads in the testbenches. The divider's figures are worked from the netlist,
``circuits/glenlo_detector.spice``, with the kit's rppd at typical.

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
                    28.55 and 153.4 um long    The taps' source resistance is 1.5 kOhm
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

so the base levels must differ by ``dV = Vt ln(2 I0(A/Vt) - 1)``. The target puts 0.242 V at the
base, which gives dV = 0.212, 0.207 and 0.202 V at -40, 27 and 105 C. That drift of 10 mV is about
0.4 dB from end to end. Had all four replica bases been at ``tapref``, the condition would have
been ``dV = Vt ln((I0(A/Vt) + 1)/2)``, which gives 0.184, 0.170 and 0.156 V, about 1.2 dB from end
to end.

The simulated detector rectifies about 17 mV less than this formula predicts, which we put down
to base and emitter resistance and high injection at the current peaks. We therefore set the ratio
by simulation at tt (0.147 of vlevel at first), and later shortened the middle resistor from 29.3
to 28.55 um, which lowers the trip level by 0.18 dB so that the search acts at ss_hot. All three
resistors have one width, so the ratio follows from the lengths in the netlist (198.45 um in all)::

    tapref - tapdet = 28.55 / 198.45 vlevel = 0.144 vlevel   (187 mV at 1.3 V)
    tapref          = 181.95 / 198.45 vlevel = 0.917 vlevel  (1.19 V)
    tapdet          = 153.4 / 198.45 vlevel = 0.773 vlevel   (1.00 V)

The slope at ``det`` near the target is about 24 mV/dB (22.1 mV/dB at ss_hot, 24.6 mV/dB at
ff_cold). The threshold follows ``vlevel`` by about 0.08 dB per percent, and the 151 uA that the
divider draws drops 15 mV across a 100 ohm source (0.09 dB), which the middle resistor's length
takes into account.

Comparator
----------

The comparator is a StrongARM latch with a PMOS input pair, all sg13_lv on vdig. It evaluates
while ``clk`` is low, so it decides at the falling edge, and it pulls both latch outputs and the
input pair's drains to ground while ``clk`` is high. A pair of inverters follows the latch outputs and drives a NAND set-reset
latch, so ``cmp`` holds through reset and is read by the logic at the next rising edge. ``cmp`` is
1 when ``inp`` (det) is above ``inn`` (ref).

At the trip the common mode is 0.30 V at ss_cold and 0.41 V at ss_hot (``decision_cm_v`` in
detector_mc), so the comparator bench decides at 0.29 V and 0.43 V. The PMOS pair still has 0.65 V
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
                                               2.5 ns after the decision
clock buffer        two inverters              one small gate on the pin
=================== ========================== ==================================================

The comparator's own offset is 1.8 mV sigma (30 mismatch samples at tt and 0.36 V common mode,
found by bisection with a scratch deck). Its worst decision with 1 mV of overdrive is 1.65 ns, at
ss_hot.

Results
-------

The benches run in the project's configuration, for example::

    signoff sim signoff/glenlo.toml comparator --corner ss_cold
    signoff sim signoff/glenlo.toml detector_mc --corner ss_cold --samples 0
    signoff sim signoff/glenlo.toml detector_mc --corner tt -j 2

The first two run without mismatch. The third runs the 30 fixed-seed samples of the
detector_error row. The datasheet gives their figures at every corner in the rows threshold_trip,
detector_error, detector_error_mean_budget, detector_error_3sigma_budget,
comparator_decision_low_cm and comparator_decision_high_cm. The whole-circuit settle bench (row
detector_settle) covers the settling with the amplifier and DAC driving the detector.

The detector's load on a port comes from a small-signal AC run of a scratch deck that is not kept
in ``benches/``. At tt with no drive it gave 7.2 fF and 0.14 to 0.16 mS at txp from 29.15 to
34.4 GHz. It was run before the divider's last change, which does not touch the base network.
The four ports are built alike.

One run of comparator takes about 4 s. One sample of detector_mc, eight transients of 6 ns, runs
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
capacitors and the divider. The 153.4 um bottom resistor of the divider is drawn as five 30.68 um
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
is not in ``signoff/`` yet, and ``signoff extract`` wrote the extracted netlist. The extraction
holds 331 fF of wiring capacitance, of which 141 fF is on the circuit's nets and the rest on the
resistor bodies. Each detector base has 2.2 fF (p) or 2.7 fF (n) to vss, 0.68 fF to its own port
beside the 97 fF coupling capacitor, 0.86 fF to the other base of its pair and about 0.2 fF to det.
The n side carries more because its Metal5 tab runs past the p device. No capacitance between a TX
base and an RX base appears in the extraction, whose smallest element is 0.002 fF. A short deck on
the extracted cell with 50 uA into ibias draws 472 uA from vcc at tt (424 uA at ss_cold and
457 uA at ff_cold).

Not run
-------

* The extracted detector alone in the detector_mc and comparator benches, which simulate its
  schematic; in the core it is extracted with the rest.
* The RX path as the on path (the detector is symmetric, but only TX was driven).
* Mismatch at corners other than tt, noise of any kind, and sweeps of vlevel, ibias or the clock
  phase against the RF.
* Supply ramps and power-up of the detector alone (the whole-circuit benches start from a supply
  ramp with the detector in place).
