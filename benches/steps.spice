* step clocks
* Logic nodes hold charges far below chgtol, so the truncation error never sees a latch or detector
* decide, and a step of tens of nanoseconds can end an off phase at the wrong current or land a
* latch at its balance point. A sine on a 10 pF bench node, gated by ARM, holds the step near 5 ns
* through every off phase, and a slower one, gated by the on timer's ramp above 0.3 V, near 60 ns
* through the last part of every on phase. A third, at the off clock's rate, covers the first 10 mV
* of the on timer's ramp from the moment EN starts to rise, so the start of a burst is resolved
* too, since EN can take a few hundred nanoseconds to rise. None of these
* nodes touches the converter.
.param offclock=1e8 onclock=1e7
bstep_off step_off_source 0 v = sin(offclock*time) * max(v(xdut.arm) - 0.9, 0)
rstep_off step_off_source step_off 100
cstep_off step_off 0 10p
bstep_on step_on_source 0 v = sin(onclock*time) * 6 * max(v(xdut.xosc.ton) - 0.3, 0)
rstep_on step_on_source step_on 100
cstep_on step_on 0 10p
bstep_start step_start_source 0 v = sin(offclock*time) * max(v(xdut.en) - 0.2, 0) * max(1 - 100*v(xdut.xosc.ton), 0)
rstep_start step_start_source step_start 100
cstep_start step_start 0 10p
