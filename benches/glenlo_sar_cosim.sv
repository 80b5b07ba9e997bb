`timescale 1ns/1ps

// glenlo_sar for the sar_bench d_cosim instance, with a flag that is high
// while every output is known. The Icarus shim starts each output at 0 and
// reports only later changes, so an output that stays 'x' would otherwise
// read as a clean 0 in ngspice.
module glenlo_sar_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       sel,
    input  logic       cal,
    input  logic       cmp,
    output logic [2:0] code_tx,
    output logic       en_tx,
    output logic [2:0] code_rx,
    output logic       en_rx,
    output logic       busy,
    output logic       done,
    output logic       known
);

    glenlo_sar sar (.*);

    assign known = !$isunknown({code_tx, en_tx, code_rx, en_rx, busy, done});

endmodule
