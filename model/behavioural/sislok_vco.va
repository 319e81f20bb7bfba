`include "disciplines.vams"
`include "constants.vams"

module sislok_vco(vctrl, band2, band1, band0, temp, out, excess);
    input vctrl, band2, band1, band0, temp;
    output out;
    inout excess;
    electrical vctrl, band2, band1, band0, temp, out, excess;

    // control points of the tables, window bottom to top
    parameter real v0 = 0.30;
    parameter real v1 = 0.35;
    parameter real v2 = 0.40;
    parameter real v3 = 0.45;
    parameter real v4 = 0.50;

    // table temperatures, in degrees on the temp input; with two points the room
    // tables are unused and every table is straight between the ends
    parameter real tcold = -40.0;
    parameter real troom = 25.0;
    parameter real thot = 125.0;
    parameter integer points = 2 from [2:3];

    // frequency of band b at point k, cold, room and hot
    parameter real f00c = 1e9, f01c = 1e9, f02c = 1e9, f03c = 1e9, f04c = 1e9;
    parameter real f00r = 1e9, f01r = 1e9, f02r = 1e9, f03r = 1e9, f04r = 1e9;
    parameter real f00h = 1e9, f01h = 1e9, f02h = 1e9, f03h = 1e9, f04h = 1e9;
    parameter real f10c = 1e9, f11c = 1e9, f12c = 1e9, f13c = 1e9, f14c = 1e9;
    parameter real f10r = 1e9, f11r = 1e9, f12r = 1e9, f13r = 1e9, f14r = 1e9;
    parameter real f10h = 1e9, f11h = 1e9, f12h = 1e9, f13h = 1e9, f14h = 1e9;
    parameter real f20c = 1e9, f21c = 1e9, f22c = 1e9, f23c = 1e9, f24c = 1e9;
    parameter real f20r = 1e9, f21r = 1e9, f22r = 1e9, f23r = 1e9, f24r = 1e9;
    parameter real f20h = 1e9, f21h = 1e9, f22h = 1e9, f23h = 1e9, f24h = 1e9;
    parameter real f30c = 1e9, f31c = 1e9, f32c = 1e9, f33c = 1e9, f34c = 1e9;
    parameter real f30r = 1e9, f31r = 1e9, f32r = 1e9, f33r = 1e9, f34r = 1e9;
    parameter real f30h = 1e9, f31h = 1e9, f32h = 1e9, f33h = 1e9, f34h = 1e9;
    parameter real f40c = 1e9, f41c = 1e9, f42c = 1e9, f43c = 1e9, f44c = 1e9;
    parameter real f40r = 1e9, f41r = 1e9, f42r = 1e9, f43r = 1e9, f44r = 1e9;
    parameter real f40h = 1e9, f41h = 1e9, f42h = 1e9, f43h = 1e9, f44h = 1e9;
    parameter real f50c = 1e9, f51c = 1e9, f52c = 1e9, f53c = 1e9, f54c = 1e9;
    parameter real f50r = 1e9, f51r = 1e9, f52r = 1e9, f53r = 1e9, f54r = 1e9;
    parameter real f50h = 1e9, f51h = 1e9, f52h = 1e9, f53h = 1e9, f54h = 1e9;
    parameter real f60c = 1e9, f61c = 1e9, f62c = 1e9, f63c = 1e9, f64c = 1e9;
    parameter real f60r = 1e9, f61r = 1e9, f62r = 1e9, f63r = 1e9, f64r = 1e9;
    parameter real f60h = 1e9, f61h = 1e9, f62h = 1e9, f63h = 1e9, f64h = 1e9;
    parameter real f70c = 1e9, f71c = 1e9, f72c = 1e9, f73c = 1e9, f74c = 1e9;
    parameter real f70r = 1e9, f71r = 1e9, f72r = 1e9, f73r = 1e9, f74r = 1e9;
    parameter real f70h = 1e9, f71h = 1e9, f72h = 1e9, f73h = 1e9, f74h = 1e9;

    parameter real f0 = 4.0e9 from (0:inf);
    parameter real phase0 = 0.0;
    parameter real vdd = 0.7 from (0:inf);
    parameter real sharpness = 60.0 from (0:inf);
    parameter real fmin = 1.0e8 from (0:inf);

    integer band;
    real p0, p1, p2, p3, p4, t, wc, wr, wh, v, frequency, phase;

    analog begin
        band = (V(band2) > 0.5 ? 4 : 0) + (V(band1) > 0.5 ? 2 : 0) + (V(band0) > 0.5 ? 1 : 0);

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

        // selected band at the temperature input
        case (band)
            0: begin
                p0 = wc * f00c + wr * f00r + wh * f00h;
                p1 = wc * f01c + wr * f01r + wh * f01h;
                p2 = wc * f02c + wr * f02r + wh * f02h;
                p3 = wc * f03c + wr * f03r + wh * f03h;
                p4 = wc * f04c + wr * f04r + wh * f04h;
            end
            1: begin
                p0 = wc * f10c + wr * f10r + wh * f10h;
                p1 = wc * f11c + wr * f11r + wh * f11h;
                p2 = wc * f12c + wr * f12r + wh * f12h;
                p3 = wc * f13c + wr * f13r + wh * f13h;
                p4 = wc * f14c + wr * f14r + wh * f14h;
            end
            2: begin
                p0 = wc * f20c + wr * f20r + wh * f20h;
                p1 = wc * f21c + wr * f21r + wh * f21h;
                p2 = wc * f22c + wr * f22r + wh * f22h;
                p3 = wc * f23c + wr * f23r + wh * f23h;
                p4 = wc * f24c + wr * f24r + wh * f24h;
            end
            3: begin
                p0 = wc * f30c + wr * f30r + wh * f30h;
                p1 = wc * f31c + wr * f31r + wh * f31h;
                p2 = wc * f32c + wr * f32r + wh * f32h;
                p3 = wc * f33c + wr * f33r + wh * f33h;
                p4 = wc * f34c + wr * f34r + wh * f34h;
            end
            4: begin
                p0 = wc * f40c + wr * f40r + wh * f40h;
                p1 = wc * f41c + wr * f41r + wh * f41h;
                p2 = wc * f42c + wr * f42r + wh * f42h;
                p3 = wc * f43c + wr * f43r + wh * f43h;
                p4 = wc * f44c + wr * f44r + wh * f44h;
            end
            5: begin
                p0 = wc * f50c + wr * f50r + wh * f50h;
                p1 = wc * f51c + wr * f51r + wh * f51h;
                p2 = wc * f52c + wr * f52r + wh * f52h;
                p3 = wc * f53c + wr * f53r + wh * f53h;
                p4 = wc * f54c + wr * f54r + wh * f54h;
            end
            6: begin
                p0 = wc * f60c + wr * f60r + wh * f60h;
                p1 = wc * f61c + wr * f61r + wh * f61h;
                p2 = wc * f62c + wr * f62r + wh * f62h;
                p3 = wc * f63c + wr * f63r + wh * f63h;
                p4 = wc * f64c + wr * f64r + wh * f64h;
            end
            7: begin
                p0 = wc * f70c + wr * f70r + wh * f70h;
                p1 = wc * f71c + wr * f71r + wh * f71h;
                p2 = wc * f72c + wr * f72r + wh * f72h;
                p3 = wc * f73c + wr * f73r + wh * f73h;
                p4 = wc * f74c + wr * f74r + wh * f74h;
            end
        endcase

        // quartic through the five points inside the window, straight lines beyond it
        v = V(vctrl);
        if (v < v0)
            frequency = p0 + (v - v0) * (p1 - p0) / (v1 - v0);
        else if (v > v4)
            frequency = p4 + (v - v4) * (p4 - p3) / (v4 - v3);
        else
            frequency = p0 * (v - v1) * (v - v2) * (v - v3) * (v - v4) / ((v0 - v1) * (v0 - v2) * (v0 - v3) * (v0 - v4))
                + p1 * (v - v0) * (v - v2) * (v - v3) * (v - v4) / ((v1 - v0) * (v1 - v2) * (v1 - v3) * (v1 - v4))
                + p2 * (v - v0) * (v - v1) * (v - v3) * (v - v4) / ((v2 - v0) * (v2 - v1) * (v2 - v3) * (v2 - v4))
                + p3 * (v - v0) * (v - v1) * (v - v2) * (v - v4) / ((v3 - v0) * (v3 - v1) * (v3 - v2) * (v3 - v4))
                + p4 * (v - v0) * (v - v1) * (v - v2) * (v - v3) / ((v4 - v0) * (v4 - v1) * (v4 - v2) * (v4 - v3));
        if (frequency < fmin)
            frequency = fmin;

        // excess phase is kept in picoseconds of f0 time, so the integrator's truncation
        // tolerance stays far below the edge timing that is measured
        I(excess) <+ 1e-12 * ddt(V(excess));
        I(excess) <+ -(frequency - f0) / f0;

        phase = f0 * $abstime + phase0 + f0 * 1e-12 * V(excess);
        V(out) <+ 0.5 * vdd * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * phase)));
    end
endmodule
