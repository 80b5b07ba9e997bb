// Glenlo behavioural model: two gain-controlled paths behind one input.
//
// The selected path amplifies by its small-signal gain at the code and
// compresses as a tanh towards a saturated level that grows geometrically
// with the code. The other path passes only the input's leakage. Codes and
// enables are logic levels, blended smoothly so the model holds no events.

`include "constants.vams"
`include "disciplines.vams"

module glenlo_model(lo_inp, lo_inn, tx_outp, tx_outn, rx_outp, rx_outn,
                    code_tx2, code_tx1, code_tx0, en_tx,
                    code_rx2, code_rx1, code_rx0, en_rx, vss);
    inout lo_inp, lo_inn, tx_outp, tx_outn, rx_outp, rx_outn;
    input code_tx2, code_tx1, code_tx0, en_tx, code_rx2, code_rx1, code_rx0, en_rx, vss;
    electrical lo_inp, lo_inn, tx_outp, tx_outn, rx_outp, rx_outn;
    electrical code_tx2, code_tx1, code_tx0, en_tx, code_rx2, code_rx1, code_rx0, en_rx, vss;

    // small-signal gain, differential S21 at 32 GHz, at each code
    parameter real gain0_db = 5.0;
    parameter real gain1_db = 6.5;
    parameter real gain2_db = 8.0;
    parameter real gain3_db = 9.5;
    parameter real gain4_db = 11.0;
    parameter real gain5_db = 12.5;
    parameter real gain6_db = 14.0;
    parameter real gain7_db = 15.5;

    // saturated output amplitude, differential, at codes 0 and 7
    parameter real vsat0_v = 0.3 from (0:inf);
    parameter real vsat7_v = 0.6 from (0:inf);

    // off path's S21
    parameter real leak_db = -60.0;

    // port resistances, differential
    parameter real rin_ohm = 100.0 from (0:inf);
    parameter real rout_ohm = 100.0 from (0:inf);

    // logic threshold and the width of its smooth step
    parameter real vlogic = 0.6;
    parameter real vsoft = 0.02 from (0:inf);

    real vin, leak;
    real t2, t1, t0, ten, r2, r1, r0, ren;
    real gain_tx, gain_rx, code_tx, code_rx, vsat_tx, vsat_rx;
    real vout_tx, vout_rx;

    analog begin
        vin = V(lo_inp, lo_inn);
        leak = pow(10.0, leak_db / 20.0);

        // logic levels, 0 to 1
        t2 = 0.5 * (1.0 + tanh((V(code_tx2, vss) - vlogic) / vsoft));
        t1 = 0.5 * (1.0 + tanh((V(code_tx1, vss) - vlogic) / vsoft));
        t0 = 0.5 * (1.0 + tanh((V(code_tx0, vss) - vlogic) / vsoft));
        ten = 0.5 * (1.0 + tanh((V(en_tx, vss) - vlogic) / vsoft));
        r2 = 0.5 * (1.0 + tanh((V(code_rx2, vss) - vlogic) / vsoft));
        r1 = 0.5 * (1.0 + tanh((V(code_rx1, vss) - vlogic) / vsoft));
        r0 = 0.5 * (1.0 + tanh((V(code_rx0, vss) - vlogic) / vsoft));
        ren = 0.5 * (1.0 + tanh((V(en_rx, vss) - vlogic) / vsoft));

        // gain at the code, each code weighted by how far its bits are set
        gain_tx = (1 - t2) * (1 - t1) * (1 - t0) * pow(10.0, gain0_db / 20.0)
                + (1 - t2) * (1 - t1) * t0 * pow(10.0, gain1_db / 20.0)
                + (1 - t2) * t1 * (1 - t0) * pow(10.0, gain2_db / 20.0)
                + (1 - t2) * t1 * t0 * pow(10.0, gain3_db / 20.0)
                + t2 * (1 - t1) * (1 - t0) * pow(10.0, gain4_db / 20.0)
                + t2 * (1 - t1) * t0 * pow(10.0, gain5_db / 20.0)
                + t2 * t1 * (1 - t0) * pow(10.0, gain6_db / 20.0)
                + t2 * t1 * t0 * pow(10.0, gain7_db / 20.0);
        gain_rx = (1 - r2) * (1 - r1) * (1 - r0) * pow(10.0, gain0_db / 20.0)
                + (1 - r2) * (1 - r1) * r0 * pow(10.0, gain1_db / 20.0)
                + (1 - r2) * r1 * (1 - r0) * pow(10.0, gain2_db / 20.0)
                + (1 - r2) * r1 * r0 * pow(10.0, gain3_db / 20.0)
                + r2 * (1 - r1) * (1 - r0) * pow(10.0, gain4_db / 20.0)
                + r2 * (1 - r1) * r0 * pow(10.0, gain5_db / 20.0)
                + r2 * r1 * (1 - r0) * pow(10.0, gain6_db / 20.0)
                + r2 * r1 * r0 * pow(10.0, gain7_db / 20.0);

        // saturated level, geometric in the code as the bias current is
        code_tx = 4 * t2 + 2 * t1 + t0;
        code_rx = 4 * r2 + 2 * r1 + r0;
        vsat_tx = vsat0_v * pow(vsat7_v / vsat0_v, code_tx / 7.0);
        vsat_rx = vsat0_v * pow(vsat7_v / vsat0_v, code_rx / 7.0);

        // output into a matched load
        vout_tx = ten * vsat_tx * tanh(gain_tx * vin / vsat_tx) + (1 - ten) * leak * vin;
        vout_rx = ren * vsat_rx * tanh(gain_rx * vin / vsat_rx) + (1 - ren) * leak * vin;

        I(lo_inp, lo_inn) <+ vin / rin_ohm;
        I(tx_outp, tx_outn) <+ (V(tx_outp, tx_outn) - 2 * vout_tx) / rout_ohm;
        I(rx_outp, rx_outn) <+ (V(rx_outp, rx_outn) - 2 * vout_rx) / rout_ohm;
    end
endmodule
