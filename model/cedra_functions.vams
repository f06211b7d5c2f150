    // Sum of g_k u^k, the current of a nonlinear resistor.
    analog function real polynomial;
        input u, g1, g2, g3, g4, g5;
        real u, g1, g2, g3, g4, g5;
        polynomial = g1 * u + g2 * u * u + g3 * u * u * u + g4 * u * u * u * u + g5 * u * u * u * u * u;
    endfunction

    // The input device's share above the bleed, I + gm scale (exp(-dV / scale) - 1), feeds the output
    // against the fixed sink I. It cannot fall below zero, so the output current is bounded by the sink.
    analog function real transconductor;
        input dv, gm, sink, scale;
        real dv, gm, sink, scale, share, width;
        begin
            share = sink + gm * scale * (exp(-dv / scale) - 1);
            width = 0.02 * sink;
            transconductor = sink - (max(share, 0) + width * ln(1 + exp(-abs(share) / width)));
        end
    endfunction

    analog function real smooth_step;
        input argument;
        real argument;
        smooth_step = 0.5 * (1 + tanh(argument));
    endfunction

    // The resistor's polynomial inside the span its steps covered, carried on with its end slope beyond,
    // so that a start-up or an operating-point search far outside it finds no false solution.
    analog function real bounded_polynomial;
        input u, span, g1, g2, g3, g4, g5;
        real u, span, g1, g2, g3, g4, g5, held, slope;
        begin
            held = min(max(u, -span), span);
            slope = g1 + 2 * g2 * held + 3 * g3 * held * held + 4 * g4 * held * held * held + 5 * g5 * held * held * held * held;
            bounded_polynomial = polynomial(held, g1, g2, g3, g4, g5) + slope * (u - held);
        end
    endfunction

    // Sum of q_k u^k from the square term up, since the linear part is in the capacitances
    analog function real charge;
        input u, q2, q3, q4, q5;
        real u, q2, q3, q4, q5;
        charge = q2 * u * u + q3 * u * u * u + q4 * u * u * u * u + q5 * u * u * u * u * u;
    endfunction

    analog function real level_factor;
        input shift, first, second;
        real shift, first, second;
        // The shift is held within the 0.1 V that any pulse moves S
        level_factor = 1 + first * min(max(shift, -0.1), 0.1) + second * pow(min(max(shift, -0.1), 0.1), 2);
    endfunction
