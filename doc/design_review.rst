Design review
=============

Glenlo's design was reviewed before any circuit was built, by three reviewers
who had no part in it, each looking for one kind of failure: ordinary
operation, limits and mode changes, and the budgets. They read the design and
worked concrete cases out by arithmetic from the kit's npn13G2 model, and ran
no simulation. A second reading added cases S1 to S4. Later reviews followed
the first whole-circuit run, the drawn core and the work proposed beyond the
specification. Each finding below is kept with its severity, the fix and the
bench or row that covers it. Whether that bench meets its limit is in the
datasheet, ``doc/datasheet.rst``, and in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold, 1.4 V and -40 C the cascode base left its feed no room, and
       the two headroom rows allowed no common Vcas with a dense upper device.
     - serious
     - Low current density (upper Nx = 10, lower two Nx = 10 a side), Vcas
       from one Vbe at the upper device's density plus a fixed offset, swing
       kept near 0.35 V.
     - headroom bench (rows headroom_vce, headroom_vbc) at tt, ss_cold and
       ff_cold moved to -40 C and 1.4 V; it prints Vcas and the feed's margin
       to the rail.
   * - R2
     - A stiff base bias lets the DC current grow to about 14 mA a side under
       drive, breaking the swing and current budgets.
     - serious
     - Bases fed through rppd from a mirror node whose reference device sees
       the same LO, so the DC current stays put under drive; off-path bases
       held low.
     - pout bench (rows pout, current_on, current_off) and headroom bench.
   * - R3
     - A 30 % to 100 % current range gives only 6.2 dB of gain range with
       emitter degeneration.
     - serious
     - Lower device of two Nx = 10 a side, code 0 at 25 % of full scale.
     - gain_code bench (rows gain_range, gain_monotonic) at every corner.
   * - R4
     - A search target above the saturated output keeps cmp at 0, so every
       search ends at code 7 while the window rows still pass.
     - serious
     - Target 0.86 to 1.31 dBm over the corners, the search keeps the
       smallest code that reaches it, final codes printed.
     - top and top_switch benches print the final code; rows top_loop_code
       and top_switch_loop_code require it below 7.
   * - R5
     - At 1.08 V the detector's decision common mode is too low for an NMOS
       pair and too high for a PMOS pair with a high base bias.
     - serious
     - PMOS-input StrongARM, detector base bias set from vlevel so that the
       decision common mode suits it.
     - comparator bench (rows comparator_decision_low_cm and
       comparator_decision_high_cm, 1 mV either way) at every corner, and
       detector_mc.
   * - R6
     - K and mu from the differential two-port alone miss the common-mode
       resonance of the centre-tapped load.
     - serious
     - K and mu over the differential and common-mode two-ports, both paths,
       every code; mode conversion reported.
     - stability bench (rows rollett_k, mu) and the unit test of the
       measurement code with a four-port that is stable in differential mode
       and unstable in common mode.
   * - R7
     - The S21 budget held only at 32 GHz; a high loaded Q lost 2.5 dB at the
       band edges at ss_hot.
     - serious
     - Loaded Q kept low (an output tank of about 46 ohm against 36 ohm of
       coil reactance a half at 32 GHz, loaded Q near 1.3), S21 budgeted at
       the band edges.
     - sparams bench (rows s21, s11, onoff, flatness_stretch) at every corner.
   * - R8
     - The settle row is timed from the code edge, so bias settling adds to
       the detector's settling.
     - serious
     - Base feed of about 1 kohm against the DC block, Vcas offset from a low
       resistance, short PMOS mirrors.
     - settle bench (row detector_settle) at every corner.
   * - R9
     - A Vcas diode at the core's own density would draw about 1 mA.
     - minor
     - One Nx = 1 diode at the upper device's density, fed from the DAC so it
       tracks the code.
     - pout bench (row current_on).
   * - R10
     - Linear DAC legs give a first step of about 5 dB at the low codes where
       strong inputs land.
     - serious
     - Geometric current steps of 1.22 (1.72 dB) at every code, decoded to
       thermometer legs with NMOS switches.
     - gain_code bench prints every step (row gain_monotonic); the planted
       fault dac_leg4_wrong_bit must fail it.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A comparator stuck low ends every search at code 7, which at -2 dBm
       still lands inside the 0 to 4 dBm window, so the whole-circuit rows
       pass with a loop that never acts.
     - serious
     - The whole-circuit benches print whether cmp was seen both high and low
       during each search and the final code, and the target sits below the
       output of code 6 at -2 dBm.
     - rows top_loop_toggles, top_loop_code, top_switch_loop_toggles and
       top_switch_loop_code.
   * - S2
     - A base feed stiff enough to settle in 1.5 ns cannot hold the DC
       current under drive, and one that holds it is too slow.
     - serious
     - The mirror's reference devices take the LO through a 1:20 copy of the
       DC block and feed, so their fixed current sets the driven base voltage
       and the amplifier bases are fed from it through about 0.9 kohm.
     - pout bench (row current_on) and settle bench.
   * - S3
     - The decision common mode omitted the rectified signal of about 0.2 V,
       so it sat above what the PMOS pair takes at 1.08 V, and the replica
       base could not be divided from vlevel.
     - serious
     - Detector bases divided from vlevel well below the replica's, both from
       one rppd string, with the decision common mode computed at the target.
     - comparator bench at both common-mode ends, detector_mc.
   * - S4
     - The calibration row assumes a 0.8 dB threshold error that nothing
       enforces; a larger measured error still passes the model row.
     - serious
     - The model bench applies 0.8 dB either side of the nominal trip level,
       and two project rows on detector_mc hold its measured mean and 3 sigma
       within 0.8 dB, so 0.8 dB is always the larger of the two (mean
       -0.11 dB, 3 sigma -0.66 to +0.44 dB in the clean-clone run of
       bba23b1). detector_mc samples mismatch at tt only.
     - model bench (row calibration), detector_mc (rows
       detector_error_mean_budget and detector_error_3sigma_budget).

