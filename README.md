# Glenlo

Glenlo is a 29.15 to 34.40 GHz LO switch amplifier for a 5G FR2
frequency-conversion IC in IHP SG13G2. It sends the LO to either the TX or the
RX mixer. Two identical tailless pseudo-differential npn13G2 cascodes sit
behind one shared R-C-L input network, and the path is chosen by powering one
of them down, so there is no series switch or splitter in the signal path.
Each output is matched to its 100 ohm port by the R-C network and a lumped
step-up section (the series MIMs and a shunt coil across the pair), which
lets the port swing about 1.45 times the collector and keeps the cascode
inside its headroom at -40 C and 1.4 V. Each path's gain is set through its
bias by a 3-bit DAC with geometric steps, and a closed loop (peak detector
with a matched replica, a StrongARM comparator and a successive-approximation
gain search) picks the least bias that puts the LO between 0 and 4 dBm.

```
                        vcc_tx 1.5 V                                       vdig 1.2 V
                            | centre tap                                       |
                      [centre-tapped L, Q 15]                                  |
 lo_in ->[input network]-+-[TX cascode, R-C out]-+-[shunt L]-> tx_out           |
 100 ohm   R-C-L, L Q 15 |      ^ vb, vcas       |                             |
                         |  [bias DAC TX] <- code_tx, en_tx                     |
                         |                       +-[detector]--det-->[StrongARM]--cmp-->[gain search]
                         |  [bias DAC RX] <- code_rx, en_rx  [replica]-ref-->  ^ clk 200 MHz  | codes,
                         |      v vb, vcas       |      ^ vlevel                              | enables
                         +-[RX cascode, R-C out]-+-[shunt L]-> rx_out
                            | centre tap [centre-tapped L, Q 15] <- vcc_rx 1.5 V   iref 50 uA -> [bias reference]
```

The core (the input network, both amplifiers, their bias DACs, the bias
reference and the detector) is drawn by `layout/glenlo_core.py`, and the
comparator, a cell of its own, by `layout/glenlo_comparator.py`. Every bench
that uses either simulates it as extracted (capacitance only). The coils stay
lumped schematics outside the core, as the specification asks.

![Core layout](doc/layout_core.png)

## Key results

Every figure below comes from one `.ci/run` on a clean clone of commit 0f8fc4e
with an empty HOME and a copy of `../shared` beside it, which used 181.1 CPU
minutes (user plus system time, `/usr/bin/time -v`) in 32.0 minutes on 8 cores
with nothing else running: inside the budget of 200 CPU minutes, and 2.0
minutes over the aim of 30 minutes (`doc/design_notes.rst`, section Sign-off
cost with the switching bench). The clean-clone run of commit 8320cb7, with the
same circuits, decks and logic, gave the same value for every row in 194.5 CPU
minutes and 35.7 minutes, on a machine that had become slower. The run of
0f8fc4e ran the unit tests (138 passed) and `signoff run` on the three
configurations in `signoff/` at the four corners of the locked limits: tt (1.5
V, 1.2 V, 27 C), ss_cold (1.4 V, 1.08 V, -40 C), ss_hot (1.4 V, 1.08 V, 105 C)
and ff_cold (1.6 V, 1.32 V, -40 C). All three ended SIGNOFF PASS, with the four
planted faults caught and nothing in `signoff/pending`. The datasheet,
`doc/datasheet.rst`, gives every row at every corner with its margin, from the
same run.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| S21 at code 7, band, both paths | at least 9 dB | 10.12 dB | ss_hot | extracted core and comparator, coils schematic |
| S11 at code 7, band | at most -6 dB | -7.02 dB | ff_cold | extracted core and comparator, coils schematic |
| ON/OFF ratio at code 7 | at least 40 dB | 66.3 dB | ss_hot | extracted core and comparator, coils schematic |
| Rollett K and mu, 1 to 100 GHz, DM and CM, every code | at least 1 | 3.79 and 1.0003 | ff_cold | extracted core and comparator, coils schematic |
| Output at 32 GHz, -2 dBm in, code 7 | at least 2 dBm | 3.29 dBm | ss_hot | extracted core and comparator, coils schematic |
| Gain range, code 0 to 7 | at least 8 dB | 9.27 dB | ss_cold | extracted core and comparator, coils schematic |
| Current, all 1.5 V rails, one path on | at most 28 mA | 23.73 mA | tt | extracted core and comparator, coils schematic |
| Current of the off path | at most 500 uA | 153 uA | tt | extracted core and comparator, coils schematic |
| Output after the search, -5 to -1 dBm in, threshold nominal and 0.8 dB either side | 0 to 4 dBm | 0.42 to 3.485 dBm | ss_cold, ss_hot | model |
| The same at ff_cold with the threshold 0.8 dB high | 0 to 4 dBm | 2.189 to 2.514 dBm, code 5 | ff_cold | model |
| Whole circuit, TX then RX searched, -2 dBm | 0 to 4 dBm | 1.77 dBm | tt | extracted core and comparator, coils schematic, logic in Icarus |
| Detector's trip on the circuit, no mismatch | 0.8 to 1.5 dBm | 0.864 and 1.311 dBm | ss_cold, ff_cold | extracted core and comparator, coils schematic |
| Detector's threshold error, 30 mismatch samples, mean and 3 sigma about it | -0.8 to 0.8 dB | +0.052 dB, -0.54 to +0.64 dB | tt | extracted detector and comparator |
| Comparator decision time after the falling clock edge, 1 mV overdrive, 0.29 and 0.43 V common mode | at most 2.5 ns | 2.116 ns | ss_cold, 0.43 V | extracted comparator |
| Logic setup slack, 200 MHz, cmp 2.12 ns after the falling clock edge | at least 0 ns | +0.150 ns | slow library corner | OpenROAD flow |
| Logic hold slack | at least 0 ns | +0.124 ns | fast library corner | OpenROAD flow |
| Code 6 over the detector's trip, -2 dBm | at least 0.3 dB | 0.61 dB | ss_hot | extracted core and comparator, coils schematic |
| Lower Vce and upper Vbc at -40 C and 1.4 V | at least 0.3 V, at most 0.3 V | 0.347 V and 0.235 V | ss_cold, ff_cold | extracted core and comparator, coils schematic |
| Upper Vce, amplifier on and off, -1 dBm, own rail | at most 1.6 V | 1.329 V and 1.204 V | ff_cold (1.6 V) | extracted core and comparator, coils schematic |
| Upper Vce, one amplifier switched off and on again, -1 dBm, own rail | at most 1.6 V | 1.568 V | ff_cold (1.6 V) | extracted core and comparator, coils and enable buffers schematic |
| ngspice device-rating warnings, headroom, pout and switching runs | at most 0 | 0 | every corner | extracted core and comparator, coils schematic |
| Thin-oxide MOS, any two terminals | at most 1.32 V | 1.123 V | ss_cold | extracted core and comparator, coils schematic |
| Vcas regulator's phase margin, both amplifiers | at least 60 deg | 141 deg | ff_cold | extracted core and comparator, coils schematic |

