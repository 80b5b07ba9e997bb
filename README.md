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

RESULTS_TABLE

## Blocks

| File | Contents |
|---|---|
| `circuits/glenlo_input_net.spice` | series MIM, shunt rppd, pins for the lumped input coil, one DC block and base feed per amplifier |
| `circuits/glenlo_amp.spice` | lower pair of two Nx = 10 a side, upper Nx = 10, cascode base decoupling, bias mirror reference with its own LO coupling, R-C output network |
| `circuits/glenlo_bias_dac.spice` | 3-bit DAC with geometric legs decoded by NMOS switches, Vcas generator, power-down |
| `circuits/glenlo_bias_ref.spice` | splits the 50 uA pin current to both DACs and the detector |
| `circuits/glenlo_detector.spice` | npn13G2 peak detector on both outputs, matched replica, threshold divider from vlevel |
| `circuits/glenlo_comparator.spice` | PMOS-input StrongARM latch and SR latch on 1.2 V |
| `circuits/glenlo_inductor.spice` | lumped centre-tapped coil, Q = 15 at 32 GHz (the kit has no inductor model in ngspice) |
| `circuits/glenlo_core.spice`, `circuits/glenlo.spice` | hierarchy only |
| `rtl/glenlo_sar.sv` | path select and 3-bit gain search |

The design reasons are in `doc/design_review.rst` (the review of the plan and
the bench that covers each finding), `doc/design_notes.rst` (every failure met
on the way), `doc/detector.rst`, `doc/logic.rst` and `doc/rf_measure.rst`.

## Use

`make` builds the logic and runs the whole circuit at the typical corner (TX
search, switch to RX, RX search at -2 dBm), printing the output power after
each search and the final codes. `make test` runs the unit tests and then
`signoff run` on every configuration in `signoff/`. The first call of either
installs the Python packages in `requirements.txt` (scikit-rf, numpy, pytest).
Other tools come with the machine: ngspice 45, Icarus Verilog, the IHP SG13G2
kit under `$PDK_ROOT`, and `signoff`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design
machines (`signoff help`). It runs every bench at the corners of
`signoff/glenlo.limits.toml` (an unchanged copy of the locked limits) and holds
each figure to the specification. Its last line is the verdict, and only
SIGNOFF PASS is signed off. Until every row is met, `signoff/pending` lists
what is still open with its reason, and the run ends SIGNOFF OPEN.
