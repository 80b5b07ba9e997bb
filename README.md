# Glenlo

Glenlo is a 29.15 to 34.40 GHz LO switch amplifier for a 5G FR2
frequency-conversion IC in IHP SG13G2. It routes the LO to either the TX or the
RX mixer. Two identical tailless pseudo-differential npn13G2 cascodes sit behind
one shared R-C-L input network, and the path is chosen by powering one of them
down, so there is no series switch or splitter in the signal path. Each path's
gain is set through its bias by a 3-bit DAC with geometric steps, and a closed
loop (peak detector with a matched replica, a StrongARM comparator and a
successive-approximation gain search) picks the least bias that puts the LO
between 0 and 4 dBm.

```
                        vcc_tx 1.5 V                                   vdig 1.2 V
                            | centre tap                                   |
                      [centre-tapped L, Q 15]                              |
 lo_in ->[input network]-+-[TX cascode, R-C out]-+-> tx_out                |
 100 ohm   R-C-L, L Q 15 |      ^ vb, vcas       |                         |
                         |  [bias DAC TX] <- code_tx, en_tx                 |
                         |                       +-[detector]--det-->[StrongARM]--cmp-->[gain search]
                         |  [bias DAC RX] <- code_rx, en_rx  [replica]-ref-->  ^ clk 200 MHz  | codes,
                         |      v vb, vcas       |      ^ vlevel                              | enables
                         +-[RX cascode, R-C out]-+-> rx_out
                            | centre tap [centre-tapped L, Q 15] <- vcc_rx 1.5 V   iref 50 uA -> [bias reference]
```

## Results

All figures come from one `.ci/run` on a clean clone of commit f659325 (`make
test`, which runs the unit tests and then `signoff run` on
`signoff/glenlo.toml` and `signoff/glenlo_core.toml`), at the corners of the
locked limits: tt (1.5 V, 1.2 V, 27 C), ss_cold (1.4 V, 1.08 V, -40 C), ss_hot
(1.4 V, 1.08 V, 105 C) and ff_cold (1.6 V, 1.32 V, -40 C). The commits after
it change documents (this README, the datasheet and its plots, the notes), one
comment in a bench fixture, and tidy-ups of the model bench, the logic bench,
the datasheet generator and the Makefile that leave every deck and output as it
was; a clean-clone run of 25a662d, after them, gave the same table.
The verdict of that run was SIGNOFF OPEN for `signoff/glenlo.toml`, with only
headroom_vbc open (listed in `signoff/pending`), and SIGNOFF PASS for
`signoff/glenlo_core.toml`. The datasheet, `doc/datasheet.rst`, gives every
row at every corner with its margin and source, and the plots; `make
datasheet` makes it from a finished run. `signoff run --release` on the same
clone gave SIGNOFF PASS for `signoff/glenlo_core.toml` and SIGNOFF FAIL for
`signoff/glenlo.toml`, whose only failing item is headroom_vbc: at a release
nothing may be open, and an unmet row stands there only once the locked limits
carry its record of three attempts (`out_of_reach`).

The core (both amplifiers, their bias DACs, the bias reference and the
detector) is drawn by `layout/glenlo_core.py` and simulated as extracted
(capacitance only) in every bench that uses it: sparams, stability, gain_code,
pout, headroom, settle, model, top and top_switch. The input network, the coils
and the comparator stay schematics in those benches, since they are not drawn.
detector_mc, detector_threshold and comparator simulate the detector's and the
comparator's schematics alone, with estimated wire loads, and the model bench
takes its trip level from the same detector deck. A run folder shows the
netlist: `build/signoff/glenlo/spec/sparams/tt/cells.spice` has the line `*
glenlo_core, extracted by the project` at its head and holds the core as one
flat subcircuit of 177 devices (Magic's 261 MOS fingers merged into 82
instances by `layout/merge_parallel.py`) and 850 capacitors (2.71 pF of
wiring), in place of the schematic's hierarchy of blocks. In the table,
"extracted" means the extracted core with the schematic input network, coils
and comparator around it. signoff itself records these rows as "schematic" in
its `spec/values.csv` and notes the input network, coils and comparator as
simulated from their SPICE netlists with no layout extracted; the core inside
those benches is the extracted netlist, as the run folder shows.

