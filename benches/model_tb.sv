// Testbench of the hoiru model. One run does one of:
//   +codes     the code at 0, 27, 55 and 85 C at VDD, each over 64 fREF cycles once locked, and
//              with +supplies the code at 27 C at SUPPLY_LOW and SUPPLY_HIGH as well
//   +wakeup    release at 1 us at 27 C; prints every fptat rise until the wake-up window's end
//   +dropout   fref runs 48 cycles from 0.3 us, stops for 100 us and runs again, as in
//              benches/loop_fref_dropout.sp; prints every fref and fptat rise to 244 us
// The model's parameters are this bench's, passed through.
`timescale 1ns / 1ps
`include "hoiru_model_defaults.svh"

module model_tb #(
    parameter real FREF = 1.0e6,            // Hz
    parameter real VDD = 1.2,               // V
    parameter real VREF = 0.6,              // V
    parameter real SUPPLY_LOW = 1.08,       // V
    parameter real SUPPLY_HIGH = 1.32,      // V

    parameter real VDD_FIT = `HOIRU_VDD_FIT,
    parameter real PAIR_N = `HOIRU_PAIR_N,
    parameter real PAIR_OFFSET = `HOIRU_PAIR_OFFSET,
    parameter real PAIR_CURVE = `HOIRU_PAIR_CURVE,
    parameter real PAIR_SUPPLY = `HOIRU_PAIR_SUPPLY,
    parameter real CS2_UNITS = `HOIRU_CS2_UNITS,
    parameter real CS2_UNIT = `HOIRU_CS2_UNIT,
    parameter real CS2_SLOPE = `HOIRU_CS2_SLOPE,
    parameter real CS2_CURVE = `HOIRU_CS2_CURVE,
    parameter real CS2_SUPPLY = `HOIRU_CS2_SUPPLY,
    parameter real MIRROR = `HOIRU_MIRROR,
    parameter real MIRROR_SLOPE = `HOIRU_MIRROR_SLOPE,
    parameter real MIRROR_CURVE = `HOIRU_MIRROR_CURVE,
    parameter real MIRROR_SUPPLY = `HOIRU_MIRROR_SUPPLY,
    parameter real CORE_DELAY = `HOIRU_CORE_DELAY,
    parameter real CORE_TAU = `HOIRU_CORE_TAU,
    parameter real CORE_DECAY_TAU = `HOIRU_CORE_DECAY_TAU,
    parameter real CORE_RESTART_DELAY = `HOIRU_CORE_RESTART_DELAY,
    parameter real CORE_RESTART_TAU = `HOIRU_CORE_RESTART_TAU,
    parameter real CS1_UNITS = `HOIRU_CS1_UNITS,
    parameter real CS1_UNIT = `HOIRU_CS1_UNIT,
    parameter real CS1_SLOPE = `HOIRU_CS1_SLOPE,
    parameter real CS1_CURVE = `HOIRU_CS1_CURVE,
    parameter real CS1_SUPPLY = `HOIRU_CS1_SUPPLY,
    parameter real RESIDUE = `HOIRU_RESIDUE,
    parameter real RESIDUE_SLOPE = `HOIRU_RESIDUE_SLOPE,
    parameter real RESIDUE_CURVE = `HOIRU_RESIDUE_CURVE,
    parameter real RESIDUE_SUPPLY = `HOIRU_RESIDUE_SUPPLY,
    parameter real CINT = `HOIRU_CINT,
    parameter real CINT_SLOPE = `HOIRU_CINT_SLOPE,
    parameter real RING_CURRENT = `HOIRU_RING_CURRENT,
    parameter real RING_F0 = `HOIRU_RING_F0,
    parameter real RING_F0_SLOPE = `HOIRU_RING_F0_SLOPE,
    parameter real RING_GAIN = `HOIRU_RING_GAIN,
    parameter real RING_GAIN_SLOPE = `HOIRU_RING_GAIN_SLOPE,
    parameter real RING_FMIN = `HOIRU_RING_FMIN,
    parameter real RING_FMIN_SLOPE = `HOIRU_RING_FMIN_SLOPE,
    parameter real RING_FMAX = `HOIRU_RING_FMAX,
    parameter real RING_FMAX_SLOPE = `HOIRU_RING_FMAX_SLOPE,
    parameter real STEP = 5.0e-9
);
    localparam real FREF_PERIOD = 1.0e9 / FREF;   // ns
    localparam int WINDOW_CYCLES = 64;
    localparam real RELEASE = 1000.0;             // ns
    localparam real FIRST_SETTLE = 100.0e3;       // ns from release, wake-up is about 30 us
    localparam real SETTLE = 60.0e3;              // ns after each temperature or supply step
    localparam real LOCK_RANGE = 0.1;             // V of vctl either side of vref
    localparam real WAKEUP_RECORD = 110.0e3;      // ns, past the wake-up window of the loop decks
    localparam real DROPOUT_RECORD = 244.0e3;     // ns, as loop_fref_dropout.sp
    localparam real FIRST_FREF = 300.0;           // ns, fref's first rise in the loop decks
    localparam int DROPOUT_CYCLES = 48;
    localparam real DROPOUT_BACK = 148.3e3;       // ns

    real supply = VDD;
    logic pd = 1'b1;
    logic fref = 1'b0;
    logic fref_run = 1'b1;
    logic fptat;

    hoiru_model #(
        .VDD_FIT(VDD_FIT), .PAIR_N(PAIR_N), .PAIR_OFFSET(PAIR_OFFSET), .PAIR_CURVE(PAIR_CURVE),
        .PAIR_SUPPLY(PAIR_SUPPLY), .CS2_UNITS(CS2_UNITS), .CS2_UNIT(CS2_UNIT),
        .CS2_SLOPE(CS2_SLOPE), .CS2_CURVE(CS2_CURVE), .CS2_SUPPLY(CS2_SUPPLY), .MIRROR(MIRROR),
        .MIRROR_SLOPE(MIRROR_SLOPE), .MIRROR_CURVE(MIRROR_CURVE), .MIRROR_SUPPLY(MIRROR_SUPPLY),
        .CORE_DELAY(CORE_DELAY), .CORE_TAU(CORE_TAU), .CORE_DECAY_TAU(CORE_DECAY_TAU),
        .CORE_RESTART_DELAY(CORE_RESTART_DELAY), .CORE_RESTART_TAU(CORE_RESTART_TAU),
        .CS1_UNITS(CS1_UNITS), .CS1_UNIT(CS1_UNIT), .CS1_SLOPE(CS1_SLOPE), .CS1_CURVE(CS1_CURVE),
        .CS1_SUPPLY(CS1_SUPPLY), .RESIDUE(RESIDUE), .RESIDUE_SLOPE(RESIDUE_SLOPE),
        .RESIDUE_CURVE(RESIDUE_CURVE), .RESIDUE_SUPPLY(RESIDUE_SUPPLY), .CINT(CINT),
        .CINT_SLOPE(CINT_SLOPE), .RING_CURRENT(RING_CURRENT), .RING_F0(RING_F0),
        .RING_F0_SLOPE(RING_F0_SLOPE), .RING_GAIN(RING_GAIN), .RING_GAIN_SLOPE(RING_GAIN_SLOPE),
        .RING_FMIN(RING_FMIN), .RING_FMIN_SLOPE(RING_FMIN_SLOPE), .RING_FMAX(RING_FMAX),
        .RING_FMAX_SLOPE(RING_FMAX_SLOPE), .STEP(STEP)
    ) dut (
        .vdd(supply),
        .vss(0.0),
        .pd(pd),
        .fref(fref),
        .vref(VREF),
        .fptat(fptat)
    );

    // FREF
    // Rises at FIRST_FREF + k FREF_PERIOD, as in the loop decks, while fref_run is set.
    initial begin
        #(FIRST_FREF);
        forever begin
            fref = fref_run;
            #(FREF_PERIOD / 2.0);
            fref = 1'b0;
            #(FREF_PERIOD / 2.0);
        end
    end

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

    task automatic measure(input string name, input real settle);
        realtime start;
        real first, second, code;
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
            $display("no figure: the window halves of %s hold %0.4f and %0.4f fptat cycles",
                     name, first, second);
            $fatal(1);
        end
        if (dut.vctl - VREF > LOCK_RANGE || VREF - dut.vctl > LOCK_RANGE) begin
            $display("no figure: vctl is %0.4f V at %s, not within %0.2f V of vref",
                     dut.vctl, name, LOCK_RANGE);
            $fatal(1);
        end
        code = 4096.0 * (first + second) / WINDOW_CYCLES;
        $display("%s = %0.3f", name, code);
    endtask

    task automatic print_edges(input realtime stop_at);
        int printed;
        printed = 0;
        while ($realtime < stop_at) begin
            #(FREF_PERIOD);
            while (printed < edges.size()) begin
                $display("fptat_rise_ns = %0.4f", edges[printed]);
                printed++;
            end
        end
    endtask

    always @(posedge fref) if ($test$plusargs("dropout")) $display("fref_rise_ns = %0.4f", $realtime);

    // A ring that stops leaves a window open for ever, so the run has a time limit.
    initial begin
        #(RELEASE + FIRST_SETTLE + 6 * (SETTLE + 2 * WINDOW_CYCLES * FREF_PERIOD));
        $display("no figure: the run did not end, fptat stopped");
        $fatal(1);
    end

    initial begin
        #(RELEASE);
        pd = 1'b0;
        if ($test$plusargs("codes")) begin
            dut.temp_c = 0.0;
            measure("code_0c", FIRST_SETTLE);
            dut.temp_c = 27.0;
            measure("code_27c", SETTLE);
            dut.temp_c = 55.0;
            measure("code_55c", SETTLE);
            dut.temp_c = 85.0;
            measure("code_85c", SETTLE);
            if ($test$plusargs("supplies")) begin
                dut.temp_c = 27.0;
                supply = SUPPLY_LOW;
                measure($sformatf("code_27c_%0dmv", $rtoi(SUPPLY_LOW * 1000.0 + 0.5)), SETTLE);
                supply = SUPPLY_HIGH;
                measure($sformatf("code_27c_%0dmv", $rtoi(SUPPLY_HIGH * 1000.0 + 0.5)), SETTLE);
            end
        end else if ($test$plusargs("wakeup")) begin
            dut.temp_c = 27.0;
            print_edges(WAKEUP_RECORD);
        end else if ($test$plusargs("dropout")) begin
            dut.temp_c = 27.0;
            // fref_run is read at each rise, so it changes a quarter period before one
            #(FIRST_FREF + (DROPOUT_CYCLES - 0.75) * FREF_PERIOD - $realtime);
            fref_run = 1'b0;
            #(DROPOUT_BACK - 0.25 * FREF_PERIOD - $realtime);
            fref_run = 1'b1;
            print_edges(DROPOUT_RECORD);
        end else begin
            $display("no figure: give +codes, +wakeup or +dropout");
            $fatal(1);
        end
        $finish;
    end
endmodule
