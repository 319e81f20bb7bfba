`include "disciplines.vams"
`include "constants.vams"

module sislok_vcophase(vctrl, band2, band1, band0, temp, en, div2, reference, up, down, error, excess, slip);
    input vctrl, band2, band1, band0, temp, en;
    output div2, reference, up, down, error;
    inout excess, slip;
    electrical vctrl, band2, band1, band0, temp, en, div2, reference, up, down, error, excess, slip;

    // control points of the tables, window bottom to top
    parameter real v0 = 0.30;
    parameter real v1 = 0.35;
    parameter real v2 = 0.40;
    parameter real v3 = 0.45;
    parameter real v4 = 0.50;

    // temperature ends of the tables, in degrees on the temp input
    parameter real tcold = -40.0;
    parameter real thot = 125.0;

    // frequency of band b at point k, cold and hot
    parameter real f00c = 1e9, f01c = 1e9, f02c = 1e9, f03c = 1e9, f04c = 1e9;
    parameter real f00h = 1e9, f01h = 1e9, f02h = 1e9, f03h = 1e9, f04h = 1e9;
    parameter real f10c = 1e9, f11c = 1e9, f12c = 1e9, f13c = 1e9, f14c = 1e9;
    parameter real f10h = 1e9, f11h = 1e9, f12h = 1e9, f13h = 1e9, f14h = 1e9;
    parameter real f20c = 1e9, f21c = 1e9, f22c = 1e9, f23c = 1e9, f24c = 1e9;
    parameter real f20h = 1e9, f21h = 1e9, f22h = 1e9, f23h = 1e9, f24h = 1e9;
    parameter real f30c = 1e9, f31c = 1e9, f32c = 1e9, f33c = 1e9, f34c = 1e9;
    parameter real f30h = 1e9, f31h = 1e9, f32h = 1e9, f33h = 1e9, f34h = 1e9;
    parameter real f40c = 1e9, f41c = 1e9, f42c = 1e9, f43c = 1e9, f44c = 1e9;
    parameter real f40h = 1e9, f41h = 1e9, f42h = 1e9, f43h = 1e9, f44h = 1e9;
    parameter real f50c = 1e9, f51c = 1e9, f52c = 1e9, f53c = 1e9, f54c = 1e9;
    parameter real f50h = 1e9, f51h = 1e9, f52h = 1e9, f53h = 1e9, f54h = 1e9;
    parameter real f60c = 1e9, f61c = 1e9, f62c = 1e9, f63c = 1e9, f64c = 1e9;
    parameter real f60h = 1e9, f61h = 1e9, f62h = 1e9, f63h = 1e9, f64h = 1e9;
    parameter real f70c = 1e9, f71c = 1e9, f72c = 1e9, f73c = 1e9, f74c = 1e9;
    parameter real f70h = 1e9, f71h = 1e9, f72h = 1e9, f73h = 1e9, f74h = 1e9;

    parameter real f0 = 4.0e9 from (0:inf);
    parameter real vdd = 0.7 from (0:inf);
    parameter real sharpness = 60.0 from (0:inf);
    parameter real fmin = 1.0e8 from (0:inf);

    // longest time step in oscillator cycles, under one so that every half cycle of div2
    // holds a time point and the bridge counts every edge
    parameter real cycle_step = 0.9 from (0:1);

    // reference period, its first rising crossing, and the detector's reset pulse
    parameter real tref = 4e-9 from (0:inf);
    parameter real start = 0.0;
    parameter real reset = 0.0 from [0:inf);

    // the slip node follows the error beyond one cycle within settle and is held at a
    // whole cycle by hold, which is above 1/(2 pi) so that a slip snaps like the detector's
    parameter real settle = 50e-12 from (0:inf);
    parameter real hold = 0.3 from (0.16:inf);

    integer band;
    real p0, p1, p2, p3, p4, weight, v, frequency, phase, cycles, over;

    analog begin
        band = (V(band2) > 0.5 ? 4 : 0) + (V(band1) > 0.5 ? 2 : 0) + (V(band0) > 0.5 ? 1 : 0);
        weight = (V(temp) - tcold) / (thot - tcold);

        // selected band at the temperature input
        case (band)
            0: begin
                p0 = f00c + weight * (f00h - f00c);
                p1 = f01c + weight * (f01h - f01c);
                p2 = f02c + weight * (f02h - f02c);
                p3 = f03c + weight * (f03h - f03c);
                p4 = f04c + weight * (f04h - f04c);
            end
            1: begin
                p0 = f10c + weight * (f10h - f10c);
                p1 = f11c + weight * (f11h - f11c);
                p2 = f12c + weight * (f12h - f12c);
                p3 = f13c + weight * (f13h - f13c);
                p4 = f14c + weight * (f14h - f14c);
            end
            2: begin
                p0 = f20c + weight * (f20h - f20c);
                p1 = f21c + weight * (f21h - f21c);
                p2 = f22c + weight * (f22h - f22c);
                p3 = f23c + weight * (f23h - f23c);
                p4 = f24c + weight * (f24h - f24c);
            end
            3: begin
                p0 = f30c + weight * (f30h - f30c);
                p1 = f31c + weight * (f31h - f31c);
                p2 = f32c + weight * (f32h - f32c);
                p3 = f33c + weight * (f33h - f33c);
                p4 = f34c + weight * (f34h - f34c);
            end
            4: begin
                p0 = f40c + weight * (f40h - f40c);
                p1 = f41c + weight * (f41h - f41c);
                p2 = f42c + weight * (f42h - f42c);
                p3 = f43c + weight * (f43h - f43c);
                p4 = f44c + weight * (f44h - f44c);
            end
            5: begin
                p0 = f50c + weight * (f50h - f50c);
                p1 = f51c + weight * (f51h - f51c);
                p2 = f52c + weight * (f52h - f52c);
                p3 = f53c + weight * (f53h - f53c);
                p4 = f54c + weight * (f54h - f54c);
            end
            6: begin
                p0 = f60c + weight * (f60h - f60c);
                p1 = f61c + weight * (f61h - f61c);
                p2 = f62c + weight * (f62h - f62c);
                p3 = f63c + weight * (f63h - f63c);
                p4 = f64c + weight * (f64h - f64c);
            end
            7: begin
                p0 = f70c + weight * (f70h - f70c);
                p1 = f71c + weight * (f71h - f71c);
                p2 = f72c + weight * (f72h - f72c);
                p3 = f73c + weight * (f73h - f73c);
                p4 = f74c + weight * (f74h - f74c);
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

        // step bound
        $bound_step(cycle_step / frequency);

        // excess phase in picoseconds of f0 time, so the integrator's truncation
        // tolerance stays far below the edge timing that is measured
        I(excess) <+ 1e-12 * ddt(V(excess));
        I(excess) <+ -(frequency - f0) / f0;

        // div2 toggles on every oscillator cycle while the ring is enabled
        phase = f0 * $abstime + f0 * 1e-12 * V(excess);
        V(div2) <+ V(en) * 0.5 * vdd * (1.0 + tanh(sharpness * sin(`M_PI * phase)));
        V(reference) <+ 0.5 * vdd * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * ($abstime - start) / tref)));

        // detector error in reference cycles: the divided phase behind the reference
        // phase, less the whole cycles that the detector has slipped
        cycles = -1e-12 * V(excess) / tref - V(slip);
        over = (cycles > 1.0 ? cycles - 1.0 : 0.0) + (cycles < -1.0 ? cycles + 1.0 : 0.0);
        I(slip) <+ settle * ddt(V(slip));
        I(slip) <+ -over + hold * sin(2.0 * `M_PI * V(slip));
        V(error) <+ 1e12 * tref * cycles;

        // mean up and down levels of one reference cycle, each with the reset pulse
        V(up) <+ (cycles > 0.0 ? cycles : 0.0) + reset / tref;
        V(down) <+ (cycles < 0.0 ? -cycles : 0.0) + reset / tref;
    end
endmodule
