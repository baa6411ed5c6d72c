// Charge pump as its average current, and the code-switched loop filter with its preset switch.
`include "disciplines.vams"
`include "constants.vams"

module ulutaps_pump(vctrl, mid, c3, c2, c1, c0, preset, pump_on, vreg, temp, period, err, rail_low, rail_high);
    inout vctrl, mid;
    input c3, c2, c1, c0, preset, pump_on, vreg, temp, period, err;
    output rail_low, rail_high;
    electrical vctrl, mid, c3, c2, c1, c0, preset, pump_on, vreg, temp, period, err, rail_low, rail_high;

    // FILTER CAPACITANCE against code
    parameter real cl0 = 300e-15;
    parameter real cl1 = 300e-15;
    parameter real cl2 = 300e-15;
    parameter real cl3 = 300e-15;
    parameter real cl4 = 300e-15;
    parameter real cl5 = 300e-15;
    parameter real cl6 = 300e-15;
    parameter real cl7 = 300e-15;
    parameter real cl8 = 300e-15;
    parameter real cl9 = 300e-15;
    parameter real cl10 = 300e-15;
    parameter real cl11 = 300e-15;
    parameter real cl12 = 300e-15;
    parameter real cl13 = 300e-15;
    parameter real cl14 = 300e-15;
    parameter real cl15 = 300e-15;
    // PUMP: Ich = i0 + i1 (vreg - vi) + i2 (vreg - vi)^2, offset charge q0 + q1 (vctrl - vq) a cycle
    parameter real ta = -40.0;
    parameter real tb = 25.0;
    parameter real tc = 125.0;
    parameter real vi = 0.55;
    parameter real i0a = 25e-6;
    parameter real i0b = 25e-6;
    parameter real i0c = 25e-6;
    parameter real i1a = 0.0;
    parameter real i1b = 0.0;
    parameter real i1c = 0.0;
    parameter real i2a = 0.0;
    parameter real i2b = 0.0;
    parameter real i2c = 0.0;
    parameter real q0a = 0.0;
    parameter real q0b = 0.0;
    parameter real q0c = 0.0;
    parameter real q1a = 0.0;
    parameter real q1b = 0.0;
    parameter real q1c = 0.0;
    parameter real vq = 0.3;
    // PRESET SWITCH AND RAIL FLAGS
    parameter real rpreset = 1e3;
    parameter real vth = 0.35;
    parameter real low_level = 0.07;
    parameter real high_level = 0.63;
    parameter real vhigh = 0.7;
    parameter real flag_width = 1e-3;

    integer code;
    real cl, on, closed, t_ref, error, wrapped, dv, charge, ich;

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

    analog begin
        code = 0;
        if (V(c0) > vth) code = code + 1;
        if (V(c1) > vth) code = code + 2;
        if (V(c2) > vth) code = code + 4;
        if (V(c3) > vth) code = code + 8;

        case (code)
            0: cl = cl0;
            1: cl = cl1;
            2: cl = cl2;
            3: cl = cl3;
            4: cl = cl4;
            5: cl = cl5;
            6: cl = cl6;
            7: cl = cl7;
            8: cl = cl8;
            9: cl = cl9;
            10: cl = cl10;
            11: cl = cl11;
            12: cl = cl12;
            13: cl = cl13;
            14: cl = cl14;
            15: cl = cl15;
        endcase

        on = 0.5 + 0.5 * tanh((V(pump_on) - vth) / 0.02);
        closed = 0.5 + 0.5 * tanh((V(preset) - vth) / 0.02);

        // The detector's error wraps to the nearest period, as at a harmonic lock
        t_ref = max(V(period), 1e-3) * 1e-9;
        error = V(err) * 1e-9;
        wrapped = error - t_ref * floor(error / t_ref + 0.5);

        dv = V(vreg) - vi;
        ich = max(tinterp(V(temp), ta, tb, tc, i0a, i0b, i0c) + tinterp(V(temp), ta, tb, tc, i1a, i1b, i1c) * dv
                  + tinterp(V(temp), ta, tb, tc, i2a, i2b, i2c) * dv * dv, 0.0);
        charge = tinterp(V(temp), ta, tb, tc, q0a, q0b, q0c)
                 + tinterp(V(temp), ta, tb, tc, q1a, q1b, q1c) * (V(vctrl) - vq);

        I(vctrl) <+ cl * ddt(V(vctrl));
        I(vctrl) <+ -on * (ich * wrapped + charge) / t_ref;
        I(vctrl, mid) <+ closed * V(vctrl, mid) / rpreset;

        V(rail_low) <+ vhigh * (0.5 + 0.5 * tanh((low_level - V(vctrl)) / flag_width));
        V(rail_high) <+ vhigh * (0.5 + 0.5 * tanh((V(vctrl) - high_level) / flag_width));
    end
endmodule
