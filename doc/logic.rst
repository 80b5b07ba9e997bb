Gain-search logic
=================

The logic (``rtl/glenlo_sar.sv``, module ``glenlo_sar``) selects the TX or RX
amplifier and searches the 3-bit bias code of the selected one. It keeps the
smallest code whose detected output reaches the target, which is the least bias
current that gives the LO level, and keeps code 7 when no code reaches it. It
runs from the 1.2 V rail on the 200 MHz comparator clock and has one
asynchronous active-low reset.

Ports
-----

========== ========= ===================================================================
Port       Direction Function
========== ========= ===================================================================
clk        in        200 MHz clock, the comparator's own
rst_n      in        asynchronous reset, active low
sel        in        path select, 0 for TX and 1 for RX
cal        in        starts a search of the selected path (see below)
cmp        in        1 when the detected output power is at or above the target
code_tx    out [2:0] TX bias code, 3'b100 after reset
en_tx      out       TX path enabled
code_rx    out [2:0] RX bias code, 3'b100 after reset
en_rx      out       RX path enabled
busy       out       high during the wait after a path change and during a search
done       out       high from the end of a search until the next search or path change
========== ========= ===================================================================

Every output comes straight from a flip-flop, so the DAC switches never see a
glitch. ``sel`` and ``cal`` pass through two-stage synchronizers, because they
come from outside the clock domain. ``cmp`` is taken directly, since the
comparator changes it at the falling edge, half a period away from the edge
that samples it.

Operation
---------

Exactly one of ``en_tx`` and ``en_rx`` is high. Reset enables TX and sets both
codes to 3'b100. When ``sel`` changes, the enables switch on the third rising
edge after the change (two for the synchronizer, one for the path register),
and the logic then waits four clock periods for the new path's bias to settle
before it applies any trial code. Reset release starts the same wait, which
ends on the fourth rising edge after release, with TX enabled all through
reset. A path
change in the middle of a search abandons it and puts back the code that the
old path had before the search.

A search starts on a rising edge of ``cal``, or at the end of a wait while
``cal`` is high. So a bench that ties ``cal`` high gets one search after reset
and one after every path change, and no more. A ``cal`` edge that comes
during a wait or a search is remembered and served when the logic is free.
Only the selected path's code is searched, and the other path's code is kept.

The search sets one bit per comparison, three comparisons in all. With ``r``
at 0, for each bit weight ``b`` of 4, 2 and 1 we apply the trial code
``r + b - 1``, and if ``cmp`` is 0 there we add ``b`` to ``r``. The final code
is ``r``. Code 7 is never tried, which is how the search ends on 7 when no code
reaches the target. The trial codes and results are:

============================ ============= ==========
Smallest code reaching target Trial codes   Final code
============================ ============= ==========
0                            3, 1, 0       0
1                            3, 1, 0       1
2                            3, 1, 2       2
3                            3, 1, 2       3
4                            3, 5, 4       4
5                            3, 5, 4       5
6                            3, 5, 6       6
7, or none                   3, 5, 6       7
============================ ============= ==========

Timing
------

A trial code is set on a rising edge and ``cmp`` is registered on the second
rising edge after it. The comparator evaluates while ``clk`` is low and decides
at the falling edge in between, 7.5 ns after the code edge, which covers
1.5 ns of bias settling and 3.5 ns of detector settling with 2.5 ns to spare.
Each bit takes two periods.

Counting rising edges from the first one that samples ``cal`` high:

==== ========================================================================
Edge Event
==== ========================================================================
1, 2 ``cal`` synchronized
3    search starts: ``busy`` rises, ``done`` falls, trial code 3 is applied
5    ``cmp`` registered (decided 7.5 ns after edge 3), second trial code applied
7    ``cmp`` registered, third trial code applied
9    ``cmp`` registered, final code applied, ``busy`` falls, ``done`` rises
==== ========================================================================

``busy`` is high for exactly six periods of search, and ``done`` follows
``cal`` by eight to nine periods. After a path change the first trial code is
applied four periods after the enables switch, so the first comparison is
registered six periods after it.

As an example, the co-simulation test below raises ``cal`` at 31 ns with TX
selected and gives ``cmp`` as 0, 1 and 0 at the three samples. ``code_tx`` then
steps through 3, 5 and 4 and ends on 5 at 72.7 ns.

Co-simulation in ngspice
------------------------

Transistor benches use the subcircuit in ``benches/glenlo_logic.inc``::

    .subckt glenlo_logic clk rst_n sel cal cmp code_tx2 code_tx1 code_tx0 en_tx
    + code_rx2 code_rx1 code_rx0 en_rx busy done vdig vss

