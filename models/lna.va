// SURLY behavioural model: the LNA macro between rf_in and the mixer gate at rf_out
`include "constants.vams"
`include "disciplines.vams"

module surly_lna(rf_in, rf_out, en, gain_lo, iref, vdd, vss);
    inout rf_in, rf_out, en, gain_lo, iref, vdd, vss;
    electrical rf_in, rf_out, en, gain_lo, iref, vdd, vss;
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
    parameter real en_width = 0.03 from (0:inf);

    real target, on, low;

    analog begin
        // enable: a logistic threshold at half the supply, then an RC on the node awake
        target = 1 / (1 + exp(-(V(en, vss) - 0.5 * V(vdd, vss)) / en_width));
        I(awake, vss) <+ (V(awake, vss) - target) / 1e3;
        I(awake, vss) <+ ddt(tau_wake / 1e3 * V(awake, vss));
        on = V(awake, vss);

        // gain mode: the switch follows en and gain_lo within nanoseconds, not the bias's RC
        low = target / (1 + exp(-(V(gain_lo, vss) - 0.5 * V(vdd, vss)) / en_width));

        // input network
        I(rf_in, in_mid) <+ V(rf_in, in_mid) / r_in;
        V(input_coil) <+ l_in * ddt(I(input_coil));
        I(gate, vss) <+ ddt(c_in * V(gate, vss));

        // all-pass (1 - s t_gm / 2) / (1 + s t_gm / 2) from gate to lagged, then the transconductance and its noise;
        // both follow the enable state, so a sleeping model is quiet
        I(lagged, vss) <+ (V(lagged, vss) - V(gate, vss)) / 1e3;
        I(lagged, vss) <+ ddt(0.5 * t_gm / 1e3 * (V(lagged, vss) + V(gate, vss)));
        I(drain, vss) <+ on * gm * V(lagged, vss);
        I(drain, vss) <+ white_noise(on * ((1 - low) * noise_drain + low * noise_low), "drain");

        // reverse transfer
        I(gate, vss) <+ g_reverse * V(drain, vdd) + ddt(c_reverse * V(drain, vdd));

        // tuned drain node, and the low-gain shunt across it
        I(drain, vdd) <+ g_drain * V(drain, vdd) + ddt(c_drain * V(drain, vdd));
        I(drain, vdd) <+ low * g_low * V(drain, vdd) + ddt(low * c_low * V(drain, vdd));
        I(drain, coil_mid) <+ V(drain, coil_mid) / r_drain;
        V(drain_coil) <+ l_drain * ddt(I(drain_coil));

        // coupling to the mixer gate
        I(drain, coupled) <+ ddt(c_couple * V(drain, coupled));
        I(coupled, rf_out) <+ V(coupled, rf_out) / r_couple;
        I(rf_out, vss) <+ (V(rf_out, vss) - on * v_bias) / r_bias + ddt(c_out * V(rf_out, vss));

        // supply current and the reference pin, clamped to vss in power-down
        I(vdd, vss) <+ i_sleep + on * i_active;
        I(iref, vss) <+ V(iref, vss) * (on / r_iref + (1 - on) * g_clamp);
        I(en, vss) <+ 1e-12 * V(en, vss);
        I(gain_lo, vss) <+ 1e-12 * V(gain_lo, vss);
    end
endmodule
