// Deliberate test case: the source check must refuse the delay on line 11.
`include "disciplines.vams"

module line(in, out);
    inout in, out;
    electrical in, out;
    parameter real delay = 10n;

    analog begin
        // A cross or a transition named in a comment is allowed.
        V(out) <+ absdelay(V(in), delay);
    end
endmodule
