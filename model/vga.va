// yelder-vga behavioural model

`include "constants.vams"
`include "disciplines.vams"

module vga_model(vinp, vinn, voutp, voutn, vctrl, ibias, vdd, vss);
    inout vinp, vinn, voutp, voutn, vctrl, ibias, vdd, vss;
    electrical vinp, vinn, voutp, voutn, vctrl, ibias, vdd, vss;
    electrical vlag, x1, x2, o1, o2, n1, n2, ls1, ls2, vi, cor;

    // generator: ln r against VCTRL at the pin
    parameter real v_bot = 0.333 from (0:inf);
    parameter real v_top = 1.235 from (0:inf);
    parameter real v_round = 0.008 from (0:0.2);
    parameter real y_max = 0.434 from (0:1);
    parameter real k_num = 0.492 from (0:inf);
    parameter real k_den = 0.300 from (0:inf);
    parameter real ln_r0 = -0.135;
    parameter real r_w = 2.13e6 from (0:inf);

    // control lag: exp(ctl_0) (u + 0.01)^ctl_1 (1.01 - u)^ctl_2, u the window position
    parameter real ctl_0 = -14, ctl_1 = -0.6, ctl_2 = -0.5;

    // pins
    parameter real r_bias = 60e3 from (0:inf);
    parameter real c_in0 = 12e-12 from [0:inf);
    parameter real c_in1 = 0;
    parameter real c_in2 = 0;

    // stage 1: gain (dB), pole time constant (s), transfer, noise, ln of the control lag, against x = ln r
    parameter real x1_lo = -1.2;
    parameter real x1_hi = 1.3;
    parameter real g1_0 = 10, g1_1 = 8, g1_2 = 0, g1_3 = 0;
    parameter real p1_0 = 1e-8, p1_1 = 0, p1_2 = 0, p1_3 = 0;
    parameter real exp1_0 = -2.5, exp1_1 = 0, exp1_2 = 0;
    parameter real off1_0 = -3.5, off1_1 = 0, off1_2 = 0;
    parameter real smax1_0 = -0.7, smax1_1 = 0, smax1_2 = 0;
    parameter real en1 = 7e-9 from [0:inf);
    parameter real fc1 = 1e4 from [0:inf);
    parameter real lag1_0 = -14.5, lag1_1 = 0, lag1_2 = 0;

    // stage 2: the same, and the output common mode
    parameter real x2_lo = -1.2;
    parameter real x2_hi = 1.3;
    parameter real g2_0 = 10, g2_1 = 8, g2_2 = 0, g2_3 = 0;
    parameter real p2_0 = 1e-8, p2_1 = 0, p2_2 = 0, p2_3 = 0;
    parameter real exp2_0 = -2.5, exp2_1 = 0, exp2_2 = 0;
    parameter real off2_0 = -3.5, off2_1 = 0, off2_2 = 0;
    parameter real smax2_0 = -0.7, smax2_1 = 0, smax2_2 = 0;
    parameter real en2 = 20e-9 from [0:inf);
    parameter real fc2 = 1e4 from [0:inf);
    parameter real lag2_0 = -14.5, lag2_1 = 0, lag2_2 = 0;
    parameter real vocm = 1.2;
    parameter real cmr_0 = 0.1, cmr_1 = 0, cmr_2 = 0;
    parameter real cmd_0 = 0.5, cmd_1 = 0, cmd_2 = 0;
    parameter real cmp_0 = 0, cmp_1 = 0, cmp_2 = 0;

    // DC-offset canceller: sense low-pass, transconductor, integrator, correction driver
    parameter real f_sense1 = 1e6 from (0:inf);
    parameter real f_sense2 = 3e7 from (0:inf);
    parameter real g_sense = 0.7e-6;
    parameter real i_sense = 0.33e-6 from (0:inf);
    parameter real n_sense = 4 from (0:inf);
    parameter real c_int = 24e-12 from (0:inf);
    parameter real r_int = 1.2e8 from (0:inf);
    parameter real vi_hi = 0.3 from (0:inf);
    parameter real vi_lo = -0.3 from (-inf:0);
    parameter real soft_hi = 0.03 from (0:inf);
    parameter real soft_lo = 0.03 from (0:inf);
    parameter real alpha = -0.35;
    parameter real f_cor = 1.3e6 from (0:inf);
    parameter real k_prop = 0;
    // correction referred to stage 1's input, against x = ln r
    parameter real kcor_0 = 0.05, kcor_1 = 0, kcor_2 = 0;

    real u, y, ln_r, xa, xb, gain1, gain2, fp1, fp2, drive, q, tau_ctrl;
    real expansion, turnoff, limit, vod1, vod2, rise, vin_d, sense, leak;

    // ln(1 + e^z) without overflow
    analog function real softplus;
        input z;
        real z;
        begin
            softplus = max(z, 0) + ln(1 + exp(-abs(z)));
        end
    endfunction

    // ln(ln(1 + e^z)), which is z itself far below zero, where ln(1 + e^z) underflows
    analog function real ln_softplus;
        input z;
        real z;
        begin
            if (z < -30)
                ln_softplus = z;
            else
                ln_softplus = ln(softplus(z));
        end
    endfunction

    analog function real soft_clamp;
        input x, width;
        real x, width;
        begin
            soft_clamp = width * (softplus(x / width) - softplus((x - 1) / width));
        end
    endfunction

    // the pair steers a share s of the load current; each load's log voltage is floored softly
    analog function real transfer;
        input drive, expansion, turnoff, limit;
        real drive, expansion, turnoff, limit, s, norm, q;
        begin
            s = limit * tanh(drive / (expansion * limit));
            norm = softplus(1 / turnoff);
            q = 1 / (turnoff * (1 + exp(-1 / turnoff)) * norm);
            transfer = 0.5 * expansion / q * (ln_softplus((1 + s) / turnoff)
                                              - ln_softplus((1 - s) / turnoff));
        end
    endfunction

    analog begin
        // control lag, slowest near the window's ends, then the pseudo-exponential law
        // The 0.01 keeps the lag finite where the window clamps u to 0 or 1.
        u = soft_clamp((V(vlag) - v_bot) / (v_top - v_bot), v_round);
        tau_ctrl = exp(ctl_0) * pow(u + 0.01, ctl_1) * pow(1.01 - u, ctl_2);
        I(vlag) <+ ddt(V(vlag)) + (V(vlag) - V(vctrl, vss)) / tau_ctrl;
        y = y_max * (2 * u - 1);
        ln_r = ln_r0 + ln(k_num + (1 + y) * (1 + y)) - ln(k_den + (1 - y) * (1 - y));

        // each stage follows ln r with its own lag
        xa = min(max(V(x1), x1_lo), x1_hi);
        xb = min(max(V(x2), x2_lo), x2_hi);
        I(x1) <+ ddt(V(x1)) + (V(x1) - ln_r) / exp(lag1_0 + xa * (lag1_1 + xa * lag1_2));
        I(x2) <+ ddt(V(x2)) + (V(x2) - ln_r) / exp(lag2_0 + xb * (lag2_1 + xb * lag2_2));

        // canceller: the outputs through the sense low-pass
        I(ls1) <+ ddt(V(ls1)) + `M_TWO_PI * f_sense1 * (V(ls1) - V(voutp, voutn));
        I(ls2) <+ ddt(V(ls2)) + `M_TWO_PI * f_sense2 * (V(ls2) - V(ls1));

        // transconductor into the integrator, whose output conductance rises at the ends of its swing
        sense = g_sense * V(ls2) / pow(1 + pow(abs(g_sense * V(ls2) / i_sense), n_sense), 1 / n_sense);
        leak = (V(vi) + soft_hi * (limexp((V(vi) - vi_hi) / soft_hi) - exp(-vi_hi / soft_hi))
                - soft_lo * (limexp((vi_lo - V(vi)) / soft_lo) - exp(vi_lo / soft_lo))) / r_int;
        I(vi) <+ c_int * ddt(V(vi)) + leak - sense;

        // correction driver: the integrator's voltage, a proportional path from the sense current
        // (through C_I into DR), one pole; then the correction referred to stage 1's input
        I(cor) <+ ddt(V(cor)) + `M_TWO_PI * f_cor * (V(cor) - alpha * V(vi) - k_prop * sense);

        // stage 1: input noise, correction, large-signal transfer, pole
        I(n1) <+ V(n1);
        I(n1) <+ white_noise(en1 * en1, "stage1_white");
        I(n1) <+ flicker_noise(en1 * en1 * fc1, 1, "stage1_flicker");
        vin_d = V(vinp, vinn) + V(n1) + (kcor_0 + xa * (kcor_1 + xa * kcor_2)) * V(cor);
        gain1 = pow(10, (g1_0 + xa * (g1_1 + xa * (g1_2 + xa * g1_3))) / 20);
        expansion = exp(exp1_0 + xa * (exp1_1 + xa * exp1_2));
        turnoff = exp(off1_0 + xa * (off1_1 + xa * off1_2));
        limit = 1 + exp(smax1_0 + xa * (smax1_1 + xa * smax1_2));
        vod1 = transfer(gain1 * vin_d, expansion, turnoff, limit);
        fp1 = 1 / (`M_TWO_PI * max(p1_0 + xa * (p1_1 + xa * (p1_2 + xa * p1_3)), 1e-10));
        I(o1) <+ ddt(V(o1)) + `M_TWO_PI * fp1 * (V(o1) - vod1);

        // stage 2: input noise, large-signal transfer, pole
        I(n2) <+ V(n2);
        I(n2) <+ white_noise(en2 * en2, "stage2_white");
        I(n2) <+ flicker_noise(en2 * en2 * fc2, 1, "stage2_flicker");
        gain2 = pow(10, (g2_0 + xb * (g2_1 + xb * (g2_2 + xb * g2_3))) / 20);
        expansion = exp(exp2_0 + xb * (exp2_1 + xb * exp2_2));
        turnoff = exp(off2_0 + xb * (off2_1 + xb * off2_2));
        limit = 1 + exp(smax2_0 + xb * (smax2_1 + xb * smax2_2));
        drive = gain2 * (V(o1) + V(n2));
        vod2 = transfer(drive, expansion, turnoff, limit);
        fp2 = 1 / (`M_TWO_PI * max(p2_0 + xb * (p2_1 + xb * (p2_2 + xb * p2_3)), 1e-10));
        I(o2) <+ ddt(V(o2)) + `M_TWO_PI * fp2 * (V(o2) - vod2);

        // output common mode rises with the drive (one load turning off)
        q = pow(drive * drive / pow(cmd_0 + xb * (cmd_1 + xb * cmd_2), 2),
                1 + max(cmp_0 + xb * (cmp_1 + xb * cmp_2), 0) / 2);
        rise = (cmr_0 + xb * (cmr_1 + xb * cmr_2)) * q / (1 + q);
        V(voutp, vss) <+ vocm + rise + V(o2) / 2;
        V(voutn, vss) <+ vocm + rise - V(o2) / 2;

        // pins: input capacitance, VCTRL and IBIAS loads
        I(vinp, vss) <+ ddt((c_in0 + xa * (c_in1 + xa * c_in2)) * V(vinp, vss));
        I(vinn, vss) <+ ddt((c_in0 + xa * (c_in1 + xa * c_in2)) * V(vinn, vss));
        I(vctrl, vss) <+ v_round * (v_top - v_bot) * softplus((V(vctrl, vss) - v_bot) / (v_round * (v_top - v_bot))) / r_w;
        I(ibias, vss) <+ V(ibias, vss) / r_bias;
    end
endmodule
