* run to the chosen valley and write the waveforms for benches/measure.py
.include benches/solver.spice
.include benches/steps.spice
.option autostop
.tran 1u {tstop} 0 {maxstep}

* EN as the bench sees it: a 3 us filter drops glitches shorter than measure.py's 2 us chatter
* window, and a second 36 us stage crosses half the rail about 25 us after EN has risen, so the run
* ends once the pulse after the last counted valley has lifted the output. Picofarad capacitors
* keep the truncation error of these bench nodes below chgtol, so they add no solver steps; an
* ideal delay line here tripled the run time.
bwatch en_raw 0 v = v(xdut.en)
rwatch en_raw en_watch 3meg
cwatch en_watch 0 1p
rdelay en_watch en_late 36meg
cdelay en_late 0 1p

* valleys to wait for: a whole regulation cycle at the typical corner, the first valley elsewhere;
* one rise for the first burst, then one for each valley, and autostop ends the run there
.param valleys = {(vdd == 1.8 && MC_MM_SWITCH == 0) ? 2 : 1}
.meas tran t_stop when v(en_late)={vdd/2} rise={valleys + 1}

.control
* en_late is saved for the measure that autostop watches
save v(vout) v(vesr) v(vdd) v(vin) v(lx) i(vrail) i(vgen) i(vload) i(l1) xdut.en xdut.bias_ok xdut.ng xdut.pg en_late
run

set wr_singlescale
set wr_vecnames
wrdata waves.txt v(vout) v(vesr) v(vdd) v(vin) v(lx) i(vrail) i(vgen) i(vload) i(l1) v(xdut.en) v(xdut.bias_ok) v(xdut.ng) v(xdut.pg)
rusage traniter > usage.txt
rusage tranpoints >> usage.txt
rusage trantime >> usage.txt
quit
.endc
