// Reset test of the mapped sequencer, counting unknown or floating outputs once a reset has been asserted.
`timescale 1ns/1ps

module ammof_seq_reset_tb;

    localparam integer PERIOD = 1000;

    // PD INSTANCES
    // One powers up with its clock stopped and the other with its clock running, each from unknown
    // registers and with its codes unknown (x) or floating (z) until PD has been released. Their supplies
    // stay present.
    logic       clk_stopped = 1'b0;
    logic       clk_running = 1'b0;
    logic       run_stopped = 1'b0;
    logic       run_running = 1'b1;
    logic       pd_stopped  = 1'bx;
    logic       pd_running  = 1'bx;
    logic [1:0] f0_stopped  = 2'bxx;
    logic [1:0] q_stopped   = 2'bxx;
    logic [1:0] f0_running  = 2'bzz;
    logic [1:0] q_running   = 2'bzz;
    wire  [7:0] out_stopped, out_running;

    ammof_seq dut_stopped (
        .clk       (clk_stopped),
        .pd        (pd_stopped),
        .f0        (f0_stopped),
        .q         (q_stopped),
        .supply_ok (1'b1),
        .bias_en   (out_stopped[0]),
        .rst_int   (out_stopped[1]),
        .out_en    (out_stopped[2]),
        .ready     (out_stopped[3]),
        .cap_b1    (out_stopped[4]),
        .cap_b2    (out_stopped[5]),
        .ia_hi     (out_stopped[6]),
        .n_third   (out_stopped[7])
    );

    ammof_seq dut_running (
        .clk       (clk_running),
        .pd        (pd_running),
        .f0        (f0_running),
        .q         (q_running),
        .supply_ok (1'b1),
        .bias_en   (out_running[0]),
        .rst_int   (out_running[1]),
        .out_en    (out_running[2]),
        .ready     (out_running[3]),
        .cap_b1    (out_running[4]),
        .cap_b2    (out_running[5]),
        .ia_hi     (out_running[6]),
        .n_third   (out_running[7])
    );

    // SUPPLY INSTANCES
    // The same pair with PD low throughout, from unknown registers and with supply_ok unknown until it is
    // asserted.
    logic       clk_supply_stopped = 1'b0;
    logic       clk_supply_running = 1'b0;
    logic       run_supply_stopped = 1'b0;
    logic       run_supply_running = 1'b1;
    logic       ok_stopped         = 1'bx;
    logic       ok_running         = 1'bx;
    logic [1:0] f0_supply_stopped  = 2'bxx;
    logic [1:0] q_supply_stopped   = 2'bxx;
    logic [1:0] f0_supply_running  = 2'bzz;
    logic [1:0] q_supply_running   = 2'bzz;
    wire  [7:0] out_supply_stopped, out_supply_running;

    ammof_seq dut_supply_stopped (
        .clk       (clk_supply_stopped),
        .pd        (1'b0),
        .f0        (f0_supply_stopped),
        .q         (q_supply_stopped),
        .supply_ok (ok_stopped),
        .bias_en   (out_supply_stopped[0]),
        .rst_int   (out_supply_stopped[1]),
        .out_en    (out_supply_stopped[2]),
        .ready     (out_supply_stopped[3]),
        .cap_b1    (out_supply_stopped[4]),
        .cap_b2    (out_supply_stopped[5]),
        .ia_hi     (out_supply_stopped[6]),
        .n_third   (out_supply_stopped[7])
    );

    ammof_seq dut_supply_running (
        .clk       (clk_supply_running),
        .pd        (1'b0),
        .f0        (f0_supply_running),
        .q         (q_supply_running),
        .supply_ok (ok_running),
        .bias_en   (out_supply_running[0]),
        .rst_int   (out_supply_running[1]),
        .out_en    (out_supply_running[2]),
        .ready     (out_supply_running[3]),
        .cap_b1    (out_supply_running[4]),
        .cap_b2    (out_supply_running[5]),
        .ia_hi     (out_supply_running[6]),
        .n_third   (out_supply_running[7])
    );

    always #(PERIOD / 2) if (run_stopped) clk_stopped = ~clk_stopped;
    always #(PERIOD / 2) if (run_running) clk_running = ~clk_running;
    always #(PERIOD / 2) if (run_supply_stopped) clk_supply_stopped = ~clk_supply_stopped;
    always #(PERIOD / 2) if (run_supply_running) clk_supply_running = ~clk_supply_running;

    // CHECKS
    // Outputs are read once a microsecond, away from every clock edge, and 1 ns after each PD or
    // supply_ok change.
    integer unknown = 0;
    integer checks  = 0;
    logic   checking = 1'b0;
    logic   checking_supply = 1'b0;
    string  step_name = "start";
    string  supply_step = "start";

    task automatic check_known(input string name, input logic [7:0] outputs);
        integer bit_index;
        begin
            for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1) begin
                checks = checks + 1;
                if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz) begin
                    unknown = unknown + 1;
                    if (unknown <= 20)
                        $display("UNKNOWN %0d ns %s: output %0d is %b", $time, name, bit_index,
                                 outputs[bit_index]);
                end
            end
        end
    endtask

    task automatic check_both;
        begin
            check_known({step_name, ", clock stopped"}, out_stopped);
            check_known({step_name, ", clock running"}, out_running);
        end
    endtask

    task automatic check_supply;
        begin
            check_known({supply_step, ", clock stopped"}, out_supply_stopped);
            check_known({supply_step, ", clock running"}, out_supply_running);
        end
    endtask

    initial begin
        #(PERIOD / 4);
        forever begin
            if (checking) check_both;
            if (checking_supply) check_supply;
            #PERIOD;
        end
    end

    // PD STEPS
    initial begin
        // PD asserted from unknown, codes unknown or floating
        #800;
        step_name = "PD asserted";
        pd_stopped = 1'b1;
        pd_running = 1'b1;
        #1 check_both;
        checking = 1'b1;
        #(20 * PERIOD - 1);

        step_name = "PD held, clocks swapped";
        run_stopped = 1'b1;
        wait (!clk_running);
        run_running = 1'b0;
        #(20 * PERIOD);

        step_name = "PD released, codes known";
        run_running = 1'b1;
        f0_stopped = 2'b01;
        q_stopped  = 2'b10;
        f0_running = 2'b11;
        q_running  = 2'b01;
        #300;
        pd_stopped = 1'b0;
        pd_running = 1'b0;
        #1 check_both;
        #(100 * PERIOD - 1);

        step_name = "PD pulse, clocks running";
        pd_stopped = 1'b1;
        pd_running = 1'b1;
        #1 check_both;
        #(5 * PERIOD - 1);
        pd_stopped = 1'b0;
        pd_running = 1'b0;
        #(10 * PERIOD);

        step_name = "PD asserted and released, clocks stopped";
        run_stopped = 1'b0;
        run_running = 1'b0;
        #(2 * PERIOD);
        pd_stopped = 1'b1;
        pd_running = 1'b1;
        #1 check_both;
        #(5 * PERIOD - 1);
        pd_stopped = 1'b0;
        pd_running = 1'b0;
        #1 check_both;
        #(20 * PERIOD - 1);

        checking = 1'b0;
        wait (!checking_supply);
        $display("checks = %0d", checks);
        $display("unknown = %0d", unknown);
        $finish;
    end

    // SUPPLY STEPS
    initial begin
        #800;
        supply_step = "supply_ok asserted";
        ok_stopped = 1'b0;
        ok_running = 1'b0;
        #1 check_supply;
        checking_supply = 1'b1;
        #(20 * PERIOD - 1);

        supply_step = "supply_ok held, clocks swapped";
        run_supply_stopped = 1'b1;
        wait (!clk_supply_running);
        run_supply_running = 1'b0;
        #(20 * PERIOD);

        supply_step = "supply_ok released, one clock stopped";
        run_supply_running = 1'b1;
        wait (!clk_supply_stopped);
        run_supply_stopped = 1'b0;
        f0_supply_stopped = 2'b10;
        q_supply_stopped  = 2'b00;
        f0_supply_running = 2'b00;
        q_supply_running  = 2'b11;
        #300;
        ok_stopped = 1'b1;
        ok_running = 1'b1;
        #1 check_supply;
        #(30 * PERIOD - 1);

        supply_step = "supply_ok released, both clocks running";
        run_supply_stopped = 1'b1;
        #(100 * PERIOD);

        supply_step = "supply_ok pulse, clocks running";
        ok_stopped = 1'b0;
        ok_running = 1'b0;
        #1 check_supply;
        #(5 * PERIOD - 1);
        ok_stopped = 1'b1;
        ok_running = 1'b1;
        #1 check_supply;
        #(10 * PERIOD - 1);

        supply_step = "supply_ok asserted and released, clocks stopped";
        run_supply_stopped = 1'b0;
        run_supply_running = 1'b0;
        #(2 * PERIOD);
        ok_stopped = 1'b0;
        ok_running = 1'b0;
        #1 check_supply;
        #(5 * PERIOD - 1);
        ok_stopped = 1'b1;
        ok_running = 1'b1;
        #1 check_supply;
        #(20 * PERIOD - 1);

        checking_supply = 1'b0;
    end

endmodule
