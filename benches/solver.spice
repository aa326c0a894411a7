* solver settings of every converter bench, chosen by the convergence run in the README
* gear comes from the sign-off configuration, and the step clocks of benches/steps.spice resolve the
* switching; the looser charge floor keeps the solver from crawling through the idle stretches on
* femtofarad nodes
.param reltol=1e-3 chgtol=5e-13 maxstep=1u
.option reltol={reltol} chgtol={chgtol} bypass=1
* the operating point at t = 0, with the rail at 0 V, starts from gmin stepping: at ss_cold and ff_cold
* the direct Newton attempt reached node voltages that overflow a power in the kit's resistor model, an
* ngspice error that voids the run, before gmin stepping found the point (doc/failures.md)
.option noopiter
