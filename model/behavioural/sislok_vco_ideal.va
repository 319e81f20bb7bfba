`include "disciplines.vams"
`include "constants.vams"

module sislok_vco_ideal(vctrl, out, excess);
    input vctrl;
    output out;
    inout excess;
    electrical vctrl, out, excess;

    parameter real f0 = 4.0e9 from (0:inf);
    parameter real kvco = 7.0e9;
    parameter real v0 = 0.39;
    parameter real phase0 = -0.25;
    parameter real vdd = 0.7 from (0:inf);
    parameter real sharpness = 3.0 from (0:inf);

    real phase;

    analog begin
        // excess phase is kept in picoseconds so that the integrator's truncation
        // tolerance stays far below the timing being measured
        I(excess) <+ 1e-12 * ddt(V(excess));
        I(excess) <+ -kvco * (V(vctrl) - v0) / f0;

        phase = f0 * $abstime + phase0 + f0 * 1e-12 * V(excess);
        V(out) <+ 0.5 * vdd * (1.0 + tanh(sharpness * sin(2.0 * `M_PI * phase)));
    end
endmodule
