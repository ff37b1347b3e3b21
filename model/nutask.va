// ==============================================================================
// nutask.va  behavioural model of the ASK demodulator channel
// ==============================================================================

`include "disciplines.vams"
`include "constants.vams"

module nutask_channel(la, lb, test_en, tin, fmi, a, vb);

inout la, lb, test_en, tin, fmi, a, vb;
electrical la, lb, test_en, tin, fmi, a, vb;
electrical env, state;

// ------------------------------------------------------------------------------
// Parameters (tt_1v80_27C figures of the model bench)
// ------------------------------------------------------------------------------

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
// Internal quantities
// ------------------------------------------------------------------------------

real antenna, drive, i_exp, i_diode, i_sink;
real select, difference, hold, threshold, overdrive, walls, y;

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
    hold      = 0.5 * (1 + tanh((y - 0.5) / y_width));
    threshold = -(trip_fall - hyst) - hyst * hold;
    overdrive = difference - threshold;
    walls     = y_wall * (ln(1 + limexp((y - 1) / y_wall)) - ln(1 + limexp(-y / y_wall)));
    I(state) <+ -1e-12 * (ddt(y) - comp_rate * tanh(overdrive / comp_slope)
                         + wall_gain * comp_rate * walls);

    // Output at 1.8 V logic levels
    V(fmi) <+ vdd * hold;
end

endmodule
