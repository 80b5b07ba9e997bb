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

The core (both amplifiers, their bias DACs, the bias reference and the
detector) is drawn by `layout/glenlo_core.py` and every bench that uses it
simulates it as extracted (capacitance only). The coils, the input network and
the comparator stay schematics outside the core, as the specification asks of
the coils.

![Core layout](doc/layout_core.png)

## Key results

Every figure below comes from one `.ci/run` on a clean clone of commit bba23b1,
which runs the unit tests and `signoff run` on both configurations in
`signoff/` at the four corners of the locked limits: tt (1.5 V, 1.2 V, 27 C),
ss_cold (1.4 V, 1.08 V, -40 C), ss_hot (1.4 V, 1.08 V, 105 C) and ff_cold
(1.6 V, 1.32 V, -40 C). "Extracted" means the drawn core as extracted, with
the schematic input network, coils and comparator around it. The datasheet,
`doc/datasheet.rst`, gives every row at every corner with its margin.

| Row | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| S21 at code 7, band, both paths | at least 9 dB | 10.32 dB | ss_hot | extracted |
| ON/OFF ratio at code 7 | at least 40 dB | 66.3 dB | ss_hot | extracted |
| S11, either path on | at most -6 dB | -7.13 dB | ss_hot | extracted |
| Rollett K and mu, 1 to 100 GHz, DM and CM, every code | at least 1 | 3.71 and 1.0004 | ff_cold, tt | extracted |
| Output at 32 GHz, -2 dBm in, code 7 | at least 2 dBm | 3.44 dBm | ss_hot | extracted |
| Gain range, code 7 less code 0 | at least 8 dB | 9.31 dB | ss_cold | extracted |
| Smallest gain step | at least 0 dB | 0.84 dB | ss_cold | extracted |
| Lower Vce, -40 C, 1.4 V, -1 dBm, both amplifiers | at least 0.3 V | 0.326 V | ss_cold | extracted |
| Upper base-collector forward voltage, same | at most 0.3 V | 0.216 V | ff_cold | extracted |
| Upper Vce on each corner's own rail, -1 dBm | at most 1.6 V | 1.354 V | ff_cold (1.6 V) | extracted |
| Current, all 1.5 V rails, one path on | at most 28 mA | 25.06 mA | tt | extracted |
| Current of the off path | at most 0.5 mA | -0.00001 mA (13 nA back into its rail) | tt | extracted |
| Detector settling, code 7 to 0 | at most 5 ns | 4.39 ns | ss_cold | extracted |
| Detector threshold error, 30 samples, 3 sigma | -1 to 1 dB (reported) | -0.66 to +0.44 dB | tt | schematic |
| Output after the search, -5 to -1 dBm in | 0 to 4 dBm | 0.60 to 3.63 dBm | ss_cold, ss_hot | model |
| Model against transistors, -2 dBm, codes 0 and 7 | at most 1 dB | 0.18 dB | ff_cold | model, extracted |
| Whole circuit, TX then RX searched, -2 dBm | 0 to 4 dBm | 2.04 and 2.03 dBm (code 5) | tt | extracted |
| Whole circuit, TX searched, -2 dBm | 0 to 4 dBm | 1.92 to 3.19 dBm (codes 5 and 6) | ss_hot, ff_cold | extracted |
| Code 6 over the detector's trip, -2 dBm | at least 0.3 dB | 0.73 dB | ss_hot | extracted, detector schematic |
| Vcas overshoot and ringing, 0.2 mA step | at most 10 % and 5 % | 9.4 % and 1.2 % | ff_cold (1.6 V) | extracted |
| Logic bench around the model, reset test | 0 failures, 0 unknowns | 0 and 0 | | model and RTL |
| Logic flow: route violations, setup and hold slack | 0, 0 ns, 0 ns | 0, 0.078 ns, 0.115 ns | slow, fast | OpenROAD flow |

The verdict of that run was SIGNOFF PASS for both `signoff/glenlo.toml` and
`signoff/glenlo_core.toml`, and `signoff/pending` is empty. The core alone has
no DRC errors, matches its schematic in LVS, covers 99,619 um2 (518.85 um by
192.0 um) and draws 19.7 to 25.5 mA from its three 1.5 V rails at code 7 with no
RF (row core_supply, 16 to 28 mA).

`signoff run --release` gave SIGNOFF PASS for `signoff/glenlo_core.toml` on a
clean clone of bba23b1. For `signoff/glenlo.toml` no valid release verdict was
obtained: that release run was started at the lowest priority beside the
clean-clone run of c376e80, and its model bench, starved of the cores, hit
signoff's 30-minute limit for a bench at all four corners, so the run ended
SIGNOFF FAIL on those time-outs alone. It has not been run again.

The stretch rows are reported and gate nothing. The ON/OFF ratio of 50 dB is
met (66.3 dB), and the gain flatness of 2 dB is not: 2.54 dB at ff_cold, where
the step-up output's S21 leans over the band (0.95 to 1.52 dB at the other
corners). The project's own rows (the loop acting in every whole-circuit run,
the detector's trip level and error budget, the comparator, the Vcas loop and
the core's supply current) are listed in the datasheet.

Four planted faults are caught in that run: a bias DAC whose code-4 leg is
switched by code bit 1, in the schematic and the layout alike
(`tests/faults/dac_leg4_wrong_bit.patch`, gain_monotonic -1.52 dB at ss_hot);
a second tx_outp pin run back under the RX output run on Metal5
(`tests/faults/tx_output_under_rx_run.patch`, onoff 26.0 dB at ss_hot); the
detector's threshold divider with its middle resistor at 22.55 um in place of
28.55 um (`tests/faults/detector_divider_short.patch`, calibration -1.13 dBm at
ss_cold); and the logic sampling cmp on the first edge after a code change
(`tests/faults/sar_sample_first_edge.patch`, logic_bench 66 failed checks).

