`include "disciplines.vams"

module sislok_pump(vctrl, vc1, up, down, code5, code4, code3, code2, code1, code0, cp_en, pre_en, sel1, sel0, temp);
    inout vctrl, vc1;
    input up, down, code5, code4, code3, code2, code1, code0, cp_en, pre_en, sel1, sel0, temp;
    electrical vctrl, vc1, up, down, code5, code4, code3, code2, code1, code0, cp_en, pre_en, sel1, sel0, temp;

    // table temperatures, in degrees on the temp input; with two points the room
    // tables are unused and every table is straight between the ends
    parameter real tcold = -40.0;
    parameter real troom = 25.0;
    parameter real thot = 125.0;
    parameter integer points = 2 from [2:3];

    // up and down current per code step at three control voltages, cold, room and hot
    parameter real w0 = 0.30, w1 = 0.39, w2 = 0.50;
    parameter real up0c = 0.7e-6, up1c = 0.7e-6, up2c = 0.7e-6;
    parameter real up0r = 0.7e-6, up1r = 0.7e-6, up2r = 0.7e-6;
    parameter real up0h = 0.7e-6, up1h = 0.7e-6, up2h = 0.7e-6;
    parameter real down0c = 0.7e-6, down1c = 0.7e-6, down2c = 0.7e-6;
    parameter real down0r = 0.7e-6, down1r = 0.7e-6, down2r = 0.7e-6;
    parameter real down0h = 0.7e-6, down1h = 0.7e-6, down2h = 0.7e-6;

    // untrimmed offset in seconds of each reference cycle, positive when up delivers more
    parameter real offsetc = 0.0, offsetr = 0.0, offseth = 0.0;
    parameter real tref = 4e-9 from (0:inf);

    // leakage into vctrl and vc1
    parameter real leakc = 0.0, leakr = 0.0, leakh = 0.0;
    parameter real leak1c = 0.0, leak1r = 0.0, leak1h = 0.0;

    // preset taps V1, Vmid, V2 and their source resistance
    parameter real tap1c = 0.34, tapmc = 0.40, tap2c = 0.44;
    parameter real tap1r = 0.34, tapmr = 0.40, tap2r = 0.44;
    parameter real tap1h = 0.34, tapmh = 0.40, tap2h = 0.44;
    parameter real rsource = 400.0 from (0:inf);

    real t, wc, wr, wh, code, v, upstep, downstep, lsb, tap, u0, u1, u2, d0, d1, d2;

    analog begin
        // lagrange weights of the cold, room and hot tables
        t = V(temp);
        if (points == 3) begin
            wc = (t - troom) * (t - thot) / ((tcold - troom) * (tcold - thot));
            wr = (t - tcold) * (t - thot) / ((troom - tcold) * (troom - thot));
            wh = (t - tcold) * (t - troom) / ((thot - tcold) * (thot - troom));
        end else begin
            wh = (t - tcold) / (thot - tcold);
            wr = 0.0;
            wc = 1.0 - wh;
        end

        code = 32 * V(code5) + 16 * V(code4) + 8 * V(code3) + 4 * V(code2) + 2 * V(code1) + V(code0);

        u0 = wc * up0c + wr * up0r + wh * up0h;
        u1 = wc * up1c + wr * up1r + wh * up1h;
        u2 = wc * up2c + wr * up2r + wh * up2h;
        d0 = wc * down0c + wr * down0r + wh * down0h;
        d1 = wc * down1c + wr * down1r + wh * down1h;
        d2 = wc * down2c + wr * down2r + wh * down2h;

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
        I(vctrl) <+ -code * V(cp_en) * lsb * (wc * offsetc + wr * offsetr + wh * offseth) / tref;

        // leakage
        I(vctrl) <+ -(wc * leakc + wr * leakr + wh * leakh);
        I(vc1) <+ -(wc * leak1c + wr * leak1r + wh * leak1h);

        // preset
        if (V(sel1) < 0.5 && V(sel0) > 0.5)
            tap = wc * tap1c + wr * tap1r + wh * tap1h;
        else if (V(sel1) > 0.5 && V(sel0) < 0.5)
            tap = wc * tap2c + wr * tap2r + wh * tap2h;
        else
            tap = wc * tapmc + wr * tapmr + wh * tapmh;
        I(vctrl) <+ -V(pre_en) * (tap - V(vctrl)) / rsource;
        I(vc1) <+ -V(pre_en) * (tap - V(vc1)) / rsource;
    end
endmodule
