S-parameter and stability measurement
=====================================

The switch is measured as a six-port with the ``sp`` analysis of ngspice. Every pin pair of
the IP gets two single-ended 50 ohm ports, and the deck writes one Touchstone file per
state. The post scripts ``benches/sparams_post.py`` and ``benches/stability_post.py`` then
reduce each file to mixed mode and print the figures. The reduction lives in
``glenlo/rf.py`` and uses scikit-rf.

Ports
-----

Each port is a voltage source with ``portnum`` and ``z0=50``. The port number sets the
row and column in every file, so it must follow this table.

====  =========  ==========================
Port  Pin        Mixed-mode pair
====  =========  ==========================
1     lo_inp     0, input (p)
2     lo_inn     0, input (n)
3     tx_outp    1, TX output (p)
4     tx_outn    1, TX output (n)
5     rx_outp    2, RX output (p)
6     rx_outn    2, RX output (n)
====  =========  ==========================

A port line looks like ``v1 lo_inp 0 dc 0 ac 1 portnum 1 z0 50``. Where a pin needs a
bias, it goes in the ``dc`` value.

Writing the files
-----------------

ngspice has no six-port Touchstone writer, so the deck writes the option line with
``echo`` and appends the 36 complex vectors with ``wrdata``. With ``wr_singlescale`` set
and ``wr_vecnames`` unset, ``wrdata`` puts the frequency followed by the real and imaginary
part of each vector on one line, which is a Touchstone 1.x RI record once the vectors are
listed by rows (``S_i_j`` is b\ :sub:`i` / a\ :sub:`j`). The files land in the run
folder, which is ``$SIGNOFF_DIR`` under signoff. One parameter, ``sel``, picks the path:
``sel = 0`` turns TX on and RX off, and ``sel = 1`` the reverse. These are the lines for
the TX state, first from ``benches/sparams.sp``, which keeps the maximum code that its
``.param`` line sets, and then from ``benches/stability.sp``, which steps the code::

    .control
    set num_threads=1
    set wr_singlescale
    unset wr_vecnames

    * TX on
    alterparam sel=0
    reset
    sp lin 22 29.15e9 34.4e9
    echo "! sp_tx: ports lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn" > sp_tx.s6p
    echo "# HZ S RI R 50" >> sp_tx.s6p
    set appendwrite
    wrdata sp_tx.s6p S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6
    unset appendwrite
    .endc

    .control
    set num_threads=1
    set wr_singlescale
    unset wr_vecnames

    * TX on
    alterparam sel=0
    foreach c 0 1 2 3 4 5 6 7
      alterparam code=$c
      reset
      sp dec 50 1e9 100e9
      echo "! st_tx_c$c: ports lo_inp lo_inn tx_outp tx_outn rx_outp rx_outn" > st_tx_c{$c}.s6p
      echo "# HZ S RI R 50" >> st_tx_c{$c}.s6p
      set appendwrite
      wrdata st_tx_c{$c}.s6p S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6
      unset appendwrite
      destroy all
    end
    .endc

Each deck then repeats its block with ``alterparam sel=1`` and ``rx`` in place of ``tx``
in the file names. ``alterparam`` takes effect only at the next ``reset``, and
``destroy all`` drops each code's plot before the next sweep. The first ``echo`` uses ``>`` so that
a rerun starts a fresh file, and ``appendwrite`` is unset again so that no later ``write``
appends by accident. The sweeps must reach both band edges (29.15 and 34.40 GHz, and 1 and
100 GHz). A sweep that starts or stops inside the band is refused, and a band edge that
falls between two samples is interpolated linearly.

Each record is one line of 73 numbers. scikit-rf and our reader accept that, although the
Touchstone 1.1 text asks for at most four pairs a line on larger networks. A tool that
insists can be given a rewritten copy (``rf.touchstone_text`` on the network read back).

``tests/cases/sixport_known.sp`` is a working example with the same lines. It needs no
kit device and runs with ``ngspice -b``.

Reduction
---------

