// Phase-domain delay line with the sampler readings taken from each tap's wrapped phase.
`include "disciplines.vams"
`include "constants.vams"

module ulutaps_line(c3, c2, c1, c0, vreg, temp, period, shift, tau, err, late, g0, g1, g2, g3, mon_early, mon_late);
    input c3, c2, c1, c0, vreg, temp, period, shift;
    output tau, err, late, g0, g1, g2, g3, mon_early, mon_late;
    electrical c3, c2, c1, c0, vreg, temp, period, shift, tau, err, late, g0, g1, g2, g3, mon_early, mon_late;

    // DELAY AGAINST CODE at vref and the reference temperature
    parameter real d0 = 100e-12;
    parameter real d1 = 100e-12;
    parameter real d2 = 100e-12;
    parameter real d3 = 100e-12;
    parameter real d4 = 100e-12;
    parameter real d5 = 100e-12;
    parameter real d6 = 100e-12;
    parameter real d7 = 100e-12;
    parameter real d8 = 100e-12;
    parameter real d9 = 100e-12;
    parameter real d10 = 100e-12;
    parameter real d11 = 100e-12;
    parameter real d12 = 100e-12;
    parameter real d13 = 100e-12;
    parameter real d14 = 100e-12;
    parameter real d15 = 100e-12;
    // SUPPLY SENSITIVITY SCALE against code
    parameter real s0 = 1.0;
    parameter real s1 = 1.0;
    parameter real s2 = 1.0;
    parameter real s3 = 1.0;
    parameter real s4 = 1.0;
    parameter real s5 = 1.0;
    parameter real s6 = 1.0;
    parameter real s7 = 1.0;
    parameter real s8 = 1.0;
    parameter real s9 = 1.0;
    parameter real s10 = 1.0;
    parameter real s11 = 1.0;
    parameter real s12 = 1.0;
    parameter real s13 = 1.0;
    parameter real s14 = 1.0;
    parameter real s15 = 1.0;
    // ln(tau/D) = o(T) + s(code) k(T) P(x), x = ln(vreg/vref), P = a1 x + a2 x^2 inside [xlow, xhigh]
    // and carried on along its tangent beyond
    parameter real vref = 0.55;
    parameter real a1 = -1.3;
    parameter real a2 = 0.0;
    parameter real xlow = -0.5;
    parameter real xhigh = 0.3;
    parameter real vfloor = 0.05;
    parameter real ta = -40.0;
    parameter real tb = 25.0;
    parameter real tc = 125.0;
    parameter real oa = 0.0;
    parameter real ob = 0.0;
    parameter real oc = 0.0;
    parameter real ka = 1.0;
    parameter real kb = 1.0;
    parameter real kc = 1.0;
    // SAMPLERS
    parameter real window = 5e-12;    // monitor half window
    parameter real sharpness = 0.05e-12;
    parameter real vth = 0.35;        // code inputs
    parameter real vhigh = 0.7;       // logic outputs

    integer code;
    real delay, scale, x, xedge, shape, offset, gain, t_ref, p_shift, tap8, tau_s;

    // Piecewise linear in temperature, held beyond the end points
    analog function real tinterp;
        input t, t0, t1, t2, y0, y1, y2;
        real t, t0, t1, t2, y0, y1, y2;
        begin
            if (t <= t0) tinterp = y0;
            else if (t < t1 && t1 > t0) tinterp = y0 + (y1 - y0) * (t - t0) / (t1 - t0);
            else if (t < t2 && t2 > t1) tinterp = y1 + (y2 - y1) * (t - t1) / (t2 - t1);
            else if (t < t1) tinterp = y1;
            else tinterp = y2;
        end
    endfunction

    // High when the reference, read at phase p of period t, is in its first half
    analog function real reads;
        input p, t, w;
        real p, t, w;
        begin
            reads = 0.5 + 0.5 * tanh(sin(2 * `M_PI * p / t) * t / (2 * `M_PI * w));
        end
    endfunction

    analog begin
        code = 0;
        if (V(c0) > vth) code = code + 1;
        if (V(c1) > vth) code = code + 2;
        if (V(c2) > vth) code = code + 4;
        if (V(c3) > vth) code = code + 8;

        case (code)
            0: delay = d0;
            1: delay = d1;
            2: delay = d2;
            3: delay = d3;
            4: delay = d4;
            5: delay = d5;
            6: delay = d6;
            7: delay = d7;
            8: delay = d8;
            9: delay = d9;
            10: delay = d10;
            11: delay = d11;
            12: delay = d12;
            13: delay = d13;
            14: delay = d14;
            15: delay = d15;
        endcase
        case (code)
            0: scale = s0;
            1: scale = s1;
            2: scale = s2;
            3: scale = s3;
            4: scale = s4;
            5: scale = s5;
            6: scale = s6;
            7: scale = s7;
            8: scale = s8;
            9: scale = s9;
            10: scale = s10;
            11: scale = s11;
            12: scale = s12;
            13: scale = s13;
            14: scale = s14;
            15: scale = s15;
        endcase

        x = ln(max(V(vreg), vfloor) / vref);
        xedge = min(max(x, xlow), xhigh);
        shape = a1 * xedge + a2 * xedge * xedge + (a1 + 2 * a2 * xedge) * (x - xedge);
        offset = tinterp(V(temp), ta, tb, tc, oa, ob, oc);
        gain = tinterp(V(temp), ta, tb, tc, ka, kb, kc);
        tau_s = delay * exp(offset + scale * gain * shape);

        // Period and phase shift arrive in ns
        t_ref = max(V(period), 1e-3) * 1e-9;
        p_shift = V(shift) * 1e-9;
        tap8 = tau_s + p_shift;

        V(tau) <+ tau_s * 1e9;
        V(err) <+ (tap8 - t_ref) * 1e9;
        V(late) <+ vhigh * (1 - reads(-tap8, t_ref, sharpness));
        V(g0) <+ vhigh * reads(-2 * tau_s / 8, t_ref, sharpness);
        V(g1) <+ vhigh * reads(-3 * tau_s / 8, t_ref, sharpness);
        V(g2) <+ vhigh * reads(-5 * tau_s / 8, t_ref, sharpness);
        V(g3) <+ vhigh * reads(-6 * tau_s / 8, t_ref, sharpness);
        V(mon_early) <+ vhigh * reads(-window - tap8, t_ref, sharpness);
        V(mon_late) <+ vhigh * reads(window - tap8, t_ref, sharpness);
    end
endmodule