A second clean-clone `.ci/run`, of commit c376e80 (after comment-only edits of
the detector and comparator files, the detector fault's patch refreshed to
match, and the Makefile's test target), gave the same verdicts and the same
values in every row, and caught the four faults.

The run of bba23b1 took 49.6 minutes on 8 cores (2977 s), against the 30 minutes
that CI aims at. The switching run sets it: signoff starts the benches in the
order of the locked rows, so it began 11.6 minutes into the sign-off and ran
24.6 minutes, and the four planted faults took 11.7 minutes after the benches
(`doc/design_notes.rst`, CI time on the step-up circuit).

![S-parameters over the band](doc/sparams.png)

![Gain over the code](doc/gain_code.png)

![Output against input, model and transistors](doc/pout_pin.png)

![Output after the search, model](doc/calibrated.png)

The plots are the datasheet's, drawn by `doc/datasheet.py` from the same run
(`make datasheet`, `make model-curves`): S-parameters and gain over the code
on the extracted core, the model's output against input at codes 0 and 7 with
the transistor points of the model bench, and the searched output of the model
at every corner. The layout picture is made by `make layout-png`.

## Blocks

| File | Contents |
|---|---|
| `circuits/glenlo_input_net.spice` | series MIM, shunt rppd, pins for the lumped input coil, one DC block and base feed per amplifier |
| `circuits/glenlo_amp.spice` | lower pair of two Nx = 10 a side, upper three Nx = 10 a side, cascode base decoupling, bias mirror reference with its own LO coupling, R-C output network with the series MIMs of the step-up section |
| `circuits/glenlo_bias_dac.spice` | 3-bit DAC with geometric NMOS legs on the reference's gate line, decoded by NMOS switches under one cascode, PMOS mirror to the base feed, shunt Vbe-multiplier Vcas generator, power-down |
| `circuits/glenlo_bias_ref.spice` | stacked diodes on the 50 uA pin current whose gates are the DACs' leg and cascode lines, and the detector's bleed reference |
| `circuits/glenlo_detector.spice` | npn13G2 peak detector on both outputs, matched replica, threshold divider from vlevel |
| `circuits/glenlo_comparator.spice` | PMOS-input StrongARM latch and SR latch on 1.2 V |
| `circuits/glenlo_inductor.spice` | lumped centre-tapped coil, Q = 15 at 32 GHz (the kit has no inductor model in ngspice) |
| `circuits/glenlo_core.spice`, `circuits/glenlo.spice` | hierarchy, and the input, output and step-up coils tuned on the extracted core |
| `rtl/glenlo_sar.sv` | path select and 3-bit gain search |
| `layout/glenlo_core.py` | KLayout script of the core: the detector, the amplifier, the bias reference and the bias DAC as cells, placed and wired by hand |
| `layout/merge_parallel.py` | merges the parallel MOS fingers of Magic's extraction of the core into one instance each, for the benches |
| `benches/headroom.sp`, `benches/vcas_step.sp` | cascode headroom and the upper devices' Vce on both amplifiers, and the Vcas regulator's load step |
| `benches/fixture_supplies.inc`, `benches/fixture_dut.inc`, `benches/fixture_rf.inc`, `benches/fixture_dc.inc`, `benches/fixture_vcas.inc` | rails, references and the circuit under test, shared by the decks and the model bench, and the Vcas and feed probes of the headroom and Vcas step decks |
| `benches/core_supply.sp` | the core's supply current at maximum code (row core_supply of `signoff/glenlo_core.toml`) |
| `model/glenlo.va`, `model/glenlo_tt.inc` | behavioural model of both paths (Verilog-A, OpenVAF), and its card fitted at tt (generated by `make model-params`) |
| `benches/model.py`, `benches/model_curves.py` | model bench (block runs, fit, search in the model at each corner), and the model's curves and tt card from a finished run |
| `benches/sar_bench.py`, `benches/glenlo_sar_cosim.sv` | self-checking bench of the logic in d_cosim around the model, and the wrapper that flags unknown outputs |
| `benches/flow.sh`, `benches/flow_figures.py`, `flow/` | OpenROAD flow of the logic with sg13g2_stdcell, the figures read from its reports, and its configuration |
| `doc/datasheet.py` | the datasheet and its plots from a finished run (`make datasheet`) |

The design reasons are in `doc/design_review.rst` (the review of the plan and
the bench that covers each finding), `doc/design_notes.rst` (every failure met
on the way), `doc/detector.rst`, `doc/layout.rst`, `doc/logic.rst`, `doc/model.rst` and
`doc/rf_measure.rst`, and the datasheet is `doc/datasheet.rst`.

## Use

`make` builds the logic and runs the whole circuit at the typical corner (TX
search, switch to RX, RX search at -2 dBm), printing the output power after
each search and the final codes. `make test` runs the unit tests beside
`signoff run` on every configuration in `signoff/`, and prints the tests' log
at the end. The first call of either
makes a virtual environment in `build/venv` (about 30 s) and installs the
Python packages of `requirements.txt` into it (scikit-rf, numpy, pytest);
`.ci/run` uses the same one. Other tools come with the machine: ngspice 45,
Icarus Verilog, OpenVAF, Yosys, OpenROAD with its flow in `$FLOW_HOME`, the
IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`. `make test` took 49.6 minutes on 8 cores in the run above, and the
switching run that `make` starts took 24.6 minutes inside it.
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