The drawn core alone has no DRC errors, matches its schematic in LVS, covers
100,550 um2 (518.85 um by 193.8 um) and passes its row core_supply; the drawn
comparator (42.86 um by 47.10 um) does the same, with its decision time at
1 mV overdrive and 0.29 V as its row, all in the same run. The kit's deck
flags an N+ Activ shape for LU.b only when no part of it lies within 20 um of
a substrate tie; a script run by hand on the layouts of commit e40065e, which
takes every part of the N+ Activ outside the NWell less the ties grown by
20 um, found no part out of reach in any drawn cell. It is not part of CI.
The comparator's offset from its layout, with no mismatch, is 0.015 to
0.039 mV on its extraction (`make comparator-offset` at the four corners, on
the layout of commit 2113660, unchanged since; `doc/design_notes.rst`, section
Comparator offset from its layout). Of the stretch rows,
which gate nothing, the ON/OFF ratio of 50 dB is met and the gain flatness of
2 dB is not (2.66 dB at ff_cold); the attempts are in `doc/design_notes.rst`.
The targets aimed at beyond the locked rows (S21 10 dB, S11 -7 dB, gain range
8.8 dB, 2.5 dBm out, code 6 0.3 dB over the trip, 25 mA at tt) are all met,
S11 by 0.02 dB at ff_cold and S21 by 0.12 dB at ss_hot. The run also caught the four
planted faults of `tests/faults/`: a miswired DAC leg, a TX output run under
the RX output run, a short detector divider resistor and logic that samples
`cmp` too early.

`signoff run --release` on each configuration, one after the other on the
clean clone of commit 553417f (with `make crossed` running beside it), gave
SIGNOFF PASS for `signoff/glenlo_core.toml`, `signoff/glenlo_comparator.toml`
and `signoff/glenlo.toml`, the last with 43 of 43 rows and 4 of 4 faults.
The release run was not repeated after commit 38c515a, which adds the three rows
of the switching bench.

![S-parameters over the band](doc/sparams.png)

![Gain over the code](doc/gain_code.png)

![Output against input, model and transistors](doc/pout_pin.png)

![Output after the search, model](doc/calibrated.png)

## Blocks

