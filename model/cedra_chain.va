// Continuous-time model of the CEDRA channel from the charge input to the hit output.

`include "constants.vams"
`include "disciplines.vams"

module cedra_chain(in, hit, vth, trim0, trim1, trim2, trim3, trim4, trim5, iamp, ifb, ish, idac, vdd, vss);
    inout in, hit, vth, trim0, trim1, trim2, trim3, trim4, trim5, iamp, ifb, ish, idac, vdd, vss;
    electrical in, hit, vth, trim0, trim1, trim2, trim3, trim4, trim5, iamp, ifb, ish, idac, vdd, vss;
    electrical out, x, s, sh, lift, null, csa_lag, shaper_lag, x_far, s_far, decision;

    // CSA AMPLIFIER
    parameter real csa_gm = 0.47m from (0:inf);
    parameter real csa_sink = 7.5u from (0:inf);
    parameter real csa_scale = 0.1 from (0:inf);
    parameter real csa_gout = 0.3u from [0:inf);
    parameter real csa_gout2 = 0;
    parameter real csa_gout3 = 0;
    parameter real csa_gout4 = 0;
    parameter real csa_gout5 = 0;
    parameter real csa_cin = 0.25p from [0:inf);
    parameter real csa_cout = 0.1p from [0:inf);
    parameter real csa_pole = 60M from (0:inf);
    parameter real csa_vin = 1.22;
    parameter real csa_vout = 1.22;

    // SHAPER AMPLIFIER
    parameter real shaper_gm = 0.47m from (0:inf);
    parameter real shaper_sink = 7.5u from (0:inf);
    parameter real shaper_scale = 0.1 from (0:inf);
    parameter real shaper_gout = 0.3u from [0:inf);
    parameter real shaper_gout2 = 0;
    parameter real shaper_gout3 = 0;
    parameter real shaper_gout4 = 0;
    parameter real shaper_gout5 = 0;
    parameter real shaper_cin = 0.25p from [0:inf);
    parameter real shaper_cout = 0.1p from [0:inf);
    parameter real shaper_pole = 60M from (0:inf);
    parameter real shaper_vin = 1.22;
    parameter real shaper_vout = 1.05;

    // FEEDBACK
    parameter real cf = 206f from [0:inf);
    parameter real mf_bound = 1.25n from [0:inf);
    parameter real mf_slope = 52m from (0:inf);
    parameter real copies = 6 from [0:inf);

    // SHAPER NETWORK
    parameter real cd = 1.24p from [0:inf);
    parameter real cx = 0.1p from [0:inf);
    parameter real rd_g1 = 1 / 200k;
    parameter real rd_g2 = 0;
    parameter real rd_g3 = 0;
    parameter real rd_g4 = 0;
    parameter real rd_g5 = 0;
    parameter real rd_c = 0;
    parameter real rd_level = 0;
    parameter real rd_delay = 0 from [0:inf);
    parameter real ri_g1 = 1 / 420k;
    parameter real ri_g2 = 0;
    parameter real ri_g3 = 0;
    parameter real ri_g4 = 0;
    parameter real ri_g5 = 0;
    parameter real ri_c = 0;
    parameter real ri_level = 0;
    parameter real rlift = 25k from (0:inf);
    parameter real ci = 0.544p from [0:inf);
    parameter real rn = 3.7k from (0:inf);
    parameter real cl = 6p from [0:inf);
    parameter real csh = 0.1p from [0:inf);
    parameter real cs = 0.05p from [0:inf);
    parameter real clift = 0.05p from [0:inf);
    parameter real lift_g = 0 from [0:inf);
    parameter real lift_level = 1.2;

    // TRIM DAC
    parameter real dac_lift = 0;
    parameter real dac_lift_bit0 = 0;
    parameter real dac_lift_bit1 = 0;
    parameter real dac_lift_bit2 = 0;
    parameter real dac_lift_bit3 = 0;
    parameter real dac_lift_bit4 = 0;
    parameter real dac_lift_bit5 = 0;
    parameter real dac_sh = 0;
    parameter real dac_sh_bit0 = 0;
    parameter real dac_sh_bit1 = 0;
    parameter real dac_sh_bit2 = 0;
    parameter real dac_sh_bit3 = 0;
    parameter real dac_sh_bit4 = 0;
    parameter real dac_sh_bit5 = 0;
    parameter real dac_edge = 50m from (0:inf);

    // DISCRIMINATOR
    parameter real disc_offset = 0.3m;
    parameter real disc_slope = 5u from (0:inf);
    parameter real disc_hysteresis = 0.75m from [0:inf);
    parameter real disc_delay = 130n from (0:inf);
    parameter real hit_r = 1k from (0:inf);

    // BIAS PINS
    parameter real bias_r = 10k from (0:inf);
    parameter real v_iamp = 0.8;
    parameter real v_ifb = 1.2;
    parameter real v_ish = 0.8;
    parameter real v_idac = 0.6;

    // Sum of g_k u^k, the current of a nonlinear resistor.
    analog function real polynomial;
        input u, g1, g2, g3, g4, g5;
        real u, g1, g2, g3, g4, g5;
        polynomial = g1 * u + g2 * u * u + g3 * u * u * u + g4 * u * u * u * u + g5 * u * u * u * u * u;
    endfunction

    // The input device's share above the bleed, I + gm scale (exp(-dV / scale) - 1), feeds the output
    // against the fixed sink I. It cannot fall below zero, so the output current is bounded by the sink.
    analog function real transconductor;
        input dv, gm, sink, scale;
        real dv, gm, sink, scale, share, width;
        begin
            share = sink + gm * scale * (exp(-dv / scale) - 1);
            width = 0.02 * sink;
            transconductor = sink - (max(share, 0) + width * ln(1 + exp(-abs(share) / width)));
        end
    endfunction

    analog function real smooth_step;
        input argument;
        real argument;
        smooth_step = 0.5 * (1 + tanh(argument));
    endfunction

    real b0, b1, b2, b3, b4, b5;
    real target;

    analog begin

        // CSA AMPLIFIER
        I(csa_lag, vss) <+ V(csa_lag, vss) - V(in, vss) + ddt(V(csa_lag, vss)) / (2 * `M_PI * csa_pole);
        I(out, vss) <+ transconductor(V(csa_lag, vss) - csa_vin, csa_gm, csa_sink, csa_scale) + ddt(csa_cout * V(out, vss));
        I(out, vss) <+ polynomial(V(out, vss) - csa_vout, csa_gout, csa_gout2, csa_gout3, csa_gout4, csa_gout5);
        I(in, vss) <+ ddt(csa_cin * V(in, vss));

        // FEEDBACK
        I(in, out) <+ ddt(cf * V(in, out));
        I(in, out) <+ mf_bound * tanh(V(in, out) / mf_slope);
        I(x, out) <+ copies * mf_bound * tanh(V(x, out) / mf_slope);

        // DIFFERENTIATOR
        I(out, x) <+ ddt(cd * V(out, x));
        I(x, vss) <+ ddt(cx * V(x, vss));
        // Rd's long channel passes each end's voltage to the other end only after its delay.
        I(x_far, vss) <+ V(x_far, vss) - V(x, vss) + rd_delay * ddt(V(x_far, vss));
        I(s_far, vss) <+ V(s_far, vss) - V(s, vss) + rd_delay * ddt(V(s_far, vss));
        I(x, vss) <+ polynomial(V(x, s_far), rd_g1, rd_g2, rd_g3, rd_g4, rd_g5) * (1 + rd_level * (V(s, vss) - shaper_vin));
        I(vss, s) <+ polynomial(V(x_far, s), rd_g1, rd_g2, rd_g3, rd_g4, rd_g5) * (1 + rd_level * (V(s, vss) - shaper_vin));
        I(x, s) <+ ddt(rd_c * V(x, s));

        // SHAPER AMPLIFIER
        I(shaper_lag, vss) <+ V(shaper_lag, vss) - V(s, vss) + ddt(V(shaper_lag, vss)) / (2 * `M_PI * shaper_pole);
        I(sh, vss) <+ transconductor(V(shaper_lag, vss) - shaper_vin, shaper_gm, shaper_sink, shaper_scale) + ddt(shaper_cout * V(sh, vss));
        I(sh, vss) <+ polynomial(V(sh, vss) - shaper_vout, shaper_gout, shaper_gout2, shaper_gout3, shaper_gout4, shaper_gout5);
        I(s, vss) <+ ddt(shaper_cin * V(s, vss));

        // INTEGRATOR NETWORK
        I(lift, s) <+ polynomial(V(lift, s), ri_g1, ri_g2, ri_g3, ri_g4, ri_g5) * (1 + ri_level * (V(s, vss) - shaper_vin));
        I(lift, s) <+ ddt(ri_c * V(lift, s));
        I(lift, sh) <+ V(lift, sh) / rlift;
        I(lift, vss) <+ ddt(clift * V(lift, vss));
        I(lift, vss) <+ lift_g * (V(lift, vss) - lift_level);
        I(s, vss) <+ ddt(cs * V(s, vss));
        I(s, null) <+ ddt(ci * V(s, null));
        I(null, sh) <+ V(null, sh) / rn;
        I(sh, vss) <+ ddt((cl + csh) * V(sh, vss));

        // TRIM DAC
        b0 = smooth_step((V(trim0, vss) - V(vdd, vss) / 2) / dac_edge);
        b1 = smooth_step((V(trim1, vss) - V(vdd, vss) / 2) / dac_edge);
        b2 = smooth_step((V(trim2, vss) - V(vdd, vss) / 2) / dac_edge);
        b3 = smooth_step((V(trim3, vss) - V(vdd, vss) / 2) / dac_edge);
        b4 = smooth_step((V(trim4, vss) - V(vdd, vss) / 2) / dac_edge);
        b5 = smooth_step((V(trim5, vss) - V(vdd, vss) / 2) / dac_edge);
        I(vss, lift) <+ dac_lift + b0 * dac_lift_bit0 + b1 * dac_lift_bit1 + b2 * dac_lift_bit2
            + b3 * dac_lift_bit3 + b4 * dac_lift_bit4 + b5 * dac_lift_bit5;
        I(vss, sh) <+ dac_sh + b0 * dac_sh_bit0 + b1 * dac_sh_bit1 + b2 * dac_sh_bit2
            + b3 * dac_sh_bit3 + b4 * dac_sh_bit4 + b5 * dac_sh_bit5;

        // DISCRIMINATOR
        // The simulator's step control does not foresee the trip on a slow input, so a deck bounds the step near it.
        target = smooth_step((V(sh, vth) - disc_offset + disc_hysteresis * V(decision, vss)) / disc_slope);
        I(decision, vss) <+ V(decision, vss) + disc_delay * ddt(V(decision, vss)) - target;
        I(hit, vss) <+ (V(hit, vss) - V(vdd, vss) * V(decision, vss)) / hit_r;

        // BIAS PINS
        I(iamp, vss) <+ (V(iamp, vss) - v_iamp) / bias_r;
        I(ifb, vss) <+ (V(ifb, vss) - v_ifb) / bias_r;
        I(ish, vss) <+ (V(ish, vss) - v_ish) / bias_r;
        I(idac, vss) <+ (V(idac, vss) - v_idac) / bias_r;
    end
endmodule