Third review: the bias scheme after the first whole-circuit run
---------------------------------------------------------------

The first whole-circuit run missed both headroom rows, and the bias scheme was
revised with a budget for the bias current's spread, a new Vcas generator and a
window for the collector swing. A reviewer new to the design read that revision
against the specification and worked it out by arithmetic from the kit's
npn13G2 card and the first run's figures.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - At -40 C and 1.4 V a Vcas of 1.28 to 1.33 V leaves a PMOS current feed
       70 to 120 mV, below its saturation voltage, so Vcas falls back near
       1.18 V.
     - serious
     - The PMOS feed is gone. Vcas is held by a shunt Vbe multiplier fed from
       the rail through a 400 um hv PMOS switch and rppd, which carries 0.9
       to 1.9 mA with 0.07 to 0.11 V across it, and draws nothing when the
       path is off.
     - headroom bench (prints feed_v and feed_ma, Vcas), pout bench (row
       current_off).
   * - B2
     - About 1 mA per emitter does not hold the upper device's peak Vbe rise
       to 40 mV, and an offset made by an absolute current in rppd moves with
       the res corners.
     - serious
     - The generator's device runs at 1.0 to 1.6 mA at -40 C and 1.4 V, near
       the upper devices' peak of 1.0 to 1.3 mA per emitter, and the offset is
       Vbe R1/R2 of like rppd.
     - headroom bench (row headroom_vce; prints the generator's Vbe and
       offset and the upper device's peak Vbe and current per emitter).
   * - B3
     - One "swing" stood for both the collector's trough, which the
       base-collector row sees, and its fundamental, which the output rows
       see; the trough was 1.1 to 1.35 times the fundamental.
     - serious
     - The output coil's coupling was raised from 0.5 to 0.85 (common-mode
       inductance from 60 to 15 pH a side), and the headroom bench prints the
       trough, the fundamental and their ratio.
     - headroom bench (row headroom_vbc), pout bench (row pout).
   * - B4
     - At ss_hot, cutting the cold current to meet the trough cap with a flat
       current over temperature leaves too little output, and a delta-Vbe
       over rppd rise carries rppd's spread into the current.
     - serious
     - Not fixed. A rise made by offsetting the amplifier's base feed from
       its mirror reference (a ratio of like rppd) gave +24 % at zero drive
       but vanished under drive, and was taken out. The current is flat over
       temperature within +10 % (see the design notes).
     - pout and sparams benches at ss_hot (rows pout, s21), headroom rows,
       pending.
   * - B5
     - The detector's TX and RX bases side by side couple the RX port into
       the TX port, and 0.4 fF costs the 10 dB of ON/OFF ratio allowed to
       layout.
     - serious
     - The detector is drawn with its TX devices at one end of the row and
       its RX devices at the other, the replica and grounded dummies between
       them under a Metal4 shield, and the port feeds from opposite sides.
     - sparams bench on the extracted core (rows onoff, onoff_stretch):
       66.3 dB at worst (ss_hot) in the clean-clone run of commit bba23b1
       (56.9 dB in that of ffe6267, before the step-up output). The planted
       layout fault (a TX output run under the RX output run) takes it to
       26.0 dB in the same run and is caught by row onoff.
   * - B6
     - The model's compression fitted and compared at the same codes and
       drive only shows the fit's residual.
     - minor
     - The model is fitted from the small-signal gain and the outputs at -5
       and -1 dBm, and compared at -2 dBm: 0.02 to 0.18 dB at codes 0 and 7
       in the clean-clone run of bba23b1.
     - model bench (row model_match).
   * - B7
     - With the target 1 dB below the saturated output, code 6 can stay under
       it at -2 dBm at ss_cold, so the search ends at code 7.
     - minor
     - The detector's trip level on the circuit is printed at every corner
       with no mismatch and held between 0.8 and 1.5 dBm, below the output
       of code 6.
     - model bench (rows threshold_trip and code6_margin), rows
       top_loop_code and top_switch_loop_code.
   * - B8
     - The gain range rests on the same 4 to 1 current ratio that gave only
       8.15 to 8.94 dB in the first cut.
     - minor
     - The gain range is now 8.9 to 10.2 dB over the corners, because the
       DAC's ratio no longer moves with the rail.
     - gain_code bench (rows gain_range, gain_monotonic) at every corner.

