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
    parameter real rd_span = 0.4 from (0:inf);
    parameter real rd_level = 0;
    parameter real rd_level2 = 0;
    parameter real rd_charge_x2 = 0;
    parameter real rd_charge_x3 = 0;
    parameter real rd_charge_x4 = 0;
    parameter real rd_charge_x5 = 0;
    parameter real rd_charge_s2 = 0;
    parameter real rd_charge_s3 = 0;
    parameter real rd_charge_s4 = 0;
    parameter real rd_charge_s5 = 0;
    parameter real rd_delay = 0 from [0:inf);
    parameter real ri_g1 = 1 / 420k;
    parameter real ri_g2 = 0;
    parameter real ri_g3 = 0;
    parameter real ri_g4 = 0;
    parameter real ri_g5 = 0;
    parameter real ri_c = 0;
    parameter real ri_span = 0.4 from (0:inf);
    parameter real ri_level = 0;
    parameter real ri_level2 = 0;
    parameter real ri_charge_lift2 = 0;
    parameter real ri_charge_lift3 = 0;
    parameter real ri_charge_lift4 = 0;
    parameter real ri_charge_lift5 = 0;
    parameter real ri_charge_s2 = 0;
    parameter real ri_charge_s3 = 0;
    parameter real ri_charge_s4 = 0;
    parameter real ri_charge_s5 = 0;
    parameter real rlift = 25k from (0:inf);
    parameter real ci = 0.544p from [0:inf);
    parameter real rn = 3.7k from (0:inf);
    parameter real cl = 6p from [0:inf);
    parameter real csh = 0.1p from [0:inf);
    parameter real cs = 0.05p from [0:inf);
    parameter real clift = 0.05p from [0:inf);
    parameter real clift_bit0 = 0;
    parameter real clift_bit1 = 0;
    parameter real clift_bit2 = 0;
    parameter real clift_bit3 = 0;
    parameter real clift_bit4 = 0;
    parameter real clift_bit5 = 0;
    parameter real csh_bit0 = 0;
    parameter real csh_bit1 = 0;
    parameter real csh_bit2 = 0;
    parameter real csh_bit3 = 0;
    parameter real csh_bit4 = 0;
    parameter real csh_bit5 = 0;
    parameter real lift_g = 0 from [0:inf);
    parameter real lift_g_bit0 = 0;
    parameter real lift_g_bit1 = 0;
    parameter real lift_g_bit2 = 0;
    parameter real lift_g_bit3 = 0;
    parameter real lift_g_bit4 = 0;
    parameter real lift_g_bit5 = 0;
    parameter real lift_level = 1.2;
    parameter real sh_g = 0 from [0:inf);
    parameter real sh_g_bit0 = 0;
    parameter real sh_g_bit1 = 0;
    parameter real sh_g_bit2 = 0;
    parameter real sh_g_bit3 = 0;
    parameter real sh_g_bit4 = 0;
    parameter real sh_g_bit5 = 0;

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

`include "cedra_functions.vams"

    real b0, b1, b2, b3, b4, b5;
    real target;
    real rd_factor, ri_factor;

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
        rd_factor = level_factor(V(s, vss) - shaper_vin, rd_level, rd_level2);
        I(x, vss) <+ bounded_polynomial(V(x, s_far), rd_span, rd_g1, rd_g2, rd_g3, rd_g4, rd_g5) * rd_factor;
        I(vss, s) <+ bounded_polynomial(V(x_far, s), rd_span, rd_g1, rd_g2, rd_g3, rd_g4, rd_g5) * rd_factor;
        I(x, s) <+ ddt(rd_c * V(x, s));

        // Rd's gate-channel charge at each end, beyond what its capacitances hold
        I(x, vss) <+ ddt(charge(V(x, s), rd_charge_x2, rd_charge_x3, rd_charge_x4, rd_charge_x5));
        I(s, vss) <+ ddt(charge(V(x, s), rd_charge_s2, rd_charge_s3, rd_charge_s4, rd_charge_s5));

        // SHAPER AMPLIFIER
        I(shaper_lag, vss) <+ V(shaper_lag, vss) - V(s, vss) + ddt(V(shaper_lag, vss)) / (2 * `M_PI * shaper_pole);
        I(sh, vss) <+ transconductor(V(shaper_lag, vss) - shaper_vin, shaper_gm, shaper_sink, shaper_scale) + ddt(shaper_cout * V(sh, vss));
        I(sh, vss) <+ polynomial(V(sh, vss) - shaper_vout, shaper_gout, shaper_gout2, shaper_gout3, shaper_gout4, shaper_gout5);
        I(s, vss) <+ ddt(shaper_cin * V(s, vss));

        // INTEGRATOR NETWORK
        ri_factor = level_factor(V(s, vss) - shaper_vin, ri_level, ri_level2);
        I(lift, s) <+ bounded_polynomial(V(lift, s), ri_span, ri_g1, ri_g2, ri_g3, ri_g4, ri_g5) * ri_factor;
        I(lift, s) <+ ddt(ri_c * V(lift, s));
        I(lift, vss) <+ ddt(charge(V(lift, s), ri_charge_lift2, ri_charge_lift3, ri_charge_lift4, ri_charge_lift5));
        I(s, vss) <+ ddt(charge(V(lift, s), ri_charge_s2, ri_charge_s3, ri_charge_s4, ri_charge_s5));
        I(lift, sh) <+ V(lift, sh) / rlift;
        I(s, vss) <+ ddt(cs * V(s, vss));
        I(s, null) <+ ddt(ci * V(s, null));
        I(null, sh) <+ V(null, sh) / rn;
        I(sh, vss) <+ ddt(cl * V(sh, vss));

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

        // A set bit moves its sink from SH onto LIFT, and with it the sink's conductance
        I(lift, vss) <+ (lift_g + b0 * lift_g_bit0 + b1 * lift_g_bit1 + b2 * lift_g_bit2 + b3 * lift_g_bit3
            + b4 * lift_g_bit4 + b5 * lift_g_bit5) * (V(lift, vss) - lift_level);
        I(sh, vss) <+ (sh_g + b0 * sh_g_bit0 + b1 * sh_g_bit1 + b2 * sh_g_bit2 + b3 * sh_g_bit3
            + b4 * sh_g_bit4 + b5 * sh_g_bit5) * (V(sh, vss) - shaper_vout);
        I(lift, vss) <+ ddt((clift + b0 * clift_bit0 + b1 * clift_bit1 + b2 * clift_bit2 + b3 * clift_bit3
            + b4 * clift_bit4 + b5 * clift_bit5) * V(lift, vss));
        I(sh, vss) <+ ddt((csh + b0 * csh_bit0 + b1 * csh_bit1 + b2 * csh_bit2 + b3 * csh_bit3
            + b4 * csh_bit4 + b5 * csh_bit5) * V(sh, vss));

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

