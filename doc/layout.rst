Core layout
===========

``layout/glenlo_core.py`` draws the core, ``glenlo_core``: the input network, both amplifiers,
their bias DACs, the bias reference and the detector, placed from the kit's PCells with every wire
at the script's own coordinates. Each block but the input network is a cell of its own
(``glenlo_amp``, ``glenlo_bias_dac``, ``glenlo_bias_ref`` and ``glenlo_detector``, see
``doc/detector.rst`` for the detector), and the core places them and draws the input network and
the wires between them. ``make layout`` writes the core and each cell to ``build/layout`` (never
committed), and ``make layout-png`` also redraws the pictures under ``doc/``, which are committed and
made by that script. ``layout/glenlo_comparator.py`` draws the comparator as a cell of its own (see
Comparator below), which the core does not place. The coils are not drawn: they stay lumped
schematics outside the core, reached through its pins.

Core
----

.. image:: layout_core.png

The core is 518.9 um wide and 193.8 um tall. The TX amplifier sits above the x axis and the RX
amplifier is its mirror image below, so the two face each other across a 12 um input channel. The
input network is drawn in that channel and under the amplifiers' base buses, about their centre line,
with xp and its parts to the left and xn's mirror image to the right. Every part of TX has its
mirror image in RX about the x axis, so both paths see the same input wiring.

The LO comes in at the centre of the core on the top plates of the two series MIMs, which sit on the
axis 4 um apart with lo_inp to the left and lo_inn to the right. A series MIM's bottom plate is xp
(or xn), and it rises to TopMetal1 beside the MIM, where a strap across the axis joins the top
plates of the TX and RX DC blocks. The coil pins xp and xn are on those straps. Each DC block stands
beside the series MIMs, TX's above the axis and RX's below, and reaches under its amplifier's lower
row, where its bottom plate (the base) rises on Metal5 to the base bus. The p DC blocks land on the
p bus and the n blocks on the n bus at mirrored points 8.6 to 11.6 um from the centre line, because
the n bus spans only the two middle devices. The base feeds stand between the series MIMs and the
base buses: the vb end of each sits on the amplifier's own vb bus and the base end rises on Metal1
to the landing. Each shunt rppd lies under its series MIM, turned along the axis, with its xp end up
to the bottom plate and its vss end on the channel's vss line. From the top plates of the DC blocks,
xp and xn also run out on TopMetal1 to each amplifier's reference MIM. The amplifier cell's own xp
and xn wire goes on from that MIM to the cell's outer edge, where the coil joined the two amplifiers
before the input network was drawn, and is left as the cell draws it.

The bias DACs stand behind the amplifiers at the left, the TX DAC above and the RX DAC mirrored
below, with the bias reference between them, so the reference diode and the DAC legs that mirror it
lie about 90 to 130 um apart. A column of Metal2 lines in the left channel carries ngate and ncas
from the reference to both DACs, and each DAC's vb and vcas to its amplifier; a Metal3 spine joins
every vss. vss (Metal3), vcc_bias (Metal1) and idet (Metal2) run along the input channel from the
reference to the detector in the 3.8 um gap between the TX and RX DC blocks, so that no base plate
lies over them.

The detector stands at the right, turned by -90 degrees so that its TX end faces up and its RX end
down. The TX outputs leave the top of the TX amplifier on Metal5 from the output MIMs' bottom
plates and run on TopMetal1 above it to the detector's TX feeds; the RX outputs do the same below.
The inner output (n) runs lower than the outer one (p), so the two never cross, and the TX and RX
runs are the whole height of the core apart. The coil pins (colp and coln) rise on Metal5 from the
collector buses to the top and bottom edges, beside the output pins. vcc_bias and idet rise on
Metal4 beside the detector to its TX end, where its vcc, ibias, det and ref lines are brought out
past the coupling MIMs.

Inside each amplifier, a 1.7 um MIM from each collector to the other side's midpoint (4.6 fF)
cancels the upper devices' own collector-emitter coupling; without it the extracted core was not
unconditionally stable near 72 GHz (``doc/design_notes.rst``, Collector-to-midpoint coupling and
Rollett K).

