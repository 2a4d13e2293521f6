// ============================================================================
// holis.va    HOLIS transimpedance amplifier, behavioural model
// ============================================================================

`include "constants.vams"
`include "disciplines.vams"

module holis(vdd, vss, iin, vref, ibias, range, en, out);

inout vdd, vss, iin, vref, ibias, range, en, out;
electrical vdd, vss, iin, vref, ibias, range, en, out;
electrical inp_noisy, first, x, fold, co, fh, fl, sense, sense_noisy, buffer_out, buffer_slope;

// ----------------------------------------------------------------------------
// Parameters
// ----------------------------------------------------------------------------

// core
parameter real gm1         = 1.0e-3  from (0:inf);
parameter real r1          = 10.0e6  from (0:inf);
parameter real c1          = 100e-15 from [0:inf);
parameter real tau1        = 1e-9    from [0:inf);
parameter real gm2         = 1.0e-3  from (0:inf);
parameter real r2          = 1.0e6   from (0:inf);
parameter real c2          = 100e-15 from [0:inf);
parameter real cc          = 1.0e-12 from (0:inf);
parameter real rfold       = 4.0e3   from (0:inf);
parameter real cin_core    = 0.5e-12 from [0:inf);
parameter real i1_max      = 100e-6  from (0:inf);
parameter real i2_max      = 100e-6  from (0:inf);
parameter real swing_low   = 0.05    from (-inf:inf);
parameter real swing_high  = 1.70    from (-inf:inf);
parameter real core_white  = 1e-16   from [0:inf);
parameter real core_flicker = 1e-12  from [0:inf);

// feedback network, per range
parameter real rf_high     = 200e3   from (0:inf);
parameter real cf_high     = 0.3e-12 from [0:inf);
parameter real rsw_high    = 3e3     from (0:inf);
parameter real cco_high    = 20e-15  from [0:inf);
parameter real coff_high   = 20e-15  from [0:inf);
parameter real rf_low      = 20e3    from (0:inf);
parameter real cf_low      = 0.9e-12 from [0:inf);
parameter real rsw_low     = 0.4e3   from (0:inf);
parameter real cco_low     = 20e-15  from [0:inf);
parameter real coff_low    = 20e-15  from [0:inf);
parameter real rsense      = 5e3     from (0:inf);
parameter real cin_network = 0.1e-12 from [0:inf);

// buffer
parameter real buffer_gain    = 1.0     from (0:inf);
parameter real buffer_a1      = 0.0;
parameter real buffer_b1      = 5e-9    from (0:inf);
parameter real buffer_b2      = 1e-17   from [0:inf);
parameter real cin_buffer     = 0.1e-12 from [0:inf);
parameter real buffer_white   = 1e-16   from [0:inf);
parameter real buffer_flicker = 1e-12   from [0:inf);

// supply and bias pins
parameter real supply_current = 500e-6 from [0:inf);
parameter real rbias          = 65e3   from (0:inf);

// power-down
parameter real standby_current    = 1e-9 from [0:inf);
parameter real standby_resistance = 2e3  from (0:inf);

// ----------------------------------------------------------------------------
// Limits, switch drive and enable
// ----------------------------------------------------------------------------

// The clamps are stiff against the stage currents, so the core output stops
// within a few millivolts of its swing ends.
parameter real clamp_conductance = 10e-3;
parameter real clamp_knee        = 10e-3;
parameter real x_limit           = 1.0;
parameter real range_knee        = 50e-3;
parameter real enable_knee       = 50e-3;
parameter real switch_off        = 1e-12;

analog function real softplus;
    input u;
    real u;
    begin
        if (u > 40.0)
            softplus = u;
        else
            softplus = ln(1.0 + exp(u));
    end
endfunction

real i1, i2, enable, select_low, g_force_high, g_force_low, g_sense_high, g_sense_low;
real clamp_co, clamp_x, c_co;

