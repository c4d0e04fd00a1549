`include "constants.vams"
`include "disciplines.vams"

module halow_lna(rfin, out, c3, c2, c1, c0, track_a, track_b, strobe, det, a, b, dec);
    inout rfin, out;
    input c3, c2, c1, c0, track_a, track_b, strobe;
    output det, a, b, dec;
    electrical rfin, out, c3, c2, c1, c0, track_a, track_b, strobe, det, a, b, dec;
    electrical input_mid, gate, source, coil, channel;
    branch (input_mid, gate) input_coil;
    branch (out, coil) tank_coil;

    parameter real vdd = 1.2;

    // input network, a series r, l, c, and gm; the Miller path moves each with the tank's impedance
    // at the tone, in kilohm: r_in = r_in0 + r_in_re re(z_miller) + r_in_im im(z_miller)
    parameter real r_in0 = 46.0;
    parameter real r_in_re = 0.0;
    parameter real r_in_im = 0.0;
    parameter real l_in0 = 22.7e-9;
    parameter real l_in_re = 0.0;
    parameter real l_in_im = 0.0;
    parameter real c_in0 = 1.7e-12;
    parameter real c_in_re = 0.0;
    parameter real c_in_im = 0.0;
    parameter real r_loss = 16.0;
    parameter real r_bias = 20e3;
    parameter real gm0 = 10e-3;
    parameter real gm_re = 0.0;
    parameter real gm_im = 0.0;
    parameter real gamma = 1.0;

    // tank: coil with its series loss, parallel loss and the bank
    parameter real l_tank = 15e-9;
    parameter real r_coil = 10.6;
    parameter real r_tank = 2e3;
    parameter real c_zero = 1.7e-12;
    parameter real c_unit = 50e-15;

    // detector at the tone, on the envelope
    parameter real f_tone = 900e6;
    parameter real v_tone = 35.566e-3;
    parameter real r_source = 50.0;
    parameter real c_dc = 15e-12;
    parameter real c_det = 0.0;
    parameter real d_idle = 0.05;
    parameter real k_det = 1.0;
    parameter real p_det = 1.3;
    parameter real tau_det = 20e-9;

    // holds and latch, with v_resolve the comparator's tanh width, a numerical setting
    parameter real r_switch = 3e3;
    parameter real c_hold = 1e-12;
    parameter real g_leak = 1e-12;
    parameter real vos_mv = 0.0;
    parameter real v_resolve = 0.1e-3;

    real b0, b1, b2, b3, n, r_in, l_in, c_in, gm, c_tank, l_source, w, coil_mag;
    real y_re, y_im, miller_re, miller_im, z_tank, z_re, z_im, amplitude, level;
    real tracking_a, tracking_b;

    analog function real fraction;
        input v, full;
        real v, full;
        fraction = min(max(v / full, 0.0), 1.0);
    endfunction

    analog begin
        b0 = fraction(V(c0), vdd);
        b1 = fraction(V(c1), vdd);
        b2 = fraction(V(c2), vdd);
        b3 = fraction(V(c3), vdd);
        n = b0 + 2 * b1 + 4 * b2 + 8 * b3;

        c_tank = c_zero + c_unit * n;

        // tank admittance at the tone
        w = 2 * `M_PI * f_tone;
        coil_mag = r_coil * r_coil + w * w * l_tank * l_tank;
        y_re = 1 / r_tank + r_coil / coil_mag;
        y_im = w * c_tank - w * l_tank / coil_mag;
        miller_re = 1e-3 * y_re / (y_re * y_re + y_im * y_im);
        miller_im = -1e-3 * y_im / (y_re * y_re + y_im * y_im);

        r_in = r_in0 + r_in_re * miller_re + r_in_im * miller_im;
        l_in = l_in0 + l_in_re * miller_re + l_in_im * miller_im;
        c_in = c_in0 + c_in_re * miller_re + c_in_im * miller_im;
        gm = gm0 + gm_re * miller_re + gm_im * miller_im;

        // input: only the coil loss is noisy, the rest of r_in is gm ls / ct
        I(rfin, input_mid) <+ V(rfin, input_mid) / r_in;
        I(rfin, input_mid) <+ white_noise(4 * `P_K * $temperature * r_loss / (r_in * r_in), "input loss");
        V(input_coil) <+ l_in * ddt(I(input_coil));
        I(gate, source) <+ c_in * ddt(V(gate, source));
        I(gate) <+ V(gate) / r_bias + white_noise(4 * `P_K * $temperature / r_bias, "bias");

        // channel noise, in amperes on a 1 ohm node so that the output and the input loop share it
        I(channel) <+ V(channel) + white_noise(4 * `P_K * $temperature * gamma * gm, "channel");

        // the channel noise also flows through ls, whose share of the loop is l_source = (r_in - r_loss) ct / gm
        l_source = (r_in - r_loss) * c_in / gm;
        V(source) <+ l_source * ddt(V(channel));

        // m1 into the tank
        I(out) <+ gm * V(gate, source) + V(channel);
        I(out) <+ V(out) / r_tank + c_tank * ddt(V(out));
        I(out) <+ white_noise(4 * `P_K * $temperature / r_tank, "tank loss");
        V(tank_coil) <+ l_tank * ddt(I(tank_coil));
        I(coil) <+ V(coil) / r_coil;
        I(coil) <+ white_noise(4 * `P_K * $temperature / r_coil, "coil loss");

        // tank amplitude at the tone from the same elements, v_tone gm |z_tank| / (w c_in |z_source + z_in|),
        // with the detector's large-signal input capacitance on the tank
        z_re = r_source + r_in;
        z_im = w * l_in - 1 / (w * c_in) - 1 / (w * c_dc);
        z_tank = 1 / sqrt(y_re * y_re + (y_im + w * c_det) * (y_im + w * c_det));
        amplitude = v_tone * gm * z_tank / (w * c_in * sqrt(z_re * z_re + z_im * z_im));

        // detector law fitted near the best code, through one lag
        level = d_idle + k_det * pow(amplitude, p_det);
        I(det) <+ V(det) - level + tau_det * ddt(V(det));

        // each hold follows det while its track is high, and floats but for its leak while the
        // track is low. both holds are copies of one cell, so a held-level error shifts both
        // alike and drops out of the comparison, and the model carries none.
        tracking_a = fraction(V(track_a), vdd);
        I(a) <+ tracking_a * (V(a) - V(det)) / r_switch;
        I(a) <+ g_leak * (V(a) - V(det)) + c_hold * ddt(V(a));

        tracking_b = fraction(V(track_b), vdd);
        I(b) <+ tracking_b * (V(b) - V(det)) / r_switch;
        I(b) <+ g_leak * (V(b) - V(det)) + c_hold * ddt(V(b));

        // strobe is a pin only: the comparison is continuous, and the search reads it as the
        // strobe cycle ends
        V(dec) <+ vdd / 2 * (1 + tanh((V(a) - V(b) - vos_mv * 1e-3) / v_resolve));
    end
endmodule
