// Regulator: the measured vreg(vctrl) curve, dropout included, behind one pole.
`include "disciplines.vams"
`include "constants.vams"

module ulutaps_regulator(vctrl, vreg, temp);
    input vctrl, temp;
    output vreg;
    electrical vctrl, vreg, temp;

    // VREG AGAINST VCTRL on the grid u0 + i du, at temperatures ta, tb and tc
    parameter real u0 = 0.0;
    parameter real du = 0.025;
    parameter real ra0 = 0.0;
    parameter real ra1 = 0.0;
    parameter real ra2 = 0.0;
    parameter real ra3 = 0.0;
    parameter real ra4 = 0.0;
    parameter real ra5 = 0.0;
    parameter real ra6 = 0.0;
    parameter real ra7 = 0.0;
    parameter real ra8 = 0.0;
    parameter real ra9 = 0.0;
    parameter real ra10 = 0.0;
    parameter real ra11 = 0.0;
    parameter real ra12 = 0.0;
    parameter real ra13 = 0.0;
    parameter real ra14 = 0.0;
    parameter real ra15 = 0.0;
    parameter real ra16 = 0.0;
    parameter real ra17 = 0.0;
    parameter real ra18 = 0.0;
    parameter real ra19 = 0.0;
    parameter real ra20 = 0.0;
    parameter real ra21 = 0.0;
    parameter real ra22 = 0.0;
    parameter real ra23 = 0.0;
    parameter real ra24 = 0.0;
    parameter real ra25 = 0.0;
    parameter real ra26 = 0.0;
    parameter real ra27 = 0.0;
    parameter real ra28 = 0.0;
    parameter real rb0 = 0.0;
    parameter real rb1 = 0.0;
    parameter real rb2 = 0.0;
    parameter real rb3 = 0.0;
    parameter real rb4 = 0.0;
    parameter real rb5 = 0.0;
    parameter real rb6 = 0.0;
    parameter real rb7 = 0.0;
    parameter real rb8 = 0.0;
    parameter real rb9 = 0.0;
    parameter real rb10 = 0.0;
    parameter real rb11 = 0.0;
    parameter real rb12 = 0.0;
    parameter real rb13 = 0.0;
    parameter real rb14 = 0.0;
    parameter real rb15 = 0.0;
    parameter real rb16 = 0.0;
    parameter real rb17 = 0.0;
    parameter real rb18 = 0.0;
    parameter real rb19 = 0.0;
    parameter real rb20 = 0.0;
    parameter real rb21 = 0.0;
    parameter real rb22 = 0.0;
    parameter real rb23 = 0.0;
    parameter real rb24 = 0.0;
    parameter real rb25 = 0.0;
    parameter real rb26 = 0.0;
    parameter real rb27 = 0.0;
    parameter real rb28 = 0.0;
    parameter real rc0 = 0.0;
    parameter real rc1 = 0.0;
    parameter real rc2 = 0.0;
    parameter real rc3 = 0.0;
    parameter real rc4 = 0.0;
    parameter real rc5 = 0.0;
    parameter real rc6 = 0.0;
    parameter real rc7 = 0.0;
    parameter real rc8 = 0.0;
    parameter real rc9 = 0.0;
    parameter real rc10 = 0.0;
    parameter real rc11 = 0.0;
    parameter real rc12 = 0.0;
    parameter real rc13 = 0.0;
    parameter real rc14 = 0.0;
    parameter real rc15 = 0.0;
    parameter real rc16 = 0.0;
    parameter real rc17 = 0.0;
    parameter real rc18 = 0.0;
    parameter real rc19 = 0.0;
    parameter real rc20 = 0.0;
    parameter real rc21 = 0.0;
    parameter real rc22 = 0.0;
    parameter real rc23 = 0.0;
    parameter real rc24 = 0.0;
    parameter real rc25 = 0.0;
    parameter real rc26 = 0.0;
    parameter real rc27 = 0.0;
    parameter real rc28 = 0.0;
    parameter real ta = -40.0;
    parameter real tb = 25.0;
    parameter real tc = 125.0;
    parameter real pole = 0.1e-9;     // time constant
    parameter real rout = 1.0;

    integer i;
    real share, low_a, low_b, low_c, high_a, high_b, high_c, low, high, target;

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
        share = (V(vctrl) - u0) / du;
        i = floor(share);
        if (i < 0) i = 0;
        if (i > 27) i = 27;
        share = min(max(share - i, 0.0), 1.0);

        case (i)
            0: low_a = ra0;
            1: low_a = ra1;
            2: low_a = ra2;
            3: low_a = ra3;
            4: low_a = ra4;
            5: low_a = ra5;
            6: low_a = ra6;
            7: low_a = ra7;
            8: low_a = ra8;
            9: low_a = ra9;
            10: low_a = ra10;
            11: low_a = ra11;
            12: low_a = ra12;
            13: low_a = ra13;
            14: low_a = ra14;
            15: low_a = ra15;
            16: low_a = ra16;
            17: low_a = ra17;
            18: low_a = ra18;
            19: low_a = ra19;
            20: low_a = ra20;
            21: low_a = ra21;
            22: low_a = ra22;
            23: low_a = ra23;
            24: low_a = ra24;
            25: low_a = ra25;
            26: low_a = ra26;
            27: low_a = ra27;
        endcase
        case (i)
            0: low_b = rb0;
            1: low_b = rb1;
            2: low_b = rb2;
            3: low_b = rb3;
            4: low_b = rb4;
            5: low_b = rb5;
            6: low_b = rb6;
            7: low_b = rb7;
            8: low_b = rb8;
            9: low_b = rb9;
            10: low_b = rb10;
            11: low_b = rb11;
            12: low_b = rb12;
            13: low_b = rb13;
            14: low_b = rb14;
            15: low_b = rb15;
            16: low_b = rb16;
            17: low_b = rb17;
            18: low_b = rb18;
            19: low_b = rb19;
            20: low_b = rb20;
            21: low_b = rb21;
            22: low_b = rb22;
            23: low_b = rb23;
            24: low_b = rb24;
            25: low_b = rb25;
            26: low_b = rb26;
            27: low_b = rb27;
        endcase
        case (i)
            0: low_c = rc0;
            1: low_c = rc1;
            2: low_c = rc2;
            3: low_c = rc3;
            4: low_c = rc4;
            5: low_c = rc5;
            6: low_c = rc6;
            7: low_c = rc7;
            8: low_c = rc8;
            9: low_c = rc9;
            10: low_c = rc10;
            11: low_c = rc11;
            12: low_c = rc12;
            13: low_c = rc13;
            14: low_c = rc14;
            15: low_c = rc15;
            16: low_c = rc16;
            17: low_c = rc17;
            18: low_c = rc18;
            19: low_c = rc19;
            20: low_c = rc20;
            21: low_c = rc21;
            22: low_c = rc22;
            23: low_c = rc23;
            24: low_c = rc24;
            25: low_c = rc25;
            26: low_c = rc26;
            27: low_c = rc27;
        endcase
        case (i + 1)
            1: begin high_a = ra1; high_b = rb1; high_c = rc1; end
            2: begin high_a = ra2; high_b = rb2; high_c = rc2; end
            3: begin high_a = ra3; high_b = rb3; high_c = rc3; end
            4: begin high_a = ra4; high_b = rb4; high_c = rc4; end
            5: begin high_a = ra5; high_b = rb5; high_c = rc5; end
            6: begin high_a = ra6; high_b = rb6; high_c = rc6; end
            7: begin high_a = ra7; high_b = rb7; high_c = rc7; end
            8: begin high_a = ra8; high_b = rb8; high_c = rc8; end
            9: begin high_a = ra9; high_b = rb9; high_c = rc9; end
            10: begin high_a = ra10; high_b = rb10; high_c = rc10; end
            11: begin high_a = ra11; high_b = rb11; high_c = rc11; end
            12: begin high_a = ra12; high_b = rb12; high_c = rc12; end
            13: begin high_a = ra13; high_b = rb13; high_c = rc13; end
            14: begin high_a = ra14; high_b = rb14; high_c = rc14; end
            15: begin high_a = ra15; high_b = rb15; high_c = rc15; end
            16: begin high_a = ra16; high_b = rb16; high_c = rc16; end
            17: begin high_a = ra17; high_b = rb17; high_c = rc17; end
            18: begin high_a = ra18; high_b = rb18; high_c = rc18; end
            19: begin high_a = ra19; high_b = rb19; high_c = rc19; end
            20: begin high_a = ra20; high_b = rb20; high_c = rc20; end
            21: begin high_a = ra21; high_b = rb21; high_c = rc21; end
            22: begin high_a = ra22; high_b = rb22; high_c = rc22; end
            23: begin high_a = ra23; high_b = rb23; high_c = rc23; end
            24: begin high_a = ra24; high_b = rb24; high_c = rc24; end
            25: begin high_a = ra25; high_b = rb25; high_c = rc25; end
            26: begin high_a = ra26; high_b = rb26; high_c = rc26; end
            27: begin high_a = ra27; high_b = rb27; high_c = rc27; end
            28: begin high_a = ra28; high_b = rb28; high_c = rc28; end
        endcase

        low = tinterp(V(temp), ta, tb, tc, low_a, low_b, low_c);
        high = tinterp(V(temp), ta, tb, tc, high_a, high_b, high_c);
        target = low + share * (high - low);

        I(vreg) <+ (V(vreg) - target) / rout + pole / rout * ddt(V(vreg));
    end
endmodule
