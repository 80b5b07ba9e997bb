Core cells
==========

The amplifier and the bias reference are drawn as the cells ``glenlo_amp`` and
``glenlo_bias_ref`` by ``layout/glenlo_core.py``, in the same way as the detector (see
``doc/detector.rst``). Each is a cell of its own, so that the core can later place them. ``make
layout`` writes every drawn cell to ``build/layout``, and ``$PYTHON_EXE layout/glenlo_core.py
glenlo_amp --png`` draws one cell and redraws its picture. The bias DAC is not drawn yet.

Amplifier
---------

.. image:: layout_amp.png

The cell is 163.7 um wide and 69.0 um tall. The eight Nx = 10 devices stand in two rows at a
25 um pitch, with the lower pair crossed as p, n, n, p and each upper device straight above the
lower device of its side. Four Metal2 straps join each lower collector to the emitter above it, and
Metal3 links join the two p and the two n midpoints. The reference devices qrp and qrn sit at the
left and right ends of the lower row, with the same orientation as the pair. Each reference base
resistor is drawn as two 17.5 um rppd segments in series, joined at the bottom, which LVS merges
back into the 35 um device.

The inputs are at the bottom and the outputs at the top. The bp and bn buses run on Metal2 under
the lower row, and xp and xn come in on TopMetal1 at the left and right edges. The lower emitters
and the contacted substrate rings of the lower row go to a Metal3 vss bus, and a Metal4 plate on
vss covers the space between the rows, so ground metal lies between every base wire and every
collector wire. The collector buses (Metal3) run above the upper row, and the output MIMs, the
4 um MIM across the collectors and the rppd loads sit above them. The vb and cascode-base MIMs are
stacked at the left end, beside the 2 um by 1 um cascode-base resistor.

=========== =========== ==========================================
Port        Layer       Place
=========== =========== ==========================================
xp, xn      TopMetal1   left and right edges, bottom
bp, bn      Metal2      buses under the lower row
vb          Metal3      bus at the bottom edge
vcas        Metal1      left edge
colp, coln  Metal3      buses above the upper row
outp, outn  Metal5      left and right edges, top
vcc         Metal1      rail along the top edge
vss         Metal3      bus along the lower row, left edge
=========== =========== ==========================================

Bias reference
--------------

.. image:: layout_bias_ref.png

The cell is 19.5 um wide and 21.5 um tall. The three NMOS stand in one row over a vss rail with
two substrate taps, and the two PMOS share one well above them, with an ntap on the vcc rail. The
well is drawn 1 um wider than the devices need, because the deck grows a buried layer from the well
and the tap's own buried layer must fall inside it (NBL.a).

Checks
------

Both cells have no DRC errors in the kit's KLayout deck and match their schematics in LVS. Both
checks were run by ``signoff run`` on an analog configuration for each cell alone, which is not in
``signoff/``, and ``signoff extract`` wrote the extracted netlists. A short deck on each extracted
cell gave the supply current at three corners.

================= =============== ========== ========== ========== ==========
Cell              Wiring          tt         ss_cold    ff_cold    Unit
================= =============== ========== ========== ========== ==========
glenlo_amp        240.6 fF        9.82       9.68       9.90       mA
glenlo_bias_ref   13.5 fF         148.3      140.1      154.3      uA
================= =============== ========== ========== ========== ==========

The amplifier deck feeds 520 uA into vb, ties bp and bn to vb through 1.2 kOhm, holds vcas at
1.0 V and shorts the coils. Its operating point converged only through ngspice's transient
fallback. The bias reference deck feeds 50 uA into iref and holds idet at 0.7 V. In the amplifier
extraction no capacitance above 0.5 fF joins a base or input net to a collector or output net. The
largest such elements are 5.2 fF between colp and coln, which adds to the 4 um MIM across the
collectors, and 1.2 fF from each collector to its own output port.

Not run
-------

* The extracted cells in the benches, which still simulate the schematics with estimated wire
  loads.
* The bias DAC layout, and the core that places all the cells.
