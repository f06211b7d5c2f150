// Deliberate test case: the source check must refuse the transition filter on line 10.
`include "disciplines.vams"

module edge(in, out);
    inout in, out;
    electrical in, out;
    parameter real rise = 1n;

    analog begin
        V(out) <+ transition(V(in) > 0.9 ? 1.8 : 0, 0, rise);
    end
endmodule
