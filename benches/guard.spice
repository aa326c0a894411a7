* step guard of the converter benches (benches/step_guard.va, bounds in README, Simulation)
* ngspice applies $bound_step when it judges the step just taken, so a step that ends inside a
* decision is rejected and retaken short. The guard reads copies on bench nodes and loads nothing.
* RUN_OFF stays 0.1 to 0.15 V below the rail through most of an off phase, hence the 0.3 V latch band.
.param guard_decision=1n guard_latch=0.1n guard_start=2n
bguard_rail guard_rail 0 v = v(vdd)
bguard_dona guard_dona 0 v = v(xdut.xosc.dona)
bguard_ton guard_ton 0 v = v(xdut.xosc.ton)
bguard_arm guard_arm 0 v = v(xdut.arm)
bguard_en guard_en 0 v = v(xdut.en)
bguard_off_b guard_off_b 0 v = v(xdut.xsteer.off_b)
bguard_run_on guard_run_on 0 v = v(xdut.run_on)
bguard_run_off guard_run_off 0 v = v(xdut.run_off)
bguard_on_b guard_on_b 0 v = v(xdut.xsteer.on_b)
bguard_zero guard_zero 0 v = v(xdut.xsteer.zero)
bguard_pfet_b guard_pfet_b 0 v = v(xdut.xsteer.pfet_b)

* The RUN_ON copy lags by 10 ns, so a step of up to about 80 ns that flips the phase latch on its own
* is still rejected: with EN low at the end of a burst, a 24 ns step after 67 ns steps reset RUN_ON
* with DONE_ON and ARM low (ss_hot). The EN copy lags by 1 us, so it still differs by more than 0.3 V
* at the end of a 1 us step across an edge.
rguard_arm guard_arm guard_arm_late 1k
cguard_arm guard_arm_late 0 5p
rguard_run_on guard_run_on guard_run_on_late 1k
cguard_run_on guard_run_on_late 0 10p
rguard_en guard_en guard_en_late 1meg
cguard_en guard_en_late 0 1p

nguard guard_rail guard_dona guard_ton guard_arm guard_arm_late guard_en guard_en_late guard_off_b guard_run_on guard_run_on_late guard_run_off guard_on_b guard_zero guard_pfet_b guard
.model guard step_guard decision={guard_decision} latch={guard_latch} start={guard_start}
