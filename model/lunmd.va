`include "disciplines.vams"
`include "constants.vams"

module lunmd(iac, icomp, iff, ib, ibias, out, vdd, vss);
    inout iac, icomp, iff, ib, ibias, out, vdd, vss;
    electrical iac, icomp, iff, ib, ibias, out, vdd, vss;
    electrical xo;

    // line input: the pin diode carries i_ac and the standing current, and its copy enters xo
    parameter real fit_temperature = 27;
    parameter real iac_spec = 1e-5 from (0:inf);
    parameter real iac_vth = 0.6;
    parameter real iac_n = 1.2 from (0:inf);
    parameter real iac_vth_tc = 0;
    parameter real iac_n_tc = 0;
    parameter real iac_spec_exponent = 0;
    parameter real iac_standing = 4e-6 from [0:inf);
    parameter real line_gain = 1;
    parameter real line_offset = 0;

    // input diodes, I = spec ln^2(1 + exp((V - vth) / 2 n V_T))
    parameter real iff_spec = 1e-6 from (0:inf);
    parameter real iff_vth = 0.5;
    parameter real iff_n = 1.3 from (0:inf);
    parameter real ib_spec = 1e-6 from (0:inf);
    parameter real ib_vth = 0.5;
    parameter real ib_n = 1.3 from (0:inf);
    parameter real icomp_spec = 1e-6 from (0:inf);
    parameter real icomp_vth = 0.5;
    parameter real icomp_n = 1.3 from (0:inf);
    parameter real ibias_spec = 1e-6 from (0:inf);
    parameter real ibias_vth = 0.5;
    parameter real ibias_n = 1.3 from (0:inf);
    parameter real ibias_nominal = 10e-6 from (0:inf);

    // tails through the input mirrors
    parameter real tail1_ratio = 1;
    parameter real tail1_offset = 0;
    parameter real tail2_ratio = 1;
    parameter real tail2_comp_ratio = 1;
    parameter real tail2_offset = 0;
    parameter real tail3_ratio = 1;
    parameter real tail3_offset = 0;

    // ota pairs
    parameter real vref = 1.3;
    parameter real pair_n = 1 from (0:inf);
    parameter real pair_re = 0 from [0:inf);
    parameter real pair_beta = 500 from (0:inf);
    parameter real xo_gain = 1 from (0:inf);
    parameter real xo_offset = 0;
    parameter real xo_conductance = 0;
    parameter real s_gain = 1 from (0:inf);
    parameter real s_offset = 0;
    parameter real s_conductance = 0;

    // follower, leakage, clamp and the pole at xo
    parameter real follower_current = 5e-6 from (0:inf);
    parameter real follower_beta = 500 from (0:inf);
    parameter real follower_vbe = 0.7;
    parameter real xo_leakage = 0;
    parameter real clamp_current = 25e-6 from [0:inf);
    parameter real clamp_threshold = 0.4;
    parameter real clamp_n = 1 from (0:inf);
    parameter real cxo = 1.6e-12 from [0:inf);

    // output mirror
    parameter real mirror_gain = 1;
    parameter real mirror_square = 0;
    parameter real mirror_offset = 0;
    parameter real mirror_conductance = 0;
    parameter real diode_vsg = 1.0;
    parameter real diode_slope = 100;
    parameter real standing_current = 1e-6 from [0:inf);
    parameter real floor_width = 1e-9 from (0:inf);

    parameter real quiescent_current = 100e-6 from [0:inf);

    // mismatch and trim of one part, zero in the fit
    // an input offset is the level of xb above vref at which that pair balances, at 27 C,
    // and scales with absolute temperature as an npn pair's offset does
    (* type="instance" *) parameter real ota1_input_offset = 0;
    (* type="instance" *) parameter real ota2_input_offset = 0;
    (* type="instance" *) parameter real ota3_input_offset = 0;
    // the copies' gain errors lumped on the i_comp copy into tail2, where the gain trim acts
    (* type="instance" *) parameter real gain_error = 0 from (-1:inf);

    real vt, scale, offset_scale, offset1, offset2, offset3;
    real warming, pin_spec, standing, i_pin, i_ac, i_line;
    real i_ff, i_b, i_comp, i_bias;
    real tail1, tail2, tail3;
    real d, share1, share2, share3;
    real base_xb, vbe, i_follower, i_clamp, i_xo;
    real drawn, vs, i_out, supply;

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

    analog function real diode;
        input v, spec, vth, n, vt;
        real v, spec, vth, n, vt;
        real u;
        begin
            u = softplus((v - vth) / (2 * n * vt));
            diode = spec * u * u;
        end
    endfunction

    // share y of the pair current, from d = 2 n V_T atanh(y) + R_E I_T y
    // the fixed-point step contracts by R_E I_T / 2 n V_T, below 0.05
    analog function real pair_share;
        input d, vt2, drop;
        real d, vt2, drop;
        real y;
        integer k;
        begin
            y = tanh(d / vt2);
            for (k = 0; k < 5; k = k + 1)
                y = tanh((d - drop * y) / vt2);
            pair_share = y;
        end
    endfunction

    analog begin
        vt = $vt;
        offset_scale = $temperature / (27 + `P_CELSIUS0);
        offset1 = ota1_input_offset * offset_scale;
        offset2 = ota2_input_offset * offset_scale;
        offset3 = ota3_input_offset * offset_scale;

        i_ff = diode(V(iff, vss), iff_spec, iff_vth, iff_n, vt);
        i_b = diode(V(ib, vss), ib_spec, ib_vth, ib_n, vt);
        i_comp = diode(V(icomp, vss), icomp_spec, icomp_vth, icomp_n, vt);
        i_bias = diode(V(ibias, vss), ibias_spec, ibias_vth, ibias_n, vt);
        scale = i_bias / ibias_nominal;

        // pin diode away from the fit temperature
        warming = $temperature - (fit_temperature + `P_CELSIUS0);
        pin_spec = iac_spec * pow($temperature / (fit_temperature + `P_CELSIUS0), iac_spec_exponent);
        i_pin = diode(V(iac, vss), pin_spec, iac_vth + iac_vth_tc * warming,
                      iac_n + iac_n_tc * warming, vt);
        // the standing current comes from the ptat trim current
        standing = scale * iac_standing * $temperature / (fit_temperature + `P_CELSIUS0);
        i_ac = i_pin - standing;
        i_line = line_gain * i_ac + scale * line_offset;

        tail1 = tail1_ratio * i_ff + tail1_offset;
        tail2 = tail2_ratio * i_b + (1 + gain_error) * tail2_comp_ratio * i_comp + tail2_offset;
        tail3 = tail3_ratio * i_b + tail3_offset;

        // xb above vref, through the follower
        d = V(xo, vss) - follower_vbe - vref;
        share1 = pair_share(d - offset1, 2 * pair_n * vt, pair_re * tail1);
        share2 = pair_share(d - offset2, 2 * pair_n * vt, pair_re * tail2);
        share3 = pair_share(d - offset3, 2 * pair_n * vt, pair_re * tail3);

        // bases on xb load the follower, and their current shifts its V_BE
        base_xb = (tail1 * (1 + share1) + tail2 * (1 + share2) + tail3 * (1 + share3))
                  / (2 * (pair_beta + 1));
        vbe = follower_vbe + vt * ln(1 + base_xb / (scale * follower_current));
        d = V(xo, vss) - vbe - vref;
        share1 = pair_share(d - offset1, 2 * pair_n * vt, pair_re * tail1);
        share2 = pair_share(d - offset2, 2 * pair_n * vt, pair_re * tail2);
        share3 = pair_share(d - offset3, 2 * pair_n * vt, pair_re * tail3);

        // xo: ota1 sinks, the follower base, leakage and the clamp
        i_follower = (scale * follower_current + base_xb) / (follower_beta + 1);
        i_clamp = scale * clamp_current / (1 + limexp((clamp_threshold - d) / (clamp_n * vt)));
        i_xo = xo_gain * tail1 * share1
               - tail1 * (xo_offset + xo_conductance * V(xo, vss))
               + i_follower + xo_leakage + i_clamp;

        // the follower saturates and holds xo below vdd in an overload
        i_xo = i_xo + 1e-5 * softplus((V(xo, vss) - V(vdd, vss) + 0.3) / 0.01);

        // ota2 sinks from s, ota3 (inputs crossed) sources into s
        drawn = s_gain * (tail2 * share2 - tail3 * share3);
        vs = V(vdd, vss) - diode_vsg - diode_slope * sqrt(softplus(drawn / floor_width) * floor_width
                                                          + scale * standing_current);
        drawn = drawn - (tail2 + tail3) * (s_offset + s_conductance * vs);

        // output mirror, which can only source
        i_out = mirror_gain * drawn + mirror_square * drawn * drawn + scale * mirror_offset
                + mirror_conductance * V(out, vss);
        i_out = floor_width * softplus(i_out / floor_width);

        supply = scale * quiescent_current + i_pin
                 + xo_gain * (tail1 * (1 - share1) + tail2 * (1 - share2))
                 + s_gain * tail3 * (1 + share3)
                 + floor_width * softplus(drawn / floor_width) + i_out;

        I(vdd, iac) <+ standing;
        I(iac, vss) <+ i_pin;
        I(vdd, xo) <+ i_line;
        I(iff, vss) <+ i_ff;
        I(ib, vss) <+ i_b;
        I(icomp, vss) <+ i_comp;
        I(ibias, vss) <+ i_bias;
        I(xo, vss) <+ i_xo + ddt(cxo * V(xo, vss));
        I(vdd, out) <+ i_out;
        I(vdd, vss) <+ supply - i_out;
    end
endmodule