| Row | Limit | tt | Worst corner | Source | State |
|---|---|---|---|---|---|
| s21, S21 at code 7, band, both paths | at least 9 dB | 15.52 dB | 11.18 dB (ss_hot) | extracted | met |
| onoff, ON/OFF ratio | at least 40 dB | 62.0 dB | 56.9 dB (ss_hot) | extracted | met |
| onoff_stretch | at least 50 dB | 62.0 dB | 56.9 dB (ss_hot) | extracted | met (stretch) |
| s11, either path on | at most -6 dB | -8.74 dB | -7.29 dB (ff_cold) | extracted | met |
| flatness_stretch | at most 2 dB | 0.85 dB | 1.71 dB (ss_hot) | extracted | met (stretch) |
| rollett_k, 1 to 100 GHz, DM and CM, all codes | at least 1 | 3.80 | 2.45 (ff_cold) | extracted | met |
| mu, same sweep | at least 1 | 1.0005 | 1.0004 (ff_cold) | extracted | met |
| pout, 32 GHz, -2 dBm in, code 7 | at least 2 dBm | 5.43 dBm | 3.33 dBm (ss_hot) | extracted | met |
| gain_range, code 7 less code 0 | at least 8 dB | 10.30 dB | 9.21 dB (ss_cold) | extracted | met |
| gain_monotonic, smallest step | at least 0 dB | 1.15 dB | 0.99 dB (ss_cold) | extracted | met |
| headroom_vce, -40 C, 1.4 V, -1 dBm | at least 0.3 V | 0.321 V | 0.319 V (ff_cold) | extracted | met |
| headroom_vbc, -40 C, 1.4 V, -1 dBm | at most 0.3 V | 0.419 V | 0.500 V (ff_cold) | extracted | open, three attempts on each bias scheme recorded |
| current_on, all 1.5 V rails | at most 28 mA | 16.5 mA | (tt only) | extracted | met |
| current_off, off path | at most 0.5 mA | 0.00001 mA | (tt only) | extracted | met |
| detector_settle, code 7 to 0 | at most 5 ns | 3.92 ns | 4.28 ns (ss_cold) | extracted | met |
| detector_error, 30 mismatch samples, 3 sigma about the mean | -1 to 1 dB | -0.66 to +0.44 dB | (tt only) | schematic | met (stretch, reported) |
| calibration, -5 to -1 dBm, threshold and 0.8 dB either side | 0 to 4 dBm | 0.31 to 3.38 dBm | 0.31 dBm (tt), 3.38 dBm (tt) | model fitted to the extracted core | met |
| model_match, -2 dBm, codes 0 and 7 | at most 1 dB | 0.11 dB | 0.19 dB (ff_cold) | model against extracted core | met |
| main_typical, TX then RX searched, -2 dBm | 0 to 4 dBm | 2.24 dBm (TX, code 5), 2.21 dBm (RX, code 5) | (tt only) | extracted | met |
| main_corners, TX searched, -2 dBm | 0 to 4 dBm | 2.24 dBm (code 5) | 1.13 dBm (ss_cold, code 5) | extracted | met |
| logic_bench, logic in d_cosim around the model | 0 failures | 0 | (no corner) | model and RTL | met |
| logic_reset, Icarus | 0 unknown outputs | 0 | (no corner) | RTL | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | 0, 0.078 ns, 0.115 ns | (slow and fast in one flow run) | OpenROAD flow | met |

