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
come from outside the clock domain. ``cmp`` is taken without a synchronizer,
since the comparator decides after the falling edge and the code registers
sample it on the next rising edge.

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

============================= ============= ==========
Smallest code reaching target Trial codes   Final code
============================= ============= ==========
0                             3, 1, 0       0
1                             3, 1, 0       1
2                             3, 1, 2       2
3                             3, 1, 2       3
4                             3, 5, 4       4
5                             3, 5, 4       5
6                             3, 5, 6       6
7, or none                    3, 5, 6       7
============================= ============= ==========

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

The drawn comparator uses most of the half period. ``flow/constraint.sdc``
budgets ``cmp`` at 2.12 ns after the falling edge, the extracted comparator's
worst decision time at 1 mV of overdrive (row comparator_decision_high_cm)
rounded up. That leaves about 0.4 ns before the rising edge, so ``cmp`` must
reach the code registers through one gate. We compute each code's next value
for ``cmp`` high, and the trial bit to set if ``cmp`` is low, a period ahead.
The six code flip-flops sit in their own module, ``glenlo_sar_code``, whose
only logic is ``next | (raise & ~cmp)``. It carries ``keep_hierarchy``, because
Yosys would otherwise merge that gate into the logic before it and put ``cmp``
four or five gates deep. The bits already decided are read back from the code
register of the searched path, so no separate result register is needed.

The flow (``sh benches/flow.sh``, the stock OpenROAD flow of the kit's
sg13g2_stdcell at 200 MHz with a 5 % derate) times that path (input buffer,
inverter and ``sg13g2_a21o_1``, 0.38 ns in all) as the worst for setup at the
slow corner, so the logic tolerates a decision later than the budget by the
setup slack there. The setup and hold slacks are rows flow_setup and
flow_hold, which the datasheet gives at the slow and the fast corner and the
README at the worse of the two. They move by a few picoseconds from one flow
run to the next on the same RTL, because the clock tree comes out slightly
differently.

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

Bench around the model
----------------------

``sar_bench`` (``sh benches/sar_bench.sh``, which runs
``benches/sar_bench.py``) closes the loop in ngspice. The logic runs in Icarus
through ``d_cosim`` and drives the code and enable pins of the behavioural
model ``glenlo_model`` (``model/glenlo.va``, card ``model/glenlo_tt.inc``).
The model's output goes to a bench detector and comparator whose decision
comes back on ``cmp``. The bench compiles the RTL with Icarus and the model
with OpenVAF into its own run folder (``$SIGNOFF_DIR``, else
``build/sar_bench``), so an edited source is always what runs. ``--rtl FILE``
(or ``SAR_BENCH_RTL``) runs another copy of the logic. It prints
``failures = N`` as its last line, which is the ``logic_bench`` row, and it
exits non-zero when a tool fails or a sample or model figure is missing.

The expected codes come from the model, never from a copy of its equations.
A first ngspice run places one model instance for every path, input level
(-5 to -1 dBm) and code, each behind 50 ohm a side and loaded with 50 ohm a
side, and measures the fundamental output power over one LO period. The model
holds no state, so that period is already steady, and the run uses a fixed
0.02 ps step because ngspice's uneven steps bias the average by about
0.03 dB at 1 ps. The expected final code is the smallest code whose output
reaches the threshold of that search, or 7 if none does, and the expected
trial codes follow from the same table. A code within 0.01 dB of the
threshold may be decided either way, and the bench prints a note when that
happens.

The searches at the nominal threshold (``trip_dbm``, 1.18 dBm at tt) cover
-5 to -1 dBm on both paths. The tt model is compressed enough that they end
on code 5, or code 6 at -5 dBm, so on their own they would pass a logic that
only ever answered 5 or 6. The bench therefore goes on to search TX at -3 dBm eight more
times, with the threshold placed in turn below code 0, halfway in dB between
each pair of neighbouring codes from 0 and 1 up to 5 and 6, and half a step
above code 7. The expected final codes are then 0 to 7, each once, and every
threshold lies about 0.8 dB from the nearest output. RX gets the same at
codes 0 and 7. The thresholds are computed from the model run, so they follow
a new card without edits. With the tt card of ``model/glenlo_tt.inc`` they are
(``signoff sim signoff/glenlo.toml sar_bench`` on commit 8f49bb9):

=============== ========== ===================
Threshold, dBm  Final code Searched
=============== ========== ===================
-8.89           0          TX and RX at -3 dBm
-7.00           1          TX at -3 dBm
-5.13           2          TX at -3 dBm
-3.26           3          TX at -3 dBm
-1.41           4          TX at -3 dBm
0.42            5          TX at -3 dBm
2.23            6          TX at -3 dBm
5.74            7 (none)   TX and RX at -3 dBm
=============== ========== ===================

