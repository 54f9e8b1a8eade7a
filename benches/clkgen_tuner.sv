// Behavioural tuner for clkgen's testbenches

// Each cycle moves the integrator by LOOP_GAIN * (C_s*dV - gm(vc)*dV/f_sw) / C_int, which locks
// where gm = C_s*f_sw, with sizes from spice/tuner.spice and model/tuner.py.
`timescale 1ns / 1ps

module clkgen_tuner #(
    parameter real LOOP_GAIN = 0.48     // settles the cutoff to 1% in 40 us (as ss_cold); 1.0 in 17.8 us (as ff_hot)
) (
    input  logic ph1,
    input  logic ph2,
    input  logic hold,
    input  logic rst_n,
    input  logic auto,
    output logic missing,
    output real  vc,                    // control voltage after the ripple filter, V
    output real  cutoff                 // cutoff over its locked value
);

    localparam real F_SW = 19.2e6 / 4;           // SWITCH_HZ
    localparam real C_S = 7 * 2.0e-15 * 19.63 ** 2;  // 7 MIM units of 19.63 um, 5.4 pF
    localparam real C_INT = 37e-12;              // integrating capacitor
    localparam real DV = 0.13;                   // dV at 27 C
    localparam real GM_LOCK = C_S * F_SW;        // lock condition gm = C_s*f_sw, 26 uS
    localparam real V_T = 0.3;                   // tuning curve gm = GM_LOCK*(vc - V_T)/(V_LOCK - V_T)
    localparam real V_LOCK = 0.78;               // tuned vc at tt
    localparam real V_PRESET = 1.0;              // reset preset, the 1.0 V tap
    localparam real V_LOW = 0.5, V_HIGH = 1.4;   // clamps on the integrator
    localparam real TAU_RIPPLE = 1e9 / (2 * 3.14159265 * 200e3);  // ripple pole near 200 kHz, ns
    localparam real T_MISSING = 400;             // missing-clock timer, ns
    localparam real STEP = 10;                   // time step of the filter and timers, ns

    real v_int = V_PRESET;      // integrator output, before the ripple filter
    real since1 = 0, since2 = 0;  // missing-clock timers of ph1 and ph2, ns
    logic charged = 1'b0;       // C_s charged by a ph1 and not yet emptied

    function automatic real gm(input real v);
        return GM_LOCK * (v - V_T) / (V_LOCK - V_T);
    endfunction

    initial begin
        vc = V_PRESET;
        cutoff = gm(V_PRESET) / GM_LOCK;
        missing = 1'b0;
    end

    always @(posedge ph1) charged = 1'b1;

    // charge transfer at the end of ph2; with hold or missing the master goes to the dump
    always @(negedge ph2) begin
        if (charged && rst_n && auto && !hold && !missing) begin
            v_int = v_int + LOOP_GAIN * (C_S * DV - gm(vc) * DV / F_SW) / C_INT;
            v_int = v_int < V_LOW ? V_LOW : v_int > V_HIGH ? V_HIGH : v_int;
        end
        charged = 1'b0;
    end

    // reset preset, ripple filter and missing-clock timers
    // Each timer runs while auto is high (its source is off in manual mode) and is emptied while
    // its phase is high, so a clock stopped in either phase is seen.
    // The steps fall on odd picoseconds, so never on an edge of a clock of whole even picoseconds.
    initial #0.001 forever begin
        #(STEP);
        if (!rst_n) begin
            v_int = V_PRESET;
            vc = V_PRESET;
        end
        vc = vc + (v_int - vc) * (1 - $exp(-STEP / TAU_RIPPLE));
        since1 = ph1 ? 0 : since1 + (auto ? STEP : 0);
        since2 = ph2 ? 0 : since2 + (auto ? STEP : 0);
        missing = since1 > T_MISSING || since2 > T_MISSING;
        cutoff = gm(vc) / GM_LOCK;
    end

endmodule
