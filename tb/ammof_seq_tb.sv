// Self-checking testbench of the wake-up sequencer against a clock-count model of the sequence.
`timescale 1ns/1ps

module ammof_seq_tb;

    localparam integer PERIOD = 1000;        // 1 MHz
    localparam integer SEED   = 97;

    // SEQUENCE TIMING AT THE OUTPUTS
    // Clock edges counted from the first one that sees PD low after the supply reset has ended, which is
    // three edges after supply_ok rose. bias_en rises after the two synchroniser stages, SETTLE starts after
    // the eight bias clocks and the output register, and READY follows the settle length of the held codes.
    // The codes come from two equal synchronised samples, so the code registers compare the samples of
    // edges e-3 and e-2 at every edge e of the window.
    // The integrators already run from EARLY_EDGE unless a held code changes from that edge on, which holds
    // them in reset until RELEASE_EDGE.
    localparam integer BIAS_ON_EDGE    = 3;
    localparam integer EARLY_EDGE      = 7;
    localparam integer RELEASE_EDGE    = 12;
    localparam integer CODE_FIRST_EDGE = 4;
    localparam integer CODE_LAST_EDGE  = 11;
    localparam integer HISTORY         = 16;
    localparam integer SUPPLY_EDGES    = 3;

    // DUT
    logic       clk = 1'b0;
    logic       pd  = 1'b0;
    logic [1:0] f0  = 2'b00;
    logic [1:0] q   = 2'b00;
    logic       supply_ok = 1'b0;
    wire        bias_en, rst_int, out_en, ready;
    wire        cap_b1, cap_b2, ia_hi, n_third;

    ammof_seq dut (
        .clk       (clk),
        .pd        (pd),
        .f0        (f0),
        .q         (q),
        .supply_ok (supply_ok),
        .bias_en   (bias_en),
        .rst_int   (rst_int),
        .out_en    (out_en),
        .ready     (ready),
        .cap_b1    (cap_b1),
        .cap_b2    (cap_b2),
        .ia_hi     (ia_hi),
        .n_third   (n_third)
    );

    // CLOCK
    // Edges fall on multiples of half a period, rising at 500 ns + k us. Stimulus changes 300 ns after a
    // rising edge and the outputs are compared 750 ns after it, so no change ever meets a clock edge.
    logic clock_running = 1'b1;

    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // REFERENCE MODEL
    integer     edges = 0;
    integer     supply_edges = 0;   // edges since supply_ok rose, up to SUPPLY_EDGES
    logic [1:0] f0_samples [0:HISTORY-1];
    logic [1:0] q_samples  [0:HISTORY-1];
    logic [1:0] f0_held = 2'b00;
    logic [1:0] q_held  = 2'b00;
    logic       late_code = 1'b0;   // a held code changed at or after EARLY_EDGE

    // Settle clocks of the wake runs, 50, 100 and 200 kHz by Q = 0.707, 1 and 3
    function automatic integer settle_clocks(input logic [1:0] f0_code, input logic [1:0] q_code);
        integer speed, damping;
        begin
            speed   = f0_code[1] ? 2 : f0_code[0];
            damping = q_code[1] ? 2 : q_code[0];
            case (speed * 3 + damping)
                0: settle_clocks = 28;
                1: settle_clocks = 38;
                2: settle_clocks = 112;
                3: settle_clocks = 14;
                4: settle_clocks = 17;
                5: settle_clocks = 56;
                6: settle_clocks = 9;
                7: settle_clocks = 11;
                default: settle_clocks = 28;
            endcase
        end
    endfunction

    task automatic model_clear;
        integer index;
        begin
            edges     = 0;
            f0_held   = 2'b00;
            q_held    = 2'b00;
            late_code = 1'b0;
            for (index = 0; index < HISTORY; index = index + 1) begin
                f0_samples[index] = 2'b00;
                q_samples[index]  = 2'b00;
            end
        end
    endtask

    always @(posedge pd) model_clear;

    always @(negedge supply_ok) begin
        supply_edges = 0;
        model_clear;
    end

    wire supply_held = !supply_ok || supply_edges < SUPPLY_EDGES;

    always @(posedge clk) begin
        if (!pd && !supply_held) begin
            edges = edges + 1;
            if (edges < HISTORY) begin
                f0_samples[edges] = f0;
                q_samples[edges]  = q;
            end
            if (edges >= CODE_FIRST_EDGE && edges <= CODE_LAST_EDGE) begin
                if (edges >= EARLY_EDGE
                        && ((f0_samples[edges - 3] == f0_samples[edges - 2] && f0_samples[edges - 2] != f0_held)
                            || (q_samples[edges - 3] == q_samples[edges - 2] && q_samples[edges - 2] != q_held)))
                    late_code = 1'b1;
                if (f0_samples[edges - 3] == f0_samples[edges - 2]) f0_held = f0_samples[edges - 2];
                if (q_samples[edges - 3] == q_samples[edges - 2])   q_held  = q_samples[edges - 2];
            end
        end
        if (supply_ok && supply_edges < SUPPLY_EDGES) supply_edges = supply_edges + 1;
    end

    wire expect_bias_en = !pd && edges >= BIAS_ON_EDGE;
    wire expect_rst_int = pd || edges < EARLY_EDGE || (late_code && edges < RELEASE_EDGE);
    wire expect_ready   = !pd && edges >= RELEASE_EDGE + settle_clocks(f0_held, q_held);

    // Four capacitor units at 50 kHz, two at 100 kHz, one at 200 kHz
    wire expect_cap_b1  = (f0_held == 2'b00) || (f0_held == 2'b01);
    wire expect_cap_b2  = (f0_held == 2'b00);

    // IA doubled for Q = 1 and 3, output mirrors at a third for Q = 3
    wire expect_ia_hi   = (q_held != 2'b00);
    wire expect_n_third = (q_held == 2'b10) || (q_held == 2'b11);

    // COMPARISON
    integer failures = 0;
    integer checks   = 0;
    string  case_name = "start";

    task automatic compare_one(input string signal, input logic expected, input logic actual);
        begin
            checks = checks + 1;
            if (actual !== expected) begin
                failures = failures + 1;
                if (failures <= 30)
                    $display("FAIL %0d ns %s: %s is %b, model %b (edge %0d)", $time, case_name, signal,
                             actual, expected, edges);
            end
        end
    endtask

    task automatic compare_all;
        begin
            compare_one("bias_en", expect_bias_en, bias_en);
            compare_one("rst_int", expect_rst_int, rst_int);
            compare_one("out_en",  expect_ready,   out_en);
            compare_one("ready",   expect_ready,   ready);
            compare_one("cap_b1",  expect_cap_b1,  cap_b1);
            compare_one("cap_b2",  expect_cap_b2,  cap_b2);
            compare_one("ia_hi",   expect_ia_hi,   ia_hi);
            compare_one("n_third", expect_n_third, n_third);
        end
    endtask

    logic comparing = 1'b0;

    initial begin
        #(PERIOD / 4);
        forever begin
            if (comparing) compare_all;
            #PERIOD;
        end
    end

    // STIMULUS HELPERS
    // Every helper returns 300 ns after a rising edge, or at the same phase while the clock is stopped.
    task automatic wait_clocks(input integer count);
        begin
            if (clock_running) begin
                repeat (count) @(posedge clk);
                #300;
            end else begin
                #(count * PERIOD);
            end
        end
    endtask

    task automatic power_down(input integer clocks_high);
        begin
            pd = 1'b1;
            #1 compare_all;
            #(clocks_high * PERIOD - 1);
            pd = 1'b0;
        end
    endtask

    task automatic pd_glitch(input integer width_ns);
        begin
            pd = 1'b1;
            #1 compare_all;
            #(width_ns - 1);
            pd = 1'b0;
            #(PERIOD - width_ns);
        end
    endtask

    task automatic supply_dip(input integer clocks_low);
        begin
            supply_ok = 1'b0;
            #1 compare_all;
            #(clocks_low * PERIOD - 1);
            supply_ok = 1'b1;
        end
    endtask

    task automatic supply_glitch(input integer width_ns);
        begin
            supply_ok = 1'b0;
            #1 compare_all;
            #(width_ns - 1);
            supply_ok = 1'b1;
            #(PERIOD - width_ns);
        end
    endtask

    // Selects of a code, {cap_b1, cap_b2, ia_hi, n_third}, apart from the model
    function automatic logic [3:0] selects(input logic [1:0] f0_code, input logic [1:0] q_code);
        begin
            selects[3] = f0_code != 2'b10 && f0_code != 2'b11;
            selects[2] = f0_code == 2'b00;
            selects[1] = q_code != 2'b00;
            selects[0] = q_code[1];
        end
    endfunction

    task automatic expect_powered_down;
        begin
            checks = checks + 1;
            if ({bias_en, rst_int, out_en, ready} !== 4'b0100
                    || {cap_b1, cap_b2, ia_hi, n_third} !== selects(2'b00, 2'b00)) begin
                failures = failures + 1;
                $display("FAIL %0d ns %s: outputs %b%b%b%b %b%b%b%b, not powered down", $time, case_name,
                         bias_en, rst_int, out_en, ready, cap_b1, cap_b2, ia_hi, n_third);
            end
        end
    endtask

    // Count the clocks to READY at the pin and check the selects of the codes taken.
    task automatic expect_ready_after(input integer expected, input logic [1:0] f0_code,
                                      input logic [1:0] q_code);
        integer count;
        begin
            count = 0;
            while (ready !== 1'b1 && count < 200) begin
                @(posedge clk);
                count = count + 1;
                #1;
            end
            #299;
            checks = checks + 1;
            if (count != expected || {cap_b1, cap_b2, ia_hi, n_third} !== selects(f0_code, q_code)) begin
                failures = failures + 1;
                $display("FAIL %0d ns %s: READY after %0d clocks, table %0d, selects %b%b%b%b for f0=%b q=%b",
                         $time, case_name, count, expected, cap_b1, cap_b2, ia_hi, n_third, f0_code, q_code);
            end
        end
    endtask

    task automatic set_codes(input logic [1:0] f0_code, input logic [1:0] q_code);
        begin
            f0 = f0_code;
            q  = q_code;
        end
    endtask

    // Wake with the given codes and count the clocks from PD release to READY at the pin.
    task automatic wake_and_time(input logic [1:0] f0_code, input logic [1:0] q_code);
        begin
            set_codes(f0_code, q_code);
            power_down(3);
            expect_ready_after(RELEASE_EDGE + settle_clocks(f0_code, q_code), f0_code, q_code);
            wait_clocks(5);
        end
    endtask

    // Drop supply_ok at an edge of the wake-up, change the codes while it is low, and count the clocks
    // from its rise to READY.
    task automatic supply_dip_and_time(input integer edge_count, input integer clocks_low,
                                       input logic [1:0] f0_code, input logic [1:0] q_code);
        begin
            wake_to(edge_count);
            supply_ok = 1'b0;
            #1 compare_all;
            expect_powered_down;
            set_codes(f0_code, q_code);
            #(clocks_low * PERIOD - 1);
            supply_ok = 1'b1;
            expect_ready_after(SUPPLY_EDGES + RELEASE_EDGE + settle_clocks(f0_code, q_code), f0_code, q_code);
            wait_clocks(5);
        end
    endtask

    task automatic wake_to(input integer edge_count);
        begin
            power_down(2);
            wait_clocks(edge_count);
        end
    endtask

    task automatic stop_clock;
        begin
            clock_running = 1'b0;
        end
    endtask

    task automatic start_clock;
        begin
            clock_running = 1'b1;
            wait_clocks(1);
        end
    endtask

    // CASES
    integer f0_index, q_index, phase, step, random_seed;
    integer phase_edges [0:5];

    initial begin
        model_clear;
        wait_clocks(1);
        pd = 1'b1;
        supply_ok = 1'b1;
        comparing = 1'b1;
        wait_clocks(3);

        // Every f0 and Q code, 11 included
        for (f0_index = 0; f0_index < 4; f0_index = f0_index + 1) begin
            for (q_index = 0; q_index < 4; q_index = q_index + 1) begin
                case_name = $sformatf("code f0=%b q=%b", f0_index[1:0], q_index[1:0]);
                wake_and_time(f0_index[1:0], q_index[1:0]);
            end
        end

        // PD pulses of a clock and more, and glitches of 1 to 50 ns, in every phase
        phase_edges[0] = 1;         // OFF, synchroniser filling
        phase_edges[1] = 2;         // OFF, last clock before BIAS
        phase_edges[2] = 6;         // BIAS
        phase_edges[3] = 11;        // last BIAS clock
        phase_edges[4] = 20;        // SETTLE
        phase_edges[5] = 60;        // RUN
        set_codes(2'b01, 2'b01);
        for (phase = 0; phase < 6; phase = phase + 1) begin
            case_name = $sformatf("PD pulse at edge %0d", phase_edges[phase]);
            wake_to(phase_edges[phase]);
            power_down(1);
            wait_clocks(phase_edges[phase]);
            power_down(4);
            wait_clocks(45);
            case_name = $sformatf("PD glitch at edge %0d", phase_edges[phase]);
            wake_to(phase_edges[phase]);
            pd_glitch(1);
            wait_clocks(phase_edges[phase]);
            pd_glitch(5);
            wait_clocks(phase_edges[phase]);
            pd_glitch(50);
            wait_clocks(45);
        end

        case_name = "PD glitches while held in power-down";
        pd = 1'b1;
        wait_clocks(2);
        pd = 1'b0;
        #2 pd = 1'b1;
        #1 compare_all;
        #297;
        wait_clocks(2);
        pd = 1'b0;
        wait_clocks(45);

        // Supply dips in every phase, with new codes taken during the dip
        for (phase = 0; phase < 6; phase = phase + 1) begin
            case_name = $sformatf("supply dip at edge %0d", phase_edges[phase]);
            set_codes(2'b01, 2'b01);
            supply_dip_and_time(phase_edges[phase], 1 + phase % 3, phase[0] ? 2'b00 : 2'b10,
                                phase[0] ? 2'b10 : 2'b11);
            case_name = $sformatf("supply glitch at edge %0d", phase_edges[phase]);
            set_codes(2'b01, 2'b00);
            wake_to(phase_edges[phase]);
            supply_glitch(1);
            wait_clocks(phase_edges[phase]);
            supply_glitch(5);
            wait_clocks(phase_edges[phase]);
            supply_glitch(50);
            wait_clocks(45);
        end

        case_name = "supply dip while PD is high";
        set_codes(2'b00, 2'b01);
        pd = 1'b1;
        wait_clocks(2);
        supply_dip(3);
        wait_clocks(4);
        pd = 1'b0;
        expect_ready_after(RELEASE_EDGE + settle_clocks(2'b00, 2'b01), 2'b00, 2'b01);
        wait_clocks(5);

        for (step = 0; step <= SUPPLY_EDGES + 1; step = step + 1) begin
            case_name = $sformatf("PD released %0d edges after supply_ok", step);
            set_codes(2'b01, 2'b10);
            pd = 1'b1;
            wait_clocks(2);
            supply_dip(2);
            wait_clocks(step);
            pd = 1'b0;
            wait_clocks(70);
        end

        case_name = "supply_ok low at PD release";
        set_codes(2'b10, 2'b01);
        pd = 1'b1;
        supply_ok = 1'b0;
        wait_clocks(2);
        pd = 1'b0;
        wait_clocks(10);
        expect_powered_down;
        supply_ok = 1'b1;
        expect_ready_after(SUPPLY_EDGES + RELEASE_EDGE + settle_clocks(2'b10, 2'b01), 2'b10, 2'b01);
        wait_clocks(5);

        // Codes changed while PD is high: the last one counts
        case_name = "codes changed in power-down";
        pd = 1'b1;
        for (step = 0; step < 6; step = step + 1) begin
            set_codes(step[1:0], ~step[1:0]);
            wait_clocks(1);
        end
        set_codes(2'b10, 2'b01);
        wait_clocks(1);
        pd = 1'b0;
        wait_clocks(40);

        // Codes changed during BIAS: a lasting change, a one-clock glitch, a change after the window
        for (step = 1; step <= 12; step = step + 1) begin
            case_name = $sformatf("code change at edge %0d", step);
            set_codes(2'b00, 2'b00);
            wake_to(step);
            set_codes(2'b10, 2'b11);
            wait_clocks(90);

            case_name = $sformatf("one-clock code glitch at edge %0d", step);
            set_codes(2'b01, 2'b01);
            wake_to(step);
            set_codes(2'b11, 2'b11);
            wait_clocks(1);
            set_codes(2'b01, 2'b01);
            wait_clocks(30);

            case_name = $sformatf("code glitch of 5 ns at edge %0d", step);
            set_codes(2'b01, 2'b00);
            wake_to(step);
            set_codes(2'b10, 2'b10);
            #5 set_codes(2'b01, 2'b00);
            #(PERIOD - 5);
            wait_clocks(30);
        end

        case_name = "codes toggling every clock through BIAS";
        set_codes(2'b00, 2'b00);
        power_down(2);
        for (step = 0; step < 14; step = step + 1) begin
            set_codes({1'b0, step[0]}, {step[0], 1'b0});
            wait_clocks(1);
        end
        wait_clocks(80);

        case_name = "codes toggling from PD release";
        set_codes(2'b01, 2'b10);
        power_down(2);
        for (step = 0; step < 14; step = step + 1) begin
            set_codes(~f0, ~q);
            wait_clocks(1);
        end
        wait_clocks(80);

        // Codes changed while awake are held until the next power-down
        case_name = "code change in SETTLE";
        set_codes(2'b00, 2'b10);
        wake_to(30);
        set_codes(2'b10, 2'b00);
        wait_clocks(80);
        case_name = "code change in RUN";
        set_codes(2'b10, 2'b00);
        wake_to(40);
        set_codes(2'b01, 2'b10);
        wait_clocks(20);
        set_codes(2'b00, 2'b01);
        wait_clocks(20);
        case_name = "new code after power-down";
        power_down(2);
        wait_clocks(70);

        // Stopped clock: READY never rises, and the sequence resumes with the clock
        case_name = "clock stopped before PD release";
        set_codes(2'b10, 2'b00);
        pd = 1'b1;
        wait_clocks(2);
        stop_clock;
        wait_clocks(3);
        pd = 1'b0;
        wait_clocks(300);
        if (ready !== 1'b0) begin
            failures = failures + 1;
            $display("FAIL %0d ns %s: READY rose with no clock", $time, case_name);
        end
        start_clock;
        wait_clocks(40);

        case_name = "clock stopped through a supply dip";
        set_codes(2'b00, 2'b00);
        wake_to(60);
        stop_clock;
        wait_clocks(3);
        supply_dip(2);
        wait_clocks(300);
        if (ready !== 1'b0) begin
            failures = failures + 1;
            $display("FAIL %0d ns %s: READY rose with no clock", $time, case_name);
        end
        start_clock;
        wait_clocks(50);

        for (phase = 2; phase < 6; phase = phase + 1) begin
            case_name = $sformatf("clock stopped at edge %0d", phase_edges[phase]);
            set_codes(2'b01, 2'b00);
            wake_to(phase_edges[phase]);
            stop_clock;
            wait_clocks(100);
            start_clock;
            wait_clocks(40);

            case_name = $sformatf("PD pulse with the clock stopped at edge %0d", phase_edges[phase]);
            wake_to(phase_edges[phase]);
            stop_clock;
            wait_clocks(5);
            power_down(3);
            wait_clocks(5);
            start_clock;
            wait_clocks(40);

            case_name = $sformatf("supply dip with the clock stopped at edge %0d", phase_edges[phase]);
            wake_to(phase_edges[phase]);
            stop_clock;
            wait_clocks(5);
            supply_dip(3);
            wait_clocks(5);
            start_clock;
            wait_clocks(45);
        end

        case_name = "clock stopped low";
        power_down(2);
        wait_clocks(8);
        @(negedge clk);
        clock_running = 1'b0;
        #300;
        wait_clocks(100);
        clock_running = 1'b1;
        wait_clocks(40);

        // Random PD and supply pulses, glitches and code changes with a fixed seed
        case_name = "random";
        random_seed = SEED;
        for (step = 0; step < 500; step = step + 1) begin
            case ($unsigned($random(random_seed)) % 10)
                0: power_down(1 + $unsigned($random(random_seed)) % 4);
                1: pd_glitch(1 + $unsigned($random(random_seed)) % 200);
                2, 3: set_codes($random(random_seed), $random(random_seed));
                8: supply_dip(1 + $unsigned($random(random_seed)) % 4);
                9: supply_glitch(1 + $unsigned($random(random_seed)) % 200);
                default: ;
            endcase
            wait_clocks(1 + $unsigned($random(random_seed)) % 25);
        end

        comparing = 1'b0;
        $display("checks = %0d", checks);
        $display("mismatches = %0d", failures);
        $finish;
    end

endmodule