// One MOS resistor of the chain as a device of its own, for putting it into the transistor channel in place of its halves.
module cedra_mos_resistor(a, b, ref);
    inout a, b, ref;
    electrical a, b, ref, a_far, b_far;

    parameter real g1 = 1 / 200k;
    parameter real g2 = 0;
    parameter real g3 = 0;
    parameter real g4 = 0;
    parameter real g5 = 0;
    parameter real span = 0.4 from (0:inf);
    parameter real level = 0;
    parameter real level2 = 0;
    parameter real level_ref = 1.22;
    parameter real delay = 0 from [0:inf);
    parameter real c = 0;
    parameter real ca = 0 from [0:inf);
    parameter real cb = 0 from [0:inf);
    parameter real charge_a2 = 0;
    parameter real charge_a3 = 0;
    parameter real charge_a4 = 0;
    parameter real charge_a5 = 0;
    parameter real charge_b2 = 0;
    parameter real charge_b3 = 0;
    parameter real charge_b4 = 0;
    parameter real charge_b5 = 0;

`include "cedra_functions.vams"

    real factor;

    analog begin
        I(a_far, ref) <+ V(a_far, ref) - V(a, ref) + delay * ddt(V(a_far, ref));
        I(b_far, ref) <+ V(b_far, ref) - V(b, ref) + delay * ddt(V(b_far, ref));
        factor = level_factor(V(b, ref) - level_ref, level, level2);
        I(a, ref) <+ bounded_polynomial(V(a, b_far), span, g1, g2, g3, g4, g5) * factor;
        I(ref, b) <+ bounded_polynomial(V(a_far, b), span, g1, g2, g3, g4, g5) * factor;
        I(a, b) <+ ddt(c * V(a, b));
        I(a, ref) <+ ddt(ca * V(a, ref) + charge(V(a, b), charge_a2, charge_a3, charge_a4, charge_a5));
        I(b, ref) <+ ddt(cb * V(b, ref) + charge(V(a, b), charge_b2, charge_b3, charge_b4, charge_b5));
    end
endmodule

// One amplifier of the chain as a device of its own, for the same use.
module cedra_amplifier(in, out, ref);
    inout in, out, ref;
    electrical in, out, ref, lag;

    parameter real gm = 0.47m from (0:inf);
    parameter real sink = 7.5u from (0:inf);
    parameter real scale = 0.1 from (0:inf);
    parameter real gout = 0.3u from [0:inf);
    parameter real gout2 = 0;
    parameter real gout3 = 0;
    parameter real gout4 = 0;
    parameter real gout5 = 0;
    parameter real cin = 0.25p from [0:inf);
    parameter real cout = 0.1p from [0:inf);
    parameter real pole = 60M from (0:inf);
    parameter real vin = 1.22;
    parameter real vout = 1.22;

`include "cedra_functions.vams"

    analog begin
        I(lag, ref) <+ V(lag, ref) - V(in, ref) + ddt(V(lag, ref)) / (2 * `M_PI * pole);
        I(out, ref) <+ transconductor(V(lag, ref) - vin, gm, sink, scale) + ddt(cout * V(out, ref));
        I(out, ref) <+ polynomial(V(out, ref) - vout, gout, gout2, gout3, gout4, gout5);
        I(in, ref) <+ ddt(cin * V(in, ref));
    end
endmodule
