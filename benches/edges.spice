* edge control of the current-limit bench, on top of benches/steps.spice
* A step of 2 to 30 ns across the start of an off phase can flip the weakly held detector latches
* of the off and pfet timers, which then end the off phase or open the pfet at once, and a step
* across a decision can land a latch at its balance point and keep it there (doc/failures.md). The
* clocks of benches/steps.spice cannot prevent this: ARM rises inside the step, and at 300 mV ILIM
* ends the on phase before the on timer's ramp reaches 0.3 V. None of the nodes below touches the
* converter.
* - edge: a sine on a 10 pF bench node through 100 ohm, gated by any steering or timer logic node
*   between 0.1 V and 0.1 V below the rail (steps of about 0.1 ns), so that a step that lands
*   inside a decision is rejected and retaken short.
* - fine: a square wave on a spare node, whose edges are breakpoints, so that its rate bounds the
*   step whatever the truncation error says: up to one breakpoint a nanosecond while the on
*   detector's first inverter (DONA) or the current-limit comparator's second stage (OUT2) starts
*   to move in an on phase, tens of nanoseconds before DONE_ON or ILIM, and for about 10 ns after
*   each edge of ARM, while the switches and the timers' detectors settle.
* The converter benches carry the step guard of benches/guard.spice instead, which costs far less.
* benches including this file keep the direct Newton attempt of the operating point that
* benches/solver.spice skips: gmin stepping with the XSPICE clock below crashed ngspice (doc/failures.md)
.option noopiter=0
.param edgeclock=1e10
.func mid(x) {max(min(x - 0.1, vdd - 0.1 - x), 0)}
bstep_edge step_edge_source 0 v = sin(edgeclock*time) * 2 * max(v(xdut.bias_ok) - 0.9, 0) * (
+ mid(v(xdut.arm)) + mid(v(xdut.run_on)) + mid(v(xdut.n_on)) + mid(v(xdut.p_on))
+ + mid(v(xdut.damp)) + mid(v(xdut.ng)) + mid(v(xdut.zc)) + mid(v(xdut.lxhi)) + mid(v(xdut.ilim))
+ + mid(v(xdut.done_on)) + mid(v(xdut.done_off)) + mid(v(xdut.done_pfet))
+ + mid(v(xdut.xsteer.on_b)) + mid(v(xdut.xsteer.off_b)) + mid(v(xdut.xsteer.zero))
+ + mid(v(xdut.xsteer.pfet_b)) + mid(v(xdut.xsteer.armed)))
rstep_edge step_edge_source step_edge 100
cstep_edge step_edge 0 10p
barm_copy arm_copy 0 v = v(xdut.arm)
rarm_late arm_copy arm_late 1k
carm_late arm_late 0 5p
bfine_control fine_control 0 v = max(max(v(xdut.xosc.dona), 2 * (v(xdut.xclc.out2) - 0.15)) * min(max(v(xdut.ng) - 0.9, 0), 1),
+ max(abs(v(xdut.arm) - v(arm_late)) - 0.2, 0))
afine fine_control fine fine_clock
.model fine_clock square(cntl_array=[0 0.005 0.05 0.3 2.2] freq_array=[1e4 1e4 5e7 2.5e8 2.5e8] out_low=0 out_high=1 duty_cycle=0.5 rise_time=1n fall_time=1n)
rfine fine 0 1meg
