// Deliberate test case: cross, transition and absdelay appear only in comments and strings, so the check passes.
`include "disciplines.vams"

module follower(in, out);
    inout in, out;
    electrical in, out;
    parameter real crossover = 1G;

    analog begin
        /* A first-order lag instead of transition(),
           and no timer() or absdelay() either. */
        if (crossover <= 0)
            $strobe("no cross, idtmod or laplace_nd here");
        I(out) <+ V(out) - V(in) + ddt(V(out)) / (6.283185307179586 * crossover);
    end
endmodule
