// Real-number model of the hoiru analog macro, stepped on a fixed time step.
//
// Its ports are those of spice/hoiru_analog.spice. vdd, vss and vref are real; the model reads
// vdd - vss as its supply and vref - vss as its reference at every step.
//
//   V(R)  = n VT ln 8 + offset + curve (T - 27 C)^2 + supply term   the pair, model_dc
//   Iptat = fREF Cs2(T, vdd) V(R)                                    Cs2 drawing from R, model_cs2
//   Iout  = fPTAT Cs1(T, vdd) (vref + residue(T, vdd))               ftoi, model_ftoi; residue, model_dc
//   Cint dvctl/dt = Iout - mirror(T, vdd) Iptat                      the integrator, model_cint
//   fPTAT = ring(vctl, T) Iptat / RING_CURRENT                       the ring, model_ring
//
// The defaults are the values that hoiru/model_params.py gave at tt_1p20V_27C; they are generated
// into hoiru_model_defaults.svh (make model-defaults). The model bench passes its own corner's.
`timescale 1ns / 1ps
`include "hoiru_model_defaults.svh"

module hoiru_model #(
    // PTAT GENERATOR
    parameter real VDD_FIT = `HOIRU_VDD_FIT,                // V, the supply of the temperature fits
    parameter real PAIR_N = `HOIRU_PAIR_N,                  // V(R) over VT ln 8, model_dc
    parameter real PAIR_OFFSET = `HOIRU_PAIR_OFFSET,        // V, model_dc
    parameter real PAIR_CURVE = `HOIRU_PAIR_CURVE,          // V/K^2, model_dc
    parameter real PAIR_SUPPLY = `HOIRU_PAIR_SUPPLY,        // V/V, model_dc at three supplies
    parameter real CS2_UNITS = `HOIRU_CS2_UNITS,            // drawn
    parameter real CS2_UNIT = `HOIRU_CS2_UNIT,              // F at 27 C, model_cs2 at the core's V(R)
    parameter real CS2_SLOPE = `HOIRU_CS2_SLOPE,            // 1/K
    parameter real CS2_CURVE = `HOIRU_CS2_CURVE,            // 1/K^2
    parameter real CS2_SUPPLY = `HOIRU_CS2_SUPPLY,          // 1/V
    parameter real MIRROR = `HOIRU_MIRROR,                  // copy into y over Iptat at 27 C, model_dc
    parameter real MIRROR_SLOPE = `HOIRU_MIRROR_SLOPE,      // 1/K
    parameter real MIRROR_CURVE = `HOIRU_MIRROR_CURVE,      // 1/K^2
    parameter real MIRROR_SUPPLY = `HOIRU_MIRROR_SUPPLY,    // 1/V
    parameter real CORE_DELAY = `HOIRU_CORE_DELAY,          // s, model_core, release to the rise
    parameter real CORE_TAU = `HOIRU_CORE_TAU,              // s, model_core
    parameter real CORE_DECAY_TAU = `HOIRU_CORE_DECAY_TAU,  // s, model_core, with fref absent
    parameter real CORE_RESTART_DELAY = `HOIRU_CORE_RESTART_DELAY, // s, model_core, fref back after 100 us
    parameter real CORE_RESTART_TAU = `HOIRU_CORE_RESTART_TAU,     // s, model_core

    // LOOP
    parameter real CS1_UNITS = `HOIRU_CS1_UNITS,            // drawn
    parameter real CS1_UNIT = `HOIRU_CS1_UNIT,              // F at 27 C, model_ftoi
    parameter real CS1_SLOPE = `HOIRU_CS1_SLOPE,            // 1/K
    parameter real CS1_CURVE = `HOIRU_CS1_CURVE,            // 1/K^2
    parameter real CS1_SUPPLY = `HOIRU_CS1_SUPPLY,          // 1/V
    parameter real RESIDUE = `HOIRU_RESIDUE,                // V of y over vref at 27 C, model_dc
    parameter real RESIDUE_SLOPE = `HOIRU_RESIDUE_SLOPE,    // V/K
    parameter real RESIDUE_CURVE = `HOIRU_RESIDUE_CURVE,    // V/K^2
    parameter real RESIDUE_SUPPLY = `HOIRU_RESIDUE_SUPPLY,  // V/V
    parameter real CINT = `HOIRU_CINT,                      // F at 27 C, model_cint
    parameter real CINT_SLOPE = `HOIRU_CINT_SLOPE,          // 1/K

    // RING, at RING_CURRENT and 27 C, each with its slope in 1/K
    parameter real RING_CURRENT = `HOIRU_RING_CURRENT,      // A, the core's current at 27 C
    parameter real RING_F0 = `HOIRU_RING_F0,                // Hz at vctl = vref, model_ring
    parameter real RING_F0_SLOPE = `HOIRU_RING_F0_SLOPE,
    parameter real RING_GAIN = `HOIRU_RING_GAIN,            // Hz/V at vref
    parameter real RING_GAIN_SLOPE = `HOIRU_RING_GAIN_SLOPE,
    parameter real RING_FMIN = `HOIRU_RING_FMIN,            // Hz
    parameter real RING_FMIN_SLOPE = `HOIRU_RING_FMIN_SLOPE,
    parameter real RING_FMAX = `HOIRU_RING_FMAX,            // Hz
    parameter real RING_FMAX_SLOPE = `HOIRU_RING_FMAX_SLOPE,

    parameter real STEP = 5.0e-9                            // s
) (
    input  real  vdd,
    input  real  vss,
    input  logic pd,
    input  logic fref,
    input  real  vref,
    output logic fptat
);
    real temp_c = 27.0;                 // die temperature in C, set by the bench
    real fptat_hz = 0.0;                // present fptat frequency, 0 when stopped

    localparam real BOLTZMANN_OVER_Q = 8.617333e-5;
    localparam real ZERO_CELSIUS = 273.15;
    localparam real NS = 1.0e-9;

    // A core under this share of its current counts as stopped: the ring holds its phase, and when
    // fref returns the core starts again through its start-up, after CORE_RESTART_DELAY.
    localparam real CORE_OFF_LEVEL = 0.01;

    real fref_hz = 0.0;
    realtime last_fref = 0.0;
    logic fref_seen = 1'b0;

    real core_level = 0.0;              // core current over its settled value
    real start_timer = 0.0;             // s since the start was armed
    logic restart = 1'b0;               // started again after the core had stopped
    logic starting = 1'b1;
    real vctl;
    real phase = 0.0;                   // ring phase in cycles, fptat high from 0.5

    real supply;                        // V, vdd - vss
    real reference;                     // V, vref - vss
    real iptat;
    real iout;

    // The equations' temperature and supply terms at the present temperature and supply, worked
    // out again only when one of them moves: the logic bench took twice the time without this.
    real shaped_at_temp = 1.0e9;
    real shaped_at_supply = 0.0;
    real charge_to_iptat;               // fREF times this is Iptat, Cs2 V(R)
    real cs1_now, residue_now, mirror_now, cint_now;
    real ring_f0_now, ring_gain_now, ring_low_now, ring_high_now;

    // EQUATIONS
    function automatic real thermal_voltage(input real celsius);
        return BOLTZMANN_OVER_Q * (celsius + ZERO_CELSIUS);
    endfunction

    // a value at 27 C and VDD_FIT with its temperature and supply terms
    function automatic real shaped(input real at_27, input real slope, input real curve,
                                   input real per_volt, input real celsius);
        return at_27 * (1.0 + slope * (celsius - 27.0) + curve * (celsius - 27.0) ** 2
                        + per_volt * (supply - VDD_FIT));
    endfunction

    function automatic real pair_vr(input real celsius);
        return PAIR_N * thermal_voltage(celsius) * $ln(8.0) + PAIR_OFFSET
            + PAIR_CURVE * (celsius - 27.0) ** 2 + PAIR_SUPPLY * (supply - VDD_FIT);
    endfunction

    function automatic real cs2(input real celsius);
        return CS2_UNITS * shaped(CS2_UNIT, CS2_SLOPE, CS2_CURVE, CS2_SUPPLY, celsius);
    endfunction

    function automatic real mirror(input real celsius);
        return shaped(MIRROR, MIRROR_SLOPE, MIRROR_CURVE, MIRROR_SUPPLY, celsius);
    endfunction

    function automatic real cs1(input real celsius);
        return CS1_UNITS * shaped(CS1_UNIT, CS1_SLOPE, CS1_CURVE, CS1_SUPPLY, celsius);
    endfunction

    function automatic real residue(input real celsius);
        return RESIDUE + RESIDUE_SLOPE * (celsius - 27.0) + RESIDUE_CURVE * (celsius - 27.0) ** 2
            + RESIDUE_SUPPLY * (supply - VDD_FIT);
    endfunction

    function automatic real cint(input real celsius);
        return CINT * (1.0 + CINT_SLOPE * (celsius - 27.0));
    endfunction

    // the ring at RING_CURRENT: its frequency at vref, gain and range at a temperature
    function automatic real ring_scaled(input real at_27, input real slope, input real celsius);
        return at_27 * (1.0 + slope * (celsius - 27.0));
    endfunction

    function automatic real ring_frequency(input real control, input real current);
        real frequency;
        frequency = ring_f0_now + ring_gain_now * (control - reference);
        if (frequency < ring_low_now) frequency = ring_low_now;
        if (frequency > ring_high_now) frequency = ring_high_now;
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
        fptat = 1'b0;
        forever begin
            supply = vdd - vss;
            reference = vref - vss;
            if (temp_c != shaped_at_temp || supply != shaped_at_supply) begin
                charge_to_iptat = cs2(temp_c) * pair_vr(temp_c);
                cs1_now = cs1(temp_c);
                residue_now = residue(temp_c);
                mirror_now = mirror(temp_c);
                cint_now = cint(temp_c);
                ring_f0_now = ring_scaled(RING_F0, RING_F0_SLOPE, temp_c);
                ring_gain_now = ring_scaled(RING_GAIN, RING_GAIN_SLOPE, temp_c);
                ring_low_now = ring_scaled(RING_FMIN, RING_FMIN_SLOPE, temp_c);
                ring_high_now = ring_scaled(RING_FMAX, RING_FMAX_SLOPE, temp_c);
                shaped_at_temp = temp_c;
                shaped_at_supply = supply;
            end
            if (pd !== 1'b0) begin
                // powered down, or pd unknown: the macro is reset, and an unknown pd gives an
                // unknown fptat
                core_level = 0.0;
                start_timer = 0.0;
                restart = 1'b0;
                starting = 1'b1;
                vctl = reference;
                phase = 0.0;
                fptat = (pd === 1'b1) ? 1'b0 : 1'bx;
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
                    // fref absent: the core decays, and once it has stopped it waits for its
                    // start-up again
                    core_level *= $exp(-dt / CORE_DECAY_TAU);
                    if (core_level < CORE_OFF_LEVEL && !starting) begin
                        starting = 1'b1;
                        restart = 1'b1;
                        start_timer = 0.0;
                    end
                end
                iptat = core_level * fref_hz * charge_to_iptat;

                // ring
                if (core_level < CORE_OFF_LEVEL) fptat_hz = 0.0;
                else fptat_hz = ring_frequency(vctl, iptat);

                // integrator
                iout = fptat_hz * cs1_now * (reference + residue_now);
                vctl -= (mirror_now * iptat - iout) * dt / cint_now;
                if (vctl < 0.0) vctl = 0.0;
                if (vctl > supply) vctl = supply;

                // fptat edges, placed inside the step where the phase crosses them
                last_phase = phase;
                phase += fptat_hz * dt;
                if (last_phase < 0.5 && phase >= 0.5) begin
                    crossing = (0.5 - last_phase) / (phase - last_phase);
                    #(crossing * STEP / NS);
                    if (pd === 1'b0) fptat = 1'b1;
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
