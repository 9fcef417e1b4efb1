// Single-vector wrapper of the mapped sequencer netlist for ngspice's d_cosim.
`timescale 1ns/1ps
module ammof_seq_cosim (
    input  wire [7:0] in,   // clk, pd, f0[1:0], q[1:0], supply_ok, VDDD present
    output wire [7:0] out   // bias_en, rst_int, out_en, ready, cap_b1, cap_b2, ia_hi, n_third
);

    // LOGIC SUPPLY
    // While VDDD is below the bridge threshold the inputs are frozen, so the flops keep what they held when
    // VDDD went. This stands for flops that come back in any state, RUN included, and leaves the supply
    // monitor's reset as the only way back to a defined state.
    reg [6:0] held;
    always @* if (in[7]) held = in[6:0];

    ammof_seq sequencer (
        .clk       (held[0]),
        .pd        (held[1]),
        .f0        (held[3:2]),
        .q         (held[5:4]),
        .supply_ok (held[6]),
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
