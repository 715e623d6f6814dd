`timescale 1ns/1ps

module logic_tb;

    localparam int  SETTLE_CYCLES = 64;
    localparam int  GATE_CYCLES   = 4096;
    localparam int  HOLD_CYCLES   = 16;
    localparam int  WINDOW        = GATE_CYCLES + HOLD_CYCLES;
    localparam real CODE_WAIT_US  = 4500.0;
    localparam real RUN_LIMIT_US  = 250000.0;

    // PINS AND CLOCKS
    real  fref_hz = 1.0e6;
    logic fref_run = 1'b1;
    logic fref = 1'b0;
    logic rst_n = 1'b0;
    logic pd = 1'b1;
    logic fptat;

    logic ptat_hold = 1'b0;          // force point, clk_ptat held low
    logic ptat_from_bench = 1'b0;    // bench clock in place of the model
    real  bench_hz = 0.0;
    logic bench_ptat = 1'b0;
    wire  clk_ptat = ptat_hold ? 1'b0 : (ptat_from_bench ? bench_ptat : fptat);

    logic [11:0] code;
    logic        valid;
    logic [1:0]  seq;

    // The model steps 20 ns here, not its 5 ns: the loop moves over microseconds and each fptat
    // edge is placed inside its step, and the run took 52 s of CPU against 199 s. Its supply and
    // reference are the typical corner's.
    hoiru_model #(.STEP(20.0e-9)) model (
        .vdd(1.2), .vss(0.0), .pd(pd), .fref(fref), .vref(0.6), .fptat(fptat)
    );

    hoiru_counter dut (
        .clk_ref(fref), .clk_ptat(clk_ptat), .rst_n(rst_n), .pd(pd),
        .code(code), .valid(valid), .seq(seq)
    );

    always begin
        #(0.5e9 / fref_hz);
        fref = fref_run ? ~fref : 1'b0;
    end

    // The bench clock restarts 250 ns after the call, so a call on a fref rising edge gives
    // edges that never meet fref edges.
    always begin : bench_clock
        bench_ptat = 1'b0;
        wait (bench_hz > 0.0);
        #250;
        forever begin
            bench_ptat = 1'b1;
            #(0.5e9 / bench_hz);
            bench_ptat = 1'b0;
            #(0.5e9 / bench_hz);
        end
    end

    // RESULTS
    int failures = 0;
    int unknown_outputs = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    task automatic check_known(input string label);
        logic [14:0] outputs;
        int bits;
        outputs = {code, valid, seq};
        bits = 0;
        for (int i = 0; i < 15; i++) if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) bits++;
        unknown_outputs += bits;
        if (bits != 0) fail($sformatf("%s: %0d output bits X or Z (code %b valid %b seq %b)", label, bits, code, valid, seq));
    endtask

    // MODEL FREQUENCY OVER THE GATE
    // fptat_hz is sampled on every fref edge. At a new code the last HOLD_CYCLES samples are
    // later than the gate, and the GATE_CYCLES before them are its window.
    real history [WINDOW];
    int  history_next = 0;
    longint fref_edges = 0;

    always @(posedge fref) begin
        history[history_next] = model.fptat_hz;
        history_next = (history_next + 1) % WINDOW;
        fref_edges++;
    end

    function automatic real model_code();
        real sum;
        sum = 0.0;
        for (int back = HOLD_CYCLES; back < WINDOW; back++)
            sum += history[(history_next - 1 - back + WINDOW) % WINDOW];
        return sum / GATE_CYCLES * 4096.0 / fref_hz;
    endfunction

    // MONITORS
    // seq steps by one for every code, and valid rises only with a new code.
    logic [1:0] last_seq = 2'd0;
    realtime    seq_changed_at = 0.0;
    logic       started = 1'b0;
    logic       unknown_seen = 1'b0;

    always @(seq) begin
        seq_changed_at = $realtime;
        #0.001;
        if (rst_n === 1'b1 && started && seq !== last_seq + 2'd1)
            fail($sformatf("seq went from %0d to %0d", last_seq, seq));
        last_seq = seq;
    end

    always @(seq)
        if ($test$plusargs("codes")) begin
            #0.002 $display("code at %0.3f us: %0d valid %b seq %0d", $realtime / 1000.0, code, valid, seq);
        end

    always @(posedge valid) begin
        #0.001;
        if ($realtime - seq_changed_at > 0.01) fail("valid rose without a new code");
    end

    always @(posedge fref)
        if (started && !unknown_seen && (^{code, valid, seq}) === 1'bx) begin
            unknown_seen = 1'b1;
            fail($sformatf("outputs unknown during the run (code %b valid %b seq %b)", code, valid, seq));
        end

    // STEPS
    // A plain wait with a timeout, because join_any in an automatic task stops vvp 12.
    event tick;
    always #10000 -> tick;

    task automatic next_code(input string label, output logic arrived);
        logic [1:0] seq_start;
        realtime    deadline;
        seq_start = seq;
        deadline = $realtime + CODE_WAIT_US * 1000.0;
        while (seq === seq_start && $realtime < deadline) @(seq or tick);
        #1;
        arrived = seq !== seq_start;
        if (!arrived) fail($sformatf("%s: no new code within %0.0f us", label, CODE_WAIT_US));
    endtask

    task automatic skip_code(input string label);
        logic arrived;
        next_code(label, arrived);
    endtask

    task automatic expect_model_code(input string label);
        logic arrived;
        real expected;
        next_code(label, arrived);
        expected = model_code();
        if (arrived && (valid !== 1'b1 || code - expected > 1.0 || expected - code > 1.0))
            fail($sformatf("%s: code %0d valid %b, model %0.2f", label, code, valid, expected));
    endtask

    // Called just after a new code, before the next gate opens.
    task automatic expect_bench_code(input string label, input real target, input logic want_valid);
        logic arrived;
        real expected;
        bench_hz = target * fref_hz / GATE_CYCLES;
        disable bench_clock;
        ptat_from_bench = 1'b1;
        expected = target > 4095.0 ? 4095.0 : target;
        next_code(label, arrived);
        if (arrived && (valid !== want_valid || code - expected > 1.0 || expected - code > 1.0))
            fail($sformatf("%s: code %0d valid %b, expected %0.2f valid %b", label, code, valid, expected, want_valid));
    endtask

    // After a release of rst_n or pd, the first code comes after the settling wait, the gate
    // and the hold, and agrees with the model.
    task automatic expect_wake(input string label, input longint released_at, input logic [1:0] want_seq);
        longint cycles;
        logic arrived;
        real expected;
        next_code(label, arrived);
        cycles = fref_edges - released_at;
        expected = model_code();
        if (arrived) begin
            if (cycles < SETTLE_CYCLES + GATE_CYCLES + HOLD_CYCLES || cycles > SETTLE_CYCLES + GATE_CYCLES + HOLD_CYCLES + 12)
                fail($sformatf("%s: first code %0d fREF cycles after the release", label, cycles));
            if (seq !== want_seq) fail($sformatf("%s: seq %0d, expected %0d", label, seq, want_seq));
            if (valid !== 1'b1 || code - expected > 1.0 || expected - code > 1.0)
                fail($sformatf("%s: code %0d valid %b, model %0.2f", label, code, valid, expected));
        end
    endtask

    task automatic set_fref(input real hz);
        fref_hz = hz;
        if (ptat_from_bench) begin
            bench_hz = 0.0;
            disable bench_clock;
        end
    endtask

    // SEQUENCE
    initial begin
        longint released_at;
        logic arrived;
        logic [1:0] seq_before;
        logic [11:0] code_before;

        // power-up
        #2000 rst_n = 1'b1;
        started = 1'b1;
        #1 check_known("rst_n released");
        #8000 pd = 1'b0;
        released_at = fref_edges;
        #1 check_known("pd released");
        expect_wake("wake-up", released_at, 2'd1);

        // temperatures
        for (int i = 0; i < 4; i++) begin
            real temp;
            temp = i == 0 ? 0.0 : i == 1 ? 27.0 : i == 2 ? 55.0 : 85.0;
            model.temp_c = temp;
            skip_code($sformatf("%0.0f C settling", temp));
            expect_model_code($sformatf("%0.0f C", temp));
        end
        model.temp_c = 27.0;
        skip_code("27 C settling");
        expect_model_code("27 C again");

        // pd pulse in a gate
        #1000000 pd = 1'b1;
        seq_before = seq;
        #1 if (valid !== 1'b0) fail("pd pulse: valid not cleared at once");
        #20000 pd = 1'b0;
        released_at = fref_edges;
        #1 check_known("pd pulse released");
        expect_wake("pd pulse", released_at, seq_before + 2'd1);

        // short pd pulse off the fref grid
        #1733333 pd = 1'b1;
        seq_before = seq;
        #1 if (valid !== 1'b0) fail("short pd pulse: valid not cleared at once");
        #199 pd = 1'b0;
        released_at = fref_edges;
        #1 check_known("short pd pulse released");
        expect_wake("short pd pulse", released_at, seq_before + 2'd1);

        // clk_ptat held low after a valid code
        ptat_hold = 1'b1;
        next_code("clk_ptat held", arrived);
        if (arrived && (code !== 12'd0 || valid !== 1'b0))
            fail($sformatf("clk_ptat held: code %0d valid %b, expected 0 not valid", code, valid));
        ptat_hold = 1'b0;
        expect_model_code("clk_ptat released");

        // fref stopped after a valid code
        code_before = code;
        seq_before = seq;
        fref_run = 1'b0;
        #100000;
        if (seq !== seq_before) fail("fref stopped: seq moved");
        ptat_hold = 1'b1;
        fref_run = 1'b1;
        next_code("fref back, clk_ptat held", arrived);
        if (arrived && valid !== 1'b0)
            fail($sformatf("fref back, clk_ptat held: code %0d (%0d before the stop) is valid", code, code_before));
        ptat_hold = 1'b0;
        expect_model_code("fref back, clk_ptat released");

        // rst_n in a gate
        #2000000 rst_n = 1'b0;
        #1 if (code !== 12'd0 || seq !== 2'd0 || valid !== 1'b0)
            fail($sformatf("rst_n in a gate: code %0d valid %b seq %0d", code, valid, seq));
        #2000 rst_n = 1'b1;
        released_at = fref_edges;
        #1 check_known("rst_n pulse released");
        expect_wake("rst_n in a gate", released_at, 2'd1);

        // exact gate with a locked clk_ptat at half fREF
        @(posedge fref);
        expect_bench_code("clk_ptat at fREF/2", 2048.0, 1'b1);
        if (code !== 12'd2048) fail($sformatf("clk_ptat at fREF/2: code %0d, the gate is not 4096 fREF cycles", code));

        // clk_ptat stopping for 40 us in a gate
        #2000000 ptat_hold = 1'b1;
        #40000 ptat_hold = 1'b0;
        next_code("clk_ptat gap in a gate", arrived);
        if (arrived && valid !== 1'b0)
            fail($sformatf("clk_ptat gap in a gate: code %0d is valid", code));

        // ends of the clock ranges
        for (int i = 0; i < 2; i++) begin
            real hz;
            hz = i == 0 ? 0.99e6 : 1.01e6;
            set_fref(hz);
            expect_bench_code($sformatf("fREF %0.2f MHz, code 1000.5", hz / 1e6), 1000.5, 1'b1);
            expect_bench_code($sformatf("fREF %0.2f MHz, code 998.5", hz / 1e6), 998.5, 1'b0);
            expect_bench_code($sformatf("fREF %0.2f MHz, code 4093.5", hz / 1e6), 4093.5, 1'b1);
            expect_bench_code($sformatf("fREF %0.2f MHz, code 4095.5", hz / 1e6), 4095.5, 1'b0);
            expect_bench_code($sformatf("fREF %0.2f MHz, code 4400", hz / 1e6), 4400.0, 1'b0);
        end

        // back to the model
        set_fref(1.0e6);
        ptat_from_bench = 1'b0;
        skip_code("model again, settling");
        expect_model_code("model again");

        finish();
    end

    initial begin
        #(RUN_LIMIT_US * 1000.0);
        fail($sformatf("run not finished after %0.0f us", RUN_LIMIT_US));
        finish();
    end

    task automatic finish();
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