Fourth review: the headroom scheme after the core was drawn
-----------------------------------------------------------

Under the second bias scheme the extracted core met every binding row except
headroom_vbc (0.500, 0.419 and 0.340 V at ff, tt and ss against 0.3 V). A check
of the drawn circuit also found a limit that no row held. With code 7 and -1
dBm at ff_cold on its own 1.6 V rail, the upper device's highest Vce is 1.649
V, above the 1.6 V of npn13G2. The first draft of a third scheme put a MOS in
triode across the collectors and added 1 ohm of emitter degeneration and more
current. A reviewer new to the design read that draft and worked it out by
arithmetic from the kit's npn13G2 card and the quoted runs, and found C1 to C5.
The design then took up the output transformation of the published amplifier
("SPDT switch amplifier for a 5G frequency-conversion IC", Section 2), which
matches its output with an R-C network and impedance transformation lines.
Glenlo makes it a passive, lumped step-up section: the series MIM of the R-C
network and a shunt coil of Q 15 across each output pair, outside the core. No
requirement was eased. The probe figures come from netlist edits of the
extracted core that were not drawn, so they are approximate. The fixes below are
those that the design took up.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At ff, -40 C, 1.4 V and -1 dBm, the degeneration lifts the lower
       emitter by 40 mV at a 40 mA peak, and two upper Nx = 10 a side at
       2 mA per emitter add about 33 mV of peak Vbe. The lower Vce drops to
       about 0.25 V, and the bench measured it to ground instead of to the
       emitter.
     - serious
     - No degeneration. The step-up needs about 1.7 times the current, so a
       third upper Nx = 10 a side is added to hold the peak Vbe. The probe
       gave a lower Vce of 0.328 V at ff.
     - headroom bench (row headroom_vce) on both amplifiers, with the lower
       Vce taken to each device's own emitter.
   * - C2
     - At ss_hot and -2 dBm the trip level, set by one divider ratio, is at
       its highest (1.194 dBm), so code 6 needs about 1.44 dBm and code 7
       about 3.0 dBm. With a port ratio of 0.95 the trough row caps the port
       near 3.5 to 4.1 dBm, which leaves about 1 dB for a 3.6 dB spread.
     - serious
     - The port carries 1.3 to 1.4 times the collector's fundamental, and
       the collector swings about 4 dB less for the same port power. The
       probe gave a Vbc of 0.263 V at ff, and 3.57 dBm at ss_hot with code 6
       at 2.10 dBm there.
     - headroom bench (row headroom_vbc), pout bench (row pout), and the
       project row code6_margin, which needs code 6's output at -2 dBm at
       least 0.3 dB above the detector's trip level at every corner, as
       printed by the model bench.
   * - C3
     - At ff_cold and 1.6 V a triode PMOS with its gate near 0.5 V sees
       about 1.45 V to its collector at the crest, more than thin oxide
       takes. An sg13_hv device of about 60 um instead puts 0.1 pF on each
       collector, costs about 0.5 dB of S21, and its overdrive follows the
       rail.
     - serious
     - No active shunt. The step-up section is passive, a MIM and a lumped
       coil of Q 15.
     - sparams bench (row s21), and the project row upper_vce_max on the
       headroom bench, which holds the highest Vce of every upper device at
       code 7 and -1 dBm to 1.6 V at most, with each corner on its own rail.
   * - C4
     - At ff_cold, growing the lower pair of both amplifiers with the current
       puts about 1.4 times the capacitance on the shared input and moves S11
       from -7.29 dB to about -5.0 dB.
     - serious
     - The lower pair keeps its size (0.37 mA per emitter, well below the
       knee). Only the current rises, and the input coil is retuned. The
       probe gave an S11 of -7.12 dB at ff_cold with 61 pH.
     - sparams bench (row s11) at every corner.
   * - C5
     - At ss_hot the triode element and the degeneration cost about 0.8 dB
       of S21 that nothing gives back (9.3 dB in the probe), and 54 % more
       current goes past the 24 mA budget.
     - serious
     - The step-up keeps S21 because the current rises by the transformation
       ratio. The probe gave 9.95 dB at ss_hot and 24.4 mA at tt. The budgets
       become 10 dB of S21 and 24 mA of the 28 mA allowed.
     - sparams bench (row s21), pout bench (row current_on).

