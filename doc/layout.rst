Core cells
==========

The amplifier, the bias reference and the bias DAC are drawn as the cells ``glenlo_amp``,
``glenlo_bias_ref`` and ``glenlo_bias_dac`` by ``layout/glenlo_core.py``, in the same way as the detector (see
``doc/detector.rst``). Each is a cell of its own, so that the core can later place them. ``make
layout`` writes every drawn cell to ``build/layout``, and ``$PYTHON_EXE layout/glenlo_core.py
glenlo_amp --png`` draws one cell and redraws its picture.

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

Bias DAC
--------

.. image:: layout_bias_dac.png

The cell is 111.2 um wide and 83.1 um tall. The NMOS stand in one row at the bottom, over a vss
rail with a substrate tap every 10 um. From the left, the row holds the eight legs with their
gates on ngate, the 17 thermometer switches (4 um by 0.13 um each), xmcs and xmen, then the five
hv NMOS of the power-down under one ThickGateOx, and at the right end xrpu, xrg1, xrg2, xrfeed and
xqg. The hv PMOS (xmp0, xmpb, xmpv and the two inverter PMOS) share one well at the top. Between
the rows runs a channel of 28 Metal3 tracks at a 1 um pitch, one for each net. Every NMOS-row
terminal rises to its track on Metal2 and every PMOS terminal drops to its track on Metal4, so
columns from the two rows never meet, whatever the order of the tracks. Sources on vss and vcc go
straight down on Metal1 to their rails.

The PMOS row has a tapped vcc rail below and above it, because the top of xmpv's 20 um fingers
is more than 20 um from the lower taps (LU.a). The two rails are joined at the left end, and the
lower one runs the full width to reach xrpu. Both thick-oxide groups are drawn under one
ThickGateOx shape each, because the PCells' own shapes leave gaps under 0.86 um (TGO.e). The
resistors sit 0.5 um above the vss rail, clear of their bottom contacts (M1.b), and xrfeed has
two vias a terminal for its 1 to 1.6 mA.

============================= =========== ==================================
Port                          Layer       Place
============================= =========== ==================================
code2, code1, code0, en       Metal3      channel tracks, left ends
ngate, ncas, vb, vcas         Metal3      channel tracks, left ends
vcc                           Metal1      rail under the PMOS row
vss                           Metal1      rail along the bottom edge
============================= =========== ==================================

Checks
------

The three cells have no DRC errors in the kit's KLayout deck and match their schematics in LVS.
The checks were run by ``signoff run`` on an analog configuration for each cell alone, which is not
in ``signoff/``. The extracted netlists of the amplifier and the bias reference were written by
``signoff extract``, and the bias DAC's by the same run. A short deck on each extracted cell gave
the supply current at three corners.

================= =============== ========== ========== ========== ==========
Cell              Wiring          tt         ss_cold    ff_cold    Unit
================= =============== ========== ========== ========== ==========
glenlo_amp        240.6 fF        9.82       9.68       9.90       mA
glenlo_bias_ref   13.5 fF         148.3      140.1      154.3      uA
glenlo_bias_dac   779.1 fF        3964       2214       5436       uA
================= =============== ========== ========== ========== ==========

The amplifier deck feeds 520 uA into vb, ties bp and bn to vb through 1.2 kOhm, holds vcas at
1.0 V and shorts the coils. Its operating point converged only through ngspice's transient
fallback. The bias reference deck feeds 50 uA into iref and holds idet at 0.7 V. The bias DAC deck sets code 7
with en high, drives ngate and ncas from the reference's two stacked diodes on 50 uA, and loads vb
with an npn13G2 diode (Nx = 1). Most of its supply current is the Vcas generator's. The largest
wiring loads of the DAC are on sum (141 fF), sumn (140 fF) and sumc (106 fF), because their tracks
span the legs, the switches and the mirror. In the amplifier
extraction no capacitance above 0.5 fF joins a base or input net to a collector or output net. The
largest such elements are 5.2 fF between colp and coln, which adds to the 4 um MIM across the
collectors, and 1.2 fF from each collector to its own output port.

Not run
-------

* The extracted cells in the benches, which still simulate the schematics with estimated wire
  loads.
* The core that places all the cells.
* The DAC's settling after a code change with the extracted sum and sumn loads.