analog begin

    // ------------------------------------------------------------------------
    // Enable and range select
    // ------------------------------------------------------------------------
    // EN low turns off both core stages, every switch and the buffer's input.
    // Both branches conduct for a moment as RANGE passes mid-supply, as in the
    // make-before-break decoder.
    enable       = 0.5 * (1.0 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / enable_knee));
    select_low   = 0.5 * (1.0 + tanh((V(range, vss) - 0.5 * V(vdd, vss)) / range_knee));
    g_force_high = enable * (1.0 - select_low) / rsw_high + switch_off;
    g_force_low  = enable * select_low / rsw_low + switch_off;
    g_sense_high = enable * (1.0 - select_low) / rsense + switch_off;
    g_sense_low  = enable * select_low / rsense + switch_off;

    // ------------------------------------------------------------------------
    // Core
    // ------------------------------------------------------------------------

    // input noise
    V(inp_noisy, vref) <+ white_noise(core_white, "core_white") + flicker_noise(core_flicker, 1.0, "core_flicker");
    I(iin, vss) <+ ddt(cin_core * V(iin, vss));

    // first stage, X follows IIN
    // The mirror and folding nodes add a little phase, held as one lag.
    I(first, vss) <+ V(first, vss) - V(iin, inp_noisy) + tau1 * ddt(V(first, vss));
    i1 = enable * i1_max * tanh(gm1 * V(first, vss) / i1_max);
    clamp_x = clamp_conductance * clamp_knee * (softplus((V(x, vss) - x_limit) / clamp_knee)
                                                - softplus((-x_limit - V(x, vss)) / clamp_knee));
    I(x, vss) <+ -i1 + V(x, vss) / r1 + ddt(c1 * V(x, vss)) + clamp_x;

    // second stage, inverting
    i2 = enable * i2_max * tanh(gm2 * V(x, vss) / i2_max);
    clamp_co = clamp_conductance * clamp_knee * (softplus((V(co, vss) - swing_high) / clamp_knee)
                                                 - softplus((swing_low - V(co, vss)) / clamp_knee));
    c_co = c2 + (1.0 - select_low) * cco_high + select_low * cco_low;
    I(co, vss) <+ i2 + V(co, vss) / r2 + ddt(c_co * V(co, vss)) + clamp_co;

    // C_c returns to the folding cascode's source, which the cascode holds
    // at R_fold and whose current it carries up into X, one way.
    I(co, fold)  <+ ddt(cc * V(co, fold));
    I(fold, vss) <+ V(fold, vss) / rfold;
    I(x, vss)    <+ -V(fold, vss) / rfold;

    // ------------------------------------------------------------------------
    // Feedback network
    // ------------------------------------------------------------------------

    I(co, fh) <+ g_force_high * V(co, fh);
    I(co, fl) <+ g_force_low * V(co, fl);

    I(fh, iin) <+ V(fh, iin) / rf_high + ddt(cf_high * V(fh, iin));
    I(fh, iin) <+ white_noise(4.0 * `P_K * $temperature / rf_high, "rf_high");
    I(fl, iin) <+ V(fl, iin) / rf_low + ddt(cf_low * V(fl, iin));
    I(fl, iin) <+ white_noise(4.0 * `P_K * $temperature / rf_low, "rf_low");

    // The idle branch node's own capacitance. The selected node's is fitted
    // together with CO's and sits in c_co.
    I(fh, vss)  <+ ddt(select_low * coff_high * V(fh, vss));
    I(fl, vss)  <+ ddt((1.0 - select_low) * coff_low * V(fl, vss));
    I(iin, vss) <+ ddt(cin_network * V(iin, vss));

    I(fh, sense) <+ g_sense_high * V(fh, sense);
    I(fl, sense) <+ g_sense_low * V(fl, sense);

    // ------------------------------------------------------------------------
    // Buffer
    // ------------------------------------------------------------------------
    // The two-pole response y + b1 y' + b2 y'' = A (u + a1 u') is held on two
    // state nodes, the output above VREF and b1 times its slope. The gain
    // acts on SENSE above VREF, so that its small error from one, fitted
    // at half scale, adds no offset. EN gates the input inside ddt(), because
    // ddt() times a varying factor compiles to an implicit equation that rings
    // under trapezoidal integration and stalls the time step.
    I(sense, vss) <+ ddt(cin_buffer * V(sense, vss));
    V(sense_noisy, sense) <+ white_noise(buffer_white, "buffer_white") + flicker_noise(buffer_flicker, 1.0, "buffer_flicker");

    I(buffer_out, vss)   <+ V(buffer_out, vss) + V(buffer_slope, vss)
                            + (buffer_b2 / buffer_b1) * ddt(V(buffer_slope, vss))
                            - buffer_gain * (enable * V(sense_noisy, vref) + buffer_a1 * ddt(enable * V(sense_noisy, vref)));
    I(buffer_slope, vss) <+ V(buffer_slope, vss) - buffer_b1 * ddt(V(buffer_out, vss));

    // In power-down OUT is left on the pull-down resistance alone.
    V(out, vss) <+ enable * (V(vref, vss) + V(buffer_out, vss)) + (1.0 - enable) * standby_resistance * I(out, vss);

    // ------------------------------------------------------------------------
    // Supply and bias pins
    // ------------------------------------------------------------------------

    I(vdd, vss)   <+ enable * supply_current + (1.0 - enable) * standby_current;
    I(ibias, vss) <+ V(ibias, vss) / rbias;
end

endmodule
