// SURLY behavioural model: the LNA macro between rf_in and the mixer gate at rf_out
`include "constants.vams"
`include "disciplines.vams"

module surly_lna(rf_in, rf_out, en, gain_lo, lp, iref, vdd, vss);
    inout rf_in, rf_out, en, gain_lo, lp, iref, vdd, vss;
    electrical rf_in, rf_out, en, gain_lo, lp, iref, vdd, vss;
    electrical in_mid, gate, lagged, drain, coil_mid, coupled, awake;
    branch (in_mid, gate) input_coil;
    branch (coil_mid, vdd) drain_coil;

    // input: series R, L and C of the matched gate, from rf_in to vss
    parameter real r_in = 50 from (0:inf);
    parameter real l_in = 6e-9 from (0:inf);
    parameter real c_in = 0.7e-12 from (0:inf);

    // drain current per volt across c_in, lagging by a first-order all-pass of delay t_gm
    parameter real gm = 0.1 from (0:inf);
    parameter real t_gm = 0 from [0:inf);

    // drain back to the gate node, through Cgd and the cascode
    parameter real g_reverse = 0;
    parameter real c_reverse = 0;

    // drain node: core output and tank capacitance and conductance, Ld with its loss
    parameter real g_drain = 2e-3 from [0:inf);
    parameter real c_drain = 1e-12 from (0:inf);
    parameter real l_drain = 3e-9 from (0:inf);
    parameter real r_drain = 4.6 from (0:inf);

    // low-gain shunt across the tank: switch, Rlo and the blocking capacitor as one G and C
    parameter real g_low = 0.025 from [0:inf);
    parameter real c_low = 0.6e-12 from [0:inf);

    // coupling to the mixer gate, and the rf_out shunt with its bias from vb_mix
    parameter real c_couple = 2e-12 from (0:inf);
    parameter real r_couple = 30 from (0:inf);
    parameter real c_out = 20e-15 from [0:inf);
    parameter real r_bias = 4.5e3 from (0:inf);
    parameter real v_bias = 0.8 from [0:inf);

    // output noise current at the drain in each mode, A^2/Hz, set from the transistors' NF
    parameter real noise_drain = 1e-22 from [0:inf);
    parameter real noise_low = 3e-22 from [0:inf);

    // supply, reference pin and enable
    parameter real i_active = 5e-3 from [0:inf);
    parameter real i_sleep = 1e-9 from [0:inf);
    parameter real r_iref = 12e3 from (0:inf);
    parameter real g_clamp = 1e-3 from (0:inf);
    parameter real tau_wake = 100e-9 from (0:inf);
    // power-down: the one-shot re-arms and the clamps pull the bias down within about a nanosecond of en falling
    parameter real tau_sleep = 1e-9 from (0:inf);
    parameter real en_width = 0.03 from (0:inf);

    // low-power set: the values above that lp high changes, fitted with lp high.
    // Each one defaults to its lp-low value, so a card without them leaves lp without effect.
    parameter real r_in_lp = r_in from (0:inf);
    parameter real l_in_lp = l_in from (0:inf);
    parameter real c_in_lp = c_in from (0:inf);
    parameter real gm_lp = gm from (0:inf);
    parameter real t_gm_lp = t_gm from [0:inf);
    parameter real g_reverse_lp = g_reverse;
    parameter real c_reverse_lp = c_reverse;
    parameter real g_drain_lp = g_drain from [0:inf);
    parameter real c_drain_lp = c_drain from (0:inf);
    parameter real v_bias_lp = v_bias from [0:inf);
    parameter real noise_drain_lp = noise_drain from [0:inf);
    parameter real noise_low_lp = noise_low from [0:inf);
    parameter real i_active_lp = i_active from [0:inf);
    parameter real i_sleep_lp = i_sleep from [0:inf);
    parameter real r_iref_lp = r_iref from (0:inf);
    parameter real tau_wake_lp = tau_wake from (0:inf);

    real target, on, low, low_power;
    real r_in_now, l_in_now, c_in_now, gm_now, t_gm_now, g_reverse_now, c_reverse_now, g_drain_now, c_drain_now;
    real v_bias_now, noise_drain_now, noise_low_now, i_active_now, i_sleep_now, r_iref_now, tau_wake_now, tau_now;

    analog begin
        // bias set: lp high moves each value of the set to its _lp partner
        low_power = 1 / (1 + exp(-(V(lp, vss) - 0.5 * V(vdd, vss)) / en_width));
        r_in_now = r_in + low_power * (r_in_lp - r_in);
        l_in_now = l_in + low_power * (l_in_lp - l_in);
        c_in_now = c_in + low_power * (c_in_lp - c_in);
        gm_now = gm + low_power * (gm_lp - gm);
        t_gm_now = t_gm + low_power * (t_gm_lp - t_gm);
        g_reverse_now = g_reverse + low_power * (g_reverse_lp - g_reverse);
        c_reverse_now = c_reverse + low_power * (c_reverse_lp - c_reverse);
        g_drain_now = g_drain + low_power * (g_drain_lp - g_drain);
        c_drain_now = c_drain + low_power * (c_drain_lp - c_drain);
        v_bias_now = v_bias + low_power * (v_bias_lp - v_bias);
        noise_drain_now = noise_drain + low_power * (noise_drain_lp - noise_drain);
        noise_low_now = noise_low + low_power * (noise_low_lp - noise_low);
        i_active_now = i_active + low_power * (i_active_lp - i_active);
        i_sleep_now = i_sleep + low_power * (i_sleep_lp - i_sleep);
        r_iref_now = r_iref + low_power * (r_iref_lp - r_iref);
        tau_wake_now = tau_wake + low_power * (tau_wake_lp - tau_wake);

        // enable: a logistic threshold at half the supply, then an RC on the node awake that rises with tau_wake
        // and falls with tau_sleep, so a power-down of a few nanoseconds is followed by a whole wake-up
        target = 1 / (1 + exp(-(V(en, vss) - 0.5 * V(vdd, vss)) / en_width));
        tau_now = tau_sleep + target * (tau_wake_now - tau_sleep);
        I(awake, vss) <+ (V(awake, vss) - target) / 1e3;
        I(awake, vss) <+ tau_now / 1e3 * ddt(V(awake, vss));
        on = V(awake, vss);

        // gain mode: the switch follows en and gain_lo within nanoseconds, not the bias's RC
        low = target / (1 + exp(-(V(gain_lo, vss) - 0.5 * V(vdd, vss)) / en_width));

        // input network
        I(rf_in, in_mid) <+ V(rf_in, in_mid) / r_in_now;
        V(input_coil) <+ l_in_now * ddt(I(input_coil));
        I(gate, vss) <+ ddt(c_in_now * V(gate, vss));

        // all-pass (1 - s t_gm / 2) / (1 + s t_gm / 2) from gate to lagged, then the transconductance and its noise;
        // both follow the enable state, so a sleeping model is quiet
        I(lagged, vss) <+ (V(lagged, vss) - V(gate, vss)) / 1e3;
        I(lagged, vss) <+ ddt(0.5 * t_gm_now / 1e3 * (V(lagged, vss) + V(gate, vss)));
        I(drain, vss) <+ on * gm_now * V(lagged, vss);
        I(drain, vss) <+ white_noise(on * ((1 - low) * noise_drain_now + low * noise_low_now), "drain");

        // reverse transfer
        I(gate, vss) <+ g_reverse_now * V(drain, vdd) + ddt(c_reverse_now * V(drain, vdd));

        // tuned drain node, and the low-gain shunt across it
        I(drain, vdd) <+ g_drain_now * V(drain, vdd) + ddt(c_drain_now * V(drain, vdd));
        I(drain, vdd) <+ low * g_low * V(drain, vdd) + ddt(low * c_low * V(drain, vdd));
        I(drain, coil_mid) <+ V(drain, coil_mid) / r_drain;
        V(drain_coil) <+ l_drain * ddt(I(drain_coil));

        // coupling to the mixer gate
        I(drain, coupled) <+ ddt(c_couple * V(drain, coupled));
        I(coupled, rf_out) <+ V(coupled, rf_out) / r_couple;
        I(rf_out, vss) <+ (V(rf_out, vss) - on * v_bias_now) / r_bias + ddt(c_out * V(rf_out, vss));

        // supply current and the reference pin, clamped to vss in power-down
        I(vdd, vss) <+ i_sleep_now + on * i_active_now;
        I(iref, vss) <+ V(iref, vss) * (on / r_iref_now + (1 - on) * g_clamp);
        I(en, vss) <+ 1e-12 * V(en, vss);
        I(gain_lo, vss) <+ 1e-12 * V(gain_lo, vss);
        I(lp, vss) <+ 1e-12 * V(lp, vss);
    end
endmodule