Code 7 is never tried, so a threshold between codes 6 and 7 gives the same
trial codes and final code as one above code 7, and the bench uses the latter.

The loop run has these parts:

================= ==========================================================
Part              Bench
================= ==========================================================
clock, reset      200 MHz, rising edges at 2.5 + 5k ns, reset released at 6 ns
LO                32 GHz through 50 ohm a side, level stepped while idle
loads             50 ohm on each output pin
detector          fundamental of the sum of both differential outputs, by
                  correlation, then two poles of 0.35 ns (0.01 dB in 3 ns)
comparator        detector against ``v(trip)``, a PWL source at 1 V a dB
                  that starts at ``trip_dbm`` and is stepped between searches,
                  registered by a ``d_dff`` at each falling clock edge
logic             ``glenlo_sar`` inside ``benches/glenlo_sar_cosim.sv``
================= ==========================================================

The comparator decides 7.5 ns after a code edge, when the detector has long
settled. The path that is off adds only its leakage to the detector, as in
the circuit. The wrapper adds an output ``known`` that is high while every
output of the logic is known. We need it because the Icarus shim starts each
output at 0 and reports only changes, so an output that is never assigned
reads as a clean 0 in ngspice. The transient runs with steps of at most 2 ps,
which keeps the detector within 0.001 dB of the model run. At 3 ps the
harmonics alias and it reads up to 0.06 dB low.

The sequence runs for 1081 ns:

=============== ==============================================================
Time, ns        Step
=============== ==============================================================
0 to 53         ``cal`` high through reset, TX search at -5 dBm after the wait
71 to 263       TX searches at -4, -3, -2 and -1 dBm, one ``cal`` pulse each
271 to 353      TX search at -3 dBm with ``cal`` held high, ``sel`` raised
                during its second trial, then the wait and an RX search
371 to 613      RX searches at -5 to -1 dBm, one ``cal`` pulse each
621 to 653      ``sel`` back to TX with ``cal`` low, a wait and no search
651 to 973      TX searches at -3 dBm with the threshold stepped from below
                code 0 to above code 7, one ``cal`` pulse each
971 to 1033     ``sel`` to RX with ``cal`` raised during the wait, then an RX
                search with the threshold below code 0
1031 to 1081    RX search with the threshold above code 7
=============== ==============================================================

Every output is sampled 1 ns after each rising edge, and the detector at
each falling edge. The checks are:

* the final code of every search against the model, and the trial codes,
  each held two periods
* the expected final codes of the TX searches at stepped thresholds, which
  must cover codes 0 to 7
* ``busy`` high and ``done`` low through each search, then ``busy`` low and
  ``done`` high on the edge of the final code
* the four-period waits after reset and after the three path changes, with
  codes, ``busy`` and ``done`` held, and trial code 3 on exactly the fourth edge
  after the wait starts when a search follows
* the abandoned search, with the TX code put back on the edge where the
  enables switch
* the code of the path that is off kept, and codes, ``busy`` and ``done``
  held between searches
* the enables following ``sel`` on every sample
* every output at a logic level and ``known`` high on every sample
* the detector within 0.01 dB of the model run at each decision

Each failed check adds one to ``failures`` and prints a ``FAIL`` line with the
first sample that missed. Runs with ``signoff sim signoff/glenlo.toml
sar_bench --corner tt`` gave ``failures = 0`` and took 46 to 52 s on a loaded
machine, nearly all of it in Icarus, OpenVAF and ngspice. Run alone on a
quieter machine the bench took 41 s, where the sequence without the stepped
thresholds took 24 s.

``tests/test_sar_bench.py`` runs the bench at once on the RTL, on the four
slips of ``tests/test_rtl.py`` and on the planted fault
``tests/faults/sar_sample_first_edge.patch``, which registers ``cmp`` on the
first edge after a trial code. It took 44 to 51 s on eight cores. The test
checks only that each variant fails. Runs of ``sh benches/sar_bench.sh --rtl
FILE`` on each variant of the RTL with the code registers of
``glenlo_sar_code`` gave:

============== ======== ===============================================
RTL            failures First checks to fail
============== ======== ===============================================
as designed    0
early_sample   68       trial codes, ``busy`` and ``done``, detector
short_wait     13       the four waits, trial codes
plain_binary   38       trial codes, final code of 16 searches
done_not_reset 1        outputs known
planted fault  68       the same as early_sample
============== ======== ===============================================

With the early slip the final codes still come out right, because the
detector is within 0.02 dB of its settled value 2.5 ns after the code edge.
The bench catches it by the timing of the trial codes and of ``busy``.

We also ran the bench on its own on a copy of the RTL edited to load code 5 at
the end of every search, with the trial codes left as designed. It gave
``failures = 9``, which were the final codes of the nine searches at stepped
thresholds that should not end on 5.
