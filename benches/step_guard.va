`include "disciplines.vams"

// bound on the solver step from copies of the converter's logic nodes
module step_guard(rail, dona, ton, arm, arm_late, en, en_late, off_b, run_on, run_on_late, run_off, on_b, zero, pfet_b);
    input rail, dona, ton, arm, arm_late, en, en_late, off_b, run_on, run_on_late, run_off, on_b, zero, pfet_b;
    electrical rail, dona, ton, arm, arm_late, en, en_late, off_b, run_on, run_on_late, run_off, on_b, zero, pfet_b;
    parameter real decision = 1n;
    parameter real latch = 0.1n;
    parameter real start = 2n;
    real top, bound;

    analog begin
        top = V(rail) - 0.3;
        bound = 1;

        // EN edge, on detector deciding, ARM or RUN_ON edge
        if (abs(V(en) - V(en_late)) > 0.3)
            bound = start;
        if (V(dona) > 0.3 && V(ton) > 0.2)
            bound = decision;
        if (abs(V(arm) - V(arm_late)) > 0.2 || abs(V(run_on) - V(run_on_late)) > 0.2)
            bound = decision;

        // phase and pfet latches between the rails
        if ((V(off_b) > 0.3 && V(off_b) < top) || (V(arm) > 0.3 && V(arm) < top)
            || (V(run_on) > 0.3 && V(run_on) < top) || (V(run_off) > 0.3 && V(run_off) < top)
            || (V(on_b) > 0.3 && V(on_b) < top) || (V(zero) > 0.3 && V(zero) < top)
            || (V(pfet_b) > 0.3 && V(pfet_b) < top))
            bound = latch;

        $bound_step(bound);
    end
endmodule
