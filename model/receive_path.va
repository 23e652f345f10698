`include "constants.vams"
`include "disciplines.vams"

// in is the transducer node (OUT of the channel), out is VOUT
module receive_path(in, out);
    inout in, out;
    electrical in, out;
    electrical foot, source;

    // range
    parameter integer range_low = 0 from [0:1];

    // feedback network of each range
    parameter real rf_high = 122e3 from (0:inf);
    parameter real cf_high = 0.1e-12 from [0:inf);
    parameter real rf_low = 25e3 from (0:inf);
    parameter real cf_low = 0.4e-12 from [0:inf);

    // receive switch, with the stack's capacitance on each side
    parameter real ron = 40 from (0:inf);
    parameter real c_switch_in = 3.5e-12 from [0:inf);
    parameter real c_switch_foot = 1.1e-12 from [0:inf);

    // inverter amplifier: the nmos input device, and the pmos input device whose source
    // is held only by its capacitor, so that its gm and drain conductance act above a corner
    parameter real gm_n = 8e-3 from (0:inf);
    parameter real gm_p = 3e-3 from [0:inf);
    parameter real g_out_n = 20e-6 from [0:inf);
    parameter real g_out_p = 100e-6 from [0:inf);
    parameter real c_source = 1e-9 from (0:inf);
    parameter real c_gate = 1e-12 from [0:inf);
    parameter real c_gate_source = 0.2e-12 from [0:inf);
    parameter real c_out = 0.1e-12 from [0:inf);

    // quiescent levels, and the output limits
    parameter real v_foot = 0.55;
    parameter real v_out = 0.55;
    parameter real v_out_min = 0.0;
    parameter real v_out_max = 1.8;
    parameter real swing_knee = 10e-3 from (0:inf);

    // input-referred noise voltage of the amplifier
    parameter real vn_amplifier = 1e-9 from [0:inf);

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    real rf, cf, kt4, g_limit;
    real v_in_foot, v_foot_out, v_gate, v_drain, v_pmos;

    analog begin
        if (range_low) begin
            rf = rf_low;
            cf = cf_low;
        end else begin
            rf = rf_high;
            cf = cf_high;
        end
        kt4 = 4 * `P_K * $temperature;

        // switch
        v_in_foot = V(in, foot);
        I(in) <+ c_switch_in * ddt(V(in));
        I(in, foot) <+ v_in_foot / ron;
        I(in, foot) <+ white_noise(kt4 / ron, "switch");
        I(foot) <+ c_switch_foot * ddt(V(foot));

        // feedback network
        v_foot_out = V(foot, out);
        I(foot, out) <+ v_foot_out / rf + cf * ddt(v_foot_out);
        I(foot, out) <+ white_noise(kt4 / rf, "rf");

        // amplifier input
        v_gate = V(foot) - v_foot;
        v_drain = V(out) - v_out;
        I(foot) <+ c_gate * ddt(V(foot));
        I(foot, source) <+ c_gate_source * ddt(V(foot, source));

        // nmos side into out, pmos side from its source node into out
        I(out) <+ gm_n * v_gate + g_out_n * v_drain;
        v_pmos = gm_p * (V(source) - V(foot)) + g_out_p * (V(source) - V(out));
        I(source, out) <+ v_pmos;
        I(source) <+ c_source * ddt(V(source));
        I(out) <+ c_out * ddt(V(out));
        I(out) <+ (gm_n + gm_p) * white_noise(vn_amplifier * vn_amplifier, "amplifier");

        // smooth swing limit: a conductance of ten times the amplifier's gm, half on at each limit
        g_limit = 10 * (gm_n + gm_p);
        I(out) <+ g_limit * swing_knee * (softplus((V(out) - v_out_max) / swing_knee)
            - softplus((v_out_min - V(out)) / swing_knee));
    end
endmodule