============================================ =========== ==================================
Port                                         Layer       Place
============================================ =========== ==================================
lo_inp, lo_inn                               TopMetal1   series MIMs' top plates at the centre
xp, xn                                       TopMetal1   straps across the axis, beside the centre
tx_colp, tx_coln, rx_colp, rx_coln           Metal5      top and bottom edges
tx_outp, tx_outn, rx_outp, rx_outn           Metal5      top and bottom edges
code_tx0 to code_tx2, en_tx, and the RX ones Metal3      left edge, DAC tracks
iref                                         Metal1      bias reference, left channel
vlevel                                       Metal2      detector's left side
det, ref                                     Metal3      above the detector's TX end
vcc_tx, vcc_rx                               Metal1      links from the DAC rails to the amplifiers
vcc_bias                                     Metal1      input channel
vss                                          Metal3      spine in the left channel
============================================ =========== ==================================

The core has its own configuration, ``signoff/glenlo_core.toml`` (kind analog), which runs DRC in
the kit's KLayout deck, LVS with Magic and netgen against ``circuits/glenlo_core.spice`` and its
blocks, a capacitance-only extraction, and one row: the core's supply current at maximum code
(``benches/core_supply.sp``, TX at code 7, RX powered down, no RF, with the coils included from
their schematic as the bench's fixture). ``signoff/glenlo.toml`` gives the
core the same layout key, so every bench that uses the core simulates the extracted netlist.

Amplifier
---------

.. image:: layout_amp.png

The cell is 213.7 um wide and 69.0 um tall. The ten Nx = 10 devices stand in two rows at a 25 um
pitch: four in the lower row, crossed as p, n, n, p, and six in the upper row, which reads p, p, n,
n, p, n. The middle four upper devices stand straight above the lower device of their side, and
the extra pair takes the ends, p at the left and n at the right, so each side has one device at an
end. Four Metal2 straps join each lower collector to the emitter above it, Metal3 links join the p
and the n midpoints, and the two end devices take their emitters from those links on four Metal2
straps each. The upper collectors rise on Metal1 to 1.3 um above their bar before their Metal2
straps start, away from the emitter's Metal2 strap, and the two neutralisation MIMs sit over the
gaps either side of the two middle upper devices, each with its bottom plate on a Metal2 riser from
a midpoint and its top plate on the other side's collector bus. The reference devices qrp and qrn
sit at the left and right ends of the lower row, under the upper row's end devices, with the same
orientation as the pair. Each reference base resistor is drawn as two 17.5 um rppd segments in
series, joined at the bottom, which LVS merges back into the 35 um device.

The inputs are at the bottom and the outputs at the top. The bp and bn buses run on Metal2 under
the lower row, and xp and xn come in on TopMetal1 at the left and right edges. The lower emitters
and the contacted substrate rings of the lower row go to a Metal3 vss bus, and a Metal4 plate on
vss covers the space between the rows, so ground metal lies between every base wire and every
collector wire. The collector buses (Metal3) run above the upper row, and the 16 um output MIMs,
the 9 um MIM across the collectors and the rppd loads sit above them. The vb and cascode-base MIMs
are stacked at the left end, left of the end device, beside the 2 um by 1 um cascode-base
resistor.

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

The cell is 111.2 um wide and 84.1 um tall. The NMOS stand in one row at the bottom, over a vss
rail with a substrate tap every 10 um. From the left, the row holds the eight legs with their
gates on ngate, the 17 thermometer switches (4 um by 0.13 um each) and xmcs, then the five hv
NMOS of the power-down and the hv enable xmen under one ThickGateOx, and at the right end xrpu,
xrg1, xrg2, xroff, xrfeed and xqg (Nx = 4). The hv PMOS (xmp0, xmpb, xmpv, the two inverter PMOS
and the off-state pull-up xmpo) share one well at the top; the mirror's xmp0 and xmpb are drawn
from one 5.75 um finger, 16 and 62 of them. Between the rows runs a channel of 29 Metal3 tracks
at a 1 um pitch, one for each net. Every NMOS-row terminal rises to its track on Metal2 and every
PMOS terminal drops to its track on Metal4, so columns from the two rows never meet, whatever
the order of the tracks. Sources on vss and vcc go straight down on Metal1 to their rails.

The PMOS row has a tapped vcc rail below and above it, because the top of xmpv's 20 um fingers is
more than 20 um from the lower taps (LU.a). The two rails are joined at the left end, and the lower
one runs the full width to reach xrpu. In the same way, xmen's 24 um fingers reach more than 20 um
above the vss rail's taps (LU.b, which asks it of every part of the N+ Activ), so one more
substrate tap stands beside xmen at mid-height, between the ThickGateOx and xrpu, on a Metal1 strip
down to the rail. Both thick-oxide groups are drawn under one ThickGateOx shape each, because the
PCells' own shapes leave gaps under 0.86 um (TGO.e). The resistors sit 0.5 um above the vss rail,
clear of their bottom contacts (M1.b), and xrfeed has two vias a terminal for its 0.8 to 2.5 mA.

============================= =========== ==================================
Port                          Layer       Place
============================= =========== ==================================
code2, code1, code0, en       Metal3      channel tracks, left ends
ngate, ncas, vb, vcas         Metal3      channel tracks, left ends
vcc                           Metal1      rail under the PMOS row
vss                           Metal1      rail along the bottom edge
============================= =========== ==================================

Comparator
----------

.. image:: layout_comparator.png

The cell is 42.9 um wide and 47.1 um tall, with the inputs at the bottom edge and the clock buffer
at the top, as far from inp and inn as the cell allows. The input pair fills the bottom in two rows
of twelve two-finger units (2 um by 0.5 um a finger) with a dummy unit at each end of each row,
whose gate, source and drain are tied to vdig, so LVS drops them. The lower row reads ABBA ABBA
ABBA and the upper row, its mirror image about the bus channel between them, BAAB BAAB BAAB, so
the two devices share one centroid in both directions. Each row's own drains take the inner of
its two Metal3 buses, so xa and xb each have one bus beside the tail bus and one outside. Every
other device stands above the pair in rows mirrored about the pair's centre line, the a side at
the left: the cross-coupled PMOS with the tail switch split in two halves, a channel of Metal3
tracks, the cross-coupled NMOS and the reset switches, the vss rail, and the output inverters,
latch and clock buffer around a second channel. A net that one side alone uses runs on that
side's half of a split track, so outa and outb change tracks once, at the centre line, as two
mirror-image Z shapes on Metal4 and Metal5. The clock buffer's output stage is split in mirrored
halves too, so that clki loads and kicks both sides alike.

===== =========== ==============================================
Port  Layer       Place
===== =========== ==============================================
inp   Metal2      bottom edge, left
inn   Metal2      bottom edge, right
clk   Metal5      top edge, on the centre line
cmp   Metal5      top edge, right of the centre line
vdig  Metal1      top rail, joined to both rails of the pair
vss   Metal1      rail between the two NMOS rows
===== =========== ==============================================

The comparator has its own configuration, ``signoff/glenlo_comparator.toml`` (kind analog): DRC,
LVS against ``circuits/glenlo_comparator.spice``, a capacitance-only extraction, and one row, the
decision time at 1 mV of overdrive at the lowest common mode (``benches/comparator.sp``) at the
four corners. ``signoff/glenlo.toml`` gives the comparator the same layout key, with its parallel
fingers merged as for the core, so every bench that holds the comparator simulates its extraction.
Its offset from the layout is in ``doc/design_notes.rst`` (Comparator offset from its layout).

Checks of the cells alone
-------------------------

Before the core was assembled, each cell was checked alone: no DRC errors in the kit's KLayout
deck and an LVS match, through an analog configuration for each cell that is not in ``signoff/``.
The extracted netlists of the amplifier and the bias reference were written by ``signoff extract``,
and the bias DAC's by the same run. A short deck on each extracted cell gave the supply current at
three corners. These figures are from the cells before the core was drawn (the amplifier has
since gained its straps on Metal1, its neutralisation MIMs and a third upper device a side, and the
bias DAC a wider base feed and a smaller always-on leg).

================= =============== ========== ========== ========== ==========
Cell              Wiring          tt         ss_cold    ff_cold    Unit
================= =============== ========== ========== ========== ==========
glenlo_amp        240.6 fF        9.82       9.68       9.90       mA
glenlo_bias_ref   13.5 fF         148.3      140.1      154.3      uA
glenlo_bias_dac   779.1 fF        3964       2214       5436       uA
================= =============== ========== ========== ========== ==========

The amplifier deck fed 520 uA into vb, tied bp and bn to vb through 1.2 kOhm, held vcas at
1.0 V and shorted the coils. Its operating point converged only through ngspice's transient
fallback. The bias reference deck fed 50 uA into iref and held idet at 0.7 V. The bias DAC deck set
code 7 with en high, drove ngate and ncas from the reference's two stacked diodes on 50 uA, and
loaded vb with an npn13G2 diode (Nx = 1). Most of its supply current is the Vcas generator's.

Not run
-------

* The DAC's settling after a code change with the extracted sum and sumn loads, apart from what
  the whole-circuit runs show.
* Resistance extraction: the core and the comparator are extracted for capacitance only.
