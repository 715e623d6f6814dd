// Counts fPTAT cycles over a gate of 4096 fREF cycles into a 12-bit temperature code.
module hoiru_counter #(
    parameter int SETTLE_CYCLES = 64,
    parameter int GATE_CYCLES   = 4096,
    parameter int HOLD_CYCLES   = 16,
    parameter int CLEAR_CYCLES  = 2,
    parameter int ARM_CYCLES    = 2,
    parameter int QUIET_LIMIT   = 32,   // fREF cycles without an fPTAT edge that spoil a gate
    parameter logic [11:0] VALID_MIN = 12'd1000,
    parameter logic [11:0] VALID_MAX = 12'd4094
) (
    input  logic        clk_ref,
    input  logic        clk_ptat,
    input  logic        rst_n,
    input  logic        pd,
    output logic [11:0] code,
    output logic        valid,
    output logic [1:0]  seq
);

    typedef enum logic [2:0] {SETTLE, ARM, GATE, HOLD, CLEAR} phase_t;

    // RESET SYNCHRONISERS
    // Both assert at once and release on clk_ref. run_n also covers pd, so valid drops
    // without a clock edge and the settling wait starts over.
    logic       wake_n;
    logic [1:0] reset_sync;
    logic [1:0] run_sync;
    logic       reset_n;
    logic       run_n;

    assign wake_n = rst_n & ~pd;

    always_ff @(posedge clk_ref or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    always_ff @(posedge clk_ref or negedge wake_n)
        if (!wake_n) run_sync <= 2'b00;
        else         run_sync <= {run_sync[0], 1'b1};

    assign reset_n = reset_sync[1];
    assign run_n   = run_sync[1];

    // SEQUENCER
    phase_t      phase;
    logic [11:0] timer;
    logic        gate;          // to the clk_ptat domain
    logic        count_clear;   // asynchronous clear of the clk_ptat domain
    logic        deliver;

    always_ff @(posedge clk_ref or negedge run_n)
        if (!run_n) begin
            phase       <= SETTLE;
            timer       <= 12'(SETTLE_CYCLES - 1);
            gate        <= 1'b0;
            count_clear <= 1'b1;
        end else if (timer != 12'd0) begin
            timer <= timer - 12'd1;
        end else begin
            case (phase)
                SETTLE, CLEAR: begin
                    phase       <= ARM;
                    timer       <= 12'(ARM_CYCLES - 1);
                    count_clear <= 1'b0;
                end
                ARM: begin
                    phase <= GATE;
                    timer <= 12'(GATE_CYCLES - 1);
                    gate  <= 1'b1;
                end
                GATE: begin
                    phase <= HOLD;
                    timer <= 12'(HOLD_CYCLES - 1);
                    gate  <= 1'b0;
                end
                default: begin
                    phase       <= CLEAR;
                    timer       <= 12'(CLEAR_CYCLES - 1);
                    count_clear <= 1'b1;
                end
            endcase
        end

    assign deliver = (phase == HOLD) && (timer == 12'd0);

    // FPTAT COUNT
    // count_clear is released while gate is low, so every flop here has its D equal to its Q
    // when the clear lets go and a release close to a clk_ptat edge is harmless.
    logic [1:0]  gate_sync;
    logic [11:0] count;

    always_ff @(posedge clk_ptat or posedge count_clear)
        if (count_clear) gate_sync <= 2'b00;
        else             gate_sync <= {gate_sync[0], gate};

    always_ff @(posedge clk_ptat or posedge count_clear)
        if (count_clear)                      count <= 12'd0;
        else if (gate_sync[1] && count != '1) count <= count + 12'd1;

    // FPTAT ACTIVITY
    // The count's LSB comes back to clk_ref through two flops. A gap of QUIET_LIMIT cycles in
    // the gate marks the gate as spoilt, because a loop that stops late in a gate (or restarts
    // late after fref returns) can still leave a count inside the valid range.
    logic [1:0] activity_sync;
    logic       activity_last;
    logic [5:0] quiet;
    logic       spoilt;

    always_ff @(posedge clk_ref or negedge run_n)
        if (!run_n) begin
            activity_sync <= 2'b00;
            activity_last <= 1'b0;
        end else begin
            activity_sync <= {activity_sync[0], count[0]};
            activity_last <= activity_sync[1];
        end

    always_ff @(posedge clk_ref or negedge run_n)
        if (!run_n) begin
            quiet  <= '0;
            spoilt <= 1'b0;
        end else if (phase != GATE) begin
            quiet <= '0;
            if (phase == ARM) spoilt <= 1'b0;
        end else if (activity_sync[1] != activity_last) begin
            quiet <= '0;
        end else if (quiet == 6'(QUIET_LIMIT)) begin
            spoilt <= 1'b1;
        end else begin
            quiet <= quiet + 6'd1;
        end

    // OUTPUTS
    // count is static by the end of HOLD, so it is read as a bus on clk_ref.
    always_ff @(posedge clk_ref or negedge reset_n)
        if (!reset_n) begin
            code <= 12'd0;
            seq  <= 2'd0;
        end else if (deliver) begin
            code <= count;
            seq  <= seq + 2'd1;
        end

    always_ff @(posedge clk_ref or negedge run_n)
        if (!run_n)       valid <= 1'b0;
        else if (deliver) valid <= (count >= VALID_MIN) && (count <= VALID_MAX) && !spoilt;

endmodule