| File | Contents |
|---|---|
| `circuits/glenlo_input_net.spice` | series MIM, shunt rppd, pins for the lumped input coil, DC block and base feed for each amplifier (drawn in the core) |
| `circuits/glenlo_amp.spice` | cascode (lower pair two Nx = 10 a side, upper three), bias mirror reference, R-C output network with the step-up section's series MIMs |
| `circuits/glenlo_bias_dac.spice` | 3-bit DAC with geometric NMOS legs and NMOS decoding, PMOS mirror to the base feed, Vbe-multiplier Vcas generator, power-down that holds Vcas at about half the rail |
| `circuits/glenlo_bias_ref.spice` | stacked diodes on the 50 uA pin current that set the DACs' leg and cascode lines, and the detector's bleed reference |
| `circuits/glenlo_detector.spice` | npn13G2 peak detector on both outputs, replica, threshold divider from vlevel |
| `circuits/glenlo_comparator.spice` | PMOS-input StrongARM latch and SR latch on 1.2 V |
| `circuits/glenlo_inductor.spice` | lumped centre-tapped coil, Q = 15 at 32 GHz |
| `circuits/glenlo_core.spice`, `circuits/glenlo.spice` | hierarchy, and the coils tuned on the extracted core |
| `rtl/glenlo_sar.sv` | path select and 3-bit gain search |
| `layout/glenlo_core.py` | KLayout script of the core and its cells, every device and wire placed at the script's own coordinates |
| `layout/glenlo_comparator.py` | KLayout script of the comparator: common-centroid input pair with dummies, mirrored latch |
| `layout/merge_parallel.py` | merges the parallel MOS fingers of the extracted core and comparator for the benches |
| `model/glenlo.va`, `model/glenlo_tt.inc` | behavioural model of both paths (Verilog-A, OpenVAF), and its card at tt |
| `benches/` | testbenches and their shared fixtures, the model bench, the logic bench around the model, the OpenROAD flow script, and `rating_post.py`, which counts ngspice's device-rating warnings and finds the worst voltage on the thin-oxide devices |
| `doc/datasheet.py` | the datasheet and its plots from a finished run |

The design reasons are in `doc/design_review.rst` (the reviews, and the bench
that covers each finding) and `doc/design_notes.rst` (every failure met on the
way), with notes on the detector, layout, logic, model and RF measurement in
`doc/`.

## Use

The first call of `make` or `make test` makes a virtual environment in
`build/venv` (about 30 s) and installs `requirements.txt` into it (scikit-rf,
numpy, pytest); `.ci/run` uses the same one and then runs `make test`. The
other tools come with the machine: ngspice 45, Icarus Verilog, OpenVAF, Yosys,
OpenROAD with its flow in `$FLOW_HOME`, the IHP SG13G2 kit under `$PDK_ROOT`,
and `signoff`.

| Target | Action |
|---|---|
| `make` | builds the logic and runs the whole circuit at tt (TX search, switch to RX, RX search at -2 dBm), printing the output after each search and the final codes |
| `make test` | the unit tests beside `signoff run` on every configuration in `signoff/`, with the tests' log printed at the end |
| `make signoff` | `signoff run` on every configuration in `signoff/` alone |
| `make extracted` | draws the core and the comparator, has `signoff extract` run Magic on each, and on the detector alone for the detector benches, and merges the MOS fingers into `build/extracted/*.merged.spice`, which the benches simulate (`make`, `make test` and `make crossed` run it first) |
| `make layout`, `make layout-png` | the core, its cells and the comparator into `build/layout` with `$PYTHON_EXE`, a Python with the klayout module; `layout-png` also redraws the pictures under `doc/` |
| `make comparator-offset` | the drawn comparator's input offset with no mismatch, extracted and schematic, at `CORNER`, outside CI |
| `make model` | compiles the model |
| `make flow` | the OpenROAD flow of the logic into `build/flow` |
| `make -j3 crossed` | the shortest bench of each block at crossed corners, outside CI (`signoff/crossed`, results in `doc/crossed_corners.rst`) |
| `make model-points` | the model bench with the transistor points of codes 1 to 5 as well, at `CORNER` (tt by default), as information outside CI |
| `make model-curves`, `make model-params` | after a finished sign-off run, the model's curves at every corner into `build/model`, and the tt card into `model/glenlo_tt.inc` |
| `make datasheet` | `doc/datasheet.rst` and its plots from a finished run (`RUN=FOLDER`, by default `build/signoff/glenlo`) and the model's curves; `RUN_NAME` names the run and `DATASHEET_FLAGS=--no-model` leaves the model out; not part of CI |
| `make clean` | removes `build/` |

## Sign-off

`signoff` is a tool that the project needs but does not contain: the sign-off
command installed on the design machines (`signoff help`). It runs every bench
at the corners of `signoff/glenlo.limits.toml`, an unchanged copy of the locked
limits, and holds each figure to the specification. Only a run whose last line
is SIGNOFF PASS is signed off. Until every row is met, `signoff/pending` lists
what is still open with its reason, and the run ends SIGNOFF OPEN.

`signoff/glenlo_core.toml` signs off the drawn core alone: zero DRC errors in
the kit's KLayout deck, an LVS match (Magic and netgen) against
`circuits/glenlo_core.spice`, a capacitance-only extraction and the row
core_supply at the four corners. `signoff/glenlo_comparator.toml` does the same
for the drawn comparator, with its decision time at 1 mV overdrive and the
lowest common mode as its row. `signoff/extract/` serves only `make extracted`, and `signoff/crossed/glenlo_crossed.toml` only `make
crossed`. CI runs only the configurations directly in `signoff/`.