``rf.mixed_mode`` converts the six-port with ``Network.se2gmm(p=3)``. The differential
ports have 100 ohm and the common ports 25 ohm, and the differential voltage is p less n.
The result holds the ports in the order d_in, d_tx, d_rx, c_in, c_tx, c_rx. Note that
scikit-rf 2.3 pairs adjacent ports (1 with 2, 3 with 4, 5 with 6), which is already our
port order, so no renumbering is done. Because a swap of that convention would silently
pair the wrong pins, the module checks it once on a probe network and stops with an error
if it differs.

A path's two-port is the sub-matrix (input pair, output pair) in one mode, with every
other mixed-mode port terminated in its reference impedance. Magnitudes below 1e-20 read
as -400 dB, so that an exactly balanced schematic still gives a finite mode conversion.

Figures
-------

``sparams_post.py`` reads ``sp_tx.s6p`` (TX on, RX off) and ``sp_rx.s6p`` (RX on, TX off).
Both files must hold the same frequencies in the band. All figures use the band from
29.15 to 34.40 GHz, edges included.

================  ================================================================
Figure            Value
================  ================================================================
s21_min_db        lowest Sdd21 of the path that is on, over the band and both states
onoff_min_db      lowest Sdd21 of a path on less the same path off, over both paths
s11_max_db        highest Sdd11 at the input, over the band and both states
flatness_db       highest less lowest Sdd21 of the path on, worst path
scd21_max_db      highest Scd21 (differential in, common out) of the path on
sdc21_max_db      highest Sdc21 (common in, differential out) of the path on
================  ================================================================

``stability_post.py`` reads ``st_<path>_c<code>.s6p`` for both paths and codes 0 to 7, 16
files in all. In each file it takes the path that is on and computes Rollett K and mu
from 1 to 100 GHz, for the differential-mode and the common-mode two-port.

================  ================================================================
Figure            Value
================  ================================================================
k_min             lowest K over frequency, files and both modes
mu_min            lowest mu over the same, where mu is the lower of the load and the
                  source Edwards-Sinsky figures at each frequency
================  ================================================================

For a two-port, mu > 1 is the whole unconditional stability test. K > 1 also needs the
determinant of S to stay below 1 in magnitude, so k_min alone can pass a network that mu
fails.

Each figure is printed as ``name = value`` and is followed by a line that says which file,
path, mode and frequency gave it (for example
``k_min is from st_rx_c5.s6p, rx path, common mode, at 10.000 GHz``). These lines hold no
``=``. Either script takes the folder as its argument and falls back on ``$SIGNOFF_DIR``.
A bench uses them as ``post = "python3 benches/sparams_post.py"``.

Failures
--------

A script prints nothing on standard output and exits with 1 on any of these: a missing
file (the stability script lists all of them), a file name or port count other than
``.s6p``, no option line, an option line with another parameter or reference than S at
50 ohm, a value that is not a number or not finite, a last record cut short, a file whose last line has no line end (ngspice ends every
record with one, so this is a record cut inside its last number), frequencies
that do not increase, a sweep that does not cover the band, or a figure that comes out NaN
or infinite. The message on standard error names the file and, where it can, the line.

A file cut exactly at the end of a record still reads as a valid shorter sweep. Because
each sweep must end on the upper band edge, such a file then fails the band check.

Tests
-----

``python3 -m pytest -q tests/test_rf.py`` runs in a few seconds. It covers K and mu of
two-ports whose answers are worked out by arithmetic (matched and L attenuators, a series
resistor, unilateral amplifiers, a network with K > 1 and mu < 1, a complex non-reciprocal
two-port on which dropping either conjugate in mu fails), reversed ports, the mixed-mode
terms of a four-port worked out the same way and of crossed outputs, a four-port that is
stable in differential mode and unstable in common mode, broken files, and the worst-case
picking of both scripts with the worst path on either side. It also runs
``sixport_known.sp`` through ngspice and compares all 36 terms, and the mixed-mode terms,
with values worked out by arithmetic from the deck's elements.
The other cases in ``tests/cases`` are written by ``tests/cases/make_cases.py``, and a test
checks that the files match what the script writes now.

The same lines were also run through ``signoff sim`` on a six-port made of resistors and
controlled sources, with both post scripts, at tt. On Glenlo they run in every sign-off:
``benches/sparams_post.py`` after the sparams deck and ``benches/stability_post.py`` after
the stability deck.