Fifth review: beyond the specification
---------------------------------------

With every row of the specification met, further work was proposed: a shorter
sign-off run, the input network and the comparator drawn, a detector target
that can be set over a wider range, and a manual gain mode. A reviewer new to
the design read the proposal against the specification, the locked limits, the
landed design and the logged figures of a clean-clone sign-off run, worked it
out by arithmetic and ran no simulation, and found D1 to D5. No requirement was
eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - At vlevel 0.7 V, every corner: a row asking the trip to follow
       20 log10(vlevel) within 0.5 dB fails by design. The detector and
       replica balance where 2 I0(Vpk/Vt) - 1 = exp(Vth/Vt), so going from
       1.3 to 0.7 V moves the trip by -4.71 to -4.84 dB, not -5.38 dB, a miss
       of 0.53 to 0.67 dB at every corner.
     - serious
     - Rows rest on the trip that detector_threshold measures at each vlevel
       and corner, which must fall with vlevel and span at least 4.5 dB, and
       the model takes that measured trip.
     - detector_threshold at vlevel 0.7, 1.0 and 1.3 V at every corner, and
       the model bench at 0.7 V. Neither is built yet (both run at 1.3 V
       today).
   * - D2
     - Whole CI: the proposed savings (segment lengths, an 8 ns pout run, 3
       and 2.5 ns model segments) were already in place and saved nothing.
       What remains comes to 250 to 375 CPU minutes against 200, with the new
       rows not counted, and the 400-minute baseline was cores times minutes,
       not a measurement.
     - serious
     - The baseline and each bench are measured alone with ``/usr/bin/time``.
       Only changes that do save are made (reltol and maximum step on the
       1e-4 transients, settle cut to about 12 ns, the model bench's
       information points dropped, a narrower detector_mc bracket), the new
       rows are counted, and the figures are recorded if the aim is still
       missed.
     - ``/usr/bin/time -v bash .ci/run`` on a clean clone, and a table of
       each bench's CPU time in ``doc/design_notes.rst`` (section Sign-off
       cost). Both are done: reltol proved no lever, because the 1 ps
       maximum step binds, and the settle run stops at 14 ns, not 12.
   * - D3
     - At ss_cold and vlevel 0.7 V, lowering the threshold with tapdet fixed
       moves the decision common mode from 0.294 V to about 0.21 V (0.14 V if
       the taps follow vcc_bias at 1.4 V), below the comparator bench's low
       end of 0.29 V and below the common mode the bleeds were sized for.
     - minor
     - The taps hold the decision common mode within 0.29 to 0.43 V at every
       level, or the comparator and the bleeds are shown to work at the new
       low end and the comparator bench's low end moves there.
     - comparator bench at the lowest decision common mode, and
       detector_threshold printing that common mode at each level. Not built
       yet (both cover 1.3 V only today).
   * - D4
     - At ss_hot the proposed target range reached +1.7 dBm with vlevel up
       to 1.4 V, where the trip would be 1.84 dBm and code 6's margin only
       0.08 dB.
     - minor
     - vlevel from 0.7 to 1.3 V, and the target range recomputed with each
       level's own error.
     - model bench at vlevel 0.7 V (not built yet) and 1.3 V (built), and
       the row code6_margin (built).
   * - D5
     - The proposed port list of the core kept tx_vb and rx_vb, which become
       internal once the input network is inside the core, and missed that
       core_supply and both configurations name the old ports.
     - minor
     - The core's 28 ports are listed, and every deck, fixture and
       configuration that names the old ports follows.
     - LVS of the core and the row core_supply, to be run when the input
       network is drawn into the core. Not built yet (both run on the
       present core).

