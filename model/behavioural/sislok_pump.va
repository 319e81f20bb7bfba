`include "disciplines.vams"

module sislok_pump(vctrl, vc1, up, down, code5, code4, code3, code2, code1, code0, cp_en, pre_en, sel1, sel0, temp);
    inout vctrl, vc1;
    input up, down, code5, code4, code3, code2, code1, code0, cp_en, pre_en, sel1, sel0, temp;
    electrical vctrl, vc1, up, down, code5, code4, code3, code2, code1, code0, cp_en, pre_en, sel1, sel0, temp;

    // temperature ends of every table, in degrees on the temp input
    parameter real tcold = -40.0;
    parameter real thot = 125.0;

    // up and down current per code step at three control voltages, cold and hot
    parameter real w0 = 0.30, w1 = 0.39, w2 = 0.50;
    parameter real up0c = 0.7e-6, up1c = 0.7e-6, up2c = 0.7e-6;
    parameter real up0h = 0.7e-6, up1h = 0.7e-6, up2h = 0.7e-6;
    parameter real down0c = 0.7e-6, down1c = 0.7e-6, down2c = 0.7e-6;
    parameter real down0h = 0.7e-6, down1h = 0.7e-6, down2h = 0.7e-6;

    // untrimmed offset in seconds of each reference cycle, positive when up delivers more
    parameter real offsetc = 0.0, offseth = 0.0;
    parameter real tref = 4e-9 from (0:inf);

    // leakage into vctrl and vc1
    parameter real leakc = 0.0, leakh = 0.0, leak1c = 0.0, leak1h = 0.0;

    // preset taps V1, Vmid, V2 and their source resistance
    parameter real tap1c = 0.34, tapmc = 0.40, tap2c = 0.44;
    parameter real tap1h = 0.34, tapmh = 0.40, tap2h = 0.44;
    parameter real rsource = 400.0 from (0:inf);

    real weight, code, v, upstep, downstep, lsb, tap, u0, u1, u2, d0, d1, d2;

    analog begin
        weight = (V(temp) - tcold) / (thot - tcold);
        code = 32 * V(code5) + 16 * V(code4) + 8 * V(code3) + 4 * V(code2) + 2 * V(code1) + V(code0);

        u0 = up0c + weight * (up0h - up0c);
        u1 = up1c + weight * (up1h - up1c);
        u2 = up2c + weight * (up2h - up2c);
        d0 = down0c + weight * (down0h - down0c);
        d1 = down1c + weight * (down1h - down1c);
        d2 = down2c + weight * (down2h - down2c);

        // straight between the points and beyond the ends
        v = V(vctrl);
        if (v < w1) begin
            upstep = u0 + (v - w0) * (u1 - u0) / (w1 - w0);
            downstep = d0 + (v - w0) * (d1 - d0) / (w1 - w0);
        end else begin
            upstep = u1 + (v - w1) * (u2 - u1) / (w2 - w1);
            downstep = d1 + (v - w1) * (d2 - d1) / (w2 - w1);
        end
        lsb = (upstep + downstep) / 2;

        // pump, with the offset as its mean current
        I(vctrl) <+ -code * V(cp_en) * (V(up) * upstep - V(down) * downstep);
        I(vctrl) <+ -code * V(cp_en) * lsb * (offsetc + weight * (offseth - offsetc)) / tref;

        // leakage
        I(vctrl) <+ -(leakc + weight * (leakh - leakc));
        I(vc1) <+ -(leak1c + weight * (leak1h - leak1c));

        // preset
        if (V(sel1) < 0.5 && V(sel0) > 0.5)
            tap = tap1c + weight * (tap1h - tap1c);
        else if (V(sel1) > 0.5 && V(sel0) < 0.5)
            tap = tap2c + weight * (tap2h - tap2c);
        else
            tap = tapmc + weight * (tapmh - tapmc);
        I(vctrl) <+ -V(pre_en) * (tap - V(vctrl)) / rsource;
        I(vc1) <+ -V(pre_en) * (tap - V(vc1)) / rsource;
    end
endmodule
