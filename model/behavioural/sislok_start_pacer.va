`include "disciplines.vams"

// the fine step before quiet, for hold after wake and from then on once sense has risen
// to level, the coarse one elsewhere
module sislok_start_pacer(pace, sense);
    inout pace;
    input sense;
    electrical pace, sense;
    parameter real quiet = 0.0 from [0:inf);
    parameter real wake = 0.0 from [0:inf);
    parameter real hold = 1e-9 from [0:inf);
    parameter real level = 0.05;
    parameter real fine = 3e-12 from (0:inf);
    parameter real coarse = 50e-12 from (0:inf);

    analog begin
        I(pace) <+ 1e-6 * V(pace);
        if ($abstime < quiet || ($abstime >= wake && ($abstime < wake + hold || V(sense) >= level)))
            $bound_step(fine);
        else
            $bound_step(coarse);
    end
endmodule
