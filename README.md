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

All figures come from one `.ci/run` on a clean clone (`make test`, which runs
`signoff run signoff/glenlo.toml`) with the circuits and benches of this
revision, on the transistor schematics with estimated wire loads, at the corners of the
locked limits: tt (1.5 V, 1.2 V, 27 C), ss_cold (1.4 V, 1.08 V, -40 C), ss_hot
(1.4 V, 1.08 V, 105 C) and ff_cold (1.6 V, 1.32 V, -40 C). Nothing is
extracted yet, because the core is not drawn, and the model does not exist
yet. Rows that the specification wants extracted are therefore shown on the
schematic. The verdict of that run was SIGNOFF OPEN, with the open rows listed
in `signoff/pending`.

| Row | Limit | tt | Worst corner | Source | State |
|---|---|---|---|---|---|
| s21, S21 at code 7, band, both paths | at least 9 dB | 15.7 dB | 10.6 dB (ss_hot) | schematic | met on schematic, extraction pending |
| onoff, ON/OFF ratio | at least 40 dB | 72.0 dB | 64.3 dB (ss_hot) | schematic | met on schematic, extraction pending |
| onoff_stretch | at least 50 dB | 72.0 dB | 64.3 dB (ss_hot) | schematic | met (stretch) |
| s11, either path on | at most -6 dB | -7.9 dB | -6.8 dB (ss_hot) | schematic | met on schematic, extraction pending |
| flatness_stretch | at most 2 dB | 1.06 dB | 2.12 dB (ss_hot) | schematic | missed (stretch, gates nothing) |
| rollett_k, 1 to 100 GHz, DM and CM, all codes | at least 1 | 1.90 | 1.14 (ff_cold) | schematic | met on schematic |
| mu, same sweep | at least 1 | 1.0005 | 1.0004 (ff_cold, common mode at 1 GHz) | schematic | met on schematic |
| pout, 32 GHz, -2 dBm in, code 7 | at least 2 dBm | 5.11 dBm | 2.10 dBm (ss_hot) | schematic | met |
| gain_range, code 7 less code 0 | at least 8 dB | 8.94 dB | 8.15 dB (ss_cold) | schematic | met |
| gain_monotonic, smallest step | at least 0 dB | 1.03 dB | 0.91 dB (ss_cold) | schematic | met |
| headroom_vce, -40 C, 1.4 V, -1 dBm | at least 0.3 V | 0.181 V | 0.174 V (ss_cold) | schematic | open, three attempts recorded |
| headroom_vbc, -40 C, 1.4 V, -1 dBm | at most 0.3 V | 0.318 V | 0.418 V (ff_cold) | schematic | open, three attempts recorded |
| current_on, all 1.5 V rails | at most 28 mA | 13.7 mA | (tt only) | schematic | met |
| current_off, off path | at most 0.5 mA | 0.0007 mA | (tt only) | schematic | met |
| detector_settle, code 7 to 0 | at most 5 ns | 2.91 ns | 3.26 ns (ss_cold) | schematic | met |
| detector_error, 30 mismatch samples, mean and 3 sigma | -1 to 1 dB | -0.51 to +0.56 dB | (tt only) | schematic | met (stretch, reported) |
| calibration, -5 to -1 dBm | 0 to 4 dBm | | | model | open, model not built |
| model_match | at most 1 dB | | | model | open, model not built |
| main_typical, TX then RX searched, -2 dBm | 0 to 4 dBm | 2.47 dBm (TX, code 5), 2.57 dBm (RX, code 5) | (tt only) | schematic | met |
| main_corners, TX searched, -2 dBm | 0 to 4 dBm | 2.47 dBm (code 5) | 0.78 dBm (ss_cold, code 5) | schematic | met |
| logic_bench | 0 failures | | | model | open, bench around the model not built |
| logic_reset, Icarus | 0 unknown outputs | 0 | (no corner) | RTL | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | | | flow | open, flow not run |

The project adds its own rows. The whole-circuit searches end below code 7
with cmp seen both high and low at every corner (final TX codes 5, 5, 6 and 3
at tt, ss_cold, ss_hot and ff_cold, with 2.47, 0.78, 1.08 and 1.22 dBm). The
whole run took 34 minutes on 8 cores (116 CPU minutes), most of it in the two
whole-circuit benches. The comparator decides 1 mV either way
within 1.05 ns at tt and 1.65 ns at worst (ss_hot), at both ends of the
decision common mode (0.29 and 0.43 V). The logic through d_cosim and its kit
buffers passes its scripted searches at all four corners.

![S-parameters at tt](doc/sparams_tt.png)

![Gain over the code](doc/gain_code.png)

The plots are made by `make plots` (`doc/plots.py`) from the S-parameter files
and `gain_code` logs of that run.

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
| `circuits/glenlo_core.spice`, `circuits/glenlo.spice` | hierarchy only |
| `rtl/glenlo_sar.sv` | path select and 3-bit gain search |
| `layout/glenlo_core.py` | KLayout script of the core cells: the detector, the amplifier, the bias reference and the bias DAC are drawn so far |

The design reasons are in `doc/design_review.rst` (the review of the plan and
the bench that covers each finding), `doc/design_notes.rst` (every failure met
on the way), `doc/detector.rst`, `doc/layout.rst`, `doc/logic.rst` and `doc/rf_measure.rst`.

## Use

`make` builds the logic and runs the whole circuit at the typical corner (TX
search, switch to RX, RX search at -2 dBm), printing the output power after
each search and the final codes. `make test` runs the unit tests and then
`signoff run` on every configuration in `signoff/`. The first call of either
makes a virtual environment in `build/venv` (about 30 s) and installs the
Python packages of `requirements.txt` into it (scikit-rf, numpy, pytest);
`.ci/run` uses the same one. Other tools come with the machine: ngspice 45,
Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`.
`make -j3 crossed` runs the shortest bench of each block at crossed corners,
outside CI, with the configuration in `signoff/crossed` (results in
`doc/crossed_corners.rst`). `make layout` writes the drawn cells to
`build/layout` with `$PYTHON_EXE`, a Python that has the klayout module.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`). It runs every bench at the corners of
`signoff/glenlo.limits.toml` (an unchanged copy of the locked limits) and holds
each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. Until every row is met, `signoff/pending` lists
what is still open with its reason, and the run ends SIGNOFF OPEN.
