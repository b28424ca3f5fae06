// refosc behavioural model

`include "disciplines.vams"
`include "constants.vams"

module refosc_model(tankp, tankn, outp, outn, vtune, band0, band1, band2, settle, vdd, vddl, vss);
    inout tankp, tankn, outp, outn, vtune, band0, band1, band2, settle, vdd, vddl, vss;
    electrical tankp, tankn, outp, outn, vtune, band0, band1, band2, settle, vdd, vddl, vss;
    electrical glp, gln, ghp, ghn, xlp, xln, xhp, xhn, vbl, vbh;

    // Blend eight per-code values with the smooth band bits, exact at every code
    analog function real per_code;
        input b0, b1, b2, v0, v1, v2, v3, v4, v5, v6, v7;
        real b0, b1, b2, v0, v1, v2, v3, v4, v5, v6, v7;
        real low, high;
        begin
            low = (1 - b1) * ((1 - b0) * v0 + b0 * v1) + b1 * ((1 - b0) * v2 + b0 * v3);
            high = (1 - b1) * ((1 - b0) * v4 + b0 * v5) + b1 * ((1 - b0) * v6 + b0 * v7);
            per_code = (1 - b2) * low + b2 * high;
        end
    endfunction

    // Logic level with a smooth threshold at half the logic supply
    analog function real logic_level;
        input v, supply;
        real v, supply;
        begin
            logic_level = 1 / (1 + exp(min(max(-(v - supply / 2) / 0.05, -40), 40)));
        end
    endfunction

    // Charge of a varactor slice: its capacitance steps up by cstep as the gate falls through
    // v0 into inversion, over a width w, on a straight line cmin + cslope v
    analog function real varactor_charge;
        input v, cmin, cslope, cstep, v0, w;
        real v, cmin, cslope, cstep, v0, w;
        real u;
        begin
            u = (v0 - v) / w;
            if (u > 30)
                varactor_charge = v * (cmin + cslope * v / 2) - cstep * w * u;
            else
                varactor_charge = v * (cmin + cslope * v / 2) - cstep * w * ln(1 + exp(u));
        end
    endfunction

    // Odd polynomial a1 x + a3 x^3 + ... + a13 x^13 in x = v / scale, straight on past |x| = 1
    analog function real odd_poly;
        input v, scale, a1, a3, a5, a7, a9, a11, a13;
        real v, scale, a1, a3, a5, a7, a9, a11, a13;
        real x, xc, x2, value, slope;
        begin
            x = v / scale;
            xc = min(max(x, -1), 1);
            x2 = xc * xc;
            value = xc * (a1 + x2 * (a3 + x2 * (a5 + x2 * (a7 + x2 * (a9 + x2 * (a11 + x2 * a13))))));
            slope = a1 + 3 * a3 + 5 * a5 + 7 * a7 + 9 * a9 + 11 * a11 + 13 * a13;
            odd_poly = value + slope * (x - xc);
        end
    endfunction

    // fixed capacitance between the lines, per band code
    parameter real cpn_0 = 0, cpn_1 = 0, cpn_2 = 0, cpn_3 = 0, cpn_4 = 0, cpn_5 = 0, cpn_6 = 0, cpn_7 = 0;

    // fixed capacitance of each line to ground, c1 + c2 v + c3 v^2, per band code
    parameter real cf1_0 = 5p, cf1_1 = 6p, cf1_2 = 7p, cf1_3 = 8p, cf1_4 = 9p, cf1_5 = 10p, cf1_6 = 11p, cf1_7 = 12p;
    parameter real cf2_0 = 0, cf2_1 = 0, cf2_2 = 0, cf2_3 = 0, cf2_4 = 0, cf2_5 = 0, cf2_6 = 0, cf2_7 = 0;
    parameter real cf3_0 = 0, cf3_1 = 0, cf3_2 = 0, cf3_3 = 0, cf3_4 = 0, cf3_5 = 0, cf3_6 = 0, cf3_7 = 0;

    // core differential current at 270 MHz, odd polynomial in x = vd / vscale, per band code
    parameter real vscale = 3.6;
    parameter real ic1_0 = 0, ic1_1 = 0, ic1_2 = 0, ic1_3 = 0, ic1_4 = 0, ic1_5 = 0, ic1_6 = 0, ic1_7 = 0;
    parameter real ic3_0 = 0, ic3_1 = 0, ic3_2 = 0, ic3_3 = 0, ic3_4 = 0, ic3_5 = 0, ic3_6 = 0, ic3_7 = 0;
    parameter real ic5_0 = 0, ic5_1 = 0, ic5_2 = 0, ic5_3 = 0, ic5_4 = 0, ic5_5 = 0, ic5_6 = 0, ic5_7 = 0;
    parameter real ic7_0 = 0, ic7_1 = 0, ic7_2 = 0, ic7_3 = 0, ic7_4 = 0, ic7_5 = 0, ic7_6 = 0, ic7_7 = 0;
    parameter real ic9_0 = 0, ic9_1 = 0, ic9_2 = 0, ic9_3 = 0, ic9_4 = 0, ic9_5 = 0, ic9_6 = 0, ic9_7 = 0;
    parameter real ic11_0 = 0, ic11_1 = 0, ic11_2 = 0, ic11_3 = 0, ic11_4 = 0, ic11_5 = 0, ic11_6 = 0, ic11_7 = 0;
    parameter real ic13_0 = 0, ic13_1 = 0, ic13_2 = 0, ic13_3 = 0, ic13_4 = 0, ic13_5 = 0, ic13_6 = 0, ic13_7 = 0;

    // tank loss across the lines, per band code
    parameter real gloss_0 = 0, gloss_1 = 0, gloss_2 = 0, gloss_3 = 0, gloss_4 = 0, gloss_5 = 0, gloss_6 = 0, gloss_7 = 0;

    // core common mode against differential voltage, even polynomial in x, per band code
    parameter real cm0_0 = 1.6, cm0_1 = 1.6, cm0_2 = 1.6, cm0_3 = 1.6, cm0_4 = 1.6, cm0_5 = 1.6, cm0_6 = 1.6, cm0_7 = 1.6;
    parameter real cm2_0 = 0, cm2_1 = 0, cm2_2 = 0, cm2_3 = 0, cm2_4 = 0, cm2_5 = 0, cm2_6 = 0, cm2_7 = 0;
    parameter real cm4_0 = 0, cm4_1 = 0, cm4_2 = 0, cm4_3 = 0, cm4_4 = 0, cm4_5 = 0, cm4_6 = 0, cm4_7 = 0;
    parameter real cm6_0 = 0, cm6_1 = 0, cm6_2 = 0, cm6_3 = 0, cm6_4 = 0, cm6_5 = 0, cm6_6 = 0, cm6_7 = 0;
    parameter real gcm = 10m;

    // core differential capacitance, even polynomial in x
    parameter real cd0 = 1p, cd2 = 0, cd4 = 0, cd6 = 0, cd8 = 0, cd10 = 0, cd12 = 0;

    // varactor slices: coupling capacitors, and the shared device curve whose terms each move
    // with VTUNE as a + b VTUNE + c VTUNE^2
    parameter real cc_low = 20p, cc_high = 16p;
    parameter real cmin_a = 1.8p, cmin_b = 0, cmin_c = 0;
    parameter real slope_a = 0, slope_b = 0, slope_c = 0;
    parameter real step_a = 2.6p, step_b = 0, step_c = 0;
    parameter real v0_a = -1.7, v0_b = 0.3, v0_c = 0;
    parameter real w_a = 0.07, w_b = 0, w_c = 0;

    // gate bias network of each slice
    parameter real rgate = 5k, cshunt = 8p, ctrack_low = 14p, ctrack_high = 11p;
    parameter real rbias = 14M, gswitch_low = 1m, gswitch_high = 2m, rsource = 3k;

    // slice biases against VTUNE, polynomials of degree five
    parameter real vbl0 = 0, vbl1 = 0.35, vbl2 = 0, vbl3 = 0, vbl4 = 0, vbl5 = 0;
    parameter real vbh0 = 0.9, vbh1 = 0.35, vbh2 = 0, vbh3 = 0, vbh4 = 0, vbh5 = 0;

    // buffer: level shift and gain of the source followers, output resistance
    parameter real buf0 = -1, buf1 = 1, rout = 1k;

    real b0, b1, b2, vd, x, vcm, vt, sw, v0, w, cf1, cf2, cf3, icore, qcore, cmlevel, x2, xc, cmin, cslope, cstep;

    analog begin
        // band bits and settle
        b0 = logic_level(V(band0, vss), V(vddl, vss));
        b1 = logic_level(V(band1, vss), V(vddl, vss));
        b2 = logic_level(V(band2, vss), V(vddl, vss));
        sw = logic_level(V(settle, vss), V(vddl, vss));

        // fixed capacitance of each line to ground and between the lines
        cf1 = per_code(b0, b1, b2, cf1_0, cf1_1, cf1_2, cf1_3, cf1_4, cf1_5, cf1_6, cf1_7);
        cf2 = per_code(b0, b1, b2, cf2_0, cf2_1, cf2_2, cf2_3, cf2_4, cf2_5, cf2_6, cf2_7);
        cf3 = per_code(b0, b1, b2, cf3_0, cf3_1, cf3_2, cf3_3, cf3_4, cf3_5, cf3_6, cf3_7);
        I(tankp, vss) <+ ddt(V(tankp, vss) * (cf1 + V(tankp, vss) * (cf2 / 2 + V(tankp, vss) * cf3 / 3)));
        I(tankn, vss) <+ ddt(V(tankn, vss) * (cf1 + V(tankn, vss) * (cf2 / 2 + V(tankn, vss) * cf3 / 3)));
        I(tankp, tankn) <+ per_code(b0, b1, b2, cpn_0, cpn_1, cpn_2, cpn_3, cpn_4, cpn_5, cpn_6, cpn_7) * ddt(V(tankp, tankn));

        // core current and charge, and the tank's loss, across the tank
        vd = V(tankp, tankn);
        x = vd / vscale;
        icore = odd_poly(vd, vscale,
            per_code(b0, b1, b2, ic1_0, ic1_1, ic1_2, ic1_3, ic1_4, ic1_5, ic1_6, ic1_7),
            per_code(b0, b1, b2, ic3_0, ic3_1, ic3_2, ic3_3, ic3_4, ic3_5, ic3_6, ic3_7),
            per_code(b0, b1, b2, ic5_0, ic5_1, ic5_2, ic5_3, ic5_4, ic5_5, ic5_6, ic5_7),
            per_code(b0, b1, b2, ic7_0, ic7_1, ic7_2, ic7_3, ic7_4, ic7_5, ic7_6, ic7_7),
            per_code(b0, b1, b2, ic9_0, ic9_1, ic9_2, ic9_3, ic9_4, ic9_5, ic9_6, ic9_7),
            per_code(b0, b1, b2, ic11_0, ic11_1, ic11_2, ic11_3, ic11_4, ic11_5, ic11_6, ic11_7),
            per_code(b0, b1, b2, ic13_0, ic13_1, ic13_2, ic13_3, ic13_4, ic13_5, ic13_6, ic13_7));
        xc = min(max(x, -1), 1);
        x2 = xc * xc;
        qcore = vscale * xc * (cd0 + x2 * (cd2 / 3 + x2 * (cd4 / 5 + x2 * (cd6 / 7 + x2 * (cd8 / 9 + x2 * (cd10 / 11 + x2 * cd12 / 13))))))
            + (vd - vscale * xc) * (cd0 + cd2 + cd4 + cd6 + cd8 + cd10 + cd12);
        I(tankp, tankn) <+ icore + ddt(qcore);
        I(tankp, tankn) <+ vd * per_code(b0, b1, b2, gloss_0, gloss_1, gloss_2, gloss_3, gloss_4, gloss_5, gloss_6, gloss_7);

        // core common mode, pulled to its level at the present differential voltage
        cmlevel = per_code(b0, b1, b2, cm0_0, cm0_1, cm0_2, cm0_3, cm0_4, cm0_5, cm0_6, cm0_7)
            + x * x * (per_code(b0, b1, b2, cm2_0, cm2_1, cm2_2, cm2_3, cm2_4, cm2_5, cm2_6, cm2_7)
            + x * x * (per_code(b0, b1, b2, cm4_0, cm4_1, cm4_2, cm4_3, cm4_4, cm4_5, cm4_6, cm4_7)
            + x * x * per_code(b0, b1, b2, cm6_0, cm6_1, cm6_2, cm6_3, cm6_4, cm6_5, cm6_6, cm6_7)));
        vcm = (V(tankp, vss) + V(tankn, vss)) / 2;
        I(tankp, vss) <+ gcm / 2 * (vcm - cmlevel);
        I(tankn, vss) <+ gcm / 2 * (vcm - cmlevel);

        // slice biases from VTUNE, through the bias source's resistance
        vt = min(max(V(vtune, vss), 0), V(vdd, vss));
        I(vbl, vss) <+ (V(vbl, vss) - (vbl0 + vt * (vbl1 + vt * (vbl2 + vt * (vbl3 + vt * (vbl4 + vt * vbl5)))))) / rsource;
        I(vbh, vss) <+ (V(vbh, vss) - (vbh0 + vt * (vbh1 + vt * (vbh2 + vt * (vbh3 + vt * (vbh4 + vt * vbh5)))))) / rsource;

        // coupling capacitors
        I(tankp, glp) <+ cc_low * ddt(V(tankp, glp));
        I(tankn, gln) <+ cc_low * ddt(V(tankn, gln));
        I(tankp, ghp) <+ cc_high * ddt(V(tankp, ghp));
        I(tankn, ghn) <+ cc_high * ddt(V(tankn, ghn));

        // varactors, gate to VTUNE, centre and width moving with VTUNE
        cmin = cmin_a + vt * (cmin_b + vt * cmin_c);
        cslope = slope_a + vt * (slope_b + vt * slope_c);
        cstep = step_a + vt * (step_b + vt * step_c);
        v0 = v0_a + vt * (v0_b + vt * v0_c);
        w = w_a + vt * (w_b + vt * w_c);
        I(glp, vtune) <+ ddt(varactor_charge(V(glp, vtune), cmin, cslope, cstep, v0, w));
        I(gln, vtune) <+ ddt(varactor_charge(V(gln, vtune), cmin, cslope, cstep, v0, w));
        I(ghp, vtune) <+ ddt(varactor_charge(V(ghp, vtune), cmin, cslope, cstep, v0, w));
        I(ghn, vtune) <+ ddt(varactor_charge(V(ghn, vtune), cmin, cslope, cstep, v0, w));

        // gate resistors, settle network, tracking capacitors, bias resistors and settle switches
        I(glp, xlp) <+ V(glp, xlp) / rgate;
        I(gln, xln) <+ V(gln, xln) / rgate;
        I(ghp, xhp) <+ V(ghp, xhp) / rgate;
        I(ghn, xhn) <+ V(ghn, xhn) / rgate;
        I(xlp, vss) <+ cshunt * ddt(V(xlp, vss));
        I(xln, vss) <+ cshunt * ddt(V(xln, vss));
        I(xhp, vss) <+ cshunt * ddt(V(xhp, vss));
        I(xhn, vss) <+ cshunt * ddt(V(xhn, vss));
        I(xlp, vtune) <+ ctrack_low * ddt(V(xlp, vtune));
        I(xln, vtune) <+ ctrack_low * ddt(V(xln, vtune));
        I(xhp, vtune) <+ ctrack_high * ddt(V(xhp, vtune));
        I(xhn, vtune) <+ ctrack_high * ddt(V(xhn, vtune));
        I(xlp, vbl) <+ V(xlp, vbl) * (1 / rbias + sw * gswitch_low);
        I(xln, vbl) <+ V(xln, vbl) * (1 / rbias + sw * gswitch_low);
        I(xhp, vbh) <+ V(xhp, vbh) * (1 / rbias + sw * gswitch_high);
        I(xhn, vbh) <+ V(xhn, vbh) * (1 / rbias + sw * gswitch_high);

        // buffer followers
        I(outp, vss) <+ (V(outp, vss) - (buf0 + buf1 * V(tankp, vss))) / rout;
        I(outn, vss) <+ (V(outn, vss) - (buf0 + buf1 * V(tankn, vss))) / rout;
    end
endmodule
