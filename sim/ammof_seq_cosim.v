// Single-vector wrapper of the mapped sequencer netlist for ngspice's d_cosim.
`timescale 1ns/1ps
module ammof_seq_cosim (
    input  wire [6:0] in,   // clk, pd, f0[1:0], q[1:0], supply_ok
    output wire [7:0] out   // bias_en, rst_int, out_en, ready, cap_b1, cap_b2, ia_hi, n_third
);
    ammof_seq sequencer (
        .clk       (in[0]),
        .pd        (in[1]),
        .f0        (in[3:2]),
        .q         (in[5:4]),
        .supply_ok (in[6]),
        .bias_en   (out[0]),
        .rst_int   (out[1]),
        .out_en    (out[2]),
        .ready     (out[3]),
        .cap_b1    (out[4]),
        .cap_b2    (out[5]),
        .ia_hi     (out[6]),
        .n_third   (out[7])
    );
endmodule
