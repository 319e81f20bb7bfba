`include "disciplines.vams"
`include "constants.vams"

module sislok_vcodiv(vring, out, excess);
    input vring;
    output out;
    inout excess;
    electrical vring, out, excess;

    // f(vring) = c0 + c1 d + c2 d^2 + c3 d^3 + c4 d^4 with d = vring - vcenter
    parameter real c0 = 4.0e9 from (0:inf);
    parameter real c1 = 7.0e9;
    parameter real c2 = 0.0;
    parameter real c3 = 0.0;
    parameter real c4 = 0.0;
    parameter real vcenter = 0.5;
    parameter real f0 = 4.0e9 from (0:inf);
    parameter real ndiv = 16 from (0:inf);
    parameter real delay = 0.0;
    parameter real lag = 0.0 from [0:inf);
    parameter real load = 0.0 from [0:inf);
    parameter real vdd = 0.7 from (0:inf);
    parameter real sharpness = 60.0 from (0:inf);

    real d, frequency, phase;

    analog begin
        d = V(vring) - vcenter;
        frequency = c0 + d * (c1 + d * (c2 + d * (c3 + d * c4)));

        // the quartic is held to 0.25 to 2 times f0, far outside any band's window,
        // because the operating point search sweeps vring to where it runs wild
        frequency = min(max(frequency, 0.25 * f0), 2.0 * f0);

        // ring supply current
        I(vring) <+ load * frequency / f0;

        // excess phase in picoseconds of f0 cycles, so the integrator's truncation
        // tolerance stays far below the edge timing that is measured
        I(excess) <+ 1e-12 * ddt(V(excess));
        I(excess) <+ -(frequency - f0) / f0;

        // the divider's delay is taken to first order in the frequency, because
        // absdelay compiles in OpenVAF but gives wrong answers
        phase = f0 * ($abstime - delay - lag) + f0 * 1e-12 * V(excess) - lag * (frequency - f0);
        V(out) <+ 0.5 * vdd * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * phase / ndiv)));
    end
endmodule