It runs the module in Icarus through the XSPICE ``d_cosim`` model with
``simulation="ivlng"``. The compiled module must be built first::

    iverilog -g2012 -o build/rtl/glenlo_sar.vvp rtl/glenlo_sar.sv

The include names it as ``$ROOT/build/rtl/glenlo_sar.vvp``, and signoff
replaces ``$ROOT`` with the project root when it prepares a deck (it links the
file into the run folder). A deck run by plain ngspice would need the path
written out. ``cmp`` enters through a kit ``sg13g2_buf_1`` powered from
``vdig``, so the comparator drives a real gate load, and every input then
passes an ``adc_bridge`` with one threshold at half the ``vdig`` parameter.
The bench's own controls (``clk``, ``rst_n``, ``sel``, ``cal``) go to the
bridge directly. A band between
two thresholds would pass through ``x``, which Verilog counts as a rising edge.
The outputs leave through a ``dac_bridge`` whose high level is the ``vdig``
parameter. The codes and enables then pass kit ``sg13g2_buf_2`` cells powered
from ``vdig`` and ``vss``, so the nets that reach the DAC switches are driven by
kit transistors. ``busy`` and ``done`` only report to the bench and leave the
bridge through 1 ohm.
Every bridge and the ``d_cosim`` output are set to 20 ps of delay and edge,
because XSPICE defaults to 1 ns.
The include ends with a ``.control`` block that sets ``xtrtol`` to 7. Any
XSPICE device makes ngspice lower ``trtol`` from 7 to 1 for the whole circuit,
which halves the analog time step (see "Whole-circuit run time" in the design
notes). The control variable puts back the default, so the analog blocks are
integrated as in the benches without the logic.

Two things differ from the silicon. The Icarus shim sets the inputs at time
zero without an event, so the asynchronous reset is only seen with the first
rising ``clk`` edge while ``rst_n`` is low, and the outputs read 0 (both
enables low) until then. Benches must hold ``rst_n`` low across at least one
clock edge. We tried releasing it before the first edge, and the logic was
never reset and its outputs stayed at 0. Also, a deck can hold only one
instance of ``glenlo_logic``. With two, ngspice 45 stopped with a segmentation
fault.

Verification
------------

``rtl/glenlo_sar_tb.sv`` runs the logic in Icarus around a behavioural loop:
the output power rises by 1.7 dB a code, and the comparator answers
``power >= target`` for the code that has stood for 7.5 ns, or a random bit
(fixed seed) if the code changed later or the path was enabled less than four
periods before. It searches TX with the target between every pair of codes,
with every code reaching it and with none, then the same on RX, and checks the
wait, path switching with the other code kept, a held ``cal``, a ``cal`` edge
during the wait and during a search, a switch in the middle of a search, and
reset during a search. A monitor checks every period that no output is
unknown, that one enable is high, that ``busy`` and ``done`` are never high
together, that a code only moves during a search, two periods a step, and that
the path that is off keeps its code. The bench prints ``failures = N`` and
``unknown_outputs = N`` and stops with ``$fatal`` on any failure. Run with
``+reset_only`` it is the reset test alone: reset is applied with ``cmp``
unknown and every output must be known from reset through the wait.

``tests/test_rtl.py`` runs both with ``python3 -m pytest tests/test_rtl.py``,
checks that the bench catches four planted slips (sampling ``cmp`` one period
after the code edge, a three-period wait, a plain binary search, and ``done``
left out of reset), and synthesises the module with Yosys (``read_slang``,
``synth``), which must give no warning and no latch.

``benches/logic_cosim.sp`` drives the include through kit resistors with
``cmp`` from a PWL source, runs one TX search to code 5 and, with ``cal`` still
high, a switch to RX and a search to code 2. It checks eleven sampled states of
the codes, enables, ``busy`` and ``done``, that every output swings to within
3 % of both rails, and that output edges (10 to 90 %, 20 fF of MIM load) lie
between 5 and 200 ps. It prints ``failures = N``. It was run with
``signoff sim`` on a scratch configuration at every corner, with no failure:

======== ================ ===================
Corner   Output edges, ps ngspice CPU time, s
======== ================ ===================
tt       60 to 73         3.6
ss_cold  95 to 114        3.7
ss_hot   103 to 120       3.6
ff_cold  39 to 44         4.3
======== ================ ===================

Each ``signoff sim`` call took 4.6 to 5.8 s of CPU time in all, and the
Icarus bench with its reset test takes well under a second.