Of the benches and rows that cover D1 to D5, only the model bench at vlevel
1.3 V and the row code6_margin run today. The rest is not built yet and comes
with the work that it checks.

A review of the landed circuit, made with three single-corner runs of copies of
the sign-off's decks with their waveforms, found two rows that measured less
than they claimed. upper_vce_max read only the amplifier that is on, while the
one that is off reaches 1.649 V at ff_cold on its 1.6 V rail. The headroom
bench now measures it as row upper_vce_off_max. It was met once the DAC
that is off held Vcas at about 0.4 of the rail (1.341 V at ff_cold, notes
section "The off amplifier's upper devices"). vcas_overshoot and vcas_ringing took the shunt device's
slow thermal creep for the loop's settling. The Vcas step is now measured
against the level 0.5 ns after its edge, and the new bench vcas_loop gives the
regulator's phase margin (row vcas_phase_margin, at least 60 deg).

A later check found that the model's trip, taken from the schematic detector
driven by a sine, lay 0.4 to 1.0 dB below the circuit's. The model bench now
measures it on the circuit, and the threshold was lowered.

A switching bench later found the amplifier just switched off at 1.674 V of
upper Vce at ff_cold. Its DAC now holds Vcas at about half the rail, and row
upper_vce_switch_off is met (notes section "Upper devices after a switch-off").

The logic's flow budgeted cmp at the schematic comparator's decision time; at
the drawn one's it missed setup by 0.193 ns (slow corner). cmp now reaches its
registers through one gate (notes section "Logic setup with the drawn comparator").
