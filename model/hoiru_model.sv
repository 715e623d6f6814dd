// Real-number model of the hoiru analog macro, stepped on a fixed time step.
`timescale 1ns / 1ps

module hoiru_model #(
    // The defaults are what hoiru/model_params.py gave at tt_1p20V_27C on the drawn core in a run
    // of 2026-12-24. The model bench passes the values of its own corner.

    // PTAT GENERATOR
    parameter real CS2_UNITS = 22.0,                // drawn
    parameter real CS2_UNIT = 82.6145e-15,          // F at 27 C, model_core and model_settle over V(R)
    parameter real CS2_SLOPE = -1.86469e-6,         // 1/K, as CS2_UNIT
    parameter real CS2_CURVE = 542.109e-9,          // 1/K^2, as CS2_UNIT
    parameter real PAIR_N = 1.10263,                // model_blocks, V(R) fit (see n_eff)
    parameter real PAIR_OFFSET = 473.6297e-6,       // V, model_blocks
    parameter real PAIR_CURVE = 63.56723e-9,        // V/K^2, model_blocks
    parameter real MIRROR_INT = 1.000177,           // model_blocks, copy into y over the core current
    parameter real CORE_DELAY = 2.420633e-6,        // s, model_core, release to the rise
    parameter real CORE_TAU = 2.948722e-6,          // s, model_core
    parameter real CORE_DECAY_TAU = 3.161379e-6,    // s, model_core, with fref absent
    parameter real CORE_RESTART_DELAY = 30.2933e-6, // s, model_core, fref back after 100 us to the rise
    parameter real CORE_RESTART_TAU = 2.542077e-6,  // s, model_core

    // LOOP
    parameter real VDD = 1.2,                       // V, corner
    parameter real VREF = 0.6,                      // V, corner
    parameter real CS1_UNITS = 5.0,                 // drawn
    parameter real CS1_UNIT = 75.7967e-15,          // F, model_blocks
    parameter real RESIDUE = 4.440581e-3,           // V at 27 C, model_blocks
    parameter real RESIDUE_SLOPE = 12.32338e-6,     // V/K, model_blocks
    parameter real RESIDUE_CURVE = -2.920572e-9,    // V/K^2, model_blocks
    parameter real CINT = 2.480515e-12,             // F, model_blocks, as the loop sees it

    // RING
    parameter real RING_CURRENT = 108.6717e-9,      // A, model_ring, core current on the staircase
    parameter real RING_F0 = 508.2377e3,            // Hz at vctl = vref, model_ring
    parameter real RING_GAIN = -1.938451e6,         // Hz/V at vref, model_ring
    parameter real RING_FMIN = 312.8367e3,          // Hz, model_ring
    parameter real RING_FMAX = 704.9771e3,          // Hz, model_ring

    parameter real STEP = 5.0e-9                    // s
) (
    input  logic pd,
    input  logic fref,
    output logic fptat
);
    real temp_c = 27.0;                 // die temperature in C, set by the bench
    real fptat_hz = 0.0;                // present fptat frequency, 0 when stopped

    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
    localparam real ZERO_CELSIUS = 273.15;
    localparam real NS = 1.0e-9;

    // A core under this share of its current counts as stopped, so the ring holds its phase.
    localparam real CORE_OFF_LEVEL = 0.01;

    real fref_hz = 0.0;
    realtime last_fref = 0.0;
    logic fref_seen = 1'b0;

    real core_level = 0.0;              // core current over its settled value
    real start_timer = 0.0;             // s since the start was armed
    logic restart = 1'b0;               // started again after fref was absent
    logic starting = 1'b1;
    real vctl;
    real phase = 0.0;                   // ring phase in cycles, fptat high from 0.5

    real iptat;
    real iout;

    // EQUATIONS
    function automatic real thermal_voltage(input real celsius);
        return BOLTZMANN_OVER_Q * (celsius + ZERO_CELSIUS);
    endfunction

    // V(R) = PAIR_N VT ln 8 + PAIR_OFFSET + PAIR_CURVE (T - 27 C)^2
    function automatic real n_eff(input real celsius);
        return PAIR_N + (PAIR_OFFSET + PAIR_CURVE * (celsius - 27.0) ** 2)
            / (thermal_voltage(celsius) * $ln(8.0));
    endfunction

    // Cs2 as the core's copy into y sees it, leakage and settling included
    function automatic real cs2(input real celsius);
        return CS2_UNITS * CS2_UNIT
            * (1.0 + CS2_SLOPE * (celsius - 27.0) + CS2_CURVE * (celsius - 27.0) ** 2);
    endfunction

    function automatic real residue(input real celsius);
        return RESIDUE + RESIDUE_SLOPE * (celsius - 27.0) + RESIDUE_CURVE * (celsius - 27.0) ** 2;
    endfunction

    function automatic real ring_frequency(input real control, input real current);
        real frequency;
        frequency = RING_F0 + RING_GAIN * (control - VREF);
        if (frequency < RING_FMIN) frequency = RING_FMIN;
        if (frequency > RING_FMAX) frequency = RING_FMAX;
        return frequency * current / RING_CURRENT;
    endfunction

    // FREF PERIOD
    always @(posedge fref or posedge pd) begin
        if (pd) begin
            fref_seen <= 1'b0;
            fref_hz <= 0.0;
        end else begin
            // An edge after a gap keeps the old frequency, because the gap is not a period.
            if (fref_seen && (fref_hz == 0.0 || ($realtime - last_fref) * NS <= 2.0 / fref_hz))
                fref_hz <= 1.0 / (($realtime - last_fref) * NS);
            fref_seen <= 1'b1;
            last_fref <= $realtime;
        end
    end

    function automatic logic fref_present();
        return fref_hz > 0.0 && ($realtime - last_fref) * NS <= 2.0 / fref_hz;
    endfunction

    // STATE STEP
    initial begin
        real dt;
        real last_phase;
        real crossing;
        dt = STEP;
        vctl = VREF;
        fptat = 1'b0;
        forever begin
            if (pd) begin
                core_level = 0.0;
                start_timer = 0.0;
                restart = 1'b0;
                starting = 1'b1;
                vctl = VREF;
                phase = 0.0;
                fptat = 1'b0;
                fptat_hz = 0.0;
                iptat = 0.0;
                iout = 0.0;
                #(STEP / NS);
            end else begin
                // core
                if (fref_present()) begin
                    if (starting) begin
                        start_timer += dt;
                        if (start_timer >= (restart ? CORE_RESTART_DELAY : CORE_DELAY)) starting = 1'b0;
                    end else begin
                        core_level += (1.0 - core_level)
                            * (1.0 - $exp(-dt / (restart ? CORE_RESTART_TAU : CORE_TAU)));
                    end
                end else if (fref_hz > 0.0) begin
                    core_level *= $exp(-dt / CORE_DECAY_TAU);
                    starting = 1'b1;
                    restart = 1'b1;
                    start_timer = 0.0;
                end
                iptat = core_level * fref_hz * cs2(temp_c) * n_eff(temp_c) * thermal_voltage(temp_c)
                    * $ln(8.0);

                // ring
                if (core_level < CORE_OFF_LEVEL) fptat_hz = 0.0;
                else fptat_hz = ring_frequency(vctl, iptat);

                // integrator
                iout = fptat_hz * CS1_UNITS * CS1_UNIT * (VREF + residue(temp_c));
                vctl -= (MIRROR_INT * iptat - iout) * dt / CINT;
                if (vctl < 0.0) vctl = 0.0;
                if (vctl > VDD) vctl = VDD;

                // fptat edges, placed inside the step where the phase crosses them
                last_phase = phase;
                phase += fptat_hz * dt;
                if (last_phase < 0.5 && phase >= 0.5) begin
                    crossing = (0.5 - last_phase) / (phase - last_phase);
                    #(crossing * STEP / NS);
                    if (!pd) fptat = 1'b1;
                    #((1.0 - crossing) * STEP / NS);
                end else if (phase >= 1.0) begin
                    crossing = (1.0 - last_phase) / (phase - last_phase);
                    phase -= 1.0;
                    #(crossing * STEP / NS);
                    fptat = 1'b0;
                    #((1.0 - crossing) * STEP / NS);
                end else begin
                    #(STEP / NS);
                end
            end
        end
    end
endmodule
