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

All figures come from one `.ci/run` on a clean clone of commit 8cdfcfa (`make
test`, which runs `signoff run signoff/glenlo.toml`). The commits after it
change only comments, documents, the layout script, the order of the benches
in `signoff/glenlo.toml` and the structure of the pout deck, which gave the
same figures at tt. The runs are on the transistor
schematics with estimated wire loads, at the corners of the locked limits: tt
(1.5 V, 1.2 V, 27 C), ss_cold (1.4 V, 1.08 V, -40 C), ss_hot (1.4 V, 1.08 V,
105 C) and ff_cold (1.6 V, 1.32 V, -40 C). Nothing is extracted yet: the
detector, amplifier, bias reference and bias DAC cells are drawn and pass DRC
and LVS on their own (`doc/layout.rst`), but the core is not assembled, so
every bench still simulates the schematic, and rows that the specification
wants extracted are shown on the schematic. The model does not exist yet. The
verdict of that run was SIGNOFF OPEN, with the open rows listed in
`signoff/pending`.

| Row | Limit | tt | Worst corner | Source | State |
|---|---|---|---|---|---|
| s21, S21 at code 7, band, both paths | at least 9 dB | 15.7 dB | 11.8 dB (ss_hot) | schematic | met on schematic, extraction pending |
| onoff, ON/OFF ratio | at least 40 dB | 67.9 dB | 60.9 dB (ss_hot) | schematic | met on schematic, extraction pending |
| onoff_stretch | at least 50 dB | 67.9 dB | 60.9 dB (ss_hot) | schematic | met (stretch) |
| s11, either path on | at most -6 dB | -9.0 dB | -6.6 dB (ff_cold) | schematic | met on schematic, extraction pending |
| flatness_stretch | at most 2 dB | 0.55 dB | 1.25 dB (ff_cold) | schematic | met (stretch) |
| rollett_k, 1 to 100 GHz, DM and CM, all codes | at least 1 | 2.36 | 1.53 (ff_cold) | schematic | met on schematic |
| mu, same sweep | at least 1 | 1.0005 | 1.0004 (ff_cold) | schematic | met on schematic |
| pout, 32 GHz, -2 dBm in, code 7 | at least 2 dBm | 4.68 dBm | 2.94 dBm (ss_hot) | schematic | met |
| gain_range, code 7 less code 0 | at least 8 dB | 9.91 dB | 8.94 dB (ss_cold) | schematic | met |
| gain_monotonic, smallest step | at least 0 dB | 1.14 dB | 0.99 dB (ss_cold) | schematic | met |
| headroom_vce, -40 C, 1.4 V, -1 dBm | at least 0.3 V | 0.328 V | 0.327 V (ff_cold) | schematic | met |
| headroom_vbc, -40 C, 1.4 V, -1 dBm | at most 0.3 V | 0.356 V | 0.409 V (ff_cold) | schematic | open, three attempts on each bias scheme recorded |
| current_on, all 1.5 V rails | at most 28 mA | 15.2 mA | (tt only) | schematic | met |
| current_off, off path | at most 0.5 mA | 0.00005 mA | (tt only) | schematic | met |
| detector_settle, code 7 to 0 | at most 5 ns | 3.41 ns | 3.78 ns (ss_cold) | schematic | met |
| detector_error, 30 mismatch samples, mean and 3 sigma | -1 to 1 dB | -0.69 to +0.41 dB | (tt only) | schematic | met (stretch, reported) |
| calibration, -5 to -1 dBm | 0 to 4 dBm | | | model | open, model not built |
| model_match | at most 1 dB | | | model | open, model not built |
| main_typical, TX then RX searched, -2 dBm | 0 to 4 dBm | 1.39 dBm (TX, code 5), 1.35 dBm (RX, code 5) | (tt only) | schematic | met |
| main_corners, TX searched, -2 dBm | 0 to 4 dBm | 1.39 dBm (code 5) | 0.76 dBm (ff_cold, code 4) | schematic | met |
| logic_bench | 0 failures | | | model | open, bench around the model not built |
| logic_reset, Icarus | 0 unknown outputs | 0 | (no corner) | RTL | met |
| flow_route, flow_setup, flow_hold | 0, 0 ns, 0 ns | | | flow | open, flow not run |

The project adds its own rows. The whole-circuit searches end below code 7
with cmp seen both high and low at every corner (final TX codes 5, 6, 6 and 4
at tt, ss_cold, ss_hot and ff_cold, with 1.39, 2.11, 1.40 and 0.76 dBm). The
detector's trip level with no mismatch (row threshold_trip, 0.8 to 1.5 dBm) is
1.03 dBm at tt and 0.82 to 1.16 dBm over the corners. The comparator decides
1 mV either way within 1.05 ns at tt and 1.65 ns at worst (ss_hot), at both
ends of the decision common mode (0.29 and 0.43 V). The logic through d_cosim
and its kit buffers passes its scripted searches at all four corners.

The headroom bench (same run) shows how the cascode sits at -40 C and 1.4 V
with -1 dBm in. Vcas is 1.28 to 1.30 V, the generator's Vbe 0.94 to 0.95 V and
its offset 0.34 to 0.35 V, and its feed carries 1.4 to 2.1 mA with 0.10 to
0.12 V across it. The upper devices peak at 1.0 to 1.3 mA per emitter with a
peak Vbe of 0.94 to 0.95 V, and their highest Vce is 1.27 to 1.38 V, against
the kit's vce_max of 1.6 V. The collector trough is 0.40 to 0.53 V, 1.10 to
1.14 times its fundamental, and the port carries 0.93 to 0.94 of the
collector's fundamental. The pout bench prints the full-scale current under
a -2 dBm drive: 5.32 mA a side at tt, 4.80 mA at ss_cold and ss_hot and
5.65 mA at ff_cold. A path that is off has both its bases clamped to ground
by its DAC and its Vcas feed open.

The whole `.ci/run` took 33 minutes on 8 cores (153 CPU minutes), in the
last of two runs on clean clones, which gave the same table (the first took
38 minutes with other jobs on the machine). That is above the 30 minutes
aimed at. The switching run alone takes about 22 minutes, and signoff starts
it only about 13 minutes in, after the benches whose rows come first in the
locked limits (the 30 detector_mc samples among them). The whole-circuit
runs were halved by giving the logic include `set xtrtol=7` (see
`doc/design_notes.rst`, Whole-circuit run time).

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
`make` takes about 25 minutes and `make test` about 35 minutes on 8 cores.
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
