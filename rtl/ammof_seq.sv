// Wake-up sequencer of the Ammof filter, on the logic supply.
module ammof_seq (
    input  logic       clk,       // 1 MHz
    input  logic       pd,        // power-down, asynchronous, active high
    input  logic [1:0] f0,        // 00 50 kHz, 01 100 kHz, 1x 200 kHz
    input  logic [1:0] q,         // 00 0.707, 01 1, 1x 3
    input  logic       supply_ok, // supply reset, asynchronous, active low
    output logic       bias_en,
    output logic       rst_int,
    output logic       out_en,
    output logic       ready,
    output logic       cap_b1,    // second C1/C2 unit
    output logic       cap_b2,    // third and fourth units
    output logic       ia_hi,     // IA 0.424 uA
    output logic       n_third    // output mirrors 1/3
);

    localparam int BIAS_CLOCKS = 8;
    localparam int EARLY_FROM  = 3;   // BIAS count from which the integrators may run
    localparam int SUPPLY_SYNC = 3;
    localparam int COUNT_BITS  = 7;

    // SETTLE LENGTH TABLE
    // Clocks of SETTLE for each f0 and Q code, from one wake run per code and corner: the clocks until the
    // band-pass envelope on node 1 is within 5 % at READY at the slowest corner, plus 10 % and at least two.
    // Slow is the slowest corner except at the 100 kHz Q = 1 and Q = 3 codes, where f0 lies closer to the pilot
    // at tt and fast and the envelope builds up longer. The wake benches print settle_slack_us, so a retune shows there first.
    // The Q = 3 entries and the 50 kHz, Q = 1 entry are set instead by the READY margin of the wake_offset
    // bench (1 uA, a 3-sigma offset at X), whose step outlasts the 10 uA wake. At 100 kHz node 1's envelope is
    // within 5 % up to 70.5 us after PD falls (slow), 3 us after READY.
    localparam int SETTLE_50K_Q0707  = 28;
    localparam int SETTLE_50K_Q1     = 38;
    localparam int SETTLE_50K_Q3     = 112;
    localparam int SETTLE_100K_Q0707 = 14;
    localparam int SETTLE_100K_Q1    = 17;
    localparam int SETTLE_100K_Q3    = 56;
    localparam int SETTLE_200K_Q0707 = 9;
    localparam int SETTLE_200K_Q1    = 11;
    localparam int SETTLE_200K_Q3    = 28;

    typedef enum logic [1:0] {
        OFF,
        BIAS,
        SETTLE,
        RUN
    } state_t;

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic [1:0]            f0_code, q_code;   // held from SETTLE on

    // SUPPLY RESET
    // A low supply_ok clears the synchroniser at once, and its last stage holds every other register in
    // reset until the third clock after supply_ok rises. The raw pin reaches no other register, which
    // keeps the release of the sequencer a timed path from supply_sync.
    logic [SUPPLY_SYNC-1:0] supply_sync;
    logic                   reset;

    always_ff @(posedge clk or negedge supply_ok) begin
        if (!supply_ok) supply_sync <= '0;
        else            supply_sync <= {supply_sync[SUPPLY_SYNC-2:0], 1'b1};
    end

    assign reset = pd | ~supply_sync[SUPPLY_SYNC-1];

    // SYNCHRONISERS
    logic [1:0] pd_sync;
    logic [1:0] f0_meta, f0_sync, f0_last;
    logic [1:0] q_meta, q_sync, q_last;

    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            pd_sync <= 2'b11;
            f0_meta <= 2'b00;
            f0_sync <= 2'b00;
            f0_last <= 2'b00;
            q_meta  <= 2'b00;
            q_sync  <= 2'b00;
            q_last  <= 2'b00;
        end else begin
            pd_sync <= {pd_sync[0], 1'b0};
            f0_meta <= f0;
            f0_sync <= f0_meta;
            f0_last <= f0_sync;
            q_meta  <= q;
            q_sync  <= q_meta;
            q_last  <= q_sync;
        end
    end

    // SETTLE LENGTH OF THE HELD CODES
    function automatic logic [COUNT_BITS-1:0] settle_last(input logic [1:0] f0_sel, input logic [1:0] q_sel);
        int clocks;
        casez ({f0_sel, q_sel})
            4'b00_00: clocks = SETTLE_50K_Q0707;
            4'b00_01: clocks = SETTLE_50K_Q1;
            4'b00_1?: clocks = SETTLE_50K_Q3;
            4'b01_00: clocks = SETTLE_100K_Q0707;
            4'b01_01: clocks = SETTLE_100K_Q1;
            4'b01_1?: clocks = SETTLE_100K_Q3;
            4'b1?_00: clocks = SETTLE_200K_Q0707;
            4'b1?_01: clocks = SETTLE_200K_Q1;
            default:  clocks = SETTLE_200K_Q3;
        endcase
        return COUNT_BITS'(clocks - 1);
    endfunction

    // PHASE COUNTER
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            state <= OFF;
            count <= '0;
        end else begin
            case (state)
                OFF: begin
                    if (!pd_sync[1]) begin
                        state <= BIAS;
                        count <= '0;
                    end
                end
                BIAS: begin
                    if (count == COUNT_BITS'(BIAS_CLOCKS - 1)) begin
                        state <= SETTLE;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                SETTLE: begin
                    if (count == settle_last(f0_code, q_code)) begin
                        state <= RUN;
                        count <= '0;
                    end else begin
                        count <= count + 1'b1;
                    end
                end
                default: state <= RUN;
            endcase
        end
    end

    // CODE REGISTERS
    // Codes follow two equal synchronised samples only while the integrators are held in reset, and are
    // frozen from SETTLE on, so the gain never steps while READY is high. A new code needs a power-down
    // cycle or a supply reset.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            f0_code <= 2'b00;
            q_code  <= 2'b00;
        end else if (state == BIAS) begin
            if (f0_sync == f0_last) f0_code <= f0_sync;
            if (q_sync == q_last)   q_code  <= q_sync;
        end
    end

    // EARLY RELEASE
    // The integrators leave reset during BIAS, once VCM is up, so that the held codes start settling before
    // SETTLE. A code that changes after that puts them back in reset until SETTLE, so every code settles
    // from reset for at least its N_S clocks.
    logic code_moving, code_moved;

    assign code_moving = (state == BIAS) && (count >= COUNT_BITS'(EARLY_FROM))
                         && ((f0_sync == f0_last && f0_sync != f0_code) || (q_sync == q_last && q_sync != q_code));

    always_ff @(posedge clk or posedge reset) begin
        if (reset)            code_moved <= 1'b0;
        else if (code_moving) code_moved <= 1'b1;
    end

    // OUTPUTS
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            bias_en <= 1'b0;
            rst_int <= 1'b1;
            out_en  <= 1'b0;
            ready   <= 1'b0;
        end else begin
            bias_en <= (state != OFF) || !pd_sync[1];
            rst_int <= (state == OFF)
                       || (state == BIAS && (count < COUNT_BITS'(EARLY_FROM) || code_moving || code_moved));
            out_en  <= (state == RUN);
            ready   <= (state == RUN);
        end
    end

    assign cap_b1  = ~f0_code[1];
    assign cap_b2  = ~f0_code[1] & ~f0_code[0];
    assign ia_hi   = q_code[1] | q_code[0];
    assign n_third = q_code[1];

endmodule