The project adds its own rows. The whole-circuit searches end below code 7
with cmp seen both high and low at every corner (final TX codes 5, 5, 6 and 4
at tt, ss_cold, ss_hot and ff_cold, with 2.24, 1.13, 1.70 and 2.22 dBm;
extracted). The model's search at -1 dBm with the nominal threshold ends at
codes 5, 5, 6 and 4 (row model_loop_code, at most 6). The detector's trip
level with no mismatch (row threshold_trip, 0.8 to 1.5 dBm) is 1.05 dBm at tt
and 0.86 to 1.19 dBm over the corners (schematic). Its error under mismatch
has a mean of -0.11 dB and a 3-sigma spread of -0.66 to +0.44 dB about it
(rows detector_error_mean_budget and detector_error_3sigma_budget, within the
0.8 dB that the model's search assumes). The comparator decides 1 mV either
way within 1.05 ns at tt and 1.65 ns at worst (ss_hot), at both ends of the
decision common mode (schematic). The logic through d_cosim and its kit
buffers passes its scripted searches at all four corners. The core alone
(`signoff/glenlo_core.toml`) has no DRC errors, matches its schematic in LVS,
covers 90,019 um2 (468.9 um by 192.0 um) and draws 15.4 mA from its three 1.5
V rails at code 7 with the RX path off and no RF (12.4 to 17.1 mA over the
corners; row core_supply, 9 to 20 mA).

The model (`model/glenlo.va`, described in `doc/model.rst`) is fitted at each
corner by the model bench from the small-signal gain over the code and the
outputs at -5 and -1 dBm at codes 0 and 7, and compared with the transistors
at -2 dBm, a point the fit does not use: the difference is 0.01 to 0.19 dB at
codes 0 and 7, and at most 0.41 dB at codes 1 to 6, where the saturated level
is interpolated (printed as information). The search in the model keeps every
output between 0.31 and 3.38 dBm for inputs from -5 to -1 dBm with the
threshold at its nominal level and 0.8 dB either side.

The logic bench (`benches/sar_bench.py`, described in `doc/logic.rst`) runs
`glenlo_sar` in d_cosim around the model fitted at tt (`model/glenlo_tt.inc`)
with a 200 MHz clock: searches at -5 to -1 dBm on both paths, a path change
during a search, the four-period waits, `busy` and `done`, and searches with
the comparator threshold stepped so that the final codes cover 0 to 7. It runs
172 checks, and every slip listed in `tests/test_rtl.py` and the planted logic
fault make it fail (`tests/test_sar_bench.py`).

The three flow rows come from `benches/flow.sh`, which runs the stock OpenROAD
flow on the RTL of `glenlo_sar` with the kit's sg13g2_stdcell library, using
the configuration in `flow/` (200 MHz clock, 5 % derate early and late). The
slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners are timed
together in one session. Detailed routing leaves no violation. The worst setup
slack is 0.078 ns at the slow corner, on a path from cmp, and the worst hold
slack is 0.115 ns at the fast corner. The routed block has 184 standard cells
(31 flip-flops, fill excluded) with 2941 um2 of cell area on a 137.8 um square
die; in a separate `signoff sim signoff/glenlo.toml flow --corner tt` run on
commit 368afbf the flow took 107 s of wall time on two threads. Note that cmp
is given 1.65 ns after the falling clock edge, the comparator's worst decision
time above, so a slower comparator eats directly into that setup slack. A
scratch run with 2.0 ns did not close (-0.06 ns at the slow corner).

Mode conversion is not zero on the extracted core: the largest
differential-to-common transmission (Scd21) is -25.2 dB at tt and -21.3 dB at
worst (ff_cold), and the largest common-to-differential (Sdc21) -24.6 dB at tt
and -21.8 dB at worst (ff_cold), over the band with the on path at code 7.

The headroom bench (extracted) shows how the cascode sits at -40 C and 1.4 V
with -1 dBm in. Vcas is 1.28 to 1.30 V, the generator's Vbe 0.94 to 0.95 V and
its offset 0.34 to 0.35 V, and its feed carries 1.5 to 2.1 mA with 0.10 to
0.12 V across it. The upper devices' peak Vbe is 0.94 to 0.96 V and their
highest Vce 1.35 to 1.51 V (ff_cold), against the kit's vce_max of 1.6 V. The
collector trough is 0.45 to 0.62 V, 1.04 to 1.08 times its fundamental, and
the port carries 0.85 to 0.87 of the collector's fundamental. The pout bench
prints the full-scale current under a -2 dBm drive, from the on path's coil
current: 5.98 mA a side at tt, 5.39 mA at ss_cold, 5.27 mA at ss_hot and
6.56 mA at ff_cold. A path that is off has both its bases clamped to ground by
its DAC and its Vcas feed open, and draws 0.00001 to 0.00009 mA with the other
path on.

Planted faults, each caught in that run: a bias DAC whose code-4 leg is
switched by code bit 1, in the schematic and the layout alike
(`tests/faults/dac_leg4_wrong_bit.patch`), by gain_monotonic (-1.57 dB at
ss_hot); a second tx_outp pin run round the detector and back under the RX
output run on Metal5 (`tests/faults/tx_output_under_rx_run.patch`), by onoff
(25.7 dB at ss_hot); the detector's threshold divider with its middle resistor
at 22.55 um in place of 28.55 um (`tests/faults/detector_divider_short.patch`),
by calibration (-1.22 dBm at tt); and the logic sampling cmp on the first edge
after a code change (`tests/faults/sar_sample_first_edge.patch`), by
logic_bench (66 failed checks).

The whole `.ci/run` took 28.3 minutes on 8 cores (1696 s of wall time): 22.0
minutes for the benches, 4.7 minutes for the four planted faults, and the rest
for the environment, the layout and extraction, the unit tests and the core's
own configuration. A run of commit 9704aa0, with the same figures, took 29.1
minutes, and runs of commits 48eabc6 and 25a662d gave the same table in 28.5
minutes each. The switching run sets the time: signoff starts the benches in the
order of the locked rows, so it began 6.5 minutes in and took 15.5 minutes
(doc/design_notes.rst, CI time with the model and logic benches).

![Core layout](doc/layout_core.png)

The layout pictures under `doc/` are made by `make layout-png`
(`layout/glenlo_core.py --png`); `doc/layout.rst` describes the core and its
cells.

![S-parameters over the band](doc/sparams.png)

![Gain over the code](doc/gain_code.png)

![Output against input, model and transistors](doc/pout_pin.png)

![Output after the search, model](doc/calibrated.png)

The four plots above are the datasheet's, drawn by `doc/datasheet.py` from the
clean-clone run of commit f659325: S-parameters and gain over the code on the
extracted core, the model's output against input at codes 0 and 7 with the
transistor points of the model bench, and the searched output of the model at
every corner (`make model-curves`).

## Blocks

| File | Contents |
|---|---|
| `circuits/glenlo_input_net.spice` | series MIM, shunt rppd, pins for the lumped input coil, one DC block and base feed per amplifier |
| `circuits/glenlo_amp.spice` | lower pair of two Nx = 10 a side, upper two Nx = 10 a side, cascode base decoupling, bias mirror reference with its own LO coupling, R-C output network |
| `circuits/glenlo_bias_dac.spice` | 3-bit DAC with geometric NMOS legs on the reference's gate line, decoded by NMOS switches under one cascode, PMOS mirror to the base feed, shunt Vbe-multiplier Vcas generator, power-down |
| `circuits/glenlo_bias_ref.spice` | stacked diodes on the 50 uA pin current whose gates are the DACs' leg and cascode lines, and the detector's bleed reference |
| `circuits/glenlo_detector.spice` | npn13G2 peak detector on both outputs, matched replica, threshold divider from vlevel |
| `circuits/glenlo_comparator.spice` | PMOS-input StrongARM latch and SR latch on 1.2 V |
| `circuits/glenlo_inductor.spice` | lumped centre-tapped coil, Q = 15 at 32 GHz (the kit has no inductor model in ngspice) |
| `circuits/glenlo_core.spice`, `circuits/glenlo.spice` | hierarchy, and the coil values tuned on the extracted core |
| `rtl/glenlo_sar.sv` | path select and 3-bit gain search |
| `layout/glenlo_core.py` | KLayout script of the core: the detector, the amplifier, the bias reference and the bias DAC as cells, placed and wired by hand |
| `layout/merge_parallel.py` | merges the parallel MOS fingers of Magic's extraction of the core into one instance each, for the benches |
| `benches/core_supply.sp` | the core's supply current at maximum code (row core_supply of `signoff/glenlo_core.toml`) |
| `model/glenlo.va`, `model/glenlo_tt.inc` | behavioural model of both paths (Verilog-A, OpenVAF), and its card fitted at tt (generated by `make model-params`) |
| `benches/model.py`, `benches/model_curves.py` | model bench (block runs, fit, search in the model at each corner), and the model's curves and tt card from a finished run |
| `benches/sar_bench.py`, `benches/glenlo_sar_cosim.sv` | self-checking bench of the logic in d_cosim around the model, and the wrapper that flags unknown outputs |
| `benches/flow.sh`, `flow/` | OpenROAD flow of the logic with sg13g2_stdcell, and its configuration |
| `doc/datasheet.py` | the datasheet and its plots from a finished run (`make datasheet`) |

The design reasons are in `doc/design_review.rst` (the review of the plan and
the bench that covers each finding), `doc/design_notes.rst` (every failure met
on the way), `doc/detector.rst`, `doc/layout.rst`, `doc/logic.rst`, `doc/model.rst` and
`doc/rf_measure.rst`, and the datasheet is `doc/datasheet.rst`.

## Use

`make` builds the logic and runs the whole circuit at the typical corner (TX
search, switch to RX, RX search at -2 dBm), printing the output power after
each search and the final codes. `make test` runs the unit tests and then
`signoff run` on every configuration in `signoff/`. The first call of either
makes a virtual environment in `build/venv` (about 30 s) and installs the
Python packages of `requirements.txt` into it (scikit-rf, numpy, pytest);
`.ci/run` uses the same one. Other tools come with the machine: ngspice 45,
Icarus Verilog, OpenVAF, Yosys, OpenROAD with its flow in `$FLOW_HOME`, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `make` takes about 15 minutes and `make test` about 28 minutes on 8 cores.
`make model` compiles the model, and `make flow` runs the OpenROAD flow of the
logic into `build/flow`. After a finished sign-off run, `make model-curves`
writes the model's curves at every corner into `build/model`, and `make
model-params` writes the tt card to `model/glenlo_tt.inc`.
`make -j3 crossed` runs the shortest bench of each block at crossed corners,
outside CI, with the configuration in `signoff/crossed` (results in
`doc/crossed_corners.rst`). `make layout` writes the core and its cells to
`build/layout` with `$PYTHON_EXE`, a Python that has the klayout module, and
`make layout-png` also redraws the layout pictures under `doc/`. `make
extracted` draws the core, has `signoff extract` run Magic on it (with
`signoff/extract/glenlo_core.toml`) and merges the parallel MOS fingers into
`build/extracted/glenlo_core.merged.spice`, the netlist that the benches
simulate; `make`, `make test` and `make crossed` run it first.

`make datasheet` writes `doc/datasheet.rst` and its plots from a finished run
folder, `build/signoff/glenlo` unless `RUN=FOLDER` is given, and from the
model's curves in `build/model/curves` and `build/model/calibrated`. `RUN_NAME` names the run
in the datasheet (by default "signoff run of commit" and the short hash of
`HEAD`), and `DATASHEET_FLAGS=--no-model` leaves the model's plots out, for a
run that has no model testbench. It is not part of CI.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`). It runs every bench at the corners of
`signoff/glenlo.limits.toml` (an unchanged copy of the locked limits) and holds
each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. Until every row is met, `signoff/pending` lists
what is still open with its reason, and the run ends SIGNOFF OPEN.

`signoff/glenlo_core.toml` signs off the drawn core alone: zero DRC errors in
the kit's KLayout deck, an LVS match (Magic and netgen) against
`circuits/glenlo_core.spice`, a capacitance-only extraction and the row
core_supply at the four corners. `signoff/extract/glenlo_core.toml` serves
only `make extracted`, and `signoff/crossed/glenlo_crossed.toml` only `make
crossed`; CI runs the configurations directly in `signoff/`.
