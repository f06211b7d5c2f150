// Deliberate test case: the source check must refuse the cross event on line 12.
`include "disciplines.vams"

module comparator(in, out);
    inout in, out;
    electrical in, out;
    parameter real threshold = 0.9;
    real state;

    analog begin
        @(initial_step) state = 0;
        @(cross(V(in) - threshold, +1)) state = 1;
        I(out) <+ V(out) - state;
    end
endmodule
