// ==============================================================================
// nutask.va  behavioural model of the ASK demodulator channel
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

// Soft walls that keep a state between 0 and 1. limexp is not allowed in an
// analog function, so this is a macro.
`define soft_walls(y, width) ((width) * (ln(1 + limexp(((y) - 1) / (width))) - ln(1 + limexp(-(y) / (width)))))

module nutask_channel(la, lb, test_en, tin, fmi, a, vb);

inout la, lb, test_en, tin, fmi, a, vb;
electrical la, lb, test_en, tin, fmi, a, vb;
electrical env, state, envf, d, deep_state, ret_state, latch_state;

// ------------------------------------------------------------------------------
// Parameters (tt_1v80_27C figures of the model bench)
// ------------------------------------------------------------------------------

// The defaults are the model bench's final card at tt, after its trim of the
// release thresholds. The bench passes its own card at every corner.

parameter real vdd         = 1.8      from (0:inf);   // V     supply and FMI high level
parameter real vbi         = 0.5      from (0:inf);   // V     filter reference outside test mode
parameter real rect_gain   = 0.8496   from (0:1];     // V/V   dENV/d(antenna peak)
parameter real rect_offset = 0.6525;                  // V     ENV below rect_gain times the peak
parameter real rect_is     = 1e-6     from (0:inf);   // A     diode current at zero drive
parameter real rect_slope  = 0.04     from (0:inf);   // V     diode drive per e-fold of current
parameter real rect_max    = 1e-3     from (0:inf);   // A     diode current where it turns resistive
parameter real c_env       = 5e-12    from (0:inf);   // F     hold capacitor on ENV
parameter real droop       = 52.99e3  from [0:inf);   // V/s   ENV slope with no carrier
parameter real c_hpf       = 5e-12    from (0:inf);   // F     filter capacitor, ENV to A
parameter real rc          = 34.36e-6 from (0:inf);   // s     filter time constant, loaded
parameter real hpf_band    = 0.9907   from (0:1];     // V/V   passband gain, ENV to A
parameter real f_gain      = 0.9938   from (0:inf);   // V/V   follower gain, A to INP and VB to INN
parameter real trip_fall   = 9.55e-3;                 // V     static INP - INN below rest where FMI falls
parameter real hyst        = 2.98e-3  from [0:inf);   // V     falling less rising threshold
parameter real comp_rate   = 3.439e6  from (0:inf);   // 1/s   full-scale slew of the output state
parameter real comp_slope  = 7.211e-3 from (0:inf);   // V     overdrive that saturates the slew
parameter real v_smooth    = 1e-3     from (0:inf);   // V     rounding of |LA - LB| at zero
parameter real y_width     = 0.02     from (0:0.5);   // 1     state band of the hysteresis switch
parameter real y_wall      = 0.01     from (0:0.5);   // 1     width of the state's walls at 0 and 1
parameter real wall_gain   = 1000     from (0:inf);   // 1     wall strength against the full slew

// ------------------------------------------------------------------------------
// Deep-pause path parameters (tt_1v80_27C figures of the model bench)
// ------------------------------------------------------------------------------

parameter real envf_gain   = 0.8743   from (0:1];     // V/V   dENVF/d(antenna peak)
parameter real envf_offset = 0.7505;                  // V     ENVF below envf_gain times the peak
parameter real c_envf      = 0.5e-12  from (0:inf);   // F     load of ENVF
parameter real envf_droop  = 866.9e3  from [0:inf);   // V/s   ENVF slope with no carrier
parameter real coupling    = 0.5429   from (0:1);     // V/V   step of D over the step of ENVF
parameter real tau_lag     = 2.905e-6 from (0:inf);   // s     D back to its rest
parameter real vmd         = 0.5942   from (0:inf);   // V     rest of D
parameter real v_deep      = 98.55e-3 from (0:inf);   // V     DEEP set with D this far below rest
parameter real v_ret       = 62.85e-3 from (0:inf);   // V     RET set with D this far above rest
parameter real kick_deep   = 56.46e-3 from [0:inf);   // V     D stepped down as DEEP sets
parameter real kick_ret    = 62.82e-3 from [0:inf);   // V     D stepped up as RET sets
parameter real det_rate    = 16e6     from (0:inf);   // 1/s   full-scale slew of a detector state
parameter real det_slope   = 5e-3     from (0:inf);   // V     overdrive that saturates the slew
parameter real latch_rate  = 100e6    from (0:inf);   // 1/s   slew of the latch state
parameter real latch_hold  = 0.5      from (0:1);     // 1     positive feedback of the latch

// ------------------------------------------------------------------------------
// Internal quantities
// ------------------------------------------------------------------------------

real antenna, drive, i_exp, i_diode, i_sink;
real select, difference, cmp, threshold, overdrive, walls, y;
real drive_f, i_exp_f, i_diode_f, i_sink_f;
real deep, ret, latch, pause, fmi_high, set, push;

// Logic level of a state, switching at its middle
analog function real level;
    input y, width;
    real y, width;
    level = 0.5 * (1 + tanh((y - 0.5) / width));
endfunction

analog begin

    // Rectifier: a diode from the antenna peak onto c_env, drained by the sink
    antenna = sqrt(pow(V(la, lb), 2) + pow(v_smooth, 2));
    drive   = rect_gain * antenna - rect_offset - V(env);
    i_exp   = rect_is * limexp(drive / rect_slope);
    i_diode = i_exp / (1 + i_exp / rect_max);
    i_sink  = c_env * droop * tanh(V(env) / 0.1);
    I(env) <+ c_env * ddt(V(env)) + i_sink - i_diode;

    // Test multiplexer: VB = TEST_EN ? TIN : VBI
    select = 0.5 * (1 + tanh((V(test_en) - vdd / 2) / 0.05));
    V(vb) <+ select * V(tin) + (1 - select) * vbi;

    // High-pass: C from ENV to A, R from A to VB, the rest of A's load to ground
    I(env, a) <+ c_hpf * ddt(V(env, a));
    I(a, vb)  <+ V(a, vb) * hpf_band / rc * c_hpf;
    I(a)      <+ c_hpf * (1 - hpf_band) / hpf_band * ddt(V(a));

    // Followers: the comparator sees their common gain on A - VB
    difference = f_gain * V(a, vb);

    // Comparator: the state y integrates tanh of the overdrive between walls at
    // 0 and 1; the threshold moves by hyst as y passes its middle.
    // The node holds 1 - y, so that Newton starts the operating point from FMI
    // high at the upper wall. Between the walls y has no slope to guide it, and
    // an operating point with FMI low is found only from a transient. The node's
    // currents are scaled to a 1 pF state capacitor.
    y         = 1 - V(state);
    cmp       = level(y, y_width);
    threshold = -(trip_fall - hyst) - hyst * cmp;
    overdrive = difference - threshold;
    walls     = `soft_walls(y, y_wall);
    I(state) <+ -1e-12 * (ddt(y) - comp_rate * tanh(overdrive / comp_slope)
                         + wall_gain * comp_rate * walls);

    // Fast envelope: a diode from the antenna peak onto c_envf with its own sink
    drive_f   = envf_gain * antenna - envf_offset - V(envf);
    i_exp_f   = rect_is * limexp(drive_f / rect_slope);
    i_diode_f = i_exp_f / (1 + i_exp_f / rect_max);
    i_sink_f  = c_envf * envf_droop * tanh(V(envf) / 0.1);
    I(envf) <+ c_envf * ddt(V(envf)) + i_sink_f - i_diode_f;

    // Lagging copy: D takes coupling times each step of ENVF and relaxes to vmd.
    // Each detector kicks D as it sets, which is its hysteresis.
    deep = level(V(deep_state), y_width);
    ret  = level(V(ret_state), y_width);
    I(d) <+ 1e-12 * (ddt(V(d) - coupling * V(envf) + kick_deep * deep - kick_ret * ret)
                     + (V(d) - vmd) / tau_lag);

    // Fall and return detectors, each a state like the comparator's
    I(deep_state) <+ 1e-12 * (ddt(V(deep_state)) - det_rate * tanh((vmd - v_deep - V(d)) / det_slope)
                              + wall_gain * det_rate * `soft_walls(V(deep_state), y_wall));
    I(ret_state)  <+ 1e-12 * (ddt(V(ret_state)) - det_rate * tanh((V(d) - vmd - v_ret) / det_slope)
                              + wall_gain * det_rate * `soft_walls(V(ret_state), y_wall));

    // Latch: FMI is low while CMP is low or DEEP is set. RET seen while FMI is
    // low sets the latch, which holds FMI high until CMP is high again; CMP
    // high clears it and wins over RET.
    latch    = level(V(latch_state), y_width);
    pause    = 1 - cmp * (1 - deep);
    fmi_high = 1 - pause * (1 - latch);
    set      = ret * (1 - fmi_high);
    push     = 2 * set * (1 - cmp) - 2 * cmp + latch_hold * (2 * latch - 1);
    I(latch_state) <+ 1e-12 * (ddt(V(latch_state)) - latch_rate * push
                               + wall_gain * latch_rate * `soft_walls(V(latch_state), y_wall));

    // Output at 1.8 V logic levels
    V(fmi) <+ vdd * fmi_high;
end

endmodule
