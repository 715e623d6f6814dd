// Testbench that prints the hoiru model's code at 0, 27, 55 and 85 C.
`timescale 1ns / 1ps

module model_tb #(
    parameter real CS2_UNITS = 22.0,
    parameter real CS2_UNIT = 82.6145e-15,
    parameter real CS2_SLOPE = -1.86469e-6,
    parameter real CS2_CURVE = 542.109e-9,
    parameter real PAIR_N = 1.10263,
    parameter real PAIR_OFFSET = 473.6297e-6,
    parameter real PAIR_CURVE = 63.56723e-9,
    parameter real MIRROR_INT = 1.000177,
    parameter real CORE_DELAY = 2.420633e-6,
    parameter real CORE_TAU = 2.948722e-6,
    parameter real CORE_DECAY_TAU = 3.161379e-6,
    parameter real CORE_RESTART_DELAY = 30.2933e-6,
    parameter real CORE_RESTART_TAU = 2.542077e-6,
    parameter real VDD = 1.2,
    parameter real VREF = 0.6,
    parameter real CS1_UNITS = 5.0,
    parameter real CS1_UNIT = 75.7967e-15,
    parameter real RESIDUE = 4.440581e-3,
    parameter real RESIDUE_SLOPE = 12.32338e-6,
    parameter real RESIDUE_CURVE = -2.920572e-9,
    parameter real CINT = 2.480515e-12,
    parameter real RING_CURRENT = 108.6717e-9,
    parameter real RING_F0 = 508.2377e3,
    parameter real RING_GAIN = -1.938451e6,
    parameter real RING_FMIN = 312.8367e3,
    parameter real RING_FMAX = 704.9771e3,
    parameter real STEP = 5.0e-9
);
    localparam real FREF_PERIOD = 1000.0;   // ns
    localparam int WINDOW_CYCLES = 64;
    localparam real RELEASE = 1000.0;       // ns
    localparam real FIRST_SETTLE = 100.0e3; // ns from release, wake-up is about 30 us
    localparam real SETTLE = 60.0e3;        // ns after each temperature step
    localparam real LOCK_RANGE = 0.1;       // V of vctl either side of vref

    logic pd = 1'b1;
    logic fref = 1'b0;
    logic fptat;

    hoiru_model #(
        .CS2_UNITS(CS2_UNITS), .CS2_UNIT(CS2_UNIT), .CS2_SLOPE(CS2_SLOPE), .CS2_CURVE(CS2_CURVE),
        .PAIR_N(PAIR_N), .PAIR_OFFSET(PAIR_OFFSET), .PAIR_CURVE(PAIR_CURVE),
        .MIRROR_INT(MIRROR_INT), .CORE_DELAY(CORE_DELAY),
        .CORE_TAU(CORE_TAU), .CORE_DECAY_TAU(CORE_DECAY_TAU),
        .CORE_RESTART_DELAY(CORE_RESTART_DELAY), .CORE_RESTART_TAU(CORE_RESTART_TAU), .VDD(VDD),
        .VREF(VREF), .CS1_UNITS(CS1_UNITS), .CS1_UNIT(CS1_UNIT), .RESIDUE(RESIDUE),
        .RESIDUE_SLOPE(RESIDUE_SLOPE), .RESIDUE_CURVE(RESIDUE_CURVE), .CINT(CINT),
        .RING_CURRENT(RING_CURRENT), .RING_F0(RING_F0), .RING_GAIN(RING_GAIN),
        .RING_FMIN(RING_FMIN), .RING_FMAX(RING_FMAX), .STEP(STEP)
    ) dut (
        .pd(pd),
        .fref(fref),
        .fptat(fptat)
    );

    always #(FREF_PERIOD / 2.0) fref = ~fref;

    realtime edges[$];
    always @(posedge fptat) edges.push_back($realtime);

    // FPTAT CYCLES OVER A WINDOW
    // The cycle count is interpolated between the edges on either side of each window end.
    function automatic real cycles_at(input realtime at);
        int index;
        index = 0;
        while (index + 1 < edges.size() && edges[index + 1] <= at) index++;
        return index + (at - edges[index]) / (edges[index + 1] - edges[index]);
    endfunction

    task automatic window_cycles(input realtime start, input realtime stop, output real cycles);
        while (edges.size() == 0 || edges[edges.size() - 1] <= stop) @(posedge fptat);
        if (edges[0] >= start) begin
            $display("no figure: no fptat edge before the window at %0.3f us", start / 1.0e3);
            $fatal(1);
        end
        cycles = cycles_at(stop) - cycles_at(start);
    endtask

    task automatic measure(input real temp_c, input real settle);
        realtime start;
        real first, second, code;
        dut.temp_c = temp_c;
        #(settle);
        @(posedge fref);
        start = $realtime;
        #(WINDOW_CYCLES * FREF_PERIOD);
        window_cycles(start, start + WINDOW_CYCLES / 2 * FREF_PERIOD, first);
        window_cycles(start + WINDOW_CYCLES / 2 * FREF_PERIOD, start + WINDOW_CYCLES * FREF_PERIOD, second);

        // LOCK
        // The two halves agree once the loop has settled, and a railed vctl holds a ring at the
        // end of its range, which is no lock.
        if (second <= 0.0 || first / second - 1.0 > 1.0e-3 || second / first - 1.0 > 1.0e-3) begin
            $display("no figure: the window halves at %0.0f C hold %0.4f and %0.4f fptat cycles",
                     temp_c, first, second);
            $fatal(1);
        end
        if (dut.vctl - VREF > LOCK_RANGE || VREF - dut.vctl > LOCK_RANGE) begin
            $display("no figure: vctl is %0.4f V at %0.0f C, not within %0.2f V of vref",
                     dut.vctl, temp_c, LOCK_RANGE);
            $fatal(1);
        end
        code = 4096.0 * (first + second) / WINDOW_CYCLES;
        $display("code_%0.0fc = %0.3f", temp_c, code);
    endtask

    // A ring that stops leaves a window open for ever, so the run has a time limit.
    initial begin
        #(RELEASE + FIRST_SETTLE + 4 * (SETTLE + 2 * WINDOW_CYCLES * FREF_PERIOD));
        $display("no figure: the run did not end, fptat stopped");
        $fatal(1);
    end

    initial begin
        #(RELEASE);
        pd = 1'b0;
        measure(0.0, FIRST_SETTLE);
        measure(27.0, SETTLE);
        measure(55.0, SETTLE);
        measure(85.0, SETTLE);
        $finish;
    end
endmodule
