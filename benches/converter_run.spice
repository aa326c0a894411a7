* run to the chosen valley and write the waveforms for benches/measure.py
.include benches/solver.spice
.include benches/stop.spice
.option autostop
.tran 1u {tstop} 0 {maxstep}

* EN as the bench sees it: a 3 us filter drops glitches shorter than measure.py's 2 us chatter
* window, and a matched ideal line holds it back 25 us, so the run ends once the pulse after the
* last counted valley has lifted the output
bwatch en_raw 0 v = v(xdut.en)
rwatch en_raw en_watch 3k
cwatch en_watch 0 1n
ewatch en_line 0 en_watch 0 1
twatch en_line 0 en_late 0 z0=1k td=25u
rlate en_late 0 1k

* one rise for the first burst, then one for each valley; autostop ends the run there
.meas tran t_stop when v(en_late)={vdd/2} rise={valleys + 1}

.control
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
